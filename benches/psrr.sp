* psrr: supply rejection of cwr_bandgap, .ac with 1 V on VDD; psrr_10k_db = -20 log10 |v(vref)| at 10 kHz.
* Active (PD low), VREF loaded with {cload}. The operating point counts only within +-10% of the sized VREF
* (a core at zero would reject the supply perfectly); outside it nothing is printed and the run fails.
Xdut VDD 0 PD VREF cwr_bandgap
Vdd VDD 0 dc {vdd} ac 1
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
ac dec 10 10 10meg
let vref_dc = $vref_dc
let vsized = $vsized
meas ac vref_db_10k find vdb(vref) at=10k
let psrr_10k_db = -vref_db_10k
if (vref_dc < 0.9*vsized) | (vref_dc > 1.1*vsized)
  echo "psrr: VREF outside +-10% of the sized VREF: the core is not at its operating point"
else
  print psrr_10k_db
end
.endc
.end
