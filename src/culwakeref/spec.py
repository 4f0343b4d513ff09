"""The reference specification: the design aims of specs/*.toml and the corners and rows of the locked table.

load(path) reads the specification and the limits file that it names, and nothing else; it writes nothing.
Every value is SI, in a field named with its unit ("0.5 %" is sigma_vref_rel = 0.005). Any fault is one
InputError line that names the file and the key: an unknown or missing key, a wrong unit, a number that does
not parse, a value out of physical range, a kit other than ihp-sg13g2, a load that differs between corners,
or an aim looser than its locked limit.
"""
import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from itertools import product
from pathlib import Path

from culwakeref.errors import InputError
from culwakeref.kit import check_kit_name

# --- units ---

PREFIX_EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "M": 6, "G": 9}
PREFIXED_BASES = ("V", "A", "s", "F", "ohm")
# Units that take no prefix, with the power of ten to SI: a percentage is stored as a fraction.
PLAIN_UNITS = {"%": -2, "ppm/C": 0, "dB": 0, "deg": 0}
# Units that only the locked table's rows use (line, noise, area); limit() converts them too.
ROW_PREFIXED_BASES = ("Vrms",)
ROW_PLAIN_UNITS = {"ppm/V": 0, "um2": -12}


def _unit_table(bases: tuple[str, ...], plain: dict[str, int]) -> dict[str, tuple[str, int]]:
    """Unit text -> (unit without prefix, power of ten to SI)."""
    table = {base: (base, 0) for base in bases}
    table.update({p + base: (base, e) for base in bases for p, e in PREFIX_EXPONENTS.items()})
    table.update({unit: (unit, e) for unit, e in plain.items()})
    return table


UNITS = _unit_table(PREFIXED_BASES, PLAIN_UNITS)
ROW_UNITS = {**UNITS, **_unit_table(ROW_PREFIXED_BASES, ROW_PLAIN_UNITS)}
NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")


def _scaled(number: Decimal, exponent: int) -> float:
    # Exact decimal scaling, one rounding: "600 mV" and "0.60 V" give the same float, "20 uA" equals 20 uA's max.
    return float(number.scaleb(exponent))


@dataclass(frozen=True)
class Quantity:
    """Text "NUMBER UNIT": its SI value and its unit without a prefix."""
    si: float
    base: str

    @classmethod
    def parse(cls, text: str) -> "Quantity":
        """Raises ValueError with the reason."""
        parts = text.split()
        if len(parts) != 2:
            raise ValueError("is not 'NUMBER UNIT'")
        number, unit = parts
        if not NUMBER.fullmatch(number):
            raise ValueError(f"number {number!r} does not parse")
        if unit not in UNITS:
            raise ValueError(f"unit {unit!r} is not known (prefixes {' '.join(PREFIX_EXPONENTS)} on "
                             f"{', '.join(PREFIXED_BASES)}; {', '.join(PLAIN_UNITS)} without one)")
        base, exponent = UNITS[unit]
        return cls(_scaled(Decimal(number), exponent), base)


# --- the specification's keys: section, key, field, unit, physical range ---

@dataclass(frozen=True)
class _Key:
    section: str
    key: str
    field: str
    base: str
    low: str    # a range from 0 excludes 0: no aim, margin or tolerance is zero
    high: str


KEYS = (
    _Key("aims", "vref", "vref_v", "V", "0.1 V", "1.2 V"),
    _Key("aims", "sigma_vref", "sigma_vref_rel", "%", "0 %", "5 %"),
    _Key("aims", "iq", "iq_a", "A", "0 uA", "100 uA"),
    _Key("aims", "tc", "tc_ppm_per_c", "ppm/C", "0 ppm/C", "200 ppm/C"),
    _Key("aims", "t_start", "t_start_s", "s", "0 us", "100 us"),
    _Key("aims", "psrr_10k", "psrr_10k_db", "dB", "0 dB", "120 dB"),
    _Key("aims", "pm", "pm_deg", "deg", "0 deg", "90 deg"),
    _Key("aims", "ipd", "ipd_a", "A", "0 uA", "10 uA"),
    _Key("aims", "loop_gain", "loop_gain_db", "dB", "0 dB", "140 dB"),
    _Key("headroom", "margin", "headroom_margin_v", "V", "0 mV", "300 mV"),
    _Key("tolerance", "vref", "tol_vref_rel", "%", "0 %", "50 %"),
    _Key("tolerance", "tc", "tol_tc_ppm_per_c", "ppm/C", "0 ppm/C", "100 ppm/C"),
    _Key("tolerance", "iq", "tol_iq_rel", "%", "0 %", "50 %"),
    _Key("tolerance", "pm", "tol_pm_deg", "deg", "0 deg", "45 deg"),
)
SECTIONS = ("aims", "headroom", "tolerance")
TOP_KEYS = ("kit", "limits", *SECTIONS)

# An aim may be tighter than its locked row, never looser: (aim key, field, row, bound, row's unit).
# None as the unit: the row is a ratio (vref_spread, statistic sigma/mean).
AIM_ROWS = (
    ("aims.iq", "iq_a", "iq", "max", "A"),
    ("aims.tc", "tc_ppm_per_c", "tc", "max", "ppm/C"),
    ("aims.pm", "pm_deg", "pm", "min", "deg"),
    ("aims.psrr_10k", "psrr_10k_db", "psrr", "min", "dB"),
    ("aims.ipd", "ipd_a", "ipd", "max", "A"),
    ("aims.t_start", "t_start_s", "startup", "max", "s"),
    ("aims.sigma_vref", "sigma_vref_rel", "vref_spread", "max", None),
)

# --- the locked table's keys (signoff's format; those the sizing does not use are read and kept out) ---

LIMITS_KEYS = {"kind", "kit", "corner", "spec"}
CORNER_KEYS = {"name", "process", "res", "cap", "hbt", "vdd", "temp", "params"}
CORNER_PARAMS = {"cload"}
ROW_KEYS = {"name", "figure", "about", "unit", "min", "max", "at", "corners", "samples", "statistic", "stretch",
            "cell", "out_of_reach"}
AT_KEYS = {"vdd", "temp"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")
TYPICAL_CORNER = "tt"


@dataclass(frozen=True)
class Corner:
    """A process corner as the kit's model sections name it: process "ss", res "res_wcs", hbt "hbt_wcs"."""
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd_v: float
    temp_c: float
    cload_f: float


@dataclass(frozen=True)
class Row:
    """A row of the locked table. min and max in the row's unit, as the table writes them; limit() gives SI.

    corners, vdds, temps: as the row names them; None means every corner (samples rows: tt) and each
    corner's own supply or temperature.
    """
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str | None
    stretch: bool
    samples: int | None
    corners: tuple[str, ...] | None
    vdds: tuple[float, ...] | None
    temps: tuple[float, ...] | None


@dataclass(frozen=True)
class Point:
    """One condition a row is held at."""
    corner: Corner
    vdd_v: float
    temp_c: float


@dataclass(frozen=True)
class ReferenceSpec:
    """The aims (SI, fields named with their unit) with the locked table's corners and rows."""
    path: Path
    limits_path: Path
    kit: str
    vref_v: float
    sigma_vref_rel: float
    iq_a: float
    tc_ppm_per_c: float
    t_start_s: float
    psrr_10k_db: float
    pm_deg: float
    ipd_a: float
    loop_gain_db: float
    headroom_margin_v: float
    tol_vref_rel: float
    tol_tc_ppm_per_c: float
    tol_iq_rel: float
    tol_pm_deg: float
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    @property
    def vdd_min_v(self) -> float:
        return min(self._vdds())

    @property
    def vdd_max_v(self) -> float:
        return max(self._vdds())

    @property
    def temp_min_c(self) -> float:
        return min(self._temps())

    @property
    def temp_max_c(self) -> float:
        return max(self._temps())

    @property
    def cload_f(self) -> float:
        """The one load on VREF; load() refuses a table whose corners differ."""
        return self.corners[0].cload_f

    def _vdds(self) -> list[float]:
        return [c.vdd_v for c in self.corners] + [v for r in self.rows for v in r.vdds or ()]

    def _temps(self) -> list[float]:
        return [c.temp_c for c in self.corners] + [t for r in self.rows for t in r.temps or ()]

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise InputError(f"{self.limits_path}: no row {name!r} (rows: {', '.join(r.name for r in self.rows)})")

    def limit(self, row_name: str) -> float:
        """The row's one bound, min or max, in SI units (uA -> A, us -> s; ppm/C, dB, deg and ratios as written)."""
        row = self.row(row_name)
        if (row.min is None) == (row.max is None):
            raise InputError(f"{self.limits_path}: spec.{row.name} holds {'no' if row.min is None else 'two'} "
                             f"bounds: limit() gives one")
        bound = row.max if row.min is None else row.min
        return _scaled(Decimal(repr(float(bound))), ROW_UNITS[row.unit][1] if row.unit else 0)

    def points(self, row_name: str) -> tuple[Point, ...]:
        """Every (corner, vdd_v, temp_c) the row is held at: each corner x each combination of its at."""
        row = self.row(row_name)
        names = row.corners or ((TYPICAL_CORNER,) if row.samples else tuple(c.name for c in self.corners))
        by_name = {c.name: c for c in self.corners}
        out = []
        for name in names:
            corner = by_name[name]
            for vdd, temp in product(row.vdds or (corner.vdd_v,), row.temps or (corner.temp_c,)):
                out.append(Point(corner, vdd, temp))
        return tuple(out)


# --- reading ---

def _read_toml(path: Path, what: str) -> dict:
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise InputError(f"{path}: {what} cannot be read: {e.strerror or e}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise InputError(f"{path}: {what} is not TOML: {e}") from None


def _check_keys(file: Path, where: str, table, known, required) -> None:
    prefix = f"{where}." if where else ""
    if not isinstance(table, dict):
        raise InputError(f"{file}: {where} is not a table")
    for key in table:
        if key not in known:
            raise InputError(f"{file}: unknown key {prefix}{key} (known: {', '.join(sorted(known))})")
    for key in required:
        if key not in table:
            raise InputError(f"{file}: missing key {prefix}{key}")


def _named(file: Path, where: str, table):
    """A [[corner]] or [[spec]] table's name, before its other keys are checked under that name."""
    if not isinstance(table, dict):
        raise InputError(f"{file}: {where} is not a table")
    if "name" not in table:
        raise InputError(f"{file}: missing key {where}.name")
    return table["name"]


def _number(file: Path, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{file}: {key} = {value!r} is not a number")
    return float(value)


def _text(file: Path, key: str, value) -> str:
    if not isinstance(value, str) or not value:
        raise InputError(f"{file}: {key} = {value!r} is not text")
    return value


def _quantity(file: Path, key: _Key, value) -> float:
    name = f"{key.section}.{key.key}"
    if not isinstance(value, str):
        raise InputError(f"{file}: {name} = {value!r} is not text 'NUMBER UNIT'")
    try:
        q = Quantity.parse(value)
    except ValueError as e:
        raise InputError(f"{file}: {name} = {value!r}: {e}") from None
    if q.base != key.base:
        raise InputError(f"{file}: {name} = {value!r}: the unit is {key.base}"
                         f"{' with a prefix' if key.base in PREFIXED_BASES else ''}")
    low, high = Quantity.parse(key.low).si, Quantity.parse(key.high).si
    if not (low < q.si if low == 0 else low <= q.si) or q.si > high:
        span = f"above {key.low}, at most {key.high}" if low == 0 else f"{key.low} to {key.high}"
        raise InputError(f"{file}: {name} = {value!r} is out of range: {span}")
    return q.si


def _values(file: Path, key: str, value, one) -> tuple:
    items = value if isinstance(value, list) else [value]
    if not items:
        raise InputError(f"{file}: {key} is an empty list")
    return tuple(one(file, key, v) for v in items)


def _corner(file: Path, i: int, raw) -> Corner:
    name = _text(file, f"corner[{i}].name", _named(file, f"corner[{i}]", raw))
    where = f"corner.{name}"
    _check_keys(file, where, raw, CORNER_KEYS, ("process", "vdd", "temp", "params"))
    process = _text(file, f"{where}.process", raw["process"])
    if process not in PROCESSES:
        raise InputError(f"{file}: {where}.process = {process!r} is not one of {', '.join(PROCESSES)}")
    spreads = {}
    for part in ("res", "cap", "hbt"):
        spread = _text(file, f"{where}.{part}", raw.get(part, "typ"))
        if spread not in SPREADS:
            raise InputError(f"{file}: {where}.{part} = {spread!r} is not one of {', '.join(SPREADS)}")
        spreads[part] = f"{part}_{spread}"
    _check_keys(file, f"{where}.params", raw["params"], CORNER_PARAMS, CORNER_PARAMS)
    cload = _number(file, f"{where}.params.cload", raw["params"]["cload"])
    if cload <= 0:
        raise InputError(f"{file}: {where}.params.cload = {cload!r} is not a load: above 0 F")
    return Corner(name, process, spreads["res"], spreads["cap"], spreads["hbt"],
                  _number(file, f"{where}.vdd", raw["vdd"]), _number(file, f"{where}.temp", raw["temp"]), cload)


def _row(file: Path, i: int, raw, corner_names: set[str]) -> Row:
    name = _text(file, f"spec[{i}].name", _named(file, f"spec[{i}]", raw))
    where = f"spec.{name}"
    _check_keys(file, where, raw, ROW_KEYS, ("figure",))
    unit = None
    if "unit" in raw:
        unit = _text(file, f"{where}.unit", raw["unit"])
        if unit not in ROW_UNITS:
            raise InputError(f"{file}: {where}.unit = {unit!r} is not a unit the tool converts")
    bounds = {b: _number(file, f"{where}.{b}", raw[b]) if b in raw else None for b in ("min", "max")}
    stretch = raw.get("stretch", False)
    if not isinstance(stretch, bool):
        raise InputError(f"{file}: {where}.stretch = {stretch!r} is not true or false")
    samples = raw.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise InputError(f"{file}: {where}.samples = {samples!r} is not a whole number of at least 1")
    corners = None
    if "corners" in raw:
        corners = _values(file, f"{where}.corners", raw["corners"], _text)
        for c in corners:
            if c not in corner_names:
                raise InputError(f"{file}: {where}.corners names {c!r}, which is not a corner")
    elif samples and TYPICAL_CORNER not in corner_names:
        raise InputError(f"{file}: {where}.corners missing: no corner {TYPICAL_CORNER!r} for its samples")
    at = raw.get("at", {})
    _check_keys(file, f"{where}.at", at, AT_KEYS, ())
    vdds = _values(file, f"{where}.at.vdd", at["vdd"], _number) if "vdd" in at else None
    temps = _values(file, f"{where}.at.temp", at["temp"], _number) if "temp" in at else None
    return Row(name, _text(file, f"{where}.figure", raw["figure"]), bounds["min"], bounds["max"], unit, stretch,
               samples, corners, vdds, temps)


def _limits(file: Path, kit: str) -> tuple[tuple[Corner, ...], tuple[Row, ...], dict[str, dict]]:
    raw = _read_toml(file, "the limits file")
    _check_keys(file, "", raw, LIMITS_KEYS, ("kit", "corner", "spec"))
    if raw["kit"] != kit:
        raise InputError(f"{file}: kit = {raw['kit']!r} is not the specification's kit {kit!r}")
    for key in ("corner", "spec"):
        if not isinstance(raw[key], list) or not raw[key]:
            raise InputError(f"{file}: {key} is not a list of [[{key}]] tables")
    corners = tuple(_corner(file, i, c) for i, c in enumerate(raw["corner"]))
    names = [c.name for c in corners]
    if len(set(names)) != len(names):
        raise InputError(f"{file}: corner.name repeats: {', '.join(names)}")
    loads = {c.cload_f for c in corners}
    if len(loads) != 1:
        raise InputError(f"{file}: params.cload differs between corners ("
                         f"{', '.join(f'{c.name} {c.cload_f:g} F' for c in corners)}): the sizing sizes for one load")
    rows = tuple(_row(file, i, r, set(names)) for i, r in enumerate(raw["spec"]))
    row_names = [r.name for r in rows]
    if len(set(row_names)) != len(row_names):
        raise InputError(f"{file}: spec.name repeats")
    return corners, rows, {r["name"]: r for r in raw["spec"]}


def _hold_aims(spec: ReferenceSpec, aims_text: dict[str, str], raw_rows: dict[str, dict]) -> None:
    """Refuses an aim looser than its locked row."""
    for aim, field, row_name, bound, base in AIM_ROWS:
        if row_name not in raw_rows:
            raise InputError(f"{spec.limits_path}: missing row spec.{row_name}, which {aim} is held to")
        row = spec.row(row_name)
        unit_base = ROW_UNITS[row.unit][0] if row.unit else None
        if unit_base != base:
            raise InputError(f"{spec.limits_path}: spec.{row_name}.unit = {row.unit!r} is not in "
                             f"{base or 'no unit (a ratio)'}: {aim} cannot be held to it")
        if getattr(row, bound) is None:
            raise InputError(f"{spec.limits_path}: spec.{row_name} has no {bound}: {aim} cannot be held to it")
        if row_name == "vref_spread" and raw_rows[row_name].get("statistic") != "sigma/mean":
            raise InputError(f"{spec.limits_path}: spec.vref_spread.statistic is not 'sigma/mean': "
                             f"{aim} cannot be held to it")
        value, limit = getattr(spec, field), spec.limit(row_name)
        if (value > limit) if bound == "max" else (value < limit):
            written = f"{getattr(row, bound):g}{' ' + row.unit if row.unit else ''}"
            raise InputError(f"{spec.path}: {aim} = {aims_text[aim.partition('.')[2]]!r} is looser than the "
                             f"locked row {row_name}'s {bound} {written} ({spec.limits_path})")


def load(path: Path) -> ReferenceSpec:
    """Reads a specification and the locked limits file that it names; refuses anything it cannot hold."""
    path = Path(path)
    raw = _read_toml(path, "the specification")
    _check_keys(path, "", raw, TOP_KEYS, TOP_KEYS)
    for section in SECTIONS:
        keys = [k.key for k in KEYS if k.section == section]
        _check_keys(path, section, raw[section], keys, keys)
    kit = _text(path, "kit", raw["kit"])
    try:
        check_kit_name(kit)
    except InputError as e:
        raise InputError(f"{path}: kit: {e}") from None
    values = {k.field: _quantity(path, k, raw[k.section][k.key]) for k in KEYS}
    limits_text = _text(path, "limits", raw["limits"])
    limits_path = path.parent / limits_text
    try:
        corners, rows, raw_rows = _limits(limits_path, kit)
    except InputError as e:
        raise InputError(f"{e} (limits = {limits_text!r} in {path})") from None
    spec = ReferenceSpec(path=path, limits_path=limits_path, kit=kit, corners=corners, rows=rows, **values)
    _hold_aims(spec, raw["aims"], raw_rows)
    return spec
