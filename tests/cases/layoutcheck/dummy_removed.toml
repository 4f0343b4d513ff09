# the dummy at column 2, row 0 (middle of the bottom row) left out.
remove_dummy = [2, 0]

[expect]
exit = 1
dummies = [15, 16]
contains = ["dummy missing: 15 of 16 positions"]
