* No capacitor: a device and a resistor only.
.subckt nocap A B VSS
X0 A B VSS VSS sg13_lv_nmos w=1u l=1u
R0 A B 1k
.ends nocap
