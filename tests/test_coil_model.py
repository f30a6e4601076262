import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from domlay_model import builder, electrical, greenhouse, neumann, record, section
from test_neumann import section_integral

CASES = ROOT / "tests" / "cases" / "model"
KITS = ["sky130", "sg13g2"]
MU0 = 4e-7 * math.pi


@pytest.fixture(scope="module")
def tables(rule_tables):
    return rule_tables


def bar(x0, y0, x1, y1, width=2e-6, thickness=3e-6, height=0.0):
    return np.array([[x0, y0, height, x1, y1, height, width, thickness]])


def octagon(apothem, width=2e-6, thickness=3e-6, height=0.0, turn=1):
    radius = apothem / math.cos(math.pi / 8)
    corners = [(radius * math.cos(math.pi / 8 + k * math.pi / 4), radius * math.sin(math.pi / 8 + k * math.pi / 4)) for k in range(8)]
    rows = [[*corners[k], height, *corners[(k + 1) % 8], height, width, thickness] for k in range(8)]
    bars = np.array(rows)
    return bars if turn > 0 else builder.reversed_bars(bars)


# For l >> w + t the self-inductance of a rectangular bar is
#   L = (mu0 l / 2 pi) [ln(2l / (w + t)) + 0.5 + 0.2235 (w + t) / l].
# With l = 100 um, w = 2 um, t = 3 um
#   L = 2e-7 H/m * 100e-6 m * (ln 40 + 0.5 + 0.011175) = 2e-11 H * 4.200054 = 84.0011 pH.
# Grover's bar formula with 0.50049 and (w + t) / 3l, which the sum took
# before, gives 84.12 pH.
def test_straight_bar_by_hand():
    assert greenhouse.inductance(bar(0, 0, 100e-6, 0)) == pytest.approx(84.0011e-12, rel=1e-4, abs=0)


# The short bars of tcoil_1x1 on SG13G2, its tap column, the wide SKY130
# landing and a long thin bar, against the integral over the section.
@pytest.mark.parametrize("length, width, thickness", [(3.76, 2, 3), (11.5, 2, 3), (5.3, 2, 1.9), (1.5575, 10.75, 10.755),
                                                       (1000, 1, 1.26)])
def test_bar_against_the_section_integral(length, width, thickness):
    found = greenhouse.self_inductance(length * 1e-6, width * 1e-6, thickness * 1e-6)
    assert found == pytest.approx(section_integral(length, width, thickness), rel=1e-6, abs=0)


def test_bar_cut_in_two_keeps_its_inductance():
    whole = greenhouse.inductance(bar(0, 0, 100e-6, 0))
    halves = greenhouse.inductance(np.vstack([bar(0, 0, 40e-6, 0), bar(40e-6, 0, 100e-6, 0)]))
    assert halves == pytest.approx(whole, rel=0.005, abs=0)


def test_octagonal_ring_against_a_circular_loop():
    # An octagon of apothem 50 um has a perimeter of 16 * 50 * tan(22.5 deg) = 331.37 um,
    # that of a circle of radius R = 52.74 um. A loop of that radius, with the bar's
    # geometric mean distance 0.2235 (w + t) = 1.1175 um for its wire, has
    # L = mu0 R [ln(8 R / 1.1175 um) - 2] = 6.6276e-11 * [5.9334 - 2] = 260.7 pH.
    # A polygon of the same perimeter lies a little below the circle.
    ring = greenhouse.inductance(octagon(50e-6))
    assert ring == pytest.approx(260.7e-12, rel=0.03, abs=0)
    assert ring < 260.7e-12


# Bars of 10 nm section, which the sum takes as filaments even where they
# meet at a corner.
@pytest.mark.parametrize("first, second", [
    (bar(0, 0, 50e-6, 0), bar(60e-6, 5e-6, 90e-6, 35e-6)),
    (bar(0, 0, 50e-6, 0), bar(10e-6, 20e-6, 40e-6, -10e-6, height=3e-6)),
    (bar(0, 0, 50e-6, 0), bar(-20e-6, 10e-6, 10e-6, 40e-6, height=5e-6)),
    (bar(0, 0, 50e-6, 0, 1e-8, 1e-8), bar(50e-6, 0, 80e-6, 30e-6, 1e-8, 1e-8)),
    (bar(0, 0, 50e-6, 0, 1e-8, 1e-8), bar(80e-6, 30e-6, 50e-6, 0, 1e-8, 1e-8)),
])
def test_inclined_pairs_against_a_midpoint_sum(first, second):
    count = 4000
    steps = (np.arange(count) + 0.5) / count
    points_a = first[0, :3] + np.outer(steps, first[0, 3:6] - first[0, :3])
    points_b = second[0, :3] + np.outer(steps, second[0, 3:6] - second[0, :3])
    along = np.dot(first[0, 3:6] - first[0, :3], second[0, 3:6] - second[0, :3]) / count ** 2
    distance = np.linalg.norm(points_a[:, None, :] - points_b[None, :, :], axis=2)
    expected = 1e-7 * along * np.sum(1 / distance)
    assert greenhouse.inductance(first, second) == pytest.approx(expected, rel=0.002, abs=0)


# Angled bars within NEAR section sizes of each other are summed as 3 by 3
# filaments. A corner of 2 by 3 um bars at 45 degrees takes 1.9 % less than
# the centre filaments, and a bar 6 um past the end of another (two sizes)
# is the edge of that treatment.
@pytest.mark.parametrize("first, second", [
    (bar(0, 0, 50e-6, 0), bar(50e-6, 0, 80e-6, 30e-6)),
    (bar(0, 0, 50e-6, 0), bar(80e-6, 30e-6, 50e-6, 0)),
    (bar(5.76e-6, -13.89e-6, 13.89e-6, -5.76e-6), bar(13.89e-6, -5.76e-6, 13.89e-6, 5.76e-6)),
    (bar(0, 0, 50e-6, 0), bar(10e-6, 20e-6, 40e-6, -10e-6, height=5.3e-6, thickness=2e-6)),
    (bar(0, 0, 50e-6, 0), bar(55.99e-6, 0, 85.99e-6, 30e-6)),
    (bar(0, 0, 50e-6, 0), bar(56.01e-6, 0, 86.01e-6, 30e-6)),
])
def test_angled_bars_against_neumann(first, second):
    assert greenhouse.inductance(first, second) == pytest.approx(neumann.mutual(first, second), rel=3e-3, abs=0)
    assert greenhouse.inductance(second, first) == pytest.approx(greenhouse.inductance(first, second), rel=1e-12, abs=0)


def test_perpendicular_bars_have_no_mutual_inductance():
    assert greenhouse.inductance(bar(0, 0, 50e-6, 0), bar(70e-6, -20e-6, 70e-6, 20e-6)) == pytest.approx(0, abs=1e-20)


def column(x, y, bottom, top, width=2e-6, thickness=1.9e-6):
    return np.array([[x, y, bottom, x, y, top, width, thickness]])


# The via column of tcoil_1x1's tap landing on SG13G2 rises from the middle
# of TopMetal1 at 7.43 um to the middle of TopMetal2 at 12.73 um, so
# l = 5.3 um, through a cut area of w = 2.0 by t = 1.9 um. The model takes
# the exact self-inductance of a bar, the integral over the section,
# 1.7795 pH. Grover's long-bar formula,
# (mu0 l / 2 pi) [ln(2l / (w + t)) + 0.50049 + (w + t) / 3l]
# = 2e-7 * 5.3e-6 * (0.999877 + 0.50049 + 0.245283) H = 1.8504 pH, holds for l >> w + t only.
def test_via_column_against_the_section_integral():
    assert greenhouse.inductance(column(0, 0, 7.43e-6, 12.73e-6)) == pytest.approx(1.7795e-12, rel=1e-4, abs=0)
    assert greenhouse.inductance(column(0, 0, 12.73e-6, 7.43e-6)) == pytest.approx(1.7795e-12, rel=1e-4, abs=0)


# Two columns 5.3 um tall with square sections of a = 2 um, at a centre
# distance d = 10 um and an angle theta = atan(8 / 6) to x. A square spreads
# equally along x and y, so the geometric mean distance of two of them is d
# to second order. The fourth order term of the mean of ln r is
# a^4 cos(4 theta) / 120 d^4, with cos(4 theta) = 2 (-0.28)^2 - 1 = -0.8432, and
#   g = 10 um * exp(-16 * 0.8432 / 1.2e6) = 10 um * exp(-1.1243e-5) = 9.999888 um
#   M = 2e-7 H/m [l asinh(l / g) - sqrt(l^2 + g^2) + g]
#     = 2e-7 H/m (5.3 * 0.507888 - 11.317586 + 9.999888) um = 2e-13 H * 1.374106 = 0.274821 pH.
def test_parallel_columns_against_the_filament_formula():
    first = column(0, 0, 7.43e-6, 12.73e-6, 2e-6, 2e-6)
    second = column(6e-6, 8e-6, 7.43e-6, 12.73e-6, 2e-6, 2e-6)
    assert greenhouse.inductance(first, second) == pytest.approx(0.274821e-12, rel=1e-6, abs=0)
    assert greenhouse.inductance(first, second[:, [0, 1, 5, 3, 4, 2, 6, 7]]) == pytest.approx(-0.274821e-12, rel=1e-6, abs=0)


# A column that two paths share, as the T-coil's tap landing is, counts
# with its own inductance, negative where they pass it in opposite senses.
def test_shared_column_in_opposite_senses():
    up, down = column(0, 0, 7.43e-6, 12.73e-6), column(0, 0, 12.73e-6, 7.43e-6)
    own = greenhouse.inductance(up)
    assert greenhouse.inductance(up, up.copy()) == pytest.approx(own, rel=1e-12, abs=0)
    assert greenhouse.inductance(up, down) == pytest.approx(-own, rel=1e-12, abs=0)
    assert greenhouse.inductance(down, up) == pytest.approx(-own, rel=1e-12, abs=0)
    assert greenhouse.inductance(np.vstack([up, down])) == pytest.approx(0, abs=1e-24)


def test_columns_and_planar_bars_do_not_couple():
    assert greenhouse.inductance(bar(0, 0, 50e-6, 0), column(20e-6, 5e-6, 0, 5e-6)) == 0
    assert greenhouse.inductance(np.vstack([bar(0, 0, 50e-6, 0), column(20e-6, 5e-6, 0, 5e-6)])) == pytest.approx(
        greenhouse.inductance(bar(0, 0, 50e-6, 0)) + greenhouse.inductance(column(20e-6, 5e-6, 0, 5e-6)), rel=1e-12, abs=0)


def upright(bars):
    return bars[np.hypot(bars[:, 3] - bars[:, 0], bars[:, 4] - bars[:, 1]) == 0]


# tcoil_1x1 changes layer at the landings of A's port lead, of the junction,
# of the tap lead and of B's two ends. The tap lead's column is in both
# paths, rising in Lp and falling in Ls, and takes its own inductance off M.
def test_tcoil_columns(tables):
    values = record.table(tables["sg13g2"])
    found = record.load(ROOT / "build" / "sg13g2" / "tcoil_1x1.json")
    first, second = builder.paths(found, values)

    def columns(bars):
        return [(round(x * 1e6, 3), round(y * 1e6, 3), round(bottom * 1e6, 3), round(top * 1e6, 3), round(width * 1e6, 3),
                 round(thickness * 1e6, 3)) for x, y, bottom, _, _, top, width, thickness in upright(bars)]
    assert columns(first) == [(2.0, -25.84, 7.43, 12.73, 2.0, 1.9), (-2.0, -21.89, 12.73, 7.43, 2.0, 2.0),
                              (-2.0, -25.84, 7.43, 12.73, 2.0, 1.9)]
    assert columns(second) == [(-2.0, -25.84, 12.73, 7.43, 2.0, 1.9), (6.0, -21.89, 7.43, 12.73, 2.0, 2.0),
                               (-6.0, -25.84, 12.73, 7.43, 2.0, 1.9)]
    planar = [bars[np.hypot(bars[:, 3] - bars[:, 0], bars[:, 4] - bars[:, 1]) > 0] for bars in (first, second)]
    model = builder.build(found, values)
    shared = greenhouse.inductance(upright(first)[2:], upright(second)[:1])
    assert shared == pytest.approx(-1.7795e-12, rel=1e-4, abs=0)
    assert model.m == pytest.approx(greenhouse.inductance(*planar) + greenhouse.inductance(upright(first), upright(second)),
                                    rel=1e-12, abs=0)


def test_coupling_sign_follows_the_current():
    lower, upper = octagon(50e-6), octagon(50e-6, height=5e-6)
    aiding = greenhouse.inductance(lower, upper)
    assert aiding > 0
    assert greenhouse.inductance(lower, octagon(50e-6, height=5e-6, turn=-1)) == pytest.approx(-aiding, rel=1e-9, abs=0)


def test_pair_case_by_hand(tables):
    model = builder.build(record.load(CASES / "pair.json"), record.table(tables["sky130"]))
    # P: 100 um of metal5 at 2 um (50 squares at 29 mohm), 10 um of metal4 (5 squares at
    # 47 mohm) and one via4 landing, whose 1760 nm cut area holds
    # floor((1760 - 2 * 190 + 800) / (800 + 800)) = 1 cut of 380 mohm.
    assert model.ports["P1-P2"] == pytest.approx(50 * 0.029 + 5 * 0.047 + 0.380, rel=1e-6, abs=0)
    assert model.ports["S1-S2"] == pytest.approx(50 * 0.029, rel=1e-6, abs=0)
    # The metal5 lines face each other at 1.6 um over 100 um. Each facing edge keeps
    # (2 / pi) atan(0.02 * 6.32 * 1.6) = 0.12704 of its fringe of 38.85 aF/um, and the
    # metal4 tail has 8.42 * 20 + 2 * 36.68 * 10 = 902.0 aF. Magic's share couples
    # them by the sidewall rule, 155 * 100 / (1.6 + 0.5) = 7381.0 aF, and the whole
    # model by the cross-section's 62.906 aF/um of tests/test_section.py.
    line = 6.32 * 200 + 38.85 * 100 * (1 + 2 / math.pi * math.atan(0.02 * 6.32 * 1.6))
    assert line == pytest.approx(1264 + 3885 + 493.56, abs=0.1)
    assert model.capacitance()["substrate"] == pytest.approx((2 * line + 902.0) * 1e-18, rel=1e-6, abs=0)
    assert model.magic_capacitance()["between"] == pytest.approx(155 * 100 / 2.1 * 1e-18, rel=1e-6, abs=0)
    assert model.capacitance()["between"] == pytest.approx(6290.6 * 1e-18, rel=1e-4, abs=0)
    assert model.total_capacitance("S") == pytest.approx((line + 6290.6) * 1e-18, rel=1e-4, abs=0)


def test_self_resonance_by_hand(tables):
    model = builder.build(record.load(CASES / "pair.json"), record.table(tables["sky130"]))
    inductance, capacitance = model.lp, model.total_capacitance("P")
    assert model.self_resonance()["P"] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=1e-6, abs=0)
    assert model.self_resonance()["P"] < model.self_resonance()["S"]


def test_t_networks_in_both_forms(tables):
    values = record.table(tables["sg13g2"])
    transformer = builder.build(record.load(ROOT / "build" / "sg13g2" / "coil_2x2.json"), values)
    assert transformer.t_network() == {"L1": transformer.lp - transformer.m, "L2": transformer.ls - transformer.m,
                                       "LM": transformer.m}
    tcoil = builder.build(record.load(ROOT / "build" / "sg13g2" / "tcoil_2x2.json"), values)
    assert tcoil.t_network() == {"L1": tcoil.lp + tcoil.m, "L2": tcoil.ls + tcoil.m, "centre": -tcoil.m}
    assert tcoil.m > 0


# The tap's lead and its via column are in both of the T-coil's paths, once
# in each sense, so they drop out of Lp + Ls + 2M, which is then the path
# from A to B alone, with the columns that path passes.
def test_tcoil_end_to_end_is_the_path_from_a_to_b(tables):
    values = record.table(tables["sg13g2"])
    found = record.load(ROOT / "build" / "sg13g2" / "tcoil_2x2.json")
    model = builder.build(found, values)
    path = builder.path_bars(found, found["chains"]["A"] + found["chains"]["B"], values)
    assert len(upright(path)) == 8
    assert model.summary()["end_to_end_h"] == pytest.approx(greenhouse.inductance(path), rel=1e-9, abs=0)


def test_subcircuit_holds_two_inductors_and_one_coupling(tables):
    model = builder.build(record.load(ROOT / "build" / "sky130" / "tcoil_2x2.json"), record.table(tables["sky130"]))
    lines = [line.split() for line in model.spice().splitlines() if line and line[0] not in "*."]
    assert [line[0][0] for line in lines] == ["L", "L", "K"]
    assert lines[0][1:3] == ["A", "CT"] and lines[1][1:3] == ["CT", "B"]
    assert float(lines[2][3]) == pytest.approx(model.k, rel=1e-5, abs=0)


def test_subcircuit_in_ngspice(tmp_path, tables):
    model = builder.build(record.load(ROOT / "build" / "sky130" / "coil_2x2.json"), record.table(tables["sky130"]))
    deck = tmp_path / "model.sp"
    deck.write_text(f"""model of coil_2x2 in ngspice
{model.spice()}
xcoil p1 0 s1 0 coil_2x2_model
iin 0 p1 dc 0 ac 1
rload s1 0 1e12
.control
ac lin 1 1e9 1e9
let lp = imag(v(p1)) / (2 * pi * 1e9)
let m = imag(v(s1)) / (2 * pi * 1e9)
print lp m
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith(("lp =", "m =")))
    assert float(found["lp"]) == pytest.approx(model.lp, rel=1e-4, abs=0)
    assert float(found["m"]) == pytest.approx(model.m, rel=1e-4, abs=0)


@pytest.mark.parametrize("kit", KITS)
def test_via_cuts_match_the_layout(kit, tables):
    import klayout.db as db
    values = record.table(tables[kit])
    for path in sorted((ROOT / "build" / kit).glob("*coil*.json")):
        found = record.load(path)
        layout = db.Layout()
        layout.read(str(path.with_suffix(".gds")))
        cell = layout.top_cells()[0]
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(*found["layers"]["via"]["gds"])))
        for via in found["vias"]:
            centre = ((via["pad"][0] + via["pad"][2]) / 2, (via["pad"][1] + via["pad"][3]) / 2)
            drawn = (cuts & db.Region(db.Box(*via["pad"]))).count()
            ohms = electrical.via_resistance(found, centre, values)
            assert values["coil.via_cut_mohm"] / 1000 / ohms == pytest.approx(drawn, rel=1e-6, abs=0), (path.name, via)


def model_of(tmp_path, tables, change, kit="sky130"):
    data = json.loads((CASES / "pair.json").read_text())
    change(data)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return subprocess.run([sys.executable, "-m", "domlay_model", "build", str(path), str(tables[kit])],
                          capture_output=True, text=True, timeout=60)


def refused(done, *words):
    assert done.returncode == 2, done.stdout
    assert "cannot run" in done.stderr
    for word in words:
        assert word in done.stderr, done.stderr
    return True


def test_missing_record_is_refused(tmp_path, tables):
    done = subprocess.run([sys.executable, "-m", "domlay_model", "build", str(tmp_path / "none.json"), str(tables["sky130"])],
                          capture_output=True, text=True, timeout=60)
    assert refused(done, "no geometry record")


def test_garbled_record_is_refused(tmp_path, tables):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "pair.json").read_text()[:200])
    done = subprocess.run([sys.executable, "-m", "domlay_model", "build", str(path), str(tables["sky130"])],
                          capture_output=True, text=True, timeout=60)
    assert refused(done, "not JSON")


def test_segment_of_zero_length_is_refused(tmp_path, tables):
    def change(data):
        data["segments"][2]["end"] = data["segments"][2]["start"]
    assert refused(model_of(tmp_path, tables, change), "zero length", "line.S")


def test_winding_that_does_not_close_is_refused(tmp_path, tables):
    def change(data):
        data["segments"][1]["start"] = [1000, 101005]
    assert refused(model_of(tmp_path, tables, change), "does not close", "line.P")


def test_winding_that_misses_its_port_is_refused(tmp_path, tables):
    def change(data):
        data["segments"][2]["end"] = [4600, 99000]
    assert refused(model_of(tmp_path, tables, change), "does not close", "S2")


def test_winding_that_just_reaches_its_port_is_taken(tmp_path, tables):
    def change(data):
        data["segments"][2]["end"] = [4600, 100000]
    assert model_of(tmp_path, tables, change).returncode == 0


# A cut area of 1180 nm holds one via4 cut with its 190 nm border, and one of
# 1175 nm none.
def test_landing_without_a_cut_is_refused(tmp_path, tables):
    def change(data):
        data["vias"][0]["cut"] = [120, 100120, 1295, 101880]
    assert refused(model_of(tmp_path, tables, change), "no via cut")


def test_landing_with_the_least_cut_area_is_taken(tmp_path, tables):
    def change(data):
        data["vias"][0]["cut"] = [120, 100120, 1300, 101880]
    assert model_of(tmp_path, tables, change).returncode == 0


def test_change_of_layer_outside_every_landing_is_refused(tmp_path, tables):
    def change(data):
        data["vias"][0]["pad"] = [0, 97000, 2000, 99000]
    assert refused(model_of(tmp_path, tables, change), "change of layer", "0 landings")


def test_rule_table_without_a_value_is_refused(tmp_path, tables):
    values = json.loads(tables["sky130"].read_text())
    del values["coil.winding_fringe_af_um"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))
    done = subprocess.run([sys.executable, "-m", "domlay_model", "build", str(CASES / "pair.json"), str(path)],
                          capture_output=True, text=True, timeout=60)
    assert refused(done, "coil.winding_fringe_af_um")


MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load lines
extract do local
ext2spice cthresh 0
extract all
ext2spice -o lines.spice
quit -noprompt
"""


def magic_capacitance(kit, folder, rules, polygons):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lines")
    for name, points, label, *layer in polygons:
        layer = layer[0] if layer else "winding"
        metal = layout.layer(*map(int, rules[f"coil.{layer}_gds"].split("/")))
        text = layout.layer(*map(int, rules[f"coil.{layer}_label_gds"].split("/")))
        cell.shapes(metal).insert(db.Polygon([db.Point(*point) for point in points]))
        cell.shapes(text).insert(db.Text(name, db.Trans(db.Vector(*label))))
    layout.write(str(folder / "lines.gds"))
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=folder / "lines.gds"))
    rcfile = {"sky130": "sky130A/libs.tech/magic/sky130A.magicrc", "sg13g2": "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"}[kit]
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/{rcfile}",
                    str(folder / "extract.tcl")], cwd=folder, capture_output=True, timeout=300, stdin=subprocess.DEVNULL)
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12}
    caps = [(words[1], words[2], float(words[3][:-1]) * scale[words[3][-1]])
            for words in map(str.split, (folder / "lines.spice").read_text().splitlines()) if words and words[0].startswith("C")]
    # Magic may leave a label on a 45-degree edge unattached, so nets go by the substrate's name
    grounds = {"VSUBS", "sub"}
    between = sum(farads for a, b, farads in caps if not {a, b} & grounds)
    return between, sum(farads for a, b, farads in caps if {a, b} & grounds)


# Two parallel lines are Manhattan, which Magic's extraction of sidewall
# coupling and fringe shielding handles, so the model and Magic must agree
# there. Magic also counts the fringe of the lines' 2 um end faces, which the
# model's bars leave out.
@pytest.mark.parametrize("kit", KITS)
def test_lines_against_magic(kit, tmp_path, tables):
    values = record.table(tables[kit])
    polygons = [(name, [(left, 0), (left + 2000, 0), (left + 2000, 100000), (left, 100000)], (left + 1000, 50000))
                for name, left in (("P", 0), ("S", 3600))]
    between, substrate = magic_capacitance(kit, tmp_path, json.loads(tables[kit].read_text()), polygons)
    model = builder.build(record.load(CASES / "lines.json"), values)
    ends = 4 * 2.0 * values["coil.winding_fringe_af_um"] * 1e-18
    assert model.magic_capacitance()["between"] == pytest.approx(between, rel=0.002, abs=0)
    assert model.magic_capacitance()["substrate"] + ends == pytest.approx(substrate, rel=0.002, abs=0)


def diagonal_record(tmp_path):
    data = json.loads((CASES / "lines.json").read_text())
    for segment, left in zip(data["segments"], (0, 5090)):
        segment.update(start=[left + 1415, 0], end=[left + 71415, 70000], width_nm=2001.112)
    for port, (x, y) in zip(data["ports"], ((1415, 0), (71415, 70000), (6505, 0), (76505, 70000))):
        port["box"] = [x - 1415, y - 1000, x + 1415, y + 1000]
    path = tmp_path / "diagonal.json"
    path.write_text(json.dumps(data))
    return record.load(path)


# The same two lines turned by 45 degrees, 2.001 um wide and 1.598 um apart
# across their run. Magic handles no sidewall coupling or fringe shielding on
# a 45-degree edge and extracts each line as if it were alone, which is the
# model's Magic share. Its 2.83 um end faces are horizontal.
@pytest.mark.parametrize("kit", KITS)
def test_diagonal_lines_against_magic(kit, tmp_path, tables):
    values = record.table(tables[kit])
    polygons = [(name, [(left, 0), (left + 2830, 0), (left + 72830, 70000), (left + 70000, 70000)], (left + 36415, 35000))
                for name, left in (("P", 0), ("S", 5090))]
    between, substrate = magic_capacitance(kit, tmp_path, json.loads(tables[kit].read_text()), polygons)
    model = builder.build(diagonal_record(tmp_path), values)
    ends = 4 * 2.83 * values["coil.winding_fringe_af_um"] * 1e-18
    assert between == 0
    assert model.magic_capacitance()["between"] == 0
    assert model.magic_capacitance()["substrate"] + ends == pytest.approx(substrate, rel=0.002, abs=0)
    assert model.capacitance()["between"] > 0


# The diagonal lines by hand on SKY130. Each runs L = 70 um x sqrt 2 = 98.995 um
# at 2.001112 um. Their centre lines lie 5.09 um / sqrt 2 = 3.599 um apart
# across the run and as far along it, so they face each other over
# L - 3.599 um = 95.396 um at a gap g = 3.599 um - 2.001112 um = 1.598 um. The
# whole model couples them there by the cross-section's 62.966 aF/um and
# leaves each facing edge (2 / pi) atan(0.02 * 6.32 g) of its fringe of
# 38.85 aF/um. The Magic share keeps both edges' whole fringe and no
# coupling, so the shares differ by exactly that pair's coupling and
# shielding.
def test_magic_share_of_the_diagonal_lines_by_hand(tmp_path, tables):
    model = builder.build(diagonal_record(tmp_path), record.table(tables["sky130"]))
    run, apart = 70 * math.sqrt(2), 5.09 / math.sqrt(2)
    facing, gap = run - apart, apart - 2.001112
    assert (run, facing, gap) == pytest.approx((98.995, 95.396, 1.598), abs=1e-3)
    per_um = section.coupling(2.001112, 2.001112, 1.26, gap, 6.0011 - 0.63, section.permittivity(6.32, 6.0011 - 0.63))
    coupling = per_um * facing
    shielding = 2 * 38.85 * facing * (1 - 2 / math.pi * math.atan(0.02 * 6.32 * gap))
    assert per_um == pytest.approx(62.966, abs=0.001)
    assert coupling == pytest.approx(6006.7, abs=0.1) and shielding == pytest.approx(6471.7, abs=0.1)
    line = 6.32 * run * 2.001112 + 2 * 38.85 * run
    assert model.magic_capacitance() == pytest.approx({"substrate": 2 * line * 1e-18, "between": 0}, rel=1e-9, abs=0)
    assert model.remainder_capacitance() == pytest.approx({"substrate": -shielding * 1e-18, "between": coupling * 1e-18},
                                                         rel=1e-6, abs=0)
    summary = model.summary()
    assert summary["capacitance_f"] == pytest.approx(
        {name: summary["magic_capacitance_f"][name] + summary["remainder_capacitance_f"][name] for name in ("substrate", "between")},
        rel=1e-12, abs=0)


CROSSING = [("P", [(-30000, -1000), (30000, -1000), (30000, 1000), (-30000, 1000)], (-15000, 0), "winding"),
            ("S", [(-1000, -30000), (1000, -30000), (1000, 30000), (-1000, 30000)], (0, -15000), "underpass")]


# A metal5 line 60 um long and 2 um wide over a metal4 line of the other
# winding, at a right angle, on SKY130 by hand. They couple by the 4 um2 of
# overlap at 68.33 aF/um2, and by the fringe of each line's two edges onto
# the other line beyond them, 82.82 aF/um from metal5 and 46.98 aF/um from
# metal4 over the 2 um of the other line's width, spread as Magic spreads it
# to its 8 um halo, (2 / pi) atan(0.02 * 68.33 * 8) = 0.94193. The metal5
# line loses the overlap's area capacitance and, over those 2 um of each
# edge, (2 / pi) atan(0.02 * 6.32 * 8) = 0.50354 of its fringe.
def test_crossing_by_hand(tables):
    model = builder.build(record.load(CASES / "crossing.json"), record.table(tables["sky130"]))
    spread, shielded = 2 / math.pi * math.atan(0.02 * 68.33 * 8), 2 / math.pi * math.atan(0.02 * 6.32 * 8)
    assert (spread, shielded) == pytest.approx((0.94193, 0.50354), abs=1e-5)
    between = 68.33 * 4 + 2 * 2 * (82.82 + 46.98) * spread
    upper = 6.32 * (120 - 4) + 38.85 * (120 - 2 * 2 * shielded)
    lower = 8.42 * 120 + 36.68 * 120
    assert between == pytest.approx(762.37, abs=0.01)
    assert model.capacitance() == pytest.approx({"substrate": (upper + lower) * 1e-18, "between": between * 1e-18},
                                                rel=1e-9, abs=0)
    assert model.magic_capacitance() == model.capacitance()


# The same crossing against Magic, which also counts the four 2 um end faces.
@pytest.mark.parametrize("kit", KITS)
def test_crossing_against_magic(kit, tmp_path, tables):
    values = record.table(tables[kit])
    between, substrate = magic_capacitance(kit, tmp_path, json.loads(tables[kit].read_text()), CROSSING)
    model = builder.build(record.load(CASES / "crossing.json"), values)
    ends = 2 * 2.0 * (values["coil.winding_fringe_af_um"] + values["coil.underpass_fringe_af_um"]) * 1e-18
    assert model.magic_capacitance()["between"] == pytest.approx(between, rel=0.002, abs=0)
    assert model.magic_capacitance()["substrate"] + ends == pytest.approx(substrate, rel=0.002, abs=0)


# Two lines 2 um wide and 1.6 um apart that turn by 45 degrees together, as
# two rings of an octagon do at a corner. The drawn corners are mitred, so
# the outer line's inner edge and the inner line's outer edge run past the
# centre lines' corners, and Magic couples the two horizontal edges over the
# shorter of them, 40.414 um, not over the centre lines' common 40 um. Magic
# also counts the fringe of the four 2 um end faces. The capacitance to the
# substrate agrees within 0.3 %.
@pytest.mark.parametrize("kit", KITS)
def test_bend_against_magic(kit, tmp_path, tables):
    import klayout.db as db
    values = record.table(tables[kit])
    data = json.loads((CASES / "bend.json").read_text())
    polygons = []
    for name in ("P", "S"):
        points = [data["segments"][0 if name == "P" else 2]["start"]] + [segment["end"] for segment in data["segments"] if segment["winding"] == name]
        outline = db.Path([db.Point(*point) for point in points], 2000).polygon()
        polygons.append((name, [(point.x, point.y) for point in outline.each_point_hull()], (points[0][0] + 20000, points[0][1])))
    between, substrate = magic_capacitance(kit, tmp_path, json.loads(tables[kit].read_text()), polygons)
    model = builder.build(record.load(CASES / "bend.json"), values)
    ends = 4 * 2.0 * values["coil.winding_fringe_af_um"] * 1e-18
    assert model.magic_capacitance()["between"] == pytest.approx(between, rel=0.002, abs=0)
    assert model.magic_capacitance()["substrate"] + ends == pytest.approx(substrate, rel=0.005, abs=0)
    horizontal = values["coil.winding_sidewall_af"] * 40.414 / (1.6 + values["coil.winding_sidewall_offset_um"]) * 1e-18
    assert model.magic_capacitance()["between"] == pytest.approx(horizontal, rel=1e-4, abs=0)


# The crossing turned by 45 degrees, so that both lines are diagonal. Magic
# stores each line as triangles and takes the overlap of two of its tiles as
# the overlap of their bounding rectangles, which holds about four times the
# crossing's 4 um2. The model's Magic share keeps the crossing's true area,
# so this case fails, and with it coil_cap on the widest SKY130 coil, whose
# windows cross 11 um lines at 45 degrees (doc/model.rst).
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="Magic overstates the overlap of two 45-degree lines")
@pytest.mark.parametrize("kit", KITS)
def test_diagonal_crossing_against_magic(kit, tmp_path, tables):
    values = record.table(tables[kit])
    polygons = [("P", [(-21707, -20293), (-20293, -21707), (21707, 20293), (20293, 21707)], (-10000, -10000), "winding"),
                ("S", [(-21707, 20293), (-20293, 21707), (21707, -20293), (20293, -21707)], (-10000, 10000), "underpass")]
    between, _substrate = magic_capacitance(kit, tmp_path, json.loads(tables[kit].read_text()), polygons)
    model = builder.build(record.load(CASES / "diagonal_crossing.json"), values)
    assert model.magic_capacitance()["between"] == pytest.approx(values["coil.crossing_area_af_um2"] * 4 * 1e-18, rel=1e-3, abs=0)
    assert model.magic_capacitance()["between"] == pytest.approx(between, rel=0.02, abs=0)
