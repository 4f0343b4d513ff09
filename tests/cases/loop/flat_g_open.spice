* flat_g_open: flat_wired.spice with the mirror's gates (X0, X1, X3) on net17, cut off from net G (an open in the
* layout): a net G that is not the M3 units' gate net.
* Like it, a stand-in of the flat extracted cwr_bandgap (tests/test_loopgain.py).
* sg13_lv_pmos here is a stand-in, not the kit's device: its gate is loaded by RG || CG to its source, its drain
* takes GM * v(s, g) from its source; it takes the parameters that extraction writes and uses none.
* Loop: G -> X0 (the mirror's M1, gate) -> A (R1 || C1 || Cw0) -> G2 -> G (R2 || C2 || Cw1..Cw3, the driving side).
* X1 and X3 are the mirror's M3 units (drain VREF, source VDD): their gates name net G to the loop bench.
* X2 is a dummy (all on VDD); X4 is the power-down PMOS (drain G, gate xpd_pdb held at VDD through Rpdb): off.
.subckt sg13_lv_pmos d g s b ad=0 pd=0 as=0 ps=0 w=1u l=1u pre_layout=1
RG g s 600k
CG g s 0.1p
GM s d s g 100u
.ends sg13_lv_pmos

.subckt cwr_bandgap VDD VSS PD VREF
X0 A net17 VDD VDD sg13_lv_pmos ad=1.955p pd=12.18u as=1.955p ps=12.18u w=5.75u l=20u pre_layout=0
X1 VREF net17 VDD VDD sg13_lv_pmos ad=1.955p pd=12.18u as=1.955p ps=12.18u w=5.75u l=20u pre_layout=0
X2 VDD VDD VDD VDD sg13_lv_pmos ad=1.955p pd=12.18u as=0 ps=0 w=5.75u l=20u pre_layout=0
X3 VREF net17 VDD VDD sg13_lv_pmos ad=1.955p pd=12.18u as=1.955p ps=12.18u w=5.75u l=20u pre_layout=0
X4 G xpd_pdb VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
R1 A VSS 1meg
C1 A VSS 158.655p
* Stage 2 pushes GM2 * v(A) into G: with the mirror's inversion, negative feedback.
G2 VSS G A VSS 100u
R2 G VSS 200k
C2 G VSS 0.4p
* The power-down inverter's output, high while PD is low.
Rpdb xpd_pdb VDD 100
* Keeps VREF (2 pF load at the bench) near 0.12 V DC.
RVREF VREF VSS 1meg
Cw0 A VSS 5e-13
Cw1 G VSS 5e-13
Cw2 G VDD 3e-13
Cw3 G xpd_pdb 1e-13
Cw4 VREF VSS 2e-14
Cw5 net17 VDD 1e-13
.ends cwr_bandgap
