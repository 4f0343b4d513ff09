* line: VREF of cwr_bandgap over VDD 1.08 to 1.32 V in 10 mV steps, PD low; line_ppm_per_v by the box method,
* (max - min) / (mean * 0.24 V). A sweep that leaves +-10% of the sized VREF prints nothing: a failed run.
* The corner's {vdd} is the sweep's source; the sweep sets its value. It runs down from 1.32 V: on the extracted
* block (npn13g2 with the kit's selft=1) the first point at sf_mixed, 85 C, 1.08 V did not converge in 150 s, and
* from 1.32 V the same sweep gave 36138 ppm/V, against 36111 ppm/V with selft=0 (scratch runs, issue 15).
Xdut VDD 0 PD VREF cwr_bandgap
Vdd VDD 0 {vdd}
Vpd PD 0 0
Cload VREF 0 {cload}
Vsized sized 0 {vref_sized_v}
.control
* When gmin and source stepping fail, ngspice 45 takes a 10 us transient from 0, settled or not, as the operating point:
* word 4 = 0 refuses it; words 1 to 3 restate noopiter and one gmin and one source stepping (culwakeref.ngspice).
optran 0 1 1 0 10u 0
dc Vdd 1.32 1.08 -0.01
let vr = v(vref)
let vref_sized = v(sized)[0]
let vmax = vecmax(vr)
let vmin = vecmin(vr)
let vmean = mean(vr)
let line_ppm_per_v = (vmax - vmin) / (vmean * 0.24) * 1e6
if (vmin < 0.9*vref_sized) | (vmax > 1.1*vref_sized)
  echo "line: VREF leaves +-10% of the sized VREF between 1.08 and 1.32 V"
else
  print line_ppm_per_v
end
.endc
.end
