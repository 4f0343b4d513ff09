# Cases for culwakeref.latchup (the kit's LU.b on each part of N+Activ), drawn by tests/test_latchup.py.
# Boxes in um: [x1, y1, x2, y2]. 'tie' is Activ with pSD over it; 'nact' is Activ alone; 'nwell', 'pwell_block'
# and 'nsd_block' are those layers alone. farthest_um is the hand value: the distance from the farthest point of
# N+Activ to the nearest point of a tie.

# Along x: the tie's right edge at x = 1, the N+Activ's far edge 19.9 um past it.
[inside_along_x]
tie = [[0, 0, 1, 1]]
nact = [[19.9, 0, 20.9, 1]]
farthest_um = 19.9
far_parts = 0

[past_along_x]
tie = [[0, 0, 1, 1]]
nact = [[20.1, 0, 21.1, 1]]
farthest_um = 20.1
far_parts = 1

# Diagonal: the far corner 11.9 and 15.9 um past the tie's corner, sqrt(11.9^2 + 15.9^2) = 19.860 um. A reading
# per axis gives 15.9 um, a Manhattan one 27.8 um.
[inside_diagonal]
tie = [[0, 0, 1, 1]]
nact = [[12.4, 16.4, 12.9, 16.9]]
farthest_um = 19.860
far_parts = 0

# sqrt(12.1^2 + 16.1^2) = 20.140 um.
[past_diagonal]
tie = [[0, 0, 1, 1]]
nact = [[12.6, 16.6, 13.1, 17.1]]
farthest_um = 20.140
far_parts = 1

# One N+Activ polygon 49 um long, its near end 1 um from the tie: the kit's deck passes it (a part of it is within
# 20 um); its far 29 um is beyond.
[long_channel]
tie = [[0, 0, 1, 1]]
nact = [[2, 0, 50, 1]]
farthest_um = 49.0
far_parts = 1
far_centre_um = [35.5, 0.5]

# The worst of two, in both orders: 11 um left and 15 um right, then 15 um left and 10 um right.
[worst_right]
tie = [[20, 0, 21, 1]]
nact = [[9, 0, 10, 1], [35, 0, 36, 1]]
farthest_um = 15.0
far_parts = 0

[worst_left]
tie = [[20, 0, 21, 1]]
nact = [[5, 0, 6, 1], [30, 0, 31, 1]]
farthest_um = 15.0
far_parts = 0

# Two ties, the nearer one counts: N+Activ 25 um from the first, 5 um from the second, in both orders.
[nearer_tie_second]
tie = [[0, 0, 1, 1], [31, 0, 32, 1]]
nact = [[25, 0, 26, 1]]
farthest_um = 6.0
far_parts = 0

[nearer_tie_first]
tie = [[31, 0, 32, 1], [0, 0, 1, 1]]
nact = [[6, 0, 7, 1]]
farthest_um = 6.0
far_parts = 0

# N+Activ in the n-well is an n-well tie, not judged; a far one there changes nothing.
[nact_in_nwell]
tie = [[0, 0, 1, 1]]
nact = [[5, 0, 6, 1], [40, 0, 41, 1]]
nwell = [[39, -1, 42, 2]]
farthest_um = 5.0
far_parts = 0

# A p+ Activ in the n-well is no substrate tie: the N+Activ 5 um from it has no tie at all.
[tie_in_nwell]
tie = [[0, 0, 1, 1]]
nact = [[5, 0, 6, 1]]
nwell = [[-1, -1, 2, 2]]
farthest_um = inf
far_parts = 1

# Under PWell:block there is no p-well: the far N+Activ there is not judged.
[nact_under_pwell_block]
tie = [[0, 0, 1, 1]]
nact = [[5, 0, 6, 1], [40, 0, 41, 1]]
pwell_block = [[39, -1, 42, 2]]
farthest_um = 5.0
far_parts = 0

# Activ under nSD:block is not N+Activ (the kit's derivation).
[nact_under_nsd_block]
tie = [[0, 0, 1, 1]]
nact = [[5, 0, 6, 1], [40, 0, 41, 1]]
nsd_block = [[39, -1, 42, 2]]
farthest_um = 5.0
far_parts = 0
