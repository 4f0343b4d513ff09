"""Device list -> GDS, with the kit's SG13_dev PCells: the script that KLayout runs; one module a cell style.

Runs inside KLayout's own Python (klayout -zz -r), with KLAYOUT_PATH set to the kit's klayout folder:
    klayout -zz -rd devices=build/devices/cwr_npn_cc.json -rd gds=build/gds/cwr_npn_cc.gds -r draw.py
It imports nothing beyond the standard library, klayout.db and the modules beside it. Coordinates are in nm
(dbu 1 nm); every coordinate lies on the kit's 5 nm grid.
"""
import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))   # KLayout puts no script folder on the path

from amp import draw_amp  # noqa: E402
from common import Drawer  # noqa: E402
from mirror import draw_mirror  # noqa: E402
from npn_cc import draw_npn_cc  # noqa: E402
from pd import draw_pd  # noqa: E402
from rppd_array import draw_rppd_array  # noqa: E402
from startup import draw_startup  # noqa: E402
from top import draw_top  # noqa: E402

STYLES = {"npn_cc": draw_npn_cc, "rppd_array": draw_rppd_array, "mirror": draw_mirror, "pd": draw_pd,
          "startup": draw_startup, "amp": draw_amp}


def main(devices_path: str, gds_path: str):
    with open(devices_path) as f:
        devices = json.load(f)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    if devices["layout"]["style"] == "top":
        # The cells first, each drawn as on its own, then the top that places and routes them.
        drawn = {}

        def draw_cell(name: str) -> db.Cell:
            if name not in drawn:
                drawn[name] = draw_cell_in(ly, devices["layout"]["cells"][name])
            return drawn[name]
        cell = ly.create_cell(devices["cell"])
        draw_top(Drawer(ly, cell), devices, draw_cell)
        normalise(cell)
    else:
        draw_cell_in(ly, devices)
    ly.write(gds_path)


def normalise(cell: db.Cell):
    """Lower-left corner of the cell at the origin, for the LEF and the level above."""
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))


def draw_cell_in(ly: db.Layout, devices: dict) -> db.Cell:
    cell = ly.create_cell(devices["cell"])
    STYLES[devices["layout"]["style"]](Drawer(ly, cell), devices)
    normalise(cell)
    return cell


if __name__ == "__main__" or "devices" in globals():
    try:
        main(devices, gds)  # noqa: F821 (set by klayout -rd)
    except Exception as exc:  # KLayout would print a trace and still exit 0
        print(f"layout: error: {exc}", file=sys.stderr)
        sys.exit(1)
