# Q1 (3, 4) nm off: exactly 5 nm, the limit is inclusive.
shift_q1_nm = [3, 4]

[expect]
exit = 0
offset_nm = 5.0
