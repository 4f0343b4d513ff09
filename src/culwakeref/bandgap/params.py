"""Typed parameters of the bandgap's cells. Each validates itself; a value out of range is an InputError.

Defaults stand until the sizing step sets them (architecture, section 1, first study).
"""
from dataclasses import dataclass, fields

from culwakeref.errors import InputError
from culwakeref.kit import check_kit_name

# The kit's npn13G2 PCell at Nx = 1 draws one emitter of le x we.
NPN_LE_UM = 0.9
NPN_WE_UM = 0.07
# rppd sheet resistance: the kit's rppd PCell states Rspec = 260 ohm/sq.
RPPD_SHEET_OHM = 260.0


def _positive_int(name: str, value, low: int = 1, high: int | None = None) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise InputError(f"{name} = {value!r} is not a whole number")
    if value < low or (high is not None and value > high):
        span = f"{low} to {high}" if high is not None else f"at least {low}"
        raise InputError(f"{name} = {value} is out of range: {span}")


def _positive_um(name: str, value, low: float, high: float) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{name} = {value!r} is not a number")
    if not low <= value <= high:
        raise InputError(f"{name} = {value} um is out of range: {low} to {high} um")


@dataclass(frozen=True)
class NpnCcParams:
    """cwr_npn_cc: Q1:Q2 = 1:8 in a 3x3 common-centroid array of sites, a dummy ring and a p+ guard ring.

    Q1 holds the centre site, Q2 the eight around it; each site holds k units of npn13G2 (Nx = 1).
    k = 32 by default: the spread budget's HBT share is 0.37% at 288 active units (design review DR5).
    """
    kit: str = "ihp-sg13g2"
    k: int = 32
    ratio: int = 8
    guard_gap_um: float = 1.0     # dummy units' Activ ring to the guard ring's Activ
    guard_width_um: float = 0.6   # guard ring's Activ and Metal1 width

    def __post_init__(self):
        check_kit_name(self.kit)
        _positive_int("k", self.k, 1, 64)
        if self.ratio != 8:
            raise InputError(f"ratio = 1:{self.ratio} is not supported: the 3x3 common centroid gives 1:8 only")
        _positive_um("guard_gap_um", self.guard_gap_um, 0.5, 5.0)
        _positive_um("guard_width_um", self.guard_width_um, 0.5, 2.0)

    @property
    def site_rows(self) -> int:
        """Rows of units in one site: the largest divisor of k not above sqrt(k), so a site is near square."""
        return max(d for d in range(1, self.k + 1) if self.k % d == 0 and d * d <= self.k)

    @property
    def site_cols(self) -> int:
        return self.k // self.site_rows


@dataclass(frozen=True)
class RppdArrayParams:
    """cwr_rppd_array: R0, R1a, R1b and R3 from one unit rppd segment, interdigitated, a dummy at each end.

    Unit w = 0.5 um, l = 26 um: 13.52 kohm from the sheet value, 13.34 kohm in ngspice at tt, 27 C
    (tests/test_rppd_unit.py). R0 = 4 units (53 kohm), R1a = R1b = 28 (R1/R0 = 7.0), R3 = 17 (227 kohm),
    after the first study (R0 54 kohm, R1 7.0 R0, R3 232 kohm).
    """
    kit: str = "ihp-sg13g2"
    w_um: float = 0.5
    l_um: float = 26.0
    n_r0: int = 4
    n_r1: int = 28        # each of R1a and R1b
    n_r3: int = 17
    n_dummy: int = 1      # dummy segments at each end
    pitch_um: float = 1.4  # segment to segment, centre to centre
    guard_gap_um: float = 1.0
    guard_width_um: float = 0.6

    def __post_init__(self):
        check_kit_name(self.kit)
        _positive_um("w_um", self.w_um, 0.5, 10.0)
        _positive_um("l_um", self.l_um, 0.5, 200.0)
        for name in ("n_r0", "n_r1", "n_r3", "n_dummy"):
            _positive_int(name, getattr(self, name), 1, 200)
        _positive_um("pitch_um", self.pitch_um, self.w_um + 0.9, 20.0)
        _positive_um("guard_gap_um", self.guard_gap_um, 0.5, 5.0)
        _positive_um("guard_width_um", self.guard_width_um, 0.5, 2.0)

    @property
    def unit_ohm(self) -> float:
        """Nominal unit resistance from the sheet value; the kit's model adds its head resistance."""
        return RPPD_SHEET_OHM * self.l_um / self.w_um

    @property
    def counts(self) -> dict[str, int]:
        return {"R0": self.n_r0, "R1A": self.n_r1, "R1B": self.n_r1, "R3": self.n_r3}


def from_overrides(cls, overrides: dict):
    """Build a parameter set from 'name=value' overrides; an unknown name is an InputError."""
    known = {f.name: f.type for f in fields(cls)}
    values = {}
    for name, text in overrides.items():
        if name not in known:
            raise InputError(f"{cls.__name__} has no parameter {name!r}")
        values[name] = _parse(name, text, known[name])
    return cls(**values)


def _parse(name: str, text: str, kind: type):
    """Text -> the field's type (str, int or float); a size (Mos) is not one value and is refused."""
    if kind is str:
        return text
    if kind not in (int, float):
        raise InputError(f"{name} is a {getattr(kind, '__name__', kind)} (w_um, l_um, m), not one value to set")
    try:
        return kind(text)
    except ValueError:
        raise InputError(f"{name} = {text!r} is not a {'whole number' if kind is int else 'number'}") from None


@dataclass(frozen=True)
class Mos:
    """One sg13_lv MOS size: w and l of one device, m devices in parallel."""
    w_um: float
    l_um: float
    m: int = 1

    def check(self, name: str) -> None:
        # The kit's lv devices: w from 0.15 um, l from 0.13 um; the upper bounds keep a cell drawable.
        _positive_um(f"{name}.w_um", self.w_um, 0.15, 100.0)
        _positive_um(f"{name}.l_um", self.l_um, 0.13, 100.0)
        _positive_int(f"{name}.m", self.m, 1, 200)

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um * self.m


def _check_all(obj, names: tuple[str, ...]) -> None:
    check_kit_name(obj.kit)
    for name in names:
        getattr(obj, name).check(name)


@dataclass(frozen=True)
class MirrorParams:
    """cwr_mirror: M1, M2, M3 (m_core units each) of one PMOS unit, gates on G."""
    kit: str = "ihp-sg13g2"
    unit: Mos = Mos(5.25, 20.0, 1)
    m_core: int = 4

    def __post_init__(self):
        _check_all(self, ("unit",))
        _positive_int("m_core", self.m_core, 1, 64)


@dataclass(frozen=True)
class AmpParams:
    """cwr_amp: NMOS pair (gates A, B), PMOS load mirror level-shifted by a follower, NMOS follower onto G.

    - The load's gate M sits one follower V_GS below D, as G sits one V_GS below X: at balance X = D, so the
      first stage has no systematic offset although its gain is modest.
    - Bias: the diode MNB is fed from VDD through R_B (n_rb rppd units) and a PMOS switch that PD opens. The bias
      does not come from the core's mirror: a G-driven bias starves the amplifier while the core is off and closes
      a positive loop G -> bias -> G sink.
    - Compensation: C_X (cmim) in series with R_X from X to VDD (the dominant pole and a zero); C_D in series with
      R_Z from D to VDD keeps the D -> M -> load loop stable.
    """
    kit: str = "ihp-sg13g2"
    nmos_unit: Mos = Mos(4.0, 4.0, 1)    # bias diode, tail and follower sinks share it
    m_diode: int = 3
    m_tail: int = 2
    m_sink: int = 12                      # each follower's sink
    pair: Mos = Mos(10.0, 40.0, 1)
    load: Mos = Mos(1.75, 20.0, 1)
    follower: Mos = Mos(10.0, 1.0, 1)
    bias_switch: Mos = Mos(1.0, 0.5, 1)   # PMOS from VDD to R_B, gate PD
    res_w_um: float = 0.5                 # the rppd unit of R_B, R_X and R_Z
    res_l_um: float = 26.0
    n_rb: int = 120
    n_rx: int = 10
    n_rz: int = 4
    cc_w_um: float = 54.0                 # C_X
    cc_l_um: float = 54.0
    cd_w_um: float = 24.0                 # C_D
    cd_l_um: float = 24.0

    def __post_init__(self):
        _check_all(self, ("nmos_unit", "pair", "load", "follower", "bias_switch"))
        for name in ("m_diode", "m_tail", "m_sink"):
            _positive_int(name, getattr(self, name), 1, 64)
        for name in ("n_rb", "n_rx", "n_rz"):
            _positive_int(name, getattr(self, name), 1, 400)
        _positive_um("res_w_um", self.res_w_um, 0.5, 10.0)
        _positive_um("res_l_um", self.res_l_um, 0.5, 200.0)
        for name in ("cc_w_um", "cc_l_um", "cd_w_um", "cd_l_um"):
            _positive_um(name, getattr(self, name), 5.0, 150.0)


# The amplifier's topologies: "follower" (AmpParams, the laid-out default) and "folded" (FoldedAmpParams, issue 20:
# the output is G itself; schematic only until cwr_amp is drawn for it).
AMP_TOPOLOGIES = ("follower", "folded")


@dataclass(frozen=True)
class FoldedAmpParams:
    """cwr_amp, second topology: a folded cascode whose output is G, the loop's one high-impedance node.

    - NMOS pair MIA (gate A, drain FA) and MIB (gate B, drain FB); the tail MNT copies NB.
    - The fold: MPFA and MPFB, PMOS with their gates on G (in cwr_mirror, beside the core's units): their current is
      a copy of the core's, their V_SG the mirror's, so their bias is referred to VDD and needs no node of its own.
    - PMOS cascodes MPCA (FA -> G) and MPCB (FB -> N), gate CP: the diode MPCD fed by MNCP from NB.
    - An NMOS cascoded mirror onto G: MNMB (diode side, gate N) and MNMA under MNCB and MNCA, gate CN: the diode
      MNCD fed by MPCN (cwr_mirror, gate G).
    - NB: the diode MNB fed by M4 (cwr_mirror, m_bias units on G). Every current is a copy of the core's; the zero
      state is the start-up's (StartupParams: the pull-down on G).
    - Loop sense: B above A turns MIB on and MIA off: FA's current into G rises, the mirror sinks less: G rises and
      the core's current falls.
    - G's capacitance to VDD is the mirror's C_GS and, when cg_side_um > 0, a cmim (cg_side_um a side) from G to VDD.
    """
    kit: str = "ihp-sg13g2"
    nmos_unit: Mos = Mos(2.0, 10.0, 1)    # MNB (m_nb), MNT (m_tail), MNCP (m_cp_feed)
    m_nb: int = 2
    m_tail: int = 6
    m_cp_feed: int = 1
    pair: Mos = Mos(19.5, 40.0, 1)
    fold: Mos = Mos(5.75, 20.0, 2)        # MPFA and MPFB each, gates on G
    cn_feed: Mos = Mos(1.5, 20.0, 1)      # MPCN, gate on G
    m_bias: int = 1                       # M4: mirror units on G into NB
    pcas: Mos = Mos(2.0, 4.0, 1)          # MPCA, MPCB
    cp_diode: Mos = Mos(0.3, 10.0, 1)     # MPCD
    ncas: Mos = Mos(2.0, 4.0, 1)          # MNCA, MNCB
    cn_diode: Mos = Mos(0.3, 20.0, 1)     # MNCD
    nmirror: Mos = Mos(2.0, 20.0, 1)      # MNMA, MNMB
    cg_side_um: float = 0.0               # cmim from G to VDD, a side; 0: none

    def __post_init__(self):
        _check_all(self, ("nmos_unit", "pair", "fold", "cn_feed", "pcas", "cp_diode", "ncas", "cn_diode", "nmirror"))
        for name in ("m_nb", "m_tail", "m_cp_feed", "m_bias"):
            _positive_int(name, getattr(self, name), 1, 64)
        if self.cg_side_um != 0.0:
            _positive_um("cg_side_um", self.cg_side_um, 5.0, 150.0)


@dataclass(frozen=True)
class StartupParams:
    """cwr_startup: npn13G2 replicas with their bases on A sense Q1's conduction (design review DR2).

    Until they conduct, a weak PMOS stack (gates on VREF) holds S high, and the start-up device, an NMOS from VDD
    with its gate on S, sources current into A: the pair then pulls X, and G after it, down.
    """
    kit: str = "ihp-sg13g2"
    n_replica: int = 8
    cascode: Mos = Mos(1.0, 1.0, 1)       # keeps the replicas out of saturation
    pullup: Mos = Mos(0.15, 10.0, 1)      # one device of the stack
    n_pullup: int = 4
    pd_series: Mos = Mos(0.15, 1.0, 1)    # opens the stack in power-down
    inject: Mos = Mos(1.0, 0.5, 1)        # the start-up device (follower amplifier): VDD -> A while S is high
    pulldown: Mos = Mos(0.3, 6.0, 1)      # the start-up device (folded amplifier): G -> VSS while S is high,
    n_pulldown: int = 2                   # n_pulldown in series: a stack leaks less into G while S is low (UR2)

    def __post_init__(self):
        _check_all(self, ("cascode", "pullup", "pd_series", "inject", "pulldown"))
        _positive_int("n_replica", self.n_replica, 1, 32)
        _positive_int("n_pullup", self.n_pullup, 1, 16)
        _positive_int("n_pulldown", self.n_pulldown, 1, 8)


@dataclass(frozen=True)
class PdParams:
    """cwr_pd: PD inverter; PMOS switches put G, M, X and D at VDD; NMOS switches put A, B, NB and S at VSS (DR6).

    X and D go to VDD, not VSS: both wakes then start from the same amplifier state, and with X at VDD the follower
    onto G stays off. The switches on A, B, X and D are long: their leakage while active offsets the core (RR4).
    """
    kit: str = "ihp-sg13g2"
    inv_p: Mos = Mos(0.5, 0.13, 1)
    inv_n: Mos = Mos(0.3, 0.13, 1)
    g_switch: Mos = Mos(0.3, 0.5, 1)      # G carries the mirror's gates, about 11 pF
    p_switch: Mos = Mos(0.15, 1.0, 1)     # M
    n_switch: Mos = Mos(0.15, 1.0, 1)     # NB, S
    core_switch: Mos = Mos(0.15, 10.0, 1)  # A, B (NMOS) and X, D (PMOS)

    def __post_init__(self):
        _check_all(self, ("inv_p", "inv_n", "g_switch", "p_switch", "n_switch", "core_switch"))


@dataclass(frozen=True)
class BandgapParams:
    """The whole block: the parts' parameters and the sized VREF that the benches check against."""
    npn: NpnCcParams = NpnCcParams()
    rppd: RppdArrayParams = RppdArrayParams()
    mirror: MirrorParams = MirrorParams()
    amp: AmpParams = AmpParams()
    startup: StartupParams = StartupParams()
    pd: PdParams = PdParams()
    vref_v: float = 0.60
    amp_topology: str = "follower"        # AMP_TOPOLOGIES: which amplifier the generator draws
    folded: FoldedAmpParams = FoldedAmpParams()

    def __post_init__(self):
        _positive_um("vref_v", self.vref_v, 0.1, 1.2)
        if self.amp_topology not in AMP_TOPOLOGIES:
            raise InputError(f"amp_topology = {self.amp_topology!r} is not one of {', '.join(AMP_TOPOLOGIES)}")
        kits = {p.kit for p in (self.npn, self.rppd, self.mirror, self.amp, self.startup, self.pd, self.folded)}
        if len(kits) != 1:
            raise InputError(f"the parts name more than one kit: {sorted(kits)}")


def to_dict(params) -> dict:
    """Dataclasses -> plain data (JSON)."""
    from dataclasses import asdict
    return asdict(params)


def bandgap_from_dict(data: dict) -> BandgapParams:
    """Plain data (JSON, as sizing writes it) -> BandgapParams; an unknown or missing key is an InputError."""
    def build(cls, values):
        if not isinstance(values, dict):
            raise InputError(f"{cls.__name__}: expected a table, got {values!r}")
        known = {f.name: f for f in fields(cls)}
        unknown = sorted(set(values) - set(known))
        missing = sorted(set(known) - set(values))
        if unknown or missing:
            raise InputError(f"{cls.__name__}: unknown {unknown}, missing {missing}")
        out = {}
        for name, f in known.items():
            v = values[name]
            out[name] = build(f.type, v) if isinstance(f.type, type) and hasattr(f.type, "__dataclass_fields__") else v
        return cls(**out)
    return build(BandgapParams, data)
