# the whole top dummy row left out: the outer row now holds Q2.
remove_dummy_row = "top"

[expect]
exit = 1
dummies = [11, 14]
contains = ["dummy missing: 11 of 14 positions"]
