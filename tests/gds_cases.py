"""Draw a synthetic cwr_npn_cc GDS from a case description (tests/cases/layoutcheck/NAME.toml).

Geometry (dbu 0.001 um):
- Lattice of npn13G2 units at a pitch of 6.7 um (x) x 7.11 um (y).
- Active array: 3 rows x 3k columns (a site = k units along x); Q1 = the centre site, Q2 = the eight around it.
- Dummy ring: one lattice line all round the active array; 5 x 5 = 25 units for k = 1.
- Unit (a sub-cell, so the check must read recursively): EmWind 0.07 x 0.9 um at the emitter,
  collector Metal1 box x -0.925..0.925, y 1.010..1.250 um from the emitter.
- Nets:
  - VSS: Metal1 strips through the dummy collectors (bottom/top rows, left/right columns), label on Metal1.
  - QA, QB: per active row a Metal2 bus each (QA 2.0..2.4 um, QB 3.0..3.4 um above the emitter row),
    reached by a Metal1 stub + Via1 from each collector; buses of one net joined by a Metal3 trunk
    left of the array through Via2. QA labelled on Metal3, QB on Metal2.
- Guard ring: 1 um outside the unit extents, 0.6 um wide, on Activ, pSD and Metal1; Cont 0.16 um
  boxes at a 0.36 um pitch along each side.

Case keys (all optional):
- k: units a site (1).
- ring_gap_nm: width of a cut across the guard ring (0 = closed); ring_cuts: 1 (right side) or 2 (+ left side).
- no_guard_ring: draw no guard ring.
- remove_dummy = [col, row]: leave out that lattice position (must be on the ring).
- remove_dummy_row = "top" | "bottom" | "left" | "right": leave out that whole ring line.
- shift_q1_nm, shift_q2_nm = [dx, dy]: move all Q1 (Q2) units.
- swap_q1_q2: QA on the eight outer sites, QB in the centre.
- omit_labels = ["QA", ...]: leave out those net labels.
- expect: table of expected results, read by the tests, not by this helper.
"""

from __future__ import annotations

import tomllib
from pathlib import Path

import klayout.db as db

# Layers: the check's own, so the cases draw on what it reads.
from culwakeref.layoutcheck import (ACTIV, CONT, EMWIND, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3,
                                    METAL3_TEXT, PSD, VIA1, VIA2)

CASE_DIR = Path(__file__).parent / "cases" / "layoutcheck"

CELL = "cwr_npn_cc"
UNIT_CELL = "npn13G2_unit"
DBU_UM = 0.001
PITCH_X_NM = 6700
PITCH_Y_NM = 7110

# unit geometry relative to the emitter centre, nm
EMWIND_BOX = (-35, -450, 35, 450)
COLLECTOR_BOX = (-925, 1010, 925, 1250)

# wiring, nm
STUB_HALF_W = 200
VIA_HALF = 95
BUS_Y = {"QA": (2000, 2400), "QB": (3000, 3400)}  # above the emitter row
TRUNK_X = {"QA": (3000, 3400), "QB": (4000, 4400)}  # absolute, between ring column 0 and active column 1
VSS_STRIP_X = (500, 900)  # within a ring column's collector boxes, clear of its EmWind

# guard ring, nm
RING_SPACE = 1000
RING_WIDTH = 600
CONT_SIZE = 160
CONT_PITCH = 360


def load_case(name: str) -> dict:
    with open(CASE_DIR / f"{name}.toml", "rb") as f:
        return tomllib.load(f)


def case_names() -> list[str]:
    return sorted(p.stem for p in CASE_DIR.glob("*.toml"))


def _box(shapes: db.Shapes, x1: int, y1: int, x2: int, y2: int) -> None:
    shapes.insert(db.Box(x1, y1, x2, y2))


def _roles(case: dict) -> dict[tuple[int, int], str]:
    """Lattice position (col, row) -> role: 'q1', 'q2' or 'dummy'."""
    k = int(case.get("k", 1))
    nx, ny = 3 * k + 2, 5
    swap = bool(case.get("swap_q1_q2", False))
    roles: dict[tuple[int, int], str] = {}
    for col in range(nx):
        for row in range(ny):
            if col in (0, nx - 1) or row in (0, ny - 1):
                roles[(col, row)] = "dummy"
                continue
            site_col = (col - 1) // k
            centre = site_col == 1 and row == 2
            role = "q1" if centre else "q2"
            if swap:
                role = "q2" if centre else "q1"
            roles[(col, row)] = role
    removed = set()
    if "remove_dummy" in case:
        removed.add(tuple(case["remove_dummy"]))
    line = case.get("remove_dummy_row")
    if line is not None:
        pick = {
            "top": lambda c, r: r == ny - 1,
            "bottom": lambda c, r: r == 0,
            "left": lambda c, r: c == 0,
            "right": lambda c, r: c == nx - 1,
        }[line]
        removed |= {p for p in roles if pick(*p)}
    for p in removed:
        assert roles[p] == "dummy", f"only ring positions can be removed: {p}"
        del roles[p]
    return roles


def draw(case: dict, gds_path: Path) -> Path:
    """Write the case's cwr_npn_cc to gds_path; return gds_path."""
    k = int(case.get("k", 1))
    nx, ny = 3 * k + 2, 5
    roles = _roles(case)
    shift = {
        "q1": tuple(case.get("shift_q1_nm", (0, 0))),
        "q2": tuple(case.get("shift_q2_nm", (0, 0))),
        "dummy": (0, 0),
    }
    net_of = {"q1": "QA", "q2": "QB", "dummy": "VSS"}

    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(CELL)
    unit = layout.create_cell(UNIT_CELL)
    L = {lp: layout.layer(*lp) for lp in (ACTIV, PSD, CONT, METAL1, VIA1, METAL2, VIA2, METAL3,
                                          EMWIND, METAL1_TEXT, METAL2_TEXT, METAL3_TEXT)}
    _box(unit.shapes(L[EMWIND]), *EMWIND_BOX)
    _box(unit.shapes(L[METAL1]), *COLLECTOR_BOX)
    s = {lp: top.shapes(i) for lp, i in L.items()}

    # units and the QA/QB stubs
    for (col, row), role in roles.items():
        dx, dy = shift[role]
        x = col * PITCH_X_NM + dx
        y = row * PITCH_Y_NM + dy
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(x, y))))
        if role == "dummy":
            continue
        net = net_of[role]
        bus_lo, bus_hi = BUS_Y[net]
        y_bus = row * PITCH_Y_NM + (bus_lo + bus_hi) // 2
        _box(s[METAL1], x - STUB_HALF_W, y + COLLECTOR_BOX[1], x + STUB_HALF_W, y_bus + VIA_HALF + 100)
        _box(s[VIA1], x - VIA_HALF, y_bus - VIA_HALF, x + VIA_HALF, y_bus + VIA_HALF)

    # QA/QB: a Metal2 bus per active row, a Metal3 trunk per net
    x_bus_end = (nx - 2) * PITCH_X_NM + 1000
    for net in ("QA", "QB"):
        tx1, tx2 = TRUNK_X[net]
        bus_lo, bus_hi = BUS_Y[net]
        for row in range(1, ny - 1):
            y1, y2 = row * PITCH_Y_NM + bus_lo, row * PITCH_Y_NM + bus_hi
            _box(s[METAL2], tx1, y1, x_bus_end, y2)
            yc, xc = (y1 + y2) // 2, (tx1 + tx2) // 2
            _box(s[VIA2], xc - VIA_HALF, yc - VIA_HALF, xc + VIA_HALF, yc + VIA_HALF)
        _box(s[METAL3], tx1, PITCH_Y_NM + bus_lo, tx2, (ny - 2) * PITCH_Y_NM + bus_hi)
    omit = set(case.get("omit_labels", []))
    qa_x = (TRUNK_X["QA"][0] + TRUNK_X["QA"][1]) // 2
    if "QA" not in omit:
        s[METAL3_TEXT].insert(db.Text("QA", db.Trans(db.Vector(qa_x, PITCH_Y_NM + BUS_Y["QA"][0] + 100))))
    if "QB" not in omit:
        s[METAL2_TEXT].insert(db.Text("QB", db.Trans(db.Vector(x_bus_end - 100, PITCH_Y_NM + BUS_Y["QB"][0] + 100))))

    # VSS: strips through the dummy collectors that are present
    dummies = [p for p, r in roles.items() if r == "dummy"]
    rows_present = sorted({r for _, r in dummies})
    y_lo = rows_present[0] * PITCH_Y_NM + COLLECTOR_BOX[1]
    y_hi = rows_present[-1] * PITCH_Y_NM + COLLECTOR_BOX[3]
    for row in (0, ny - 1):
        cols = [c for c, r in dummies if r == row]
        if cols:
            _box(s[METAL1], min(cols) * PITCH_X_NM + COLLECTOR_BOX[0], row * PITCH_Y_NM + COLLECTOR_BOX[1],
                 max(cols) * PITCH_X_NM + COLLECTOR_BOX[2], row * PITCH_Y_NM + COLLECTOR_BOX[3])
    for col in (0, nx - 1):
        if any(c == col for c, _ in dummies):
            _box(s[METAL1], col * PITCH_X_NM + VSS_STRIP_X[0], y_lo, col * PITCH_X_NM + VSS_STRIP_X[1], y_hi)
    c0, r0 = min(dummies)
    if "VSS" not in omit:
        x_vss = c0 * PITCH_X_NM + (VSS_STRIP_X[0] + VSS_STRIP_X[1]) // 2
        y_vss = r0 * PITCH_Y_NM + COLLECTOR_BOX[1] + 100
        s[METAL1_TEXT].insert(db.Text("VSS", db.Trans(db.Vector(x_vss, y_vss))))

    if not case.get("no_guard_ring", False):
        _draw_guard_ring(case, s, nx, ny)

    gds_path = Path(gds_path)
    layout.write(str(gds_path))
    return gds_path


def _draw_guard_ring(case: dict, s: dict, nx: int, ny: int) -> None:
    # inner edge 1 um outside the extents of the full lattice's units
    x1 = COLLECTOR_BOX[0] - RING_SPACE
    y1 = EMWIND_BOX[1] - RING_SPACE
    x2 = (nx - 1) * PITCH_X_NM + COLLECTOR_BOX[2] + RING_SPACE
    y2 = (ny - 1) * PITCH_Y_NM + COLLECTOR_BOX[3] + RING_SPACE
    w = RING_WIDTH
    ring = db.Region(db.Box(x1 - w, y1 - w, x2 + w, y2 + w)) - db.Region(db.Box(x1, y1, x2, y2))

    gap = int(case.get("ring_gap_nm", 0))
    cuts = db.Region()
    if gap > 0:
        y_mid = (y1 + y2) // 2
        cuts.insert(db.Box(x2 - 10, y_mid, x2 + w + 10, y_mid + gap))  # right side
        if int(case.get("ring_cuts", 1)) >= 2:
            cuts.insert(db.Box(x1 - w - 10, y_mid, x1 + 10, y_mid + gap))  # left side
    ring -= cuts
    for lp in (ACTIV, PSD, METAL1):
        s[lp].insert(ring)

    # Cont rows centred in the ring width; drop those a cut would clip
    half = CONT_SIZE // 2
    conts = db.Region()
    for xc in range(x1 - w // 2 + CONT_PITCH, x2 + w // 2 - CONT_PITCH + 1, CONT_PITCH):
        for yc in (y1 - w // 2, y2 + w // 2):
            conts.insert(db.Box(xc - half, yc - half, xc + half, yc + half))
    for yc in range(y1 - w // 2 + CONT_PITCH, y2 + w // 2 - CONT_PITCH + 1, CONT_PITCH):
        for xc in (x1 - w // 2, x2 + w // 2):
            conts.insert(db.Box(xc - half, yc - half, xc + half, yc + half))
    s[CONT].insert(conts.outside(cuts) if gap > 0 else conts)


def draw_case(name: str, tmp_dir: Path) -> Path:
    return draw(load_case(name), Path(tmp_dir) / f"{name}.gds")
