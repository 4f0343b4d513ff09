# Q1 6 nm right of the Q2 centroid: over the 5 nm limit.
shift_q1_nm = [6, 0]

[expect]
exit = 1
offset_nm = 6.0
contains = ["centroid offset 6.0 nm over 5 nm"]
