* psrr_paths stand-in: stand_in.spice with one more device on VDD, MX (drain on VDD), in no group of the test's table.
.subckt cwr_half VDD VSS OUT
XMP1 OUT MID VDD VDD sg13_lv_pmos w=1u l=1u m=1
XMN1 MID MID VSS VSS sg13_lv_nmos w=1u l=1u m=1
.ends cwr_half
.subckt cwr_bandgap VDD VSS PD VREF
XH VDD VSS N1 cwr_half
XR1 N1 VREF VSS rppd w=0.5u l=26u
XC1 VREF VDD cap_cmim w=10u l=10u
XMPD N1 PD VSS VSS sg13_lv_nmos w=1u l=1u m=1
XMX VDD PD N1 VSS sg13_lv_nmos w=1u l=1u m=1
.ends cwr_bandgap
