"""Issue 20 (docs/benches.md, run SENS-20): a study record, not part of the flow.

dVREF per mV of V_th shift of each MOS in cwr_amp and cwr_mirror (a 1 mV source in series with its gate), at tt,
1.2 V, 27 C, times the kit's Pelgrom sigma of that device (A_VT 3.9 mV um NMOS, 2.2 mV um PMOS, kit-notes): each
device's share of sigma(VREF)/VREF. From the project's root, on views built with `culwakeref views --amp folded
--build DIR --params build/sizing/bandgap.json`:

    PYTHONPATH=src build/venv/bin/python docs/studies/psrr_issue20/vth_sensitivity.py DIR/views
"""
import sys, re, math, shutil
from dataclasses import replace
from pathlib import Path
from culwakeref import ngspice, predict
from culwakeref.spec import load as load_spec
import concurrent.futures as cf
ROOT = Path.cwd(); V = Path(sys.argv[1]).resolve()
spec = load_spec(ROOT / "specs/bandgap.toml"); corner = {c.name: c for c in spec.corners}["tt"]
vs = float(re.search(r"vref_sized_v\s*=\s*([0-9.]+)", (V / "cwr_bandgap_sized.spice").read_text()).group(1))
AVT = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
devs = []
for cell in ("cwr_amp", "cwr_mirror"):
    for line in (V / f"{cell}.spice").read_text().splitlines():
        m = re.match(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_\wmos) w=([\d.]+)u l=([\d.]+)u m=(\d+)", line)
        if m and not m.group(1).startswith("MD"):
            devs.append((cell, m.group(1), m.group(3), m.group(6), float(m.group(7)), float(m.group(8)), int(m.group(9))))
def deck(target):
    head = "\n".join(predict.header(corner, 1.2, vs))
    cells = []
    for n in predict.CELLS:
        text = (V / f"{n}.spice").read_text()
        if target and n == target[0]:
            lines = []
            for line in text.splitlines():
                if line.startswith(f"X{target[1]} "):
                    parts = line.split(); parts[2] = "GINJ_"; line = " ".join(parts) + f"\nVinj GINJ_ {target[2]} 1m"
                lines.append(line)
            text = "\n".join(lines) + "\n"
        cells.append(text)
    return (f"* sens\n{head}\n" + "".join(cells) + "Xdut VDD 0 PD VREF cwr_bandgap\nVdd VDD 0 {vdd}\nVpd PD 0 0\nCload VREF 0 {cload}\n"
            ".control\n" + ngspice.NO_TRANSIENT_OP + "\nop\nlet vref = v(vref)\nprint vref\n.endc\n.end\n")
work = ROOT / "build" / "studies" / "psrr_issue20" / "vth_sensitivity" / V.parent.name; shutil.rmtree(work, ignore_errors=True)
decks = [ngspice.Deck("base", deck(None), figures=("vref",))] + [ngspice.Deck(f"{d[0]}_{d[1]}", deck(d), figures=("vref",)) for d in devs]
res = ngspice.run_batch(decks, work)
base = res[0].figures["vref"]
tot = 0
for d, r in zip(devs, res[1:]):
    sens = (r.figures["vref"] - base) / 1e-3
    sig = AVT[d[3]] / math.sqrt(d[4] * d[5] * d[6])
    share = abs(sens) * sig / base * 100
    tot += share ** 2
    print(f"{d[0]:10s} {d[1]:6s} {d[3][-4:]} {d[4]:g}/{d[5]:g} x{d[6]}: dVREF/dVt {sens:+8.3f} V/V, sigma_vt {sig*1e3:.3f} mV -> {share:.4f}%")
print(f"RSS of these (MOS V_th only): {math.sqrt(tot):.4f}%")
