* psrr_paths stand-in: one rppd unit from VDD to VSS and nothing on VREF, so VREF sits at 0 V (the header's rshunt),
* outside +-10% of the sized VREF: every run prints no figure.
.subckt cwr_bandgap VDD VSS PD VREF
XR1 VDD VSS VSS rppd w=0.5u l=26u
.ends cwr_bandgap
