# no QA label: Q1 on an unnamed net is unclassified; no Q1 mean, so no offset figure.
omit_labels = ["QA"]

[expect]
exit = 1
units = [0, 8]
offset_nm = "n/a"
contains = ["unclassified units (collector not on QA, QB or VSS): 1 at (13.400, 14.220) um", "unit ratio not 1:8: Q1 0, Q2 8", "centroid offset: n/a (limit 5 nm)"]
