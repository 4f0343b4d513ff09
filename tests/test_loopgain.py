"""The loop bench (culwakeref.loopgain): Tian's probe on net G, against a hand calculation, and every way it fails.

Stand-ins in tests/cases/loop/: subcircuits cwr_bandgap (VDD VSS PD VREF) whose loop is ideal transconductors and
R || C nodes; their sg13_lv_nmos and sg13_lv_pmos are stand-in subcircuits (gate R || C or none, drain VCCS), not the
kit's devices, and header.spice loads no kit model. Each has the mirror's M3 (sg13_lv_pmos, drain VREF, source VDD),
whose gate names net G to the bench. two_pole*.spice are hierarchical or flat without wiring; flat_wired*.spice are
flat as Magic extracts cwr_bandgap (X0, X1, ..., wiring capacitors Cw0, Cw1, ...); folded.spice is hierarchical as the
folded block (circuit.folded_bandgap_devices): G's gates all in cwr_mirror, its drains in cwr_amp, cwr_startup and
cwr_pd. One run is on the real schematic (build/views, `make views`).
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from culwakeref import loopgain
from culwakeref.errors import InputError
from culwakeref.kit import KIT_NAME, pdk_root
from culwakeref.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "loop"
HEADER = (CASES / "header.spice").read_text()

# Hand calculation of tests/cases/loop/two_pole.spice (values from the file):
#   stage 1: GM1 = 100 uS into R1 = 1 Mohm || C1 = 159.155 pF           gain 100, p1 = 1/(2 pi R1 C1) = 1000.0 Hz
#   stage 2: GM2 = 100 uS into G: R2 = 200 kohm || C2 = 0.4 pF on the driving side, RG = 200 kohm || CG = 0.3958 pF
#            on the gate side; both load the same node: R = 100 kohm, C = 0.7958 pF; gain 10, p2 = 1/(2 pi R C) = 2.000 MHz
#   T(0) = 100 * 10 = 1000 (60.00 dB)
#   |T(f)| = 1: (1 + (f/p1)^2)(1 + (f/p2)^2) = T(0)^2, a quadratic in f^2: f = 910.2 kHz
#   pm = 180 - atan(910.2 kHz / 1 kHz) - atan(910.2 kHz / 2 MHz) = 180 - 89.937 - 24.470 = 65.59 deg
T0_HAND = 1000.0
GAIN_DB_HAND = 60.0
P1_HZ, P2_HZ = 1000.0, 2.0e6
F0DB_HZ_HAND = 910.2e3
PM_DEG_HAND = 65.59
# A single voltage injection at G reads (GM + Y_gates)/Y_drive: at DC (10 mS + 5 uS)/5 uS = 2001 (66.03 dB), 6 dB
# past the true 60 dB; a single current injection reads (GM + Y_drive)/Y_gates, the same 2001 here.
SINGLE_INJECTION_DB = 66.03

# Hand calculation of tests/cases/loop/flat_wired.spice (values from the file; each wiring capacitor counted on the
# node it loads):
#   stage 1: X0 (the mirror's M1) GM = 100 uS into A: R1 = 1 Mohm || C1 + Cw0 = 158.655 + 0.5 = 159.155 pF;
#            gain 100, p1 = 1000.0 Hz
#   stage 2: GM2 = 100 uS into G. Driving side: R2 = 200 kohm, C2 = 0.4 pF, Cw1 (to VSS) 0.5 pF, Cw2 (to VDD) 0.3 pF,
#            Cw3 (to xpd_pdb, held at VDD by Rpdb = 100 ohm) 0.1 pF. Gate side: X0, X1, X3, each 600 kohm || 0.1 pF,
#            so 200 kohm || 0.3 pF. One node: R = 100 kohm, C = 0.4 + 0.9 + 0.3 = 1.6 pF; gain 10,
#            p2 = 1/(2 pi R C) = 994.7 kHz
#   T(0) = 100 * 10 = 1000 (60.00 dB); |T(f)| = 1 at f = 785.0 kHz
#   pm = 180 - atan(785.0 kHz / 1 kHz) - atan(785.0 kHz / 994.7 kHz) = 180 - 89.927 - 38.279 = 51.79 deg
#   Neglected: Rpdb in series with Cw3 (omega Rpdb Cw3 = 5e-5 at 785 kHz); X4 (no current: v(s, g) = 0 at DC)
#   turns the ripple on xpd_pdb into GM Rpdb Cw3 = 0.001 pF on G (0.06% of 1.6 pF). Cw4 (VREF to VSS) is off the loop.
#   Without Cw1..Cw3, C = 0.7 pF: p2 = 2.274 MHz, pm = 67.90 deg, so the case tells the wiring's count by 16 deg.
P2_WIRED_HZ = 994.7e3
F0DB_WIRED_HZ_HAND = 785.0e3
PM_WIRED_DEG_HAND = 51.79
PM_UNWIRED_DEG = 67.90
M3_KIND = "sg13_lv_pmos with drain on VREF and source on VDD"

# Hand calculation of tests/cases/loop/folded.spice (values from the file):
#   G, p1: driving side R2 = 2 Mohm || C2 = 99.155 pF; gate side M3 and M4, each RG = 4 Mohm || CG = 30 pF. One node:
#          R_G = 2 Mohm || 2 Mohm = 1 Mohm, C_G = 99.155 + 60 = 159.155 pF; p1 = 1/(2 pi R_G C_G) = 1000.0 Hz
#   F, p2: MNCA in common gate, GMC = 100 uS; CF = 10 pF and nothing else on F, so all of M4's current reaches G:
#          p2 = GMC/(2 pi CF) = 1.5915 MHz
#   T(0) = GM4 R_G = 1 mS * 1 Mohm = 1000 (60.00 dB); |T(f)| = 1 at f = 876.05 kHz
#   pm = 180 - atan(876.05 kHz / 1 kHz) - atan(876.05 kHz / 1.5915 MHz) = 180 - 89.935 - 28.830 = 61.24 deg
#   MSG0 and MPG carry no current: v(S, GS1) = v(VDD, PDB) = 0. Without the gate side (R_G = 2 Mohm, C_G = 99.155 pF):
#   T(0) = 2000, p1 = 802.6 Hz, pm = 51.69 deg, so the case tells whether the gate side is counted, by 9.5 deg.
P2_FOLDED_HZ = 1.5915e6
F0DB_FOLDED_HZ_HAND = 876.05e3
PM_FOLDED_DEG_HAND = 61.24
PM_FOLDED_DRIVE_ONLY_DEG = 51.69


def measure_case(tmp_path: Path, name: str, header: str = HEADER, order: str = "as written") -> dict:
    text = (CASES / name).read_text()
    return loopgain.measure(text if order == "as written" else reversed_body(text), header, tmp_path)


def reversed_body(text: str) -> str:
    """text with cwr_bandgap's lines in reverse order: what the bench finds must not hang on the netlist's order."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt cwr_bandgap "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return "\n".join(lines[:start + 1] + lines[start + 1:end][::-1] + lines[end:]) + "\n"


def crossing_hz(t0: float, p1_hz: float, p2_hz: float) -> float:
    """|T| = 1 for T0 / ((1 + jf/p1)(1 + jf/p2)): (1 + (f/p1)^2)(1 + (f/p2)^2) = T0^2, a quadratic in f^2."""
    a, b, c = 1 / (p1_hz * p2_hz)**2, 1 / p1_hz**2 + 1 / p2_hz**2, 1 - t0**2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def phase_margin_deg(f_hz: float, p1_hz: float, p2_hz: float) -> float:
    return 180 - math.degrees(math.atan(f_hz / p1_hz)) - math.degrees(math.atan(f_hz / p2_hz))


@pytest.mark.parametrize("p2_hz, f0db_hz, pm_deg", [(P2_HZ, F0DB_HZ_HAND, PM_DEG_HAND),
                                                    (P2_WIRED_HZ, F0DB_WIRED_HZ_HAND, PM_WIRED_DEG_HAND),
                                                    (P2_FOLDED_HZ, F0DB_FOLDED_HZ_HAND, PM_FOLDED_DEG_HAND)])
def test_hand_calculation_itself(p2_hz, f0db_hz, pm_deg):
    """The written-out numbers above agree with their own formulas."""
    assert crossing_hz(T0_HAND, P1_HZ, p2_hz) == pytest.approx(f0db_hz, rel=1e-4)
    assert phase_margin_deg(f0db_hz, P1_HZ, p2_hz) == pytest.approx(pm_deg, abs=0.01)


def test_wired_hand_calculation_values():
    """p2 from the file's values, and the margin without the wiring capacitors, as written above."""
    r_ohm = 1 / (1 / 200e3 + 1 / (600e3 / 3))
    assert 1 / (2 * math.pi * r_ohm * (0.4e-12 + 0.9e-12 + 3 * 0.1e-12)) == pytest.approx(P2_WIRED_HZ, rel=1e-4)
    p2_unwired_hz = 1 / (2 * math.pi * r_ohm * (0.4e-12 + 3 * 0.1e-12))
    unwired_pm = phase_margin_deg(crossing_hz(T0_HAND, P1_HZ, p2_unwired_hz), P1_HZ, p2_unwired_hz)
    assert unwired_pm == pytest.approx(PM_UNWIRED_DEG, abs=0.01)


def test_folded_hand_calculation_values():
    """T(0), p1 and p2 from the file's values, and the margin without the gate side, as written above."""
    r_g_ohm = 1 / (1 / 2e6 + 2 / 4e6)
    assert 1e-3 * r_g_ohm == pytest.approx(T0_HAND, rel=1e-9)
    assert 1 / (2 * math.pi * r_g_ohm * (99.155e-12 + 2 * 30e-12)) == pytest.approx(P1_HZ, rel=1e-4)
    assert 100e-6 / (2 * math.pi * 10e-12) == pytest.approx(P2_FOLDED_HZ, rel=1e-4)
    p1_drive_hz = 1 / (2 * math.pi * 2e6 * 99.155e-12)
    drive_pm = phase_margin_deg(crossing_hz(1e-3 * 2e6, p1_drive_hz, P2_FOLDED_HZ), p1_drive_hz, P2_FOLDED_HZ)
    assert drive_pm == pytest.approx(PM_FOLDED_DRIVE_ONLY_DEG, abs=0.01)


@pytest.mark.parametrize("case", ["two_pole.spice", "two_pole_flat.spice"])
def test_two_pole_against_hand_calculation(tmp_path, case):
    """Hierarchical (gate behind a pin) and flat (gate in cwr_bandgap, as extracted): pm within 2 deg, gain 0.5 dB."""
    figures = measure_case(tmp_path, case)
    assert abs(figures["pm_deg"] - PM_DEG_HAND) <= 2.0, figures
    assert abs(figures["gain_db"] - GAIN_DB_HAND) <= 0.5, figures
    assert figures["f_0db_hz"] == pytest.approx(F0DB_HZ_HAND, rel=0.02)
    assert figures["crossings"] == 1
    moved = (["pin G of XS1 (cwr_stage1: 1 MOS gate)", "pin G of XMIR (cwr_mirror: 1 MOS gate)"]
             if case == "two_pole.spice" else ["gate of XM1", "gate of XM3"])
    assert figures["moved"] == moved
    assert figures["driving"] == ["G2", "R2", "C2"]
    assert (figures["net"], figures["taken"]) == ("G", "")


@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("case, net", [("flat_wired.spice", "G"), ("flat_wired_net17.spice", "net17")])
def test_flat_wired_against_hand_calculation(tmp_path, case, net, order):
    """Flat as extracted, wiring capacitors on G: pm within 2 deg of the hand 51.79 deg (67.90 deg without them).

    The gates (X0, X1, X3) move; X4's drain and Cw1..Cw3 stay on G; Cw0 (on A) and Cw4 (on VREF) are not on G.
    With G named net17 the M3 units' gates find it: the same figures, and a line saying which net was taken.
    """
    figures = measure_case(tmp_path, case, order=order)
    assert abs(figures["pm_deg"] - PM_WIRED_DEG_HAND) <= 2.0, figures
    assert abs(figures["gain_db"] - GAIN_DB_HAND) <= 0.5, figures
    assert figures["f_0db_hz"] == pytest.approx(F0DB_WIRED_HZ_HAND, rel=0.02)
    assert figures["crossings"] == 1
    assert sorted(figures["moved"]) == ["gate of X0", "gate of X1", "gate of X3"]
    assert sorted(figures["driving"]) == ["C2", "Cw1", "Cw2", "Cw3", "G2", "R2", "drain of X4"]
    assert figures["net"] == net
    taken = "" if net == "G" else f"net net17 taken as G: the gate net of the mirror's M3 units X1, X3 ({M3_KIND})"
    assert figures["taken"] == taken


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_folded_against_hand_calculation(tmp_path, order):
    """Shaped like the folded block: pm within 2 deg of the hand 61.24 deg (51.69 deg without the gate side), gain
    within 0.1 dB. XMIR's pin G (gates only) moves; XAMP's, XSU's and XPD's (drains only), R2 and C2 stay on G."""
    figures = measure_case(tmp_path, "folded.spice", order=order)
    assert abs(figures["pm_deg"] - PM_FOLDED_DEG_HAND) <= 2.0, figures
    assert abs(figures["gain_db"] - GAIN_DB_HAND) <= 0.1, figures
    assert figures["f_0db_hz"] == pytest.approx(F0DB_FOLDED_HZ_HAND, rel=0.02)
    assert figures["crossings"] == 1
    assert figures["moved"] == ["pin G of XMIR (cwr_mirror: 2 MOS gates)"]
    assert sorted(figures["driving"]) == ["C2", "R2", "pin G of XAMP (cwr_amp)", "pin G of XPD (cwr_pd)",
                                          "pin G of XSU (cwr_startup)"]
    assert (figures["net"], figures["taken"]) == ("G", "")


def test_hierarchical_g_renamed_is_found(tmp_path):
    """G named GX on the schematic: the M3 behind XMIR's pin names it; the same figures as two_pole.spice."""
    figures = measure_case(tmp_path, "two_pole_gx.spice")
    assert abs(figures["pm_deg"] - PM_DEG_HAND) <= 2.0, figures
    assert figures["moved"] == ["pin G of XS1 (cwr_stage1: 1 MOS gate)", "pin G of XMIR (cwr_mirror: 1 MOS gate)"]
    assert figures["taken"] == f"net GX taken as G: the gate net of the mirror's M3 units XMIR/XM3 ({M3_KIND})"


def test_two_pole_single_injection_would_be_wrong(tmp_path):
    """The case discriminates: the voltage injection's own ratio -v(G)/v(G_GATES) is 6 dB off at 1 Hz."""
    measure_case(tmp_path, "two_pole.spice")
    _, a, _ = loopgain.read_sweep(tmp_path / "loop" / loopgain.V_DATA)
    t_v = -a[0] / (a[0] - 1)          # v(G_GATES) = v(G) - 1 in the voltage injection
    assert 20 * math.log10(abs(t_v)) == pytest.approx(SINGLE_INJECTION_DB, abs=0.05)


def test_header_seed_goes_to_the_runner(tmp_path):
    """The header's .option seed=7 leaves the header and is the one seed line of the deck, written by the runner."""
    measure_case(tmp_path, "two_pole.spice")
    deck = (tmp_path / "loop" / "deck.sp").read_text()
    assert [l for l in deck.splitlines() if l.lower().startswith(".option")] == [".option seed=7"]


def test_garbled_seed_fails():
    with pytest.raises(InputError, match="seed 'x1' is not a whole number"):
        loopgain.split_seed(".option seed=x1\n")


def probe_runs(y: np.ndarray) -> tuple:
    """A, B, C, D of Tian's probe on a linear two-port: the network draws y @ (v(G), v(G_GATES)) from the two nodes."""
    def solve(v_probe, i_probe):
        # unknowns v(G), v(G_GATES), i(Vtian); KCL at G and G_GATES, then v(G) - v(G_GATES) = v_probe
        m = np.array([[y[0, 0], y[0, 1], 1], [y[1, 0], y[1, 1], -1], [1, -1, 0]], complex)
        return np.linalg.solve(m, np.array([i_probe, 0, v_probe], complex))
    (a, _, b), (c, _, d) = solve(1, 0), solve(0, 1)
    return a, b, c, d


def test_tian_formula_on_two_ports():
    """Unilateral: T = gm/(Y_drive + Y_gates), both sides' loading. Bilateral: the same T with the probe turned round."""
    y_drive, y_gates, gm = 5e-6 + 2e-6j, 5e-6 + 3e-6j, 1e-2 - 4e-3j
    t = loopgain.tian(*probe_runs(np.array([[y_drive, gm], [0, y_gates]])))
    assert t == pytest.approx(gm / (y_drive + y_gates), rel=1e-9)
    bilateral = np.array([[3e-6 + 1e-6j, 2e-3], [-4e-4 + 1e-5j, 7e-6 - 2e-6j]])
    turned = bilateral[::-1, ::-1]
    assert loopgain.tian(*probe_runs(bilateral)) == pytest.approx(loopgain.tian(*probe_runs(turned)), rel=1e-9)


# --- the crossing picked: the least phase margin over every 0 dB crossing ----------------------------------------

def synthetic(points_db, points_deg, per_decade=200):
    """T on 1 Hz .. 100 MHz from |T| (dB) and phase (deg), each piecewise linear in log10(f)."""
    u = np.linspace(0, 8, 8 * per_decade + 1)
    mag_db = np.interp(u, *zip(*points_db))
    phase = np.interp(u, *zip(*points_deg))
    return 10**u, 10**(mag_db / 20) * np.exp(1j * np.radians(phase))


# |T|: 40 dB at 1 Hz, down through 0 dB at 10^2.5 Hz, up through it at 10^3.5, down again at 10^4.5.
THREE_CROSSINGS_DB = [(0, 40), (2, 10), (3, -10), (4, 10), (5, -10), (8, -60)]


@pytest.mark.parametrize("first_deg, last_deg, pm_deg, f_hz", [
    (-150, -100, 30, 10**2.5),     # the first crossing has the least margin
    (-100, -150, 30, 10**4.5),     # the last one has
])
def test_least_margin_of_three_crossings_both_orders(first_deg, last_deg, pm_deg, f_hz):
    f, t = synthetic(THREE_CROSSINGS_DB, [(0, 0), (2.5, first_deg), (4.5, last_deg), (8, last_deg)])
    figures = loopgain.margin(f, t)
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=0.1)
    assert figures["f_0db_hz"] == pytest.approx(f_hz, rel=0.01)
    assert figures["gain_db"] == pytest.approx(40, abs=1e-9)


def test_margin_of_the_analytic_two_pole():
    """margin() alone on the hand case's T(s), 40 points a decade as in the deck."""
    f = np.logspace(0, 8, 8 * loopgain.POINTS_PER_DECADE + 1)
    t = T0_HAND / ((1 + 1j * f / P1_HZ) * (1 + 1j * f / P2_HZ))
    figures = loopgain.margin(f, t)
    assert figures["pm_deg"] == pytest.approx(PM_DEG_HAND, abs=0.05)
    assert figures["f_0db_hz"] == pytest.approx(F0DB_HZ_HAND, rel=0.002)


def test_phase_past_minus_180_is_a_negative_margin():
    """Three poles at 1 kHz: the phase runs past -180 deg before 0 dB; the margin is negative, not wrapped to +."""
    f = np.logspace(0, 8, 321)
    t = 1000 / (1 + 1j * f / 1e3)**3
    figures = loopgain.margin(f, t)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(1000**(2 / 3) - 1))), abs=0.2)
    assert figures["pm_deg"] < 0


# --- just past each limit ----------------------------------------------------------------------------------------

def two_pole_t(phase0_deg=0.0, t0=T0_HAND, p2_hz=P2_HZ):
    f = np.logspace(0, 8, 321)
    return f, t0 * np.exp(1j * math.radians(phase0_deg)) / ((1 + 1j * f / P1_HZ) * (1 + 1j * f / p2_hz))


def test_dc_phase_just_inside_passes():
    assert loopgain.margin(*two_pole_t(phase0_deg=-89.5))["pm_deg"] == pytest.approx(PM_DEG_HAND - 89.5, abs=0.3)


def test_dc_phase_just_past_fails():
    with pytest.raises(SimulationError, match="not positive, so not negative feedback"):
        loopgain.margin(*two_pole_t(phase0_deg=-90.5))


def test_dc_gain_just_above_0db_passes():
    f, t = two_pole_t(t0=10**(0.01 / 20))
    assert loopgain.margin(f, t)["gain_db"] == pytest.approx(0.01, abs=1e-3)


def test_dc_gain_just_below_0db_fails():
    with pytest.raises(SimulationError, match="never crosses 0 dB"):
        loopgain.margin(*two_pole_t(t0=10**(-0.01 / 20)))


def test_gain_just_below_0db_at_the_top_passes():
    f = np.logspace(0, 8, 321)
    t = 10**(np.interp(np.log10(f), [0, 8], [40, -0.01]) / 20) + 0j
    assert loopgain.margin(f, t)["f_0db_hz"] == pytest.approx(1e8, rel=0.01)


def test_gain_just_above_0db_at_the_top_fails():
    f = np.logspace(0, 8, 321)
    t = 10**(np.interp(np.log10(f), [0, 8], [40, 0.01]) / 20) + 0j
    with pytest.raises(SimulationError, match="a 0 dB crossing lies past the sweep"):
        loopgain.margin(f, t)


# --- missing or garbled input: each fails with one line naming the cause -----------------------------------------

@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("case, message", [
    ("mixed_pin.spice", "net G of cwr_bandgap: pin G of XS1 (cwr_stage1) reaches MOS gates (gate of XM1 in "
                        "cwr_stage1, 1 in all) and also drain of XM2 in cwr_stage1: its gates can't move alone"),
    ("flat_no_m3.spice", f"cwr_bandgap has no {M3_KIND} (the mirror's M3): net G can't be found by its devices"),
    ("flat_two_gates.spice", f"the mirror's M3 units ({M3_KIND}) have their gates on 2 nets, not one "
                             f"(G: X1; net17: X3)"),
    ("flat_g_open.spice", f"net G of cwr_bandgap is not the mirror's gate: the mirror's M3 units X1, X3 ({M3_KIND}) "
                          f"have their gates on net17"),
    ("mirror_inner_gate.spice", f"the gate of XMIR/XM3, the mirror's M3 ({M3_KIND}), is on a net inside a "
                                f"subcircuit, not a net of cwr_bandgap: it can't be broken"),
])
def test_netlist_faults(tmp_path, case, message, order):
    """Each fault, with cwr_bandgap's lines in either order: one line naming the cause, refused before any run."""
    with pytest.raises(InputError) as caught:
        measure_case(tmp_path, case, order=order)
    assert str(caught.value) == message
    assert not (tmp_path / "loop").exists()


@pytest.mark.parametrize("old, new, message", [
    ("X3 VREF G VDD VDD sg13_lv_pmos", "X3 VREF G VDD sg13_lv_pmos", "X3 (sg13_lv_pmos) has 3 nodes, not d g s b"),
    ("X2 VDD VDD VDD VDD sg13_lv_pmos", "X2 VDD VDD VDD sg13_lv_pmos", "X2 (sg13_lv_pmos) has 3 nodes, not d g s b"),
    ("X2 VDD VDD VDD VDD sg13_lv_pmos ad=1.955p pd=12.18u as=0 ps=0 w=5.75u l=20u pre_layout=0", "X2",
     "garbled instance line in the netlist: 'X2'"),
])
def test_garbled_device_line_fails(tmp_path, old, new, message):
    """A device line short of nodes or of its model fails, on G (X3) or off it (the dummy X2)."""
    assert_flat_wired_edit_fails(tmp_path, old, new, message)


def assert_flat_wired_edit_fails(tmp_path, old, new, message):
    """flat_wired.spice with one edit: an InputError of exactly that message, and no run folder made."""
    text = (CASES / "flat_wired.spice").read_text()
    assert old in text
    with pytest.raises(InputError) as caught:
        loopgain.measure(text.replace(old, new), HEADER, tmp_path)
    assert str(caught.value) == message
    assert not (tmp_path / "loop").exists()


def test_garbled_device_line_in_a_subcircuit_fails(tmp_path):
    text = (CASES / "two_pole.spice").read_text()
    old = "XM3 VREF G VDD VDD sg13_lv_pmos"
    assert old in text
    with pytest.raises(InputError, match=r"^XM3 \(sg13_lv_pmos\) has 2 nodes, not d g s b$"):
        loopgain.measure(text.replace(old, "XM3 VREF G sg13_lv_pmos"), HEADER, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    (".subckt cwr_bandgap VDD VSS PD VREF", ".subckt cwr_bandgap VDD VSS PD VOUT",
     f"cwr_bandgap has no port VREF: the mirror's M3 ({M3_KIND}) can't be found"),
    ("VREF G VDD VDD sg13_lv_pmos", "VREF PD VDD VDD sg13_lv_pmos",
     f"the mirror's M3 units X1, X3 ({M3_KIND}) have their gates on PD, a port of cwr_bandgap: the loop bench breaks "
     f"an inner net"),
])
def test_ports_fault(tmp_path, old, new, message):
    assert_flat_wired_edit_fails(tmp_path, old, new, message)


def test_no_cwr_bandgap(tmp_path):
    text = (CASES / "two_pole.spice").read_text().replace("cwr_bandgap", "cwr_other")
    with pytest.raises(InputError, match="defines no subcircuit cwr_bandgap"):
        loopgain.measure(text, HEADER, tmp_path)


def test_ngspice_error_names_folder_and_cause(tmp_path):
    """No .param cload in the header: ngspice stops; the message names the run folder and the undefined parameter."""
    with pytest.raises(SimulationError) as caught:
        measure_case(tmp_path, "two_pole.spice", header=(CASES / "header_no_cload.spice").read_text())
    message = str(caught.value)
    assert str(tmp_path / "loop") in message and "Undefined parameter [cload]" in message
    assert "\n" not in message


def test_positive_feedback_run_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"loop gain at 1 Hz is -1000.*not positive"):
        measure_case(tmp_path, "two_pole_positive.spice")


@pytest.mark.parametrize("garble, message", [
    (lambda rows: [" ".join(r.split()[:3]) for r in rows], "columns"),            # i(vtian) not written
    (lambda rows: rows[:1], "no data rows"),
    (lambda rows: rows[:3] + [rows[3].replace("e+", "x+", 1)] + rows[4:], "an unparsed value"),
    (lambda rows: rows[:3] + [rows[3].split()[0] + " nan" + " 0" * 3] + rows[4:], "not finite"),
    (lambda rows: rows[:3] + [" ".join(rows[3].split()[:4])] + rows[4:], "line 4 has not 5 columns"),
])
def test_garbled_sweep_file_fails(tmp_path, garble, message):
    """A sweep that lacks a vector or a value gives no figure: read_sweep fails, naming the file."""
    measure_case(tmp_path, "two_pole.spice")
    path = tmp_path / "loop" / loopgain.I_DATA
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(SimulationError, match=message) as caught:
        loopgain.read_sweep(path)
    assert str(path) in str(caught.value)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no sweep"):
        loopgain.read_sweep(tmp_path / "loop_i.dat")


# --- the command as signoff runs it ------------------------------------------------------------------------------

def run_module(tmp_path: Path, netlist: Path, header: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "culwakeref.loopgain"], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def figure_lines(stdout: str) -> list[str]:
    return [l for l in stdout.splitlines() if l.startswith(("pm_deg =", "gain_db ="))]


def test_command_prints_both_figures(tmp_path):
    run = run_module(tmp_path, CASES / "two_pole.spice", CASES / "header.spice")
    assert run.returncode == 0, run.stderr
    lines = figure_lines(run.stdout)
    assert [l.split(" = ")[0] for l in lines] == ["pm_deg", "gain_db"]
    assert abs(float(lines[0].split(" = ")[1]) - PM_DEG_HAND) <= 2.0
    assert "taken as G" not in run.stdout


def test_command_says_which_net_was_taken_as_g(tmp_path):
    run = run_module(tmp_path, CASES / "flat_wired_net17.spice", CASES / "header.spice")
    assert run.returncode == 0, run.stderr
    assert [l for l in run.stdout.splitlines() if "taken as G" in l] == [
        f"loop: net net17 taken as G: the gate net of the mirror's M3 units X1, X3 ({M3_KIND})"]
    assert abs(float(figure_lines(run.stdout)[0].split(" = ")[1]) - PM_WIRED_DEG_HAND) <= 2.0


def test_command_failure_prints_no_figure_and_one_line(tmp_path):
    run = run_module(tmp_path, CASES / "mixed_pin.spice", CASES / "header.spice")
    assert run.returncode == 2
    assert figure_lines(run.stdout) == []
    assert len(run.stderr.strip().splitlines()) == 1 and "drain of XM2" in run.stderr


def test_command_without_signoff_variables_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loopgain.main([]) == 2
    assert "$SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_command_missing_netlist_file_fails(tmp_path, capsys):
    code = loopgain.main(["--netlist", str(tmp_path / "none.spice"), "--header", str(CASES / "header.spice"),
                          "--dir", str(tmp_path)])
    assert code == 2 and "none.spice is missing" in capsys.readouterr().err


# --- the real schematic ------------------------------------------------------------------------------------------

VIEWS = ROOT / "build" / "views"
CELLS = ("cwr_npn_cc", "cwr_rppd_array", "cwr_mirror", "cwr_amp", "cwr_startup", "cwr_pd", "cwr_bandgap")


def schematic_header(vdd_v: float, temp_c: float) -> str:
    """signoff's header at tt (read off a scratch run: the corner libraries, seed, .temp, .params, the sized VREF)."""
    models = pdk_root() / KIT_NAME / "libs.tech" / "ngspice" / "models"
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    return "\n".join([f"* tt temp={temp_c} vdd={vdd_v}", *[f".lib {models / f} {s}" for f, s in libs],
                      ".option seed=1", f".temp {temp_c}", f".param vdd={vdd_v}", ".param cload=2e-12",
                      f'.include "{VIEWS / "cwr_bandgap_sized.spice"}"']) + "\n"


def test_real_schematic_tt_1v2_27c(tmp_path):
    """cwr_bandgap from build/views at tt, 1.2 V, 27 C: both figures printed and finite.

    Only the figures' presence and the break are held here; the design's own figures at every corner are signoff's
    pm row (docs/benches.md).
    """
    missing = [c for c in CELLS if not (VIEWS / f"{c}.spice").is_file()]
    if missing or not (VIEWS / "cwr_bandgap_sized.spice").is_file():
        pytest.fail(f"build/views lacks {missing or 'cwr_bandgap_sized.spice'}: run `make views` first")
    netlist = "\n".join((VIEWS / f"{c}.spice").read_text() for c in CELLS)
    figures = loopgain.measure(netlist, schematic_header(1.2, 27.0), tmp_path)
    assert math.isfinite(figures["pm_deg"]) and math.isfinite(figures["gain_db"]), figures
    assert figures["moved"] == ["pin G of XMIR (cwr_mirror: 3 MOS gates)"]
    assert figures["driving"] == ["pin G of XAMP (cwr_amp)", "pin G of XPD (cwr_pd)"]
    assert (figures["net"], figures["taken"]) == ("G", "")      # XMIR/XM3's gate, through the pin
    print(f"real schematic, tt 1.2 V 27 C: pm_deg = {figures['pm_deg']:.3f}, gain_db = {figures['gain_db']:.3f}, "
          f"0 dB at {figures['f_0db_hz']:.4g} Hz")
