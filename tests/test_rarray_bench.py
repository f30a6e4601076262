import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, accepted

DECK = ROOT / "benches" / "rarray.sp"
STANDIN = ROOT / "tests" / "cases" / "rarray_standin.sp"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def run(deck_lines, tmp_path, name="deck.sp"):
    assert shutil.which("ngspice"), "ngspice is not installed"
    path = tmp_path / name
    path.write_text("\n".join(deck_lines) + "\n")
    return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)


def figures(tmp_path, standin=STANDIN):
    lines = DECK.read_text().splitlines()
    result = run([lines[0], f".include {standin}"] + lines[1:], tmp_path)
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return result, found


def changed_standin(tmp_path, old, new):
    text = STANDIN.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / "standin.sp"
    path.write_text(text.replace(old, new))
    return path


def test_ratio_errors_against_hand_calculation(tmp_path):
    # hand calculation in the stand-in's header: +0.5 %, +0.25 % and -0.4 %
    result, values = figures(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["ratio_err_pct"] == pytest.approx([0.5, 0.25, 0.4], abs=1e-4)
    assert values["square_dev_pct"] == pytest.approx([0.5], abs=1e-4)
    assert values["series_dev_pct"] == pytest.approx([0.25], abs=1e-4)
    assert values["parallel_dev_pct"] == pytest.approx([-0.4], abs=1e-4)
    assert values["ratio_dev_pct"] == pytest.approx([0.5], abs=1e-4)


# The mismatch figure is the signed deviation of the largest magnitude, here
# the parallel array's -0.8 % ((992 / 4) / 250 - 1) and then the series
# array's +0.6 % (4024 / 4000 - 1).
@pytest.mark.parametrize("old,new,worst", [("T1 B 996", "T1 B 992", -0.8), ("1002.5", "1006", 0.6)])
def test_mismatch_figure_takes_the_largest_deviation(tmp_path, old, new, worst):
    result, values = figures(tmp_path, changed_standin(tmp_path, old, new))
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["ratio_dev_pct"] == pytest.approx([worst], abs=1e-4)


def test_exchanged_tap_and_end_are_far_off(tmp_path):
    # With T1 and B exchanged the current leaves through the first group, and
    # the second hangs from ground with no current through it.
    standin = changed_standin(tmp_path, ".subckt rarray_1x4 A T1 B SUB", ".subckt rarray_1x4 A B T1 SUB")
    result, values = figures(tmp_path, standin)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["series_dev_pct"] == pytest.approx([-100], abs=1e-3)
    assert values["ratio_dev_pct"] == pytest.approx([-100], abs=1e-3)


def test_missing_array_gives_no_figures(tmp_path):
    text = STANDIN.read_text()
    start = text.index(".subckt rarray_1x4")
    end = text.index(".ends rarray_1x4") + len(".ends rarray_1x4")
    path = tmp_path / "standin.sp"
    path.write_text(text[:start] + text[end:])
    result, values = figures(tmp_path, path)
    assert "ratio_err_pct" not in values and "ratio_dev_pct" not in values


def test_garbled_standin_gives_no_figures(tmp_path):
    path = tmp_path / "standin.sp"
    path.write_text(STANDIN.read_text().replace("r1 A T1 1000", "r1 A T1 one kohm"))
    result, values = figures(tmp_path, path)
    assert "ratio_dev_pct" not in values


# The gallery unit of each kit simulated with the kit's typical models
# against the sheet and end resistance of its rule table: R = sheet l / w
# plus c0 + c1 / w + c2 / w2 for both ends, where rppd's model adds 12 nm to
# the width that the hand calculation leaves out (1.2 % at 1 um).
KIT_MODELS = {
    "sky130": lambda root: ([], [f".lib {root / 'sky130A/libs.tech/ngspice/sky130.lib.spice'} tt"],
                            [root / "sky130A/libs.tech/ngspice/sky130.lib.spice"]),
    "sg13g2": lambda root: ([f"pre_osdi {root / 'ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'}"],
                            [f".lib {root / 'ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib'} res_typ"],
                            [root / "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi",
                             root / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"]),
}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_gallery_unit_against_sheet_and_end_resistance(tcl, rule_tables, tmp_path, kit):
    controls, libraries, files = KIT_MODELS[kit](PDK_ROOT)
    for path in files:
        assert path.exists(), f"no kit model {path} under PDK_ROOT={PDK_ROOT}"
    result = tcl(f"""domlay::use {kit}
foreach entry [domlay::gallery {kit}] {{
    lassign $entry name generator parameters
    if {{$name eq "rarray_1x1"}} {{
        set unit [dict merge $parameters {{groups {{1}} dummies 0}}]
        puts [dict get $unit w]
        puts [dict get $unit l]
        puts -nonewline [domlay::resarray::netlist unit $unit]
    }}
}}""")
    accepted(result)
    w, l, *subcircuit = result.stdout.splitlines()
    w, l = float(w), float(l)
    rules = json.loads(rule_tables[kit].read_text())
    sheet = int(rules["res.pplus.sheet_mohm"]) / 1000
    c0, c1, c2 = (int(value) / 1000 for value in rules["res.pplus.end_mohm"].split())
    hand = sheet * l / w + c0 + c1 / w + c2 / w ** 2
    deck = ["gallery unit resistance", *subcircuit, *libraries, "i1 0 a 10u", "x1 a 0 0 unit",
            ".control", *controls, "op", "let r = v(a) / 10u", 'echo "r_ohm = $&r"', ".endc", ".end"]
    result = run(deck, tmp_path)
    found = re.findall(r"^r_ohm = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    assert float(found[0]) == pytest.approx(hand, rel=0.02)
