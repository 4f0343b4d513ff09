* startup: two wakes of cwr_bandgap, each timed to the last entry into +-1% of the final VREF (DR1, SR1, SR2, RR5).
* - Final VREF: an active operating point at the same corner, supply, temperature and seed. It counts only within
*   +-10% of the sized VREF (vref_sized_v, written beside the netlists and read through signoff's [spice] include).
* - First wake: from the all-zero state (uic: no operating point, every capacitor uncharged, the supply at 0 V),
*   VDD rises to {vdd} in 100 ns with PD low, 100 times shorter than the 10 us row. A step of VDD at t = 0 stopped
*   1 run in 400 with 'timestep too small', a 10 ns edge 4 in 400 (make mc, docs/benches.md); reltol 1e-4 as well.
* - Second wake: active, PD high for 10 us from 20 us, released at 30 us.
* - Each wake is timed within 20 us of its event. t_start_us is the later of the two.
* - A wake that ends outside the band prints its t_wake = 999; a final VREF outside +-10% prints t_start_us = 999.
* signoff supplies the corner's models, .temp, seed, {vdd}, {cload} and the cells. By hand: .lib the corner,
* .include build/views/*.spice, .param vdd=1.2 cload=2p.
Xdut VDD 0 PD VREF cwr_bandgap
* dc: the operating point is the active block at {vdd}, PD low. The transient ramps VDD at 0 and releases PD at 30 us.
Vdd VDD 0 dc {vdd} pwl(0 0 100n {vdd})
Vpd PD 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 30u {vdd} 30.01u 0)
Cload VREF 0 {cload}
Vsized sized 0 {vref_sized_v}
* Tighter than ngspice's 1e-3: with the kit's HBTs the start of the transient stopped on 'timestep too small'.
.option reltol=1e-4
.control
* When gmin and source stepping fail, ngspice 45 takes a 10 us transient from 0, settled or not, as the operating point:
* word 4 = 0 refuses it; words 1 to 3 restate noopiter and one gmin and one source stepping (culwakeref.ngspice).
optran 0 1 1 0 10u 0
op
let vfinal_op = v(vref)
let vsized_op = v(sized)
* Variables outlive the change of plot that tran makes.
set vfinal = "$&vfinal_op"
set vsized = "$&vsized_op"
* 50 ns maximum step over the whole 50 us: see docs/benches.md (RR5) for why not coarser through the sleep.
tran 10n 50u 0 50n uic
let vfinal = $vfinal
let vsized = $vsized
let band = 0.01
let t = time
let dev = abs(v(vref) - vfinal) / vfinal
let outside = dev gt band
* Wake k: event at te_k, window te_k to te_k + 20 us. The last sample outside the band (tlo), the next sample (tn),
* and the band edge interpolated between them.
let te_1 = 0
let te_2 = 30u
let tw = 20u
let win = (t ge te_1) & (t le te_1 + tw)
let tend = vecmax(t * win)
let end_out_1 = vecmax(outside * (t eq tend))
let tlo = vecmax(outside * win * t)
let tn = vecmin(t * (t gt tlo) + (t le tlo))
let dlo = vecmax(dev * (t eq tlo))
let dn = vecmax(dev * (t eq tn))
let any_out_1 = vecmax(outside * win)
* Interpolate only when a sample lies outside and the window ends inside (no 0/0 when VREF is flat).
let t_wake1_us = 999
if end_out_1 = 0
  let t_wake1_us = 0
  if any_out_1 > 0
    let t_wake1_us = (tlo + (tn - tlo) * (dlo - band) / (dlo - dn) - te_1) * 1e6
  end
end
let win = (t ge te_2) & (t le te_2 + tw)
let tend = vecmax(t * win)
let end_out_2 = vecmax(outside * (t eq tend))
let tlo = vecmax(outside * win * t)
let tn = vecmin(t * (t gt tlo) + (t le tlo))
let dlo = vecmax(dev * (t eq tlo))
let dn = vecmax(dev * (t eq tn))
let any_out_2 = vecmax(outside * win)
* Interpolate only when a sample lies outside and the window ends inside (no 0/0 when VREF is flat).
let t_wake2_us = 999
if end_out_2 = 0
  let t_wake2_us = 0
  if any_out_2 > 0
    let t_wake2_us = (tlo + (tn - tlo) * (dlo - band) / (dlo - dn) - te_2) * 1e6
  end
end
if (vfinal < 0.9*vsized) | (vfinal > 1.1*vsized)
  echo "startup: final VREF outside +-10% of the sized VREF: the operating point is not the block's"
  let t_start_us = 999
else
  let t_start_us = t_wake1_us
  if t_wake2_us > t_wake1_us
    let t_start_us = t_wake2_us
  end
  if t_start_us > 998
    echo "startup: a wake ends outside +-1% of the final VREF"
  end
end
print vfinal t_wake1_us t_wake2_us t_start_us
.endc
.end
