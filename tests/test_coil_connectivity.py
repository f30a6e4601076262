import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from conftest import unusable
from test_coil_checks import built as checks_built
from test_coil_checks import failed, passed, run
from test_coil_checks import perturbed as checks_perturbed

sys.path.insert(0, str(ROOT / "checks"))
import coil_connectivity

KITS = ["sky130", "sg13g2"]



def gallery(kit):
    return re.findall(r"^cell (\S+) coil ", (ROOT / "gallery" / f"{kit}.tcl").read_text(), re.M)


COILS = [("sky130", cell) for cell in sorted(gallery("sky130"))] \
    + [("sg13g2", cell) for cell in sorted(gallery("sg13g2"))]


def built(kit, cell):
    return checks_built(cell, ROOT / "build" / kit)


def perturbed(tmp_path, kit, cell, change=None):
    return checks_perturbed(tmp_path, cell, change, ROOT / "build" / kit)


def check(tmp_path, kit, cell, change=None):
    return run("connectivity", *perturbed(tmp_path, kit, cell, change))


def shapes(layout, data, name):
    return layout.top_cell().shapes(layout.layer(*data["layers"][name]["gds"]))


def add(name, make):
    def change(layout, data):
        shapes(layout, data, name).insert(make(data))
    return change


def remove(name, make):
    def change(layout, data):
        drawn = shapes(layout, data, name)
        left = db.Region(drawn) - db.Region(make(data))
        drawn.clear()
        drawn.insert(left)
    return change


def sign(value):
    return (value > 0) - (value < 0)


# the one segment of a path of the given kind that passes the test
def segment(data, path, kind, test=lambda entry: True):
    found = [entry for entry in data["segments"] if entry["path"] == path and entry["kind"] == kind and test(entry)]
    assert len(found) == 1, (path, kind, found)
    return found[0]


def middle(entry):
    return [(a + b) / 2 for a, b in zip(entry["start"], entry["end"])]


def side(ring, half="right"):
    return lambda data: segment(data, f"ring{ring}.{half}", "straight", lambda entry: middle(entry)[1] == 0)


def diagonal(ring):
    return lambda data: segment(data, f"ring{ring}.right", "diagonal", lambda entry: min(middle(entry)) > 0)


def strip(path):
    return lambda data: segment(data, path, "diagonal")


def tail(ring, half):
    return lambda data: segment(data, f"ring{ring}.{half}.tail", "straight")


# the straight lead of a ring's half that runs beside the axis
def beside_axis(ring, half):
    def find(data):
        found = [entry for entry in data["segments"] if entry["path"] == f"ring{ring}.{half}"
                 and entry["kind"] == "straight" and entry["start"][0] == entry["end"][0]]
        return min(found, key=lambda entry: abs(entry["start"][0]))
    return find


def frame(entry, fraction):
    (x1, y1), (x2, y2) = entry["start"], entry["end"]
    length = math.dist((x1, y1), (x2, y2))
    return (x1 + (x2 - x1) * fraction, y1 + (y2 - y1) * fraction), ((x2 - x1) / length, (y2 - y1) / length)


# a box of the given length along a direction and from low to high across it
def quad(centre, direction, length, low, high):
    (x, y), (dx, dy) = centre, direction
    corners = [(-length / 2, low), (length / 2, low), (length / 2, high), (-length / 2, high)]
    return db.Polygon([db.Point(round(x + dx * a - dy * c), round(y + dy * a + dx * c)) for a, c in corners])


def across(entry, point):
    (x, y), (dx, dy) = frame(entry, 0)
    return (point[0] - x) * -dy + (point[1] - y) * dx


# A bridge one W long from segment a to the parallel segment b, from the
# centre line of a to that of b. A bridge in the gap reaches from edge to
# edge instead, and one that falls short stops that far before b.
def bridge(a, b, fraction=0.5, gap=False, short=0):
    def make(data):
        first, second = a(data), b(data)
        centre, direction = frame(first, fraction)
        far = across(first, second["start"])
        way = sign(far)
        inset = first["width_nm"] / 2 if gap else 0
        return quad(centre, direction, data["w_nm"], way * inset, far - way * (inset + short))
    return make


# A piece of a segment removed across its width and a quarter of S beyond
# both edges, or from beyond one edge to the given distance short of the other.
def severed(a, fraction=1 / 3, spared=None):
    def make(data):
        entry = a(data)
        half = entry["width_nm"] / 2
        reach = half + data["s_nm"] / 4
        centre, direction = frame(entry, fraction)
        return quad(centre, direction, data["w_nm"] / 2, -reach, reach if spared is None else half - spared)
    return make


# a box of one W beside the outside edge of a segment, clear of it by the given distance
def beside(a, clearance):
    def make(data):
        entry = a(data)
        centre, direction = frame(entry, 0.5)
        way = -sign(across(entry, (0, 0)))
        near = entry["width_nm"] / 2 + clearance
        return quad(centre, direction, data["w_nm"], way * near, way * (near + data["w_nm"]))
    return make


# a via cut of half a W where the centre lines of a and b cross
def crossing(a, b):
    def make(data):
        (p, d), (q, e) = frame(a(data), 0), frame(b(data), 0)
        t = ((q[0] - p[0]) * e[1] - (q[1] - p[1]) * e[0]) / (d[0] * e[1] - d[1] * e[0])
        x, y = p[0] + d[0] * t, p[1] + d[1] * t
        grid, half = data["grid_nm"], data["w_nm"] / 4
        return db.Box(*[round(value / grid) * grid for value in (x - half, y - half, x + half, y + half)])
    return make


@pytest.mark.parametrize("kit,cell", COILS)
def test_gallery_coil_passes(kit, cell):
    passed(run("connectivity", *built(kit, cell)))


# tcoil_2x2 on SKY130, counted by hand from its record. Its 61 segments (29
# of A, 30 of B with the bar, and the two of the CT lead) all have room for a
# cut, the shortest being the 1.125 um straights of the crossing window,
# which run 0.535 um before they reach their landing's via box. Every cut
# divides a net, so the one net of the T-coil becomes 62 nets, with two
# probes a cut and one at each of the three ports.
def test_net_count_by_hand():
    result = run("connectivity", *built("sky130", "tcoil_2x2"))
    passed(result)
    assert "tcoil_2x2: 61 cuts, 125 probes, 62 nets of the record after the cuts" in result.stdout


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell,change,words", [
    ("coil_2x2", add("winding", bridge(beside_axis(2, "left"), beside_axis(2, "right"), gap=True)),
     ["short", "winding P ring 2"]),
    ("tcoil_2x2", add("winding", bridge(side(0), side(1))), ["short", "winding A ring 0", "winding B ring 1"]),
    ("tcoil_2x2", add("winding", bridge(diagonal(0), diagonal(1))), ["short", "winding A ring 0", "winding B ring 1"]),
], ids=["leads", "sides", "diagonals"])
def test_winding_bridge_within_one_winding_fails(tmp_path, kit, cell, change, words):
    result = check(tmp_path, kit, cell, change)
    failed(result, "winding outside the record touches the coil", *words)
    assert "drawn net" not in result.stdout


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("change", [
    add("winding", bridge(side(0), side(1))),
    add("winding", bridge(diagonal(0), diagonal(1))),
], ids=["sides", "diagonals"])
def test_winding_bridge_between_windings_fails(tmp_path, kit, change):
    result = check(tmp_path, kit, "coil_2x2", change)
    failed(result, "short", "winding P ring 0", "winding S ring 1", "ports P1 and S1 of winding P and winding S share")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell,change,words", [
    ("coil_2x2", add("underpass", bridge(tail(2, "left"), tail(2, "right"), gap=True)),
     ["short", "winding P ring 2"]),
    ("coil_2x2", add("underpass", bridge(tail(2, "left"), tail(2, "right"))), ["short", "winding P ring 2"]),
    ("coil_2x2", add("underpass", bridge(tail(2, "left"), tail(3, "left"), gap=True)),
     ["short", "winding P ring 2", "winding S ring 3", "ports P1 and S1 of winding P and winding S share"]),
    ("tcoil_2x2", add("underpass", bridge(strip("window0.A.underpass"), strip("window0.B.underpass"))),
     ["short", "winding A window0.A.underpass", "winding B window0.B.underpass"]),
], ids=["tails_gap", "tails_across", "windings_gap", "window_strips_across"])
def test_underpass_bridge_fails(tmp_path, kit, cell, change, words):
    failed(check(tmp_path, kit, cell, change), "underpass outside the record touches the coil", *words)


# Under the winding, where the underpass has no metal, a bridge joins no
# net, so only the metal beyond the record is found.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("change", [
    add("underpass", bridge(side(0), side(1))),
    add("underpass", bridge(diagonal(0), diagonal(1))),
], ids=["sides", "diagonals"])
def test_underpass_bridge_under_the_winding_fails(tmp_path, kit, change):
    result = check(tmp_path, kit, "tcoil_2x2", change)
    failed(result, "underpass outside the record touches the coil")
    assert "short" not in result.stdout


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell,change,words", [
    ("coil_2x2", crossing(strip("window0.A.winding"), strip("window0.A.underpass")),
     ["short", "winding P window0.A.winding", "winding P window0.A.underpass"]),
    ("coil_2x2", crossing(strip("window0.A.winding"), strip("window0.B.underpass")),
     ["short", "winding P window0.A.winding", "winding S window0.B.underpass", "share a drawn net"]),
], ids=["same_winding", "two_windings"])
def test_via_at_a_crossing_fails(tmp_path, kit, cell, change, words):
    failed(check(tmp_path, kit, cell, add("via", change)), "via outside the record touches the coil", *words)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell,change,words", [
    ("coil_2x2", remove("underpass", severed(strip("window0.A.underpass"))),
     ["open", "winding P window0.A.underpass", "ports P1 and P2 of winding P are on different drawn nets"]),
    ("tcoil_2x2", remove("underpass", severed(strip("window0.B.underpass"))),
     ["open", "winding B window0.B.underpass", "ports A and B of the T-coil are on different drawn nets"]),
    ("tcoil_2x2", remove("underpass", severed(lambda data: segment(data, "bar.B", "straight"))),
     ["open", "winding B bar.B", "ports A and B"]),
    ("tcoil_2x2", remove("underpass", severed(lambda data: segment(data, "lead.CT", "straight"))),
     ["open", "winding CT lead.CT", "ports A and CT"]),
], ids=["transformer_strip", "tcoil_strip", "tcoil_bar", "tcoil_centre_tap"])
def test_underpass_cut_fails(tmp_path, kit, cell, change, words):
    failed(check(tmp_path, kit, cell, change), *words)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell,change,words", [
    ("coil_2x2", remove("winding", severed(diagonal(0))), ["open", "winding P ring 0", "ports P1 and P2"]),
    ("tcoil_2x2", remove("winding", severed(side(1))), ["open", "winding B ring 1", "ports A and B"]),
    ("tcoil_2x2", remove("winding", severed(side(1), fraction=0.5)), ["open", "winding B ring 1", "no drawn metal"]),
    ("tcoil_2x2", remove("winding", severed(lambda data: segment(data, "lead.CT.tail", "straight"))),
     ["open", "winding CT lead.CT.tail", "ports A and CT"]),
], ids=["transformer_diagonal", "tcoil_side", "tcoil_side_at_the_check_cut", "tcoil_centre_tap"])
def test_winding_cut_fails(tmp_path, kit, cell, change, words):
    failed(check(tmp_path, kit, cell, change), *words)


# Metal left one grid step wide still joins, and the check leaves a notch to
# the symmetry and geometry checks.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("steps,fails", [(1, False), (0, True)])
def test_cut_passes_while_one_grid_step_is_left(tmp_path, kit, steps, fails):
    def change(layout, data):
        remove("winding", severed(side(1), spared=steps * data["grid_nm"]))(layout, data)
    result = check(tmp_path, kit, "tcoil_2x2", change)
    if fails:
        failed(result, "open", "winding B ring 1")
    else:
        passed(result)


# A bridge that stops one grid step before ring 1 joins no other turn. Where
# it stands across the check's own cut in the middle of ring 0, it joins the
# two sides of that cut, which is a short within ring 0.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("fraction", [1 / 3, 0.5], ids=["beside_the_cut", "across_the_cut"])
def test_bridge_one_step_short_of_the_next_turn_joins_no_other_turn(tmp_path, kit, fraction):
    def change(layout, data):
        add("winding", bridge(side(0), side(1), fraction, gap=True, short=data["grid_nm"]))(layout, data)
    result = check(tmp_path, kit, "tcoil_2x2", change)
    failed(result, "winding outside the record touches the coil")
    assert "ring 1" not in result.stdout
    assert ("short: the drawing joins 2 nets of the record, winding A ring 0" in result.stdout) == (fraction == 0.5)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("steps,fails", [(1, False), (0, True)])
def test_metal_passes_while_one_grid_step_clear_of_the_coil(tmp_path, kit, steps, fails):
    def change(layout, data):
        add("winding", beside(side(3), steps * data["grid_nm"]))(layout, data)
    result = check(tmp_path, kit, "coil_2x2", change)
    if fails:
        failed(result, "winding outside the record touches the coil")
    else:
        passed(result)


# The inductor marker IND, its two other datatypes and a text on 63/0 are
# drawn over the whole coil, and the check reads none of them.
def markers(layout, data):
    top = layout.top_cell()
    outline = top.bbox().enlarged(data["w_nm"], data["w_nm"])
    for number, kind in ((27, 0), (27, 2), (27, 25)):
        top.shapes(layout.layer(number, kind)).insert(outline)
    top.shapes(layout.layer(63, 0)).insert(db.Text("inductor", 0, 0))


@pytest.mark.parametrize("kit", KITS)
def test_inductor_markers_are_not_read(tmp_path, kit):
    passed(check(tmp_path, kit, "coil_2x2", markers))


@pytest.mark.parametrize("blocked,place", [
    ([], 500),
    ([(400, 700)], 400),
    ([(400, 700), (100, 200)], 400),
    ([(100, 200), (400, 700)], 400),
    ([(450, 600)], 450),
    ([(400, 550)], 550),
    ([(0, 1000)], None),
])
def test_cut_goes_to_the_free_place_nearest_the_middle(blocked, place):
    assert coil_connectivity.free_position(1000, 5, blocked) == place


# a cut and its probes need four grid steps, which keep the probes a grid step inside the segment
@pytest.mark.parametrize("length,place", [(20, 10), (19, None)])
def test_segment_of_four_grid_steps_is_the_shortest_cut(length, place):
    assert coil_connectivity.free_position(length, 5, []) == place


# The cuts reach S / 4 beyond a segment's edges, which must be a grid step at least.
@pytest.mark.parametrize("spacing,runs", [(20, True), (19, False)])
def test_spacing_of_four_grid_steps_is_the_least(tmp_path, spacing, runs):
    result = check(tmp_path, "sky130", "coil_2x2", lambda layout, data: data.update(s_nm=spacing))
    if runs:
        passed(result)
    else:
        unusable(result)


def drop_width(layout, data):
    del data["segments"][5]["width_nm"]


def zero_width(layout, data):
    data["segments"][5]["width_nm"] = 0


@pytest.mark.parametrize("spoil", ["no gds", "no record", "garbled record", "not an object", "no segment width",
                                   "zero segment width", "other mode", "other cell"]
                         + [f"no {key}" for key in coil_connectivity.KEYS])
def test_unusable_input_fails(tmp_path, spoil):
    edits = {"no segment width": drop_width, "zero segment width": zero_width,
             "other mode": lambda layout, data: data.update(mode="inductor"),
             "other cell": lambda layout, data: data.update(cell="coil_other")}
    if spoil.startswith("no ") and spoil[3:] not in ("gds", "record", "segment width"):
        edits[spoil] = lambda layout, data: data.pop(spoil[3:])
    gds, record = perturbed(tmp_path, "sky130", "coil_2x2", edits.get(spoil))
    if spoil == "no gds":
        gds.unlink()
    if spoil == "no record":
        record.unlink()
    if spoil == "garbled record":
        record.write_text(record.read_text()[:200])
    if spoil == "not an object":
        record.write_text("[]")
    unusable(run("connectivity", gds, record))


@pytest.mark.parametrize("name", ["connectivity", "symmetry", "ports"])
def test_check_without_klayout_cannot_run(name):
    gds, record = built("sky130", "coil_2x2")
    # -S leaves out site-packages and PYTHONPATH is dropped, so klayout is not found
    script = ROOT / "checks" / f"coil_{name}.py"
    result = subprocess.run([sys.executable, "-S", str(script), str(gds), str(record)], capture_output=True,
                            text=True, timeout=60, env={key: value for key, value in os.environ.items()
                                                        if key != "PYTHONPATH"})
    unusable(result)
