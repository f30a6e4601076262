import json
import subprocess
import sys

import pytest

from conftest import ROOT, write_gds

SCRIPT = ROOT / "domlay" / "resblock.py"
# SG13G2: GatPoly, PolyRes, EXTBlock
LAYERS = {"poly": (5, 0), "marker": (128, 0), "block": (111, 0)}


def strips(gap):
    import klayout.db as db
    shapes = []
    for left in (0, 2000 + gap):
        shapes += [("poly", db.Box(left, -430, left + 2000, 0)), ("marker", db.Box(left, 0, left + 2000, 9000)),
                   ("poly", db.Box(left, 9000, left + 2000, 9430))]
    return shapes


def block(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["block"]))).merged()


def run(gds, rules):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(rules)], capture_output=True, text=True,
                          timeout=60)


def test_block_encloses_each_resistor(tmp_path, rule_tables):
    import klayout.db as db
    gds = write_gds(tmp_path / "cell.gds", LAYERS, strips(3000), ["cell"])
    assert run(gds, rule_tables["sg13g2"]).returncode == 0
    found = sorted(polygon.bbox() for polygon in block(gds).each())
    assert found == [db.Box(left - 180, -610, left + 2180, 9610) for left in (0, 5000)]
    assert all(polygon.is_box() for polygon in block(gds).each())


# Two blocks 0.305 um apart would break EXTB.b, so they are joined, and so
# are blocks at the space itself. At 0.315 um they stay apart.
@pytest.mark.parametrize("gap,pieces", [(420, 1), (665, 1), (670, 1), (675, 2)])
def test_block_closes_gaps_below_its_space(tmp_path, rule_tables, gap, pieces):
    gds = write_gds(tmp_path / "cell.gds", LAYERS, strips(gap), ["cell"])
    assert run(gds, rule_tables["sg13g2"]).returncode == 0
    assert block(gds).count() == pieces


def test_kit_without_block_leaves_the_gds(tmp_path, rule_tables):
    gds = write_gds(tmp_path / "cell.gds", LAYERS, strips(3000), ["cell"])
    before = gds.read_bytes()
    assert run(gds, rule_tables["sky130"]).returncode == 0
    assert gds.read_bytes() == before


def test_cell_without_resistor_fails(tmp_path, rule_tables):
    import klayout.db as db
    gds = write_gds(tmp_path / "cell.gds", LAYERS, [("poly", db.Box(0, 0, 1000, 1000))], ["cell"])
    result = run(gds, rule_tables["sg13g2"])
    assert result.returncode != 0 and "has no rppd body on 128/0" in result.stderr


def test_two_top_cells_fail(tmp_path, rule_tables):
    gds = write_gds(tmp_path / "cell.gds", LAYERS, strips(3000), ["one", "two"])
    result = run(gds, rule_tables["sg13g2"])
    assert result.returncode != 0 and "2 top cells" in result.stderr


def test_missing_or_garbled_input_fails(tmp_path, rule_tables):
    assert run(tmp_path / "none.gds", rule_tables["sg13g2"]).returncode != 0
    gds = write_gds(tmp_path / "cell.gds", LAYERS, strips(3000), ["cell"])
    garbled = tmp_path / "rules.json"
    garbled.write_text(json.dumps({"res.entries": "pplus"}))
    assert run(gds, garbled).returncode != 0
    garbled.write_text("{")
    assert run(gds, garbled).returncode != 0
