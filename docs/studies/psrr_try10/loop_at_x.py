"""Issue 13, try 10 (docs/benches.md, "Supply rejection"): a study record, not part of the flow.

The loop bench breaks net G, and a diode (MG) on G cannot be broken there; this probe breaks net X instead, in
the flat cwr_bandgap of build/views (every MOS gate on X moves to the probe's gate side; on the present circuit
that is MF's gate, and it gives the loop bench's figure at G). Then, with the loop opened at X and X held at
VDD - V_SG2 (V_SG2 from the closed loop's operating point, so X follows VDD exactly), it prints VREF per volt of VDD
at 100 Hz: what the path from X to VREF lets through by itself. From the project's root:

    PYTHONPATH=src build/venv/bin/python docs/studies/psrr_try10/loop_at_x.py CORNER VDD TEMP
"""
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from culwakeref import loopgain, ngspice, predict
from culwakeref.psrr_paths import flatten, read_views
from culwakeref.spec import load as load_spec

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def broken_cell(net: str) -> str:
    """cwr_bandgap flattened; net X becomes the probe's driving node G (G itself is renamed GG)."""
    text, _ = read_views(Path("build/views"))
    lines = []
    for d in flatten(text):
        nodes = [n.replace("/", "_") for n in d.nodes]
        nodes = ["GG" if n == "G" else ("G" if n == net else n) for n in nodes]
        if d.model in MOS and nodes[1] == "G":
            nodes[1] = "G_GATES"
        lines.append(" ".join([f"X{d.path.replace('/', '_')}", *nodes, d.model, *d.params]))
    return ".subckt cwr_bandgap_loop VDD VSS PD VREF G G_GATES\n" + "\n".join(lines) + "\n.ends\n"


def main(corner_name: str, vdd: float, temp: float) -> None:
    spec = load_spec(Path("specs/bandgap.toml"))
    corner = replace({c.name: c for c in spec.corners}[corner_name], vdd_v=vdd, temp_c=temp)
    _, vsized = read_views(Path("build/views"))
    work = Path(f"build/studies/psrr_try10/{corner_name}_{vdd:g}_{temp:g}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    cell = work / "cwr_bandgap_loop.spice"
    cell.write_text(broken_cell("X"))
    header = "\n".join(predict.header(corner, vdd, vsized))
    loop = ngspice.Deck("loop", loopgain.deck_text(header, cell), outputs=(loopgain.V_DATA, loopgain.I_DATA), seed=1)
    [r] = ngspice.run_batch([loop], work)
    f, a, b = loopgain.read_sweep(r.output(loopgain.V_DATA))
    _, c, d = loopgain.read_sweep(r.output(loopgain.I_DATA))
    t = loopgain.tian(a, b, c, d)
    m = loopgain.margin(f, t)
    k = int(np.argmin(abs(f - 1e4)))
    print(f"{corner_name}, {vdd:g} V, {temp:g} C, loop broken at X: pm {m['pm_deg']:.2f} deg, gain {m['gain_db']:.2f} dB, "
          f"crossing {m['f_0db_hz'] / 1e3:.1f} kHz, |T| at 10 kHz {20 * np.log10(abs(t[k])):.2f} dB")
    block = (f"Xdut VDD 0 PD VREF XD XG cwr_bandgap_loop\nVdd VDD 0 dc {{vdd}} ac 1\nVpd PD 0 0\nCload VREF 0 {{cload}}\n"
             f".include {cell}\n")
    closed = ngspice.Deck("closed", f"* closed loop op\n{header}\n{block}Vx XD XG 0\n.control\nop\n"
                          "let vsg2 = v(vdd) - v(xg)\nprint vsg2\n.endc\n.end\n", figures=("vsg2",), seed=1)
    [r] = ngspice.run_batch([closed], work)
    vsg2 = r.figures["vsg2"]
    opened = ngspice.Deck("open", f"* X held at VDD - V_SG2\n{header}\n{block}Vxg VDD XG dc {vsg2}\nVx XD XG 0\n"
                          ".control\nop\nac lin 1 100 100\nlet vref_re = real(v(vref))\nlet vref_im = imag(v(vref))\n"
                          "print vref_re vref_im\n.endc\n.end\n", figures=("vref_re", "vref_im"), seed=1)
    [r] = ngspice.run_batch([opened], work)
    z = complex(r.figures["vref_re"], r.figures["vref_im"])
    print(f"  X held at VDD - {vsg2:.4f} V: VREF per volt of VDD at 100 Hz {abs(z):.4f} ({20 * np.log10(abs(z)):.2f} dB)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: loop_at_x.py CORNER VDD TEMP")
    main(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]))
