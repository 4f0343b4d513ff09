* Test stand-in for the benches (not the block): VREF at 0.661 V from an ideal source, 10 uA drawn from VDD.
.param standin_vref_v=0.661
.subckt cwr_bandgap VDD VSS PD VREF
Vref VREF VSS {standin_vref_v}
Iq VDD VSS 10u
.ends cwr_bandgap
