"""cwr_pd: the power-down switches, NMOS in a p+ ring on VSS below PMOS in an n-well with an n+ ring on VDD."""
from common import PORT_LENGTH, RING_GAP, RING_WIDTH, STRAP_HALF, Drawer, mos_row, mos_shape, row_channels

GROUP_GAP = 1000    # the p+ ring's Activ to the n+ ring's Activ (NW.e and NW.f with room)
PORT_CLEAR = 600    # a ring's outer edge to the ports' row


def draw_pd(drawer: Drawer, devices: dict):
    by_name = {d["name"]: d for d in devices["devices"]}
    specs = devices["layout"]["rows"]                  # bottom to top: the NMOS row, then the PMOS row
    rows_units = [[by_name[name] for name in spec["order"]] for spec in specs]
    # Channels: one list a side for both rows, so that every net has a track of its own x: nets of both rows
    # first (each one straight track through both rows), then the lower row's, then the upper row's. A lower
    # row's track then runs up past the upper row to the top edge, where every port leaves.
    channels = [row_channels(units) for units in rows_units]
    sides = []
    for side in (0, 1):
        shared = [n for n in channels[0][side] if n in channels[1][side]]
        lower_only = [n for n in channels[0][side] if n not in shared]
        upper_only = [n for n in channels[1][side] if n not in shared]
        sides.append([shared + lower_only + upper_only] * 2)
    right_edge = max(mos_shape(drawer, u["model"], u["params"]["w_um"], u["params"]["l_um"]).drain.center().x
                     for units in rows_units for u in units) + STRAP_HALF
    rows, rings = [], []
    y = 0
    for i, units in enumerate(rows_units):
        row = mos_row(drawer, units, 0, y, sides[0][i], sides[1][i], right_edge)
        ring = drawer.ring_around(row.box, row.kind)
        drawer.tap(row.track(row.bulk), ring)
        rows.append(row)
        rings.append(ring)
        # The next row's lowest shape sits where its ring clears this ring by GROUP_GAP.
        y = ring.outer.top + GROUP_GAP + RING_WIDTH + RING_GAP
    lower, upper = rows
    # Shared nets: the lower row's track carried up into the upper row's.
    for side in ("left", "right"):
        for net, track in lower.tracks[side].items():
            if net in upper.tracks[side]:
                drawer.extend(track, upper.tracks[side][net].y1)
                drawer.extend(upper.tracks[side][net], track.y2)
    # Ports: every one at the top edge (the level above routes them in one channel), each the end of its net's
    # track, the upper row's where it has one.
    y_top = rings[1].outer.top + PORT_CLEAR + PORT_LENGTH
    for net in devices["ports"]:
        on_upper = [t for side in upper.tracks.values() for n, t in side.items() if n == net]
        on_lower = [t for side in lower.tracks.values() for n, t in side.items() if n == net]
        if on_upper:
            drawer.track_port(on_upper[0], net, y_top)
        elif on_lower:
            drawer.track_port(on_lower[0], net, y_top)
        else:
            raise ValueError(f"port {net} is on no track")
