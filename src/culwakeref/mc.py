"""Monte Carlo beyond CI: VREF spread and start-up time under mismatch, through `signoff sim` on the schematic.

- op: RUNS samples of row vref_spread's figure (op.vref) at each of its points (tt, 1.2 V, at -40, 27 and 85 C:
  the row holds at every temperature of the range). Prints, point by point, the samples, mean, sigma, sigma/mean,
  3 sigma, the row's limit, the sizing's predicted sigma/mean at that temperature (BUILD/sizing/predictions.json,
  spread.by_temp) and a histogram; draws BUILD/mc/op_hist_TEMP.png for each; names the point of the largest
  sigma/mean.
- startup: STARTUP_RUNS samples of row startup_mc's figure (startup.t_start_us) at each of its points (ss_wcs and
  ff_bcs, 1.08 V, -40 and 85 C). Prints the samples, the slowest with its corner, temperature and sample, the count
  over the row's 10 us and a histogram. The bench's 999 (a wake that ends outside the band) is a figure, over 10 us.
- Defaults: RUNS 1000, STARTUP_RUNS 100, SEED 7. signoff numbers the samples of --seed 7 as 70001, 70002, ...
  signoff refuses --samples 1: each count is at least 2.
- The points, limits and figures come from the locked table (through specs/bandgap.toml); --at keeps signoff's other
  rows of the same bench to those points, so a run is RUNS samples and one run for each point. signoff runs
  CWR_JOBS (else the machine's cores) at once. --config must name both benches, checked before any run.

Where the figures come from: signoff's spec/values.csv lists a statistic row (vref_spread) as its sigma/mean alone,
a row of samples (startup_mc) sample by sample, and neither once a sample of the row gave no value (seen with
signoff sim, 2 and 3 samples). Each sample's figure is read from its run folder, spec/BENCH/POINT_sample_SEED/
run.log, by the project runner's rules (ngspice.first_error, ngspice.parse_figures); a run with an ngspice error
or without its figure is a failed sample, counted and listed. values.csv is held against the logs: the same
sigma/mean or the same sample values when every sample gave one, no entry for the row when any failed.

Exit 0: every sample gave a value and the rows' limits hold. 1: a limit missed or a sample failed. 2 (InputError,
SimulationError): signoff could not run, values.csv missing, empty, garbled or disagreeing with the logs, a run
folder without its log, or fewer samples than asked.
"""
import argparse
import csv
import io
import json
import math
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from culwakeref import ngspice
from culwakeref.errors import InputError
from culwakeref.kit import tool
from culwakeref.ngspice import SimulationError
from culwakeref.spec import load as load_spec

RUNS = 1000
STARTUP_RUNS = 100
SEED = 7
SPREAD_ROW = "vref_spread"
STARTUP_ROW = "startup_mc"
NO_WAKE_US = 999            # benches/startup.sp prints this for a wake that ends outside +-1% of the final VREF
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAME = 1e-9                 # values.csv against the logs: the same numbers, only float rounding apart
HIST_WIDTH = 40             # characters of the longest histogram bar


@dataclass(frozen=True)
class Sample:
    """One mismatch run: its point as signoff names it ("tt temp=27.0 vdd=1.2"), seed, figure or why none."""
    point: str
    seed: int
    value: float | None
    why: str = ""


@dataclass(frozen=True)
class Listed:
    """One line of signoff's spec/values.csv."""
    row: str
    where: str
    value: float


@dataclass(frozen=True)
class Spread:
    n: int
    mean: float
    sigma: float            # sample standard deviation (n - 1), as signoff's sigma/mean
    rel: float              # sigma / mean


# --- what signoff wrote ---

def point_name(corner: str, vdd_v: float, temp_c: float) -> str:
    """A point as values.csv names it; its run folders replace ' ' and '=' by '_'."""
    return f"{corner} temp={float(temp_c)} vdd={float(vdd_v)}"


def read_values(path: Path) -> list[Listed]:
    """signoff's spec/values.csv; missing, empty (not even the header) or garbled is a SimulationError."""
    if not path.is_file():
        raise SimulationError(f"{path} is missing: signoff sim wrote no values")
    text = path.read_text()
    table = list(csv.reader(io.StringIO(text)))
    if not table:
        raise SimulationError(f"{path} is empty: not even its header")
    if table[0] != VALUES_HEADER:
        raise SimulationError(f"{path}: header {','.join(table[0])!r} is not {','.join(VALUES_HEADER)!r}")
    out = []
    for i, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise SimulationError(f"{path}, line {i}: {len(line)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(line[2])
        except ValueError:
            raise SimulationError(f"{path}, line {i}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}, line {i}: value {line[2]!r} is not finite")
        out.append(Listed(line[0], line[1], value))
    return out


def read_sample(folder: Path, point: str, seed: int, figure: str) -> Sample:
    log = folder / "run.log"
    if not log.is_file():
        raise SimulationError(f"{folder}: no run.log")
    text = log.read_text(errors="replace")
    error = ngspice.first_error(text)
    if error:
        return Sample(point, seed, None, f"ngspice error: {error}")
    try:
        value = ngspice.parse_figures(text, (figure,), folder)[figure]
    except SimulationError as exc:
        return Sample(point, seed, None, str(exc))
    return Sample(point, seed, value)


def read_samples(bench_dir: Path, figure: str, points: list[str], runs: int) -> list[Sample]:
    """Every sample at every point, by point then seed; fewer than runs at a point is a SimulationError."""
    out = []
    for point in points:
        prefix = re.sub(r"[ =]", "_", point) + "_sample_"
        seeds = {}
        for folder in bench_dir.glob(prefix + "*"):
            tail = folder.name[len(prefix):]
            if not tail.isdigit():
                raise SimulationError(f"{folder}: not a sample folder (POINT_sample_SEED)")
            seeds[int(tail)] = folder
        if len(seeds) != runs:
            raise SimulationError(f"{bench_dir}: {len(seeds)} samples at {point}, {runs} asked")
        out += [read_sample(seeds[s], point, s, figure) for s in sorted(seeds)]
    return out


def check_spread_listed(listed: list[Listed], row: str, point: str, samples: list[Sample], spread: Spread | None,
                        source: Path) -> float | None:
    """values.csv's sigma/mean at the point: equal to the logs' when every sample gave a value, absent if not."""
    found = [v for v in listed if v.row == row and v.where.startswith(point + ",")]
    failed = sum(s.value is None for s in samples)
    if failed:
        if found:
            raise SimulationError(f"{source}: lists {row} at {point} although {failed} run logs hold no value")
        return None
    if len(found) != 1:
        raise SimulationError(f"{source}: {len(found)} {row} lines at {point}, 1 expected (every sample gave a value)")
    judged = re.fullmatch(re.escape(point) + r", sigma/mean of (\d+) samples", found[0].where)
    if not judged:
        raise SimulationError(f"{source}: {row} at {found[0].where!r} is not 'POINT, sigma/mean of N samples'")
    if int(judged.group(1)) != len(samples):
        raise SimulationError(f"{source}: {row} over {judged.group(1)} samples, {len(samples)} asked")
    if spread is None or not math.isclose(found[0].value, spread.rel, rel_tol=SAME):
        raise SimulationError(f"{source}: {row} {found[0].value!r} is not the run logs' sigma/mean "
                              f"{spread.rel if spread else None!r}")
    return found[0].value


def check_samples_listed(listed: list[Listed], row: str, samples: list[Sample], source: Path) -> None:
    """values.csv's samples of the row: the logs' values one for one when every sample gave one, none if not."""
    found = {v.where: v.value for v in listed if v.row == row}
    failed = sum(s.value is None for s in samples)
    if failed:
        if found:
            raise SimulationError(f"{source}: lists {len(found)} {row} samples although {failed} run logs hold "
                                  f"no value")
        return
    logs = {f"{s.point} sample {s.seed}": s.value for s in samples}
    missing = sorted(set(logs) - set(found))
    extra = sorted(set(found) - set(logs))
    if missing or extra:
        raise SimulationError(f"{source}: {row} lists {len(found)} samples, the logs {len(logs)} "
                              f"(first not in both: {(missing or extra)[0]})")
    for where, value in logs.items():
        if not math.isclose(found[where], value, rel_tol=SAME):
            raise SimulationError(f"{source}: {row} at {where} is {found[where]!r}, its run log {value!r}")


# --- statistics ---

def spread(values: list[float]) -> Spread:
    if len(values) < 2:
        raise InputError(f"sigma needs at least 2 values, {len(values)} given")
    mean = statistics.fmean(values)
    if mean == 0:
        raise InputError("sigma/mean of values whose mean is 0")
    sigma = statistics.stdev(values)
    return Spread(len(values), mean, sigma, sigma / mean)


def slowest(samples: list[Sample]) -> Sample | None:
    """The sample with the greatest value (the first of equals); None when no sample gave a value."""
    valued = [s for s in samples if s.value is not None]
    return max(valued, key=lambda s: s.value) if valued else None


def bar(count: int, top: int) -> str:
    return "#" * math.ceil(HIST_WIDTH * count / max(top, 1))


def text_histogram(values: list[float], bins: int, fmt: str, top: int = 0) -> list[str]:
    """Equal bins from the least to the greatest value; bars scaled to the fullest bin, or to top if greater."""
    counts, edges = np.histogram(values, bins=bins)
    top = max(top, int(counts.max()))
    return [f"    {edges[i]:{fmt}} .. {edges[i + 1]:{fmt}} {counts[i]:6d} {bar(counts[i], top)}"
            for i in range(len(counts))]


def failed_lines(samples: list[Sample]) -> list[str]:
    return [f"    FAILED {s.point} sample {s.seed}: {s.why}" for s in samples if s.value is None]


# --- reports ---

def report_op(samples: list[Sample], listed_rel: float | None, limit: float, predicted: float,
              predicted_from: str) -> tuple[list[str], bool, Spread | None]:
    values = [s.value for s in samples if s.value is not None]
    failed = len(samples) - len(values)
    lines = [f"  samples           {len(samples)} ({len(values)} gave a value, {failed} failed)"]
    if len(values) < 2:
        return lines + ["  no statistic: fewer than 2 samples gave a value"] + failed_lines(samples), False, None
    sp = spread(values)
    met = failed == 0 and sp.rel <= limit
    listed = f"signoff's values.csv: {listed_rel * 100:.4f} %" if listed_rel is not None else \
        "signoff's values.csv: not measured, a sample gave no value"
    lines += [
        f"  mean VREF         {sp.mean:.5f} V",
        f"  sigma             {sp.sigma * 1e3:.4f} mV",
        f"  sigma/mean        {sp.rel * 100:.4f} % ({listed})",
        f"  3 sigma           {3 * sp.rel * 100:.4f} % of the mean",
        f"  limit             sigma/mean at most {limit:g} ({limit * 100:.4f} %, 3 sigma {3 * limit * 100:.3f} %): "
        f"{'met' if met else 'MISSED' if sp.rel > limit else 'UNDECIDED: a sample failed'}",
        f"  sizing predicts   {predicted * 100:.4f} % ({predicted_from}); measured / predicted "
        f"{sp.rel / predicted:.3f}",
        "  histogram of VREF (mV):",
        *text_histogram([v * 1e3 for v in values], 12, "9.4f"),
    ]
    return lines + failed_lines(samples), met, sp


def report_startup(samples: list[Sample], points: list[str], limit: float) -> tuple[list[str], bool]:
    values = [s.value for s in samples if s.value is not None]
    failed = len(samples) - len(values)
    lines = [f"  samples           {len(samples)} ({len(values)} gave a value, {failed} failed)"]
    for point in points:
        here = [s for s in samples if s.point == point]
        worst = slowest(here)
        over = sum(s.value is not None and s.value > limit for s in here)
        lines.append(f"    {point}: {len(here)} samples, {sum(s.value is None for s in here)} failed, "
                     + (f"slowest {worst.value:g} us (sample {worst.seed})" if worst else "no value")
                     + f", {over} over {limit:g} us")
    worst = slowest(samples)
    over = sum(v > limit for v in values)
    no_wake = sum(v >= NO_WAKE_US for v in values)
    if worst is None:
        lines.append("  slowest           none: no sample gave a value")
    else:
        corner, temp, vdd = re.fullmatch(r"(\S+) temp=(\S+) vdd=(\S+)", worst.point).groups()
        lines.append(f"  slowest           {worst.value:g} us at {corner}, {temp} C, {vdd} V, sample {worst.seed}")
    met = failed == 0 and over == 0
    lines += [f"  over {limit:g} us        {over} of {len(values)} that gave a value ({no_wake} of them {NO_WAKE_US}: "
              f"no wake within the bench's window); {failed} failed",
              f"  limit             every sample at most {limit:g} us: "
              f"{'met' if met else 'MISSED' if over else 'UNDECIDED: a sample failed'}"]
    timed = [v for v in values if v < NO_WAKE_US]
    top = max(no_wake, int(np.histogram(timed, bins=10)[0].max()) if timed else 0)
    lines.append("  histogram of t_start_us (us):")
    if timed:
        lines += text_histogram(timed, 10, "9.3f", top)
    lines.append(f"    {f'{NO_WAKE_US} (no wake)':22s}{no_wake:6d} {bar(no_wake, top)}")
    return lines + failed_lines(samples), met


def draw_op(values_v: list[float], sp: Spread, limit: float, point: str, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.hist([v * 1e3 for v in values_v], bins=max(10, min(50, len(values_v) // 20)), color="0.6")
    for k, style in ((0, "k-"), (-3, "b--"), (3, "b--")):
        ax.axvline((sp.mean + k * sp.sigma) * 1e3, color=style[0], linestyle=style[1:])
    for k in (-3, 3):
        ax.axvline(sp.mean * (1 + k * limit) * 1e3, color="r", linestyle=":")
    ax.set_xlabel("VREF (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"VREF at {point}, {sp.n} samples: sigma/mean {sp.rel * 100:.3f} % "
                 f"(blue: 3 sigma; red: the limit's 3 sigma, {3 * limit * 100:.2f} %)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, metadata={"Description": "written by culwakeref mc"})
    plt.close(fig)


# --- the step ---

def run_signoff(config: Path, bench: str, corners: list[str], vdds: list[float], temps: list[float], samples: int,
                seed: int, out: Path, log: Path) -> None:
    """signoff sim on the schematic at these points; exit 1 (a row missed or not measured) is a result."""
    cmd = [tool("signoff"), "sim", str(config), bench, "--schematic", "--corner", ",".join(corners),
           "--samples", str(samples), "--seed", str(seed), "--at", "vdd=" + ",".join(f"{v:g}" for v in vdds),
           "--at", "temp=" + ",".join(f"{t:g}" for t in temps), "-j", str(ngspice.jobs()), "--out", str(out)]
    log.parent.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(cmd, capture_output=True, text=True, env=ngspice.child_env())
    log.write_text("$ " + " ".join(cmd) + "\n" + run.stdout + run.stderr)
    if run.returncode not in (0, 1):
        said = (run.stderr.strip() or run.stdout.strip() or "no output").splitlines()[-1]
        raise SimulationError(f"signoff sim {bench} exited {run.returncode}: {said} (log {log})")


def row_points(spec, row_name: str) -> tuple[str, str, list[str], list[float], list[float], list[str]]:
    """(bench, figure, corners, vdds, temps, point names) of a row; its points must be corners x vdds x temps."""
    row = spec.row(row_name)
    bench, _, figure = row.figure.partition(".")
    pts = spec.points(row_name)
    corners = list(dict.fromkeys(p.corner.name for p in pts))
    vdds = list(dict.fromkeys(p.vdd_v for p in pts))
    temps = list(dict.fromkeys(p.temp_c for p in pts))
    if len(pts) != len(corners) * len(vdds) * len(temps):
        raise InputError(f"row {row_name}: its points are not every corner x supply x temperature")
    names = [point_name(c, v, t) for c in corners for t in temps for v in vdds]
    return bench, figure, corners, vdds, temps, names


def config_benches(config: Path) -> set[str]:
    """The [[bench]] names of a signoff configuration and the files it includes (paths from the project's root)."""
    names, todo, seen = set(), [config], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise InputError(f"{path} is missing (a signoff configuration or an include of {config})")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
            raise InputError(f"{path}: not readable TOML ({exc})") from None
        names |= {b.get("name") for b in data.get("bench", []) if isinstance(b, dict)}
        include = data.get("include", [])
        todo += [Path(i) for i in ([include] if isinstance(include, str) else include)]
    return names


def read_prediction(path: Path, temps: list[float]) -> dict[float, float]:
    """The sizing's predicted sigma/mean at each temperature (spread.by_temp, keyed as the sizing writes "%g")."""
    if not path.is_file():
        raise InputError(f"{path} is missing: run `make size` first")
    try:
        by_temp = json.loads(path.read_text())["spread"]["by_temp"]
        out = {t: float(by_temp[f"{t:g}"]["total"]) for t in temps}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise InputError(f"{path}: no spread.by_temp total at each of {', '.join(f'{t:g}' for t in temps)} C "
                         f"({exc!r})") from None
    for t, value in out.items():
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: spread.by_temp {t:g} total {value!r} is not a positive number")
    return out


def widest(spreads: dict[str, Spread]) -> str:
    """The point whose sigma/mean is greatest (the first of equals)."""
    if not spreads:
        raise InputError("no point gave a statistic")
    return max(spreads, key=lambda point: spreads[point].rel)


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--runs", type=int, default=RUNS, help=f"op samples at tt (default {RUNS})")
    parser.add_argument("--startup-runs", type=int, default=STARTUP_RUNS,
                        help=f"start-up samples at each point of {STARTUP_ROW} (default {STARTUP_RUNS})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"signoff's draw of samples (default {SEED})")
    parser.add_argument("--spec", type=Path, default=Path("specs/bandgap.toml"))
    parser.add_argument("--config", type=Path, default=Path("signoff/bandgap.toml"), help="signoff's configuration")


def command(args) -> int:
    for name, count in (("--runs", args.runs), ("--startup-runs", args.startup_runs)):
        if count < 2:
            raise InputError(f"{name} {count}: signoff sim takes 2 samples or more")
    if args.seed < 1:
        raise InputError(f"--seed {args.seed}: a whole number of at least 1")
    spec = load_spec(args.spec)
    benches = config_benches(args.config)
    for row in (SPREAD_ROW, STARTUP_ROW):
        bench = spec.row(row).figure.partition(".")[0]
        if bench not in benches:
            raise InputError(f"{args.config}: no [[bench]] {bench} for row {row} "
                             f"(benches: {', '.join(sorted(benches))})")
    prediction_path = args.build / "sizing" / "predictions.json"
    mc = args.build / "mc"
    all_met = True

    bench, figure, corners, vdds, temps, points = row_points(spec, SPREAD_ROW)
    predicted = read_prediction(prediction_path, temps)
    out = mc / "op"
    print(f"op: {args.runs} samples of {bench}.{figure} at each of {', '.join(points)} (seed {args.seed}), runs in "
          f"{out}/spec")
    run_signoff(args.config, bench, corners, vdds, temps, args.runs, args.seed, out, mc / "op.log")
    samples = read_samples(out / "spec" / bench, figure, points, args.runs)
    values_path = out / "spec" / "values.csv"
    listed = read_values(values_path)
    limit = spec.row(SPREAD_ROW).max
    spreads = {}
    temp_of = {point_name(c, v, t): t for c in corners for v in vdds for t in temps}
    for point in points:
        here = [s for s in samples if s.point == point]
        temp_c = temp_of[point]
        valued = [s.value for s in here if s.value is not None]
        sp = spread(valued) if len(valued) >= 2 else None
        listed_rel = check_spread_listed(listed, SPREAD_ROW, point, here, sp, values_path)
        lines, met, sp = report_op(here, listed_rel, limit, predicted[temp_c],
                                   f"{prediction_path}, spread.by_temp {temp_c:g}")
        print(f"  at {point}:")
        print("\n".join("  " + line for line in lines))
        if sp is not None:
            spreads[point] = sp
            hist = mc / f"op_hist_{temp_c:g}C.png"
            draw_op(valued, sp, limit, point, hist)
            print(f"    histogram -> {hist}")
        all_met &= met
    if spreads:
        worst = widest(spreads)
        print(f"  widest: sigma/mean {spreads[worst].rel * 100:.4f} % at {worst} (limit {limit * 100:.4f} %)")

    bench, figure, corners, vdds, temps, points = row_points(spec, STARTUP_ROW)
    out = mc / "startup"
    print(f"startup: {args.startup_runs} samples of {bench}.{figure} at each of {len(points)} points "
          f"(seed {args.seed}), runs in {out}/spec")
    run_signoff(args.config, bench, corners, vdds, temps, args.startup_runs, args.seed, out, mc / "startup.log")
    samples = read_samples(out / "spec" / bench, figure, points, args.startup_runs)
    values_path = out / "spec" / "values.csv"
    check_samples_listed(read_values(values_path), STARTUP_ROW, samples, values_path)
    lines, met = report_startup(samples, points, spec.row(STARTUP_ROW).max)
    print("\n".join(lines))
    all_met &= met
    return 0 if all_met else 1
