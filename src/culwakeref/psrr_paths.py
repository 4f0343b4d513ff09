"""The PSRR path split: VREF's response to VDD, one group of VDD connections at a time, at one corner point.

Reads VIEWS/*.spice (the cells, predict.CELLS; --views, default build/views), VIEWS/cwr_bandgap_sized.spice
(vref_sized_v), the corners of specs/bandgap.toml and the VDD groups of the block read: circuit.FOLDED_VDD_GROUPS
when cwr_amp is the folded amplifier, circuit.VDD_GROUPS when it is the follower one (culwakeref.predict.topology). Runs through the
runner into build/psrr_paths/CORNER_VDD_TEMP/ (CORNER_VDD_TEMP_folded for the folded block) and prints (and writes there as split.txt) the split:

- Flat netlist: cwr_bandgap expanded down to kit devices (an X line whose subcircuit the netlists do not define),
  each named by its path (instance names without 'X' joined by '/', e.g. AMP/MPB), inner nets by path-prefixed
  names; the top nets VDD VSS PD VREF stay. Every device with a terminal on VDD is in exactly one group, or the
  step fails naming it.
- One .ac run a group: every group's VDD terminals on their own node VDD_<group>, each fed from VDD by a 0 V
  source, `ac 1` on the group under study and `ac 0` on the rest and on Vdd, so the operating point is the same in
  every run. One plain run with `ac 1` on Vdd itself. PD at 0 V, VREF loaded with {cload}, the sweep, the sized
  VREF's +-10% guard and the 10 kHz read-out as benches/psrr.sp; re and im of v(vref) at 10 kHz and 100 Hz.
- Printed: each group's 10 kHz phasor (VREF per volt of VDD) and |.| in dB at 10 kHz and 100 Hz; their sum and
  the plain run, the difference sum - plain in dB, the worst group (largest |.| at 10 kHz), and
  `psrr_10k_db = ` (minus the sum's dB at 10 kHz).
"""
import argparse
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from culwakeref import ngspice, predict
from culwakeref.bandgap import circuit
from culwakeref.errors import InputError
from culwakeref.loopgain import MAX_DEPTH, Subckt, instance, logical_lines, subckts, tokens
from culwakeref.predict import topology
from culwakeref.spec import load as load_spec

CELL = circuit.TOP
TOP_NETS = ("VDD", "VSS", "PD", "VREF")
SUPPLY = "VDD"
SIZED = "cwr_bandgap_sized.spice"       # as culwakeref.cli writes it beside the netlists (cli.SIZED)
GROUP_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")     # a node suffix and a run folder name
PLAIN = "plain"                                          # the run with ac 1 on Vdd itself
# The sweep and read-out points of benches/psrr.sp (10 points a decade, 10 Hz to 10 MHz; 10 kHz), and 100 Hz.
SWEEP = "ac dec 10 10 10meg"
POINTS = (("10k", "10k"), ("100", "100"))                # figure suffix, ngspice frequency
FIGURES = tuple(f"vref_{part}_{suffix}" for suffix, _ in POINTS for part in ("re", "im"))
# Each amplifier topology's VDD groups (the topology itself: culwakeref.predict.topology, by cwr_amp's ports).
VDD_GROUPS = {"follower": circuit.VDD_GROUPS, "folded": circuit.FOLDED_VDD_GROUPS}


# --- the flat netlist --------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: str                  # "AMP/MPB"
    nodes: tuple[str, ...]     # flat nets
    model: str                 # the kit's subcircuit
    params: tuple[str, ...]    # "w=1u", ...

    @property
    def on_supply(self) -> bool:
        return any(n.upper() == SUPPLY for n in self.nodes)


def flatten(netlist_text: str) -> list[Device]:
    """cwr_bandgap down to kit devices, in netlist order; its ports VDD VSS PD VREF stay as they are."""
    cells = subckts(logical_lines(netlist_text))
    top = cells.get(CELL)
    if top is None:
        raise InputError(f"the netlists define no subcircuit {CELL}")
    if tuple(p.upper() for p in top.ports) != TOP_NETS:
        raise InputError(f"{CELL} has ports {' '.join(top.ports)}, not {' '.join(TOP_NETS)}")
    devices: list[Device] = []
    _expand(cells, top, {p: p for p in TOP_NETS}, "", devices, 0)
    seen: set[str] = set()
    for d in devices:
        if d.path.upper() in seen:
            raise InputError(f"two devices named {d.path} in {CELL}")
        seen.add(d.path.upper())
    return devices


def _expand(cells: dict[str, Subckt], cell: Subckt, nets: dict[str, str], prefix: str, out: list[Device],
            depth: int) -> None:
    if depth > MAX_DEPTH:
        raise InputError(f"subcircuits nested past {MAX_DEPTH} levels below {CELL} (a loop of definitions?)")

    def flat(node: str) -> str:
        if node == "0":
            return node
        return nets.get(node.upper(), f"{prefix}{node}")

    for line in cell.body:
        name = tokens(line)[0]
        if name[0] not in "xX":
            raise InputError(f"{name} in {cell.name}: psrr-paths reads X lines only (kit devices and cells)")
        name, nodes, model = instance(line)
        params = tuple(t for t in tokens(line) if "=" in t)
        path = f"{prefix}{name[1:]}"
        sub = cells.get(model.lower())
        if sub is None:
            out.append(Device(path, tuple(flat(n) for n in nodes), model, params))
            continue
        if len(nodes) != len(sub.ports):
            raise InputError(f"{name} in {cell.name} has {len(nodes)} nodes; {sub.name} has {len(sub.ports)} ports")
        if params:
            raise InputError(f"{name} in {cell.name} passes parameters to {sub.name}: not flattened by psrr-paths")
        inner = {port.upper(): flat(node) for port, node in zip(sub.ports, nodes)}
        _expand(cells, sub, inner, f"{path}/", out, depth + 1)


def check_groups(devices: list[Device], groups: dict[str, tuple[str, ...]]) -> dict[str, str]:
    """Device path -> its group. Every device on VDD in exactly one group; every listed path a device on VDD."""
    if not groups:
        raise InputError("no VDD groups")
    by_path = {d.path: d for d in devices}
    owner: dict[str, str] = {}
    names: set[str] = set()
    for group, paths in groups.items():
        if not GROUP_NAME.match(group) or group.lower() == PLAIN:
            raise InputError(f"VDD group name {group!r}: letters, digits and '_', a letter first, not {PLAIN!r}")
        if group.lower() in names:
            raise InputError(f"VDD group {group} named twice (ngspice's names ignore case)")
        names.add(group.lower())
        if isinstance(paths, str) or not paths:
            raise InputError(f"VDD group {group}: not a tuple of device paths ({paths!r})")
        for path in paths:
            device = by_path.get(path)
            if device is None:
                raise InputError(f"VDD group {group} names {path}: no such device in {CELL}")
            if not device.on_supply:
                raise InputError(f"VDD group {group} names {path}: it has no terminal on {SUPPLY}")
            if path in owner:
                where = f"twice in VDD group {group}" if owner[path] == group else \
                    f"in two VDD groups, {owner[path]} and {group}"
                raise InputError(f"{path} is {where}")
            owner[path] = group
    loose = [d.path for d in devices if d.on_supply and d.path not in owner]
    if loose:
        raise InputError(f"on {SUPPLY} in no VDD group: {', '.join(loose)}")
    return owner


def device_lines(devices: list[Device], owner: dict[str, str]) -> list[str]:
    """The flat devices, each one's VDD terminals on VDD_<its group> (all of one device's move together)."""
    lines = []
    for d in devices:
        nodes = [f"{SUPPLY}_{owner[d.path]}" if n.upper() == SUPPLY else n for n in d.nodes]
        lines.append(" ".join([f"X{d.path}", *nodes, d.model, *d.params]))
    return lines


def deck_text(header: list[str], devices: list[str], groups: list[str], driven: str | None) -> str:
    """One .ac run: ac 1 on group `driven`'s source, or on Vdd itself when driven is None (the plain run)."""
    what = f"group {driven}" if driven else "all groups (ac 1 on Vdd)"
    # V(VDD_g) - V(VDD) = the source's value: VDD_g moves by +1 V with the group's ac 1.
    splits = [f"Vsplit_{g} {SUPPLY}_{g} {SUPPLY} dc 0 ac {1 if g == driven else 0}" for g in groups]
    meas = [f"meas ac m_{part}_{suffix} find v{part[0]}(vref) at={freq}"
            for suffix, freq in POINTS for part in ("re", "im")]
    lets = [f"let {f} = m_{f[5:]}" for f in FIGURES]
    return "\n".join([
        f"* psrr-paths: VREF's response to VDD through {what}; written by culwakeref.psrr_paths",
        *header,
        f"* {CELL} flattened to kit devices; each group's VDD terminals on VDD_<group>",
        *devices,
        "Vss VSS 0 0",
        f"Vdd {SUPPLY} 0 dc {{vdd}} ac {0 if driven else 1}",
        *splits,
        "Vpd PD 0 0",
        "Cload VREF 0 {cload}",
        "Vsized sized 0 {vref_sized_v}",
        ".control",
        "* No transient operating point: culwakeref.ngspice.NO_TRANSIENT_OP says why.",
        ngspice.NO_TRANSIENT_OP,
        "op",
        "let vref_op = v(vref)",
        "let vsized_op = v(sized)",
        'set vref_dc = "$&vref_op"',
        'set vsized = "$&vsized_op"',
        SWEEP,
        "let vref_dc = $vref_dc",
        "let vsized = $vsized",
        *meas,
        *lets,
        "if (vref_dc < 0.9*vsized) | (vref_dc > 1.1*vsized)",
        '  echo "psrr-paths: VREF outside +-10% of the sized VREF: the core is not at its operating point"',
        "else",
        *[f"  print {f}" for f in FIGURES],
        "end",
        ".endc",
        ".end",
    ]) + "\n"


# --- the arithmetic ----------------------------------------------------------------------------------------------

def phasor_sum(phasors: dict[str, complex]) -> complex:
    if not phasors:
        raise InputError("no phasors to sum")
    return complex(sum(phasors.values()))


def db(z: complex) -> float:
    """20 log10 |z|; a phasor of exactly 0 has none."""
    if z == 0:
        raise InputError("a phasor of exactly 0 has no dB")
    return 20 * math.log10(abs(z))


def worst_group(phasors: dict[str, complex]) -> str:
    """The group of largest |phasor|; the first in table order on a tie."""
    if not phasors:
        raise InputError("no groups to compare")
    return max(phasors, key=lambda g: abs(phasors[g]))


# --- the runs ----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Split:
    at_10k: dict[str, complex]     # group -> VREF per volt on VDD_<group>, 10 kHz
    at_100: dict[str, complex]     # the same at 100 Hz
    plain_10k: complex             # ac 1 on Vdd itself
    plain_100: complex
    folder: Path


def measure(netlist_text: str, header: list[str], groups: dict[str, tuple[str, ...]], workdir: Path) -> Split:
    """One run a group and the plain run, in workdir/group_<name> and workdir/plain."""
    devices = flatten(netlist_text)
    lines = device_lines(devices, check_groups(devices, groups))
    names = list(groups)
    decks = [ngspice.Deck(f"group_{g}", deck_text(header, lines, names, g), figures=FIGURES) for g in names]
    decks.append(ngspice.Deck(PLAIN, deck_text(header, lines, names, None), figures=FIGURES))
    results = ngspice.run_batch(decks, Path(workdir))

    def phasor(result: ngspice.Result, suffix: str) -> complex:
        return complex(result.figures[f"vref_re_{suffix}"], result.figures[f"vref_im_{suffix}"])

    *per_group, plain = results
    return Split({g: phasor(r, "10k") for g, r in zip(names, per_group)},
                 {g: phasor(r, "100") for g, r in zip(names, per_group)},
                 phasor(plain, "10k"), phasor(plain, "100"), Path(workdir))


def report(split: Split) -> list[str]:
    def row(name: str, z10k: complex, z100: complex) -> str:
        return f"{name:12s} {z10k.real:+.5f} {z10k.imag:+.5f}j  {db(z10k):8.2f} dB  {db(z100):8.2f} dB"

    total_10k, total_100 = phasor_sum(split.at_10k), phasor_sum(split.at_100)
    worst = worst_group(split.at_10k)
    return [f"{'group':12s} {'phasor at 10 kHz':>18s}  {'10 kHz':>11s}  {'100 Hz':>11s}",
            *[row(g, split.at_10k[g], split.at_100[g]) for g in split.at_10k],
            row("sum", total_10k, total_100),
            row(PLAIN, split.plain_10k, split.plain_100),
            f"sum - plain  {db(total_10k) - db(split.plain_10k):+.3f} dB at 10 kHz, "
            f"{db(total_100) - db(split.plain_100):+.3f} dB at 100 Hz",
            f"worst group  {worst} (|.| {abs(split.at_10k[worst]):.4f} at 10 kHz)",
            f"psrr_10k_db = {-db(total_10k):.3f}"]


# --- the command -------------------------------------------------------------------------------------------------

def read_views(views: Path) -> tuple[str, float]:
    """The cells' netlists, joined, and the sized VREF."""
    for cell in predict.CELLS:
        if not (views / f"{cell}.spice").is_file():
            raise InputError(f"{views / (cell + '.spice')} is missing: run `make views` first")
    sized = views / SIZED
    if not sized.is_file():
        raise InputError(f"{sized} is missing: run `make views` first")
    values = []
    for line in logical_lines(sized.read_text()):
        toks = tokens(line)
        if toks and toks[0].lower() == ".param":
            values += [v for k, _, v in (t.partition("=") for t in toks[1:]) if k.lower() == "vref_sized_v"]
    if len(values) != 1:
        raise InputError(f"{sized} has {len(values)} .param vref_sized_v, not one")
    try:
        vref_sized_v = float(values[0])
    except ValueError:
        raise InputError(f"{sized}: vref_sized_v = {values[0]!r} is not a number") from None
    return "\n".join((views / f"{c}.spice").read_text() for c in predict.CELLS), vref_sized_v


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--corner", required=True, help="a corner of the specification (ss_wcs, ...)")
    parser.add_argument("--vdd", type=float, default=None, help="V (default: the corner's own)")
    parser.add_argument("--temp", type=float, default=None, help="C (default: the corner's own)")
    parser.add_argument("--spec", type=Path, default=Path("specs/bandgap.toml"))
    parser.add_argument("--views", type=Path, default=None, help="the cells' SPICE views (default BUILD/views)")


def command(args) -> int:
    spec = load_spec(args.spec)
    by_name = {c.name: c for c in spec.corners}
    if args.corner not in by_name:
        raise InputError(f"no corner {args.corner!r} in {args.spec} (corners: {', '.join(by_name)})")
    corner = by_name[args.corner]
    vdd_v = corner.vdd_v if args.vdd is None else args.vdd
    temp_c = corner.temp_c if args.temp is None else args.temp
    if not (math.isfinite(vdd_v) and vdd_v > 0):
        raise InputError(f"--vdd {vdd_v}: not a positive supply in V")
    if not (math.isfinite(temp_c) and temp_c > -273.15):
        raise InputError(f"--temp {temp_c}: not a temperature in C")
    views = args.build / "views" if args.views is None else args.views
    netlist_text, vref_sized_v = read_views(views)
    amp = topology(netlist_text)
    point = replace(corner, vdd_v=vdd_v, temp_c=temp_c)
    # The folded block's split beside the follower's, not over it.
    folder = args.build / "psrr_paths" / f"{corner.name}_{vdd_v:g}_{temp_c:g}{'' if amp == 'follower' else '_' + amp}"
    split = measure(netlist_text, predict.header(point, vdd_v, vref_sized_v), VDD_GROUPS[amp], folder)
    lines = [f"culwakeref psrr-paths: VREF per volt of VDD by group of VDD connections, {corner.name}, "
             f"{vdd_v:g} V, {temp_c:g} C ({folder})",
             f"views {views}, {amp} amplifier", *report(split)]
    text = "\n".join(lines) + "\n"
    (folder / "split.txt").write_text(text)
    print(text, end="")
    return 0
