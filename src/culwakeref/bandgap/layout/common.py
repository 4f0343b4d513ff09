"""The layout writer's shared pieces: the kit's layers, nm on the 5 nm grid, boxes, vias, ports, rings, tracks.

Runs inside KLayout's own Python with the cell modules (see draw.py); imports only klayout.db.
"""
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

STUB = 300
TRACK, TRACK_PITCH = 300, 600   # Metal2 stubs and Metal3 tracks of a routing channel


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


