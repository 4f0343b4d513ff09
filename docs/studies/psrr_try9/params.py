"""Issue 13, try 9: writes build/sizing/try9.json, the sized block (build/sizing/bandgap.json, `make size`) with
try 9's amplifier, mirror, power-down and start-up parameters (docs/benches.md, "Supply rejection"). A study
record, not part of the flow: run from the project's root after `git apply docs/studies/psrr_try9/generator.patch`
in a scratch copy, then `culwakeref views --params build/sizing/try9.json --cell cwr_mirror --cell cwr_amp
--cell cwr_startup --cell cwr_pd --cell cwr_bandgap`.
"""
import json
from pathlib import Path


def mos(w_um: float, l_um: float, m: int = 1) -> dict:
    return {"w_um": w_um, "l_um": l_um, "m": m}


sized = json.loads(Path("build/sizing/bandgap.json").read_text())
amp = {"kit": "ihp-sg13g2", "nmos_unit": mos(4.0, 5.0), "m_diode": 3, "m_tail": 2, "m_pbias": 2,
       "pair": mos(19.5, 40.0), "top": mos(6.0, 40.0), "cascode": mos(12.0, 2.0), "bottom": mos(4.0, 20.0),
       "sink_g": mos(4.0, 5.0, 3), "res_w_um": 0.5, "res_l_um": 26.0, "n_rx": 10, "cc_w_um": 54.0, "cc_l_um": 54.0}
startup = {k: v for k, v in sized["startup"].items() if k != "inject"} | {"pull_down": mos(0.3, 20.0)}
params = sized | {"amp": amp, "mirror": sized["mirror"] | {"m_diode": 4, "m_bias": 1}, "startup": startup}
Path("build/sizing/try9.json").write_text(json.dumps(params, indent=1) + "\n")
print("build/sizing/try9.json")
