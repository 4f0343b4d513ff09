"""latchup (the kit's LU.b on each part of N+Activ): the cases of tests/cases/latchup/cases.toml drawn into GDS in the
test's folder, bad input, and the cells of build/gds (built by `make views` before the tests, as the Makefile runs
them)."""

from __future__ import annotations

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from culwakeref.cli import LAID_OUT
from culwakeref.latchup import (ACTIV, FIGURE_STEP_UM, LU_B_UM, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK,
                                LatchupInputError, check, corners_within)

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "latchup" / "cases.toml").read_text())
BUILT = ROOT / "build" / "gds"
CELLS = LAID_OUT
# The figure: at most two bisection steps over the distance (latchup's docstring), never under it by more than the
# polygon's corners' rounding to the 1 nm grid.
FIGURE_TOL_UM = 2 * FIGURE_STEP_UM
ROUNDING_UM = 0.001


def assert_figure(figure_um: float, hand_um: float):
    assert hand_um - ROUNDING_UM <= figure_um <= hand_um + FIGURE_TOL_UM, (figure_um, hand_um)


def draw(path: Path, case: dict, dbu: float = 0.001, cells: int = 1) -> Path:
    """The case's boxes into one top cell (and empty extra top cells when cells > 1)."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("case")
    for _ in range(cells - 1):
        layout.create_cell(f"extra{_}")

    def put(ld, box):
        top.shapes(layout.layer(*ld)).insert(db.DBox(*box))
    for box in case.get("tie", []):
        put(ACTIV, box)
        put(PSD, box)
    for box in case.get("nact", []):
        put(ACTIV, box)
    for key, ld in (("nwell", NWELL), ("pwell_block", PWELL_BLOCK), ("nsd_block", NSD_BLOCK)):
        for box in case.get(key, []):
            put(ld, box)
    layout.write(str(path))
    return path


def run_cli(*args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(p for p in (str(ROOT / "src"), env.get("PYTHONPATH")) if p)
    return subprocess.run([sys.executable, "-m", "culwakeref.latchup", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(tmp_path, name):
    case = CASES[name]
    result = check(str(draw(tmp_path / f"{name}.gds", case)))
    assert len(result.far_parts) == case["far_parts"]
    assert result.passed == (case["far_parts"] == 0)
    if math.isinf(case["farthest_um"]):
        assert math.isinf(result.farthest_um)
    else:
        assert_figure(result.farthest_um, case["farthest_um"])
    if "far_centre_um" in case:
        assert result.far_parts[0] == pytest.approx(tuple(case["far_centre_um"]), abs=0.002)


@pytest.mark.parametrize("name, code", [("inside_along_x", 0), ("past_along_x", 1), ("long_channel", 1)])
def test_cli_exit(tmp_path, name, code):
    proc = run_cli(draw(tmp_path / f"{name}.gds", CASES[name]))
    assert proc.returncode == code, proc.stdout + proc.stderr
    assert proc.stdout.splitlines()[0].endswith("pass" if code == 0 else "FAIL")


def test_cli_worst_exit_of_several(tmp_path):
    clean = draw(tmp_path / "a.gds", CASES["inside_along_x"])
    bad = draw(tmp_path / "b.gds", CASES["past_along_x"])
    for order in ((clean, bad), (bad, clean)):
        assert run_cli(*order).returncode == 1


def test_no_nact_is_nothing_to_judge(tmp_path):
    result = check(str(draw(tmp_path / "ties.gds", {"tie": [[0, 0, 1, 1]]})))
    assert result.passed and result.farthest_um is None
    assert "nothing to judge" in result.report_lines()[0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(LatchupInputError, match="no such file"):
        check(str(tmp_path / "none.gds"))
    assert run_cli(tmp_path / "none.gds").returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no GDS stream" * 4)
    with pytest.raises(LatchupInputError):
        check(str(path))
    proc = run_cli(path)
    assert proc.returncode == 2 and "latchup: error" in proc.stderr


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(LatchupInputError, match="2 top cells"):
        check(str(draw(tmp_path / "two.gds", CASES["inside_along_x"], cells=2)))


def test_other_database_unit_fails(tmp_path):
    with pytest.raises(LatchupInputError, match="database unit"):
        check(str(draw(tmp_path / "dbu.gds", CASES["inside_along_x"], dbu=0.005)))


@pytest.mark.parametrize("radius_nm, step_nm", [(2100, 5), (5600, 5), (20000, 5), (4, 5)])
def test_corners_within_step(radius_nm, step_nm):
    """The polygon on the circle falls short of it by r (1 - cos(pi / n)): no more than the step."""
    n = corners_within(step_nm, radius_nm)
    assert n % 8 == 0
    if n < 256 and radius_nm > step_nm:
        assert radius_nm * (1 - math.cos(math.pi / n)) <= step_nm


# --- the built cells ---

@pytest.fixture(scope="module")
def built():
    missing = [c for c in CELLS if not (BUILT / f"{c}.gds").is_file()]
    if missing:
        pytest.fail(f"build/gds lacks {', '.join(missing)}: run `make views` first")
    return {c: check(str(BUILT / f"{c}.gds")) for c in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_within_lu_b(built, cell):
    result = built[cell]
    assert result.passed, "\n".join(result.report_lines())
    assert result.farthest_um is None or result.farthest_um < LU_B_UM


def test_amp_figure_by_hand(built):
    """cwr_amp's farthest N+Activ: the middle of the pair's top dummy channel, 40 um long, so the ring's sides are
    22 um away and the nearest ties are the strip below and the ring's top side. Below: the strip's Activ ends
    0.35 um under the unit's Activ (TIE_TO_ACTIV). Above: the gate pad 0.52 um (0.18 um to the pad, 0.34 um of pad),
    then RING_GAP 0.6 um to the ring. Across W = 9.75 um: (0.35 + 9.75 + 0.52 + 0.6) / 2 = 5.61 um."""
    hand_um = (0.35 + 9.75 + 0.52 + 0.6) / 2
    assert_figure(built["cwr_amp"].farthest_um, hand_um)
    assert_figure(built["cwr_bandgap"].farthest_um, hand_um)
