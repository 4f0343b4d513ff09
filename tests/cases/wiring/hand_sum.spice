* Hand sum. OUT: VSS 2f + 0.5e-15 (spelled vss) = 2.5 fF, VDD 0.003p = 3.0 fF, in 1.5e-15 = 1.5 fF; 7.0 fF.
* VSS: VDD 1e-14 = 10.0 fF, OUT 2.5 fF; 12.5 fF. spare: on R0 only, no capacitor.
.subckt hand VDD VSS OUT
X0 out in VSS VSS sg13_lv_nmos w=1u l=1u
R0 in spare 1k
C0 OUT VSS 2f
C1 out VDD 0.003p
C2 Out in 1.5e-15
C3 VSS VDD 1e-14
C4 out vss 0.5e-15
.ends hand
