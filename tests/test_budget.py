"""Run counts of the signoff configuration (culwakeref.runcount), design review DR3's test.

Hand values stand in each case's first lines (tests/cases/runcount/) and beside the assertions here. The project's
configuration is held to the architecture's figure (architecture, section 9, Budgets) bench by bench, with the
lock's two more temperatures of vref_spread (issue 27) added, where the bench is in the configuration; benches not
in it yet are named by a warning, not failed.
"""
import subprocess
import sys
import warnings
from pathlib import Path

import pytest

from culwakeref import runcount
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "runcount"
CONFIG = ROOT / "signoff" / "bandgap.toml"

# Architecture, section 9: op 70 (with the Monte Carlo), startup 30 and startup_mc 40 (one bench, startup), ramp 30,
# pd 30, psrr 30, loop 30, line 15, tempco 10, noise 5: 290. Faults re-run tc 10, startup 30, vref_spread 40.
# The lock since issue 27 holds vref_spread at -40, 27 and 85 C, 40 seeds at each: 80 op runs more than the
# architecture's count in the main pass, and 120 for the row alone.
LOCK_SPREAD_TEMPS = 3
ARCHITECTURE_RUNS = {"op": 70 + (LOCK_SPREAD_TEMPS - 1) * 40, "startup": 30 + 40, "ramp": 30, "pd": 30, "psrr": 30,
                     "loop": 30, "line": 15, "tempco": 10, "noise": 5}
ARCHITECTURE_TOTAL = 290 + (LOCK_SPREAD_TEMPS - 1) * 40
ARCHITECTURE_FAULTS = {"tc": 10, "startup": 30, "vref_spread": LOCK_SPREAD_TEMPS * 40}
# npn_ratio_1to1 is caught by spec:iq since issue 27 (signoff/bandgap.toml): spec:vref_spread, the architecture's
# catch, fails on the clean block at 85 C.
CONFIGURED_FAULTS = {"tc": 10, "startup": 30, "iq": 30}
# Design review DR6: a fault on ipd (the load's gate grounded in power-down) re-runs pd alone.
REVIEW_FAULTS = {"ipd": 30}


def counted(name: str) -> runcount.Count:
    return runcount.count(CASES / name, ROOT)


def benches(result: runcount.Count) -> dict:
    return {bench.bench: bench for bench in result.benches}


def rows(result: runcount.Count) -> dict:
    return {one.row.name: one for one in result.rows}


# --- cases written for the count ------------------------------------------------------------------------------

def test_samples_and_at():
    """mc: tt only (typical, though ss comes first) x 2 supplies x 5 samples = 10; mc_small's 3 seeds are among
    them. tran_mc: 2 corners x 2 temperatures x 4 samples = 16; tran_nom: 3 corners x 2 temperatures = 6 plain."""
    result = counted("samples_at.toml")
    alone = rows(result)
    assert (alone["mc"].corners, alone["mc"].combinations, alone["mc"].runs) == (1, 2, 10)
    assert (alone["mc_small"].runs, alone["tran_mc"].runs, alone["tran_nom"].runs) == (6, 16, 6)
    assert {run[1] for run in runcount.runs_of_row(alone["mc"].row, runcount.corners_of(
        runcount.read_config(CASES / "samples_at.toml", ROOT)))} == {"tt"}
    op, tran = benches(result)["op"], benches(result)["tran"]
    assert (op.points, op.samples, op.runs) == (0, 10, 10)
    assert (tran.points, tran.samples, tran.runs) == (6, 16, 22)
    assert result.main_runs == result.projected_runs == 32


def test_shared_samples_take_the_larger_count_in_either_order():
    """mc (5 samples) and mc_small (3) at the same 2 points: 10 seeded runs, whichever row comes first."""
    config = runcount.read_config(CASES / "samples_at.toml", ROOT)
    corners = runcount.corners_of(config)
    both = [row for row in runcount.rows_of(config, corners) if row.name in ("mc", "mc_small")]
    for order in (both, both[::-1]):
        (op,) = runcount.bench_counts(order, corners, ["op"])
        assert (op.points, op.samples) == (0, 10)


def test_rows_that_share_points():
    """op: iq 18; vref (keys in the other order) and vref_hot (TEMP = 85, a subset) share them; vref_nom (no at)
    3 and vdd_only 3 are points of their own: 24. tempco has no [[bench]]: 6, counted apart. area runs nothing."""
    result = counted("shared.toml")
    op, tempco = benches(result)["op"], benches(result)["tempco"]
    assert (op.points, op.samples, op.runs, op.present) == (24, 0, 24, True)
    assert op.rows == ["iq", "vref", "vref_hot", "vref_nom", "vdd_only"]
    assert (tempco.runs, tempco.present) == (6, False)
    assert (result.main_runs, result.projected_runs, result.missing) == (24, 30, ["tempco"])
    assert [name for name, _ in result.idle] == ["area"]
    assert rows(result)["vref_hot"].runs == 6


def test_faults_and_include():
    """Main pass: tempco 6 + 3 (tc_stretch shares tc's 6, adds 3 at 1.2 V), startup 6 + 20 = 26, op 40: 75, the
    rows from the included file. Faults: f_tc 6 (tc alone), f_tc_all 6 (tc*, not the stretch row), f_st 6,
    f_st_all 26, f_spread 40, f_drc 0: 84; 2 command runs; 1 clean. The clean copy runs the rows that the spec
    faults name, together: tc 6, st and st_mc 26, spread 40: 72."""
    result = counted("faults.toml")
    assert {name: bench.runs for name, bench in benches(result).items()} == {"tempco": 9, "startup": 26, "op": 40}
    assert result.main_runs == 75
    faults = {fault.name: fault for fault in result.faults}
    assert {name: fault.runs for name, fault in faults.items()} == {
        "f_tc": 6, "f_tc_all": 6, "f_st": 6, "f_st_all": 26, "f_spread": 40, "f_drc": 0, "f_cmd": 0, "f_cmd2": 0}
    assert faults["f_tc_all"].rows == ["tc"] and faults["f_st_all"].rows == ["st", "st_mc"]
    assert faults["f_cmd2"].release and not faults["f_cmd"].release
    assert (result.fault_runs, result.fault_commands, result.clean_commands) == (84, 2, ["make layoutcheck"])
    assert result.clean_runs == 72


def test_samples_two_is_the_least():
    assert counted("samples_two.toml").main_runs == 2


@pytest.mark.parametrize("name, cause", [
    ("absent.toml", "absent.toml: no such configuration file"),
    ("garbled.toml", "garbled.toml: not readable TOML"),
    ("include_missing.toml", "absent.limits.toml: no such configuration file"),
    ("unknown_corner.toml", "row iq: no corner sf (corners: tt, ss, ff)"),
    ("empty_at.toml", "row iq: at.vdd is an empty list"),
    ("empty_corners.toml", "row iq: corners is an empty list"),
    ("samples_one.toml", "row spread: samples = 1; it takes a whole number, 2 or more"),
    ("fault_no_row.toml", "fault f_none: fails = 'spec:no_such_row' names no binding row"),
    ("overrides.toml", "kind is already set, to another value, by an included file"),
    ("include_variable.toml", "holds a variable, which runcount does not expand"),
])
def test_bad_input_fails_with_one_line(name, cause, capsys, monkeypatch):
    with pytest.raises(InputError, match="^.*" + cause.replace("(", r"\(").replace(")", r"\)")):
        counted(name)
    monkeypatch.chdir(ROOT)
    assert runcount.main([str(CASES / name)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("runcount: error: ") and cause in lines[0]


# --- the project's configuration ------------------------------------------------------------------------------

def test_project_benches_against_the_architecture():
    """Each bench in signoff/bandgap.toml makes the architecture's count; those not in it yet are named."""
    result = runcount.count(CONFIG, ROOT)
    found = benches(result)
    present = {name: bench.runs for name, bench in found.items() if bench.present}
    assert present, "no bench of the architecture's list is in the configuration"
    for name, runs in present.items():
        assert name in ARCHITECTURE_RUNS, f"bench {name} is not in the architecture's count"
        assert runs == ARCHITECTURE_RUNS[name], f"bench {name}: {runs} runs, the architecture says {ARCHITECTURE_RUNS[name]}"
    assert result.main_runs == sum(ARCHITECTURE_RUNS[name] for name in present)
    if missing := [name for name in ARCHITECTURE_RUNS if name not in present]:
        warnings.warn(f"benches not in {CONFIG.name} yet: {', '.join(missing)}")


def test_project_rows_of_missing_benches_make_the_architecture_total():
    """The rows of the locked specification, benches present or not, make 370 (290 and the lock's 80), bench by bench."""
    result = runcount.count(CONFIG, ROOT)
    assert {name: bench.runs for name, bench in benches(result).items()} == ARCHITECTURE_RUNS
    assert result.projected_runs == ARCHITECTURE_TOTAL


def test_project_faults_against_the_architecture():
    """The faults' rows, each alone: tc 10, startup 30, iq 30 (npn_ratio_1to1), ipd 30; vref_spread alone makes 120.
    The clean copy runs the four configured rows together once."""
    result = runcount.count(CONFIG, ROOT)
    alone = rows(result)
    assert {name: alone[name].runs for name in ARCHITECTURE_FAULTS} == ARCHITECTURE_FAULTS
    expected = {**CONFIGURED_FAULTS, **REVIEW_FAULTS}
    assert {name: alone[name].runs for name in expected} == expected
    configured = {fault.fails.partition(":")[2]: fault for fault in result.faults if fault.fails.startswith("spec:")}
    assert set(configured) == set(expected)
    for row, runs in expected.items():
        assert configured[row].runs == runs
    # 10 + 30 + 30 + 30.
    assert result.clean_runs == sum(expected.values()) == 100


def test_command_prints_the_count():
    done = subprocess.run([sys.executable, "-m", "culwakeref.runcount", "signoff/bandgap.toml"], cwd=ROOT,
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src")})
    assert done.returncode == 0, done.stderr
    result = runcount.count(CONFIG, ROOT)
    assert f"main pass: bench runs {result.main_runs} " in done.stdout
    assert "bench  " in done.stdout and "points  samples  runs" in done.stdout
    assert f"fault copies: bench runs {result.fault_runs}, command runs {result.fault_commands}" in done.stdout
    assert f"clean copy of the spec faults' rows, together: bench runs {result.clean_runs}" in done.stdout
