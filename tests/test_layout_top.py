"""The top cell's writer (bandgap/layout/top.py): the channel's track order under vertical constraints, a pin's edge,
the branches' spacing; and the drawn cwr_bandgap's ports and tracks. DRC and LVS of the drawing are signoff's."""
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "src" / "culwakeref" / "bandgap" / "layout"
sys.path.insert(0, str(LAYOUT))
import top  # noqa: E402  (KLayout-side module: imports its siblings by plain name)

ROOT = Path(__file__).resolve().parents[1]
ORDER = ["X", "G", "VDD", "A", "B", "VSS", "PD"]


def term(net, x, side, width=top.WIRE):
    return top.Terminal(net, x, side, width)


# --- track_order ---

def test_order_follows_the_list_without_constraints():
    terms = [term("PD", 0, "below"), term("A", 10_000, "above"), term("X", 20_000, "below")]
    assert top.track_order(terms, ORDER, []) == ["X", "A", "PD"]


@pytest.mark.parametrize("reverse", [False, True])
def test_a_branch_from_above_puts_its_net_higher(reverse):
    # PD drops from above where X rises from below: PD's track must lie above X's, against the list.
    terms = [term("PD", 5_000, "above"), term("X", 5_300, "below"), term("A", 9_000, "above")]
    terms = terms[::-1] if reverse else terms
    assert top.track_order(terms, ORDER, []) == ["A", "PD", "X"]


@pytest.mark.parametrize("dx, constrained", [(549, True), (550, False)])
def test_branches_just_close_enough_and_just_apart(dx, constrained):
    # Two 0.3 um branches: edges 0.25 um apart at a 0.55 um pitch (Metal3 space 0.21 um).
    terms = [term("PD", 0, "above"), term("X", dx, "below")]
    order = top.track_order(terms, ORDER, [])
    assert (order == ["PD", "X"]) == constrained


def test_a_cycle_is_refused():
    terms = [term("PD", 0, "above"), term("X", 100, "below"), term("X", 9_000, "above"), term("PD", 9_100, "below")]
    with pytest.raises(ValueError, match="cycle"):
        top.track_order(terms, ORDER, [])


def test_unknown_net_is_refused():
    with pytest.raises(ValueError, match="nokit_net"):
        top.track_order([term("nokit_net", 0, "above")], ORDER, [])


@pytest.mark.parametrize("reverse", [False, True])
def test_a_pair_stays_together_and_turns_when_a_branch_says_so(reverse):
    # B drops from above where A rises from below: B above A, still neighbours; G in between by the list would not fit.
    terms = [term("A", 0, "below"), term("B", 100, "above"), term("G", 30_000, "above"), term("VSS", 50_000, "below")]
    terms = terms[::-1] if reverse else terms
    order = top.track_order(terms, ORDER, [["A", "B"]])
    assert order == ["G", "B", "A", "VSS"]


def test_a_pair_that_must_lie_both_ways_is_refused():
    terms = [term("A", 0, "below"), term("B", 100, "above"), term("A", 9_000, "above"), term("B", 9_100, "below")]
    with pytest.raises(ValueError, match="pair"):
        top.track_order(terms, ORDER, [["A", "B"]])


def test_a_wide_branch_needs_more_room():
    # A 1 um VSS branch beside a 0.3 um one: 0.9 um apart is clear, 0.899 um is not.
    for dx, constrained in ((899, True), (900, False)):
        terms = [term("PD", 0, "above"), term("VSS", dx, "below", top.WIDE)]
        assert (top.track_order(terms, ORDER, []) == ["PD", "VSS"]) == constrained


# --- edge_of ---

FRAME = db.Box(0, 0, 20_000, 10_000)


@pytest.mark.parametrize("box, edge", [
    (db.Box(5_000, 0, 5_300, 600), "bottom"),
    (db.Box(5_000, 9_400, 5_300, 10_000), "top"),
    (db.Box(180, 4_000, 780, 6_000), "left"),             # cwr_rppd_array's VSS: 0.18 um inside its left edge
    (db.Box(19_000, 4_000, 19_600, 6_000), "right"),      # 0.4 um inside
])
def test_edge_of(box, edge):
    assert top.edge_of(box, FRAME) == edge


@pytest.mark.parametrize("inside_nm, ok", [(1_000, True), (1_005, False)])
def test_edge_of_a_pin_just_inside_and_just_past_the_reach(inside_nm, ok):
    box = db.Box(5_000, inside_nm, 5_300, inside_nm + 600)
    if ok:
        assert top.edge_of(box, FRAME) == "bottom"
    else:
        with pytest.raises(ValueError, match="inside"):
            top.edge_of(box, FRAME)


# --- the drawn top cell ---

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """cwr_bandgap drawn from the sized parameters (build/sizing, `make size`) into a folder of its own."""
    params = ROOT / "build" / "sizing" / "bandgap.json"
    if not params.is_file():
        pytest.fail(f"{params} is missing: run `make size` first")
    build = tmp_path_factory.mktemp("top")
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([sys.executable, "-m", "culwakeref.cli", "gds", "--cell", "cwr_bandgap", "--build", str(build),
                          "--params", str(params)], env=env, capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    ly = db.Layout()
    ly.read(str(build / "gds" / "cwr_bandgap.gds"))
    devices = json.loads((build / "devices" / "cwr_bandgap.json").read_text())
    return ly, ly.cell("cwr_bandgap"), devices


def test_ports_on_metal2_at_the_left_edge(drawn):
    ly, cell, devices = drawn
    box = cell.bbox()
    labels = {s.text.string: s.text for s in cell.shapes(ly.layer(10, 25)).each() if s.is_text()}
    assert sorted(labels) == sorted(devices["ports"])
    pins = [s.box for s in cell.shapes(ly.layer(10, 2)).each()]
    for name, text in labels.items():
        where = [b for b in pins if b.contains(db.Point(text.x, text.y))]
        assert len(where) == 1, name
        assert where[0].left == box.left, name


def test_top_cell_draws_no_metal4_or_higher(drawn):
    """Metal4, Metal5 and TopMetal1 are the cells' MIM plates only (TR1): the top level routes on Metal1 to Metal3."""
    ly, cell, _ = drawn
    for layer in ((50, 0), (67, 0), (126, 0), (49, 0), (66, 0), (125, 0)):
        assert cell.shapes(ly.layer(*layer)).is_empty(), layer


def test_a_and_b_tracks_are_neighbours_of_equal_length(drawn):
    """The channel's Metal2 tracks of A and B (found by their y in the generator's order) span the same x."""
    ly, cell, devices = drawn
    tracks = sorted((s.box for s in cell.shapes(ly.layer(10, 0)).each()
                     if s.box.width() > 50_000 and s.box.height() in (top.WIRE, top.WIDE)),
                    key=lambda b: -b.center().y)
    spans = [(b.left, b.right, b.height()) for b in tracks]
    # The two signal tracks of equal span that lie next to each other: A and B.
    pairs = [(a, b) for a, b in zip(spans, spans[1:]) if a[:2] == b[:2] and a[2] == b[2] == top.WIRE]
    assert pairs, spans
