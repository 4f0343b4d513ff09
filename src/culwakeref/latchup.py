"""The kit's LU.b read on each part of N+Activ: every point of N+Activ in the p-well lies within 20 um of a p+
substrate tie (pSD Activ in the p-well).

Why the project reads it itself: signoff's drc runs the kit's deck, whose LU.b flags an N+Activ polygon only when no
part of it comes within 20 um of a tie (not_interacting). A 40 um channel with one end near a ring then passes with
its middle out of reach.

Layers and derivations as the kit's deck: p-well = the cell's extent less PWell:block and NWell; N+Activ = Activ
less pSD and nSD:block, in the p-well; tie = Activ and pSD, in the p-well.
Distance: Euclidean. A tie's reach is its Minkowski sum with a polygon of REACH_VERTICES corners on the circle, which
falls short of the circle by 1.5 nm at 20 um: a part reported out of reach is more than 19.998 um from every tie.
Figure: the farthest part's distance from the nearest tie, by bisection in steps of FIGURE_STEP_UM (5 nm) on a polygon
that falls short of the circle by no more than a step: at most two steps (10 nm) over the distance, never under.

CLI: python -m culwakeref.latchup GDS [GDS ...]    (each file's single top cell)
Exit: 0 all pass, 1 a part out of reach, 2 bad input (missing, unreadable, not one top cell, nothing to read).
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from culwakeref.layoutcheck import ACTIV, NWELL, PSD, LayoutCheckError, read_layout

LU_B_UM = 20.0            # the kit's LU.b: N+Activ in the p-well to a pSD tie, at most
REACH_VERTICES = 256
FIGURE_STEP_UM = 0.005
FIGURE_STEP_DBU = 5       # the same at the kit's 1 nm database unit; check() refuses another unit

NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)    # beside layoutcheck's Activ, pSD and NWell
LIST_MAX = 4


class LatchupInputError(Exception):
    """Input that cannot be read: exit 2, never a pass."""


@dataclass
class Result:
    cell: str
    farthest_um: float | None     # None: no N+Activ in the p-well
    far_parts: list               # centres (x, y) um of the parts beyond LU_B_UM, left to right

    @property
    def passed(self) -> bool:
        return not self.far_parts

    def report_lines(self) -> list[str]:
        if self.farthest_um is None:
            return [f"{self.cell}: no N+Activ in the p-well: nothing to judge"]
        if math.isinf(self.farthest_um):
            far = "no substrate tie in the cell"
        else:
            far = f"farthest N+Activ {self.farthest_um:.3f} um from a substrate tie"
        line = f"{self.cell}: {far}; LU.b {LU_B_UM:g} um: {'pass' if self.passed else 'FAIL'}"
        if self.passed:
            return [line]
        shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in self.far_parts[:LIST_MAX])
        more = f" and {len(self.far_parts) - LIST_MAX} more" if len(self.far_parts) > LIST_MAX else ""
        return [line, f"{self.cell}: {len(self.far_parts)} parts of N+Activ beyond {LU_B_UM:g} um at {shown}{more}"]


def read_cell(gds_path: str) -> tuple[db.Layout, db.Cell]:
    try:
        layout = read_layout(gds_path)
    except LayoutCheckError as exc:
        raise LatchupInputError(str(exc)) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupInputError(f"{gds_path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def layers(layout: db.Layout, cell: db.Cell) -> tuple[db.Region, db.Region]:
    """(N+Activ in the p-well, ties in the p-well), as the kit's deck derives them."""
    def region(ld):
        index = layout.find_layer(*ld)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    activ = region(ACTIV)
    if activ.is_empty():
        return db.Region(), db.Region()
    pwell = db.Region(cell.bbox()) - region(PWELL_BLOCK) - region(NWELL)
    nact = ((activ - region(PSD) - region(NSD_BLOCK)) & pwell).merged()
    ties = ((activ & region(PSD)) & pwell).merged()
    return nact, ties


def polygon_on_circle(corners: int, radius_dbu: float) -> db.Polygon:
    """A polygon of the corners given, each on the circle of the radius given: it lies inside the circle."""
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * i / corners)),
                                round(radius_dbu * math.sin(2 * math.pi * i / corners)))
                       for i in range(corners)])


def tie_pieces(ties: db.Region) -> db.Region:
    """The ties cut into convex pieces, kept apart: a ring's Minkowski sum is slow whole."""
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces


def beyond(nact: db.Region, pieces: db.Region, radius_dbu: float, corners: int = REACH_VERTICES) -> db.Region:
    """The parts of N+Activ out of reach of every tie at the radius given.

    An octagon's reach first (inside the circle's, so what it covers is covered); the parts left over are judged
    on the reach of the polygon of `corners` corners, from the pieces that come within the radius of them."""
    if pieces.is_empty():
        return nact.dup()
    left = nact - pieces.minkowski_sum(polygon_on_circle(8, radius_dbu)).merged()
    if left.is_empty() or corners == 8:
        return left
    near = pieces.interacting(left.sized(math.ceil(radius_dbu)))
    near.merged_semantics = False
    return left - near.minkowski_sum(polygon_on_circle(corners, radius_dbu)).merged()


def smallest_reach(nact: db.Region, pieces: db.Region, low: float, high: float, corners: int) -> float:
    """Bisection in dbu: the least radius (to FIGURE_STEP_UM) at which `corners`' reach covers N+Activ, given
    that it does not at low and does at high."""
    while high - low > FIGURE_STEP_DBU:
        mid = (low + high) / 2
        if beyond(nact, pieces, mid, corners).is_empty():
            high = mid
        else:
            low = mid
    return high


def farthest(nact: db.Region, pieces: db.Region, dbu: float) -> float:
    """The farthest part's distance from the nearest tie (um); inf with no tie.

    The octagon's least covering radius R8 first (cheap): the circle's lies in [R8 cos(pi / 8), R8]. Then the
    fine polygon's within that span."""
    if pieces.is_empty():
        return math.inf
    # The octagon's reach at LU.b, doubled until it covers (a large reach is slow: start small).
    low, high = 0.0, LU_B_UM / dbu
    while not beyond(nact, pieces, high, 8).is_empty():
        low, high = high, 2 * high
    r8 = smallest_reach(nact, pieces, low, high, 8)
    low = max(0.0, r8 * math.cos(math.pi / 8) - FIGURE_STEP_DBU)
    return smallest_reach(nact, pieces, low, r8 + FIGURE_STEP_DBU, corners_within(FIGURE_STEP_DBU, r8)) * dbu


def corners_within(step_dbu: float, radius_dbu: float) -> int:
    """The fewest corners (a multiple of 8, REACH_VERTICES at most) whose polygon on the circle falls short of it
    by no more than step_dbu: few corners are fast at a small radius."""
    if radius_dbu <= step_dbu:
        return 8
    corners = math.pi / math.acos(1 - step_dbu / radius_dbu)
    return min(REACH_VERTICES, max(8, 8 * math.ceil(corners / 8)))


def check(gds_path: str) -> Result:
    layout, cell = read_cell(gds_path)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LatchupInputError(f"{gds_path}: database unit {layout.dbu} um, not the kit's 0.001 um")
    nact, ties = layers(layout, cell)
    if nact.is_empty():
        return Result(cell.name, None, [])
    dbu = layout.dbu
    pieces = tie_pieces(ties)
    far = beyond(nact, pieces, LU_B_UM / dbu)
    parts = sorted((p.bbox().center().x * dbu, p.bbox().center().y * dbu) for p in far.each())
    return Result(cell.name, farthest(nact, pieces, dbu), parts)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m culwakeref.latchup",
                                     description="The kit's LU.b on each part of N+Activ in the p-well.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args(argv)
    codes = []
    for path in args.gds:
        try:
            result = check(path)
        except LatchupInputError as exc:
            print(f"latchup: error: {exc}", file=sys.stderr)
            codes.append(2)
            continue
        except Exception as exc:  # a check that crashed did not run: never a pass
            print(f"latchup: error: {path}: check crashed: {type(exc).__name__}: {exc}", file=sys.stderr)
            codes.append(2)
            continue
        for line in result.report_lines():
            print(line)
        codes.append(0 if result.passed else 1)
    return max(codes)


if __name__ == "__main__":
    sys.exit(main())
