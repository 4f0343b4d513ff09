# Benches, rows and runs

Every bench is a plain ngspice deck in benches/ (the loop bench a command). Each instantiates cwr_bandgap, feeds
it from {vdd}, loads VREF with {cload} (2 pF, the locked corners) and prints `name = number`. signoff supplies the
corner's models, .temp, seed and cells; `[spice] options = "rshunt=1e12 method=gear cshunt=1e-16"` applies to all (below; cshunt
since issue 13, MC-13c and MC-13d).

## The benches

| bench | what it does | figure | a failure prints |
|---|---|---|---|
| op | operating point, PD low | vref, iq_ua | nothing, if VREF is outside +-10% of the sized VREF (a core at zero draws no current) |
| tempco | `dc temp -40 85 5`, box method | tc_ppm = (max - min) / (mean x 125 C) | nothing, if VREF leaves +-10% |
| startup | two wakes (below) | t_start_us, t_wake1_us, t_wake2_us | 999 for a wake that ends outside +-1%; t_start_us 999 if the final VREF is outside +-10% |
| ramp | VDD 0 to {vdd} in 1 us, PD low, 20 us | t_ramp_us, last entry into +-1% of the active operating point | 999 |
| pd | operating point, PD at {vdd} | ipd_ua, the current drawn from VDD | - |
| psrr | `.ac` with 1 V on VDD, PD low | psrr_10k_db = -20 log10 \|v(vref)\| at 10 kHz | nothing, if the operating point is outside +-10% |
| line | `dc Vdd 1.08 1.32 0.01`, box method | line_ppm_per_v = (max - min) / (mean x 0.24 V) | nothing, outside +-10% |
| noise | `.noise` at VREF, 1 Hz to 100 kHz, 20 points a decade | vn_uvrms, ngspice's onoise_total | nothing, outside +-10% |
| loop | command: src/culwakeref/loopgain.py breaks net G, the gate net of the mirror's M3 (sg13_lv_pmos, drain VREF, source VDD), found by those devices on the schematic and the flat extracted cell (the mirror's gates move to a new node), inserts Tian's probe, two `.ac` runs, 1 Hz to 100 MHz (DR7) | pm_deg (least over the 0 dB crossings), gain_db at 1 Hz | exit 2, one line naming the cause |

Start-up (DR1, SR1, SR2, RR5):
- Final VREF: the active operating point at the same corner, supply, temperature and seed. It counts only within
  +-10% of the sized VREF (`vref_sized_v`, build/views/cwr_bandgap_sized.spice).
- First wake: from the all-zero state (`uic`: no operating point, every capacitor uncharged, VDD at 0 V); VDD rises
  to {vdd} in 100 ns with PD low. A step of VDD at t = 0 stopped 1 run in 400 with 'timestep too small' (MC-8a), a
  10 ns edge 4 in 400 (MC-8b), in the HBTs or at node A within 110 ns of the start. The deck also sets
  `reltol=1e-4` (ngspice's default is 1e-3); the four failed samples of MC-8b ran with either change, one sample 13 s
  either way.
- Second wake: active, PD high from 20 us for 10 us, released at 30 us. This 10 us is the block's least
  power-down (docs/cells.md, cwr_bandgap's PD port): the start-up rows hold after it, not after a shorter one.
- Each wake: the last entry into +-1% of the final VREF within 20 us of its event, interpolated between the last
  sample outside and the next. A wake that never leaves the band prints 0. t_start_us is the later wake.
- PD edges are 10 ns.
- Maximum step 50 ns over the whole 50 us. RR5 asked for a coarser step through the sleep; ngspice's `tran` has one
  maximum step a run, and a breakpoint-driven step would cost more than it saves. RR5-9: signoff's run folder of
  CI-10 (ss_wcs, 1.08 V, -40 C) run by hand with the time points counted: 467 in the first wake (0 to 20 us), 280 in
  the sleep (20 to 30 us, PD edges included), 467 in the second wake; 16.0 s wall, t_start_us 8.37. A coarser sleep
  saves at most 280 of 1214 points, 23% of a run. Not built (pending). One run at ss_wcs, 1.08 V, -40 C
  took 15.3 s wall (8-core machine, 6 other ngspice runs at once; schematic, not extracted).

## Hand checks and the tests that hold them

| check | test | result |
|---|---|---|
| startup: first-order settling, tau 1 us, gives tau ln 100 = 4.605 us within 2% | tests/test_startup_bench.py | 4.605 us |
| startup: a 3% tail with tau 20 us fails (SR2); timed against the window's end it would pass (7.2 us) | same | 999 |
| startup: a stand-in stuck at zero prints 999 (DR1); +-10% guard at 0.899, 0.901, 1.099, 1.101 x; band at 0.989, 0.991, 1.009, 1.011 x; a 19 us wake passes, a 20.2 us wake fails; both orders of the two wakes | same | as stated |
| ramp: first-order stand-in, ln(100 (e - 1)) = 5.146 us | same | 5.146 us |
| pd: the supply current against the sum of the devices' own terminal currents on VDD, tt, 1.32 V, 85 C | tests/test_bench_checks.py | 0.15895 uA both; largest MPG, MPM |
| psrr: the `.ac` figure at 10 kHz against a 10 mV, 10 kHz sine on VDD (one-bin DFT), tt, 1.2 V, 27 C, within 1 dB | same | passes (it failed as expected with the issue-7 amplifier, which oscillated) |
| loop: a two-pole case (T0 1000, 1 kHz, 2 MHz): hand PM 65.59 deg, script 65.589 deg, 60.000 dB | tests/test_loopgain.py | within 2 deg |
| loop: a flat stand-in as extracted, 0.9 pF of wiring capacitors on G (T0 1000, 1 kHz, 994.7 kHz): hand PM 51.79 deg (67.90 without the wiring), script 51.782 deg, 60.000 dB; G named net17: the same | tests/test_loopgain.py | within 2 deg |
| noise: one 253.5 kohm resistor (R3) with 2 pF: hand 20.169 uVrms over 1 Hz to 100 kHz, bench 20.168 | tests/test_bench_checks.py | within 2% |
| line: VREF = a + b VDD stand-ins, hand 3333.3 ppm/V | same | 3333.33 |

## Rows on the schematic (run SO-8)

SO-8: `signoff run signoff/bandgap.toml` on this tree's schematic, 8 cores, 2026-12-20 (the circuit of this
commit; the circuit faults were added to the configuration after it). Margin: to the limit, in the row's unit.

| row | figure | worst at | margin | state |
|---|---|---|---|---|
| vref_spread | sigma/mean 0.607% (40 seeds, tt) | tt, 1.2 V, 27 C, the only temperature run then | 0.060% under 0.667% | met at 27 C |
| tc | 2.95 to 42.32 ppm/C | sf_mixed, 1.32 V | 7.7 ppm/C | met |
| iq | 10.60 to 16.04 uA | ff_bcs, 1.32 V, 85 C | 3.96 uA | met |
| startup | 5.09 to 9.57 us | ss_wcs, 1.08 V, 85 C | 0.43 us | met |
| startup_mc | 6.06 to 9.76 us (10 seeds at each of 4 points) | ss_wcs, 1.08 V, 85 C, sample 8 | 0.24 us | met |
| ipd | 0.0003 to 0.382 uA | ff_bcs, 1.32 V, 85 C | 0.618 uA | met |
| psrr | 22.6 to 32.7 dB | ss_wcs, 1.08 V, 85 C | -17.4 dB | MISSED |
| pm | 49.5 to 78.4 deg | ff_bcs, 1.32 V, -40 C | 4.5 deg | met |
| vref (stretch) | 0.5774 to 0.5929 V | - | - | measured |
| line (stretch) | 8461 to 29253 ppm/V | sf_mixed, 85 C | - | measured |
| startup_ramp (stretch) | 5.54 to 9.95 us | ss_wcs, 1.08 V, 85 C | 0.05 us | met |
| tc_stretch | 42.32 ppm/C | sf_mixed, 1.32 V | -17.3 ppm/C | missed (stretch) |
| noise (stretch) | 167.3 to 214.5 uVrms | sf_mixed | -164.5 uVrms | missed, as DR9 expects |
| area (stretch) | - | - | - | no layout yet |

- psrr misses by 17 dB at its worst point: the DC loop gain is 28.9 to 38.5 dB (DR8 asks 60; CI-8), and the amplifier's bias
  comes from VDD through R_B, so its offset moves with VDD (line 8461 to 29253 ppm/V). Pending row
  bandgap:spec:psrr/schematic holds the figure and what was tried.
- The margins of startup, startup_mc and pm are small: 0.24 us, 4.5 deg. Extraction adds capacitance to X, G, D and
  A; step 4 re-runs every row.

## Predictions against ngspice (run PR-8)

`make predict` (culwakeref predict) on the same tree: 9 of 15 within tolerance. VREF within 0.9% at tt, ss_wcs
and ff_bcs. Misses, each a pending row:
- PM: predicted 104 to 114 deg, ngspice 70 to 72 deg (tolerance 10 deg). The model has the pole at X, the R_X C_X
  zero and the follower's pole at G only.
- TC at ff_bcs: 11.8 and 17.0 ppm/C off at 1.08 and 1.32 V (tolerance 10).
- IQ at ff_bcs: 14.38 predicted, 16.04 uA ngspice (+11.5%, tolerance 10%).

## The amplifier and start-up study of issue 8 (scratch runs, not committed)

The issue-7 circuit, run in transient for the first time here:
- The D -> M -> load loop oscillated: a 10 mV VDD step from the operating point left VREF swinging 93 to 138 mV
  peak to peak 18 to 28 us later at tt, ff, ss and fs (the .ac loop bench still gave PM 49 deg: it sees the G loop only).
- No wake reached +-1% within 20 us at any corner tried: the pull-down on G fought the follower (X held at VDD by
  C_X), and the bias, mirrored from G, starved the pair while the core was off.

Changes, each from those runs (scratch decks under /work/scratch/su, built by hand from the generated netlists):
- Bias: MNB fed from VDD through R_B and a PMOS switch that PD opens; M4 removed. A G-derived bias starved the pair
  at start-up and closed a positive loop G -> bias -> G sink (PM 49 -> 64 deg at tt when removed). Cost: the bias
  follows VDD, which is the psrr miss.
- Start-up device: an NMOS from VDD onto A (gate S) in place of the pull-down on G. The pair then slews X down and
  the follower takes G with it; both wakes start from the same state (X and D go to VDD in power-down).
- C_X in series with R_X (a zero near the crossing): start-up at ss_wcs, 1.08 V, -40 C 10.6 -> 8.6 us, and the
  least PM of four points 42 -> 66 deg, against C_X alone (5 pF both).
- C_D with R_Z on D: the D -> M loop stable at every corner tried (VDD step test, 0.05 to 0.36 mV left after 18 us).
- Follower 15 um (was 10): the load keeps its V_SD at sf_mixed, 1.32 V (tc there 53.1 -> 42.3 ppm/C).
- Power-down switches on A, B, X and D at L 10 um (RR4): at L 1 um, the A and B switches' leakage at ff, 85 C put
  tc at ff_bcs, 1.32 V at 48.5 ppm/C (38.2 at L 10 um).
- `rshunt=1e12`: 1 Tohm from every node to ground. Without it the operating point failed at some corners (gmin and
  source stepping failed, then a transient operating point that did not end). `method=gear`: one start-up run in
  each of two 30-run sets stopped with 'timestep too small' at the uic start under the default trapezoidal rule;
  under gear it still happened in two of six 30-run sets of other sizings (none in the present one's runs).
Not tried in time: a second gain stage (DR8).

## The PSRR study (S-9, scratch runs, not committed)

Run on the netlists of CI-10 (9fa85ad): signoff's run folders of psrr, loop and op copied, cwr_amp edited by hand
in cells.spice, each point re-run with ngspice 45 and `culwakeref.loopgain`. Figures at ss_wcs, 85 C, 1.08 V (the
worst psrr point) unless named.
- The present circuit: psrr 22.6 dB. VREF per volt of VDD: 0.0148 at 10 Hz, 0.0165 at 1 kHz, 0.074 at 10 kHz, 0.50
  at 100 kHz. V_SG of the mirror per volt of VDD: 0.0017, 0.0023, 0.0157, 0.115; VREF moves about 4.6 times V_SG
  above 1 kHz. Loop: 0 dB at 93 kHz, 32.5 dB at 1 Hz, 18.8 dB at 10 kHz. NB moves 0.049 V per volt of VDD.
- R_B fed from a fixed 1.08 V source (a stand-in, not a circuit): 58.9 dB at 10 Hz, 27.2 dB at 10 kHz. The R_B
  bias sets the low-frequency figure; the loop's bandwidth sets the 10 kHz figure.
- Two stages (DR8): pair inputs swapped, loads diode-connected at D, MF2, MNSM, C_D and R_Z removed, MF replaced by
  a PMOS common-source MP2 (G X VDD), the G sink kept as its load, C_C from X through R_X (10 units) to G.
  - Loads 4.5/40, MP2 18/10, sinks 16 units, C_C 70 um: at ss_wcs, -40 C, 1.08 V the pair's drain D sits at 0.478 V
    and its source T at 0.427 V (V_DS 51 mV, triode: DR8's case): psrr 6.1 to 16.5 dB at the five 1.08 V, -40 C
    points; the operating point failed at 4 of 30 points.
  - Loads 12.5/14 (lower V_SG), MP2 29/2: DC loop gain 62.5 to 68.8 dB and PM 80 to 91 deg at three points; psrr
    24.3 to 33.0 dB at six points; 0 dB at 66 kHz, 15.8 dB at 10 kHz.
  - Also M4 (5.75/20 from G into NB, beside R_B) and an NMOS 1/0.5 from G to VSS gated by S for start-up; sinks 12,
    MP2 22/2. C_C 70, 54, 40 um: worst psrr of four points 30.1, 35.3, 42.2 dB; at C_C 40 um PM -35 to 16 deg.
    M4 twice as wide: IQ 18.0 uA at tt, 27 C, 1.08 V. Sinks 24: IQ 26.5 uA at ff_bcs, 85 C, 1.32 V (limit 20), the
    operating point failed at 3 of 4 points. M4 alone (R_B removed): the operating point failed at tt, 27 C and
    ss_wcs, -40 C (gmin and source stepping failed).
- G as the dominant node, no C_C: rppd units (20, 40, 80) from X to D lower the first stage's gain. DC loop gain
  11.9 to 41.2 dB, PM negative at every point that ran; psrr printed nothing at four points (VREF outside +-10% of
  the sized VREF, or no operating point).
- Result: 40 dB at 10 kHz needs the loop's 0 dB crossing near 250 kHz or above with PM 45 deg; the second pole at G
  (1380 um2 of L = 20 um mirror gates, and MP2) stops it within the IQ limit. Not landed. Next: a smaller mirror gate
  area with the spread held otherwise, or a second stage whose current follows the core's without the operating-point
  failures above. No start-up, tempco or Monte Carlo run was made on any S-9 variant.

## Supply rejection: the PSRR path split and five more structures (issue 13, scratch runs, not landed)

`make psrr-paths CORNER=... VDD=... TEMP=...` (src/culwakeref/psrr_paths.py) flattens cwr_bandgap from build/views,
moves the VDD terminals of one group of devices (circuit.VDD_GROUPS) onto their own node, and runs one `.ac` a
group with `ac 1` on that group only, plus one plain run with `ac 1` on VDD. The operating point is the same in
every run, so the groups' phasors add up to the plain run (superposition). A device on VDD in no group or in two
is refused, naming it. Second simulation: tests/test_psrr_paths.py holds the sum within 0.3 dB of the plain run
and of `signoff sim ... psrr` at ss_wcs, 1.08 V, 85 C.

PS-13a: `make psrr-paths` on 14a14ed (the circuit of SO-8), ss_wcs, 1.08 V, 85 C. VREF per volt of VDD:

| group | devices | 10 kHz | 10 kHz (dB) | 100 Hz (dB) |
|---|---|---|---|---|
| mirror | M1, M2, M3 | +0.17501 +0.47756j | -5.87 | -19.44 |
| rc_x_d | C_X, R_Z's top unit | -0.04830 -0.33921j | -9.30 | -49.26 |
| loads | MLD, MLX | -0.11846 -0.08387j | -16.76 | -19.54 |
| bias | MPB (R_B) | +0.01803 +0.02640j | -29.91 | -37.31 |
| followers | MF, MF2 | -0.00170 -0.01193j | -38.38 | -77.75 |
| startup | MSP1 to MSP4, MSPD, MSU | +0.00012 +0.00063j | -63.91 | -80.77 |
| power_down | MPI, MPG, MPM, MPX, MPD | under 1e-5 | -121.05 | -147.68 |
| sum | | +0.02470 +0.06958j | -22.64 | -36.60 |
| plain run | | +0.02470 +0.06958j | -22.64 | -36.60 |

The review's split (issue 13) is the same to its rounding. signoff's psrr bench gives 22.635 dB at this point.
At tt, 1.32 V, 27 C the plain run gives 28.74 dB. The mirror term (G held by a follower whose bulk and sink sit
on VSS) is cancelled 86% by the terms through X; what is left is 0.074 V/V at 10 kHz.

### Tries 6 to 10 (the five before are on the psrr pending row)

Each try is the issue-8 core (k = 32, R0, R1a, R1b, R3, the 4 x 5.75 / 20 um mirror units, the 19.5 / 40 um pair)
with a new amplifier, built by the project's generator in a scratch worktree (circuit.py and params.py edited,
`culwakeref views --params` on a hand-edited copy of build/sizing/bandgap.json), run with `signoff sim ...
--schematic` at all 30 points of the psrr row and with `culwakeref psrr-paths` at ss_wcs, 1.08 V, 85 C. Not
committed. Every try adds M0, a diode-connected mirror unit (4 units) on G: G then sits one V_SG below VDD at the
current that the amplifier sinks from it, so the mirror's V_SG follows a current and not VDD. The sizing was not
re-run for any try: no predicted spread, tc or Monte Carlo run was made on them.

- Try 6, two stages with a plain mirror load: pair into a diode-connected PMOS load (D) and output X; MP2 (gate X,
  the load's density at twice its current) into an NMOS diode N2; MC (4:1) sinks G. psrr 0.97 to 30.97 dB (30 of
  30 measured). Worst ss_wcs, 1.08 V, -40 C: the pair's drain D sits at 0.4785 V and its source T at 0.4201 V (V_DS
  58 mV, triode: DR8's case); A - B is 4.9 mV, VREF 0.5556 V. Held by the headroom of a plain mirror load, which
  the sizing's inequality gives as 27.6 mV of slack at fs_mixed, 1.08 V, 85 C against the 50 mV margin.
- Try 7, two stages behind the issue-8 first stage: the level-shifted load kept (MF2, sink MNSM), MF follows X onto
  a new node Y, MP2 (gate Y) into N2, MC (5:1) sinks G; sinks 2 units. psrr 19.96 to 30.80 dB (30 of 30). Split at
  ss_wcs, 1.08 V, 85 C: mirror +0.0106 +0.0269j (-30.78 dB, from -5.87: M0 holds G), but MP2's source +0.1811
  +0.4771j (-5.84 dB), C_X and R_Z -0.0521 -0.3409j, loads -0.1238 -0.0822j; sum -19.96 dB. The follower MF with
  its bulk on VSS moves Y by 1/n of X, so MP2's V_SG follows VDD as G's did. At 10 Hz VREF moves 0.0192 V/V and
  A - B 2.96 mV/V; with MPB fed from a separate fixed 1.08 V source (a probe, not a circuit) 0.0053 V/V and
  0.58 mV/V. NB moves 0.049 V/V. By hand (not simulated): R_B's current moves about 1 / (VDD - V_GS,NB), 110% a
  volt, and the balance of MP2 against the load then moves X - D by n V_T x 1.1, about 47 mV/V at 85 C, which the
  first stage's gain does not remove.
- Try 8, a folded cascode with R_B's bias: the pair folds into PMOS self-cascode sources (6 / 40 um under 12 / 2 um,
  gates on a diode branch P fed from NB); an NMOS mirror (4 / 20 um) turns the folded currents into X, which is
  referred to VSS; C_X and R_X from X to VSS; MC (4 / 5 um x 3) sinks G. At balance the pair's currents are equal
  whatever X's level. psrr 22.69 to 39.60 dB at 25 points; 5 points gave no value (4 operating points not found,
  ff_bcs, -40 C, 1.32 V outside +-10%). Split at ss_wcs, 1.08 V, 85 C: mirror -38.06 dB, folded sources +0.0898
  +0.0471j against the P branch -0.0828 -0.0443j; sum -31.09 dB at 10 kHz, -35.40 dB at 100 Hz. At 10 Hz A - B moves
  2.58 mV/V and VDD - P 0.229 V/V: the R_B bias again, through the output conductance of the self-cascodes, whose
  drains sit at N and X.
- Try 9, try 8 with its bias from the core: M4, one mirror unit on G, feeds NB (R_B and MPB removed); the
  start-up device is an NMOS from G to VSS (0.3 / 20 um, gate S) in place of MSU. psrr 11.36 dB at tt, 1.32 V,
  85 C and 32.19 to 43.82 dB at the other 20 of 21 points; 9 points gave no value (no operating point at tt and
  ss_wcs at 27 C, ss_wcs at -40 C and fs_mixed at 27 C, both supplies, and sf_mixed, -40 C, 1.08 V). The 11.36 dB point gave
  35.54 dB with `noopiter` added: a different operating point. IQ 9.95 to 12.75 uA at 21 points (op bench).
  Split at ss_wcs, 1.08 V, 85 C: sum -32.72 dB at 10 kHz, -48.49 dB at 100 Hz; mirror -0.0119 -0.0592j, M4 +0.0156 +0.0735j, folded sources +0.0241 +0.0940j, P branch
  -0.0215 -0.0867j: the DC term is gone; what is left at 10 kHz is mostly in quadrature (0.0067 +0.0221j), as a
  term left by a loop gain that falls with frequency would be; not traced further. psrr-paths' plain run gave 32.72 dB where the psrr bench gave 32.19 dB at this
  point: their operating points differ (VREF 0.55316 against 0.55253 V, A - B -0.14 against -0.07 mV); on the
  present circuit the two agree to 0.001 dB. Costs seen: (a) start-up from the all-zero state at tt, 1.08 V,
  27 C: VREF 0.357 V at 20 us, 0.5796 V at 24 us (the row allows 10 us): the P node, about 4 pF of source and cascode gates charged by
  the P branch's 0.3 uA, took 10 us to fall; (b) the operating point: dynamic and true gmin stepping and source
  stepping fail at those 9 points; removing rshunt moved the failures to 6 other points; `noopiter` helped at one
  point and not in signoff's deck (a 0 V source on an isolated node changed the outcome); ngspice's transient
  operating point with a 100 ns supply ramp over 60 us converged but gave -91.8 dB at 10 Hz at tt, 1.08 V, 27 C,
  which its neighbours do not support: not trusted; with the 76 dummy npn13G2 removed (a probe) 3 of 3 failing
  points still failed, and with the cascodes' gates on a fixed 0.45 V source 3 of 4 still failed; (c) the loop bench breaks net G, and M0's drain is on G in the
  same cell as the gates it would move: pm not measured.

### Try 10: a plain mirror load with room, a second stage into a diode on G (issue 13, second session)

Netlists written by docs/studies/psrr_try10/netlists.py (variants 10a, 10b, 10c) over the present circuit's views
in a scratch worktree of f745d32; the netlists it writes equal those of the runs below (compared line by line).
The loop is measured with Tian's probe at X (docs/studies/psrr_try10/loop_at_x.py, the flat block, every gate on
X moved to the probe): on the present circuit at tt, 1.2 V, 27 C it gives 71.59 deg, as the loop bench at G does.
The same script holds X at VDD - V_SG2 (X follows VDD exactly, V_SG2 from the closed loop's operating point) and
prints VREF per volt of VDD at 100 Hz: the open-loop rejection of the path from X to VREF.

The circuit: M1 to M3 unchanged; MG, a diode-connected mirror unit, on G; a plain NMOS pair into a PMOS mirror
load, output X referred to VDD; MP2 (gate X) into the NMOS diode MN2; MC (gate N2) sinks G. The tail is biased
from the core (M4, two mirror units on G) plus R_B's 0.36 uA trickle from VDD, which keeps the amplifier alive
while the core is off. The pair at high density (9 / 86 um, W L as now), the loads at low density: at ss_wcs,
1.08 V, -40 C the pair's V_DS is 264 mV (try 6: 58 mV). C_X and R_X from X to VDD.

| try | change | psrr (dB), points with a value | pm at X (deg), four points | X held: VREF/VDD at 100 Hz, ss_wcs 85 C |
|---|---|---|---|---|
| 10a | MC 4 / 5 um, MN2:MC 1:4, MG 1 unit, C_X 54 um, R_X 10 units | 32.32 to 39.94, 30 of 30 | -14.2 to -43.7 | 0.286 (-10.9 dB) |
| 10b | MC 4 / 20 um (1:2), MG 2 units, loads 20 / 5 um, C_X 120 um, R_X 3 units | 31.28 to 40.27, 30 of 30 | 29.5 to 56.9 | 0.111 (-19.1 dB) |
| 10c | 10b with MC 4 / 5 um under an NMOS cascode MCC (8 / 1 um, gate on a diode stacked on NB) | 36.24 to 44.43, 23 of 30 | 60.3 (ss_wcs 85 C), 49.9 (tt 27 C) | 0.043 (-27.3 dB) |
| present | the issue-8 amplifier | 22.62 to 32.69, 30 of 30 (CI-15) | 78.3 (ss_wcs 85 C) | 0.631 (-4.0 dB) |

- psrr: `signoff sim ... psrr --schematic` at the 30 points; worst point ss_wcs, 1.08 V, 85 C in every variant.
  pm: ss_wcs 1.08 V at 85 and -40 C, tt 1.2 V 27 C, ff_bcs 1.32 V -40 C (10a: -14.2, -29.0, -27.0, -43.7 deg;
  10b: 56.9, 44.9, 45.3, 29.5 deg): 10a is unstable.
- 10a split at ss_wcs, 1.08 V, 85 C (`culwakeref psrr-paths`, groups of this circuit): MP2's source +0.085 +0.401j
  against C_X -0.013 -0.393j, MG -0.031 -0.180j, M4 +0.035 +0.120j, mirror -0.0005 +0.071j, loads -0.078 -0.005j;
  sum +0.0003 +0.0242j (-32.32 dB at 10 kHz, -69.95 dB at 100 Hz). 10c: sum +0.0066 +0.0139j (-36.24 dB, -47.71 dB
  at 100 Hz).
- G follows VDD only as far as MC's current holds: with X held, G moved 0.939 V per volt (10a). MC (4 / 5 um at
  0.525 uA, ss_wcs, 85 C) has gds 0.263 uS, an Early voltage of 2.0 V; at 4 / 20 um (10b) 5.9 V. MG's gm/I is
  7.8 /V (the mirror's density). G's error is gds_MC / gm_MG of a volt, and the mirror copies MC's current error
  into VREF one for one. MP2 (PMOS, 20 / 5 um) has 71 V.
- The relation seen: psrr at 10 kHz is about the open-loop figure plus |T| at 10 kHz (present 4.0 + 18.8 = 22.8
  dB against 22.6; 10b 19.1 + 14.4 = 33.5 against 31.3; 10c 27.3 + 14.0 = 41.3 against 36.2).
- Costs of 10b (`signoff sim ... op` and `... startup --schematic`): IQ 10.34 to 13.29 uA (present up to 16.04);
  vref_spread 0.958% of 40 samples (limit 0.667%; the loads are 100 um^2 against 180 now); start-up: no value
  within 1% in either wake at any of the 30 points. Probe at tt, 1.2 V, 27 C (VDD ramp 100 ns): VREF 0.07 mV at
  10 us and 0.974 V at 19.9 us, rising to 1.008 V. By hand (not simulated node by node): while the core is off
  the tail has R_B's trickle only, 0.24 uA, and C_X (120 x 120 um, about 22 pF) slews at about 11 mV/us.
- Costs of 10c: 7 of 30 operating points not found (op failed at ss_wcs -40 C both supplies, ss_wcs 27 C 1.32 V,
  tt 27 C 1.08 V; no result within 150 s at ff_bcs -40 C 1.08 V, fs_mixed -40 C 1.32 V, ss_wcs 27 C 1.08 V). With
  MCC's gate on A instead, runs did not end within 90 s (not counted). IQ, start-up and spread were not run.
- 10c with one fixed `.nodeset` on 11 nodes (G, A, B, VREF, X, D, GC, N2, NB, CB, T at values near ss_wcs, -40 C)
  added to a scratch copy of the psrr bench: ss_wcs, 1.08 V, -40 C converged (41.11 dB), and 4 of the 7 failing
  points with it, but 6 points that had converged failed; 85 C points unchanged (37.38 to 39.99 dB). The circuit
  has an operating point there; ngspice's homotopy does not reach it from every start.
- Rebuild: `python3 docs/studies/psrr_try10/netlists.py 10c` after `make views` in a scratch copy, then `signoff
  sim signoff/bandgap.toml psrr --schematic`; `PYTHONPATH=src build/venv/bin/python
  docs/studies/psrr_try10/loop_at_x.py ss_wcs 1.08 85`.


What holds the row, from these runs:
- 46 dB at 10 kHz is 0.0050 V/V. With dVREF/dV_os = -5.87 V/V (sizing), the amplifier's input offset may move at
  most 0.85 mV per volt of VDD, at DC and at 10 kHz, whatever holds G.
- G on VDD (M0) removes the mirror term (-30 to -38 dB in tries 7 to 9). What the amplifier feeds G with must then
  be a current that does not follow VDD: try 7's follower onto MP2's gate fails that; tries 8 and 9 meet it.
- A resistor bias from VDD moves every amplifier current 110% a volt; a balance that compares two of them (try 7)
  or an output conductance (try 8) turns that into 2.6 to 3.0 mV/V of offset. The core's bias (try 9) removes it
  (-48.5 dB at 100 Hz) but leaves a block with a zero state, 9 operating points that ngspice does not find, and a
  start-up over 20 us.
- A plain mirror load has no headroom at ss_wcs, 1.08 V, -40 C (try 6).
- psrr at 10 kHz is about the open-loop rejection of the path from the amplifier's output to VREF plus |T| at 10
  kHz (try 10). |T| at 10 kHz is 14 to 19 dB where pm is 55 deg or more (10b, 10c, present): above about 100 kHz
  the core's nodes and the amplifier's inner nodes take the phase. 46 dB then needs 27 to 32 dB of open-loop
  rejection. With a sink from VSS into a diode on G, the open-loop VREF per volt is about VREF / V_A of the sink
  (10a: 0.58 / 2.0 = 0.29 by hand, 0.286 simulated), so 27 to 32 dB needs V_A of 13 to 23 V. The kit's NMOS gives
  2.0 to 5.9 V at 85 C up to L = 20 um, so a cascode (10c: 27.3 dB open loop, 36.2 dB closed), and that cascode
  left 7 of 30 operating points unfound.
- A large C_X that holds the crossing low costs start-up: it is slewed by the amplifier's current while the core
  is off (10b).
- Try 9 can be rebuilt: docs/studies/psrr_try9/generator.patch (the generator's change, applied with `git apply` to a
  scratch copy) and params.py (the parameters); the netlists they give equal those of the runs above.

## Supply rejection, second round: the folded amplifier whose output is G (issue 20)

The second topology of the generator (`make views AMP=folded`; params.FoldedAmpParams, circuit.folded_*). Schematic
only: cwr_amp, cwr_pd, cwr_startup, cwr_mirror and the top have no layout for it yet (issue 21). The default stays the
follower amplifier, which signoff judges on the extracted block.

The circuit (the sizes of FoldedAmpParams, StartupParams and PdParams at 46a3547):
- NMOS pair MIA (gate A, drain FA) and MIB (gate B, drain FB), 19.5 / 40 um each, the spread budget's pair; tail MNT,
  6 NMOS units (2 / 10 um) copying NB.
- Fold sources MPFA and MPFB in cwr_mirror, 2 mirror units (5.75 / 20 um) each, gates on G: a copy of the core's
  current, their V_SG the mirror's, so their bias is referred to VDD with no node of its own.
- PMOS cascodes MPCA (FA -> G) and MPCB (FB -> N), 2 / 4 um, gate CP (diode MPCD 0.3 / 10 um fed from NB).
- An NMOS cascoded mirror onto G: MNMB and MNMA (2 / 20 um, gates N) under MNCB and MNCA (2 / 4 um, gate CN: the diode
  MNCD 0.3 / 20 um fed by MPCN, 1.5 / 20 um on G).
- NB: the diode MNB (2 units) fed by M4 (one mirror unit on G). Every current is a copy of the core's.
- G: high impedance (the cascodes' drains), no diode, no follower; its capacitance to VDD is the gates of 17 mirror
  units, M4 and MPCN; no MIM.
- Start-up: the replicas and the stack as before; MSU (VDD -> A) is replaced by MSG, two NMOS 0.3 / 6 um in series
  from G to VSS, gates on S. While the core is at zero the amplifier has no bias, so the start-up pulls G itself.
- Power-down: G, CP, FA and FB to VDD (PMOS); A, B (0.15 / 10 um), NB, CN, NN, NG, T and S (0.15 / 1 um) to VSS; N
  through two 0.15 / 10 um in series. No PMOS diode node is grounded (DR6).
- Loop sense: B above A turns MIB on and MIA off: FA's current into G rises and the mirror sinks less: G rises and the
  core's current falls. The loop bench breaks G unchanged: G reaches gates only in cwr_mirror.

Runs (8-core machine, 2026-12-21; the folded views built by `culwakeref views --amp folded --build /tmp/fb --params
build/sizing/bandgap.json` and copied into a scratch copy of the project as build/views):
- **SD-20**: the design study, scratch decks on the schematic (study scripts in /tmp, not kept; the netlists of the
  landed structure are the generator's): op, psrr, loop and start-up at 7 or 8 points and the 40-seed op run for each
  variant below.
- **SCH-20a**: `signoff sim signoff/bandgap.toml op tempco startup ramp pd psrr line noise loop --schematic -j 8` on
  the folded views of 2c4083b (N switched by one 0.15 / 1 um device). One line run hung (true gmin stepping at
  ss_wcs, -40 C) and was stopped by hand after 7 min.
- **SCH-20b**: SCH-20a with `rshunt=1e11` in a scratch copy of signoff/bandgap.toml (the project keeps 1e12).
- **SCH-20c**: SCH-20a on the folded views of 46a3547 (N through two long switches), -j 6, 602 s: the figures below.
- **SENS-20**: docs/studies/psrr_issue20/vth_sensitivity.py on SCH-20c's views: dVREF per mV of V_th of every MOS of
  cwr_amp and cwr_mirror at tt, 1.2 V, 27 C, times the kit's Pelgrom sigma.
- **TC-20**: the tempco bench by hand (scratch decks, rshunt 1e11) on copies of the folded views with one power-down
  switch or the start-up device removed or changed (ff_bcs at both supplies, sf_mixed at 1.32 V; all ten points for N's
  switch pair).

### The rows on the schematic: folded (SCH-20c) beside the follower

Follower: the default circuit's schematic figures (docs/benches.md, "Rows on the extracted block": SCH-15b, CI-21).
Points without a value: no operating point (ngspice's gmin and source stepping fail; the transient operating point is
refused since ac33e82, so the run gives no figure).

| row | limit | aim (issue 20) | follower, schematic | folded, schematic (SCH-20c) | points with a value | state of the folded |
|---|---|---|---|---|---|---|
| psrr | >= 40 dB | 46 dB | 22.60 dB (SCH-15b) | 47.55 (sf_mixed, 1.08 V, 85 C) to 57.80 dB | 28 of 30 | aim met where measured; ss_wcs, -40 C, both supplies: no operating point |
| pm | >= 45 deg | 55 deg | 46.35 deg (SCH-15b) | 58.63 (fs_mixed, 1.32 V, -40 C) to 72.83 deg | 30 of 30 | aim met |
| loop gain (loop.gain_db) | - | 60 dB | 28.9 to 38.5 dB (CI-8) | 41.74 to 62.49 dB | 30 of 30 | aim missed at most points (hot corners lowest) |
| startup | <= 10 us | 8 us | 9.58 us (CI-21, C_D 24 um) | 6.11 to 9.86 us (fs_mixed, 1.32 V, 27 C) | 28 of 30 | limit met where measured; aim missed at 20 points |
| startup_mc | <= 10 us, 10 seeds | 8 us | 9.70 us (C_D 24 um) | 7.28 to 9.45 us | 38 of 40 | 2 samples at ss_wcs, -40 C: no operating point |
| iq | <= 20 uA | 18 uA | 16.04 uA (CI-21) | 9.09 to 11.56 uA | 28 of 30 | met |
| ipd | <= 1 uA | - | 0.382 uA (CI-21) | 0.0003 to 0.111 uA | 30 of 30 | met |
| tc | <= 50 ppm/C | - | 42.32 ppm/C (CI-21) | 5.78 to 55.57 ppm/C (ff_bcs, 1.08 V) | 9 of 10 | MISSED at ff_bcs, 1.08 V (55.57) and fs_mixed, 1.08 V (50.63); ss_wcs, 1.32 V: no operating point |
| vref_spread | sigma/mean <= 0.667% | 0.62% (40 seeds), 0.589% predicted | 0.6295% (CI-21) | 0.767% | 40 of 40 | MISSED (limit) |
| line (stretch) | - | 3000 ppm/V | 8461 to 29253 ppm/V (SO-8) | 1497 to 4874 ppm/V | 14 of 15 | aim missed at 85 C |
| startup_ramp (stretch) | <= 10 us | - | 999 at ff_bcs, 1.32 V, -40 C (SCH-15b) | 6.74 to 10.53 us | 28 of 30 | missed at 4 points |
| noise (stretch) | <= 50 uVrms | - | 167 to 214 uVrms (SO-8) | 165.1 to 194.2 uVrms | 4 of 5 | missed (DR9) |

- `make psrr-paths` on the folded block (2c4083b's folded views, ss_wcs, 1.08 V, 85 C, `--views`): 47.667 dB, the groups'
  sum equal to the plain run; the mirror group (-16.80 dB) and the fold group (-16.49 dB) nearly cancel, the worst
  group is the fold.
- **PS-20**: `culwakeref psrr-paths --corner sf_mixed --vdd 1.08 --temp 85 --views /tmp/fb/views` on SCH-20c's views,
  the worst point of the psrr row: VREF per volt of VDD at 10 kHz (and 100 Hz):

  | group | devices | 10 kHz | 10 kHz (dB) | 100 Hz (dB) |
  |---|---|---|---|---|
  | mirror | M1, M2, M3, dummies | +0.01223 +0.14427j | -16.79 | -51.25 |
  | bias | M4, MPCN, MPCD | +0.01360 +0.02988j | -29.68 | -43.60 |
  | fold | MPFA, MPFB | -0.02202 -0.17275j | -15.18 | -54.73 |
  | cascodes | MPCA, MPCB | -0.00020 -0.00020j | -70.96 | -75.44 |
  | startup | MSP1 to MSP4, MSPD | +0.00018 +0.00060j | -64.06 | -75.63 |
  | power_down | MPI, MPG, MPCP, MPFA, MPFB (cwr_pd) | under 1e-5 | -102.20 | -114.99 |
  | sum = plain run | | +0.00379 +0.00179j | -47.55 | -48.61 |

  The mirror's and the fold's quadrature terms (both on G) cancel; what is left is nearly real and the same at 100 Hz
  (-48.61 dB): a DC term, as the analysis below finds, not the UR4 term at 10 kHz.
- SCH-20a (N on one short switch): no value at 1 or 2 of 30 points in each row and at 2 of 10 tc points, every one
  at ss_wcs (-40 C at both supplies, 27 C at 1.08 V, or the tc sweeps), and in 3 of 40 start-up samples; vref_spread
  0.768%. Its run folders were overwritten by SCH-20b and c; only its printed rows were kept.
- SCH-20b (rshunt 1e11, N on one short switch): no value at tt, -40 C, 1.32 V only (op, psrr, vref) and in 2 of 40
  start-up samples; tc 86.40 ppm/C at ff_bcs, 1.08 V (4 of 10 points over 50); startup 6.12 to 9.85 us; pm 58.46 to 72.79 deg. rshunt moves
  the failures; it does not remove them. The project keeps 1e12 (the default block's sign-off is unchanged).

### What holds each miss

- **Supply rejection.** The first cut (structure 1 below) gave a flat -43 dB from 10 Hz to 10 kHz at ss_wcs, 85 C:
  a DC term, G following VDD at 0 dB. Probes at that point: a PMOS cascode on each of M1, M2, M3 (gate on an ideal
  source 0.5 V below VDD) left it at -43.2 dB; ideal sources in place of the PB, CP, CN and NB biases gave -43.9 dB;
  the amplifier on its own clean supply gave -43.3 dB. So the term is G's conductance to VSS against the
  amplifier's g_m: G moves 1 V per volt of VDD, the NMOS side's output conductance turns that into a current, and the
  loop cancels it with an input offset (psrr_DC ~ g_m,in / (g_S |dVREF/dV_os|)). It fell with the NMOS mirror out of
  its saturation edge (CN 0.41 -> 0.59 V: +6 dB at 85 C), more tail current and a stacked start-up device (the
  single 0.3 / 1 um MSG cost 4.4 dB at ff_bcs, 85 C by its own leakage conductance). At 10 kHz the UR4 term
  (G_L / (omega C_S g_m,M R3)) is smaller on the schematic; the extracted wiring on G (238 fF on the present layout)
  adds to C_S (issue 21).
- **Spread.** SENS-20, each device's share of sigma(VREF)/VREF (one sigma): MIA 0.141%, MIB 0.141%, MNMA 0.163%,
  MNMB 0.163%, MPFA 0.101%, MPFB 0.102%, M2 0.135%, M3 0.086%, M1 0.050%; the cascodes and bias devices under 0.011%
  each; MOS total 0.377%. The follower's amplifier took 0.22% (pair 0.199%, load 0.094%, sizing); the folded one
  takes 0.34% (pair, mirror, fold). With the HBT and resistor terms (about 0.51%, sizing) the total is about 0.62%
  predicted; 0.767% over the 40 seeds. Each non-pair term scales as that device's g_m / g_m,in: a larger NMOS mirror
  slows the mirror node (2 x 2 / 40 um: pm 25 to 46 deg and no settled wake, SD-20 e1), a fold current closer to the
  pair's slows the slew (2 I_F - I_T) and the wake (SD-20 e7, e8: 11 to 16 us at -40 C), and a wider pair or k = 48
  left operating points unfound (below).
- **tc at ff_bcs.** TC-20: with N's one 0.15 / 1 um switch removed, tc at ff_bcs fell from 86.4 to 54.1 ppm/C
  (1.08 V) and from 73.7 to 41.6 (1.32 V); N on a 0.15 / 10 um switch 64.4; on two in series 59.2 and 46.7 (TC-20, with
  rshunt 1e11) and 55.57 and 43.10 (SCH-20c, rshunt 1e12); the NN and NG switches (their leakage cancels through the mirror) and the start-up stack moved it
  under 7 ppm/C. What is left is an offset that grows with temperature at the hbt bcs corners: A - B +196 uV at -40 C
  to +404 uV at 85 C (ff_bcs, 1.08 V), where the follower's goes -188 to -465 uV and partly cancels the core's own
  slope. Its likely source (ST-20b, docs/sizing.md, issue 20): the gates on G (17 mirror units, M4, MPCN) draw a gate
  current of 3.01 nA at tt and 7.99 nA at ff_bcs, 1.32 V, 85 C, which the loop cancels with an input offset of
  about 0.64 mV there (about -3.8 mV on VREF); with the follower G was driven from a low impedance. The same current
  holds the bench's DC loop gain at 52.2 dB at tt (71.8 dB without it). The gm/ID tables hold no gate current, so
  the sizing does not count it.
- **Operating points at ss_wcs, -40 C.** In SD-20 and SCH-20a to c, ngspice's dynamic and true gmin stepping and
  source stepping failed there ("Too many iterations", or NaN on every node), while a transient from zero settles to
  VREF 0.585 V at the same point: the operating point exists. More gmin or source steps (the optran words), itl1 400,
  no cshunt or no noopiter did not help; rshunt 1e11 or gmin 1e-11 rescued the one case tried, and SCH-20b shows
  rshunt moving the failures rather than removing them. Variants that changed the pair (39 / 20 um), the core (k =
  48) or degenerated the mirror lost more points.
- **Wake.** After the start-up lets go, G has passed its final value (the replicas sense Q1 about 0.4 us after the
  core's current crosses its final value), and the amplifier slews G back at 2 I_F - I_T (0.63 uA at tt) against
  about 15 pF: the slowest wakes are at -40 C and 27 C (8.7 to 9.9 us). A stronger pull-down (MSG L = 1 or 3 um)
  overshoots further; a weaker one (L = 12 um) starts later; L = 6 um was the best of the three (SD-20).

### The structures tried (SD-20; each with the split, psrr, pm, start-up, iq and spread where run)

Quick points: ss_wcs 1.08 V at 85 and -40 C, tt 1.2 V 27 C, ff_bcs 1.32 V -40 C, fs_mixed 1.08 V -40 C, sf_mixed
1.08 V 85 C, ff_bcs 1.32 V 85 C (psrr, pm, loop gain, op); start-up at 8 points; spread over signoff's 40 seeds.

| structure | what | psrr (dB) | pm (deg) | start-up (us) | iq (uA) | spread (40 seeds) | landed |
|---|---|---|---|---|---|---|---|
| 1, first cut | fold sources gated by a PB diode (VDD-referred, fed from NB), tail 4 units, fold 3, MSG 0.3 / 1 um alone | 41.42 to 60.34 | 61.0 to 74.2 | - | 9.2 to 11.7 | - | no |
| 1, sized (v8) | CP diode 0.3 / 10, cascodes 4 um long, CN diode 0.3 / 20, tail 5, MSG two 0.3 / 1 | 49.75 to 62.78 | 53.1 to 67.3 | 9.64 to 12.08 | - | - | no |
| 1 (v12) | tail 6, fold 4, MSG two 0.3 / 6, NMOS mirror 1 / 10 | 48.51 to 60.15 | 51.8 to 67.9 | 7.61 to 10.10 | 10.7 to 11.2 (tt) | 0.832% | no |
| 2 (e5) | fold sources on G in cwr_mirror (no PB node), 2 units | 47.23 to 58.03 | 60.3 to 73.4 | 7.45 to 9.51 | - | 0.920% | no |
| 2 (e9) | e5 with the NMOS mirror 2 / 20 um | 47.55 to 57.80 | 58.9 to 72.8 | 7.32 to 9.75 | 9.1 to 11.6 | 0.768% | yes (SCH-20c, with N's switch pair) |
| 2 (e7, e8) | fold 9.5 or 10.5 / 20 um (I_F 1.1 I_side), mirror 2 / 20 | 48.5 to 57.3 | 57.1 to 71.7 | 7.12 to 14.25; 999 at 4 points (e7) | - | 0.687%, 0.721% | no |
| 2 (e1, e2) | NMOS mirror 4 / 40 or 2 / 40, fold units longer | 47.8 to 61.2 | 25.9 to 53.2 | 999 at 8 of 8 (e1) | - | 0.541% (e1) | no |
| 3 (e11) | e9 with a wider pair, 39 / 20 um (same area) | 49.25 to 60.42 | 57.9 to 72.1 | 5.90 to 8.26 | - | - | no: no operating point at ss_wcs, -40 C, both supplies |
| 3 (k48) | e9's amplifier on a k = 48 core (sizing with K_CHOICES = (48,), R3 26 units) | - | - | - | - | - | no: 2 of 30 operating points not found |
| 3 (e3, e4, e15, e16) | rppd degeneration of the NMOS mirror and/or the fold, or the mirror 0.5 / 20 | 36.8 (e4) | - | - | - | - | no: operating points lost (e4: 4 of 7 psrr points, 7 of 8 start-up points; e15: 2 of 30 op points); e3 stopped unfinished |
| 3 (e17, e18) | a trickle bias from VDD into NB (PMOS 0.15 / 40 um, gate PD) | - | - | - | - | - | no: no op value at 10 (e17) and 12 (e18) of 30 points |

Next levers for issue 21 (not tried here): an operating point that ngspice finds at every point (the failing cases'
NaN traced to a device), then the spread by k = 48 with R0 and R3 of one parity, and the tc at hbt bcs by R1 / R0
for the folded block's own offset drift (one try of R1 = 30 and 32 units, by hand, gave 97 to 253 ppm/C and was not
traced).

## Rows on the extracted block (issue 15)

From issue 15 every row is judged on cwr_bandgap's extracted netlist (signoff's pex, Magic, capacitance only) at
every corner, supply and temperature, the Monte Carlo rows included; signoff makes no ROW/schematic item any more.

Runs named here (8-core machine, 2026-12-21):
- **EX-15a**: `signoff run signoff/bandgap.toml --only spec -j 8` on 39d27dd (C_D 24 um), 932 s. The line run at
  sf_mixed, 85 C hung in its first point and was stopped by hand (no value; a stretch row).
- **EX-15b**: the same with `culwakeref views --set cwr_amp.cd_w_um=20 --set cwr_amp.cd_l_um=20` on 39d27dd (the
  netlists of d3c84dd, where the sizing's C_D became 20 um), -j 4 beside another -j 4 run, 1200 s.
- **SCH-15b**: `signoff sim signoff/bandgap.toml startup ramp loop psrr --schematic -j 8` on EX-15b's tree, 213 s.
- **MC-15**: `signoff sim signoff/bandgap.toml op --corner tt --samples 1000` on EX-15b's tree (extracted).
- **CI-27c**: `.ci/run` on a clean clone of 6c5f31c, empty HOME, 8 cores, 1738 s: SIGNOFF OPEN (vref_spread at 85 C,
  psrr); faults 8 of 8. The circuit is EX-15b's, and its rows at 27 C and the corners' own points equal EX-15b's.
- **CI-31a**: `.ci/run` on a clean clone of f03b0ea (issue 31's tie strips in cwr_amp's pair), empty HOME, 8 cores,
  2026-12-24, 2678 s (spec 1516 s, faults 620 s), with other work on the machine: green, SIGNOFF OPEN (spec open on
  vref_spread and psrr, both pending); faults 8 of 8; pytest 1194 passed.
- **PX-31**: the pex netlists of cwr_bandgap at dd7542c (`signoff run --only pex` in a worktree) and at f03b0ea
  (CI-31a) compared line by line: 668 device lines each, the same devices on the same nets, 425 of them at the same
  place in the order.
- **RR5-15**: EX-15b's start-up run folder at ss_wcs, 1.08 V, -40 C run by hand, one thread, machine otherwise idle.
- **FR-15**: `signoff run signoff/bandgap.toml --only faults -j 8` on d3c84dd's tree (C_D 20 um), stopped by hand
  after 6 min, once each circuit fault's copy had shown its catch (with --only, the clean copy runs every row on
  one core, LAY-14d). On the extracted copies: rppd_ratio_20pct, tc gave no value at 10 of 10 points (VREF
  leaves +-10%); npn_ratio_1to1, vref_spread no value in 40 of 40 samples; pd_load_gate_grounded, ipd 10.44 to
  33.80 uA at 30 of 30 points; no_startup_device, 999 at each of the 7 start-up points finished. Every copy
  re-extracted. The layout faults: caught by layoutcheck as before. The whole faults check: CI-22 (Run count).

### The rows: schematic and extracted

Extracted: EX-15b (C_D 20 um, the design of d3c84dd). Schematic: the same circuit where C_D bears on the row
(SCH-15b), else CI-21 (C_D 24 um; a capacitor changes no DC row). Margin: the extracted figure to the limit.

| row | limit | schematic | extracted | worst at (extracted) | margin | state |
|---|---|---|---|---|---|---|
| vref_spread | sigma/mean <= 0.667% at -40, 27, 85 C | 0.6295% (40 seeds, 27 C, CI-21) | 0.5806%, 0.6618%, 0.7403% at -40, 27, 85 C (40 seeds, EX-27a) | tt, 1.2 V, 85 C | -0.074% | MISSED at 85 C (pending) |
| tc | <= 50 ppm/C | 42.32 (CI-21) | 3.89 to 42.51 | sf_mixed, 1.32 V | 7.5 ppm/C | met |
| iq | <= 20 uA | 16.04 (CI-21) | 10.60 to 16.04 | ff_bcs, 1.32 V, 85 C | 3.96 uA | met |
| startup | <= 10 us | 999 at ff_bcs, 1.32 V, -40 C (SCH-15b); 9.58 with C_D 24 um (CI-21) | 5.82 to 9.30 | ss_wcs, 1.08 V, -40 C | 0.70 us | met |
| startup_mc | <= 10 us, 10 seeds | 2 of 40 no value (SCH-15b); 9.70 with C_D 24 um | 6.82 to 9.35 | ss_wcs, 1.08 V, -40 C, seed 1 | 0.65 us | met |
| ipd | <= 1 uA | 0.382 (CI-21) | 0.0003 to 0.379 | ff_bcs, 1.32 V, 85 C | 0.62 uA | met |
| psrr | >= 40 dB | 22.60 (SCH-15b) | 21.95 to 31.50 | ss_wcs, 1.08 V, 85 C | -18.05 dB | MISSED (pending) |
| pm | >= 45 deg | 46.35 (SCH-15b) | 48.38 to 79.74 | ff_bcs, 1.32 V, -40 C | 3.4 deg | met |
| vref (stretch) | - | 0.5774 to 0.5929 V (SO-8) | 0.5767 to 0.5930 V | - | - | measured |
| line (stretch) | - | 8461 to 29253 ppm/V (SO-8) | 9369 to 36111 ppm/V | sf_mixed, 85 C | - | measured |
| startup_ramp (stretch) | <= 10 us | 999 at ff_bcs, 1.32 V, -40 C (SCH-15b) | 5.93 to 9.49 | fs_mixed, 1.08 V, -40 C | 0.51 us | met |
| tc_stretch | <= 25 ppm/C | 42.32 | 42.51 | sf_mixed, 1.32 V | -17.5 ppm/C | missed |
| noise (stretch) | <= 50 uVrms | 167 to 214 (SO-8) | 167.7 to 213.7 | sf_mixed | -163.7 uVrms | missed (DR9) |
| area (stretch) | <= 30,000 um^2 | - | 60,760 um^2 (LAY-31a) | - | -30,760 um^2 | missed |

- CI-31a, the block with issue 31's tie strips: tc 3.89 to 42.51 ppm/C, iq 10.60 to 16.04 uA, startup 5.83 to 9.32 us,
  startup_mc 6.85 to 9.34 us, ipd 0.0003 to 0.379 uA, psrr 21.95 to 31.49 dB, pm 48.29 to 79.67 deg, vref 0.5767 to
  0.5930 V, line 9365 to 36138 ppm/V, startup_ramp 5.94 to 9.51 us, noise 167.7 to 213.8 uVrms. Each row met or
  missed as in the table.
- vref_spread in CI-31a: no operating point at tt, 27 C, sample 10, so the row is not measured. The other seeds give
  0.4021, 0.4717 (39 of 40) and 0.5388% at -40, 27 and 85 C, lower than EX-27a's. The devices and their nets are
  the same (PX-31), their order is not; read as the cause: a seed's draws go to the devices in the order ngspice
  reads them, so the 40 seeds deal anew (not tested here). The estimate that stands is MC-27a's 1000 samples,
  0.6821% at 85 C, over the limit.

- Met on the schematic before and still met after extraction: vref_spread, tc, iq, ipd, pm. startup and
  startup_mc were met on the schematic at C_D 24 um and missed after extraction at C_D 24 um (EX-15a: 10.33 us,
  10.52 us); C_D 20 um meets them on the extracted block and not on the schematic, whose D has no wiring.
- EX-15a (C_D 24 um) for the rest: pm 50.1 to 77.1 deg, psrr 22.0 dB, startup_ramp 10.65 us, vref_spread 0.510%.
- Listed miss: the D -> M loop's stability at -40 C, ff_bcs and fs_mixed, 1.32 V rests on D's wiring (91 fF). Its
  own margin is not measured; C_D 21 um still rang on the schematic. A next step: C_D larger with a faster wake by
  another lever (D and M preset below VDD in power-down), each judged on the extracted block.

### What the extracted netlist carries that the schematic does not

- Wiring capacitance: docs/cells.md (cwr_bandgap, wiring): A 256, B 174, G 238, X 73, VREF 53, D 91, M 169 fF.
- Every npn13G2 as `npn13g2 nx=1`: signoff writes no le, we or selft. The kit's defaults then hold: le 0.96 um and we
  0.12 um (drawn 0.9 and 0.07 um; the model's currents and capacitances scale with Nx only, so they do not change
  it), and selft = 1 (self-heating on; the schematic has selft = 0). At these currents the heating is at most about 11 kK/W x
  1 uW, 0.01 K. But the thermal node made ngspice's first Newton iteration give NaN at sf_mixed, 85 C, 1.08 V: the
  op hung in gmin stepping (a `signoff sim signoff/bandgap.toml op` run before EX-15a, stopped after 18 min). With selft = 0 written by hand into the same
  netlist the op converged in seconds (VREF 0.587919 V); with selft = 1 and `noopiter` it converged too (0.587917 V).
  signoff/bandgap.toml's options carry `noopiter` since 39d27dd. The line bench's dc sweep did not honour it at that
  point: it sweeps down from 1.32 V since d3c84dd (36138 ppm/V; 36111 ppm/V with selft = 0, the same point).

### C_D: the wake on the extracted block

EX-15a missed startup: 10.33 us at ss_wcs, 1.08 V, 85 C (schematic 9.58 us, CI-21), and startup_mc 10.52 us with 10
of 40 samples over 10 us. The wake overshoots VREF by 10 to 21% at about 6 us and then settles with the loop's
closed-loop time constant, about 1.45 us (the halving of the error every microsecond in a by-hand run of that
point: +4.30, +1.99, +1.05% at 8, 9, 10 us). D and M, held at VDD in power-down, fall only once B has risen, so the
loads are off while X and G fall; the extraction's 91 fF on D and 169 fF on M add to that delay. One point each,
ss_wcs, 1.08 V, 85 C, extracted (scratch worktrees of 39d27dd with `--set`):

| change | t_start_us |
|---|---|
| none (C_D 24 um) | 10.33 |
| C_D 20 um | 8.96 |
| C_D 18 um | 7.94 |
| R_X 12 units | 9.84 |
| tail 3 units | 8.54 (VREF 0.5903 V against 0.5843: the pair's offset moves) |

Over every point (EX-15b, C_D 20 um): startup at most 9.30 us, startup_mc 9.35 us, pm at least 48.4 deg. C_D 18 um
(a run of the same kind, stopped once it had shown this): a wake at ff_bcs, 1.32 V, -40 C never settled (999) and
fs_mixed, 1.32 V, -40 C took 13.3 us: the D -> M loop rings.

Two more tries over every point of startup, ramp, loop and psrr (scratch worktrees of d3c84dd with `--set`):
- C_D 22 um: startup up to 9.89 us at ss_wcs, 1.08 V, 85 C with 95 of 160 runs done (stopped: too little margin).
- C_D 22 um, R_X 12 units: startup 9.24 us, startup_mc 9.08 us, but pm 41.2 deg at ff_bcs, 1.32 V, -40 C (2 points
  under 45 deg) on the extracted block, and the schematic's wake at that point never settled (999).
- C_D 20 um, R_Z 6 units: a wake on the extracted block at ff_bcs, 1.32 V, -40 C never settled (999; stopped).

And over startup, ramp and loop at ss_wcs, ff_bcs and fs_mixed (every supply and temperature, no samples), the
extracted block and the schematic at once:

| change | extracted: slowest wake, least pm | schematic: slowest wake, least pm |
|---|---|---|
| C_D 20 um, R_Z 3 units | 9.56 us, 47.8 deg | 999 (a wake never settles), 45.3 deg |
| C_D 20 um, R_Z 2 units | 9.62 us, 47.2 deg | 999, -253 deg (unstable) |
| C_D 21 um | 9.39 us, 48.8 deg (42 of 54 runs done) | 999, 47.0 deg |

SCH-15b, the schematic with C_D 20 um: startup and startup_ramp 999 at ff_bcs, 1.32 V, -40 C; startup_mc gave no
value in 2 of 40 samples at ff_bcs, 1.08 V, -40 C ('timestep too small' in Q2), 19.6 us at fs_mixed, 1.32 V, -40 C;
pm at least 46.4 deg. The extraction's 91 fF on D damps the D -> M loop that the schematic leaves ringing: C_D 20
um is at the edge of that loop's stability.

## Circuit faults (architecture, section 6; RR1)

Each patch changes the generator; `make gds views` rebuilds build/views in the copy; the row runs alone there.
- rppd_ratio_20pct: R1a and R1b 34 -> 42 units (R1/R0 +23.5%; 41 is odd, and the interdigitation takes one odd
  count at most). tc/schematic in the copy: VREF leaves +-10% of the sized VREF, tempco prints nothing at all 10
  points: caught by spec:tc (CI-8).
- no_startup_device: MSU deleted. startup/schematic in the copy: 12.7 us to 999 at all 30 points: caught by
  spec:startup (CI-8).
- npn_ratio_1to1: Q2 kept to one site of k units. The 1:1 core settles at VREF 0.339 to 0.343 V (40 seeds), a stable
  wrong point with a small spread. In CI-8 op.sp printed VREF outside +-10%, vref_spread/schematic was met in the
  copy, and signoff did not count the fault caught. op.sp prints nothing outside +-10% again (as tempco, psrr, line
  and noise do): the copy's vref_spread/schematic is then unmeasured (40 of 40 runs print no vref, FR-8: `signoff
  run signoff/bandgap.toml --only faults` on this tree), as rppd_ratio_20pct's tc was in CI-8, where signoff counted
  that fault caught. FR-8's verdict was not reached (with --only, its clean copy runs every row on one core; stopped
  after 33 min). CI-8b (.ci/run on a clean clone of ca2ad05, 8 cores, 1547 s): faults 5 of 5 passed, npn_ratio_1to1
  caught by spec:vref_spread; SIGNOFF OPEN.
  - Since issue 27 its catch is spec:iq: spec:vref_spread fails on the clean block at 85 C, and signoff's faults
    check counts no catch by a row that fails without the fault (CI-27b).
  - With the fault, the extracted op bench printed no VREF and no IQ at 12 of 12 points (tt and ff_bcs, FL-27:
    `signoff sim signoff/bandgap.toml op --samples 0 --corner tt,ff_bcs` in a patched copy).
- pd_load_gate_grounded (design review DR6): MPM, the PMOS that lifts the load's gate M to VDD in power-down, replaced
  by an NMOS from M to VSS gated by PD. D sits at VDD, so MF2 conducts from VDD into the switch: at ff_bcs, 1.32 V,
  -40 C MF2 and the switch each carry 33.897 uA of the 33.900 uA (device currents printed by hand in FP-9's folder). FP-9 (`signoff run
  signoff/bandgap.toml --only spec` in a patched scratch copy of 9fa85ad, after `make data views`): ipd/schematic
  10.48 to 33.90 uA at the 30 points, worst ff_bcs, 1.32 V, -40 C (limit 1 uA); DR6 gives 9.6 uA at tt, 27 C and
  33 uA at ff, 85 C for the plan's circuit. CI-11 (.ci/run on a clean clone of dfd0196, 8 cores, 973 s): caught
  by spec:ipd/schematic, 10.48 to 33.90 uA in the copy; faults 6 of 6; SIGNOFF OPEN.

## Run count (DR3, RR5)

`python -m culwakeref.runcount signoff/bandgap.toml`, from the configuration (tests/test_budget.py holds it):

| bench | rows | points | samples | runs |
|---|---|---|---|---|
| op | vref_spread, iq, vref | 30 | 120 | 150 |
| tempco | tc, tc_stretch | 10 | 0 | 10 |
| startup | startup, startup_mc | 30 | 40 | 70 |
| pd | ipd | 30 | 0 | 30 |
| psrr | psrr | 30 | 0 | 30 |
| loop | pm | 30 | 0 | 30 |
| line | line | 15 | 0 | 15 |
| ramp | startup_ramp | 30 | 0 | 30 |
| noise | noise | 5 | 0 | 5 |
| main pass | | | | 370 |

- Since issue 27 the locked vref_spread row holds at -40, 27 and 85 C. Its 40 seeds at each make 120 op runs: 80
  more than the architecture's 70 and 290.
- The 2-core CI time has not been measured since; CI-22's 3011 s was at 290.

Fault copies re-run their row alone: tc 10 (rppd_ratio_20pct), startup 30 (no_startup_device), iq 30
(npn_ratio_1to1; vref_spread's 40 before issue 27), ipd 30 (pd_load_gate_grounded, an operating point each); signoff also runs a clean copy. runcount
counts the four rows there (100 runs since issue 27; 110 before it, 80 before pd_load_gate_grounded), from a faults run that was seen running them; FR-8's clean copy (with --only faults) also ran psrr, so that count is not confirmed. The start-up rows, 100 runs of 50 us, are
the largest cost.

CI-8: `.ci/run` on a clean clone of d41a067 with shared beside it, an empty HOME and `taskset -c 0,1` (2 cores;
`make mc` ran on the other 6 at the same time): 2392 s, 40 min, against the 60 min budget. pytest 615 passed in
289 s; signoff: spec 1235 s (OPEN: psrr/schematic pending), faults 682 s. It ended SIGNOFF FAIL: fault
npn_ratio_1to1 was not caught (below).

Later whole runs (.ci/run on a clean clone, empty HOME; all 8 cores unless said):
- CI-9 (c3a380f): failed after 1473 s. The fault npn_ratio_1to1's build stopped in klayout: the kit's PCell library
  writes and deletes <tmp>/NoFillerStack_code_pre.py on every load, and two fault builds at once shared the file.
  Each klayout run now has its own temporary folder (9fa85ad; tests/test_cli.py blocks the shared one).
- CI-10 (9fa85ad): green, SIGNOFF OPEN, faults 5 of 5, 1031 s.
- CI-11 (dfd0196): green, SIGNOFF OPEN, faults 6 of 6 (pd_load_gate_grounded added), 973 s; pytest 632 passed.
- CI-12 (fd70304): `taskset -c 0,1` (2 cores): green, SIGNOFF OPEN, faults 6 of 6, 1189 s (20 min, budget 60);
  pytest 632 passed in 158 s, spec 561 s, faults 344 s. In its first 10 minutes the S-9 study ran on cores 2 to 7;
  afterwards nothing else ran. CI-8 (2392 s) ran beside `make mc` on the other six cores the whole time; the two
  times are not from like conditions, and which of them a quiet 2-core machine would give was not measured.
- CI-15 (0f3744b, cshunt=1e-16 added): green, SIGNOFF OPEN, faults 6 of 6, pytest 643 passed, 962 s (8 cores, the
  machine otherwise idle). Rows on the schematic against SO-8: vref_spread 0.607% (the same), tc 2.95 to 42.32
  ppm/C (the same), iq 10.60 to 16.04 uA (the same), startup 5.09 to 9.58 us (9.57), startup_mc up to 9.77 us
  (9.76), ipd up to 0.382 uA, psrr 22.62 to 32.69 dB (22.6 to 32.7), pm 49.49 to 78.42 deg, startup_ramp up to
  9.958 us (9.95): cshunt moved the start-up figures by about 10 ns.
- CI-19 (15ccf92: issue 13's prediction work and issue 14's four cell layouts): green, SIGNOFF OPEN, lock PASS,
  faults 8 of 8 (mirror_no_dummies and mirror_units_swapped added), pytest 912 passed, 1146 s (8 cores). Rows on the
  schematic: vref_spread 0.6295% (0.607% in CI-15: the new cells' dummies draw mismatch samples and deal the 40
  seeds again, TR2), tc up to 42.32 ppm/C, iq up to 16.04 uA, startup 9.58 us, startup_mc 9.70 us, ipd 0.382 uA,
  psrr 22.62 dB worst, pm 49.49 deg least, startup_ramp 9.958 us: the circuit is unchanged.

Issue 15 (the extracted block): the configuration's count is unchanged. `python -m culwakeref.runcount
signoff/bandgap.toml` on d3c84dd: main pass 290 bench runs; fault copies 110 bench runs and 4 commands; the clean
copy of the spec faults' rows 110 runs and 1 command (make layoutcheck): 510 bench runs in one whole signoff run.
EX-15a's tree held 290 run folders under spec/ (line 15, loop 30, noise 5, op 70, pd 30, psrr 30, ramp 30, startup
70, tempco 10). One extracted start-up run: 15.6 s, 1202 time points (RR5-15, docs/review.md RR5).

- CI-22 (9248a3c, issue 15: cwr_bandgap laid out, every row on the extracted netlist): `taskset -c 0,1` (2 cores),
  the machine otherwise idle, 2026-12-21: green, SIGNOFF OPEN (psrr alone open), lock PASS; drc, lvs, pex and lef
  pass on all seven cells; faults 8 of 8; pytest 995 passed in 285 s; 3011 s in all (50.2 min, budget 60): spec
  1824 s, faults 686 s, drc 40 s, lvs 31 s, pex 31 s; the rest (apt, venv, data, views, predict) about 115 s. Rows on
  the extracted block: EX-15b's figures, the same to the printed digits (line 9365 to 36138 ppm/V, its sweep now
  downward). Faults on the extracted copies: rppd_ratio_20pct by spec:tc (10 of 10 runs gave no value),
  npn_ratio_1to1 by spec:vref_spread (40 of 40 no value), no_startup_device by spec:startup (11.7 to 999 us, 30 of 30
  outside), pd_load_gate_grounded by spec:ipd (10.44 to 33.80 uA); the four layout faults by layoutcheck's texts.

## Monte Carlo beyond CI (`make mc`)

### The spread at each temperature of the row (issue 27)

The locked vref_spread row holds at -40, 27 and 85 C (40 fixed seeds at tt, 1.2 V at each). `make mc` runs RUNS
samples at each of the row's points and reports each point alone. The rows below stay as the record.

| run | circuit | netlist | samples | -40 C | 27 C | 85 C | limit 0.6667% |
|---|---|---|---|---|---|---|---|
| MC-27a | k = 32 (839bb33) | schematic | 1000 a point, SEED 7 | 0.5247% | 0.6032% | 0.6821% | MISSED at 85 C |
| EX-27a | k = 32 (839bb33) | extracted | signoff's seeds 1 to 40 | 0.5806% | 0.6618% | 0.7403% | MISSED at 85 C |

- MC-27a: `make mc RUNS=1000 STARTUP_RUNS=2` (CWR_JOBS=5, beside other runs, about 41 min) in a scratch copy of
  839bb33 with the lock's row and the mc step that runs each temperature (the next commit's src/culwakeref/mc.py).
  The sizing's budget at each temperature (the next commit's sizing.py, k held at 32) predicted 0.5289%, 0.5912%
  and 0.6585%: measured / predicted 0.992, 1.020 and 1.036. The 2 start-up samples a point ran on the schematic,
  whose D has no wiring: 11.46 us at ff_bcs, 1.08 V, -40 C in both (the known schematic miss, EX-15b).
- EX-27a: `signoff sim signoff/bandgap.toml op --corner tt --samples 40 --at vdd=1.2 --at temp=-40,27,85` on the
  same copy (signoff extracts cwr_bandgap itself).
- Cause: the HBT-area terms and M2:M1 reach VREF as V_T times a ratio error, so they grow by 358 / 300 from 27 to
  85 C. The sizing held its budget at 27 C alone, and so did every Monte Carlo run before (the row named no
  temperature).

State: not met at 85 C. The drawn block is k = 32 (the sizing's K_DRAWN, docs/sizing.md). The four attempts at
k = 64 are in signoff/pending's row and in the commit messages of issue 27.

What holds the row:
- Only k lowers the largest terms, Q1's and Q2's area: the kit draws each npn13G2's area with sigma 10% whatever
  its size.
- R0 is about 3.5 rppd units (26 um) at the branch current for every k, and R1 must be even.
  - At k = 64, R0 3 gives R1/R0 8.667 against the least-TC 8.764, with the current +15%. tc was then 56.01 ppm/C at
    fs_mixed, 1.08 V (EX-27b).
  - R0 4 gives 8.5 or 9.0, with the current -13%. The core model's box TC at the hbt / res corners is 105 and 52.8
    ppm/C.
- With R0 at its ideal count (an 18 um unit, EX-27d), tc held (43.92 ppm/C at worst), and the wake missed:
  10.13 us at ss_wcs, 1.08 V, 27 C.
  - k = 64's HBT array doubles C_Q2 (1.98 against 0.99 pF in the sizing's loop model).
  - The array costs 0.1 to 0.9 us of wake at ss_wcs, 1.08 V: 9.74, 9.86, 9.05 us at -40, 27, 85 C (EX-27b, its
    current 15% over the aim) against 9.30, 8.96, 8.96 us on the drawn block (SU-27a).
- The extracted k = 64 block loses an operating point under mismatch now and then: 1 of 120 in EX-27b, 3 of 120 in
  EX-27d. Each ends in gmin stepping after the npn13G2 thermal node's NaN (selft = 1 after extraction).
- Next: a faster wake (the sleep state of X and G, or the start-up's release), so that k = 64 fits within 10 us
  with the current at its aim. Then the operating-point failures at 677 HBTs.

Runs named here and in signoff/pending (8-core machine, 2026-12-21, each in a scratch copy with the change named):
- EX-27b: k = 64 as sized (R0 3, R1 26, R3 14). `signoff run signoff/bandgap.toml --only spec -j 4`, 3556 s.
- SCH-27: EX-27b's tree. `signoff sim signoff/bandgap.toml op --schematic --corner tt --samples 200 --seed 3
  --at vdd=1.2 --at temp=27,85`.
- PR-27: C_X 50 and 52 um a side on EX-27b. Its startup, ramp and loop decks run by hand at 8 points.
- EX-27c: the followers 20 um on EX-27b. `signoff sim signoff/bandgap.toml tempco --corner fs_mixed,tt,ff_bcs`.
- EX-27d: an 18 um rppd unit in the core and the amplifier (R0 5, R1 44, R3 26; R_B 147, R_X 14, R_Z 6).
  - `signoff run signoff/bandgap.toml --only drawn,spec -j 8`: drc, lvs, pex and lef passed.
  - Stopped by hand once startup had missed; ramp, pd, psrr, loop, line and noise were not run.
- SU-27a: EX-27a's copy. `signoff sim signoff/bandgap.toml startup --corner ss_wcs,ff_bcs`. Stopped by hand after
  the 12 points and 14 of the 20 samples at ss_wcs.

MC-8a: `make mc` (RUNS 1000, STARTUP_RUNS 100, SEED 7; samples 70001 on), CWR_JOBS=6, on this circuit.
- op, tt, 1.2 V, 27 C: 1000 samples, none failed. Mean VREF 0.58421 V, sigma 3.304 mV, sigma/mean 0.5655%
  (3 sigma 1.697%), against the 0.6667% limit: met. The sizing predicted 0.5876% (measured / predicted 0.963).
  signoff's 40 fixed seeds gave 0.607% (SO-8). Histogram of VREF in mV, as MC-8a printed it:

```
  572.6222 ..  574.4706      3 #
  574.4706 ..  576.3189      5 #
  576.3189 ..  578.1673     24 #####
  578.1673 ..  580.0156     68 #############
  580.0156 ..  581.8640    147 ############################
  581.8640 ..  583.7123    197 #####################################
  583.7123 ..  585.5607    213 ########################################
  585.5607 ..  587.4090    180 ##################################
  587.4090 ..  589.2574    100 ###################
  589.2574 ..  591.1058     44 #########
  591.1058 ..  592.9541     14 ###
  592.9541 ..  594.8025      5 #
```

- startup, ss_wcs and ff_bcs, 1.08 V, -40 and 85 C, 100 samples each, with the bench's first wake a step of VDD:
  399 of 400 gave a value; the slowest 9.814 us (ss_wcs, 85 C, sample 70039), none over 10 us. One sample
  (ss_wcs, 85 C, 70083) stopped with 'timestep too small' at 26 ns: the row would have been unmeasured. The bench
  ramped VDD in 10 ns for the first wake in MC-8b.
- MC-8b: `make mc RUNS=2 STARTUP_RUNS=100`, the same seeds, first wake a 10 ns VDD edge: 396 of 400 gave a value,
  slowest 9.814 us (ss_wcs, 85 C, 70039), none over 10 us; 4 failed with 'timestep too small' (ss_wcs 85 C 70002;
  ff_bcs 85 C 70030, 70045, 70073). The bench now uses a 100 ns edge and reltol 1e-4; MC-8c is the start-up half
  again with it.

- MC-8c: `make mc RUNS=2 STARTUP_RUNS=100`, the same seeds, the bench of this commit (100 ns edge, reltol 1e-4):
  398 of 400 gave a value; slowest 9.815 us (ss_wcs, 85 C, sample 70039), none over 10 us; 0 over 10 us at
  ss_wcs -40 C (slowest 8.798 us), ff_bcs -40 C (6.585 us) and ff_bcs 85 C (7.055 us). 2 failed with 'timestep too
  small' at 141 and 179 ns (ss_wcs, 85 C, samples 70013, 70092), in Q2's array and at node A.
- A further 100 samples at ss_wcs, 85 C with the first step cut to 1 ns (`tran 1n ...`, not kept): 1 failed the
  same way (70095). Each failed sample ran to its figure under any one change (trap, a 300 ns edge, tstep 1 ns,
  rshunt 1e10), so the failure follows the step sequence, not the circuit.
- Residual (before issue 13): about 1 start-up run in 200 at 85 C stopped on 'timestep too small' near the uic
  start. In signoff a run that stops leaves its row unmeasured, and the verdict is FAIL. Below: cshunt.

Start-up numerics, issue 13 (`make mc RUNS=2 STARTUP_RUNS=100` in a scratch copy of 14a14ed whose [spice] options
were changed; 8 cores; the circuit of SO-8):
- MC-13a: `cshunt=1e-17` (10 aF on every node), SEED 7 (samples 70001 to 70100, MC-8c's): 400 of 400 gave a value,
  the two samples that stopped in MC-8c among them; slowest 9.816 us (ss_wcs, 85 C, 70039), 0 over 10 us.
- MC-13b: `cshunt=1e-17`, SEED 8: 398 of 400; 2 stopped with 'timestep too small' at 136 and 167 ns (ss_wcs, 85 C,
  80074, in Q1; ff_bcs, 85 C, 80072, at node A); slowest 9.894 us. Both ran to a figure by hand with 1e-16 or 1e-15
  (80074: 9.738 and 9.797 us; 80072: 6.940 and 6.979 us).
- MC-13c: `cshunt=1e-16` (0.1 fF), SEED 8: 400 of 400 gave a value; slowest 9.900 us (ss_wcs, 85 C, 80047), 0 over
  10 us; the slowest sample moved 6 ns against MC-13b.
- MC-13d: `cshunt=1e-16`, SEED 7: 400 of 400 gave a value; slowest 9.822 us (ss_wcs, 85 C, 70039; 9.815 us in
  MC-8c without cshunt), 0 over 10 us.
- Landed: `cshunt=1e-16` in signoff/bandgap.toml's [spice] options. Before: 2 of 400 (MC-8c) and 1 of 100
  (1 ns first step) stopped; with it, 0 of 800 (MC-13c and MC-13d). At the old rate of about 1 in 200, 800 clean
  runs come about 1 time in 55 by chance. Pending row culwakeref:benches:startup_numerics dropped; a run that stops
  again fails signoff (the row's item is then unmeasured).
