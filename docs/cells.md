# Central cells

The two cells that every later row stands on (architecture, section 11, step 1). Both are written from one
device list by `make views`; the netlists and LEFs are committed under views/.

Run named below as **CI-1**: `.ci/run` on a clean clone of commit 8e4bc23 with shared/ beside it, an empty
HOME, CI=true, under `taskset -c 0,1` (2 cores), 2026-12-19. Its signoff run ended SIGNOFF OPEN: lock,
rebuilt, lef, pex, lvs, drc and faults passed; spec is open (no bench yet); goals N/A.

## cwr_npn_cc

- Q1:Q2 = 1:8 npn13G2 (Nx 1, le 0.9 um, we 0.07 um) in a 3x3 common centroid of sites: Q1 in the centre
  site, Q2 in the eight around it; k = 32 units a site (4 rows x 8 columns), 288 active units.
- Dummy ring: 76 npn13G2, every terminal on VSS. Lattice 26 x 14 units at 6.7 x 7.11 um (the PCell's
  pSD box, abutted).
- p+ guard ring (Activ, pSD, Cont, Metal1; 0.6 um wide, 1.0 um outside the dummies' own substrate ring),
  tied to VSS.
- Wiring: emitters on a Metal2 strap a row, down to the ring at both ends; collector and base of each unit
  on a Metal3 line a column; Metal2 buses between the bands; QA leaves on the left, QB on the right, both on
  Metal3; VSS on a Metal2 pad on the ring. Metal4 and Metal5 are free.
- Ports: QA (Q1's collector and base), QB (Q2's), VSS.

| figure | value | run |
|---|---|---|
| area | 18,465 um^2 (179.8 x 102.7 um) | CI-1, signoff lvs: cwr_npn_cc.area_um2 |
| share of the area row's 30,000 um^2 | 62% | from the line above |
| wiring capacitance | 528.4 fF | CI-1, signoff pex: cwr_npn_cc.wiring_fF |
| devices matched in LVS | 364, 3 ports | CI-1, signoff lvs |
| ring gaps | 0 | `make layoutcheck` on the CI-1 build |
| dummies | 76 found of 76 expected | `make layoutcheck` on the CI-1 build |
| units | Q1 32, Q2 256 | `make layoutcheck` on the CI-1 build |
| Q1 to Q2 centroid offset | 0.0 nm (limit 5 nm) | `make layoutcheck` on the CI-1 build |

The HBT array is the largest single item of the area row. The plan's estimate was about 17,000 um^2
(364 PCell boxes); the guard ring and the QA and QB joins outside it add the rest.

## cwr_rppd_array

- R0, R1a, R1b and R3 from one unit rppd segment (w 0.5 um, l 26 um, straight); 4, 28, 28 and 17 units;
  one dummy segment at each end, both ends on VSS. R1/R0 = 7.0 from the counts.
- Order: mirror-symmetric (palindromic), each resistor spread evenly over the half, so every resistor's
  centroid is the array's centre; R3's odd unit takes the centre slot. Pitch 1.4 um.
- Series links: Metal2 stubs from the pins to Metal3 tracks above and below the ring (left-edge track
  assignment). Terminals leave on Metal2 at the top and bottom edges.
- p+ guard ring around the segments, tied to VSS; VSS on a Metal2 pad on its left side.
- Ports: R0_1, R0_2, R1A_1, R1A_2, R1B_1, R1B_2, R3_1, R3_2 (terminal 1 is the chain's first unit's
  bottom end), VSS (the substrate).

| figure | value | run |
|---|---|---|
| area | 4,457.7 um^2 (113.66 x 39.22 um) | CI-1, signoff lvs and lef |
| wiring capacitance | 353.8 fF | CI-1, signoff pex |
| devices matched in LVS | 79, 9 ports | CI-1, signoff lvs |
| unit resistance, tt, 27 C | 13.52 kohm from the sheet value (260 ohm/sq); 13.34 kohm in ngspice | tests/test_rppd_unit.py (held within 3%) |
| R0, R1a = R1b, R3 at tt (ngspice unit) | 53.4, 373.5, 226.8 kohm | counts x 13.34 kohm |

## cwr_mirror and cwr_pd

Run named below as **LAY-14a**: `make views`, then `signoff run signoff/bandgap.toml --only drc,lvs,pex,lef -j 2`
under `taskset -c 0,1` (2 cores), from the worktree's root on commit fcbacd0 (branch lay-mirror-pd), 2026-12-20.
Verdict SIGNOFF PARTIAL (--only): drc, lvs, pex and lef passed on cwr_npn_cc, cwr_rppd_array, cwr_mirror and
cwr_pd; cwr_amp, cwr_startup and cwr_bandgap are not laid out. 18 s.

Both cells are drawn by the MOS row helper of bandgap/layout/common.py (`mos_row`):
- A row stands up the y axis: one kit PCell (pmos or nmos, ng 1) a unit, source on the left, drain on the right,
  a poly gate pad above each unit with a row of Cont and a Metal1 strip.
- Sources and gates leave on Metal2 to Metal3 tracks on the left, drains to tracks on the right, one track a net,
  0.6 um pitch. A gate on a net of the right channel leaves to the right. A terminal on the gate's net is joined
  to the gate on Metal1.
- Every NMOS row sits in a closed p+ ring on VSS, every PMOS row in one n-well with a closed n+ ring on VDD; ring
  0.6 um wide, 0.6 um from the row's outermost shape; the bulk's track is tied to the ring's top and bottom sides.
- Ports on Metal3, at the cell's top or bottom edge, each the end of its net's track.

### cwr_mirror

- M1 (drain A), M2 (B), M3 (VREF): m_core = 4 PMOS units each of 5.75 / 20 um (the sizing's values), gates on G,
  sources on VDD.
- One row of 14 units, bottom to top: MD_0, M1 M2 M3 M1 M2 M3 M3 M2 M1 M3 M2 M1, MD_1. The order is
  mirror-symmetric (circuit.interdigitate): M1 in slots 1, 4, 9, 12, M2 in 2, 5, 8, 11, M3 in 3, 6, 7, 10; each
  sums to 26, so all three centroids lie at slot 6.5, the row's centre. A linear gradient along the row cancels
  in all three.
- A dummy at each end: one unit of the same PMOS, gate, source, drain and bulk on VDD (off), drawn with its three
  terminals joined on Metal1. Both are in the device list and the netlist (XMD_0, XMD_1 in views/cwr_mirror.spice);
  signoff's lvs drops them as shorted dummies.
- Unit pitch 6.59 um; tracks G and VDD on the left, A, B and VREF on the right.
- One n-well, n+ ring on VDD. Ports VDD, G, A, B, VREF at the top edge.

| figure | value | run |
|---|---|---|
| area | 2,565 um^2 (26.55 x 96.61 um) | LAY-14a, signoff lvs and lef: cwr_mirror.area_um2 |
| wiring capacitance | 216.0 fF | LAY-14a, signoff pex: cwr_mirror.wiring_fF |
| by net (sum of the net's wiring capacitors) | G 174.9, VDD 179.8, A 20.2, B 27.9, VREF 18.7 fF | LAY-14a, build/signoff/bandgap/netlists/cwr_mirror.spice |
| devices matched in LVS | 5 (M1, M2, M3 at m = 4; two dummies), 5 ports | LAY-14a, signoff lvs |
| row read from the GDS, bottom to top | dummy M1 M2 M3 M1 M2 M3 M3 M2 M1 M3 M2 M1 dummy (x 12.975 um) | LAY-14d, `make layoutcheck` in the clean copy |
| dummies at row ends | 2 of 2 | LAY-14d, `make layoutcheck` in the clean copy |
| M1, M2, M3 centroids (mean channel centre) | each at (12.975, 47.720) um | LAY-14d, `make layoutcheck` in the clean copy |
| centroid offset, worst pair | 0.0 nm (limit 5 nm) | LAY-14d, `make layoutcheck` in the clean copy |

G's 174.9 fF (167 fF of it to VDD: the gate strips over the n-well) is 1.6% of the gate capacitance on G
(about 11 pF, params.py, PdParams). A and B couple by 12.2 fF, B and VREF by 10.9 fF (neighbouring tracks).

### cwr_pd

- The ten switches of pd_devices, one unit each at its own size (PdParams). No matching and no dummies: each
  switch is either on or off.
- Two rows, bottom to top: the NMOS switches MNS, MNNB, MNB, MNA, MNI in a p+ ring on VSS; 1.0 um above that ring
  the PMOS switches MPI, MPG, MPM, MPX, MPD in an n-well with an n+ ring on VDD. The inverter's MNI and MPI meet
  where the rows do.
- PD (every NMOS gate, MPI's gate) and PDB (the inverter's output, the PMOS switches' gates) are each one
  straight Metal3 track through both rows.
- Ports VDD, G, M, X, D at the top edge; VSS, PD, A, B, NB, S at the bottom edge.

| figure | value | run |
|---|---|---|
| area | 347.2 um^2 (17.81 x 19.495 um) | LAY-14a, signoff lvs and lef: cwr_pd.area_um2 |
| wiring capacitance | 33.25 fF | LAY-14a, signoff pex: cwr_pd.wiring_fF |
| by net | PDB 14.3, VSS 13.2, VDD 9.3, PD 9.2; the switched nodes G 4.6, M 5.3, A 1.5, B 1.8, X 1.9, D 1.4, NB 2.3, S 1.8 fF | LAY-14a, build/signoff/bandgap/netlists/cwr_pd.spice |
| devices matched in LVS | 10, 11 ports | LAY-14a, signoff lvs |

### Area so far

The four laid-out cells take 26,604 um^2 in LAY-14a (cwr_npn_cc 18,465, cwr_rppd_array 5,226, cwr_mirror 2,565,
cwr_pd 347): 89% of the 30,000 um^2 stretch row, before cwr_amp and cwr_startup.

### Not done for these two cells

- cwr_pd has no matched array and no layoutcheck entry.
- No simulation on their extracted netlists (the rows stay judged on the schematic). Pictures: below.

## cwr_startup

Run named below as **LAY-14b**: `make views`, then `signoff run signoff/bandgap.toml --only drc,lvs,pex,lef -j 2`
under `taskset -c 2,3` (2 cores), from the worktree's root on commit 190b571 (branch lay-su), 2026-12-20. Verdict
SIGNOFF PARTIAL (--only): drc, lvs, pex and lef passed on cwr_npn_cc, cwr_rppd_array, cwr_mirror, cwr_pd and
cwr_startup; cwr_amp and cwr_bandgap are not laid out. 22 s. Not run: lock, spec, rebuilt, goals, faults.

- Replicas: the 8 QR of the sizing (npn13G2, Nx 1, le 0.9 um; collector SC, base A, emitter VSS) in one array of
  2 rows of 4 (rows of at most 4, balanced: circuit.REPLICAS_A_ROW), units abutted on the PCell's pSD box
  (6.7 x 7.11 um). A dummy npn13G2 (QD, every terminal on VSS) at each end of every row: 4 dummies, in the device
  list and the netlist (XQD_0 to XQD_3 in views/cwr_startup.spice); lvs matches them (19 devices).
- A closed p+ guard ring on VSS round the array, 1.0 um outside the units' own substrate rings, 0.6 um wide.
- Wiring of the array: emitters on a Metal2 strap a row, tied to the ring at both ends; a row's collectors on one
  Metal2 bus (SC) and its bases on another (A); a dummy's collector, base and emitter joined on Metal2.
- Above the array: MSC and MSU in one NMOS row (bottom to top) in a p+ ring on VSS; SC and A come up on its
  Metal3 tracks straight from the buses. Beside it, 1.0 um from the p+ ring: MSP1 to MSP4 and MSPD in one PMOS
  row (bottom to top), in an n-well with an n+ ring on VDD. The switches sit next to the nodes they drive: MSC and
  MSU on A's and SC's tracks, 2.1 um above the array's guard ring.
- Joins on Metal2 bars: the stack's links SP1 to SP4 above the n+ ring (a drain on the right is the next unit's
  source on the left); S and VDD between the two rows, below the rings. The NMOS ring's VSS track is tied to the
  array's guard ring: one VSS.
- Ports VDD, VSS, A, VREF, PD, S on Metal3 at the top edge.
- Sizes come from the device list (StartupParams): MSC 1 / 1 um, MSU 1 / 0.5 um, MSP1 to MSP4 0.15 / 10 um,
  MSPD 0.15 / 1 um.

| figure | value | run |
|---|---|---|
| area | 1,351.7 um^2 (43.36 x 31.175 um) | LAY-14b, signoff lvs and lef: cwr_startup.area_um2 |
| wiring capacitance | 61.9 fF | LAY-14b, signoff pex: cwr_startup.wiring_fF |
| by net (sum of the net's wiring capacitors) | VSS 27.1, VDD 16.4, A 14.1, SC 12.9, VREF 9.7, S 7.5, PD 2.6; SP1 to SP4 7.0 to 9.6 fF | LAY-14b, build/signoff/bandgap/netlists/cwr_startup.spice |
| devices matched in LVS | 19 (8 QR, 4 QD, 7 MOS), 6 ports | LAY-14b, signoff lvs |

A's 14.1 fF is 10.7 fF to VSS and 2.9 fF to SC. The five laid-out
cells take 27,956 um^2 in LAY-14b (cwr_npn_cc 18,465, cwr_rppd_array 5,226, cwr_mirror 2,565, cwr_startup 1,352,
cwr_pd 347): 93% of the 30,000 um^2 stretch row, before cwr_amp. The other cells' figures in LAY-14b equal
LAY-14a's.

Not done for this cell:
- No simulation on the extracted netlist; the rows stay judged on the schematic. The four dummies each draw an
  npn13G2 area sample in a Monte Carlo run, so the block's seeds are dealt again (TR2); vref_spread and
  startup_mc were not re-run here.
- layoutcheck does not read cwr_startup (its replicas are matched to Q1 only in kind, not in a centroid). Picture: below.

## cwr_amp

Run named below as **LAY-14c**: `make gds views update-views`, then `signoff run signoff/bandgap.toml --only
drc,lvs,pex,lef -j 2` under `taskset -c 4,5` (2 cores), from the worktree's root on commit 953eb29 (branch lay-amp),
2026-12-20. Verdict SIGNOFF PARTIAL (--only): drc, lvs, pex and lef passed on cwr_npn_cc, cwr_rppd_array, cwr_mirror,
cwr_amp and cwr_pd; cwr_startup and cwr_bandgap are not laid out. 24 s.

Run named below as **LAY-31a**: `make gds views`, then `signoff run signoff/bandgap.toml --only drc,lvs,pex,lef`
on the tree of f03b0ea (the tie strips), 2026-12-24, 8 cores: drc, lvs and pex passed on all seven cells, 18 s; lef
failed on cwr_amp and cwr_bandgap against the committed LEFs (the old height), and after `make update-views`
`--only lef,rebuilt` passed.

Drawn by bandgap/layout/amp.py from circuit.amp_devices; every size is the sizing's (build/sizing/bandgap.json).
Left to right: the rppd array with the two cmim over it, the pair under the loads, the followers, two rows of bias
units; below them a Metal2 channel.

### Matching

- Pair: MIA and MIB (19.5 / 40 um each in the netlist) each drawn as 2 units of 9.75 / 40 um. One NMOS row, bottom to
  top: MDP_0, MIA, MIB, MIB, MIA, MDP_1 (ABBA). MIA in slots 1 and 4, MIB in 2 and 3: both sum to 5, so both
  centroids lie at slot 2.5, the row's centre (equal unit pitch, 11.04 um); a linear gradient along the row cancels.
- Loads: MLD and MLX (4.5 / 40 um) as 2 units of 2.25 / 40 um, the same pattern: MDL_0, MLD, MLX, MLX, MLD, MDL_1.
- Followers: MF and MF2 (15 / 1 um) as 2 units of 7.5 / 1 um: MDF_0, MF, MF2, MF2, MF, MDF_1.
- Bias units (4 / 5 um, one unit for MNB, MNT, MNSM, MNSG): two rows, each mirror-symmetric (circuit.interdigitate).
  bias_a: MNB's 3 units and 4 each of MNSM and MNSG; bias_b: MNT's 2 and the other 4 each. Every device's centroid
  lies at its row's centre.
- Dummies: one unit of the row's size at each end of every row, every terminal on the row's rail (VSS; the loads'
  VDD), source, gate and drain joined on Metal1. They are in the device list and the netlist (XMDP_0 to XMDBB_1);
  signoff's lvs drops them as shorted dummies. The loads' dummies join VDD group "loads" (circuit.VDD_GROUPS).
- MPB (1 / 0.5 um), the bias switch: one unit beside the loads, in their n-well; no dummies.
- Splitting changes only the drawn units: the netlist keeps each sized device's line (`XMIA X A T VSS sg13_lv_nmos
  w=19.5u l=40u m=1`); lvs merges the two units. views/cwr_amp.spice against the one before: only the 16 dummies and
  the count line differ; build/views/cwr_bandgap.spice unchanged.
- Rings: the pair, the followers and each bias row in a closed p+ ring on VSS; the loads and MPB in one n-well with
  a closed n+ ring on VDD.
- Tie strips: a p+ strip across the pair's ring between every two units (5 strips; Activ 0.32 um high, Cont, Metal1,
  merged with the ring's sides on VSS), so every unit has a tie on either side. Why: the channels are 40 um long and
  their middle lies 22.7 um from the ring's sides, past the kit's LU.b (each part of N+Activ in the p-well within
  20 um of a substrate tie). The strip sets the gap between units: 0.1 um from the gate pad (Gat.d), 0.35 um to the
  next Activ (pSD.j); 1.29 um in all.

### Latch-up (LU.b)

signoff's drc runs the kit's deck, whose LU.b judges a whole N+Activ polygon: it passes one with any part within
20 um of a tie. `make latchup` (src/culwakeref/latchup.py) reads the rule on each part, by Euclidean distance.

Run **LU-31b**: `make latchup` on the build/gds of f03b0ea, 2026-12-24. The farthest part of N+Activ from the
nearest tie:

| cell | farthest | LU.b 20 um |
|---|---|---|
| cwr_amp | 5.612 um | pass |
| cwr_bandgap | 5.612 um | pass |
| cwr_pd | 3.215 um | pass |
| cwr_startup | 2.145 um | pass |
| cwr_npn_cc | 2.102 um | pass |
| cwr_mirror, cwr_rppd_array | no N+Activ in the p-well | nothing to judge |

- By hand: the farthest part is the middle of the pair's top dummy. The strip below ends 0.35 um under its Activ;
  above it the gate pad (0.52 um) and RING_GAP (0.6 um) to the ring: (0.35 + 9.75 + 0.52 + 0.6) / 2 = 5.61 um
  (tests/test_latchup.py).
- Run **LU-31c**: fault pair_no_ties (the strips not drawn) in a scratch copy of 8ae3966's code, `make gds` then
  `make latchup`: cwr_amp and cwr_bandgap 22.737 um, 4 parts past 20 um each, in cwr_amp at (86.055, 27.330),
  (86.055, 33.665), (86.055, 44.295) and (86.055, 50.800) um; exit 1.

### Resistors and capacitors

- R_B 102, R_X 10 and R_Z 4 units of the core's rppd unit (w 0.5 um, l 26 um, straight), 1.4 um pitch (the core's),
  in 3 rows of 39, 39 and 38 units: R_B runs right, left, right; R_X and R_Z follow it in the top row. A dummy segment
  at each end of every row (RD_0 to RD_5), both ends on Metal1 to the ring. One p+ ring on VSS round the three rows.
- A chain's units stand alternately upright and mirrored top to bottom, so each link is Metal1 between neighbouring
  ends: along a row, or across the 1 um gap to the next row in the same slot. The netlist's terminal order stays.
- C_X (cmim 54 x 54 um) low at the array's left, C_D (24 x 24 um) above it, right-aligned: both over the rppd rows.
  Top plate (PLUS, TopMetal1) first, as in the netlist.
- A Metal5 plate (MINUS): Via4 on its rim, Metal4, Via3 onto the Metal3 track of its net: C_X onto R_Z's VDD end,
  C_D onto R_Z's first end (DZ).
- A TopMetal1 plate (PLUS): a 2 um TopMetal1 tab out of the plate to a TopVia1 on a 1 x 1 um Metal5 pad 0.6 um clear
  of the plates, then Via4, Metal4, Via3: C_X below it onto R_X's last end (XC), C_D at its left onto a Metal3
  riser of D from the channel.
- Metal4, Metal5 and TopMetal1 lie only within the rppd array's outline (architecture, section 2; TR1).

### Routing and ports

- Each row's tracks (Metal3) and the array's chain ends come down past the rings' common bottom edge into a channel
  of Metal2 straps, one a net (left-edge assignment: 9 straps on 8 tracks, 0.6 um pitch).
- Ports VDD, VSS, A, B, G, NB, X, D, M, PD on Metal3 at the bottom edge, each the end of one of its net's tracks.

| figure | value | run |
|---|---|---|
| area | 14,031 um^2 (145.29 x 96.57 um) | LAY-31a, signoff lvs and lef: cwr_amp.area_um2 |
| rppd array (ring, outer edge) | 5,220 um^2 (60.10 x 86.86 um): 37% of the cell, its largest part; the cmim (4,471 um^2 with their plates) over it | LAY-14c GDS; LAY-31a for the share |
| MOS groups (rings, outer edge) | pair 3,176 (46.67 x 68.05 um), loads and MPB 1,081, followers 403, bias rows 688 and 673 um^2: 6,021 um^2, 43% | LAY-14c GDS; LAY-31a GDS for the pair |
| channel below the rings | 894 um^2 (145.29 x 6.15 um), 6% | LAY-14c GDS |
| wiring capacitance | 1,124.7 fF | CI-31a, signoff pex: cwr_amp.wiring_fF |
| by net (sum of the net's wiring capacitors) | A 115.0, B 118.4, G 48.4, X 63.3, D 84.2, M 159.8, NB 121.4, PD 14.9, T 55.9, RBT 36.6, XC 18.3, DZ 9.4, VDD 178.9, VSS 758.0 fF | CI-31a, build/signoff/bandgap/netlists/cwr_amp.spice (`python -m culwakeref.wiring`) |
| devices matched in LVS | 145 (129 sized, 16 dummies), 10 ports | LAY-14c, signoff lvs |

- A and B: 100.6 and 97.6 fF of it to VSS (the gate strips along the 40 um gates, each beside a tie strip); A to B
  9.5 fF (CI-31a). Before the tie strips: 86.2, 76.2 and 16.5 fF (LAY-14c).
- M: 79.5 fF to VDD (the loads' gate strips over the n-well). X and D beside C_X (4.37 pF) and C_D (0.86 pF), from the
  kit's cmim_caspec of 1.5 fF/um^2.
- TR1: with lef.py's OBS on Metal1 to Metal3 only, signoff's lef check on this GDS failed ("10 pieces of metal under
  no PIN or OBS: Metal4 (49.83, 6.78), ..."; a probe run, not kept). With OBS on Metal1 to TopMetal1 it passes.

### The whole flow on the same commit

- `make test` (the README's test command) on 953eb29 under `taskset -c 4,5`, 2026-12-20, 27.6 min: pytest 696 passed;
  signoff SIGNOFF OPEN: rebuilt, lef, lvs, pex, drc and faults (6 of 6 caught) passed; spec open on pending rows only
  (psrr/schematic 22.62 dB, as before).
- vref_spread/schematic: 0.6295% over the 40 seeds; 0.6291% with the amplifier's 16 dummies taken out of the built
  netlist (a probe, `signoff sim ... op --schematic --samples 40`). The dummies move it by 0.0004 percentage points; against
  0.607% at SO-8 the rise comes from changes before this one, not traced here. `make mc RUNS=1000` was not run (TR2).

### Area with cwr_amp

The five laid-out cells take 40,337 um^2 in LAY-14c (cwr_npn_cc 18,465, cwr_amp 13,733, cwr_rppd_array 5,226,
cwr_mirror 2,565, cwr_pd 347): 134% of the 30,000 um^2 stretch row, before cwr_startup and the top cell's wiring.

### Checks and gaps of cwr_amp

- layoutcheck reads cwr_amp's pair and loads since the merge into main (MOS_ARRAYS; `make layoutcheck`: both rows
  dummy, ABBA, dummy; centroid offset 0.0 nm each).
- No simulation on the extracted netlist (the rows stay judged on the schematic). Picture: below.

## Area of the six cells (CI-19)

CI-19: `.ci/run` on a clean clone of 15ccf92 with shared/ beside it, an empty HOME, 8 cores, 2026-12-20: green,
SIGNOFF OPEN; drc, lvs, pex and lef pass on all six cells; layoutcheck clean; faults 8 of 8; 1146 s.

| cell | area (um^2) | wiring (fF) |
|---|---|---|
| cwr_npn_cc | 18,465.5 | 518.8 |
| cwr_amp | 13,732.8 | 1,098.7 |
| cwr_rppd_array | 5,226.5 | 416.0 |
| cwr_mirror | 2,565.0 | 216.0 |
| cwr_startup | 1,351.7 | 61.9 |
| cwr_pd | 347.2 | 33.3 |
| sum | 41,688.7 | |

- Against the 30,000 um^2 stretch row: 139% before the top cell's placement and wiring. With them the block is
  60,760 um^2, 203% (LAY-31a; cwr_bandgap, below).
- The two largest: the HBT array (44%) and the amplifier (33%); in the amplifier the resistor array (R_B 102, R_X
  10, R_Z 4 units) takes 5,220 um^2 and the two cmim sit over it (LAY-14c).

## cwr_bandgap: the whole block (issue 15)

Drawn by bandgap/layout/top.py from the top's device list (circuit.TOP_PLACEMENT); the six cells are drawn again in
the same layout by their own modules, so the top holds exactly the cells that signoff checks one by one.

### Placement

- One routing channel across the block. Above it, left to right: cwr_amp, cwr_rppd_array (ports on their lower
  edges). Below it: cwr_startup, cwr_pd, cwr_mirror, cwr_npn_cc (ports on their upper edges; cwr_npn_cc's QA and QB
  on its left and right edges).
- No coordinate is fixed. Each gap is sized from the lanes that run through it (2 um at least); the channel's height
  from its tracks. A fault's copy whose cell grows still places and routes: rppd_ratio_20pct widens cwr_rppd_array
  by 22.4 um and the block by the same 22.4 um, LVS-clean (FL-15, below).
- cwr_pd's ports all leave at its upper edge since issue 15 (one channel list a side for both rows, so a lower row's
  track runs up past the upper row). Its size: 20.81 x 18.475 um (384.5 um^2), was 17.81 x 19.495 um.

### Routing

- Channel: one Metal2 track a net, horizontal; 0.3 um wide, VDD and VSS 1.0 um; 0.5 um apart. Metal3 branches,
  0.3 um wide, from each port straight to its net's track, a Via2 where it lands. A Metal2 port (cwr_rppd_array's)
  steps 0.5 um out of its cell to a Via2 first.
- Vertical constraints: where a branch from above and one from below would come within 0.25 um (Metal3 space 0.21
  um), the upper one's net takes the higher track. Otherwise the order from the top is X, D, M, NB, G, VDD, A, B,
  VREF, QB, VSS, S, PD: the amplifier's nets together, VDD between them and A and B, VSS between the core's nets and
  the switching nets S and PD (architecture, section 2).
- A and B: neighbouring tracks over one span (the union of both nets' spans): side by side and of equal length from
  the arrays to the pair (tests/test_layout_top.py).
- Side and far ports: cwr_npn_cc's QA and QB leave sideways on Metal3 to a lane in the gap beside it; its VSS (lower
  edge) goes round under it on Metal2 to a lane on its right; cwr_rppd_array's VSS (left edge) leaves on Metal2 to
  a lane on its left, its R3_2 (upper edge, VSS) goes round over it to a lane on its right.
- Ports VDD, VSS, PD, VREF: each its track carried on Metal2 to the block's left edge; the last 0.6 um is the pin,
  labelled in the top cell. One VSS net taps the substrate (every cell's p+ rings are on it).
- PD high powers the block down. Least power-down before a wake: 10 us, the startup bench's sleep (PD high from 20
  to 30 us). The startup, startup_mc and startup_ramp rows hold from that sleep only; no bench runs a shorter one.
  - Why: after a shorter power-down C_X (4.4 pF) is not yet back at VDD through its 0.15 / 10 um switch and R_X,
    and VREF still sits at 0.15 to 0.35 V, so the wake overshoots and settles slower.
  - Measured in issue 28's report, not re-run here: on the extracted block at ss_wcs, 1.08 V, 85 C, the wake
    after 1 us of power-down took 10.57 us, after 10 us 8.95 us (PD from sg13g2_buf_1 on a logic supply equal
    to VDD, 2 pF on VREF).
- Metal1 to Metal3 only at this level; Metal4, Metal5 and TopMetal1 are cwr_amp's MIM plates alone (TR1;
  tests/test_layout_top.py reads the top cell's own shapes).

### Figures

Run **LAY-15a**: `make views`, then `signoff run signoff/bandgap.toml --only drc,lvs,pex,lef -j 4`, on the tree of 2e75f36,
2026-12-21, 8-core machine: drc, lvs, pex and lef passed on all seven cells, 12 s. C_D's change (d3c84dd) moves only
cwr_amp's MIM plate; EX-15b's pex is the extraction of d3c84dd's layout.

| figure | value | run |
|---|---|---|
| area | 60,760 um^2 (282.095 x 215.390 um) | LAY-31a, signoff lvs: cwr_bandgap.area_um2 |
| against the 30,000 um^2 stretch row | 203% (missed; a stretch row gates nothing) | from the line above |
| the six cells' own area | 42,024 um^2 (69%); the channel, gaps and lanes and the empty room above cwr_rppd_array (about 133 x 55 um) and below cwr_startup and cwr_pd (about 66 x 72 um) the rest | LAY-31a (the area); LAY-15a GDS (the rooms) |
| wiring capacitance | 2,483.6 fF (the six cells' own and the top's) | CI-31a, signoff pex: cwr_bandgap.wiring_fF |
| devices | 636 in the extracted netlist (dummies included) | FL-15 (clean tree's count) |
| drc, lvs, pex, lef | pass on cwr_bandgap and the six cells | LAY-15a, every EX-15 run's tree, LAY-31a |

Wiring capacitance of the core's nets in the extracted block (`python -m culwakeref.wiring` on EX-15b's pex netlist;
each net's every wiring capacitor, the cells' own wiring included), beside the node's own capacitance from the
sizing at tt (build/sizing/predictions.json, loop):

| net | wiring (fF) | largest partners (fF) | own capacitance | wiring / own |
|---|---|---|---|---|
| A | 255.8 | VSS 171.0, B 47.4, QB 11.5 | C_A 1.243 pF (Q1, M1's drain, the pair's gate) + C_AB 1.176 pF | 10.5% |
| B | 173.6 | VSS 81.0, A 47.4, VREF 24.9 | C_B 1.118 pF + C_AB 1.176 pF | 7.6% |
| G | 237.9 | VDD 170.8, M 23.2, VSS 17.7 | 11.30 pF (3 C_gg of M1 to M3, the sink's drain) | 2.1% |
| X | 72.7 | D 21.8, NB 17.0, VDD 14.0 | C_X 4.38 pF (in series with R_X) | 1.7% |
| VREF | 52.8 | B 24.9, VSS 10.7, VDD 9.8 | cload 2 pF (the locked corners) | 2.6% |
| D | 90.8 | X 21.8, VDD 16.8, NB 13.6 | C_D 0.60 pF since d3c84dd (0.87 pF before) | 15% |
| M | 168.5 | VDD 79.9, VSS 23.5, G 23.2 | C_M 3.04 pF | 5.5% |

- Since the tie strips (CI-31a): A 263.2 fF (VSS 185.3, B 40.5), B 188.2 fF (VSS 102.3, VREF 24.9); G, X, VREF, D
  and M within 1 fF of the table.
- Most of it is the cells' own: cwr_amp alone gave A 107.6 and B 103.8 fF (the pair's gate strips), cwr_mirror G
  174.9 fF (LAY-14a, LAY-14c). The top's channel adds tens of fF: QB's own top-level wiring is 5.8 fF (below).
- A to B 47.4 fF: 16.5 in cwr_amp, the rest the neighbouring tracks and their branches.
- Hand check of one net (HC-15, docs/studies/top_wiring/qb_hand.py, run once on the C_D 24 um build): QB's wiring
  made at the top (the top's C(QB) less cwr_npn_cc's QB and cwr_rppd_array's R0_2, from `signoff extract`) is 5.818
  fF; QB's top-level Metal2 and Metal3 measured in the GDS times the kit's Magic coefficients (area, perimeter,
  sidewall to the nearest net within 8 um, less the fringe that neighbours take) give 5.849 fF, +0.5%. Without the
  last term the hand figure is 8.95 fF (+54%). The fringe model is read from Magic's published source; the
  installed Magic 8.3.629 was not compared with it.

### Fault copies, LVS (TR5)

Run **FL-15**: for each of the eight [[fault]] entries, a fresh worktree at 39d27dd, the patch applied, `make gds
views`, then `signoff run signoff/bandgap.toml --only lvs -j 2`, 2026-12-21 (C_D 24 um; C_D's change moves no
route).

| fault | cwr_bandgap | lvs | what differs |
|---|---|---|---|
| rppd_ratio_20pct | 64,961 um^2 (304.495 x 213.340 um) | all 7 cells pass | R1A and R1B 34 -> 42 units: cwr_rppd_array 22.4 um wider, and so the block |
| no_startup_device | 60,182 um^2 | all 7 pass | MSU gone from cwr_startup |
| npn_ratio_1to1 | 60,182 um^2 | all 7 pass | Q2 256 -> 32 units, dummies 76 -> 300 |
| pd_load_gate_grounded | 60,182 um^2 | all 7 pass | MPM becomes an NMOS on PD and VSS in cwr_pd |
| no_guard_ring | 59,736 um^2 | cwr_npn_cc and cwr_bandgap fail, the other 5 pass | the patch's own: the ring carries the emitters' VSS and ties the npn13G2 substrate; the layout has more nets than the schematic (opens), no two schematic nets joined |
| no_dummy_row | 60,182 um^2 | all 7 pass | 26 dummies not drawn; signoff's lvs drops shorted dummies, so only layoutcheck sees it |
| mirror_no_dummies | 60,182 um^2 | all 7 pass | cwr_mirror's 2 dummies not drawn; the same |
| mirror_units_swapped | 60,182 um^2 | all 7 pass | no netlist change (M1 and M3 are each one line, m = 4) |

The areas are FL-15's, drawn before the tie strips in cwr_amp's pair (2.05 um taller since, 578 um^2 on the block);
FL-15 was not run again.

Every circuit fault's copy is LVS-clean on the whole block: a catch is the planted change, not a short from a stale
route. The layout faults are caught by layoutcheck, not by a simulation.

### Picture

docs/pictures/cwr_bandgap.png (docs/pictures/draw_cells.py, from build/gds/cwr_bandgap.gds of d3c84dd).

## Faults

Run named below as **LAY-14d**: `make gds`, then `signoff run signoff/bandgap.toml --only faults -j 2 -v` under
`taskset -c 6,7` (2 cores), from the worktree's root on commit 9fc6935 (branch lay-chk), 2026-12-20. Verdict
SIGNOFF PARTIAL (--only): faults 8 of 8 caught, 1914 s; most of it the clean copy's spec rows on one core (with
--only, signoff runs every row there). The four circuit faults were caught by their rows as before (docs/benches.md).
LAY-14d ran the faults check alone: no drc, lvs, pex, lef or spec on the tree itself, and no `.ci/run`.

layoutcheck (src/culwakeref/layoutcheck.py) checks cwr_npn_cc and the MOS arrays of its table MOS_ARRAYS (now
cwr_mirror: M1 on A, M2 on B, M3 on VREF, dummies on VDD). A MOS unit is a channel (GatPoly over Activ); its role
is the net that its drain (the Activ right of the gate, as mos_row draws it) reaches through Cont and Metal1 to
Metal3 and a label. `make layoutcheck` runs both cells and fails if either fails.

| fault | patch | build, command | caught |
|---|---|---|---|
| no_guard_ring | tests/faults/no_guard_ring.patch: the guard ring of cwr_npn_cc not drawn | `make gds`, `make layoutcheck` | CI-1 and LAY-14d, says "guard ring open" |
| no_dummy_row | tests/faults/no_dummy_row.patch: the top dummy row not drawn | `make gds`, `make layoutcheck` | CI-1 and LAY-14d, says "dummy missing" |
| mirror_no_dummies | tests/faults/mirror_no_dummies.patch: layout/mirror.py draws cwr_mirror's row without its first and last units, the two dummies (the device list keeps them) | `make gds`, `make layoutcheck` | LAY-14d, says "dummy missing" |
| mirror_units_swapped | tests/faults/mirror_units_swapped.patch: circuit.mirror_devices exchanges the first M1 and the first M3 unit in the row order (slots 1 and 3) | `make gds`, `make layoutcheck` | LAY-14d, says "centroids apart" |
| pair_no_ties | tests/faults/pair_no_ties.patch: layout/amp.py draws cwr_amp's pair without its tie strips | `make gds`, `make latchup` | says "LU.b 20 um: FAIL"; LU-31c |

What layoutcheck printed for cwr_mirror in the two new faults' copies (LAY-14d; cwr_npn_cc passed in both):
- mirror_no_dummies: `row 1 (x 12.975 um, bottom to top): M1 M2 M3 M1 M2 M3 M3 M2 M1 M3 M2 M1`,
  `dummies at row ends: 0 of 2`, `centroid offset: 0.0 nm (limit 5 nm), worst pair M1-M2`, then
  `dummy missing: 0 of 2 row ends hold a dummy; row 1 bottom end: M1 at (12.975, 4.625) um; row 1 top end: M1 at
  (12.975, 77.555) um`.
- mirror_units_swapped: `row 1 (x 12.975 um, bottom to top): dummy M3 M2 M1 M1 M2 M3 M3 M2 M1 M3 M2 M1 dummy`,
  `centroid offset: 6630.0 nm (limit 5 nm), worst pair M1-M3` (one unit pitch, 6.63 um), then `centroids apart:
  M1-M3 6630.0 nm over 5 nm; M1 (12.975, 51.035), M2 (12.975, 47.720), M3 (12.975, 44.405) um`.

A clean run prints "centroid offset" for both cells, so no fault's says text is that (fourth review, TR3).
A clean `make latchup` prints "LU.b 20 um: pass" for every cell that holds N+Activ; tests/test_latchup.py asserts
that every built cell passes.
tests/test_layoutcheck_mos.py asserts that the clean mirror prints neither "dummy missing" nor "centroids apart".

## Pictures

docs/pictures/cwr_mirror.png, cwr_amp.png, cwr_startup.png and cwr_pd.png: each cell's GDS (`make gds` on the
commit that adds them) drawn by docs/pictures/draw_cells.py through KLayout's LayoutView, 800 pixels wide, with
fixed layer colours (Metal4 to TopMetal1 hatched, so that the MIM plates show over the resistors). Generated
files: run the script again after a layout change.

## Time

CI-1 took 97 s in all on 2 cores: the apt step and the venv's pip install, pytest (75 passed, 18.8 s), the
build of both cells, and the whole signoff run (drc 20 s, lvs 10 s, pex 10 s, faults 12 s).

## Not done here

- No simulation of either cell: no bench exists yet (step 3). The spec rows stand on signoff/pending.
- The rppd array has no structure check of its own (layoutcheck covers cwr_npn_cc, cwr_mirror and cwr_amp's pair and loads); its ratios
  rest on LVS, which compares every segment's w and l.
- The resistor counts and k are the first study's, not the sizing's (culwakeref:sizing is pending).
