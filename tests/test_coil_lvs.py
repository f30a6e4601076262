import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT

CONFIG = """include = "signoff/domlay_sky130.limits.toml"
name = "coil_port_exchange"
[library]
cells = ["{cell}"]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"
[[cell]]
name = "{cell}"
ports = "P1 P2 S1 S2"
"""


def exchange_labels(source, target, first, second):
    layout = db.Layout()
    layout.read(str(source))
    swapped = 0
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text() and shape.text.string in (first, second):
                text = shape.text
                text.string = second if text.string == first else first
                shape.text = text
                swapped += 1
    if swapped != 2:
        raise RuntimeError(f"found {swapped} labels named {first} or {second}, not 2")
    layout.write(str(target))


def lvs(cell, exchanged):
    folder = ROOT / "build" / "cases" / f"port_exchange_{cell}_{'_'.join(exchanged) or 'none'}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    built = ROOT / "build" / "sky130"
    if exchanged:
        exchange_labels(built / f"{cell}.gds", folder / f"{cell}.gds", *exchanged)
    else:
        shutil.copy(built / f"{cell}.gds", folder)
    shutil.copy(built / f"{cell}.spice", folder)
    config = folder / "config.toml"
    config.write_text(CONFIG.format(folder=folder.relative_to(ROOT), cell=cell))
    result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    if "PASS  lvs" not in result.stdout and "FAIL  lvs" not in result.stdout:
        raise RuntimeError(f"signoff gave no lvs verdict:\n{result.stdout}{result.stderr}")
    return "PASS  lvs" in result.stdout


# Each winding is a chain of equal resistors from end to end, and only the
# metal4 section at its first port tells its ends apart. coil_2x3's primary
# leaves on the underpass, coil_2x2's through a landing.
@pytest.mark.parametrize("cell", ["coil_2x2", "coil_2x3"])
def test_coil_as_drawn_passes_lvs(cell):
    assert lvs(cell, ())


@pytest.mark.parametrize("cell", ["coil_2x2", "coil_2x3"])
@pytest.mark.parametrize("exchanged", [("P1", "P2"), ("S1", "S2")])
def test_exchanged_ports_fail_lvs(cell, exchanged):
    assert not lvs(cell, exchanged)
