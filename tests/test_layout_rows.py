"""The MOS row helper's plain-Python parts (bandgap/layout/common.py): where a unit's terminals go, a row's
channels, the via and contact rows. The drawing itself needs the kit's PCells: `make gds` and signoff's drc and lvs."""
import pytest

from culwakeref.bandgap import circuit
from culwakeref.bandgap.layout import common
from culwakeref.bandgap.params import MirrorParams, PdParams


def unit(s, g, d, name="M"):
    return {"name": name, "pins": {"s": s, "g": g, "d": d, "b": s}}


def row_units(devices: dict, index: int = 0) -> list[dict]:
    by_name = {d["name"]: d for d in devices["devices"]}
    return [by_name[n] for n in devices["layout"]["rows"][index]["order"]]


# --- unit_routes ---

@pytest.mark.parametrize("pins, left, right, routes", [
    # a plain switch: source and gate left, drain right
    (("VDD", "PD", "PDB"), ["PD", "VDD"], ["PDB"], {"s": "left", "d": "right", "g": "left", "join": ()}),
    # a gate on a net of the right channel leaves to the right
    (("VDD", "PDB", "G"), ["VDD"], ["PDB", "G"], {"s": "left", "d": "right", "g": "right", "join": ()}),
    # diode-connected: the gate joins the drain on Metal1, no stub of its own
    (("VSS", "NB", "NB"), ["VSS"], ["NB"], {"s": "left", "d": "right", "g": None, "join": ("d",)}),
    (("VDD", "VDD", "X"), ["VDD"], ["X"], {"s": "left", "d": "right", "g": None, "join": ("s",)}),
    # a dummy: all three joined, one stub, to the side that carries its net
    (("VDD", "VDD", "VDD"), ["G", "VDD"], ["A"], {"s": "left", "d": None, "g": None, "join": ("s", "d")}),
    (("VSS", "VSS", "VSS"), ["G"], ["VSS"], {"s": None, "d": "right", "g": None, "join": ("s", "d")}),
])
def test_unit_routes(pins, left, right, routes):
    s, g, d = pins
    assert common.unit_routes({"s": s, "g": g, "d": d}, left, right) == routes


@pytest.mark.parametrize("pins, left, right, names", [
    (("VDD", "G", "A"), ["G"], ["A"], "source net VDD"),
    (("VDD", "G", "A"), ["G", "VDD"], ["B"], "drain net A"),
    (("VDD", "G", "A"), ["VDD"], ["A"], "gate net G"),
    (("VDD", "VDD", "VDD"), ["G"], ["A"], "net VDD"),
])
def test_unit_routes_refuses_a_net_with_no_track(pins, left, right, names):
    s, g, d = pins
    with pytest.raises(ValueError, match=names):
        common.unit_routes({"s": s, "g": g, "d": d}, left, right)


# --- row_channels ---

def test_row_channels_of_the_mirror():
    units = row_units(circuit.mirror_devices(MirrorParams()))
    assert common.row_channels(units) == (["G", "VDD"], ["A", "B", "VREF"])


def test_row_channels_of_the_power_down_rows():
    devices = circuit.pd_devices(PdParams())
    # NMOS row, bottom to top MNS, MNNB, MNB, MNA, MNI; PMOS row MPI, MPG, MPM, MPX, MPD
    assert common.row_channels(row_units(devices, 0)) == (["PD", "VSS"], ["S", "NB", "B", "A", "PDB"])
    # PDB is a drain in the PMOS row (MPI), so the gates on it leave to the right
    assert common.row_channels(row_units(devices, 1)) == (["PD", "VDD"], ["PDB", "G", "M", "X", "D"])


@pytest.mark.parametrize("devices, index", [(circuit.mirror_devices(MirrorParams()), 0),
                                            (circuit.pd_devices(PdParams()), 0), (circuit.pd_devices(PdParams()), 1)])
def test_every_unit_of_a_row_finds_its_tracks(devices, index):
    units = row_units(devices, index)
    left, right = common.row_channels(units)
    for u in units:
        common.unit_routes(u["pins"], left, right)


def test_row_channels_dummy_counts_as_source():
    units = [unit("VDD", "VDD", "VDD", "D0"), unit("VDD", "G", "A"), unit("VDD", "VDD", "VDD", "D1")]
    assert common.row_channels(units) == (["G", "VDD"], ["A"])


# --- via and contact rows (nm) ---

@pytest.mark.parametrize("y1, y2, n", [(0, 5750, 14), (20, 280, 1), (0, 320, 1), (0, 660, 2)])
def test_via_column_fits_inside_its_strap(y1, y2, n):
    ys = common._via_column(y1, y2)
    assert len(ys) == n
    assert all(b - a == common.VIA1_PITCH for a, b in zip(ys, ys[1:]))
    # V1.c: 0.01 um of Metal1 past each via's end; centres on the 5 nm grid
    assert ys[0] - common.VIA // 2 - y1 >= 10 and y2 - ys[-1] - common.VIA // 2 >= 10
    assert all(y % 5 == 0 for y in ys)


@pytest.mark.parametrize("x1, x2, n", [(0, 160, 1), (0, 520, 2), (430, 20250, 55)])
def test_cont_row_fits_inside_its_span(x1, x2, n):
    xs = common._cont_row(x1, x2)
    assert len(xs) == n
    assert xs[0] - common.CONT_SIZE // 2 >= x1 and xs[-1] + common.CONT_SIZE // 2 <= x2
    assert all(x % 5 == 0 for x in xs)
