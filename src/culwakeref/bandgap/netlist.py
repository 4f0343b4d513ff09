"""Device list -> SPICE subcircuit, through one jinja2 template (templates/subckt.spice.j2)."""
from collections import Counter
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parents[3] / "templates"

# Terminal order of the kit's subcircuits (sg13g2_hbt_mod.lib, resistors_mod.lib).
PIN_ORDER = {"npn13G2": ("c", "b", "e", "bn"), "rppd": ("1", "2", "bn")}

ABOUT = {
    "cwr_npn_cc": "Q1:Q2 = 1:8 npn13G2 in a 3x3 common centroid, dummy ring, p+ guard ring",
    "cwr_rppd_array": "R0, R1a, R1b, R3 from one unit rppd segment, interdigitated, dummies at both ends",
}


def _um(value: float) -> str:
    return f"{value:g}u"


def _spice_params(device: dict) -> str:
    p = device["params"]
    if device["model"] == "npn13G2":
        return f"Nx={p['Nx']} le={_um(p['le_um'])} we={_um(p['we_um'])}"
    if device["model"] == "rppd":
        return f"w={_um(p['w_um'])} l={_um(p['l_um'])}"
    raise ValueError(f"no SPICE form for model {device['model']}")


def subckt(devices: dict, source: str) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    roles = Counter(d["role"] for d in devices["devices"])
    rows = [{"name": d["name"], "model": d["model"],
             "nets": [d["pins"][t] for t in PIN_ORDER[d["model"]]],
             "params": _spice_params(d)} for d in devices["devices"]]
    return env.get_template("subckt.spice.j2").render(
        cell=devices["cell"], kit=devices["kit"], about=ABOUT[devices["cell"]], source=source,
        counts=", ".join(f"{n} {r}" for r, n in sorted(roles.items())),
        ports=devices["ports"], devices=rows)
