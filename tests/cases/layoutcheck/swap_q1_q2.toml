# QA on the eight outer sites, QB in the centre.
swap_q1_q2 = true

[expect]
exit = 1
units = [8, 1]
contains = ["unit ratio not 1:8: Q1 8, Q2 1"]
