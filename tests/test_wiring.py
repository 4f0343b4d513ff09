"""culwakeref.wiring on hand-written netlists (tests/cases/wiring).

The hand check of one net's extracted wiring against Magic's coefficients and the drawn metal is a study script,
docs/studies/top_wiring/qb_hand.py, run on one build (docs/cells.md, cwr_bandgap); GDS and extraction output are
not committed, so it is not a test here.
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from culwakeref import kit, wiring
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "wiring"
FIXTURES = Path(__file__).parent / "fixtures"


def run(capsys, path: Path, *nets: str) -> tuple[int, str, str]:
    code = wiring.main([str(path), *nets])
    out, err = capsys.readouterr()
    return code, out, err


def refused(capsys, path: Path, *nets: str, says: str) -> None:
    code, out, err = run(capsys, path, *nets)
    assert code == 2
    assert out == ""                                   # no figure
    assert len(err.strip().splitlines()) == 1 and says in err, err


# --- the module on small netlists --------------------------------------------------------------------------------

def test_hand_sum(capsys):
    """OUT: 2 + 0.5 (to VSS, written vss) + 3 (VDD) + 1.5 (in) = 7.0 fF; VSS: 10 + 2.5 = 12.5 fF."""
    code, out, _ = run(capsys, CASES / "hand_sum.spice", "OUT", "VSS", "in")
    assert code == 0
    assert out.splitlines() == [
        "OUT: 7.000 fF; largest partners (fF): VDD 3.000, VSS 2.500, in 1.500",
        "VSS: 12.500 fF; largest partners (fF): VDD 10.000, OUT 2.500",
        "in: 1.500 fF; largest partners (fF): OUT 1.500",
    ]


@pytest.mark.parametrize("asked", ["OUT", "out", "Out", "oUT"])
def test_names_match_whatever_the_case(capsys, asked):
    code, out, _ = run(capsys, CASES / "hand_sum.spice", asked)
    assert code == 0
    assert out.startswith("OUT: 7.000 fF;")


@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("0.0015p", 1.5e-15), ("1.5e-15", 1.5e-15), ("1.5E-15", 1.5e-15), ("1.5fF", 1.5e-15),
    ("1500a", 1.5e-15), ("4.4856e-13", 4.4856e-13), ("2", 2.0), ("2meg", 2e6), ("2M", 2e-3), (".5n", 0.5e-9),
])
def test_spice_values(text, farads):
    assert wiring.value_f(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1..5f", "1.5.f", "f1", "abc", "1.5e-1x5", "", "c=1f"])
def test_garbled_values_are_refused(text):
    with pytest.raises(InputError):
        wiring.value_f(text)


def test_suffixes_in_a_netlist(capsys):
    """Six spellings of 1.5 fF, one a partner: 9.0 fF."""
    code, out, _ = run(capsys, CASES / "suffixes.spice", "n")
    assert code == 0
    assert out.startswith("N: 9.000 fF; largest partners (fF): p1 1.500, p2 1.500, p3 1.500")


@pytest.mark.parametrize("case", ["order_small_first.spice", "order_big_first.spice"])
def test_largest_partners_whatever_the_order(capsys, case):
    code, out, _ = run(capsys, CASES / case, "N")
    assert code == 0
    assert out == "N: 7.500 fF; largest partners (fF): big 4.000, mid 2.000, small 1.000\n"


def test_just_past_a_tie(capsys):
    """beta (1.001 fF, listed last) before alpha and gamma (1.000 fF each, in name order); delta (0.999) fourth."""
    code, out, _ = run(capsys, CASES / "tie.spice", "N")
    assert code == 0
    assert out == "N: 4.000 fF; largest partners (fF): beta 1.001, alpha 1.000, gamma 1.000\n"


def test_missing_file_fails(capsys, tmp_path):
    refused(capsys, tmp_path / "absent.spice", "N", says="cannot read")


def test_missing_net_fails(capsys):
    refused(capsys, CASES / "hand_sum.spice", "OUT", "nosuch", says="net nosuch is not in")


def test_net_without_capacitor_fails(capsys):
    refused(capsys, CASES / "hand_sum.spice", "spare", says="no capacitor touches it")


def test_garbled_value_fails(capsys):
    refused(capsys, CASES / "garbled.spice", "N", says="'1..5f' does not parse")


def test_no_capacitor_fails(capsys):
    refused(capsys, CASES / "no_capacitor.spice", "A", says="no capacitor in the netlist")


def test_two_subckts_fail(capsys):
    refused(capsys, CASES / "two_subckts.spice", "N", says="2 .subckt lines")


def test_command_line():
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(p for p in (str(ROOT / "src"), env.get("PYTHONPATH")) if p)
    command = [sys.executable, "-m", "culwakeref.wiring"]
    good = subprocess.run([*command, str(CASES / "hand_sum.spice"), "out"], capture_output=True, text=True,
                          env=env, timeout=60)
    assert good.returncode == 0 and good.stdout.startswith("OUT: 7.000 fF;"), good.stderr
    bad = subprocess.run([*command, str(CASES / "garbled.spice"), "N"], capture_output=True, text=True, env=env,
                         timeout=60)
    assert bad.returncode == 2 and bad.stdout == "" and bad.stderr.startswith("wiring: error:")
