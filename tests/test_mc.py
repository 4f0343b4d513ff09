"""culwakeref.mc on signoff sim's output as written in tests/cases/mc (no signoff run here).

Cases, each a --out folder of signoff sim cut to what mc reads (spec/values.csv, spec/BENCH/POINT_sample_SEED/run.log,
committed as run_log.txt):
- op_ok: VREF 0.580, 0.584, 0.586, 0.582 V at tt temp=27.0 vdd=1.2. By hand: mean 0.583 V, sigma sqrt(20/3) =
  2.5820 mV (n - 1), sigma/mean 0.44288 %, 3 sigma 1.3286 %. values.csv holds that sigma/mean.
- op_failed: sample 70002 prints no figure (the bench's guard), 70003 prints one after an ngspice error; both fail.
  The rest, 0.580, 0.584, 0.582 V: mean 0.582 V, sigma 2 mV, sigma/mean 0.34364 %. values.csv lists no vref_spread.
- startup_ok: t_start_us at 2 samples of 4 points: 2.1, 10.01 (ss_wcs -40), 10.0, 1.5 (ss_wcs 85), 4.2, 2.2
  (ff_bcs -40), 3.4, 999 (ff_bcs 85, sample 70002). Over 10 us: 10.01 and 999; 10.0 is at the limit.
- startup_failed: startup_ok with an ngspice error in ss_wcs -40 sample 70001; values.csv lists no startup_mc.
- values_*.csv: an empty file, a wrong header, a value that is not a number, a line of 3 fields.
- op_temps: the row's three points, 3 samples each. By hand: -40 C 0.581, 0.583, 0.585 V (sigma 2 mV, sigma/mean
  0.34305 %); 27 C 0.580, 0.584, 0.588 V (4 mV, 0.68493 %, over the 0.6667 % limit); 85 C 0.582, 0.584, 0.586 V
  (2 mV, 0.34247 %). values.csv holds those three, as signoff writes them.
- op_ok and op_failed hold the 27 C point alone; mc reads each point of the row alike.
"""
import argparse
import json
import math
import shutil
import tempfile
from dataclasses import replace
from pathlib import Path

import pytest

from culwakeref import mc
from culwakeref.errors import InputError
from culwakeref.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
# .gitignore hides *.log, so the committed fixtures hold signoff's run.log as run_log.txt; the tests read a copy
# with signoff's name restored.
CASES_SOURCE = Path(__file__).parent / "cases" / "mc"
CASES = Path(tempfile.mkdtemp(prefix="cwr_test_mc_")) / "mc"
shutil.copytree(CASES_SOURCE, CASES)
for _log in CASES.rglob("run_log.txt"):
    _log.rename(_log.with_name("run.log"))
OP_POINT = "tt temp=27.0 vdd=1.2"
OP_POINTS = [f"tt temp={t} vdd=1.2" for t in ("-40.0", "27.0", "85.0")]
STARTUP_POINTS = [f"{c} temp={t} vdd=1.08" for c in ("ss_wcs", "ff_bcs") for t in ("-40.0", "85.0")]
LIMIT = 0.0066666


def one_line(exc) -> str:
    text = str(exc.value)
    assert "\n" not in text
    return text


def op_case(name: str, runs: int):
    spec = CASES / name / "spec"
    samples = mc.read_samples(spec / "op", "vref", [OP_POINT], runs)
    return samples, mc.read_values(spec / "values.csv")


def startup_case(name: str):
    spec = CASES / name / "spec"
    return mc.read_samples(spec / "startup", "t_start_us", STARTUP_POINTS, 2), mc.read_values(spec / "values.csv")


# --- the points, as the locked table names them and signoff writes them ---

def test_points_of_the_rows():
    from culwakeref.spec import load
    spec = load(ROOT / "specs" / "bandgap.toml")
    assert mc.row_points(spec, "vref_spread") == ("op", "vref", ["tt"], [1.2], [-40.0, 27.0, 85.0], OP_POINTS)
    bench, figure, corners, vdds, temps, names = mc.row_points(spec, "startup_mc")
    assert (bench, figure, corners) == ("startup", "t_start_us", ["ss_wcs", "ff_bcs"])
    assert (vdds, temps) == ([1.08], [-40.0, 85.0])
    assert names == STARTUP_POINTS


# --- op: the spread ---

def test_op_spread_against_hand_values():
    samples, listed = op_case("op_ok", 4)
    assert [s.seed for s in samples] == [70001, 70002, 70003, 70004]
    sp = mc.spread([s.value for s in samples])
    sigma = math.sqrt(20 / 3) * 1e-3
    assert sp.mean == pytest.approx(0.583, rel=1e-12)
    assert sp.sigma == pytest.approx(sigma, rel=1e-9)
    assert sp.rel == pytest.approx(sigma / 0.583, rel=1e-9)
    assert mc.check_spread_listed(listed, "vref_spread", OP_POINT, samples, sp, CASES) == pytest.approx(sp.rel)
    lines, met, _ = mc.report_op(samples, sp.rel, LIMIT, 0.005890, "predictions")
    text = "\n".join(lines)
    assert met
    for want in ("4 (4 gave a value, 0 failed)", "0.58300 V", "2.5820 mV", "0.4429 %", "1.3286 % of the mean",
                 "0.5890 % (predictions); measured / predicted 0.752"):
        assert want in text, want


@pytest.mark.parametrize("limit, met", [(0.00442, False), (0.00443, True)])
def test_op_limit_either_side(limit, met):
    samples, _ = op_case("op_ok", 4)
    lines, got, _ = mc.report_op(samples, None, limit, 0.005890, "predictions")
    assert got is met
    assert ("MISSED" in "\n".join(lines)) is not met


def test_op_failed_samples_counted_and_listed():
    samples, listed = op_case("op_failed", 5)
    assert [s.seed for s in samples if s.value is None] == [70002, 70003]
    assert "not printed" in samples[1].why and "Timestep too small" in samples[2].why
    valued = [s.value for s in samples if s.value is not None]
    sp = mc.spread(valued)
    assert (sp.mean, sp.sigma) == (pytest.approx(0.582, rel=1e-12), pytest.approx(2e-3, rel=1e-9))
    assert mc.check_spread_listed(listed, "vref_spread", OP_POINT, samples, sp, CASES) is None
    lines, met, _ = mc.report_op(samples, None, LIMIT, 0.005890, "predictions")
    text = "\n".join(lines)
    assert not met
    assert "5 (3 gave a value, 2 failed)" in text and "0.3436 %" in text and "UNDECIDED" in text
    assert "FAILED tt temp=27.0 vdd=1.2 sample 70002" in text and "FAILED tt temp=27.0 vdd=1.2 sample 70003" in text


def test_op_fewer_than_two_values_is_no_statistic():
    samples, _ = op_case("op_failed", 5)
    lines, met, sp = mc.report_op([samples[0], samples[1], samples[2]], None, LIMIT, 0.005890, "predictions")
    assert not met and sp is None
    assert "no statistic" in "\n".join(lines)


# --- values.csv held against the run logs ---

def test_values_listed_while_a_sample_failed():
    samples, _ = op_case("op_failed", 5)
    _, listed = op_case("op_ok", 4)
    with pytest.raises(SimulationError) as exc:
        mc.check_spread_listed(listed, "vref_spread", OP_POINT, samples, None, CASES)
    assert "2 run logs hold no value" in one_line(exc)


def test_values_spread_disagrees_with_logs():
    samples, listed = op_case("op_ok", 4)
    sp = mc.spread([s.value for s in samples])
    with pytest.raises(SimulationError) as exc:
        mc.check_spread_listed(listed, "vref_spread", OP_POINT, samples, replace(sp, rel=sp.rel * 2), CASES)
    assert "not the run logs' sigma/mean" in one_line(exc)


def test_values_spread_over_fewer_samples():
    samples, listed = op_case("op_ok", 4)
    short = [replace(v, where=v.where.replace("of 4 samples", "of 3 samples")) for v in listed]
    with pytest.raises(SimulationError) as exc:
        mc.check_spread_listed(short, "vref_spread", OP_POINT, samples, mc.spread([s.value for s in samples]), CASES)
    assert "over 3 samples, 4 asked" in one_line(exc)


def test_values_without_the_row():
    samples, listed = op_case("op_ok", 4)
    with pytest.raises(SimulationError) as exc:
        mc.check_spread_listed([v for v in listed if v.row != "vref_spread"], "vref_spread", OP_POINT, samples,
                               mc.spread([s.value for s in samples]), CASES)
    assert "0 vref_spread lines" in one_line(exc)


def test_samples_listed_disagree():
    samples, listed = startup_case("startup_ok")
    changed = [replace(v, value=2.2) if v.where.endswith("70001") and v.row == "startup_mc" else v for v in listed]
    with pytest.raises(SimulationError) as exc:
        mc.check_samples_listed(changed, "startup_mc", samples, CASES)
    assert "its run log" in one_line(exc)
    with pytest.raises(SimulationError) as exc:
        mc.check_samples_listed(listed[:-1], "startup_mc", samples, CASES)
    assert "lists 7 samples, the logs 8" in one_line(exc)


def test_samples_listed_while_a_sample_failed():
    samples, _ = startup_case("startup_failed")
    _, listed = startup_case("startup_ok")
    with pytest.raises(SimulationError) as exc:
        mc.check_samples_listed(listed, "startup_mc", samples, CASES)
    assert "1 run logs hold no value" in one_line(exc)


# --- missing, empty, garbled and short ---

def test_values_missing():
    with pytest.raises(SimulationError) as exc:
        mc.read_values(CASES / "no_such_folder" / "values.csv")
    assert "is missing" in one_line(exc)


@pytest.mark.parametrize("name, says", [
    ("values_empty.csv", "is empty"),
    ("values_garbled_header.csv", "header 'row,where,value'"),
    ("values_garbled_value.csv", "line 2: value '0.0044 28' is not a number"),
    ("values_short_line.csv", "line 2: 3 fields, not 5"),
])
def test_values_garbled(name, says):
    with pytest.raises(SimulationError) as exc:
        mc.read_values(CASES / name)
    assert says in one_line(exc)


def test_fewer_samples_than_asked():
    with pytest.raises(SimulationError) as exc:
        op_case("op_ok", 5)
    assert f"4 samples at {OP_POINT}, 5 asked" in one_line(exc)


def test_no_run_log(tmp_path):
    (tmp_path / "tt_temp_27.0_vdd_1.2_sample_70001").mkdir()
    (tmp_path / "tt_temp_27.0_vdd_1.2_sample_70002").mkdir()
    with pytest.raises(SimulationError) as exc:
        mc.read_samples(tmp_path, "vref", [OP_POINT], 2)
    assert "no run.log" in one_line(exc)


# --- startup: the slowest, the count over 10 us, the 999 ---

def test_startup_slowest_and_counts():
    samples, listed = startup_case("startup_ok")
    mc.check_samples_listed(listed, "startup_mc", samples, CASES)
    worst = mc.slowest(samples)
    assert (worst.point, worst.seed, worst.value) == ("ff_bcs temp=85.0 vdd=1.08", 70002, 999)
    lines, met = mc.report_startup(samples, STARTUP_POINTS, 10.0)
    text = "\n".join(lines)
    assert not met
    assert "slowest           999 us at ff_bcs, 85.0 C, 1.08 V, sample 70002" in text
    assert "2 of 8 that gave a value (1 of them 999" in text and "MISSED" in text
    assert "ss_wcs temp=-40.0 vdd=1.08: 2 samples, 0 failed, slowest 10.01 us (sample 70002), 1 over 10 us" in text
    assert "ss_wcs temp=85.0 vdd=1.08: 2 samples, 0 failed, slowest 10 us (sample 70001), 0 over 10 us" in text
    assert "999 (no wake)              1" in text


def test_startup_just_under_the_limit_is_met():
    samples, _ = startup_case("startup_ok")
    kept = [s for s in samples if s.value <= 10.0]
    lines, met = mc.report_startup(kept, STARTUP_POINTS, 10.0)
    assert met and "0 of 6 that gave a value" in "\n".join(lines)


def test_slowest_in_both_orders():
    a = mc.Sample("ss_wcs temp=-40.0 vdd=1.08", 70001, 5.0)
    b = mc.Sample("ff_bcs temp=85.0 vdd=1.08", 70002, 7.0)
    failed = mc.Sample("ss_wcs temp=85.0 vdd=1.08", 70003, None, "ngspice error")
    assert mc.slowest([a, b, failed]) is b
    assert mc.slowest([failed, b, a]) is b
    assert mc.slowest([failed]) is None


def test_startup_failed_sample_counted():
    samples, listed = startup_case("startup_failed")
    mc.check_samples_listed(listed, "startup_mc", samples, CASES)
    assert [(s.point, s.seed) for s in samples if s.value is None] == [("ss_wcs temp=-40.0 vdd=1.08", 70001)]
    lines, met = mc.report_startup(samples, STARTUP_POINTS, 10.0)
    text = "\n".join(lines)
    assert not met
    assert "8 (7 gave a value, 1 failed)" in text and "2 of 7 that gave a value" in text
    assert "FAILED ss_wcs temp=-40.0 vdd=1.08 sample 70001: ngspice error: doAnalyses" in text


def test_text_histogram_counts():
    lines = mc.text_histogram([1.0, 1.0, 2.0, 3.0], 2, ".1f")
    assert [int(line.split()[3]) for line in lines] == [2, 2]
    assert lines[0].endswith("#" * mc.HIST_WIDTH)


# --- the step's own inputs ---

TEMPS = [-40.0, 27.0, 85.0]
BY_TEMP = {"-40": {"r0": 0.0012, "total": 0.004686}, "27": {"r0": 0.0016, "total": 0.005061},
           "85": {"r0": 0.0019, "total": 0.005504}}


def write_prediction(path: Path, by_temp) -> Path:
    path.write_text(json.dumps({"spread": {"total": 0.005504, "temp_c": 85.0, "by_temp": by_temp}}))
    return path


def test_prediction_at_each_temperature(tmp_path):
    path = write_prediction(tmp_path / "predictions.json", BY_TEMP)
    assert mc.read_prediction(path, TEMPS) == {-40.0: 0.004686, 27.0: 0.005061, 85.0: 0.005504}
    assert mc.read_prediction(path, [85.0, -40.0]) == {85.0: 0.005504, -40.0: 0.004686}


@pytest.mark.parametrize("by_temp, says", [
    ({k: v for k, v in BY_TEMP.items() if k != "85"}, "no spread.by_temp total at each of -40, 27, 85 C"),
    ({**BY_TEMP, "85": {"r0": 0.0019}}, "no spread.by_temp total at each of -40, 27, 85 C"),
    ({**BY_TEMP, "85": {"total": "x"}}, "no spread.by_temp total at each of -40, 27, 85 C"),
    ({**BY_TEMP, "27": {"total": 0.0}}, "spread.by_temp 27 total 0.0 is not a positive number"),
    ({**BY_TEMP, "-40": {"total": -0.004686}}, "spread.by_temp -40 total -0.004686 is not a positive number"),
    ({**BY_TEMP, "85": {"total": math.nan}}, "spread.by_temp 85 total nan is not a positive number"),
    ({"-40.0": BY_TEMP["-40"], "27.0": BY_TEMP["27"], "85.0": BY_TEMP["85"]}, "no spread.by_temp total"),  # not %g
])
def test_prediction_missing_or_bad_temperature_refused(tmp_path, by_temp, says):
    path = write_prediction(tmp_path / "predictions.json", by_temp)
    with pytest.raises(InputError) as exc:
        mc.read_prediction(path, TEMPS)
    assert says in one_line(exc)


@pytest.mark.parametrize("text", [
    '{"spread": {"total": 0.00589}}',          # a sizing of one temperature: no by_temp
    '{"spread": {"by_temp": {"-40": {"total": 0.0047}, ',
    "",
    '["spread"]',
])
def test_prediction_garbled_refused(tmp_path, text):
    path = tmp_path / "predictions.json"
    path.write_text(text)
    with pytest.raises(InputError) as exc:
        mc.read_prediction(path, TEMPS)
    assert "no spread.by_temp total" in one_line(exc)


def test_prediction_missing_refused(tmp_path):
    with pytest.raises(InputError) as exc:
        mc.read_prediction(tmp_path / "none.json", TEMPS)
    assert "is missing: run `make size` first" in one_line(exc)


# --- the widest point of the op row ---

def spread_of(rel: float) -> mc.Spread:
    return mc.Spread(40, 0.56, rel * 0.56, rel)


@pytest.mark.parametrize("spreads, point", [
    ({OP_POINTS[0]: spread_of(0.0047), OP_POINTS[1]: spread_of(0.0051), OP_POINTS[2]: spread_of(0.0055)},
     OP_POINTS[2]),
    ({OP_POINTS[0]: spread_of(0.0060), OP_POINTS[1]: spread_of(0.0051), OP_POINTS[2]: spread_of(0.0055)},
     OP_POINTS[0]),
    ({OP_POINTS[0]: spread_of(0.0047), OP_POINTS[1]: spread_of(0.0058), OP_POINTS[2]: spread_of(0.0055)},
     OP_POINTS[1]),
])
def test_widest_in_both_orders(spreads, point):
    assert mc.widest(spreads) == point
    assert mc.widest(dict(reversed(list(spreads.items())))) == point


def test_widest_of_equals_is_the_first():
    spreads = {OP_POINTS[1]: spread_of(0.005), OP_POINTS[2]: spread_of(0.005)}
    assert mc.widest(spreads) == OP_POINTS[1]
    assert mc.widest(dict(reversed(list(spreads.items())))) == OP_POINTS[2]


def test_widest_of_no_point_refused():
    with pytest.raises(InputError) as exc:
        mc.widest({})
    assert "no point gave a statistic" in one_line(exc)


@pytest.mark.parametrize("runs, startup_runs, seed, says", [
    (1, 100, 7, "--runs 1"), (1000, 1, 7, "--startup-runs 1"), (1000, 100, 0, "--seed 0")])
def test_command_refuses_counts(tmp_path, runs, startup_runs, seed, says):
    args = argparse.Namespace(runs=runs, startup_runs=startup_runs, seed=seed, spec=ROOT / "specs" / "bandgap.toml",
                              config=ROOT / "signoff" / "bandgap.toml", build=tmp_path)
    with pytest.raises(InputError) as exc:
        mc.command(args)
    assert says in one_line(exc)
    assert not any(tmp_path.iterdir())


def test_command_refuses_a_config_without_the_bench(tmp_path):
    config = tmp_path / "only_op.toml"
    config.write_text('[[bench]]\nname = "op"\ndeck = "benches/op.sp"\n')
    args = argparse.Namespace(runs=10, startup_runs=2, seed=7, spec=ROOT / "specs" / "bandgap.toml", config=config,
                              build=tmp_path / "build")
    with pytest.raises(InputError) as exc:
        mc.command(args)
    assert "no [[bench]] startup for row startup_mc (benches: op)" in one_line(exc)
    assert not (tmp_path / "build").exists()


def test_command_refuses_a_prediction_without_every_temperature(tmp_path, monkeypatch):
    """predictions.json of a sizing at 27 C alone (spread.total, no by_temp): refused before signoff runs."""
    monkeypatch.setattr(mc, "run_signoff", lambda *a, **k: pytest.fail("signoff ran"))
    build = tmp_path / "build"
    (build / "sizing").mkdir(parents=True)
    (build / "sizing" / "predictions.json").write_text('{"spread": {"total": 0.00589}}')
    args = argparse.Namespace(runs=10, startup_runs=2, seed=7, spec=ROOT / "specs" / "bandgap.toml",
                              config=ROOT / "signoff" / "bandgap.toml", build=build)
    with pytest.raises(InputError) as exc:
        mc.command(args)
    assert "no spread.by_temp total at each of -40, 27, 85 C" in one_line(exc)
    assert not (build / "mc").exists()


def test_command_reports_each_temperature_alone(tmp_path, monkeypatch, capsys):
    """The op row's three points, each its own statistic: 27 C is over the limit, -40 and 85 C within; the widest is
    named, a histogram drawn for each, and the step exits 1 (a limit missed)."""
    def fake_signoff(config, bench, corners, vdds, temps, samples, seed, out, log):
        shutil.copytree(CASES / ("op_temps" if bench == "op" else "startup_ok"), out)
    monkeypatch.setattr(mc, "run_signoff", fake_signoff)
    build = tmp_path / "build"
    (build / "sizing").mkdir(parents=True)
    write_prediction(build / "sizing" / "predictions.json", BY_TEMP)
    args = argparse.Namespace(runs=3, startup_runs=2, seed=7, spec=ROOT / "specs" / "bandgap.toml",
                              config=ROOT / "signoff" / "bandgap.toml", build=build)
    assert mc.command(args) == 1
    out = capsys.readouterr().out
    blocks = out.split("  at ")[1:]
    assert [b.split(":")[0] for b in blocks] == OP_POINTS
    for block, rel, verdict in zip(blocks, ("0.3431", "0.6849", "0.3425"), ("met", "MISSED", "met")):
        assert f"sigma/mean        {rel} %" in block
        assert f"3 sigma 2.000 %): {verdict}" in block
    assert "sizing predicts   0.4686 % (" in blocks[0] and "sizing predicts   0.5504 % (" in blocks[2]
    assert f"widest: sigma/mean 0.6849 % at {OP_POINTS[1]}" in out
    for t in ("-40", "27", "85"):
        assert (build / "mc" / f"op_hist_{t}C.png").is_file()
