import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, unusable, write_gds

CHECK = ROOT / "checks" / "ihp_wide_space.py"
GALLERY = ROOT / "gallery" / "sg13g2.tcl"
BUILD = ROOT / "build" / "sg13g2"
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0), "IND": (27, 0), "Activ": (1, 0)}
# width, run and space of each rule in nm, and the least width of its layer
# for the narrow neighbour
RULES = {
    "M1.e": (300, 1000, 220, 160),
    "M1.f": (10000, 10000, 600, 160),
    "Mn.e": (390, 1000, 240, 200),
    "Mn.f": (10000, 10000, 600, 200),
    "TM2.bR": (5000, 50000, 5000, 2000),
}
CASES = [("M1.e", "Metal1", False), ("M1.f", "Metal1", False)]
CASES += [(rule, f"Metal{number}", False) for rule in ("Mn.e", "Mn.f") for number in range(2, 6)]
CASES += [("TM2.bR", "TopMetal2", False), ("TM2.bR", "TopMetal2", True)]
NAMES = [f"{rule}-{layer}{'-ind' if ind else ''}" for rule, layer, ind in CASES]


def write(path, shapes, cells=("wide",)):
    return write_gds(path, LAYERS, shapes, cells)


def lines(rule, layer, ind, width=None, run=None, space=None, neighbours=None):
    # A wide line along y from 0, and narrow neighbours to its right, each
    # given as its space and run from y = run.
    least_width, least_run, least_space, narrow = RULES[rule]
    width = 2 * least_width if width is None else width
    run = 2 * least_run if run is None else run
    neighbours = neighbours or [(least_space - 5 if space is None else space, run)]
    length = max(reach for _, reach in neighbours) + 2 * run
    shapes = [(layer, db.Box(0, 0, width, length))]
    for gap, reach in neighbours:
        shapes.append((layer, db.Box(width + gap, run, width + gap + narrow, run + reach)))
    if ind:
        shapes.append(("IND", db.Box(-10000, -10000, width + 20000, length + 10000)))
    return shapes


def run_check(gds):
    return subprocess.run([sys.executable, str(CHECK), str(gds)], capture_output=True, text=True, timeout=300)


def passed(result, cell="wide"):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"{cell}: ihp_wide_space pass", result.stdout
    return True


def failed(result, count, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    verdict = f"wide: ihp_wide_space fail, {count} finding{'s' if count > 1 else ''}"
    assert result.stdout.splitlines()[-1] == verdict, result.stdout
    for word in words:
        assert word in result.stdout, result.stdout
    return True


def um(value):
    return f"{value / 1000:.3f}"


def finding(rule, layer, space):
    number, datatype = LAYERS[layer]
    return f"{rule} on {layer} {number}/{datatype}: space {um(space)} um below {um(RULES[rule][2])} um"


def findings(result):
    return [line for line in result.stdout.splitlines() if " um below " in line]


@pytest.mark.parametrize("rule,layer,ind", CASES, ids=NAMES)
@pytest.mark.parametrize("step", [0, 5])
def test_space_at_the_limit(tmp_path, rule, layer, ind, step):
    space = RULES[rule][2] - step
    result = run_check(write(tmp_path / "space.gds", lines(rule, layer, ind, space=space)))
    if step:
        failed(result, 1, finding(rule, layer, space))
    else:
        passed(result)


@pytest.mark.parametrize("rule,layer,ind", CASES, ids=NAMES)
@pytest.mark.parametrize("step", [-5, 0, 5])
def test_width_threshold(tmp_path, rule, layer, ind, step):
    width = RULES[rule][0] + step
    result = run_check(write(tmp_path / "width.gds", lines(rule, layer, ind, width=width)))
    if step > 0:
        failed(result, 1, finding(rule, layer, RULES[rule][2] - 5), f"width {um(width)} um over {um(RULES[rule][0])} um")
    else:
        passed(result)


@pytest.mark.parametrize("rule,layer,ind", CASES, ids=NAMES)
@pytest.mark.parametrize("step", [-5, 0, 5])
def test_run_threshold(tmp_path, rule, layer, ind, step):
    run = RULES[rule][1] + step
    result = run_check(write(tmp_path / "run.gds", lines(rule, layer, ind, run=run)))
    if step > 0:
        failed(result, 1, finding(rule, layer, RULES[rule][2] - 5), f"run {um(run)} um over {um(RULES[rule][1])} um")
    else:
        passed(result)


@pytest.mark.parametrize("rule,layer,ind", CASES, ids=NAMES)
@pytest.mark.parametrize("order", ["nearer first", "farther first"])
def test_worst_space_comes_first(tmp_path, rule, layer, ind, order):
    # two neighbours one above the other, the lower one first in the file
    least_width, least_run, least_space, narrow = RULES[rule]
    spaces = [least_space - 10, least_space - 5]
    if order == "farther first":
        spaces.reverse()
    width = 2 * least_width
    shapes = [(layer, db.Box(0, 0, width, 9 * least_run))]
    for space, bottom in zip(spaces, (2 * least_run, 5 * least_run)):
        shapes.append((layer, db.Box(width + space, bottom, width + space + narrow, bottom + 2 * least_run)))
    if ind:
        shapes.append(("IND", db.Box(-10000, -10000, width + 20000, 9 * least_run + 10000)))
    result = run_check(write(tmp_path / "order.gds", shapes))
    failed(result, 2)
    listed = findings(result)
    assert finding(rule, layer, least_space - 10) in listed[0], result.stdout
    assert finding(rule, layer, least_space - 5) in listed[1], result.stdout


@pytest.mark.parametrize("first", ["M1.e", "M1.f"])
def test_worst_space_comes_first_across_rules(tmp_path, first):
    # an M1.e space of 0.200 um and an M1.f space of 0.595 um, in both orders
    e_line = [("Metal1", db.Box(0, 0, 1000, 3000)), ("Metal1", db.Box(1200, 1000, 1360, 2500))]
    f_line = [("Metal1", db.Box(0, 10000, 12000, 40000)), ("Metal1", db.Box(12595, 15000, 12755, 30000))]
    shapes = e_line + f_line if first == "M1.e" else f_line + e_line
    result = run_check(write(tmp_path / "rules.gds", shapes))
    failed(result, 2)
    assert finding("M1.e", "Metal1", 200) in findings(result)[0], result.stdout
    assert finding("M1.f", "Metal1", 595) in findings(result)[1], result.stdout


def test_hand_calculation(tmp_path):
    # A Metal1 line 2 um wide and 20 um long, and a line 0.19 um wide whose
    # left edge is at x = 2.21 um from y = 5 um to y = 8 um. By hand the space
    # is 2.21 - 2.00 = 0.21 um, the run 8 - 5 = 3 um and the width 2 um.
    shapes = [("Metal1", db.Box(0, 0, 2000, 20000)), ("Metal1", db.Box(2210, 5000, 2400, 8000))]
    result = run_check(write(tmp_path / "hand.gds", shapes))
    failed(result, 1)
    numbers = re.search(r"space ([\d.]+) um below ([\d.]+) um, width ([\d.]+) um over ([\d.]+) um, "
                        r"run ([\d.]+) um over ([\d.]+) um, at \(([-\d. ]+)\) um", result.stdout)
    assert numbers, result.stdout
    space, limit, width, least_width, run, least_run = (float(value) for value in numbers.groups()[:6])
    box = [float(value) for value in numbers.group(7).split()]
    assert abs(space - 0.21) < 0.001 and abs(width - 2.0) < 0.001 and abs(run - 3.0) < 0.001
    assert (limit, least_width, least_run) == (0.22, 0.3, 1.0)
    assert all(abs(got - want) < 0.001 for got, want in zip(box, [2.0, 5.0, 2.21, 8.0]))


# A neighbour that steps away by 10 nm halfway along is one run of 1.2 um,
# and none of its two edges alone is longer than 1 um.
@pytest.mark.parametrize("far", [210, 220])
def test_run_continues_past_a_step(tmp_path, far):
    shapes = [("Metal1", db.Box(0, 0, 1000, 5000)), ("Metal1", db.Box(1200, 1000, 1400, 1600)),
              ("Metal1", db.Box(1000 + far, 1600, 1400, 2200))]
    result = run_check(write(tmp_path / "step.gds", shapes))
    if far < 220:
        failed(result, 1, "space 0.200 um below 0.220 um", "run 1.200 um over 1.000 um")
    else:
        passed(result)


# A narrow line between the wide line and a farther one hides the farther
# one above y = 1.9 um, which leaves it a run of 0.9 um.
@pytest.mark.parametrize("between", [False, True])
def test_line_between_splits_the_run(tmp_path, between):
    shapes = [("Metal1", db.Box(0, 0, 1000, 5000)), ("Metal1", db.Box(1215, 1000, 1400, 3000))]
    if between:
        shapes.append(("Metal1", db.Box(1020, 1900, 1180, 3000)))
    result = run_check(write(tmp_path / "between.gds", shapes))
    if between:
        failed(result, 1, finding("M1.e", "Metal1", 20), "run 1.100 um over 1.000 um")
    else:
        failed(result, 1, finding("M1.e", "Metal1", 215), "run 2.000 um over 1.000 um")


def test_notch_of_one_line(tmp_path):
    shapes = [("Metal1", db.Box(0, 0, 1000, 5000)), ("Metal1", db.Box(0, 0, 3000, 1000)),
              ("Metal1", db.Box(1200, 0, 3000, 5000))]
    failed(run_check(write(tmp_path / "notch.gds", shapes)), 1, "space 0.200 um below 0.220 um",
           "run 4.000 um over 1.000 um")


# Two TopMetal2 lines at 45 degrees, whose edges lie on x - y = c. A width
# or space of c / sqrt(2) on the 5 nm grid is 7070 / sqrt(2) = 4.999 um or
# 7075 / sqrt(2) = 5.003 um, and 10000 / sqrt(2) = 7.071 um. The narrow line
# spans 60 um in y, a run of 60 sqrt(2) = 84.853 um.
@pytest.mark.parametrize("width,space", [(10000, 7070), (10000, 7075), (7070, 7070), (7075, 7070)])
def test_diagonal_lines(tmp_path, width, space):
    def strip(low, high, start, end):
        return db.Polygon([db.Point(start + low, start), db.Point(end + low, end),
                           db.Point(end + high, end), db.Point(start + high, start)])
    shapes = [("TopMetal2", strip(0, width, 0, 100000)),
              ("TopMetal2", strip(width + space, width + space + 3000, 20000, 80000))]
    result = run_check(write(tmp_path / "diagonal.gds", shapes))
    if width > 7070 and space == 7070:
        failed(result, 1, "space 4.999 um below 5.000 um", f"width {'7.071' if width == 10000 else '5.003'} um",
               "run 84.853 um over 50.000 um")
    else:
        passed(result)


def test_many_findings_are_counted(tmp_path):
    shapes = [("Metal1", db.Box(0, 0, 1000, 50000))]
    shapes += [("Metal1", db.Box(1200, 2000 * step, 1360, 2000 * step + 1500)) for step in range(25)]
    result = run_check(write(tmp_path / "many.gds", shapes))
    failed(result, 25, "5 more findings not listed")
    assert len(findings(result)) == 20, result.stdout


@pytest.mark.parametrize("spoil", ["no gds", "not gds", "garbled gds", "no top cell", "two top cells", "no metal"])
def test_unusable_input_fails(tmp_path, spoil):
    gds = tmp_path / "spoilt.gds"
    shapes = lines("M1.e", "Metal1", False)
    if spoil == "not gds":
        gds.write_text("wide\n")
    if spoil == "garbled gds":
        write(gds, shapes)
        gds.write_bytes(gds.read_bytes()[:120])
    if spoil == "no top cell":
        write(gds, shapes, cells=())
    if spoil == "two top cells":
        write(gds, shapes, cells=("wide", "other"))
    if spoil == "no metal":
        write(gds, [("Activ", db.Box(0, 0, 1000, 1000))])
    unusable(run_check(gds))


def gallery():
    cells = []
    for text in GALLERY.read_text().splitlines():
        fields = text.split()
        if fields and fields[0] == "cell":
            cells.append(fields[1])
    return cells


@pytest.mark.parametrize("cell", gallery())
def test_gallery(cell):
    gds = BUILD / f"{cell}.gds"
    assert gds.is_file(), f"{cell} is not built, run make all"
    passed(run_check(gds), cell)
