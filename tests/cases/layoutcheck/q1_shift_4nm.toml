# Q1 4 nm off: within the limit.
shift_q1_nm = [0, -4]

[expect]
exit = 0
offset_nm = 4.0
