* folded: a stand-in cwr_bandgap shaped like the folded block (circuit.folded_bandgap_devices; tests/test_loopgain.py).
* As there, G is the amplifier's output: its gates are all in cwr_mirror (M3, M4), its drains in cwr_amp (MNCA),
* cwr_startup (MSG0) and cwr_pd (MPG). The stand-ins below are not the kit's devices; header.spice loads no model.
* Loop: G -> M4 (gate) -> F (C_F and MNCA's 1/GMC) -> MNCA (common gate) -> G (both sides' R || C).
* T(s) = GM4 R_G / ((1 + s R_G C_G)(1 + s C_F / GMC)): T(0) = 1000, p1 = 1 kHz (at G), p2 = 1.592 MHz (at F).

* sg13_lv_pmos: its gate loaded by RG || CG to its source (the load side of net G); its drain takes GM4 * v(s, g)
* from the source.
.subckt sg13_lv_pmos d g s b
RG g s 4meg
CG g s 30p
GM4 s d s g 1m
.ends sg13_lv_pmos

* sg13_lv_nmos: no gate load; its drain draws GMC * v(g, s) into the source.
.subckt sg13_lv_nmos d g s b
GMC d s g s 100u
.ends sg13_lv_nmos

* Every gate on G. M3 (drain VREF, source VDD) names net G to the loop bench; M4 feeds the fold node F.
.subckt cwr_mirror VDD G VREF F
XM3 VREF G VDD VDD sg13_lv_pmos w=1u l=1u m=1
XM4 F G VDD VDD sg13_lv_pmos w=1u l=1u m=1
.ends cwr_mirror

* The cascode MNCA, gate CN at VSS: F's only other device, so all of M4's current reaches G. F: C_F and 1/GMC.
.subckt cwr_amp VDD VSS G F
XMNCA G CN F VSS sg13_lv_nmos w=1u l=1u m=1
RCN CN VSS 1k
CF F VSS 10p
.ends cwr_amp

* The pull-down stack on G, gates on S; S held at VSS (the start-up is off): no current into G.
.subckt cwr_startup VDD VSS G
XMSG0 G S GS1 VSS sg13_lv_nmos w=1u l=1u m=1
XMSG1 GS1 S VSS VSS sg13_lv_nmos w=1u l=1u m=1
RS S VSS 1meg
.ends cwr_startup

* The power-down switch MPG on G, gate PDB held at VDD (PD low): no current into G.
.subckt cwr_pd VDD VSS PD G
XMPG G PDB VDD VDD sg13_lv_pmos w=1u l=1u m=1
RPDB PDB VDD 100
.ends cwr_pd

.subckt cwr_bandgap VDD VSS PD VREF
XMIR VDD G VREF F cwr_mirror
XAMP VDD VSS G F cwr_amp
XSU VDD VSS G cwr_startup
XPD VDD VSS PD G cwr_pd
* G's driving-side load, lumped: the drains' output resistance and capacitance.
R2 G VSS 2meg
C2 G VSS 99.155p
* VREF's load, off the loop.
RVREF VREF VSS 1meg
.ends cwr_bandgap
