# Review table

One line per finding of the design review of the plan (DR1 to DR9, the third review's RR1 to RR5, the fourth review's TR1 to TR5 and the fifth review's UR1 to UR5 below): the finding, the test or run that
the project keeps for it, and its state. "Not built" names the build step (architecture, section 11) that
builds the covering test; its row stands in signoff/pending.

| ID | finding | covering test or run | state |
|---|---|---|---|
| DR1 | The start-up row passes a core that never starts (VREF "settles" at 5 uV). | benches/startup.sp counts a wake only against an active operating point within +-10% of the sized VREF and prints 999 otherwise; tests/test_startup_bench.py: a stand-in stuck at zero prints 999; fault no_startup_device (MSU deleted) caught by spec:startup. | Built (issue 8). The fault's copy: startup/schematic 12.7 us to 999 at all 30 points (docs/benches.md). |
| DR2 | The start-up can release into a second state when it senses A, not Q1's conduction. | Row startup_mc (10 fixed seeds, ss_wcs and ff_bcs) in every signoff run; `make mc` adds 100 start-up samples. | Built (issue 8): 8 npn13G2 replicas on A release S; startup_mc met on the schematic, 6.06 to 9.76 us (SO-8). `make mc` figures: docs/benches.md. |
| DR3 | CI cannot finish as budgeted. | .ci/run prints the whole run's time on its last line; tests/test_budget.py counts runs per row from the configuration (src/culwakeref/runcount.py). | Built (issue 8): 290 runs in the main pass, held to the architecture's figures bench by bench; the 2-core CI time is in docs/benches.md. Issue 15, the extracted block: CI-22 on 2 cores (taskset -c 0,1, the machine otherwise idle) 3011 s, 50.2 min against the 60 min budget; spec 1824 s, faults 686 s; 510 bench runs in the signoff run. Issue 27: the lock's vref_spread at three temperatures makes the main pass 370; npn_ratio_1to1 is caught by spec:iq, so the faults' rows make 100; the 2-core time is not re-measured. |
| DR4 | Faults not rebuilt; `says` texts in clean output; ngspice under PDK=sky130A loads no model. | Both layout faults have `build = "make gds"`, never plain `make`. tests/test_layoutcheck.py asserts that no passing case prints "guard ring open" or "dummy missing". src/culwakeref/ngspice.py writes the kit's .spiceinit (then `set num_threads=1`) into each run folder and runs ngspice with PDK=ihp-sg13g2 and PDK_ROOT whatever the caller's environment says. tests/test_ngspice.py: one sg13_lv_nmos deck with an empty HOME and PDK=sky130A in the caller's environment gets the kit's gm through the runner; the same deck run by hand under PDK=sky130A finds no model. | Built: layout part in step 1, runner and gm test in step 2 (issue 6). The circuit faults' `build = "make gds views"` waits for them (step 3). |
| DR5 | The VREF spread budget left out the one-for-one terms. | Predicted sigma/mean printed beside the 40-sample Monte Carlo; `make mc` runs 1000. | Built: sizing.py prints every term at -40, 27 and 85 C (k = 32: 0.5912% at 27 C, 0.6585% at 85 C; SZ-27); `make mc` at each temperature (docs/benches.md). vref_spread is missed at 85 C (IS27; MC-27a's 1000 samples 0.6821%); in CI-31a one of its 120 runs found no operating point, so signoff measured no figure (docs/benches.md). The 0.5% aim is not met. Pending: bandgap:spec:vref_spread, culwakeref:sizing:spread_aim. |
| DR6 | Power-down as first planned draws 10 to 33 uA. | pd bench at every corner, supply and temperature; a schematic case that grounds the load's gate fails ipd. | Built (issue 8): cwr_pd puts G, M, X and D at VDD and A, B, NB, S at VSS; ipd/schematic met, at most 0.382 uA at ff_bcs, 1.32 V, 85 C (SO-8). The case that grounds the load's gate: fault pd_load_gate_grounded (spec:ipd), 10.5 to 33.9 uA in its copy (FP-9, docs/benches.md). |
| DR7 | No plain deck can measure the loop's phase margin after extraction. | src/culwakeref/loopgain.py (the loop bench) on a two-pole case with a hand-calculated phase margin, within 2 deg (tests/test_loopgain.py). | Built (issue 8): hand case 65.59 deg, script 65.589 deg; pm/schematic met, 49.5 to 78.4 deg (SO-8). Issue 15: on the flat extracted block, G is found as the gate net of the PMOS units from VDD to VREF (M3), and a net named G must be it; a flat stand-in with 1.6 pF on G, 0.9 pF of it wiring capacitors, gives 51.782 deg against 51.79 by hand (tests/test_loopgain.py). pm met on the extracted block, 48.4 to 79.7 deg (EX-15b). |
| DR8 | A one-stage amplifier has no headroom at ss_wcs, -40 C, 1.08 V. | psrr and loop rows at ss_wcs, 1.08 V, -40 C; a sizing test just past the headroom inequality refuses the design. The PSRR path split (`make psrr-paths`, tests/test_psrr_paths.py) is the study that covers the psrr row. | Headroom built (issue 7; slack 142 mV at fs_mixed, 1.08 V, 85 C after issue 8). Loop gain 28.9 to 38.5 dB (CI-8), not 60: psrr/schematic missed, 22.6 to 32.7 dB (SO-8). Pending: bandgap:spec:psrr/schematic, culwakeref:sizing:loop_gain. Study S-9 (docs/benches.md): two stages gave 62.5 to 68.8 dB and psrr 24.3 to 33.0 dB; not landed. Issue 13: the split of the present circuit (PS-13a) and tries 6 to 9 with a diode on G (docs/benches.md); try 6 shows the headroom failure again with a plain mirror load (pair V_DS 58 mV at ss_wcs, 1.08 V, -40 C); none landed. |
| DR9 | The noise stretch row is out of reach by about 3x. | The noise bench's figure against a hand calculation of R3's share at one point. | Built (issue 8): a 253.5 kohm stand-in gives 20.168 uVrms against 20.169 by hand (tests/test_bench_checks.py); the block gives 167 to 214 uVrms (SO-8), missed as expected. |

## Second review of the plan

Cases found by reading the plan and the specification. Each was held against the plan; what was run is
named. All three held for the plan. None of the parts they touch (start-up, power-down, benches, the
specification's load) is built yet, so each rule goes into the part's pending row.

| case | what was run or worked | held | rule, and where it stands |
|---|---|---|---|
| 1. Power-down leaves the start-up's sense node charged; no bench wakes the block twice. | docs/review/case1_replica_discharge.sp (stand-in: one diode-connected npn13G2 on 0.2 pF from 0.70 V, source off, -40 C, hbt_typ), run by hand with ngspice 45: 0.644 V after 1 us, 0.598 V after 10 us. A sense that reads 0.49 V as conducting still reads this as conducting. | yes | PD discharges every start-up state node: S, and A (the replicas' bases); built in cwr_pd (issue 7). Built (issue 8): the startup bench's second wake (PD high 10 us from 20 us) at every point and in startup_mc; wake 2 up to 9.76 us (SO-8). |
| 2. Start-up time against the end of a 20 us window lets a slow tail pass. | Worked by hand: VREF 3% low decaying with tau = 20 us is 1.10% low at 20 us; against that value it enters the 1% band at 7.1 us; against the settled value it is 1.82% low at 10 us and enters the band at 22 us. | yes | Final VREF comes from an active operating point at the same corner, supply, temperature and seed; t_start_us is the last entry into its +-1% band; a transient that ends outside the band fails. Built (issue 8): tests/test_startup_bench.py, a 3% tail with tau 20 us prints 999. |
| 3. VREF is an unbuffered 232 kohm node with no load stated or simulated. | Worked by hand: 232 kohm x 10 pF gives tau = 2.32 us and 1% settling from zero in 4.6 tau = 10.7 us; 30 nA x 232 kohm = 7.0 mV, 1.1% of 0.646 V. | yes | The largest load capacitance and DC current at VREF, agreed with the radio blocks, are stated in the project's specification (specs/bandgap.toml) and the datasheet; every bench carries that load; a buffer is added if rows then fail. cload = 2 pF comes from the locked corners into spec.py; every bench, the loop bench included, loads VREF with {cload} (issue 8). Datasheet and buffer decision open. Pending: culwakeref:sizing:vref_load. |

## Third review of the plan (RR1 to RR5)

One reviewer's findings before step 2, each with the test that covers it and the build step (architecture,
section 11) that builds that test.

| ID | finding | covering test or run | state |
|---|---|---|---|
| RR1 | On the schematic, a circuit fault simulated the unpatched netlist (views/, not build/views/). | Each circuit fault caught by its row on the schematic; signoff's `schematic = "build/views/{cell}.spice"`, `[[rebuilt]]` holding views/ equal to build/views/. | Built (issue 8): three circuit faults with `build = "make gds views"`; results in docs/benches.md. |
| RR2 | The HBT was characterised at the wrong current density; a 2% hand check rejected the kit's own ΔV_BE. | src/culwakeref/hbt.py sweeps npn13G2 from 1 nA a unit and gives R1/R0 at Q1's and Q2's own unit currents (`r1_over_r0(corner, i, k)`); tests/test_hbt.py holds ΔV_BE at 27 C within 3% of V_T ln 8 and R1/R0 at 40 nA above R1/R0 at 1 uA. Figures: docs/characterisation.md. | Built: the characterisation (issue 6); the sizing reads V_BE(T, I) at Q1's own 32 nA a unit and solves the core with the PTAT current, the rppd TC and the mirror's lambda (issue 7, SZ-1: least-TC R1/R0 8.57 against 8.86 first order). |
| RR3 | The headroom inequality was held at ss_wcs, not at the worst corner (fs, 1.08 V, -40 C, about 22 mV tighter). | A sizing test 1 mV past the inequality at fs, 1.08 V, -40 C is refused, naming the inequality and the corner. | Built (issue 7): the inequality is held at every corner, supply and temperature of the iq row; the worst for this topology is fs_mixed, 1.08 V, 85 C (SZ-1), not -40 C; tests/test_sizing.py: margin 1 mV past the slack refused, naming the inequality and the point; both orders of the points. |
| RR4 | A power-down switch on VREF leaks while active (2.1 mV at ff, 85 C for 1 um) and costs TC. | The tc row at ff_bcs; the VREF prediction at 85 C counts the active leakage of every switch on a sized node. | No switch on VREF; the switches on A, B, X and D are 0.15 / 10 um (issue 8: at L 1 um they moved VREF by up to 10 mV at ff, 85 C). tc/schematic met, worst 42.3 ppm/C (SO-8). Their leakage is counted in the VREF and TC predictions since issue 13 (PR-13L: 1.550 nA each on A and B at ff_bcs, 1.32 V, 85 C, VREF +0.355 mV; the switches on X, D, G, M, NB and S listed against their nodes' currents, docs/sizing.md). Equal leakage on A and B does not cancel in VREF, as the architecture's power-down paragraph has it: the loop holds ΔV_BE and the mirror supplies the leaked current, so VREF rises by about I_L·R3 (tests/test_sizing.py, the stand-in core). tests/test_leakage.py holds the switches' table against a separate `.op`. |
| RR5 | The start-up bench costs 50 us of transient a run, not 20; the run counts summed to 290, not 260. | The 2-core CI time in docs with the run count row by row; one extracted start-up run timed and re-planned above 14 s. | Built in part (issue 8): run count and 2-core CI time in docs/benches.md; one schematic start-up run at ss_wcs, 1.08 V, -40 C took 15.3 s. The step is 50 ns over all 50 us (one maximum step a run). Issue 15 (RR5-15, docs/benches.md): one extracted start-up run at ss_wcs, 1.08 V, -40 C took 15.6 s wall on one thread, the machine otherwise idle, with 1202 time points (477 in the first wake, 259 in the sleep, 466 in the second); the schematic's was 16.0 s and 1214 points (RR5-9). Over the 14 s at which RR5 re-plans; a coarser sleep would save at most 259 of 1202 points (22%). The 2-core CI time: docs/benches.md. |

## Fourth review (TR1 to TR5)

One reviewer's findings before steps 4 to 6 (supply rejection, cell layouts, top layout and extraction), each with
the test or run that covers it.

| ID | finding | covering test or run | state |
|---|---|---|---|
| TR1 | The MIM capacitors use Metal4, Metal5 and TopMetal1; lef.py writes OBS on Metal1 to Metal3 only. | signoff's lef check on cwr_amp and cwr_bandgap; tests/test_layout_top.py: the top cell itself draws no Metal4, Via3, Metal5, Via4, TopVia1 or TopMetal1. | Built. cwr_amp (issue 14): its cmim plates and their vias lie over the rppd array; lef.py writes OBS on every metal that a cell draws, Metal1 to TopMetal1 (tests/test_lef.py); with OBS on Metal1 to Metal3 only the lef check failed on 10 pieces of Metal4, Metal5 and TopMetal1 (a probe, docs/cells.md). cwr_bandgap (issue 15): routed on Metal2 and Metal3 (Metal1 inside the cells); views/cwr_bandgap.lef has OBS on Metal1 to TopMetal1 (cwr_amp's plates); signoff's lef check passes on all seven cells (LAY-15a, docs/cells.md). |
| TR2 | The spread row sits at 85% of its limit, and every change of the device list deals its 40 seeds again. | `make mc RUNS=1000` on each new circuit, beside the sizing's predicted sigma/mean (at most 0.589%, and the 1000-sample figure at most 0.5655%). | The device list did not change in issue 13 (tries 6 to 10 were not landed, and no sizing or Monte Carlo run was made on them). Issue 14 added dummies only, with the circuit unchanged (build/views/cwr_bandgap.spice the same): 2 PMOS in cwr_mirror, 4 npn13G2 in cwr_startup, 16 MOS in cwr_amp. Their mismatch samples deal the 40 seeds again: vref_spread 0.629% (`signoff sim signoff/bandgap.toml op --schematic` with the mirror's and the start-up's dummies), 0.6295% with the amplifier's too (LAY-14c's tree), against 0.607% in SO-8 and the 0.667% limit. `make mc RUNS=1000` was not run on the new list; MC-8a's 0.5655% is of the list before the dummies. Issue 15, the extracted block: the extraction's device order deals the seeds again with every layout change. EX-15a (C_D 24 um) 0.510% over the 40 seeds; EX-15b (C_D 20 um, the same circuit at DC) 0.6618%, 0.7% under the limit. MC-15: 1000 samples on EX-15b's extracted netlist (`signoff sim signoff/bandgap.toml op --corner tt --samples 1000`) 0.5887%, the sizing's predicted 0.588%; at that sigma a 40-seed deal passes 0.667% with a chance of about 8 in 9 (chi-square, 39 degrees of freedom: 39 x (0.6667/0.5887)^2 = 50.0). `make mc RUNS=1000` (the schematic) was not run. |
| TR3 | Fault entries that error instead of catching: a says text printed on clean runs, patches left without their target when code moves, DR6's case lost with a new amplifier. | signoff's faults check: every entry caught by its own row or text, in every CI run. tests/test_layoutcheck_mos.py: the clean cwr_mirror prints neither "dummy missing" nor "centroids apart". | No generator code moved and no amplifier was landed in issue 13, so every patch still applies; all six faults caught in CI-13 and CI-14 (docs/benches.md). A new amplifier brings its faults again in the same commit (issue 13, item 5). Issue 14 adds two layout faults of cwr_mirror: mirror_no_dummies (the row's end dummies not drawn; says "dummy missing") and mirror_units_swapped (the first M1 and M3 units exchanged; says "centroids apart", not "centroid offset", which a clean run prints). Both caught in LAY-14d, with no_guard_ring and no_dummy_row (docs/cells.md, Faults). In issue 14 the layout writer moved into src/culwakeref/bandgap/layout/ (commit ca793c3); no_guard_ring's and no_dummy_row's patches moved with the code in that commit, and each still made `make layoutcheck` print its text (checked by hand on the patched tree; LAY-14d). |
| TR4 | Schematic rows left on the pending list once the block has a layout fail the first run after layout. | The first signoff run with the top layout. | Built (issue 15). EX-15a, the first run with the top layout, failed on exactly this: 'nothing fails under the pending row' for vref_spread, tc, iq, ipd, pm and psrr/schematic. Commit d3c84dd gives the block its C_D and drops every bandgap:spec:ROW/schematic row and every row met on the extracted block; psrr alone stands, as bandgap:spec:psrr with its extracted figure (21.95 dB, EX-15b; docs/benches.md). |
| TR5 | A fault's copy may simulate a broken layout, caught by a short instead of the planted change. | Each fault copy checked LVS-clean once, recorded in docs. | Built (issue 15). The top is placed from the cells' drawn boxes (bandgap/layout/top.py): no coordinate is fixed. FL-15 (docs/cells.md): every circuit fault's copy (rppd_ratio_20pct, no_startup_device, npn_ratio_1to1, pd_load_gate_grounded) is LVS-clean on all seven cells; rppd_ratio_20pct's cwr_rppd_array is 22.4 um wider and the block with it. Of the layout faults, no_guard_ring's copy fails LVS on cwr_npn_cc (its own change: the ring carries the emitters' VSS); the other three pass. Every fault caught in CI-22 on the extracted copies, each by its planted change (docs/benches.md). |

## Fifth review (UR1 to UR5)

One reviewer's findings before step 4b (supply rejection, second round) and step 7 (symbol and Verilog-A), each with
the test or run that covers it. The folded amplifier (issue 20) is schematic only; its figures are docs/benches.md's
SCH-20c.

| ID | finding | covering test or run | state |
|---|---|---|---|
| UR1 | With the amplifier's bias from the core, the wake becomes a trickle unless the start-up lets go at a large fraction of the final current. | The sizing's release fraction and wake estimate at every point, refused over 8 us (sizing.py, tests/test_sizing_folded.py); the startup and startup_mc rows on the folded schematic. | Folded block: the start-up pulls G itself (MSG) and lets go past the final current, the amplifier slewing G back at 2 I_F - I_T; startup 6.11 to 9.86 us at 28 of 30 points, startup_mc 7.28 to 9.45 us at 38 of 40 (SCH-20c): the 10 us limit met where measured, the 8 us aim missed at 20 points. The sizing's estimate (SZ-20, docs/sizing.md): 7.32 to 12.70 us, over 8 us at 25 of 30 points; printed as folded NOT MET beside the drawn follower, refused when the block is sized as folded (tests/test_sizing_folded.py). |
| UR2 | Leakage into a high-impedance G moves VREF through the loop's offset. | The sizing's G leakage budget (net off-current on G at ff_bcs, 1.32 V, 85 C over g_m,in times dVREF/dV_os), refused over 1 mV; the tc row at ff_bcs. | Folded block: MSG is two NMOS in series (the single 0.3 / 1 um device cost 4.4 dB of psrr at ff_bcs, 85 C). The leakage that moved tc most was not on G but on N, the NMOS mirror's gate: one 0.15 / 1 um switch there moved tc at ff_bcs, 1.08 V from 54.1 to 86.4 ppm/C (TC-20); N now goes down through two 0.15 / 10 um switches in series; tc 55.57 ppm/C at ff_bcs, 1.08 V is still over 50 (SCH-20c, docs/benches.md). The sizing's budget on G (SZ-20): MPG 0.146 nA and MSG 1.048 nA at ff_bcs, 1.32 V, 85 C, +0.426 mV on VREF, within 1 mV; it does not count the gate current of the gates on G, 3.01 nA at tt and 7.99 nA at ff_bcs, 85 C (ST-20b), about -3.8 mV on VREF there: over the 1 mV that UR2 sets, and not refused, since the tables hold no gate current. |
| UR3 | A MIM over the resistor array couples VDD into VREF. | Not held (checked by hand in the review: -98 dB). | No change. The extracted netlist carries any such coupling. |
| UR4 | At 10 kHz V_SG is held by G_L against C_S, not by the capacitance to VDD; the planned psrr fault cannot be caught. | The sizing's psrr estimate G_L / (omega C_S g_m,M R3) with C_S term by term; the psrr fault that moves G's capacitance to VDD onto VSS lands with psrr's pending row dropped (issue 21). | Folded block on the schematic: psrr 47.55 to 57.80 dB at 28 of 30 points (SCH-20c). The first cut's figure was a DC term, not UR4's: G's conductance to VSS against g_m,in (docs/benches.md, "What holds each miss"). The fault: not built (issue 21). |
| UR5 | The model check cannot fail, and CI has no time for it. | model-check on held-out points, reading signoff's report; a planted model error. | Not built (issue 22). Pending: culwakeref:views:verilog_a. |

## Findings from the issues

| ID | finding | covering test or run | state |
|---|---|---|---|
| IS27 | The spread budget and Monte Carlo held 27 C only; the 40 seeds give 0.740% at 85 C. | The budget at -40, 27 and 85 C; `make mc` at each. | Not met; four attempts at k = 64 on signoff/pending. |
| IS28 | No document said how long PD must be high before a wake; after 1 us of power-down the wake took 10.57 us. | The startup bench's 10 us sleep. | Documented: least power-down 10 us (docs/cells.md, cwr_bandgap's PD port). |
| IS31 | bandgap:drc:cwr_amp/LU.b and bandgap:drc:cwr_bandgap/LU.b: the middle of the pair's 40 um channels lay 22.74 um from a substrate tie (LU.b: 20 um); signoff's drc passed it. | `make latchup` (tests/test_latchup.py: the built cells and a hand figure); fault pair_no_ties. | Met: a p+ tie strip between every two units of the pair; farthest N+Activ 5.612 um in both cells (LU-31b, docs/cells.md). |
