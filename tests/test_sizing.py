"""The sizing (culwakeref.bandgap.sizing, `culwakeref size`): k's choice against the aim and the sampling bound,
R3's count, the worst temperature of the spread, the printed equations against a hand calculation (the spread at
each temperature of row vref_spread: -40, 27, 85 C), the headroom inequality at its edge, a unit count that rounds
to zero, the loop model's printed figures and its kit and table input, missing input, the box TC.

One full run (about 2 min) in a module fixture writes into a temporary build folder whose gmid, hbt and leakage are
links to the project's build/gmid, build/hbt and build/leakage (make gmid, make hbt, make leakage); every other test
calls the functions directly. Section 7: the power-down switches' leakage in the core's predictions (RR4).
"""
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from culwakeref import gmid, hbt, leakage
from culwakeref.bandgap import sizing
from culwakeref.bandgap.params import PdParams, bandgap_from_dict
from culwakeref.errors import InputError
from culwakeref.spec import ReferenceSpec, load as load_spec

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC = ROOT / "specs" / "bandgap.toml"
TABLES = ("gmid", "hbt", "leakage")     # the sizing's own data under build/


def run_size(build: Path, spec: Path = SPEC, folded: bool = False) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "culwakeref.cli", "size", "--spec", str(spec), "--build", str(build)]
                          + (["--folded"] if folded else []), capture_output=True, text=True, env=env, cwd=build.parent)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """(stdout lines, build folder) of one `culwakeref size`; tables missing is a failure, not a skip."""
    for needed in TABLES:
        assert (BUILD / needed).is_dir(), f"build/{needed} is missing: run `make {needed}`"
    build = tmp_path_factory.mktemp("size") / "build"
    build.mkdir()
    for needed in TABLES:
        (build / needed).symlink_to(BUILD / needed)
    run = run_size(build, folded=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.splitlines(), build


def line_of(lines: list[str], pattern: str) -> re.Match:
    found = [m for m in (re.match(pattern, line) for line in lines) if m]
    assert len(found) == 1, f"{len(found)} lines match {pattern!r}"
    return found[0]


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def data():
    return hbt.load(BUILD)


# --- 1. pick_k, the sampling bound, R3's count, the worst temperature ---

AIM, BOUND = 0.005, 0.0057         # BOUND stands for sampling_bound(limit, samples)


def reversed_dict(totals: dict) -> dict:
    return dict(reversed(list(totals.items())))


@pytest.mark.parametrize("totals, k, verdict", [
    ({16: 0.007, 32: 0.0045, 48: 0.004, 64: 0.0035}, 32, "aim"),     # the smallest k meeting the aim
    ({16: 0.0058, 32: 0.0056, 48: 0.0052, 64: 0.0051}, 32, "bound"),  # none meets the aim: the smallest within the bound
    ({16: AIM, 32: 0.004}, 16, "aim"),                                 # exactly at the aim: accepted
    ({16: AIM + 1e-9, 32: AIM}, 32, "aim"),                            # 1e-9 above the aim: not
    ({16: BOUND, 32: BOUND * (1 - 1e-9)}, 16, "bound"),                # exactly at the bound: accepted
    ({16: BOUND + 1e-9, 32: BOUND}, 32, "bound"),                      # 1e-9 above the bound: not
    ({16: 0.0059, 32: 0.0058, 48: BOUND + 1e-9, 64: 0.006}, 48, "not met"),  # none within: the least spread
    ({16: 0.0080, 32: 0.0067}, 32, "not met"),                         # the drawn block of issue 27 (k = 32)
])
def test_pick_k_both_orders(totals, k, verdict):
    assert sizing.pick_k(totals, AIM, BOUND) == (k, verdict)
    assert sizing.pick_k(reversed_dict(totals), AIM, BOUND) == (k, verdict)


def test_pick_k_all_just_above_the_bound_takes_the_smallest_of_equals():
    totals = {k: BOUND + 1e-9 for k in (16, 32, 48, 64)}
    for order in (totals, reversed_dict(totals)):
        assert sizing.pick_k(order, AIM, BOUND) == (16, "not met")


def test_pick_k_all_nan_refused():
    with pytest.raises(InputError):
        sizing.pick_k({16: math.nan, 32: math.nan}, AIM, BOUND)


def test_pick_k_one_nan_refused():
    with pytest.raises(InputError):
        sizing.pick_k({16: math.nan, 32: 0.004}, AIM, BOUND)


def test_pick_k_no_totals_refused():
    with pytest.raises(InputError):
        sizing.pick_k({}, AIM, BOUND)


def test_sampling_bound_by_hand():
    """Limit 0.0066666, 40 samples: chi2.ppf(0.95, 39) = 54.572; sqrt(39 / 54.572) = 0.84537;
    bound 0.0066666 x 0.84537 = 0.0056357 (0.5636%)."""
    assert sizing.sampling_bound(0.0066666, 40) == pytest.approx(0.0066666 * math.sqrt(39 / 54.572), rel=1e-4)
    assert sizing.sampling_bound(0.0066666, 40) == pytest.approx(0.0056357, rel=1e-4)


def test_sampling_bound_grows_with_the_samples():
    """More samples, a tighter estimate: the bound nears the limit from below."""
    few, many = sizing.sampling_bound(0.0066666, 40), sizing.sampling_bound(0.0066666, 1000)
    assert few < many < 0.0066666


def test_sampling_bound_of_two_samples_accepted():
    """chi2.ppf(0.95, 1) = 3.8415: bound = limit x sqrt(1 / 3.8415) = 0.51021 limit."""
    assert sizing.sampling_bound(0.0066666, 2) == pytest.approx(0.0066666 * 0.51021, rel=1e-4)


@pytest.mark.parametrize("limit, samples, confidence", [
    (0.0066666, 1, 0.95), (0.0066666, 0, 0.95),                           # fewer than 2 samples
    (0.0066666, 40, 0.0), (0.0066666, 40, 1.0), (0.0066666, 40, -0.05),   # confidence outside (0, 1)
    (0.0066666, 40, 1.05), (0.0066666, 40, math.nan),
    (0.0, 40, 0.95), (-0.0066666, 40, 0.95), (math.nan, 40, 0.95), (math.inf, 40, 0.95),   # limit
])
def test_sampling_bound_refused(limit, samples, confidence):
    with pytest.raises(InputError, match="sampling bound"):
        sizing.sampling_bound(limit, samples, confidence)


@pytest.mark.parametrize("units, n_r0, n_r3", [
    (14.4, 4, 14), (14.6, 4, 15), (0.3, 4, 1),               # R0 even: the nearest count, at least 1
    (15.0, 5, 14),                                           # R0 odd: a tie between 14 and 16 goes to 14
    (15.0 + 1e-9, 5, 16),                                    # just past the tie
    (15.2, 5, 16), (14.9, 5, 14), (1.2, 5, 2),               # R0 odd: the nearest even count, at least 2
])
def test_r3_count(units, n_r0, n_r3):
    assert sizing.r3_count(units, n_r0) == n_r3


@pytest.mark.parametrize("units, n_r0", [(0.0, 4), (-3.0, 5), (math.nan, 4), (math.inf, 5), (14.4, 0), (14.4, -1)])
def test_r3_count_refused(units, n_r0):
    with pytest.raises(InputError, match="R3"):
        sizing.r3_count(units, n_r0)


@pytest.mark.parametrize("by_temp, worst", [
    ({-40.0: {"total": 0.0047}, 27.0: {"total": 0.0051}, 85.0: {"total": 0.0055}}, 85.0),
    ({-40.0: {"total": 0.0060}, 27.0: {"total": 0.0051}, 85.0: {"total": 0.0055}}, -40.0),
    ({-40.0: {"total": 0.0047}, 27.0: {"total": 0.0058}, 85.0: {"total": 0.0055}}, 27.0),
])
def test_worst_temp_in_both_orders(by_temp, worst):
    assert sizing.worst_temp(by_temp) == worst
    assert sizing.worst_temp(reversed_dict(by_temp)) == worst


def test_worst_temp_of_equals_is_the_first():
    by_temp = {27.0: {"total": 0.005}, 85.0: {"total": 0.005}}
    assert sizing.worst_temp(by_temp) == 27.0
    assert sizing.worst_temp(reversed_dict(by_temp)) == 85.0


@pytest.mark.parametrize("by_temp", [{}, {27.0: {"total": math.nan}, 85.0: {"total": 0.005}},
                                     {27.0: {"total": 0.005}, 85.0: {"total": math.inf}},
                                     {27.0: {"total": -1e-4}, 85.0: {"total": 0.005}}])
def test_worst_temp_of_no_or_bad_totals_refused(by_temp):
    with pytest.raises(InputError):
        sizing.worst_temp(by_temp)


# --- 2. hand checks of the printed equations ---

def test_r0_hand_check(sized):
    lines, _ = sized
    m = line_of(lines, r"^R0 = \(DV_BE (\S+) mV \+ V_BE (\S+) V / (\S+)\) / I (\S+) uA = (\S+) kohm -> (\d+) units$")
    dvbe_v, vbe_v, ratio, i_a = float(m[1]) * 1e-3, float(m[2]), float(m[3]), float(m[4]) * 1e-6
    r0_ohm = (dvbe_v + vbe_v / ratio) / i_a
    assert r0_ohm == pytest.approx(float(m[5]) * 1e3, rel=1e-3)


SPREAD_BLOCK = r"^spread at k = (\d+), tt, (\S+) V, (\S+) C \(one sigma each, sigma\(VREF\)/VREF; mirror gm/ID \S+\):$"


def spread_blocks(lines: list[str]) -> dict[float, tuple[dict[str, float], float]]:
    """{temperature: ({term: %}, printed total %)} of the printed spread blocks, in printed order."""
    blocks = {}
    for i, line in enumerate(lines):
        head = re.match(SPREAD_BLOCK, line)
        if not head:
            continue
        terms = {}
        for row in lines[i + 1:]:
            total = re.match(r"^  total \(root-sum-square\) (\S+)% ", row)
            if total:
                break
            term = re.match(r"^  (\w+)\s+sigma \S+ -> (\S+)%$", row)
            assert term, f"unparsed spread line {row!r}"
            terms[term[1]] = float(term[2])
        else:
            pytest.fail(f"no spread total line after {line!r}")
        blocks[float(head[3])] = (terms, float(total[1]))
    return blocks


def test_spread_printed_at_each_temperature_of_the_row(sized, spec):
    blocks = spread_blocks(sized[0])
    assert list(blocks) == list(sizing.spread_temps(spec)) == [-40.0, 27.0, 85.0]


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_spread_total_is_root_sum_square(sized, temp_c):
    terms, total = spread_blocks(sized[0])[temp_c]
    assert len(terms) >= 2
    assert total == pytest.approx(math.sqrt(sum(t * t for t in terms.values())), abs=0.01)


def test_spread_worst_line_names_the_largest_block(sized):
    """The worst line's temperature is the block of the greatest total; its figures are the blocks' totals;
    predictions.json's spread is that block's terms, its by_temp every block's."""
    lines, build = sized
    blocks = spread_blocks(lines)
    m = line_of(lines, r"^spread at k = \d+: worst at (\S+) C, (\S+)% \((.*)\)$")
    largest = max(blocks, key=lambda t: blocks[t][1])
    assert float(m[1]) == largest
    assert float(m[2]) == blocks[largest][1]
    listed = {float(t): float(v) for t, v in re.findall(r"(\S+) C (\S+)%", m[3])}
    assert listed == {t: total for t, (_, total) in blocks.items()}
    spread = json.loads((build / "sizing" / "predictions.json").read_text())["spread"]
    assert spread["temp_c"] == largest
    assert spread["total"] * 100 == pytest.approx(blocks[largest][1], abs=5e-5)
    assert sorted(spread["by_temp"]) == sorted(f"{t:g}" for t in blocks)
    for t, (terms, total) in blocks.items():
        assert spread["by_temp"][f"{t:g}"]["total"] * 100 == pytest.approx(total, abs=5e-5)


def test_spread_at_85_c_above_27_c(sized):
    """The HBT-area terms reach VREF as V_T times a ratio error: in proportion to T in kelvin (358.15 / 300.15 =
    1.1932 from 27 to 85 C, 233.15 / 300.15 = 0.7768 from 27 to -40 C)."""
    blocks = spread_blocks(sized[0])
    assert blocks[85.0][1] > blocks[27.0][1]
    for name in ("hbt_q1_area", "hbt_q2_area"):
        at_27 = blocks[27.0][0][name]
        assert blocks[85.0][0][name] / at_27 == pytest.approx(358.15 / 300.15, rel=0.01), name
        assert blocks[-40.0][0][name] / at_27 == pytest.approx(233.15 / 300.15, rel=0.01), name


def test_k_drawn_only_from_the_drawable_values(sized):
    """k = 48 and 64 are printed but not drawn (K_DRAWN, issue 27); a drawn k over the sampling bound is printed
    SPREAD NOT MET."""
    lines, out = sized
    totals = {int(m[1]): float(m[2]) for m in (re.match(r"^k = (\d+): sigma\(VREF\)/VREF (\S+)%, the worst", line)
                                                 for line in lines) if m}
    assert sorted(totals) == list(sizing.K_CHOICES)
    picked = [line for line in lines if re.match(r"^k = \d+ of the drawable ", line)]
    assert len(picked) == 1
    k = int(re.match(r"^k = (\d+) ", picked[0])[1])
    assert k in sizing.K_DRAWN
    bound = float(line_of(lines, r"^sampling bound: .* = (\S+)%$")[1])
    within = [n for n in sorted(sizing.K_DRAWN) if totals[n] <= bound]
    assert k == (within[0] if within else min(sorted(sizing.K_DRAWN), key=totals.get))
    assert ("SPREAD NOT MET" in picked[0]) == (not within)


# --- 3. headroom ---

@pytest.fixture(scope="module")
def headroom_case(sized, spec, data):
    """(params, core_for, printed slack V, printed worst point) as size() builds them."""
    lines, build = sized
    params = bandgap_from_dict(json.loads((build / "sizing" / "bandgap.json").read_text()))
    tables = BUILD / "gmid"
    m1 = gmid.lookup(sizing.PMOS, "tt", 27, sizing.L_MIRROR_UM, 0.3, sizing.GM_ID_MIRROR, tables)
    lam = sizing.GM_ID_MIRROR / m1.gm_gds
    r = params.rppd
    core_for = lambda c: sizing.Core(data, c.hbt, c.res, params.npn.k, r.n_r0, r.n_r1, r.n_r3, lam)
    m = line_of(lines, r"^headroom: worst at (\S+), (\S+) V, (\S+) C: .*; slack (\S+) mV against the margin")
    return params, core_for, float(m[4]) * 1e-3, (m[1], float(m[2]), float(m[3]))


def headroom(spec, case):
    params, core_for, _, _ = case
    rep = sizing.Report([])
    slack = sizing._headroom(spec, params, core_for, BUILD / "gmid", rep)
    return slack, rep.lines


def test_headroom_same_slack_as_printed(spec, headroom_case):
    slack, _ = headroom(spec, headroom_case)
    assert slack == pytest.approx(headroom_case[2], abs=0.06e-3)


def test_headroom_refused_1mv_past_slack(spec, headroom_case):
    printed_slack, (corner, vdd, temp) = headroom_case[2], headroom_case[3]
    tight = dataclasses.replace(spec, headroom_margin_v=printed_slack + 1e-3)
    with pytest.raises(InputError) as caught:
        headroom(tight, headroom_case)
    message = str(caught.value)
    assert "headroom inequality V_DD,min >= V_BE" in message, message
    assert f"fails at {corner}, {vdd:g} V, {temp:g} C" in message, message


def test_headroom_accepted_1mv_inside_slack(spec, headroom_case):
    loose = dataclasses.replace(spec, headroom_margin_v=headroom_case[2] - 1e-3)
    slack, _ = headroom(loose, headroom_case)
    assert slack >= loose.headroom_margin_v


def test_headroom_refusal_names_the_checked_inequality(spec, headroom_case):
    tight = dataclasses.replace(spec, headroom_margin_v=headroom_case[2] + 1e-3)
    with pytest.raises(InputError) as caught:
        headroom(tight, headroom_case)
    assert "- V_GS,f" in str(caught.value)


def test_headroom_worst_point_in_both_orders(spec, headroom_case, monkeypatch):
    slack, lines = headroom(spec, headroom_case)
    forward = ReferenceSpec.points
    monkeypatch.setattr(ReferenceSpec, "points", lambda self, name: tuple(reversed(forward(self, name))))
    assert spec.points("iq") == tuple(reversed(forward(spec, "iq")))
    slack_reversed, lines_reversed = headroom(spec, headroom_case)
    assert slack_reversed == slack
    assert lines_reversed == lines
    corner, vdd, temp = headroom_case[3]
    assert lines[0].startswith(f"headroom: worst at {corner}, {vdd:g} V, {temp:g} C:")


# --- 4. a unit count that rounds to zero ---

def test_r0_under_half_a_unit_refused(spec, data, headroom_case):
    """R0 = (DV_BE + V_BE / (R1/R0)) / I falls with I: the branch current where R0 is half a unit, then 0.1% more
    (refused) and 0.1% less (one unit)."""
    params = headroom_case[0]
    k, lam, w_unit = params.npn.k, headroom_case[1](spec.corners[0]).lam_per_v, params.mirror.unit.w_um
    typ = next(c for c in spec.corners if c.name == "tt")
    r27 = data.rppd("res_typ").r27_ohm
    mm = sizing.kit_mismatch()

    def r0_units(i_branch):
        i_q = i_branch / 2
        ratio = data.r1_over_r0("hbt_typ", i_q, k)
        return (data.dvbe("hbt_typ", 27.0, i_q / k) + data.vbe("hbt_typ", 27.0, i_q / k) / ratio) / i_branch / r27

    i_half = brentq(lambda i: r0_units(i) - 0.5, 5e-6, 40e-6, xtol=1e-15)
    with pytest.raises(InputError, match="rounds to zero"):
        sizing._size_core(spec, data, typ, k, i_half * 1.001, lam, r27, mm, w_unit, BUILD / "gmid", None)
    assert sizing._size_core(spec, data, typ, k, i_half * 0.999, lam, r27, mm, w_unit, BUILD / "gmid",
                             None)["n_r0"] == 1


# --- 5. missing input through the command line ---

def assert_refused(run: subprocess.CompletedProcess, *texts: str) -> None:
    lines = [line for line in run.stderr.splitlines() if line.strip()]
    assert run.returncode == 2, run.stdout + run.stderr
    assert len(lines) == 1, run.stderr
    for text in texts:
        assert text in lines[0], lines[0]


def spec_copy(tmp_path: Path, old: str, new: str) -> Path:
    """specs/bandgap.toml in tmp_path with its limits path made absolute and one edit."""
    path = tmp_path / "bandgap.toml"
    shutil.copy(SPEC, path)
    text = path.read_text()
    limits = 'limits = "../signoff/bandgap.limits.toml"'
    assert limits in text and old in text
    text = text.replace(limits, f'limits = "{ROOT / "signoff" / "bandgap.limits.toml"}"').replace(old, new, 1)
    path.write_text(text)
    return path


def test_cli_empty_build_refused(tmp_path):
    build = tmp_path / "empty"
    build.mkdir()
    assert_refused(run_size(build), "make gmid")
    assert list(build.iterdir()) == []


def test_cli_spec_unknown_key_refused(tmp_path):
    path = spec_copy(tmp_path, 'vref = "0.60 V"', 'vref_extra = "0.6 V"\nvref = "0.60 V"')
    build = tmp_path / "build"
    build.mkdir()
    assert_refused(run_size(build, path), "unknown key aims.vref_extra")


def test_cli_spec_kit_nokit_refused(tmp_path):
    path = spec_copy(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    build = tmp_path / "build"
    build.mkdir()
    assert_refused(run_size(build, path), "nokit")


# --- 6. the loop model: printed figures against each other and against predictions.json; its input ---

LOOP_CORNERS = ("tt", "ss_wcs", "ff_bcs", "sf_mixed", "fs_mixed")


def loop_lines(lines: list[str], corner: str) -> str:
    start = lines.index(next(line for line in lines if line.startswith(f"loop at {corner} ")))
    return "\n".join(lines[start:start + 7])


def number(text: str, pattern: str) -> float:
    found = re.findall(pattern, text)
    assert len(found) == 1, (pattern, found)
    return float(found[0])


@pytest.mark.parametrize("corner", LOOP_CORNERS)
def test_loop_printed_pm_is_the_predicted_one(sized, corner):
    lines, build = sized
    loop = json.loads((build / "sizing" / "predictions.json").read_text())["loop"][corner]
    text = loop_lines(lines, corner)
    assert number(text, r"PM (-?[0-9.]+) deg") == pytest.approx(loop["pm_deg"], abs=0.05)
    assert number(text, r"crossing ([0-9.]+) kHz") == pytest.approx(loop["f_c_hz"] / 1e3, abs=0.5)
    assert 0 < loop["pm_deg"] < 180 and loop["crossings"] >= 1


@pytest.mark.parametrize("corner", LOOP_CORNERS)
def test_loop_printed_figures_by_hand(sized, corner):
    """From the printed figures alone: T(0) = K(0) A(0) a_G(0); the pole at G = (gm_F + g_F) / (2 pi (C_G + C_gs,F));
    the dominant pole g_X / (2 pi C_X); the zero 1 / (2 pi R_X C_X); C_A as the printed sum."""
    text = loop_lines(sized[0], corner)
    k0, a0 = number(text, r"K\(0\) = gm_M \(Z_B - Z_A\) = ([0-9.]+)"), number(text, r"A\(0\) = ([0-9.]+)")
    ag0, t0 = number(text, r"a_G\(0\) ([0-9.]+)"), number(text, r"T\(0\) = K A a_G = ([0-9.]+)")
    assert t0 == pytest.approx(k0 * a0 * ag0, rel=3e-3)
    gm_f, g_f = number(text, r"gm_F ([0-9.]+) uS"), number(text, r"g_F = gmb \+ gds \+ gds,SG ([0-9.]+) uS")
    c_g, c_gs = number(text, r"= ([0-9.]+) pF: pole at G"), number(text, r"C_gs,F ([0-9.]+) fF")
    f_g = (gm_f + g_f) * 1e-6 / (2 * math.pi * (c_g * 1e-12 + c_gs * 1e-15))
    assert number(text, r"pole at G ([0-9.]+) kHz") == pytest.approx(f_g / 1e3, rel=3e-3)
    g_x, c_x = number(text, r"g_X = g_D ([0-9.]+) nS"), number(text, r"C_X ([0-9.]+) pF \(cap_carea")
    assert number(text, r"dominant pole g_X / \(2 pi C_X\) ([0-9.]+) kHz") == pytest.approx(
        g_x * 1e-9 / (2 * math.pi * c_x * 1e-12) / 1e3, rel=3e-3)
    r_x = number(text, r"R_X ([0-9.]+) kohm")
    assert number(text, r"zero 1 / \(2 pi R_X C_X\) ([0-9.]+) kHz") == pytest.approx(
        1 / (2 * math.pi * r_x * 1e3 * c_x * 1e-12) / 1e3, rel=5e-3)
    parts = [number(text, p) for p in (r"k c_Q ([0-9.]+)", r"C_dd,M ([0-9.]+)", r"C_gg,I ([0-9.]+)")]
    alpha, c_gs_i = number(text, r"alpha_T ([0-9.]+) x"), number(text, r"C_gs,I ([0-9.]+) = ")
    assert number(text, r"= ([0-9.]+) pF; G_1") == pytest.approx(sum(parts) - alpha * c_gs_i, abs=2e-3)


@pytest.mark.parametrize("section, carea", [("cap_typ", 1.5e-15), ("cap_bcs", 0.9 * 1.5e-15),
                                            ("cap_wcs", 1.1 * 1.5e-15)])
def test_kit_cmim_per_corner(section, carea):
    area, peri = sizing.kit_cmim(section)
    assert area == pytest.approx(carea, rel=1e-9) and peri == pytest.approx(40e-18, rel=1e-9)
    # 54 x 54 um: 4.374 pF of area and 8.64 fF of edge at cap_typ
    assert sizing.cmim_f((1.5e-15, 40e-18), 54, 54) == pytest.approx(4.374e-12 + 8.64e-15, rel=1e-9)


def test_kit_cmim_unknown_section_refused():
    with pytest.raises(InputError, match="no section cap_nokit"):
        sizing.kit_cmim("cap_nokit")


@pytest.mark.parametrize("carea, why", [("0.9*1.5x-15", "is not a product of numbers"),
                                        ("-1.5E-15", "not positive"), (None, "has no cap_carea"),
                                        ("missing", "cornerCAP.lib is missing")])
def test_kit_cmim_garbled_kit_refused(tmp_path, monkeypatch, carea, why):
    """A copy of the kit's two files with cap_typ's cap_carea garbled, taken out or the file gone."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    copy = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    copy.mkdir(parents=True)
    shutil.copy(models / "capacitors_mod.lib", copy)
    text = (models / "cornerCAP.lib").read_text()
    line = ".param cap_carea = 1.5E-15\n"
    assert text.count(line) == 2     # cap_typ and cap_typ_mismatch; the first is cap_typ's
    if carea != "missing":
        garbled = "" if carea is None else f".param cap_carea = {carea}\n"
        (copy / "cornerCAP.lib").write_text(text.replace(line, garbled, 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match=why):
        sizing.kit_cmim("cap_typ")


def build_with(tmp_path: Path, gmid_dir: Path, hbt_dir: Path) -> Path:
    build = tmp_path / "build"
    build.mkdir()
    (build / "gmid").symlink_to(gmid_dir)
    (build / "hbt").symlink_to(hbt_dir)
    (build / "leakage").symlink_to(BUILD / "leakage")
    return build


def test_cli_without_the_capacitance_table_refused(tmp_path):
    hbt_dir = tmp_path / "hbt"
    shutil.copytree(BUILD / "hbt", hbt_dir, ignore=shutil.ignore_patterns("runs", hbt.CAP_CSV))
    build = build_with(tmp_path, BUILD / "gmid", hbt_dir)
    assert_refused(run_size(build), "npn_cap.csv is missing")
    assert not (build / "sizing").exists()


def test_cli_gmid_table_without_cdg_refused(tmp_path):
    gmid_dir = tmp_path / "gmid"
    shutil.copytree(BUILD / "gmid", gmid_dir, ignore=shutil.ignore_patterns("runs"))
    path = gmid_dir / f"{sizing.PMOS}_ss_-40.csv"
    lines = path.read_text().splitlines()
    drop = lines[1].split(",").index("cdg_f")
    path.write_text("\n".join([lines[0]] + [",".join(c for i, c in enumerate(line.split(",")) if i != drop)
                                            for line in lines[1:]]) + "\n")
    build = build_with(tmp_path, gmid_dir, BUILD / "hbt")
    assert_refused(run_size(build), "column cdg_f missing")
    assert not (build / "sizing").exists()


# --- 7. the box TC ---

def test_box_tc_ppm_on_a_parabola():
    """VREF = 0.6 + a (T - 10)^2, a = 1e-5 V/C^2, over TEMPS_C (-40 to 85 C in 5 C, 26 points).
    T - 10 = 5 j, j = -10..15: sum j^2 = 385 + 1240 = 1625; mean (T - 10)^2 = 25 x 1625 / 26 = 1562.5 C^2.
    max - min = a (75^2 - 0) = 0.05625 V; mean 0.615625 V; tc = 0.05625 / (0.615625 x 125) x 1e6 = 730.96 ppm/C."""
    assert sizing.TEMPS_C == tuple(range(-40, 86, 5))
    curve = np.array([0.6 + 1e-5 * (t - 10) ** 2 for t in sizing.TEMPS_C])
    hand_ppm = 0.05625 / (0.615625 * 125) * 1e6
    assert hand_ppm == pytest.approx(730.96, abs=0.01)
    assert sizing.box_tc_ppm(curve) == pytest.approx(hand_ppm, rel=1e-9)
    assert sizing.box_tc_ppm(curve[::-1]) == pytest.approx(hand_ppm, rel=1e-9)


# --- 7. the power-down switches' leakage in the core's predictions (RR4) ---

I_S_A = 1e-17
X0_A = 0.5e-6                       # I_Q1 = I_Q2 without leakage
K_STANDIN = 4                       # Q1 at 125 nA a unit, Q2 at 15.6 nA: inside the clamps of Core.solve
LEAK_A = 2e-9


class ExpData:
    """A stand-in characterisation: V_BE = V_T ln(I / I_S) at every corner, rppd without TC."""

    def __init__(self, r_unit_ohm: float):
        self.r_unit_ohm = r_unit_ohm

    def vbe(self, corner: str, temp_c: float, i_unit_a: float) -> float:
        return sizing.vt(temp_c) * math.log(i_unit_a / I_S_A)

    def rppd(self, corner: str):
        return hbt.RppdTc(r27_ohm=self.r_unit_ohm, tc1_per_k=0.0, tc2_per_k2=0.0)


class FixedLeak:
    """A stand-in leakage: a fixed current drawn from each node named."""

    def __init__(self, **by_node: float):
        self.by_node = by_node

    def at(self, node: str, temp_c: float, v_node: float) -> float:
        assert v_node > 0, f"{node} asked at {v_node} V"
        return self.by_node.get(node, 0.0)


R0_STANDIN = sizing.vt(27.0) * math.log(8) / X0_A


def standin_core(leak=None) -> sizing.Core:
    """R0 = V_T ln 8 / 0.5 uA (107.6 kohm), R1 = 8 R0, R3 = 4 R0, lambda = 0."""
    return sizing.Core(ExpData(R0_STANDIN), "hbt_typ", "res_typ", K_STANDIN, 1, 8.0, 4.0, 0.0, leak)


def hand_shift_first_order(l_a: float, l_b: float) -> float:
    """I_Q2 = I_Q1 + delta, delta = L_A - L_B, and V_T ln(8 I_Q1 / I_Q2) = I_Q2 R0. To first order in delta:
    dI_Q1 = -delta (1 + 1/ln 8); dV_A = V_T dI_Q1 / x0; dI1 = dI_Q1 (1 + V_T / (x0 R1)) + L_A
    = dI_Q1 (1 + 1 / (8 ln 8)) + L_A; dVREF = R3 dI1 (lambda = 0)."""
    d_iq1 = -(l_a - l_b) * (1 + 1 / math.log(8))
    return 4 * R0_STANDIN * (d_iq1 * (1 + 1 / (8 * math.log(8))) + l_a)


def hand_shift_exact(l_a: float, l_b: float) -> float:
    """The same two equations solved for I_Q1 without linearising; VREF = R3 (I_Q1 + V_A / R1 + L_A)."""
    v_t, delta = sizing.vt(27.0), l_a - l_b
    x = brentq(lambda x: v_t * math.log(8 * x / (x + delta)) - (x + delta) * R0_STANDIN, 0.1 * X0_A, 10 * X0_A,
               xtol=1e-18)
    vref = lambda i_q1, l: 4 * R0_STANDIN * (i_q1 + v_t * math.log(i_q1 / (K_STANDIN * I_S_A)) / (8 * R0_STANDIN) + l)
    return vref(x, l_a) - vref(X0_A, 0.0)


def test_standin_core_without_leakage_is_the_hand_solution():
    state = standin_core().solve(27.0, 1.2)
    assert state.i_q1_a == pytest.approx(X0_A, rel=1e-7)
    assert state.i_q2_a == pytest.approx(X0_A, rel=1e-7)
    assert (state.i_leak_a, state.i_leak_b, state.i_leak_vref) == (0.0, 0.0, 0.0)


def test_equal_leakage_on_a_and_b_raises_vref_by_l_r3():
    """L on both nodes: I_Q1 = I_Q2 stay (the loop balances the two branches), the mirror supplies L more:
    dVREF = L R3 = 2 nA x 430.3 kohm = 0.861 mV. Half of it or its negative is far outside 0.1%."""
    base = standin_core().solve(27.0, 1.2)
    leaky = standin_core(FixedLeak(A=LEAK_A, B=LEAK_A)).solve(27.0, 1.2)
    shift = leaky.vref_v - base.vref_v
    assert shift == pytest.approx(LEAK_A * 4 * R0_STANDIN, rel=1e-3)
    assert shift == pytest.approx(0.8606e-3, rel=1e-3)
    assert leaky.i_q1_a == pytest.approx(base.i_q1_a, rel=1e-6)
    assert (leaky.i_leak_a, leaky.i_leak_b) == (LEAK_A, LEAK_A)


@pytest.mark.parametrize("l_a, l_b, hand_mv", [
    (LEAK_A, 0.0, -0.4905),      # only A leaks: Q2 takes L (1 + 1/ln 8) more, Q1 less; VREF falls
    (0.0, LEAK_A, +1.3510),      # only B leaks: the other order, VREF rises
    (2 * LEAK_A, LEAK_A, +0.3701),
    (LEAK_A, 2 * LEAK_A, +2.2116),
])
def test_unequal_leakage_in_both_orders_against_the_hand_calculation(l_a, l_b, hand_mv):
    base = standin_core().solve(27.0, 1.2).vref_v
    shift = standin_core(FixedLeak(A=l_a, B=l_b)).solve(27.0, 1.2).vref_v - base
    assert hand_shift_first_order(l_a, l_b) == pytest.approx(hand_mv * 1e-3, rel=1e-3)
    assert shift == pytest.approx(hand_shift_first_order(l_a, l_b), rel=1e-2)
    assert shift == pytest.approx(hand_shift_exact(l_a, l_b), rel=1e-4)


def test_leakage_on_vref_lowers_it_by_l_r3():
    base = standin_core().solve(27.0, 1.2)
    leaky = standin_core(FixedLeak(VREF=LEAK_A)).solve(27.0, 1.2)
    assert leaky.vref_v - base.vref_v == pytest.approx(-LEAK_A * 4 * R0_STANDIN, rel=1e-6)
    assert leaky.i_leak_vref == LEAK_A
    assert leaky.i1_a == pytest.approx(base.i1_a, rel=1e-9)


def test_leakage_moves_the_tc_curve_where_it_leaks():
    """A leakage that only exists above 60 C raises VREF there and nowhere else."""
    class HotLeak(FixedLeak):
        def at(self, node, temp_c, v_node):
            return LEAK_A if temp_c > 60 and node in ("A", "B") else 0.0
    base, leaky = standin_core().vref_curve(1.2), standin_core(HotLeak()).vref_curve(1.2)
    hot = np.array(sizing.TEMPS_C) > 60
    assert np.allclose(leaky[~hot], base[~hot], rtol=0, atol=1e-12)
    assert np.allclose(leaky[hot] - base[hot], LEAK_A * 4 * R0_STANDIN, rtol=1e-3)


def numbers_table(tmp_path: Path) -> leakage.Leakage:
    """Every switch size at a fixed current: 1 nA times (its index + 1), at tt and ff."""
    kinds = leakage.sizes(leakage.switches(PdParams()))
    shape = (len(leakage.TEMPS_C), len(leakage.VDS_V))
    leakage.write_table(tmp_path / "leakage", kinds,
                        {c: np.array([np.full(shape, 1e-9 * (i + 1)) for i in range(len(kinds))]) for c in ("tt", "ff")})
    return leakage.load(tmp_path, PdParams())


def test_core_leakage_counts_the_switches_on_a_and_b_only(tmp_path):
    table = numbers_table(tmp_path)
    kinds = leakage.sizes(table.switches)
    index = {s.name: kinds.index(s.size) for s in table.switches}
    leak = sizing.core_leakage(table, "ff")
    assert dict(leak.on_node) == {"A": ("MNA",), "B": ("MNB",)}
    assert leak.at("A", 50.0, 0.5) == pytest.approx(1e-9 * (index["MNA"] + 1), rel=1e-12)
    assert leak.at("B", 50.0, 0.5) == pytest.approx(1e-9 * (index["MNB"] + 1), rel=1e-12)
    for node in ("VREF", "X", "D", "G", "M", "NB", "S"):
        assert leak.at(node, 50.0, 0.5) == 0.0


@pytest.mark.parametrize("switch", [
    leakage.Switch("MNQ", "QB", leakage.NMOS, 0.15, 10.0, 1),     # a node of the core without a term
    leakage.Switch("MPA", "A", leakage.PMOS, 0.15, 10.0, 1),      # a PMOS to VDD: a current into A, not modelled
])
def test_core_leakage_refuses_a_switch_it_has_no_term_for(switch):
    table = type("Table", (), {"switches": (switch,)})()
    with pytest.raises(InputError, match=f"power-down switch {switch.name}"):
        sizing.core_leakage(table, "ff")


@pytest.mark.parametrize("totals, worst", [
    ({"tt": 2.5e-11, "ss_wcs": 3e-14, "ff_bcs": 3.1e-9}, "ff_bcs"),
    ({"tt": 3.1e-9, "ss_wcs": 3e-14, "ff_bcs": 2.5e-11}, "tt"),
    ({"tt": 1e-9, "ff_bcs": 1e-9}, "ff_bcs"),                      # a tie: the first name in sorted order
])
def test_worst_leakage_in_both_orders(totals, worst):
    assert sizing.worst_leakage(totals) == worst
    assert sizing.worst_leakage(reversed_dict(totals)) == worst


@pytest.mark.parametrize("totals", [{}, {"tt": math.nan, "ff_bcs": 1e-9}, {"tt": -1e-12, "ff_bcs": 1e-9}])
def test_worst_leakage_of_no_or_bad_figures_is_refused(totals):
    with pytest.raises(InputError):
        sizing.worst_leakage(totals)


LEAK_LINE = (r"^switch leakage at ff_bcs \(1\.32 V, 85 C\): I_LA (\S+) nA \(MNA, V_A (\S+) V\), I_LB (\S+) nA "
             r"\(MNB, V_B (\S+) V\): VREF (\S+) -> (\S+) V \((\S+) mV\), TC (\S+) -> (\S+) / (\S+) -> (\S+) ppm/C "
             r"at 1\.08 / 1\.32 V$")


def test_sized_leakage_at_ff_bcs_against_the_table_and_a_hand_calculation(sized, data):
    """The printed I_LA is the table's MNA at ff, 85 C and the printed V_A; the VREF shift is, with I_LA = I_LB,
    dVREF = I_L R3 (1 + lambda (V_A - VREF)) / (1 + lambda VREF), R3 from the rppd table at res_bcs, 85 C."""
    lines, build = sized
    m = line_of(lines, LEAK_LINE)
    i_la, v_a, i_lb, v_b = float(m[1]) * 1e-9, float(m[2]), float(m[3]) * 1e-9, float(m[4])
    before, after, shift = float(m[5]), float(m[6]), float(m[7]) * 1e-3
    table = leakage.load(BUILD, PdParams())
    assert i_la == pytest.approx(table.current("MNA", "ff", 85.0, v_a), rel=1e-3)
    assert i_lb == pytest.approx(table.current("MNB", "ff", 85.0, v_b), rel=1e-3)
    params = bandgap_from_dict(json.loads((build / "sizing" / "bandgap.json").read_text()))
    pred = json.loads((build / "sizing" / "predictions.json").read_text())["corners"]["ff_bcs"]
    m1 = gmid.lookup(sizing.PMOS, "tt", 27, sizing.L_MIRROR_UM, 0.6, sizing.GM_ID_MIRROR, BUILD / "gmid")
    lam = sizing.GM_ID_MIRROR / m1.gm_gds
    r = params.rppd
    r3 = r.n_r3 * sizing.Core(data, "hbt_bcs", "res_bcs", params.npn.k, r.n_r0, r.n_r1, r.n_r3, lam).r_unit(85.0)
    hand = i_la * r3 * (1 + lam * (v_a - after)) / (1 + lam * after)
    assert shift == pytest.approx(hand, rel=5e-3)
    assert after - before == pytest.approx(shift, abs=1.1e-5)
    assert pred["vref_v"] == pytest.approx(after, abs=0.6e-5)
    assert pred["switch_leakage"]["vref_shift_v"] == pytest.approx(shift, abs=0.6e-6)
    assert pred["tc_ppm_per_c"]["1.32"] == pytest.approx(float(m[11]), abs=0.006)
    assert pred["switch_leakage"]["tc_without_ppm_per_c"]["1.32"] == pytest.approx(float(m[10]), abs=0.006)


def test_sized_amplifier_switches_are_named_outside_the_core(sized):
    lines, _ = sized
    m = line_of(lines, r"^switch leakage, worst point (\S+) .*not in the core's equations \(\|V_DS\| = V_DD, a bound\): "
                       r"(.*)$")
    assert m[1] == "ff_bcs"
    named = re.findall(r"(\w+) on (\w+) \S+ nA against .+? \S+ nA \(\S+%\)", m[2])
    assert sorted(named) == sorted([("MPG", "G"), ("MPM", "M"), ("MPX", "X"), ("MPD", "D"), ("MNNB", "NB"),
                                    ("MNS", "S")])


def linked_build(tmp_path: Path, leak: bool) -> Path:
    build = tmp_path / "build"
    build.mkdir()
    for needed in ("gmid", "hbt"):
        (build / needed).symlink_to(BUILD / needed)
    if leak:
        (build / "leakage").mkdir()
        shutil.copy(BUILD / "leakage" / leakage.TABLE, build / "leakage" / leakage.TABLE)
    return build


def test_cli_without_the_leakage_table_refused(tmp_path):
    build = linked_build(tmp_path, leak=False)
    assert_refused(run_size(build), "make leakage")
    assert not (build / "sizing").exists()


A_B_SIZE = "sg13_lv_nmos,0.15,10.0,1,"     # the rows of MNA and MNB


@pytest.mark.parametrize("column, value, says", [
    ("id_a", "x", "id_a = 'x' is not a finite number"),
    ("id_a", "", "id_a = '' is not a finite number"),
    ("temp_c", "26", "temp_c = 26 is not on the table's grid"),
])
def test_cli_with_a_garbled_leakage_table_refused(tmp_path, column, value, says):
    build = linked_build(tmp_path, leak=True)
    path = build / "leakage" / leakage.TABLE
    lines = path.read_text().splitlines()
    hit = next(i for i, line in enumerate(lines) if line.startswith(A_B_SIZE))
    cells = lines[hit].split(",")
    cells[leakage.COLUMNS.index(column)] = value
    lines[hit] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_size(build), str(path), f"line {hit + 1}", says)
    assert not (build / "sizing").exists()


def test_cli_with_a_table_without_the_a_and_b_switch_size_refused(tmp_path):
    """A table built before the switches on A and B had their size: refused, not read as no leakage."""
    build = linked_build(tmp_path, leak=True)
    path = build / "leakage" / leakage.TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(A_B_SIZE)) + "\n")
    assert_refused(run_size(build), str(path), "no rows of sg13_lv_nmos 0.15 / 10 um x 1 (MNA, MNB)", "make leakage")
    assert not (build / "sizing").exists()


# --- 8. the folded amplifier sized beside the default (issue 20; tests/test_sizing_folded.py holds its equations) ---

def test_folded_block_written_beside_the_default(sized):
    """bandgap.json: amp_topology stays follower, the folded pair is the default's, its fold sources the mirror unit;
    predictions.json: the folded block's under "folded" at tt, ss_wcs and ff_bcs, its PM at every corner."""
    lines, build = sized
    params = bandgap_from_dict(json.loads((build / "sizing" / "bandgap.json").read_text()))
    assert params.amp_topology == "follower"
    assert params.folded.pair == params.amp.pair
    assert (params.folded.fold.w_um, params.folded.fold.l_um) == (params.mirror.unit.w_um, params.mirror.unit.l_um)
    folded = json.loads((build / "sizing" / "predictions.json").read_text())["folded"]
    assert sorted(folded["corners"]) == ["ff_bcs", "ss_wcs", "tt"]
    assert sorted(folded["loop"]) == sorted(LOOP_CORNERS)
    for name in LOOP_CORNERS:
        text = "\n".join(lines[lines.index(next(l for l in lines if l.startswith(f"folded loop at {name} "))):][:6])
        assert number(text, r"PM (-?[0-9.]+) deg") == pytest.approx(folded["loop"][name]["pm_deg"], abs=0.05)
    m = line_of(lines, r"^folded IQ at tt \(1\.2 V, 27 C\) = .* = (\S+) \+ (\S+) \+ (\S+) \+ (\S+) \+ (\S+) \+ (\S+) = "
                       r"(\S+) uA against the limit 20 uA$")
    assert sum(float(m[i]) for i in range(1, 7)) == pytest.approx(float(m[7]), abs=2e-3)
    assert folded["corners"]["tt"]["iq_a"] * 1e6 == pytest.approx(float(m[7]), abs=5e-4)
