"""gm/ID tables: each reported figure against a second ngspice simulation or a hand calculation; the limits of
lookup(); garbled runs and tables; the command line on bad input.

One module-scoped build: sg13_lv_nmos and sg13_lv_pmos at tt and sf, 27 C (4 ngspice runs).
"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from culwakeref import gmid, ngspice
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
NMOS, PMOS = gmid.DEVICES
BOLTZMANN_EV_K = 8.617333262e-5
VT_27_V = BOLTZMANN_EV_K * (27 + 273.15)      # kT/q at 27 C: 25.87 mV


@pytest.fixture(scope="module")
def tables(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("gmid")
    gmid.build(gmid.DEVICES, ("tt", "sf"), (27,), out)
    return out


def table(tables: Path, device: str, corner: str = "tt") -> pd.DataFrame:
    return gmid.read_table(tables / f"{device}_{corner}_27.csv")


def row(t: pd.DataFrame, l_um: float, vds_v: float, vgs_v: float) -> pd.Series:
    found = t[np.isclose(t.l_um, l_um) & np.isclose(t.vds_v, vds_v) & np.isclose(t.vgs_v, vgs_v)]
    assert len(found) == 1, (l_um, vds_v, vgs_v)
    return found.iloc[0]


# --- each figure against a second simulation: plain .op (and one .ac) decks, one device ---

HAND_POINTS = {NMOS: (0.5, 0.5, 0.3), PMOS: (0.5, 0.6, 0.3)}   # L um, |V_GS| V, |V_DS| V: table points
STEP_V = 0.005
AC_HZ = 1e6


def op_deck(name: str, device: str, l_um: float, vgs_v: float, vds_v: float, vbs_v: float = 0.0) -> ngspice.Deck:
    sign = -1 if device == PMOS else 1
    text = f"""* gm/ID hand check: {device}, L = {l_um:g} um, |V_GS| = {vgs_v:g} V, |V_DS| = {vds_v:g} V, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
Vd d 0 {sign * vds_v:.4f}
Vg g 0 {sign * vgs_v:.4f} ac 1
Vb b 0 {sign * vbs_v:.4f}
XM1 d g 0 b {device} w={gmid.W_UM}u l={l_um:g}u ng={gmid.NG}
.control
op
let gm_s = @n.xm1.n{device}[gm]
let id_a = abs(i(Vd))
print gm_s
print id_a
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let cgate_f = abs(imag(i(Vg))) / (2 * pi * {AC_HZ:g})
print cgate_f
.endc
.end
"""
    return ngspice.Deck(name, text, figures=("gm_s", "id_a", "cgate_f"))


@pytest.fixture(scope="module")
def hand(tmp_path_factory) -> dict:
    """Per device: the .op figures at the point and at V_GS +- 5 mV and V_DS +- 5 mV."""
    decks = []
    for device, (l_um, vgs_v, vds_v) in HAND_POINTS.items():
        for tag, dg, dd, db in (("c", 0, 0, 0), ("g+", STEP_V, 0, 0), ("g-", -STEP_V, 0, 0), ("d+", 0, STEP_V, 0),
                                ("d-", 0, -STEP_V, 0), ("b+", 0, 0, STEP_V), ("b-", 0, 0, -STEP_V)):
            decks.append(op_deck(f"{device}_{tag.replace('+', 'p').replace('-', 'm')}", device, l_um,
                                 vgs_v + dg, vds_v + dd, db))
    results = ngspice.run_batch(decks, tmp_path_factory.mktemp("gmid_hand"))
    out: dict = {}
    for d, r in zip(decks, results):
        device, tag = d.name.rsplit("_", 1)
        out.setdefault(device, {})[tag] = r.figures
    return out


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_and_id_w_against_op(tables, hand, device):
    l_um, vgs_v, vds_v = HAND_POINTS[device]
    r = row(table(tables, device), l_um, vds_v, vgs_v)
    c = hand[device]["c"]
    assert abs(r.gm_s / c["gm_s"] - 1) < 0.02, (r.gm_s, c["gm_s"])
    # the drain current of the .op over W = 10 um: a factor of W or of 2 is caught
    assert abs(r.id_w / (c["id_a"] / gmid.W_UM) - 1) < 0.02, (r.id_w, c["id_a"])


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_id_against_finite_difference(tables, hand, device):
    l_um, vgs_v, vds_v = HAND_POINTS[device]
    r = row(table(tables, device), l_um, vds_v, vgs_v)
    h = hand[device]
    gm_id_fd = (h["gp"]["id_a"] - h["gm"]["id_a"]) / (2 * STEP_V) / h["c"]["id_a"]
    assert abs(r.gm_id / gm_id_fd - 1) < 0.02, (r.gm_id, gm_id_fd)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_gds_against_finite_difference(tables, hand, device):
    l_um, vgs_v, vds_v = HAND_POINTS[device]
    r = row(table(tables, device), l_um, vds_v, vgs_v)
    h = hand[device]
    gds_fd = (h["dp"]["id_a"] - h["dm"]["id_a"]) / (2 * STEP_V)
    assert abs(r.gm_gds / (h["c"]["gm_s"] / gds_fd) - 1) < 0.02, (r.gm_gds, h["c"]["gm_s"] / gds_fd)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_ft_against_ac_gate_current(tables, hand, device):
    """fT = gm / (2 pi Cgg) with Cgg from the AC gate current: PSP's own cgg (intrinsic only) would be 4x off at
    short L; the table adds the overlap capacitances."""
    l_um, vgs_v, vds_v = HAND_POINTS[device]
    r = row(table(tables, device), l_um, vds_v, vgs_v)
    c = hand[device]["c"]
    assert abs(r.cgg_f / c["cgate_f"] - 1) < 0.02, (r.cgg_f, c["cgate_f"])
    ft_hand = c["gm_s"] / (2 * math.pi * c["cgate_f"])
    assert abs(r.ft_hz / ft_hand - 1) < 0.02, (r.ft_hz, ft_hand)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gmb_against_finite_difference(tables, hand, device):
    """gmb from I_D at V_BS +- 5 mV (the bulk towards the source raises the current in both devices)."""
    l_um, vgs_v, vds_v = HAND_POINTS[device]
    r = row(table(tables, device), l_um, vds_v, vgs_v)
    h = hand[device]
    gmb_fd = (h["bp"]["id_a"] - h["bm"]["id_a"]) / (2 * STEP_V)
    assert abs(r.gmb_s / gmb_fd - 1) < 0.02, (r.gmb_s, gmb_fd)


def ac_deck(name: str, device: str, l_um: float, vgs_v: float, vds_v: float) -> ngspice.Deck:
    """Three AC drives in turn, gate, drain, source (1 V each, the others at AC ground), at AC_HZ: from the gate
    drive the drain current (gm - j w cdg_f); from the drain drive the drain current (gds + j w cdd_f) and the gate
    current (-j w cgd_f); from the source drive the gate current (-j w cgs_f)."""
    sign = -1 if device == PMOS else 1
    w = f"(2 * pi * {AC_HZ:g})"
    text = f"""* gm/ID hand check of the capacitances: {device}, L = {l_um:g} um, |V_GS| {vgs_v:g} V, |V_DS| {vds_v:g} V
.lib cornerMOSlv.lib mos_tt
.temp 27
Vd d 0 {sign * vds_v:.4f} ac 0
Vg g 0 {sign * vgs_v:.4f} ac 1
Vs s 0 0 ac 0
XM1 d g s 0 {device} w={gmid.W_UM}u l={l_um:g}u ng={gmid.NG}
.control
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let gm_ac = real(-i(vd))
let cdg_f = -imag(-i(vd)) / {w}
print gm_ac
print cdg_f
alter @vg[acmag]=0
alter @vd[acmag]=1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let cdd_f = imag(-i(vd)) / {w}
let cgd_f = -imag(-i(vg)) / {w}
print cdd_f
print cgd_f
alter @vd[acmag]=0
alter @vs[acmag]=1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let cgs_f = -imag(-i(vg)) / {w}
print cgs_f
.endc
.end
"""
    return ngspice.Deck(name, text, figures=("gm_ac", "cdg_f", "cdd_f", "cgd_f", "cgs_f"))


@pytest.fixture(scope="module")
def hand_ac(tmp_path_factory) -> dict:
    decks = [ac_deck(f"{device}_ac", device, *HAND_POINTS[device]) for device in gmid.DEVICES]
    results = ngspice.run_batch(decks, tmp_path_factory.mktemp("gmid_ac"))
    return {device: r.figures for device, r in zip(gmid.DEVICES, results)}


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("column", ["cdg_f", "cdd_f", "cgd_f", "cgs_f"])
def test_capacitances_against_ac_currents(tables, hand_ac, device, column):
    """Each within 2%; cdg_f with its sign: the drain current lags the gate (a right-half-plane zero at gm/cdg_f)."""
    l_um, vgs_v, vds_v = HAND_POINTS[device]
    r = row(table(tables, device), l_um, vds_v, vgs_v)
    h = hand_ac[device]
    assert h[column] > 0 and r[column] > 0
    assert abs(r[column] / h[column] - 1) < 0.02, (r[column], h[column])
    assert abs(r.gm_s / h["gm_ac"] - 1) < 0.02


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_vth_against_constant_current_threshold(tables, device):
    """Hand calculation: |V_GS| where I_D = 100 nA x W/L at |V_DS| = 0.1 V, L = 1 um; PSP's vth is 36 mV above it
    for the NMOS, 9 mV below for the PMOS. 60 mV catches a factor of 2 (0.22 V against 0.44 or 0.11 V)."""
    t = table(tables, device)
    curve = t[np.isclose(t.l_um, 1) & np.isclose(t.vds_v, 0.1)]
    vgs_cc = np.interp(100e-9 * gmid.W_UM / 1, curve.id_a, curve.vgs_v)
    assert abs(curve.vth_v.iloc[0] - vgs_cc) < 0.060, (curve.vth_v.iloc[0], vgs_cc)


# --- physics of the tables ---

@pytest.mark.parametrize("device", gmid.DEVICES)
def test_weak_inversion_gm_id_between_1_over_1_6_vt_and_1_over_vt(tables, device):
    r = row(table(tables, device), 1, 0.3, 0.15)
    assert 1 / (1.6 * VT_27_V) < r.gm_id < 1 / VT_27_V, r.gm_id


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_id_rises_with_vgs(tables, device):
    t = table(tables, device)
    for (l_um, vds_v), curve in t.groupby(["l_um", "vds_v"]):
        assert np.all(np.diff(curve.id_a.to_numpy()) > 0), (device, l_um, vds_v)
    # and by decades, not by noise: 0 to 1.2 V spans more than 5 decades at L = 1 um
    curve = t[np.isclose(t.l_um, 1) & np.isclose(t.vds_v, 0.3)]
    assert curve.id_a.iloc[-1] / curve.id_a.iloc[0] > 1e5


def test_corner_sf_is_slow_nmos_fast_pmos(tables):
    """The first letter of a corner is the NMOS: at sf the NMOS carries less than at tt, the PMOS more."""
    point = (1, 0.3, 0.6)
    assert row(table(tables, NMOS, "sf"), *point).id_a < row(table(tables, NMOS, "tt"), *point).id_a
    assert row(table(tables, PMOS, "sf"), *point).id_a > row(table(tables, PMOS, "tt"), *point).id_a


def test_table_shape_and_first_line(tables):
    path = tables / f"{NMOS}_tt_27.csv"
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by culwakeref gmid from ngspice run ") and f"{NMOS}_tt_27" in first
    t = table(tables, NMOS)
    assert list(t.columns) == list(gmid.COLUMNS)
    assert len(t) == len(gmid.LENGTHS_UM) * gmid.VGS_POINTS * len(gmid.VDS_V)


# --- lookup: interpolation against the table's own points ---

def test_lookup_at_a_table_point_returns_the_row(tables):
    r = row(table(tables, NMOS), 0.5, 0.3, 0.5)
    p = gmid.lookup(NMOS, "tt", 27, 0.5, 0.3, r.gm_id, tables)
    assert p.vgs_v == pytest.approx(0.5, abs=1e-9)
    assert p.id_w == pytest.approx(r.id_w, rel=1e-9)
    assert p.gm_gds == pytest.approx(r.gm_gds, rel=1e-9)
    assert p.ft_hz == pytest.approx(r.ft_hz, rel=1e-9)


def test_lookup_interpolates_in_log_l_and_linearly_in_vds(tables):
    gm_id = 12.0
    a = gmid.lookup(NMOS, "tt", 27, 0.5, 0.3, gm_id, tables)
    b = gmid.lookup(NMOS, "tt", 27, 0.75, 0.3, gm_id, tables)
    mid_l = gmid.lookup(NMOS, "tt", 27, math.sqrt(0.5 * 0.75), 0.3, gm_id, tables)
    assert mid_l.id_w == pytest.approx(math.sqrt(a.id_w * b.id_w), rel=1e-9)
    assert mid_l.vgs_v == pytest.approx((a.vgs_v + b.vgs_v) / 2, abs=1e-9)
    c = gmid.lookup(NMOS, "tt", 27, 0.5, 0.1, gm_id, tables)
    mid_v = gmid.lookup(NMOS, "tt", 27, 0.5, 0.2, gm_id, tables)
    assert mid_v.vgs_v == pytest.approx((a.vgs_v + c.vgs_v) / 2, abs=1e-9)
    assert mid_v.gm_gds == pytest.approx(math.sqrt(a.gm_gds * c.gm_gds), rel=1e-9)


def test_small_signal_at_a_table_point_returns_the_row_per_um(tables):
    r = row(table(tables, PMOS), 2, 0.3, 0.5)
    p = gmid.small_signal(PMOS, "tt", 27, 2, 0.3, r.gm_id, tables)
    assert p.gm_id == r.gm_id
    assert p.gds_id == pytest.approx(r.gds_s / r.id_a, rel=1e-9)
    assert p.gmb_gm == pytest.approx(r.gmb_s / r.gm_s, rel=1e-9)
    for name in ("cgg", "cgs", "cgd", "cdg", "cdd"):
        assert getattr(p, f"{name}_w") == pytest.approx(r[f"{name}_f"] / gmid.W_UM, rel=1e-9), name


def test_small_signal_interpolates_linearly_in_vds(tables):
    a = gmid.small_signal(NMOS, "tt", 27, 2, 0.3, 12.0, tables)
    c = gmid.small_signal(NMOS, "tt", 27, 2, 0.1, 12.0, tables)
    mid = gmid.small_signal(NMOS, "tt", 27, 2, 0.2, 12.0, tables)
    assert mid.cdg_w == pytest.approx((a.cdg_w + c.cdg_w) / 2, rel=1e-9)
    assert mid.gds_id == pytest.approx(math.sqrt(a.gds_id * c.gds_id), rel=1e-9)


def test_small_signal_just_past_gm_id_refused(tables):
    lo, hi = gmid.gm_id_range(NMOS, "tt", 27, 2, 0.3, tables)
    gmid.small_signal(NMOS, "tt", 27, 2, 0.3, hi, tables)
    with pytest.raises(InputError, match=rf"gm/ID = .* outside .*: {lo:.6g} to {hi:.6g} /V"):
        gmid.small_signal(NMOS, "tt", 27, 2, 0.3, hi * 1.001, tables)


def test_small_signal_refuses_a_capacitance_not_positive(tables, tmp_path):
    path = copy_table(tables, tmp_path / "t")
    lines = path.read_text().splitlines()
    head = lines[1].split(",")
    out = lines[:2]
    for line in lines[2:]:
        cells = line.split(",")
        if float(cells[head.index("l_um")]) == 2 and float(cells[head.index("vds_v")]) == 0.3:
            cells[head.index("cdg_f")] = "-" + cells[head.index("cdg_f")]
        out.append(",".join(cells))
    path.write_text("\n".join(out) + "\n")
    gmid.lookup(NMOS, "tt", 27, 2, 0.3, 12.0, tmp_path / "t")
    with pytest.raises(InputError, match=r"L = 2 um, \|V_DS\| = 0.3 V: cdg_f not positive"):
        gmid.small_signal(NMOS, "tt", 27, 2, 0.3, 12.0, tmp_path / "t")


# --- limits: just past each is refused naming the range; the limit itself is accepted ---

@pytest.mark.parametrize("l_um", [0.129, 40.01])
def test_l_outside_the_table_is_refused(tables, l_um):
    with pytest.raises(InputError, match=r"L = .* outside .*: 0\.13 to 40 um"):
        gmid.lookup(NMOS, "tt", 27, l_um, 0.3, 10, tables)


@pytest.mark.parametrize("vds_v", [0.61, 0.09])
def test_vds_outside_the_table_is_refused(tables, vds_v):
    with pytest.raises(InputError, match=r"\|V_DS\| = .* outside .*: 0\.1 to 0\.6 V"):
        gmid.lookup(NMOS, "tt", 27, 1, vds_v, 10, tables)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_id_just_past_either_end_is_refused(tables, device):
    lo, hi = gmid.gm_id_range(device, "tt", 27, 1, 0.3, tables)
    for gm_id in (hi * 1.001, lo * 0.999):
        with pytest.raises(InputError, match=rf"gm/ID = .* outside .*: {lo:.6g} to {hi:.6g} /V"):
            gmid.lookup(device, "tt", 27, 1, 0.3, gm_id, tables)


@pytest.mark.parametrize("l_um", [0.13, 40])
def test_limits_themselves_are_accepted(tables, l_um):
    lo, hi = gmid.gm_id_range(NMOS, "tt", 27, l_um, 0.6, tables)
    t = table(tables, NMOS)
    curve = t[np.isclose(t.l_um, l_um) & np.isclose(t.vds_v, 0.6)]
    assert hi == curve.gm_id.max()            # the largest gm/ID the table holds at that L
    top = gmid.lookup(NMOS, "tt", 27, l_um, 0.6, hi, tables)
    assert top.vgs_v == pytest.approx(curve.vgs_v.iloc[int(np.argmax(curve.gm_id))], abs=1e-9)
    bottom = gmid.lookup(NMOS, "tt", 27, l_um, 0.1, gmid.gm_id_range(NMOS, "tt", 27, l_um, 0.1, tables)[0], tables)
    assert bottom.vgs_v == pytest.approx(1.2, abs=1e-9)


def test_range_between_lengths_is_what_both_curves_hold(tables):
    lo_a, hi_a = gmid.gm_id_range(NMOS, "tt", 27, 0.13, 0.3, tables)
    lo_b, hi_b = gmid.gm_id_range(NMOS, "tt", 27, 0.18, 0.3, tables)
    assert hi_a != hi_b and lo_a != lo_b
    assert gmid.gm_id_range(NMOS, "tt", 27, 0.15, 0.3, tables) == (max(lo_a, lo_b), min(hi_a, hi_b))


# --- picks of a greatest or least: unequal values in both orders ---

@pytest.mark.parametrize("gm_id, branch", [
    ([1.0, 5.0, 3.0, 2.0], (1, 3)),       # the larger first
    ([1.0, 3.0, 5.0, 2.0], (2, 3)),       # the larger second
    ([1.0, 5.0, 3.0, 4.0, 2.0], (1, 2)),  # the branch ends where gm/ID stops falling
    ([5.0, 4.0, 3.0], (0, 2)),
])
def test_strong_branch_starts_at_the_largest(gm_id, branch):
    assert gmid.strong_branch(np.array(gm_id)) == branch


@pytest.mark.parametrize("ranges", [[(1.0, 30.0), (2.0, 25.0)], [(2.0, 25.0), (1.0, 30.0)],
                                    [(1.0, 25.0), (2.0, 30.0)], [(2.0, 30.0), (1.0, 25.0)]])
def test_common_range_takes_greatest_low_and_least_high(ranges):
    assert gmid.common_range(ranges) == (2.0, 25.0)


def test_weights_log_and_linear():
    assert gmid.weights([0.5, 0.75], math.sqrt(0.375), log=True) == [(0.5, pytest.approx(0.5)),
                                                                     (0.75, pytest.approx(0.5))]
    assert gmid.weights([0.1, 0.3, 0.6], 0.2, log=False) == [(0.1, pytest.approx(0.5)), (0.3, pytest.approx(0.5))]
    assert gmid.weights([0.1, 0.3, 0.6], 0.3, log=False) == [(0.3, 1.0)]


# --- missing or garbled input ---

def copy_table(tables: Path, folder: Path) -> Path:
    folder.mkdir()
    shutil.copy(tables / f"{NMOS}_tt_27.csv", folder)
    return folder / f"{NMOS}_tt_27.csv"


@pytest.mark.parametrize("column", ["gm_s", "cdg_f", "gmb_s"])
def test_csv_with_a_column_missing_is_refused(tables, tmp_path, column):
    path = copy_table(tables, tmp_path / "t")
    lines = path.read_text().splitlines()
    cut = [",".join(c for i, c in enumerate(line.split(",")) if i != gmid.COLUMNS.index(column))
           for line in lines[1:]]
    path.write_text("\n".join([lines[0], *cut]) + "\n")
    with pytest.raises(InputError, match=rf"{path.name}: column {column} missing$"):
        gmid.lookup(NMOS, "tt", 27, 1, 0.3, 10, tmp_path / "t")


def test_csv_with_a_cell_not_a_number_is_refused(tables, tmp_path):
    path = copy_table(tables, tmp_path / "t")
    lines = path.read_text().splitlines()
    cells = lines[11].split(",")
    cells[gmid.COLUMNS.index("id_a")] = "abc"
    lines[11] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=rf"{path.name}: line 12, column id_a: 'abc' is not a number"):
        gmid.lookup(NMOS, "tt", 27, 1, 0.3, 10, tmp_path / "t")


def test_csv_without_the_generated_line_is_refused(tables, tmp_path):
    path = copy_table(tables, tmp_path / "t")
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(InputError, match="first line"):
        gmid.lookup(NMOS, "tt", 27, 1, 0.3, 10, tmp_path / "t")


@pytest.mark.parametrize("args, names", [
    ((NMOS, "tt", 27, "nokit"), "nokit"),
    (("sg13_hv_nmos", "tt", 27, gmid.KIT_NAME), "sg13_hv_nmos' has no gm/ID table: devices are sg13_lv_nmos"),
    ((NMOS, "typ", 27, gmid.KIT_NAME), "corner 'typ' has no gm/ID table: corners are tt, ss, ff, sf, fs"),
    ((NMOS, "tt", 30, gmid.KIT_NAME), "temperature 30 C has no gm/ID table: temperatures are -40, 27, 85 C"),
])
def test_unknown_names_are_refused(tables, args, names):
    device, corner, temp_c, kit = args
    with pytest.raises(InputError, match=names):
        gmid.lookup(device, corner, temp_c, 1, 0.3, 10, tables, kit=kit)


def test_csv_with_a_curve_missing_is_refused(tables, tmp_path):
    path = copy_table(tables, tmp_path / "t")
    t = pd.read_csv(path, skiprows=1)
    t = t[~(np.isclose(t.l_um, 0.5) & np.isclose(t.vds_v, 0.3))]
    path.write_text(path.read_text().splitlines()[0] + "\n" + t.to_csv(index=False))
    with pytest.raises(InputError, match=rf"{path.name}: not every L has a curve at every \|V_DS\|"):
        gmid.lookup(NMOS, "tt", 27, 1, 0.3, 10, tmp_path / "t")


def test_missing_table_file_is_refused(tmp_path):
    with pytest.raises(InputError, match=rf"{NMOS}_ss_27.csv is missing"):
        gmid.lookup(NMOS, "ss", 27, 1, 0.3, 10, tmp_path)


def test_nan_input_is_refused(tables):
    with pytest.raises(InputError, match="gm_id = nan"):
        gmid.lookup(NMOS, "tt", 27, 1, 0.3, float("nan"), tables)


# --- garbled ngspice output: refused naming the run folder ---

@pytest.fixture
def run_copy(tables, tmp_path) -> Path:
    folder = tmp_path / f"{NMOS}_tt_27"
    shutil.copytree(tables / "runs" / f"{NMOS}_tt_27", folder)
    return folder


def test_parse_of_the_copy_gives_the_table(tables, run_copy):
    parsed = gmid.parse_run(run_copy, NMOS, 27, 363)
    assert len(parsed) == len(gmid.LENGTHS_UM) * 121 * 3


def edit_sweep(folder: Path, edit) -> None:
    path = folder / gmid.sweep_file(0.3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


@pytest.mark.parametrize("edit, why", [
    (lambda lines: lines[:-1], "120 rows, not 121"),
    (lambda lines: lines + [lines[-1]], "122 rows, not 121"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "abc", 1)] + lines[6:], "'abc' is not a number"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:], "row 5 has"),
    # the device's own V_DS negated: a swapped sign of Vd
    (lambda lines: [lines[0]] + [" ".join([c[0], c[1], "-" + c[2], *c[3:]]) for c in
                                 (line.split() for line in lines[1:])], "device's V_DS"),
    # the gate sweep's sense: the device's V_GS negated
    (lambda lines: [lines[0]] + [" ".join([c[0], "-" + c[1], *c[2:]]) for c in
                                 (line.split() for line in lines[1:])], "device's V_GS"),
])
def test_garbled_sweep_is_refused_naming_the_run(run_copy, edit, why):
    edit_sweep(run_copy, edit)
    with pytest.raises(ngspice.SimulationError, match=rf"{run_copy.name}: .*{why}"):
        gmid.parse_run(run_copy, NMOS, 27, 363)


def test_short_points_figure_and_wrong_temperature_are_refused(run_copy):
    with pytest.raises(ngspice.SimulationError, match=rf"{run_copy.name}: ngspice printed points = 362"):
        gmid.parse_run(run_copy, NMOS, 27, 362)
    with pytest.raises(ngspice.SimulationError, match=rf"{run_copy.name}: ngspice.log shows 0 analyses at TEMP = 85"):
        gmid.parse_run(run_copy, NMOS, 85, 363)


def test_missing_sweep_file_is_refused(run_copy):
    (run_copy / gmid.sweep_file(0.6)).unlink()
    with pytest.raises(ngspice.SimulationError, match=rf"{run_copy.name}: sweep_vds_0.6.dat is missing"):
        gmid.parse_run(run_copy, NMOS, 27, 363)


def test_deck_is_plain_and_has_no_reset():
    d = gmid.deck(PMOS, "ss", -40)
    assert d.name == f"{PMOS}_ss_-40" and d.figures == ("points",)
    assert ".lib cornerMOSlv.lib mos_ss\n.temp -40\n" in d.text
    assert "dc Vg 0 -1.2 -0.01" in d.text and "alter Vd dc=-0.6" in d.text
    assert "reset" not in d.text
    assert d.text.count("\nXM") == len(gmid.LENGTHS_UM)


# --- the command line: bad input is one line on stderr, exit 2, nothing written ---

def run_cli(build: Path, *args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "culwakeref.cli", "gmid", *args, "--build", str(build)],
                          capture_output=True, text=True, env=env, cwd=build.parent, timeout=300)


@pytest.mark.parametrize("args, names", [
    (["--corner", "nokit"], "corner 'nokit'"),
    (["--device", "sg13_hv_nmos"], "device 'sg13_hv_nmos'"),
    (["--temp", "30"], "temperature 30 C"),
    (["--temp", "abc"], "--temp 'abc'"),
    (["--kit", "nokit"], "kit 'nokit'"),
    # one bad name among good ones stops the whole build before any run
    (["--device", NMOS, "--corner", "tt", "--corner", "nokit"], "corner 'nokit'"),
])
def test_cli_bad_input_is_one_line_and_exit_2(tmp_path, args, names):
    build = tmp_path / "build"
    run = run_cli(build, *args)
    lines = [line for line in run.stderr.splitlines() if line.strip()]
    assert run.returncode == 2, run.stdout + run.stderr
    assert len(lines) == 1 and names in lines[0], run.stderr
    assert not build.exists()


def test_cli_builds_one_table_and_prints_the_points(tmp_path):
    build = tmp_path / "build"
    run = run_cli(build, "--device", NMOS, "--corner", "tt", "--temp", "27")
    assert run.returncode == 0, run.stderr
    assert "ngspice runs: 1 " in run.stdout
    assert f"{NMOS} tt 27 C, L = 0.5 um, |V_DS| = 0.3 V" in run.stdout
    assert f"{NMOS} tt 27 C, L = 2 um, |V_DS| = 0.3 V" in run.stdout
    assert run.stdout.count("gm/ID 10 /V: ID/W") == 2
    assert (build / "gmid" / f"{NMOS}_tt_27.csv").is_file()
