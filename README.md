# culwakeref

A Python sizing tool: a reference specification in, a sized, laid-out, extracted block out, on IHP SG13G2
1.2 V CMOS. First block: a sub-1 V current-mode (Banba) bandgap for a metering radio that sleeps almost
always and must wake, settle within 10 us and power down cleanly on every burst. Next release: a sub-uA
PTAT current reference with bias distribution.

## Set-up and use

Two commands do all the set-up on a fresh machine:

    make        # builds the cells from source, then `signoff run signoff/bandgap.toml`
    make test   # pytest, then the same build and signoff run (CI runs this through .ci/run)

Other targets: `make gds`, `make views`, `make update-views` (copies the views just built over the
committed ones in views/), `make layoutcheck`, `make pending`.

## What it needs

- The machine's `signoff` command. It is the project's sign-off; the project builds, signoff judges.
  Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
  failed stands on the pending list (signoff/pending).
- The IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), KLayout (`klayout -zz` for the kit's PCells),
  ngspice 45, Magic and Netgen (run by signoff).
- python3 (3.11 or later). The Python packages of pyproject.toml (numpy, scipy, pandas, matplotlib, jinja2,
  klayout, pytest) are installed by `make` into build/venv.

## Flow

specification -> sizing -> parameters -> device list -> views -> signoff -> datasheet

- `src/culwakeref/bandgap/params.py`: typed parameters of each cell; a value out of range is refused.
- `circuit.py`: parameters -> one device list (instances, nets, sizes, placement).
- `netlist.py` (SPICE, through templates/), `layout.py` (GDS, under `klayout -zz` with SG13_dev PCells),
  `lef.py` (LEF abstract): every view from that one list.
- `layoutcheck.py`: the project's own structure check of cwr_npn_cc's GDS (guard ring closed, dummy ring
  whole, Q1 and Q2 centroids within 5 nm).
- views/: the committed netlists and LEFs; signoff's `[[rebuilt]]` holds them equal to the built ones.
- signoff/bandgap.toml: cells, rebuilt views and planted faults; it includes the locked
  signoff/bandgap.limits.toml, copied with `rsync -rl --exclude pending ../shared/lock/ .`.
- signoff/pending: the one list of what is not met or not built yet.

Built so far: the two central cells, cwr_npn_cc and cwr_rppd_array (docs/cells.md). Review findings and
the tests that keep them: docs/review.md.

## Bad input

A parameter out of range, an unknown parameter, a kit other than ihp-sg13g2, a missing `$PDK_ROOT` or a
missing klayout: one line on stderr, exit 2, no file written.
