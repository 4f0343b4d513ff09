# 5 x 5 lattice: Q1 centre, Q2 around, 16 dummies, closed guard ring.
k = 1

[expect]
exit = 0
ring_gaps = 0
dummies = [16, 16]
units = [1, 8]
offset_nm = 0.0
