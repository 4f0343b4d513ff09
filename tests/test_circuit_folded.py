"""The generator's second topology (issue 20): the folded amplifier whose output is G (circuit.folded_*).

Held here: every node of the folded amplifier has a power-down switch (architecture, section 1: each node held by an
on device in power-down); G reaches gates only in cwr_mirror and drains only elsewhere (the loop bench breaks G
there, culwakeref.loopgain); the start-up device pulls G, not A; the top wires every port; the topology is a typed
parameter that refuses an unknown name; `culwakeref views --amp folded` writes SPICE and no layout for the cells it
changes.
"""
import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from culwakeref.bandgap import circuit, netlist
from culwakeref.bandgap.params import (BandgapParams, FoldedAmpParams, Mos, StartupParams, bandgap_from_dict,
                                        to_dict)
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
FOLDED = replace(BandgapParams(), amp_topology="folded")
MOS = (circuit.NMOS, circuit.PMOS)


def cells() -> dict[str, dict]:
    return circuit.bandgap_devices(FOLDED)


def mos(cell: dict) -> list[dict]:
    return [d for d in cell["devices"] if d["model"] in MOS]


def test_default_topology_is_the_follower():
    assert BandgapParams().amp_topology == "follower"
    assert circuit.bandgap_devices(BandgapParams())[circuit.AMP]["ports"] == circuit.amp_devices(BandgapParams().amp)["ports"]


def test_unknown_topology_refused():
    with pytest.raises(InputError, match="amp_topology = 'telescopic'"):
        replace(BandgapParams(), amp_topology="telescopic")


@pytest.mark.parametrize("field, value", [("m_tail", 0), ("cg_side_um", 3.0), ("fold", Mos(5.75, 20.0, 0)),
                                          ("nmirror", Mos(0.1, 20.0, 1))])
def test_folded_params_out_of_range_refused(field, value):
    with pytest.raises(InputError):
        FoldedAmpParams(**{field: value})


def test_params_round_trip_through_json():
    data = json.loads(json.dumps(to_dict(FOLDED)))
    assert bandgap_from_dict(data) == FOLDED


def test_every_amplifier_node_has_a_power_down_switch():
    """Each inner node of cwr_amp (ports other than the rails and the core's A, B and G) is a drain of a cwr_pd
    switch, and so are A, B, G and S."""
    c = cells()
    inner = [p for p in c[circuit.AMP]["ports"] if p not in ("VDD", "VSS", "A", "B", "G")]
    switched = {d["pins"]["d"] for d in mos(c[circuit.PD]) if d["name"] not in ("MPI", "MNI")}
    assert set(inner) | {"A", "B", "G", "S"} <= switched, set(inner) | {"A", "B", "G", "S"} - switched
    # PMOS switches go to VDD, NMOS to VSS (a PMOS gate is pulled up, an NMOS gate down: DR6), alone or through
    # switches of their own kind in series (N's pair).
    switches = [d for d in mos(c[circuit.PD]) if d["name"] not in ("MPI", "MNI")]
    by_drain = {(d["model"], d["pins"]["d"]): d for d in switches}
    for d in switches:
        rail = "VDD" if d["model"] == circuit.PMOS else "VSS"
        node, hops = d["pins"]["s"], 0
        while node != rail:
            assert (d["model"], node) in by_drain and hops < len(switches), (d["name"], node)
            node, hops = by_drain[(d["model"], node)]["pins"]["s"], hops + 1


def test_n_goes_down_through_two_long_switches():
    """N, the NMOS mirror's gate, leaks through a stack of two core-size switches (its leakage is mirrored)."""
    pd = circuit.folded_pd_devices(BandgapParams().pd)
    stack = [d for d in pd["devices"] if d["name"] in ("MNN0", "MNN1")]
    assert [(d["pins"]["d"], d["pins"]["s"]) for d in stack] == [("N", "NS"), ("NS", "VSS")]
    assert all(d["params"]["l_um"] == BandgapParams().pd.core_switch.l_um for d in stack)


def test_g_reaches_gates_only_in_the_mirror_and_drains_elsewhere():
    c = cells()
    for name, cell in c.items():
        if name == circuit.TOP:
            continue
        on_g = [(d["name"], t) for d in mos(cell) for t, n in d["pins"].items() if n == "G" and t != "b"]
        if name == circuit.MIRROR:
            assert on_g and all(t == "g" for _, t in on_g), on_g
        else:
            assert all(t in ("d", "s") for _, t in on_g), (name, on_g)


def test_startup_pulls_g_down_through_a_stack():
    su = circuit.folded_startup_devices(StartupParams(n_pulldown=3))
    names = [d["name"] for d in su["devices"]]
    assert "MSU" not in names
    stack = [d for d in su["devices"] if d["name"].startswith("MSG")]
    assert [d["pins"]["g"] for d in stack] == ["S"] * 3
    assert stack[0]["pins"]["d"] == "G" and stack[-1]["pins"]["s"] == "VSS"
    for upper, lower in zip(stack, stack[1:]):
        assert upper["pins"]["s"] == lower["pins"]["d"]


def test_top_wires_every_port_of_every_cell():
    c = cells()
    for inst in c[circuit.TOP]["devices"]:
        assert list(inst["pins"]) == c[inst["model"]]["ports"], inst["name"]


def test_netlists_name_the_folded_cells():
    c = cells()
    text = netlist.subckt(c[circuit.AMP], source="test")
    assert "folded" in text.splitlines()[0]
    assert ".subckt cwr_amp " + " ".join(circuit.FOLDED_AMP_PORTS) in text
    assert "XMSG0 G S GS1 VSS sg13_lv_nmos" in netlist.subckt(c[circuit.STARTUP], source="test")


def test_views_amp_folded_writes_spice_and_no_layout_for_the_changed_cells(tmp_path):
    """`culwakeref views --amp folded`: SPICE of every cell; GDS and LEF only for the core's two drawn cells."""
    params = tmp_path / "bandgap.json"
    params.write_text(json.dumps(to_dict(BandgapParams())))
    run = subprocess.run([sys.executable, "-m", "culwakeref.cli", "views", "--amp", "folded", "--build",
                          str(tmp_path / "build"), "--params", str(params)], cwd=ROOT, capture_output=True, text=True,
                         env={"PYTHONPATH": str(ROOT / "src"), **{k: v for k, v in __import__("os").environ.items()
                                                                    if k != "PYTHONPATH"}})
    assert run.returncode == 0, run.stderr
    views, gds = tmp_path / "build" / "views", tmp_path / "build" / "gds"
    for cell in ("cwr_npn_cc", "cwr_rppd_array", "cwr_mirror", "cwr_amp", "cwr_startup", "cwr_pd", "cwr_bandgap"):
        assert (views / f"{cell}.spice").is_file(), cell
    assert sorted(p.name for p in gds.glob("*.gds")) == ["cwr_npn_cc.gds", "cwr_rppd_array.gds"]
    assert sorted(p.name for p in views.glob("*.lef")) == ["cwr_npn_cc.lef", "cwr_rppd_array.lef"]
    assert "no layout yet" in run.stdout


def test_views_unknown_amp_refused(tmp_path):
    run = subprocess.run([sys.executable, "-m", "culwakeref.cli", "views", "--amp", "nokit", "--build",
                          str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True,
                         env={**__import__("os").environ, "PYTHONPATH": str(ROOT / "src")})
    assert run.returncode != 0
    assert not (tmp_path / "build").exists()
