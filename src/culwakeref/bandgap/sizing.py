"""Equation-based sizing of the Banba bandgap: specification + tables -> BandgapParams, with predictions.

Reads specs/bandgap.toml (spec.load), the npn13G2 and rppd characterisation (build/hbt) and the gm/ID tables
(build/gmid). Writes build/sizing/bandgap.json (the parameters that `culwakeref views` draws) and
build/sizing/predictions.json (what predict.py holds against ngspice); prints every equation's inputs and result.
The phase margin is culwakeref.bandgap.loop_model's, its elements from the same tables.

The core is solved as a DC model from the characterised V_BE(T, I) at the units' own current densities:
  V_A = V_BE1(I_Q1 / k),  V_B = V_A - V_os = I_Q2 R0 + V_BE2(I_Q2 / 8k),
  I1 = I_Q1 + V_A / R1a + I_LA,  I2 = I_Q2 + V_B / R1b + I_LB,  I_j = I0 (1 + lambda V_SD,j) (1 + e_j),
  VREF = (I3 - I_LV) R3,
I_LA, I_LB, I_LV the off current of the power-down switches on A, B and VREF while active (RR4), from the switches'
table (build/leakage, culwakeref.leakage), in the predictions only: the sizing of R1/R0, R3 and the spread, the
headroom, loop and start-up take the core without them.
Mismatch terms are the same model's finite differences (design review DR5).
"""
import argparse
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from culwakeref import gmid, hbt, kit
from culwakeref.bandgap import loop_model
from culwakeref.bandgap.params import (AmpParams, BandgapParams, MirrorParams, Mos, NpnCcParams, PdParams,
                                        RppdArrayParams, StartupParams, to_dict)
from culwakeref.errors import InputError
from culwakeref.leakage import Leakage, load as load_leakage
from culwakeref.spec import ReferenceSpec, load as load_spec

K_B_Q = 8.617333e-5          # k/q, V/K
T0_C = 27.0
TEMPS_C = tuple(range(-40, 86, 5))   # the tempco bench's sweep
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Design choices, each a reason (the equations below size the rest):
K_CHOICES = (16, 32, 48, 64)   # HBT units a site; the spread budget picks the smallest that meets the aim
IQ_TYPICAL_SHARE = 0.8           # typical IQ at most 80% of the aim: ff and res bcs add about 12%
M_CORE = 4                       # mirror units: M1..M3 4 each
M_DIODE, M_TAIL, M_SINK = 3, 2, 8
L_MIRROR_UM, GM_ID_MIRROR = 20.0, 8.0    # gm/ID 8: less current mismatch a mV of V_th; V_SD,sat about 0.25 V
L_PAIR_UM, L_LOAD_UM, L_NUNIT_UM = 40.0, 40.0, 5.0
W_NUNIT_UM = 4.0                 # L 5 um: the bias node charges within the start-up (at L 20 um it took 2 us)
FOLLOWER = Mos(15.0, 1.0, 1)    # 15 um: the load keeps its V_SD at sf, 1.32 V (10 um: tc 53 ppm/C there)
# The amplifier's bias: MNB's current from VDD through R_B at tt, 1.2 V, 27 C. A choice of the start-up and loop
# study (docs/benches.md): with the sinks at 8 units it sets the follower poles and the X slew.
AMP_BIAS_A = 0.75e-6
VDD_TYP_V = 1.2
# Compensation, choices of the same study: C_X 54 um a side (4.4 pF) with R_X 10 units (133 kohm) in series from
# X to VDD, a zero near the loop's crossing; C_D 20 um a side (0.60 pF) with R_Z 4 units (53 kohm) from D to VDD.
# C_D was 24 um until the extracted block (issue 15, EX-15 runs in docs/benches.md): its wiring slowed the wake to
# 10.33 us at ss_wcs, 1.08 V, 85 C; at 20 um the worst wake is 9.35 us and pm at least 48.4 deg; at 18 um a wake
# at ff_bcs, 1.32 V, -40 C never settles (the D -> M loop rings).
CX_SIDE_UM, N_RX = 54.0, 10
CD_SIDE_UM, N_RZ = 20.0, 4
AMP_OFFSET_SHARE = 0.2e-2        # sigma(VREF)/VREF given to the pair (first split, architecture section 1)
RPPD_W_UM, RPPD_L_UM = 0.5, 26.0
# Nodes of the power-down switches: with a term in the core's equations, or the amplifier's and start-up's (outside).
CORE_NODES = ("A", "B", "VREF")
AMP_NODES = ("X", "D", "G", "M", "NB", "S")
VT_MISMATCH = {NMOS: "sg13g2_lv_nmos_delvto_mm", PMOS: "sg13g2_lv_pmos_delvto_mm"}
UO_MISMATCH = {NMOS: "sg13g2_lv_nmos_factuo_mm", PMOS: "sg13g2_lv_pmos_factuo_mm"}


def vt(temp_c: float) -> float:
    return K_B_Q * (temp_c + 273.15)


# --- kit facts read at run time ---

def kit_mismatch() -> dict[str, float]:
    """Pelgrom coefficients (V um, relative um) of the lv MOS, the npn13G2 area sigma and rppd's r3_cmc terms."""
    models = kit.pdk_root() / kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    out: dict[str, float] = {}
    text = (models / "sg13g2_moslv_mismatch.lib").read_text(errors="replace")
    for name in list(VT_MISMATCH.values()) + list(UO_MISMATCH.values()):
        out[name] = _param(text, name, models / "sg13g2_moslv_mismatch.lib")
    hbt_text = (models / "sg13g2_hbt_mod_mismatch.lib").read_text(errors="replace")
    out["qarea_sigma"] = _agauss_sigma(hbt_text, "qarea", models / "sg13g2_hbt_mod_mismatch.lib")
    res_text = (models / "resistors_mod_mismatch.lib").read_text(errors="replace")
    block = res_text[res_text.index(".model res_rppd"):]
    for name in ("smm_rsh", "smm_w", "smm_l"):
        out[name] = _param(block, name, models / "resistors_mod_mismatch.lib", plus=True)
    return out


def _param(text: str, name: str, path: Path, plus: bool = False) -> float:
    import re
    pattern = rf"^\s*\+?\s*{name}\s*=\s*([0-9.eE+-]+)" if plus else rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)"
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise InputError(f"{path}: no {name}: the kit's mismatch parameters are needed for the spread budget")
    return float(found.group(1))


def _agauss_sigma(text: str, name: str, path: Path) -> float:
    import re
    found = re.search(rf"\.param\s+{name}\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    if not found:
        raise InputError(f"{path}: no agauss {name}: the npn13G2 area sigma is needed for the spread budget")
    return float(found.group(1))


# --- gm/ID tables at a current density ---

def at_density(device: str, corner: str, temp_c: float, l_um: float, vds_v: float, id_w: float,
               tables: Path) -> tuple[float, gmid.GmIdPoint]:
    """(gm/ID, table point) where ID/W equals id_w (A/um): ID/W falls as gm/ID rises on the table's branch."""
    lo, hi = gmid.gm_id_range(device, corner, temp_c, l_um, vds_v, tables)
    f = lambda g: math.log(gmid.lookup(device, corner, temp_c, l_um, vds_v, g, tables).id_w / id_w)
    a, b = lo * 1.0001, hi * 0.9999
    if f(a) < 0 or f(b) > 0:
        raise InputError(f"{device} {corner} {temp_c:g} C, L = {l_um:g} um: ID/W = {id_w:.3g} A/um is outside "
                         f"the gm/ID table ({a:.3g} to {b:.3g} /V)")
    g = brentq(f, a, b, xtol=1e-4)
    return g, gmid.lookup(device, corner, temp_c, l_um, vds_v, g, tables)


# --- the core's DC model ---

@dataclass(frozen=True)
class CoreState:
    i_q1_a: float
    i_q2_a: float
    v_a: float
    v_b: float
    i1_a: float
    i3_a: float
    vref_v: float
    i_leak_a: float = 0.0
    i_leak_b: float = 0.0
    i_leak_vref: float = 0.0


@dataclass(frozen=True)
class CoreLeakage:
    """The off current that the NMOS switches on the core's nodes draw to VSS at one MOS corner (RR4)."""
    table: Leakage
    process: str
    on_node: tuple      # (node, switch names) for each node of CORE_NODES that has switches

    def at(self, node: str, temp_c: float, v_node: float) -> float:
        """I_D (A) drawn from node at v_node (V_GS = 0, |V_DS| = v_node); 0 on a node without a switch."""
        names = dict(self.on_node).get(node, ())
        return sum(self.table.current(name, self.process, temp_c, v_node) for name in names)


def core_leakage(table: Leakage, process: str) -> CoreLeakage:
    """The switches of the table by node; a switch that the core's model has no term for is refused."""
    on_node: dict[str, list[str]] = {}
    for s in table.switches:
        if s.node in CORE_NODES and s.model == NMOS:
            on_node.setdefault(s.node, []).append(s.name)
        elif s.node not in AMP_NODES:
            raise InputError(f"power-down switch {s.name} ({s.model}) on {s.node}: the core's model counts NMOS "
                             f"switches on {', '.join(CORE_NODES)} only, and {s.node} is not an amplifier node "
                             f"({', '.join(AMP_NODES)})")
    return CoreLeakage(table, process, tuple((node, tuple(names)) for node, names in on_node.items()))


@dataclass(frozen=True)
class Core:
    """One core at one corner: the characterisation, the counts, the mirror's lambda and, for the predictions, the
    switches' leakage (anything with at(node, temp_c, v_node) -> A; None: none)."""
    data: hbt.Characterisation
    hbt_corner: str
    res_corner: str
    k: int
    n_r0: int
    n_r1: float
    n_r3: float
    lam_per_v: float
    leak: CoreLeakage | None = None

    def r_unit(self, temp_c: float) -> float:
        t = self.data.rppd(self.res_corner)
        d = temp_c - T0_C
        return t.r27_ohm * (1 + t.tc1_per_k * d + t.tc2_per_k2 * d * d)

    def solve(self, temp_c: float, vdd_v: float, d: dict | None = None) -> CoreState:
        """d: mismatch deltas (area1, area2, e2, e3, r1a, r1b, r3, r0, vos_v), relative except vos_v."""
        d = d or {}
        ru = self.r_unit(temp_c)
        r0 = self.n_r0 * ru * (1 + d.get("r0", 0))
        r1a = self.n_r1 * ru * (1 + d.get("r1a", 0))
        r1b = self.n_r1 * ru * (1 + d.get("r1b", 0))
        r3 = self.n_r3 * ru * (1 + d.get("r3", 0))
        v_t = vt(temp_c)
        leak = (lambda node, v: self.leak.at(node, temp_c, v)) if self.leak else (lambda node, v: 0.0)
        vbe = lambda i, n, area: (self.data.vbe(self.hbt_corner, temp_c, min(max(i / n, 1.01e-9), 0.99e-6))
                                  - v_t * math.log(1 + area))

        def q2_for(v_b: float) -> float:
            g = lambda i2: i2 * r0 + vbe(i2, 8 * self.k, d.get("area2", 0)) - v_b
            lo, hi = 8 * self.k * 1.02e-9, 8 * self.k * 0.98e-6
            # Outside the characterised currents the branch is clamped; the outer solve then moves away.
            if g(lo) >= 0:
                return lo
            if g(hi) <= 0:
                return hi
            return brentq(g, lo, hi, xtol=1e-15)

        def residual(i_q1: float) -> float:
            v_a = vbe(i_q1, self.k, d.get("area1", 0))
            v_b = v_a - d.get("vos_v", 0)
            i_q2 = q2_for(v_b)
            i1 = i_q1 + v_a / r1a + leak("A", v_a)
            i2 = i_q2 + v_b / r1b + leak("B", v_b)
            want = i1 * (1 + self.lam_per_v * (v_a - v_b)) * (1 + d.get("e2", 0))
            return i2 - want

        i_q1 = brentq(residual, self.k * 1.05e-9, self.k * 0.95e-6, xtol=1e-14)
        v_a = vbe(i_q1, self.k, d.get("area1", 0))
        v_b = v_a - d.get("vos_v", 0)
        i_q2 = q2_for(v_b)
        i_la, i_lb = leak("A", v_a), leak("B", v_b)
        i1 = i_q1 + v_a / r1a + i_la
        # M3's drain sits at VREF, M1's at A: lambda turns the difference into a current ratio.
        vref, i_lv = 0.0, 0.0
        for _ in range(20):
            i3 = i1 * (1 + self.lam_per_v * (v_a - vref)) * (1 + d.get("e3", 0))
            vref = (i3 - i_lv) * r3
            i_lv = leak("VREF", vref)
        return CoreState(i_q1, i_q2, v_a, v_b, i1, i3, vref, i_la, i_lb, i_lv)

    def vref_curve(self, vdd_v: float, d: dict | None = None) -> np.ndarray:
        return np.array([self.solve(t, vdd_v, d).vref_v for t in TEMPS_C])


def box_tc_ppm(curve: np.ndarray) -> float:
    """(max - min) / (mean * 125 C), as the tempco bench."""
    return float((curve.max() - curve.min()) / (curve.mean() * (TEMPS_C[-1] - TEMPS_C[0])) * 1e6)


# --- the sizing ---

@dataclass
class Report:
    lines: list

    def eq(self, text: str) -> None:
        self.lines.append(text)


def size(spec: ReferenceSpec, build: Path) -> tuple[BandgapParams, dict, list[str]]:
    tables = build / "gmid"
    data = hbt.load(build)
    # The power-down cell is not sized: its switches' off current is read first, against its parameters.
    pd = PdParams()
    switch_table = load_leakage(build, pd)
    mm = kit_mismatch()
    rep = Report([])
    typ = next(c for c in spec.corners if c.name == "tt")
    r27 = data.rppd("res_typ").r27_ohm
    rep.eq(f"rppd unit (w {RPPD_W_UM} um, l {RPPD_L_UM} um) at res_typ, 27 C: R = {r27 / 1e3:.3f} kohm")

    # Current: IQ = 3 I + I_b (1 + (m_tail + 2 m_sink) / m_diode), I_b the amplifier's resistor bias.
    amp_factor = 1 + (M_TAIL + 2 * M_SINK) / M_DIODE
    i_amp = AMP_BIAS_A * amp_factor
    i_branch = (IQ_TYPICAL_SHARE * spec.iq_a - i_amp) / 3
    rep.eq(f"branch current I = ({IQ_TYPICAL_SHARE} x IQ aim {spec.iq_a * 1e6:.1f} uA - amplifier "
           f"{AMP_BIAS_A * 1e6:.2f} uA x {amp_factor:.3f} = {i_amp * 1e6:.3f} uA) / 3 = {i_branch * 1e6:.3f} uA")
    # R_B: (V_DD - V_GS,NB) / I_b at tt, 1.2 V, 27 C, V_GS,NB from the table at the diode's density.
    _, nb = at_density(NMOS, "tt", 27, L_NUNIT_UM, 0.3, AMP_BIAS_A / (M_DIODE * W_NUNIT_UM), tables)
    n_rb = round((VDD_TYP_V - nb.vgs_v) / AMP_BIAS_A / r27)
    rep.eq(f"amplifier bias: R_B = (V_DD {VDD_TYP_V} - V_GS,NB {nb.vgs_v:.3f}) / {AMP_BIAS_A * 1e6:.2f} uA = "
           f"{(VDD_TYP_V - nb.vgs_v) / AMP_BIAS_A / 1e6:.3f} Mohm = {n_rb} units")

    # Mirror: gm/ID 10 at L = 20 um; its lambda from the table.
    # |V_DS| 0.6 V: M1..M3 hold V_DD - V_BE or V_DD - VREF, 0.4 to 0.8 V; at 0.3 V the table is near V_DS,sat.
    gm_mirror = gmid.lookup(PMOS, "tt", 27, L_MIRROR_UM, 0.6, GM_ID_MIRROR, tables)
    w_core = i_branch / gm_mirror.id_w
    w_unit = round(w_core / M_CORE * 4) / 4
    lam = GM_ID_MIRROR / gm_mirror.gm_gds
    rep.eq(f"mirror: gm/ID {GM_ID_MIRROR:g} at L {L_MIRROR_UM:g} um: ID/W {gm_mirror.id_w * 1e6:.4f} uA/um, "
           f"W = {w_core:.2f} um = {M_CORE} x {w_unit:g} um; lambda = (gm/ID)/(gm/gds) = {lam:.4f} /V")

    # k from the spread budget, R1/R0 from the box TC, R0 from the branch current, R3 from VREF.
    totals = {}
    for k in K_CHOICES:
        totals[k] = _size_core(spec, data, typ, k, i_branch, lam, r27, mm, w_unit, None)["spread"]["total"]
        rep.eq(f"k = {k}: sigma(VREF)/VREF {totals[k] * 100:.3f}% (first-order R1/R0)")
    k = pick_k(totals, spec.sigma_vref_rel, spec.limit("vref_spread"))
    rep.eq(f"k = {k}: {'meets the aim' if totals[k] <= spec.sigma_vref_rel else 'AIM NOT MET, within 95% of the limit'}"
           f" ({totals[k] * 100:.3f}% against the aim {spec.sigma_vref_rel * 100:.2f}%)")
    sized = _size_core(spec, data, typ, k, i_branch, lam, r27, mm, w_unit, rep)
    n_r0, n_r1, n_r3 = sized["n_r0"], sized["n_r1"], sized["n_r3"]

    amp = AmpParams(nmos_unit=Mos(W_NUNIT_UM, L_NUNIT_UM, 1), m_diode=M_DIODE, m_tail=M_TAIL, m_sink=M_SINK,
                    pair=Mos(sized["pair_w_um"], L_PAIR_UM, 1), load=Mos(sized["load_w_um"], L_LOAD_UM, 1),
                    follower=FOLLOWER, res_w_um=RPPD_W_UM, res_l_um=RPPD_L_UM, n_rb=n_rb, n_rx=N_RX, n_rz=N_RZ,
                    cc_w_um=CX_SIDE_UM, cc_l_um=CX_SIDE_UM, cd_w_um=CD_SIDE_UM, cd_l_um=CD_SIDE_UM)
    params = BandgapParams(
        npn=NpnCcParams(k=k),
        rppd=RppdArrayParams(w_um=RPPD_W_UM, l_um=RPPD_L_UM, n_r0=n_r0, n_r1=n_r1, n_r3=n_r3),
        mirror=MirrorParams(unit=Mos(w_unit, L_MIRROR_UM, 1), m_core=M_CORE),
        amp=amp, startup=StartupParams(), pd=pd, vref_v=round(sized["vref_typ_v"], 4))

    core_for = lambda c: Core(data, c.hbt, c.res, k, n_r0, n_r1, n_r3, lam)
    _headroom(spec, params, core_for, tables, rep)
    loop = _loop(spec, params, core_for, tables, rep)
    startup = _startup(spec, params, core_for, tables, rep)
    ipd = _power_down(spec, params, tables, rep)

    predictions = {"vref_sized_v": params.vref_v, "spread": sized["spread"], "loop": loop, "startup": startup,
                   "ipd_a": ipd, "corners": {}}
    vdds = (spec.vdd_min_v, spec.vdd_max_v)
    _leakage_equation(switch_table, rep)
    for c in spec.corners:
        if c.name not in ("tt", "ss_wcs", "ff_bcs"):
            continue
        core = replace(core_for(c), leak=core_leakage(switch_table, c.process))
        state = core.solve(c.temp_c, c.vdd_v)
        iq = 3 * state.i1_a + amp_factor * amp_bias(core, params.amp, c, c.temp_c, c.vdd_v, tables) + startup["static_a"]
        tc = {str(v): box_tc_ppm(core.vref_curve(v)) for v in vdds}
        predictions["corners"][c.name] = {
            "vdd_v": c.vdd_v, "temp_c": c.temp_c, "vref_v": state.vref_v, "iq_a": iq, "tc_ppm_per_c": tc,
            "switch_leakage": _leakage_shift(core, c, vdds, tc, rep)}
        p = predictions["corners"][c.name]
        rep.eq(f"predicted at {c.name} ({c.vdd_v} V, {c.temp_c:g} C): VREF {state.vref_v:.4f} V, IQ {iq * 1e6:.3f} uA, "
               f"TC {p['tc_ppm_per_c'][str(spec.vdd_min_v)]:.1f} / {p['tc_ppm_per_c'][str(spec.vdd_max_v)]:.1f} ppm/C "
               f"at {spec.vdd_min_v} / {spec.vdd_max_v} V")
    worst = worst_leakage({name: p["switch_leakage"]["i_total_a"] for name, p in predictions["corners"].items()})
    predictions["switch_leakage"] = _leakage_amp_nodes(params, core_for, switch_table, spec, worst,
                                                       predictions["corners"][worst], tables, rep)
    return params, predictions, rep.lines


def _leakage_equation(table: Leakage, rep) -> None:
    on = "; ".join(f"{s.name} on {s.node} ({s.model} {s.w_um:g} / {s.l_um:g} um x {s.m})"
                   for s in table.switches if s.node in CORE_NODES)
    rep.eq(f"switch leakage (RR4): the power-down switches on the core's nodes are off while active (V_GS = 0) and "
           f"draw I_D(T, |V_DS| = the node's voltage) from {table.path}: {on}. I1 = I_Q1 + V_A / R1a + I_LA, "
           f"I2 = I_Q2 + V_B / R1b + I_LB, VREF = (I3 - I_LV) R3; in the VREF, TC and IQ predictions only")


def _leakage_shift(core: Core, c, vdds: tuple[float, ...], tc: dict, rep) -> dict:
    """The leakage at the corner's own point and the VREF and TC shift it causes (the core without it beside);
    tc: the core's predicted TC with the leakage, by supply."""
    bare = replace(core, leak=None)
    state, before = core.solve(c.temp_c, c.vdd_v), bare.solve(c.temp_c, c.vdd_v)
    tc_before = {str(v): box_tc_ppm(bare.vref_curve(v)) for v in vdds}
    on = dict(core.leak.on_node)
    parts = [f"I_LA {state.i_leak_a * 1e9:.4g} nA ({', '.join(on.get('A', ())) or 'no switch'}, V_A {state.v_a:.4f} V)",
             f"I_LB {state.i_leak_b * 1e9:.4g} nA ({', '.join(on.get('B', ())) or 'no switch'}, V_B {state.v_b:.4f} V)"]
    if "VREF" in on:
        parts.append(f"I_LV {state.i_leak_vref * 1e9:.4g} nA ({', '.join(on['VREF'])})")
    shift_v = state.vref_v - before.vref_v
    rep.eq(f"switch leakage at {c.name} ({c.vdd_v} V, {c.temp_c:g} C): {', '.join(parts)}: VREF {before.vref_v:.5f} -> "
           f"{state.vref_v:.5f} V ({shift_v * 1e3:+.3f} mV), TC "
           + " / ".join(f"{tc_before[str(v)]:.2f} -> {tc[str(v)]:.2f}" for v in vdds)
           + f" ppm/C at {' / '.join(f'{v:g}' for v in vdds)} V")
    return {"i_leak_a": state.i_leak_a, "i_leak_b": state.i_leak_b, "i_leak_vref": state.i_leak_vref,
            "i_total_a": state.i_leak_a + state.i_leak_b + state.i_leak_vref,
            "vref_without_v": before.vref_v, "vref_shift_v": shift_v, "tc_without_ppm_per_c": tc_before}


def worst_leakage(total_by_corner: dict[str, float]) -> str:
    """The corner whose switches draw the most from the core; a tie goes to the first name in sorted order."""
    if not total_by_corner or any(not math.isfinite(v) or v < 0 for v in total_by_corner.values()):
        raise InputError(f"switch leakage by corner {total_by_corner}: none, or not a finite current")
    names = sorted(total_by_corner)
    return max(names, key=lambda name: total_by_corner[name])


def _leakage_amp_nodes(params, core_for, table: Leakage, spec, worst: str, at: dict, tables: Path,
                       rep) -> dict:
    """The switches on the amplifier's and start-up's nodes at the worst point, each against its node's bias
    current. They do not enter the core's equations; |V_DS| = V_DD bounds what each holds while active."""
    c = next(c for c in spec.corners if c.name == worst)
    amp, su = params.amp, params.startup
    i_b = amp_bias(core_for(c), amp, c, c.temp_c, c.vdd_v, tables)
    i_side, i_sink = i_b * amp.m_tail / amp.m_diode / 2, i_b * amp.m_sink / amp.m_diode
    i_stack = _current_at_vgs(PMOS, c.process, c.temp_c, min(su.pullup.l_um * su.n_pullup, 40.0),
                              c.vdd_v - at["vref_v"], tables) * su.pullup.w_um
    bias = {"X": ("the pair's side", i_side), "D": ("the pair's side", i_side), "G": ("MF's sink", i_sink),
            "M": ("MF2's sink", i_sink), "NB": ("R_B's bias", i_b), "S": ("the start-up stack", i_stack)}
    out, parts = {}, []
    for s in table.switches:
        if s.node not in AMP_NODES:
            continue
        what, i_node = bias[s.node]
        i_off = table.current(s.name, c.process, c.temp_c, c.vdd_v)
        out[s.name] = {"node": s.node, "i_off_a": i_off, "bias_a": i_node}
        parts.append(f"{s.name} on {s.node} {i_off * 1e9:.3g} nA against {what} {i_node * 1e9:.4g} nA "
                     f"({i_off / i_node * 100:.2g}%)")
    leak = at["switch_leakage"]
    tc = " / ".join(f"{leak['tc_without_ppm_per_c'][v]:.2f} -> {at['tc_ppm_per_c'][v]:.2f}" for v in at["tc_ppm_per_c"])
    rep.eq(f"switch leakage, worst point {worst} ({c.vdd_v} V, {c.temp_c:g} C): I_LA {leak['i_leak_a'] * 1e9:.4g} nA, "
           f"I_LB {leak['i_leak_b'] * 1e9:.4g} nA: VREF {leak['vref_shift_v'] * 1e3:+.3f} mV, TC {tc} ppm/C at "
           f"{' / '.join(at['tc_ppm_per_c'])} V. Switches on the amplifier's and start-up's nodes, not in the core's "
           f"equations (|V_DS| = V_DD, a bound): {'; '.join(parts)}")
    return {"worst_corner": worst, "amp_nodes": out}


def pick_k(totals: dict[int, float], aim: float, limit: float) -> int:
    """The smallest k whose predicted spread meets the aim; else the smallest within 95% of the locked limit
    (reported as a miss of the aim); else refused."""
    if not totals or any(not math.isfinite(v) or v < 0 for v in totals.values()):
        raise InputError(f"sigma(VREF)/VREF totals {totals}: none, or not a finite number")
    for bound in (aim, 0.95 * limit):
        meeting = [k for k in sorted(totals) if totals[k] <= bound]
        if meeting:
            return meeting[0]
    k = min(totals, key=totals.get)
    raise InputError(f"sigma(VREF)/VREF: {totals[k] * 100:.3f}% predicted at best (k = {k}) is above 95% of the limit "
                     f"{limit * 100:.4f}%")


def _size_core(spec, data, typ, k, i_branch, lam, r27, mm, w_unit, rep):
    """R0, R1/R0, R3 and the spread at one k; prints only when rep is given, and only then seeks the least TC
    (the spread hardly moves with R1/R0: the k loop uses the first-order ratio)."""
    say = rep.eq if rep else (lambda text: None)
    i_q = i_branch / 2   # first guess: half the branch current in Q1
    r_first = data.r1_over_r0("hbt_typ", i_q, k)
    dvbe = data.dvbe("hbt_typ", T0_C, i_q / k)
    vbe = data.vbe("hbt_typ", T0_C, i_q / k)
    r0 = (dvbe + vbe / r_first) / i_branch
    n_r0 = max(1, round(r0 / r27))
    if n_r0 < 1 or r0 / r27 < 0.5:
        raise InputError(f"R0 = {r0:.4g} ohm is under half an rppd unit ({r27:.4g} ohm): the unit count rounds to zero")
    say(f"R1/R0 first order at Q1 {i_q / k * 1e9:.1f} nA a unit: -(dV_BE/dT)/(dDV_BE/dT) = {r_first:.3f}")
    say(f"R0 = (DV_BE {dvbe * 1e3:.2f} mV + V_BE {vbe:.4f} V / {r_first:.3f}) / I {i_branch * 1e6:.3f} uA "
        f"= {r0 / 1e3:.2f} kohm -> {n_r0} units")

    def tc_for(ratio: float, n0: int | None = None) -> float:
        core = Core(data, "hbt_typ", "res_typ", k, n0 or n_r0, (n0 or n_r0) * ratio, 20, lam)
        return box_tc_ppm(core.vref_curve(typ.vdd_v))

    if rep:
        best = minimize_scalar(tc_for, bounds=(0.85 * r_first, 1.1 * r_first), method="bounded",
                               options={"xatol": 2e-3})
        ratio = float(best.x)
    else:
        ratio = r_first
    if rep:
        # R0's count: the one within -1..+1 of the current's whose even R1 count lands nearest the ratio.
        choices = [n for n in (n_r0 - 1, n_r0, n_r0 + 1) if n >= 1]
        n_r0 = min(choices, key=lambda n: abs(2 * round(ratio * n / 2) / n - ratio))
    n_r1 = 2 * round(ratio * n_r0 / 2)          # R1a and R1b interdigitate: an even count
    if rep:
        say(f"R1/R0 for the least box TC at tt (PTAT core current, rppd TC, mirror lambda): {ratio:.3f} "
            f"({best.fun:.2f} ppm/C) -> R0 = {n_r0}, R1 = {n_r1} units, R1/R0 = {n_r1 / n_r0:.3f} "
            f"({tc_for(n_r1 / n_r0, n_r0):.2f} ppm/C after rounding)")
    core = Core(data, "hbt_typ", "res_typ", k, n_r0, n_r1, 1, lam)
    state = core.solve(T0_C, typ.vdd_v)
    n_r3 = max(1, round(spec.vref_v / (state.i3_a * r27)))
    core = replace(core, n_r3=n_r3)
    state = core.solve(T0_C, typ.vdd_v)
    say(f"R3 = VREF aim {spec.vref_v:.3f} V / I3 {state.i3_a * 1e6:.3f} uA = {spec.vref_v / state.i3_a / 1e3:.1f} kohm "
        f"-> {n_r3} units: VREF {state.vref_v:.4f} V at tt, 27 C; Q1 {state.i_q1_a / k * 1e9:.1f} nA a unit")

    # Spread: every term a finite difference of the model, at one sigma each (DR5).
    v_t = vt(T0_C)
    # The kit: delvto = agauss(0, A / sqrt(W L in um2)): A in V um; factuo likewise, relative.
    a_vt_p, a_vt_n = mm[VT_MISMATCH[PMOS]], mm[VT_MISMATCH[NMOS]]
    a_uo_p = mm[UO_MISMATCH[PMOS]]
    unit_area = w_unit * L_MIRROR_UM
    sig_vt_core = a_vt_p / math.sqrt(unit_area * M_CORE)
    e_mirror = math.sqrt((GM_ID_MIRROR * sig_vt_core) ** 2 + (a_uo_p / math.sqrt(unit_area * M_CORE)) ** 2)
    r_unit_sigma = math.sqrt((mm["smm_rsh"] / 100) ** 2 / (RPPD_W_UM * RPPD_L_UM)
                             + (mm["smm_w"] / RPPD_W_UM) ** 2 / RPPD_L_UM + (mm["smm_l"] / RPPD_L_UM) ** 2 / RPPD_W_UM)
    # The pair: area for its share of the spread; its offset reaches VREF through dVREF/dV_os.
    base = state.vref_v
    sens_vos = (core.solve(T0_C, typ.vdd_v, {"vos_v": 1e-4}).vref_v - base) / 1e-4
    sig_os_target = AMP_OFFSET_SHARE * base / abs(sens_vos)
    pair_area = 2 * (a_vt_n / sig_os_target) ** 2
    pair_w = math.ceil(pair_area / L_PAIR_UM * 4) / 4
    i_side = AMP_BIAS_A * M_TAIL / M_DIODE / 2
    load_w = round(w_unit * (i_side / (i_branch / M_CORE)) * (L_LOAD_UM / L_MIRROR_UM) * 4) / 4
    sig_os = math.sqrt(2) * a_vt_n / math.sqrt(pair_w * L_PAIR_UM)
    # The load's V_th mismatch referred to the input: sigma_vt,p x gm_p / gm_n (gm/ID 10 against the pair's 20).
    sig_os_load = math.sqrt(2) * a_vt_p / math.sqrt(max(load_w, 0.15) * L_LOAD_UM) * GM_ID_MIRROR / 20.0
    terms = {}
    deltas = {
        "hbt_q1_area": ("area1", mm["qarea_sigma"] / math.sqrt(k)),
        "hbt_q2_area": ("area2", mm["qarea_sigma"] / math.sqrt(8 * k)),
        "m2_to_m1": ("e2", e_mirror * math.sqrt(2)),
        "m3_to_m1": ("e3", e_mirror * math.sqrt(2)),
        "r1a": ("r1a", r_unit_sigma / math.sqrt(n_r1)),
        "r1b": ("r1b", r_unit_sigma / math.sqrt(n_r1)),
        "r3": ("r3", r_unit_sigma / math.sqrt(n_r3)),
        "r0": ("r0", r_unit_sigma / math.sqrt(n_r0)),
        "amp_pair": ("vos_v", sig_os),
        "amp_load": ("vos_v", sig_os_load),
    }
    for name, (key, sigma) in deltas.items():
        try:
            shifted = core.solve(T0_C, typ.vdd_v, {key: sigma}).vref_v
        except ValueError:
            raise InputError(f"spread term {name}: sigma {sigma:.4g} leaves the core model without a solution") from None
        terms[name] = abs(shifted - base) / base
    total = math.sqrt(sum(v * v for v in terms.values()))
    say(f"spread at k = {k} (one sigma each, sigma(VREF)/VREF):")
    for name, value in terms.items():
        say(f"  {name:12s} sigma {deltas[name][1]:.4g} -> {value * 100:.4f}%")
    say(f"  total (root-sum-square) {total * 100:.4f}% against the aim {spec.sigma_vref_rel * 100:.2f}% and the "
        f"limit {spec.limit('vref_spread') * 100:.4f}%")
    say(f"pair: sigma(V_os) for {AMP_OFFSET_SHARE * 100:.2f}% = {sig_os_target * 1e3:.3f} mV "
        f"(dVREF/dV_os = {sens_vos:.2f}): W L = 2 (A_VT {a_vt_n * 1e3:.2f} mV um / sigma)^2 = {pair_area:.0f} um2 "
        f"-> W {pair_w:g} um at L {L_PAIR_UM:g} um")
    say(f"load: the mirror unit's density (G and M match), W = {load_w:g} um at L {L_LOAD_UM:g} um")
    return {"n_r0": n_r0, "n_r1": n_r1, "n_r3": n_r3, "vref_typ_v": state.vref_v, "spread": {**terms, "total": total},
            "pair_w_um": pair_w, "load_w_um": load_w}


def _headroom(spec, params, core_for, tables, rep):
    """V_DD,min >= V_BE + V_SG,load - V_GS,f - V_GS,pair + V_DS,sat,pair + margin at every point of the rows
    (DR8, RR3). The load's gate M sits one follower V_GS below D, so the pair's drain is V_GS,f above a plain
    mirror's; the plain form (without V_GS,f) is printed beside it."""
    worst = None
    amp = params.amp
    for point in spec.points("iq"):
        c = point.corner
        state = core_for(c).solve(point.temp_c, point.vdd_v)
        i_b = amp_bias(core_for(c), amp, c, point.temp_c, point.vdd_v, tables)
        i_side = i_b * amp.m_tail / amp.m_diode / 2
        _, load = at_density(PMOS, c.process, point.temp_c, amp.load.l_um, 0.3, i_side / amp.load.w_um, tables)
        g_pair, pair = at_density(NMOS, c.process, point.temp_c, amp.pair.l_um, 0.3, i_side / amp.pair.w_um, tables)
        i_sink = i_b * amp.m_sink / amp.m_diode
        _, fol = at_density(NMOS, c.process, point.temp_c, amp.follower.l_um, 0.3, i_sink / amp.follower.w_um, tables)
        vdsat = max(2 / g_pair, 4 * vt(point.temp_c))
        need = state.v_a + load.vgs_v - fol.vgs_v - pair.vgs_v + vdsat
        slack = point.vdd_v - need
        plain = slack - fol.vgs_v
        if worst is None or slack < worst[0]:
            worst = (slack, point, state.v_a, load.vgs_v, fol.vgs_v, pair.vgs_v, vdsat, plain)
    slack, point, v_a, v_sg, v_f, v_gs, vdsat, plain = worst
    rep.eq(f"headroom: worst at {point.corner.name}, {point.vdd_v} V, {point.temp_c:g} C: V_DD {point.vdd_v} >= "
           f"V_BE {v_a:.3f} + V_SG,p {v_sg:.3f} - V_GS,f {v_f:.3f} - V_GS,n {v_gs:.3f} + V_DS,sat {vdsat:.3f} "
           f"= {point.vdd_v - slack:.3f} V; slack {slack * 1e3:.1f} mV against the margin "
           f"{spec.headroom_margin_v * 1e3:.0f} mV (a plain mirror load: {plain * 1e3:.1f} mV)")
    if slack < spec.headroom_margin_v:
        raise InputError(f"headroom inequality V_DD,min >= V_BE + V_SG,p - V_GS,f - V_GS,n + V_DS,sat,n + margin fails at "
                         f"{point.corner.name}, {point.vdd_v} V, {point.temp_c:g} C: slack {slack * 1e3:.1f} mV, "
                         f"margin {spec.headroom_margin_v * 1e3:.0f} mV")
    return slack


def amp_bias(core: Core, amp, c, temp_c: float, vdd_v: float, tables: Path) -> float:
    """MNB's current at one point: (V_DD - V_GS,NB) / R_B, R_B from the rppd unit at the corner and temperature,
    V_GS,NB from the table at that current (two fixed-point steps from the typical bias)."""
    r_b = amp.n_rb * core.r_unit(temp_c)
    i_b = AMP_BIAS_A
    for _ in range(2):
        _, nb = at_density(NMOS, c.process, temp_c, amp.nmos_unit.l_um, 0.3,
                           i_b / (amp.m_diode * amp.nmos_unit.w_um), tables)
        i_b = (vdd_v - nb.vgs_v) / r_b
    return i_b


@dataclass(frozen=True)
class MosPoint:
    """One sized device at its current, from the gm/ID tables: siemens and farads."""
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdg: float
    cdd: float
    vgs_v: float
    vds_v: float      # the |V_DS| of the table lookup
    vds_op_v: float   # the operating point's |V_DS|, before it is pulled into the tables

    def vds_text(self) -> str:
        return f"{self.vds_v:.2f}" + ("" if self.vds_v == self.vds_op_v else f" (from {self.vds_op_v:.2f})")


def mos_point(device: str, process: str, temp_c: float, size: Mos, m: int, i_d: float, vds_v: float,
              tables: Path) -> MosPoint:
    """gm, gds, gmb and the capacitances of m devices of one size carrying i_d in all, at |V_DS| vds_v pulled into
    the tables' 0.1 to 0.6 V."""
    vds = min(max(vds_v, gmid.VDS_V[0]), gmid.VDS_V[-1])
    w = size.w_um * m
    g, point = at_density(device, process, temp_c, size.l_um, vds, i_d / w, tables)
    ss = gmid.small_signal(device, process, temp_c, size.l_um, vds, g, tables)
    gm = g * i_d
    return MosPoint(gm, ss.gds_id * i_d, ss.gmb_gm * gm, ss.cgg_w * w, ss.cgs_w * w, ss.cgd_w * w, ss.cdg_w * w,
                    ss.cdd_w * w, point.vgs_v, vds, vds_v)


def kit_cmim(cap_corner: str) -> tuple[float, float]:
    """(F/um2, F/um) of cap_cmim at a cornerCAP.lib section: the section's cap_carea, CJSW of cmim_core."""
    import re
    models = kit.pdk_root() / kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    path, mod = models / "cornerCAP.lib", models / "capacitors_mod.lib"
    for needed in (path, mod):
        if not needed.is_file():
            raise InputError(f"{needed} is missing: the cmim's capacitance is needed for the loop model")
    found = re.search(rf"^\.LIB\s+{re.escape(cap_corner)}\s*$(.*?)^\.ENDL", path.read_text(errors="replace"),
                      re.MULTILINE | re.DOTALL | re.I)
    if not found:
        raise InputError(f"{path}: no section {cap_corner}: the cmim's area capacitance is needed for the loop model")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(.+?)\s*$", found.group(1), re.MULTILINE)
    if not area:
        raise InputError(f"{path}: section {cap_corner} has no cap_carea")
    try:
        carea = math.prod(float(x) for x in area.group(1).split("*"))
    except ValueError:
        raise InputError(f"{path}: section {cap_corner}: cap_carea = {area.group(1)!r} is not a product of "
                         "numbers") from None
    if not (math.isfinite(carea) and carea > 0):
        raise InputError(f"{path}: section {cap_corner}: cap_carea = {area.group(1)!r} is not positive")
    peri = re.search(r"^\.model\s+cmim_core\s+C\s*\(.*\bCJSW\s*=\s*([0-9.eE+-]+)", mod.read_text(errors="replace"),
                     re.MULTILINE)
    if not peri:
        raise InputError(f"{mod}: no CJSW in .model cmim_core")
    # cap_cmim passes w and l in um to cmim_core (l=l/sf, sf = 1e-6): CJ is in F/um2, CJSW in F/um.
    return carea, float(peri.group(1))


def cmim_f(carea: tuple[float, float], w_um: float, l_um: float) -> float:
    """C of one cap_cmim: area and perimeter terms."""
    return carea[0] * w_um * l_um + carea[1] * 2 * (w_um + l_um)


def _loop(spec, params, core_for, tables, rep):
    """DC loop gain and phase margin from the loop's small-signal model (culwakeref.bandgap.loop_model), at each
    corner's own supply and temperature. Every element from the gm/ID tables at the device's current and |V_DS|, the
    npn13G2 units' dI/dV_BE and C from the characterisation, the rppd unit and the kit's cmim."""
    amp, mir = params.amp, params.mirror
    k = params.npn.k
    rep.eq("loop model: T(s) = K(s) A(s) a_G(s), broken at the mirror gates as the loop bench breaks it;")
    rep.eq("  K(s) = (gm_M - s C_dg,M) (Y_A - Y_B) / (Y_A Y_B + s C_AB (Y_A + Y_B)), Y_A = G_A + s C_A, "
           "Y_B = G_1 + y_Q2 / (1 + R0 y_Q2) + s C_B, y_Q2 = g_Q2 + s C_Q2,")
    rep.eq("    C_A = k c_Q + C_dd,M + C_gg,I - alpha_T C_gs,I, C_B = C_dd,M + C_gg,I - alpha_T C_gs,I, "
           "C_AB = alpha_T C_gs,I / 2, alpha_T = gm_I / (gm_I + gmb_I + gds_T / 2);")
    rep.eq("  A(s) = (gm_I - s C_dg,I) / 2 (1 + M(s)) / Y_X, M(s) = (gm_L - s C_dg,L) a_M / (Y_D + (gm_L - s C_dg,L) "
           "a_M), a_M = (gm_F2 + s C_gs,F2) / (gm_F2 + g_F2 + s (C_M + C_gs,F2)),")
    rep.eq("    Y_X = g_X + s C_X,par + s C_X / (1 + s R_X C_X), Y_D = g_D + s C_D,par + s C_D / (1 + s R_Z C_D), "
           "C_M = 2 C_gg,L + C_dd,SM;")
    rep.eq("  a_G(s) = (gm_F + s C_gs,F) / (gm_F + g_F + s (C_G + C_gs,F)), C_G = 3 C_gg,M + C_dd,SG; "
           "PM = 180 deg + arg T where |T| = 1 (the least over the crossings, 1 Hz to 100 MHz)")
    pole = lambda g, c_f: g / (2 * math.pi * c_f)
    out = {}
    for c in spec.corners:
        core = core_for(c)
        t, vdd = c.temp_c, c.vdd_v
        s0 = core.solve(t, vdd)
        ru = core.r_unit(t)
        # Node voltages for each device's |V_DS| (V_GS from the tables at |V_DS| 0.3 V; X = D, M = G at balance), and
        # MNB's copies at their own V_DS: I = I_b m / m_diode (1 + (gds/I_D) (V_DS - V_GS,NB)), gds/I_D of the unit.
        i_b = amp_bias(core, amp, c, t, vdd, tables)
        g_nb, nb = at_density(NMOS, c.process, t, amp.nmos_unit.l_um, 0.3, i_b / (amp.m_diode * amp.nmos_unit.w_um),
                              tables)
        lam_nb = gmid.small_signal(NMOS, c.process, t, amp.nmos_unit.l_um, 0.3, g_nb, tables).gds_id
        v_g = vdd - at_density(PMOS, c.process, t, mir.unit.l_um, 0.3, s0.i1_a / (mir.unit.w_um * mir.m_core),
                               tables)[1].vgs_v
        i_side0 = i_b * amp.m_tail / amp.m_diode / 2
        v_t = s0.v_a - at_density(NMOS, c.process, t, amp.pair.l_um, 0.3, i_side0 / amp.pair.w_um, tables)[1].vgs_v
        i_side = i_side0 * (1 + lam_nb * (v_t - nb.vgs_v))
        i_sink = i_b * amp.m_sink / amp.m_diode * (1 + lam_nb * (v_g - nb.vgs_v))
        v_x = v_g + at_density(NMOS, c.process, t, amp.follower.l_um, 0.3, i_sink / amp.follower.w_um, tables)[1].vgs_v
        m1 = mos_point(PMOS, c.process, t, mir.unit, mir.m_core, s0.i1_a, vdd - s0.v_a, tables)
        mi = mos_point(NMOS, c.process, t, amp.pair, 1, i_side, v_x - v_t, tables)
        ml = mos_point(PMOS, c.process, t, amp.load, 1, i_side, vdd - v_x, tables)
        mf = mos_point(NMOS, c.process, t, amp.follower, 1, i_sink, vdd - v_g, tables)
        msink = mos_point(NMOS, c.process, t, amp.nmos_unit, amp.m_sink, i_sink, v_g, tables)
        mt = mos_point(NMOS, c.process, t, amp.nmos_unit, amp.m_tail, 2 * i_side, v_t, tables)
        alpha_t = mi.gm / (mi.gm + mi.gmb + mt.gds / 2)
        # Core: Q1 and Q2 from the characterisation at their unit currents.
        g_q1 = k * core.data.g_unit(c.hbt, t, s0.i_q1_a / k)
        c_q1 = k * core.data.c_unit(c.hbt, t, s0.i_q1_a / k)
        g_q2 = 8 * k * core.data.g_unit(c.hbt, t, s0.i_q2_a / (8 * k))
        c_q2 = 8 * k * core.data.c_unit(c.hbt, t, s0.i_q2_a / (8 * k))
        r1, r0 = core.n_r1 * ru, core.n_r0 * ru
        c_gate_i = mi.cgg - alpha_t * mi.cgs
        nodes = loop_model.CoreNodes(gm_m=m1.gm, c_dg_m=m1.cdg, g_a=1 / r1 + g_q1, c_a=c_q1 + m1.cdd + c_gate_i,
                                     g_1=1 / r1, r0=r0, g_q2=g_q2, c_q2=c_q2, c_b=m1.cdd + c_gate_i,
                                     c_ab=alpha_t * mi.cgs / 2)
        carea = kit_cmim(c.cap)
        c_x, c_d = cmim_f(carea, amp.cc_w_um, amp.cc_l_um), cmim_f(carea, amp.cd_w_um, amp.cd_l_um)
        g_f = mf.gmb + mf.gds + msink.gds
        a_f0 = mf.gm / (mf.gm + g_f)
        # X's and D's own capacitance: the pair's and the load's drains, the follower's gate (MF2 is MF's size).
        c_own = mi.cdd + ml.cdd + mf.cgd + mf.cgs * (1 - a_f0)
        ampl = loop_model.Amplifier(gm_i=mi.gm, c_dg_i=mi.cdg, gm_l=ml.gm, c_dg_l=ml.cdg, g_x=mi.gds + ml.gds,
                                    c_x=c_x, r_x=amp.n_rx * ru, c_xp=c_own, g_d=mi.gds + ml.gds, c_d=c_d,
                                    r_z=amp.n_rz * ru, c_dp=c_own, gm_f2=mf.gm, g_f2=g_f, c_gs_f2=mf.cgs,
                                    c_m=2 * ml.cgg + msink.cdd)
        fol = loop_model.Follower(gm_f=mf.gm, g_f=g_f, c_gs_f=mf.cgs, c_g=3 * m1.cgg + msink.cdd)
        k_s, a_s, g_s = loop_model.core_k(nodes), loop_model.amplifier(ampl), loop_model.follower(fol)
        t_s = k_s * a_s * g_s
        fig = loop_model.margin(t_s)
        loop_db = 20 * math.log10(t_s.dc)
        f_a = pole(nodes.g_a, nodes.c_a + nodes.c_ab)
        f_b = pole(nodes.g_1 + 1 / (r0 + 1 / g_q2), nodes.c_b + nodes.c_ab)
        f_x = pole(ampl.g_x, c_x)
        f_z = 1 / (2 * math.pi * ampl.r_x * c_x)
        f_d = pole(ml.gm * a_f0 + ampl.g_d, c_d)
        f_m = pole(mf.gm + g_f, ampl.c_m + mf.cgs)
        f_g = pole(mf.gm + g_f, fol.c_g + mf.cgs)
        out[c.name] = {"loop_gain_db": loop_db, "pm_deg": fig["pm_deg"], "f_c_hz": fig["f_0db_hz"],
                       "crossings": fig["crossings"], "k_dc": k_s.dc, "a_dc": a_s.dc, "a_g_dc": g_s.dc,
                       "alpha_t": alpha_t, "c_a_f": nodes.c_a, "c_b_f": nodes.c_b, "c_ab_f": nodes.c_ab,
                       "c_q2_f": c_q2, "c_g_f": fol.c_g, "c_m_f": ampl.c_m, "c_x_f": c_x, "c_d_f": c_d,
                       "f_a_hz": f_a, "f_b_hz": f_b, "f_x_hz": f_x, "f_z_hz": f_z, "f_d_hz": f_d, "f_m_hz": f_m,
                       "f_g_hz": f_g, "poles_hz": [[z.real, z.imag] for z in t_s.poles_hz()],
                       "zeros_hz": [[z.real, z.imag] for z in t_s.zeros_hz()]}
        rep.eq(f"loop at {c.name} ({vdd} V, {t:g} C): |V_DS| M1 {m1.vds_text()}, pair {mi.vds_text()}, load "
               f"{ml.vds_text()}, followers {mf.vds_text()}, sinks {msink.vds_text()}, tail {mt.vds_text()} V "
               f"(G {v_g:.3f}, X {v_x:.3f}, T {v_t:.3f} V; the tables hold 0.1 to 0.6 V); I_b {i_b * 1e6:.3f} uA, "
               f"gds/I_D of MNB's unit {lam_nb:.3f} /V: each side {i_side * 1e6:.3f} uA, each sink "
               f"{i_sink * 1e6:.3f} uA")
        rep.eq(f"  core: gm_M {m1.gm * 1e6:.2f} uS, C_dg,M {m1.cdg * 1e12:.3f} pF (RHP zero "
               f"{pole(m1.gm, m1.cdg) / 1e6:.2f} MHz); G_A = 1/R1 {1 / r1 * 1e6:.2f} + g_Q1 {g_q1 * 1e6:.2f} uS; "
               f"C_A = k c_Q {c_q1 * 1e12:.3f} + C_dd,M {m1.cdd * 1e12:.3f} + C_gg,I {mi.cgg * 1e12:.3f} - alpha_T "
               f"{alpha_t:.3f} x C_gs,I {mi.cgs * 1e12:.3f} = {nodes.c_a * 1e12:.3f} pF; G_1 {1 / r1 * 1e6:.2f} uS, "
               f"R0 {r0 / 1e3:.1f} kohm, g_Q2 {g_q2 * 1e6:.2f} uS, C_Q2 {c_q2 * 1e12:.3f} pF, C_B "
               f"{nodes.c_b * 1e12:.3f} pF, C_AB {nodes.c_ab * 1e12:.3f} pF")
        rep.eq(f"  core: K(0) = gm_M (Z_B - Z_A) = {k_s.dc:.3f}; node A alone {f_a / 1e3:.0f} kHz, node B alone "
               f"{f_b / 1e3:.0f} kHz (each with C_AB to ground); K(s) poles {loop_model.describe(k_s.poles_hz())}; "
               f"zeros {loop_model.describe(k_s.zeros_hz())}")
        rep.eq(f"  amplifier: gm_I {mi.gm * 1e6:.2f} uS, C_dg,I {mi.cdg * 1e12:.3f} pF (RHP zero "
               f"{pole(mi.gm, mi.cdg) / 1e3:.0f} kHz); gm_L {ml.gm * 1e6:.2f} uS, C_dg,L {ml.cdg * 1e12:.3f} pF "
               f"(RHP zero {pole(ml.gm, ml.cdg) / 1e3:.0f} kHz); g_X = g_D {ampl.g_x * 1e9:.1f} nS; C_X "
               f"{c_x * 1e12:.3f} pF (cap_carea {carea[0] * 1e15:.3g} fF/um2 at {c.cap}), R_X {ampl.r_x / 1e3:.0f} "
               f"kohm; C_D {c_d * 1e12:.3f} pF, R_Z {ampl.r_z / 1e3:.0f} kohm; C_X,par = C_D,par {c_own * 1e15:.1f} "
               f"fF; gm_F2 {mf.gm * 1e6:.2f} uS, g_F2 {g_f * 1e6:.2f} uS, C_gs,F2 {mf.cgs * 1e15:.1f} fF, "
               f"C_M {ampl.c_m * 1e12:.3f} pF")
        rep.eq(f"  amplifier: A(0) = {a_s.dc:.1f}; dominant pole g_X / (2 pi C_X) {f_x / 1e3:.2f} kHz, zero "
               f"1 / (2 pi R_X C_X) {f_z / 1e3:.0f} kHz, D -> M mirror pole (gm_L a_M + g_D) / (2 pi C_D) "
               f"{f_d / 1e3:.0f} kHz, node M (gm_F2 + g_F2) / (2 pi (C_M + C_gs,F2)) {f_m / 1e6:.2f} MHz; A(s) poles "
               f"{loop_model.describe(a_s.poles_hz())}; zeros {loop_model.describe(a_s.zeros_hz())}")
        rep.eq(f"  follower: gm_F {mf.gm * 1e6:.2f} uS, g_F = gmb + gds + gds,SG {g_f * 1e6:.2f} uS, C_gs,F "
               f"{mf.cgs * 1e15:.1f} fF, a_G(0) "
               f"{g_s.dc:.3f}; C_G = 3 C_gg,M {3 * m1.cgg * 1e12:.3f} pF + C_dd,SG {msink.cdd * 1e15:.1f} fF = "
               f"{fol.c_g * 1e12:.3f} pF: pole at G {f_g / 1e3:.0f} kHz")
        rep.eq(f"  T(0) = K A a_G = {t_s.dc:.1f}: DC loop gain {loop_db:.1f} dB (aim {spec.loop_gain_db:.0f} dB"
               f"{'' if loop_db >= spec.loop_gain_db else ': NOT MET'}); crossing {fig['f_0db_hz'] / 1e3:.0f} kHz, "
               f"PM {fig['pm_deg']:.1f} deg ({fig['crossings']} crossing(s))")
    return out


def _startup(spec, params, core_for, tables, rep):
    """The stack's current (gates on VREF) against what the replicas sink once Q1 conducts; its static share."""
    su = params.startup
    worst = None
    for point in spec.points("iq"):
        c = point.corner
        state = core_for(c).solve(point.temp_c, point.vdd_v)
        sink = su.n_replica * state.i_q1_a / params.npn.k
        stack_l = su.pullup.l_um * su.n_pullup
        i_up = _current_at_vgs(PMOS, c.process, point.temp_c, min(stack_l, 40.0), point.vdd_v - state.vref_v,
                               tables) * su.pullup.w_um
        ratio = sink / i_up
        if worst is None or ratio < worst[0]:
            worst = (ratio, point, sink, i_up)
    ratio, point, sink, i_up = worst
    rep.eq(f"start-up: replicas sink {sink * 1e9:.1f} nA against the stack's {i_up * 1e9:.2f} nA (L {su.pullup.l_um * su.n_pullup:g} um, "
           f"V_SG = V_DD - VREF) at {point.corner.name}, {point.vdd_v} V, {point.temp_c:g} C: ratio {ratio:.1f} (worst)")
    static = max(i_up, 0.0)
    return {"sink_over_pullup": ratio, "static_a": static}


def _current_at_vgs(device, process, temp_c, l_um, vgs_v, tables) -> float:
    """ID/W (A/um) at |V_GS| from the table at |V_DS| 0.6 V, interpolated in log."""
    table = gmid.read_table(tables / f"{device}_{process}_{int(temp_c)}.csv")
    rows = table[np.isclose(table["l_um"], l_um) & np.isclose(table["vds_v"], 0.6)].sort_values("vgs_v")
    if rows.empty:
        raise InputError(f"{device} {process} {temp_c:g} C: no L = {l_um:g} um rows in the gm/ID table (make gmid)")
    return float(math.exp(np.interp(vgs_v, rows["vgs_v"], np.log(rows["id_w"]))))


def _power_down(spec, params, tables, rep):
    """Off current of every device that holds V_DD in power-down, at ff, 85 C, 1.32 V (table at |V_DS| 0.6 V)."""
    mir, amp, su, pd = params.mirror, params.amp, params.startup, params.pd
    # (device, L, total W): M1..M3 onto A, B and VREF at 0; the PD inverter's PMOS; the bias switch (R_B's far end
    # at NB, 0 V); the G and M sinks with G and M at VDD; the start-up device from VDD onto A at 0. The loads and the
    # followers hold 0 V: X, D, G and M are all at VDD.
    holding = [(PMOS, mir.unit.l_um, mir.unit.w_um * 3 * mir.m_core),
               (PMOS, pd.inv_p.l_um, pd.inv_p.w_um),
               (PMOS, amp.bias_switch.l_um, amp.bias_switch.w_um),
               (NMOS, amp.nmos_unit.l_um, amp.nmos_unit.w_um * 2 * amp.m_sink),
               (NMOS, su.inject.l_um, su.inject.w_um)]
    total = 0.0
    for device, l_um, w_um in holding:
        l_table = min(gmid.LENGTHS_UM, key=lambda x: abs(x - l_um))
        total += w_um * _current_at_vgs(device, "ff", 85, l_table, 0.0, tables)
    rep.eq(f"power-down: off current at ff, 85 C (tables at |V_DS| 0.6 V; 1.32 V adds DIBL): {total * 1e9:.1f} nA "
           f"against the aim {spec.ipd_a * 1e6:.2f} uA")
    return total


# --- the step ---

def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--spec", type=Path, default=Path("specs/bandgap.toml"))


def command(args) -> int:
    spec = load_spec(args.spec)
    for needed, step in ((args.build / "gmid", "make gmid"), (args.build / "hbt", "make hbt"),
                         (args.build / "leakage", "make leakage")):
        if not needed.is_dir():
            raise InputError(f"{needed} is missing: run `{step}` first")
    params, predictions, lines = size(spec, args.build)
    out = args.build / "sizing"
    out.mkdir(parents=True, exist_ok=True)
    (out / "bandgap.json").write_text(json.dumps(to_dict(params), indent=1) + "\n")
    (out / "predictions.json").write_text(json.dumps(predictions, indent=1) + "\n")
    print(f"culwakeref size: {spec.path}")
    for line in lines:
        print(line)
    print(f"parameters -> {out / 'bandgap.json'}; predictions -> {out / 'predictions.json'}")
    return 0
