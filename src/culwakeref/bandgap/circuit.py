"""Parameters -> one device list per cell: instances, nets, sizes and placement.

The netlist, the GDS and the LEF are all written from this list, so schematic and layout agree by
construction. The list is plain data (JSON), because the layout writer runs inside KLayout's own Python.
"""
from culwakeref.bandgap.params import NPN_LE_UM, NPN_WE_UM, NpnCcParams, RppdArrayParams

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
