"""Wiring capacitance of named nets in a flat extracted netlist.

    python -m culwakeref.wiring NETLIST NET...

Reads one flat .subckt as signoff's pex writes it (build/signoff/bandgap/netlists/CELL.spice): its capacitor
lines `Cname net1 net2 value`, value in farads, as a number with an optional SPICE scale (t g meg k m u n p f a,
letters after it ignored as SPICE does) or an exponent (4.4856e-13).
Prints, for each net asked, one line: the sum of the capacitors on it in fF and its three largest partners (the
capacitors to one partner summed). Partners whose values agree to 1e-6 fF are listed in name order: spellings of
one value, such as 1.5f and 0.0015p, differ in the last bits. Net names match whatever their case.
Fails with a one-line error, exit 2 and no figure: a missing file, not one .subckt, a value that does not parse,
no capacitor in the netlist, a net that is not in it or that no capacitor touches.
"""
import argparse
import re
import sys
from pathlib import Path

from culwakeref.errors import InputError
from culwakeref.loopgain import logical_lines, tokens

PARTNERS = 3
TIE_FF_DIGITS = 6           # partners' values compared to 1e-6 fF
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


def value_f(text: str) -> float:
    """A SPICE number in farads: '4.4856e-13', '448.56f', '0.44856p'; anything else is refused."""
    match = VALUE.fullmatch(text)
    if not match:
        raise InputError(f"capacitor value {text!r} does not parse")
    scale = match.group(2)
    return float(match.group(1)) * (SCALE[scale.lower()] if scale else 1.0)


def read(path: Path) -> tuple[dict[str, dict[str, float]], dict[str, str]]:
    """Capacitance between each pair of nets (keys lower case, both ways, farads) and every node's name as the
    netlist first spells it (keys lower case)."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise InputError(f"cannot read {path}: {exc.strerror}") from None
    lines = logical_lines(text)
    heads = [line for line in lines if line.strip().lower().startswith(".subckt")]
    if len(heads) != 1:
        raise InputError(f"{path}: {len(heads)} .subckt lines, a flat netlist has 1")
    names: dict[str, str] = {}
    for port in tokens(heads[0])[2:]:
        names.setdefault(port.lower(), port)
    caps: dict[str, dict[str, float]] = {}
    for number, line in enumerate(lines, 1):
        toks = tokens(line)
        if not toks or toks[0].startswith(("*", ".")):
            continue
        for node in (t for t in toks[1:] if "=" not in t):
            names.setdefault(node.lower(), node)     # X lines also list their model: harmless here
        if toks[0][0] not in "cC":
            continue
        if len(toks) < 4:
            raise InputError(f"{path}, logical line {number}: capacitor {toks[0]} has no value")
        a, b, farads = toks[1].lower(), toks[2].lower(), value_f(toks[3])
        if a == b:
            continue                                  # both plates on one net: no capacitance on it
        caps.setdefault(a, {}).setdefault(b, 0.0)
        caps.setdefault(b, {}).setdefault(a, 0.0)
        caps[a][b] += farads
        caps[b][a] += farads
    if not caps:
        raise InputError(f"{path}: no capacitor in the netlist")
    return caps, names


def report(path: Path, nets: list[str]) -> list[str]:
    """One line a net: total in fF and the largest partners; every net is checked before any line is made."""
    caps, names = read(path)
    for net in nets:
        if net.lower() not in names:
            raise InputError(f"net {net} is not in {path}")
        if net.lower() not in caps:
            raise InputError(f"net {net} is in {path} but no capacitor touches it")
    out = []
    for net in nets:
        partners = caps[net.lower()]
        largest = sorted(partners, key=lambda p: (-round(partners[p] * 1e15, TIE_FF_DIGITS), p))[:PARTNERS]
        listed = ", ".join(f"{names[p]} {partners[p] * 1e15:.3f}" for p in largest)
        out.append(f"{names[net.lower()]}: {sum(partners.values()) * 1e15:.3f} fF; largest partners (fF): {listed}")
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m culwakeref.wiring", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="flat extracted netlist (one .subckt)")
    parser.add_argument("nets", nargs="+", metavar="NET", help="net names, any case")
    args = parser.parse_args(argv)
    try:
        lines = report(args.netlist, args.nets)
    except InputError as exc:
        print(f"wiring: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
