"""culwakeref's command line: the steps of the flow, one sub-command each.

    culwakeref budget                                                          link and wake budget (Table 6)
    culwakeref gmid  [--device D]... [--corner C]... [--temp T]...             gm/ID tables in build/gmid
    culwakeref hbt                                                             npn13G2 and rppd characterisation
    culwakeref gds   [--cell NAME]... [--set CELL.NAME=VALUE]... [--kit KIT]   device lists and GDS
    culwakeref views [--cell NAME]... [--set CELL.NAME=VALUE]... [--kit KIT]   device lists, SPICE, GDS and LEF

Everything goes under build/. A bad parameter or input file, a missing tool, a missing $PDK_ROOT or a failed
ngspice run is one line on stderr and exit 2, before any file is written where the input is at fault.
"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

from culwakeref.bandgap import circuit, lef, netlist
from culwakeref.bandgap.params import NpnCcParams, RppdArrayParams, from_overrides
from culwakeref.errors import InputError
from culwakeref.kit import klayout_path, tool
from culwakeref.ngspice import SimulationError

CELLS = {circuit.NPN_CC: (NpnCcParams, circuit.npn_cc_devices),
         circuit.RPPD_ARRAY: (RppdArrayParams, circuit.rppd_array_devices)}
LAYOUT_SCRIPT = Path(__file__).resolve().parent / "bandgap" / "layout.py"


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


def plan(cells: list[str], sets: list[str], kit: str | None) -> dict[str, dict]:
    """Parameters -> device lists, for every cell asked; all validation happens here, nothing is written."""
    overrides = _overrides(cells, sets, kit)
    return {cell: CELLS[cell][1](from_overrides(CELLS[cell][0], overrides[cell])) for cell in cells}


def write_gds(devices: dict, build: Path) -> Path:
    gds = build / "gds" / f"{devices['cell']}.gds"
    source = build / "devices" / f"{devices['cell']}.json"
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
    run = subprocess.run([tool("klayout"), "-zz", "-rd", f"devices={source}", "-rd", f"gds={gds}",
                          "-r", str(LAYOUT_SCRIPT)], env=env, capture_output=True, text=True)
    if run.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"klayout failed on {source}: {run.stderr.strip() or run.stdout.strip()}")
    return gds


def build(step: str, cells: list[str], sets: list[str], kit: str | None, build_dir: Path) -> None:
    lists = plan(cells, sets, kit)
    tool("klayout")
    klayout_path()
    for sub in ("devices", "gds", "views"):
        (build_dir / sub).mkdir(parents=True, exist_ok=True)
    for cell, devices in lists.items():
        source = build_dir / "devices" / f"{cell}.json"
        source.write_text(json.dumps(devices, indent=1) + "\n")
        gds = write_gds(devices, build_dir)
        print(f"{cell}: {len(devices['devices'])} devices -> {gds}")
        if step == "views":
            spice = build_dir / "views" / f"{cell}.spice"
            spice.write_text(netlist.subckt(devices, source=f"culwakeref {step} --cell {cell}"))
            lef_path = build_dir / "views" / f"{cell}.lef"
            lef_path.write_text(lef.abstract(gds, cell, devices["ports"]))
            print(f"{cell}: {spice}, {lef_path}")


# Steps of the sizing's own data; each module has add_arguments(parser) and command(args).
DATA_STEPS = ("budget", "gmid", "hbt")


def _data_step(name: str):
    from importlib import import_module
    return import_module(f"culwakeref.{name}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="culwakeref", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="step", required=True)
    for step in DATA_STEPS:
        p = sub.add_parser(step, help=_data_step(step).__doc__.splitlines()[0])
        _data_step(step).add_arguments(p)
        p.add_argument("--build", default="build", type=Path)
    for step in ("gds", "views"):
        p = sub.add_parser(step)
        p.add_argument("--cell", action="append", choices=list(CELLS), help="default: every cell")
        p.add_argument("--set", action="append", default=[], metavar="CELL.NAME=VALUE")
        p.add_argument("--kit", default=None)
        p.add_argument("--build", default="build", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.step in DATA_STEPS:
            return _data_step(args.step).command(args)
        build(args.step, args.cell or list(CELLS), args.set, args.kit, args.build)
    except (InputError, SimulationError) as exc:
        print(f"culwakeref: error: {exc}", file=sys.stderr)
        return 2
    except RuntimeError as exc:
        print(f"culwakeref: failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
