* pd: supply current of cwr_bandgap in power-down (PD high), after the internal nodes have settled: the operating
* point with PD at {vdd}. ipd_ua is the current drawn from VDD; the current into PD is its driver's and not counted.
* signoff supplies the corner's models, .temp, seed, {vdd}, {cload} and the cells.
Xdut VDD 0 PD VREF cwr_bandgap
Vdd VDD 0 {vdd}
Vpd PD 0 {vdd}
Cload VREF 0 {cload}
.control
* When gmin and source stepping fail, ngspice 45 takes a 10 us transient from 0, settled or not, as the operating point:
* word 4 = 0 refuses it; words 1 to 3 restate noopiter and one gmin and one source stepping (culwakeref.ngspice).
optran 0 1 1 0 10u 0
op
let ipd_ua = -i(vdd)*1e6
print ipd_ua
.endc
.end
