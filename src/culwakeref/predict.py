"""Predictions of the sizing against ngspice on the schematic: VREF, TC, IQ and phase margin at tt, ss_wcs, ff_bcs.

Reads build/sizing/predictions.json (culwakeref size) and the tolerances of specs/bandgap.toml, written before
any run. Runs the project's own benches (benches/op.sp, benches/tempco.sp, and the loop bench's Tian probe,
culwakeref.loopgain) on build/views through the runner, at each corner's own supply and temperature (tempco at
both ends of the supply), with signoff's [spice] options from signoff/bandgap.toml. Every figure is printed beside
its prediction and tolerance; a disagreement past its tolerance fails the step (exit 1), a run without a figure
(no operating point, a failed or stopped ngspice run) is a row of its own and fails it as a failed run (exit 2).

--amp folded holds the folded amplifier's predictions (predictions.json "folded", issue 20) against a folded
schematic (--views DIR, written by `culwakeref views --amp folded`); its runs go to build/predict_folded.
"""
import argparse
import json
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from culwakeref import loopgain, ngspice
from culwakeref.loopgain import logical_lines, subckts
from culwakeref.bandgap import circuit
from culwakeref.bandgap.params import AMP_TOPOLOGIES, AmpParams
from culwakeref.errors import InputError
from culwakeref.spec import load as load_spec

CORNERS = ("tt", "ss_wcs", "ff_bcs")
BENCHES = Path("benches")
CELLS = ("cwr_npn_cc", "cwr_rppd_array", "cwr_mirror", "cwr_amp", "cwr_startup", "cwr_pd", "cwr_bandgap")
SIGNOFF_CONFIG = Path("signoff/bandgap.toml")


def spice_options(config: Path = SIGNOFF_CONFIG) -> str:
    """signoff's [spice] options (one place: the signoff configuration), as a .option line, or nothing."""
    try:
        options = tomllib.loads(config.read_text()).get("spice", {}).get("options", "")
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise InputError(f"{config}: cannot read [spice] options ({exc})") from None
    return f".option {options}" if options else ""


def header(corner, vdd_v: float, vref_sized_v: float) -> list[str]:
    """The corner's libraries, parameters, .temp and options, as signoff writes them before a bench."""
    libs = [f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerHBT.lib {corner.hbt}",
            f".lib cornerRES.lib {corner.res}", f".lib cornerCAP.lib {corner.cap}"]
    return [f".param vdd={vdd_v} cload={corner.cload_f} vref_sized_v={vref_sized_v}", *libs,
            f".temp {corner.temp_c}", spice_options()]


def deck(bench: Path, views: Path, corner, vdd_v: float, vref_sized_v: float) -> str:
    """A bench as signoff runs it: the corner's libraries, .temp, parameters and the cells, then the bench."""
    lines = bench.read_text().splitlines()
    cells = [f".include {(views / f'{c}.spice').resolve()}" for c in CELLS]
    head = [lines[0], *header(corner, vdd_v, vref_sized_v), *cells]
    return "\n".join(head + lines[1:]) + "\n"


def compare(name: str, predicted: float, simulated: float, tolerance: float, relative: bool) -> tuple[bool, str]:
    """|simulated - predicted| within tolerance (a fraction of the prediction when relative)."""
    err = simulated - predicted
    allowed = abs(predicted) * tolerance if relative else tolerance
    ok = abs(err) <= allowed
    unit = f"{tolerance * 100:g}%" if relative else f"{tolerance:g}"
    return ok, (f"{name:32s} predicted {predicted:10.5g}  ngspice {simulated:10.5g}  error {err:+10.4g}  "
                f"tolerance {unit:>6s}  {'ok' if ok else 'PAST TOLERANCE'}")


# Each amplifier topology (params.AMP_TOPOLOGIES): cwr_amp's ports as the generator writes them, which tell the two
# blocks apart.
AMP_PORTS = {"follower": tuple(circuit.amp_devices(AmpParams())["ports"]), "folded": tuple(circuit.FOLDED_AMP_PORTS)}


def topology(netlist_text: str) -> str:
    """The amplifier topology of the netlists, "follower" or "folded": the one whose port list (AMP_PORTS, in order,
    case aside) the netlists' cwr_amp has (psrr_paths picks its VDD groups by it, run() checks the views by it). No
    cwr_amp, or any other port list, is an InputError."""
    amp = subckts(logical_lines(netlist_text)).get(circuit.AMP)
    if amp is None:
        raise InputError(f"the netlists define no subcircuit {circuit.AMP}: the amplifier's topology is unknown")
    ports = tuple(p.upper() for p in amp.ports)
    for name, known in AMP_PORTS.items():
        if ports == tuple(p.upper() for p in known):
            return name
    raise InputError(f"{circuit.AMP} has ports {' '.join(amp.ports)}: neither the follower amplifier's nor the "
                     f"folded one's: the amplifier's topology is unknown")


def views_topology(views: Path) -> str:
    """The amplifier topology of the views' cwr_amp (topology); a missing file is an InputError."""
    path = views / "cwr_amp.spice"
    if not path.is_file():
        raise InputError(f"{path} is missing: run `make views` first")
    try:
        return topology(path.read_text())
    except InputError as exc:
        raise InputError(f"{path}: {exc}; its ports are of no one topology ({', '.join(AMP_TOPOLOGIES)})") from None


def run(spec_path: Path, build: Path, amp: str = "follower", views: Path | None = None) -> tuple[list[str], int]:
    spec = load_spec(spec_path)
    if amp not in AMP_TOPOLOGIES:
        raise InputError(f"--amp {amp!r} is not one of {', '.join(AMP_TOPOLOGIES)}")
    path = build / "sizing" / "predictions.json"
    if not path.is_file():
        raise InputError(f"{path} is missing: run `make size` first")
    try:
        pred = json.loads(path.read_text())
        if amp == "folded":
            if "folded" not in pred:
                raise InputError(f"{path} holds no folded block: run `culwakeref size --folded` (make size AMP=folded)")
            pred = pred["folded"]
        per_corner = pred["corners"]
        vref_sized = float(pred["vref_sized_v"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise InputError(f"{path}: garbled predictions ({exc})") from None
    where = "folded." if amp == "folded" else ""
    # Every prediction is read before any run: a garbled file fails at once, not after the simulations.
    pm_predicted = {}
    for name in CORNERS:
        try:
            pm_predicted[name] = float(pred["loop"][name]["pm_deg"])
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: no phase-margin prediction at {name} ({where}loop.{name}.pm_deg)") from None
    views = views or build / "views"
    for cell in CELLS:
        if not (views / f"{cell}.spice").is_file():
            raise InputError(f"{views / (cell + '.spice')} is missing: run `make views` first")
    if views_topology(views) != amp:
        raise InputError(f"{views}: the views are of the {views_topology(views)} amplifier, not the {amp} one "
                         f"(`culwakeref views --amp {amp}`)")
    runs = build / ("predict" if amp == "follower" else f"predict_{amp}")
    by_name = {c.name: c for c in spec.corners}
    decks, expected = [], []
    for name in CORNERS:
        if name not in per_corner:
            raise InputError(f"{path}: no prediction at {name}")
        c, p = by_name[name], per_corner[name]
        decks.append(ngspice.Deck(f"op_{name}", deck(BENCHES / "op.sp", views, c, c.vdd_v, vref_sized),
                                  figures=("vref", "iq_ua")))
        expected.append((name, "op", None, p))
        for vdd in (spec.vdd_min_v, spec.vdd_max_v):
            decks.append(ngspice.Deck(f"tempco_{name}_{vdd:g}", deck(BENCHES / "tempco.sp", views, c, vdd, vref_sized),
                                      figures=("tc_ppm",)))
            expected.append((name, "tempco", vdd, p))
    results = run_each(decks, runs)
    lines, misses, failures = [], 0, []

    def held(name: str, predicted: float, simulated, tolerance: float, relative: bool) -> None:
        """One row: the figure against its prediction, or the run that gave none (a miss)."""
        nonlocal misses
        if isinstance(simulated, ngspice.SimulationError):
            failures.append(simulated)
            line = f"{name:32s} predicted {predicted:10.5g}  ngspice       none  NO FIGURE: {simulated}"
            ok = False
        else:
            ok, line = compare(name, predicted, simulated, tolerance, relative)
        lines.append(line)
        misses += not ok

    netlist = "".join((views / f"{c}.spice").read_text() for c in CELLS)
    for name in CORNERS:
        c = by_name[name]
        head = "\n".join([f"* predict: loop at {name}", *header(c, c.vdd_v, vref_sized)]) + "\n"
        try:
            pm = loopgain.measure(netlist, head, runs / f"loop_{name}")["pm_deg"]
        except ngspice.SimulationError as exc:
            pm = exc
        held(f"PM at {name} (deg)", pm_predicted[name], pm, spec.tol_pm_deg, False)
    for (name, bench, vdd, p), result in zip(expected, results):
        figure = (lambda key: result) if isinstance(result, ngspice.SimulationError) else result.figures.get
        if bench == "op":
            held(f"VREF at {name} (V)", p["vref_v"], figure("vref"), spec.tol_vref_rel, True)
            held(f"IQ at {name} (uA)", p["iq_a"] * 1e6, figure("iq_ua"), spec.tol_iq_rel, True)
        else:
            predicted = p["tc_ppm_per_c"].get(str(vdd))
            if predicted is None:
                raise InputError(f"{path}: no TC prediction at {name}, {vdd} V ({where}corners.{name})")
            held(f"TC at {name}, {vdd:g} V (ppm/C)", predicted, figure("tc_ppm"), spec.tol_tc_ppm_per_c, False)
    return lines, misses, failures


def run_each(decks: list, folder: Path) -> list:
    """Every deck through the runner (ngspice.run_one), at most ngspice.jobs() at once: its Result, or the
    SimulationError of a run that gave no figure, so that the other rows are still printed."""
    with ThreadPoolExecutor(max_workers=min(ngspice.jobs(), max(len(decks), 1))) as pool:
        futures = [pool.submit(ngspice.run_one, d, folder / d.name) for d in decks]
    out = []
    for f in futures:
        exc = f.exception()
        if exc is not None and not isinstance(exc, ngspice.SimulationError):
            raise exc
        out.append(exc if exc is not None else f.result())
    return out


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--spec", type=Path, default=Path("specs/bandgap.toml"))
    parser.add_argument("--amp", choices=AMP_TOPOLOGIES, default="follower",
                        help="the amplifier whose predictions are held (default: follower)")
    parser.add_argument("--views", type=Path, default=None, help="the schematic's SPICE views (default: BUILD/views)")


def command(args) -> int:
    lines, misses, failures = run(args.spec, args.build, args.amp, args.views)
    if args.amp == "follower":
        print("culwakeref predict: the sizing's predictions against ngspice on the schematic (build/predict)")
    else:
        print(f"culwakeref predict: the sizing's {args.amp} predictions against ngspice on the schematic in "
              f"{args.views or args.build / 'views'} ({args.build / ('predict_' + args.amp)})")
    for line in lines:
        print(line)
    print(f"{misses} of {len(lines)} past tolerance")
    if failures:
        # A run that gave no figure is a failed ngspice run: exit 2 (culwakeref.cli), after the rows above.
        more = f" (and {len(failures) - 1} more rows without a figure)" if len(failures) > 1 else ""
        raise ngspice.SimulationError(f"{failures[0]}{more}")
    return 1 if misses else 0
