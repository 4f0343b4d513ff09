* Second review, case 1 (stand-in, not a project block): a diode-connected npn13G2 replica node on 0.2 pF,
* charged to 0.70 V, its bias source off, left for 10 us at -40 C (a power-down pulse). Prints the node's
* voltage at the end of the pulse. Run by hand in a folder with the kit's .spiceinit:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b case1_replica_discharge.sp
.lib cornerHBT.lib hbt_typ
.temp -40
XQ n n 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
C1 n 0 0.2p
.ic v(n)=0.70
.control
set num_threads=1
tran 10n 10u uic
meas tran v_replica_10us find v(n) at=10u
meas tran v_replica_1us find v(n) at=1u
.endc
.end
