"""Hand check of the extracted top's wiring on one net, QB (a study, run once on one build; not a test).

    PYTHONPATH=src build/venv/bin/python docs/studies/top_wiring/qb_hand.py BUILD_GDS TOP_NETLIST NPN_NETLIST RPPD_NETLIST

Inputs: build/gds/cwr_bandgap.gds; signoff's pex netlist of cwr_bandgap (build/signoff/bandgap/netlists); the
netlists of cwr_npn_cc and cwr_rppd_array from `signoff extract signoff/bandgap.toml cwr_npn_cc cwr_rppd_array`.
QB's wiring made at the top is C(qb) of the top less QB's in cwr_npn_cc and R0_2's in cwr_rppd_array; the hand
figure is QB's top-level Metal2 and Metal3 measured in the GDS times the kit's Magic coefficients ($PDK_ROOT).
Result and numbers: docs/cells.md (cwr_bandgap, wiring).
"""
import math
import sys
from pathlib import Path

import klayout.db as db

from culwakeref import kit, wiring

FILES: dict[str, Path] = {}     # name -> path, from the command line

M2, M3, VIA2 = (10, 0), (30, 0), (29, 0)
QB_TRACK_Y_NM = 109270          # QB's channel track, read from the drawing
FRINGE_MULT_PER_UM = 0.02       # Magic extract/ExtTech.c FRINGE_MULT: halo multiplier = 0.02 x area coefficient
SAMPLE_NM = 10                  # step along an edge for its nearest neighbour
TOLERANCE = 0.10


def magic_coefficients() -> dict:
    """The Metal2/Metal3 coefficients of the kit's Magic extract section in the nominal variant '()' (aF/um^2,
    aF/um; sidewall: value and offset in um) and the side halo (um). Lines before any 'variants' apply to all."""
    path = kit.pdk_root() / kit.KIT_NAME / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    variants, found = "()", {}
    for raw in path.read_text().splitlines():
        toks = raw.split("#")[0].split()
        if toks[:1] == ["variants"]:
            variants = toks[1]
            continue
        if variants == "*" or "()" in variants.split(","):
            words = " ".join(t for t in toks if not t.lstrip("-").replace(".", "", 1).isdigit())
            found.setdefault(words, [float(t) for t in toks if t.lstrip("-").replace(".", "", 1).isdigit()])
    return {
        "area": {M2: found["defaultareacap allm2 metal2"][0], M3: found["defaultareacap allm3 metal3"][0]},
        "perimeter": {M2: found["defaultperimeter allm2 metal2"][0], M3: found["defaultperimeter allm3 metal3"][0]},
        "sidewall": {layer: tuple(found[f"defaultsidewall allm{n} metal{n}"]) for layer, n in ((M2, 2), (M3, 3))},
        "m3_over_m2": found["defaultoverlap allm3 metal3 allm2 metal2"][0],
        "m3_edge_over_m2": found["defaultsideoverlap allm3 metal3 allm2 metal2"][0],
        "m2_edge_under_m3": found["defaultsideoverlap allm2 metal2 allm3 metal3"][0],
        "halo_um": found["sidehalo"][0],
    }


def netlist_total_f(name: str, net: str) -> float:
    caps, _ = wiring.read(FILES[name])
    return sum(caps[net.lower()].values())


def qb_top_shapes(ly: db.Layout, top: db.Cell) -> dict:
    """The top cell's own Metal2 and Metal3 joined to the QB track through Via2 or by touching."""
    own = {layer: db.Region(top.shapes(ly.layer(*layer))) for layer in (M2, M3, VIA2)}
    for region in own.values():
        region.merged_semantics = False             # keep the drawn boxes as drawn
    q = {M2: db.Region([p for p in own[M2].each() if p.bbox().center().y == QB_TRACK_Y_NM]), M3: db.Region()}
    assert q[M2].count() == 1, "no single Metal2 track at QB's y"
    while True:
        count = q[M2].count() + q[M3].count()
        vias = own[VIA2].interacting(q[M2]) + own[VIA2].interacting(q[M3])
        q = {layer: own[layer].interacting(q[layer] + vias) for layer in (M2, M3)}
        if q[M2].count() + q[M3].count() == count:
            return q


def boxes(region: db.Region) -> list[db.Box]:
    return [p.bbox() for p in region.decompose_trapezoids_to_region().each()]


def edge_terms(net: db.Region, around: db.Region, layer, c: dict) -> tuple[float, float]:
    """(sidewall, blocked fringe), aF, over the outline of `net`: along each edge its nearest shape of `around`
    (same layer) within the halo; another net's gives c*L/(s+offset); any blocks the fringe by
    1 - (2/pi) atan(m s), m = 0.02 x area coefficient (Magic ExtCouple.c extSideCommon, extRemoveSubcap)."""
    halo = round(c["halo_um"] * 1000)
    near_all = boxes(around)
    csw, offset = c["sidewall"][layer]
    mult = FRINGE_MULT_PER_UM * c["area"][layer]
    sidewall = blocked = 0.0
    for edge in net.edges().each():
        length = edge.length()
        ux, uy = edge.dx() / length, edge.dy() / length
        nx, ny = -uy, ux                             # left of a hull edge: outside (klayout hulls run clockwise)
        near = [b for b in near_all if b.overlaps(edge.bbox().enlarged(halo, halo))]
        steps = max(1, round(length / SAMPLE_NM))
        for k in range(steps):
            x = edge.p1.x + ux * length * (k + 0.5) / steps
            y = edge.p1.y + uy * length * (k + 0.5) / steps
            hit = None
            for b in near:
                if nx:
                    if not b.bottom < y < b.top:
                        continue
                    s = b.left - x if nx > 0 else x - b.right
                else:
                    if not b.left < x < b.right:
                        continue
                    s = b.bottom - y if ny > 0 else y - b.top
                if 0 < s <= halo and (hit is None or s < hit[0]):
                    hit = (s, b)
            if hit is None:
                continue
            s_um, dl_um = hit[0] / 1000, length / steps / 1000
            blocked += c["perimeter"][layer] * dl_um * (1 - 2 / math.pi * math.atan(mult * s_um))
            same_net = net.interacting(db.Region(hit[1])).count() > 0
            if not same_net:
                sidewall += csw * dl_um / (s_um + offset)
    return sidewall, blocked


def terms(net: dict, around: dict, c: dict) -> dict:
    """Magic's terms, aF, for QB's metal `net` (per layer) among `around`."""
    um2, um = 1e-6, 1e-3
    other = {layer: around[layer] - around[layer].interacting(net[layer]) for layer in (M2, M3)}
    area = (net[M3].area() * c["area"][M3] + net[M2].area() * c["area"][M2]) * um2
    area -= (net[M3] & net[M2]).area() * um2 * c["area"][M3]          # over its own Metal2: no substrate
    perimeter = (net[M3].perimeter() * c["perimeter"][M3] + net[M2].perimeter() * c["perimeter"][M2]) * um
    crossing = ((net[M3] & other[M2]).area() * um2 * (c["m3_over_m2"] - c["area"][M3])
                + (net[M3].edges() & other[M2]).length() * um * (c["m3_edge_over_m2"] - c["perimeter"][M3])
                + (other[M2].edges() & net[M3]).length() * um * c["m2_edge_under_m3"]
                + (net[M2] & other[M3]).area() * um2 * c["m3_over_m2"]
                + (net[M2].edges() & other[M3]).length() * um * c["m2_edge_under_m3"]
                + (other[M3].edges() & net[M2]).length() * um * c["m3_edge_over_m2"])
    sw2, bl2 = edge_terms(net[M2], around[M2], M2, c)
    sw3, bl3 = edge_terms(net[M3], around[M3], M3, c)
    return {"area": area, "perimeter": perimeter, "crossing": crossing, "sidewall": sw2 + sw3,
            "blocked": bl2 + bl3}


def qb_top_wiring_against_hand() -> int:
    """QB's wiring made at the top: the extracted netlists against Magic's coefficients times QB's measured metal.

    Extracted (signoff's pex netlists, fixtures):
      C(qb) in cwr_bandgap.spice                  460.5429 fF
      - C(QB) in cwr_npn_cc.spice                 453.8284 fF
      - C(R0_2) in cwr_rppd_array.spice             0.8964 fF
      = made at the top                             5.818 fF
    Per-cell totals differ where neighbours couple: in the top the npn_cc's QB pin faces the lane and the VSS
    lane, and R0_2 to net_268_27_125 is 0.23419 fF in the top, 0.22936 fF in cwr_rppd_array alone. The
    difference holds those changes too, so the hand figure takes every term as (QB's metal in the top, among all
    the top's metal) minus (the cells' QB metal among the cell's own metal).

    QB's top-level metal (GDS cwr_bandgap, top cell's own shapes joined to the track at y = 109.270 um, um):
      Metal2 track   x 269.725..277.715  y 109.120..109.420   7.990 x 0.300
      Metal2 stub    x 269.770..270.070  y 118.125..119.020   0.300 x 0.895 (0.200 of it over R0_2's pin)
      Metal3 lane    x 277.370..277.670  y  52.595..109.465   0.300 x 56.870
      Metal3 stub    x 276.320..277.715  y  52.640..52.940    1.395 x 0.300 (0.200 of it over QB's pin)
      Metal3 branch  x 269.770..270.070  y 109.075..118.515   0.300 x 9.440
    Coefficients ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, variants (), the style
    ngspice() that the extraction used): Metal2 area 18.180 aF/um^2, perimeter 34.798 aF/um, sidewall 40.981
    aF/um offset -0.033 um; Metal3 11.994, 31.352, 37.679 and -0.045; Metal3 over Metal2 67.225 aF/um^2, Metal3
    edge over Metal2 49.537 aF/um, Metal2 edge under Metal3 36.907 aF/um; sidehalo 8 um.

    Terms, aF (top minus cells):
      1 area      Metal3 20.1615 um^2 x 11.994 = 241.82; Metal2 2.6055 um^2 x 18.180 = 47.37;
                  Metal3 over QB's own Metal2 (three via landings) 0.297 um^2 x -11.994 = -3.56      285.6
      2 perimeter Metal3 135.01 um x 31.352 = 4232.8; Metal2 17.97 um x 34.798 = 625.3
                  (the 0.300 um of each pin's edge that a stub joins is no longer an edge)          4858.2
      3 crossings lane over the VSS track: 0.300 um^2 x (67.225 - 11.994) = 16.57, its edges 2.000 um x
                  (49.537 - 31.352) = 36.37, the track's edges under it 0.600 um x 36.907 = 22.14; the R1A_2
                  and R1B_2 branches (VSS) over QB's track: 0.180 um^2 x 67.225 = 12.10, QB's edges under them
                  1.200 um x 36.907 = 44.29, their edges over it 1.200 um x 49.537 = 59.44               190.9
      4 sidewall  c L / (s + offset) to the nearest other net within 8 um: track to the VSS track 7.990 um at
                  0.500 um 701.2; lane to the VSS lane 55.420 um at 0.950 um 2307.4 and 1.150 um at 3.380 um
                  13.0; lane to the R1A_2 branch 1.540 um at 0.300 um 227.6; stub end to the VSS lane 0.300
                  um at 0.905 um 13.1; branch to the R1B_2 branch 9.440 um at 5.300 um 67.7; branch top to
                  cwr_rppd_array's Metal3 0.300 um at 2.555 um 4.5; Metal2 stub to R1B_2's stub 0.698 um at
                  5.300 um 5.4; QB's pin (cwr_npn_cc) to the VSS lane 14.925 um at 2.100 um 273.7             3613.3
      5 blocked   the fringe to substrate that a neighbour (any net, QB too) takes: perimeter x L x
                  (1 - (2/pi) atan(m s)), m = 0.02 x area coefficient = 0.3636 (Metal2), 0.2399 (Metal3) per
                  um: track 246.2; lane right 1489.7 + 20.4, lane left to QB's pin 15.006 um at 0.850 um 410.2
                  and to R1A_2 46.1; QB's pin to the lane 14.965 um at 0.850 um 409.1 (+1.1) and to the VSS
                  lane 328.9; branch 125.7 + 6.1; stub ends 8.1 + 7.4                                       -3098.8
      hand = 285.6 + 4858.2 + 190.9 + 3613.3 - 3098.8 = 5849 aF = 5.849 fF; extracted 5.818 fF: +0.5%.
    Without term 5 (fringe kept whole beside neighbours) the hand figure is 8.948 fF, +54%.

    Terms 4 and 5 follow Magic's source (github.com/RTimothyEdwards/magic, read there; the installed magic is
    8.3.629): extract/ExtCouple.c extSideCommon (c L / (s + offset), nearest tile only) and extRemoveSubcap
    (blocked fraction), extract/ExtTech.c FRINGE_MULT = 0.02; m taken per um (the reading that the agreement
    supports). The sums above are this test's own, from the fixture GDS sampled every 10 nm along each edge.

    Tolerance 10%. Left out and not estimated: Magic's corner fringe, and its halo model's spreading of edge fringe
    onto lower metal instead of substrate; term 3 (3% of the total) is first-order. Found: +0.5%. 10% fails a
    factor of 2 either way, a lost sidewall term (the VSS lane's alone is 40% of the total) and a lost blocking
    term (53%).
    """
    c = magic_coefficients()
    extracted_ff = (netlist_total_f("cwr_bandgap.spice", "qb") - netlist_total_f("cwr_npn_cc.spice", "QB")
                    - netlist_total_f("cwr_rppd_array.spice", "R0_2")) * 1e15

    ly = db.Layout()
    ly.read(str(FILES["cwr_bandgap.gds"]))
    top = ly.cell("cwr_bandgap")
    q = qb_top_shapes(ly, top)
    drawn = {layer: sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in q[layer].each())
             for layer in (M2, M3)}
    expected_drawn = {M2: [(269725, 109120, 277715, 109420), (269770, 118125, 270070, 119020)],
                     M3: [(269770, 109075, 270070, 118515), (276320, 52640, 277715, 52940),
                          (277370, 52595, 277670, 109465)]}
    if drawn != expected_drawn:
        print(f"QB's top-level metal differs from the build this study was written on: {drawn}")
        return 1

    insts = {ly.cell(i.cell_index).name: i for i in top.each_inst()}
    touched = [name for name, i in insts.items()
               if (q[M2] + q[M3]).interacting(db.Region(ly.cell(i.cell_index).bbox().transformed(i.trans))).count()]
    if sorted(touched) != ["cwr_npn_cc", "cwr_rppd_array"]:
        print(f"QB's top-level metal touches {sorted(touched)}")
        return 1

    def flat(layer, names=None):
        if names is None:
            return db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()
        region = db.Region()
        for name in names:
            i = insts[name]
            region += db.Region(ly.cell(i.cell_index).begin_shapes_rec(ly.layer(*layer))).transformed(i.trans)
        return region.merged()

    in_top = {layer: flat(layer) for layer in (M2, M3)}
    in_cells = {layer: flat(layer, touched) for layer in (M2, M3)}
    at_top = terms({layer: in_top[layer].interacting(q[layer]) for layer in (M2, M3)}, in_top, c)
    alone = terms({layer: in_cells[layer].interacting(q[layer]) for layer in (M2, M3)}, in_cells, c)
    delta = {k: at_top[k] - alone[k] for k in at_top}
    written = {"area": 285.6, "perimeter": 4858.2, "crossing": 190.9, "sidewall": 3613.3, "blocked": 3098.8}
    for k, aF in written.items():
        if abs(delta[k] - aF) > 0.5:
            print(f"{k}: {delta[k]:.1f} aF measured, {aF} aF in the docstring")
            return 1
    hand_ff = (delta["area"] + delta["perimeter"] + delta["crossing"] + delta["sidewall"] - delta["blocked"]) / 1e3
    print(f"extracted {extracted_ff:.4f} fF, hand {hand_ff:.4f} fF, terms (aF) {delta}")
    print(f"hand {hand_ff:.3f} fF, extracted {extracted_ff:.3f} fF: {hand_ff / extracted_ff - 1:+.1%} "
          f"(tolerance {TOLERANCE:.0%})")
    return 0 if abs(hand_ff - extracted_ff) <= TOLERANCE * extracted_ff else 1


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        sys.exit(2)
    for key, arg in zip(("cwr_bandgap.gds", "cwr_bandgap.spice", "cwr_npn_cc.spice", "cwr_rppd_array.spice"),
                        sys.argv[1:]):
        FILES[key] = Path(arg)
    sys.exit(qb_top_wiring_against_hand())
