# all Q2 4 nm left: within the limit.
shift_q2_nm = [-4, 0]

[expect]
exit = 0
offset_nm = 4.0
