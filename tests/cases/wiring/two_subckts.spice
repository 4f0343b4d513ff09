* Two .subckt: not a flat netlist.
.subckt one N
C0 N VSS 1f
.ends one
.subckt two N
C0 N VSS 2f
.ends two
