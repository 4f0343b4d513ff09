"""The folded amplifier's equations in the sizing (culwakeref.bandgap.sizing, issue 20): each refusal just past and
just inside its limit, the worst point picked in both orders, missing or garbled input, the psrr estimate against a
hand calculation, and the offset shares against the per-device V_th sensitivity run of study e9.

The checks take small hand-made inputs; the psrr estimate, the offset shares and the release model's stand-in read
build/gmid and build/hbt (make gmid, make hbt) at one point, tt, 1.2 V, 27 C, for the block as sized (SZ-20:
k 32, R0 4, R1 34, R3 19 units, mirror 4 x 5.75 / 20 um, pair 19.5 / 40 um).
"""
import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from culwakeref import gmid, hbt, predict
from culwakeref.bandgap import loop_model, sizing
from culwakeref.bandgap.params import BandgapParams, MirrorParams, Mos, NpnCcParams, RppdArrayParams
from culwakeref.errors import InputError
from culwakeref.spec import Point, load as load_spec

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC = ROOT / "specs" / "bandgap.toml"


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def sized_params() -> BandgapParams:
    return BandgapParams(npn=NpnCcParams(k=32), rppd=RppdArrayParams(n_r0=4, n_r1=34, n_r3=19),
                         mirror=MirrorParams(unit=Mos(5.75, 20.0, 1), m_core=4), vref_v=0.5824,
                         folded=sizing.folded_params(5.75, 19.5))


@pytest.fixture(scope="module")
def at_tt(spec):
    """(params, core_for, the stage at tt, 1.2 V, 27 C) from the tables."""
    for needed in ("gmid", "hbt"):
        assert (BUILD / needed).is_dir(), f"build/{needed} is missing: run `make {needed}`"
    params, data = sized_params(), hbt.load(BUILD)
    m1 = gmid.lookup(sizing.PMOS, "tt", 27, sizing.L_MIRROR_UM, 0.6, sizing.GM_ID_MIRROR, BUILD / "gmid")
    lam = sizing.GM_ID_MIRROR / m1.gm_gds
    r = params.rppd
    core_for = lambda c: sizing.Core(data, c.hbt, c.res, params.npn.k, r.n_r0, r.n_r1, r.n_r3, lam)
    tt = next(c for c in spec.corners if c.name == "tt")
    return params, core_for, sizing.folded_stage(core_for(tt), tt, tt.temp_c, tt.vdd_v, params, BUILD / "gmid")


def test_folded_params_take_the_sized_mirror_unit_and_pair():
    f = sizing.folded_params(6.25, 21.0)
    assert f.fold == Mos(6.25, sizing.L_MIRROR_UM, sizing.FOLD_UNITS)
    assert f.pair == Mos(21.0, sizing.L_PAIR_UM, 1)


# --- 1. headroom: hand-made bias at two points, each inequality's worst in both orders ---

def bias(vdd_v: float, v_g: float, gm_id: float = 10.0) -> sizing.FoldedBias:
    """Every device at gm/ID 10: V_DS,sat = 2 / 10 = 0.2 V (4 V_T at 27 C is 0.103 V)."""
    names = ("M1", "MNB", "MI", "MPF", "MPCA", "MPCD", "MNCD", "MNMA", "MNCA")
    return sizing.FoldedBias(vdd_v, 27.0, 2.3e-6, 0.575e-6, 1.725e-6, 1.15e-6, 0.2875e-6, 0.29e-6, 0.15e-6, 0.574,
                             v_g, 0.27, 0.32, 0.42, 0.90, 0.44, 0.30, 0.18, {n: gm_id for n in names})


def headroom_case(spec, margin_v: float, reverse: bool = False):
    """P1 (1.08 V, G 0.55 V): fold 1.08 - 0.2 - 0.2 - 0.55 = 0.13 V, mirror 0.55 - 0.4 = 0.15 V.
    P2 (1.32 V, G 0.52 V): fold 1.32 - 0.4 - 0.52 = 0.40 V, mirror 0.52 - 0.4 = 0.12 V.
    The fold's worst is P1 (130 mV), the mirror's P2 (120 mV)."""
    corners = {c.name: c for c in spec.corners}
    points = [Point(corners["ss_wcs"], 1.08, 85.0), Point(corners["ff_bcs"], 1.32, -40.0)]
    biases = {(points[0].corner.name, 1.08, 85.0): bias(1.08, 0.55), (points[1].corner.name, 1.32, -40.0): bias(1.32, 0.52)}
    points = points[::-1] if reverse else points
    fake_spec = SimpleNamespace(headroom_margin_v=margin_v, points=lambda row: tuple(points))
    stage = lambda c, vdd, t: SimpleNamespace(bias=biases[(c.name, vdd, t)])
    return fake_spec, stage


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_worst_points_in_both_orders(spec, reverse):
    fake_spec, stage = headroom_case(spec, 0.05, reverse)
    rep = sizing.Report([])
    out = sizing._folded_headroom(fake_spec, stage, sizing.Holds(True, rep), rep)
    assert out["fold"]["worst"] == "ss_wcs, 1.08 V, 85 C"
    assert out["fold"]["slack_v"] == pytest.approx(0.13, abs=1e-9)
    assert out["mirror"]["worst"] == "ff_bcs, 1.32 V, -40 C"
    assert out["mirror"]["slack_v"] == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("margin_v, refused", [
    (0.1199, None),                                      # just inside both (the mirror's 120 mV, the fold's 130 mV)
    (0.1201, "G >= V_DS,sat,MNMA"),                      # just past the mirror's, inside the fold's
    (0.1301, "V_DD - V_SD,sat,F"),                       # just past the fold's (checked first)
])
def test_headroom_refused_just_past_each_inequality(spec, reverse, margin_v, refused):
    fake_spec, stage = headroom_case(spec, margin_v, reverse)
    rep = sizing.Report([])
    if refused is None:
        sizing._folded_headroom(fake_spec, stage, sizing.Holds(True, rep), rep)
        return
    with pytest.raises(InputError, match="folded headroom inequality") as caught:
        sizing._folded_headroom(fake_spec, stage, sizing.Holds(True, rep), rep)
    assert refused in str(caught.value)
    worst = "ss_wcs, 1.08 V, 85 C" if refused.startswith("V_DD") else "ff_bcs, 1.32 V, -40 C"
    assert f"fails at {worst}" in str(caught.value)


def test_headroom_miss_beside_the_follower_is_printed_not_refused(spec):
    fake_spec, stage = headroom_case(spec, 0.2)
    rep = sizing.Report([])
    hold = sizing.Holds(False, rep)
    sizing._folded_headroom(fake_spec, stage, hold, rep)
    assert len(hold.misses) == 2
    assert sum(line.startswith("folded NOT MET") for line in rep.lines) == 2


@pytest.mark.parametrize("rows", [[], [(math.nan, "tt")], [(0.1, "tt"), (math.inf, "ss_wcs")], [("0.1", "tt")]])
def test_least_of_no_or_garbled_figures_refused(rows):
    with pytest.raises(InputError):
        sizing.least(rows, "x")


@pytest.mark.parametrize("rows, low, high", [
    ([(0.2, "b"), (0.1, "a")], "a", "b"),
    ([(0.1, "b"), (0.1, "a")], "a", "a"),      # a tie: the first name in sorted order, both ways
])
def test_least_and_most_in_both_orders(rows, low, high):
    for order in (rows, rows[::-1]):
        assert sizing.least(order, "x")[1] == low
        assert sizing.most(order, "x")[1] == high


# --- 4. IQ ---

def test_iq_parts_by_hand():
    """3 x 2.3 + 0.575 + 2 x 1.15 + 0.29 + 0.15 + 0.02 = 10.235 uA."""
    parts = sizing.folded_iq_parts(bias(1.2, 0.64), 0.02e-6)
    assert sum(parts.values()) == pytest.approx(10.235e-6, rel=1e-12)


@pytest.mark.parametrize("iq, refused", [({"tt": 10e-6, "ff_bcs": 20e-6}, None),
                                         ({"tt": 10e-6, "ff_bcs": 20e-6 * (1 + 1e-9)}, "ff_bcs"),
                                         ({"tt": 20.001e-6, "ss_wcs": 20.002e-6}, "ss_wcs")])
def test_iq_limit_just_inside_and_past(iq, refused):
    for order in (iq, dict(reversed(list(iq.items())))):
        if refused is None:
            sizing.hold_iq(order, 20e-6)
            continue
        with pytest.raises(InputError, match=f"at {refused} is above the iq limit 20 uA"):
            sizing.hold_iq(order, 20e-6)


@pytest.mark.parametrize("iq", [{}, {"tt": math.nan}, {"tt": -1e-6}])
def test_iq_of_no_or_garbled_figures_refused(iq):
    with pytest.raises(InputError):
        sizing.hold_iq(iq, 20e-6)


# --- 7. release and wake ---

def test_release_fraction_by_hand():
    """sink = 100 nA r, source = 40 nA - 10 nA r: r = 40 / 110 = 0.36364."""
    r = sizing.release_fraction(lambda r: 100e-9 * r, lambda r: 40e-9 - 10e-9 * r, 1e-3)
    assert r == pytest.approx(40 / 110, rel=1e-5)


def test_release_fraction_never_released_refused():
    with pytest.raises(InputError, match="never released"):
        sizing.release_fraction(lambda r: 30e-9 * r, lambda r: 40e-9, 1e-3)


def test_release_ode_by_hand():
    """A constant 1 uA into C_A 1 pF || R1 400 kohm, no Q1: V_A = 0.4 (1 - exp(-t / 0.4 us)); V_A = 0.3 V at
    t = 0.4 us x ln 4 = 0.55452 us; V_SG then 0.4 + 0.2 V/us x 0.55452 us = 0.51090 V."""
    t, v_sg = sizing.release_ode(lambda v: 1e-6, lambda v: 0.0, 1e-12, 400e3, 0.2e6, 0.4, 0.3)
    assert t == pytest.approx(0.4e-6 * math.log(4), rel=1e-3)
    assert v_sg == pytest.approx(0.4 + 0.2e6 * 0.4e-6 * math.log(4), rel=1e-4)
    assert sizing.release_ode(lambda v: 1e-6, lambda v: 0.0, 1e-12, 400e3, 0.2e6, 0.4, 0.41) == (math.inf, math.inf)


def test_wake_estimate_by_hand():
    """C_G 16 pF, 2 I_F - I_T 0.5 uA, f_c 100 kHz: settle ln(100) / (2 pi 100 kHz) = 7.3294 us.
    Overshoot by 50 mV: 16 pF x 0.05 V / 0.5 uA = 1.6 us. Released 50 mV short at r 0.5: 3.2 us."""
    over = sizing.wake_estimate(16e-12, 0.05, 0.5e-6, 0.5, 1e5)
    short = sizing.wake_estimate(16e-12, -0.05, 0.5e-6, 0.5, 1e5)
    assert over["case"] == "overshoot" and short["case"] == "release"
    assert over["settle_s"] == pytest.approx(7.3294e-6, rel=1e-4)
    assert over["estimate_s"] == pytest.approx(1.6e-6 + 7.3294e-6, rel=1e-4)
    assert short["estimate_s"] == pytest.approx(3.2e-6 + 7.3294e-6, rel=1e-4)


@pytest.mark.parametrize("c_g, refused", [(16.01e-12, True), (15.99e-12, False)])
def test_wake_limit_just_inside_and_past(c_g, refused):
    """With the 7.3294 us settling at 100 kHz, an overshoot slewed back in 0.6706 us makes 8.0000 us on 16 pF:
    dV = 0.6706 us x 0.5 uA / 16 pF = 20.96 mV. 16.01 pF takes 0.42 ns more, 15.99 pF 0.42 ns less."""
    settle = math.log(100) / (2 * math.pi * 1e5)
    dv = (8e-6 - settle) * 0.5e-6 / 16e-12
    assert sizing.wake_estimate(16e-12, dv, 0.5e-6, 1.0, 1e5)["estimate_s"] == pytest.approx(8e-6, rel=1e-12)
    t = sizing.wake_estimate(c_g, dv, 0.5e-6, 1.0, 1e5)["estimate_s"]
    assert abs(t - 8e-6) == pytest.approx(0.6706e-6 / 1600, rel=1e-3)
    if refused:
        with pytest.raises(InputError, match="over 8 us"):
            sizing.hold_wake(t, "tt, 1.08 V, 27 C")
    else:
        sizing.hold_wake(t, "tt, 1.08 V, 27 C")


@pytest.mark.parametrize("args", [(math.nan, 0.01, 0.5e-6, 1.0, 1e5), (16e-12, math.nan, 0.5e-6, 1.0, 1e5),
                                  (16e-12, 0.01, -0.5e-6, 1.0, 1e5), (16e-12, 0.01, 0.5e-6, 1.0, 0.0)])
def test_wake_estimate_garbled_input_refused(args):
    with pytest.raises(InputError):
        sizing.wake_estimate(*args)


def test_wake_of_no_time_refused():
    with pytest.raises(InputError, match="not a time"):
        sizing.hold_wake(math.nan, "tt")


# --- 8. leakage on G ---

@pytest.mark.parametrize("shift_v, refused", [(0.9999e-3, False), (1.0001e-3, True), (-0.9999e-3, False),
                                              (-1.0001e-3, True)])
def test_g_leakage_limit_just_inside_and_past(shift_v, refused):
    if refused:
        with pytest.raises(InputError, match="more than 1 mV"):
            sizing.hold_g_leakage(shift_v, "ff_bcs (1.32 V, 85 C)")
    else:
        sizing.hold_g_leakage(shift_v, "ff_bcs (1.32 V, 85 C)")


def test_g_leakage_garbled_refused():
    with pytest.raises(InputError, match="not a number"):
        sizing.hold_g_leakage(math.nan, "ff_bcs")


def test_holds_refuse_when_folded_and_print_beside_the_follower():
    rep = sizing.Report([])
    with pytest.raises(InputError):
        sizing.Holds(True, rep)(sizing.hold_g_leakage, 2e-3, "ff_bcs")
    hold = sizing.Holds(False, rep)
    hold(sizing.hold_g_leakage, 2e-3, "ff_bcs")
    hold(sizing.hold_g_leakage, 0.5e-3, "tt")
    assert hold.misses == ["folded leakage on G moves VREF +2.000 mV at ff_bcs: more than 1 mV (UR2)"]


# --- 6. the psrr estimate at tt, 1.2 V, 27 C ---

# Hand calculation (the tables at tt, 1.2 V, 27 C, as SZ-20 printed them):
#   G_L = gm_I 13.77 uS x K(0) 0.8274 = 11.393 uS
#   C_S = M1..M3 C_gd 34.5 + M4 C_gd 2.9 + MPCN C_gd 0.8 + MNCA C_dd 1.9 + MSG0 C_dd 0.3 = 40.4 fF
#   omega C_S gm_M R3 = 2 pi x 10 kHz x 40.4 fF x 19.23 uS x 253.5 kohm = 1.2375e-8 S
#   psrr = 11.393 uS / 1.2375e-8 S = 920.7: 59.28 dB
PSRR_HAND_DB = 59.28


def test_psrr_estimate_by_hand():
    db = sizing.psrr_estimate_db(13.77e-6, 0.8274, 40.4e-15, 19.23e-6, 253.5e3)
    assert 20 * math.log10(13.77e-6 * 0.8274 / (2 * math.pi * 1e4 * 40.4e-15 * 19.23e-6 * 253.5e3)) == \
        pytest.approx(PSRR_HAND_DB, abs=0.01)
    assert db == pytest.approx(PSRR_HAND_DB, abs=0.01)


def test_psrr_estimate_at_tt_from_the_tables(at_tt):
    """Within 0.3 dB of the hand calculation (a factor of 2 anywhere is 6 dB), each input within 1.5%."""
    out = sizing.psrr_at(at_tt[2])
    assert out["psrr_db"] == pytest.approx(PSRR_HAND_DB, abs=0.3)
    assert out["gm_in_s"] == pytest.approx(13.77e-6, rel=0.015)
    assert out["k0"] == pytest.approx(0.8274, rel=0.015)
    assert out["c_s_f"] == pytest.approx(40.4e-15, rel=0.015)
    assert out["gm_m_s"] == pytest.approx(19.23e-6, rel=0.015)
    assert out["r3_ohm"] == pytest.approx(253.5e3, rel=0.015)


@pytest.mark.parametrize("bad", [0.0, -1e-15, math.nan, None])
def test_psrr_estimate_garbled_input_refused(bad):
    with pytest.raises(InputError, match="C_S"):
        sizing.psrr_estimate_db(13.77e-6, 0.8274, bad, 19.23e-6, 253.5e3)


# --- 5. the offset shares against the sensitivity run (study e9, tt: 1 mV in series with each gate) ---

# dVREF/dV_th: MIA +5.86, MPFA +4.06, MNMA +1.54 V/V; with the kit's Pelgrom sigmas each device's share of
# sigma(VREF)/VREF: 0.141% (pair), 0.101% (fold source), 0.163% (NMOS mirror).
SENSITIVITY_RUN = {"pair": 0.141e-2, "fold": 0.101e-2, "nmirror": 0.163e-2}


def test_offset_shares_against_the_sensitivity_run(spec, at_tt):
    params, core_for, st = at_tt
    rep = sizing.Report([])
    stage = lambda c, vdd, t: st
    spread = {"total": 0.005, "temp_c": 27.0, "by_temp": {"27": {"total": 0.005}}}
    out = sizing._folded_spread(spec, stage, core_for, spread, sizing.kit_mismatch(), params, rep)
    for name, share in SENSITIVITY_RUN.items():
        assert out["per_device"][name] == pytest.approx(share, rel=0.3), name
        assert out[f"amp_{name}"] == pytest.approx(math.sqrt(2) * out["per_device"][name], rel=1e-9)
    # The core's terms given here are none (only a total): the folded total is the three amplifier terms'.
    assert out["total"] == pytest.approx(math.sqrt(sum(out[f"amp_{n}"] ** 2 for n in SENSITIVITY_RUN)), rel=1e-9)


def test_folded_spread_takes_the_core_terms_at_27_c(spec, at_tt):
    """The core's worst temperature is 85 C here (r0 0.2%, total 0.55%); the folded study's one point is 27 C: its
    r0 0.15% is taken, not the top-level (worst) one; the core's amp_pair and amp_load give way to the folded
    block's amp_pair, amp_fold, amp_nmirror."""
    params, core_for, st = at_tt
    at_27 = {"r0": 0.0015, "amp_pair": 0.002, "amp_load": 0.001, "total": 0.0051}
    at_85 = {"r0": 0.002, "amp_pair": 0.002, "amp_load": 0.001, "total": 0.0055}
    spread = {**at_85, "temp_c": 85.0, "by_temp": {"-40": {**at_27, "total": 0.0047}, "27": at_27, "85": at_85}}
    out = sizing._folded_spread(spec, lambda c, vdd, t: st, core_for, spread, sizing.kit_mismatch(), params,
                                sizing.Report([]))
    assert out["r0"] == 0.0015
    assert "amp_load" not in out
    assert out["amp_pair"] == pytest.approx(math.sqrt(2) * out["per_device"]["pair"], rel=1e-9)
    amp = sum(out[f"amp_{n}"] ** 2 for n in SENSITIVITY_RUN)
    assert out["total"] == pytest.approx(math.sqrt(0.0015 ** 2 + amp), rel=1e-9)


# --- inputs ---

def test_fold_of_another_length_refused(at_tt, spec):
    params, core_for, st = at_tt
    tt = next(c for c in spec.corners if c.name == "tt")
    folded = dataclasses.replace(sizing.folded_params(5.75, 19.5), fold=Mos(5.75, 10.0, 2))
    with pytest.raises(InputError, match="fold: L = 10 um is not the mirror unit's 20 um"):
        sizing.folded_bias("tt", 27.0, 1.2, core_for(tt).solve(27.0, 1.2), params.mirror, folded, BUILD / "gmid")


@pytest.mark.parametrize("field, value", [("gm_ca", 0.0), ("c_n", -1e-15), ("g_out", math.nan)])
def test_folded_output_refuses_a_bad_element(field, value):
    good = dict(gm_i=10e-6, c_dg_i=1e-12, gm_ca=3e-6, c_fa=0.1e-12, gm_mb=3e-6, c_n=0.5e-12, g_out=1e-8,
                c_g=16e-12)
    loop_model.FoldedOutput(**good)
    with pytest.raises(InputError):
        loop_model.FoldedOutput(**{**good, field: value})


def test_folded_output_by_hand():
    """A_F(0) = gm_I / g_out = 10 uS / 10 nS = 1000; a pole at g_out / (2 pi C_G) = 99.47 Hz; the doublet's pole
    gm_MB / (2 pi C_N) = 0.9549 MHz and zero at twice it; the fold node's pole gm_CA / (2 pi C_FA) = 4.775 MHz."""
    a = loop_model.folded_output(loop_model.FoldedOutput(gm_i=10e-6, c_dg_i=0.0, gm_ca=3e-6, c_fa=0.1e-12,
                                                         gm_mb=3e-6, c_n=0.5e-12, g_out=1e-8, c_g=16e-12))
    assert a.dc == pytest.approx(1000, rel=1e-9)
    poles = sorted(abs(p.real) for p in a.poles_hz())
    assert poles == pytest.approx([1e-8 / (2 * math.pi * 16e-12), 3e-6 / (2 * math.pi * 0.5e-12),
                                   3e-6 / (2 * math.pi * 0.1e-12)], rel=1e-6)
    zeros = sorted(abs(z.real) for z in a.zeros_hz())
    assert zeros[0] == pytest.approx(2 * 3e-6 / (2 * math.pi * 0.5e-12), rel=1e-6)


# --- predict --amp folded: what it refuses before any run ---

def write_predictions(build: Path, data: dict) -> None:
    (build / "sizing").mkdir(parents=True)
    (build / "sizing" / "predictions.json").write_text(json.dumps(data))


def test_predict_folded_without_folded_predictions_refused(tmp_path):
    write_predictions(tmp_path, {"corners": {}, "vref_sized_v": 0.58, "loop": {}})
    with pytest.raises(InputError, match="garbled predictions"):
        predict.run(SPEC, tmp_path, "folded")


def test_predict_folded_without_a_phase_margin_refused(tmp_path):
    loop = {"tt": {"pm_deg": 67.0}, "ss_wcs": {"pm_deg": 60.0}}
    write_predictions(tmp_path, {"folded": {"corners": {}, "vref_sized_v": 0.58, "loop": loop}})
    with pytest.raises(InputError, match=r"no phase-margin prediction at ff_bcs \(folded.loop.ff_bcs.pm_deg\)"):
        predict.run(SPEC, tmp_path, "folded")


@pytest.mark.parametrize("ports, says", [("VDD VSS A B G NB X D M PD", "of the follower amplifier, not the folded"),
                                         ("VDD VSS A B G", "of no one topology")])
def test_predict_folded_on_views_of_another_amplifier_refused(tmp_path, ports, says):
    loop = {name: {"pm_deg": 67.0} for name in predict.CORNERS}
    write_predictions(tmp_path, {"folded": {"corners": {}, "vref_sized_v": 0.58, "loop": loop}})
    views = tmp_path / "views"
    views.mkdir()
    for cell in predict.CELLS:
        (views / f"{cell}.spice").write_text(f".subckt {cell} VDD\n.ends {cell}\n")
    (views / "cwr_amp.spice").write_text(f".subckt cwr_amp {ports}\n.ends cwr_amp\n")
    with pytest.raises(InputError, match=says):
        predict.run(SPEC, tmp_path, "folded", views)
    assert not (tmp_path / "predict_folded").exists()


def test_predict_unknown_amplifier_refused(tmp_path):
    with pytest.raises(InputError, match="--amp 'mirror'"):
        predict.run(SPEC, tmp_path, "mirror")
