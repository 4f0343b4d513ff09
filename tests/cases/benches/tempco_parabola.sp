* Test stand-in for the benches (not the block): VREF = 0.6 V + parabola_a_v_per_c2 (T - parabola_t0_c)^2, an ideal
* B source on the simulator's temperature; it draws no supply current. Least at 10 C, greatest at 85 C.
.param parabola_a_v_per_c2=1e-5 parabola_t0_c=10
.subckt cwr_bandgap VDD VSS PD VREF
Bvref VREF VSS V = 0.6 + parabola_a_v_per_c2 * (temper - parabola_t0_c) * (temper - parabola_t0_c)
.ends cwr_bandgap
