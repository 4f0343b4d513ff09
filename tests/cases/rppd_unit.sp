* One rppd unit of cwr_rppd_array (w 0.5 um, l 26 um) at tt, 27 C, 1 V across: prints its resistance.
* Run by tests/test_rppd_unit.py through culwakeref.ngspice; by hand: beside the kit's .spiceinit, PDK=ihp-sg13g2.
.lib cornerRES.lib res_typ
X1 a 0 0 rppd w=0.5u l=26u
V1 a 0 1
.control
set num_threads=1
op
let r_unit_ohm = 1/abs(i(V1))
print r_unit_ohm
.endc
.end
