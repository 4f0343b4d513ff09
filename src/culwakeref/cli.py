"""culwakeref's command line: the steps of the flow, one sub-command each.

    culwakeref budget                                                          link and wake budget (Table 6)
    culwakeref gmid  [--device D]... [--corner C]... [--temp T]...             gm/ID tables in build/gmid
    culwakeref hbt                                                             npn13G2 and rppd characterisation
    culwakeref leakage                                                         power-down switches' off current
    culwakeref size  [--spec FILE]                                             sized parameters in build/sizing
    culwakeref gds   [--cell NAME]... [--set CELL.NAME=VALUE]... [--kit KIT]   device lists and GDS of the laid-out cells
    culwakeref views [--cell NAME]... [--set CELL.NAME=VALUE]... [--kit KIT] [--amp follower|folded]
                                                                               device lists, SPICE of every cell, GDS and LEF
    culwakeref predict                                                         the sizing's predictions against ngspice
    culwakeref mc [--runs N] [--startup-runs N] [--seed S]                     Monte Carlo: VREF spread, start-up (make mc)
    culwakeref psrr-paths --corner C [--vdd V] [--temp T] [--views DIR]        VREF's response to VDD by group of VDD connections

gds and views read the sized parameters (--params, default BUILD/sizing/bandgap.json); --set overrides a laid-out
cell's parameter on top of them.

Everything goes under build/. A bad parameter or input file, a missing tool, a missing $PDK_ROOT or a failed
ngspice run is one line on stderr and exit 2, before any file is written where the input is at fault.
"""
import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from culwakeref.bandgap import circuit, lef, netlist
from dataclasses import replace

from culwakeref.bandgap.params import (AMP_TOPOLOGIES, AmpParams, FoldedAmpParams, MirrorParams, NpnCcParams, PdParams, RppdArrayParams,
                                        StartupParams, bandgap_from_dict, from_overrides)
from culwakeref.errors import InputError
from culwakeref.kit import klayout_path, tool
from culwakeref.ngspice import SimulationError

# Cells with a layout, and the field of BandgapParams that holds each one's parameters.
CELLS = {circuit.NPN_CC: (NpnCcParams, "npn"), circuit.RPPD_ARRAY: (RppdArrayParams, "rppd"),
         circuit.MIRROR: (MirrorParams, "mirror"), circuit.AMP: (AmpParams, "amp"), circuit.PD: (PdParams, "pd"),
         circuit.STARTUP: (StartupParams, "startup")}
# The top cell: its layout places and routes the others (bandgap/layout/top.py); no parameters of its own.
LAID_OUT = tuple(CELLS) + (circuit.TOP,)
SIZED = "cwr_bandgap_sized.spice"   # the sized VREF, beside the netlists, for the benches
LAYOUT_SCRIPT = Path(__file__).resolve().parent / "bandgap" / "layout" / "draw.py"


def _overrides(cells: list[str], sets: list[str], kit: str | None) -> dict[str, dict]:
    out: dict[str, dict] = {c: {} for c in cells}
    for item in sets:
        key, sep, value = item.partition("=")
        cell, dot, name = key.partition(".")
        if not sep or not dot:
            raise InputError(f"--set {item!r} is not CELL.NAME=VALUE")
        if cell not in CELLS:
            raise InputError(f"--set {item!r}: no cell {cell!r} (cells: {', '.join(CELLS)})")
        if cell not in out:
            raise InputError(f"--set {item!r}: cell {cell} is not among the cells asked for ({', '.join(out)})")
        out[cell][name] = value
    if kit is not None:
        for cell in out:
            out[cell]["kit"] = kit
    return out


def read_params(path: Path):
    """The sized parameters that `culwakeref size` wrote; a missing or garbled file is an InputError."""
    if not path.is_file():
        raise InputError(f"{path} is missing: run `make size` (culwakeref size) first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise InputError(f"{path}: not readable JSON ({exc})") from None
    return bandgap_from_dict(data)


def plan(cells: list[str], sets: list[str], kit: str | None, params_path: Path,
         amp: str | None = None) -> dict[str, dict]:
    """Parameters -> device lists, for every cell asked; all validation happens here, nothing is written.
    amp: the amplifier's topology (params.AMP_TOPOLOGIES), over the sized one; --set cwr_amp.NAME then names a
    parameter of that topology's set (AmpParams or FoldedAmpParams)."""
    overrides = _overrides(cells, sets, kit)
    sized = read_params(params_path)
    if amp is not None:
        sized = replace(sized, amp_topology=amp)   # BandgapParams refuses an unknown topology
    parts = {}
    for cell, (cls, field) in CELLS.items():
        if cell == circuit.AMP and sized.amp_topology == "folded":
            cls, field = FoldedAmpParams, "folded"
        given = from_overrides(cls, overrides.get(cell, {}))   # validates names and values
        base = getattr(sized, field)
        changed = {name: getattr(given, name) for name in overrides.get(cell, {})}
        parts[field] = replace(base, **changed) if changed else base
    if kit is not None:
        for field in ("mirror", "amp", "startup", "pd", "folded"):
            parts[field] = replace(parts.get(field, getattr(sized, field)), kit=kit)
    lists = circuit.bandgap_devices(replace(sized, **parts))
    return {cell: lists[cell] for cell in cells}


def write_gds(devices: dict, build: Path) -> Path:
    gds = build / "gds" / f"{devices['cell']}.gds"
    source = build / "devices" / f"{devices['cell']}.json"
    # The kit's PCell library writes and deletes <tmp>/NoFillerStack_code_pre.py on every load;
    # two klayout runs at once (signoff builds fault copies in parallel) share that file unless
    # each has its own temporary folder (CI on c3a380f: FileNotFoundError in one fault build).
    with tempfile.TemporaryDirectory(prefix="cwr-klayout-") as tmp:
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path()), TMPDIR=tmp)
        run = subprocess.run([tool("klayout"), "-zz", "-rd", f"devices={source}", "-rd", f"gds={gds}",
                              "-r", str(LAYOUT_SCRIPT)], env=env, capture_output=True, text=True)
    if run.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"klayout failed on {source}: {run.stderr.strip() or run.stdout.strip()}")
    return gds


def build(step: str, cells: list[str], sets: list[str], kit: str | None, build_dir: Path, params_path: Path,
          amp: str | None = None) -> None:
    lists = plan(cells, sets, kit, params_path, amp)
    tool("klayout")
    klayout_path()
    for sub in ("devices", "gds", "views"):
        (build_dir / sub).mkdir(parents=True, exist_ok=True)
    for cell, devices in lists.items():
        source = build_dir / "devices" / f"{cell}.json"
        source.write_text(json.dumps(devices, indent=1) + "\n")
        drawn = devices["layout"]["style"] != "none"
        if drawn:
            gds = write_gds(devices, build_dir)
            print(f"{cell}: {len(devices['devices'])} devices -> {gds}")
        else:
            # The folded amplifier's cells have no layout yet: their GDS and LEF are not written (stale ones go).
            for old in (build_dir / "gds" / f"{cell}.gds", build_dir / "views" / f"{cell}.lef"):
                old.unlink(missing_ok=True)
            print(f"{cell}: {len(devices['devices'])} devices, no layout yet: SPICE only")
        if step == "views":
            spice = build_dir / "views" / f"{cell}.spice"
            spice.write_text(netlist.subckt(devices, source=f"culwakeref {step} --cell {cell}"))
            if drawn:
                lef_path = build_dir / "views" / f"{cell}.lef"
                lef_path.write_text(lef.abstract(gds, cell, devices["ports"]))
                print(f"{cell}: {spice}, {lef_path}")
            else:
                print(f"{cell}: {spice}")
            if cell == circuit.TOP:
                sized = build_dir / "views" / SIZED
                sized.write_text(netlist.sized_params(devices))
                print(f"{cell}: sized VREF {devices['vref_v']:.4f} V -> {sized}")


# Steps that are one module each (the sizing's data, the sizing, the predictions): add_arguments and command.
DATA_STEPS = ("budget", "gmid", "hbt", "leakage", "size", "predict", "mc", "psrr-paths")


STEP_MODULES = {"size": "bandgap.sizing", "psrr-paths": "psrr_paths"}


def _data_step(name: str):
    from importlib import import_module
    return import_module(f"culwakeref.{STEP_MODULES.get(name, name)}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="culwakeref", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="step", required=True)
    for step in DATA_STEPS:
        p = sub.add_parser(step, help=_data_step(step).__doc__.splitlines()[0])
        _data_step(step).add_arguments(p)
        p.add_argument("--build", default="build", type=Path)
    for step in ("gds", "views"):
        p = sub.add_parser(step)
        p.add_argument("--cell", action="append", choices=list(LAID_OUT),
                       help="default: every cell")
        p.add_argument("--set", action="append", default=[], metavar="CELL.NAME=VALUE")
        p.add_argument("--kit", default=None)
        p.add_argument("--params", type=Path, default=None, help="default: BUILD/sizing/bandgap.json")
        p.add_argument("--amp", choices=AMP_TOPOLOGIES, default=None, help="the amplifier's topology (default: the sized one)")
        p.add_argument("--build", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.step in DATA_STEPS:
            return _data_step(args.step).command(args)
        cells = args.cell or list(LAID_OUT)
        build(args.step, cells, args.set, args.kit, args.build, args.params or args.build / "sizing" / "bandgap.json",
              args.amp)
    except (InputError, SimulationError) as exc:
        print(f"culwakeref: error: {exc}", file=sys.stderr)
        return 2
    except RuntimeError as exc:
        print(f"culwakeref: failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
