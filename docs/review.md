# Review table

One line per finding of the design review of the plan (DR1 to DR9, and the third review's RR1 to RR5 below): the finding, the test or run that
the project keeps for it, and its state. "Not built" names the build step (architecture, section 11) that
builds the covering test; its row stands in signoff/pending.

| ID | finding | covering test or run | state |
|---|---|---|---|
| DR1 | The start-up row passes a core that never starts (VREF "settles" at 5 uV). | A schematic bench case with the start-up device removed prints a failed measure; fault no_startup_device caught by spec:startup. | Not built: step 3 (benches), step 4 (fault). Pending: culwakeref:benches, culwakeref:fault:no_startup_device. |
| DR2 | The start-up can release into a second state when it senses A, not Q1's conduction. | Row startup_mc (10 fixed seeds, ss_wcs and ff_bcs) in every signoff run; `make mc` adds 100 start-up samples. | Circuit built (issue 7): cwr_startup senses Q1's conduction with 8 npn13G2 replicas whose bases are on A, through an NMOS cascode (docs/sizing.md). The startup_mc row waits for the startup bench (issue 8). Pending: bandgap:spec:startup_mc, culwakeref:mc_target. |
| DR3 | CI cannot finish as budgeted. | .ci/run prints the whole run's time on its last line; tests/test_budget counts runs per row from the configuration. | Time line built here (docs/cells.md gives the run). tests/test_budget not built: step 3, when the benches exist. Pending: culwakeref:benches. |
| DR4 | Faults not rebuilt; `says` texts in clean output; ngspice under PDK=sky130A loads no model. | Both layout faults have `build = "make gds"`, never plain `make`. tests/test_layoutcheck.py asserts that no passing case prints "guard ring open" or "dummy missing". src/culwakeref/ngspice.py writes the kit's .spiceinit (then `set num_threads=1`) into each run folder and runs ngspice with PDK=ihp-sg13g2 and PDK_ROOT whatever the caller's environment says. tests/test_ngspice.py: one sg13_lv_nmos deck with an empty HOME and PDK=sky130A in the caller's environment gets the kit's gm through the runner; the same deck run by hand under PDK=sky130A finds no model. | Built: layout part in step 1, runner and gm test in step 2 (issue 6). The circuit faults' `build = "make gds views"` waits for them (step 3). |
| DR5 | The VREF spread budget left out the one-for-one terms. | Predicted sigma/mean printed beside the 40-sample Monte Carlo; `make mc` runs 1000. | Built (issue 7): sizing.py prints every term from the kit's mismatch parameters (SZ-1: total 0.589% at k = 32); signoff's 40-sample vref_spread/schematic gave 0.680% (SO-1): missed. The 0.5% aim is not met by any k up to 64. `make mc` not built (issue 8). Pending: bandgap:spec:vref_spread/schematic, culwakeref:sizing:spread_aim, culwakeref:mc_target. |
| DR6 | Power-down as first planned draws 10 to 33 uA. | pd bench at every corner, supply and temperature; a schematic case that grounds the load's gate fails ipd. | Circuit built (issue 7): cwr_pd pulls G and M (PMOS gates) to VDD through PMOS switches and A, B, D, X, NB and S to VSS; no PMOS diode node is grounded. Predicted off current 62 nA at ff, 85 C (SZ-1). The pd bench waits for issue 8. Pending: bandgap:spec:ipd, culwakeref:benches. |
| DR7 | No plain deck can measure the loop's phase margin after extraction. | loopgain.py on a two-pole case with a hand-calculated phase margin, within 2 deg. | Not built: step 3. Pending: bandgap:spec:pm, culwakeref:benches. |
| DR8 | A one-stage amplifier has no headroom at ss_wcs, -40 C, 1.08 V. | psrr and loop rows at ss_wcs, 1.08 V, -40 C; a sizing test just past the headroom inequality refuses the design. | Built in part (issue 7): the pair's drain does not drive G (a follower does); the headroom inequality, with the load's level shift, holds with 125 mV slack at the worst point, fs_mixed 1.08 V 85 C (SZ-1); tests/test_sizing.py refuses a margin 1 mV past the slack. DC loop gain 29 to 36 dB: the 60 dB aim is NOT met. psrr and loop rows: issue 8. Pending: bandgap:spec:psrr, bandgap:spec:pm, culwakeref:sizing:loop_gain. |
| DR9 | The noise stretch row is out of reach by about 3x. | The noise bench's figure against a hand calculation of R3's share at one point. | Not built: step 3. Pending: culwakeref:benches. |

## Second review of the plan

Cases found by reading the plan and the specification. Each was held against the plan; what was run is
named. All three held for the plan. None of the parts they touch (start-up, power-down, benches, the
specification's load) is built yet, so each rule goes into the part's pending row.

| case | what was run or worked | held | rule, and where it stands |
|---|---|---|---|
| 1. Power-down leaves the start-up's sense node charged; no bench wakes the block twice. | docs/review/case1_replica_discharge.sp (stand-in: one diode-connected npn13G2 on 0.2 pF from 0.70 V, source off, -40 C, hbt_typ), run by hand with ngspice 45: 0.644 V after 1 us, 0.598 V after 10 us. A sense that reads 0.49 V as conducting still reads this as conducting. | yes | PD discharges every start-up state node: S, and A (the replicas' bases); built in cwr_pd (issue 7). The second wake waits for the startup bench (issue 8). Pending: culwakeref:benches:startup_second_wake. |
| 2. Start-up time against the end of a 20 us window lets a slow tail pass. | Worked by hand: VREF 3% low decaying with tau = 20 us is 1.10% low at 20 us; against that value it enters the 1% band at 7.1 us; against the settled value it is 1.82% low at 10 us and enters the band at 22 us. | yes | Final VREF comes from an active operating point at the same corner, supply, temperature and seed; t_start_us is the last entry into its +-1% band; a transient that ends outside the band fails. Pending: culwakeref:benches:startup_final_from_op. |
| 3. VREF is an unbuffered 232 kohm node with no load stated or simulated. | Worked by hand: 232 kohm x 10 pF gives tau = 2.32 us and 1% settling from zero in 4.6 tau = 10.7 us; 30 nA x 232 kohm = 7.0 mV, 1.1% of 0.646 V. | yes | The largest load capacitance and DC current at VREF, agreed with the radio blocks, are stated in the project's specification (specs/bandgap.toml) and the datasheet; every bench carries that load; a buffer is added if rows then fail. cload = 2 pF comes from the locked corners into spec.py; op and tempco load VREF with {cload} (issue 7). Datasheet and buffer decision open. Pending: culwakeref:sizing:vref_load. |

## Third review of the plan (RR1 to RR5)

One reviewer's findings before step 2, each with the test that covers it and the build step (architecture,
section 11) that builds that test.

| ID | finding | covering test or run | state |
|---|---|---|---|
| RR1 | On the schematic, a circuit fault simulated the unpatched netlist (views/, not build/views/). | Each circuit fault caught by its row on the schematic; signoff's `schematic = "build/views/{cell}.spice"`, `[[rebuilt]]` holding views/ equal to build/views/. | Schematic moved (issue 7): `schematic = "build/views/{cell}.spice"`; `[[rebuilt]]` holds views/ equal. The circuit faults wait for issue 8. Pending: culwakeref:fault:*. |
| RR2 | The HBT was characterised at the wrong current density; a 2% hand check rejected the kit's own ΔV_BE. | src/culwakeref/hbt.py sweeps npn13G2 from 1 nA a unit and gives R1/R0 at Q1's and Q2's own unit currents (`r1_over_r0(corner, i, k)`); tests/test_hbt.py holds ΔV_BE at 27 C within 3% of V_T ln 8 and R1/R0 at 40 nA above R1/R0 at 1 uA. Figures: docs/characterisation.md. | Built: the characterisation (issue 6); the sizing reads V_BE(T, I) at Q1's own 32 nA a unit and solves the core with the PTAT current, the rppd TC and the mirror's lambda (issue 7, SZ-1: least-TC R1/R0 8.57 against 8.86 first order). |
| RR3 | The headroom inequality was held at ss_wcs, not at the worst corner (fs, 1.08 V, -40 C, about 22 mV tighter). | A sizing test 1 mV past the inequality at fs, 1.08 V, -40 C is refused, naming the inequality and the corner. | Built (issue 7): the inequality is held at every corner, supply and temperature of the iq row; the worst for this topology is fs_mixed, 1.08 V, 85 C (SZ-1), not -40 C; tests/test_sizing.py: margin 1 mV past the slack refused, naming the inequality and the point; both orders of the points. |
| RR4 | A power-down switch on VREF leaks while active (2.1 mV at ff, 85 C for 1 um) and costs TC. | The tc row at ff_bcs; the VREF prediction at 85 C counts the active leakage of every switch on a sized node. | Built (issue 7): no switch on VREF; tc/schematic met at every corner and supply (SO-1: 6.8 to 45.9 ppm/C, worst fs_mixed 1.08 V). The switches on A and B (0.15 / 1 um) are not yet counted in the VREF prediction. Pending: bandgap:spec:tc, culwakeref:prediction:tc. |
| RR5 | The start-up bench costs 50 us of transient a run, not 20; the run counts summed to 290, not 260. | The 2-core CI time in docs with the run count row by row; one extracted start-up run timed and re-planned above 14 s. | Not built: step 3 (issue 8, benches) and step 4 (extraction). Pending: culwakeref:benches. |
