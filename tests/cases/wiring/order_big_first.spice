* Order: the same capacitors as order_small_first.spice, the largest first.
.subckt order N
C4 N big 4f
C3 N mid 2f
C2 N small 1f
C1 N tiny 0.5f
.ends order
