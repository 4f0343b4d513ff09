"""layoutcheck on the MOS arrays (MOS_ARRAYS: cwr_mirror; cwr_amp's pair and loads): the pure steps on stand-in units, then cwr_mirror GDS
drawn in the test's folder by the project's own writer (cli.write_gds, as `make gds`), and bad input."""

from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import gds_cases  # noqa: E402

from culwakeref import cli  # noqa: E402
from culwakeref.bandgap import circuit  # noqa: E402
from culwakeref.bandgap.params import AmpParams, MirrorParams  # noqa: E402
from culwakeref.layoutcheck import (CENTROID_LIMIT_NM, MOS_ARRAYS, ROW_GAP_MAX_UM, LayoutCheckError,  # noqa: E402
                                    MosUnit, check_mos_array, check_row_ends, judge_mos_array, mos_rows,
                                    worst_centroid_pair)

ROOT = Path(__file__).resolve().parents[1]
MIRROR, = MOS_ARRAYS["cwr_mirror"]
FAULT_TEXTS = ("dummy missing", "centroids apart")
PITCH_UM = 6.63     # a mirror unit's pitch in the row (W 5.75 um + 0.88 um)
W_UM, L_UM = 5.75, 20.0


def run_cli(*args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(p for p in (str(ROOT / "src"), env.get("PYTHONPATH")) if p)
    return subprocess.run([sys.executable, "-m", "culwakeref.layoutcheck", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=120)


# --- stand-in units ---

def unit(role: str, slot: int, dx_nm: float = 0.0, x_um: float = 10.0, y0_um: float = 0.0) -> MosUnit:
    """A unit in slot `slot` of a row at x_um, moved dx_nm across the row."""
    net = MIRROR.supply if role == "dummy" else MIRROR.drains.get(role, "X")
    return MosUnit(x_um + dx_nm / 1000, y0_um + slot * PITCH_UM, L_UM, W_UM, net, role)


def mirror_row(order: str = "dummy M1 M2 M3 M3 M2 M1 dummy", shift_nm: dict | None = None, **kw) -> list[MosUnit]:
    shift_nm = shift_nm or {}
    return [unit(role, i, shift_nm.get(role, 0.0), **kw) for i, role in enumerate(order.split())]


def test_clean_row_passes():
    result = judge_mos_array(mirror_row(), MIRROR)
    assert result.failures == []
    assert (result.dummies_found, result.dummies_expected, result.outside) == (2, 2, 0)
    assert [u.role for u in result.rows[0]] == "dummy M1 M2 M3 M3 M2 M1 dummy".split()
    assert result.worst[2] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shift_nm, passes", [(4.9, True), (CENTROID_LIMIT_NM, True), (5.1, False)])
def test_centroid_limit(shift_nm, passes):
    # both M1 units moved across the row: M1's centroid lies shift_nm from M2's and M3's
    result = judge_mos_array(mirror_row(shift_nm={"M1": shift_nm}), MIRROR)
    worst, failures = result.worst, result.failures
    assert worst[2] == pytest.approx(shift_nm, abs=1e-6)
    assert {worst[0], worst[1]} in ({"M1", "M2"}, {"M1", "M3"})
    assert (failures == []) == passes
    if not passes:
        assert failures == [f"centroids apart: {worst[0]}-{worst[1]} {shift_nm:.1f} nm over 5 nm; "
                            f"M1 (10.005, 23.205), M2 (10.000, 23.205), M3 (10.000, 23.205) um"]


@pytest.mark.parametrize("names", [("M1", "M2", "M3"), ("M3", "M2", "M1"), ("M2", "M3", "M1"), ("M1", "M3", "M2")])
def test_worst_pair_in_any_order(names):
    # M1-M2 3 nm, M1-M3 4 nm, M2-M3 5 nm: the worst is M2-M3, wherever it comes
    points = {"M1": (0.0, 0.0), "M2": (0.003, 0.0), "M3": (0.0, 0.004)}
    a, b, offset = worst_centroid_pair({n: points[n] for n in names})
    assert {a, b} == {"M2", "M3"}
    assert offset == pytest.approx(5.0)


@pytest.mark.parametrize("shifts, pair, offset", [({"M1": 2.0, "M3": -4.0}, {"M1", "M3"}, 6.0),
                                                  ({"M1": -4.0, "M3": 2.0}, {"M1", "M3"}, 6.0),
                                                  ({"M1": 4.0, "M2": 1.0}, {"M1", "M3"}, 4.0),
                                                  ({"M2": 1.0, "M1": 4.0}, {"M1", "M3"}, 4.0)])
def test_worst_of_unequal_offsets(shifts, pair, offset):
    result = judge_mos_array(mirror_row(shift_nm=shifts), MIRROR)
    worst, failures = result.worst, result.failures
    assert {worst[0], worst[1]} == pair
    assert worst[2] == pytest.approx(offset, abs=1e-6)
    assert (failures == []) == (offset <= CENTROID_LIMIT_NM)


def test_worst_pair_needs_two_devices():
    assert worst_centroid_pair({"M1": (0.0, 0.0)}) is None


@pytest.mark.parametrize("order, ends", [("M1 M2 M3 M3 M2 M1 dummy", ["row 1 bottom end: M1"]),
                                         ("dummy M1 M2 M3 M3 M2 M1", ["row 1 top end: M1"]),
                                         ("M1 M2 M3 M3 M2 M1", ["row 1 bottom end: M1", "row 1 top end: M1"])])
def test_missing_dummy_at_either_end_fails(order, ends):
    result = judge_mos_array(mirror_row(order), MIRROR)
    failures = result.failures
    assert (result.dummies_found, result.dummies_expected) == (2 - len(ends), 2)
    assert len(failures) == 1 and failures[0].startswith("dummy missing: ")
    for end in ends:
        assert end in failures[0]


def test_every_row_needs_its_dummies():
    # a second row to the right, its top dummy missing
    units = mirror_row() + mirror_row("dummy M1 M2 M3 M3 M2 M1", x_um=40.0)
    found, expected, missing = check_row_ends(mos_rows(units))
    assert (found, expected) == (3, 4)
    assert missing == [f"row 2 top end: M1 at (40.000, {6 * PITCH_UM:.3f}) um"]


@pytest.mark.parametrize("extra_um, n_rows", [(0.0, 1), (ROW_GAP_MAX_UM - 0.88 - 0.01, 1),
                                               (ROW_GAP_MAX_UM - 0.88 + 0.01, 2)])
def test_rows_break_past_the_gap(extra_um, n_rows):
    # channels 0.88 um apart in a row as mos_row draws them; the upper half moved up by extra_um
    units = mirror_row("dummy M1 M2 M3") + mirror_row("M3 M2 M1 dummy", y0_um=4 * PITCH_UM + extra_um)
    assert len(mos_rows(units)) == n_rows


def test_rows_join_channels_of_other_lengths():
    # a shorter unit whose channel overlaps the row's in x belongs to the row
    units = mirror_row("dummy M1 M2")
    units.append(MosUnit(5.0, 3 * PITCH_UM, 4.0, W_UM, "VDD", "dummy"))
    assert [len(r) for r in mos_rows(units)] == [4]


def test_unclassified_unit_fails():
    units = mirror_row()
    units[3] = MosUnit(units[3].x_um, units[3].y_um, L_UM, W_UM, "G,VREF", "unclassified")
    failures = judge_mos_array(units, MIRROR).failures
    assert failures[0].startswith("unclassified units (drain not on A, B, VREF or VDD): 1 at ")
    assert "'G,VREF'" in failures[0]


def test_device_without_units_fails():
    failures = judge_mos_array(mirror_row("dummy M1 M3 M3 M1 dummy"), MIRROR).failures
    assert failures == ["centroid not measured: no unit of M2"]


def test_no_unit_of_the_array_is_bad_input():
    with pytest.raises(LayoutCheckError, match="no array of M1, M2, M3"):
        judge_mos_array(mirror_row("dummy dummy"), MIRROR)


# --- cwr_mirror drawn by the project's writer ---

def draw_mirror(folder: Path, edit=None) -> Path:
    """cwr_mirror from the default parameters (m_core 4), its row order changed by edit, drawn as `make gds` does."""
    devices = circuit.mirror_devices(MirrorParams())
    if edit is not None:
        order = devices["layout"]["rows"][0]["order"]
        devices["layout"]["rows"][0]["order"] = edit(order)
    for sub in ("devices", "gds"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    (folder / "devices" / "cwr_mirror.json").write_text(json.dumps(devices))
    return cli.write_gds(devices, folder)


def _swap_first_m1_m3(order: list[str]) -> list[str]:
    i, j = order.index("M1"), order.index("M3")
    order[i], order[j] = order[j], order[i]
    return order


EDITS = {
    "clean": None,
    "no_bottom_dummy": lambda order: order[1:],
    "no_top_dummy": lambda order: order[:-1],
    "swapped": _swap_first_m1_m3,
}


@pytest.fixture(scope="module")
def mirrors(tmp_path_factory) -> dict[str, Path]:
    return {name: draw_mirror(tmp_path_factory.mktemp(name), edit) for name, edit in EDITS.items()}


def test_drawn_mirror_passes(mirrors):
    proc = run_cli(mirrors["clean"])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stderr == ""
    out = proc.stdout.splitlines()
    assert out == check_mos_array(mirrors["clean"], MIRROR).report_lines()
    assert out[0] == "row 1 (x 12.975 um, bottom to top): dummy M1 M2 M3 M1 M2 M3 M3 M2 M1 M3 M2 M1 dummy"
    assert "units: M1 4, M2 4, M3 4, dummy 2; outside the array's rows: 0" in out
    assert "dummies at row ends: 2 of 2" in out
    assert "centroid offset: 0.0 nm (limit 5 nm), worst pair M1-M2" in out
    assert out[-1] == "layoutcheck: pass"
    assert not any(t in proc.stdout for t in FAULT_TEXTS)


@pytest.mark.parametrize("name, end", [("no_bottom_dummy", "row 1 bottom end: M1"),
                                       ("no_top_dummy", "row 1 top end: M1")])
def test_drawn_mirror_without_a_dummy_fails(mirrors, name, end):
    proc = run_cli(mirrors[name])
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "dummies at row ends: 1 of 2" in proc.stdout
    fault = [line for line in proc.stdout.splitlines() if line.startswith("dummy missing: ")]
    assert len(fault) == 1 and end in fault[0]
    assert "layoutcheck: pass" not in proc.stdout


def test_drawn_mirror_with_units_swapped_fails(mirrors):
    result = check_mos_array(mirrors["swapped"], MIRROR)
    proc = run_cli(mirrors["swapped"])
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert proc.stdout.splitlines() == result.report_lines()
    a, b, offset = result.worst
    # the unit pitch read from the GDS: 4 / m_core = one pitch between M1 and M3
    ys = [u.y_um for u in result.rows[0]]
    assert (a, b) == ("M1", "M3")
    assert offset == pytest.approx((ys[1] - ys[0]) * 1000, abs=1e-3)
    assert f"centroids apart: M1-M3 {offset:.1f} nm over 5 nm" in proc.stdout
    assert "dummy missing" not in proc.stdout


# --- cwr_amp's input pair and loads, drawn by the project's writer ---

def draw_amp(folder: Path, row: str | None = None, edit=None) -> Path:
    """cwr_amp from the default parameters, the named row's order changed by edit, drawn as `make gds` does."""
    devices = circuit.amp_devices(AmpParams())
    if row is not None:
        spec, = [r for r in devices["layout"]["rows"] if r["name"] == row]
        spec["order"] = edit(spec["order"])
    for sub in ("devices", "gds"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    (folder / "devices" / "cwr_amp.json").write_text(json.dumps(devices))
    return cli.write_gds(devices, folder)


def _sort_inner(order: list[str]) -> list[str]:
    """ABBA -> AABB between the end dummies: the two devices' centroids part by two unit pitches."""
    return [order[0], *sorted(order[1:-1]), order[-1]]


@pytest.fixture(scope="module")
def amps(tmp_path_factory) -> dict[str, Path]:
    cases = {"clean": (None, None), "pair_aabb": ("pair", _sort_inner), "loads_aabb": ("loads", _sort_inner)}
    return {name: draw_amp(tmp_path_factory.mktemp(name), row, edit) for name, (row, edit) in cases.items()}


def test_amp_arrays_are_the_pair_and_the_loads():
    pair, loads = MOS_ARRAYS["cwr_amp"]
    assert (pair.name, pair.kind, pair.drains, pair.supply) == ("pair", "nmos", {"MIA": "X", "MIB": "D"}, "VSS")
    assert (loads.name, loads.kind, loads.drains, loads.supply) == ("loads", "pmos", {"MLD": "D", "MLX": "X"}, "VDD")


def test_drawn_amp_passes(amps):
    proc = run_cli(amps["clean"])
    assert proc.returncode == 0, proc.stdout + proc.stderr
    out = proc.stdout.splitlines()
    assert out[0] == "-- pair" and "-- loads" in out
    rows = [line.split(": ", 1)[1] for line in out if line.startswith("row 1 ")]
    assert rows == ["dummy MIA MIB MIB MIA dummy", "dummy MLD MLX MLX MLD dummy"]
    assert out.count("dummies at row ends: 2 of 2") == 2
    assert "centroid offset: 0.0 nm (limit 5 nm), worst pair MIA-MIB" in out
    assert "centroid offset: 0.0 nm (limit 5 nm), worst pair MLD-MLX" in out
    assert out[-1] == "layoutcheck: pass"
    assert not any(t in proc.stdout for t in FAULT_TEXTS)


@pytest.mark.parametrize("case, failing, passing", [("pair_aabb", "MIA-MIB", "MLD-MLX"),
                                                    ("loads_aabb", "MLD-MLX", "MIA-MIB")])
def test_drawn_amp_fails_when_either_array_parts(amps, case, failing, passing):
    # one array of the two fails, the first or the second: the cell fails either way
    proc = run_cli(amps[case])
    assert proc.returncode == 1, proc.stdout + proc.stderr
    apart = [line for line in proc.stdout.splitlines() if line.startswith("centroids apart: ")]
    assert len(apart) == 1 and apart[0].startswith(f"centroids apart: {failing} ")
    assert f"centroid offset: 0.0 nm (limit 5 nm), worst pair {passing}" in proc.stdout
    assert "layoutcheck: pass" not in proc.stdout


# --- bad input: one line on stderr, exit 2 ---

def assert_bad_input(proc: subprocess.CompletedProcess, text: str) -> None:
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stdout == ""
    assert len(proc.stderr.splitlines()) == 1
    assert proc.stderr.startswith("layoutcheck: error: ")
    assert text in proc.stderr


def test_missing_gds(tmp_path):
    assert_bad_input(run_cli(tmp_path / "cwr_mirror.gds", "--cell", "cwr_mirror"), "no such file")


def test_garbled_gds(tmp_path, mirrors):
    garbled = tmp_path / "cwr_mirror.gds"
    garbled.write_text("HEADER 600\nthis is not a GDS stream\n" * 20)
    assert_bad_input(run_cli(garbled, "--cell", "cwr_mirror"), "cannot read")
    truncated = tmp_path / "truncated.gds"
    data = mirrors["clean"].read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    assert_bad_input(run_cli(truncated, "--cell", "cwr_mirror"), "cannot read")


def test_gds_without_the_cell(tmp_path):
    npn = gds_cases.draw_case("clean", tmp_path)
    assert_bad_input(run_cli(npn, "--cell", "cwr_mirror"), "no cell cwr_mirror in")


def test_cell_without_a_channel(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cwr_mirror")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "cwr_mirror.gds"
    layout.write(str(path))
    assert_bad_input(run_cli(path), "no pmos channel (GatPoly over Activ) in cwr_mirror")


def test_cell_without_the_array(tmp_path, mirrors):
    # the drawn mirror with its labels gone: no drain reaches A, B or VREF
    layout = db.Layout()
    layout.read(str(mirrors["clean"]))
    for layer in (layout.find_layer(8, 25), layout.find_layer(10, 25), layout.find_layer(30, 25)):
        if layer is not None:
            layout.clear_layer(layer)
    path = tmp_path / "cwr_mirror.gds"
    layout.write(str(path))
    assert_bad_input(run_cli(path), "no pmos unit of cwr_mirror has its drain on A, B, VREF")


def test_gds_with_two_top_cells_needs_a_cell(tmp_path, mirrors):
    layout = db.Layout()
    layout.read(str(mirrors["clean"]))
    layout.create_cell("stray")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert_bad_input(run_cli(path), "has 2 top cells (")
    assert "name one with --cell" in run_cli(path).stderr
    assert run_cli(path, "--cell", "cwr_mirror").returncode == 0


def test_cell_with_no_check(mirrors):
    assert_bad_input(run_cli(mirrors["clean"], "--cell", "cwr_pd"), "no check for cell cwr_pd")


# --- every checked cell at once (make layoutcheck) ---

def test_all_cells(tmp_path, mirrors, amps):
    gds_cases.draw_case("clean", tmp_path).rename(tmp_path / "cwr_npn_cc.gds")
    (tmp_path / "cwr_mirror.gds").write_bytes(mirrors["clean"].read_bytes())
    (tmp_path / "cwr_amp.gds").write_bytes(amps["clean"].read_bytes())
    proc = run_cli("--all", tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    out = proc.stdout.splitlines()
    assert [line for line in out if line.startswith("== ")] == [f"== cwr_npn_cc: {tmp_path}/cwr_npn_cc.gds",
                                                                 f"== cwr_mirror: {tmp_path}/cwr_mirror.gds",
                                                                 f"== cwr_amp: {tmp_path}/cwr_amp.gds"]
    assert out.count("layoutcheck: pass") == 3
    assert out[-1] == "layoutcheck: 3 cells, all pass"


def test_all_cells_fail_if_one_fails(tmp_path, mirrors, amps):
    gds_cases.draw_case("clean", tmp_path).rename(tmp_path / "cwr_npn_cc.gds")
    (tmp_path / "cwr_mirror.gds").write_bytes(mirrors["no_top_dummy"].read_bytes())
    (tmp_path / "cwr_amp.gds").write_bytes(amps["clean"].read_bytes())
    proc = run_cli("--all", tmp_path)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert proc.stdout.splitlines()[-1] == "layoutcheck: 3 cells, failed: cwr_mirror"


def test_all_cells_with_one_missing(tmp_path, mirrors, amps):
    (tmp_path / "cwr_mirror.gds").write_bytes(mirrors["clean"].read_bytes())
    (tmp_path / "cwr_amp.gds").write_bytes(amps["clean"].read_bytes())
    proc = run_cli("--all", tmp_path)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stderr.splitlines() == [f"layoutcheck: error: no such file: {tmp_path}/cwr_npn_cc.gds"]
    assert "layoutcheck: pass" in proc.stdout    # the mirror and the amplifier are still checked
    assert proc.stdout.splitlines()[-1] == "layoutcheck: 3 cells, failed: cwr_npn_cc"
