* tempco: VREF of cwr_bandgap from -40 to 85 C in 5 C steps; tc_ppm by the box method,
* (max - min) / (mean * 125 C), at one corner and supply. signoff supplies what op.sp names.
Xdut VDD 0 PD VREF cwr_bandgap
Vdd VDD 0 {vdd}
Vpd PD 0 0
Cload VREF 0 {cload}
Vsized sized 0 {vref_sized_v}
.control
* When gmin and source stepping fail, ngspice 45 takes a 10 us transient from 0, settled or not, as the operating point:
* word 4 = 0 refuses it; words 1 to 3 restate noopiter and one gmin and one source stepping (culwakeref.ngspice).
optran 0 1 1 0 10u 0
dc temp -40 85 5
let vr = v(vref)
let vref_sized = v(sized)[0]
let vmax = vecmax(vr)
let vmin = vecmin(vr)
let vmean = mean(vr)
let tc_ppm = (vmax - vmin) / (vmean * 125) * 1e6
* A sweep that leaves the operating point anywhere (+-10% of the sized VREF) prints nothing: a failed run.
if (vmin < 0.9*vref_sized) | (vmax > 1.1*vref_sized)
  echo "tempco: VREF leaves +-10% of the sized VREF within -40 to 85 C"
else
  print tc_ppm
end
.endc
.end
