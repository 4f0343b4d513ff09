# one 5 nm cut across the right side of the guard ring.
ring_gap_nm = 5

[expect]
exit = 1
ring_gaps = 1
contains = ["guard ring open: 1 gap(s)"]
