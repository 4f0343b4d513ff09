"""The loop's small-signal model (culwakeref.bandgap.loop_model): the phase margin of stand-ins with known poles
against a hand calculation, each factor against a nodal solution of its own equations, the limits of margin(), and
bad elements. No ngspice run.
"""
import dataclasses
import math

import numpy as np
import pytest

from culwakeref.bandgap import loop_model as lm
from culwakeref.errors import InputError


def rational(num, den) -> lm.Rational:
    return lm.Rational(np.polynomial.Polynomial(num), np.polynomial.Polynomial(den))


def two_pole(t0: float, p1_hz: float, p2_hz: float, z_hz: float | None = None) -> lm.Rational:
    """T0 (1 - s/(2 pi z)) / ((1 + s/(2 pi p1)) (1 + s/(2 pi p2))); z > 0 a right-half-plane zero."""
    w1, w2 = 2 * math.pi * p1_hz, 2 * math.pi * p2_hz
    num = [t0] if z_hz is None else [t0, -t0 / (2 * math.pi * z_hz)]
    return rational(num, [1, 1 / w1 + 1 / w2, 1 / (w1 * w2)])


def hand_two_pole(t0, p1, p2):
    """|T| = 1: (1 + y/p1^2)(1 + y/p2^2) = T0^2 with y = f^2, a quadratic; PM = 180 - atan(f/p1) - atan(f/p2)."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    f_c = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f_c, 180 - math.degrees(math.atan(f_c / p1) + math.atan(f_c / p2))


# --- the phase margin against a hand calculation ---

def test_two_poles_against_hand_calculation():
    # T0 100, poles 1 kHz and 200 kHz: f_c 91.01 kHz, PM 66.16 deg (the second pole takes 24.47 deg of it).
    f_c, pm = hand_two_pole(100, 1e3, 200e3)
    fig = lm.margin(two_pole(100, 1e3, 200e3))
    assert fig["f_0db_hz"] == pytest.approx(f_c, rel=2e-4)
    assert fig["pm_deg"] == pytest.approx(pm, abs=0.02)
    assert fig["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert fig["crossings"] == 1
    assert (f_c, pm) == pytest.approx((91013.3, 66.161), abs=0.05)


@pytest.mark.parametrize("p2", [100e3, 400e3])
def test_a_factor_of_2_in_a_pole_moves_the_margin_by_more_than_the_check(p2):
    """Half or twice the second pole (hand: 52.56 and 76.94 deg) moves the margin by over 10 deg; the code follows
    within 0.02 deg."""
    _, pm = hand_two_pole(100, 1e3, p2)
    assert abs(pm - hand_two_pole(100, 1e3, 200e3)[1]) > 10
    assert lm.margin(two_pole(100, 1e3, p2))["pm_deg"] == pytest.approx(pm, abs=0.02)


def test_a_right_half_plane_zero_takes_phase_a_left_one_gives_it():
    # Zero at 500 kHz: |1 - jf/z| = |1 + jf/z|, so the crossing is the same; the phase differs by 2 atan(f_c/z).
    rhp, lhp = lm.margin(two_pole(100, 1e3, 200e3, 500e3)), lm.margin(two_pole(100, 1e3, 200e3, -500e3))
    assert rhp["f_0db_hz"] == pytest.approx(lhp["f_0db_hz"], rel=1e-6)
    f_c = rhp["f_0db_hz"]
    hand = 180 - math.degrees(math.atan(f_c / 1e3) + math.atan(f_c / 200e3) + math.atan(f_c / 500e3))
    assert rhp["pm_deg"] == pytest.approx(hand, abs=0.02)
    assert lhp["pm_deg"] - rhp["pm_deg"] == pytest.approx(2 * math.degrees(math.atan(f_c / 500e3)), abs=0.02)


# --- each factor against its own equations, solved as written ---

CORE = lm.CoreNodes(gm_m=20e-6, c_dg_m=1.3e-12, g_a=41e-6, c_a=1.2e-12, g_1=2.2e-6, r0=53e3, g_q2=39e-6,
                    c_q2=1.0e-12, c_b=1.1e-12, c_ab=1.1e-12)
AMP = lm.Amplifier(gm_i=5.6e-6, c_dg_i=0.93e-12, gm_l=2.0e-6, c_dg_l=0.53e-12, g_x=73e-9, c_x=4.4e-12, r_x=133e3,
                   c_xp=40e-15, g_d=73e-9, c_d=0.87e-12, r_z=53e3, c_dp=40e-15, gm_f2=56e-6, g_f2=9.2e-6,
                   c_gs_f2=24e-15, c_m=3.0e-12)
FOL = lm.Follower(gm_f=56e-6, g_f=9.2e-6, c_gs_f=24e-15, c_g=11.3e-12)
FREQS = (1.0, 3e3, 170e3, 1e6, 20e6)


@pytest.mark.parametrize("f", FREQS)
def test_core_against_nodes_a_b_qb_solved(f):
    """KCL at A, B and QB with M1 and M2 driving (gm - s C_dg) per volt of -v_G into A and B; K = v_B - v_A."""
    c, s = CORE, 2j * math.pi * f
    drive = c.gm_m - s * c.c_dg_m
    y = np.array([[c.g_a + s * (c.c_a + c.c_ab), -s * c.c_ab, 0],
                  [-s * c.c_ab, c.g_1 + 1 / c.r0 + s * (c.c_b + c.c_ab), -1 / c.r0],
                  [0, -1 / c.r0, 1 / c.r0 + c.g_q2 + s * c.c_q2]])
    v_a, v_b, _ = np.linalg.solve(y, np.array([drive, drive, 0]))
    assert lm.core_k(c).at(f) == pytest.approx(v_b - v_a, rel=1e-9)


def test_core_poles_and_zeros_without_coupling():
    """C_AB = 0, C_Q2 = 0: poles G_A/C_A and G_B/C_B; zeros gm/C_dg (right half plane) and (G_A - G_B)/(C_A - C_B)."""
    c = dataclasses.replace(CORE, c_ab=0.0, c_q2=0.0)
    g_b = c.g_1 + c.g_q2 / (1 + c.r0 * c.g_q2)
    k = lm.core_k(c)
    to_hz = lambda g, cap: g / (2 * math.pi * cap)
    assert sorted(k.poles_hz().real) == pytest.approx(sorted([to_hz(c.g_a, c.c_a), to_hz(g_b, c.c_b)]), rel=1e-6)
    zeros = sorted(k.zeros_hz().real)
    assert zeros == pytest.approx(sorted([-to_hz(c.gm_m, c.c_dg_m), to_hz(c.g_a - g_b, c.c_a - c.c_b)]), rel=1e-6)
    assert k.dc == pytest.approx(c.gm_m * (1 / g_b - 1 / c.g_a), rel=1e-12)


@pytest.mark.parametrize("f", FREQS)
def test_amplifier_against_nodes_x_xc_d_dz_m_solved(f):
    """KCL at X, XC, D, DZ and M for (v_B - v_A) = 1 (v_A = -1/2, v_B = +1/2, T still): A = v_X."""
    a, s = AMP, 2j * math.pi * f
    g_i, g_l = a.gm_i - s * a.c_dg_i, a.gm_l - s * a.c_dg_l
    # unknowns x, xc, d, dz, m; each row: currents leaving the node. MIA draws -g_i/2 from X, MIB +g_i/2 from D;
    # each load pushes -g_l v_M into its drain.
    y = np.array([
        [a.g_x + s * a.c_xp + 1 / a.r_x, -1 / a.r_x, 0, 0, g_l],
        [-1 / a.r_x, 1 / a.r_x + s * a.c_x, 0, 0, 0],
        [0, 0, a.g_d + s * a.c_dp + s * a.c_d, -s * a.c_d, g_l],
        [0, 0, -s * a.c_d, s * a.c_d + 1 / a.r_z, 0],
        [0, 0, -(a.gm_f2 + s * a.c_gs_f2), 0, a.gm_f2 + a.g_f2 + s * (a.c_m + a.c_gs_f2)]])
    rhs = np.array([g_i / 2, 0, -g_i / 2, 0, 0])
    v_x = np.linalg.solve(y, rhs)[0]
    assert lm.amplifier(a).at(f) == pytest.approx(v_x, rel=1e-9)


def test_amplifier_dc_is_gm_over_g_with_the_mirror_whole():
    a = AMP
    a_m = a.gm_f2 / (a.gm_f2 + a.g_f2)
    mirror = a.gm_l * a_m / (a.g_d + a.gm_l * a_m)
    assert lm.amplifier(a).dc == pytest.approx(a.gm_i / 2 * (1 + mirror) / a.g_x, rel=1e-12)


def test_follower_pole_and_gain():
    f = FOL
    g = lm.follower(f)
    assert g.dc == pytest.approx(f.gm_f / (f.gm_f + f.g_f), rel=1e-12)
    assert g.poles_hz().real == pytest.approx([(f.gm_f + f.g_f) / (2 * math.pi * (f.c_g + f.c_gs_f))], rel=1e-9)
    assert g.zeros_hz().real == pytest.approx([f.gm_f / (2 * math.pi * f.c_gs_f)], rel=1e-9)


def test_loop_is_the_product_of_the_factors():
    t = lm.loop(CORE, AMP, FOL)
    for f in FREQS:
        assert t.at(f) == pytest.approx(lm.core_k(CORE).at(f) * lm.amplifier(AMP).at(f) * lm.follower(FOL).at(f),
                                        rel=1e-9)


def test_c_dg_sign_each_device_costs_phase():
    """C_dg of the mirror, the pair and the loads each lower the margin (a right-half-plane zero); with the sign
    swapped (a left-half-plane zero) the margin would rise."""
    base = lm.margin(lm.loop(CORE, AMP, FOL))["pm_deg"]
    for core, amp in ((dataclasses.replace(CORE, c_dg_m=0.0), AMP), (CORE, dataclasses.replace(AMP, c_dg_i=0.0)),
                      (CORE, dataclasses.replace(AMP, c_dg_l=0.0))):
        assert lm.margin(lm.loop(core, amp, FOL))["pm_deg"] > base + 1


def test_describe_names_rhp_and_complex_pairs():
    assert lm.describe(np.array([2.5e3, -1.2e6, 3e6 + 4e6j, 3e6 - 4e6j])) == "2.5 kHz, 1.2 MHz RHP, 5 MHz Q 0.83"
    assert lm.describe(np.array([])) == "none"


# --- the limits of margin(): as the loop bench's ---

def single_pole_crossing_at(f_c: float, p: float = 1e3) -> lm.Rational:
    t0 = math.sqrt((f_c / p) ** 2 + 1)
    return rational([t0], [1, 1 / (2 * math.pi * p)])


def test_crossing_just_inside_100_mhz_accepted():
    fig = lm.margin(single_pole_crossing_at(99.5e6))
    assert fig["f_0db_hz"] == pytest.approx(99.5e6, rel=1e-3)


def test_crossing_just_past_100_mhz_refused():
    with pytest.raises(InputError, match="loop model: .*a 0 dB crossing lies past the sweep"):
        lm.margin(single_pole_crossing_at(100.5e6))


@pytest.mark.parametrize("t0, ok", [(1.001, True), (0.999, False)])
def test_dc_gain_just_above_and_below_0_db(t0, ok):
    t = rational([t0], [1, 1 / (2 * math.pi * 1e3)])
    if ok:
        assert lm.margin(t)["f_0db_hz"] == pytest.approx(1e3 * math.sqrt(t0 ** 2 - 1), rel=2e-3)
    else:
        with pytest.raises(InputError, match="never crosses 0 dB"):
            lm.margin(t)


def test_positive_feedback_at_dc_refused():
    with pytest.raises(InputError, match="not negative feedback at DC"):
        lm.margin(rational([-100], [1, 1 / (2 * math.pi * 1e3)]))


# --- bad elements ---

@pytest.mark.parametrize("part, name", [(CORE, "c_a"), (AMP, "c_m"), (FOL, "c_g"), (CORE, "r0"), (AMP, "g_x")])
def test_just_below_zero_refused_zero_accepted(part, name):
    dataclasses.replace(part, **{name: 0.0})
    with pytest.raises(InputError, match=rf"{type(part).__name__}\.{name} = -1e-18: negative"):
        dataclasses.replace(part, **{name: -1e-18})


@pytest.mark.parametrize("part, name", [(CORE, "gm_m"), (AMP, "gm_i"), (AMP, "gm_f2"), (FOL, "gm_f")])
def test_transconductance_zero_refused(part, name):
    dataclasses.replace(part, **{name: 1e-12})
    with pytest.raises(InputError, match="a transconductance must be positive"):
        dataclasses.replace(part, **{name: 0.0})


@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-12", None, True])
def test_not_a_finite_number_refused(value):
    with pytest.raises(InputError, match=r"CoreNodes\.c_b = .*: not a finite number"):
        dataclasses.replace(CORE, c_b=value)
