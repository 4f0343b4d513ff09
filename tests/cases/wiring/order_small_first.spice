* Order: N's partners, the smallest first. big 4 fF, mid 2 fF, small 1 fF, tiny 0.5 fF; N: 7.5 fF.
.subckt order N
C1 N tiny 0.5f
C2 N small 1f
C3 N mid 2f
C4 N big 4f
.ends order
