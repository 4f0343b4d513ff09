# no Activ & pSD & Metal1 at all.
no_guard_ring = true

[expect]
exit = 1
ring_gaps = 1
contains = ["guard ring open: 1 gap(s)", "no guard ring shapes"]
