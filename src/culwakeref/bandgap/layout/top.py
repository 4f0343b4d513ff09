"""cwr_bandgap: the six cells placed from their drawn boxes above and below one routing channel, and routed.

- Placement: the cells of layout['above'] stand left to right with their lower edges on the channel's upper side,
  those of layout['below'] with their upper edges on its lower side. No coordinate is fixed: every gap and the
  channel's height come from what runs through them, so a cell that grows (a fault's copy) still places and routes.
- A cell's pin on the edge that faces the channel runs straight to its net's track: a Metal3 branch (a Metal2 pin
  first steps out of the cell to a Via2). A pin on a side edge leaves sideways to a lane in the gap beside the cell;
  a pin on the far edge goes round over (or under) its cell on Metal2 to a lane. A lane is a Metal3 branch.
- Channel: one horizontal Metal2 track a net, a Via2 where each branch lands. Where a branch from above and one
  from below would meet, the upper one's net takes the higher track (vertical constraints); otherwise tracks follow
  layout['order'] from the top. The nets of layout['pairs'] take neighbouring tracks over one span (A and B: side
  by side, equal length). VDD and VSS tracks are wider.
- Ports of cwr_bandgap: each its track carried to the left edge on Metal2, the last PORT_LENGTH the pin.
- Metal1 to Metal3 only at this level (architecture, section 2; TR1): Metal4 and up stay the cells' MIM plates.

Runs inside KLayout's own Python with the cell modules (see draw.py); imports only klayout.db and common.
"""
import klayout.db as db

from common import LABEL, M2, M3, PIN, PORT_LENGTH, TRACK, VIA, VIA2, Drawer

WIRE = TRACK                # a signal's branch and track: 0.3 um
WIDE = 1000                 # a VDD or VSS track, and its escapes: 1.0 um
SPACE = 500                 # between neighbouring tracks, edge to edge (Metal2 rule 0.21 um, with room)
BRANCH_SPACE = 250          # two branches' edges closer than this in x must not overlap in y (Metal3 0.21 um)
REACH = VIA // 2 + 100      # metal past a via's centre at a wire's end
CH_CLEAR = 1500             # a row's facing edge to the channel's nearest track edge
PIN_STUB = 500              # a Metal2 pin stepped out of its cell before its Via2
LANE_CLEAR = 1000           # a cell's box to the nearest lane's centre
LANE_PITCH = 1600           # lanes in one gap, centre to centre (room for a 1 um VSS lane)
MIN_GAP = 2000              # two cells of a row, box to box, at least
AWAY_CLEAR = 1000           # a cell's far edge to the Metal2 run that goes round it
PIN_INSIDE = 200            # a wire reaches this far into a cell's pin
VIA_PITCH = VIA + 220       # Via2 centre to centre at least (V2.b 0.22 um)


class Terminal:
    """Where a net's branch enters the channel: x (nm), from 'above' or 'below', and the branch's width (nm)."""

    def __init__(self, net: str, x: int, side: str, width: int):
        self.net, self.x, self.side, self.width = net, x, side, width


def cell_ports(ly: db.Layout, cell: db.Cell) -> list:
    """(port, layer, box) of every label that sits on a pin shape of its metal, in the cell's own frame."""
    out = []
    for metal in (M2, M3):
        pins = [s.box for s in cell.shapes(ly.layer(*PIN[metal])).each() if s.is_box()]
        for s in cell.shapes(ly.layer(*LABEL[metal])).each():
            if not s.is_text():
                continue
            where = [b for b in pins if b.contains(db.Point(s.text.x, s.text.y))]
            if len(where) != 1:
                raise ValueError(f"{cell.name}: label {s.text.string} lies on {len(where)} pin shapes, not 1")
            out.append((s.text.string, metal, where[0]))
    return out


EDGE_REACH = 1000           # a port lies at most this far inside its cell's edge


def edge_of(box: db.Box, frame: db.Box) -> str:
    """The edge of its cell's box that a pin lies at (within EDGE_REACH)."""
    gaps = {"bottom": box.bottom - frame.bottom, "top": frame.top - box.top,
            "left": box.left - frame.left, "right": frame.right - box.right}
    edge = min(gaps, key=gaps.get)
    if gaps[edge] > EDGE_REACH:
        raise ValueError(f"pin {box} lies {gaps[edge]} nm inside its cell's {edge} edge {frame}, past {EDGE_REACH} nm")
    return edge


def too_close(a: "Terminal", b: "Terminal") -> bool:
    """Two branches that would come within BRANCH_SPACE of each other where both run."""
    return abs(a.x - b.x) < (a.width + b.width) // 2 + BRANCH_SPACE


def net_width(net: str, wide: list) -> int:
    return WIDE if net in wide else WIRE


def track_order(terms: list, order: list, pairs: list) -> list:
    """Nets top to bottom: the vertical constraints first, then `order`. A pair is one node, its nets in the
    order given unless a constraint between them says otherwise."""
    nets = list(dict.fromkeys([t.net for t in terms]))
    unknown = [n for n in nets if n not in order]
    if unknown:
        raise ValueError(f"nets {unknown} are in no place of the channel's order")
    group = {n: n for n in nets}
    for pair in pairs:
        for n in pair:
            group[n] = pair[0]
    above = [t for t in terms if t.side == "above"]
    below = [t for t in terms if t.side == "below"]
    edges = set()
    inner = set()
    for a in above:
        for b in below:
            if a.net != b.net and too_close(a, b):
                if group[a.net] == group[b.net]:
                    inner.add((a.net, b.net))
                else:
                    edges.add((group[a.net], group[b.net]))
    nodes = list(dict.fromkeys(group[n] for n in nets))
    out = []
    while nodes:
        free = [n for n in nodes if not any(e[1] == n and e[0] in nodes for e in edges)]
        if not free:
            raise ValueError(f"the channel's vertical constraints form a cycle among {sorted(nodes)}")
        pick = min(free, key=order.index)
        nodes.remove(pick)
        members = [n for n in nets if group[n] == pick]
        members.sort(key=order.index)
        if len(members) == 2 and (members[1], members[0]) in inner:
            if (members[0], members[1]) in inner:
                raise ValueError(f"the pair {members} must each lie above the other")
            members.reverse()
        out += members
    return out


def draw_top(drawer: Drawer, devices: dict, draw_cell):
    """devices: the top's device list (instances of the cells); draw_cell(name) -> the drawn cell, origin at its
    lower-left corner."""
    ly = drawer.ly
    spec = devices["layout"]
    wide = spec["wide"]
    insts = {d["name"]: d for d in devices["devices"]}
    rows = {"above": spec["above"], "below": spec["below"]}
    if sorted(rows["above"] + rows["below"]) != sorted(insts):
        raise ValueError(f"rows {rows} do not hold every instance {sorted(insts)} once")
    cells = {name: draw_cell(insts[name]["model"]) for name in insts}
    frames = {name: cells[name].bbox() for name in insts}
    ports = {name: cell_ports(ly, cells[name]) for name in insts}

    # Escapes that need a lane beside their cell: side pins and far pins. A gap between cells i and i+1 holds,
    # from cell i: its right side's lanes (the pin nearest the channel nearest the cell), then its far pins';
    # then cell i+1's far pins', then its left side's (nearest cell i+1). No stub then crosses another's lane.
    escapes = {}
    for row, names in rows.items():
        facing = "bottom" if row == "above" else "top"
        far = "top" if row == "above" else "bottom"
        for name in names:
            frame = frames[name]
            for port, layer, box in ports[name]:
                edge = edge_of(box, frame)
                if edge in ("left", "right"):
                    escapes.setdefault((name, edge, "side"), []).append((port, layer, box))
                elif edge == far:
                    side = "left" if box.center().x - frame.left < frame.right - box.center().x else "right"
                    escapes.setdefault((name, side, "far"), []).append((port, layer, box))
                elif edge != facing:
                    raise ValueError(f"{name}: pin {port} on edge {edge}")
    for key, items in escapes.items():
        if key[2] == "far" and len(items) > 1:
            raise ValueError(f"{key[0]}: {len(items)} pins on its far edge go {key[1]}; their runs would meet")
        # Side pins: nearest the channel first (takes the lane nearest the cell).
        items.sort(key=lambda item: -item[2].center().y if key[0] in rows["below"] else item[2].center().y)

    # Placement, left to right, gaps sized from their lanes; lane x relative to the gap's left edge.
    place = {}
    lanes = {}          # (name, edge, kind) -> [x of each lane]
    for row, names in rows.items():
        x = 0
        for i in range(len(names) + 1):
            left_cell = names[i - 1] if i > 0 else None
            right_cell = names[i] if i < len(names) else None
            groups = []
            if left_cell:
                groups += [(left_cell, "right", "side"), (left_cell, "right", "far")]
            if right_cell:
                groups += [(right_cell, "left", "far"), (right_cell, "left", "side")]
            n = sum(len(escapes.get(g, [])) for g in groups)
            if n:
                gap = max(MIN_GAP, 2 * LANE_CLEAR + (n - 1) * LANE_PITCH)
            else:
                gap = MIN_GAP if left_cell and right_cell else 0     # no lane: no room at a row's ends
            k = 0
            for g in groups:
                lanes[g] = []
                for _ in escapes.get(g, []):
                    lanes[g].append(x + LANE_CLEAR + k * LANE_PITCH)
                    k += 1
            x += gap
            if right_cell:
                place[right_cell] = x
                x += frames[right_cell].width()
    # Side lanes of a cell's left gap were counted from the gap's left: the nearest must be nearest the cell.
    for g, xs in lanes.items():
        if g[1] == "left" and g[2] == "side":
            lanes[g] = xs[::-1]

    # Terminals (x only: the track order needs no y), and what to draw once the tracks' y are known. The channel's
    # frame: below-row tops at y = 0, the lowest track's lower edge at CH_CLEAR.
    terms = []
    pin_wiring = []       # every pin's wiring: ('facing', ...) or ('side' or 'far', ..., side, lane x)
    for row, names in rows.items():
        for name in names:
            frame = frames[name]
            dx = place[name]
            for port, layer, box in ports[name]:
                net = insts[name]["pins"].get(port, port)
                edge = edge_of(box, frame)
                w = net_width(net, wide)
                if edge in ("bottom", "top") and edge == ("bottom" if row == "above" else "top"):
                    terms.append(Terminal(net, dx + box.center().x, row, min(w, box.width())))
                    pin_wiring.append(("facing", row, name, port, layer, box.moved(dx, 0), net))
            for (cname, side, kind), items in escapes.items():
                if cname != name:
                    continue
                for (port, layer, box), xl in zip(items, lanes[(cname, side, kind)]):
                    net = insts[name]["pins"].get(port, port)
                    terms.append(Terminal(net, xl, row, net_width(net, wide)))
                    pin_wiring.append((kind, row, name, port, layer, box.moved(dx, 0), net, side, xl))
    for side in ("above", "below"):
        ts = sorted((t for t in terms if t.side == side), key=lambda t: t.x)
        for a, b in zip(ts, ts[1:]):
            if a.net != b.net and too_close(a, b):
                raise ValueError(f"branches of {a.net} and {b.net} from {side} lie {b.x - a.x} nm apart")

    # Tracks, top to bottom.
    nets = track_order(terms, spec["order"], spec["pairs"])
    widths = {n: net_width(n, wide) for n in nets}
    height = sum(widths.values()) + SPACE * (len(nets) - 1)
    y = CH_CLEAR + height
    track_y = {}
    for n in nets:
        track_y[n] = y - widths[n] // 2
        y -= widths[n] + SPACE
    y_above = CH_CLEAR + height + CH_CLEAR      # the above row's lower edge

    # Instances.
    for name in insts:
        frame = frames[name]
        y0 = y_above - frame.bottom if name in rows["above"] else -frame.top
        drawer.cell.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(place[name] - frame.left, y0)))

    # Spans: every terminal of a net; a port also the left edge; a pair's nets the union of their spans.
    spans = {}
    for t in terms:
        lo, hi = spans.get(t.net, (t.x, t.x))
        spans[t.net] = (min(lo, t.x), max(hi, t.x))
    x_left = min([place[n] for n in insts] + [xl - WIDE // 2 - REACH for xs in lanes.values() for xl in xs])
    for port in devices["ports"]:
        if port not in spans:
            raise ValueError(f"port {port} reaches no cell")
        spans[port] = (x_left, spans[port][1])
    for pair in spec["pairs"]:
        lo = min(spans[n][0] for n in pair)
        hi = max(spans[n][1] for n in pair)
        for n in pair:
            spans[n] = (lo, hi)
    for n in nets:
        lo, hi = spans[n]
        w = widths[n]
        x1 = lo if n in devices["ports"] else lo - REACH - (w - WIRE) // 2
        drawer.box(M2, x1, track_y[n] - w // 2, hi + REACH + (w - WIRE) // 2, track_y[n] + w // 2)
    for port in devices["ports"]:
        w = widths[port]
        drawer.port(M2, port, x_left, track_y[port] - w // 2, x_left + PORT_LENGTH, track_y[port] + w // 2)

    # Branches: Metal3 from where each terminal starts to its track, a Via2 there. Two branches of one net that
    # meet the track within a via's pitch (one from above, one from below) overlap and share one Via2.
    channel_top = CH_CLEAR + height
    track_vias = {}

    def track_via(net: str, x: int):
        placed = track_vias.setdefault(net, [])
        if all(abs(x - xv) >= VIA_PITCH for xv in placed):
            drawer.via(VIA2, x, track_y[net])
            placed.append(x)
    for run in pin_wiring:
        kind, row, name, port, layer, box = run[:6]
        net = run[6]
        w = net_width(net, wide)
        yt = track_y[net]
        if row == "above":
            box = box.moved(0, y_above - frames[name].bottom)
        else:
            box = box.moved(0, -frames[name].top)
        if kind == "facing":
            x = box.center().x
            half = min(w, box.width()) // 2
            if row == "above":
                y_in = box.bottom + PIN_INSIDE
                if layer == M2:
                    y_via = box.bottom - PIN_STUB
                    drawer.box(M2, x - half, y_via - REACH, x + half, y_in)
                    drawer.via(VIA2, x, y_via)
                    y_in = y_via + REACH
                drawer.box(M3, x - half, yt - REACH, x + half, y_in)
            else:
                y_in = box.top - PIN_INSIDE
                if layer == M2:
                    y_via = box.top + PIN_STUB
                    drawer.box(M2, x - half, y_in, x + half, y_via + REACH)
                    drawer.via(VIA2, x, y_via)
                    y_in = y_via - REACH
                drawer.box(M3, x - half, y_in, x + half, yt + REACH)
            track_via(net, x)
            continue
        side, xl = run[7], run[8]
        half = w // 2
        if kind == "side":
            yc = box.center().y
            xin = box.right - PIN_INSIDE if side == "left" else box.left + PIN_INSIDE
            # The stub on the pin's layer; a Metal2 pin meets its Metal3 lane through a Via2.
            drawer.box(layer, min(xin, xl) - (REACH if side == "left" else 0), yc - half,
                       max(xin, xl) + (0 if side == "left" else REACH), yc + half)
            if layer == M2:
                drawer.via(VIA2, xl, yc)
            y_from = yc
        else:
            # Round the far edge: away from the cell on the pin's layer, along it on Metal2 to the lane.
            xc = box.center().x
            narrow = min(half, box.width() // 2)      # as wide as the pin where it enters the cell
            if row == "above":
                y_run = box.top + AWAY_CLEAR + half
                drawer.box(layer, xc - narrow, box.top - PIN_INSIDE, xc + narrow, y_run + half)
            else:
                y_run = box.bottom - AWAY_CLEAR - half
                drawer.box(layer, xc - narrow, y_run - half, xc + narrow, box.bottom + PIN_INSIDE)
            if layer != M2:
                drawer.via(VIA2, xc, y_run)
            drawer.box(M2, min(xc, xl) - half, y_run - half, max(xc, xl) + half, y_run + half)
            drawer.via(VIA2, xl, y_run)
            y_from = y_run
        if row == "above":
            drawer.box(M3, xl - half, yt - REACH, xl + half, max(y_from + REACH, channel_top + CH_CLEAR))
        else:
            drawer.box(M3, xl - half, min(y_from - REACH, -CH_CLEAR), xl + half, yt + REACH)
        track_via(net, xl)

