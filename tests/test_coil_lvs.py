import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT

CONFIG = """include = "signoff/domlay_sky130.limits.toml"
name = "coil_port_exchange"
[library]
cells = ["coil_2x2"]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"
[[cell]]
name = "coil_2x2"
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


# Both windings of a transformer are chains of equal resistors, so the
# extracted netlist does not change when P1 and P2 change places. The coil
# port check catches the exchange; lvs does not.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="lvs passes a transformer with P1 and P2 exchanged")
def test_exchanged_primary_ports_fail_lvs():
    folder = ROOT / "build" / "cases" / "port_exchange"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    built = ROOT / "build" / "sky130"
    exchange_labels(built / "coil_2x2.gds", folder / "coil_2x2.gds", "P1", "P2")
    shutil.copy(built / "coil_2x2.spice", folder)
    config = folder / "config.toml"
    config.write_text(CONFIG.format(folder=folder.relative_to(ROOT)))
    result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    if "PASS  lvs" not in result.stdout and "FAIL  lvs" not in result.stdout:
        raise RuntimeError(f"signoff gave no lvs verdict:\n{result.stdout}{result.stderr}")
    assert "FAIL  lvs" in result.stdout
