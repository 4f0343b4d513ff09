* op: VREF and the active supply current of cwr_bandgap at one corner, supply and temperature.
* signoff supplies the corner's models, .temp, seed, {vdd}, {cload}, the cells, and {vref_sized_v} (the sized VREF,
* build/views/cwr_bandgap_sized.spice, through [spice] include). By hand: .lib the corner, .include build/views/*.spice.
Xdut VDD 0 PD VREF cwr_bandgap
Vdd VDD 0 {vdd}
Vpd PD 0 0
Cload VREF 0 {cload}
* The sized VREF as a node, for the control block.
Vsized sized 0 {vref_sized_v}
.control
* When gmin and source stepping fail, ngspice 45 takes a 10 us transient from 0, settled or not, as the operating point:
* word 4 = 0 refuses it; words 1 to 3 restate noopiter and one gmin and one source stepping (culwakeref.ngspice).
optran 0 1 1 0 10u 0
op
let vref = v(vref)
let iq_ua = -i(vdd)*1e6
let vref_sized = v(sized)
* A core stuck at zero draws no current and would pass iq: outside +-10% of the sized VREF, nothing is printed,
* and signoff counts the missing figures as a failed run.
if (vref < 0.9*vref_sized) | (vref > 1.1*vref_sized)
  echo "op: VREF outside +-10% of the sized VREF: the core is not at its operating point"
else
  print vref iq_ua
end
.endc
.end
