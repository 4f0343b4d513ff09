"""npn13G2 and rppd characterisation: V_BE(T, I), ΔV_BE and R(T) from ngspice, for the sizing.

Build (`culwakeref hbt`: 9 runs in build/hbt/runs, then three CSV tables in build/hbt):
- npn13G2, one unit of cwr_npn_cc (Nx = 1, le and we from params), diode-connected (c = b driven by its own
  current source, e and bn at 0): V_BE at 31 unit currents, 1 nA to 1 uA (10 a decade), and -40 to 85 C in
  5 C steps; 31 units in one deck, one `dc temp` run a corner of cornerHBT.lib -> vbe.csv.
- The same 31 units, each current source with an AC current of 1 A: v(c) is the unit's impedance and
  C = Im(1/v) / (2 pi f) its capacitance at 100 kHz (the loop's crossing is 100 to 300 kHz), junctions,
  diffusion and the kit's substrate R-C in all; at -40, 27 and 85 C, one run a corner -> npn_cap.csv. The loop's
  phase-margin model reads it for Q1's and Q2's arrays.
- rppd, the unit segment of cwr_rppd_array (w, l from RppdArrayParams), 1 V across: R at -40, 27 and 85 C;
  one run a corner of cornerRES.lib -> rppd.csv.

Read (`load`): every row of both tables checked, the grid complete. V_BE between table points: a cubic spline
in ln I at each table temperature, then a cubic spline in T. A current, temperature or corner outside the
tables is an InputError, never an extrapolation.
"""
import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from culwakeref import ngspice
from culwakeref.bandgap.params import NPN_LE_UM, NPN_WE_UM, NpnCcParams, RppdArrayParams
from culwakeref.errors import InputError

HBT_CORNERS = ("hbt_typ", "hbt_bcs", "hbt_wcs")
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
TEMP_MIN_C, TEMP_MAX_C, TEMP_STEP_C = -40.0, 85.0, 5.0
TEMPS_C = tuple(TEMP_MIN_C + TEMP_STEP_C * n for n in range(26))
# 1 nA to 1 uA a unit, 10 a decade, written to 5 digits in the deck and the table alike.
I_UNIT_A = tuple(float(f"{1e-9 * 10 ** (n / 10):.4e}") for n in range(31))
I_MIN_A, I_MAX_A = I_UNIT_A[0], I_UNIT_A[-1]
CAP_TEMPS_C = (-40.0, 27.0, 85.0)    # the corners' temperatures
CAP_FREQ_HZ = 1e5
RPPD_TEMPS_C = (-40.0, 27.0, 85.0)
RPPD_VOLTAGE_V = 1.0
T0_C = 27.0
KELVIN = 273.15
T0_K = T0_C + KELVIN
K_OVER_Q_V_PER_K = 8.617333262e-5   # Boltzmann constant over the elementary charge (CODATA 2018)
RATIO = NpnCcParams().ratio          # Q2:Q1 units, 1:8
LIMIT_SLACK = 1e-12                  # relative: a limit computed as i/(8k) still meets the table's end

VBE_CSV = "vbe.csv"
RPPD_CSV = "rppd.csv"
CAP_CSV = "npn_cap.csv"
VBE_COLUMNS = ("corner", "temp_c", "i_unit_a", "vbe_v")
RPPD_COLUMNS = ("corner", "temp_c", "r_ohm")
CAP_COLUMNS = ("corner", "temp_c", "i_unit_a", "c_f")


def npn_unit_params() -> str:
    """The npn13G2 unit of cwr_npn_cc, as views/cwr_npn_cc.spice writes it."""
    return f"Nx=1 le={NPN_LE_UM:g}u we={NPN_WE_UM:g}u"


def rppd_unit_params() -> str:
    p = RppdArrayParams()
    return f"w={p.w_um:g}u l={p.l_um:g}u"


# --- decks ---

def hbt_deck(corner: str) -> ngspice.Deck:
    """31 diode-connected units, unit n driven by I_UNIT_A[n] into node cn; V_BE = v(cn) over `dc temp`."""
    lines = [f"* npn13G2 V_BE(T, I) at {corner}: one diode-connected unit of cwr_npn_cc a current, "
             f"{I_MIN_A:g} to {I_MAX_A:g} A",
             "* Written by culwakeref hbt. vbe.txt: temp-sweep, then v(c0) ... v(c30); prints points.",
             f".lib cornerHBT.lib {corner}"]
    for n, i in enumerate(I_UNIT_A):
        lines += [f"XQ{n} c{n} c{n} 0 0 npn13G2 {npn_unit_params()}", f"I{n} 0 c{n} DC {i:.4e}"]
    nodes = " ".join(f"v(c{n})" for n in range(len(I_UNIT_A)))
    lines += [".control", "option numdgt=12", f"dc temp {TEMP_MIN_C:g} {TEMP_MAX_C:g} {TEMP_STEP_C:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata vbe.txt {nodes}",
              "let points = length(v(c0))", "print points", ".endc", ".end"]
    return ngspice.Deck(f"vbe_{corner}", "\n".join(lines) + "\n", figures=("points",), outputs=("vbe.txt",))


def cap_file(temp_c: float) -> str:
    return f"cap_{'m' if temp_c < 0 else ''}{abs(temp_c):g}c.txt"


def cap_deck(corner: str) -> ngspice.Deck:
    """The 31 units of hbt_deck, each source with AC 1 A; one `ac` at CAP_FREQ_HZ a temperature, v(c0) ... written."""
    lines = [f"* npn13G2 capacitance at {corner}: one diode-connected unit of cwr_npn_cc a current, "
             f"{I_MIN_A:g} to {I_MAX_A:g} A, AC current 1 A: v(cn) is the unit's impedance",
             f"* Written by culwakeref hbt. {', '.join(cap_file(t) for t in CAP_TEMPS_C)}: frequency, then the "
             "real and imaginary parts of v(c0) ... v(c30).",
             f".lib cornerHBT.lib {corner}"]
    for n, i in enumerate(I_UNIT_A):
        lines += [f"XQ{n} c{n} c{n} 0 0 npn13G2 {npn_unit_params()}", f"I{n} 0 c{n} DC {i:.4e} AC 1"]
    nodes = " ".join(f"v(c{n})" for n in range(len(I_UNIT_A)))
    lines += [".control", "option numdgt=12", "set wr_singlescale", "set wr_vecnames"]
    for t in CAP_TEMPS_C:
        lines += [f"option temp={t:g}", f"ac lin 1 {CAP_FREQ_HZ:g} {CAP_FREQ_HZ:g}", f"wrdata {cap_file(t)} {nodes}"]
    lines += [".endc", ".end"]
    return ngspice.Deck(f"cap_{corner}", "\n".join(lines) + "\n", outputs=tuple(cap_file(t) for t in CAP_TEMPS_C))


def rppd_figure(temp_c: float) -> str:
    return f"r_ohm_{'m' if temp_c < 0 else ''}{abs(temp_c):g}c"


def rppd_deck(corner: str) -> ngspice.Deck:
    """The unit segment with RPPD_VOLTAGE_V across, one op a temperature; prints r_ohm_m40c, r_ohm_27c, ..."""
    lines = [f"* rppd unit segment of cwr_rppd_array ({rppd_unit_params()}) at {corner}: R at -40, 27, 85 C",
             "* Written by culwakeref hbt.",
             f".lib cornerRES.lib {corner}",
             f"X1 a 0 0 rppd {rppd_unit_params()}",
             f"V1 a 0 {RPPD_VOLTAGE_V:g}",
             ".control", "option numdgt=12"]
    for t in RPPD_TEMPS_C:
        name = rppd_figure(t)
        lines += [f"option temp={t:g}", "op", f"let {name} = {RPPD_VOLTAGE_V:g}/abs(i(V1))", f"print {name}"]
    lines += [".endc", ".end"]
    return ngspice.Deck(f"rppd_{corner}", "\n".join(lines) + "\n",
                        figures=tuple(rppd_figure(t) for t in RPPD_TEMPS_C))


def read_wrdata(path: Path, folder: Path) -> np.ndarray:
    """vbe.txt -> V_BE [temperature, current]; a header, row or temperature other than the deck's is an error."""
    names = ["temp-sweep"] + [f"v(c{n})" for n in range(len(I_UNIT_A))]
    return np.array(ngspice.read_temp_sweep(path, folder, names, TEMPS_C))


def read_cap(path: Path, folder: Path) -> np.ndarray:
    """cap_*.txt -> C (F) of each unit: C = Im(1 / v) / (2 pi f); a header, frequency or value other than the
    deck's, or a capacitance not positive, is an error."""
    lines = [line for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    names = ["frequency"] + [f"v(c{n})" for n in range(len(I_UNIT_A)) for _ in "ri"]
    if not lines or lines[0].split() != names:
        raise ngspice.SimulationError(f"ngspice run {folder}: {path.name}: missing, or header is not frequency and "
                                      f"v(c0) ... v(c{len(I_UNIT_A) - 1}) (real, imaginary)")
    if len(lines) != 2:
        raise ngspice.SimulationError(f"ngspice run {folder}: {path.name}: {len(lines) - 1} rows; expected 1")
    try:
        row = [float(cell) for cell in lines[1].split()]
    except ValueError:
        row = []
    if len(row) != len(names) or not all(math.isfinite(x) for x in row):
        raise ngspice.SimulationError(f"ngspice run {folder}: {path.name}: line 2 is not {len(names)} finite numbers")
    if abs(row[0] / CAP_FREQ_HZ - 1) > 1e-9:
        raise ngspice.SimulationError(f"ngspice run {folder}: {path.name}: at {row[0]:g} Hz; expected {CAP_FREQ_HZ:g}")
    z = np.array(row[1::2]) + 1j * np.array(row[2::2])
    if np.any(z == 0):
        raise ngspice.SimulationError(f"ngspice run {folder}: {path.name}: an impedance is 0")
    c_f = (1 / z).imag / (2 * math.pi * CAP_FREQ_HZ)
    if np.any(c_f <= 0):
        n = int(np.argmax(c_f <= 0))
        raise ngspice.SimulationError(f"ngspice run {folder}: {path.name}: unit {n} has C = {c_f[n]:g} F, "
                                      "not positive")
    return c_f


# --- tables on disk ---

def write_tables(build_dir: Path, vbe_v: dict[str, np.ndarray], r_ohm: dict[str, np.ndarray],
                 c_f: dict[str, np.ndarray]) -> tuple[Path, Path, Path]:
    folder = build_dir / "hbt"
    folder.mkdir(parents=True, exist_ok=True)
    vbe_lines = [f"# Generated by culwakeref hbt: V_BE of one diode-connected npn13G2 unit ({npn_unit_params()}), "
                 "I the unit's terminal current; do not edit.", ",".join(VBE_COLUMNS)]
    for corner in HBT_CORNERS:
        for ti, t in enumerate(TEMPS_C):
            for ii, i in enumerate(I_UNIT_A):
                vbe_lines.append(f"{corner},{t:g},{i:.4e},{float(vbe_v[corner][ti, ii])!r}")
    rppd_lines = [f"# Generated by culwakeref hbt: R of the rppd unit segment of cwr_rppd_array "
                  f"({rppd_unit_params()}), {RPPD_VOLTAGE_V:g} V across; do not edit.", ",".join(RPPD_COLUMNS)]
    for corner in RES_CORNERS:
        for ti, t in enumerate(RPPD_TEMPS_C):
            rppd_lines.append(f"{corner},{t:g},{float(r_ohm[corner][ti])!r}")
    cap_lines = [f"# Generated by culwakeref hbt: C at {CAP_FREQ_HZ:g} Hz of one diode-connected npn13G2 unit "
                 f"({npn_unit_params()}), I the unit's terminal current; do not edit.", ",".join(CAP_COLUMNS)]
    for corner in HBT_CORNERS:
        for ti, t in enumerate(CAP_TEMPS_C):
            for ii, i in enumerate(I_UNIT_A):
                cap_lines.append(f"{corner},{t:g},{i:.4e},{float(c_f[corner][ti, ii])!r}")
    vbe_path, rppd_path, cap_path = folder / VBE_CSV, folder / RPPD_CSV, folder / CAP_CSV
    vbe_path.write_text("\n".join(vbe_lines) + "\n")
    rppd_path.write_text("\n".join(rppd_lines) + "\n")
    cap_path.write_text("\n".join(cap_lines) + "\n")
    return vbe_path, rppd_path, cap_path


def read_rows(path: Path, columns: tuple[str, ...], corners: tuple[str, ...]) -> list[tuple]:
    """Rows of one table: line 1 a comment, line 2 the columns, then corner and numbers; errors name the file."""
    if not path.is_file():
        raise InputError(f"{path} is missing: `culwakeref hbt` writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise InputError(f"{path}: line 1 is not the '# Generated by culwakeref hbt' line")
    header = tuple(lines[1].split(",")) if len(lines) > 1 else ()
    if header != columns:
        missing = [c for c in columns if c not in header]
        why = f" ({', '.join(missing)} missing)" if missing else ""
        raise InputError(f"{path}: line 2: columns {','.join(header) or 'none'}; expected {','.join(columns)}{why}")
    rows = []
    for n, line in enumerate(lines[2:], start=3):
        cells = line.split(",")
        if len(cells) != len(columns):
            raise InputError(f"{path}: line {n}: {len(cells)} cells; expected {len(columns)}")
        if cells[0] not in corners:
            raise InputError(f"{path}: line {n}: corner {cells[0]!r} is unknown (corners: {', '.join(corners)})")
        numbers = []
        for name, cell in zip(columns[1:], cells[1:]):
            try:
                value = float(cell)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise InputError(f"{path}: line {n}: {name} = {cell!r} is not a finite number")
            numbers.append(value)
        rows.append((cells[0], *numbers))
    return rows


def _grid_index(path: Path, line: int, name: str, value: float, grid: tuple[float, ...]) -> int:
    for n, g in enumerate(grid):
        if abs(value - g) <= 1e-6 * max(abs(g), 1e-15):
            return n
    raise InputError(f"{path}: line {line}: {name} = {value:g} is not on the table's grid "
                     f"({grid[0]:g} to {grid[-1]:g}, {len(grid)} points)")


def _fill(path: Path, rows: list[tuple], corners: tuple[str, ...], grids: tuple[tuple[float, ...], ...],
          names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Rows -> one array a corner over the grids; the count first, then each point once."""
    shape = tuple(len(g) for g in grids)
    expected = len(corners) * math.prod(shape)
    if len(rows) != expected:
        sizes = " x ".join([f"{len(corners)} corners"] + [f"{len(g)} {n}" for g, n in zip(grids, names)])
        raise InputError(f"{path} holds {len(rows)} rows; expected {expected} ({sizes})")
    tables = {c: np.full(shape, np.nan) for c in corners}
    for n, (corner, *numbers) in enumerate(rows, start=3):
        at = tuple(_grid_index(path, n, name, x, g) for name, x, g in zip(names, numbers[:-1], grids))
        if not math.isnan(tables[corner][at]):
            raise InputError(f"{path}: line {n}: {corner} at {', '.join(f'{x:g}' for x in numbers[:-1])} repeats")
        tables[corner][at] = numbers[-1]
    return tables


def load(build_dir: Path) -> "Characterisation":
    """The three tables that `culwakeref hbt` wrote under build_dir/hbt, checked row by row."""
    folder = build_dir / "hbt"
    vbe_path, rppd_path, cap_path = folder / VBE_CSV, folder / RPPD_CSV, folder / CAP_CSV
    vbe_v = _fill(vbe_path, read_rows(vbe_path, VBE_COLUMNS, HBT_CORNERS), HBT_CORNERS, (TEMPS_C, I_UNIT_A),
                  ("temperatures", "currents"))
    r_ohm = _fill(rppd_path, read_rows(rppd_path, RPPD_COLUMNS, RES_CORNERS), RES_CORNERS, (RPPD_TEMPS_C,),
                  ("temperatures",))
    c_f = _fill(cap_path, read_rows(cap_path, CAP_COLUMNS, HBT_CORNERS), HBT_CORNERS, (CAP_TEMPS_C, I_UNIT_A),
                ("temperatures", "currents"))
    for corner, table in c_f.items():
        if np.any(table <= 0):
            raise InputError(f"{cap_path}: {corner}: a capacitance is not positive")
    return Characterisation(vbe_v, r_ohm, c_f)


# --- pure calculations ---

@dataclass(frozen=True)
class BandgapFit:
    """V_BE(T) = V_G0 - (V_G0 - V_BE(T0)) T/T0 - (η - 1) V_T ln(T/T0), fitted at one unit current."""
    vg0_v: float
    eta: float
    residuals_v: tuple[float, ...]   # data minus fit, at the temperatures given

    @property
    def max_residual_v(self) -> float:
        return max(abs(r) for r in self.residuals_v)


def fit_vg0_eta(temps_c, vbe_v, vbe_t0_v: float) -> BandgapFit:
    """Linear least squares for V_G0 and η, V_BE(T0) held at vbe_t0_v (T0 = 27 C)."""
    t_c, v = np.asarray(temps_c, float), np.asarray(vbe_v, float)
    if t_c.shape != v.shape or t_c.ndim != 1 or len(t_c) < 3:
        raise InputError(f"the V_BE(T) fit needs at least 3 temperatures and as many V_BE values "
                         f"({t_c.size} and {v.size} given)")
    x = (t_c + KELVIN) / T0_K
    vt = K_OVER_Q_V_PER_K * (t_c + KELVIN)
    # V_BE - V_BE(T0) x = V_G0 (1 - x) - (η - 1) V_T ln x
    basis = np.column_stack([1 - x, -vt * np.log(x)])
    (vg0, eta_minus_1), *_ = np.linalg.lstsq(basis, v - vbe_t0_v * x, rcond=None)
    model = vbe_t0_v * x + basis @ np.array([vg0, eta_minus_1])
    return BandgapFit(float(vg0), float(eta_minus_1 + 1), tuple(float(r) for r in v - model))


@dataclass(frozen=True)
class RppdTc:
    """R(T) = R27 (1 + TC1 (T - 27) + TC2 (T - 27)^2), exact through three points."""
    r27_ohm: float
    tc1_per_k: float
    tc2_per_k2: float


def tc_from_points(temps_c, r_ohm) -> RppdTc:
    t_c, r = np.asarray(temps_c, float), np.asarray(r_ohm, float)
    if t_c.shape != (3,) or r.shape != (3,) or len(set(t_c.tolist())) != 3:
        raise InputError(f"TC1 and TC2 need three distinct temperatures and three resistances "
                         f"({t_c.tolist()} and {r.tolist()} given)")
    d = t_c - T0_C
    c0, c1, c2 = np.linalg.solve(np.column_stack([np.ones(3), d, d * d]), r)
    return RppdTc(float(c0), float(c1 / c0), float(c2 / c0))


# --- the sizing's view of the tables ---

def _check_corner(corner: str, known: tuple[str, ...]) -> None:
    if corner not in known:
        raise InputError(f"corner {corner!r} is unknown (corners: {', '.join(known)})")


def _check_temp(temp_c: float) -> None:
    if not TEMP_MIN_C <= temp_c <= TEMP_MAX_C:
        raise InputError(f"temperature {temp_c:g} C is out of the table's range: {TEMP_MIN_C:g} to "
                         f"{TEMP_MAX_C:g} C (no extrapolation)")


def _check_current(what: str, i_a: float) -> float:
    """The current, pulled onto the table's end where it misses it by rounding only."""
    if not I_MIN_A * (1 - LIMIT_SLACK) <= i_a <= I_MAX_A * (1 + LIMIT_SLACK):
        raise InputError(f"{what} = {i_a:.4g} A is out of the table's range: {I_MIN_A:g} to {I_MAX_A:g} A "
                         "a unit (no extrapolation)")
    return min(max(i_a, I_MIN_A), I_MAX_A)


class Characterisation:
    """V_BE [temperature, current] a HBT corner over TEMPS_C x I_UNIT_A; R over RPPD_TEMPS_C a resistor corner;
    a unit's C [temperature, current] a HBT corner over CAP_TEMPS_C x I_UNIT_A (None: not characterised)."""

    def __init__(self, vbe_v: dict[str, np.ndarray], r_ohm: dict[str, np.ndarray],
                 c_f: dict[str, np.ndarray] | None = None):
        for corner, table in vbe_v.items():
            _check_corner(corner, HBT_CORNERS)
            if np.shape(table) != (len(TEMPS_C), len(I_UNIT_A)):
                raise InputError(f"V_BE table of {corner}: shape {np.shape(table)}; expected "
                                 f"{(len(TEMPS_C), len(I_UNIT_A))}")
        for corner, column in r_ohm.items():
            _check_corner(corner, RES_CORNERS)
            if np.shape(column) != (len(RPPD_TEMPS_C),):
                raise InputError(f"R table of {corner}: shape {np.shape(column)}; expected {(len(RPPD_TEMPS_C),)}")
        # One spline in ln I a corner, with a value for each table temperature.
        self._in_ln_i = {c: CubicSpline(np.log(I_UNIT_A), np.asarray(t, float).T, axis=0) for c, t in vbe_v.items()}
        self._r_ohm = {c: np.asarray(r, float) for c, r in r_ohm.items()}
        for corner, table in (c_f or {}).items():
            _check_corner(corner, HBT_CORNERS)
            if np.shape(table) != (len(CAP_TEMPS_C), len(I_UNIT_A)):
                raise InputError(f"C table of {corner}: shape {np.shape(table)}; expected "
                                 f"{(len(CAP_TEMPS_C), len(I_UNIT_A))}")
        self._c_f = {c: np.asarray(t, float) for c, t in (c_f or {}).items()}

    def _curve_in_t(self, corner: str, i_unit_a: float, what: str = "unit current") -> CubicSpline:
        _check_corner(corner, tuple(self._in_ln_i))
        i = _check_current(what, i_unit_a)
        return CubicSpline(TEMPS_C, self._in_ln_i[corner](math.log(i)))

    def vbe(self, corner: str, temp_c: float, i_unit_a: float) -> float:
        """V_BE (V) of one unit at its terminal current i_unit_a (A)."""
        curve = self._curve_in_t(corner, i_unit_a)
        _check_temp(temp_c)
        return float(curve(temp_c))

    def g_unit(self, corner: str, temp_c: float, i_unit_a: float) -> float:
        """dI/dV_BE (S) of one unit at its terminal current: I / (dV_BE / d ln I) from the spline in ln I."""
        _check_corner(corner, tuple(self._in_ln_i))
        i = _check_current("unit current", i_unit_a)
        _check_temp(temp_c)
        per_ln_i = float(CubicSpline(TEMPS_C, self._in_ln_i[corner](math.log(i), 1))(temp_c))
        if not per_ln_i > 0:
            raise InputError(f"{corner} at {temp_c:g} C, {i:.4g} A a unit: dV_BE/d ln I = {per_ln_i:g} V, not positive")
        return i / per_ln_i

    def c_unit(self, corner: str, temp_c: float, i_unit_a: float) -> float:
        """C (F) of one diode-connected unit at its terminal current: linear in ln I and in T between table points."""
        if corner not in self._c_f:
            raise InputError(f"no npn13G2 capacitance of {corner}: {CAP_CSV} not read (`culwakeref hbt` writes it)")
        i = _check_current("unit current", i_unit_a)
        if not CAP_TEMPS_C[0] <= temp_c <= CAP_TEMPS_C[-1]:
            raise InputError(f"temperature {temp_c:g} C is out of the capacitance table's range: {CAP_TEMPS_C[0]:g} "
                             f"to {CAP_TEMPS_C[-1]:g} C (no extrapolation)")
        at_t = [np.interp(math.log(i), np.log(I_UNIT_A), row) for row in self._c_f[corner]]
        return float(np.interp(temp_c, CAP_TEMPS_C, at_t))

    def vbe_slope(self, corner: str, i_unit_a: float, temp_c: float = T0_C) -> float:
        """dV_BE/dT (V/K) at one unit current."""
        curve = self._curve_in_t(corner, i_unit_a)
        _check_temp(temp_c)
        return float(curve(temp_c, 1))

    def _pair(self, corner: str, i_q1_unit_a: float) -> tuple[CubicSpline, CubicSpline]:
        q1 = self._curve_in_t(corner, i_q1_unit_a, "Q1's unit current")
        q2 = self._curve_in_t(corner, i_q1_unit_a / RATIO, f"Q2's unit current (Q1's / {RATIO})")
        return q1, q2

    def dvbe(self, corner: str, temp_c: float, i_q1_unit_a: float) -> float:
        """ΔV_BE = V_BE(i) - V_BE(i/8) (V): Q1 and Q2 at a 1:8 current density."""
        q1, q2 = self._pair(corner, i_q1_unit_a)
        _check_temp(temp_c)
        return float(q1(temp_c) - q2(temp_c))

    def dvbe_slope(self, corner: str, i_q1_unit_a: float, temp_c: float = T0_C) -> float:
        """dΔV_BE/dT (V/K) at a 1:8 current density."""
        q1, q2 = self._pair(corner, i_q1_unit_a)
        _check_temp(temp_c)
        return float(q1(temp_c, 1) - q2(temp_c, 1))

    def bandgap_fit(self, corner: str, i_unit_a: float) -> BandgapFit:
        """V_G0 and η over the table's temperatures (-40 to 85 C) at one unit current."""
        curve = self._curve_in_t(corner, i_unit_a)
        return fit_vg0_eta(TEMPS_C, curve(TEMPS_C), float(curve(T0_C)))

    def r1_over_r0(self, corner: str, i_hbt_a: float, k: int) -> float:
        """First-order R1/R0 = -(dV_BE1/dT) / (dΔV_BE/dT) at 27 C: Q1 at i/k a unit, Q2 at i/(8k)."""
        if isinstance(k, bool) or not isinstance(k, int) or k < 1:
            raise InputError(f"k = {k!r} is not a whole number of at least 1")
        q1, q2 = self._pair(corner, i_hbt_a / k)
        slope_vbe1, slope_dvbe = float(q1(T0_C, 1)), float(q1(T0_C, 1) - q2(T0_C, 1))
        if not slope_dvbe > 0 or not slope_vbe1 < 0:
            raise InputError(f"{corner} at Q1 {i_hbt_a / k:.4g} A a unit: dV_BE1/dT = {slope_vbe1 * 1e3:.4g} mV/K, "
                             f"dΔV_BE/dT = {slope_dvbe * 1e3:.4g} mV/K: no first-order cancellation "
                             "(needs the first negative, the second positive)")
        return -slope_vbe1 / slope_dvbe

    def rppd(self, corner: str) -> RppdTc:
        """R27, TC1 and TC2 of the rppd unit segment at a resistor corner."""
        _check_corner(corner, tuple(self._r_ohm))
        return tc_from_points(RPPD_TEMPS_C, self._r_ohm[corner])

    def rppd_ohm(self, corner: str) -> tuple[float, ...]:
        """R (ohm) at RPPD_TEMPS_C, as simulated."""
        _check_corner(corner, tuple(self._r_ohm))
        return tuple(float(r) for r in self._r_ohm[corner])


# --- the step ---

def build(build_dir: Path) -> tuple[Path, Path, Path]:
    """Runs the 9 decks into build_dir/hbt/runs and writes the three tables; nothing is written on a failed run."""
    decks = ([hbt_deck(c) for c in HBT_CORNERS] + [rppd_deck(c) for c in RES_CORNERS]
             + [cap_deck(c) for c in HBT_CORNERS])
    results = {r.name: r for r in ngspice.run_batch(decks, build_dir / "hbt" / "runs")}
    vbe_v = {}
    for corner in HBT_CORNERS:
        result = results[f"vbe_{corner}"]
        if result.figures["points"] != len(TEMPS_C):
            raise ngspice.SimulationError(f"ngspice run {result.folder}: points = {result.figures['points']:g}; "
                                          f"expected {len(TEMPS_C)}")
        vbe_v[corner] = read_wrdata(result.output("vbe.txt"), result.folder)
    r_ohm = {c: np.array([results[f"rppd_{c}"].figures[rppd_figure(t)] for t in RPPD_TEMPS_C]) for c in RES_CORNERS}
    c_f = {}
    for corner in HBT_CORNERS:
        result = results[f"cap_{corner}"]
        c_f[corner] = np.array([read_cap(result.output(cap_file(t)), result.folder) for t in CAP_TEMPS_C])
    return write_tables(build_dir, vbe_v, r_ohm, c_f)


def add_arguments(parser: argparse.ArgumentParser) -> None:
    """No options of its own: the step always builds every corner (9 runs)."""


def _amps(i_a: float) -> str:
    return f"{i_a * 1e6:g} uA" if i_a >= 1e-6 else f"{i_a * 1e9:g} nA"


Q1_DOC_A = 40e-9


def report(data: Characterisation) -> list[str]:
    k = NpnCcParams().k
    q1_low_a = Q1_DOC_A
    lines = [f"npn13G2 unit ({npn_unit_params()}), diode-connected; {len(I_UNIT_A)} currents {_amps(I_MIN_A)} to "
             f"{_amps(I_MAX_A)} a unit, {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C; slopes at {T0_C:g} C"]
    for corner in HBT_CORNERS:
        lines.append(f"{corner}:")
        for i in (q1_low_a, I_MAX_A):
            fit = data.bandgap_fit(corner, i)
            lines.append(f"  {_amps(i)} a unit: V_G0 {fit.vg0_v:.4f} V, eta {fit.eta:.3f} (fit residual at most "
                         f"{fit.max_residual_v * 1e3:.3f} mV); V_BE {data.vbe(corner, T0_C, i):.4f} V, "
                         f"dV_BE/dT {data.vbe_slope(corner, i) * 1e3:.4f} mV/K")
        for i in (q1_low_a, I_MAX_A):
            lines.append(f"  dV_BE at {_amps(i)}:{_amps(i / RATIO)}: {data.dvbe(corner, T0_C, i) * 1e3:.3f} mV, "
                         f"slope {data.dvbe_slope(corner, i) * 1e6:.2f} uV/K (V_T ln {RATIO} = "
                         f"{K_OVER_Q_V_PER_K * T0_K * math.log(RATIO) * 1e3:.3f} mV)")
        for i in (q1_low_a, I_MAX_A):
            lines.append(f"  R1/R0 {data.r1_over_r0(corner, k * i, k):.3f} at Q1 {_amps(i)} a unit "
                         f"(k = {k}, i = {_amps(k * i)})")
    lines.append(f"npn13G2 unit capacitance at {CAP_FREQ_HZ / 1e3:g} kHz, diode-connected, 27 C:")
    for corner in HBT_CORNERS:
        at = ", ".join(f"{data.c_unit(corner, T0_C, i) * 1e15:.2f} fF at {_amps(i)}" for i in (5e-9, Q1_DOC_A, I_MAX_A))
        lines.append(f"  {corner}: {at}")
    lines.append(f"rppd unit segment ({rppd_unit_params()}), {RPPD_VOLTAGE_V:g} V across:")
    for corner in RES_CORNERS:
        r = data.rppd_ohm(corner)
        tc = data.rppd(corner)
        at = ", ".join(f"{x:.1f} ohm at {t:g} C" for x, t in zip(r, RPPD_TEMPS_C))
        lines.append(f"  {corner}: {at}; TC1 {tc.tc1_per_k * 1e6:.2f} ppm/K, TC2 {tc.tc2_per_k2 * 1e6:.4f} ppm/K^2")
    return lines


def command(args) -> int:
    paths = build(args.build)
    for line in report(load(args.build)):
        print(line)
    print(f"tables: {', '.join(str(p) for p in paths)}")
    return 0
