* two_pole_positive: two_pole.spice with stage 2 reversed, so the loop is positive feedback at DC (tests/test_loopgain.py).
* sg13_lv_nmos here is a stand-in, not the kit's device: its gate is loaded by RG || CG (the load side of net G),
* its drain draws GM1 * v(g, s). Loop: G -> XS1 (gate) -> N1 (R1 || C1) -> G2 -> G (R2 || C2, the driving side).
* T(s) = GM1 R1 GM2 (R2 || RG) / ((1 + s R1 C1)(1 + s (R2 || RG)(C2 + CG))): T(0) = 1000, p1 = 1 kHz, p2 = 2 MHz.
.subckt sg13_lv_nmos d g s b
RG g s 200k
CG g s 0.3958p
GM1 d s g s 100u
.ends sg13_lv_nmos

* sg13_lv_pmos is a stand-in too, the mirror's M3 in cwr_mirror (drain VREF, source VDD), which names net G to the
* loop bench: no gate load, its drain takes GM3 * v(s, g) from VDD into VREF, which is off the loop.
.subckt sg13_lv_pmos d g s b
GM3 s d s g 1u
.ends sg13_lv_pmos

.subckt cwr_mirror VDD G VREF
XM3 VREF G VDD VDD sg13_lv_pmos w=1u l=1u m=1
.ends cwr_mirror

.subckt cwr_stage1 G N1 VSS
XM1 N1 G VSS VSS sg13_lv_nmos w=1u l=1u m=1
.ends cwr_stage1

.subckt cwr_bandgap VDD VSS PD VREF
XS1 G N1 VSS cwr_stage1
R1 N1 VSS 1meg
C1 N1 VSS 159.155p
* Stage 2 pulls GM2 * v(N1) out of G: positive feedback at DC (the sign case).
G2 G VSS N1 VSS 100u
R2 G VSS 200k
C2 G VSS 0.4p
XMIR VDD G VREF cwr_mirror
* Keeps VREF (2 pF load at the bench) at 1.2 V DC: GM3 v(VDD, G) = 1.2 uA.
RVREF VREF VSS 1meg
.ends cwr_bandgap
