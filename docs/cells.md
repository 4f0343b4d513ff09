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
