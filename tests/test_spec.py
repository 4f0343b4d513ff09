"""The reference specification (culwakeref.spec): the real specs/bandgap.toml, every error kind, every range edge.

Cases are tests/cases/spec/*.toml. A case that needs an edited limits file gets a copy of
signoff/bandgap.limits.toml in tmp_path, edited here; nothing is run but load().
"""
import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from culwakeref import spec
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "spec"
LOCKED = ROOT / "signoff" / "bandgap.limits.toml"
EDGES = tomllib.loads((CASES / "edges.toml").read_text())
CORNER_NAMES = ("tt", "ss_wcs", "ff_bcs", "sf_mixed", "fs_mixed")
# Rows widened to the physical ranges, so that only the range decides a [[range]] edge.
WIDE_ROWS = (("iq", "max", "100"), ("tc", "max", "200"), ("startup", "max", "100"), ("ipd", "max", "10"),
             ("vref_spread", "max", "0.05"), ("pm", "min", "0"), ("psrr", "min", "0"))


# --- helpers ---

def _refused(path: Path, *texts: str) -> str:
    with pytest.raises(InputError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert "\n" not in message
    for text in texts:
        assert text in message, message
    return message


def _edit_table(text: str, kind: str, name: str, key: str, value: str | None) -> str:
    """Sets (or, with None, deletes) KEY in the [[kind]] table named NAME of a limits file's text."""
    blocks = text.split(f"[[{kind}]]")
    hits = [i for i, b in enumerate(blocks) if re.search(rf'^name = "{re.escape(name)}"$', b, re.M)]
    assert len(hits) == 1, f"{kind} {name}"
    block = blocks[hits[0]]
    line = re.compile(rf"^{re.escape(key)} = .*\n", re.M)
    new = "" if value is None else f"{key} = {value}\n"
    block = line.sub(new, block, count=1) if line.search(block) else block.replace("\n", f"\n{new}", 1)
    blocks[hits[0]] = block
    return f"[[{kind}]]".join(blocks)


def _limits_copy(tmp_path: Path, *edits: tuple[str, str, str, str | None], replace=()) -> Path:
    """A copy of the locked limits: edits are (kind, name, key, value); replace is (old, new) on the text."""
    path = tmp_path / "bandgap.limits.toml"
    shutil.copy(LOCKED, path)
    text = path.read_text()
    for kind, name, key, value in edits:
        text = _edit_table(text, kind, name, key, value)
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    path.write_text(text)
    return path


def _spec_file(tmp_path: Path, limits: Path, changes: dict[str, str] | None = None) -> Path:
    """valid.toml with limits set to LIMITS and each 'section.key' of CHANGES set, written to tmp_path."""
    raw = tomllib.loads((CASES / "valid.toml").read_text())
    raw["limits"] = str(limits)
    for dotted, value in (changes or {}).items():
        section, key = dotted.split(".")
        raw[section][key] = value
    lines = [f"{k} = {json.dumps(v)}" for k, v in raw.items() if not isinstance(v, dict)]
    for section, table in raw.items():
        if isinstance(table, dict):
            lines += [f"[{section}]"] + [f"{k} = {json.dumps(v)}" for k, v in table.items()]
    path = tmp_path / "spec.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def _edge_cases(group: str):
    return [pytest.param(e["key"], value, verdict, id=f"{e['key']}={value}")
            for e in EDGES[group] for value, verdict in e["cases"]]


# --- the real specification ---

def test_real_spec_loads():
    s = spec.load(ROOT / "specs" / "bandgap.toml")
    assert s.kit == "ihp-sg13g2"
    assert (s.vdd_min_v, s.vdd_max_v, s.temp_min_c, s.temp_max_c) == (1.08, 1.32, -40.0, 85.0)
    assert s.cload_f == 2e-12
    assert tuple(c.name for c in s.corners) == CORNER_NAMES
    fs = s.corners[CORNER_NAMES.index("fs_mixed")]
    assert fs == spec.Corner("fs_mixed", "fs", "res_wcs", "cap_typ", "hbt_bcs", 1.32, -40.0, 2e-12)
    assert s.corners[1] == spec.Corner("ss_wcs", "ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.08, -40.0, 2e-12)


def test_real_spec_values_by_hand():
    # Each value as written, by hand in SI: "0.5 %" is 0.005, "16 uA" is 16e-6 A, "50 mV" is 0.05 V.
    s = spec.load(ROOT / "specs" / "bandgap.toml")
    assert (s.vref_v, s.sigma_vref_rel, s.iq_a, s.tc_ppm_per_c, s.t_start_s) == (0.6, 0.005, 16e-6, 25.0, 5e-6)
    assert (s.psrr_10k_db, s.pm_deg, s.ipd_a, s.loop_gain_db, s.headroom_margin_v) == (50.0, 55.0, 0.5e-6, 60.0, 0.05)
    assert (s.tol_vref_rel, s.tol_tc_ppm_per_c, s.tol_iq_rel, s.tol_pm_deg) == (0.02, 10.0, 0.1, 10.0)


def test_points_by_hand():
    s = spec.load(ROOT / "specs" / "bandgap.toml")
    as_tuples = {name: [(p.corner.name, p.vdd_v, p.temp_c) for p in s.points(name)] for name in
                 ("iq", "tc", "vref_spread", "startup_mc")}
    # iq: 5 corners x 2 supplies x 3 temperatures.
    assert len(as_tuples["iq"]) == 30
    assert set(as_tuples["iq"]) == {(c, v, t) for c in CORNER_NAMES for v in (1.08, 1.32) for t in (-40, 27, 85)}
    # tc: 5 corners x 2 supplies, each at its corner's own temperature.
    own_temp = {"tt": 27, "ss_wcs": -40, "ff_bcs": 85, "sf_mixed": 85, "fs_mixed": -40}
    assert sorted(as_tuples["tc"]) == sorted((c, v, own_temp[c]) for c in CORNER_NAMES for v in (1.08, 1.32))
    # vref_spread: samples at tt, at tt's own 1.2 V, at -40, 27 and 85 C (the lock's at, since issue 27).
    assert as_tuples["vref_spread"] == [("tt", 1.2, -40.0), ("tt", 1.2, 27.0), ("tt", 1.2, 85.0)]
    # startup_mc: the two corners named, 1.08 V, -40 and 85 C.
    assert sorted(as_tuples["startup_mc"]) == sorted((c, 1.08, t) for c in ("ss_wcs", "ff_bcs") for t in (-40, 85))


def test_limit_in_si():
    s = spec.load(ROOT / "specs" / "bandgap.toml")
    assert s.limit("iq") == 20e-6            # max = 20, unit uA
    assert s.limit("startup") == 10e-6       # max = 10, unit us
    assert s.limit("pm") == 45.0             # min = 45 deg
    assert s.limit("psrr") == 40.0           # min = 40 dB
    assert s.limit("vref_spread") == 0.0066666
    assert s.row("iq").max == 20 and s.row("iq").unit == "uA"   # the row keeps the table's own numbers


@pytest.mark.parametrize("row", ["vref", "line", "nosuchrow"])
def test_limit_without_one_bound_refused(row):
    s = spec.load(ROOT / "specs" / "bandgap.toml")
    with pytest.raises(InputError, match=row):
        s.limit(row)


def test_unknown_row_points_refused():
    s = spec.load(ROOT / "specs" / "bandgap.toml")
    with pytest.raises(InputError, match="nosuchrow"):
        s.points("nosuchrow")


# --- quantities ---

def test_prefix_equals_plain_unit():
    plain = spec.load(CASES / "valid.toml")
    prefixed = spec.load(CASES / "prefix_600mv.toml")
    assert prefixed.vref_v == plain.vref_v == 0.6
    assert spec.Quantity.parse("600 mV") == spec.Quantity.parse("0.60 V") == spec.Quantity(0.6, "V")


@pytest.mark.parametrize("text, si, base", [
    ("14 uA", 14e-6, "A"), ("0.5 %", 0.005, "%"), ("2 pF", 2e-12, "F"), ("1.5 kohm", 1500.0, "ohm"),
    ("3 Gohm", 3e9, "ohm"), ("7 fF", 7e-15, "F"), ("4 ns", 4e-9, "s"), ("2 MV", 2e6, "V"), ("-3 mV", -3e-3, "V"),
    ("25 ppm/C", 25.0, "ppm/C"), ("1e1 dB", 10.0, "dB"), (".5 deg", 0.5, "deg")])
def test_quantity_by_hand(text, si, base):
    assert spec.Quantity.parse(text) == spec.Quantity(si, base)


@pytest.mark.parametrize("text", ["14", "14uA", "14 u A", "14 xA", "5 mdeg", "5 k%", "5 kppm/C", "1,5 V",
                                  "nan V", "inf V", "0x10 V", "", "V 14"])
def test_quantity_garbled_refused(text):
    with pytest.raises(ValueError):
        spec.Quantity.parse(text)


# --- errors in the specification file: one case file each ---

@pytest.mark.parametrize("case, key", [
    ("unknown_key_top", "trim"),
    ("unknown_key_aims", "aims.vref_trim"),
    ("unknown_section", "layout"),
    ("missing_aims_pm", "aims.pm"),
    ("missing_headroom", "headroom"),
    ("missing_kit", "kit"),
    ("unit_iq_uv", "aims.iq"),
    ("unit_pm_prefix", "aims.pm"),
    ("unit_missing", "aims.vref"),
    ("unit_no_space", "aims.vref"),
    ("number_garbled", "aims.tc"),
    ("number_nan", "tolerance.iq"),
    ("number_not_text", "aims.vref"),
    ("range_margin_0", "headroom.margin"),
    ("kit_nokit", "kit"),
    ("limits_missing", "limits"),
    ("limits_folder", "limits"),
    ("aim_iq_20_001ua", "aims.iq"),
    ("garbled", "not TOML"),
])
def test_spec_file_error(case, key):
    path = CASES / f"{case}.toml"
    _refused(path, key, str(path))


def test_wrong_unit_names_the_unit():
    _refused(CASES / "unit_iq_uv.toml", "aims.iq", "'14 uV'", "the unit is A")


def test_kit_nokit_names_it():
    _refused(CASES / "kit_nokit.toml", "nokit", "ihp-sg13g2")


def test_missing_spec_file_refused(tmp_path):
    _refused(tmp_path / "no_such.toml", "no_such.toml")


def test_iq_aim_at_limit_accepted_just_past_refused():
    assert spec.load(CASES / "aim_iq_20ua.toml").iq_a == 20e-6
    _refused(CASES / "aim_iq_20_001ua.toml", "aims.iq", "'20.001 uA'", "looser", "iq", "max 20 uA")


# --- every edge ---

@pytest.mark.parametrize("key, value, verdict", _edge_cases("range"))
def test_physical_range_edge(tmp_path, key, value, verdict):
    limits = _limits_copy(tmp_path, *(("spec", row, bound, v) for row, bound, v in WIDE_ROWS))
    path = _spec_file(tmp_path, limits, {key: value})
    if verdict == "accepted":
        s = spec.load(path)
        field = next(k.field for k in spec.KEYS if f"{k.section}.{k.key}" == key)
        assert getattr(s, field) == spec.Quantity.parse(value).si
    else:
        _refused(path, key, verdict)


@pytest.mark.parametrize("key, value, verdict", _edge_cases("aim"))
def test_aim_against_locked_limit_edge(tmp_path, key, value, verdict):
    path = _spec_file(tmp_path, LOCKED, {key: value})
    if verdict == "accepted":
        spec.load(path)
    else:
        _refused(path, key, verdict, str(LOCKED))


# --- errors in the limits file: a copy edited here ---

@pytest.mark.parametrize("edits, replace, key", [
    ((("corner", "ss_wcs", "params", "{}"),), (), "corner.ss_wcs.params.cload"),
    ((("corner", "ss_wcs", "params", None),), (), "corner.ss_wcs.params"),
    ((("corner", "ss_wcs", "params", "{cload = 2e-12, vddio = 3.0}"),), (), "corner.ss_wcs.params.vddio"),
    ((("corner", "ss_wcs", "params", '{cload = "2p"}'),), (), "corner.ss_wcs.params.cload"),
    ((("corner", "ss_wcs", "params", "{cload = 0.0}"),), (), "corner.ss_wcs.params.cload"),
    ((("corner", "tt", "params", "{cload = 3e-12}"),), (), "cload"),          # the first corner differs
    ((("corner", "fs_mixed", "params", "{cload = 3e-12}"),), (), "cload"),    # the last corner differs
    ((("corner", "sf_mixed", "bias", "1"),), (), "corner.sf_mixed.bias"),
    ((("corner", "sf_mixed", "res", '"high"'),), (), "corner.sf_mixed.res"),
    ((("corner", "sf_mixed", "process", '"xx"'),), (), "corner.sf_mixed.process"),
    ((("corner", "sf_mixed", "vdd", '"1.08"'),), (), "corner.sf_mixed.vdd"),
    ((("corner", "sf_mixed", "temp", None),), (), "corner.sf_mixed.temp"),
    ((("spec", "iq", "margin", "1"),), (), "spec.iq.margin"),
    ((("spec", "iq", "at", "{vdd = [1.08, 1.32], cload = [2e-12]}"),), (), "spec.iq.at.cload"),
    ((("spec", "iq", "at", '{vdd = [1.08, "x"]}'),), (), "spec.iq.at.vdd"),
    ((("spec", "iq", "at", "{vdd = []}"),), (), "spec.iq.at.vdd"),
    ((("spec", "iq", "unit", '"V"'),), (), "spec.iq.unit"),
    ((("spec", "iq", "unit", '"furlong"'),), (), "spec.iq.unit"),
    ((("spec", "iq", "max", '"20"'),), (), "spec.iq.max"),
    ((("spec", "iq", "max", None),), (), "spec.iq"),
    ((("spec", "iq", "figure", None),), (), "spec.iq.figure"),
    ((("spec", "startup_mc", "corners", '["ss_wcs", "nocorner"]'),), (), "spec.startup_mc.corners"),
    ((("spec", "startup_mc", "samples", "0"),), (), "spec.startup_mc.samples"),
    ((("spec", "tc", "stretch", '"yes"'),), (), "spec.tc.stretch"),
    ((("spec", "vref_spread", "statistic", '"sigma"'),), (), "spec.vref_spread.statistic"),
    ((("spec", "iq", "name", '"iq_active"'),), (), "spec.iq"),               # the row the iq aim is held to
    ((), (('kit = "ihp-sg13g2"', 'kit = "nokit"'),), "kit"),
    ((), (('kind = "analog"', 'kind = "analog"\nbench = "x"'),), "bench"),
    ((), (("[[spec]]\nname = \"tc\"", "[[spec]]\nname = \"iq\""),), "spec.name"),
    ((), (('name = "ss_wcs"', 'name = "tt"'),), "corner.name"),
    ((), (('process = "tt"\n', 'process = "tt\n'),), "not TOML"),
])
def test_limits_file_error(tmp_path, edits, replace, key):
    limits = _limits_copy(tmp_path, *edits, replace=replace)
    _refused(_spec_file(tmp_path, limits), key, str(limits))


def test_limits_file_not_readable_names_it(tmp_path):
    limits = tmp_path / "bandgap.limits.toml"
    limits.write_bytes(b"kit = \"ihp-sg13g2\"\n\xff\xfe\n")
    _refused(_spec_file(tmp_path, limits), str(limits), "not TOML")


# --- least and greatest: each extreme from a row's at and from a corner ---

@pytest.mark.parametrize("edit, field, expected", [
    (("spec", "iq", "at", "{vdd = [1.0, 1.32], temp = [-40, 27, 85]}"), "vdd_min_v", 1.0),
    (("corner", "tt", "vdd", "0.9"), "vdd_min_v", 0.9),
    (("spec", "iq", "at", "{vdd = [1.08, 1.4], temp = [-40, 27, 85]}"), "vdd_max_v", 1.4),
    (("corner", "tt", "vdd", "1.5"), "vdd_max_v", 1.5),
    (("spec", "iq", "at", "{vdd = [1.08, 1.32], temp = [-55, 27, 85]}"), "temp_min_c", -55.0),
    (("corner", "tt", "temp", "-60"), "temp_min_c", -60.0),
    (("spec", "iq", "at", "{vdd = [1.08, 1.32], temp = [-40, 27, 125]}"), "temp_max_c", 125.0),
    (("corner", "tt", "temp", "130"), "temp_max_c", 130.0),
])
def test_extremes_from_rows_and_corners(tmp_path, edit, field, expected):
    s = spec.load(_spec_file(tmp_path, _limits_copy(tmp_path, edit)))
    assert getattr(s, field) == expected


def test_cload_equal_everywhere_is_the_load(tmp_path):
    edits = [("corner", c, "params", "{cload = 5e-12}") for c in CORNER_NAMES]
    s = spec.load(_spec_file(tmp_path, _limits_copy(tmp_path, *edits)))
    assert s.cload_f == 5e-12


def test_row_corners_without_samples(tmp_path):
    limits = _limits_copy(tmp_path, ("spec", "iq", "corners", '["ff_bcs"]'))
    s = spec.load(_spec_file(tmp_path, limits))
    assert len(s.points("iq")) == 6 and {p.corner.name for p in s.points("iq")} == {"ff_bcs"}


def test_samples_row_without_tt_refused(tmp_path):
    limits = _limits_copy(tmp_path, replace=(('name = "tt"', 'name = "typ"'),))
    _refused(_spec_file(tmp_path, limits), "spec.vref_spread.corners", str(limits))


def test_load_writes_nothing(tmp_path):
    path = _spec_file(tmp_path, _limits_copy(tmp_path))
    before = sorted(p.name for p in tmp_path.iterdir())
    spec.load(path)
    assert sorted(p.name for p in tmp_path.iterdir()) == before
