* Test stand-in for the benches (not the block): VREF 11% below the sized 0.6 V at every temperature.
.param standin_vref_v=0.534
.subckt cwr_bandgap VDD VSS PD VREF
Vref VREF VSS {standin_vref_v}
.ends cwr_bandgap
