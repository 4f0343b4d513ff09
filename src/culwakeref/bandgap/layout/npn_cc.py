"""cwr_npn_cc: Q1:Q2 = 1:8 npn13G2 units in a 3x3 common centroid of sites, a dummy ring, a p+ guard ring."""
import klayout.db as db

from common import M1, M2, M3, VIA, VIA1, VIA2, VIA_END, Drawer, um

# npn13G2 (Nx 1, le 0.9u): its pSD box is 6.7 x 7.11 um; abutted boxes give the densest legal lattice.
NPN_PITCH_X, NPN_PITCH_Y = 6700, 7110
NPN_ACTIV_X, NPN_ACTIV_TOP, NPN_ACTIV_BOTTOM = 3150, 3580, -3130   # outer edge of its own substrate ring
NPN_C_Y, NPN_B_Y = 1130, -1140   # centres of the collector and base pins (Metal1, 0.24 um high)
NPN_PIN_X = 925                  # half width of the pins' Metal1
NPN_PAD_HALF_H = 110             # Metal2 pads on the pins: 0.26 um clear of the emitter's Metal2 (M2.e)
NPN_E_HALF_H = 500               # the VSS strap's half height across the emitter's Metal2
NPN_TRACK_LOW, NPN_TRACK_HIGH = 2700, 4100   # bus tracks between two rows, above the lower row's centre
WIRE = 400                       # bus tracks and column lines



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
