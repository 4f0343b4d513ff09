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

The folded amplifier (FoldedAmpParams, issue 20) is sized in the same run, after the default: its lines begin with
"folded", its parameters go to BandgapParams.folded (amp_topology is left as it is), its predictions under "folded"
in predictions.json (culwakeref predict --amp folded). Its checks refuse only when amp_topology is "folded"; beside
the drawn follower a miss is printed as NOT MET.
"""
import argparse
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar
from scipy.stats import chi2

from culwakeref import gmid, hbt, kit
from culwakeref.bandgap import loop_model
from culwakeref.bandgap.params import (AmpParams, BandgapParams, FoldedAmpParams, MirrorParams, Mos, NpnCcParams,
                                        PdParams, RppdArrayParams, StartupParams, to_dict)
from culwakeref.errors import InputError
from culwakeref.leakage import Leakage, load as load_leakage
from culwakeref.spec import ReferenceSpec, load as load_spec

K_B_Q = 8.617333e-5          # k/q, V/K
T0_C = 27.0
TEMPS_C = tuple(range(-40, 86, 5))   # the tempco bench's sweep
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Design choices, each a reason (the equations below size the rest):
K_CHOICES = (16, 32, 48, 64)   # HBT units a site; the spread budget picks the smallest that meets the aim
# A k that misses the aim is taken only if its worst-temperature spread keeps the row's 40-seed figure within the
# limit 95 times in 100 (issue 27: at k = 32 the 40 seeds gave 0.740% at 85 C against 0.667%).
SAMPLING_CONFIDENCE = 0.95
# The k the block may be drawn with (issue 27, docs/benches.md). R0 is about 3.5 rppd units at the branch current,
# and R1 must be even. k = 64 drew R0 3 units (R1/R0 8.667 against 8.764, the current 15% over its aim) and missed
# tc, 56.0 ppm/C at fs_mixed, 1.08 V (EX-27b). On an 18 um unit (R0 5, the current at its aim) tc held, and the wake
# took 10.13 us at ss_wcs, 1.08 V (EX-27d). k = 48 draws R0 5 units, the current 30% under its aim.
K_DRAWN = (16, 32)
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


def size(spec: ReferenceSpec, build: Path, folded: bool = False) -> tuple[BandgapParams, dict, list[str]]:
    """folded: also the folded amplifier's equations (issue 20; `size --folded`, `make size AMP=folded`): about a
    minute more a run, which CI's eight builds (the fault copies') do not need for the drawn follower."""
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
        totals[k] = _size_core(spec, data, typ, k, i_branch, lam, r27, mm, w_unit, tables, None)["spread"]["total"]
        rep.eq(f"k = {k}: sigma(VREF)/VREF {totals[k] * 100:.3f}%, the worst of "
               f"{', '.join(f'{t:g}' for t in spread_temps(spec))} C (first-order R1/R0)")
    n_seeds = spec.row("vref_spread").samples
    bound = sampling_bound(spec.limit("vref_spread"), n_seeds)
    rep.eq(f"sampling bound: a {n_seeds}-seed sigma/mean stays within the limit {spec.limit('vref_spread') * 100:.4f}% "
           f"{SAMPLING_CONFIDENCE * 100:g} times in 100 while sigma/mean <= limit x sqrt({n_seeds - 1} / "
           f"chi2({SAMPLING_CONFIDENCE:g}, {n_seeds - 1})) = {bound * 100:.4f}%")
    drawn = {k: v for k, v in totals.items() if k in K_DRAWN}
    k, verdict = pick_k(drawn, spec.sigma_vref_rel, bound)
    rep.eq(f"k = {k} of the drawable {', '.join(map(str, K_DRAWN))}: " + {
        "aim": "meets the aim", "bound": "AIM NOT MET, within the sampling bound",
        "not met": "SPREAD NOT MET: over the sampling bound (pending row bandgap:spec:vref_spread)"}[verdict]
           + f" ({totals[k] * 100:.3f}% against the aim {spec.sigma_vref_rel * 100:.2f}% and the bound "
           f"{bound * 100:.4f}%)")
    sized = _size_core(spec, data, typ, k, i_branch, lam, r27, mm, w_unit, tables, rep)
    n_r0, n_r1, n_r3 = sized["n_r0"], sized["n_r1"], sized["n_r3"]

    amp = AmpParams(nmos_unit=Mos(W_NUNIT_UM, L_NUNIT_UM, 1), m_diode=M_DIODE, m_tail=M_TAIL, m_sink=M_SINK,
                    pair=Mos(sized["pair_w_um"], L_PAIR_UM, 1), load=Mos(sized["load_w_um"], L_LOAD_UM, 1),
                    follower=FOLLOWER, res_w_um=RPPD_W_UM, res_l_um=RPPD_L_UM, n_rb=n_rb, n_rx=N_RX, n_rz=N_RZ,
                    cc_w_um=CX_SIDE_UM, cc_l_um=CX_SIDE_UM, cd_w_um=CD_SIDE_UM, cd_l_um=CD_SIDE_UM)
    params = BandgapParams(
        npn=NpnCcParams(k=k),
        rppd=RppdArrayParams(w_um=RPPD_W_UM, l_um=RPPD_L_UM, n_r0=n_r0, n_r1=n_r1, n_r3=n_r3),
        mirror=MirrorParams(unit=Mos(w_unit, L_MIRROR_UM, 1), m_core=M_CORE),
        amp=amp, startup=StartupParams(), pd=pd, vref_v=round(sized["vref_typ_v"], 4),
        folded=folded_params(w_unit, sized["pair_w_um"]))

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
    if folded:
        predictions["folded"] = _folded(spec, params, core_for, switch_table, sized["spread"], mm, tables, rep)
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


def sampling_bound(limit: float, samples: int, confidence: float = SAMPLING_CONFIDENCE) -> float:
    """The largest sigma/mean whose n-sample estimate stays within the limit with the given confidence:
    (n - 1) s^2 / sigma^2 is chi-square with n - 1 degrees of freedom, so sigma <= limit sqrt((n - 1) / chi2_q)."""
    if samples < 2 or not 0 < confidence < 1 or not math.isfinite(limit) or limit <= 0:
        raise InputError(f"sampling bound: {samples} samples, confidence {confidence}, limit {limit}: needs at least "
                         f"2 samples, a confidence between 0 and 1 and a positive limit")
    return limit * math.sqrt((samples - 1) / chi2.ppf(confidence, samples - 1))


def pick_k(totals: dict[int, float], aim: float, bound: float) -> tuple[int, str]:
    """(k, verdict): the smallest k whose predicted spread meets the aim ("aim"); else the smallest within the sampling
    bound ("bound"); else the k of the least spread, the smallest of equals ("not met": the pending row holds it)."""
    if not totals or any(not math.isfinite(v) or v < 0 for v in totals.values()):
        raise InputError(f"sigma(VREF)/VREF totals {totals}: none, or not a finite number")
    for b, verdict in ((aim, "aim"), (bound, "bound")):
        meeting = [k for k in sorted(totals) if totals[k] <= b]
        if meeting:
            return meeting[0], verdict
    return min(sorted(totals), key=totals.get), "not met"


def _size_core(spec, data, typ, k, i_branch, lam, r27, mm, w_unit, tables, rep):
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
    n_r3 = r3_count(spec.vref_v / (state.i3_a * r27), n_r0)
    core = replace(core, n_r3=n_r3)
    state = core.solve(T0_C, typ.vdd_v)
    say(f"R3 = VREF aim {spec.vref_v:.3f} V / I3 {state.i3_a * 1e6:.3f} uA = {spec.vref_v / state.i3_a / 1e3:.1f} kohm "
        f"-> {n_r3} units{' (even: R0 is odd)' if n_r0 % 2 else ''}: VREF {state.vref_v:.4f} V at tt, 27 C; "
        f"Q1 {state.i_q1_a / k * 1e9:.1f} nA a unit")

    # Spread: every term a finite difference of the model, at one sigma each (DR5), at every temperature of the
    # row (issue 27): the HBT-area and M2:M1 terms reach VREF as V_T times a ratio error and grow with T.
    # The kit: delvto = agauss(0, A / sqrt(W L in um2)): A in V um; factuo likewise, relative.
    a_vt_p, a_vt_n = mm[VT_MISMATCH[PMOS]], mm[VT_MISMATCH[NMOS]]
    a_uo_p = mm[UO_MISMATCH[PMOS]]
    unit_area = w_unit * L_MIRROR_UM
    sig_vt_core = a_vt_p / math.sqrt(unit_area * M_CORE)
    r_unit_sigma = math.sqrt((mm["smm_rsh"] / 100) ** 2 / (RPPD_W_UM * RPPD_L_UM)
                             + (mm["smm_w"] / RPPD_W_UM) ** 2 / RPPD_L_UM + (mm["smm_l"] / RPPD_L_UM) ** 2 / RPPD_W_UM)
    # The pair: area for its share of the spread at 27 C; its offset reaches VREF through dVREF/dV_os.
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
    by_temp = {}
    for temp_c in spread_temps(spec):
        # The mirror's gm/ID at this temperature, at its current density there (the table's tt).
        at_t = core.solve(temp_c, typ.vdd_v)
        gm_id = at_density(PMOS, "tt", temp_c, L_MIRROR_UM, 0.6, at_t.i1_a / (M_CORE * w_unit), tables)[0]
        e_mirror = math.sqrt((gm_id * sig_vt_core) ** 2 + (a_uo_p / math.sqrt(unit_area * M_CORE)) ** 2)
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
        terms = {}
        for name, (key, sigma) in deltas.items():
            try:
                shifted = core.solve(temp_c, typ.vdd_v, {key: sigma}).vref_v
            except ValueError:
                raise InputError(f"spread term {name} at {temp_c:g} C: sigma {sigma:.4g} leaves the core model "
                                 f"without a solution") from None
            terms[name] = abs(shifted - at_t.vref_v) / at_t.vref_v
        total = math.sqrt(sum(v * v for v in terms.values()))
        by_temp[temp_c] = {**terms, "total": total}
        say(f"spread at k = {k}, tt, {typ.vdd_v} V, {temp_c:g} C (one sigma each, sigma(VREF)/VREF; mirror gm/ID "
            f"{gm_id:.2f}):")
        for name, value in terms.items():
            say(f"  {name:12s} sigma {deltas[name][1]:.4g} -> {value * 100:.4f}%")
        say(f"  total (root-sum-square) {total * 100:.4f}% against the aim {spec.sigma_vref_rel * 100:.2f}% and the "
            f"limit {spec.limit('vref_spread') * 100:.4f}%")
    worst_t = worst_temp(by_temp)
    say(f"spread at k = {k}: worst at {worst_t:g} C, {by_temp[worst_t]['total'] * 100:.4f}% ("
        + ", ".join(f"{t:g} C {v['total'] * 100:.4f}%" for t, v in by_temp.items()) + ")")
    say(f"pair: sigma(V_os) for {AMP_OFFSET_SHARE * 100:.2f}% = {sig_os_target * 1e3:.3f} mV "
        f"(dVREF/dV_os = {sens_vos:.2f}): W L = 2 (A_VT {a_vt_n * 1e3:.2f} mV um / sigma)^2 = {pair_area:.0f} um2 "
        f"-> W {pair_w:g} um at L {L_PAIR_UM:g} um")
    say(f"load: the mirror unit's density (G and M match), W = {load_w:g} um at L {L_LOAD_UM:g} um")
    spread = {**by_temp[worst_t], "temp_c": worst_t,
              "by_temp": {f"{t:g}": v for t, v in by_temp.items()}}
    return {"n_r0": n_r0, "n_r1": n_r1, "n_r3": n_r3, "vref_typ_v": state.vref_v, "spread": spread,
            "pair_w_um": pair_w, "load_w_um": load_w}


def r3_count(units: float, n_r0: int) -> int:
    """R3's unit count nearest the ideal (at least 1). The array's mirror-symmetric order takes one odd count at most
    and R1a, R1b are even, so with R0 odd R3 is the nearest even count; a tie goes to the smaller (M3's headroom)."""
    if not math.isfinite(units) or units <= 0 or n_r0 < 1:
        raise InputError(f"R3: {units!r} units with R0 = {n_r0}: needs a positive ideal count and R0 of 1 or more")
    if n_r0 % 2 == 0:
        return max(1, round(units))
    low = max(2, 2 * math.floor(units / 2))
    high = low + 2
    return low if units - low <= high - units else high


def spread_temps(spec: ReferenceSpec) -> tuple[float, ...]:
    """The temperatures of row vref_spread's points (its at), in order; the spread budget is held at each."""
    temps = tuple(dict.fromkeys(p.temp_c for p in spec.points("vref_spread")))
    if not temps:
        raise InputError(f"{spec.limits_path}: row vref_spread has no point")
    return temps


def worst_temp(by_temp: dict[float, dict]) -> float:
    """The temperature whose total spread is greatest (the first of equals); a total that is not a finite,
    non-negative number is refused."""
    if not by_temp or any(not math.isfinite(v["total"]) or v["total"] < 0 for v in by_temp.values()):
        raise InputError(f"spread by temperature {by_temp}: none, or a total that is not a finite number")
    return max(by_temp, key=lambda t: by_temp[t]["total"])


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


def _core_nodes(core: Core, c, temp_c: float, state: CoreState, m1: MosPoint, mi: MosPoint, mt: MosPoint):
    """Nodes A and B of the loop model: Q1 and Q2 from the characterisation, M1 and the pair from the tables."""
    k = core.k
    ru = core.r_unit(temp_c)
    alpha_t = mi.gm / (mi.gm + mi.gmb + mt.gds / 2)
    g_q1 = k * core.data.g_unit(c.hbt, temp_c, state.i_q1_a / k)
    c_q1 = k * core.data.c_unit(c.hbt, temp_c, state.i_q1_a / k)
    g_q2 = 8 * k * core.data.g_unit(c.hbt, temp_c, state.i_q2_a / (8 * k))
    c_q2 = 8 * k * core.data.c_unit(c.hbt, temp_c, state.i_q2_a / (8 * k))
    r1, r0 = core.n_r1 * ru, core.n_r0 * ru
    c_gate_i = mi.cgg - alpha_t * mi.cgs
    nodes = loop_model.CoreNodes(gm_m=m1.gm, c_dg_m=m1.cdg, g_a=1 / r1 + g_q1, c_a=c_q1 + m1.cdd + c_gate_i,
                                 g_1=1 / r1, r0=r0, g_q2=g_q2, c_q2=c_q2, c_b=m1.cdd + c_gate_i,
                                 c_ab=alpha_t * mi.cgs / 2)
    return nodes, {"alpha_t": alpha_t, "g_q1": g_q1, "c_q1": c_q1, "g_q2": g_q2, "c_q2": c_q2, "r1": r1, "r0": r0}


def _loop(spec, params, core_for, tables, rep):
    """DC loop gain and phase margin from the loop's small-signal model (culwakeref.bandgap.loop_model), at each
    corner's own supply and temperature. Every element from the gm/ID tables at the device's current and |V_DS|, the
    npn13G2 units' dI/dV_BE and C from the characterisation, the rppd unit and the kit's cmim."""
    amp, mir = params.amp, params.mirror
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
        # Core: Q1 and Q2 from the characterisation at their unit currents.
        nodes, q = _core_nodes(core, c, t, s0, m1, mi, mt)
        alpha_t, g_q1, c_q1, g_q2, c_q2, r1, r0 = (q[name] for name in ("alpha_t", "g_q1", "c_q1", "g_q2", "c_q2",
                                                                         "r1", "r0"))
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


def _rows_at_vds_06(device, process, temp_c, l_um, tables):
    """The gm/ID table's rows of one length at |V_DS| 0.6 V, by V_GS; none is an InputError."""
    table = gmid.read_table(tables / f"{device}_{process}_{int(temp_c)}.csv")
    rows = table[np.isclose(table["l_um"], l_um) & np.isclose(table["vds_v"], 0.6)].sort_values("vgs_v")
    if rows.empty:
        raise InputError(f"{device} {process} {temp_c:g} C: no L = {l_um:g} um rows in the gm/ID table (make gmid)")
    return rows


def _current_at_vgs(device, process, temp_c, l_um, vgs_v, tables) -> float:
    """ID/W (A/um) at |V_GS| from the table at |V_DS| 0.6 V, interpolated in log."""
    rows = _rows_at_vds_06(device, process, temp_c, l_um, tables)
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


# --- the folded amplifier (issue 20): FoldedAmpParams sized beside the default, its own lines and predictions ---

# Design choices of the folded amplifier (study e9), each a reason; the pair is the default's spread-budget pair and
# the fold sources are the sized mirror unit, so the equations below size the rest:
FOLD_NUNIT = Mos(2.0, 10.0, 1)      # MNB, MNT, MNCP: one NMOS unit, so that NB's copies match
FOLD_M_BIAS, FOLD_M_NB = 1, 2       # M4, one mirror unit on G, into MNB (2 units): NB carries I1 / 4
FOLD_M_TAIL = 6                     # I_T = 3 NB = 3 I1 / 4 < 2 I_F = I1: each cascode carries I1 / 8 at balance, and
                                    # 2 I_F - I_T = I1 / 4 is left to slew G either way
FOLD_M_CP_FEED = 1                  # MNCP: NB / 2 = I1 / 8 into MPCD
FOLD_UNITS = 2                      # MPFA, MPFB: 2 mirror units each, I_F = I1 / 2
FOLD_CN_FEED = Mos(1.5, 20.0, 1)    # MPCN: 1.5 / 5.75 of a mirror unit's current into MNCD, a copy by width (L 20)
FOLD_PCAS = Mos(2.0, 4.0, 1)        # MPCA, MPCB: weak inversion at I1 / 8 (gm/ID 15 at tt, SZ-20)
FOLD_CP_DIODE = Mos(0.3, 10.0, 1)   # MPCD: narrow and long, a large V_SG puts CP low and leaves the fold its V_SD
FOLD_NCAS = Mos(2.0, 4.0, 1)        # MNCA, MNCB: weak inversion at I1 / 8 (gm/ID 22 at tt, SZ-20)
FOLD_CN_DIODE = Mos(0.3, 20.0, 1)   # MNCD: narrow and long, a large V_GS puts CN high and leaves MNMA its V_DS
FOLD_NMIRROR = Mos(2.0, 20.0, 1)    # MNMA, MNMB: L 20 um for r_o, the NMOS side of R_out
FOLD_CG_SIDE_UM = 0.0               # no cmim on G: the gates on G (16 pF) hold the dominant pole
# Limits of the fifth review (issue 20): the wake estimate (UR1), the leakage on G (UR2), the psrr estimate's aim
# (UR4: 46 dB at 10 kHz, docs/benches.md "What holds the row"; printed, not refused).
WAKE_LIMIT_S = 8e-6
G_LEAK_LIMIT_V = 1e-3
PSRR_ESTIMATE_AIM_DB, PSRR_F_HZ = 46.0, 1e4
SETTLE_LN = math.log(100)           # settling to 1% of the step
# The devices whose V_th mismatch the folded spread counts besides the core's (the pair, the fold sources, the NMOS
# mirror); the sensitivity run of study e9 gives the cascodes 0.077 (MPCA) and 0.034 V/V (MNCA): left out.
FOLDED_DROPPED_TERMS = ("amp_pair", "amp_load")


def folded_params(w_unit_um: float, pair_w_um: float) -> FoldedAmpParams:
    return FoldedAmpParams(nmos_unit=FOLD_NUNIT, m_nb=FOLD_M_NB, m_tail=FOLD_M_TAIL, m_cp_feed=FOLD_M_CP_FEED,
                           pair=Mos(pair_w_um, L_PAIR_UM, 1), fold=Mos(w_unit_um, L_MIRROR_UM, FOLD_UNITS),
                           cn_feed=FOLD_CN_FEED, m_bias=FOLD_M_BIAS, pcas=FOLD_PCAS, cp_diode=FOLD_CP_DIODE,
                           ncas=FOLD_NCAS, cn_diode=FOLD_CN_DIODE, nmirror=FOLD_NMIRROR, cg_side_um=FOLD_CG_SIDE_UM)


def vdsat(gm_id: float, temp_c: float) -> float:
    """V_DS,sat = max(2 / (gm/ID), 4 V_T), as the default's headroom."""
    return max(2 / gm_id, 4 * vt(temp_c))


@dataclass(frozen=True)
class FoldedBias:
    """The folded amplifier's currents (A) and node voltages (V) at one point; every current a copy of the core's
    branch current I1 (M1), with the copies' lambda (gds/I_D of the mirror unit and of the NMOS unit)."""
    vdd_v: float
    temp_c: float
    i1_a: float
    i_nb_a: float      # M4 into MNB
    i_t_a: float       # MNT
    i_f_a: float       # each fold source
    i_c_a: float       # each cascode, I_F - I_T / 2; the NMOS mirror's too
    i_cp_a: float      # MNCP into MPCD
    i_cn_a: float      # MPCN into MNCD
    v_a: float
    v_g: float
    v_nb: float
    v_t: float
    v_cp: float
    v_fa: float        # FA = FB at balance
    v_cn: float
    v_n: float
    v_ng: float        # NG = NN at balance
    gm_id: dict        # gm/ID (/V) by device: M1, MNB, MI, MPF, MPCA, MPCD, MNCD, MNMA, MNCA

    def vdsat(self, name: str) -> float:
        return vdsat(self.gm_id[name], self.temp_c)


def folded_bias(process: str, temp_c: float, vdd_v: float, state: CoreState, mir: MirrorParams,
                f: FoldedAmpParams, tables: Path) -> FoldedBias:
    """Each copy from the gm/ID tables at its device's current (V_GS at |V_DS| 0.3 V, as the default's loop); three
    fixed-point passes for the copies' lambda."""
    unit = mir.unit
    for name, size in (("fold", f.fold), ("cn_feed", f.cn_feed)):
        if size.l_um != unit.l_um:
            raise InputError(f"FoldedAmpParams.{name}: L = {size.l_um:g} um is not the mirror unit's {unit.l_um:g} um:"
                             f" the folded sizing takes its current as a copy by width")
    at = lambda device, size, m, i: at_density(device, process, temp_c, size.l_um, 0.3, i / (size.w_um * m), tables)

    def lifted(device: str, size: Mos, i: float, v_sb: float) -> tuple[float, float]:
        """(gm/ID, |V_GS|) of a device whose source is v_sb off its bulk: V_th raised by (gmb/gm) V_SB (the tables
        hold source and bulk together)."""
        g, point = at(device, size, size.m, i)
        gmb_gm = gmid.small_signal(device, process, temp_c, size.l_um, 0.3, g, tables).gmb_gm
        return g, point.vgs_v + gmb_gm * v_sb

    i_unit = state.i1_a / mir.m_core
    g_m, m1 = at(PMOS, unit, 1, i_unit)
    lam_p = gmid.small_signal(PMOS, process, temp_c, unit.l_um, 0.3, g_m, tables).gds_id
    v_g = vdd_v - m1.vgs_v
    # A PMOS copy on G at V_SD = V_DD - v_drain against M1 at V_DD - V_A.
    copy_p = lambda units, v_drain: units * i_unit * (1 + lam_p * (state.v_a - v_drain))
    n = f.nmos_unit
    v_nb = v_t = v_cp = v_fa = v_cn = 0.0
    i_nb = f.m_bias * i_unit
    for _ in range(3):
        g_nb, nb = at(NMOS, n, f.m_nb, i_nb)
        v_nb = nb.vgs_v
        i_nb = copy_p(f.m_bias, v_nb)
    lam_n = gmid.small_signal(NMOS, process, temp_c, n.l_um, 0.3, g_nb, tables).gds_id
    copy_n = lambda m, v_drain: i_nb * m / f.m_nb * (1 + lam_n * (v_drain - v_nb))
    n_f = f.fold.w_um * f.fold.m / unit.w_um
    i_t, i_cp, i_f = i_nb * f.m_tail / f.m_nb, i_nb * f.m_cp_feed / f.m_nb, n_f * i_unit
    i_cn = f.cn_feed.w_um * f.cn_feed.m / unit.w_um * i_unit
    for _ in range(3):
        g_i, vgs_i = lifted(NMOS, f.pair, i_t / 2, v_t)
        v_t = state.v_a - vgs_i
        g_cpd, cpd = at(PMOS, f.cp_diode, f.cp_diode.m, i_cp)
        v_cp = vdd_v - cpd.vgs_v
        i_c = i_f - i_t / 2
        if not i_c > 0:
            raise InputError(f"folded amplifier at {process}, {vdd_v} V, {temp_c:g} C: each fold source carries "
                             f"{i_f * 1e6:.3f} uA, the pair's side {i_t / 2 * 1e6:.3f} uA: nothing is left for the "
                             f"cascodes")
        g_ca, vsg_ca = lifted(PMOS, f.pcas, i_c, vdd_v - v_fa)
        v_fa = v_cp + vsg_ca
        g_cnd, cnd = at(NMOS, f.cn_diode, f.cn_diode.m, i_cn)
        v_cn = cnd.vgs_v
        i_t, i_cp = copy_n(f.m_tail, v_t), copy_n(f.m_cp_feed, v_cp)
        i_f, i_cn = copy_p(n_f, v_fa), copy_p(f.cn_feed.w_um * f.cn_feed.m / unit.w_um, v_cn)
    i_c = i_f - i_t / 2
    g_f, _ = at(PMOS, f.fold, f.fold.m, i_f)
    g_ca, vsg_ca = lifted(PMOS, f.pcas, i_c, vdd_v - v_fa)
    g_mn, mn = at(NMOS, f.nmirror, f.nmirror.m, i_c)
    v_ng = 0.0
    for _ in range(3):
        g_nc, vgs_nc = lifted(NMOS, f.ncas, i_c, v_ng)
        v_ng = v_cn - vgs_nc
    return FoldedBias(vdd_v, temp_c, state.i1_a, i_nb, i_t, i_f, i_c, i_cp, i_cn, state.v_a, v_g, v_nb, v_t, v_cp,
                      v_cp + vsg_ca, v_cn, mn.vgs_v, v_ng,
                      {"M1": g_m, "MNB": g_nb, "MI": g_i, "MPF": g_f, "MPCA": g_ca, "MPCD": g_cpd, "MNCD": g_cnd,
                       "MNMA": g_mn, "MNCA": g_nc})


def _at_vgs(device: str, process: str, temp_c: float, l_um: float, vgs_v: float, tables: Path) -> tuple[float, float]:
    """(ID/W in A/um, C_dd/W in F/um) at |V_GS| and |V_DS| 0.6 V from the gm/ID tables (W 10 um): each length's row
    log-interpolated in V_GS, then in log L between the table's lengths; for the devices that the default reads at
    the nearest table length (_current_at_vgs)."""
    lengths = list(gmid.LENGTHS_UM)
    if not lengths[0] <= l_um <= lengths[-1]:
        raise InputError(f"{device}: L = {l_um:g} um is outside the gm/ID tables ({lengths[0]:g} to "
                         f"{lengths[-1]:g} um)")
    table = gmid.read_table(tables / f"{device}_{process}_{int(temp_c)}.csv")
    logs = []
    for l_key, w in gmid.weights(lengths, l_um, log=True):
        rows = table[np.isclose(table["l_um"], l_key) & np.isclose(table["vds_v"], 0.6)].sort_values("vgs_v")
        if rows.empty or (rows[["id_a", "cdd_f"]] <= 0).to_numpy().any():
            raise InputError(f"{device} {process} {temp_c:g} C: no positive rows at L = {l_key:g} um, |V_DS| 0.6 V in "
                             f"the gm/ID table (make gmid)")
        if not rows["vgs_v"].iloc[0] <= vgs_v <= rows["vgs_v"].iloc[-1]:
            raise InputError(f"{device} {process} {temp_c:g} C: |V_GS| {vgs_v:g} V is outside the gm/ID table")
        at = lambda column: np.interp(vgs_v, rows["vgs_v"], np.log(rows[column] / gmid.W_UM))
        logs.append((w, at("id_a"), at("cdd_f")))
    return math.exp(sum(w * i for w, i, _ in logs)), math.exp(sum(w * c for w, _, c in logs))


def _vgs_at_current(device: str, process: str, temp_c: float, l_um: float, id_w: float, tables: Path) -> float:
    """|V_GS| where ID/W (A/um) is id_w, from the table at |V_DS| 0.6 V (the inverse of _current_at_vgs)."""
    rows = _rows_at_vds_06(device, process, temp_c, l_um, tables)
    log_i = np.log(rows["id_w"].to_numpy())
    if not np.all(np.diff(log_i) > 0) or not log_i[0] <= math.log(id_w) <= log_i[-1]:
        raise InputError(f"{device} {process} {temp_c:g} C, L = {l_um:g} um: ID/W = {id_w:.3g} A/um is outside the "
                         f"table's rows at |V_DS| 0.6 V (make gmid)")
    return float(np.interp(math.log(id_w), log_i, rows["vgs_v"].to_numpy()))


@dataclass(frozen=True)
class FoldedStage:
    """One point of the folded block: the bias, every device's small-signal figures, the loop and its nodes."""
    bias: FoldedBias
    dev: dict          # MosPoint by device name
    c_g_parts: dict    # F, every capacitance on G
    c_fa_f: float
    c_n_f: float
    r_p_ohm: float     # R_out's PMOS side
    r_n_ohm: float     # and its NMOS side
    nodes: loop_model.CoreNodes
    out: loop_model.FoldedOutput
    k_s: loop_model.Rational
    t_s: loop_model.Rational
    fig: dict          # loop_model.margin of T(s)
    r1_ohm: float
    r3_ohm: float

    @property
    def c_g_f(self) -> float:
        return sum(self.c_g_parts.values())

    @property
    def r_out_ohm(self) -> float:
        return 1 / (1 / self.r_p_ohm + 1 / self.r_n_ohm)

    @property
    def loop_gain_db(self) -> float:
        return 20 * math.log10(self.t_s.dc)


def folded_stage(core: Core, c, temp_c: float, vdd_v: float, params: BandgapParams, tables: Path) -> FoldedStage:
    """The folded block at one point: the core without the switches' leakage, as the default's loop."""
    mir, f, su, pd = params.mirror, params.folded, params.startup, params.pd
    s0 = core.solve(temp_c, vdd_v)
    b = folded_bias(c.process, temp_c, vdd_v, s0, mir, f, tables)
    mp = lambda device, size, m, i, vds: mos_point(device, c.process, temp_c, size, m, i, vds, tables)
    i_side = b.i_t_a / 2
    dev = {"M1": mp(PMOS, mir.unit, mir.m_core, b.i1_a, vdd_v - b.v_a),
           "MI": mp(NMOS, f.pair, f.pair.m, i_side, b.v_fa - b.v_t),
           "MNT": mp(NMOS, f.nmos_unit, f.m_tail, b.i_t_a, b.v_t),
           "MPF": mp(PMOS, f.fold, f.fold.m, b.i_f_a, vdd_v - b.v_fa),
           "MPCA": mp(PMOS, f.pcas, f.pcas.m, b.i_c_a, b.v_fa - b.v_g),
           "MPCB": mp(PMOS, f.pcas, f.pcas.m, b.i_c_a, b.v_fa - b.v_n),
           "MNCA": mp(NMOS, f.ncas, f.ncas.m, b.i_c_a, b.v_g - b.v_ng),
           "MNCB": mp(NMOS, f.ncas, f.ncas.m, b.i_c_a, b.v_n - b.v_ng),
           "MNMA": mp(NMOS, f.nmirror, f.nmirror.m, b.i_c_a, b.v_ng),
           "MNMB": mp(NMOS, f.nmirror, f.nmirror.m, b.i_c_a, b.v_ng),
           "M4": mp(PMOS, mir.unit, f.m_bias, b.i_nb_a, vdd_v - b.v_nb),
           "MPCN": mp(PMOS, f.cn_feed, f.cn_feed.m, b.i_cn_a, vdd_v - b.v_cn)}
    _, cdd_msg = _at_vgs(NMOS, c.process, temp_c, su.pulldown.l_um, 0.0, tables)
    _, cdd_mpg = _at_vgs(PMOS, c.process, temp_c, pd.g_switch.l_um, 0.0, tables)
    c_g_parts = {"M1..M3 C_gg": 3 * dev["M1"].cgg, "M4 C_gg": dev["M4"].cgg, "MPFA, MPFB C_gg": 2 * dev["MPF"].cgg,
                 "MPCN C_gg": dev["MPCN"].cgg, "MPCA C_dd": dev["MPCA"].cdd, "MNCA C_dd": dev["MNCA"].cdd,
                 "MSG0 C_dd (off)": cdd_msg * su.pulldown.w_um * su.pulldown.m,
                 "MPG C_dd (off)": cdd_mpg * pd.g_switch.w_um * pd.g_switch.m}
    if f.cg_side_um:
        c_g_parts["C_G cmim"] = cmim_f(kit_cmim(c.cap), f.cg_side_um, f.cg_side_um)
    d = dev
    r_p = d["MPCA"].gm / d["MPCA"].gds / (d["MPF"].gds + d["MI"].gds)
    r_n = d["MNCA"].gm / d["MNCA"].gds / d["MNMA"].gds
    c_fa = d["MPF"].cdd + d["MI"].cdd + d["MPCA"].cgs
    c_n = d["MNMA"].cgg + d["MNMB"].cgg + d["MPCB"].cdd + d["MNCB"].cdd
    nodes, _ = _core_nodes(core, c, temp_c, s0, d["M1"], d["MI"], d["MNT"])
    out = loop_model.FoldedOutput(gm_i=d["MI"].gm, c_dg_i=d["MI"].cdg, gm_ca=d["MPCA"].gm, c_fa=c_fa,
                                  gm_mb=d["MNMB"].gm, c_n=c_n, g_out=1 / r_p + 1 / r_n, c_g=sum(c_g_parts.values()))
    k_s = loop_model.core_k(nodes)
    t_s = k_s * loop_model.folded_output(out)
    ru = core.r_unit(temp_c)
    return FoldedStage(b, dev, c_g_parts, c_fa, c_n, r_p, r_n, nodes, out, k_s, t_s, loop_model.margin(t_s),
                       core.n_r1 * ru, core.n_r3 * ru)


# The equations' checks, each on plain numbers (the tests call them with hand-made inputs).

class Holds:
    """Runs a check: its InputError refuses the sizing when refuse (amp_topology is folded: the folded block is the
    one drawn); else the miss is printed as NOT MET and kept (the folded block sized beside the drawn follower)."""

    def __init__(self, refuse: bool, rep):
        self.refuse, self.rep, self.misses = refuse, rep, []

    def __call__(self, check, *args) -> None:
        try:
            check(*args)
        except InputError as exc:
            if self.refuse:
                raise
            self.misses.append(str(exc))
            self.rep.eq(f"folded NOT MET (refused when amp_topology is folded): {exc}")


def least(rows: list[tuple[float, str]], what: str) -> tuple[float, str]:
    """The least (value, name) of the rows, a tie to the first name in sorted order; none or a value that is not a
    finite number is refused."""
    if not rows or any(not isinstance(v, (int, float)) or not math.isfinite(v) for v, _ in rows):
        raise InputError(f"{what}: {rows!r}: none, or not a finite number")
    return min(rows, key=lambda row: (row[0], row[1]))


def most(rows: list[tuple[float, str]], what: str) -> tuple[float, str]:
    """The greatest (value, name) of the rows, a tie to the first name in sorted order; as least()."""
    value, name = least([(-v, n) for v, n in rows], what)
    return -value, name


def hold_headroom(slack_v: float, margin_v: float, inequality: str, where: str) -> None:
    if not (math.isfinite(slack_v) and math.isfinite(margin_v)):
        raise InputError(f"folded headroom {inequality}: slack {slack_v!r}, margin {margin_v!r}: not a number")
    if slack_v < margin_v:
        raise InputError(f"folded headroom inequality {inequality} fails at {where}: slack {slack_v * 1e3:.1f} mV, "
                         f"margin {margin_v * 1e3:.0f} mV")


def folded_iq_parts(b: FoldedBias, stack_a: float) -> dict[str, float]:
    """IQ = 3 I1 + NB (M4) + 2 I_F (the fold sources carry the tail and both cascodes) + I_CP + I_CN + the start-up
    stack's static current."""
    return {"3 I1": 3 * b.i1_a, "NB": b.i_nb_a, "2 I_F": 2 * b.i_f_a, "I_CP": b.i_cp_a, "I_CN": b.i_cn_a,
            "stack": stack_a}


def hold_iq(iq_by_corner: dict[str, float], limit_a: float) -> None:
    if not iq_by_corner or any(not math.isfinite(v) or v <= 0 for v in iq_by_corner.values()):
        raise InputError(f"folded IQ by corner {iq_by_corner}: none, or not a positive current")
    over = {name: v for name, v in iq_by_corner.items() if v > limit_a}
    if over:
        name = max(sorted(over), key=over.get)
        raise InputError(f"folded IQ {over[name] * 1e6:.3f} uA at {name} is above the iq limit {limit_a * 1e6:g} uA")


def hold_wake(t_s: float, where: str, limit_s: float = WAKE_LIMIT_S) -> None:
    if not math.isfinite(t_s) or t_s < 0:
        raise InputError(f"folded wake estimate at {where}: {t_s!r} s is not a time")
    if t_s > limit_s:
        raise InputError(f"folded wake estimate {t_s * 1e6:.2f} us at {where} is over {limit_s * 1e6:g} us (UR1)")


def hold_g_leakage(shift_v: float, where: str, limit_v: float = G_LEAK_LIMIT_V) -> None:
    if not math.isfinite(shift_v):
        raise InputError(f"folded leakage on G at {where}: VREF shift {shift_v!r} V is not a number")
    if abs(shift_v) > limit_v:
        raise InputError(f"folded leakage on G moves VREF {shift_v * 1e3:+.3f} mV at {where}: more than "
                         f"{limit_v * 1e3:g} mV (UR2)")


def psrr_estimate_db(gm_in_s: float, k0: float, c_s_f: float, gm_m_s: float, r3_ohm: float,
                     f_hz: float = PSRR_F_HZ) -> float:
    """psrr ~ G_L / (omega C_S gm_M R3), G_L = gm_in K(0): G's capacitance to VSS draws omega C_S per volt of VDD,
    which the loop answers with a V_SG error of that over G_L, and M3 turns that into gm_M R3 of VREF."""
    values = {"gm_in": gm_in_s, "K(0)": k0, "C_S": c_s_f, "gm_M": gm_m_s, "R3": r3_ohm, "f": f_hz}
    for name, v in values.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise InputError(f"psrr estimate: {name} = {v!r} is not a positive number")
    return 20 * math.log10(gm_in_s * k0 / (2 * math.pi * f_hz * c_s_f * gm_m_s * r3_ohm))


def release_fraction(sink_at, source_at, r_low: float) -> float:
    """The core's fraction r of its final current where the replicas' sink(r) meets the stack's source(r): the
    least r in [r_low, 1] with sink >= source; refused when the sink is under the source at the final current."""
    gap = lambda r: sink_at(r) - source_at(r)
    if not gap(1.0) > 0:
        raise InputError(f"start-up: the replicas sink {sink_at(1.0) * 1e9:.3g} nA at the final current, the stack "
                         f"sources {source_at(1.0) * 1e9:.3g} nA: the start-up device is never released")
    if gap(r_low) >= 0:
        return r_low
    return brentq(gap, r_low, 1.0, xtol=1e-6)


def wake_estimate(c_g_f: float, dv_v: float, i_slew_a: float, r: float, f_c_hz: float) -> dict:
    """The wake after the release (s): dv_v = V_SG at the release - its final value. Below the final (dv_v <= 0, the
    release case) the amplifier slews G with (2 I_F - I_T) r, r the core's fraction of I1 then; past it (the
    overshoot case) with 2 I_F - I_T, the final current's (a bound: the copies carry more while the core is above
    it). Then it settles in ln(100) / (2 pi f_c)."""
    for name, v in (("C_G", c_g_f), ("2 I_F - I_T", i_slew_a), ("r", r), ("f_c", f_c_hz)):
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise InputError(f"wake estimate: {name} = {v!r} is not a positive number")
    if not isinstance(dv_v, (int, float)) or not math.isfinite(dv_v):
        raise InputError(f"wake estimate: V_SG at the release - its final value = {dv_v!r} V is not a number")
    over = dv_v > 0
    slew = c_g_f * abs(dv_v) / (i_slew_a * (1.0 if over else r))
    settle = SETTLE_LN / (2 * math.pi * f_c_hz)
    return {"case": "overshoot" if over else "release", "slew_s": slew, "settle_s": settle, "estimate_s": slew + settle}


def _point_name(c, vdd_v: float, temp_c: float) -> str:
    return f"{c.name}, {vdd_v:g} V, {temp_c:g} C"


def _folded(spec, params, core_for, switch_table: Leakage, spread: dict, mm: dict, tables: Path, rep) -> dict:
    """The folded amplifier's equations, every one printed ("folded ..." lines), and its predictions."""
    f, mir = params.folded, params.mirror
    stages: dict = {}

    def stage(c, vdd_v: float, temp_c: float) -> FoldedStage:
        key = (c.name, vdd_v, temp_c)
        if key not in stages:
            stages[key] = folded_stage(core_for(c), c, temp_c, vdd_v, params, tables)
        return stages[key]

    n_f = f.fold.w_um * f.fold.m / mir.unit.w_um
    n_cn = f.cn_feed.w_um * f.cn_feed.m / mir.unit.w_um
    rep.eq(f"folded amplifier (FoldedAmpParams, issue 20; amp_topology {params.amp_topology}): pair {f.pair.w_um:g} / "
           f"{f.pair.l_um:g} um (the default's, from the spread budget), fold sources MPFA, MPFB {f.fold.w_um:g} / "
           f"{f.fold.l_um:g} um x {f.fold.m} (the sized mirror unit), the rest the choices of study e9 (sizing.FOLD_*). "
           f"Every current a copy of M1's I1: NB = {f.m_bias} / {mir.m_core} I1 (M4), I_T = {f.m_tail} / {f.m_nb} NB, "
           f"I_F = {n_f:g} / {mir.m_core} I1, I_C = I_F - I_T / 2, I_CP = {f.m_cp_feed} / {f.m_nb} NB, "
           f"I_CN = {n_cn:.4g} / {mir.m_core} I1; each with its lambda (gds/I_D of the mirror and NMOS units). Node "
           f"voltages from the V_GS of each device at its current; the pair's and the cascodes' V_th raised by "
           f"(gmb/gm) V_SB (the tables hold source and bulk together)")
    hold = Holds(params.amp_topology == "folded", rep)
    rep.eq("folded checks: " + ("a miss is refused (amp_topology is folded)" if hold.refuse else
                                f"amp_topology is {params.amp_topology}: a miss is printed as NOT MET and kept in "
                                f"predictions.json (folded.not_met), not refused"))
    out = {"headroom": _folded_headroom(spec, stage, hold, rep)}
    out["loop"] = _folded_loop(spec, stage, rep)
    out["spread"] = _folded_spread(spec, stage, core_for, spread, mm, params, rep)
    out["psrr"] = _folded_psrr(spec, stage, rep)
    out["startup"] = _folded_startup(spec, stage, core_for, params, tables, hold, rep)
    out["vref_sized_v"] = params.vref_v
    out["corners"] = _folded_predictions(spec, stage, core_for, switch_table, params, tables, hold, rep)
    out["not_met"] = hold.misses
    return out


def _folded_headroom(spec, stage, hold, rep) -> dict:
    """Fold: V_DD - V_SD,sat,F - V_SD,sat,MPCA >= G + margin; NMOS mirror: G >= V_DS,sat,MNMA + V_DS,sat,MNCA + margin;
    at every point of the iq row (DR8, RR3)."""
    rows = {"fold": [], "mirror": []}
    for point in spec.points("iq"):
        b = stage(point.corner, point.vdd_v, point.temp_c).bias
        name = _point_name(point.corner, point.vdd_v, point.temp_c)
        rows["fold"].append((b.vdd_v - b.vdsat("MPF") - b.vdsat("MPCA") - b.v_g, name, b))
        rows["mirror"].append((b.v_g - b.vdsat("MNMA") - b.vdsat("MNCA"), name, b))
    out = {}
    for which, inequality in (("fold", "V_DD - V_SD,sat,F - V_SD,sat,MPCA >= G + margin"),
                              ("mirror", "G >= V_DS,sat,MNMA + V_DS,sat,MNCA + margin")):
        slack, name = least([(s, n) for s, n, _ in rows[which]], f"folded headroom, {which}")
        b = next(b for s, n, b in rows[which] if n == name)
        span = f"{min(s for s, _, _ in rows[which]) * 1e3:.1f} to {max(s for s, _, _ in rows[which]) * 1e3:.1f} mV"
        if which == "fold":
            rep.eq(f"folded headroom, fold: worst at {name}: V_DD {b.vdd_v:g} - V_SD,sat,F {b.vdsat('MPF'):.3f} - "
                   f"V_SD,sat,MPCA {b.vdsat('MPCA'):.3f} = {b.vdd_v - b.vdsat('MPF') - b.vdsat('MPCA'):.3f} V >= "
                   f"G {b.v_g:.3f} V (V_DD - V_SG,M); slack {slack * 1e3:.1f} mV against the margin "
                   f"{spec.headroom_margin_v * 1e3:.0f} mV ({span} at the {len(rows[which])} points); at the bias "
                   f"V_SD,F = V_DD - FA {b.vdd_v - b.v_fa:.3f} V, V_SD,MPCA = FA - G {b.v_fa - b.v_g:.3f} V "
                   f"(CP {b.v_cp:.3f}, FA {b.v_fa:.3f} V)")
        else:
            rep.eq(f"folded headroom, NMOS mirror: worst at {name}: G {b.v_g:.3f} >= V_DS,sat,MNMA "
                   f"{b.vdsat('MNMA'):.3f} + V_DS,sat,MNCA {b.vdsat('MNCA'):.3f} = "
                   f"{b.vdsat('MNMA') + b.vdsat('MNCA'):.3f} V; slack {slack * 1e3:.1f} mV against the margin "
                   f"{spec.headroom_margin_v * 1e3:.0f} mV ({span} at the {len(rows[which])} points); at the bias "
                   f"V_DS,MNMA = NG {b.v_ng:.3f} V, V_DS,MNCA = G - NG {b.v_g - b.v_ng:.3f} V (CN {b.v_cn:.3f} V)")
        hold(hold_headroom, slack, spec.headroom_margin_v, inequality, name)
        out[which] = {"worst": name, "slack_v": slack}
    return out


def _folded_loop(spec, stage, rep) -> dict:
    rep.eq("folded loop model: T(s) = K(s) A_F(s), broken at G as the loop bench breaks it (every gate on G is in "
           "cwr_mirror); K(s) the default's core model with the folded pair on A and B;")
    rep.eq("  A_F(s) = (gm_I - s C_dg,I) a_F (1 + a_N) / 2 / Y_G, a_F = gm_MPCA / (gm_MPCA + s C_FA), a_N = gm_MNMB / "
           "(gm_MNMB + s C_N), Y_G = 1 / R_out + s C_G;")
    rep.eq("  R_out = R_p || R_n, R_p = r_o,MPCA gm_MPCA (r_o,F || r_o,I), R_n = r_o,MNCA gm_MNCA r_o,MNMA; "
           "T(0) = K(0) gm_I R_out; PM as the default's (the least over the crossings, 1 Hz to 100 MHz)")
    pole = lambda g, c_f: g / (2 * math.pi * c_f)
    out = {}
    for c in spec.corners:
        st = stage(c, c.vdd_v, c.temp_c)
        b, d, fig = st.bias, st.dev, st.fig
        loop_db = st.loop_gain_db
        f_g = 1 / (2 * math.pi * st.r_out_ohm * st.c_g_f)
        f_n, f_fa = pole(d["MNMB"].gm, st.c_n_f), pole(d["MPCA"].gm, st.c_fa_f)
        out[c.name] = {"loop_gain_db": loop_db, "pm_deg": fig["pm_deg"], "f_c_hz": fig["f_0db_hz"],
                       "crossings": fig["crossings"], "k_dc": st.k_s.dc, "gm_in_s": d["MI"].gm,
                       "r_out_ohm": st.r_out_ohm, "r_p_ohm": st.r_p_ohm, "r_n_ohm": st.r_n_ohm, "c_g_f": st.c_g_f,
                       "c_fa_f": st.c_fa_f, "c_n_f": st.c_n_f, "f_g_hz": f_g, "f_n_hz": f_n, "f_fa_hz": f_fa,
                       "poles_hz": [[z.real, z.imag] for z in st.t_s.poles_hz()],
                       "zeros_hz": [[z.real, z.imag] for z in st.t_s.zeros_hz()]}
        rep.eq(f"folded loop at {c.name} ({c.vdd_v} V, {c.temp_c:g} C): I1 {b.i1_a * 1e6:.3f} uA, NB "
               f"{b.i_nb_a * 1e6:.3f}, I_T {b.i_t_a * 1e6:.3f}, I_F {b.i_f_a * 1e6:.3f}, I_C {b.i_c_a * 1e6:.3f} uA; "
               f"G {b.v_g:.3f}, FA {b.v_fa:.3f}, CP {b.v_cp:.3f}, CN {b.v_cn:.3f}, N {b.v_n:.3f}, NG {b.v_ng:.3f}, "
               f"NB {b.v_nb:.3f}, T {b.v_t:.3f} V; |V_DS| pair {d['MI'].vds_text()}, fold {d['MPF'].vds_text()}, MPCA "
               f"{d['MPCA'].vds_text()}, MNCA {d['MNCA'].vds_text()}, MNMA {d['MNMA'].vds_text()} V")
        r_o = lambda name: 1 / d[name].gds / 1e6
        rep.eq(f"  R_out: R_p = r_o,MPCA {r_o('MPCA'):.1f} Mohm x gm_MPCA {d['MPCA'].gm * 1e6:.2f} uS x (r_o,F "
               f"{r_o('MPF'):.1f} || r_o,I {r_o('MI'):.1f} Mohm) = {st.r_p_ohm / 1e6:.0f} Mohm; R_n = r_o,MNCA "
               f"{r_o('MNCA'):.1f} Mohm x gm_MNCA {d['MNCA'].gm * 1e6:.2f} uS x r_o,MNMA {r_o('MNMA'):.1f} Mohm = "
               f"{st.r_n_ohm / 1e6:.0f} Mohm; R_out {st.r_out_ohm / 1e6:.1f} Mohm")
        rep.eq(f"  T(0) = K(0) {st.k_s.dc:.3f} x gm_I {d['MI'].gm * 1e6:.2f} uS x R_out {st.r_out_ohm / 1e6:.1f} Mohm = "
               f"{st.t_s.dc:.0f}: DC loop gain {loop_db:.1f} dB (aim {spec.loop_gain_db:.0f} dB: "
               f"{'met' if loop_db >= spec.loop_gain_db else 'NOT MET'})")
        parts = " + ".join(f"{name} {v * 1e12:.3f}" for name, v in st.c_g_parts.items())
        rep.eq(f"  C_G = {parts} = {st.c_g_f * 1e12:.3f} pF: pole at G 1 / (2 pi R_out C_G) {f_g:.0f} Hz")
        rep.eq(f"  non-dominant: K(s) poles {loop_model.describe(st.k_s.poles_hz())}; node N gm_MNMB "
               f"{d['MNMB'].gm * 1e6:.2f} uS / (2 pi C_N {st.c_n_f * 1e12:.3f} pF: C_gg of MNMA and MNMB, C_dd of MPCB "
               f"and MNCB) {f_n / 1e6:.2f} MHz, its zero {2 * f_n / 1e6:.2f} MHz; nodes FA, FB gm_MPCA "
               f"{d['MPCA'].gm * 1e6:.2f} uS / (2 pi C_FA {st.c_fa_f * 1e12:.3f} pF: C_dd,F + C_dd,I + C_gs,MPCA) "
               f"{f_fa / 1e6:.2f} MHz; the pair's C_dg,I {d['MI'].cdg * 1e12:.3f} pF: RHP zero "
               f"{pole(d['MI'].gm, d['MI'].cdg) / 1e3:.0f} kHz")
        rep.eq(f"  T(s) poles {loop_model.describe(st.t_s.poles_hz())}; zeros {loop_model.describe(st.t_s.zeros_hz())}"
               f": crossing {fig['f_0db_hz'] / 1e3:.0f} kHz, PM {fig['pm_deg']:.1f} deg ({fig['crossings']} "
               f"crossing(s))")
    return out


def _folded_spread(spec, stage, core_for, spread: dict, mm: dict, params, rep) -> dict:
    """The folded amplifier's offset terms at tt, 27 C through the core's dVREF/dV_os; the core's terms as sized."""
    typ = next(c for c in spec.corners if c.name == "tt")
    st, f = stage(typ, typ.vdd_v, typ.temp_c), params.folded
    core = core_for(typ)
    base = core.solve(typ.temp_c, typ.vdd_v).vref_v
    a_vt_n, a_vt_p = mm[VT_MISMATCH[NMOS]], mm[VT_MISMATCH[PMOS]]
    gm_in = st.dev["MI"].gm
    sig = {"pair": a_vt_n / math.sqrt(f.pair.area_um2), "fold": a_vt_p / math.sqrt(f.fold.area_um2),
           "nmirror": a_vt_n / math.sqrt(f.nmirror.area_um2)}
    gain = {"pair": 1.0, "fold": st.dev["MPF"].gm / gm_in, "nmirror": st.dev["MNMA"].gm / gm_in}
    terms, per_device = {}, {}
    for name in sig:
        sigma_os = math.sqrt(2) * sig[name] * gain[name]
        try:
            shifted = core.solve(typ.temp_c, typ.vdd_v, {"vos_v": sigma_os}).vref_v
        except ValueError:
            raise InputError(f"folded spread term {name}: sigma {sigma_os:.4g} V leaves the core model without a "
                             "solution") from None
        terms[f"amp_{name}"] = abs(shifted - base) / base
        per_device[name] = terms[f"amp_{name}"] / math.sqrt(2)
    sens = (core.solve(typ.temp_c, typ.vdd_v, {"vos_v": 1e-4}).vref_v - base) / 1e-4
    # The core's terms at 27 C, the folded study's one temperature (the default's budget holds every temperature).
    at_27 = spread["by_temp"][f"{typ.temp_c:g}"]
    core_terms = {k: v for k, v in at_27.items() if k != "total" and k not in FOLDED_DROPPED_TERMS}
    total = math.sqrt(sum(v * v for v in core_terms.values()) + sum(v * v for v in terms.values()))
    rep.eq(f"folded spread at tt, 27 C (one sigma each, through dVREF/dV_os {sens:.2f} of the core model; V_th only, "
           f"as the sensitivity run of study e9; the cascodes left out: 0.077 and 0.034 V/V there):")
    labels = {"pair": ("the pair", "sqrt(2) sigma_Vt,I", "MIA"),
              "fold": ("the fold sources", "sqrt(2) sigma_Vt,F gm_F / gm_I", "MPFA"),
              "nmirror": ("the NMOS mirror", "sqrt(2) sigma_Vt,N gm_N / gm_I", "MNMA")}
    for name, (what, formula, device) in labels.items():
        rep.eq(f"  amp_{name:8s} {what}: {formula} = sqrt(2) x {sig[name] * 1e3:.4f} mV x {gain[name]:.3f} = "
               f"{math.sqrt(2) * sig[name] * gain[name] * 1e3:.4f} mV -> {terms['amp_' + name] * 100:.4f}% "
               f"({per_device[name] * 100:.4f}% each device; |dVREF/dV_th,{device}| {abs(sens) * gain[name]:.2f} V/V)")
    rep.eq(f"  total (root-sum-square, the core's terms as sized) {total * 100:.4f}% beside the default's "
           f"{at_27['total'] * 100:.4f}% at 27 C; the aim {spec.sigma_vref_rel * 100:.2f}%: "
           f"{'met' if total <= spec.sigma_vref_rel else 'NOT MET'}, the limit "
           f"{spec.limit('vref_spread') * 100:.4f}%: {'within' if total <= spec.limit('vref_spread') else 'PAST'}")
    return {**core_terms, **terms, "total": total, "per_device": per_device, "dvref_dvos": sens}


def psrr_at(st: FoldedStage) -> dict:
    """The psrr estimate at one point: C_S term by term from the stage's devices."""
    d = st.dev
    c_s = {"M1..M3 C_gd": 3 * d["M1"].cgd, "M4 C_gd": d["M4"].cgd, "MPCN C_gd": d["MPCN"].cgd,
           "MNCA C_dd": d["MNCA"].cdd, "MSG0 C_dd (off)": st.c_g_parts["MSG0 C_dd (off)"]}
    c_s_f = sum(c_s.values())
    return {"psrr_db": psrr_estimate_db(d["MI"].gm, st.k_s.dc, c_s_f, d["M1"].gm, st.r3_ohm), "c_s_f": c_s_f,
            "c_s_parts_f": c_s, "gm_in_s": d["MI"].gm, "k0": st.k_s.dc, "gm_m_s": d["M1"].gm, "r3_ohm": st.r3_ohm}


def _folded_psrr(spec, stage, rep) -> dict:
    rep.eq("folded psrr estimate at 10 kHz (UR4): psrr ~ G_L / (omega C_S gm_M R3), G_L = gm_I K(0); C_S: G's "
           "capacitance to nodes that do not follow VDD (M1..M3 C_gd to A, B, VREF; M4's to NB; MPCN's to CN; MNCA's "
           "C_dd to CN, NG and VSS; the start-up stack's drain, off). Left out: MPFA and MPFB's C_gd to FA and FB, "
           "MPCA's C_dd (FA and FB sit one V_SG,MPCA above CP, MPCD's diode from VDD: they follow VDD), MPG's C_dd "
           "(gate PDB and bulk at VDD). No wiring on the schematic; the C_S path only")
    out = {}
    for c in spec.corners:
        st = stage(c, c.vdd_v, c.temp_c)
        d = st.dev
        out[c.name] = psrr_at(st)
        c_s, c_s_f, db = out[c.name]["c_s_parts_f"], out[c.name]["c_s_f"], out[c.name]["psrr_db"]
        parts = " + ".join(f"{name} {v * 1e15:.1f}" for name, v in c_s.items())
        rep.eq(f"folded psrr at {c.name} ({c.vdd_v} V, {c.temp_c:g} C): G_L = gm_I {d['MI'].gm * 1e6:.2f} uS x K(0) "
               f"{st.k_s.dc:.3f} = {d['MI'].gm * st.k_s.dc * 1e6:.2f} uS; C_S = {parts} = {c_s_f * 1e15:.1f} fF; "
               f"gm_M {d['M1'].gm * 1e6:.2f} uS, R3 {st.r3_ohm / 1e3:.1f} kohm: {db:.1f} dB against the aim "
               f"{PSRR_ESTIMATE_AIM_DB:g} dB ({'met' if db >= PSRR_ESTIMATE_AIM_DB else 'NOT MET'})")
    return out


def release_ode(i_mirror, i_q1, c_a_f: float, r1_ohm: float, rate_v_per_s: float, v_sg0: float, v_a_release: float,
                t_max_s: float = 30e-6) -> tuple[float, float]:
    """A lags G: the start-up device pulls V_SG up at rate_v_per_s from v_sg0 (M1 off); M1's current i_mirror(V_SG)
    charges C_A against R1a and Q1's i_q1(V_A):
        C_A dV_A/dt = i_mirror(v_sg0 + rate t) - V_A / R1a - i_q1(V_A),   V_A(0) = 0.
    Returns (t, V_SG) when V_A reaches v_a_release; (inf, inf) when it does not within t_max_s."""
    for name, v in (("C_A", c_a_f), ("R1a", r1_ohm), ("rate", rate_v_per_s), ("V_A at the release", v_a_release)):
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise InputError(f"release model: {name} = {v!r} is not a positive number")
    rhs = lambda t, y: [(i_mirror(v_sg0 + rate_v_per_s * t) - y[0] / r1_ohm - i_q1(y[0])) / c_a_f]
    event = lambda t, y: y[0] - v_a_release
    event.terminal, event.direction = True, 1
    sol = solve_ivp(rhs, (0.0, t_max_s), [0.0], events=event, method="LSODA", max_step=5e-9, rtol=1e-6,
                    atol=1e-9)
    if not len(sol.t_events[0]):
        return math.inf, math.inf
    t = float(sol.t_events[0][0])
    return t, v_sg0 + rate_v_per_s * t


def wake_at(c, vdd: float, t: float, st: FoldedStage, core: Core, params, tables: Path) -> dict:
    """The release and the wake estimate at one point (see _folded_startup)."""
    su, mir = params.startup, params.mirror
    stack_l = min(su.pullup.l_um * su.n_pullup, 40.0)
    msg_l = su.pulldown.l_um * su.n_pulldown
    b = st.bias
    s = core.solve(t, vdd)
    k = core.k
    vbe = lambda i_unit: core.data.vbe(c.hbt, t, i_unit)
    lo, hi = k * 1.01e-9, k * 0.99e-6

    def i_q1(r: float) -> float:
        g = lambda i: i + vbe(i / k) / st.r1_ohm - r * s.i1_a
        return lo if g(lo) >= 0 else brentq(g, lo, hi, xtol=1e-15)

    r_low = (lo + vbe(lo / k) / st.r1_ohm) / s.i1_a
    sink = lambda r: su.n_replica * i_q1(r) / k
    source = lambda r: _current_at_vgs(PMOS, c.process, t, stack_l, vdd - r * s.vref_v, tables) * su.pullup.w_um
    r = release_fraction(sink, source, r_low)
    v_a_rel = vbe(i_q1(r) / k)
    w_m = mir.unit.w_um * mir.m_core
    v_sg = lambda rr: _vgs_at_current(PMOS, c.process, t, mir.unit.l_um, rr * s.i1_a / w_m, tables)
    v_final = v_sg(1.0)
    # Q1's current at V_A: the characterisation's V_BE(I) inverted, exponential outside its currents.
    grid = np.array(hbt.I_UNIT_A)
    vbe_grid = np.array([vbe(i) for i in grid])
    v_t = vt(t)

    def i_q1_at(v: float) -> float:
        if v < vbe_grid[0]:
            return k * grid[0] * math.exp((v - vbe_grid[0]) / v_t)
        if v > vbe_grid[-1]:
            return k * grid[-1] * math.exp((v - vbe_grid[-1]) / v_t)
        return k * math.exp(float(np.interp(v, vbe_grid, np.log(grid))))

    table = gmid.read_table(tables / f"{PMOS}_{c.process}_{int(t)}.csv")
    rows_m = table[np.isclose(table["l_um"], mir.unit.l_um) & np.isclose(table["vds_v"], 0.6)].sort_values("vgs_v")
    vgs_m, log_id_m = rows_m["vgs_v"].to_numpy(), np.log(rows_m["id_w"].to_numpy() * w_m)
    i_mirror = lambda v: math.exp(float(np.interp(v, vgs_m, log_id_m)))
    i_msg = _at_vgs(NMOS, c.process, t, msg_l, min(vdd, 1.2), tables)[0] * su.pulldown.w_um * su.pulldown.m
    t_rel, v_sg_rel = release_ode(i_mirror, i_q1_at, st.nodes.c_a, st.r1_ohm, i_msg / st.c_g_f, v_sg(1e-3), v_a_rel)
    i_slew = 2 * b.i_f_a - b.i_t_a
    if not i_slew > 0:
        raise InputError(f"folded start-up at {_point_name(c, vdd, t)}: 2 I_F - I_T = {i_slew * 1e6:.3f} uA: the "
                         f"amplifier cannot slew G")
    f_c = st.fig["f_0db_hz"]
    release = wake_estimate(st.c_g_f, v_sg(r) - v_final, i_slew, r, f_c)
    if math.isfinite(t_rel):
        r_at = i_mirror(v_sg_rel) / s.i1_a
        modelled = wake_estimate(st.c_g_f, v_sg_rel - v_final, i_slew, min(r_at, 1.0), f_c)
        total = t_rel + modelled["estimate_s"]
    else:
        r_at, modelled, total = math.inf, {"case": "never released", "slew_s": math.inf, "settle_s": math.inf,
                                           "estimate_s": math.inf}, math.inf
    return {"point": _point_name(c, vdd, t), "r": r, "sink_a": sink(r), "source_a": source(r),
            "v_a_release_v": v_a_rel, "v_sg_final_v": v_final, "v_sg_release_v": v_sg(r), "release": release,
            "i_msg_a": i_msg, "t_release_s": t_rel, "v_sg_at_release_v": v_sg_rel, "dv_over_v": v_sg_rel - v_final,
            "r_at_release": r_at, "modelled": modelled, "i_slew_a": i_slew, "c_g_f": st.c_g_f,
            "c_a_f": st.nodes.c_a, "f_c_hz": f_c, "total_s": total}


def _folded_startup(spec, stage, core_for, params, tables, hold, rep) -> dict:
    """The release point r and the wake estimate at every point of the startup row (wakes from power-down: G starts
    at VDD, S at VSS)."""
    su = params.startup
    msg_l = su.pulldown.l_um * su.n_pulldown
    rep.eq(f"folded start-up (UR1): the release r, a fraction of I1, where the replicas ({su.n_replica} units at V_BE = "
           f"V_A) sink what the stack sources at V_SG = V_DD - r VREF; at r, I_Q1 + V_BE(I_Q1 / k) / R1a = r I1, and "
           f"V_A,rel = V_BE(I_Q1 / k). The amplifier then slews G with (2 I_F - I_T) r over the V_SG still missing, "
           f"V_SG(1) - V_SG(r) (the mirror's table), against C_G, and settles in ln(100) / (2 pi f_c).")
    rep.eq(f"  That is not what the circuit does: G passes the final V_SG before the release and overshoots (a "
           f"transient at three points, ST-20c in docs/sizing.md). Modelled too: MSG ({su.n_pulldown} x "
           f"{su.pulldown.w_um:g} / {su.pulldown.l_um:g} um in series, taken as one of L {msg_l:g} um at V_GS = V_DD, "
           f"at most the tables' 1.2 V) pulls V_SG up at I_MSG / C_G while M1 charges A: C_A dV_A/dt = I_M1(V_SG) - "
           f"V_A / R1a - I_Q1(V_A) from V_A = 0 until V_A,rel. If V_SG is then past its final value, the amplifier slews "
           f"it back with 2 I_F - I_T (the final current's, a bound) and settles; else the release case holds with r "
           f"from V_SG. The estimate: the time to the release + the slew + the settling. Not modelled: S's fall and the "
           f"amplifier's own pull after the release, the smaller gate capacitance while M1 is off, the wake from the "
           f"VDD ramp")
    rows = [wake_at(p.corner, p.vdd_v, p.temp_c, stage(p.corner, p.vdd_v, p.temp_c), core_for(p.corner), params,
                    tables) for p in spec.points("startup")]
    for w in rows:
        rel, mod = w["release"], w["modelled"]
        rep.eq(f"folded wake at {w['point']}: r {w['r']:.3f} (sink {w['sink_a'] * 1e9:.1f} nA = source "
               f"{w['source_a'] * 1e9:.1f} nA, V_A,rel {w['v_a_release_v']:.3f} V); release case: V_SG "
               f"{w['v_sg_release_v']:.3f} -> {w['v_sg_final_v']:.3f} V, C_G {w['c_g_f'] * 1e12:.2f} pF, 2 I_F - I_T "
               f"{w['i_slew_a'] * 1e6:.3f} uA: {rel['slew_s'] * 1e6:.2f} + settle {rel['settle_s'] * 1e6:.2f} (f_c "
               f"{w['f_c_hz'] / 1e3:.0f} kHz) = {rel['estimate_s'] * 1e6:.2f} us; modelled: I_MSG "
               f"{w['i_msg_a'] * 1e6:.2f} uA, C_A {w['c_a_f'] * 1e12:.3f} pF: released at {w['t_release_s'] * 1e6:.2f} "
               f"us, V_SG {w['v_sg_at_release_v']:.3f} V ({w['dv_over_v'] * 1e3:+.0f} mV past the final, "
               f"{w['r_at_release']:.2f} x I1): {mod['case']} case {w['t_release_s'] * 1e6:.2f} + "
               f"{mod['slew_s'] * 1e6:.2f} + {mod['settle_s'] * 1e6:.2f} = {w['total_s'] * 1e6:.2f} us")
    _, name = most([(w["total_s"], w["point"]) for w in rows], "folded wake estimates")
    worst = next(w for w in rows if w["point"] == name)
    over = sum(w["total_s"] > WAKE_LIMIT_S for w in rows)
    rep.eq(f"folded wake estimate: worst {worst['total_s'] * 1e6:.2f} us at {worst['point']} "
           f"({worst['modelled']['case']} case), the least {min(w['total_s'] for w in rows) * 1e6:.2f} us; {over} of "
           f"{len(rows)} points over {WAKE_LIMIT_S * 1e6:g} us (UR1)")
    hold(hold_wake, worst["total_s"], worst["point"])
    return {"worst": worst["point"], "estimate_s": worst["total_s"], "points": rows}


def _g_leak_curve(c, vdd_v: float, core: Core, params, switch_table: Leakage, tables: Path):
    """V_os(T) = (I_MPG - I_MSG) / gm_I: the net off current into G over the amplifier's transconductance. At the gm/ID
    tables' temperatures (-40, 27, 85 C): G, gm_I and I_MSG; between them G and gm_I linear in T, log I_MSG linear
    in T; I_MPG from the switches' table at each T."""
    f, su, mir = params.folded, params.startup, params.mirror
    at_t = {}
    for t in gmid.TEMPS_C:
        state = core.solve(t, vdd_v)
        b = folded_bias(c.process, t, vdd_v, state, mir, f, tables)
        gm_in = mos_point(NMOS, c.process, t, f.pair, f.pair.m, b.i_t_a / 2, b.v_fa - b.v_t, tables).gm
        i_msg = _at_vgs(NMOS, c.process, t, su.pulldown.l_um * su.n_pulldown, 0.0, tables)[0] * su.pulldown.w_um
        at_t[t] = (b.v_g, gm_in, math.log(i_msg))
    temps = list(at_t)

    def parts(temp_c: float) -> dict:
        v_g, gm_in, log_msg = (float(np.interp(temp_c, temps, [at_t[t][j] for t in temps])) for j in range(3))
        i_mpg = switch_table.current("MPG", c.process, temp_c, vdd_v - v_g)
        i_msg = math.exp(log_msg)
        return {"v_g": v_g, "gm_in_s": gm_in, "i_mpg_a": i_mpg, "i_msg_a": i_msg, "i_net_a": i_mpg - i_msg,
                "vos_v": (i_mpg - i_msg) / gm_in}
    return parts


def _folded_predictions(spec, stage, core_for, switch_table: Leakage, params, tables, hold, rep) -> dict:
    """VREF, TC and IQ of the folded block at tt, ss_wcs and ff_bcs: the core with the switches' leakage on A and B
    (RR4) and the leakage on G as an offset (UR2)."""
    f, su, mir = params.folded, params.startup, params.mirror
    vdds = (spec.vdd_min_v, spec.vdd_max_v)
    rep.eq(f"folded leakage on G (RR4, UR2): the off devices on G while active: MPG ({PMOS} "
           f"{params.pd.g_switch.w_um:g} / {params.pd.g_switch.l_um:g} um, the switches' table {switch_table.path}) "
           f"sources I_MPG at V_SD = V_DD - G; the start-up stack MSG ({su.n_pulldown} x {NMOS} {su.pulldown.w_um:g} / "
           f"{su.pulldown.l_um:g} um in series, not in the switches' table: taken as one device of L "
           f"{su.pulldown.l_um * su.n_pulldown:g} um from the gm/ID tables at V_GS = 0, |V_DS| 0.6 V; those are W = 10 um "
           f"devices, and a narrow one leaks more a um: 2.6 times at 0.15 um, culwakeref.leakage) sinks I_MSG. "
           f"V_os = (I_MPG - I_MSG) / gm_I into the core (V_A - V_B), in the VREF and TC predictions; refused past "
           f"{G_LEAK_LIMIT_V * 1e3:g} mV on VREF. Not counted: the tunnelling current of the gates on G (the gm/ID "
           f"tables hold no gate current; docs/sizing.md, issue 20) and the offset (G - N) / (R_out gm_I) of the "
           f"cascodes' unequal drains")
    out, iq_by = {}, {}
    for c in spec.corners:
        if c.name not in ("tt", "ss_wcs", "ff_bcs"):
            continue
        core = replace(core_for(c), leak=core_leakage(switch_table, c.process))
        state = core.solve(c.temp_c, c.vdd_v)
        b = folded_bias(c.process, c.temp_c, c.vdd_v, state, mir, f, tables)
        static = _current_at_vgs(PMOS, c.process, c.temp_c, min(su.pullup.l_um * su.n_pullup, 40.0),
                                 c.vdd_v - state.vref_v, tables) * su.pullup.w_um
        iq_parts = folded_iq_parts(b, static)
        iq = sum(iq_parts.values())
        iq_by[c.name] = iq
        curves = {v: _g_leak_curve(c, v, core, params, switch_table, tables) for v in sorted({c.vdd_v, *vdds})}
        here = curves[c.vdd_v](c.temp_c)
        vref = core.solve(c.temp_c, c.vdd_v, {"vos_v": here["vos_v"]}).vref_v
        shift = vref - state.vref_v
        tc, tc_without = {}, {}
        for v in vdds:
            curve = np.array([core.solve(t, v, {"vos_v": curves[v](t)["vos_v"]}).vref_v for t in TEMPS_C])
            tc[str(v)] = box_tc_ppm(curve)
            tc_without[str(v)] = box_tc_ppm(core.vref_curve(v))
        out[c.name] = {"vdd_v": c.vdd_v, "temp_c": c.temp_c, "vref_v": vref, "iq_a": iq, "iq_parts_a": iq_parts,
                       "tc_ppm_per_c": tc, "g_leakage": {**here, "vref_shift_v": shift, "vref_without_v": state.vref_v,
                                                         "tc_without_ppm_per_c": tc_without}}
        rep.eq(f"folded IQ at {c.name} ({c.vdd_v} V, {c.temp_c:g} C) = 3 I1 + NB + 2 I_F + I_CP + I_CN + the stack's = "
               + " + ".join(f"{v * 1e6:.3f}" for v in iq_parts.values())
               + f" = {iq * 1e6:.3f} uA against the limit {spec.limit('iq') * 1e6:g} uA")
        tc_text = " / ".join(f"{tc_without[str(v)]:.2f} -> {tc[str(v)]:.2f}" for v in vdds)
        rep.eq(f"folded leakage on G at {c.name} ({c.vdd_v} V, {c.temp_c:g} C): I_MPG {here['i_mpg_a'] * 1e9:.4g} nA at "
               f"V_SD {c.vdd_v - here['v_g']:.3f} V, I_MSG {here['i_msg_a'] * 1e9:.4g} nA at G {here['v_g']:.3f} V: net "
               f"{here['i_net_a'] * 1e9:+.4g} nA into G / gm_I {here['gm_in_s'] * 1e6:.2f} uS = V_os "
               f"{here['vos_v'] * 1e6:+.2f} uV: VREF {state.vref_v:.5f} -> {vref:.5f} V ({shift * 1e3:+.3f} mV), TC "
               f"{tc_text} ppm/C at {' / '.join(f'{v:g}' for v in vdds)} V")
        rep.eq(f"folded predicted at {c.name} ({c.vdd_v} V, {c.temp_c:g} C): VREF {vref:.4f} V, IQ {iq * 1e6:.3f} uA, TC "
               f"{tc[str(spec.vdd_min_v)]:.1f} / {tc[str(spec.vdd_max_v)]:.1f} ppm/C at {spec.vdd_min_v} / "
               f"{spec.vdd_max_v} V")
    for name, p in out.items():
        hold(hold_g_leakage, p["g_leakage"]["vref_shift_v"], f"{name} ({p['vdd_v']} V, {p['temp_c']:g} C)")
    hold(hold_iq, iq_by, spec.limit("iq"))
    return out


# --- the step ---

def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--spec", type=Path, default=Path("specs/bandgap.toml"))
    parser.add_argument("--folded", action="store_true",
                        help="also the folded amplifier's equations and predictions (issue 20)")


def command(args) -> int:
    spec = load_spec(args.spec)
    for needed, step in ((args.build / "gmid", "make gmid"), (args.build / "hbt", "make hbt"),
                         (args.build / "leakage", "make leakage")):
        if not needed.is_dir():
            raise InputError(f"{needed} is missing: run `{step}` first")
    params, predictions, lines = size(spec, args.build, folded=args.folded)
    out = args.build / "sizing"
    out.mkdir(parents=True, exist_ok=True)
    (out / "bandgap.json").write_text(json.dumps(to_dict(params), indent=1) + "\n")
    (out / "predictions.json").write_text(json.dumps(predictions, indent=1) + "\n")
    print(f"culwakeref size: {spec.path}")
    for line in lines:
        print(line)
    print(f"parameters -> {out / 'bandgap.json'}; predictions -> {out / 'predictions.json'}")
    return 0
