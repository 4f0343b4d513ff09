"""cwr_amp: the error amplifier. MOS rows in rings beside an rppd array with the two MIM capacitors over it.

Left to right: the rppd array (R_B, R_X, R_Z in serpentine rows inside one p+ ring), the pair in a p+ ring (a p+
tie strip across it between every two units) under the loads and MPB in one n-well with an n+ ring, the followers,
the two rows of NMOS bias units (each row in a p+ ring). Every ring's outer bottom edge lies on one line; below it a
channel of Metal2 straps, one a net, joins the Metal3 tracks that come down from the rows and the array; the ports
are those tracks' ends at the bottom edge.
The MIM capacitors (plates Metal5 and TopMetal1) reach the array's Metal3 through Via3, Metal4 and Via4.
"""
import klayout.db as db

from common import (M1, M2, M3, M4, NWELL_OVER_NTAP, PORT_LENGTH, REACH, RING_GAP, RING_WIDTH, STRAP_HALF, TM1,
                    TOP_PAD, TRACK, TRACK_PITCH, VIA1, VIA2, VIA3, VIA4, VIA_PAD, Drawer, Ring, Track, assign_tracks,
                    mos_row, mos_shape, row_x_span)

GROUP_GAP = 1000        # one group's ring (with its n-well, where it has one) to the next group's ring
RES_PITCH = 1400        # rppd slot to slot, centre to centre: the core array's pitch
RES_ROW_GAP = 1000      # one row's rppd heads to the next row's
RES_RING_GAP = 1000     # the outermost rppd marker to the ring's Activ, as in the core array
MIM_M5 = 600            # the kit's cmim: its Metal5 plate past the MIM on every side (MIM.c)
M5_WIDE_SPACE = 600     # M5.f: Metal5 wider than 10 um, beside another for more than 10 um
TM1_TAB = 2000          # width of a TopMetal1 tab from a plate to its TopVia1 (TM1.a 1.64 um)
TM1_OVER_VIA = 630      # a tab's end past its TopVia1's centre: 0.21 um + 0.42 um (TV1.d)
TAB_INTO_PLATE = 1000   # a tab's overlap with the plate's own TopMetal1
CHANNEL_CLEAR = 750     # the rings' bottom edge to the first strap's centre

PAIR_LEFT = ["A", "B", "T", "VSS"]   # the pair's left channel, innermost first; the loads' tracks lie outside it


def draw_amp(drawer: Drawer, devices: dict):
    by_name = {d["name"]: d for d in devices["devices"]}
    lay = devices["layout"]
    rows = {row["name"]: row["order"] for row in lay["rows"]}

    def units(row):
        return [{**by_name[name], "params": lay["units"][name]} for name in rows[row]]

    # Nets that leave the rppd array: those on a MOS unit or a port.
    outside = set(devices["ports"]) | {net for d in devices["devices"] if d["model"].startswith("sg13_")
                                       for net in d["pins"].values()}
    res = ResArray(drawer, by_name, lay)
    verticals = res.channel_tracks(outside)
    verticals += caps(drawer, by_name, res, outside)
    baseline = res.ring.outer.bottom
    y_row = baseline + RING_WIDTH + RING_GAP          # a single row's lowest shape: its ring's outer edge on the line

    # Column A: the pair, and above it the loads with MPB to their right in one n-well.
    pair_u, load_u, mpb_u = units("pair"), units("loads"), units("bias_switch")
    load_left = PAIR_LEFT + ["M", "VDD"]
    right_edge = max(mos_shape(drawer, u["model"], u["params"]["w_um"], u["params"]["l_um"]).drain.center().x
                     for u in pair_u + load_u) + STRAP_HALF
    load_span = row_x_span(drawer, load_u, load_left, ["X", "D"], right_edge)
    x0 = res.ring.outer.right + GROUP_GAP + NWELL_OVER_NTAP + RING_WIDTH + RING_GAP - load_span[0]
    # The pair's channels are 40 um long: a tie between every two units keeps each part of their Activ within
    # the kit's LU.b (20 um) of a substrate tie; the ring's sides alone are 22 um from the channels' middle.
    pair = mos_row(drawer, pair_u, x0, y_row, PAIR_LEFT, ["X", "D"], x0 + right_edge, ties=True)
    pair_ring = drawer.ring_around(pair.box, pair.kind)
    drawer.tie_strips(pair, pair_ring)
    drawer.tap(pair.track("VSS"), pair_ring)
    y_load = pair_ring.outer.top + GROUP_GAP + RING_WIDTH + RING_GAP
    loads = mos_row(drawer, load_u, x0, y_load, load_left, ["X", "D"], x0 + right_edge)
    mpb_left = ["PD", "VDD"]
    # MPB's outermost left track one pitch right of the loads' outermost right one.
    x_mpb = pair.track("D").x + TRACK_PITCH - row_x_span(drawer, mpb_u, mpb_left, ["RBT"])[0] - TRACK // 2
    mpb = mos_row(drawer, mpb_u, x_mpb, y_load, mpb_left, ["RBT"])
    well = drawer.ring_around(loads.box + mpb.box, loads.kind)
    drawer.tap(loads.track("VDD"), well)
    drawer.tap(mpb.track("VDD"), well)
    for net in ("X", "D"):
        drawer.extend(loads.track(net), pair.track(net).y2)
        drawer.extend(pair.track(net), loads.track(net).y1)
    verticals += [pair.track(n) for n in PAIR_LEFT + ["X", "D"]] + [loads.track(n) for n in ("M", "VDD")]
    verticals += [mpb.track(n) for n in ("PD", "VDD", "RBT")]
    x_next = max(pair_ring.outer.right, well.outer.right + NWELL_OVER_NTAP) + GROUP_GAP

    # The followers and the two rows of bias units, each a column of its own.
    for name, left, right in (("followers", ["X", "D", "G", "M", "VSS"], ["VDD"]),
                              ("bias_a", ["VSS"], ["NB", "M", "G"]),
                              ("bias_b", ["VSS"], ["NB", "T", "M", "G"])):
        u = units(name)
        x0 = x_next + RING_WIDTH + RING_GAP - row_x_span(drawer, u, left, right)[0]
        row = mos_row(drawer, u, x0, y_row, left, right)
        ring = drawer.ring_around(row.box, row.kind)
        drawer.tap(row.track(row.bulk), ring)
        verticals += [row.track(n) for n in left + right]
        x_next = ring.outer.right + GROUP_GAP

    channel(drawer, verticals, devices["ports"], baseline)


def channel(drawer: Drawer, verticals: list, ports: list, baseline: int):
    """Metal2 straps below the rings, one a net with two tracks or more, joining the Metal3 tracks that come down;
    each port is one of its net's tracks carried to the bottom edge."""
    by_net: dict[str, list] = {}
    for t in verticals:
        by_net.setdefault(t.net, []).append(t)
    xs = [t.x for t in verticals]
    if len(set(xs)) != len(xs):
        raise ValueError("two tracks that come down to the channel share an x")
    spans = [(min(t.x for t in ts), max(t.x for t in ts), net) for net, ts in by_net.items() if len(ts) > 1]
    strap_of = assign_tracks(spans)
    y_first = baseline - CHANNEL_CLEAR
    n_straps = max(strap_of.values(), default=-1) + 1
    for net, ts in by_net.items():
        if net not in strap_of:
            continue
        y = y_first - strap_of[net] * TRACK_PITCH
        for t in ts:
            drawer.extend(t, y - REACH)
            drawer.via(VIA2, t.x, y)
        drawer.box(M2, min(t.x for t in ts) - REACH, y - TRACK // 2, max(t.x for t in ts) + REACH, y + TRACK // 2)
    y_edge = y_first - n_straps * TRACK_PITCH - PORT_LENGTH
    for net in ports:
        if net not in by_net:
            raise ValueError(f"port {net} has no track down to the channel")
        drawer.track_port(min(by_net[net], key=lambda t: t.x), net, y_edge)


class ResArray:
    """The rppd units of the device list in rows (layout.res_rows, bottom to top) at RES_PITCH, a dummy at each
    row's end, one p+ ring round all on VSS. Links of a chain on Metal1; each end of a chain (a net with one pin
    in the array) gets a Via1-Via2 stack and a Metal3 track (self.tracks)."""

    def __init__(self, drawer: Drawer, by_name: dict, lay: dict):
        self.drawer = drawer
        sizes = {(by_name[n]["params"]["w_um"], by_name[n]["params"]["l_um"]) for row in lay["res_rows"]
                 for n in row["order"]}
        if len(sizes) != 1:
            raise ValueError(f"the rppd array holds {len(sizes)} unit sizes, not one: {sorted(sizes)}")
        (w_um, l_um), = sizes
        unit = drawer.pcell("rppd", {"w": f"{w_um}u", "l": f"{l_um}u"})
        ly = drawer.ly
        bbox = unit.bbox()
        pins = sorted((p.bbox() for p in db.Region(unit.begin_shapes_rec(ly.layer(*M1))).merged().each()),
                      key=lambda b: b.bottom)
        if len(pins) != 2:
            raise RuntimeError(f"rppd: {len(pins)} Metal1 pins, not 2")
        row_pitch = bbox.height() + RES_ROW_GAP
        flipped = set(lay["res_flipped"])
        self.pins: dict[str, list] = {}      # net -> [(pin box, row, side)]
        self.used_x = set()
        dummies = []
        n_slots = 0
        for r, row in enumerate(lay["res_rows"]):
            for i, name in enumerate(row["order"]):
                slot = row["first_slot"] + i
                n_slots = max(n_slots, slot + 1)
                x, y = self.slot_x(slot), r * row_pitch
                if name in flipped:
                    # Mirrored about the unit's own middle: the same outline, terminal 1 at the top.
                    trans = db.Trans(db.Trans.M0, db.Vector(x, y + bbox.bottom + bbox.top))
                else:
                    trans = db.Trans(db.Vector(x, y))
                drawer.cell.insert(db.CellInstArray(unit.cell_index(), trans))
                d = by_name[name]
                for term, pin in zip(("1", "2"), pins):
                    box = pin.transformed(trans)
                    side = "bottom" if box.bottom < y + bbox.center().y else "top"
                    if d["role"] == "RD":
                        dummies.append((box, i == 0))
                    else:
                        self.pins.setdefault(d["pins"][term], []).append((box, r, side))
        x1, y1 = bbox.left - RES_RING_GAP, bbox.bottom - RES_RING_GAP
        x2 = self.slot_x(n_slots - 1) + bbox.right + RES_RING_GAP
        y2 = (len(lay["res_rows"]) - 1) * row_pitch + bbox.top + RES_RING_GAP
        drawer.guard_ring(x1, y1, x2, y2, RING_WIDTH)
        self.ring = Ring(x1, y1, x2, y2, RING_WIDTH)
        # Dummies: both ends on Metal1 to the ring's nearer side.
        for box, on_left in dummies:
            if on_left:
                drawer.box(M1, x1 - RING_WIDTH // 2, box.bottom, box.right, box.top)
            else:
                drawer.box(M1, box.left, box.bottom, x2 + RING_WIDTH // 2, box.top)
        self.tracks: dict[str, Track] = {}
        for net, where in self.pins.items():
            if len(where) == 2:
                self._link(net, where)
                continue
            if len(where) != 1:
                raise ValueError(f"rppd net {net} has {len(where)} pins in the array")
            (box, _, _), = where
            xc, yc = box.center().x, box.center().y
            drawer.via(VIA1, xc, yc)
            drawer.box(M2, xc - VIA_PAD // 2, yc - VIA_PAD // 2, xc + VIA_PAD // 2, yc + VIA_PAD // 2)
            drawer.via(VIA2, xc, yc)
            drawer.box(M3, xc - TRACK // 2, yc - REACH, xc + TRACK // 2, yc + REACH)
            self.tracks[net] = Track(net, xc, yc - REACH, yc + REACH)
            self.used_x.add(xc)
        self.pin_dx = pins[0].center().x
        self.n_slots = n_slots

    @staticmethod
    def slot_x(slot: int) -> int:
        return slot * RES_PITCH

    def _link(self, net, where):
        (a, ra, sa), (b, rb, sb) = sorted(where, key=lambda w: (w[1], w[0].left))
        if ra == rb and sa == sb and b.left - a.left == RES_PITCH:
            self.drawer.box(M1, a.left, a.bottom, b.right, a.top)          # along a row
        elif rb == ra + 1 and a.left == b.left and sa == "top" and sb == "bottom":
            self.drawer.box(M1, a.left, a.bottom, a.right, b.top)          # across the gap to the next row
        else:
            raise ValueError(f"rppd link {net} joins two ends that are not neighbours")

    def channel_tracks(self, outside: set) -> list:
        """The tracks of chain ends that leave the array, and a VSS track from the ring; all go down."""
        out = [t for net, t in self.tracks.items() if net in outside]
        x, y = self.ring.x1 - RING_WIDTH // 2, self.ring.y1 - RING_WIDTH // 2
        self.drawer.via_stack(x, y)
        self.drawer.box(M3, x - TRACK // 2, y - REACH, x + TRACK // 2, y + REACH)
        out.append(Track("VSS", x, y - REACH, y + REACH))
        return out

    def free_slot_x(self, x_max: int) -> int:
        """The centre x of the rightmost slot at or left of x_max with no chain end's track."""
        for s in range(self.n_slots - 1, 0, -1):
            x = self.slot_x(s) + self.pin_dx
            if x <= x_max and all(abs(x - u) >= RES_PITCH for u in self.used_x):
                return x
        raise ValueError(f"no free rppd slot left of x = {x_max} nm for a riser")


def caps(drawer: Drawer, by_name: dict, res: ResArray, outside: set) -> list:
    """The two cmim over the array: the larger one low at the left, the smaller above it, right-aligned.

    Each plate reaches a Metal3 track of its net. A Metal5 plate (MINUS): Via4 on the plate's rim (the Metal5 round
    the MIM) on the side of the track's pin. A TopMetal1 plate (PLUS): a TopMetal1 tab out of the plate to a TopVia1
    on a Metal5 pad outside both plates, then Via4: below the low plate, left of the high one. From the Via4 a
    Metal4 strap runs to the track, and Via3 drops onto it. A net with no chain end in the array (D) gets a riser
    from the channel at a free slot. Returns the risers, which go down to the channel.
    """
    mims = sorted((d for d in by_name.values() if d["model"] == "cap_cmim"),
                  key=lambda d: -d["params"]["w_um"] * d["params"]["l_um"])
    if len(mims) != 2:
        raise ValueError(f"cwr_amp draws two cmim, not {len(mims)}")
    low, high = mims
    m5_gap = M5_WIDE_SPACE + TOP_PAD // 2       # a plate's edge to the centre of a TopVia1's Metal5 pad
    # The low one: its PLUS tab ends on the ring's outer bottom edge.
    low = _place_cap(drawer, low, 0, res.ring.outer.bottom + TM1_OVER_VIA + m5_gap + MIM_M5)
    x_high = low["mim"].right - _nm(high["params"]["w_um"])
    high = _place_cap(drawer, high, x_high, low["mim"].top + MIM_M5 + M5_WIDE_SPACE + MIM_M5)
    risers = []
    for cap in (low, high):
        d, mim, tm1 = cap["device"], cap["mim"], cap["tm1"]
        plate = mim.enlarged(MIM_M5, MIM_M5)
        minus, plus = d["pins"]["MINUS"], d["pins"]["PLUS"]
        t = res.tracks.get(minus)
        if t is None:
            raise ValueError(f"{d['name']} MINUS ({minus}) has no chain end in the rppd array")
        y = mim.top + MIM_M5 // 2 if (t.y1 + t.y2) // 2 > mim.top else mim.bottom - MIM_M5 // 2
        _contact(drawer, t, _clamp(t.x, plate.left + TOP_PAD // 2, plate.right - TOP_PAD // 2), y)
        if cap is low:
            t = res.tracks.get(plus)
            if t is None:
                raise ValueError(f"{d['name']} PLUS ({plus}) has no chain end in the rppd array")
            x, y = _clamp(t.x, tm1.left + TM1_TAB // 2, tm1.right - TM1_TAB // 2), plate.bottom - m5_gap
            drawer.box(TM1, x - TM1_TAB // 2, y - TM1_OVER_VIA, x + TM1_TAB // 2, tm1.bottom + TAB_INTO_PLATE)
        else:
            if plus not in outside:
                raise ValueError(f"{d['name']} PLUS ({plus}) is no net of the rows: no riser for it")
            x, y = res.free_slot_x(plate.left - m5_gap), mim.center().y // 5 * 5
            t = Track(plus, x, y - REACH, y + REACH)
            drawer.box(M3, x - TRACK // 2, t.y1, x + TRACK // 2, t.y2)
            risers.append(t)
            drawer.box(TM1, x - TM1_OVER_VIA, y - TM1_TAB // 2, tm1.left + TAB_INTO_PLATE, y + TM1_TAB // 2)
        drawer.top_via(x, y)
        _contact(drawer, t, x, y)
    return risers


def _contact(drawer: Drawer, track: Track, x: int, y: int):
    """Via4 at (x, y) under a Metal5 plate or pad, down to the track through Metal4 and Via3; the track is carried
    to y."""
    drawer.extend(track, y - REACH)
    drawer.extend(track, y + REACH)
    if x == track.x:
        drawer.via_stack_high(x, y)
        return
    drawer.via(VIA4, x, y)
    drawer.via(VIA3, track.x, y)
    drawer.box(M4, min(x, track.x) - VIA_PAD // 2, y - VIA_PAD // 2, max(x, track.x) + VIA_PAD // 2, y + VIA_PAD // 2)


def _clamp(x: int, low: int, high: int) -> int:
    return min(max(x, low), high)


def _place_cap(drawer: Drawer, d: dict, x: int, y: int) -> dict:
    p = d["params"]
    cell = drawer.pcell("cmim", {"w": f"{p['w_um']}u", "l": f"{p['l_um']}u"})
    drawer.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))
    tm1 = db.Region(cell.begin_shapes_rec(drawer.layer(TM1))).bbox().moved(x, y)
    return {"device": d, "mim": db.Box(x, y, x + _nm(p["w_um"]), y + _nm(p["l_um"])), "tm1": tm1}


def _nm(value_um: float) -> int:
    return int(round(value_um * 1000 / 5)) * 5
