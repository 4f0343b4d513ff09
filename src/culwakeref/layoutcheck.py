"""Structure checks of the matched arrays' GDS: cwr_npn_cc's HBT array and the MOS arrays of MOS_ARRAYS.

cwr_npn_cc (1:8 common-centroid npn13G2 array, dummy ring, guard ring):
1. Devices: one npn13G2 unit per EmWind polygon; its role follows the net on its collector
   (QA -> Q1, QB -> Q2, VSS -> dummy, else unclassified).
2. Dummy ring: every position on the outer boundary of the unit lattice holds a dummy;
   Q1:Q2 units = 1:8.
3. Centroid: mean emitter positions of Q1 and Q2 within 5 nm.
4. Guard ring: Activ & pSD & Metal1 forms a closed ring around all EmWind, with Cont on four sides.

A MOS array (cwr_mirror's row; cwr_amp's input pair and loads; a table entry of MOS_ARRAYS each):
1. Units: one per channel (GatPoly over Activ) of the entry's kind; its role follows the net its drain
   reaches (a device's drain net -> that device, the supply -> dummy, else unclassified).
2. Rows: units on one x line, split where channels lie more than 1.5 um apart; the array's rows are
   those that hold a unit of one of its devices. No unclassified unit in them.
3. Dummies: a dummy at each end of every row of the array.
4. Centroids: the devices' mean channel centres pairwise within 5 nm; the worst pair is printed.

CLI: python -m culwakeref.layoutcheck GDS [--cell CELL]   (default: the GDS's top cell)
     python -m culwakeref.layoutcheck --all DIR           (every checked cell, from DIR/CELL.gds)
Exit: 0 pass, 1 fail, 2 bad input (missing, unreadable, no cell, no such array in the cell).
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

CELL = "cwr_npn_cc"

# IHP SG13G2 GDS layer/datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
EMWIND = (33, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
METAL3_TEXT = (30, 25)

# npn13G2 PCell collector pin: Metal1 y 1.010..1.250 um above the emitter centre; probe its middle
COLLECTOR_PROBE_DY_UM = 1.130
NET_ROLE = {"QA": "q1", "QB": "q2", "VSS": "dummy"}

CENTROID_LIMIT_NM = 5.0
LATTICE_TOL_NM = 1.0
# coordinates closer than this share a lattice line: npn13G2 collector pins are 1.85 um wide,
# so distinct lines are far further apart, while a misplaced unit is off by nm
LINE_MERGE_UM = 0.5
LIST_MAX = 5


class LayoutCheckError(Exception):
    """Input that cannot be checked: exit 2, never a pass."""


@dataclass
class Unit:
    x_um: float
    y_um: float
    net: str  # '' when the collector probe hits no labelled net
    role: str  # 'q1', 'q2', 'dummy' or 'unclassified'


@dataclass
class Result:
    gds_path: str
    cell: str
    units: list[Unit]
    ring_gaps: int
    dummies_found: int
    dummies_expected: int
    q1_units: int
    q2_units: int
    centroid_offset_nm: float | None  # None: no Q1 or no Q2 unit to take a mean of
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures

    def figure_lines(self) -> list[str]:
        offset = "n/a" if self.centroid_offset_nm is None else f"{self.centroid_offset_nm:.1f} nm"
        return [
            f"ring gaps: {self.ring_gaps}",
            f"dummies: {self.dummies_found} found of {self.dummies_expected} expected",
            f"units: Q1 {self.q1_units}, Q2 {self.q2_units}",
            f"centroid offset: {offset} (limit {CENTROID_LIMIT_NM:g} nm)",
        ]

    def report_lines(self) -> list[str]:
        return self.figure_lines() + (self.failures if self.failures else ["layoutcheck: pass"])


def _fmt_pos(points_um: list[tuple[float, float]]) -> str:
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in points_um[:LIST_MAX])
    more = f", +{len(points_um) - LIST_MAX} more" if len(points_um) > LIST_MAX else ""
    return f"{shown}{more} um"


def read_layout(gds_path: str) -> db.Layout:
    """The whole GDS; LayoutCheckError if it is missing or unreadable."""
    if not os.path.isfile(gds_path):
        raise LayoutCheckError(f"no such file: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except Exception as exc:  # klayout raises RuntimeError on truncated or unknown streams
        raise LayoutCheckError(f"cannot read {gds_path}: {exc}") from exc
    return layout


def read_cell(gds_path: str, cell: str) -> tuple[db.Layout, db.Cell]:
    """Read the GDS and return the named cell, flattened (PCell sub-cells included)."""
    layout = read_layout(gds_path)
    top = layout.cell(cell)
    if top is None:
        raise LayoutCheckError(f"no cell {cell} in {gds_path}")
    # flat: nets and shapes are then all in one circuit, whatever the PCell hierarchy
    top.flatten(-1, True)
    return layout, top


def _region(layout: db.Layout, top: db.Cell, lp: tuple[int, int]) -> db.Region:
    idx = layout.find_layer(*lp)
    if idx is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(idx)).merged()


def _layer(layout: db.Layout, lp: tuple[int, int]) -> int:
    idx = layout.find_layer(*lp)
    return layout.layer(*lp) if idx is None else idx


def _connect_metals(l2n: db.LayoutToNetlist, layout: db.Layout) -> list:
    """Metal1 to Metal3, their vias and their labels, connected in l2n; returns the three metal layers."""
    metals = [l2n.make_layer(_layer(layout, lp), name) for lp, name in
              ((METAL1, "metal1"), (METAL2, "metal2"), (METAL3, "metal3"))]
    vias = [l2n.make_layer(_layer(layout, lp), name) for lp, name in ((VIA1, "via1"), (VIA2, "via2"))]
    texts = [l2n.make_text_layer(_layer(layout, lp), name) for lp, name in
             ((METAL1_TEXT, "metal1_text"), (METAL2_TEXT, "metal2_text"), (METAL3_TEXT, "metal3_text"))]
    for metal in metals:
        l2n.connect(metal)
    for lower, via, upper in ((metals[0], vias[0], metals[1]), (metals[1], vias[1], metals[2])):
        l2n.connect(via)
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    return metals


def extract_units(layout: db.Layout, top: db.Cell, emwind: db.Region) -> list[Unit]:
    """One unit per EmWind polygon, classified by the net on its collector pin."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = _connect_metals(l2n, layout)
    l2n.extract_netlist()

    dbu = layout.dbu
    units = []
    for poly in emwind.each():
        centre = poly.bbox().center()
        x_um, y_um = centre.x * dbu, centre.y * dbu
        net = l2n.probe_net(metals[0], db.DPoint(x_um, y_um + COLLECTOR_PROBE_DY_UM))
        # klayout joins several label names with ',' -> no entry in NET_ROLE -> unclassified
        name = net.name if net is not None and net.name else ""
        units.append(Unit(x_um, y_um, name, NET_ROLE.get(name, "unclassified")))
    units.sort(key=lambda u: (u.y_um, u.x_um))
    return units


def _lattice_lines(coords_nm: list[float]) -> list[float]:
    """Lattice line positions (nm) spanning the coordinates at their uniform pitch."""
    values = sorted(coords_nm)
    groups = [[values[0]]]
    for v in values[1:]:
        if v - groups[-1][-1] > LINE_MERGE_UM * 1000:
            groups.append([v])
        else:
            groups[-1].append(v)
    lo, hi = values[0], values[-1]
    if len(groups) == 1:
        return [lo]
    # median gap: robust to a missing line (2 pitches) and to nm misplacement of single units
    centres = [sum(g) / len(g) for g in groups]
    gaps = sorted(b - a for a, b in zip(centres, centres[1:]))
    n_pitches = max(1, round((hi - lo) / gaps[len(gaps) // 2]))
    pitch = (hi - lo) / n_pitches
    return [lo + i * pitch for i in range(n_pitches + 1)]


def check_dummy_ring(units: list[Unit]) -> tuple[int, int, list[tuple[float, float]]]:
    """Dummies found on, and positions of, the lattice's outer boundary; also the empty ones."""
    xs = _lattice_lines([u.x_um * 1000 for u in units])
    ys = _lattice_lines([u.y_um * 1000 for u in units])
    ring = [(x, y) for y in ys for x in xs
            if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    dummies = [(u.x_um * 1000, u.y_um * 1000) for u in units if u.role == "dummy"]
    missing = []
    for x, y in ring:
        if not any(abs(dx - x) <= LATTICE_TOL_NM and abs(dy - y) <= LATTICE_TOL_NM for dx, dy in dummies):
            missing.append((x / 1000, y / 1000))
    return len(ring) - len(missing), len(ring), missing


def centroid_offset_nm(units: list[Unit]) -> float | None:
    q1 = [(u.x_um, u.y_um) for u in units if u.role == "q1"]
    q2 = [(u.x_um, u.y_um) for u in units if u.role == "q2"]
    if not q1 or not q2:
        return None
    x1, y1 = (sum(c) / len(q1) for c in zip(*q1))
    x2, y2 = (sum(c) / len(q2) for c in zip(*q2))
    return math.hypot(x1 - x2, y1 - y2) * 1000


def _hole(poly: db.Polygon, i: int) -> db.Polygon:
    return db.Polygon(list(poly.each_point_hole(i)))


def check_guard_ring(layout: db.Layout, top: db.Cell, emwind: db.Region) -> tuple[int, list[str]]:
    """Ring gaps (0 = closed around all EmWind) and failure texts."""
    ring = (_region(layout, top, ACTIV) & _region(layout, top, PSD) & _region(layout, top, METAL1)).merged()
    n_em = emwind.count()
    closed = None
    closed_elsewhere = False
    for poly in ring.each():
        for i in range(poly.holes()):
            hole = _hole(poly, i)
            if emwind.not_inside(db.Region(hole)).is_empty():
                closed = (poly, hole)
            else:
                closed_elsewhere = True

    if closed is None:
        # pieces of a cut ring lie outside the array; device-internal shapes do not
        pieces = ring.outside(db.Region(emwind.bbox())).count()
        gaps = max(pieces, 1)
        failures = [f"guard ring open: {gaps} gap(s)"]
        if ring.is_empty():
            failures.append("no guard ring shapes (Activ & pSD & Metal1)")
        elif closed_elsewhere:
            failures.append(f"closed guard ring does not enclose all {n_em} EmWind")
        return gaps, failures

    poly, hole = closed
    outer, inner = poly.bbox(), hole.bbox()
    sides = {
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
    }
    cont_on_ring = _region(layout, top, CONT) & db.Region(poly)
    bare = [side for side, box in sides.items() if (cont_on_ring & db.Region(box)).is_empty()]
    failures = [f"guard ring without Cont on side(s): {', '.join(bare)}"] if bare else []
    return 0, failures


def check(gds_path: str, cell: str = CELL) -> Result:
    """Run all checks; raise LayoutCheckError on input that cannot be checked."""
    layout, top = read_cell(str(gds_path), cell)
    emwind = _region(layout, top, EMWIND)
    if emwind.is_empty():
        raise LayoutCheckError(f"no EmWind {EMWIND[0]}/{EMWIND[1]} shapes in {cell}")

    units = extract_units(layout, top, emwind)
    failures = []

    unclassified = [(u.x_um, u.y_um) for u in units if u.role == "unclassified"]
    if unclassified:
        failures.append(f"unclassified units (collector not on QA, QB or VSS): "
                        f"{len(unclassified)} at {_fmt_pos(unclassified)}")

    found, expected, missing = check_dummy_ring(units)
    if found < expected:
        failures.append(f"dummy missing: {found} of {expected} positions; empty: {_fmt_pos(missing)}")

    q1 = sum(u.role == "q1" for u in units)
    q2 = sum(u.role == "q2" for u in units)
    if not (q1 >= 1 and q2 == 8 * q1):
        failures.append(f"unit ratio not 1:8: Q1 {q1}, Q2 {q2}")

    offset = centroid_offset_nm(units)
    if offset is None:
        failures.append(f"centroid offset not measured: Q1 {q1}, Q2 {q2} units")
    elif offset > CENTROID_LIMIT_NM + 1e-6:  # 1e-6 nm: float noise on an exact 5 nm
        failures.append(f"centroid offset {offset:.1f} nm over {CENTROID_LIMIT_NM:g} nm")

    gaps, ring_failures = check_guard_ring(layout, top, emwind)
    failures += ring_failures

    return Result(str(gds_path), cell, units, gaps, found, expected, q1, q2, offset, failures)


# --- Matched MOS arrays ---------------------------------------------------------------------------------------

@dataclass
class MosArray:
    """A matched MOS array of a cell: its units' kind, each device's drain net, and the net of a dummy's drain."""
    cell: str
    name: str                  # the array within its cell: 'mirror', 'pair', 'loads'
    kind: str                  # 'pmos' (channel in NWell) or 'nmos'
    drains: dict[str, str]     # device -> the net its drain reaches
    supply: str                # a dummy's drain


# The arrays checked, by cell, stated here apart from circuit.py: a fault in the generator then cannot move the
# check too.
MOS_ARRAYS = {
    "cwr_mirror": (MosArray("cwr_mirror", "mirror", "pmos", {"M1": "A", "M2": "B", "M3": "VREF"}, "VDD"),),
    "cwr_amp": (MosArray("cwr_amp", "pair", "nmos", {"MIA": "X", "MIB": "D"}, "VSS"),
                MosArray("cwr_amp", "loads", "pmos", {"MLD": "D", "MLX": "X"}, "VDD")),
}

# mos_row (bandgap/layout/common.py) draws each unit as the kit's PCell does, drain right of the gate: the drain
# is probed 10 nm right of the channel, inside any drain Activ (the kit's reaches 0.34 um past the gate).
DRAIN_PROBE_DX_UM = 0.010
# mos_row leaves 0.88 um between one unit's channel and the next (gate pad 0.52, poly space 0.18, end cap 0.18 um);
# two rows with a ring between them lie at least 2.5 um apart (gate pad, 0.6 um ring with 0.6 um to either side,
# end cap): a gap past 1.5 um starts another row.
ROW_GAP_MAX_UM = 1.5
DUMMY = "dummy"
UNCLASSIFIED = "unclassified"


@dataclass
class MosUnit:
    x_um: float    # channel centre
    y_um: float
    l_um: float    # channel extent across the row (x): the gate length
    h_um: float    # channel extent along the row (y): the width
    net: str       # the net the drain reaches; '' when it reaches no labelled net
    role: str      # a device of the array, 'dummy' or 'unclassified'


@dataclass
class MosResult:
    array: MosArray
    rows: list[list[MosUnit]]          # the array's rows, bottom to top within a row
    outside: int                       # units of the kind in no row of the array
    centroids: dict[str, tuple[float, float]]   # device -> mean channel centre (um), devices with units
    worst: tuple[str, str, float] | None        # worst pair and its offset (nm); None below two centroids
    dummies_found: int
    dummies_expected: int
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures

    def figure_lines(self) -> list[str]:
        lines = [f"row {i} (x {row[0].x_um:.3f} um, bottom to top): {' '.join(u.role for u in row)}"
                 for i, row in enumerate(self.rows, 1)]
        units = [u for row in self.rows for u in row]
        counts = ", ".join(f"{name} {sum(u.role == name for u in units)}"
                           for name in [*self.array.drains, DUMMY])
        lines.append(f"units: {counts}; outside the array's rows: {self.outside}")
        lines.append(f"dummies at row ends: {self.dummies_found} of {self.dummies_expected}")
        lines.append("centroids: " + (", ".join(f"{name} ({x:.3f}, {y:.3f})" for name, (x, y)
                                                 in self.centroids.items()) + " um" if self.centroids else "none"))
        if self.worst is None:
            lines.append(f"centroid offset: n/a (limit {CENTROID_LIMIT_NM:g} nm)")
        else:
            a, b, offset = self.worst
            lines.append(f"centroid offset: {offset:.1f} nm (limit {CENTROID_LIMIT_NM:g} nm), worst pair {a}-{b}")
        return lines

    def report_lines(self) -> list[str]:
        return self.figure_lines() + (self.failures if self.failures else ["layoutcheck: pass"])


def extract_mos_units(layout: db.Layout, top: db.Cell, array: MosArray) -> list[MosUnit]:
    """One unit per channel (GatPoly & Activ) of the array's kind, classified by the net its drain reaches."""
    channels = (_region(layout, top, ACTIV) & _region(layout, top, GATPOLY)).merged()
    nwell = _region(layout, top, NWELL)
    channels = channels.overlapping(nwell) if array.kind == "pmos" else channels.not_overlapping(nwell)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    # source and drain: Activ beside the gate, reached through Cont from Metal1
    sd = l2n.make_layer(_layer(layout, ACTIV), "activ") - l2n.make_layer(_layer(layout, GATPOLY), "gatpoly")
    l2n.register(sd, "sd")
    cont = l2n.make_layer(_layer(layout, CONT), "cont")
    metals = _connect_metals(l2n, layout)
    l2n.connect(sd)
    l2n.connect(cont)
    l2n.connect(sd, cont)
    l2n.connect(cont, metals[0])
    l2n.extract_netlist()

    role_of = {net: name for name, net in array.drains.items()}
    role_of[array.supply] = DUMMY
    dbu = layout.dbu
    units = []
    for poly in channels.each():
        box = poly.bbox()
        x_um, y_um = box.center().x * dbu, box.center().y * dbu
        net = l2n.probe_net(sd, db.DPoint(box.right * dbu + DRAIN_PROBE_DX_UM, y_um))
        # klayout joins several label names with ',' -> no entry in role_of -> unclassified
        name = net.name if net is not None and net.name else ""
        role = role_of.get(name, UNCLASSIFIED)
        units.append(MosUnit(x_um, y_um, box.width() * dbu, box.height() * dbu, name, role))
    return units


def mos_rows(units: list[MosUnit]) -> list[list[MosUnit]]:
    """Units in rows: a row stands up the y axis, its channels overlapping in x, and breaks where two channels
    lie more than ROW_GAP_MAX_UM apart. Rows left to right, then bottom to top; units bottom to top."""
    lines: list[list[MosUnit]] = []
    right = -math.inf
    for u in sorted(units, key=lambda u: u.x_um - u.l_um / 2):
        if lines and u.x_um - u.l_um / 2 < right:
            lines[-1].append(u)
            right = max(right, u.x_um + u.l_um / 2)
        else:
            lines.append([u])
            right = u.x_um + u.l_um / 2
    rows = []
    for line in lines:
        line.sort(key=lambda u: u.y_um)
        rows.append([line[0]])
        for below, above in zip(line, line[1:]):
            gap = (above.y_um - above.h_um / 2) - (below.y_um + below.h_um / 2)
            if gap > ROW_GAP_MAX_UM:
                rows.append([above])
            else:
                rows[-1].append(above)
    return rows


def check_row_ends(rows: list[list[MosUnit]]) -> tuple[int, int, list[str]]:
    """Dummies found at, and count of, the rows' ends (a row of one unit: both ends that unit); each end without
    a dummy as 'row N bottom end: ROLE at (x, y) um'."""
    found, missing = 0, []
    for i, row in enumerate(rows, 1):
        for end, unit in (("bottom", row[0]), ("top", row[-1])):
            if unit.role == DUMMY:
                found += 1
            else:
                missing.append(f"row {i} {end} end: {unit.role} at ({unit.x_um:.3f}, {unit.y_um:.3f}) um")
    return found, 2 * len(rows), missing


def device_centroids(units: list[MosUnit], devices: list[str]) -> dict[str, tuple[float, float]]:
    """Mean channel centre (um) of each device that has a unit, in the order of devices."""
    out = {}
    for name in devices:
        points = [(u.x_um, u.y_um) for u in units if u.role == name]
        if points:
            out[name] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
    return out


def worst_centroid_pair(centroids: dict[str, tuple[float, float]]) -> tuple[str, str, float] | None:
    """The pair of devices whose centroids lie furthest apart, and that distance (nm); None below two devices."""
    names = list(centroids)
    pairs = [(a, b, math.hypot(centroids[a][0] - centroids[b][0], centroids[a][1] - centroids[b][1]) * 1000)
             for i, a in enumerate(names) for b in names[i + 1:]]
    return max(pairs, key=lambda p: p[2]) if pairs else None


def judge_mos_array(units: list[MosUnit], array: MosArray) -> MosResult:
    """Rows, dummies and centroids of classified units, and the failures; LayoutCheckError if no unit is one of
    the array's devices (the cell holds no such array)."""
    devices = list(array.drains)
    rows = [row for row in mos_rows(units) if any(u.role in array.drains for u in row)]
    if not rows:
        raise LayoutCheckError(f"no {array.kind} unit of {array.cell} has its drain on "
                               f"{', '.join(array.drains.values())}: no array of {', '.join(devices)}")
    in_rows = [u for row in rows for u in row]
    failures = []

    unclassified = [u for u in in_rows if u.role == UNCLASSIFIED]
    if unclassified:
        nets = f"{', '.join(array.drains.values())} or {array.supply}"
        shown = ", ".join(f"({u.x_um:.3f}, {u.y_um:.3f}) um on '{u.net}'" for u in unclassified[:LIST_MAX])
        more = f", +{len(unclassified) - LIST_MAX} more" if len(unclassified) > LIST_MAX else ""
        failures.append(f"unclassified units (drain not on {nets}): {len(unclassified)} at {shown}{more}")

    found, expected, missing = check_row_ends(rows)
    if missing:
        failures.append(f"dummy missing: {found} of {expected} row ends hold a dummy; {'; '.join(missing)}")

    centroids = device_centroids(in_rows, devices)
    absent = [name for name in devices if name not in centroids]
    if absent:
        failures.append(f"centroid not measured: no unit of {', '.join(absent)}")
    worst = worst_centroid_pair(centroids)
    if worst is not None and worst[2] > CENTROID_LIMIT_NM + 1e-6:  # 1e-6 nm: float noise on an exact 5 nm
        a, b, offset = worst
        failures.append(f"centroids apart: {a}-{b} {offset:.1f} nm over {CENTROID_LIMIT_NM:g} nm; "
                        + ", ".join(f"{n} ({x:.3f}, {y:.3f})" for n, (x, y) in centroids.items()) + " um")
    return MosResult(array, rows, len(units) - len(in_rows), centroids, worst, found, expected, failures)


def check_mos_array(gds_path: str, array: MosArray) -> MosResult:
    """Run the MOS array checks on array.cell; raise LayoutCheckError on input that cannot be checked."""
    layout, top = read_cell(str(gds_path), array.cell)
    units = extract_mos_units(layout, top, array)
    if not units:
        raise LayoutCheckError(f"no {array.kind} channel (GatPoly over Activ) in {array.cell}")
    return judge_mos_array(units, array)


# --- Entry points ---------------------------------------------------------------------------------------------

CHECKED_CELLS = (CELL, *MOS_ARRAYS)


@dataclass
class MosCellResult:
    """Every MOS array of one cell: it passes when each array passes."""
    results: list[MosResult]

    @property
    def passed(self) -> bool:
        return all(r.passed for r in self.results)

    def report_lines(self) -> list[str]:
        if len(self.results) == 1:
            return self.results[0].report_lines()
        lines = []
        for r in self.results:
            lines += [f"-- {r.array.name}"] + r.figure_lines() + r.failures
        return lines + ([] if not self.passed else ["layoutcheck: pass"])


def check_cell(gds_path: str, cell: str) -> Result | MosCellResult:
    """The check of the named cell; LayoutCheckError for a cell that has none."""
    if cell == CELL:
        return check(gds_path, cell)
    if cell in MOS_ARRAYS:
        return MosCellResult([check_mos_array(gds_path, array) for array in MOS_ARRAYS[cell]])
    raise LayoutCheckError(f"no check for cell {cell} (checked: {', '.join(CHECKED_CELLS)})")


def top_cell_name(gds_path: str) -> str:
    """The GDS's single top cell."""
    layout = read_layout(gds_path)   # held: its cells die with it
    tops = [c.name for c in layout.top_cells()]
    if len(tops) != 1:
        raise LayoutCheckError(f"{gds_path} has {len(tops)} top cells ({', '.join(tops)}): name one with --cell")
    return tops[0]


def run_one(gds_path: str, cell: str | None) -> int:
    """Check one cell: its report on stdout (exit 0 or 1), or one error line on stderr (exit 2)."""
    try:
        result = check_cell(gds_path, cell if cell is not None else top_cell_name(gds_path))
    except LayoutCheckError as exc:
        print(f"layoutcheck: error: {exc}", file=sys.stderr)
        return 2
    except Exception as exc:  # a check that crashed did not run: never a pass
        print(f"layoutcheck: error: check crashed: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2
    for line in result.report_lines():
        print(line)
    return 0 if result.passed else 1


def run_all(gds_dir: str) -> int:
    """Every checked cell from GDS_DIR/CELL.gds; the worst exit of them (2 over 1 over 0)."""
    codes = {}
    for cell in CHECKED_CELLS:
        gds_path = os.path.join(gds_dir, f"{cell}.gds")
        print(f"== {cell}: {gds_path}", flush=True)
        codes[cell] = run_one(gds_path, cell)
        sys.stderr.flush()
    failed = [cell for cell, code in codes.items() if code]
    summary = f"failed: {', '.join(failed)}" if failed else "all pass"
    print(f"layoutcheck: {len(codes)} cells, {summary}")
    return max(codes.values())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m culwakeref.layoutcheck",
                                     description=f"Structure checks of {', '.join(CHECKED_CELLS)}.")
    parser.add_argument("gds", nargs="?", help="GDS file")
    parser.add_argument("--cell", default=None, help="cell to check (default: the GDS's top cell)")
    parser.add_argument("--all", metavar="DIR", default=None,
                        help=f"check every cell from DIR/CELL.gds ({', '.join(CHECKED_CELLS)})")
    args = parser.parse_args(argv)
    if (args.gds is None) == (args.all is None):
        parser.error("give a GDS file or --all DIR")
    if args.all is not None and args.cell is not None:
        parser.error("--cell goes with a GDS file, not with --all")
    return run_one(args.gds, args.cell) if args.all is None else run_all(args.all)


if __name__ == "__main__":
    sys.exit(main())
