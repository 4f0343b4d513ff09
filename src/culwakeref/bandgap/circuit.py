"""Parameters -> one device list per cell: instances, nets, sizes and placement.

The netlist, the GDS and the LEF are all written from this list, so schematic and layout agree by
construction. The list is plain data (JSON), because the layout writer runs inside KLayout's own Python.
"""
from culwakeref.bandgap.params import (NPN_LE_UM, NPN_WE_UM, AmpParams, BandgapParams, FoldedAmpParams, MirrorParams,
                                        Mos, NpnCcParams, PdParams, RppdArrayParams, StartupParams)
from culwakeref.errors import InputError

NPN_CC = "cwr_npn_cc"
RPPD_ARRAY = "cwr_rppd_array"


def npn_cc_devices(p: NpnCcParams) -> dict:
    """Units on a lattice of (3 site_cols + 2) x (3 site_rows + 2); the outer ring of it holds dummies.

    Site (sc, sr) with sc, sr in 0..2 is Q1 at (1, 1) and Q2 elsewhere. Every unit is diode-connected:
    collector and base on QA (Q1) or QB (Q2); a dummy has every terminal on VSS.
    """
    nx, ny = 3 * p.site_cols + 2, 3 * p.site_rows + 2
    devices = []
    counters = {"Q1": 0, "Q2": 0, "QD": 0}
    for row in range(ny):
        for col in range(nx):
            if col in (0, nx - 1) or row in (0, ny - 1):
                role, net = "QD", "VSS"
            else:
                site = ((col - 1) // p.site_cols, (row - 1) // p.site_rows)
                role, net = ("Q1", "QA") if site == (1, 1) else ("Q2", "QB")
            devices.append({
                "name": f"{role}_{counters[role]}",
                "role": role,
                "model": "npn13G2",
                "pins": {"c": net, "b": net, "e": "VSS", "bn": "VSS"},
                "params": {"Nx": 1, "le_um": NPN_LE_UM, "we_um": NPN_WE_UM},
                "grid": [col, row],
            })
            counters[role] += 1
    return {
        "cell": NPN_CC,
        "kit": p.kit,
        "ports": ["QA", "QB", "VSS"],
        "devices": devices,
        "layout": {
            "style": "npn_cc",
            "nx": nx, "ny": ny,
            "site_cols": p.site_cols, "site_rows": p.site_rows,
            "guard_gap_um": p.guard_gap_um, "guard_width_um": p.guard_width_um,
        },
    }


def interdigitate(counts: dict[str, int]) -> list[str]:
    """A mirror-symmetric order of units, so that every resistor's centroid is the array's centre.

    Half the units go into the first half, spread evenly (each position takes the resistor furthest
    behind its share); the second half mirrors it. At most one count may be odd: its extra unit
    takes the centre.
    """
    odd = [name for name, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise ValueError(f"counts {counts}: more than one odd count has no mirror-symmetric order")
    half = {name: n // 2 for name, n in counts.items()}
    total = sum(half.values())
    placed = {name: 0 for name in counts}
    order = []
    for i in range(total):
        # Deficit against an even spread; ties go to the earlier name, so the order is fixed.
        name = max(half, key=lambda n: (half[n] * (i + 1) / total - placed[n], -list(half).index(n)))
        order.append(name)
        placed[name] += 1
    return order + odd + order[::-1]


def rppd_array_devices(p: RppdArrayParams) -> dict:
    """Segments in one row at a fixed pitch: a dummy block, the interdigitated units, a dummy block.

    Each resistor's units are wired in series in order of position, alternately at the top and the
    bottom end; its first unit's bottom end is terminal 1 and its last unit's free end terminal 2.
    """
    order = ["RD"] * p.n_dummy + interdigitate(p.counts) + ["RD"] * p.n_dummy
    devices = []
    counters: dict[str, int] = {}
    for slot, res in enumerate(order):
        index = counters.get(res, 0)
        counters[res] = index + 1
        devices.append({
            "name": f"{res}_{index}",
            "role": res,
            "model": "rppd",
            "pins": {},  # filled below, once every unit's neighbours are known
            "params": {"w_um": p.w_um, "l_um": p.l_um},
            "slot": slot,
        })
    for res, n in p.counts.items():
        units = [d for d in devices if d["role"] == res]
        link = [f"{res}_n{j}" for j in range(n - 1)]  # link j joins unit j to unit j+1
        for j, d in enumerate(units):
            # Link j lies at the top end when j is even, at the bottom end when j is odd.
            if j % 2 == 0:
                top = link[j] if j < n - 1 else f"{res}_2"
                bottom = f"{res}_1" if j == 0 else link[j - 1]
            else:
                top = link[j - 1]
                bottom = link[j] if j < n - 1 else f"{res}_2"
            # rppd terminal 1 is the bottom end, terminal 2 the top end, as the PCell draws them.
            d["pins"] = {"1": bottom, "2": top, "bn": "VSS"}
    for d in devices:
        if d["role"] == "RD":
            d["pins"] = {"1": "VSS", "2": "VSS", "bn": "VSS"}
    ports = [f"{res}_{t}" for res in p.counts for t in (1, 2)] + ["VSS"]
    return {
        "cell": RPPD_ARRAY,
        "kit": p.kit,
        "ports": ports,
        "devices": devices,
        "layout": {
            "style": "rppd_array",
            "pitch_um": p.pitch_um,
            "guard_gap_um": p.guard_gap_um, "guard_width_um": p.guard_width_um,
        },
    }


# --- the rest of the block: schematic cells (no layout yet) and the top ---

MIRROR, AMP, STARTUP, PD, TOP = "cwr_mirror", "cwr_amp", "cwr_startup", "cwr_pd", "cwr_bandgap"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def _mos(name: str, model: str, d: str, g: str, s: str, b: str, size: Mos, m: int | None = None) -> dict:
    return {"name": name, "role": name, "model": model, "pins": {"d": d, "g": g, "s": s, "b": b},
            "params": {"w_um": size.w_um, "l_um": size.l_um, "m": size.m if m is None else m}}


def _cell(cell: str, kit: str, ports: list[str], devices: list[dict]) -> dict:
    return {"cell": cell, "kit": kit, "ports": ports, "devices": devices, "layout": {"style": "none"}}


def mirror_devices(p: MirrorParams) -> dict:
    """M1 -> A, M2 -> B, M3 -> VREF, all from one PMOS unit; m_core units each in one common-centroid row.

    Row (layout.rows, one name a unit, bottom to top): a dummy, the units in a mirror-symmetric order
    (interdigitate), a dummy; every device's centroid is the row's centre. A dummy is an off PMOS unit with
    every terminal on VDD.
    """
    u = p.unit
    if p.m_core % 2:
        raise InputError(f"m_core = {p.m_core}: three devices take a mirror-symmetric row only with an even count")
    devices = [_mos("M1", PMOS, "A", "G", "VDD", "VDD", u, p.m_core),
               _mos("M2", PMOS, "B", "G", "VDD", "VDD", u, p.m_core),
               _mos("M3", PMOS, "VREF", "G", "VDD", "VDD", u, p.m_core)]
    dummies = [_mos(f"MD_{i}", PMOS, "VDD", "VDD", "VDD", "VDD", u, 1) for i in range(2)]
    for d in dummies:
        d["role"] = "MD"
    order = ["MD_0"] + interdigitate({d["name"]: p.m_core for d in devices}) + ["MD_1"]
    cell = _cell(MIRROR, p.kit, ["VDD", "G", "A", "B", "VREF"], devices + dummies)
    cell["layout"] = {"style": "mirror", "rows": [{"order": order}]}
    return cell


def _rppd_chain(name: str, a: str, b: str, n: int, w_um: float, l_um: float) -> list[dict]:
    """n rppd units in series from net a to net b; the links are NAME_n0, NAME_n1, ..."""
    nets = [a] + [f"{name}_n{j}" for j in range(n - 1)] + [b]
    return [{"name": f"{name}_{j}", "role": name, "model": "rppd",
             "pins": {"1": nets[j], "2": nets[j + 1], "bn": "VSS"},
             "params": {"w_um": w_um, "l_um": l_um}} for j in range(n)]


def _cmim(name: str, plus: str, minus: str, w_um: float, l_um: float) -> dict:
    return {"name": name, "role": name, "model": "cap_cmim", "pins": {"PLUS": plus, "MINUS": minus},
            "params": {"w_um": w_um, "l_um": l_um}}


AMP_SPLIT = 2        # the pair, the loads and the followers: each device drawn as 2 units (ABBA in its row)
AMP_RES_ROWS = 3     # rows of the amplifier's rppd array; the MIM capacitors sit over it


def _unit(name: str, w_um: float, l_um: float, split: int) -> dict:
    """The drawn unit of a device split into `split` units a device: w / split, the same l (W.L.m unchanged)."""
    w_nm = w_um * 1000 / split
    if abs(w_nm - round(w_nm / 5) * 5) > 1e-6:
        raise InputError(f"{name}: w = {w_um:g} um in {split} units is off the kit's 5 nm grid")
    return {"w_um": round(w_nm / 1000, 4), "l_um": l_um}


def _dummy(name: str, model: str, rail: str, unit: dict) -> dict:
    """An off MOS unit with every terminal on one rail."""
    return {"name": name, "role": "MD", "model": model, "pins": {"d": rail, "g": rail, "s": rail, "b": rail},
            "params": {"w_um": unit["w_um"], "l_um": unit["l_um"], "m": 1}}


def serpentine(chains: list[list[str]], n_rows: int) -> tuple[list[dict], list[str]]:
    """Series chains of rppd units in n_rows rows, a dummy segment at each end of every row.

    The chains run one after another, left to right in even rows and right to left in odd rows, so that a chain
    that leaves a row enters the next one in the same slot. Consecutive units of a chain are drawn alternately
    upright (terminal 1 at the bottom) and flipped, so that each link joins two neighbouring ends: along a row,
    or across the gap to the next row, where a row is closed only on a unit whose terminal 2 is at its top.
    Returns the rows (bottom to top: order of names left to right, dummies included, and the slot of the first)
    and the names of the flipped units.
    """
    units = [(name, i == 0) for chain in chains for i, name in enumerate(chain)]
    target = -(-len(units) // n_rows)
    rows: list[list[str]] = [[]]
    flipped: list[str] = []
    flip = False
    for k, (name, starts) in enumerate(units):
        # A chain's first unit, and a unit that enters a row from the one below, stand upright.
        flip = False if starts or not rows[-1] else not flip
        rows[-1].append(name)
        if flip:
            flipped.append(name)
        following = units[k + 1] if k + 1 < len(units) else None
        if following is not None and len(rows) < n_rows and len(rows[-1]) >= target and (following[1] or not flip):
            rows.append([])
    placed = []
    slot = 1
    for r, row in enumerate(rows):
        # Even rows run right from the slot where the row below ended, odd rows left.
        first = slot if r % 2 == 0 else slot - len(row) + 1
        order = row if r % 2 == 0 else row[::-1]
        placed.append({"first_slot": first - 1, "order": order})
        slot = first + len(row) - 1 if r % 2 == 0 else first
    shift = -min(p["first_slot"] for p in placed)
    dummies = 0
    out = []
    for p in placed:
        order = [f"RD_{dummies}"] + p["order"] + [f"RD_{dummies + 1}"]
        dummies += 2
        out.append({"first_slot": p["first_slot"] + shift, "order": order})
    return out, flipped


def amp_devices(p: AmpParams) -> dict:
    """Pair: MIA (gate A) drives X, MIB (gate B) drives D. Loads MLD, MLX share gate M = D - V_GS(MF2).

    MF follows X onto G. Loop sense: B above A raises X and G, which lowers the core's current. The bias diode
    MNB takes its current from VDD through MPB (on while PD is low) and R_B.

    Layout (layout.rows, one name a unit, bottom to top; layout.units, each device's drawn unit): the pair, the
    loads and the followers each in one row of AMP_SPLIT units a device in a mirror-symmetric order (ABBA), a
    dummy at each end; the NMOS bias units in two such rows; MPB alone. R_B, R_X and R_Z in AMP_RES_ROWS rows
    (serpentine), a dummy segment at each end of every row. Dummies (MD: off, every terminal on the rail; RD:
    both ends and the bulk on VSS) are in the netlist; the sized devices' lines are unchanged.
    """
    n = p.nmos_unit
    devices = [_mos("MPB", PMOS, "RBT", "PD", "VDD", "VDD", p.bias_switch)]
    devices += _rppd_chain("RB", "RBT", "NB", p.n_rb, p.res_w_um, p.res_l_um)
    devices += [_mos("MNB", NMOS, "NB", "NB", "VSS", "VSS", n, p.m_diode),
                _mos("MNT", NMOS, "T", "NB", "VSS", "VSS", n, p.m_tail),
                _mos("MIA", NMOS, "X", "A", "T", "VSS", p.pair),
                _mos("MIB", NMOS, "D", "B", "T", "VSS", p.pair),
                _mos("MLD", PMOS, "D", "M", "VDD", "VDD", p.load),
                _mos("MLX", PMOS, "X", "M", "VDD", "VDD", p.load),
                _mos("MF2", NMOS, "VDD", "D", "M", "VSS", p.follower),
                _mos("MNSM", NMOS, "M", "NB", "VSS", "VSS", n, p.m_sink),
                _mos("MF", NMOS, "VDD", "X", "G", "VSS", p.follower),
                _mos("MNSG", NMOS, "G", "NB", "VSS", "VSS", n, p.m_sink)]
    devices += _rppd_chain("RX", "X", "XC", p.n_rx, p.res_w_um, p.res_l_um)
    devices.append(_cmim("CX", "XC", "VDD", p.cc_w_um, p.cc_l_um))
    devices.append(_cmim("CD", "D", "DZ", p.cd_w_um, p.cd_l_um))
    devices += _rppd_chain("RZ", "DZ", "VDD", p.n_rz, p.res_w_um, p.res_l_um)

    units, count = {}, {}
    for d in devices:
        if d["model"] in (NMOS, PMOS):
            split = AMP_SPLIT if d["name"] in ("MIA", "MIB", "MLD", "MLX", "MF", "MF2") else 1
            units[d["name"]] = _unit(d["name"], d["params"]["w_um"], d["params"]["l_um"], split)
            count[d["name"]] = d["params"]["m"] * split
    # The bias units in two rows: MNB with half of each sink, MNT with the other half.
    half = count["MNSM"] // 2
    groups = [("pair", "MDP", NMOS, "VSS", {"MIA": count["MIA"], "MIB": count["MIB"]}),
              ("loads", "MDL", PMOS, "VDD", {"MLD": count["MLD"], "MLX": count["MLX"]}),
              ("followers", "MDF", NMOS, "VSS", {"MF": count["MF"], "MF2": count["MF2"]}),
              ("bias_a", "MDBA", NMOS, "VSS", {"MNB": count["MNB"], "MNSM": half, "MNSG": count["MNSG"] // 2}),
              ("bias_b", "MDBB", NMOS, "VSS", {"MNT": count["MNT"], "MNSM": count["MNSM"] - half,
                                               "MNSG": count["MNSG"] - count["MNSG"] // 2})]
    rows = [{"name": "bias_switch", "order": ["MPB"]}]
    dummies = []
    for row, prefix, model, rail, counts in groups:
        try:
            inner = interdigitate(counts)
        except ValueError as exc:
            raise InputError(f"cwr_amp row {row}: {exc}") from None
        unit = units[next(iter(counts))]
        ends = [f"{prefix}_{i}" for i in range(2)]
        for name in ends:
            dummies.append(_dummy(name, model, rail, unit))
            units[name] = dict(unit)
        rows.append({"name": row, "order": [ends[0]] + inner + [ends[1]]})
    chains = [[d["name"] for d in devices if d["role"] == chain] for chain in ("RB", "RX", "RZ")]
    res_rows, flipped = serpentine(chains, AMP_RES_ROWS)
    res_dummies = [{"name": name, "role": "RD", "model": "rppd", "pins": {"1": "VSS", "2": "VSS", "bn": "VSS"},
                    "params": {"w_um": p.res_w_um, "l_um": p.res_l_um}}
                   for row in res_rows for name in (row["order"][0], row["order"][-1])]
    cell = _cell(AMP, p.kit, ["VDD", "VSS", "A", "B", "G", "NB", "X", "D", "M", "PD"],
                 devices + dummies + res_dummies)
    cell["layout"] = {"style": "amp", "units": units, "rows": rows, "res_rows": res_rows, "res_flipped": flipped}
    return cell


REPLICAS_A_ROW = 4   # replicas in one row of cwr_startup's array at most: the sizing's 8 take 2 rows of 4


def startup_devices(p: StartupParams) -> dict:
    """The start-up circuit (_startup_circuit) and its placement.

    The replicas QR stand in rows of at most REPLICAS_A_ROW, balanced, with a dummy npn13G2 (QD, every terminal
    on VSS, the replicas' size) at each end of every row: each npn13G2 carries its place as 'grid' [col, row].
    MOS rows (layout.rows, bottom to top), one each in its own ring: the NMOS, then the PMOS, in list order.
    """
    cell = _startup_circuit(p)
    replicas = [d for d in cell["devices"] if d["role"] == "QR"]
    n_rows = -(-len(replicas) // REPLICAS_A_ROW)
    dummies = []
    first = 0
    for row in range(n_rows):
        n = len(replicas) // n_rows + (row < len(replicas) % n_rows)
        ends = [{"name": f"QD_{len(dummies) + i}", "role": "QD", "model": "npn13G2",
                 "pins": {"c": "VSS", "b": "VSS", "e": "VSS", "bn": "VSS"},
                 "params": dict(replicas[0]["params"])} for i in range(2)]
        for col, d in enumerate([ends[0]] + replicas[first:first + n] + [ends[1]]):
            d["grid"] = [col, row]
        dummies += ends
        first += n
    cell["devices"] += dummies
    cell["layout"] = {"style": "startup",
                      "rows": [{"order": [d["name"] for d in cell["devices"] if d["model"] == model]}
                               for model in (NMOS, PMOS)]}
    return cell


def _startup_circuit(p: StartupParams) -> dict:
    """Replicas QR (base A) pull S low through MSC once Q1 conducts; until then the stack holds S high and
    MSU, the start-up device, sources current into A. In power-down MSPD opens the stack."""
    devices = [{"name": f"QR_{i}", "role": "QR", "model": "npn13G2",
                "pins": {"c": "SC", "b": "A", "e": "VSS", "bn": "VSS"},
                "params": {"Nx": 1, "le_um": NPN_LE_UM, "we_um": NPN_WE_UM}} for i in range(p.n_replica)]
    devices.append(_mos("MSC", NMOS, "S", "A", "SC", "VSS", p.cascode))
    nodes = ["VDD"] + [f"SP{i}" for i in range(1, p.n_pullup + 1)]
    for i in range(p.n_pullup):
        devices.append(_mos(f"MSP{i + 1}", PMOS, nodes[i + 1], "VREF", nodes[i], "VDD", p.pullup))
    devices.append(_mos("MSPD", PMOS, "S", "PD", nodes[-1], "VDD", p.pd_series))
    devices.append(_mos("MSU", NMOS, "VDD", "S", "A", "VSS", p.inject))
    return _cell(STARTUP, p.kit, ["VDD", "VSS", "A", "VREF", "PD", "S"], devices)


def pd_devices(p: PdParams) -> dict:
    """PD high: G, M, X and D to VDD; A, B, NB and S to VSS. No switch on VREF (RR4)."""
    devices = [_mos("MPI", PMOS, "PDB", "PD", "VDD", "VDD", p.inv_p),
               _mos("MNI", NMOS, "PDB", "PD", "VSS", "VSS", p.inv_n),
               _mos("MPG", PMOS, "G", "PDB", "VDD", "VDD", p.g_switch),
               _mos("MPM", PMOS, "M", "PDB", "VDD", "VDD", p.p_switch),
               _mos("MPX", PMOS, "X", "PDB", "VDD", "VDD", p.core_switch),
               _mos("MPD", PMOS, "D", "PDB", "VDD", "VDD", p.core_switch),
               _mos("MNA", NMOS, "A", "PD", "VSS", "VSS", p.core_switch),
               _mos("MNB", NMOS, "B", "PD", "VSS", "VSS", p.core_switch),
               _mos("MNNB", NMOS, "NB", "PD", "VSS", "VSS", p.n_switch),
               _mos("MNS", NMOS, "S", "PD", "VSS", "VSS", p.n_switch)]
    cell = _cell(PD, p.kit, ["VDD", "VSS", "PD", "G", "M", "D", "X", "A", "B", "NB", "S"], devices)
    # Rows, bottom to top: the NMOS switches, the PMOS ones; the inverter's pair meets where the rows do.
    nmos = [d["name"] for d in devices if d["model"] == NMOS for _ in range(d["params"]["m"])]
    pmos = [d["name"] for d in devices if d["model"] == PMOS for _ in range(d["params"]["m"])]
    cell["layout"] = {"style": "pd", "rows": [{"order": nmos[::-1]}, {"order": pmos}]}
    return cell


def _instance(name: str, cell: dict, nets: dict[str, str]) -> dict:
    return {"name": name, "role": name, "model": cell["cell"], "pins": {port: nets.get(port, port) for port in cell["ports"]},
            "params": {}}


def _top_cell(p: BandgapParams, cells: dict[str, dict]) -> dict:
    """cwr_bandgap's device list: one instance of each cell, every port on the net of its own name but the core's
    resistor and HBT terminals; no layout (the caller adds it)."""
    top = [_instance("MIR", cells[MIRROR], {}),
           _instance("Q", cells[NPN_CC], {"QA": "A", "QB": "QB"}),
           _instance("R", cells[RPPD_ARRAY], {"R0_1": "B", "R0_2": "QB", "R1A_1": "A", "R1A_2": "VSS",
                                               "R1B_1": "B", "R1B_2": "VSS", "R3_1": "VREF", "R3_2": "VSS"}),
           _instance("AMP", cells[AMP], {}),
           _instance("SU", cells[STARTUP], {}),
           _instance("PD", cells[PD], {})]
    cell = _cell(TOP, p.npn.kit, ["VDD", "VSS", "PD", "VREF"], top)
    cell["vref_v"] = p.vref_v
    return cell


def bandgap_devices(p: BandgapParams) -> dict[str, dict]:
    """Every cell's device list, the top's last: its devices are instances of the others."""
    if p.amp_topology == "folded":
        return folded_bandgap_devices(p)
    cells = {NPN_CC: npn_cc_devices(p.npn), RPPD_ARRAY: rppd_array_devices(p.rppd),
             MIRROR: mirror_devices(p.mirror), AMP: amp_devices(p.amp),
             STARTUP: startup_devices(p.startup), PD: pd_devices(p.pd)}
    cells[TOP] = _top_cell(p, cells)
    cells[TOP]["layout"] = {"style": "top", **TOP_PLACEMENT,
                            "cells": {c: cells[c] for c in (NPN_CC, RPPD_ARRAY, MIRROR, AMP, STARTUP, PD)}}
    return cells


# cwr_bandgap's placement round one routing channel (bandgap/layout/top.py): instances left to right above and
# below it; the channel's tracks from the top, where the vertical constraints leave a choice. The amplifier's
# nets (X, D, M, NB, G) lie above VDD, A and B side by side below it, then VREF and QB; VSS, wide, between them and
# the switching nets S and PD (architecture, section 2).
TOP_PLACEMENT = {
    "above": ["AMP", "R"],
    "below": ["SU", "PD", "MIR", "Q"],
    "order": ["X", "D", "M", "NB", "G", "VDD", "A", "B", "VREF", "QB", "VSS", "S", "PD"],
    "pairs": [["A", "B"]],
    "wide": ["VDD", "VSS"],
}


# Every device of cwr_bandgap with a terminal on VDD, in groups of VDD connections (culwakeref.psrr_paths splits
# VREF's response to VDD by them). A path is the instance names inside cwr_bandgap, without 'X', joined by '/'.
VDD_GROUPS: dict[str, tuple[str, ...]] = {
    "mirror": ("MIR/M1", "MIR/M2", "MIR/M3", "MIR/MD_0", "MIR/MD_1"),
    "rc_x_d": ("AMP/CX", "AMP/RZ_3"),
    "loads": ("AMP/MLD", "AMP/MLX", "AMP/MDL_0", "AMP/MDL_1"),
    "bias": ("AMP/MPB",),
    "followers": ("AMP/MF", "AMP/MF2"),
    "startup": ("SU/MSP1", "SU/MSP2", "SU/MSP3", "SU/MSP4", "SU/MSPD", "SU/MSU"),
    "power_down": ("PD/MPI", "PD/MPG", "PD/MPM", "PD/MPX", "PD/MPD"),
}


# --- the second topology (issue 20): the amplifier's output is G itself; schematic only, no layout yet ---

def folded_mirror_devices(p: MirrorParams, a: FoldedAmpParams) -> dict:
    """cwr_mirror with every PMOS whose gate is on G: M1, M2, M3 (mirror_devices), M4 (a.m_bias units into NB), the
    fold sources MPFA (into FA) and MPFB (into FB), and MPCN (into CN). G then reaches gates only in this cell, and
    drains only in the others, where the loop bench breaks it."""
    cell = mirror_devices(p)
    cell["devices"] += [_mos("M4", PMOS, "NB", "G", "VDD", "VDD", p.unit, a.m_bias),
                        _mos("MPFA", PMOS, "FA", "G", "VDD", "VDD", a.fold),
                        _mos("MPFB", PMOS, "FB", "G", "VDD", "VDD", a.fold),
                        _mos("MPCN", PMOS, "CN", "G", "VDD", "VDD", a.cn_feed)]
    cell["ports"] = ["VDD", "G", "A", "B", "VREF", "NB", "FA", "FB", "CN"]
    cell["layout"] = {"style": "none"}
    cell["about"] = "M1, M2, M3 from one PMOS unit, M4 into NB, the fold sources and CN's feed: every gate on G"
    return cell


def folded_amp_devices(p: FoldedAmpParams) -> dict:
    """FoldedAmpParams' cwr_amp: the pair, the cascodes, the NMOS cascoded mirror onto G and the bias diodes."""
    n = p.nmos_unit
    devices = [_mos("MNB", NMOS, "NB", "NB", "VSS", "VSS", n, p.m_nb),
               _mos("MNT", NMOS, "T", "NB", "VSS", "VSS", n, p.m_tail),
               _mos("MNCP", NMOS, "CP", "NB", "VSS", "VSS", n, p.m_cp_feed),
               _mos("MIA", NMOS, "FA", "A", "T", "VSS", p.pair),
               _mos("MIB", NMOS, "FB", "B", "T", "VSS", p.pair),
               _mos("MPCD", PMOS, "CP", "CP", "VDD", "VDD", p.cp_diode),
               _mos("MPCA", PMOS, "G", "CP", "FA", "VDD", p.pcas),
               _mos("MPCB", PMOS, "N", "CP", "FB", "VDD", p.pcas),
               _mos("MNCD", NMOS, "CN", "CN", "VSS", "VSS", p.cn_diode),
               _mos("MNCA", NMOS, "G", "CN", "NG", "VSS", p.ncas),
               _mos("MNCB", NMOS, "N", "CN", "NN", "VSS", p.ncas),
               _mos("MNMA", NMOS, "NG", "N", "VSS", "VSS", p.nmirror),
               _mos("MNMB", NMOS, "NN", "N", "VSS", "VSS", p.nmirror)]
    if p.cg_side_um:
        devices.append(_cmim("CG", "G", "VDD", p.cg_side_um, p.cg_side_um))
    cell = _cell(AMP, p.kit, FOLDED_AMP_PORTS, devices)
    cell["about"] = ("error amplifier, folded: NMOS pair, PMOS cascodes, NMOS cascoded mirror, output G; "
                     "bias copied from the core")
    return cell


FOLDED_AMP_PORTS = ["VDD", "VSS", "A", "B", "G", "NB", "FA", "FB", "CP", "CN", "N", "NN", "NG", "T"]


def folded_startup_devices(p: StartupParams) -> dict:
    """cwr_startup for the folded amplifier: the replicas and the stack as _startup_circuit, and in place of MSU the
    start-up device MSG, n_pulldown NMOS in series from G to VSS with their gates on S: while the core is at zero
    the amplifier has no bias, so the start-up pulls G itself down until Q1 conducts."""
    cell = _startup_circuit(p)
    cell["devices"] = [d for d in cell["devices"] if d["name"] != "MSU"]
    nodes = ["G"] + [f"GS{i}" for i in range(1, p.n_pulldown)] + ["VSS"]
    cell["devices"] += [_mos(f"MSG{i}", NMOS, nodes[i], "S", nodes[i + 1], "VSS", p.pulldown)
                        for i in range(p.n_pulldown)]
    cell["ports"] = ["VDD", "VSS", "A", "G", "VREF", "PD", "S"]
    cell["about"] = "start-up: npn13G2 replicas on A sense Q1's conduction; until then MSG pulls G to VSS"
    return cell


def folded_pd_devices(p: PdParams) -> dict:
    """PD high: G, CP, FA and FB to VDD (PMOS, gate PDB); A, B, NB, CN, N, NN, NG, T and S to VSS (NMOS, gate PD).
    Every node of the folded amplifier is then held by an on device (architecture, section 1; DR6: no PMOS diode node
    is grounded: CP goes to VDD, and NB, CN and N are NMOS gates). No switch on VREF (RR4)."""
    devices = [_mos("MPI", PMOS, "PDB", "PD", "VDD", "VDD", p.inv_p),
               _mos("MNI", NMOS, "PDB", "PD", "VSS", "VSS", p.inv_n),
               _mos("MPG", PMOS, "G", "PDB", "VDD", "VDD", p.g_switch)]
    devices += [_mos(f"MP{node}", PMOS, node, "PDB", "VDD", "VDD", p.p_switch) for node in ("CP", "FA", "FB")]
    devices += [_mos(f"MN{node}", NMOS, node, "PD", "VSS", "VSS", p.core_switch) for node in ("A", "B")]
    devices += [_mos(f"MN{node}", NMOS, node, "PD", "VSS", "VSS", p.n_switch)
                for node in ("NB", "CN", "NN", "NG", "T", "S")]
    # N, the NMOS mirror's gate, through two long switches in series: N's leakage while active is not mirrored back
    # (NN's and NG's cancel), and at ff_bcs, 85 C one 0.15 / 1 um switch there moved the box TC by about 32 ppm/C
    # (docs/benches.md, issue 20).
    devices += [_mos("MNN0", NMOS, "N", "PD", "NS", "VSS", p.core_switch),
                _mos("MNN1", NMOS, "NS", "PD", "VSS", "VSS", p.core_switch)]
    cell = _cell(PD, p.kit, ["VDD", "VSS", "PD", "G", "A", "B", "S", "NB", "CP", "CN", "N", "NN", "NG", "T", "FA", "FB"],
                 devices)
    cell["about"] = "power-down, folded amplifier: G, CP, FA, FB to VDD; A, B, NB, CN, N, NN, NG, T, S to VSS"
    return cell


def folded_bandgap_devices(p: BandgapParams) -> dict[str, dict]:
    """The block with the folded amplifier: the core's cells as bandgap_devices draws them, cwr_mirror, cwr_amp,
    cwr_startup and cwr_pd of the second topology. Those four and the top have no layout yet (style "none")."""
    cells = {NPN_CC: npn_cc_devices(p.npn), RPPD_ARRAY: rppd_array_devices(p.rppd),
             MIRROR: folded_mirror_devices(p.mirror, p.folded), AMP: folded_amp_devices(p.folded),
             STARTUP: folded_startup_devices(p.startup), PD: folded_pd_devices(p.pd)}
    cells[STARTUP]["layout"] = {"style": "none"}
    cells[TOP] = _top_cell(p, cells)
    cells[TOP]["about"] = "current-mode (Banba) bandgap, folded amplifier whose output is G (no layout yet)"
    return cells


# Every device of the folded block with a terminal on VDD, grouped as VDD_GROUPS (culwakeref.psrr_paths).
FOLDED_VDD_GROUPS: dict[str, tuple[str, ...]] = {
    "mirror": ("MIR/M1", "MIR/M2", "MIR/M3", "MIR/MD_0", "MIR/MD_1"),
    "bias": ("MIR/M4", "MIR/MPCN", "AMP/MPCD"),
    "fold": ("MIR/MPFA", "MIR/MPFB"),
    "cascodes": ("AMP/MPCA", "AMP/MPCB"),
    "startup": ("SU/MSP1", "SU/MSP2", "SU/MSP3", "SU/MSP4", "SU/MSPD"),
    "power_down": ("PD/MPI", "PD/MPG", "PD/MPCP", "PD/MPFA", "PD/MPFB"),
}
