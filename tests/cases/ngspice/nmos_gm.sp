* sg13_lv_nmos W 10 um, L 1 um at V_GS 0.5 V, V_DS 0.3 V, tt, 27 C: prints gm_s from the PSP operating point.
* Run by tests/test_ngspice.py through the runner (DR4); by hand: beside the kit's .spiceinit, PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
XM1 d g 0 0 sg13_lv_nmos w=10u l=1u ng=1
Vg g 0 0.5
Vd d 0 0.3
.control
set num_threads=1
op
let gm_s = @n.xm1.nsg13_lv_nmos[gm]
print gm_s
.endc
.end
