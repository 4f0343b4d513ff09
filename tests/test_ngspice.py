"""The ngspice runner: run folders, the kit's environment (DR4), figures, and every way a run can fail."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from culwakeref import ngspice
from culwakeref.errors import InputError
from culwakeref.kit import KIT_NAME, pdk_root
from culwakeref.ngspice import Deck, SimulationError, run_batch

CASES = Path(__file__).parent / "cases" / "ngspice"
NMOS_GM = CASES / "nmos_gm.sp"
# gm of sg13_lv_nmos W 10 um, L 1 um, V_GS 0.5 V, V_DS 0.3 V, tt, 27 C: 8.6218e-4 S, read from a probe run here
# (ngspice 45, ihp-sg13g2 0.3.0, the kit's .spiceinit, PDK=ihp-sg13g2) before this test was written.
NMOS_GM_S = 8.6218e-4


def deck(name: str, body: str, **kwargs) -> Deck:
    return Deck(name, f"* {name}\n{body}\n.end\n", **kwargs)


DIVIDER = "V1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc"


def test_dr4_kit_gm_with_empty_home_and_another_pdk(tmp_path, monkeypatch):
    """DR4: the caller's PDK names another kit and HOME is empty; the runner still loads the kit's PSP model."""
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("HOME", str(home))
    [result] = run_batch([Deck("nmos_gm", NMOS_GM.read_text(), figures=("gm_s",))], tmp_path / "runs")
    assert abs(result.figures["gm_s"] / NMOS_GM_S - 1) < 0.01, result.figures


def test_dr4_without_the_runner_the_model_is_missing(tmp_path):
    """The same deck run by hand under PDK=sky130A finds no PSP model: the runner's environment is what fixes it."""
    shutil.copy(pdk_root() / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copy(NMOS_GM, tmp_path / "deck.sp")
    env = dict(os.environ, PDK="sky130A", HOME=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert ngspice.first_error(run.stdout + run.stderr) is not None


def test_run_folder_holds_spiceinit_seed_and_log(tmp_path):
    [result] = run_batch([deck("div", DIVIDER, figures=("vb",), seed=11)], tmp_path)
    folder = tmp_path / "div"
    assert result.folder == folder
    assert result.figures["vb"] == pytest.approx(0.75, rel=1e-6)   # 1 V x 3k / 4k
    init = (folder / ".spiceinit").read_text().strip().splitlines()
    assert init[-1] == "set num_threads=1"
    assert any(line.startswith("osdi") for line in init)            # the kit's lines come first
    assert (folder / "deck.sp").read_text().splitlines()[1] == ".option seed=11"
    assert (folder / "ngspice.log").is_file()


def test_results_in_the_order_given(tmp_path):
    decks = [deck(f"d{n}", DIVIDER.replace("R2 b 0 3k", f"R2 b 0 {n}k"), figures=("vb",)) for n in (3, 1)]
    results = run_batch(decks, tmp_path)
    assert [r.name for r in results] == ["d3", "d1"]
    assert results[0].figures["vb"] == pytest.approx(0.75) and results[1].figures["vb"] == pytest.approx(0.5)


def test_an_ngspice_error_names_the_run_folder(tmp_path):
    bad = deck("bad", "V1 a 0 1\nX1 a 0 no_such_subckt\n.control\nop\nprint v(a)\n.endc")
    with pytest.raises(SimulationError) as caught:
        run_batch([bad], tmp_path)
    assert str(tmp_path / "bad") in str(caught.value)
    assert "\n" not in str(caught.value)


def test_a_figure_not_printed_fails(tmp_path):
    with pytest.raises(SimulationError, match="figure vc was not printed"):
        run_batch([deck("nofig", DIVIDER, figures=("vb", "vc"))], tmp_path)


def test_a_figure_printed_twice_fails(tmp_path):
    twice = DIVIDER.replace("print vb", "print vb\nprint vb")
    with pytest.raises(SimulationError, match="printed 2 times"):
        run_batch([deck("twice", twice, figures=("vb",))], tmp_path)


@pytest.mark.parametrize("text, why", [("vb = nan", "not finite"), ("vb = 1.2.3", "not a number")])
def test_a_figure_that_is_no_number_fails(text, why):
    with pytest.raises(SimulationError, match=why):
        ngspice.parse_figures(f"{text}\n", ("vb",), Path("run"))


def test_an_output_file_not_written_fails(tmp_path):
    with pytest.raises(SimulationError, match="output table.txt was not written"):
        run_batch([deck("noout", DIVIDER, figures=("vb",), outputs=("table.txt",))], tmp_path)


def test_a_non_zero_exit_fails(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'vb = 1'\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(SimulationError, match="exit 3"):
        ngspice.run_one(deck("exit3", DIVIDER, figures=("vb",)), tmp_path / "exit3", ngspice=str(fake))


def test_a_deck_with_its_own_seed_is_refused():
    with pytest.raises(InputError, match="writes the seed"):
        deck("seeded", ".option seed=3\n" + DIVIDER)


def test_batch_size_limit_by_count(tmp_path):
    decks = [deck(f"d{n}", DIVIDER, figures=("vb",)) for n in range(3)]
    assert len(run_batch(decks[:2], tmp_path, max_runs=2)) == 2           # at the limit
    with pytest.raises(InputError, match="3 runs asked in one batch: the limit is 2"):
        run_batch(decks, tmp_path, max_runs=2)                               # one past it


def test_repeated_run_names_are_refused(tmp_path):
    with pytest.raises(InputError, match="repeat"):
        run_batch([deck("same", DIVIDER), deck("same", DIVIDER)], tmp_path)


@pytest.mark.parametrize("value", ["0", "two", "-1"])
def test_cwr_jobs_garbled_is_refused(monkeypatch, value):
    monkeypatch.setenv("CWR_JOBS", value)
    with pytest.raises(InputError, match="CWR_JOBS"):
        ngspice.jobs()


def test_cwr_jobs_overrides_the_cores(monkeypatch):
    monkeypatch.setenv("CWR_JOBS", "3")
    assert ngspice.jobs() == 3
    monkeypatch.delenv("CWR_JOBS")
    assert ngspice.jobs() == os.cpu_count()


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match="ihp-sg13g2"):
        run_batch([deck("div", DIVIDER, figures=("vb",))], tmp_path / "runs")


# --- read_temp_sweep: the wrdata reader of hbt's and leakage's `dc temp` runs ---

SWEEP_NAMES = ["temp-sweep", "v(c0)", "v(c1)"]


def _sweep(tmp_path, text: str):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return ngspice.read_temp_sweep(path, tmp_path, SWEEP_NAMES, (-40.0, 85.0))


def test_temp_sweep_rows_without_the_sweep_column(tmp_path):
    rows = _sweep(tmp_path, "temp-sweep v(c0) v(c1)\n-40 0.75 0.70\n85 0.55 0.50\n")
    assert rows == [[0.75, 0.70], [0.55, 0.50]]


@pytest.mark.parametrize("text, says", [
    ("temp-sweep v(c1) v(c0)\n-40 1 2\n85 1 2\n", "the header is not temp-sweep"),
    ("temp-sweep v(c0) v(c1)\n-40 1 2\n", "1 rows; expected 2"),
    ("temp-sweep v(c0) v(c1)\n-40 1 x\n85 1 2\n", "line 2 is not 3 finite numbers"),
    ("temp-sweep v(c0) v(c1)\n-40 1 nan\n85 1 2\n", "line 2 is not 3 finite numbers"),
    ("temp-sweep v(c0) v(c1)\n-40 1 2\n85.00001 1 2\n", "line 3 is at 85.00001 C; expected 85 C"),
    ("", "the header is not"),
])
def test_temp_sweep_refuses(tmp_path, text, says):
    with pytest.raises(ngspice.SimulationError, match=re.escape(says)):
        _sweep(tmp_path, text)


def test_temp_sweep_temperature_just_inside_the_tolerance(tmp_path):
    rows = _sweep(tmp_path, "temp-sweep v(c0) v(c1)\n-40 1 2\n85.0000009 3 4\n")
    assert rows[1] == [3.0, 4.0]
