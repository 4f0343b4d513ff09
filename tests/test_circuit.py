"""Parameters -> device lists (circuit.py) -> SPICE (netlist.py); no klayout needed."""
from collections import Counter
from fractions import Fraction
from pathlib import Path

import pytest

from culwakeref.bandgap import circuit, netlist
from culwakeref.bandgap.params import MirrorParams, Mos, NpnCcParams, PdParams, RppdArrayParams, StartupParams
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]

# k -> (site_rows, site_cols); hand values: rows = largest divisor of k not above sqrt(k)
SITES = {32: (4, 8), 1: (1, 1), 2: (1, 2), 6: (2, 3)}


def roles(devices: dict) -> Counter:
    return Counter(d["role"] for d in devices["devices"])


def centroid(devices: dict, role: str) -> tuple[Fraction, Fraction]:
    grid = [d["grid"] for d in devices["devices"] if d["role"] == role]
    return (Fraction(sum(g[0] for g in grid), len(grid)), Fraction(sum(g[1] for g in grid), len(grid)))


# --- cwr_npn_cc ---

def test_npn_cc_default_hand_values():
    # k = 32: site 4 rows x 8 cols, lattice 26 x 14, 2(26 + 14) - 4 = 76 dummies, 26 x 14 = 364 devices
    devices = circuit.npn_cc_devices(NpnCcParams())
    assert (devices["layout"]["nx"], devices["layout"]["ny"]) == (26, 14)
    assert roles(devices) == {"Q1": 32, "Q2": 256, "QD": 76}
    assert len(devices["devices"]) == 364


@pytest.mark.parametrize("k", list(SITES))
def test_npn_cc_counts_and_pins(k):
    rows, cols = SITES[k]
    p = NpnCcParams(k=k)
    assert (p.site_rows, p.site_cols) == (rows, cols)
    nx, ny = 3 * cols + 2, 3 * rows + 2
    devices = circuit.npn_cc_devices(p)
    assert roles(devices) == {"Q1": k, "Q2": 8 * k, "QD": 2 * (nx + ny) - 4}
    net = {"Q1": "QA", "Q2": "QB", "QD": "VSS"}
    for d in devices["devices"]:
        # diode-connected: c = b on the role's net; a dummy has every pin on VSS
        assert d["pins"] == {"c": net[d["role"]], "b": net[d["role"]], "e": "VSS", "bn": "VSS"}, d["name"]


@pytest.mark.parametrize("k", list(SITES))
def test_npn_cc_common_centroid_and_dummy_ring(k):
    devices = circuit.npn_cc_devices(NpnCcParams(k=k))
    nx, ny = devices["layout"]["nx"], devices["layout"]["ny"]
    assert centroid(devices, "Q1") == centroid(devices, "Q2")
    ring = {(c, r) for c in range(nx) for r in range(ny) if c in (0, nx - 1) or r in (0, ny - 1)}
    dummies = [tuple(d["grid"]) for d in devices["devices"] if d["role"] == "QD"]
    assert sorted(dummies) == sorted(ring)


# --- interdigitate ---

@pytest.mark.parametrize("counts", [{"A": 2, "B": 6}, {"A": 6, "B": 2}, {"A": 4, "B": 4},
                                    {"R0": 4, "R1A": 28, "R1B": 28, "R3": 17}])
def test_interdigitate_is_mirror_symmetric(counts):
    order = circuit.interdigitate(counts)
    assert Counter(order) == counts
    assert order == order[::-1]
    centre = Fraction(len(order) - 1, 2)
    for name in counts:
        slots = [i for i, n in enumerate(order) if n == name]
        assert Fraction(sum(slots), len(slots)) == centre, name


def test_interdigitate_refuses_two_odd_counts():
    with pytest.raises(ValueError):
        circuit.interdigitate({"A": 3, "B": 5})


# --- cwr_rppd_array ---

def chain_length(devices: dict, res: str) -> int:
    """Units on the one series chain from RES_1 to RES_2; asserts the units form that chain and nothing else."""
    units = [d for d in devices["devices"] if d["role"] == res]
    pins: dict[str, list[int]] = {}
    for i, d in enumerate(units):
        for t in ("1", "2"):
            pins.setdefault(d["pins"][t], []).append(i)
    ends = {f"{res}_1", f"{res}_2"}
    for net, joined in pins.items():
        # an end is one pin; an internal net joins exactly two
        assert len(joined) == (1 if net in ends else 2), (net, joined)
    assert ends <= set(pins)
    net, seen = f"{res}_1", []
    while net != f"{res}_2":
        i = next(j for j in pins[net] if j not in seen)
        seen.append(i)
        a, b = units[i]["pins"]["1"], units[i]["pins"]["2"]
        net = b if a == net else a
    assert len(seen) == len(units)  # every unit is on the chain: no loop beside it
    return len(seen)


def test_rppd_array_default_counts_and_chains():
    p = RppdArrayParams()
    devices = circuit.rppd_array_devices(p)
    assert roles(devices) == {"R0": 4, "R1A": 28, "R1B": 28, "R3": 17, "RD": 2}
    for res, n in p.counts.items():
        assert chain_length(devices, res) == n, res
    assert chain_length(devices, "R1A") == chain_length(devices, "R1B")
    for d in devices["devices"]:
        if d["role"] == "RD":
            assert d["pins"] == {"1": "VSS", "2": "VSS", "bn": "VSS"}, d["name"]
    assert p.counts["R1A"] / p.counts["R0"] == 7.0


def test_rppd_unit_ohm_hand_value():
    # 260 ohm/sq x 26 um / 0.5 um
    assert RppdArrayParams().unit_ohm == pytest.approx(13520.0, abs=0.1)


# --- netlist.subckt ---

LINE = {"npn13G2": "npn13G2 Nx=1 le=0.9u we=0.07u selft=0", "rppd": "rppd w=0.5u l=26u"}


@pytest.mark.parametrize("cell, make", [(circuit.NPN_CC, lambda: circuit.npn_cc_devices(NpnCcParams())),
                                        (circuit.RPPD_ARRAY, lambda: circuit.rppd_array_devices(RppdArrayParams()))])
def test_subckt_lines(cell, make):
    devices = make()
    text = netlist.subckt(devices, source=f"culwakeref views --cell {cell}")
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [f".subckt {cell} " + " ".join(devices["ports"])]
    x_lines = [line for line in lines if line.startswith("X")]
    assert [line.split()[0] for line in x_lines] == ["X" + d["name"] for d in devices["devices"]]
    for line, d in zip(x_lines, devices["devices"]):
        assert line.endswith(" " + LINE[d["model"]]), line
    # The committed view is the sized parameters' output: signoff's [[rebuilt]] holds it after `make views`.


# --- cwr_mirror ---

def slot_centroid(order: list[str], name: str) -> Fraction:
    slots = [i for i, n in enumerate(order) if n == name]
    return Fraction(sum(slots), len(slots))


def test_mirror_row_default_hand_values():
    # m_core = 4: 12 units and 2 dummies in slots 0 to 13; the row's centre is slot 6.5
    devices = circuit.mirror_devices(MirrorParams(unit=Mos(5.75, 20.0, 1), m_core=4))
    order = devices["layout"]["rows"][0]["order"]
    assert order == ["MD_0", "M1", "M2", "M3", "M1", "M2", "M3", "M3", "M2", "M1", "M3", "M2", "M1", "MD_1"]
    # M1 in slots 1, 4, 9, 12; M2 in 2, 5, 8, 11; M3 in 3, 6, 7, 10: each sums to 26, so 26 / 4 = 6.5
    assert [slot_centroid(order, m) for m in ("M1", "M2", "M3")] == [Fraction(13, 2)] * 3


@pytest.mark.parametrize("m_core", [2, 4, 6, 16])
def test_mirror_row_common_centroid_and_end_dummies(m_core):
    devices = circuit.mirror_devices(MirrorParams(m_core=m_core))
    (row,) = devices["layout"]["rows"]
    order = row["order"]
    by_name = {d["name"]: d for d in devices["devices"]}
    assert len(order) == 3 * m_core + 2
    centre = Fraction(len(order) - 1, 2)
    for m in ("M1", "M2", "M3"):
        assert order.count(m) == by_name[m]["params"]["m"] == m_core, m
        assert slot_centroid(order, m) == centre, m
    # a dummy at each end: one unit of the same PMOS, every terminal on VDD
    assert by_name[order[0]]["role"] == by_name[order[-1]]["role"] == "MD"
    assert [n for n in order if by_name[n]["role"] == "MD"] == [order[0], order[-1]]
    for name in (order[0], order[-1]):
        d = by_name[name]
        assert d["pins"] == {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"}
        assert d["model"] == by_name["M1"]["model"] and d["params"]["m"] == 1
        assert (d["params"]["w_um"], d["params"]["l_um"]) == (by_name["M1"]["params"]["w_um"], by_name["M1"]["params"]["l_um"])


def test_mirror_netlist_adds_only_the_dummies():
    devices = circuit.mirror_devices(MirrorParams(unit=Mos(5.75, 20.0, 1), m_core=4))
    x_lines = [line for line in netlist.subckt(devices, source="test").splitlines() if line.startswith("X")]
    assert x_lines == ["XM1 A G VDD VDD sg13_lv_pmos w=5.75u l=20u m=4",
                       "XM2 B G VDD VDD sg13_lv_pmos w=5.75u l=20u m=4",
                       "XM3 VREF G VDD VDD sg13_lv_pmos w=5.75u l=20u m=4",
                       "XMD_0 VDD VDD VDD VDD sg13_lv_pmos w=5.75u l=20u m=1",
                       "XMD_1 VDD VDD VDD VDD sg13_lv_pmos w=5.75u l=20u m=1"]


def test_mirror_odd_count_is_refused():
    with pytest.raises(InputError, match="m_core = 3"):
        circuit.mirror_devices(MirrorParams(m_core=3))


# --- cwr_pd ---

def test_pd_rows_hold_every_switch_once_by_kind():
    devices = circuit.pd_devices(PdParams())
    nmos_row, pmos_row = (row["order"] for row in devices["layout"]["rows"])
    models = {d["name"]: d["model"] for d in devices["devices"]}
    assert sorted(nmos_row + pmos_row) == sorted(models)
    assert {models[n] for n in nmos_row} == {circuit.NMOS}
    assert {models[n] for n in pmos_row} == {circuit.PMOS}
    # the inverter's two devices meet where the rows do: the top of the NMOS row, the bottom of the PMOS row
    assert (nmos_row[-1], pmos_row[0]) == ("MNI", "MPI")


# --- cwr_startup ---

def npn_rows(devices: dict) -> dict[int, list[dict]]:
    """The npn13G2 units of a cell by row of the array, each row left to right."""
    rows: dict[int, list[dict]] = {}
    for d in sorted((d for d in devices["devices"] if d["model"] == "npn13G2"), key=lambda d: d["grid"]):
        rows.setdefault(d["grid"][1], []).append(d)
    return rows


def test_startup_default_hand_values():
    # 8 replicas in rows of at most 4: 2 rows of QD, 4 QR, QD; 12 npn13G2, 4 of them dummies
    devices = circuit.startup_devices(StartupParams())
    rows = npn_rows(devices)
    assert [[d["role"] for d in row] for row in rows.values()] == [["QD", "QR", "QR", "QR", "QR", "QD"]] * 2
    assert [d["grid"][0] for row in rows.values() for d in row] == list(range(6)) * 2
    assert roles(devices)["QR"] == 8 and roles(devices)["QD"] == 4


@pytest.mark.parametrize("n_replica, per_row", [(1, [1]), (4, [4]), (5, [3, 2]), (8, [4, 4]), (9, [3, 3, 3]),
                                                (32, [4] * 8)])
def test_startup_rows_have_a_dummy_at_each_end(n_replica, per_row):
    devices = circuit.startup_devices(StartupParams(n_replica=n_replica))
    rows = npn_rows(devices)
    assert list(rows) == list(range(len(per_row)))
    for row, n in zip(rows.values(), per_row):
        assert [d["role"] for d in row] == ["QD"] + ["QR"] * n + ["QD"]
        assert [d["grid"][0] for d in row] == list(range(n + 2))
    assert roles(devices)["QR"] == n_replica and roles(devices)["QD"] == 2 * len(per_row)


def test_startup_nets_of_replicas_and_dummies():
    devices = circuit.startup_devices(StartupParams())
    replica, = {str(d["params"]) for d in devices["devices"] if d["role"] == "QR"}
    for d in devices["devices"]:
        if d["role"] == "QR":
            assert d["pins"] == {"c": "SC", "b": "A", "e": "VSS", "bn": "VSS"}, d["name"]
        elif d["role"] == "QD":
            # a dummy: the replicas' size, every terminal on VSS (off)
            assert d["pins"] == {"c": "VSS", "b": "VSS", "e": "VSS", "bn": "VSS"}, d["name"]
            assert d["model"] == "npn13G2" and str(d["params"]) == replica, d["name"]


def test_startup_mos_rows_hold_every_mos_once_by_kind():
    devices = circuit.startup_devices(StartupParams())
    nmos_row, pmos_row = (row["order"] for row in devices["layout"]["rows"])
    assert nmos_row == ["MSC", "MSU"]
    assert pmos_row == ["MSP1", "MSP2", "MSP3", "MSP4", "MSPD"]
    assert devices["layout"]["style"] == "startup"


def test_startup_netlist_adds_only_the_dummies():
    # the circuit's lines first, as before the layout; the dummies after them
    x_lines = [line for line in netlist.subckt(circuit.startup_devices(StartupParams()), source="test").splitlines()
               if line.startswith("X")]
    assert x_lines[:8] == [f"XQR_{i} SC A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0" for i in range(8)]
    assert x_lines[8:15] == ["XMSC S A SC VSS sg13_lv_nmos w=1u l=1u m=1",
                             "XMSP1 SP1 VREF VDD VDD sg13_lv_pmos w=0.15u l=10u m=1",
                             "XMSP2 SP2 VREF SP1 VDD sg13_lv_pmos w=0.15u l=10u m=1",
                             "XMSP3 SP3 VREF SP2 VDD sg13_lv_pmos w=0.15u l=10u m=1",
                             "XMSP4 SP4 VREF SP3 VDD sg13_lv_pmos w=0.15u l=10u m=1",
                             "XMSPD S PD SP4 VDD sg13_lv_pmos w=0.15u l=1u m=1",
                             "XMSU VDD S A VSS sg13_lv_nmos w=1u l=0.5u m=1"]
    assert x_lines[15:] == [f"XQD_{i} VSS VSS VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0" for i in range(4)]
