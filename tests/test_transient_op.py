"""No deck takes ngspice's transient operating point (culwakeref.ngspice.NO_TRANSIENT_OP first in .control).

Stand-ins in tests/cases/benches (not the block). Each deck: a title line, `.param vdd=1.2 cload=2p vref_sized_v=0.6`,
signoff's [spice] options (signoff/bandgap.toml, as signoff and culwakeref.predict run the benches), the `.include`
of the stand-in, then the bench file's text from its second line on. Every run goes through
culwakeref.ngspice.run_batch.
- no_dc_solution.sp: no DC operating point; a 10 us transient from 0 has a state. op.sp and psrr.sp print nothing;
  the same decks without the line print ngspice's transient op.
- op_0p6.sp: a DC operating point; op.sp prints vref and iq_ua with the line.
"""
import math
from pathlib import Path

import pytest

from culwakeref import loopgain, ngspice, predict, psrr_paths

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "benches"
BENCH_NAMES = ("line", "noise", "op", "pd", "psrr", "ramp", "startup", "tempco")
FIGURES = {"op": ("vref", "iq_ua"), "psrr": ("psrr_10k_db",)}
REFUSED = "The operating point could not be simulated successfully"
TRANSIENT_OP = "Transient op finished successfully"


def first_in_control(text: str) -> str:
    """The first line after .control that is not a comment."""
    lines = [line.strip() for line in text.splitlines()]
    assert lines.count(".control") == 1
    return next(line for line in lines[lines.index(".control") + 1:] if line and not line.startswith("*"))


def bench_deck(name: str, bench: str, standin: str, with_line: bool = True) -> ngspice.Deck:
    text = (BENCHES / f"{bench}.sp").read_text()
    if not with_line:
        assert text.count(ngspice.NO_TRANSIENT_OP + "\n") == 1
        text = text.replace(ngspice.NO_TRANSIENT_OP + "\n", "")
    options = predict.spice_options(ROOT / "signoff" / "bandgap.toml")
    body = text.split("\n", 1)[1]
    head = (f"* test_transient_op {name}: benches/{bench}.sp on the stand-in {standin}"
            f"{'' if with_line else ', without the optran line'}\n"
            f".param vdd=1.2 cload=2p vref_sized_v=0.6\n{options}\n.include {CASES / standin}\n")
    return ngspice.Deck(name, head + body, figures=FIGURES[bench])


def test_every_bench_refuses_the_transient_op_first_in_control():
    assert tuple(sorted(p.stem for p in BENCHES.glob("*.sp"))) == BENCH_NAMES
    for name in BENCH_NAMES:
        assert first_in_control((BENCHES / f"{name}.sp").read_text()) == ngspice.NO_TRANSIENT_OP, name


def test_the_options_are_the_ones_the_line_restates():
    """Word 1 = 0 turns noopiter on: signoff's options must say noopiter too, and no other gmin or source stepping."""
    options = predict.spice_options(ROOT / "signoff" / "bandgap.toml").split()
    assert "noopiter" in options
    assert not [o for o in options if o.startswith(("gminsteps", "srcsteps"))]
    assert ngspice.NO_TRANSIENT_OP.split() == ["optran", "0", "1", "1", "0", "10u", "0"]


@pytest.mark.parametrize("bench", ["op", "psrr"])
def test_no_dc_solution_gives_no_value(tmp_path, bench):
    """ngspice refuses the operating point; the run is a SimulationError naming its folder, and no figure is printed."""
    deck = bench_deck(f"{bench}_no_dc", bench, "no_dc_solution.sp")
    folder = tmp_path / deck.name
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.run_batch([deck], tmp_path)
    assert str(folder) in str(caught.value)
    log = (folder / "ngspice.log").read_text()
    assert REFUSED in log
    assert "Transient op" not in log
    with pytest.raises(ngspice.SimulationError, match=f"{folder}: figure {FIGURES[bench][0]} was not printed"):
        ngspice.parse_figures(log, FIGURES[bench], folder)


@pytest.mark.parametrize("bench, expected", [
    ("op", {"vref": 0.6, "iq_ua": 10.0}),
    ("psrr", {"psrr_10k_db": -20 * math.log10(0.003)}),      # 50.46 dB
])
def test_without_the_line_the_transient_op_gives_a_value(tmp_path, bench, expected):
    """The same deck less the optran line: ngspice takes its transient op and the bench prints a figure."""
    deck = bench_deck(f"{bench}_no_dc_without_line", bench, "no_dc_solution.sp", with_line=False)
    figures = ngspice.run_batch([deck], tmp_path)[0].figures
    assert figures == pytest.approx(expected, rel=1e-6)
    log = (tmp_path / deck.name / "ngspice.log").read_text()
    assert TRANSIENT_OP in log
    assert REFUSED not in log


def test_a_dc_solution_is_unaffected(tmp_path):
    """op_0p6.sp: VREF 0.6 V from an ideal source, 10 uA from VDD; noopiter and one gmin stepping solve it."""
    deck = bench_deck("op_0p6", "op", "op_0p6.sp")
    figures = ngspice.run_batch([deck], tmp_path)[0].figures
    assert figures == pytest.approx({"vref": 0.6, "iq_ua": 10.0}, rel=1e-6)
    assert "Transient op" not in (tmp_path / deck.name / "ngspice.log").read_text()


def test_the_project_decks_refuse_the_transient_op_first_in_control(tmp_path):
    """The loop bench (two .ac runs) and the PSRR path split (op, .ac) carry the same line."""
    loop = loopgain.deck_text("* header\n.param vdd=1.2 cload=2p\n", tmp_path / "cells.spice")
    assert first_in_control(loop) == ngspice.NO_TRANSIENT_OP
    for driven in ("a", None):
        paths = psrr_paths.deck_text(["* header"], ["R1 VREF VSS 1k"], ["a"], driven)
        assert first_in_control(paths) == ngspice.NO_TRANSIENT_OP, driven
