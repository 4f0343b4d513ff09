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

- layoutcheck does not yet read cwr_mirror: the centroids above come from the device list
  (tests/test_circuit.py), not from the GDS.
- No picture of either cell; no simulation on their extracted netlists (the rows stay judged on the schematic).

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
- layoutcheck does not read cwr_startup; no picture of the cell.

## Faults

| fault | patch | build, command | caught in CI-1 |
|---|---|---|---|
| no_guard_ring | tests/faults/no_guard_ring.patch: the guard ring of cwr_npn_cc not drawn | `make gds`, `make layoutcheck` | yes, says "guard ring open" |
| no_dummy_row | tests/faults/no_dummy_row.patch: the top dummy row not drawn | `make gds`, `make layoutcheck` | yes, says "dummy missing" |

## Time

CI-1 took 97 s in all on 2 cores: the apt step and the venv's pip install, pytest (75 passed, 18.8 s), the
build of both cells, and the whole signoff run (drc 20 s, lvs 10 s, pex 10 s, faults 12 s).

## Not done here

- No simulation of either cell: no bench exists yet (step 3). The spec rows stand on signoff/pending.
- The rppd array has no structure check of its own (layoutcheck covers cwr_npn_cc only); its ratios rest
  on LVS, which compares every segment's w and l.
- The resistor counts and k are the first study's, not the sizing's (culwakeref:sizing is pending).
