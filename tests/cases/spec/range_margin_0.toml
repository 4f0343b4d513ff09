# Case: headroom.margin at 0 mV, out of range.
kit = "ihp-sg13g2"
limits = "../../../signoff/bandgap.limits.toml"
[aims]                 # design aims, tighter than the limits (architecture, section 9)
vref = "0.60 V"        # the sized VREF
sigma_vref = "0.5 %"   # sigma(VREF)/VREF, predicted
iq = "14 uA"
tc = "25 ppm/C"        # at every corner, box method
t_start = "5 us"
psrr_10k = "50 dB"
pm = "55 deg"
ipd = "0.5 uA"         # at ff, 85 C, 1.32 V
loop_gain = "60 dB"    # DC loop gain at every corner (design review DR8)
[headroom]
margin = "0 mV"
[tolerance]            # predictions against ngspice, written before any run
vref = "2 %"
tc = "10 ppm/C"
iq = "10 %"
pm = "10 deg"
