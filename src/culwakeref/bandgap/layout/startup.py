"""cwr_startup: the replicas in one npn13G2 array with a dummy at each end of every row, in a p+ guard ring on VSS;
above it the NMOS row in a p+ ring on VSS, beside the PMOS stack in an n-well with an n+ ring on VDD."""
from common import (CH_CLEAR, PORT_LENGTH, REACH, RING_GAP, RING_WIDTH, STRAP_HALF, TRACK, TRACK_PITCH, Drawer,
                    NpnShape, join_tracks, mos_row, mos_shape, npn_array, npn_ring_box, row_channels, tie_track)

GUARD_GAP = 1000    # the units' own substrate rings to the guard ring's Activ (cwr_npn_cc's guard_gap_um)
GROUP_GAP = 1000    # the p+ ring's Activ to the n+ ring's Activ (NW.e and NW.f with room; cwr_pd's)
BAR_CLEAR = 600     # a ring's outer edge to the nearest Metal2 bar: clear of the via stacks on the ring
PORT_CLEAR = 600    # the highest ring or bar to the ports' row


def _tracks(row, net: str) -> list:
    return [side[net] for side in row.tracks.values() if net in side]


def draw_startup(drawer: Drawer, devices: dict):
    by_name = {d["name"]: d for d in devices["devices"]}
    nmos_units, pmos_units = ([by_name[n] for n in spec["order"]] for spec in devices["layout"]["rows"])
    # The PMOS stack first, its lowest shape at y = 0; the NMOS row on its left, its right channel's outermost
    # track where its ring clears the n+ ring by GROUP_GAP.
    pmos = mos_row(drawer, pmos_units, 0, 0)
    p_ring = drawer.ring_around(pmos.box, pmos.kind)
    n_right = len(row_channels(nmos_units)[1])
    right_edge = (p_ring.outer.left - GROUP_GAP - RING_WIDTH - RING_GAP - TRACK // 2
                  - (n_right - 1) * TRACK_PITCH - CH_CLEAR)
    x0 = right_edge - STRAP_HALF - max(mos_shape(drawer, u["model"], u["params"]["w_um"], u["params"]["l_um"])
                                       .drain.center().x for u in nmos_units)
    nmos = mos_row(drawer, nmos_units, x0, 0, right_edge=right_edge)
    n_ring = drawer.ring_around(nmos.box, nmos.kind)
    if n_ring.outer.right > p_ring.outer.left - GROUP_GAP:
        raise ValueError(f"the NMOS ring reaches x = {n_ring.outer.right} nm, past the n+ ring's gap")
    rows = ((nmos, n_ring), (pmos, p_ring))
    for row, ring in rows:
        drawer.tap(row.track(row.bulk), ring)

    # A net that a row carries on both sides (the stack's links: a drain on the right is the next unit's source
    # on the left): a Metal2 bar above the row's ring.
    bars_top = max(ring.outer.top for _, ring in rows)
    for row, ring in rows:
        y = ring.outer.top + BAR_CLEAR + TRACK // 2
        for net in row.tracks["left"]:
            if net in row.tracks["right"]:
                join_tracks(drawer, _tracks(row, net), y)
                bars_top = max(bars_top, y + TRACK // 2)
                y += TRACK_PITCH

    # Nets of both rows (S, VDD): a Metal2 bar each below the rings.
    y = min(ring.outer.bottom for _, ring in rows) - BAR_CLEAR - TRACK // 2
    for net in [n for side in nmos.tracks.values() for n in side]:
        if _tracks(pmos, net):
            join_tracks(drawer, _tracks(nmos, net) + _tracks(pmos, net), y)
            y -= TRACK_PITCH

    # The replicas below the bars. The array's nets (SC on the collectors, A on the bases) reach it on the NMOS
    # row's tracks: the array sits as far right as lets the leftmost of them land on its buses.
    npn = [d for d in devices["devices"] if d["model"] == "npn13G2"]
    shape = NpnShape(drawer, npn[0]["params"])
    ring_box = npn_ring_box(shape, npn, GUARD_GAP, RING_WIDTH)
    y0 = y + TRACK_PITCH - TRACK // 2 - BAR_CLEAR - ring_box.top
    active = [d for d in npn if len({d["pins"][t] for t in ("c", "b", "e")}) > 1]
    reaching = [t for net in sorted({d["pins"][t] for d in active for t in ("c", "b")}) for t in _tracks(nmos, net)]
    first_col = min(d["grid"][0] for d in active)
    pin_left = max(shape.pins["c"].left, shape.pins["b"].left)
    x_array = min(t.x for t in reaching) - REACH - first_col * shape.pitch_x - pin_left
    array = npn_array(drawer, npn, x_array, y0, GUARD_GAP, RING_WIDTH)
    for track in reaching:
        array.reach(drawer, track)
    # One VSS: the NMOS ring's bulk track tied to the guard ring's top side.
    vss = nmos.track(nmos.bulk)
    if not array.ring.x1 - RING_WIDTH + REACH <= vss.x <= array.ring.x2 + RING_WIDTH - REACH:
        raise ValueError(f"the {vss.net} track at x = {vss.x} nm misses the guard ring's top side")
    tie_track(drawer, vss, array.ring.top_y)

    # Ports at the top edge, each the end of its net's track (the PMOS row's where it has one).
    y_top = bars_top + PORT_CLEAR + PORT_LENGTH
    for net in devices["ports"]:
        found = _tracks(pmos, net) or _tracks(nmos, net)
        if not found:
            raise ValueError(f"port {net} is on no track")
        drawer.track_port(found[0], net, y_top)
