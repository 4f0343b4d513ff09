* noise: output noise of cwr_bandgap at VREF, .noise from 1 Hz to 100 kHz (20 points a decade); vn_uvrms is the
* integrated total over that band (ngspice's onoise_total). Active (PD low), VREF loaded with {cload}. The operating
* point counts only within +-10% of the sized VREF; outside it nothing is printed and the run fails.
Xdut VDD 0 PD VREF cwr_bandgap
Vdd VDD 0 dc {vdd} ac 0
Vpd PD 0 0
Cload VREF 0 {cload}
Vsized sized 0 {vref_sized_v}
.control
* When gmin and source stepping fail, ngspice 45 takes a 10 us transient from 0, settled or not, as the operating point:
* word 4 = 0 refuses it; words 1 to 3 restate noopiter and one gmin and one source stepping (culwakeref.ngspice).
optran 0 1 1 0 10u 0
op
let vref_op = v(vref)
let vsized_op = v(sized)
set vref_dc = "$&vref_op"
set vsized = "$&vsized_op"
noise v(vref) Vdd dec 20 1 100k
setplot noise2
let vref_dc = $vref_dc
let vsized = $vsized
let vn_uvrms = onoise_total * 1e6
if (vref_dc < 0.9*vsized) | (vref_dc > 1.1*vsized)
  echo "noise: VREF outside +-10% of the sized VREF: the core is not at its operating point"
else
  print vn_uvrms
end
.endc
.end
