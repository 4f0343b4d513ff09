* psrr_paths stand-in (tests/test_psrr_paths.py): cwr_bandgap with one sub-cell, kit devices by name; not simulated.
* On VDD: H/MP1 (source and bulk), C1. Not on VDD: H/MN1, R1, MPD.
.subckt cwr_half VDD VSS OUT
XMP1 OUT MID VDD VDD sg13_lv_pmos w=1u l=1u m=1
XMN1 MID MID VSS VSS sg13_lv_nmos w=1u l=1u m=1
.ends cwr_half
.subckt cwr_bandgap VDD VSS PD VREF
XH VDD VSS N1 cwr_half
XR1 N1 VREF VSS rppd w=0.5u l=26u
XC1 VREF VDD cap_cmim w=10u l=10u
XMPD N1 PD VSS VSS sg13_lv_nmos w=1u l=1u m=1
.ends cwr_bandgap
