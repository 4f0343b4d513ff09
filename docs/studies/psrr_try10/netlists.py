"""Issue 13, try 10 (docs/benches.md, "Supply rejection"): a study record, not part of the flow.

Writes try 10's cwr_amp and cwr_pd into build/views and re-wires cwr_bandgap's two instances, over the views that
`make views` built for the present circuit. Run from the project's root in a scratch copy:

    python3 docs/studies/psrr_try10/netlists.py 10a        (or 10b, 10c)

Try 10: M1 to M3 unchanged; MG, a diode-connected mirror unit, holds G one V_SG below VDD; a plain NMOS pair with a
PMOS mirror load (output X, referred to VDD); MP2 (gate X) into the NMOS diode MN2; MC (gate N2) sinks G. The tail
is biased from the core (M4, mirror units on G, into the diode NB) plus R_B's trickle from VDD, which keeps the
amplifier alive while the core is off. C_X (with R_X) from X to VDD. Power-down as the present circuit, without M.
"""
import sys
from pathlib import Path

VIEWS = Path("build/views")
BASE = dict(mg_m=1, m4_m=2, n_rb=102, pair_w=9.0, pair_l=86.0, load_w=40.0, load_l=10.0, mp2_w=11.4, mp2_l=10.0,
            mn2_m=1, mn2_l=5.0, mc_m=4, mc_l=5.0, nmos_w=4.0, nmos_l=5.0, m_diode=3, m_tail=2, n_rx=10, cc_um=54.0,
            cascode=False, mcb_w=4.0, mcb_l=5.0, mcc_w=8.0, mcc_l=1.0)
VARIANTS = {
    # 10a: the first sizing; MC 4 / 5 um.
    "10a": {},
    # 10b: MC 4 / 20 um (its output conductance), MP2 at the loads' density, C_X 120 x 120 um with R_X 3 units (pm).
    "10b": dict(mg_m=2, mc_m=2, mn2_m=1, mc_l=20.0, mn2_l=20.0, mp2_w=20.0, mp2_l=5.0, load_w=20.0, load_l=5.0,
                cc_um=120.0, n_rx=3),
    # 10c: 10b with MC 4 / 5 um under an NMOS cascode MCC, its gate on CB, a diode MCB stacked on the tail's diode NB.
    "10c": dict(mg_m=2, mc_m=2, mn2_m=1, mc_l=5.0, mn2_l=5.0, mp2_w=20.0, mp2_l=5.0, load_w=20.0, load_l=5.0,
                cc_um=120.0, n_rx=3, cascode=True),
}


def chain(name: str, a: str, b: str, n: int) -> list[str]:
    nets = [a] + [f"{name}_n{j}" for j in range(n - 1)] + [b]
    return [f"X{name}_{j} {nets[j]} {nets[j + 1]} VSS rppd w=0.5u l=26u" for j in range(n)]


def amp_lines(p: dict) -> list[str]:
    nmos = lambda name, d, g, s, w, l, m=1: f"X{name} {d} {g} {s} VSS sg13_lv_nmos w={w:g}u l={l:g}u m={m}"
    pmos = lambda name, d, g, w, l, m=1: f"X{name} {d} {g} VDD VDD sg13_lv_pmos w={w:g}u l={l:g}u m={m}"
    bias_top = "CB" if p["cascode"] else "NB"
    lines = [".subckt cwr_amp VDD VSS A B G NB X D PD", pmos("MPB", "RBT", "PD", 1.0, 0.5)]
    lines += chain("RB", "RBT", bias_top, p["n_rb"])
    if p["cascode"]:
        lines.append(nmos("MCB", "CB", "CB", "NB", p["mcb_w"], p["mcb_l"]))
    lines += [pmos("M4", bias_top, "G", 5.75, 20.0, p["m4_m"]),
              nmos("MNB", "NB", "NB", "VSS", p["nmos_w"], p["nmos_l"], p["m_diode"]),
              nmos("MNT", "T", "NB", "VSS", p["nmos_w"], p["nmos_l"], p["m_tail"]),
              nmos("MIA", "X", "A", "T", p["pair_w"], p["pair_l"]),
              nmos("MIB", "D", "B", "T", p["pair_w"], p["pair_l"]),
              pmos("MLD", "D", "D", p["load_w"], p["load_l"]),
              pmos("MLX", "X", "D", p["load_w"], p["load_l"]),
              pmos("MP2", "N2", "X", p["mp2_w"], p["mp2_l"]),
              nmos("MN2", "N2", "N2", "VSS", p["nmos_w"], p["mn2_l"], p["mn2_m"])]
    if p["cascode"]:
        lines += [nmos("MC", "GC", "N2", "VSS", p["nmos_w"], p["mc_l"], p["mc_m"]),
                  nmos("MCC", "G", "CB", "GC", p["mcc_w"], p["mcc_l"])]
    else:
        lines.append(nmos("MC", "G", "N2", "VSS", p["nmos_w"], p["mc_l"], p["mc_m"]))
    lines.append(pmos("MG", "G", "G", 5.75, 20.0, p["mg_m"]))
    lines += chain("RX", "X", "XC", p["n_rx"])
    lines += [f"XCX XC VDD cap_cmim w={p['cc_um']:g}u l={p['cc_um']:g}u", ".ends cwr_amp"]
    return lines


PD = """.subckt cwr_pd VDD VSS PD G D X A B NB S
XMPI PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=1
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=1
XMPG G PDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u m=1
XMPX X PDB VDD VDD sg13_lv_pmos w=0.15u l=10u m=1
XMPD D PDB VDD VDD sg13_lv_pmos w=0.15u l=10u m=1
XMNA A PD VSS VSS sg13_lv_nmos w=0.15u l=10u m=1
XMNB B PD VSS VSS sg13_lv_nmos w=0.15u l=10u m=1
XMNNB NB PD VSS VSS sg13_lv_nmos w=0.15u l=1u m=1
XMNS S PD VSS VSS sg13_lv_nmos w=0.15u l=1u m=1
.ends cwr_pd
"""


def main(variant: str) -> None:
    p = BASE | VARIANTS[variant]
    head = f"* Issue 13, try {variant}: written by docs/studies/psrr_try10/netlists.py (a study record, not the flow)\n"
    (VIEWS / "cwr_amp.spice").write_text(head + "\n".join(amp_lines(p)) + "\n")
    (VIEWS / "cwr_pd.spice").write_text(head + PD)
    top = VIEWS / "cwr_bandgap.spice"
    text = top.read_text()
    for old, new in (("XAMP VDD VSS A B G NB X D M PD cwr_amp", "XAMP VDD VSS A B G NB X D PD cwr_amp"),
                     ("XPD VDD VSS PD G M D X A B NB S cwr_pd", "XPD VDD VSS PD G D X A B NB S cwr_pd")):
        if old not in text and new not in text:
            sys.exit(f"{top}: no line '{old}': build the present circuit's views first (`make views`)")
        text = text.replace(old, new)
    top.write_text(text)
    print(f"try {variant}: {VIEWS}/cwr_amp.spice, cwr_pd.spice, cwr_bandgap.spice written")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in VARIANTS:
        sys.exit(f"usage: netlists.py {{{','.join(VARIANTS)}}}")
    main(sys.argv[1])
