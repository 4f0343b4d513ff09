"""lef.py: OBS on every metal that a cell draws, Metal1 to TopMetal1 (fourth review, TR1), on small GDS files
written here with klayout.db."""
import klayout.db as db
import pytest

from culwakeref.bandgap import lef

# layer number -> LEF name, the kit's metals (sg13g2 layer map)
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}


def write_gds(path, metals: dict[int, tuple[int, int, int, int]]):
    """A cell 'c' with one box (nm) on each metal given, and port P: a Metal3 pin shape with its label."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("c")
    for number, box in metals.items():
        cell.shapes(ly.layer(number, 0)).insert(db.Box(*box))
    cell.shapes(ly.layer(30, 0)).insert(db.Box(0, 0, 300, 600))
    cell.shapes(ly.layer(30, 2)).insert(db.Box(0, 0, 300, 600))
    cell.shapes(ly.layer(30, 25)).insert(db.Text("P", db.Trans(150, 300)))
    ly.write(str(path))


def obs(text: str) -> dict[str, str]:
    """OBS layer name -> its RECT line."""
    lines = text.splitlines()
    start, end = lines.index("  OBS"), lines.index("  END")
    body = [line.strip() for line in lines[start + 1:end]]
    return {body[i].split()[1]: body[i + 1] for i in range(0, len(body), 2)}


def test_obs_on_metal4_metal5_and_topmetal1(tmp_path):
    gds = tmp_path / "c.gds"
    write_gds(gds, {8: (0, 1000, 2000, 1500), 50: (500, 2000, 900, 8000), 67: (0, 3000, 20000, 20000),
                    126: (1000, 4000, 19000, 19000)})
    found = obs(lef.abstract(gds, "c", ["P"]))
    assert found == {"Metal1": "RECT 0.000 1.000 2.000 1.500 ;",
                     "Metal3": "RECT 0.000 0.000 0.300 0.600 ;",
                     "Metal4": "RECT 0.500 2.000 0.900 8.000 ;",
                     "Metal5": "RECT 0.000 3.000 20.000 20.000 ;",
                     "TopMetal1": "RECT 1.000 4.000 19.000 19.000 ;"}


@pytest.mark.parametrize("number", [50, 67, 126])
def test_obs_only_on_the_metals_drawn(tmp_path, number):
    gds = tmp_path / "c.gds"
    write_gds(gds, {number: (0, 1000, 2000, 3000)})
    assert sorted(obs(lef.abstract(gds, "c", ["P"]))) == sorted(["Metal3", METALS[number]])


def test_obs_reads_metal_in_subcells(tmp_path):
    # a kit PCell's plates sit in a subcell (the cmim's Metal5 and TopMetal1)
    gds = tmp_path / "c.gds"
    write_gds(gds, {})
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("c")
    sub = ly.create_cell("plate")
    sub.shapes(ly.layer(67, 0)).insert(db.Box(0, 0, 5000, 5000))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Vector(1000, 1000))))
    ly.write(str(gds))
    assert obs(lef.abstract(gds, "c", ["P"]))["Metal5"] == "RECT 1.000 1.000 6.000 6.000 ;"
