import math
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, unusable, write_gds

CHECK = ROOT / "checks" / "ihp_latchup.py"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}


def write(path, shapes, cells=("latchup",)):
    return write_gds(path, LAYERS, shapes, cells)


def tie(left, bottom, right, top, contact=True, metal=True):
    box = db.Box(left, bottom, right, top)
    centre = box.center()
    shapes = [("Activ", box), ("pSD", box.enlarged(180, 180))]
    if contact:
        shapes.append(("Cont", db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80)))
    if metal:
        shapes.append(("Metal1", box))
    return shapes


def ring(size):
    shape = db.Polygon(db.Box(0, 0, size, size))
    shape.insert_hole(db.Box(1000, 1000, size - 1000, size - 1000))
    wide = db.Polygon(db.Box(-180, -180, size + 180, size + 180))
    wide.insert_hole(db.Box(1180, 1180, size - 1180, size - 1180))
    return [("Activ", shape), ("pSD", wide), ("Metal1", shape), ("Cont", db.Box(420, 420, 580, 580))]


def nplus(left, bottom, right, top):
    return [("Activ", db.Box(left, bottom, right, top))]


def run(gds):
    return subprocess.run([sys.executable, str(CHECK), str(gds)], capture_output=True, text=True, timeout=300)


def passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "latchup: ihp_latchup pass", result.stdout
    return True


def failed(result, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("latchup: ihp_latchup fail, "), result.stdout
    for word in words:
        assert word in result.stdout, result.stdout
    return True


def distance(x, y):
    return f"{math.ceil(math.hypot(x, y)) / 1000:.3f} um"


@pytest.mark.parametrize("reach", [20000, 20005])
def test_straight_reach(tmp_path, reach):
    gds = write(tmp_path / "straight.gds", tie(-1000, 0, 0, 10000) + nplus(1000, 0, reach, 10000))
    if reach <= 20000:
        passed(run(gds))
    else:
        failed(run(gds), "worst distance 20.005 um at (20.000 0.000 20.005 10.000) um")


# The tie corner is at the origin and the far corner of the N+ area at x, y.
# 12, 16 and 16, 12 lie at exactly 20 um. The corner past the limit at 45
# degrees lies inside the square that Region.sized grows by 20 um in its
# default mode, and the one at 22.5 degrees also inside the octagon of the
# corner-cutting mode. The corner at 11.005, 16.7 lies 0.0006 nm past the
# limit, which no boolean of grid polygons resolves.
@pytest.mark.parametrize("x,y", [
    (12000, 16000), (12000, 16005), (16000, 12000), (16005, 12000),
    (14140, 14140), (14145, 14145), (18475, 7650), (18480, 7655),
    (11000, 16700), (11005, 16700),
])
def test_diagonal_reach(tmp_path, x, y):
    gds = write(tmp_path / "diagonal.gds", tie(-1000, -1000, 0, 0) + nplus(500, 500, x, y))
    if x * x + y * y <= 20000 ** 2:
        passed(run(gds))
    else:
        failed(run(gds), f"worst distance {distance(x, y)}")


@pytest.mark.parametrize("left,right", [(25500, 30500), (30500, 25500)])
def test_worst_is_the_farther_area(tmp_path, left, right):
    shapes = tie(-500, 0, 500, 10000) + nplus(-left, 0, -1500, 10000) + nplus(1500, 0, right, 10000)
    result = run(write(tmp_path / "two.gds", shapes))
    far = "(20.500 0.000 30.500 10.000)" if right > left else "(-30.500 0.000 -20.500 10.000)"
    near = "(20.500 0.000 25.500 10.000)" if right < left else "(-25.500 0.000 -20.500 10.000)"
    failed(result, f"at {far} um, up to 30.000 um", f"at {near} um, up to 25.000 um",
           f"worst distance 30.000 um at {far} um", "fail, 2 findings")


# The farthest point is the middle of the N+ area, inside a guard ring and
# between two ties, so no corner of the area gives it.
@pytest.mark.parametrize("size,worst", [(40000, None), (50000, "24.000")])
def test_middle_of_a_guard_ring(tmp_path, size, worst):
    shapes = ring(size) + nplus(2000, 2000, size - 2000, size - 2000)
    result = run(write(tmp_path / "ring.gds", shapes))
    if worst:
        failed(result, f"worst distance {worst} um")
    else:
        passed(result)


@pytest.mark.parametrize("gap,worst", [(40000, None), (40010, "20.005")])
def test_between_two_ties(tmp_path, gap, worst):
    shapes = tie(-1000, 0, 0, 1000) + tie(gap, 0, gap + 1000, 1000) + nplus(1000, 0, gap - 1000, 1000)
    result = run(write(tmp_path / "between.gds", shapes))
    if worst:
        failed(result, f"worst distance {worst} um")
    else:
        passed(result)


@pytest.mark.parametrize("well", [True, False])
def test_nplus_inside_nwell_is_not_measured(tmp_path, well):
    shapes = tie(-1000, 0, 0, 10000) + nplus(1000, 0, 10000, 10000) + nplus(40000, 0, 45000, 10000)
    if well:
        shapes.append(("NWell", db.Box(39000, -1000, 46000, 11000)))
    result = run(write(tmp_path / "well.gds", shapes))
    if well:
        passed(result)
    else:
        failed(result, "worst distance 45.000 um")


@pytest.mark.parametrize("contact,metal", [(True, True), (False, True), (True, False)])
def test_tie_needs_a_contact_under_metal1(tmp_path, contact, metal):
    shapes = tie(-1000, 0, 0, 10000, contact, metal) + nplus(1000, 0, 10000, 10000)
    result = run(write(tmp_path / "contact.gds", shapes))
    if contact and metal:
        passed(result)
    else:
        failed(result, "the cell has no contacted substrate tie")


def test_active_under_gate_is_measured(tmp_path):
    shapes = tie(-1000, 0, 0, 10000) + nplus(1000, 0, 19000, 10000) + nplus(19000, 0, 21000, 10000)
    shapes.append(("GatPoly", db.Box(19000, -500, 21000, 10500)))
    failed(run(write(tmp_path / "gate.gds", shapes)), "worst distance 21.000 um at (20.000 0.000 21.000 10.000) um")


def test_pplus_active_is_not_measured(tmp_path):
    shapes = tie(-1000, 0, 0, 10000) + nplus(1000, 0, 10000, 10000)
    shapes += [("Activ", db.Box(40000, 0, 45000, 10000)), ("pSD", db.Box(39820, -180, 45180, 10180))]
    passed(run(write(tmp_path / "pplus.gds", shapes)))


@pytest.mark.parametrize("spoil", ["no gds", "garbled gds", "not gds", "no top cell", "two top cells", "no active"])
def test_unusable_input_fails(tmp_path, spoil):
    gds = tmp_path / "spoilt.gds"
    shapes = tie(-1000, 0, 0, 10000) + nplus(1000, 0, 10000, 10000)
    if spoil == "garbled gds":
        write(gds, shapes)
        gds.write_bytes(gds.read_bytes()[:120])
    if spoil == "not gds":
        gds.write_text("latchup\n")
    if spoil == "no top cell":
        write(gds, shapes, cells=())
    if spoil == "two top cells":
        write(gds, shapes, cells=("latchup", "other"))
    if spoil == "no active":
        write(gds, [("Metal1", db.Box(0, 0, 1000, 1000))])
    unusable(run(gds))
