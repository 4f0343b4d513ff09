"""layoutcheck on synthetic cwr_npn_cc GDS drawn from tests/cases/layoutcheck/*.toml, and on bad input."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

# the helper sits next to this file; import it whether or not tests/ is a package
sys.path.insert(0, str(Path(__file__).parent))
import gds_cases  # noqa: E402

from culwakeref.layoutcheck import LayoutCheckError, check  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FAULT_TEXTS = ("guard ring open", "dummy missing")
N_FIGURE_LINES = 4


def run_cli(*args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(p for p in (str(ROOT / "src"), env.get("PYTHONPATH")) if p)
    return subprocess.run([sys.executable, "-m", "culwakeref.layoutcheck", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=120)


@pytest.mark.parametrize("name", gds_cases.case_names())
def test_case(name: str, tmp_path: Path) -> None:
    expect = gds_cases.load_case(name)["expect"]
    gds = gds_cases.draw_case(name, tmp_path)

    proc = run_cli(gds)
    out = proc.stdout.splitlines()
    assert proc.returncode == expect["exit"], proc.stdout + proc.stderr
    assert proc.stderr == ""
    # figure lines never carry the fault harness's texts
    assert not any(t in line for line in out[:N_FIGURE_LINES] for t in FAULT_TEXTS)

    result = check(gds)
    assert result.report_lines() == out
    assert result.passed == (expect["exit"] == 0)
    if expect["exit"] == 0:
        assert out[-1] == "layoutcheck: pass"
        assert not any(t in proc.stdout for t in FAULT_TEXTS)
    else:
        assert "layoutcheck: pass" not in proc.stdout

    if "ring_gaps" in expect:
        assert f"ring gaps: {expect['ring_gaps']}" in out
        assert result.ring_gaps == expect["ring_gaps"]
    if "dummies" in expect:
        found, expected = expect["dummies"]
        assert f"dummies: {found} found of {expected} expected" in out
        assert (result.dummies_found, result.dummies_expected) == (found, expected)
    if "units" in expect:
        q1, q2 = expect["units"]
        assert f"units: Q1 {q1}, Q2 {q2}" in out
        assert (result.q1_units, result.q2_units) == (q1, q2)
    if "offset_nm" in expect:
        if expect["offset_nm"] == "n/a":
            assert result.centroid_offset_nm is None
        else:
            assert f"centroid offset: {expect['offset_nm']:.1f} nm (limit 5 nm)" in out
            assert result.centroid_offset_nm == pytest.approx(expect["offset_nm"], abs=1e-6)
    for text in expect.get("contains", []):
        assert text in proc.stdout


@pytest.fixture
def clean_gds(tmp_path: Path) -> Path:
    return gds_cases.draw_case("clean", tmp_path)


def bad_input_files(tmp_path: Path, clean: Path) -> dict[str, Path]:
    truncated = tmp_path / "truncated.gds"
    data = clean.read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nthis is not a GDS stream\n" * 20)
    no_emwind = tmp_path / "no_emwind.gds"
    layout = db.Layout()
    layout.read(str(clean))
    layout.clear_layer(layout.find_layer(*gds_cases.EMWIND))
    layout.write(str(no_emwind))
    return {
        "missing": tmp_path / "missing.gds",
        "truncated": truncated,
        "garbled": garbled,
        "no_emwind": no_emwind,
    }


@pytest.mark.parametrize("kind", ["missing", "truncated", "garbled", "no_emwind"])
def test_bad_input_exit_2(kind: str, tmp_path: Path, clean_gds: Path) -> None:
    path = bad_input_files(tmp_path, clean_gds)[kind]
    proc = run_cli(path)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stdout == ""  # no figure printed as if measured
    assert proc.stderr.startswith("layoutcheck: error: ")
    assert len(proc.stderr.splitlines()) == 1
    with pytest.raises(LayoutCheckError):
        check(path)


def test_missing_cell_exit_2(clean_gds: Path) -> None:
    proc = run_cli(clean_gds, "--cell", "no_such_cell")
    assert proc.returncode == 2
    assert proc.stdout == ""
    assert "no check for cell no_such_cell" in proc.stderr
    with pytest.raises(LayoutCheckError, match="no cell no_such_cell"):
        check(clean_gds, cell="no_such_cell")


def test_default_cell_is_cwr_npn_cc(clean_gds: Path) -> None:
    assert check(clean_gds).cell == "cwr_npn_cc"
    assert check(clean_gds, cell="cwr_npn_cc").passed


def test_units_classified_through_hierarchy(clean_gds: Path) -> None:
    # units are sub-cell instances in the drawn GDS: 25 EmWind read recursively
    result = check(clean_gds)
    roles = [u.role for u in result.units]
    assert (roles.count("q1"), roles.count("q2"), roles.count("dummy")) == (1, 8, 16)
    q1 = next(u for u in result.units if u.role == "q1")
    assert (q1.x_um, q1.y_um, q1.net) == pytest.approx((13.4, 14.22, "QA"))
