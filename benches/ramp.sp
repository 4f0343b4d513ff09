* ramp: VDD ramps from 0 to {vdd} in 1 us with PD low; t_ramp_us is the last entry into +-1% of the final VREF,
* timed from the start of the ramp, within 20 us. The final VREF is the active operating point at {vdd}, the same
* corner, temperature and seed, and counts only within +-10% of the sized VREF. A ramp that ends outside the band,
* or a final VREF outside +-10%, prints t_ramp_us = 999. signoff supplies what startup.sp names.
Xdut VDD 0 PD VREF cwr_bandgap
* dc {vdd}: the operating point is the active block at the full supply; the transient ramps from 0.
Vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
Vpd PD 0 0
Cload VREF 0 {cload}
Vsized sized 0 {vref_sized_v}
* As benches/startup.sp: the start of a transient from 0 V stopped on 'timestep too small' at ngspice's 1e-3.
.option reltol=1e-4
.control
* When gmin and source stepping fail, ngspice 45 takes a 10 us transient from 0, settled or not, as the operating point:
* word 4 = 0 refuses it; words 1 to 3 restate noopiter and one gmin and one source stepping (culwakeref.ngspice).
optran 0 1 1 0 10u 0
op
let vfinal_op = v(vref)
let vsized_op = v(sized)
set vfinal = "$&vfinal_op"
set vsized = "$&vsized_op"
tran 10n 20u 0 50n
let vfinal = $vfinal
let vsized = $vsized
let band = 0.01
let t = time
let dev = abs(v(vref) - vfinal) / vfinal
let outside = dev gt band
let tend = vecmax(t)
let end_out = vecmax(outside * (t eq tend))
let tlo = vecmax(outside * t)
let tn = vecmin(t * (t gt tlo) + (t le tlo))
let dlo = vecmax(dev * (t eq tlo))
let dn = vecmax(dev * (t eq tn))
let t_ramp_us = (tlo + (tn - tlo) * (dlo - band) / (dlo - dn)) * 1e6
if (vfinal < 0.9*vsized) | (vfinal > 1.1*vsized)
  echo "ramp: final VREF outside +-10% of the sized VREF: the operating point is not the block's"
  let t_ramp_us = 999
end
if end_out > 0
  echo "ramp: VREF ends outside +-1% of the final VREF"
  let t_ramp_us = 999
end
print vfinal t_ramp_us
.endc
.end
