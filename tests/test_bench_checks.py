"""The pd, psrr, line and noise benches (benches/*.sp) through ngspice: their figures against hand values on test
stand-ins, then the psrr and pd figures of the real block against a second simulation.

Stand-ins (tests/cases/benches/{pd,psrr,line,noise}_*.sp) are subcircuits cwr_bandgap (VDD VSS PD VREF) of ideal
elements, built as in tests/test_benches.py. The real block is the schematic netlist in build/views (`make views`),
at the kit's tt corner files (no mismatch sections); tests/cases/benches/block_psrr_tran.sp is the transient that
checks the psrr bench on it. Every run goes through culwakeref.ngspice.run_batch.
"""
import math
from pathlib import Path

import numpy as np
import pytest

from culwakeref import ngspice
from culwakeref.kit import KIT_NAME, pdk_root
from test_benches import BENCHES, CASES, ROOT, VREF_SIZED_V, assert_not_printed, bench_deck, run_one, standin_param

BOLTZMANN_J_PER_K = 1.380649e-23
KELVIN_AT_0C = 273.15
LINE_SWEEP_V = tuple(round(1.32 - 0.01 * k, 2) for k in range(25))   # the line bench's `dc Vdd 1.32 1.08 -0.01`
VIEWS = ROOT / "build" / "views"
TT_SECTIONS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
               ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))


# --- line ---

def line_hand_ppm_per_v(standin: str) -> float:
    """Box method over the bench's 25 sweep points: (max - min) / (mean x 0.24 V) x 1e6."""
    a = standin_param(standin, "line_a_v")
    b = standin_param(standin, "line_b_v_per_v")
    curve = [a + b * v for v in LINE_SWEEP_V]
    return (max(curve) - min(curve)) / (sum(curve) / len(curve) * 0.24) * 1e6


@pytest.mark.parametrize("standin", ["line_rising.sp", "line_falling.sp"])
def test_line_box_method_on_a_straight_line(tmp_path, standin):
    """VREF = a + b VDD, |b| = 2 mV/V, rising and falling (max and min at either end of the sweep).

    Hand value: VREF 0.59976 and 0.60024 V at the ends, mean over the 25 points 0.6 V (the sweep is symmetric about
    1.2 V): line = 2e-3 x 0.24 / (0.6 x 0.24) x 1e6 = 3333.3 ppm/V, in both directions (a bench that took
    VREF(1.32) - VREF(1.08) would give -3333 on the falling line).
    """
    assert len(LINE_SWEEP_V) == 25 and LINE_SWEEP_V[0] == 1.32 and LINE_SWEEP_V[-1] == 1.08
    assert abs(standin_param(standin, "line_b_v_per_v")) == 0.002
    hand_ppm = 0.002 / 0.6 * 1e6
    assert line_hand_ppm_per_v(standin) == pytest.approx(hand_ppm, rel=1e-9)
    figures = run_one(tmp_path, bench_deck(standin.removesuffix(".sp"), "line", standin,
                                           figures=("line_ppm_per_v",)))
    assert figures["line_ppm_per_v"] == pytest.approx(hand_ppm, rel=1e-3)


@pytest.mark.parametrize("standin, inside_end_v, outside_end_v", [
    ("line_leaves_high.sp", 0.637, 1.1 * VREF_SIZED_V + 1e-3),
    ("line_leaves_low.sp", 0.563, 0.9 * VREF_SIZED_V - 1e-3),
])
def test_line_prints_nothing_when_the_sweep_leaves_the_window(tmp_path, standin, inside_end_v, outside_end_v):
    """VREF inside +-10% at 1.08 V, 1 mV outside it at 1.32 V: the guard covers the whole sweep, both edges."""
    a = standin_param(standin, "line_a_v")
    b = standin_param(standin, "line_b_v_per_v")
    assert a + b * 1.08 == pytest.approx(inside_end_v, abs=1e-12)
    assert a + b * 1.32 == pytest.approx(outside_end_v, abs=1e-12)
    deck = bench_deck(standin.removesuffix(".sp"), "line", standin, figures=("line_ppm_per_v",))
    assert_not_printed(tmp_path, deck, "line_ppm_per_v", "line: VREF leaves +-10% of the sized VREF")


def test_line_garbled_standin_fails(tmp_path):
    deck = bench_deck("line_garbled", "line", "line_garbled.sp", figures=("line_ppm_per_v",))
    with pytest.raises(ngspice.SimulationError, match=r"line_garbled: .*error"):
        run_one(tmp_path, deck)


@pytest.mark.parametrize("bench, figure", [("line", "line_ppm_per_v"), ("noise", "vn_uvrms"),
                                           ("psrr", "psrr_10k_db"), ("pd", "ipd_ua")])
def test_missing_standin_fails(tmp_path, bench, figure):
    deck = bench_deck(f"{bench}_missing", bench, "no_such_standin.sp", figures=(figure,))
    with pytest.raises(ngspice.SimulationError, match="no_such_standin.sp"):
        run_one(tmp_path, deck)


# --- noise ---

NOISE_TEMP_C = 27.0


def noise_hand_uvrms(r_ohm: float, c_f: float, temp_c: float, f_lo_hz: float = 1.0, f_hi_hz: float = 100e3) -> float:
    """sqrt(4 k T R x integral of 1 / (1 + (f / fp)^2) df from f_lo to f_hi), fp = 1 / (2 pi R C), in uVrms."""
    fp_hz = 1 / (2 * math.pi * r_ohm * c_f)
    band_hz = fp_hz * (math.atan(f_hi_hz / fp_hz) - math.atan(f_lo_hz / fp_hz))
    return math.sqrt(4 * BOLTZMANN_J_PER_K * (temp_c + KELVIN_AT_0C) * r_ohm * band_hz) * 1e6


def test_noise_of_one_resistor(tmp_path):
    """R3 of the sized block alone (19 units of 13.343 kOhm, 253.5 kOhm) on the bench's 2 pF, .temp 27.

    Hand value: fp = 1 / (2 pi 253.5 kOhm 2 pF) = 313.9 kHz; the band 1 Hz to 100 kHz holds
    fp (atan(100k / fp) - atan(1 / fp)) = 96.8 kHz of noise bandwidth (not 100 kHz: the pole takes 3%);
    4 k 300.15 K 253.5 kOhm = 4.202e-15 V^2/Hz; vn = sqrt(4.067e-10 V^2) = 20.17 uVrms.
    """
    r_ohm = standin_param("noise_r3.sp", "noise_r_ohm")
    assert r_ohm == 253.5e3
    hand_uvrms = noise_hand_uvrms(r_ohm, 2e-12, NOISE_TEMP_C)
    assert hand_uvrms == pytest.approx(20.17, abs=0.01)
    figures = run_one(tmp_path, bench_deck("noise_r3", "noise", "noise_r3.sp", temp_c=NOISE_TEMP_C,
                                           figures=("vn_uvrms",)))
    assert figures["vn_uvrms"] == pytest.approx(hand_uvrms, rel=0.02)


@pytest.mark.parametrize("standin", ["noise_0p539.sp", "noise_0p661.sp"])
def test_noise_prints_nothing_outside_the_window(tmp_path, standin):
    """The same resistor with VREF 1 mV outside -10% and +10% of the sized 0.6 V: no vn_uvrms."""
    edge_v = {"noise_0p539.sp": 0.9 * VREF_SIZED_V - 1e-3, "noise_0p661.sp": 1.1 * VREF_SIZED_V + 1e-3}[standin]
    assert standin_param(standin, "noise_vref_dc_v") == pytest.approx(edge_v, rel=1e-12)
    deck = bench_deck(standin.removesuffix(".sp"), "noise", standin, temp_c=NOISE_TEMP_C, figures=("vn_uvrms",))
    assert_not_printed(tmp_path, deck, "vn_uvrms", "noise: VREF outside +-10% of the sized VREF")


# --- psrr on stand-ins ---

def test_psrr_of_a_flat_supply_gain(tmp_path):
    """VREF = 0.6 V + g (VDD - vdd), g = 0.003: psrr_10k_db = -20 log10 0.003 = 50.46 dB."""
    g = standin_param("psrr_g.sp", "psrr_g")
    assert g == 0.003
    hand_db = -20 * math.log10(g)
    assert hand_db == pytest.approx(50.458, abs=1e-3)
    figures = run_one(tmp_path, bench_deck("psrr_g", "psrr", "psrr_g.sp", figures=("psrr_10k_db",)))
    assert figures["psrr_10k_db"] == pytest.approx(hand_db, abs=0.1)


def test_psrr_is_read_at_10_khz(tmp_path):
    """Gain g / (1 + j f / 10 kHz): at 10 kHz 50.46 + 3.01 = 53.47 dB (1 kHz would give 50.50, 100 kHz 70.50)."""
    g = standin_param("psrr_pole.sp", "psrr_g")
    assert standin_param("psrr_pole.sp", "psrr_pole_hz") == 10e3
    hand_db = -20 * math.log10(g / math.sqrt(2))
    assert hand_db == pytest.approx(53.468, abs=1e-3)
    figures = run_one(tmp_path, bench_deck("psrr_pole", "psrr", "psrr_pole.sp", figures=("psrr_10k_db",)))
    assert figures["psrr_10k_db"] == pytest.approx(hand_db, abs=0.1)


@pytest.mark.parametrize("standin", ["psrr_0p539.sp", "psrr_0p661.sp"])
def test_psrr_prints_nothing_outside_the_window(tmp_path, standin):
    """g = 0.003 as above, operating point 1 mV outside -10% and +10% of the sized 0.6 V: no psrr_10k_db."""
    edge_v = {"psrr_0p539.sp": 0.9 * VREF_SIZED_V - 1e-3, "psrr_0p661.sp": 1.1 * VREF_SIZED_V + 1e-3}[standin]
    assert standin_param(standin, "psrr_vref_dc_v") == pytest.approx(edge_v, rel=1e-12)
    deck = bench_deck(standin.removesuffix(".sp"), "psrr", standin, figures=("psrr_10k_db",))
    assert_not_printed(tmp_path, deck, "psrr_10k_db", "psrr: VREF outside +-10% of the sized VREF")


# --- pd on stand-ins ---

@pytest.mark.parametrize("standin, sign", [("pd_draws.sp", 1), ("pd_returns.sp", -1)])
def test_pd_current_and_its_sign(tmp_path, standin, sign):
    """0.37 uA drawn from VDD while PD is high gives ipd_ua = +0.37; the same current driven back into VDD gives
    -0.37. Both stand-ins draw 12 uA while PD is low, which a bench with PD's sense swapped would print."""
    assert standin_param(standin, "pd_i_a") == 0.37e-6
    assert standin_param(standin, "active_i_a") == 12e-6
    figures = run_one(tmp_path, bench_deck(standin.removesuffix(".sp"), "pd", standin, figures=("ipd_ua",)))
    assert figures["ipd_ua"] == pytest.approx(sign * 0.37, rel=1e-6)


# --- the real block ---

def block_views() -> list[Path]:
    """build/views/*.spice: the block's netlist, its cells and the sized VREF. Missing views fail the test."""
    views = sorted(VIEWS.glob("*.spice"))
    names = {v.name for v in views}
    needed = {"cwr_bandgap.spice", "cwr_bandgap_sized.spice"}
    assert needed <= names, f"{VIEWS} lacks {sorted(needed - names)}: run `make views` first"
    return views


def block_deck(name: str, deck_body: str, vdd: float, temp_c: float, figures=(), outputs=()) -> ngspice.Deck:
    """Title, the kit's tt corner files (no mismatch), .temp, {vdd} and {cload} 2 pF, the views, then a bench's text
    from its second line on (as signoff's run.sp lays out a deck)."""
    models = pdk_root() / KIT_NAME / "libs.tech" / "ngspice" / "models"
    libs = "".join(f".lib {models / lib} {section}\n" for lib, section in TT_SECTIONS)
    includes = "".join(f".include {v}\n" for v in block_views())
    body = deck_body.split("\n", 1)[1]
    text = (f"* test_bench_checks {name}: cwr_bandgap at tt, {vdd:g} V, {temp_c:g} C\n{libs}.temp {temp_c:g}\n"
            f".param vdd={vdd:g} cload=2e-12\n{includes}{body}")
    return ngspice.Deck(name, text, figures=figures, outputs=outputs)


def vref_10k_amplitude_v(path: Path) -> float:
    """VREF's 10 kHz amplitude: a one-bin DFT over the last 5 whole periods (0.5 to 1 ms) of block_psrr_tran.sp's
    uniform 0.5 us grid. VREF minus its mean and that sine must leave under 10% of the amplitude (rms): a VREF
    still settling or oscillating has no amplitude to compare."""
    time_s, vref_v = np.loadtxt(path, unpack=True)
    window = (time_s >= 0.5e-3 - 1e-9) & (time_s < 1e-3 - 1e-9)
    assert window.sum() == 1000, window.sum()   # 5 periods of 100 us on the 0.5 us grid
    t, v = time_s[window], vref_v[window]
    phase = 2 * math.pi * 10e3 * t
    in_phase, quadrature = 2 * np.mean(v * np.sin(phase)), 2 * np.mean(v * np.cos(phase))
    amplitude_v = math.hypot(in_phase, quadrature)
    residual_v = v - v.mean() - in_phase * np.sin(phase) - quadrature * np.cos(phase)
    assert np.sqrt(np.mean(residual_v ** 2)) < 0.1 * amplitude_v, (
        f"VREF is no clean 10 kHz sine: {v.min():.4f} to {v.max():.4f} V, 10 kHz amplitude {amplitude_v * 1e3:.4f} mV")
    return amplitude_v


def test_psrr_transient_method_on_a_standin(tmp_path):
    """block_psrr_tran.sp on psrr_pole.sp (gain 0.003 / (1 + j f / 10 kHz)): the DFT's amplitude is
    10 mV x 0.003 / sqrt(2) = 21.21 uV, 53.47 dB, with the pole's 45 degrees of lag in it (a DFT that kept only the
    in-phase part would give 15.0 uV, 56.5 dB). The pole's 15.9 us has settled long before 0.5 ms."""
    text = (f"* test_bench_checks psrr_tran_standin: block_psrr_tran.sp on the stand-in psrr_pole.sp\n"
            f".param vdd=1.2 cload=2p vref_sized_v={VREF_SIZED_V}\n.include {CASES / 'psrr_pole.sp'}\n"
            + (CASES / "block_psrr_tran.sp").read_text().split("\n", 1)[1])
    [result] = ngspice.run_batch([ngspice.Deck("psrr_tran_standin", text, outputs=("vref_tran.txt",))], tmp_path)
    amplitude_v = vref_10k_amplitude_v(result.output("vref_tran.txt"))
    assert amplitude_v == pytest.approx(10e-3 * 0.003 / math.sqrt(2), rel=0.01)


def test_psrr_ac_against_a_transient_on_the_block(tmp_path):
    """benches/psrr.sp (.ac, 1 V on VDD) against a transient with a 10 mV, 10 kHz sine on VDD, tt, 27 C, 1.2 V,
    cload 2 pF, PD low, within 1 dB. The transient starts from the operating point (no uic) and runs 1 ms; VREF's
    10 kHz amplitude as in vref_10k_amplitude_v."""
    ac = block_deck("block_psrr_ac", (BENCHES / "psrr.sp").read_text(), 1.2, 27.0, figures=("psrr_10k_db",))
    tran = block_deck("block_psrr_tran", (CASES / "block_psrr_tran.sp").read_text(), 1.2, 27.0,
                      outputs=("vref_tran.txt",))
    ac_result, tran_result = ngspice.run_batch([ac, tran], tmp_path)
    tran_db = -20 * math.log10(vref_10k_amplitude_v(tran_result.output("vref_tran.txt")) / 10e-3)
    assert ac_result.figures["psrr_10k_db"] == pytest.approx(tran_db, abs=1.0)


# --- pd on the block: the supply current against the devices' own currents ---

KIT_TERMINALS = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb", "npn13G2": ("c", "b", "e", "bn"),
                 "rppd": ("1", "2", "bn"), "cap_cmim": ("1", "2")}
PSP_TERMINAL_CURRENT = {"d": "ide", "g": "ige", "s": "ise", "b": "ibe"}


def read_subckts(paths: list[Path]) -> dict[str, tuple[list[str], list[tuple[str, list[str], str]]]]:
    """Every .subckt in the views: name -> (ports, [(instance, nodes, cell or kit device)])."""
    subckts, current = {}, None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*") or words[0].startswith(".param"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                subckts[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif words[0][0] in "Xx" and current is not None:
                nodes = [w for w in words[1:] if "=" not in w]
                subckts[current][1].append((words[0], nodes[:-1], nodes[-1]))
            else:
                raise AssertionError(f"{path.name}: unparsed line {line!r}")
    return subckts


def vdd_terminals(subckts, cell: str, path: tuple[str, ...], nets: dict[str, str]):
    """(instance path, kit device, terminal) of every kit device's terminal on the top net VDD, through the
    hierarchy below `cell`."""
    ports, instances = subckts[cell]
    for name, nodes, target in instances:
        top_nets = [nets.get(n, f"{'.'.join(path)}.{n}") for n in nodes]
        if target in subckts:
            yield from vdd_terminals(subckts, target, path + (name,), dict(zip(subckts[target][0], top_nets)))
        else:
            assert target in KIT_TERMINALS, f"{'.'.join(path + (name,))}: unknown device {target}"
            terminals = KIT_TERMINALS[target]
            assert len(terminals) == len(top_nets), f"{name}: {len(top_nets)} nodes for {target}"
            for terminal, net in zip(terminals, top_nets):
                if net == "VDD":
                    yield path + (name,), target, terminal


def test_pd_against_the_devices_own_currents(tmp_path):
    """benches/pd.sp on the block at tt, 1.32 V, 85 C, PD high: ipd_ua against the sum, over every device terminal
    on VDD, of the current into that terminal, read from the PSP model's terminal currents (ide, ige, ise, ibe) in
    the same operating point, within 5%. PSP states a PMOS's currents in the NMOS sense (probe here: ise of a
    conducting PMOS equals i(Vs) of its source supply), so the current into a PMOS terminal is minus the value read.
    A cap_cmim on VDD carries no current at DC; nor does the amplifier's R_Z chain (rppd units XRZ_*), in series with
    C_D between D and VDD. Any other kit device on VDD fails the test."""
    subckts = read_subckts(block_views())
    terminals = list(vdd_terminals(subckts, "cwr_bandgap", ("xdut",), {"VDD": "VDD", "VSS": "0", "PD": "PD",
                                                                        "VREF": "VREF"}))
    mos = [(p, d, t) for p, d, t in terminals if d in ("sg13_lv_nmos", "sg13_lv_pmos")]
    others = {d for _, d, _ in terminals} - {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert others <= {"cap_cmim", "rppd"}, others
    rppd_on_vdd = [p for p, d, _ in terminals if d == "rppd"]
    assert all(p[-1].upper().startswith("XRZ_") for p in rppd_on_vdd), rppd_on_vdd
    assert len(mos) >= 10, mos
    names, lets = [], []
    for path, device, terminal in mos:
        name = "i_" + "_".join(p.lower() for p in path[1:]) + f"_{terminal}"
        vector = "@n." + ".".join(p.lower() for p in path) + f".n{device}[{PSP_TERMINAL_CURRENT[terminal]}]"
        names.append(name)
        lets.append(f"let {name} = {vector}\nprint {name}\n")
    body = (BENCHES / "pd.sp").read_text()
    assert body.count("print ipd_ua\n") == 1
    body = body.replace("print ipd_ua\n", "print ipd_ua\n" + "".join(lets))
    [result] = ngspice.run_batch([block_deck("block_pd", body, 1.32, 85.0, figures=("ipd_ua", *names))], tmp_path)
    into_ua = {}
    for (path, device, terminal), name in zip(mos, names):
        sign = -1 if device == "sg13_lv_pmos" else 1
        into_ua[name] = sign * result.figures[name] * 1e6
    largest = sorted(into_ua.items(), key=lambda item: -abs(item[1]))[:3]
    summary = (f"ipd_ua {result.figures['ipd_ua']:.5f}, sum of {len(into_ua)} terminal currents "
               f"{sum(into_ua.values()):.5f} uA; largest " + ", ".join(f"{n} {i:.5f}" for n, i in largest))
    print(summary)
    assert result.figures["ipd_ua"] == pytest.approx(sum(into_ua.values()), rel=0.05), summary
