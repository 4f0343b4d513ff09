"""cwr_mirror: M1, M2, M3 in one common-centroid row of PMOS units, a dummy at each end, an n+ ring on VDD."""
from common import PORT_LENGTH, Drawer, mos_row

PORT_CLEAR = 600    # the ring's outer edge to the ports' row


def draw_mirror(drawer: Drawer, devices: dict):
    by_name = {d["name"]: d for d in devices["devices"]}
    row_spec, = devices["layout"]["rows"]
    row = mos_row(drawer, [by_name[name] for name in row_spec["order"]], 0, 0)
    ring = drawer.ring_around(row.box, row.kind)
    drawer.tap(row.track(row.bulk), ring)
    # Every port leaves on its track at the top edge.
    y_top = ring.outer.top + PORT_CLEAR + PORT_LENGTH
    for net in devices["ports"]:
        drawer.track_port(row.track(net), net, y_top)
