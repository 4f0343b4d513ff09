"""The loop bench: breaks net G of cwr_bandgap, inserts Tian's probe, prints pm_deg and gain_db (design review DR7).

signoff runs it as a command bench (cell = "cwr_bandgap") from the project's root:

    PYTHONPATH=src build/venv/bin/python -m culwakeref.loopgain

- Input: $SIGNOFF_NETLIST (the cells: hierarchical subcircuits on the schematic, a flat cwr_bandgap after
  extraction), $SIGNOFF_HEADER (models, .temp, .params, seed); run folder under $SIGNOFF_DIR. --netlist, --header
  and --dir stand in for them by hand.
- Net G, found by its devices, not by its name alone: the one gate net of the mirror's M3 units, the sg13_lv_pmos
  with drain on VREF and source on VDD (both ports of cwr_bandgap, so extraction keeps their names). The units are
  in cwr_bandgap's body (flat, as extracted: `X3 VREF G VDD VDD sg13_lv_pmos ...`) or below its subcircuit
  instances, pins followed recursively (hierarchical, as on the schematic: XMIR/XM3 behind XMIR's pin G). A net
  named G must be that net; with no net named G, that net is taken as G and the command prints a line saying so
  (extraction may name it net17). An InputError, one line naming the cause: no M3 unit; their gates on two or more
  nets; a gate on a net inside a subcircuit; a gate net that is a port; a net G that is not their gate net. Every X
  line below cwr_bandgap is read on the way, so a garbled device line fails. An M3 with its source off VDD (a
  degeneration resistor) or its drain and source swapped is not counted; with none counted, the bench fails.
- Break: in cwr_bandgap's body, a MOS device (sg13_lv_nmos/pmos, d g s b) whose gate is on G moves its gate to
  the new node G_GATES; a subcircuit instance whose pin on G reaches, inside (recursively), MOS gates only moves that
  pin. Everything else stays on G, the driving side: drains, resistors, sources, and in an extracted cell the wiring
  capacitors (`Cw12 G VSS 1.9e-16`), which load G in the closed loop and in T alike. A pin that reaches gates and
  anything else is an InputError naming the cause.
- Probe: Tian's double injection (Tian, Wang, Frank, Kanamaru, Jin, IEEE Circuits & Devices, 2001; the paper was
  not read here: the formula below is held numerically, on a two-pole case with a hand-calculated margin and on a
  unilateral loop, in tests/test_loopgain.py). Vtian from G (driving side) to G_GATES, 0 V DC, and Itian into G,
  0 A DC, so the operating point is the closed loop's. Two .ac runs in one deck: Vtian at 1 V (A = v(G), B = i(Vtian)), then Itian at 1 A (C = v(G),
  D = i(Vtian)); W = 2(BC - AD) + A + D and T = W / (1 - W). T is the return ratio, positive at DC for negative
  feedback; it is the same whichever way the probe points, and for a unilateral loop it equals gm/(Y_drive + Y_gates)
  with both sides' loading.
- Active block: VDD from {vdd}, PD at 0, VREF loaded with {cload}; 1 Hz to 100 MHz, 40 points a decade.
- Figures: gain_db = |T| at 1 Hz; pm_deg = 180 + phase of T (continuous from DC) at |T| = 1, the least over every
  0 dB crossing when there are several (the worst is the one that can ring). A T that is not positive at 1 Hz,
  that never crosses 0 dB, or that ends above 0 dB at 100 MHz is a SimulationError naming the cause.
- The header's `.option seed=N` becomes the runner's seed (Deck.seed = N) and leaves the header's text: the runner
  writes the seed itself and refuses a deck that carries one (culwakeref.ngspice.Deck).
"""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from culwakeref import ngspice
from culwakeref.errors import InputError
from culwakeref.ngspice import SimulationError

CELL = "cwr_bandgap"
NET = "G"                          # the net broken, as the schematic names it
GATES_NET = "G_GATES"              # the moved gates' node, a new port of the broken cell
LOOP_CELL = "cwr_bandgap_loop"     # cwr_bandgap with net G broken: ports VDD VSS PD VREF G G_GATES (G by its own name)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PMOS_MODEL = "sg13_lv_pmos"
# The mirror's M3 units run from SUPPLY (source) to OUTPUT (drain) with their gates on G. Both are ports of
# cwr_bandgap, so extraction keeps their names; G is found by these devices, not by its name alone.
SUPPLY = "VDD"
OUTPUT = "VREF"
M3_KIND = f"{PMOS_MODEL} with drain on {OUTPUT} and source on {SUPPLY}"
MOS_TERMINALS = ("drain", "gate", "source", "bulk")
F_START_HZ = 1.0
F_STOP_HZ = 100e6
POINTS_PER_DECADE = 40
MAX_DEPTH = 20                     # subcircuit nesting followed from cwr_bandgap's pins
RUN_NAME = "loop"
V_DATA = "loop_v.dat"              # the voltage injection's run: frequency, v(g_drive), i(vtian)
I_DATA = "loop_i.dat"              # the current injection's run, the same vectors
SEED_OPTION = re.compile(r"\bseed\s*=\s*(\S+)", re.IGNORECASE)
# Causes that ngspice prints on a line of their own before "ERROR: fatal error in ngspice", which the runner's
# message (its first line with "error") does not name; measure() adds the first of them to the runner's message.
CAUSE_LINE = re.compile(r"undefined parameter|unknown parameter|could not find|can't find|not found", re.IGNORECASE)


# --- the netlist -----------------------------------------------------------------------------------------------

def logical_lines(text: str) -> list[str]:
    """SPICE lines with `+` continuations joined; comment and blank lines kept as they are."""
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {stripped[1:].strip()}"
        else:
            lines.append(raw.rstrip())
    return lines


def tokens(line: str) -> list[str]:
    return re.sub(r"\s*=\s*", "=", line.strip()).split()


def is_element(line: str) -> bool:
    s = line.strip()
    return bool(s) and not s.startswith(("*", "."))


def instance(line: str) -> tuple[str, list[str], str]:
    """An X line: its name, its nodes and the subcircuit (the last token without `=`)."""
    toks = tokens(line)
    plain = [i for i, t in enumerate(toks) if "=" not in t]
    if len(plain) < 2:
        raise InputError(f"garbled instance line in the netlist: {line.strip()!r}")
    last = plain[-1]
    return toks[0], toks[1:last], toks[last]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: list[str]
    body: list[str]          # element lines only


def subckts(lines: list[str]) -> dict[str, Subckt]:
    """Every .subckt of the netlist by lower-case name."""
    found: dict[str, Subckt] = {}
    current: tuple[str, list[str], list[str]] | None = None
    for line in lines:
        toks = tokens(line)
        head = toks[0].lower() if toks else ""
        if head == ".subckt":
            if current is not None:
                raise InputError(f"nested .subckt {toks[1:2]} inside {current[0]}: not read by the loop bench")
            if len(toks) < 2:
                raise InputError(f"garbled .subckt line: {line.strip()!r}")
            ports = [t for t in toks[2:] if "=" not in t and t.lower() != "params:"]
            current = (toks[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise InputError(".ends without .subckt in the netlist")
            found[current[0].lower()] = Subckt(*current)
            current = None
        elif current is not None and is_element(line):
            current[2].append(line)
    if current is not None:
        raise InputError(f".subckt {current[0]} has no .ends")
    return found


def is_mos(line: str) -> bool:
    if line.strip()[0] not in "xX":
        return False
    return instance(line)[2].lower() in MOS_MODELS


def mos_nodes(line: str) -> list[str]:
    name, nodes, model = instance(line)
    if len(nodes) != 4:
        raise InputError(f"{name} ({model}) has {len(nodes)} nodes, not d g s b")
    return nodes


def reach(cells: dict[str, Subckt], cell: Subckt, net: str, depth: int = 0) -> tuple[list[str], list[str]]:
    """What net reaches inside cell, recursively: (MOS gates, everything else), each as 'TERMINAL of NAME in CELL'."""
    if depth > MAX_DEPTH:
        raise InputError(f"subcircuits nested past {MAX_DEPTH} levels below {CELL} (a loop of definitions?)")
    gates: list[str] = []
    others: list[str] = []
    for line in cell.body:
        toks = tokens(line)
        if not any(t.upper() == net.upper() for t in toks[1:]):
            continue
        name = toks[0]
        if is_mos(line):
            for terminal, node in zip(MOS_TERMINALS, mos_nodes(line)):
                if node.upper() == net.upper():
                    (gates if terminal == "gate" else others).append(f"{terminal} of {name} in {cell.name}")
            continue
        if name[0] in "xX":
            _, nodes, sub_name = instance(line)
            sub = cells.get(sub_name.lower())
            if sub is not None:
                if len(nodes) != len(sub.ports):
                    raise InputError(f"{name} in {cell.name} has {len(nodes)} nodes; {sub.name} has "
                                     f"{len(sub.ports)} ports")
                for node, port in zip(nodes, sub.ports):
                    if node.upper() == net.upper():
                        g, o = reach(cells, sub, port, depth + 1)
                        gates += g
                        others += o
                continue
        if any(t.upper() == net.upper() for t in instance_nodes(line)):
            others.append(f"{name} in {cell.name}")
    return gates, others


def instance_nodes(line: str) -> list[str]:
    """The nodes of a non-MOS element line: for X lines its nodes, otherwise every token but the name and value."""
    if line.strip()[0] in "xX":
        return instance(line)[1]
    return tokens(line)[1:]


def natural(name: str) -> list:
    """A sort key with 'X9' before 'X10', so that a message lists names the same whichever order the netlist has."""
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


@dataclass(frozen=True)
class Unit:
    name: str                # its instance path from cwr_bandgap: 'X1', 'XMIR/XM3'
    gate: str                # its gate's net in cwr_bandgap; '' for a net inside a subcircuit


def m3_units(cells: dict[str, Subckt], cell: Subckt, outer, path: str = "", depth: int = 0) -> list[Unit]:
    """Every sg13_lv_pmos in cell or below it (recursively) with drain on VREF and source on VDD of cwr_bandgap.

    outer(node) is a node of cell as a net of cwr_bandgap ('' for a net inside a subcircuit). Every X line on the way
    is read, so a garbled device line fails here whether or not it is on G.
    """
    if depth > MAX_DEPTH:
        raise InputError(f"subcircuits nested past {MAX_DEPTH} levels below {CELL} (a loop of definitions?)")
    units: list[Unit] = []
    for line in cell.body:
        if line.strip()[0] not in "xX":
            continue
        name, nodes, model = instance(line)
        if model.lower() in MOS_MODELS:
            drain, gate, source, _ = mos_nodes(line)
            if (model.lower() == PMOS_MODEL and outer(drain).upper() == OUTPUT
                    and outer(source).upper() == SUPPLY):
                units.append(Unit(f"{path}{name}", outer(gate)))
            continue
        sub = cells.get(model.lower())
        if sub is None:
            continue                                  # a kit device other than MOS: no M3 unit
        if len(nodes) != len(sub.ports):
            raise InputError(f"{name} in {cell.name} has {len(nodes)} nodes; {sub.name} has {len(sub.ports)} ports")
        pins = {port.upper(): outer(node) for port, node in zip(sub.ports, nodes)}
        units += m3_units(cells, sub, lambda node, pins=pins: pins.get(node.upper(), ""), f"{path}{name}/", depth + 1)
    return units


def loop_net(cells: dict[str, Subckt], top: Subckt) -> tuple[str, str]:
    """Net G found by its devices: the one gate net of the M3 units; and a line saying so when it is not named G."""
    ports = [p.upper() for p in top.ports]
    for port in (SUPPLY, OUTPUT):
        if port not in ports:
            raise InputError(f"{CELL} has no port {port}: the mirror's M3 ({M3_KIND}) can't be found")
    units = m3_units(cells, top, lambda node: node)
    if not units:
        raise InputError(f"{CELL} has no {M3_KIND} (the mirror's M3): net {NET} can't be found by its devices")
    inner = sorted((u.name for u in units if not u.gate), key=natural)
    if inner:
        raise InputError(f"the gate of {inner[0]}, the mirror's M3 ({M3_KIND}), is on a net inside a subcircuit, "
                         f"not a net of {CELL}: it can't be broken")
    by_net: dict[str, list[str]] = {}                  # SPICE nets are case-blind: one key a net, its first spelling
    for unit in units:
        key = next((net for net in by_net if net.upper() == unit.gate.upper()), unit.gate)
        by_net.setdefault(key, []).append(unit.name)
    listed = {net: ", ".join(sorted(names, key=natural)) for net, names in by_net.items()}
    if len(by_net) > 1:
        nets = "; ".join(f"{net}: {listed[net]}" for net in sorted(by_net, key=natural))
        raise InputError(f"the mirror's M3 units ({M3_KIND}) have their gates on {len(by_net)} nets, not one "
                         f"({nets})")
    [(gate, names)] = listed.items()
    if gate.upper() in ports:
        raise InputError(f"the mirror's M3 units {names} ({M3_KIND}) have their gates on {gate}, a port of {CELL}: "
                         f"the loop bench breaks an inner net")
    if gate.upper() == NET:
        return gate, ""
    if NET in ports or any(NET == node.upper() for line in top.body for node in instance_nodes(line)):
        raise InputError(f"net {NET} of {CELL} is not the mirror's gate: the mirror's M3 units {names} ({M3_KIND}) "
                         f"have their gates on {gate}")
    return gate, f"net {gate} taken as {NET}: the gate net of the mirror's M3 units {names} ({M3_KIND})"


@dataclass(frozen=True)
class BrokenLoop:
    text: str                # the netlist with cwr_bandgap replaced by cwr_bandgap_loop
    moved: list[str]         # what moved to G_GATES
    driving: list[str]       # what stays on G
    net: str                 # net G as the netlist names it
    taken: str               # a line saying which net was taken as G when none is named G; '' otherwise


def break_loop(netlist_text: str) -> BrokenLoop:
    """The cells with net G of cwr_bandgap broken: gates on G_GATES, the rest on G, both ports of cwr_bandgap_loop."""
    lines = logical_lines(netlist_text)
    cells = subckts(lines)
    top = cells.get(CELL)
    if top is None:
        raise InputError(f"the netlist defines no subcircuit {CELL}")
    if any(p.upper() == GATES_NET for p in top.ports):
        raise InputError(f"{CELL} has a port named {GATES_NET}: the loop bench adds it")
    net, taken = loop_net(cells, top)
    moved: list[str] = []
    driving: list[str] = []
    new_body: dict[int, str] = {}
    for index, line in enumerate(top.body):
        toks = tokens(line)
        if any(t.upper() == GATES_NET for t in toks[1:]):
            raise InputError(f"{CELL} already has a net {GATES_NET}: the loop bench needs that name")
        if not any(t.upper() == net.upper() for t in toks[1:]):
            continue
        name = toks[0]
        if is_mos(line):
            nodes = mos_nodes(line)
            for terminal, node in zip(MOS_TERMINALS, nodes):
                if node.upper() == net.upper():
                    (moved if terminal == "gate" else driving).append(f"{terminal} of {name}")
            if nodes[1].upper() == net.upper():
                toks[2] = GATES_NET
                new_body[index] = " ".join(toks)
            continue
        if name[0] in "xX":
            _, nodes, sub_name = instance(line)
            sub = cells.get(sub_name.lower())
            if sub is not None:
                if len(nodes) != len(sub.ports):
                    raise InputError(f"{name} in {CELL} has {len(nodes)} nodes; {sub.name} has {len(sub.ports)} ports")
                for position, (node, port) in enumerate(zip(nodes, sub.ports)):
                    if node.upper() != net.upper():
                        continue
                    gates, others = reach(cells, sub, port)
                    if gates and others:
                        raise InputError(f"net {net} of {CELL}: pin {port} of {name} ({sub.name}) reaches MOS gates "
                                         f"({gates[0]}, {len(gates)} in all) and also {others[0]}: its gates can't "
                                         f"move alone")
                    if gates:
                        toks[1 + position] = GATES_NET
                        moved.append(f"pin {port} of {name} ({sub.name}: {len(gates)} MOS gate"
                                     f"{'s' if len(gates) > 1 else ''})")
                    else:
                        driving.append(f"pin {port} of {name} ({sub.name})")
                if toks != tokens(line):
                    new_body[index] = " ".join(toks)
                continue
        if any(t.upper() == net.upper() for t in instance_nodes(line)):
            driving.append(name)
    # moved is never empty here: loop_net found the net by the M3 units' gates, which move (or fail as a mixed pin).

    out: list[str] = []
    inside = False
    body_index = 0
    for line in lines:
        toks = tokens(line)
        head = toks[0].lower() if toks else ""
        if head == ".subckt" and toks[1].lower() == CELL:
            inside = True
            rest = toks[2 + len(top.ports):]
            out.append(" ".join([".subckt", LOOP_CELL, *top.ports, net, GATES_NET, *rest]))
        elif inside and head == ".ends":
            inside = False
            out.append(f".ends {LOOP_CELL}")
        elif inside and is_element(line):
            out.append(new_body.get(body_index, line))
            body_index += 1
        else:
            out.append(line)
    return BrokenLoop("\n".join(out) + "\n", moved, driving, net, taken)


# --- the header and the deck -----------------------------------------------------------------------------------

def split_seed(header_text: str) -> tuple[str, int]:
    """The header without its seed option, and the seed (the runner's default when the header has none)."""
    seed = ngspice.DEFAULT_SEED
    out = []
    for line in header_text.splitlines():
        if line.strip().lower().startswith(".option") and SEED_OPTION.search(line):
            value = SEED_OPTION.search(line).group(1)
            if not value.isdigit():
                raise InputError(f"header: seed {value!r} is not a whole number")
            seed = int(value)
            rest = SEED_OPTION.sub("", line).strip()
            if tokens(rest) and len(tokens(rest)) > 1:
                out.append(rest)
            continue
        out.append(line)
    return "\n".join(out) + "\n", seed


def deck_text(header_text: str, cells_path: Path) -> str:
    """The loop bench's deck: the header, the broken cells, the active block, Tian's probe, two .ac runs."""
    sweep = f"ac dec {POINTS_PER_DECADE} {F_START_HZ:g} {F_STOP_HZ:g}"
    return f"""* loop: Tian's probe on net G of cwr_bandgap (design review DR7); written by culwakeref.loopgain
{header_text.rstrip()}
.include {cells_path}
* The active block; G_DRIVE is net G on the driving side, G_GATES the gates moved off it.
Xdut VDD 0 PD VREF G_DRIVE {GATES_NET} {LOOP_CELL}
Vdd VDD 0 {{vdd}}
Vpd PD 0 0
Cload VREF 0 {{cload}}
* Tian's probe: 0 V and 0 A at DC, so the operating point is the closed loop's.
Vtian G_DRIVE {GATES_NET} dc 0 ac 1
Itian 0 G_DRIVE dc 0 ac 0
.control
* No transient operating point: culwakeref.ngspice.NO_TRANSIENT_OP says why.
{ngspice.NO_TRANSIENT_OP}
set wr_singlescale
set wr_vecnames
* Voltage injection: A = v(g_drive), B = i(vtian).
{sweep}
wrdata {V_DATA} v(g_drive) i(vtian)
* Current injection: C = v(g_drive), D = i(vtian).
alter @vtian[acmag]=0
alter @itian[acmag]=1
{sweep}
wrdata {I_DATA} v(g_drive) i(vtian)
.endc
.end
"""


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency (Hz), v(g_drive) and i(vtian) from a wrdata file; a missing, short or garbled file fails."""
    if not path.is_file():
        raise SimulationError(f"{path} is missing: ngspice wrote no sweep")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise SimulationError(f"{path}: no data rows")
    names = rows[0].split()
    if [n.lower() for n in names] != ["frequency", "v(g_drive)", "v(g_drive)", "i(vtian)", "i(vtian)"]:
        raise SimulationError(f"{path}: columns {names}, not frequency and the real and imaginary parts of "
                              f"v(g_drive) and i(vtian)")
    cells = [row.split() for row in rows[1:] if row.strip()]
    short = [i + 2 for i, row in enumerate(cells) if len(row) != 5]
    if short:
        raise SimulationError(f"{path}: line {short[0]} has not 5 columns ({len(short)} such lines)")
    try:
        data = np.array([[float(x) for x in row] for row in cells])
    except ValueError as exc:
        raise SimulationError(f"{path}: an unparsed value ({exc})") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def tian(a: np.ndarray, b: np.ndarray, c: np.ndarray, d: np.ndarray) -> np.ndarray:
    """Tian's loop gain (the return ratio) from the two injections: W = 2(BC - AD) + A + D, T = W / (1 - W)."""
    w = 2 * (b * c - a * d) + a + d
    return w / (1 - w)


def margin(freq_hz: np.ndarray, t: np.ndarray) -> dict:
    """gain_db at the first point; pm_deg, the least 180 + phase(T) over the 0 dB crossings, and its frequency."""
    freq_hz = np.asarray(freq_hz, float)
    t = np.asarray(t, complex)
    if len(freq_hz) < 2 or len(freq_hz) != len(t):
        raise SimulationError(f"loop gain: {len(freq_hz)} frequencies and {len(t)} values, need 2 or more of each")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(t))):
        raise SimulationError("loop gain: a value is not finite")
    if np.any(freq_hz <= 0) or np.any(np.diff(freq_hz) <= 0):
        raise SimulationError("loop gain: frequencies are not positive and rising")
    if np.any(t == 0):
        raise SimulationError("loop gain: T is exactly 0 at some frequency")
    f0 = freq_hz[0]
    if t[0].real <= 0:
        raise SimulationError(f"loop gain at {f0:g} Hz is {t[0]:.4g}: not positive, so not negative feedback at DC "
                              f"(or the loop breaks the wrong net)")
    mag_db = 20 * np.log10(np.abs(t))
    if mag_db[0] <= 0:
        raise SimulationError(f"loop gain is {mag_db[0]:.2f} dB at {f0:g} Hz: it never crosses 0 dB")
    if mag_db[-1] > 0:
        raise SimulationError(f"loop gain is {mag_db[-1]:.2f} dB at {freq_hz[-1]:g} Hz: a 0 dB crossing lies past "
                              f"the sweep")
    phase_deg = np.degrees(np.unwrap(np.angle(t)))   # starts within +-90 deg: T(f0) has a positive real part
    log_f = np.log10(freq_hz)
    crossings = []
    for k in np.nonzero((mag_db[:-1] > 0) != (mag_db[1:] > 0))[0]:
        frac = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        f_c = 10 ** (log_f[k] + frac * (log_f[k + 1] - log_f[k]))
        pm = 180 + phase_deg[k] + frac * (phase_deg[k + 1] - phase_deg[k])
        crossings.append((pm, f_c))
    pm_deg, f_0db_hz = min(crossings)
    return {"pm_deg": float(pm_deg), "gain_db": float(mag_db[0]), "f_0db_hz": float(f_0db_hz),
            "crossings": len(crossings)}


def measure(netlist_text: str, header_text: str, workdir: Path) -> dict:
    """Breaks net G, runs the probe's two .ac runs in workdir/loop through the runner, returns margin()'s figures.

    Also 'moved' and 'driving': what went to the probe's gate side and what stayed on G; 'net', net G as the
    netlist names it, and 'taken', the line saying which net was taken as G ('' when one is named G).
    """
    broken = break_loop(netlist_text)
    header, seed = split_seed(header_text)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells_path = workdir / f"{LOOP_CELL}.spice"
    cells_path.write_text(f"* {LOOP_CELL}: {CELL} with net {broken.net} broken; written by culwakeref.loopgain\n"
                          + broken.text)
    deck = ngspice.Deck(RUN_NAME, deck_text(header, cells_path), outputs=(V_DATA, I_DATA), seed=seed)
    try:
        [result] = ngspice.run_batch([deck], workdir)
    except SimulationError as exc:
        log = workdir / RUN_NAME / "ngspice.log"
        causes = [l.strip() for l in log.read_text().splitlines() if CAUSE_LINE.search(l)] if log.is_file() else []
        if causes and causes[0] not in str(exc):
            raise SimulationError(f"{exc} ({causes[0]})") from None
        raise
    f_v, a, b = read_sweep(result.output(V_DATA))
    f_i, c, d = read_sweep(result.output(I_DATA))
    if len(f_v) != len(f_i) or not np.allclose(f_v, f_i, rtol=1e-9):
        raise SimulationError(f"{result.folder}: the two injections' frequencies differ")
    if not (math.isclose(f_v[0], F_START_HZ, rel_tol=1e-6) and math.isclose(f_v[-1], F_STOP_HZ, rel_tol=1e-6)):
        raise SimulationError(f"{result.folder}: sweep from {f_v[0]:g} to {f_v[-1]:g} Hz, not {F_START_HZ:g} to "
                              f"{F_STOP_HZ:g}")
    figures = margin(f_v, tian(a, b, c, d))
    return {**figures, "moved": broken.moved, "driving": broken.driving, "net": broken.net, "taken": broken.taken}


# --- the command -----------------------------------------------------------------------------------------------

def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--netlist", type=Path, help="the cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", type=Path, help="models, .temp, .params, seed (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", type=Path, help="where the run folder goes (default $SIGNOFF_DIR)")


def _given(value: Path | None, variable: str, what: str) -> Path:
    if value is not None:
        return value
    text = os.environ.get(variable, "")
    if not text:
        raise InputError(f"no {what}: ${variable} is not set and no --{what} given")
    return Path(text)


def _read(path: Path, what: str) -> str:
    if not path.is_file():
        raise InputError(f"{what} {path} is missing")
    return path.read_text()


def command(args) -> int:
    netlist = _read(_given(args.netlist, "SIGNOFF_NETLIST", "netlist"), "netlist")
    header = _read(_given(args.header, "SIGNOFF_HEADER", "header"), "header")
    workdir = _given(args.dir, "SIGNOFF_DIR", "dir")
    figures = measure(netlist, header, workdir)
    if figures["taken"]:
        print(f"loop: {figures['taken']}")
    print(f"loop: gates moved to the probe: {'; '.join(figures['moved'])}; on G: {'; '.join(figures['driving'])}")
    print(f"loop: 0 dB at {figures['f_0db_hz']:.4g} Hz ({figures['crossings']} crossing(s))")
    print(f"pm_deg = {figures['pm_deg']:.3f}")
    print(f"gain_db = {figures['gain_db']:.3f}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m culwakeref.loopgain", description=__doc__.splitlines()[0])
    add_arguments(parser)
    args = parser.parse_args(argv)
    try:
        return command(args)
    except (InputError, SimulationError) as exc:
        print(f"loopgain: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
