* Test stand-in for the benches (not the block): no DC operating point, while a 10 us transient from 0 has a state.
* At DC Lloop is a 0 V branch across Bvref: the matrix is singular at every gmin and source step. In a transient it
* is a 1 H inductor (6 uA at 10 us). Otherwise as psrr_g.sp: VREF = 0.6 V + 0.003 x (VDD - vdd), 10 uA from VDD.
.param standin_vref_v=0.6 psrr_g=0.003
.subckt cwr_bandgap VDD VSS PD VREF
Bvref VREF VSS V = standin_vref_v + psrr_g * (v(VDD,VSS) - vdd)
Lloop VREF VSS 1
Iq VDD VSS 10u
.ends cwr_bandgap
