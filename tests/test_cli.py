"""culwakeref's command line on bad input: one line on stderr, exit 2, no file written; and one good build."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

import json

from culwakeref.bandgap.params import BandgapParams, NpnCcParams, to_dict
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
NPN = "cwr_npn_cc"
RPPD = "cwr_rppd_array"
MIRROR, PD, STARTUP = "cwr_mirror", "cwr_pd", "cwr_startup"
FAST = f"--set={NPN}.k=1"  # k = 1: a 5 x 5 lattice, about 3 s of klayout


def _env(**changes: str | None) -> dict:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return env


def default_params(folder: Path) -> Path:
    """The parameters' defaults as `culwakeref size` writes them, outside the build folder under test."""
    path = folder / "params" / "bandgap.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_dict(BandgapParams())))
    return path


def run_cli(build: Path, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    # cwd is the test's own folder, so a stray relative path never lands in the project
    if args and args[0] in ("gds", "views") and not any(a.startswith("--params") for a in args):
        args = (*args, f"--params={default_params(build.parent)}")
    return subprocess.run([sys.executable, "-m", "culwakeref.cli", *args, "--build", str(build)],
                          capture_output=True, text=True, env=env or _env(), cwd=build.parent, timeout=300)


def files_under(folder: Path) -> list[Path]:
    return [Path(d) / f for d, _, names in os.walk(folder) for f in names]


def assert_refused(run: subprocess.CompletedProcess, build: Path, names: str) -> None:
    lines = [line for line in run.stderr.splitlines() if line.strip()]
    assert run.returncode == 2, run.stdout + run.stderr
    assert len(lines) == 1, run.stderr
    assert names in lines[0], lines[0]
    assert files_under(build) == []


# --- limits of NpnCcParams, without a build ---

@pytest.mark.parametrize("k", [1, 64])
def test_k_at_the_limits_is_accepted(k):
    assert NpnCcParams(k=k).k == k


@pytest.mark.parametrize("k", [0, 65])
def test_k_past_the_limits_is_refused_by_params(k):
    with pytest.raises(InputError, match=f"^k = {k} "):
        NpnCcParams(k=k)


# --- bad input through the command line: (arguments, what the one stderr line names) ---

BAD = {
    "k=0": ([f"--cell={NPN}", f"--set={NPN}.k=0"], "k = 0"),
    "k=65": ([f"--cell={NPN}", f"--set={NPN}.k=65"], "k = 65"),
    "ratio=4": ([f"--cell={NPN}", FAST, f"--set={NPN}.ratio=4"], "ratio"),
    "ratio=9": ([f"--cell={NPN}", FAST, f"--set={NPN}.ratio=9"], "ratio"),
    "n_r0=0": ([f"--cell={RPPD}", f"--set={RPPD}.n_r0=0"], "n_r0"),
    "n_r1=0": ([f"--cell={RPPD}", f"--set={RPPD}.n_r1=0"], "n_r1"),
    "n_r3=0": ([f"--cell={RPPD}", f"--set={RPPD}.n_r3=0"], "n_r3"),
    "kit": ([f"--cell={NPN}", FAST, "--kit=nokit"], "nokit"),
    "k=abc": ([f"--cell={NPN}", f"--set={NPN}.k=abc"], "abc"),
    "unknown name": ([f"--cell={NPN}", FAST, f"--set={NPN}.size=3"], "size"),
    "no '='": ([f"--cell={NPN}", f"--set={NPN}.k"], f"{NPN}.k"),
    "no '.'": ([f"--cell={NPN}", "--set=k=1"], "k=1"),
    # one bad cell stops both: validation of every cell comes before any file
    "both cells": ([f"--cell={NPN}", f"--cell={RPPD}", FAST, f"--set={RPPD}.n_r3=0"], "n_r3"),
    # a parameter for a cell that is not built is refused, not dropped unread
    "cell not asked": ([f"--cell={NPN}", FAST, f"--set={RPPD}.n_r3=0"], RPPD),
    # three devices in a mirror-symmetric row need an even count each
    "m_core=3": ([f"--cell={MIRROR}", f"--set={MIRROR}.m_core=3"], "m_core = 3"),
    # a size is three values, not one
    "unit=5": ([f"--cell={MIRROR}", f"--set={MIRROR}.unit=5"], "unit"),
    # the start-up's replicas: 1 to 32
    "n_replica=0": ([f"--cell={STARTUP}", f"--set={STARTUP}.n_replica=0"], "n_replica"),
}


@pytest.mark.parametrize("step", ["gds", "views"])
@pytest.mark.parametrize("case", list(BAD))
def test_bad_input_is_refused(case, step, tmp_path):
    args, names = BAD[case]
    build = tmp_path / "build"
    assert_refused(run_cli(build, step, *args), build, names)


def test_missing_pdk_root_is_refused(tmp_path):
    build = tmp_path / "build"
    run = run_cli(build, "gds", f"--cell={NPN}", FAST, env=_env(PDK_ROOT=None))
    assert_refused(run, build, "PDK_ROOT")


def test_missing_klayout_is_refused(tmp_path):
    # PATH holds only the Python's own folder, which has no klayout
    build = tmp_path / "build"
    run = run_cli(build, "gds", f"--cell={NPN}", FAST, env=_env(PATH=str(Path(sys.executable).parent)))
    assert_refused(run, build, "klayout")


def test_views_at_k1_writes_every_file(tmp_path):
    build = tmp_path / "build"
    run = run_cli(build, "views", f"--cell={NPN}", FAST)
    assert run.returncode == 0, run.stdout + run.stderr
    for path in (f"devices/{NPN}.json", f"gds/{NPN}.gds", f"views/{NPN}.spice", f"views/{NPN}.lef"):
        assert (build / path).is_file(), path


def test_views_without_sized_parameters_is_refused(tmp_path):
    build = tmp_path / "build"
    run = run_cli(build, "views", f"--cell={NPN}", f"--params={tmp_path / 'none.json'}")
    assert_refused(run, build, "make size")


def test_gds_keeps_the_kit_pcell_scratch_file_private(tmp_path):
    # The kit's PCell library writes <tmp>/NoFillerStack_code_pre.py and deletes it; parallel
    # fault builds once shared it. A folder of that name in the shared tmp blocks a run that uses it.
    shared = tmp_path / "shared_tmp"
    (shared / "NoFillerStack_code_pre.py").mkdir(parents=True)
    build = tmp_path / "build"
    run = run_cli(build, "gds", f"--cell={NPN}", FAST, env=_env(TMPDIR=str(shared)))
    assert run.returncode == 0, run.stdout + run.stderr
    assert (build / "gds" / f"{NPN}.gds").is_file()
    assert sorted(p.name for p in shared.iterdir()) == ["NoFillerStack_code_pre.py"]


def test_views_of_the_mirror_and_power_down_cells(tmp_path):
    build = tmp_path / "build"
    run = run_cli(build, "views", f"--cell={MIRROR}", f"--cell={PD}")
    assert run.returncode == 0, run.stdout + run.stderr
    for cell, ports in ((MIRROR, "VDD G A B VREF"), (PD, "VDD VSS PD G M D X A B NB S")):
        for path in (f"devices/{cell}.json", f"gds/{cell}.gds", f"views/{cell}.spice", f"views/{cell}.lef"):
            assert (build / path).is_file(), path
        # lef.abstract writes a PIN only for a port labelled on a pin shape, and refuses a cell short of one
        lef = (build / "views" / f"{cell}.lef").read_text()
        assert [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")] == ports.split()


def test_views_of_the_startup_cell(tmp_path):
    build = tmp_path / "build"
    run = run_cli(build, "views", f"--cell={STARTUP}")
    assert run.returncode == 0, run.stdout + run.stderr
    for path in (f"devices/{STARTUP}.json", f"gds/{STARTUP}.gds", f"views/{STARTUP}.spice", f"views/{STARTUP}.lef"):
        assert (build / path).is_file(), path
    lef = (build / "views" / f"{STARTUP}.lef").read_text()
    assert [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")] == "VDD VSS A VREF PD S".split()
