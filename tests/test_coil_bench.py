import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, unusable

SCRIPT = ROOT / "benches" / "coil.py"
SPEC = importlib.util.spec_from_file_location("coil_bench", SCRIPT)
coil_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coil_bench)

STANDIN = """import json
import pathlib
import sys

record = json.loads(pathlib.Path(sys.argv[2]).read_text())
values = json.loads((pathlib.Path(__file__).parent / "values.json").read_text())
if record["cell"] not in values:
    sys.exit(f"the stand-in has no values for {record['cell']}")
pathlib.Path(sys.argv[sys.argv.index("--json") + 1]).write_text(json.dumps(values[record["cell"]]))
"""

# coil_1x1 of SKY130 with made-up elements. The bodies carry the lower left
# corners of the record's markers R3 (P), R9 (S) and R1 (P, metal4).
MADE_UP = """* made up
.subckt coil_1x1 P1 P2 S1 S2
R1 P1 p_mid 1.5
R2 p_mid P2 2.5
R3 S1 s_mid 3
R4 s_mid S2 1
C1 P1 untied_substrate 1f
C2 p_mid untied_substrate 2f
C3 S2 untied_substrate 4f
C4 net_20_n8_285_m5 untied_substrate 8f
C5 net_23_6_n9_78_m5 untied_substrate 16f
C6 p_mid s_mid 32f
C7 net_20_n8_285_m5 net_23_6_n9_78_m5 64f
C8 P1 p_mid 128f
C9 net_0_8_n30_62_m4 S1 256f
Rfloat0 net_20_n8_285_m5 0 1e15
Rfloat1 net_23_6_n9_78_m5 0 1e15
Rfloat2 net_0_8_n30_62_m4 0 1e15
Rsubstrate untied_substrate 0 1m
.ends coil_1x1
"""


def built(kit, name):
    path = ROOT / "build" / kit / name
    assert path.is_file(), f"{path} is not built, run make all"
    return path


def standin(folder, values):
    package = folder / "standin" / "domlay_model"
    package.mkdir(parents=True, exist_ok=True)
    (package / "__init__.py").write_text("")
    (package / "__main__.py").write_text(STANDIN)
    (package / "values.json").write_text(json.dumps(values))
    return package.parent


def run(folder, kit, cells, netlist, header="", model=None, options=()):
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(f"* header\n{header}\n")
    paths = [str(ROOT / "build" / "python")]
    if model is not None:
        paths.insert(0, str(standin(folder, model)))
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(paths), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_HEADER": str(header_path), "SIGNOFF_DIR": str(folder / "run")}
    return subprocess.run([sys.executable, str(SCRIPT), kit, *options, *cells], capture_output=True, text=True,
                          timeout=600, cwd=ROOT, env=environment)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
        else:
            assert "=" not in line, line
    return found


def readable(result, cell, what):
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"{cell} {what}"))
    return float(re.search(r": (\S+) ", line)[1])


def modelled(result, cell, what):
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"{cell} {what}"))
    return float(re.search(r", (\S+) \w+ in the model", line)[1])


def as_signoff_gives(kit, cell):
    lines = []
    for line in built(kit, f"{cell}.extracted.spice").read_text().splitlines():
        words = line.split()
        lines.append("X" + line if words and words[0][0] in "Ll" and set(words) & {"inductor", "inductor3"} else line)
    return "\n".join(lines) + "\n"


def inductors():
    return f'.include "{ROOT / "benches" / "sg13g2_inductors.spice"}"'


# By hand for coil_1x1 of SKY130 (W 2 um), from its record. P's metal5 centre
# line is 79.82 um of straight segments (two risers of 6.91 um, two bottom
# pieces of 6.90 um, two sides of 17.40 um and two top halves of 8.70 um)
# at W, and four diagonals of 12.3 um x sqrt 2 at their width of
# 2.001112 um. Its markers hold 60.68 um at W. The metal4 tails are 4.71 um
# each, and the marked section at P1 is one square. S has 77.38 um of
# straight metal5, diagonals of 14.405 um x sqrt 2 and 65.44 um marked, and
# the same tails. Each winding has two landings of one via4 cut. The table
# gives 29 and 47 mohm a square and 380 mohm a cut.
def test_sky130_remainder_of_the_smallest_coil_by_hand():
    values = coil_bench.table(built("sky130", "rules.json"))
    assert values == {"coil.winding_sheet_mohm": 29, "coil.underpass_sheet_mohm": 47, "coil.via_cut_mohm": 380}
    tails = (2 * 4.71 / 2 - 1) * 0.047
    p = (79.82 / 2 + 4 * 12.3 * math.sqrt(2) / 2.001112 - 60.68 / 2) * 0.029 + tails + 2 * 0.380
    s = (77.38 / 2 + 4 * 14.405 * math.sqrt(2) / 2.001112 - 65.44 / 2) * 0.029 + tails + 2 * 0.380
    record = coil_bench.read_record(built("sky130", "coil_1x1.json"))
    count = coil_bench.cut_counter(record, built("sky130", "coil_1x1.gds"))
    assert [count(via["pad"]) for via in record["vias"]] == [1, 1, 1, 1]
    found = coil_bench.remainders(record, values, count)
    assert found == pytest.approx({"P1": p, "S1": s}, abs=1e-4)
    assert p == pytest.approx(2.2202, abs=1e-4) and s == pytest.approx(2.2884, abs=1e-4)


# The junction's landing counts for A, and B and the tap start after it.
# With two cuts in that landing alone, A loses half a cut and nothing else
# changes.
def test_sky130_tcoil_remainder_puts_the_junction_landing_on_a():
    values = coil_bench.table(built("sky130", "rules.json"))
    record = coil_bench.read_record(built("sky130", "tcoil_2x2.json"))

    def junction(pad):
        return pad[0] <= 1800 <= pad[2] and pad[1] <= 40400 <= pad[3]

    one = coil_bench.remainders(record, values, lambda pad: 1)
    two = coil_bench.remainders(record, values, lambda pad: 2 if junction(pad) else 1)
    assert set(one) == {"A", "B", "CT"}
    assert one["A"] - two["A"] == pytest.approx(0.190, abs=1e-9)
    assert (one["B"], one["CT"]) == (two["B"], two["CT"])
    # the tap: 3.31 um of metal4 and 4.71 um of metal5 at W 2 um, and one landing
    assert one["CT"] == pytest.approx(3.31 / 2 * 0.047 + 4.71 / 2 * 0.029 + 0.380, abs=1e-6)


# R by hand: P is 1.5 + 2.5 ohm and S 3 + 1 ohm in the made-up netlist, plus
# the remainders of the test above. C to the substrate: 1 + 2 + 4 + 8 + 16
# fF, the last two on floating bodies. C between: 32 fF between the chains,
# 64 fF between the bodies and 256 fF between P's metal4 body and S1. The
# 128 fF within P counts for neither.
def test_made_up_netlist_gives_the_hand_values(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    p, s = 4 + 2.220239, 4 + 2.288403
    substrate, between = 31e-15, 352e-15
    model = {"coil_1x1": {"resistance_ohm": {"P1-P2": p * 1.1005, "S1-S2": s * 0.95},
                          "magic_capacitance_f": {"substrate": substrate * 1.2505, "between": between * 0.5}}}
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, model=model)
    found = figures(result)
    assert readable(result, "coil_1x1", "P1-P2") == pytest.approx(p, abs=1e-3)
    assert readable(result, "coil_1x1", "S1-S2") == pytest.approx(s, abs=1e-3)
    assert readable(result, "coil_1x1", "capacitance to the substrate") == pytest.approx(31, abs=1e-3)
    assert readable(result, "coil_1x1", "capacitance between") == pytest.approx(352, abs=1e-3)
    assert found["rdc_err_pct"] == pytest.approx([10.05, 5.0], abs=1e-3)
    assert found["cap_err_pct"] == pytest.approx([25.05, 50.0], abs=1e-3)
    assert found["rdc_err_pct"][0] > 10 and found["cap_err_pct"][0] > 25


@pytest.mark.parametrize("cell", ["tcoil_2x2", "coil_2x2"])
def test_sg13g2_resistance_is_the_sum_of_the_netlists_resistors(cell, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(as_signoff_gives("sg13g2", cell))
    ohms = {words[1]: float(words[3]) for words in (line.split() for line in netlist.read_text().splitlines())
            if words and words[0].startswith("Rcoil_")}
    # one 1 mohm stand-in half of the kit's inductor in each path
    if cell.startswith("tcoil"):
        pairs = {"A-CT": ohms["A"] + ohms["CT"] + 1e-3, "CT-B": ohms["CT"] + ohms["B"] + 1e-3}
        farads = {"substrate": 1e-14}
    else:
        pairs = {"P1-P2": ohms["P1"] + ohms["P2"] + 1e-3, "S1-S2": ohms["S1"] + ohms["S2"] + 1e-3}
        farads = {"substrate": 1e-14, "between": 1e-14}
    model = {cell: {"resistance_ohm": pairs, "magic_capacitance_f": farads}}
    found = figures(run(tmp_path, "sg13g2", [cell], netlist, inductors(), model))
    assert len(found["rdc_err_pct"]) == 2
    assert max(found["rdc_err_pct"]) < 1e-4


def test_sg13g2_capacitance_is_the_sum_of_the_netlists_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(as_signoff_gives("sg13g2", "coil_2x2"))
    substrate = between = 0.0
    for words in (line.split() for line in netlist.read_text().splitlines()):
        if words and words[0].startswith("C"):
            windings = {node[0] for node in words[1:3] if node != "sub"}
            if "sub" in words[1:3]:
                substrate += float(words[3])
            elif windings == {"P", "S"}:
                between += float(words[3])
    model = {"coil_2x2": {"resistance_ohm": {"P1-P2": 6.0, "S1-S2": 6.0},
                          "magic_capacitance_f": {"substrate": substrate, "between": between}}}
    found = figures(run(tmp_path, "sg13g2", ["coil_2x2"], netlist, inductors(), model))
    assert substrate > 0 and between > 0
    assert max(found["cap_err_pct"]) < 1e-3


# A copy of the domlay folder reads its own rule table, in which one
# capacitance value is doubled.
def planted_table(folder, key):
    shutil.copytree(ROOT / "domlay", folder / "domlay", ignore=shutil.ignore_patterns("__pycache__"))
    rules = folder / "domlay" / "rules" / "sg13g2.tcl"
    text, count = re.subn(rf"(?m)^key {re.escape(key)} (\S+)",
                          lambda match: f"key {key} {2 * float(match[1]):g}", rules.read_text())
    assert count == 1
    rules.write_text(text)
    done = subprocess.run(["tclsh", str(folder / "domlay" / "build.tcl"), "table", "sg13g2", str(folder / "table")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return ["--rules", str(folder / "table" / "rules.json")]


# With the winding layer's sidewall doubled, the model builder gives the
# capacitance between the windings of coil_2x2 at least half as much again.
def test_planted_factor_of_two_in_a_capacitance_value_fails(tmp_path):
    options = planted_table(tmp_path, "coil.winding_sidewall_af")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(as_signoff_gives("sg13g2", "coil_2x2"))
    own = run(tmp_path / "own", "sg13g2", ["coil_2x2"], netlist, inductors())
    planted = run(tmp_path / "planted", "sg13g2", ["coil_2x2"], netlist, inductors(), options=options)
    found = figures(planted)
    assert len(found["cap_err_pct"]) == 2
    assert found["cap_err_pct"][1] > 25
    assert modelled(planted, "coil_2x2", "capacitance between") >= 1.5 * modelled(own, "coil_2x2", "capacitance between")


# The same with the winding layer's fringe doubled, on a coil whose
# capacitance to the substrate meets coil_cap with the table as it is.
def test_planted_factor_of_two_in_the_fringe_fails_a_figure_that_passed(tmp_path):
    options = planted_table(tmp_path, "coil.winding_fringe_af_um")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(as_signoff_gives("sg13g2", "tcoil_1x1"))
    own = figures(run(tmp_path / "own", "sg13g2", ["tcoil_1x1"], netlist, inductors()))
    planted = figures(run(tmp_path / "planted", "sg13g2", ["tcoil_1x1"], netlist, inductors(), options=options))
    assert own["cap_err_pct"][0] <= 25 < planted["cap_err_pct"][0]


# coil_1x1 of SKY130 with one of its built files replaced, or left out where
# content is None
def run_with_file(tmp_path, replaced, content):
    build = tmp_path / "build"
    build.mkdir()
    for name in ("coil_1x1.json", "coil_1x1.gds", "rules.json"):
        if name != replaced:
            shutil.copy(built("sky130", name), build / name)
    if content is not None:
        (build / replaced).write_bytes(content)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    return run(tmp_path, "sky130", ["coil_1x1"], netlist, model={}, options=["--build", str(build)])


def run_with_record(tmp_path, text):
    return run_with_file(tmp_path, "coil_1x1.json", text.encode() if text else None)


def test_missing_netlist_cannot_run(tmp_path):
    result = run(tmp_path, "sky130", ["coil_1x1"], tmp_path / "none.spice", model={})
    assert unusable(result) and "no file" in result.stderr


def test_missing_header_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "build" / "python"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, str(SCRIPT), "sky130", "coil_1x1"], capture_output=True, text=True,
                            timeout=600, cwd=ROOT, env=environment)
    assert unusable(result) and "no file" in result.stderr


@pytest.mark.parametrize("text", ["", "{\"cell\": ", "[]", "{\"cell\": \"coil_1x1\", \"mode\": \"transformer\"}"])
def test_missing_or_garbled_record_cannot_run(text, tmp_path):
    result = run_with_record(tmp_path, text)
    assert unusable(result) and "geometry record" in result.stderr


@pytest.mark.parametrize("content", [None, b"not a GDS file"])
def test_missing_or_garbled_gds_cannot_run(content, tmp_path):
    result = run_with_file(tmp_path, "coil_1x1.gds", content)
    assert unusable(result) and "coil_1x1.gds" in result.stderr


def test_record_segment_without_a_width_cannot_run(tmp_path):
    record = json.loads(built("sky130", "coil_1x1.json").read_text())
    del record["segments"][3]["width_nm"]
    result = run_with_record(tmp_path, json.dumps(record))
    assert unusable(result) and "is garbled" in result.stderr and "width_nm" in result.stderr


def test_netlist_without_a_listed_coil_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    result = run(tmp_path, "sky130", ["coil_1x1", "coil_2x2"], netlist, model={})
    assert unusable(result) and "no .subckt coil_2x2" in result.stderr


@pytest.mark.parametrize("line", ["C6 p_mid s_mid", "C6 p_mid s_mid 32q", "C6 p_mid s_mid c=32f", "C6 p_mid s_mid -32f"])
def test_garbled_capacitor_line_cannot_run(line, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP.replace("C6 p_mid s_mid 32f", line))
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, model={})
    assert unusable(result) and "capacitor line" in result.stderr


@pytest.mark.parametrize("node", ["net_99_99_m5", "net_20_n8_285_m4", "loose"])
def test_unassigned_node_cannot_run(node, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP.replace(".ends", f"C10 {node} untied_substrate 1f\n.ends"))
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, model={})
    assert unusable(result) and f"the node {node} is joined to no port" in result.stderr


# The record's marker R9 of S is moved onto the corner of R3 of P.
def test_node_of_two_windings_cannot_run(tmp_path):
    record = json.loads(built("sky130", "coil_1x1.json").read_text())
    moved = next(resistor for resistor in record["resistors"] if resistor["name"] == "R9")
    moved["box"] = [20000, -8285, 22000, 8285]
    result = run_with_record(tmp_path, json.dumps(record))
    assert unusable(result) and "net_20_n8_285_m5 is the body of sides of P and S" in result.stderr


def test_windings_joined_by_a_resistor_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP.replace(".ends", "R5 p_mid s_mid 1\n.ends"))
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, model={})
    assert unusable(result) and "joined" in result.stderr


def test_open_winding_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP.replace("R2 p_mid P2 2.5\n", ""))
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, model={})
    assert unusable(result) and "the ports P1 P2 are not joined" in result.stderr


def test_failing_ngspice_run_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, f'.include "{tmp_path / "none.spice"}"', model={})
    assert unusable(result) and "ngspice failed" in result.stderr


def test_failing_model_builder_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, model={})
    assert unusable(result) and "the model builder failed on coil_1x1" in result.stderr


def test_model_without_a_figure_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    model = {"coil_1x1": {"resistance_ohm": {"P1-P2": 6.0, "S1-S2": 6.0}, "magic_capacitance_f": {"substrate": 3e-14}}}
    result = run(tmp_path, "sky130", ["coil_1x1"], netlist, model=model)
    assert unusable(result) and "lacks a figure" in result.stderr


def test_wrong_kit_cannot_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MADE_UP)
    result = run(tmp_path, "nokit", ["coil_1x1"], netlist, model={})
    assert unusable(result) and "no kit nokit" in result.stderr
