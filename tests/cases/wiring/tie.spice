* Tie: alpha and gamma at 1.000 fF, beta just past them at 1.001 fF and listed last, delta 0.999 fF; N: 4.0 fF.
* Listed: beta, then alpha and gamma (equal values in name order); delta is fourth.
.subckt tie N
C1 N gamma 1.000f
C2 N alpha 1.000f
C3 N delta 0.999f
C4 N beta 1.001f
.ends tie
