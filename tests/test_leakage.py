"""The power-down switches' off current (culwakeref.leakage, `culwakeref leakage`): the switches found in cwr_pd,
the table against a second ngspice simulation, the interpolation against a closed form, garbled runs and tables.

One module-scoped build at ff (1 ngspice run); every other table here is written by write_table from numbers.
"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from culwakeref import leakage, ngspice
from culwakeref.bandgap.params import Mos, PdParams
from culwakeref.errors import InputError

NMOS, PMOS = leakage.NMOS, leakage.PMOS


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    build = tmp_path_factory.mktemp("leak") / "build"
    leakage.build(build, corners=("ff",))
    return build


# --- the switches ---

def test_switches_are_the_off_devices_of_cwr_pd():
    """NMOS with the gate on PD, PMOS with the gate on PDB; the PD inverter (MPI, MNI: drain PDB) is not one."""
    found = {s.name: (s.node, s.model, s.w_um, s.l_um, s.m) for s in leakage.switches(PdParams())}
    assert found == {
        "MPG": ("G", PMOS, 0.3, 0.5, 1), "MPM": ("M", PMOS, 0.15, 1.0, 1),
        "MPX": ("X", PMOS, 0.15, 10.0, 1), "MPD": ("D", PMOS, 0.15, 10.0, 1),
        "MNA": ("A", NMOS, 0.15, 10.0, 1), "MNB": ("B", NMOS, 0.15, 10.0, 1),
        "MNNB": ("NB", NMOS, 0.15, 1.0, 1), "MNS": ("S", NMOS, 0.15, 1.0, 1)}


def test_each_size_is_characterised_once():
    assert leakage.sizes(leakage.switches(PdParams())) == (
        leakage.Size(PMOS, 0.3, 0.5, 1), leakage.Size(PMOS, 0.15, 1.0, 1), leakage.Size(PMOS, 0.15, 10.0, 1),
        leakage.Size(NMOS, 0.15, 10.0, 1), leakage.Size(NMOS, 0.15, 1.0, 1))


# --- the table against a second simulation ---

def op_current(corner: str, model: str, w_um: float, l_um: float, temp_c: float, vds_v: float,
               folder: Path) -> float:
    """One off device at .temp temp_c, V_GS = 0, |V_DS| = vds_v (not a dc temp sweep): its drain current."""
    device = (f"xm d 0 0 0 {model} w={w_um:g}u l={l_um:g}u ng=1 m=1" if model == NMOS else
              f"xm 0 d d d {model} w={w_um:g}u l={l_um:g}u ng=1 m=1")
    text = "\n".join([f"* test_leakage: one off {model} at {temp_c:g} C, {vds_v:g} V",
                      f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp_c:g}", device, f"vd d 0 {vds_v:g}",
                      ".control", "op", "let id_a = -i(vd)", "print id_a", ".endc", ".end"]) + "\n"
    name = f"op_{model}_{temp_c:g}_{vds_v:g}".replace("-", "m")
    return ngspice.run_one(ngspice.Deck(name, text, figures=("id_a",)), folder / name).figures["id_a"]


@pytest.mark.parametrize("switch, model, w_um, l_um, temp_c, vds_v, rel", [
    ("MNA", NMOS, 0.15, 10.0, 85.0, 0.6, 1e-6),    # on the grid: the same number
    ("MPX", PMOS, 0.15, 10.0, 85.0, 1.3, 1e-6),
    ("MNA", NMOS, 0.15, 10.0, 27.0, 0.47, 5e-3),   # between grid points (25 / 30 C, 0.4 / 0.5 V)
    ("MNS", NMOS, 0.15, 1.0, -37.0, 1.32, 5e-3),
])
def test_table_against_an_op_at_temp(built, tmp_path, switch, model, w_um, l_um, temp_c, vds_v, rel):
    table = leakage.load(built, PdParams())
    direct = op_current("ff", model, w_um, l_um, temp_c, vds_v, tmp_path)
    assert direct > 0
    assert table.current(switch, "ff", temp_c, vds_v) == pytest.approx(direct, rel=rel)


def test_narrow_switch_leaks_more_a_um_than_the_gmid_width(built, tmp_path):
    """Why the gm/ID tables (W = 10 um) do not serve: the 0.15 um switch leaks over twice as much a um."""
    narrow = leakage.load(built, PdParams()).current("MNA", "ff", 85.0, 0.6) / 0.15
    wide = op_current("ff", NMOS, 10.0, 10.0, 85.0, 0.6, tmp_path) / 10.0
    assert narrow > 2 * wide


def test_built_table_names_its_source(built):
    assert (built / "leakage" / leakage.TABLE).read_text().startswith(leakage.HEADER)


# --- tables from numbers: interpolation and garbled input ---

# log I = A_LOG + per-size offset + B_PER_C T + C_PER_V V_DS: log-linear interpolation is exact on it.
A_LOG, B_PER_C, C_PER_V = math.log(1e-12), 0.05, 0.3
SIZES = leakage.sizes(leakage.switches(PdParams()))


def closed_form(index: int, temp_c: float, vds_v: float) -> float:
    return math.exp(A_LOG + 0.1 * index + B_PER_C * temp_c + C_PER_V * vds_v)


def write_numbers(build: Path, corners=("tt", "ff"), kinds=SIZES) -> Path:
    t = np.array(leakage.TEMPS_C)[:, None]
    v = np.array(leakage.VDS_V)[None, :]
    current = {c: np.array([np.exp(A_LOG + 0.1 * i + B_PER_C * t + C_PER_V * v) for i in range(len(kinds))])
               for c in corners}
    return leakage.write_table(build / "leakage", kinds, current)


@pytest.mark.parametrize("temp_c, vds_v", [(27.0, 0.47), (-40.0, 0.1), (85.0, 1.4), (62.5, 1.32), (0.0, 0.65)])
def test_interpolation_is_exact_on_a_log_linear_table(tmp_path, temp_c, vds_v):
    write_numbers(tmp_path)
    table = leakage.load(tmp_path, PdParams())
    for s in table.switches:
        index = SIZES.index(s.size)
        assert table.current(s.name, "ff", temp_c, vds_v) == pytest.approx(closed_form(index, temp_c, vds_v),
                                                                            rel=1e-12)


def test_switches_of_one_size_read_the_same_rows(tmp_path):
    write_numbers(tmp_path)
    table = leakage.load(tmp_path, PdParams())
    assert table.current("MNA", "ff", 85.0, 0.6) == table.current("MNB", "ff", 85.0, 0.6)
    assert table.current("MNNB", "ff", 85.0, 0.6) == table.current("MNS", "ff", 85.0, 0.6)
    assert table.current("MNA", "ff", 85.0, 0.6) != table.current("MNS", "ff", 85.0, 0.6)


@pytest.mark.parametrize("switch, corner, temp_c, vds_v, says", [
    ("MNA", "ff", 90.0, 0.6, "outside the table"),
    ("MNA", "ff", -45.0, 0.6, "outside the table"),
    ("MNA", "ff", 27.0, 0.05, "outside the table"),
    ("MNA", "ff", 27.0, 1.45, "outside the table"),
    ("MNA", "ss", 27.0, 0.6, r"no rows of sg13_lv_nmos 0.15 / 10 um x 1 \(MNA\) at corner ss"),
    ("MNQ", "ff", 27.0, 0.6, "no switch MNQ in cwr_pd"),
])
def test_lookup_outside_the_table_is_refused(tmp_path, switch, corner, temp_c, vds_v, says):
    write_numbers(tmp_path)
    with pytest.raises(InputError, match=says):
        leakage.load(tmp_path, PdParams()).current(switch, corner, temp_c, vds_v)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(InputError, match="make leakage"):
        leakage.load(tmp_path, PdParams())


def edit_line(path: Path, index: int, column: str, value: str) -> None:
    lines = path.read_text().splitlines()
    cells = lines[index].split(",")
    cells[leakage.COLUMNS.index(column)] = value
    lines[index] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("column, value, says", [
    ("id_a", "abc", "line 3: id_a = 'abc' is not a finite number"),
    ("id_a", "nan", "line 3: id_a = 'nan' is not a finite number"),
    ("id_a", "-1e-12", "line 3: id_a = -1e-12 is not a positive off current"),
    ("id_a", "0", "is not a positive off current"),
    ("vds_v", "0.15", "vds_v = 0.15 is not on the table's grid"),
    ("temp_c", "26", "temp_c = 26 is not on the table's grid"),
    ("corner", "xx", "corner 'xx' is unknown"),
    ("model", "sg13_hv_nmos", "model 'sg13_hv_nmos' is not"),
    ("w_um", "0", "not a size"),
    ("m", "1.5", "not a size"),
    ("l_um", "2", "points missing"),            # one row of another size: that size's grid is not whole
])
def test_garbled_cell_is_refused(tmp_path, column, value, says):
    path = write_numbers(tmp_path)
    edit_line(path, 2, column, value)
    with pytest.raises(InputError, match=says.replace("(", r"\(").replace(")", r"\)")):
        leakage.load(tmp_path, PdParams())


def test_table_without_a_switch_size_is_refused(tmp_path):
    """A table built for the present switches, read against switches on A, B, X and D of another length."""
    write_numbers(tmp_path)
    other = PdParams(core_switch=Mos(0.15, 2.0, 1))
    with pytest.raises(InputError, match=r"no rows of sg13_lv_pmos 0.15 / 2 um x 1 \(MPX, MPD\) at corner tt: "
                                         r"rebuild the table"):
        leakage.load(tmp_path, other)


def test_table_of_the_same_sizes_on_other_nodes_is_read(tmp_path):
    """A switch moved to another node, at a size the table holds (as a planted fault's copy may do), reads it."""
    write_numbers(tmp_path)
    moved = PdParams(p_switch=Mos(0.15, 10.0, 1))      # MPM at the size of MPX and MPD
    table = leakage.load(tmp_path, moved)
    assert table.current("MPM", "ff", 85.0, 0.6) == table.current("MPX", "ff", 85.0, 0.6)


def test_extra_size_in_the_table_is_read_but_must_be_whole(tmp_path):
    extra = SIZES + (leakage.Size(NMOS, 1.0, 1.0, 1),)
    path = write_numbers(tmp_path, kinds=extra)
    assert leakage.load(tmp_path, PdParams()).current("MNA", "ff", 85.0, 0.6) > 0
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(InputError, match=r"sg13_lv_nmos 1 / 1 um x 1 at ff: 1 of 364 points missing"):
        leakage.load(tmp_path, PdParams())


def test_missing_row_is_refused(tmp_path):
    path = write_numbers(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + lines[11:]) + "\n")
    with pytest.raises(InputError, match="1 of 364 points missing"):
        leakage.load(tmp_path, PdParams())


def test_repeated_row_is_refused(tmp_path):
    path = write_numbers(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[5]]) + "\n")
    with pytest.raises(InputError, match="repeats"):
        leakage.load(tmp_path, PdParams())


def test_size_missing_at_one_corner_is_refused(tmp_path):
    path = write_numbers(tmp_path)
    lines = path.read_text().splitlines()
    kept = lines[:2] + [line for line in lines[2:] if not line.startswith("sg13_lv_nmos,0.15,10.0,1,tt,")]
    assert len(kept) == len(lines) - 364
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(InputError, match=r"no rows of sg13_lv_nmos 0.15 / 10 um x 1 \(MNA, MNB\) at corner tt"):
        leakage.load(tmp_path, PdParams())


@pytest.mark.parametrize("line, says", [(0, "line 1 is not"), (1, "line 2: columns")])
def test_garbled_header_is_refused(tmp_path, line, says):
    path = write_numbers(tmp_path)
    lines = path.read_text().splitlines()
    lines[line] = "switch,corner,id_a"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=says):
        leakage.load(tmp_path, PdParams())


def test_empty_table_is_refused(tmp_path):
    path = write_numbers(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(InputError, match="no rows"):
        leakage.load(tmp_path, PdParams())


# --- garbled runs ---

def run_folder(built: Path, tmp_path: Path) -> ngspice.Result:
    """A copy of the ff run folder, to damage."""
    folder = tmp_path / "leak_ff"
    shutil.copytree(built / "leakage" / "runs" / "leak_ff", folder)
    return ngspice.Result("leak_ff", folder, {"points": float(len(leakage.TEMPS_C))})


def test_run_reads_back(built, tmp_path):
    current = leakage.read_run(run_folder(built, tmp_path), SIZES)
    assert current.shape == (len(SIZES), len(leakage.TEMPS_C), len(leakage.VDS_V))
    assert np.all(current > 0)


def damage(result: ngspice.Result, line: int, cell: int, value: str) -> None:
    path = result.output("leak.txt")
    lines = path.read_text().splitlines()
    cells = lines[line].split()
    cells[cell] = value
    lines[line] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("line, cell, value, says", [
    (3, 5, "x", "line 4 is not"),
    (3, 5, "nan", "line 4 is not"),
    (3, 5, "1e-12", "not a positive off current"),      # current out of the source's + end: a switch that sources
    (3, 0, "-20", "line 4 is at -20 C"),
    (0, 1, "i(vs9_0)", "the header is not"),
])
def test_garbled_run_is_refused(built, tmp_path, line, cell, value, says):
    result = run_folder(built, tmp_path)
    damage(result, line, cell, value)
    with pytest.raises(ngspice.SimulationError, match=says) as caught:
        leakage.read_run(result, SIZES)
    assert str(result.folder) in str(caught.value)


def test_short_run_is_refused(built, tmp_path):
    result = run_folder(built, tmp_path)
    path = result.output("leak.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="25 rows; expected 26"):
        leakage.read_run(result, SIZES)


def test_run_with_other_point_count_is_refused(built, tmp_path):
    result = run_folder(built, tmp_path)
    short = ngspice.Result(result.name, result.folder, {"points": 25.0})
    with pytest.raises(ngspice.SimulationError, match="points = 25"):
        leakage.read_run(short, SIZES)


def test_unknown_corner_deck_is_refused():
    with pytest.raises(InputError, match="corner 'xx'"):
        leakage.deck("xx", SIZES)
