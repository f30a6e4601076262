import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "domlay"))
import coil_extract  # noqa: E402

BUILD = ROOT / "build" / "sg13g2"
SCRIPT = ROOT / "domlay" / "coil_extract.py"
COILS = sorted(re.findall(r"^cell (\S+) coil ", (ROOT / "gallery" / "sg13g2.tcl").read_text(), re.M))
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def built(cell, suffix):
    path = BUILD / f"{cell}{suffix}"
    assert path.is_file(), f"{path} is not built, run make all"
    return path


def elements(path, letter):
    return [line.split() for line in path.read_text().splitlines() if line[:1].upper() == letter]


def farads(path):
    return sum(float(words[3]) for words in elements(path, "C"))


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=300, env={**os.environ, "PYTHONPATH": os.pathsep.join(sys.path)})


def test_gallery_has_coils_of_both_modes():
    modes = {json.loads(built(cell, ".json").read_text())["mode"] for cell in COILS}
    assert modes == {"transformer", "tcoil"}


@pytest.mark.parametrize("cell", COILS)
def test_extracted_holds_the_schematics_inductors_between_the_cut_leads(cell):
    schematic = elements(built(cell, ".spice"), "L")
    extracted = elements(built(cell, ".extracted.spice"), "L")
    record = json.loads(built(cell, ".json").read_text())
    assert len(extracted) == (1 if record["mode"] == "tcoil" else 2)
    if record["mode"] == "tcoil":
        assert extracted[0][5] == "inductor3"
    for ours, theirs in zip(extracted, schematic):
        assert ours[0] == theirs[0] and ours[4:] == theirs[4:]
        assert ours[1:4] == [f"{node}_coil" if node != "sub" else node for node in theirs[1:4]]


def magic_farads(gds, cell, folder):
    script = folder / "whole.tcl"
    spice = folder / f"{cell}.whole.spice"
    script.write_text(coil_extract.MAGIC_SCRIPT.format(gds=gds, cell=cell, spice=spice))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=folder, timeout=300)
    assert result.returncode == 0 and spice.is_file(), result.stdout + result.stderr
    return sum(value for _, _, value in coil_extract.capacitors(spice))


# Magic's extraction of the whole coil, uncut, is the second extraction. The
# cut drops only the capacitance across its own sliver.
@pytest.mark.parametrize("cell", COILS)
def test_extracted_keeps_magics_capacitance_of_the_whole_coil(cell, tmp_path):
    whole = magic_farads(built(cell, ".gds"), cell, tmp_path)
    ours = farads(built(cell, ".extracted.spice"))
    assert whole > 0
    assert 0.97 * whole <= ours <= 1.03 * whole, (ours, whole)


# By hand for tcoil_1x1 (W 2 um, S 2 um, D_in 25.78 um, leads on the bottom):
# ring 0 carries A on a centre line of apothem 13.89 um, 16 x 13.89 x
# tan(22.5 deg) = 92.06 um less the 4 um between its leads, with 8.00 um of
# joint lead up to the bar and 11.95 um of port lead up to its landing, all
# on TopMetal2 at 11 mohm a square, then 2.95 um of TopMetal1 tail at 18 mohm
# up to the marker, and two TopVia2 cuts of 1.1 ohm, at its landing and at
# the bar. Ring 1 carries B on an apothem of 17.89 um, 118.56 um less 12 um
# between its leads, 4.00 um of joint lead and 7.95 um of port lead, then
# the tail and the 8 um bar on TopMetal1 and two cuts. The tap runs 3.95 um
# on TopMetal1 from the bar to its landing, one cut, and 2.95 um on
# TopMetal2 up to the marker.
def test_half_resistance_of_the_smallest_tcoil_by_hand():
    a = (88.06 + 8.00 + 11.95) / 2 * 0.011 + 2.95 / 2 * 0.018 + 2 * 1.1
    b = (106.56 + 4.00 + 7.95) / 2 * 0.011 + (2.95 + 8.0) / 2 * 0.018 + 2 * 1.1
    ct = 3.95 / 2 * 0.018 + 1.1 + 2.95 / 2 * 0.011
    values = {words[1]: float(words[3]) for words in elements(built("tcoil_1x1", ".extracted.spice"), "R")
              if words[0].startswith("Rcoil_")}
    assert values["A"] == pytest.approx(a, rel=0.005)
    assert values["B"] == pytest.approx(b, rel=0.005)
    assert values["CT"] == pytest.approx(ct, rel=0.005)


def test_body_capacitance_goes_to_the_ends_of_each_half():
    record = {"cell": "x", "mode": "tcoil", "ports": [{"name": name} for name in ("A", "B", "CT")]}
    shares = coil_extract.shares(record, {"A": 1.0, "B": 3.0})
    assert shares["coil_body"] == pytest.approx({"A": 0.125, "B": 0.375, "CT": 0.5})
    shares = coil_extract.shares(record, {"A": 3.0, "B": 1.0})
    assert shares["coil_body"] == pytest.approx({"A": 0.375, "B": 0.125, "CT": 0.5})


def test_capacitance_between_a_body_and_its_own_leads_is_dropped(tmp_path):
    schematic = tmp_path / "x.spice"
    schematic.write_text(".subckt x A B CT\nL1 A CT B sub inductor3 w=2u s=2u d=20u nr_r=2\n.ends x\n")
    record = {"cell": "x", "mode": "tcoil", "ports": [{"name": name} for name in ("A", "B", "CT")]}
    found = [("coil_body", "w_1#", 8e-15), ("coil_body", "A", 1e-15)]
    text = coil_extract.assemble(record, schematic, found, {"A": 1.0, "B": 2.0, "CT": 0.1},
                                 {"A": 1.0, "B": 1.0, "CT": 0.0})
    values = {(words[1], words[2]): float(words[3]) for words in
              (line.split() for line in text.splitlines()) if words and words[0].startswith("C")}
    assert values[("A_coil", "sub")] == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert values[("CT_coil", "sub")] == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert values[("B_coil", "sub")] == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert not [pair for pair in values if "A" in pair]


def test_missing_files_cannot_run(tmp_path):
    result = run("sg13g2", tmp_path / "none.gds", built("tcoil_1x1", ".json"), built("tcoil_1x1", ".spice"),
                 tmp_path / "out.spice")
    assert result.returncode == 2 and "cannot run" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_record_without_a_marker_cannot_run(tmp_path):
    record = json.loads(built("tcoil_1x1", ".json").read_text())
    record["inductor"] = None
    (tmp_path / "tcoil_1x1.json").write_text(json.dumps(record))
    result = run("sg13g2", built("tcoil_1x1", ".gds"), tmp_path / "tcoil_1x1.json", built("tcoil_1x1", ".spice"),
                 tmp_path / "out.spice")
    assert result.returncode == 2 and "no inductor marker" in result.stderr


def test_garbled_record_cannot_run(tmp_path):
    (tmp_path / "tcoil_1x1.json").write_text("{\"cell\": ")
    result = run("sg13g2", built("tcoil_1x1", ".gds"), tmp_path / "tcoil_1x1.json", built("tcoil_1x1", ".spice"),
                 tmp_path / "out.spice")
    assert result.returncode == 2 and "cannot run" in result.stderr


def test_unknown_line_in_magics_netlist_cannot_run(tmp_path):
    path = tmp_path / "magic.spice"
    path.write_text("* made here\nC0 a b 1.0f\nM1 a b c d nmos\n")
    with pytest.raises(coil_extract.Unusable, match="unexpected line"):
        coil_extract.capacitors(path)


def test_wrong_kit_cannot_run(tmp_path):
    result = run("nokit", built("tcoil_1x1", ".gds"), built("tcoil_1x1", ".json"), built("tcoil_1x1", ".spice"),
                 tmp_path / "out.spice")
    assert result.returncode == 2 and "cannot run" in result.stderr
