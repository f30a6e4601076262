import os
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, run_tcl, accepted

DECK = ROOT / "benches" / "carray.sp"
STANDIN = ROOT / "tests" / "cases" / "carray_standin.sp"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# The model files that signoff's header gives at the typical corner.
SKY130 = "sky130A/libs.tech/combined"
MODELS = {
    "sky130": [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
               ".param process_mc_factor=1", ".param mismatch_factor=1"]
    + [f".include {PDK_ROOT / SKY130 / name}" for name in (
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
        "continuous/models_capacitors.spice", "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice")],
    "sg13g2": [f".lib {PDK_ROOT / 'ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib'} cap_typ"],
}
VDD = {"sky130": 1.8, "sg13g2": 1.2}


def run(tmp_path, header, expect_success=True):
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = DECK.read_text().splitlines()
    path = tmp_path / "carray.sp"
    path.write_text("\n".join([lines[0], *header] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    if expect_success:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def figures(result):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def standin(tmp_path, text=None):
    path = tmp_path / "standin.sp"
    path.write_text(text if text is not None else STANDIN.read_text())
    return [".param vdd=1.8", f".include {path}"]


def test_ratio_errors_against_hand_calculation(tmp_path):
    # hand calculation: 1.2048 / 1.2 / 1 - 1 = +0.4 %, 1.1964 / 0.6 / 2 - 1 = -0.3 %
    values = figures(run(tmp_path, standin(tmp_path)))
    assert values["ratio_err_pct"] == [pytest.approx(0.4, abs=1e-4), pytest.approx(0.3, abs=1e-4)]
    assert values["carray_1x1_dev_pct"] == [pytest.approx(0.4, abs=1e-4)]
    assert values["carray_1x2_dev_pct"] == [pytest.approx(-0.3, abs=1e-4)]


def test_group_capacitance_is_the_bottom_plate_charge(tmp_path):
    # the 60 fF and 30 fF from top plates to SUB are left out
    values = figures(run(tmp_path, standin(tmp_path)))
    assert values["carray_1x1_c1_ff"] == [pytest.approx(1200, abs=1e-3)]
    assert values["carray_1x1_c2_ff"] == [pytest.approx(1204.8, abs=1e-3)]
    assert values["carray_1x2_c1_ff"] == [pytest.approx(600, abs=1e-3)]
    assert values["carray_1x2_c2_ff"] == [pytest.approx(1196.4, abs=1e-3)]


def test_deviation_is_the_larger_in_both_orders(tmp_path):
    values = figures(run(tmp_path, standin(tmp_path)))
    assert values["ratio_dev_pct"] == [pytest.approx(0.4, abs=1e-4)]
    # 1.2012 / 1.2 - 1 = +0.1 %, 1.1928 / 1.2 - 1 = -0.6 %
    text = STANDIN.read_text().replace("1.2048p", "1.2012p").replace("1.1964p", "1.1928p")
    values = figures(run(tmp_path, standin(tmp_path, text)))
    assert values["ratio_dev_pct"] == [pytest.approx(-0.6, abs=1e-4)]
    assert values["ratio_err_pct"] == [pytest.approx(0.1, abs=1e-4), pytest.approx(0.6, abs=1e-4)]


def edited(tmp_path, old, new):
    text = DECK.read_text()
    assert old in text
    lines = text.replace(old, new).splitlines()
    path = tmp_path / "edited.sp"
    path.write_text("\n".join([lines[0], *standin(tmp_path)] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result)


def test_the_top_plate_current_would_count_the_parasitic(tmp_path):
    # read at the driven top plate, group 2 of carray_1x1 takes its 60 fF to
    # SUB: 1.2648 / 1.2 - 1 = +5.4 % instead of +0.4 %
    values = edited(tmp_path, "imag(i(vbottom2_one))", "-imag(i(vtop2_one))")
    assert values["carray_1x1_dev_pct"] == [pytest.approx(5.4, abs=1e-4)]


def test_ports_taken_in_another_order_change_the_figures(tmp_path):
    # TOP1 TOP2 BOTTOM1 BOTTOM2 would read no capacitance at all
    values = edited(tmp_path, "xone top1_one bottom1_one top2_one bottom2_one 0",
                    "xone top1_one top2_one bottom1_one bottom2_one 0")
    assert values["carray_1x1_c1_ff"] == [pytest.approx(0, abs=1e-6)]


def test_a_missing_drawn_ratio_is_a_factor_of_two(tmp_path):
    values = edited(tmp_path, "ac1.first_two / 2 - 1", "ac1.first_two / 1 - 1")
    assert values["carray_1x2_dev_pct"] == [pytest.approx(99.4, abs=1e-4)]


def test_missing_array_fails(tmp_path):
    text = STANDIN.read_text()
    result = run(tmp_path, standin(tmp_path, text[:text.index(".subckt carray_1x2")]), expect_success=False)
    assert result.returncode != 0
    assert "ratio_err_pct" not in result.stdout


def test_garbled_array_fails(tmp_path):
    text = STANDIN.read_text().replace("c1 TOP1 BOTTOM1 600f", "c1 TOP1 BOTTOM1 six")
    result = run(tmp_path, standin(tmp_path, text), expect_success=False)
    assert result.returncode != 0 or "ratio_err_pct" not in result.stdout


# Unit capacitance of each kit's gallery unit from the model. sky130's
# model is 2.0 fF/um2 over the drawn area grown by 0.15 um in w and l,
# SG13G2's 1.5 fF/um2 of area and 0.04 fF/um of perimeter.
@pytest.mark.parametrize("kit,expected", [("sky130", 2.0 * 12.15 * 12.15),
                                          ("sg13g2", 1.5 * 14 * 14 + 0.04 * 2 * (14 + 14))])
def test_gallery_unit_against_the_model(tmp_path, kit, expected):
    for line in MODELS[kit]:
        if line.startswith((".include", ".lib")):
            assert pathlib.Path(line.split()[1]).is_file(), f"no kit model {line.split()[1]} under PDK_ROOT"
    result = run_tcl(f"""set channel [open {tmp_path / 'cells.spice'} w]
domlay::use {kit}
foreach entry [domlay::gallery {kit}] {{
    lassign $entry name generator parameters
    if {{$name in {{carray_1x1 carray_1x2}}}} {{
        puts -nonewline $channel [domlay::${{generator}}::netlist $name $parameters]
    }}
}}
close $channel""")
    accepted(result)
    header = MODELS[kit] + [f".param vdd={VDD[kit]}", f".include {tmp_path / 'cells.spice'}"]
    values = figures(run(tmp_path, header))
    assert values["carray_1x1_c1_ff"][0] / 4 == pytest.approx(expected, rel=0.02, abs=0)
    assert values["carray_1x2_c1_ff"][0] / 2 == pytest.approx(expected, rel=0.02, abs=0)
    assert values["ratio_err_pct"] == [pytest.approx(0, abs=1e-6)] * 2
