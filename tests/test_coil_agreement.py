import pytest

from conftest import ROOT
from domlay_model import builder, neumann, record

KITS = ["sky130", "sg13g2"]
COILS = [(kit, path.stem) for kit in KITS for path in sorted((ROOT / "build" / kit).glob("*coil*.json"))]


@pytest.fixture(scope="module")
def tables(rule_tables):
    return {kit: record.table(path) for kit, path in rule_tables.items()}


def both(kit, cell, tables):
    found = record.load(ROOT / "build" / kit / f"{cell}.json")
    return builder.build(found, tables[kit]), neumann.coil(found, tables[kit])


def test_gallery_is_there():
    assert {kit for kit, _ in COILS} == set(KITS)
    assert any(cell.startswith("tcoil") for _, cell in COILS)


# The fault coupling_sign_flipped is caught here, on the smallest coil.
def test_coupling_sign_and_value_against_neumann(tables):
    model, integral = both("sg13g2", "tcoil_1x1", tables)
    assert model.m * integral["M"] > 0
    assert model.m == pytest.approx(integral["M"], rel=0.10, abs=0)


@pytest.mark.parametrize("kit, cell", COILS)
def test_greenhouse_against_neumann(kit, cell, tables):
    model, integral = both(kit, cell, tables)
    assert model.m * integral["M"] > 0
    for name, value in (("Lp", model.lp), ("Ls", model.ls), ("M", model.m)):
        assert value == pytest.approx(integral[name], rel=0.10, abs=0), name
    if model.mode == "tcoil":
        assert model.summary()["end_to_end_h"] == pytest.approx(integral["end_to_end"], rel=0.10, abs=0)
