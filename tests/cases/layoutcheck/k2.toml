# two units a site: 8 x 5 lattice, Q1 2 units, Q2 16.
k = 2

[expect]
exit = 0
ring_gaps = 0
dummies = [22, 22]
units = [2, 16]
offset_nm = 0.0
