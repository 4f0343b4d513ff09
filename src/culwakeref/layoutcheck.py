"""Structure check of the cwr_npn_cc GDS: 1:8 common-centroid npn13G2 array, dummy ring, guard ring.

Checks:
1. Devices: one npn13G2 unit per EmWind polygon; its role follows the net on its collector
   (QA -> Q1, QB -> Q2, VSS -> dummy, else unclassified).
2. Dummy ring: every position on the outer boundary of the unit lattice holds a dummy;
   Q1:Q2 units = 1:8.
3. Centroid: mean emitter positions of Q1 and Q2 within 5 nm.
4. Guard ring: Activ & pSD & Metal1 forms a closed ring around all EmWind, with Cont on four sides.

CLI: python -m culwakeref.layoutcheck GDS [--cell cwr_npn_cc]
Exit: 0 pass, 1 fail, 2 bad input (missing, unreadable, no cell, no EmWind).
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


def read_cell(gds_path: str, cell: str) -> tuple[db.Layout, db.Cell]:
    """Read the GDS and return the named cell, flattened (PCell sub-cells included)."""
    if not os.path.isfile(gds_path):
        raise LayoutCheckError(f"no such file: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except Exception as exc:  # klayout raises RuntimeError on truncated or unknown streams
        raise LayoutCheckError(f"cannot read {gds_path}: {exc}") from exc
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


def extract_units(layout: db.Layout, top: db.Cell, emwind: db.Region) -> list[Unit]:
    """One unit per EmWind polygon, classified by the net on its collector pin."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m culwakeref.layoutcheck",
                                     description="Structure check of the cwr_npn_cc GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", default=CELL, help=f"cell to check (default {CELL})")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell)
    except LayoutCheckError as exc:
        print(f"layoutcheck: error: {exc}", file=sys.stderr)
        return 2
    except Exception as exc:  # a check that crashed did not run: never a pass
        print(f"layoutcheck: error: check crashed: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2
    for line in result.report_lines():
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
