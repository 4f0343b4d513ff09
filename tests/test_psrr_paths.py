"""The PSRR path split (culwakeref.psrr_paths): the group table's checks, a run without a figure, the arithmetic, and
the split on the real schematic against the plain run and signoff's psrr bench.

Stand-ins in tests/cases/psrr_paths/ (kit device names; only no_vref.spice is simulated, with the kit's models).
The folded block's groups and the topology are held on netlists generated here (default parameters, not simulated).
The real run reads build/views (`make views`).
"""
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from culwakeref import cli, predict, psrr_paths
from culwakeref.bandgap import circuit, netlist
from culwakeref.bandgap.params import BandgapParams
from culwakeref.errors import InputError
from culwakeref.kit import tool
from culwakeref.ngspice import SimulationError
from culwakeref.spec import load as load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "psrr_paths"
GROUPS = {"half": ("H/MP1",), "cap": ("C1",)}      # every device on VDD in stand_in.spice, once


def ss_wcs_header(vdd_v: float, temp_c: float, vref_sized_v: float) -> list[str]:
    corner = {c.name: c for c in load_spec(ROOT / "specs" / "bandgap.toml").corners}["ss_wcs"]
    return predict.header(replace(corner, vdd_v=vdd_v, temp_c=temp_c), vdd_v, vref_sized_v)


# --- the group table ---------------------------------------------------------------------------------------------

def test_flatten_names_paths_and_inner_nets():
    devices = psrr_paths.flatten((CASES / "stand_in.spice").read_text())
    assert [d.path for d in devices] == ["H/MP1", "H/MN1", "R1", "C1", "MPD"]
    assert devices[0].nodes == ("N1", "H/MID", "VDD", "VDD")
    assert psrr_paths.check_groups(devices, GROUPS) == {"H/MP1": "half", "C1": "cap"}


@pytest.mark.parametrize("case, groups, message", [
    ("extra_on_vdd.spice", GROUPS, "on VDD in no VDD group: MX$"),
    ("stand_in.spice", {"half": ("H/MP1", "C1"), "cap": ("C1",)}, "C1 is in two VDD groups, half and cap"),
    ("stand_in.spice", {"half": ("H/MP1", "H/MP9"), "cap": ("C1",)}, "VDD group half names H/MP9: no such device"),
    ("stand_in.spice", {"half": ("H/MP1", "R1"), "cap": ("C1",)}, "names R1: it has no terminal on VDD"),
])
def test_group_faults_name_the_device(tmp_path, case, groups, message):
    with pytest.raises(InputError, match=message) as caught:
        psrr_paths.measure((CASES / case).read_text(), [], groups, tmp_path / "runs")
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "runs").exists()          # refused before any run


# --- the folded block's groups and the topology ----------------------------------------------------------------------

def block_netlist(amp_topology: str) -> str:
    """The cells' netlists as `culwakeref views` writes them, for default parameters and one amplifier topology."""
    cells = circuit.bandgap_devices(BandgapParams(amp_topology=amp_topology))
    return "\n".join(netlist.subckt(cells[c], source="tests/test_psrr_paths.py") for c in predict.CELLS)


FOLDED = block_netlist("folded")
FOLDED_DEVICES = psrr_paths.flatten(FOLDED)
FOLDED_ON_VDD = [d.path for d in FOLDED_DEVICES if d.on_supply]


def test_folded_groups_hold_every_vdd_connection_once():
    owner = psrr_paths.check_groups(FOLDED_DEVICES, circuit.FOLDED_VDD_GROUPS)
    assert sorted(owner) == sorted(FOLDED_ON_VDD)
    assert sum(len(paths) for paths in circuit.FOLDED_VDD_GROUPS.values()) == len(FOLDED_ON_VDD)


@pytest.mark.parametrize("path", FOLDED_ON_VDD)
def test_folded_device_left_out_is_refused(path):
    groups = {g: tuple(p for p in paths if p != path) for g, paths in circuit.FOLDED_VDD_GROUPS.items()}
    groups = {g: paths for g, paths in groups.items() if paths}
    with pytest.raises(InputError, match=f"^on VDD in no VDD group: {re.escape(path)}$"):
        psrr_paths.check_groups(FOLDED_DEVICES, groups)


@pytest.mark.parametrize("path", FOLDED_ON_VDD)
def test_folded_device_in_two_groups_is_refused(path):
    own = next(g for g, paths in circuit.FOLDED_VDD_GROUPS.items() if path in paths)
    other = next(g for g in circuit.FOLDED_VDD_GROUPS if g != own)
    groups = dict(circuit.FOLDED_VDD_GROUPS)
    groups[other] += (path,)
    first, second = [g for g in groups if g in (own, other)]
    with pytest.raises(InputError, match=f"^{re.escape(path)} is in two VDD groups, {first} and {second}$"):
        psrr_paths.check_groups(FOLDED_DEVICES, groups)


def test_topology_of_both_blocks():
    assert psrr_paths.topology(FOLDED) == "folded"
    assert psrr_paths.topology(block_netlist("follower")) == "follower"


@pytest.mark.parametrize("old, new, message", [
    (".subckt cwr_amp VDD VSS A B G NB FA FB CP CN N NN NG T", ".subckt cwr_amp VDD VSS A B G NB FA FB CP CN N NN NG",
     "cwr_amp has ports VDD VSS A B G NB FA FB CP CN N NN NG: neither the follower amplifier's nor the folded one's"),
    (".subckt cwr_amp ", ".subckt cwr_amp2 ", "the netlists define no subcircuit cwr_amp"),
])
def test_topology_of_a_garbled_netlist_is_refused(old, new, message):
    assert old in FOLDED
    with pytest.raises(InputError, match=f"^{re.escape(message)}") as caught:
        psrr_paths.topology(FOLDED.replace(old, new))
    assert "\n" not in str(caught.value)


def test_views_option_reads_that_folder(tmp_path, monkeypatch, capsys):
    """--views names the folder read; BUILD/views is not looked at."""
    monkeypatch.chdir(ROOT)
    views = tmp_path / "elsewhere"
    assert cli.main(["psrr-paths", "--corner", "ss_wcs", "--views", str(views), "--build", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and f"{views / 'cwr_npn_cc.spice'} is missing" in err[0]
    assert not (tmp_path / "psrr_paths").exists()


# --- a run without a figure --------------------------------------------------------------------------------------

def test_run_without_a_figure_names_its_folder(tmp_path, monkeypatch):
    """VREF at 0 V, outside +-10% of 0.6 V: the deck prints nothing; the runner names the folder."""
    monkeypatch.chdir(ROOT)                          # predict.header reads signoff/bandgap.toml
    with pytest.raises(SimulationError, match="figure vref_re_10k was not printed") as caught:
        psrr_paths.measure((CASES / "no_vref.spice").read_text(), ss_wcs_header(1.08, 85.0, 0.6),
                           {"load": ("R1",)}, tmp_path)
    assert str(tmp_path / "group_load") in str(caught.value)


# --- the arithmetic ----------------------------------------------------------------------------------------------

def test_sum_of_two_phasors_against_the_hand_sum():
    """0.175+0.478j + (-0.048-0.339j) = 0.127+0.139j by hand; 20 log10 of 10 is 20 dB."""
    total = psrr_paths.phasor_sum({"mirror": 0.175 + 0.478j, "rc_x_d": -0.048 - 0.339j})
    assert abs(total - (0.127 + 0.139j)) < 1e-6
    assert abs(psrr_paths.db(10j) - 20.0) < 1e-12


@pytest.mark.parametrize("phasors", [{"small": 0.3 + 0.4j, "large": -0.6j}, {"large": -0.6j, "small": 0.3 + 0.4j}])
def test_worst_group_in_both_orders(phasors):
    """|0.3+0.4j| = 0.5 < |-0.6j| = 0.6."""
    assert psrr_paths.worst_group(phasors) == "large"


def test_unknown_corner_is_one_line_and_exit_2(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["psrr-paths", "--corner", "nocorner", "--build", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "no corner 'nocorner'" in err[0]


# --- the real schematic: ss_wcs, 1.08 V, 85 C --------------------------------------------------------------------

def test_real_schematic_sum_against_plain_and_psrr_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist, vref_sized_v = psrr_paths.read_views(ROOT / "build" / "views")
    split = psrr_paths.measure(netlist, ss_wcs_header(1.08, 85.0, vref_sized_v), circuit.VDD_GROUPS,
                               tmp_path / "split")
    sum_db = psrr_paths.db(psrr_paths.phasor_sum(split.at_10k))
    assert abs(sum_db - psrr_paths.db(split.plain_10k)) < 0.3
    run = subprocess.run([tool("signoff"), "sim", "signoff/bandgap.toml", "psrr", "--schematic", "--corner", "ss_wcs",
                          "--at", "vdd=1.08", "--at", "temp=85", "--out", str(tmp_path / "signoff")],
                         capture_output=True, text=True, cwd=ROOT, timeout=600)
    found = re.findall(r"psrr_10k_db=(\S+)", run.stdout)
    assert len(found) == 1, run.stdout + run.stderr   # exit 1 is the row's miss; the figure must be there
    bench_db = float(found[0])
    print(f"ss_wcs 1.08 V 85 C: sum {-sum_db:.3f} dB, plain {-psrr_paths.db(split.plain_10k):.3f} dB, "
          f"psrr bench {bench_db:.3f} dB")
    assert abs(-sum_db - bench_db) < 0.3
