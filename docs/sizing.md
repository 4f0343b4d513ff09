# Sizing of the Banba bandgap (issue 7)

Runs named here, all on the schematic, at the commit that adds this file:
- SZ-1: `make size` (culwakeref size on specs/bandgap.toml, tables of run CH-1 rebuilt with L to 40 um).
- PR-1: `make predict` after SZ-1 and `make views`.
- SO-1: `signoff run signoff/bandgap.toml` after the same build.

## Topology (architecture, section 1; design review DR2, DR6, DR8)

- Core: M1, M2, M3 (PMOS, gates on G) into A (Q1, k units, with R1a), B (R0 + Q2, 8k units, with R1b), VREF (R3).
- Error amplifier, cwr_amp: NMOS pair (gates A, B), PMOS load whose gate M is one NMOS follower V_GS below D; a
  matched NMOS follower drives G from X. At balance X = D at every corner and temperature: no systematic offset.
  The pair's drain never drives G (DR8). Dominant pole: 5 pF cmim from X to VDD.
- Start-up, cwr_startup: 8 npn13G2 replicas with their bases on A sense Q1's conduction (DR2) through an NMOS
  cascode; until they conduct, a 4-device PMOS stack (gates on VREF) holds S high and MSU pulls G low. Static
  current once started: the stack's, 31.8 nA where the replicas' margin is least (ff_bcs, 1.32 V, -40 C; they
  sink 7.0 times that); not maximised over the points (SZ-1).
- Power-down, cwr_pd: PMOS switches take G and M to VDD; NMOS switches take A, B, D, X, NB and S to VSS; the
  stack is opened by a PMOS gated by PD. No switch on VREF (RR4). No PMOS diode node is grounded (DR6).
- npn13G2 instances carry selft=0: at under 1 uW a device the self-heating is below 1 mK, and the kit's thermal
  node made the block's DC solution fail with NaN ("The temperature limiting function received NaN").

## Sized parameters (SZ-1)

| part | value |
|---|---|
| branch current I | 0.8 x 14 uA / (3 + 1.417) = 2.536 uA |
| rppd unit | w 0.5 um, l 26 um, 13.343 kohm at res_typ, 27 C |
| R0, R1a = R1b, R3 | 4, 34, 19 units: R1/R0 = 8.500 (least box TC 8.569, first order 8.858) |
| k | 32 units a site (288 active npn13G2) |
| mirror | 4 x (5.75 / 20 um) each of M1..M3, 1 x for M4; gm/ID 8; lambda 0.0098 /V at 0.6 V |
| pair | 19.5 / 40 um (W L 774 um2 for 0.20% of VREF) |
| load | 3.75 / 40 um (the mirror unit's density: G and M match) |
| followers | 10 / 1 um, sinks 6 x (4 / 20 um) |
| cmim on X | 57.75 x 57.75 um, 5.0 pF: a choice, checked against the follower's pole at G only |
| sized VREF | 0.5824 V |

## Spread, sigma(VREF)/VREF (SZ-1, one sigma each, from the kit's mismatch parameters read at run time)

| term | sigma | share |
|---|---|---|
| Q1 area (10% a unit, / sqrt(k)) | 0.0177 | 0.432% |
| Q2 area | 0.00625 | 0.138% |
| M2:M1 | 0.118% | 0.184% |
| M3:M1 | 0.118% | 0.117% |
| R0, R3, R1b, R1a | 0.287%, 0.132%, 0.099%, 0.099% | 0.135, 0.131, 0.084, 0.030% |
| pair offset | 0.198 mV | 0.199% |
| load offset | 0.10 mV | 0.102% |
| total (root-sum-square) | | 0.589% (0.597% in the k loop, at the first-order R1/R0) |

- The aim is 0.5%; no k up to 64 meets it with this mirror and pair (k = 64: 0.509%). The sizing takes the smallest
  k within 95% of the limit (0.667%) and prints AIM NOT MET. Pending row culwakeref:sizing:spread_aim.
- Q1's area term is larger than the plan's 0.37%: Q1's V_BE enters both the CTAT and the PTAT terms.

## Predictions against ngspice (PR-1; tolerances of specs/bandgap.toml, written before the run)

| figure | predicted | ngspice | tolerance | |
|---|---|---|---|---|
| VREF tt | 0.5824 V | 0.5826 V | 2% | ok |
| VREF ss_wcs | 0.5848 V | 0.5856 V | 2% | ok |
| VREF ff_bcs | 0.5793 V | 0.5811 V | 2% | ok |
| IQ tt | 10.18 uA | 10.47 uA | 10% | ok |
| IQ ss_wcs | 9.38 uA | 9.52 uA | 10% | ok |
| IQ ff_bcs | 11.13 uA | 11.59 uA | 10% | ok |
| TC tt 1.08 / 1.32 V | 14.5 ppm/C | 26.0 / 16.9 | 10 ppm/C | miss / ok |
| TC ss_wcs 1.08 / 1.32 V | 9.4 | 13.3 / 6.8 | 10 ppm/C | ok / ok |
| TC ff_bcs 1.08 / 1.32 V | 24.1 | 18.2 / 10.1 | 10 ppm/C | ok / miss |

Listed misses: TC at tt, 1.08 V (11.5 ppm/C off) and at ff_bcs, 1.32 V (14.0 ppm/C off). The model has no supply
term: its TC is the same at 1.08 and 1.32 V, ngspice's differs by up to 9 ppm/C. Pending row
culwakeref:prediction:tc.

## Loop and headroom (SZ-1)

- Headroom: worst at fs_mixed, 1.08 V, 85 C: slack 125 mV against the 50 mV margin (a plain mirror load would
  leave 24 mV). The inequality held is V_DD >= V_BE + V_SG,p - V_GS,f - V_GS,n + V_DS,sat, the load's level shift
  included; the plain form is printed beside it.
- DC loop gain: 29 to 36 dB at the five corners, against the 60 dB aim (DR8): NOT MET. The first stage gives about
  66 (measured 64 in a stand-alone ngspice deck at 0.38 uA); a second gain stage is the fix. Pending row
  culwakeref:sizing:loop_gain. Predicted phase margin 75 to 79 deg (the follower's pole at G only; the loop bench
  is the next step).
- Power-down off current at ff, 85 C from the tables at |V_DS| 0.6 V: 62 nA against the 0.5 uA aim; the pd bench
  at 1.32 V is the next step.

## Signoff on the schematic (SO-1)

See docs/review.md and signoff/pending for the rows: iq/schematic, tc/schematic and vref_spread/schematic.

## CI (run CI-7)

`.ci/run` on a clean clone of main (the make-test order fix) with shared beside it, an empty HOME and
`taskset -c 0,1,2,3`: green, SIGNOFF OPEN, lock passing; pytest 479 passed in 244 s; whole run 642 s. Not run on
2 cores this session.
