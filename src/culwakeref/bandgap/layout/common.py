"""The layout writer's shared pieces: the kit's layers, nm on the 5 nm grid, boxes, vias, ports, rings, tracks,
and rows of MOS units from the kit's PCells.

Runs inside KLayout's own Python with the cell modules (see draw.py); imports only klayout.db.
"""
import klayout.db as db

# Layer / datatype of the kit (sg13g2 layer map).
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
GATPOLY, NWELL = (5, 0), (31, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, M4, VIA4, M5, TOPVIA1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

VIA = 190            # Via1 to Via4 are 0.19 um squares
TOPVIA = 420         # TopVia1 is a 0.42 um square (TV1.a)
TOP_PAD = 1000       # Metal5 under a TopVia1: 0.29 um round it (TV1.c 0.1 um)
VIA_END = 100        # metal past a via's edge at a wire's end (endcap rule 0.05 um, with margin)
CONT_SIZE, CONT_PITCH = 160, 360
PSD_OVER_ACTIV = 180
PSD_OVER_ACTIV_TIE = 30   # pSD.c1: pSD round a p+ tie's Activ in the p-well, where the room is tight

STUB = 300
TRACK, TRACK_PITCH = 300, 600   # Metal2 stubs and Metal3 tracks of a routing channel
VIA_PAD = 390                   # Metal2 between a stacked Via1 and Via2: 0.1 um round them

# Rings round MOS groups and ports at a cell's edge.
RING_WIDTH = 600                # Activ and Metal1 of a ring
RING_GAP = 600                  # a group's outermost shape to its ring's Activ
NWELL_OVER_NTAP = 240           # NW.e: the n-well past an n+ ring's Activ
PORT_LENGTH = 600               # the last stretch of a track that is the port


def um(value: float) -> int:
    """um -> nm on the 5 nm grid."""
    return int(round(value * 1000 / 5)) * 5


class Drawer:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.ly, self.cell = layout, cell
        self.idx = {}
        self.pcells = {}
        self.mos_shapes = {}

    def layer(self, ld):
        if ld not in self.idx:
            self.idx[ld] = self.ly.layer(ld[0], ld[1])
        return self.idx[ld]

    def box(self, ld, x1, y1, x2, y2):
        self.cell.shapes(self.layer(ld)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, ld, x, y):
        self.box(ld, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def via_stack(self, x, y):
        """Metal1 up to Metal3 at one point: Via1, a Metal2 pad, Via2 (the Metal1 and Metal3 are the caller's)."""
        self.via(VIA1, x, y)
        self.box(M2, x - VIA_PAD // 2, y - VIA_PAD // 2, x + VIA_PAD // 2, y + VIA_PAD // 2)
        self.via(VIA2, x, y)

    def via_stack_high(self, x, y):
        """Metal3 up to Metal5 at one point: Via3, a Metal4 pad, Via4 (the Metal3 and Metal5 are the caller's)."""
        self.via(VIA3, x, y)
        self.box(M4, x - VIA_PAD // 2, y - VIA_PAD // 2, x + VIA_PAD // 2, y + VIA_PAD // 2)
        self.via(VIA4, x, y)

    def top_via(self, x, y):
        """Metal5 up to TopMetal1 at one point: a Metal5 pad and TopVia1 (the TopMetal1 is the caller's)."""
        self.box(M5, x - TOP_PAD // 2, y - TOP_PAD // 2, x + TOP_PAD // 2, y + TOP_PAD // 2)
        self.box(TOPVIA1, x - TOPVIA // 2, y - TOPVIA // 2, x + TOPVIA // 2, y + TOPVIA // 2)

    def pcell(self, name: str, params: dict) -> db.Cell:
        """One variant of a kit PCell (SG13_dev), made once a layout."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the SG13_dev library gave no {name} PCell: is KLAYOUT_PATH the kit's klayout folder?")
            self.pcells[key] = cell
        return self.pcells[key]

    def port(self, metal, name, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, in the top cell."""
        self.box(metal, x1, y1, x2, y2)
        self.box(PIN[metal], x1, y1, x2, y2)
        text = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self.layer(LABEL[metal])).insert(text)

    def _tap_ring(self, x1, y1, x2, y2, width):
        """Activ, Metal1 and Cont of a closed ring whose Activ's inner edge is the box given."""
        sides = [(x1 - width, y1 - width, x2 + width, y1),   # bottom, full length
                 (x1 - width, y2, x2 + width, y2 + width),   # top, full length
                 (x1 - width, y1, x1, y2),                    # left, between them
                 (x2, y1, x2 + width, y2)]                    # right
        for s in sides:
            self.box(ACTIV, *s)
            self.box(M1, *s)
        half = CONT_SIZE // 2
        # Contacts on the centre line of each side; the horizontal sides own the corners.
        for yc in (y1 - width // 2, y2 + width // 2):
            for xc in range(x1 - width // 2, x2 + width // 2 + 1, CONT_PITCH):
                self.box(CONT, xc - half, yc - half, xc + half, yc + half)
        for xc in (x1 - width // 2, x2 + width // 2):
            for yc in range(y1 + CONT_PITCH, y2 - CONT_PITCH // 2, CONT_PITCH):
                self.box(CONT, xc - half, yc - half, xc + half, yc + half)

    def guard_ring(self, x1, y1, x2, y2, width):
        """A closed p+ substrate ring (Activ, pSD, Cont, Metal1) whose Activ's inner edge is the box given."""
        self._tap_ring(x1, y1, x2, y2, width)
        self.box(PSD, x1 - width - PSD_OVER_ACTIV, y1 - width - PSD_OVER_ACTIV, x2 + width + PSD_OVER_ACTIV, y1 + PSD_OVER_ACTIV)
        self.box(PSD, x1 - width - PSD_OVER_ACTIV, y2 - PSD_OVER_ACTIV, x2 + width + PSD_OVER_ACTIV, y2 + width + PSD_OVER_ACTIV)
        self.box(PSD, x1 - width - PSD_OVER_ACTIV, y1, x1 + PSD_OVER_ACTIV, y2)
        self.box(PSD, x2 - PSD_OVER_ACTIV, y1, x2 + width + PSD_OVER_ACTIV, y2)

    def nwell_ring(self, x1, y1, x2, y2, width):
        """A closed n+ ring (Activ, Cont, Metal1; no pSD) whose Activ's inner edge is the box given, in one n-well
        that covers the ring and all inside it."""
        self._tap_ring(x1, y1, x2, y2, width)
        self.box(NWELL, x1 - width - NWELL_OVER_NTAP, y1 - width - NWELL_OVER_NTAP,
                 x2 + width + NWELL_OVER_NTAP, y2 + width + NWELL_OVER_NTAP)

    def ring_around(self, box: db.Box, kind: str) -> "Ring":
        """The ring that a MOS group sits in (architecture, section 2): 'nmos' a p+ ring (VSS), 'pmos' an n+ ring
        in an n-well (VDD); RING_GAP inside it to the box, RING_WIDTH wide."""
        x1, y1, x2, y2 = box.left - RING_GAP, box.bottom - RING_GAP, box.right + RING_GAP, box.top + RING_GAP
        if kind == "pmos":
            self.nwell_ring(x1, y1, x2, y2, RING_WIDTH)
        elif kind == "nmos":
            self.guard_ring(x1, y1, x2, y2, RING_WIDTH)
        else:
            raise ValueError(f"no ring for a {kind!r} group: 'nmos' or 'pmos'")
        return Ring(x1, y1, x2, y2, RING_WIDTH)

    def tie_strips(self, row: "Row", ring: "Ring"):
        """The row's p+ tie strips (Row.ties) drawn across the ring from side to side: Activ, pSD and Metal1 merge
        with the ring's sides, so each strip is on the ring's net; a row of Cont along each."""
        half = CONT_SIZE // 2
        for y1, y2, y_m1 in row.ties:
            self.box(ACTIV, ring.x1, y1, ring.x2, y2)
            self.box(PSD, ring.x1, y1 - PSD_OVER_ACTIV_TIE, ring.x2, y2 + PSD_OVER_ACTIV_TIE)
            self.box(M1, ring.x1, y_m1, ring.x2, y2)
            yc = (y1 + y2) // 2
            for xc in _cont_row(ring.x1 + CONT_PITCH - CONT_SIZE, ring.x2 - CONT_PITCH + CONT_SIZE):
                self.box(CONT, xc - half, yc - half, xc + half, yc + half)

    def tap(self, track: "Track", ring: "Ring"):
        """A track tied to a ring on both of the ring's horizontal sides (the track is carried to them)."""
        for y in (ring.bottom_y, ring.top_y):
            self.via_stack(track.x, y)
            self.extend(track, y - VIA // 2 - VIA_END)
            self.extend(track, y + VIA // 2 + VIA_END)

    def extend(self, track: "Track", y):
        """A track carried on Metal3 to y."""
        if y < track.y1:
            self.box(M3, track.x - TRACK // 2, y, track.x + TRACK // 2, track.y1)
            track.y1 = y
        elif y > track.y2:
            self.box(M3, track.x - TRACK // 2, track.y2, track.x + TRACK // 2, y)
            track.y2 = y

    def track_port(self, track: "Track", name: str, y_edge):
        """A track carried to y_edge (the cell's top or bottom edge); its last PORT_LENGTH is the port."""
        self.extend(track, y_edge)
        inward = PORT_LENGTH if y_edge < track.y2 else -PORT_LENGTH
        self.port(M3, name, track.x - TRACK // 2, y_edge, track.x + TRACK // 2, y_edge + inward)


def assign_tracks(spans):
    """Left-edge track assignment: spans (x1, x2, key) -> {key: track}; spans on one track keep 600 nm apart."""
    ends = []
    out = {}
    for x1, x2, key in sorted(spans):
        for t, end in enumerate(ends):
            if x1 - end >= TRACK_PITCH + 2 * (VIA // 2 + VIA_END):
                ends[t] = x2
                out[key] = t
                break
        else:
            ends.append(x2)
            out[key] = len(ends) - 1
    return out


class Track:
    """A vertical Metal3 track of one net: its centre x and its ends (nm)."""

    def __init__(self, net: str, x: int, y1: int, y2: int):
        self.net, self.x, self.y1, self.y2 = net, x, y1, y2


class Ring:
    """A closed tap ring: the inner edge of its Activ and its width (nm)."""

    def __init__(self, x1: int, y1: int, x2: int, y2: int, width: int):
        self.x1, self.y1, self.x2, self.y2, self.width = x1, y1, x2, y2, width

    @property
    def bottom_y(self) -> int:
        return self.y1 - self.width // 2

    @property
    def top_y(self) -> int:
        return self.y2 + self.width // 2

    @property
    def outer(self) -> db.Box:
        return db.Box(self.x1 - self.width, self.y1 - self.width, self.x2 + self.width, self.y2 + self.width)


# --- Rows of MOS units -----------------------------------------------------------------------------------------
# A row stands up the y axis: each unit is one kit PCell (ng 1) as the PCell draws it, source on the left, drain
# on the right, and a gate pad above its Activ. Sources and gates leave on Metal2 to the left channel, drains to
# the right one; each channel is a set of vertical Metal3 tracks, one a net.

MOS_PCELL = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
STRAP_HALF = 145        # Metal1/Metal2 strap over a source or drain: a Via1 with 0.05 um either side
STRAP_MIN_H = 320       # a strap at least this high: 0.29 x 0.32 um of Metal1 (M1.d: 0.09 um2)
PAD_OVER_ACTIV = 180    # the gate pad's poly starts this far above the Activ
PAD_H = 340             # gate pad's poly: a Cont with 0.09 um of poly above and below
PAD_HALF_MIN = 200      # half width of a gate pad at least: its 0.24 um Metal1 strip then holds 0.096 um2 (M1.d)
PAD_CONT_IN = 90        # the pad's Cont inside its poly
STRIP_IN = 50           # the gate's Metal1 strip (and its Metal2 stub) inside the pad: 0.23 um clear of the straps
POLY_SPACE = 180        # Gat.b: a gate pad to the next unit's poly
VIA1_PITCH = 410        # Via1 0.19 um + V1.b 0.22 um
CH_CLEAR = 450          # a strap's edge to its channel's first track centre
REACH = VIA // 2 + VIA_END
# A p+ tie strip between two NMOS units (mos_row ties=True), in the pad's frame: the strip's Activ from
# pad.top + TIE_OVER_PAD, TIE_H high; its Metal1 from pad.top + TIE_M1_OVER_PAD to the Activ's top; the next unit's
# Activ TIE_TO_ACTIV above the strip's Activ.
TIE_OVER_PAD = 100      # Gat.d 0.07 um from the pad's poly; the strip's pSD (0.03 um round its Activ) clear of it
TIE_H = 320             # a Cont (0.16 um) with 0.08 um of Activ above and below (Cnt.c 0.07 um)
TIE_M1_OVER_PAD = 150   # M1.b 0.18 um from the gate strip's Metal1, which ends 0.05 um inside the pad
TIE_TO_ACTIV = 350      # pSD.j: the strip's pSD 0.3 um from the next NFET gate, with 0.02 um to spare


class MosShape:
    """One kit MOS PCell (ng 1) and where a row's wiring lands on it, in the PCell's own frame (nm)."""

    def __init__(self, drawer: Drawer, model: str, w_um: float, l_um: float):
        if model not in MOS_PCELL:
            raise ValueError(f"no MOS PCell for model {model!r}")
        self.kind = MOS_PCELL[model]
        self.cell = drawer.pcell(self.kind, {"w": f"{w_um}u", "l": f"{l_um}u", "ng": 1})
        ly = drawer.ly

        def region(ld):
            return db.Region(self.cell.begin_shapes_rec(ly.layer(*ld))).merged()
        act, self.gate = region(ACTIV).bbox(), region(GATPOLY).bbox()
        self.activ = act
        m1 = sorted((poly.bbox() for poly in region(M1).each()), key=lambda b: b.left)
        if len(m1) != 2:
            raise RuntimeError(f"{self.kind} w={w_um}u l={l_um}u: {len(m1)} Metal1 shapes, not a source and a drain")
        self.source, self.drain = m1
        self.bbox = self.cell.bbox()
        gc = self.gate.center().x // 5 * 5
        y1 = act.top + PAD_OVER_ACTIV
        self.pad = db.Box(min(self.gate.left, gc - PAD_HALF_MIN), y1, max(self.gate.right, gc + PAD_HALF_MIN), y1 + PAD_H)
        self.strip = db.Box(self.pad.left, y1 + STRIP_IN, self.pad.right, y1 + PAD_H - STRIP_IN)
        self.bottom = min(self.bbox.bottom, self.gate.bottom)
        self.top = max(self.bbox.top, self.pad.top)


def mos_shape(drawer: Drawer, model: str, w_um: float, l_um: float) -> MosShape:
    key = (model, w_um, l_um)
    if key not in drawer.mos_shapes:
        drawer.mos_shapes[key] = MosShape(drawer, model, w_um, l_um)
    return drawer.mos_shapes[key]


def unit_routes(pins: dict, left: list, right: list) -> dict:
    """Where a unit's terminals go: {'s': 'left' or None, 'd': 'right' or None, 'g': 'left', 'right' or None,
    'join': terminals tied to the gate on Metal1}. A terminal on the gate's net is joined to the gate and needs
    no stub of its own once one of them has one; a unit with all three on one net (a dummy) has a single stub."""
    s, g, d = pins["s"], pins["g"], pins["d"]
    if s == g == d:
        if s in left:
            return {"s": "left", "d": None, "g": None, "join": ("s", "d")}
        if d in right:
            return {"s": None, "d": "right", "g": None, "join": ("s", "d")}
        raise ValueError(f"net {s} is in neither channel")
    if s not in left:
        raise ValueError(f"source net {s} is not in the left channel {left}")
    if d not in right:
        raise ValueError(f"drain net {d} is not in the right channel {right}")
    if g == s:
        return {"s": "left", "d": "right", "g": None, "join": ("s",)}
    if g == d:
        return {"s": "left", "d": "right", "g": None, "join": ("d",)}
    if g in left:
        return {"s": "left", "d": "right", "g": "left", "join": ()}
    if g in right:
        return {"s": "left", "d": "right", "g": "right", "join": ()}
    raise ValueError(f"gate net {g} is in neither channel")


def row_channels(units: list) -> tuple:
    """The nets of a row's left and right channels, each in order of first appearance up the row.

    Right: drain nets. Left: gate nets that are no drain of the row, then source nets. A dummy (one net on all
    three) counts as a source.
    """
    sources, gates, drains = [], [], []
    for u in units:
        s, g, d = u["pins"]["s"], u["pins"]["g"], u["pins"]["d"]
        sources.append(s)
        if s == g == d:
            continue
        drains.append(d)
        if g not in (s, d):
            gates.append(g)
    right = list(dict.fromkeys(drains))
    left = list(dict.fromkeys([n for n in gates if n not in right] + sources))
    return left, right


class Row:
    """A drawn row: units (device name and the y of its Activ's centre, bottom to top), its tracks by side and
    net, the box of all it drew, the kind ('nmos', 'pmos') and bulk net of all its units (the ring it needs), and
    the room left for tie strips between units ((Activ y1, Activ y2, Metal1 y1) each; Drawer.tie_strips)."""

    def __init__(self, kind: str, bulk: str):
        self.units = []
        self.tracks = {"left": {}, "right": {}}
        self.box = db.Box()
        self.kind, self.bulk = kind, bulk
        self.ties = []

    def track(self, net: str) -> Track:
        found = [t for side in self.tracks.values() for n, t in side.items() if n == net]
        if len(found) != 1:
            raise ValueError(f"net {net} has {len(found)} tracks in the row, not 1")
        return found[0]


def row_x_span(drawer: Drawer, units: list, left: list, right: list, right_edge: int | None = None) -> tuple:
    """x of the outer edges of a row's outermost left and right tracks, as mos_row draws the units at x0 = 0 with
    these channels (each list holding the bulk net or not; every net of it given its place); right_edge as in
    mos_row, relative to x0. For placing a row beside others before it is drawn."""
    shapes = [mos_shape(drawer, u["model"], u["params"]["w_um"], u["params"]["l_um"]) for u in units]
    left_edge = min(s.source.center().x for s in shapes) - STRAP_HALF
    if right_edge is None:
        right_edge = max(s.drain.center().x for s in shapes) + STRAP_HALF
    n_left = len(left) + (0 if units[0]["pins"]["b"] in left + right else 1)
    return (left_edge - CH_CLEAR - (n_left - 1) * TRACK_PITCH - TRACK // 2,
            right_edge + CH_CLEAR + (len(right) - 1) * TRACK_PITCH + TRACK // 2)


def mos_row(drawer: Drawer, units: list, x0: int, y_bottom: int, left: list | None = None,
            right: list | None = None, right_edge: int | None = None, ties: bool = False) -> Row:
    """Units (device dicts: name, model, params w_um and l_um, pins d g s b) drawn up the y axis in the order given,
    the first one's lowest shape at y_bottom, every source at x0 + 150 nm.

    left, right: the channels' nets, innermost first (default row_channels); the bulk net, if no channel holds it,
    takes the outermost left track. right_edge: x of the right straps' outer edge, to line up the right channels
    of several rows (default the row's own). All units of a row share one bulk net (Row.bulk), which the caller
    ties to the row's ring (Drawer.ring_around, Drawer.tap).

    ties: room for a p+ tie strip between every two units (NMOS only), which the caller draws across the ring
    (Drawer.tie_strips), so that every unit has a tie on either side.
    """
    derived = row_channels(units)
    left = derived[0] if left is None else left
    right = derived[1] if right is None else right
    shapes = [mos_shape(drawer, u["model"], u["params"]["w_um"], u["params"]["l_um"]) for u in units]
    routes = []
    for u in units:
        try:
            routes.append(unit_routes(u["pins"], left, right))
        except ValueError as exc:
            raise ValueError(f"{u['name']}: {exc}") from None
    bulks = sorted({u["pins"]["b"] for u in units})
    kinds = sorted({s.kind for s in shapes})
    if len(bulks) != 1 or len(kinds) != 1:
        raise ValueError(f"a row's units are of one kind on one bulk net, not {kinds} on {bulks}")
    if ties and kinds[0] != "nmos":
        raise ValueError(f"tie strips are p+ substrate ties: an nmos row's, not a {kinds[0]} row's")
    if bulks[0] not in left + right:
        left = left + bulks     # a track of its own, for the ring's tap
    left_edge = x0 + min(s.source.center().x for s in shapes) - STRAP_HALF
    if right_edge is None:
        right_edge = x0 + max(s.drain.center().x for s in shapes) + STRAP_HALF
    track_x = {"left": {n: left_edge - CH_CLEAR - i * TRACK_PITCH for i, n in enumerate(left)},
               "right": {n: right_edge + CH_CLEAR + i * TRACK_PITCH for i, n in enumerate(right)}}
    vias = {"left": {}, "right": {}}
    row = Row(kinds[0], bulks[0])
    box = db.Box()
    y = y_bottom - shapes[0].bottom
    previous = None
    for u, shape, route in zip(units, shapes, routes):
        if previous is not None:
            y = previous[0] + previous[1].pad.top + POLY_SPACE - shape.gate.bottom
            if ties:
                pad_top = previous[0] + previous[1].pad.top
                tie = (pad_top + TIE_OVER_PAD, pad_top + TIE_OVER_PAD + TIE_H, pad_top + TIE_M1_OVER_PAD)
                row.ties.append(tie)
                y = max(y, tie[1] + TIE_TO_ACTIV - shape.activ.bottom)
            if shape.kind == "pmos":
                # pSD and NWell of neighbouring units closed over the gap between them (pSD.b, NW.b).
                for ld in (PSD, NWELL):
                    below, above = _layer_box(drawer, previous[1], ld), _layer_box(drawer, shape, ld)
                    x1, x2 = max(below.left, above.left), min(below.right, above.right)
                    drawer.box(ld, x0 + x1, previous[0] + below.top, x0 + x2, y + above.bottom)
        drawer.cell.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(x0, y)))
        box += shape.bbox.moved(x0, y)
        box += shape.pad.moved(x0, y)
        row.units.append((u["name"], y + (shape.source.top + shape.source.bottom) // 2))
        pins = u["pins"]
        # Source and drain straps on Metal1; Metal2 and a column of Via1 where a stub leaves.
        straps = {}
        for term, m1 in (("s", shape.source), ("d", shape.drain)):
            xc = x0 + m1.center().x
            strap = db.Box(xc - STRAP_HALF, y + min(m1.bottom, m1.top - STRAP_MIN_H), xc + STRAP_HALF, y + m1.top)
            straps[term] = strap
            drawer.box(M1, strap.left, strap.bottom, strap.right, strap.top)
            if route[term] is not None:
                drawer.box(M2, strap.left, strap.bottom, strap.right, strap.top)
                for yv in _via_column(strap.bottom, strap.top):
                    drawer.via(VIA1, xc, yv)
        # Gate pad: poly up from the gate, a row of Cont, a Metal1 strip.
        pad, strip = shape.pad.moved(x0, y), shape.strip.moved(x0, y)
        gate = shape.gate.moved(x0, y)
        drawer.box(GATPOLY, gate.left, y + shape.pad.bottom - PAD_OVER_ACTIV, gate.right, pad.top)
        drawer.box(GATPOLY, pad.left, pad.bottom, pad.right, pad.top)
        yc = pad.bottom + PAD_CONT_IN + CONT_SIZE // 2
        for xc in _cont_row(pad.left + PAD_CONT_IN, pad.right - PAD_CONT_IN):
            drawer.box(CONT, xc - CONT_SIZE // 2, yc - CONT_SIZE // 2, xc + CONT_SIZE // 2, yc + CONT_SIZE // 2)
        sx1, sx2 = strip.left, strip.right
        for term in route["join"]:
            st = straps[term]
            sx1, sx2 = min(sx1, st.left), max(sx2, st.right)
            drawer.box(M1, st.left, st.top, st.right, strip.bottom)
        drawer.box(M1, sx1, strip.bottom, sx2, strip.top)
        ys = strip.center().y
        # Stubs on Metal2 to the tracks.
        if route["g"] is not None:
            xv = strip.left + STRAP_HALF if route["g"] == "left" else strip.right - STRAP_HALF
            drawer.via(VIA1, xv, ys)
            xt = track_x[route["g"]][pins["g"]]
            drawer.box(M2, xt - _sign(route["g"]) * REACH, strip.bottom, xv + _sign(route["g"]) * REACH, strip.top)
            vias[route["g"]].setdefault(pins["g"], []).append(ys)
        for term, side in (("s", route["s"]), ("d", route["d"])):
            if side is None:
                continue
            st = straps[term]
            yt = st.center().y
            xt = track_x[side][pins[term]]
            xs = st.right if side == "left" else st.left
            drawer.box(M2, xt - _sign(side) * REACH, yt - STUB // 2, xs, yt + STUB // 2)
            vias[side].setdefault(pins[term], []).append(yt)
        previous = (y, shape)
    if row.bulk not in vias["left"] and row.bulk not in vias["right"]:
        # No unit reaches the bulk's track: it runs only where the ring's tap carries it.
        side = "left" if row.bulk in track_x["left"] else "right"
        y_mid = (box.bottom + box.top) // 2
        row.tracks[side][row.bulk] = Track(row.bulk, track_x[side][row.bulk], y_mid, y_mid)
    for side, nets in vias.items():
        for net, ys in nets.items():
            x = track_x[side][net]
            for yv in ys:
                drawer.via(VIA2, x, yv)
            track = Track(net, x, min(ys) - REACH, max(ys) + REACH)
            drawer.box(M3, x - TRACK // 2, track.y1, x + TRACK // 2, track.y2)
            row.tracks[side][net] = track
            box += db.Box(x - TRACK // 2, track.y1, x + TRACK // 2, track.y2)
    row.box = box
    return row


def _sign(side: str) -> int:
    return 1 if side == "left" else -1


def _layer_box(drawer: Drawer, shape: MosShape, ld) -> db.Box:
    return db.Region(shape.cell.begin_shapes_rec(drawer.layer(ld))).bbox()


def _via_column(y1: int, y2: int) -> list:
    """Via1 centres up a strap from y1 to y2, 0.41 um apart, centred, at least 0.01 um (V1.c) inside its ends."""
    n = max(1, (y2 - y1 - 2 * 15 - VIA) // VIA1_PITCH + 1)
    first = (y1 + y2 - (n - 1) * VIA1_PITCH) // 2 // 5 * 5
    return [first + i * VIA1_PITCH for i in range(n)]


def _cont_row(x1: int, x2: int) -> list:
    """Cont centres along x1..x2 (the contacts' outer edges), CONT_PITCH apart, centred."""
    n = max(1, (x2 - x1 - CONT_SIZE) // CONT_PITCH + 1)
    first = (x1 + x2 - (n - 1) * CONT_PITCH) // 2 // 5 * 5
    return [first + i * CONT_PITCH for i in range(n)]


# --- Joins of tracks -------------------------------------------------------------------------------------------

def join_tracks(drawer: Drawer, tracks: list, y: int):
    """Metal3 tracks of one net joined at y by a Metal2 bar, TRACK high, with a Via2 on each (each track carried
    to the bar). Other nets' tracks may cross the bar: they have no via there. Keep y clear of other Metal2."""
    nets = {t.net for t in tracks}
    if len(nets) != 1 or len(tracks) < 2:
        raise ValueError(f"a join takes two or more tracks of one net, not {len(tracks)} of {sorted(nets)}")
    for t in tracks:
        drawer.via(VIA2, t.x, y)
        drawer.extend(t, y - REACH)
        drawer.extend(t, y + REACH)
    xs = [t.x for t in tracks]
    drawer.box(M2, min(xs) - REACH, y - TRACK // 2, max(xs) + REACH, y + TRACK // 2)


def tie_track(drawer: Drawer, track: Track, y: int):
    """A track carried to y and tied there to the Metal1 below (a ring's side) through Via1 and Via2."""
    drawer.via_stack(track.x, y)
    drawer.extend(track, y - REACH)
    drawer.extend(track, y + REACH)


# --- Arrays of npn13G2 units -----------------------------------------------------------------------------------
# Units abut on the PCell's pSD box, on a lattice of columns and rows (the device dict's 'grid': [col, row]). Each
# row's emitters lie on one Metal2 strap, tied to the guard ring at both ends; a row's collectors share one Metal2
# bus and its bases another, over their pins' Via1s; a level above reaches a bus with a Metal3 track and Via2.

NPN_PAD_HALF_H = 110    # Metal2 over a collector or base pin: a Via1 (0.19 um) with 0.015 um above and below
NPN_PIN_VIA_DX = 300    # two Via1 on each pin, this far either side of its centre
NPN_E_HALF_H = 500      # the emitter strap's half height, inside the emitter's own Metal2
NPN_RING_VIA_DY = 250   # two Via1 where an emitter strap meets the ring, this far either side of its centre


class NpnShape:
    """One kit npn13G2 PCell and where the wiring lands on it, in the PCell's own frame (nm): its pSD box (the
    pitch of an abutted array), the outer edge of its own substrate ring (Activ), the collector and base pins
    (Metal1) and the emitter pin (Metal2)."""

    def __init__(self, drawer: Drawer, params: dict):
        self.cell = drawer.pcell("npn13G2", {"Nx": params["Nx"], "le": f"{params['le_um']}u",
                                             "we": f"{params['we_um']}u"})

        def boxes(ld):
            return [p.bbox() for p in db.Region(self.cell.begin_shapes_rec(drawer.layer(ld))).merged().each()]
        psd = db.Region(self.cell.begin_shapes_rec(drawer.layer(PSD))).bbox()
        self.pitch_x, self.pitch_y = psd.width(), psd.height()
        self.activ = db.Region(self.cell.begin_shapes_rec(drawer.layer(ACTIV))).bbox()
        m1_pins = sorted(boxes(PIN[M1]), key=lambda b: b.center().y)
        m2_pins = boxes(PIN[M2])
        if len(m1_pins) != 2 or len(m2_pins) != 1:
            raise RuntimeError(f"npn13G2 {params}: {len(m1_pins)} Metal1 pins and {len(m2_pins)} Metal2 pins, "
                               "not a base and a collector on Metal1 and an emitter on Metal2")
        self.pins = {"b": m1_pins[0], "c": m1_pins[1]}
        self.emitter = m2_pins[0]


class NpnArray:
    """A drawn npn13G2 array: its guard ring and its Metal2 buses, {net: [(x1, x2, y), ...]} (nm)."""

    def __init__(self, ring: "Ring", buses: dict):
        self.ring, self.buses = ring, buses

    def reach(self, drawer: Drawer, track: Track):
        """A Metal3 track carried over every bus of its net, with a Via2 on each."""
        buses = self.buses.get(track.net)
        if not buses:
            raise ValueError(f"net {track.net} has no bus in the array")
        for x1, x2, y in buses:
            if not x1 + REACH <= track.x <= x2 - REACH:
                raise ValueError(f"{track.net}'s track at x = {track.x} nm misses its bus ({x1} to {x2} nm)")
            drawer.via(VIA2, track.x, y)
            drawer.extend(track, y - REACH)
            drawer.extend(track, y + REACH)


def npn_grid(units: list) -> tuple:
    """The lattice an array's units take: (columns, rows)."""
    return (max(u["grid"][0] for u in units) + 1, max(u["grid"][1] for u in units) + 1)


def npn_ring_box(shape: NpnShape, units: list, gap: int, width: int) -> db.Box:
    """The outer box of an array's guard ring, unit (0, 0) at the origin: `gap` outside the units' own substrate
    rings, `width` wide."""
    cols, rows = npn_grid(units)
    return db.Box(shape.activ.left - gap - width, shape.activ.bottom - gap - width,
                  (cols - 1) * shape.pitch_x + shape.activ.right + gap + width,
                  (rows - 1) * shape.pitch_y + shape.activ.top + gap + width)


def npn_array(drawer: Drawer, units: list, x0: int, y0: int, gap: int, width: int) -> NpnArray:
    """npn13G2 units (device dicts: name, params Nx, le_um, we_um, pins c b e bn, grid [col, row]) abutted on the
    PCell's pSD box, unit (0, 0) at (x0, y0), in a closed p+ guard ring (Drawer.guard_ring) `gap` outside their
    own substrate rings, `width` wide.

    Every emitter and substrate pin is on the ring's net. A unit with all its pins on that net (a dummy) has
    collector, base and emitter joined on Metal2. In each row the other units' collectors share one net and one
    Metal2 bus, and their bases another; a row with no such unit has no bus.
    """
    params = {tuple(sorted(u["params"].items())) for u in units}
    if len(params) != 1:
        raise ValueError(f"an array's units are of one size, not {len(params)}")
    shape = NpnShape(drawer, units[0]["params"])
    ring_net = {u["pins"][t] for u in units for t in ("e", "bn")}
    if len(ring_net) != 1:
        raise ValueError(f"an array's emitters and substrate pins are on one net (the ring's), not {sorted(ring_net)}")
    ring_net, = ring_net
    places = [tuple(u["grid"]) for u in units]
    if len(set(places)) != len(places):
        raise ValueError("two units of the array share a place")
    cols, rows = npn_grid(units)
    outer = npn_ring_box(shape, units, gap, width).moved(x0, y0)
    ring = Ring(outer.left + width, outer.bottom + width, outer.right - width, outer.top - width, width)
    drawer.guard_ring(ring.x1, ring.y1, ring.x2, ring.y2, width)
    by_row = {}
    for u in units:
        col, row = u["grid"]
        x, y = x0 + col * shape.pitch_x, y0 + row * shape.pitch_y
        drawer.cell.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(x, y)))
        for term in ("c", "b"):
            for dx in (-NPN_PIN_VIA_DX, NPN_PIN_VIA_DX):
                drawer.via(VIA1, x + dx, y + shape.pins[term].center().y)
        if all(u["pins"][t] == ring_net for t in ("c", "b")):
            pin_c, pin_b = shape.pins["c"], shape.pins["b"]
            drawer.box(M2, x + pin_c.left, y + pin_b.center().y - NPN_PAD_HALF_H,
                       x + pin_c.right, y + pin_c.center().y + NPN_PAD_HALF_H)
        else:
            by_row.setdefault(row, []).append((x, u))
    # Emitters: a strap along every row, across the ring's sides, tied to them.
    ye = shape.emitter.center().y // 5 * 5
    for row in range(rows):
        y = y0 + row * shape.pitch_y + ye
        drawer.box(M2, outer.left, y - NPN_E_HALF_H, outer.right, y + NPN_E_HALF_H)
        for xr in (ring.x1 - width // 2, ring.x2 + width // 2):
            for dy in (-NPN_RING_VIA_DY, NPN_RING_VIA_DY):
                drawer.via(VIA1, xr, y + dy)
    buses = {}
    for row, placed in sorted(by_row.items()):
        y_row = y0 + row * shape.pitch_y
        for term in ("c", "b"):
            nets = sorted({u["pins"][term] for _, u in placed})
            if len(nets) != 1:
                raise ValueError(f"row {row}: the units' {term} pins are on {nets}, not on one net")
            pin = shape.pins[term]
            xs = [x for x, _ in placed]
            x1, x2 = min(xs) + pin.left, max(xs) + pin.right
            yb = y_row + pin.center().y
            drawer.box(M2, x1, yb - NPN_PAD_HALF_H, x2, yb + NPN_PAD_HALF_H)
            buses.setdefault(nets[0], []).append((x1, x2, yb))
    return NpnArray(ring, buses)
