"""The one runner of the project's own ngspice simulations (architecture, section 3).

- A run folder per run: the deck (deck.sp), its own .spiceinit (the kit's lines, then `set num_threads=1`),
  ngspice's output (ngspice.log) and whatever files the deck writes.
- The child's environment has PDK=ihp-sg13g2 and PDK_ROOT whatever the caller's says (design review DR4:
  this machine sets PDK=sky130A, under which the kit's .spiceinit loads no PSP model).
- The seed is fixed and written in the deck (`.option seed=N` after the title line).
- At most `jobs()` ngspice processes at once: os.cpu_count(), or CWR_JOBS. A batch is limited by its count of
  runs (MAX_RUNS); nothing is limited by seconds.
- Figures come from `name = number` lines. A run that exits non-zero, prints an ngspice error, or lacks a
  figure or an output file asked for is a SimulationError naming its run folder, never a zero.
"""
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from culwakeref.errors import InputError
from culwakeref.kit import KIT_NAME, pdk_root, tool

DEFAULT_SEED = 1
MAX_RUNS = 2000          # runs in one batch; the largest planned batch (make mc) is 1000 op runs
NAME_PATTERN = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.-]*$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
# Lines by which ngspice reports a failed run while still exiting 0 in batch mode.
ERROR_LINE = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small|unable to find definition"
                        r"|no such vector|unknown subckt|unknown model", re.IGNORECASE)
# The first line in .control of every deck that takes an operating point of the block (op, dc, ac, noise, tran
# without uic): benches/*.sp as text, loopgain and psrr_paths from here. When gmin and source stepping fail,
# ngspice 45 takes the state after a 10 us transient from 0 as the operating point and reports success; on a slow
# self-biased circuit that state need not have settled. Word 4 = 0 deselects it: the point fails and gives no
# figure. Words 1 to 3 overwrite .option noopiter, gminsteps and srcsteps, so they restate them: 0, noopiter on
# (signoff's [spice] options); 1 and 1, ngspice's default gmin and source stepping. Words 5 and 6 (10 us, no ramp)
# are ngspice's defaults, unused.
NO_TRANSIENT_OP = "optran 0 1 1 0 10u 0"


class SimulationError(RuntimeError):
    """An ngspice run that did not give what was asked; the message names its run folder."""


@dataclass(frozen=True)
class Deck:
    """One ngspice run: its folder name, the deck's text (first line a title), what it must print and write."""
    name: str
    text: str
    figures: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    seed: int = DEFAULT_SEED

    def __post_init__(self):
        if not NAME_PATTERN.match(self.name):
            raise InputError(f"run name {self.name!r} is not a folder name ([A-Za-z0-9_.-])")
        if re.search(r"(?im)^\s*\.option.*\bseed\s*=", self.text):
            raise InputError(f"deck {self.name}: the runner writes the seed; the deck has its own .option seed")


@dataclass(frozen=True)
class Result:
    name: str
    folder: Path
    figures: dict[str, float]

    def output(self, name: str) -> Path:
        return self.folder / name


def jobs() -> int:
    """ngspice processes at once: CWR_JOBS if set, else the machine's cores."""
    text = os.environ.get("CWR_JOBS", "")
    if not text:
        return os.cpu_count() or 1
    if not text.isdigit() or int(text) < 1:
        raise InputError(f"CWR_JOBS={text!r} is not a whole number of at least 1")
    return int(text)


def child_env() -> dict[str, str]:
    """The caller's environment with the kit's PDK and PDK_ROOT, whatever the caller's PDK says."""
    root = pdk_root()
    return dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(root))


def spiceinit() -> str:
    """The kit's .spiceinit, then one thread per ngspice run."""
    source = pdk_root() / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise InputError(f"{source} is missing: the kit's ngspice set-up is needed")
    return source.read_text() + "\n* culwakeref.ngspice: one thread per run\nset num_threads=1\n"


def deck_text(deck: Deck) -> str:
    """The deck with the seed written after its title line."""
    title, _, rest = deck.text.partition("\n")
    return f"{title}\n.option seed={deck.seed}\n{rest}"


def parse_figures(text: str, names: tuple[str, ...], folder: Path) -> dict[str, float]:
    """The figures asked for, each from exactly one `name = number` line with a finite number."""
    seen: dict[str, list[str]] = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found and found.group(1) in names:
            seen.setdefault(found.group(1), []).append(found.group(2))
    figures = {}
    for name in names:
        values = seen.get(name, [])
        if not values:
            raise SimulationError(f"ngspice run {folder}: figure {name} was not printed")
        if len(values) > 1:
            raise SimulationError(f"ngspice run {folder}: figure {name} was printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise SimulationError(f"ngspice run {folder}: figure {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"ngspice run {folder}: figure {name} = {values[0]} is not finite")
        figures[name] = value
    return figures


def read_temp_sweep(path: Path, folder: Path, names: list[str], temps_c: tuple[float, ...],
                    tolerance_c: float = 1e-6) -> list[list[float]]:
    """A `wrdata` file of a `dc temp` sweep -> its rows without the sweep column, one a temperature of temps_c.

    The header must be `names` (the sweep first), one row a temperature in order, every cell a finite number;
    anything else is a SimulationError naming the run folder.
    """
    def fail(why: str):
        raise SimulationError(f"ngspice run {folder}: {path.name}: {why}")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != names:
        fail(f"the header is not {names[0]} and the {len(names) - 1} vectors of the deck ({' '.join(names[1:3])} ...)")
    if len(lines) - 1 != len(temps_c):
        fail(f"{len(lines) - 1} rows; expected {len(temps_c)}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        try:
            row = [float(cell) for cell in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(math.isfinite(x) for x in row):
            fail(f"line {n} is not {len(names)} finite numbers")
        if abs(row[0] - temps_c[n - 2]) > tolerance_c:
            fail(f"line {n} is at {row[0]:.9g} C; expected {temps_c[n - 2]:g} C")
        rows.append(row[1:])
    return rows


def first_error(text: str) -> str | None:
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def run_one(deck: Deck, folder: Path, ngspice: str | None = None) -> Result:
    """Runs one deck in its own folder; any failure is a SimulationError naming the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in deck.outputs:
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck_text(deck))
    run = subprocess.run([ngspice or tool("ngspice"), "-b", "deck.sp"], cwd=folder, env=child_env(),
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(output)
    if run.returncode != 0:
        lines = output.strip().splitlines()
        detail = first_error(output) or (lines[-1].strip() if lines else "no output")
        raise SimulationError(f"ngspice run {folder}: exit {run.returncode}: {detail}")
    error = first_error(output)
    if error:
        raise SimulationError(f"ngspice run {folder}: ngspice error: {error}")
    figures = parse_figures(run.stdout, deck.figures, folder)
    for name in deck.outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"ngspice run {folder}: output {name} was not written")
    return Result(deck.name, folder, figures)


def run_batch(decks: list[Deck], batch_dir: Path, max_runs: int = MAX_RUNS) -> list[Result]:
    """Runs every deck, at most jobs() at once, each in batch_dir/NAME; results in the order given.

    Every run finishes before the first failure is raised, so each failed folder is on disk to read.
    """
    if len(decks) > max_runs:
        raise InputError(f"{len(decks)} runs asked in one batch: the limit is {max_runs}")
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise InputError(f"run names repeat in one batch: {sorted({n for n in names if names.count(n) > 1})}")
    ngspice = tool("ngspice")
    spiceinit()
    child_env()
    with ThreadPoolExecutor(max_workers=min(jobs(), max(len(decks), 1))) as pool:
        futures = [pool.submit(run_one, d, batch_dir / d.name, ngspice) for d in decks]
    failures = [f.exception() for f in futures if f.exception() is not None]
    if failures:
        more = f" (and {len(failures) - 1} more failed runs)" if len(failures) > 1 else ""
        raise SimulationError(f"{failures[0]}{more}")
    return [f.result() for f in futures]
