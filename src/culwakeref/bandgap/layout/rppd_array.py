"""cwr_rppd_array: R0, R1a, R1b and R3 from one rppd segment, interdigitated in one row, a dummy at each end."""
import klayout.db as db

from common import M1, M2, M3, STUB, TRACK, TRACK_PITCH, VIA, VIA1, VIA2, VIA_END, Drawer, assign_tracks, um

# rppd: pins are Metal1 boxes 0.3 um high, 0.13 um beyond each end of the body.
RPPD_PIN_Y0, RPPD_PIN_Y1 = -430, -130
RPPD_BODY_X0, RPPD_BODY_X1 = -200, 700   # outermost marker (SalBlock) of a w = 0.5 um segment
RPPD_HEAD = 610                           # pSD and EXTBlock past each end of the body


def draw_rppd_array(drawer: Drawer, devices: dict):
    ly, cell = drawer.ly, drawer.cell
    lay = devices["layout"]
    pitch = um(lay["pitch_um"])
    gap, width = um(lay["guard_gap_um"]), um(lay["guard_width_um"])
    segs = sorted(devices["devices"], key=lambda d: d["slot"])
    p = segs[0]["params"]
    length = um(p["l_um"])
    unit = ly.create_cell("rppd", "SG13_dev", {"w": f"{p['w_um']}u", "l": f"{p['l_um']}u"})
    if unit is None:
        raise RuntimeError("the SG13_dev library gave no rppd PCell: is KLAYOUT_PATH the kit's klayout folder?")
    w = um(p["w_um"])
    x_pin = w // 2                      # pins are centred on the body
    pin_y = {"1": (RPPD_PIN_Y0 + RPPD_PIN_Y1) // 2, "2": length - (RPPD_PIN_Y0 + RPPD_PIN_Y1) // 2}
    n = len(segs)
    gx1, gx2 = RPPD_BODY_X0 - gap, (n - 1) * pitch + RPPD_BODY_X1 + gap
    gy1, gy2 = -RPPD_HEAD - gap, length + RPPD_HEAD + gap
    for d in segs:
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(d["slot"] * pitch, 0)))
    drawer.guard_ring(gx1, gy1, gx2, gy2, width)

    # Pins by side: terminal "1" at the bottom, "2" at the top.
    side_of = {"1": "bottom", "2": "top"}
    pins = {"bottom": {}, "top": {}}
    for d in segs:
        x = d["slot"] * pitch + x_pin
        for term in ("1", "2"):
            net = d["pins"][term]
            if d["role"] == "RD":
                # Dummies: Metal1 straight to the nearest side of the ring (VSS).
                y_ring = gy1 if term == "1" else gy2
                drawer.box(M1, x - 230, pin_y[term], x + 230, y_ring)
                continue
            pins[side_of[term]].setdefault(net, []).append((x, pin_y[term]))
    ports = set(devices["ports"])
    for side, nets in pins.items():
        sign = -1 if side == "bottom" else 1
        ring_edge = gy1 - width if side == "bottom" else gy2 + width
        first_track = ring_edge + sign * 800
        links = [(min(x for x, _ in pts), max(x for x, _ in pts), net) for net, pts in nets.items() if net not in ports]
        track_of = assign_tracks(links)
        n_tracks = max(track_of.values(), default=-1) + 1
        port_y = first_track + sign * (n_tracks * TRACK_PITCH + 600)
        for net, pts in nets.items():
            for x, y in pts:
                drawer.via(VIA1, x, y)
            if net in ports:
                (x, y), = pts
                drawer.box(M2, x - STUB // 2, y - sign * (VIA // 2 + VIA_END), x + STUB // 2, port_y)
                drawer.port(M2, net, x - STUB // 2, port_y, x + STUB // 2, port_y + sign * 600)
                continue
            yt = first_track + sign * track_of[net] * TRACK_PITCH
            for x, y in pts:
                drawer.box(M2, x - STUB // 2, y - sign * (VIA // 2 + VIA_END), x + STUB // 2, yt + sign * (VIA // 2 + VIA_END))
                drawer.via(VIA2, x, yt)
            xs = [x for x, _ in pts]
            drawer.box(M3, min(xs) - VIA // 2 - VIA_END, yt - TRACK // 2, max(xs) + VIA // 2 + VIA_END, yt + TRACK // 2)
    # VSS port: a Metal2 pad on the left side of the ring.
    ym = ((gy1 + gy2) // 2) // 5 * 5
    for dy in (-750, -250, 250, 750):
        drawer.via(VIA1, gx1 - width // 2, ym + dy)
    drawer.port(M2, "VSS", gx1 - width, ym - 1000, gx1, ym + 1000)
