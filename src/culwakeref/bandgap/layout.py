"""Device list -> GDS, with the kit's SG13_dev PCells.

Runs inside KLayout's own Python (klayout -zz -r), with KLAYOUT_PATH set to the kit's klayout folder:
    klayout -zz -rd devices=build/devices/cwr_npn_cc.json -rd gds=build/gds/cwr_npn_cc.gds -r layout.py
It imports nothing beyond the standard library and klayout.db. Coordinates are in nm (dbu 1 nm);
every coordinate lies on the kit's 5 nm grid.
"""
import json
import sys

import klayout.db as db

# Layer / datatype of the kit (sg13g2 layer map).
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

VIA = 190            # Via1 and Via2 are 0.19 um squares
VIA_END = 100        # metal past a via's edge at a wire's end (endcap rule 0.05 um, with margin)
CONT_SIZE, CONT_PITCH = 160, 360
PSD_OVER_ACTIV = 180

# npn13G2 (Nx 1, le 0.9u): its pSD box is 6.7 x 7.11 um; abutted boxes give the densest legal lattice.
NPN_PITCH_X, NPN_PITCH_Y = 6700, 7110
NPN_ACTIV_X, NPN_ACTIV_TOP, NPN_ACTIV_BOTTOM = 3150, 3580, -3130   # outer edge of its own substrate ring
NPN_C_Y, NPN_B_Y = 1130, -1140   # centres of the collector and base pins (Metal1, 0.24 um high)
NPN_PIN_X = 925                  # half width of the pins' Metal1
NPN_PAD_HALF_H = 110             # Metal2 pads on the pins: 0.26 um clear of the emitter's Metal2 (M2.e)
NPN_E_HALF_H = 500               # the VSS strap's half height across the emitter's Metal2
NPN_TRACK_LOW, NPN_TRACK_HIGH = 2700, 4100   # bus tracks between two rows, above the lower row's centre
WIRE = 400                       # bus tracks and column lines

# rppd: pins are Metal1 boxes 0.3 um high, 0.13 um beyond each end of the body.
RPPD_PIN_Y0, RPPD_PIN_Y1 = -430, -130
RPPD_BODY_X0, RPPD_BODY_X1 = -200, 700   # outermost marker (SalBlock) of a w = 0.5 um segment
RPPD_HEAD = 610                           # pSD and EXTBlock past each end of the body
STUB = 300
TRACK, TRACK_PITCH = 300, 600


def um(value: float) -> int:
    """um -> nm on the 5 nm grid."""
    return int(round(value * 1000 / 5)) * 5


class Drawer:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.ly, self.cell = layout, cell
        self.idx = {}

    def layer(self, ld):
        if ld not in self.idx:
            self.idx[ld] = self.ly.layer(ld[0], ld[1])
        return self.idx[ld]

    def box(self, ld, x1, y1, x2, y2):
        self.cell.shapes(self.layer(ld)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, ld, x, y):
        self.box(ld, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def port(self, metal, name, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, in the top cell."""
        self.box(metal, x1, y1, x2, y2)
        self.box(PIN[metal], x1, y1, x2, y2)
        text = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self.layer(LABEL[metal])).insert(text)

    def guard_ring(self, x1, y1, x2, y2, width):
        """A closed p+ substrate ring (Activ, pSD, Cont, Metal1) whose Activ's inner edge is the box given."""
        sides = [(x1 - width, y1 - width, x2 + width, y1),   # bottom, full length
                 (x1 - width, y2, x2 + width, y2 + width),   # top, full length
                 (x1 - width, y1, x1, y2),                    # left, between them
                 (x2, y1, x2 + width, y2)]                    # right
        for s in sides:
            self.box(ACTIV, *s)
            self.box(M1, *s)
        self.box(PSD, x1 - width - PSD_OVER_ACTIV, y1 - width - PSD_OVER_ACTIV, x2 + width + PSD_OVER_ACTIV, y1 + PSD_OVER_ACTIV)
        self.box(PSD, x1 - width - PSD_OVER_ACTIV, y2 - PSD_OVER_ACTIV, x2 + width + PSD_OVER_ACTIV, y2 + width + PSD_OVER_ACTIV)
        self.box(PSD, x1 - width - PSD_OVER_ACTIV, y1, x1 + PSD_OVER_ACTIV, y2)
        self.box(PSD, x2 - PSD_OVER_ACTIV, y1, x2 + width + PSD_OVER_ACTIV, y2)
        half = CONT_SIZE // 2
        # Contacts on the centre line of each side; the horizontal sides own the corners.
        for yc in (y1 - width // 2, y2 + width // 2):
            for xc in range(x1 - width // 2, x2 + width // 2 + 1, CONT_PITCH):
                self.box(CONT, xc - half, yc - half, xc + half, yc + half)
        for xc in (x1 - width // 2, x2 + width // 2):
            for yc in range(y1 + CONT_PITCH, y2 - CONT_PITCH // 2, CONT_PITCH):
                self.box(CONT, xc - half, yc - half, xc + half, yc + half)


def draw_npn_cc(drawer: Drawer, devices: dict):
    ly, cell = drawer.ly, drawer.cell
    lay = devices["layout"]
    nx, ny, sc, sr = lay["nx"], lay["ny"], lay["site_cols"], lay["site_rows"]
    gap, width = um(lay["guard_gap_um"]), um(lay["guard_width_um"])
    unit = None
    for d in devices["devices"]:
        p = d["params"]
        if unit is None:
            unit = ly.create_cell("npn13G2", "SG13_dev", {"Nx": p["Nx"], "le": f"{p['le_um']}u", "we": f"{p['we_um']}u"})
            if unit is None:
                raise RuntimeError("the SG13_dev library gave no npn13G2 PCell: is KLAYOUT_PATH the kit's klayout folder?")
        col, row = d["grid"]
        x, y = col * NPN_PITCH_X, row * NPN_PITCH_Y
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
        # Collector and base pins up to Metal2 through two Via1 each.
        for yc in (y + NPN_C_Y, y + NPN_B_Y):
            for dx in (-300, 300):
                drawer.via(VIA1, x + dx, yc)
        if d["role"] == "QD":
            # A dummy: collector, base and emitter joined on Metal2 (all VSS).
            drawer.box(M2, x - NPN_PIN_X, y + NPN_B_Y - NPN_PAD_HALF_H, x + NPN_PIN_X, y + NPN_C_Y + NPN_PAD_HALF_H)
        else:
            for yc in (y + NPN_C_Y, y + NPN_B_Y):
                drawer.box(M2, x - NPN_PIN_X, yc - NPN_PAD_HALF_H, x + NPN_PIN_X, yc + NPN_PAD_HALF_H)
                drawer.via(VIA2, x, yc)

    # Guard ring around the dummies.
    gx1 = -NPN_ACTIV_X - gap
    gx2 = (nx - 1) * NPN_PITCH_X + NPN_ACTIV_X + gap
    gy1 = NPN_ACTIV_BOTTOM - gap
    gy2 = (ny - 1) * NPN_PITCH_Y + NPN_ACTIV_TOP + gap
    drawer.guard_ring(gx1, gy1, gx2, gy2, width)

    # VSS: a Metal2 strap along every row through the emitters, down to the ring at both ends.
    for row in range(ny):
        y = row * NPN_PITCH_Y
        drawer.box(M2, gx1 - width, y - NPN_E_HALF_H, gx2 + width, y + NPN_E_HALF_H)
        for xr in (gx1 - width // 2, gx2 + width // 2):
            for dy in (-250, 250):
                drawer.via(VIA1, xr, y + dy)

    # Collector-base lines on Metal3, one a column; the centre site column breaks at the two channels.
    def y_row(r):
        return r * NPN_PITCH_Y
    first, last = 1, ny - 2
    c1 = y_row(sr)          # channel between bands 0 and 1 lies above this row
    c2 = y_row(2 * sr)      # channel between bands 1 and 2
    qb_tracks = (c1 + NPN_TRACK_LOW, c2 + NPN_TRACK_HIGH)
    qa_tracks = (c1 + NPN_TRACK_HIGH, c2 + NPN_TRACK_LOW)
    bottom = y_row(first) + NPN_B_Y - VIA // 2 - VIA_END
    top = y_row(last) + NPN_C_Y + VIA // 2 + VIA_END
    reach = VIA // 2 + VIA_END
    centre_cols = range(1 + sc, 1 + 2 * sc)
    for col in range(1, nx - 1):
        x = col * NPN_PITCH_X
        if col in centre_cols:
            segments = [(bottom, qb_tracks[0] + reach), (qa_tracks[0] - reach, qa_tracks[1] + reach),
                        (qb_tracks[1] - reach, top)]
            vias = list(qb_tracks) + list(qa_tracks)
        else:
            segments = [(bottom, top)]
            vias = list(qb_tracks)
        for y1, y2 in segments:
            drawer.box(M3, x - WIRE // 2, y1, x + WIRE // 2, y2)
        for yv in vias:
            drawer.via(VIA2, x, yv)

    # Buses on Metal2: QB leaves to the right, QA to the left; a Metal3 join outside the ring holds each port.
    x_first, x_last = 1 * NPN_PITCH_X, (nx - 2) * NPN_PITCH_X
    x_centre_last = (centre_cols[-1]) * NPN_PITCH_X
    x_qa = gx1 - width - 1000 - WIRE // 2
    x_qb = gx2 + width + 1000 + WIRE // 2
    for yt in qa_tracks:
        drawer.box(M2, x_qa - reach, yt - WIRE // 2, x_centre_last + reach, yt + WIRE // 2)
        drawer.via(VIA2, x_qa, yt)
    for yt in qb_tracks:
        drawer.box(M2, x_first - reach, yt - WIRE // 2, x_qb + reach, yt + WIRE // 2)
        drawer.via(VIA2, x_qb, yt)
    drawer.port(M3, "QA", x_qa - WIRE // 2, qa_tracks[0] - reach, x_qa + WIRE // 2, qa_tracks[1] + reach)
    drawer.port(M3, "QB", x_qb - WIRE // 2, qb_tracks[0] - reach, x_qb + WIRE // 2, qb_tracks[1] + reach)
    # VSS port: a Metal2 pad on the bottom side of the ring.
    xm = ((nx - 1) * NPN_PITCH_X) // 2 // 5 * 5
    for dx in (-750, -250, 250, 750):
        drawer.via(VIA1, xm + dx, gy1 - width // 2)
    drawer.port(M2, "VSS", xm - 1000, gy1 - width, xm + 1000, gy1)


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


STYLES = {"npn_cc": draw_npn_cc, "rppd_array": draw_rppd_array}


def main(devices_path: str, gds_path: str):
    with open(devices_path) as f:
        devices = json.load(f)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    cell = ly.create_cell(devices["cell"])
    drawer = Drawer(ly, cell)
    STYLES[devices["layout"]["style"]](drawer, devices)
    # Lower-left corner of the cell at the origin, for the LEF and the level above.
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    ly.write(gds_path)


if __name__ == "__main__" or "devices" in globals():
    try:
        main(devices, gds)  # noqa: F821 (set by klayout -rd)
    except Exception as exc:  # KLayout would print a trace and still exit 0
        print(f"layout: error: {exc}", file=sys.stderr)
        sys.exit(1)
