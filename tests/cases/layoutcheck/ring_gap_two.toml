# 5 nm cuts across the right and the left side: two ring pieces.
ring_gap_nm = 5
ring_cuts = 2

[expect]
exit = 1
ring_gaps = 2
contains = ["guard ring open: 2 gap(s)"]
