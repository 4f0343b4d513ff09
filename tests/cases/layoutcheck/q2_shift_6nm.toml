# all Q2 6 nm up: the Q2 centroid off Q1 by 6 nm.
shift_q2_nm = [0, 6]

[expect]
exit = 1
offset_nm = 6.0
contains = ["centroid offset 6.0 nm over 5 nm"]
