import math

import numpy as np
import pytest

from conftest import ROOT
from domlay_model import neumann, record

UM = 1e-6


def bar(x0, y0, x1, y1, width, thickness, z=0.0):
    return np.array([[x0 * UM, y0 * UM, z * UM, x1 * UM, y1 * UM, z * UM, width * UM, thickness * UM]])


def grover_parallel(length, distance):
    """Grover's mutual inductance of two parallel filaments of equal length side by side, lengths in um."""
    ratio = length / distance
    return 2e-7 * length * UM * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2)
                                 + 1 / ratio)


# For l >> w + t the self-inductance of a rectangular bar is
#   L = (mu0 l / 2 pi) [ln(2l / (w + t)) + 0.5 + 0.2235 (w + t) / l].
# With l = 100 um, w = 2 um, t = 3 um
#   ln(200 / 5) = ln 40 = 3.688879
#   0.2235 * 5 / 100 = 0.011175
#   L = 2e-7 H/m * 100e-6 m * (3.688879 + 0.5 + 0.011175) = 2e-11 H * 4.200054 = 84.0011 pH.
def test_straight_bar():
    assert 2e-7 * 100e-6 * (math.log(40) + 0.5 + 0.2235 * 5 / 100) == pytest.approx(84.0011e-12, rel=1e-6, abs=0)
    assert neumann.inductance(bar(0, 0, 100, 0, 2, 3)) == pytest.approx(84.0011e-12, rel=0.01, abs=0)


# The same bar drawn as five collinear pieces of 20 um adds the mutual
# inductance of pieces that touch end to end, and the total is unchanged.
def test_straight_bar_in_pieces():
    pieces = np.concatenate([bar(x, 0, x + 20, 0, 2, 3) for x in range(0, 100, 20)])
    assert neumann.inductance(pieces) == pytest.approx(84.0011e-12, rel=0.01, abs=0)


def test_bar_along_45_degrees():
    step = 100 / math.sqrt(2)
    assert neumann.inductance(bar(0, 0, step, step, 2, 3)) == pytest.approx(84.0011e-12, rel=0.01, abs=0)


# Grover's formula for two parallel filaments of length l at distance d is
#   M = (mu0 l / 2 pi) [ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l].
# With l = 100 um and d = 10 um
#   ln(10 + sqrt(101)) = ln 20.049876 = 2.998223
#   sqrt(1.01) = 1.004988
#   M = 2e-11 H * (2.998223 - 1.004988 + 0.1) = 2e-11 H * 2.093235 = 41.8647 pH.
# Bars of square section 1 um x 1 um have their geometric mean distance
# within a part in 1e4 of the centre distance here.
def test_parallel_bars():
    assert grover_parallel(100, 10) == pytest.approx(41.8647e-12, rel=1e-6, abs=0)
    first, second = bar(0, 0, 100, 0, 1, 1), bar(0, 10, 100, 10, 1, 1)
    assert neumann.mutual(first, second) == pytest.approx(41.8647e-12, rel=0.01, abs=0)
    assert neumann.mutual(first, neumann.reverse(second)) == pytest.approx(-41.8647e-12, rel=0.01, abs=0)
    assert neumann.mutual(neumann.reverse(first), second) == pytest.approx(-41.8647e-12, rel=0.01, abs=0)


def test_parallel_bars_in_both_orders():
    narrow, wide = bar(0, 0, 100, 0, 2, 1), bar(0, 5, 100, 5, 4, 3)
    assert neumann.mutual(narrow, wide) == pytest.approx(neumann.mutual(wide, narrow), rel=1e-3, abs=0)


# The filament count steps at centre distances of two and eight cross-section
# sizes. Just either side of each step the result stays with Grover's formula.
@pytest.mark.parametrize("distance", [1.999, 2.001, 7.999, 8.001])
def test_filament_steps(distance):
    first, second = bar(0, 0, 100, 0, 1, 1), bar(0, distance, 100, distance, 1, 1)
    assert neumann.mutual(first, second) == pytest.approx(grover_parallel(100, distance), rel=1e-3, abs=0)


def test_perpendicular_bars():
    assert neumann.mutual(bar(0, 0, 100, 0, 2, 3), bar(100, 0, 100, 50, 2, 3)) == 0
    assert neumann.mutual(bar(0, 0, 100, 0, 2, 3), bar(40, -30, 40, 30, 2, 3, z=-4)) == 0


# Grover's formula for two filaments of lengths l and m that meet at a point
# with angle theta between them, both currents flowing away from the point, is
#   M = (mu0 / 4 pi) 2 cos(theta) [l atanh(m / (l + R)) + m atanh(l / (m + R))]
# with R^2 = l^2 + m^2 - 2 l m cos(theta). A path that turns by 45 degrees has
# theta = 135 degrees and its current flows into the point along the first
# bar, so cos(theta) turns into cos(45) = 0.707107. With l = m = 50 um
#   R = sqrt(2500 + 2500 + 2 * 2500 * 0.707107) um = 92.3880 um
#   atanh(50 / 142.3880) = atanh(0.351153) = 0.366759
#   M = 1e-7 H/m * 2 * 0.707107 * (2 * 50e-6 m * 0.366759) = 5.18675 pH.
# The bars are 0.5 um square, so that filaments are close to them.
def test_bars_at_45_degrees():
    distance = math.sqrt(2500 + 2500 + 2 * 2500 * math.cos(math.pi / 4))
    assert distance == pytest.approx(92.3880, rel=1e-5, abs=0)
    assert math.atanh(50 / (50 + distance)) == pytest.approx(0.366759, rel=1e-5, abs=0)
    step = 50 / math.sqrt(2)
    first, second = bar(-50, 0, 0, 0, 0.5, 0.5), bar(0, 0, step, step, 0.5, 0.5)
    assert neumann.mutual(first, second) == pytest.approx(5.18675e-12, rel=0.01, abs=0)
    assert neumann.mutual(first, neumann.reverse(second)) == pytest.approx(-5.18675e-12, rel=0.01, abs=0)


def test_path_is_one_inductance():
    path = np.concatenate([bar(0, 0, 100, 0, 2, 3), bar(100, 0, 150, 50, 2, 3)])
    assert neumann.inductance(path) == neumann.mutual(path, path.copy())
    assert neumann.inductance(path) == pytest.approx(
        neumann.inductance(path[:1]) + neumann.inductance(path[1:]) + 2 * neumann.mutual(path[:1], path[1:]),
        rel=1e-3, abs=0)


def test_reverse():
    path = np.concatenate([bar(0, 0, 100, 0, 2, 3), bar(100, 0, 150, 50, 2, 3)])
    assert neumann.reverse(path).tolist() == np.concatenate([bar(150, 50, 100, 0, 2, 3),
                                                             bar(100, 0, 0, 0, 2, 3)]).tolist()


@pytest.mark.parametrize("bars, refusal, words", [
    (np.empty((0, 8)), neumann.NoBars, "no bar"),
    ([], neumann.NoBars, "no bar"),
    (bar(10, 0, 10, 0, 2, 3), neumann.ZeroLength, "zero length"),
    (bar(0, 0, 100, 0, 0, 3), neumann.ZeroSection, "above zero"),
    (bar(0, 0, 100, 0, 2, 0), neumann.ZeroSection, "above zero"),
    (bar(0, 0, 100, 0, -2, 3), neumann.ZeroSection, "above zero"),
    (bar(0, 0, 100, 0, 2, 3) * [1, 1, 1, 1, 1, 1, float("nan"), 1], neumann.NotFinite, "not a finite number"),
    (bar(0, 0, 100, 0, 2, 3) * [1, 1, 1, float("inf"), 1, 1, 1, 1], neumann.NotFinite, "not a finite number"),
    (bar(0, 0, 100, 0, 2, 3)[:, :7], neumann.NotBars, "shape"),
    (bar(0, 0, 100, 0, 2, 3)[0], neumann.NotBars, "shape"),
    ([["0", "0", "0", "1e-4", "0", "0", "2e-6", "x"]], neumann.NotBars, "not an array of numbers"),
    ([[0, 0, 0, 1e-4, 0]], neumann.NotBars, "shape"),
    (bar(0, 0, 100, 0, 2, 3, z=1) + [0, 0, 0, 0, 0, 1e-10, 0, 0], neumann.NotHorizontal, "horizontal"),
])
def test_refusals(bars, refusal, words):
    with pytest.raises(refusal, match=words):
        neumann.inductance(bars)
    with pytest.raises(refusal, match=words):
        neumann.mutual(bar(0, 0, 100, 0, 2, 3), bars)


def test_refusals_are_value_errors_of_their_own():
    classes = [neumann.NoBars, neumann.ZeroLength, neumann.ZeroSection, neumann.NotFinite, neumann.NotBars,
               neumann.NotHorizontal, neumann.BadSetting, neumann.NotCoil]
    assert len(set(classes)) == len(classes)
    assert all(issubclass(refusal, ValueError) for refusal in classes)


# Each limit has a case just inside it that is accepted.
@pytest.mark.parametrize("bars", [
    bar(10, 0, 10.001, 0, 2, 3),
    bar(0, 0, 100, 0, 0.001, 3),
    bar(0, 0, 100, 0, 2, 0.001),
    bar(0, 0, 100, 0, 2, 3, z=1) + [0, 0, 0, 0, 0, 1e-15, 0, 0],
])
def test_limits(bars):
    assert 0 < neumann.inductance(bars) < 1e-9


@pytest.mark.parametrize("setting", [{"filaments": 0}, {"filaments": 2.5}, {"filaments": True}, {"order": 1},
                                     {"order": "6"}])
def test_bad_settings(setting):
    with pytest.raises(neumann.BadSetting, match="whole number"):
        neumann.inductance(bar(0, 0, 100, 0, 2, 3), **setting)


def test_least_settings():
    assert neumann.inductance(bar(0, 0, 100, 0, 2, 3), filaments=1, order=2) == pytest.approx(84.0011e-12, rel=0.1, abs=0)


VALUES = {"coil.winding_height_um": 6.0, "coil.winding_thickness_um": 3.0,
          "coil.underpass_height_um": 4.0, "coil.underpass_thickness_um": 1.0}


def segment(start, end, winding, width=2000, layer="winding"):
    return {"start": start, "end": end, "width": float(width), "layer": layer, "path": winding}


# A T-coil drawn as two collinear halves of 100 um and a tap lead of 50 um
# at right angles. The tap lead adds nothing to the halves, so Lp and Ls are
# sums of self-inductances, and M is the halves' mutual less the tap lead's own.
def test_tcoil_paths():
    chains = {"A": [segment((0, 0), (100000, 0), "A")],
              "B": [segment((100000, 0), (200000, 0), "B")],
              "CT": [segment((100000, 0), (100000, -50000), "CT")]}
    found = neumann.coil({"mode": "tcoil", "chains": chains}, VALUES)
    half, tap = bar(0, 0, 100, 0, 2, 3, z=6), bar(100, 0, 100, -50, 2, 3, z=6)
    other = bar(100, 0, 200, 0, 2, 3, z=6)
    assert found["Lp"] == pytest.approx(neumann.inductance(half) + neumann.inductance(tap), rel=1e-9, abs=0)
    assert found["Ls"] == pytest.approx(neumann.inductance(tap) + neumann.inductance(other), rel=1e-9, abs=0)
    assert found["M"] == pytest.approx(neumann.mutual(half, other) - neumann.inductance(tap), rel=1e-6, abs=0)
    assert found["end_to_end"] == pytest.approx(found["Lp"] + found["Ls"] + 2 * found["M"], rel=1e-6, abs=0)
    assert found["end_to_end"] == pytest.approx(neumann.inductance(np.concatenate([half, other])), rel=1e-9, abs=0)


def test_transformer_paths():
    chains = {"P": [segment((0, 0), (100000, 0), "P"), segment((100000, 0), (100000, 50000), "P")],
              "S": [segment((0, 10000), (90000, 10000), "S", layer="underpass")]}
    found = neumann.coil({"mode": "transformer", "chains": chains}, VALUES)
    primary = np.concatenate([bar(0, 0, 100, 0, 2, 3, z=6), bar(100, 0, 100, 50, 2, 3, z=6)])
    secondary = bar(0, 10, 90, 10, 2, 1, z=4)
    assert sorted(found) == ["Lp", "Ls", "M"]
    assert found["Lp"] == pytest.approx(neumann.inductance(primary), rel=1e-9, abs=0)
    assert found["Ls"] == pytest.approx(neumann.inductance(secondary), rel=1e-9, abs=0)
    assert found["M"] == pytest.approx(neumann.mutual(primary, secondary), rel=1e-9, abs=0)


@pytest.mark.parametrize("geometry", [
    {"mode": "tcoil", "chains": {"A": [], "B": []}},
    {"mode": "transformer", "chains": {"P": [], "S": [], "CT": []}},
    {"mode": "nokit", "chains": {"P": [], "S": []}},
    {"mode": "transformer"},
    [],
])
def test_not_a_coil(geometry):
    with pytest.raises(neumann.NotCoil, match="not a loaded record"):
        neumann.coil(geometry, VALUES)


def test_gallery_tcoil():
    folder = ROOT / "build" / "sg13g2"
    path, table = folder / "tcoil_1x1.json", folder / "rules.json"
    assert path.is_file() and table.is_file(), "the SG13G2 gallery is not built, run make all"
    found = neumann.coil(record.load(path), record.table(table))
    assert 0 < found["M"] < math.sqrt(found["Lp"] * found["Ls"])
    assert found["end_to_end"] == pytest.approx(found["Lp"] + found["Ls"] + 2 * found["M"], rel=1e-4, abs=0)
