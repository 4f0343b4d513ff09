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

from common import Drawer  # noqa: E402
from mirror import draw_mirror  # noqa: E402
from npn_cc import draw_npn_cc  # noqa: E402
from pd import draw_pd  # noqa: E402
from rppd_array import draw_rppd_array  # noqa: E402
from startup import draw_startup  # noqa: E402

STYLES = {"npn_cc": draw_npn_cc, "rppd_array": draw_rppd_array, "mirror": draw_mirror, "pd": draw_pd,
          "startup": draw_startup}


def main(devices_path: str, gds_path: str):
    with open(devices_path) as f:
        devices = json.load(f)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    cell = ly.create_cell(devices["cell"])
    drawer = Drawer(ly, cell)
    STYLES[devices["layout"]["style"]](drawer, devices)
    # Lower-left corner of the cell at the origin, for the LEF and the level above.
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    ly.write(gds_path)


if __name__ == "__main__" or "devices" in globals():
    try:
        main(devices, gds)  # noqa: F821 (set by klayout -rd)
    except Exception as exc:  # KLayout would print a trace and still exit 0
        print(f"layout: error: {exc}", file=sys.stderr)
        sys.exit(1)
