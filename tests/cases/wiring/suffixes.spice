* Suffixes: 1.5 fF to each of six partners, six spellings; N: 9.0 fF.
.subckt suffixes N
C1 N p1 1.5f
C2 N p2 0.0015p
C3 N p3 1.5e-15
C4 N p4 1.5E-15
C5 N p5 1.5fF
C6 N p6 1500a
.ends suffixes
