"""npn13G2 and rppd characterisation (culwakeref hbt): the kit's figures, the limits, and bad tables.

One build (9 ngspice runs, through the command line) serves the module; the pure parts run on synthetic data.
"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from culwakeref import hbt, ngspice
from culwakeref.bandgap.params import NpnCcParams, RppdArrayParams
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hbt"
VT_LN8_V = hbt.K_OVER_Q_V_PER_K * hbt.T0_K * math.log(8)   # 53.78 mV at 27 C
K = NpnCcParams().k                                        # 32
Q1_LOW_A = 40e-9


def _env(**changes: str) -> dict:
    return dict(os.environ, PYTHONPATH=str(ROOT / "src"), **changes)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("hbt") / "build"
    run = subprocess.run([sys.executable, "-m", "culwakeref.cli", "hbt", "--build", str(build)],
                         capture_output=True, text=True, env=_env(), cwd=build.parent)
    assert run.returncode == 0, run.stdout + run.stderr
    return build, run.stdout


@pytest.fixture(scope="module")
def data(built):
    return hbt.load(built[0])


# --- the kit's figures ---

@pytest.mark.parametrize("i_q1", [Q1_LOW_A, 1e-6])
def test_dvbe_at_27c_near_vt_ln8(data, i_q1):
    dvbe = data.dvbe("hbt_typ", 27.0, i_q1)
    # Positive: V_BE at the higher current (Q1's) is the larger. The kit's model gives about 2.4% above V_T ln 8.
    assert dvbe > 0
    assert abs(dvbe / VT_LN8_V - 1) < 0.03, (dvbe, VT_LN8_V)


@pytest.mark.parametrize("temp_c, vbe_v", [(-40.0, 0.757), (25.0, 0.668), (85.0, 0.582)])
def test_vbe_at_1ua_against_kit_notes(data, temp_c, vbe_v):
    assert abs(data.vbe("hbt_typ", temp_c, 1e-6) - vbe_v) < 3e-3


@pytest.mark.parametrize("corner", hbt.HBT_CORNERS)
def test_senses(data, corner):
    for i in (Q1_LOW_A, 1e-6):
        assert data.vbe_slope(corner, i) < 0
        assert data.dvbe_slope(corner, i) > 0
    # RR2: lower current density, steeper V_BE, larger R1/R0.
    assert data.r1_over_r0(corner, K * Q1_LOW_A, K) > data.r1_over_r0(corner, K * 1e-6, K)


def test_against_a_second_simulation(data, tmp_path):
    """V_BE, dV_BE, both slopes and R1/R0 at Q1 40 nA, Q2 5 nA, 27 C (off the grid) against two units' op."""
    text = (CASES / "dvbe_q1_40n_q2_5n.sp").read_text()
    assert text.count(hbt.npn_unit_params()) == 2, "the case's units are not cwr_npn_cc's"
    names = tuple(f"v{n}_{t}c" for t in (26, 27, 28) for n in "ab")
    fig = ngspice.run_batch([ngspice.Deck("dvbe", text, figures=names)], tmp_path)[0].figures
    dvbe = {t: fig[f"va_{t}c"] - fig[f"vb_{t}c"] for t in (26, 27, 28)}
    slope_vbe1 = (fig["va_28c"] - fig["va_26c"]) / 2
    slope_dvbe = (dvbe[28] - dvbe[26]) / 2
    assert abs(data.vbe("hbt_typ", 27.0, Q1_LOW_A) - fig["va_27c"]) < 0.05e-3
    assert abs(data.dvbe("hbt_typ", 27.0, Q1_LOW_A) - dvbe[27]) < 0.05e-3
    assert abs(data.vbe_slope("hbt_typ", Q1_LOW_A) / slope_vbe1 - 1) < 0.01
    assert abs(data.dvbe_slope("hbt_typ", Q1_LOW_A) / slope_dvbe - 1) < 0.01
    assert abs(data.r1_over_r0("hbt_typ", K * Q1_LOW_A, K) / (-slope_vbe1 / slope_dvbe) - 1) < 0.02


def test_dvbe_slope_against_ptat_hand_value(data):
    # An ideal PTAT ΔV_BE has slope ΔV_BE / T; the model's is 5% steeper. 10% still catches a factor 2 or a sign.
    hand = data.dvbe("hbt_typ", 27.0, 1e-6) / hbt.T0_K
    assert abs(data.dvbe_slope("hbt_typ", 1e-6) / hand - 1) < 0.10


# --- the V_G0, η fit ---

@pytest.mark.parametrize("corner", hbt.HBT_CORNERS)
@pytest.mark.parametrize("i_unit", [Q1_LOW_A, 1e-6])
def test_fit_reproduces_kit_vbe(data, corner, i_unit):
    fit = data.bandgap_fit(corner, i_unit)
    # Stated residual: 0.1 mV over -40 to 85 C (the kit gives about 0.04 mV).
    assert fit.max_residual_v < 0.1e-3, fit
    # Hand: the fit's slope at T0 is -(V_G0 - V_BE(T0))/T0 - (η - 1) k/q; against the spline's slope.
    vbe0 = data.vbe(corner, 27.0, i_unit)
    slope = -(fit.vg0_v - vbe0) / hbt.T0_K - (fit.eta - 1) * hbt.K_OVER_Q_V_PER_K
    assert abs(slope / data.vbe_slope(corner, i_unit) - 1) < 0.01


def synthetic_vbe(temps_c, vg0_v=1.17, eta=4.0, vbe0_v=0.65):
    t_k = np.asarray(temps_c, float) + hbt.KELVIN
    x = t_k / hbt.T0_K
    return vg0_v - (vg0_v - vbe0_v) * x - (eta - 1) * hbt.K_OVER_Q_V_PER_K * t_k * np.log(x)


def test_fit_of_synthetic_vbe():
    fit = hbt.fit_vg0_eta(hbt.TEMPS_C, synthetic_vbe(hbt.TEMPS_C), 0.65)
    assert abs(fit.vg0_v - 1.17) < 1e-3 and abs(fit.eta - 4.0) < 0.05, fit
    assert fit.max_residual_v < 1e-9


@pytest.mark.parametrize("bumped", [0, -1])
def test_fit_max_residual_in_both_orders(bumped):
    vbe = synthetic_vbe(hbt.TEMPS_C)
    vbe[bumped] += 1e-3
    fit = hbt.fit_vg0_eta(hbt.TEMPS_C, vbe, 0.65)
    residuals = np.abs(fit.residuals_v)
    assert fit.max_residual_v == residuals.max()
    assert int(np.argmax(residuals)) == range(len(vbe))[bumped]


# --- rppd ---

def test_rppd_r27_against_sheet_value(data):
    assert abs(data.rppd("res_typ").r27_ohm / RppdArrayParams().unit_ohm - 1) < 0.03


@pytest.mark.parametrize("corner", hbt.RES_CORNERS)
def test_rppd_tc1_against_secant(data, corner):
    r_m40, r_27, r_85 = data.rppd_ohm(corner)
    tc = data.rppd(corner)
    assert r_27 == tc.r27_ohm
    secant = (r_85 - r_m40) / (125.0 * r_27)
    # Through -40, 27 and 85 C the secant is TC1 - 9 K TC2: within the TC2 term's size, 10 K |TC2|.
    assert abs(secant - tc.tc1_per_k) <= 10.0 * abs(tc.tc2_per_k2), (secant, tc)
    assert tc.tc1_per_k > 0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_tc_of_synthetic_points(order):
    temps = np.array(hbt.RPPD_TEMPS_C)
    r = 10e3 * (1 + 150e-6 * (temps - 27) + 0.4e-6 * (temps - 27) ** 2)
    tc = hbt.tc_from_points(temps[list(order)], r[list(order)])
    assert abs(tc.r27_ohm - 10e3) < 1e-6
    assert abs(tc.tc1_per_k - 150e-6) < 1e-12 and abs(tc.tc2_per_k2 - 0.4e-6) < 1e-14


def test_unit_capacitance_against_a_voltage_driven_ac(data, tmp_path):
    """C of one unit at 40 nA, 27 C, against an AC voltage on the diode at the table's V_BE (the deck drives
    current): within 2%. At 3.9 fF a unit, mostly the collector-substrate junction in series with the kit's Csub."""
    vbe = data.vbe("hbt_typ", 27.0, Q1_LOW_A)
    text = f"""* npn13G2 unit capacitance, voltage-driven, 27 C
.lib cornerHBT.lib hbt_typ
.temp 27
XQ c c 0 0 npn13G2 {hbt.npn_unit_params()}
V1 c 0 {vbe:.6f} ac 1
.control
op
let i_a = -i(v1)
print i_a
ac lin 1 {hbt.CAP_FREQ_HZ:g} {hbt.CAP_FREQ_HZ:g}
let c_f = imag(-i(v1)) / (2 * pi * {hbt.CAP_FREQ_HZ:g})
print c_f
.endc
.end
"""
    fig = ngspice.run_batch([ngspice.Deck("cap", text, figures=("i_a", "c_f"))], tmp_path)[0].figures
    assert abs(fig["i_a"] / Q1_LOW_A - 1) < 0.01          # the table's V_BE gives back its current
    c_f = data.c_unit("hbt_typ", 27.0, Q1_LOW_A)
    assert abs(c_f / fig["c_f"] - 1) < 0.02, (c_f, fig)


@pytest.mark.parametrize("i_unit", [5e-9, Q1_LOW_A])
def test_unit_conductance_against_the_vbe_difference(data, i_unit):
    """dI/dV_BE from the spline against 2 dI / (V_BE(I + dI) - V_BE(I - dI)), dI 1%; near I / V_T (ideality ~1)."""
    dv = data.vbe("hbt_typ", 27.0, i_unit * 1.01) - data.vbe("hbt_typ", 27.0, i_unit * 0.99)
    g = data.g_unit("hbt_typ", 27.0, i_unit)
    assert g == pytest.approx(0.02 * i_unit / dv, rel=1e-3)
    assert 0.9 < g / (i_unit / (hbt.K_OVER_Q_V_PER_K * hbt.T0_K)) < 1.0


# --- limits: never an extrapolation ---

@pytest.mark.parametrize("temp_c", [-40.1, 85.1])
def test_capacitance_past_the_temperatures_is_refused(data, temp_c):
    data.c_unit("hbt_typ", max(min(temp_c, 85.0), -40.0), 1e-7)
    with pytest.raises(InputError, match="capacitance table's range: -40 to 85 C"):
        data.c_unit("hbt_typ", temp_c, 1e-7)


@pytest.mark.parametrize("i_unit", [0.99e-9, 1.01e-6])
def test_capacitance_past_the_currents_is_refused(data, i_unit):
    with pytest.raises(InputError, match="1e-09 to 1e-06 A a unit"):
        data.c_unit("hbt_typ", 27.0, i_unit)


def test_capacitance_without_its_table_is_refused():
    data = hbt.Characterisation({"hbt_typ": np.zeros((len(hbt.TEMPS_C), len(hbt.I_UNIT_A)))}, {})
    with pytest.raises(InputError, match="no npn13G2 capacitance of hbt_typ: npn_cap.csv not read"):
        data.c_unit("hbt_typ", 27.0, 1e-7)

@pytest.mark.parametrize("i_unit", [0.99e-9, 1.01e-6])
def test_current_past_the_limits_is_refused(data, i_unit):
    with pytest.raises(InputError, match="1e-09 to 1e-06 A a unit"):
        data.vbe("hbt_typ", 27.0, i_unit)


@pytest.mark.parametrize("temp_c", [-40.1, 85.1])
def test_temperature_past_the_limits_is_refused(data, temp_c):
    with pytest.raises(InputError, match="-40 to 85 C"):
        data.vbe("hbt_typ", temp_c, 1e-7)
    with pytest.raises(InputError, match="-40 to 85 C"):
        data.vbe_slope("hbt_typ", 1e-7, temp_c)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
@pytest.mark.parametrize("i_unit", [1e-9, 1e-6])
def test_the_limits_are_accepted(built, data, temp_c, i_unit):
    # Accepted, and the spline meets the table's own point there (its axes not swapped).
    rows = (built[0] / "hbt" / "vbe.csv").read_text().splitlines()
    table = [float(r.split(",")[3]) for r in rows if r.startswith(f"hbt_typ,{temp_c:g},{i_unit:.4e},")]
    assert len(table) == 1
    assert abs(data.vbe("hbt_typ", temp_c, i_unit) - table[0]) < 1e-12


def test_r1_over_r0_with_q2_below_1na_is_refused(data):
    with pytest.raises(InputError, match="Q2's unit current"):
        data.r1_over_r0("hbt_typ", 0.99e-9 * 8 * K, K)
    assert data.r1_over_r0("hbt_typ", 1e-9 * 8 * K, K) > 0
    with pytest.raises(InputError, match="Q2's unit current"):
        data.dvbe("hbt_typ", 27.0, 7.9e-9)


def test_unknown_corners_are_refused(data):
    with pytest.raises(InputError, match="'hbt_nokit' is unknown .corners: hbt_typ, hbt_bcs, hbt_wcs"):
        data.vbe("hbt_nokit", 27.0, 1e-7)
    with pytest.raises(InputError, match="'res_nokit' is unknown .corners: res_typ, res_bcs, res_wcs"):
        data.rppd("res_nokit")


def test_no_cancellation_is_refused():
    # V_BE with a slope in T but a ΔV_BE that does not move with T: no first-order R1/R0.
    t = np.array(hbt.TEMPS_C)[:, None]
    ln_i = np.log(np.array(hbt.I_UNIT_A))[None, :]
    flat = 0.6 - 2e-3 * (t - 27) + 0.026 * ln_i
    data = hbt.Characterisation({"hbt_typ": flat}, {})
    with pytest.raises(InputError, match="no first-order cancellation"):
        data.r1_over_r0("hbt_typ", K * Q1_LOW_A, K)


# --- missing or garbled tables: one line naming the cause ---

@pytest.fixture
def tables(built, tmp_path):
    shutil.copytree(built[0] / "hbt", tmp_path / "hbt", ignore=shutil.ignore_patterns("runs"))
    return tmp_path


@pytest.mark.parametrize("case, table, names", [
    ("vbe_column_missing.csv", "vbe.csv", "vbe_v missing"),
    ("vbe_not_a_number.csv", "vbe.csv", "line 4: vbe_v = '0.62110x2468801' is not a finite number"),
    ("vbe_unknown_corner.csv", "vbe.csv", "line 4: corner 'hbt_nokit' is unknown"),
    ("rppd_not_a_number.csv", "rppd.csv", "line 4: r_ohm = 'ohm' is not a finite number"),
    ("npn_cap_not_a_number.csv", "npn_cap.csv", "line 3: c_f = '3.8x-15' is not a finite number"),
])
def test_garbled_table_is_refused(tables, case, table, names):
    shutil.copy(CASES / case, tables / "hbt" / table)
    with pytest.raises(InputError) as caught:
        hbt.load(tables)
    assert names in str(caught.value) and str(tables / "hbt" / table) in str(caught.value)
    assert "\n" not in str(caught.value)


def test_short_table_is_refused(tables):
    path = tables / "hbt" / "vbe.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(InputError, match=r"holds 98 rows; expected 2418 \(3 corners x 26 temperatures x 31 currents\)"):
        hbt.load(tables)


def test_capacitance_not_positive_is_refused(tables):
    path = tables / "hbt" / "npn_cap.csv"
    lines = path.read_text().splitlines()
    cells = lines[5].split(",")
    lines[5] = ",".join(cells[:3] + ["-" + cells[3]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=r"npn_cap.csv: hbt_typ: a capacitance is not positive"):
        hbt.load(tables)


def test_short_capacitance_table_is_refused(tables):
    path = tables / "hbt" / "npn_cap.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(InputError, match=r"holds 278 rows; expected 279 \(3 corners x 3 temperatures x 31 currents\)"):
        hbt.load(tables)


@pytest.mark.parametrize("table", ["vbe.csv", "rppd.csv", "npn_cap.csv"])
def test_missing_table_is_refused(tables, table):
    (tables / "hbt" / table).unlink()
    with pytest.raises(InputError, match=f"{table} is missing"):
        hbt.load(tables)


# --- the command ---

def test_command_prints_every_figure(built):
    out = built[1]
    for corner in hbt.HBT_CORNERS:
        assert f"{corner}:" in out
    assert out.count("V_G0") == 6 and out.count("R1/R0") == 6 and out.count("dV_BE at") == 6
    assert out.count("TC1") == 3
    assert out.count("fF at 5 nA") == 3
    assert (built[0] / "hbt" / "vbe.csv").read_text().startswith("# Generated by culwakeref hbt")


def test_command_without_kit_exits_2(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    build = tmp_path / "build"
    run = subprocess.run([sys.executable, "-m", "culwakeref.cli", "hbt", "--build", str(build)],
                         capture_output=True, text=True, env=_env(PDK_ROOT=str(empty)), cwd=tmp_path)
    lines = [line for line in run.stderr.splitlines() if line.strip()]
    assert run.returncode == 2, run.stdout + run.stderr
    assert len(lines) == 1 and "ihp-sg13g2" in lines[0], run.stderr
    assert not build.exists()
