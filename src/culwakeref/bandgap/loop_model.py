"""The loop's small-signal model for the phase-margin prediction: T(s) of the core, the amplifier and the follower
onto G, and the phase margin where |T| crosses 1 (the loop bench's definition, culwakeref.loopgain.margin).

The loop is broken at the mirror gates (net G), as the loop bench breaks it. With v_G on the gates:

    T(s) = K(s) A(s) a_G(s)

- Core, K(s) = (v_B - v_A) / (-v_G). M1 and M2 each drive (gm_M - s C_dg,M) v_G into A and B: C_dg,M is the drain
  current's capacitive part (a right-half-plane zero at gm_M / C_dg,M). A and B are joined by C_AB, the pair's gate
  capacitance through the tail node T, which follows the common mode of A and B by alpha_T:
      Y_A = G_A + s C_A,   Y_B = G_1 + y_Q2 / (1 + R0 y_Q2) + s C_B,   y_Q2 = g_Q2 + s C_Q2,
      K(s) = (gm_M - s C_dg,M) (Y_A - Y_B) / (Y_A Y_B + s C_AB (Y_A + Y_B)).
- Amplifier, A(s) = v_X / (v_B - v_A). Each input device gives (gm_I - s C_dg,I) / 2 per volt of (v_B - v_A); the
  D side returns to X through the level-shifted mirror (D -> MF2 -> M -> MLX):
      a_M = (gm_F2 + s C_gs,F2) / (gm_F2 + g_F2 + s (C_M + C_gs,F2)),
      M(s) = (gm_L - s C_dg,L) a_M / (Y_D + (gm_L - s C_dg,L) a_M),
      Y_D = g_D + s C_D,par + s C_D / (1 + s R_Z C_D),   Y_X = g_X + s C_X,par + s C_X / (1 + s R_X C_X),
      A(s) = (gm_I - s C_dg,I) / 2 (1 + M(s)) / Y_X.
- Follower onto G, a_G(s) = (gm_F + s C_gs,F) / (gm_F + g_F + s (C_G + C_gs,F)), C_G the mirror's gates.

The folded amplifier (FoldedAmpParams, issue 20) drives G itself: T(s) = K(s) A_F(s), with
    A_F(s) = v_G / (v_B - v_A) = (gm_I - s C_dg,I) a_F(s) (1 + a_N(s)) / 2 / Y_G(s),
    a_F = gm_CA / (gm_CA + s C_FA),   a_N = gm_MB / (gm_MB + s C_N),   Y_G = 1 / R_out + s C_G.
Each input device's (gm_I - s C_dg,I) / 2 per volt of (v_B - v_A) reaches G through its cascode (the fold node's
pole a_F); the B side's through the NMOS mirror as well (node N's pole a_N): (1 + a_N) / 2 is the mirror's
pole-zero doublet, a pole at gm_MB / C_N and a zero at twice it.

Each factor is a ratio of polynomials in s, so that its poles and zeros can be printed. Every element is checked:
finite, conductances and capacitances not negative, each gm positive.
"""
import math
from dataclasses import dataclass, fields

import numpy as np
from numpy.polynomial import Polynomial

from culwakeref import loopgain
from culwakeref.errors import InputError
from culwakeref.ngspice import SimulationError

F_START_HZ, F_STOP_HZ = loopgain.F_START_HZ, loopgain.F_STOP_HZ   # the loop bench's sweep
POINTS_PER_DECADE = 400
S = Polynomial([0.0, 1.0])
# Roots are found in s / W_SCALE, so that the coefficients are of one order (C in pF, s in Mrad/s).
W_SCALE = 2 * math.pi * 1e6


def _check(part) -> None:
    """Every field finite and not negative; the fields named gm_* positive."""
    for f in fields(part):
        value = getattr(part, f.name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise InputError(f"loop model, {type(part).__name__}.{f.name} = {value!r}: not a finite number")
        if f.name.startswith("gm_") and not value > 0:
            raise InputError(f"loop model, {type(part).__name__}.{f.name} = {value!r}: a transconductance must be "
                             "positive")
        if value < 0:
            raise InputError(f"loop model, {type(part).__name__}.{f.name} = {value!r}: negative")


@dataclass(frozen=True)
class CoreNodes:
    """Nodes A and B (siemens, farads, ohms)."""
    gm_m: float       # gm of M1 (= M2)
    c_dg_m: float     # M1's drain current per volt on G, capacitive part
    g_a: float        # 1/R1a + dI_Q1/dV_BE
    c_a: float        # A to ground: Q1's array, M1's drain, the pair's gate less its share to T
    g_1: float        # 1/R1b
    r0: float
    g_q2: float       # dI_Q2/dV_BE
    c_q2: float       # Q2's array
    c_b: float        # B to ground: M2's drain, the pair's gate less its share to T
    c_ab: float       # alpha_T C_gs,I / 2, A to B

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class Amplifier:
    gm_i: float       # each input device
    c_dg_i: float
    gm_l: float       # each load
    c_dg_l: float
    g_x: float        # gds of MIA and MLX
    c_x: float        # C_X in series with R_X, X to VDD
    r_x: float
    c_xp: float       # X's own: drains, the follower's gate
    g_d: float        # gds of MIB and MLD
    c_d: float        # C_D in series with R_Z, D to VDD
    r_z: float
    c_dp: float       # D's own
    gm_f2: float      # MF2, D -> M
    g_f2: float       # gmb + gds of MF2, gds of its sink
    c_gs_f2: float
    c_m: float        # M: both loads' gates, the sink's drain

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class Follower:
    gm_f: float       # MF, X -> G
    g_f: float        # gmb + gds of MF, gds of its sink
    c_gs_f: float
    c_g: float        # G: the mirror's gates, the sink's drain

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class FoldedOutput:
    """The folded amplifier onto G (siemens, farads)."""
    gm_i: float       # each input device, MIA and MIB
    c_dg_i: float
    gm_ca: float      # the PMOS cascode, MPCA (FA -> G) and MPCB (FB -> N)
    c_fa: float       # FA (and FB): the fold source's and the pair's drains, the cascode's source
    gm_mb: float      # MNMB, the NMOS mirror's diode side
    c_n: float        # N: the mirror's gates, the drains of MPCB and MNCB
    g_out: float      # 1 / R_out at G
    c_g: float        # G: every gate on G and every drain on it

    def __post_init__(self):
        _check(self)


@dataclass(frozen=True)
class Rational:
    """num(s) / den(s)."""
    num: Polynomial
    den: Polynomial

    def __mul__(self, other: "Rational") -> "Rational":
        return Rational(self.num * other.num, self.den * other.den)

    def at(self, freq_hz) -> np.ndarray:
        s = 2j * np.pi * np.asarray(freq_hz, float)
        return self.num(s) / self.den(s)

    @property
    def dc(self) -> float:
        return float(self.num.coef[0] / self.den.coef[0])

    def zeros_hz(self) -> np.ndarray:
        return _roots_hz(self.num)

    def poles_hz(self) -> np.ndarray:
        return _roots_hz(self.den)


def _roots_hz(poly: Polynomial) -> np.ndarray:
    """Roots of poly in s, as -root / (2 pi): a positive real value is a left-half-plane root."""
    scaled = Polynomial(poly.coef * W_SCALE ** np.arange(len(poly.coef))).trim()
    if scaled.degree() < 1:
        return np.array([])
    return np.sort_complex(-scaled.roots() * W_SCALE / (2 * math.pi))


def describe(roots_hz: np.ndarray) -> str:
    """'12.3 kHz, 1.2 MHz RHP, 3.4 MHz Q 0.8', or 'none': a complex pair once, by its magnitude and Q."""
    out = []
    for r in roots_hz:
        if abs(r.imag) > 1e-6 * abs(r):
            if r.imag < 0:
                continue
            text = f"{_hz(abs(r))} Q {abs(r) / (2 * abs(r.real)):.2g}"
        else:
            text = _hz(abs(r.real))
        out.append(text + (" RHP" if r.real < 0 else ""))
    return ", ".join(out) or "none"


def _hz(f: float) -> str:
    f = abs(f)
    div, unit = (1e6, "MHz") if f >= 1e6 else (1e3, "kHz") if f >= 1e3 else (1.0, "Hz")
    return f"{f / div:.3g} {unit}"


def core_k(c: CoreNodes) -> Rational:
    """K(s), numerator and denominator multiplied by (1 + R0 y_Q2)."""
    y_a = Polynomial([c.g_a, c.c_a])
    y_q = Polynomial([c.g_q2, c.c_q2])
    q = 1 + c.r0 * y_q
    n_b = Polynomial([c.g_1, c.c_b]) * q + y_q            # Y_B (1 + R0 y_Q2)
    num = Polynomial([c.gm_m, -c.c_dg_m]) * (y_a * q - n_b)
    den = y_a * n_b + S * c.c_ab * (y_a * q + n_b)
    return Rational(num, den)


def amplifier(a: Amplifier) -> Rational:
    """A(s) = (gm_I - s C_dg,I)/2 (1 + M(s)) / Y_X, every part a ratio of polynomials."""
    g_i = Polynomial([a.gm_i, -a.c_dg_i]) / 2
    g_l = Polynomial([a.gm_l, -a.c_dg_l])
    n_am = Polynomial([a.gm_f2, a.c_gs_f2])
    d_am = Polynomial([a.gm_f2 + a.g_f2, a.c_m + a.c_gs_f2])
    q_d = Polynomial([1.0, a.r_z * a.c_d])
    p_d = Polynomial([a.g_d, a.c_dp]) * q_d + S * a.c_d    # Y_D q_d
    q_x = Polynomial([1.0, a.r_x * a.c_x])
    p_x = Polynomial([a.g_x, a.c_xp]) * q_x + S * a.c_x    # Y_X q_x
    # 1 + M = (Y_D d_am + 2 g_L n_am) / (Y_D d_am + g_L n_am), each multiplied by q_d.
    num = g_i * (p_d * d_am + 2 * g_l * n_am * q_d) * q_x
    den = (p_d * d_am + g_l * n_am * q_d) * p_x
    return Rational(num, den)


def mirror_follower(a: Amplifier) -> Rational:
    """a_M(s), M over D: printed for its pole."""
    return Rational(Polynomial([a.gm_f2, a.c_gs_f2]), Polynomial([a.gm_f2 + a.g_f2, a.c_m + a.c_gs_f2]))


def follower(f: Follower) -> Rational:
    return Rational(Polynomial([f.gm_f, f.c_gs_f]), Polynomial([f.gm_f + f.g_f, f.c_g + f.c_gs_f]))


def loop(core: CoreNodes, amp: Amplifier, fol: Follower) -> Rational:
    return core_k(core) * amplifier(amp) * follower(fol)


def folded_output(f: FoldedOutput) -> Rational:
    """A_F(s) = (gm_I - s C_dg,I) a_F(s) (1 + a_N(s)) / 2 / Y_G(s); (1 + a_N) / 2 = (2 gm_MB + s C_N) / (2 gm_MB +
    2 s C_N)."""
    num = Polynomial([f.gm_i, -f.c_dg_i]) * f.gm_ca * Polynomial([2 * f.gm_mb, f.c_n])
    den = Polynomial([f.gm_ca, f.c_fa]) * Polynomial([2 * f.gm_mb, 2 * f.c_n]) * Polynomial([f.g_out, f.c_g])
    return Rational(num, den)


def folded_loop(core: CoreNodes, out: FoldedOutput) -> Rational:
    return core_k(core) * folded_output(out)


def frequencies(per_decade: int = POINTS_PER_DECADE) -> np.ndarray:
    decades = math.log10(F_STOP_HZ / F_START_HZ)
    return F_START_HZ * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def margin(t: Rational, per_decade: int = POINTS_PER_DECADE) -> dict:
    """The loop bench's figures of T over the bench's sweep: pm_deg (least over the 0 dB crossings), gain_db at
    1 Hz, f_0db_hz, crossings. A T that is not positive at 1 Hz, never crosses 0 dB, or crosses past 100 MHz is
    refused, as the bench refuses it."""
    freq = frequencies(per_decade)
    try:
        return loopgain.margin(freq, t.at(freq))
    except SimulationError as exc:
        raise InputError(f"loop model: {exc}") from None
