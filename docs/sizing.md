# Sizing of the Banba bandgap

## Issue 27: the spread at every temperature of the row (SZ-27)

SZ-27: `make size` on the commit that adds this section. The locked vref_spread row holds at -40, 27 and 85 C.

What the sizing does now:
- Every spread term is the core model's finite difference at each temperature of the row (tt, 1.2 V). The mirror's
  gm/ID is the table's at that temperature and at the mirror's current density there.
- The budget that picks k is the worst temperature's. That is 85 C: the HBT-area terms scale with V_T, and M2:M1
  with gm/ID x V_T.
- Sampling bound: limit x sqrt(39 / chi2(0.95, 39)) = 0.6667% x 0.8454 = 0.5636%.
  - At that sigma/mean a 40-seed figure stays within the limit 95 times in 100.
  - The old rule took 0.95 x the limit (0.633%). At that sigma/mean a 40-seed figure is over the limit 30 times
    in 100.
- k, from the drawable values (K_DRAWN: 16 and 32):
  - the smallest that meets the 0.5% aim;
  - else the smallest within the sampling bound;
  - else the one of the least spread, printed SPREAD NOT MET, with pending row bandgap:spec:vref_spread.
- Why 48 and 64 are not drawn: R0 is about 3.5 rppd units at the branch current for every k, and R1 must be even.
  So R0's count moves R1/R0 or the current.
  - k = 64: R0 3 units, R1/R0 8.667 against the least-TC 8.764, current 15% over its aim. tc was missed on the
    extracted block (EX-27b, docs/benches.md).
  - k = 48: R0 5 units, current 30% under its aim.
  - On an 18 um unit, k = 64 takes R0 5 units at the aimed current. tc held, and the wake missed 10 us (EX-27d).
- R3: with R0 odd, the nearest even count. The array's mirror-symmetric order takes one odd count at most, and
  R1a and R1b are even. k = 64 drew 14 units. At k = 32, R0 is even and R3 stays 19.

| k | worst sigma/mean (first-order R1/R0) | |
|---|---|---|
| 16 | 0.835% | |
| 32 | 0.667% (0.6585% with the final R1/R0) | drawn: SPREAD NOT MET |
| 48 | 0.592% | over the bound; not drawn |
| 64 | 0.555% (0.5504% with R0 3, R1 26, R3 14) | within the bound; not drawn |

| term | k = 32 at -40 / 27 / 85 C | k = 64 at -40 / 27 / 85 C |
|---|---|---|
| Q1 area (10% a unit / sqrt(k)) | 0.336 / 0.432 / 0.516% | 0.243 / 0.312 / 0.373% |
| Q2 area | 0.107 / 0.138 / 0.165% | 0.078 / 0.100 / 0.119% |
| M2:M1 (mirror gm/ID 9.58 / 8.37 / 7.55 at k = 32) | 0.219 / 0.192 / 0.174% | 0.194 / 0.171 / 0.155% |
| total (root-sum-square) | 0.5289 / 0.5912 / 0.6585% | 0.4686 / 0.5061 / 0.5504% |

The budget against Monte Carlo:
- k = 32: MC-27a, 1000 samples a point on the schematic (docs/benches.md). Measured / predicted: 0.992, 1.020 and
  1.036 at -40, 27 and 85 C.
- The old budget gave 0.588% at 27 C alone. It took the mirror at its design gm/ID of 8; the table's gm/ID at the
  mirror's current density is 8.37 there.
- k = 64: SCH-27, 200 samples at 27 and 85 C on the schematic (seed 3), 0.4729% and 0.5316%. Measured / predicted:
  0.934 and 0.966.

## Issue 8: the amplifier, start-up and power-down reworked (SZ-8, PR-8, SO-8)

Runs, all on the schematic of the commit that changes this section:
- SZ-8: `make size`. PR-8: `make predict` after it. SO-8: `signoff run signoff/bandgap.toml` (docs/benches.md).
- The sections after this one record issue 7's circuit (SZ-1, PR-1, SO-1); the drawn block is this section's.
- Why each change was made: docs/benches.md, "The amplifier and start-up study of issue 8".

Topology now:
- Mirror: M1, M2, M3 only; M4 is gone. The amplifier's bias no longer comes from G.
- cwr_amp: MNB (3 units of 4 / 5 um) fed from VDD through R_B (rppd units) and MPB, a PMOS that PD opens; tail 2
  units; the follower sinks 8 units each; followers 15 / 1 um. C_X (cmim, 54 um a side, 4.37 pF) in series with R_X
  (10 units, 133 kohm) from X to VDD; C_D (20 um a side, 0.60 pF, since issue 15; 24 um and 0.86 pF before) in series with R_Z (4 units) from D to VDD.
- cwr_startup: the replicas and the stack as before; MSU now sources current into A from VDD (1 / 0.5 um, gate S).
- cwr_pd: G, M, X and D to VDD, A, B, NB and S to VSS; the switches on A, B, X and D are 0.15 / 10 um.

| part | value (SZ-8) |
|---|---|
| branch current I | (0.8 x IQ aim 16 uA - amplifier 0.75 uA x 7 = 5.25 uA) / 3 = 2.517 uA |
| amplifier bias | R_B = (1.2 V - V_GS,NB 0.178 V) / 0.75 uA = 1.362 Mohm = 102 units (a choice of the study: 0.75 uA) |
| mirror | 4 x 5.75 / 20 um each of M1..M3 |
| pair, load | 19.5 / 40 um; 4.5 / 40 um (the mirror's density at the tail's current) |
| spread | 0.5876% predicted; signoff's 40 seeds 0.607% (SO-8), against the 0.5% aim and the 0.667% limit |
| headroom | worst fs_mixed, 1.08 V, 85 C: slack 134.5 mV (margin 50 mV) |
| DC loop gain | 27.4 to 35.8 dB predicted; 60 dB aim NOT MET (DR8) |
| start-up | replicas sink 7.0 x the stack's 31.75 nA at ff_bcs, 1.32 V, -40 C |
| power-down | 445 nA predicted at ff, 85 C from the tables; 382 nA in the pd bench at 1.32 V (SO-8) |

- The IQ aim in specs/bandgap.toml rose from 14 to 16 uA: the amplifier's resistor bias and its sinks take 5.25 uA,
  more than the architecture's 2 to 4 uA. The core keeps its 2.5 uA a branch. The limit stays 20 uA; the worst
  measured IQ is 16.04 uA (SO-8).
- The bias current, the compensation and the follower's width are choices of the study, not outputs of an
  equation; the loop bench and the start-up bench check them at every point.
- PR-8: 9 of 15 within tolerance. PM predicted 104 to 114 deg against 70 to 72 deg (the model lacks the core's poles
  and the D loop); TC at ff_bcs 11.8 and 17.0 ppm/C off; IQ at ff_bcs +11.5%. Each is a pending row.

## PR-13: the phase-margin model with the core's poles (issue 13, item 3)

Runs, on branch pm-model with CWR_JOBS=3, after CH-13 (the tables' new columns, docs/characterisation.md):
- SZ-13: `make size`. build/sizing/bandgap.json is byte for byte the one before the change: only the
  predictions changed.
- `make views`: every view as committed. PR-13: `make predict`.
- ST-13: study scripts outside the project (not committed): the loop bench through `loopgain.measure` with its
  node voltages written, the block's PSP operating point (`op`), and the model with parts removed or added; tt,
  ss_wcs and ff_bcs, the loop bench also at sf_mixed and fs_mixed.
- SO-13: `signoff run signoff/bandgap.toml -j 3` on commit 8211e16 (this change before its last print line):
  SIGNOFF OPEN as SO-8; rebuilt 10 of 10, faults 6 of 6, spec 8 of 17 (the rows open on signoff/pending), lock
  not applicable (a worktree has no ../shared/lock); 1298 s.

Model (culwakeref.bandgap.loop_model; `make size` prints every equation, element, pole and zero):
- T(s) = K(s)·A(s)·a_G(s), broken at the mirror gates as the loop bench breaks it.
- K(s), nodes A, B and QB: M1 and M2 drive (gm_M - s·C_dg,M)·v_G, C_dg,M the drain current's capacitive part (a
  right-half-plane zero at 2.32 MHz at tt). C_A: Q1's array, M1's drain, the pair's gate less its share to T.
  C_B: M2's drain, the pair's gate less its share. Q2's array behind R0. C_AB = α_T·C_gs,I/2: the tail follows
  the common mode of A and B (α_T = 0.867 at tt).
- A(s), nodes X, D and M: the pair's (gm_I - s·C_dg,I)/2; the D -> M mirror through MF2 with the loads' gates on
  M (C_M 3.04 pF) and C_D with R_Z on D; C_X with R_X on X.
- a_G(s): MF with C_G, the mirror's gates, on G.
- Elements: the gm/ID tables at each device's current and |V_DS| of the sized operating point, pulled into the
  tables' 0.1 to 0.6 V where it lies outside (M1 0.85 V and the sinks 0.81 V at ff_bcs); MNB's copies at
  their own V_DS (gds/I_D of the unit); Q1 and Q2 from the npn13G2 tables (dI/dV_BE, C); the cmim from the
  corner's cornerCAP.lib section. The assumed follower gain 0.8 of PR-8 is gone: a_G = gm/(gm + gmb + gds).

| corner | predicted PM (PR-13) | loop bench PM (PR-13) | error | crossing, predicted / bench |
|---|---|---|---|---|
| tt | 72.3 deg | 71.6 deg | -0.8 deg | 170 / 172 kHz |
| ss_wcs | 71.0 deg | 71.0 deg | +0.04 deg | 204 / 199 kHz |
| ff_bcs | 70.4 deg | 69.7 deg | -0.7 deg | 157 / 163 kHz |

- Tolerance 10 deg: all three within. PR-8 predicted 104 to 114 deg against the same bench figures.
- DC loop gain predicted 34.1, 35.9, 31.9 dB; the bench's gain_db 34.7, 36.4, 31.2 dB.
- sf_mixed and fs_mixed (ST-13, not in predict): predicted 75.5 and
  55.0 deg, bench 74.7 and 54.2 deg.
- Stage by stage at the bench's crossing (ST-13, tt, 168 kHz): K 0.820 at -16.5 deg, model
  0.814 at -17.3 deg; A 1.43 at -82.5 deg, model 1.46 at -81.6 deg; a_G 0.871 at -8.8 deg, model 0.849 at -8.5 deg.
  ss_wcs and ff_bcs agree as closely (within 1.3 deg a stage).

What each part takes from the margin at tt (the model with one part removed, ST-13):

| removed | PM |
|---|---|
| nothing | 72.3 deg |
| C_dg of M1 to M3 / of the pair / of the loads | 76.6 / 82.4 / 75.4 deg |
| the D -> M mirror's capacitances (an ideal mirror) | 86.2 deg |
| C_G | 80.7 deg |
| all but PR-8's terms (X's pole and zero, the pole at G) | 115.4 deg |

The long devices run near their fT (pair 40 um, loads 40 um, mirror 20 um): their drain currents' capacitive
parts are right-half-plane zeros at 0.6 to 2.3 MHz, and they take 16.5 deg at tt together.

Checks:
- C_G: 11.30 pF from the tables at tt (3 × 3.758 pF of mirror gates, 29 fF of the sink's drain); 11.25 pF of
  mirror gates in the block's PSP operating point (ST-13); 11.2 to 11.5 pF from the loop bench's own follower response
  (a_G = T / (v_X / -v_G), one pole fitted at 30 to 300 kHz, with the operating point's gm_F + g_F of 77.8 uS).
  ss_wcs: 11.23 pF, bench 11.2 to 11.4 pF; ff_bcs: 11.50 pF, bench 11.4 to 11.7 pF.
- The model's pole at G is 1126 kHz at tt, the bench's fit 1083 kHz: the tables hold source and bulk at 0 V, so
  the followers' gmb/gm is 0.12 in the model and 0.09 in the block (a_G(0) 0.858 against 0.881).
- Left out, each added to the model at tt, ss_wcs and ff_bcs (ST-13): the start-up's devices on A (8
  replica bases at most 31 fF, MSC's gate 12 fF, MSU's source 1 fF) +0.05 deg; R1a's and R1b's own capacitance
  (2.58 fF a unit, 34 units, a third at the node) -0.2 deg; the pair's C_gd to X (11.5 fF, 2.5 times by Miller at
  the crossing) +0.04 deg; the power-down switches' drains (0.15 fF each) under 0.01 deg.
- Finding for culwakeref:prediction:iq (not changed here): the IQ prediction counts MNB's copies at
  I_b·m/m_diode; at their own V_DS they carry more: at tt the block's tail carries 0.544 uA against 0.501 uA, each
  sink 2.456 uA against 2.003 uA.

## PR-13L: switch leakage in the VREF and TC predictions (issue 13, item 3; RR4)

Runs, on the schematic of the commit that adds this section, CWR_JOBS=3:
- PR-13L0: `make size` and `make predict` on its parent commit (f745d32): the predictions without the leakage.
- PR-13L: `make leakage` (5 runs, build/leakage), `make size`, `make views`, `make predict`.
- Sized parameters unchanged: build/sizing/bandgap.json and every file of build/views byte-identical before and
  after; views/ untouched. Only the predictions changed.

Model (the core's DC equations, predictions only):
- I1 = I_Q1 + V_A / R1a + I_LA, I2 = I_Q2 + V_B / R1b + I_LB. I_LA, I_LB: the drain current of MNA and MNB
  (sg13_lv_nmos 0.15 / 10 um, V_GS = 0) at |V_DS| = V_A, V_B, at each temperature of the TC sweep, from the
  switches' table ("Characterisation: the sizing's own data", power-down switches).
- The sizing of R1/R0, R3 and the spread, and the headroom, loop and start-up figures, take the core without it.
- Equal leakage on A and B does not cancel in VREF: the loop keeps I_Q1 = I_Q2 (ΔV_BE unchanged), and the mirror
  supplies I_L more to each branch, so VREF rises by about I_L·R3. Unequal leakage moves ΔV_BE too: in the tests'
  stand-in core, I_L on A alone gives -0.57·I_L·R3, on B alone +1.57·I_L·R3.
- A switch on VREF would count as VREF = (I3 - I_LV)·R3; the circuit has none (RR4).
- Tests: tests/test_sizing.py (a stand-in core with V_BE = V_T ln(I/I_S) and a fixed leakage: equal, unequal in
  both orders and on VREF, against the hand calculation within 1% and the reduced equation within 0.01%; the
  printed ff_bcs figures against the table and I_L·R3; a missing, garbled or short table refused by
  `culwakeref size`), tests/test_leakage.py (the table against a separate `.op`; garbled runs and tables).
- `make test` on this tree (CWR_JOBS=3, three cores): pytest 717 passed; predict 5 of 15 past tolerance, as
  below; SIGNOFF OPEN, faults 6 of 6 (the lock not compared: the tree had no ../shared).
- `make test` again on the merge with main at 60c9612 (PR-13's phase-margin model, the mirror, start-up and
  power-down layouts): pytest 853 passed; predict 2 of 15 past tolerance (IQ and TC at ff_bcs, 1.32 V; PM now
  within); the VREF and TC rows as in the table below, ngspice within 0.0002 ppm/C; SIGNOFF OPEN, faults 6 of 6;
  views as committed; 1845 s on three cores.

Leakage per switch at the worst point, ff_bcs (1.32 V, 85 C) (PR-13L):

| switch (node) | size | off current | against |
|---|---|---|---|
| MNA (A) | NMOS 0.15 / 10 um | 1.550 nA at V_A 0.4739 V | in the core's equations |
| MNB (B) | NMOS 0.15 / 10 um | 1.550 nA at V_B 0.4739 V | in the core's equations |
| MNNB (NB) | NMOS 0.15 / 1 um | at most 5.99 nA | R_B's bias 973.5 nA (0.62%) |
| MNS (S) | NMOS 0.15 / 1 um | at most 5.99 nA | the start-up stack 28.3 nA (21%) |
| MPG (G) | PMOS 0.3 / 0.5 um | at most 0.152 nA | MF's sink 2596 nA (0.0058%) |
| MPM (M) | PMOS 0.15 / 1 um | at most 0.0559 nA | MF2's sink 2596 nA (0.0022%) |
| MPX (X), MPD (D) | PMOS 0.15 / 10 um | at most 0.0076 nA | the pair's side 324.5 nA (0.0023%) |

- The switches on X, D, G, M, NB and S are not in the core's equations; "at most": at |V_DS| = V_DD, the most a
  switch holds while active.
- The block's own operating point agrees (predict's op deck at ff_bcs with the drain currents printed; a scratch
  run, not in CI): MNA 1.550 nA at V_A 0.4742 V, MNB 1.550 nA; MNS 1.03 nA at V_S 8.7 mV, MNNB 4.42 nA at
  V_NB 0.135 V, MPG 0.144 nA.
- MNS while active pulls S the same way as the replicas. At start-up it works against the stack's pull-up, 28.3 nA
  at ff, 85 C; the start-up rows hold that, not the core's equations.

Predicted VREF and TC, without (PR-13L0) and with (PR-13L) the leakage:

| corner | VREF | shift | TC at 1.08 and 1.32 V |
|---|---|---|---|
| tt (1.2 V, 27 C) | 0.58244 -> 0.58244 V | +0.006 mV | 14.47 -> 13.62 ppm/C |
| ss_wcs (1.08 V, -40 C) | 0.58484 -> 0.58484 V | +0.000 mV | 9.36 -> 9.37 ppm/C |
| ff_bcs (1.32 V, 85 C) | 0.57927 -> 0.57962 V | +0.355 mV | 24.08 -> 19.24 ppm/C |

- The predicted curves fall towards 85 C (least VREF at 85 C at tt and ff_bcs); the leakage lifts the hot end
  (+0.063 mV at tt, +0.355 mV at ff_bcs, at 85 C) and the box narrows. The model has no supply term: TC is the
  same at 1.08 and 1.32 V.

`make predict`, VREF and TC rows (ngspice the same in both runs: the views did not change; tolerances of
specs/bandgap.toml, written before the runs):

| figure | PR-13L0 | PR-13L | ngspice | error (PR-13L) | tolerance | verdict PR-13L0 / PR-13L |
|---|---|---|---|---|---|---|
| VREF tt | 0.58244 V | 0.58244 V | 0.58409 V | +0.00164 V | 2% | ok / ok |
| VREF ss_wcs | 0.58484 V | 0.58484 V | 0.58487 V | +0.00003 V | 2% | ok / ok |
| VREF ff_bcs | 0.57927 V | 0.57962 V | 0.58446 V | +0.00484 V | 2% | ok / ok |
| TC tt, 1.08 V | 14.47 | 13.62 | 10.63 | -2.99 | 10 ppm/C | ok / ok |
| TC tt, 1.32 V | 14.47 | 13.62 | 7.27 | -6.35 | 10 ppm/C | ok / ok |
| TC ss_wcs, 1.08 V | 9.36 | 9.37 | 2.95 | -6.42 | 10 ppm/C | ok / ok |
| TC ss_wcs, 1.32 V | 9.36 | 9.37 | 17.68 | +8.31 | 10 ppm/C | ok / ok |
| TC ff_bcs, 1.08 V | 24.08 | 19.24 | 12.31 | -6.94 | 10 ppm/C | miss / ok |
| TC ff_bcs, 1.32 V | 24.08 | 19.24 | 7.07 | -12.18 | 10 ppm/C | miss / miss |

- PR-13L: 5 of 15 past tolerance (PM at three corners, IQ at ff_bcs, TC at ff_bcs 1.32 V); PR-13L0: 6 of 15.
- What is left at ff_bcs: ngspice's TC differs by 5.2 ppm/C between 1.08 and 1.32 V, and its VREF is 4.8 mV
  above the prediction at 85 C; the model has no supply term and no amplifier offset (V_B - V_A is 0.9 mV in the
  op above).

## PR-13M: the predictions on main with both changes (issue 13, item 3)

`make leakage`, `make size`, `make views`, `make predict` (CWR_JOBS=3) on main after the phase-margin model (PR-13)
and the switch leakage (PR-13L) were merged (commit 415fef1's tree). 2 of 15 past tolerance:
- PM: tt 72.35 against 71.59, ss_wcs 71.00 against 71.03, ff_bcs 70.41 against 69.66 deg (as PR-13).
- VREF and TC: as PR-13L; TC at ff_bcs, 1.32 V 19.24 against 7.07 ppm/C (-12.18, miss); at 1.08 V 19.24 against
  12.31 (-6.94, within).
- IQ at ff_bcs: 14.39 against 16.04 uA (+11.5%, miss); tt and ss_wcs within.
- Pending: culwakeref:prediction:pm and culwakeref:prediction:switch_leakage dropped; tc and iq stay, narrowed.

## Issue 20: the folded amplifier's equations

Runs, on the working tree of b560934 with this change (CWR_JOBS=2; build/gmid, build/hbt, build/leakage linked):
- SZ-20: `PYTHONPATH=src build/venv/bin/python -m culwakeref.cli size --build /tmp/h3/build` (the folded equations
  ran in every size run then; since 58de83a's child they need `--folded`). The default's lines
  and build/sizing/bandgap.json are byte for byte those of the run before the change (the sized FoldedAmpParams
  equal its defaults); every key of predictions.json but `folded` holds the same values.
- PR-20: `culwakeref views --amp folded --build /tmp/h3/fb --params /tmp/h3/build/sizing/bandgap.json` (the folded
  cells of 46a3547: N through two 0.15 / 10 um switches), then `culwakeref predict --amp folded --views
  /tmp/h3/fb/views --build /tmp/h3/build`. PR-20a: the same on 2c4083b's cells (N on one 0.15 / 1 um switch); its
  tempco at ss_wcs, 1.32 V hung in gmin stepping and was stopped by hand after 4.7 min.
- ST-20a: predict's op deck on PR-20's views with node voltages and PSP figures printed: tt 1.2 V 27 C; ff_bcs
  1.32 V at 85 and -40 C. Scratch, not committed.
- ST-20b: PR-20's loop deck (net G broken) with the gate side held by a DC source at G's operating point: R_out of
  the driving side (1 A AC into it), the gate side's current per volt, the voltage loop gain; the gate side's DC
  current at tt, ff_bcs and ss_wcs. Scratch.
- ST-20c: benches/startup.sp on PR-20's views with G, S, VREF, A and B written: tt 1.2 V 27 C, fs_mixed 1.32 V
  -40 C, ss_wcs 1.08 V 85 C. Scratch.

What `culwakeref size --folded` adds (`make size AMP=folded`, and so `make views AMP=folded`; lines "folded ...", after
the default's; predictions.json "folded"). Without --folded the run sizes the folded parameters (bandgap.json's
`folded`) but prints none of its equations: they took 134 of 205 s of one run on the machine loaded by a CI run
(58de83a), and CI sizes eight times (the build and each fault copy's).
- Parameters: the pair is the default's spread-budget pair (19.5 / 40 um), the fold sources the sized mirror unit
  (5.75 / 20 um x 2); the rest are named choices (sizing.FOLD_*), each with its reason. amp_topology stays follower.
- Bias: every current a copy of I1 with its lambda: NB = I1/4, I_T = 3 NB, I_F = I1/2, I_C = I_F - I_T/2,
  I_CP = NB/2, I_CN = 0.26 I1/4. Node voltages from each device's V_GS; the pair's and cascodes' V_th raised by
  (gmb/gm) V_SB.
- Headroom at the 30 points of the iq row: fold V_DD - V_SD,sat,F - V_SD,sat,MPCA >= G + margin; NMOS mirror
  G >= V_DS,sat,MNMA + V_DS,sat,MNCA + margin.
- Loop (loop_model.folded_output): T(s) = K(s) (gm_I - s C_dg,I) a_F (1 + a_N)/2 / Y_G; R_out = R_p || R_n,
  R_p = r_o,MPCA gm_MPCA (r_o,F || r_o,I), R_n = r_o,MNCA gm_MNCA r_o,MNMA; C_G term by term; the poles at G, N,
  FA and K(s)'s.
- IQ = 3 I1 + NB + 2 I_F + I_CP + I_CN + the stack's, at tt, ss_wcs, ff_bcs.
- Spread: the pair, the fold sources (sqrt(2) sigma_Vt,F gm_F/gm_I) and the NMOS mirror (sqrt(2) sigma_Vt,N
  gm_N/gm_I) through the core model's dVREF/dV_os, V_th only; the core's terms as sized; the default's load term out.
- psrr at 10 kHz ~ gm_I K(0) / (omega C_S gm_M R3), C_S term by term; FA and FB follow VDD (CP is MPCD's diode from
  VDD), so MPFA's, MPFB's and MPCA's capacitances to them are left out.
- Wake: the release r (replicas against the stack, I_Q1 + V_BE(I_Q1/k)/R1a = r I1), slew with (2 I_F - I_T) r,
  ln(100)/(2 pi f_c); and the overshoot case (below).
- Leakage on G: (I_MPG - I_MSG)/gm_I as an offset in the VREF and TC predictions; MSG from the gm/ID tables as one
  device of 2 x 6 um.
- Checks refuse (InputError) only when amp_topology is folded. Beside the drawn follower a miss prints as
  "folded NOT MET" and is kept in predictions.json (folded.not_met): SZ-20's wake estimate is over 8 us at 25 of 30
  points, and a refusal would stop the default's sizing with it.

SZ-20:

| equation | figures | against |
|---|---|---|
| headroom, fold | worst ff_bcs, 1.08 V, 85 C: 1.08 - 0.274 - 0.153 = 0.653 V >= G 0.573 V; slack 79.7 mV (79.7 to 295.5) | margin 50 mV: met |
| headroom, NMOS mirror | worst ss_wcs, 1.08 V, 85 C: G 0.496 >= 0.171 + 0.123 V; slack 201.4 mV | met |
| DC loop gain | tt 57.5, ss_wcs 64.2, ff_bcs 44.6, sf_mixed 40.0, fs_mixed 69.7 dB | 60 dB: NOT MET at 3 (DR8) |
| R_out, C_G at tt | R_p 115, R_n 156, R_out 66.1 Mohm; C_G 16.24 pF (mirror 11.28, fold sources 3.77, M4 0.94) | |
| poles at tt | G 148 Hz; K(s) 676 kHz, 3.77, 9.97 MHz; N 0.87 MHz (zero 1.73 MHz); FA 6.66 MHz | |
| PM, crossing | tt 67.5 deg 110 kHz; ss_wcs 60.2, 152; ff_bcs 71.9, 85; sf_mixed 72.6, 85; fs_mixed 59.4, 155 | |
| IQ | tt 10.206, ss_wcs 9.394, ff_bcs 11.147 uA | limit 20 uA |
| spread | pair 0.1991%, fold 0.1428%, NMOS mirror 0.1973%; total 0.6291% (default 0.5876%) | aim 0.5% NOT MET; limit 0.6667% within |
| psrr at 10 kHz | tt 59.3, ss_wcs 59.2, ff_bcs 58.3, sf_mixed 57.1, fs_mixed 61.0 dB; C_S 40 to 48 fF | 46 dB |
| wake | 7.32 to 12.70 us (worst sf_mixed, 1.08 V, 85 C); 25 of 30 points over 8 us | UR1: NOT MET |
| leakage on G | ff_bcs: I_MPG 0.146 nA, I_MSG 1.048 nA: V_os -72.6 uV, VREF +0.426 mV | 1 mV (UR2) |

PR-20, `culwakeref predict --amp folded` (tolerances of specs/bandgap.toml): 7 of 15 past tolerance, 3 of them rows
without a figure (exit 2):

| figure | predicted | ngspice | error | tolerance | verdict |
|---|---|---|---|---|---|
| PM tt / ss_wcs / ff_bcs | 67.52 / 60.20 / 71.91 deg | 67.38 / 60.06 / 72.05 deg | -0.14 / -0.14 / +0.13 | 10 deg | ok |
| VREF tt | 0.58247 V | 0.58106 V | -1.41 mV | 2% | ok |
| VREF ff_bcs | 0.58005 V | 0.57685 V | -3.20 mV | 2% | ok |
| IQ tt / ff_bcs | 10.206 / 11.147 uA | 10.214 / 11.186 uA | +0.07% / +0.35% | 10% | ok |
| TC tt, 1.08 / 1.32 V | 10.18 / 10.18 | 34.74 / 23.42 ppm/C | +24.6 / +13.2 | 10 ppm/C | PAST |
| TC ss_wcs, 1.08 V | 9.60 | 15.11 ppm/C | +5.5 | 10 ppm/C | ok |
| TC ff_bcs, 1.08 / 1.32 V | 13.41 / 13.42 | 55.57 / 43.10 ppm/C | +42.2 / +29.7 | 10 ppm/C | PAST |
| VREF, IQ at ss_wcs; TC ss_wcs, 1.32 V | 0.58484 V, 9.394 uA; 9.60 ppm/C | none | | | no operating point |

- PR-20a (N on one short switch): PM and IQ as PR-20; VREF at ff_bcs 0.57489 V (-5.16 mV); TC at tt 37.69 / 26.35,
  at ff_bcs 82.85 / 70.15 ppm/C; no figure at ss_wcs in all four rows. TC at ff_bcs is SCH-20c's (55.57 and 43.10)
  in PR-20, TC-20's (86.4) in PR-20a (docs/benches.md).

Beside the benches:
- Loop bench (PR-20's runs): DC gain 52.2, 61.8, 41.8 dB at tt, ss_wcs, ff_bcs (model 57.5, 64.2, 44.6); crossing
  102, 141, 79 kHz (model 110, 152, 85). tt is study e9's point: 52.2 dB, 67.4 deg, 102 kHz there too.
- Offsets against e9's sensitivity run, each device: pair 0.1408% (0.141%), fold source 0.1010% (0.101%), NMOS
  mirror 0.1395% (0.163%): the model's gm_N/gm_I is 0.224, e9's 1.54/5.86 = 0.263.
- Bias at tt, model (ST-20a): G 0.638 (0.642), FA 0.818 (0.905), CP 0.314 (0.421), CN 0.401 (0.438), N 0.264
  (0.302), NG 0.177 (0.184), NB 0.242 (0.271) V; I_T 1.789 (1.755), I_F 1.133 (1.139), I_C 0.239 (0.260) uA. The
  0.3 um diodes MPCD and MNCD differ most: the tables are of W = 10 um devices. At ff_bcs, 1.32 V, 85 C the model
  leaves MPCA 0.01 V of V_SD (triode, R_p 20 Mohm); ST-20a has FA - G = 0.166 V.
- R_out at tt: ST-20b 354 Mohm with the gates held, the model 66 Mohm. gds between the tables' |V_DS| of 0.1, 0.3
  and 0.6 V is read high: MNMA at 0.18 V 210 nS in the model, 89 nS in ST-20a.
- psrr: study e9 measured 47.5 to 57.8 dB at seven points; the estimate's 57 to 61 dB is the C_S path alone.

Findings, for the review (not changed here):
1. UR1. ST-20c, second and first wake: tt 1.2 V 27 C 8.77 and 8.99 us; fs_mixed 1.32 V -40 C 9.57 and 9.75 us;
   ss_wcs 1.08 V 85 C 7.65 and 7.96 us. The folded block misses 8 us on the schematic at two of three points
   (SCH-20c: at 20 of 30).
   - G passes its final V_SG before the start-up releases, by 96, 161 and 41 mV (ST-20c); M1 charges A and the
     replicas see Q1 late. The model of that (C_A dV_A/dt = I_M1 - V_A/R1a - I_Q1 while MSG pulls G) gives +21,
     +76 and -25 mV: S's fall and the amplifier's own pull after the release are not in it.
   - The slew back at tt: 96 mV in 3.1 us on 16.2 pF, 0.51 uA; 2 I_F - I_T is 0.52 uA in ST-20a.
   - Settling after the slew: 3.5 us at tt against ln(100)/(2 pi f_c) = 6.7 us: the slew leaves about 9%, not
     100%. At 85 C the settling term alone is 8.6 to 8.9 us (f_c 82 to 85 kHz).
   - Estimate at the same points: 8.91, 8.88 and 12.34 us.
2. UR2. The gates on G draw a tunnelling current that the sizing cannot see (the gm/ID tables hold no gate
   current): ST-20b's gate side takes 3.01 nA at tt, 7.99 nA at ff_bcs 85 C, 1.17 nA at ss_wcs -40 C from G, and
   24.0 nS per volt at 1 Hz at tt.
   - At ff_bcs, 85 C that alone is +0.64 mV of V_os (about -3.8 mV on VREF), against -0.073 mV (+0.43 mV on VREF)
     of the off current that the sizing counts. ST-20a: V_A - V_B = +0.41 mV at ff_bcs 85 C, +0.17 mV at -40 C,
     +0.15 mV at tt; the other sign is the cascodes' (item 3). It grows with temperature, as the offset that
     docs/benches.md leaves untraced at ff_bcs (+196 to +404 uV): PR-20's TC at ff_bcs is 55.6 and 43.1 ppm/C, past
     the 50 ppm/C row at 1.08 V.
   - It holds the DC loop gain: 41.7 Mohm of gate load against R_out 354 Mohm. ST-20b: G_m 10.94 uS x (354 ||
     41.7 Mohm) = 408, 52.2 dB, the bench's figure; without the gate load 71.8 dB.
   - To count it, the gm/ID tables need PSP's gate current (culwakeref gmid).
3. The cascodes' unequal drains (G and N) give an offset -(G - N)/(R_out gm_I): 0.34 V/(354 Mohm x 13.8 uS) =
   -0.07 mV at tt with ST-20b's R_out, against the gate current's +0.22 mV (sum +0.15 mV; ST-20a +0.15 mV). Not in
   the model: its R_out is 5 times low at tt. The leakage of the switches on N, NN, NG and the other amplifier
   nodes is not in it either (N's moved tc by 32 ppm/C, TC-20).
4. ss_wcs, 1.08 V, -40 C: no operating point for op (both PR-20 runs) and tempco at 1.32 V (PR-20a: also at
   1.08 V; hung once); the loop deck converged there (PM 60.06 deg). docs/benches.md has the same at SCH-20a to c.

Tests: tests/test_sizing_folded.py (each refusal just past and inside, worst points in both orders, the psrr
estimate against a hand calculation at tt, the offset shares against e9 within 30%, the release model and wake
estimate by hand, predict's refusals before a run); tests/test_sizing.py (the folded block written beside the
default).

# Issue 7's circuit (history)

Runs named here, all on the schematic, at the commit that added this file (issue 7):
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

- The aim is 0.5%; no k up to 64 met it at 27 C with this mirror and pair (k = 64: 0.509%). SZ-1 took the smallest
  k within 95% of the limit (0.667%) at 27 C; since issue 27 the rule is the worst temperature's budget against the
  sampling bound (above). Pending row culwakeref:sizing:spread_aim.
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
