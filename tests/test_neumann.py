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


def column(x, y, bottom, top, width, thickness):
    return np.array([[x * UM, y * UM, bottom * UM, x * UM, y * UM, top * UM, width * UM, thickness * UM]])


def filament_pair(length, distance):
    """The double integral of ds dt / r over two parallel filaments of equal length side by side, in metres."""
    return 2 * (length * np.arcsinh(length / distance) - np.sqrt(length ** 2 + distance ** 2) + distance)


# The partial self-inductance of a straight bar is 1e-7 H/m times the mean of
# the filament pair integral over all pairs of points of its section. With
# u and v the offsets of the two points along w and t, the mean is
#   (4 / w^2 t^2) int_0^w int_0^t (w - u)(t - v) F(sqrt(u^2 + v^2)) dv du,
# taken here in polar coordinates about the corner, on the two triangles
# either side of the diagonal, by Gauss-Legendre of 200 points a direction.
def section_integral(length, width, thickness, order=200):
    points, weights = np.polynomial.legendre.leggauss(order)
    points, weights = (points + 1) / 2, weights / 2
    total = 0.0
    for along, across in ((width, thickness), (thickness, width)):
        top = math.atan(across / along)
        for angle, weight in zip(points * top, weights * top):
            radius = points * along / math.cos(angle)
            total += weight * np.sum(weights * along / math.cos(angle) * radius * (along - radius * math.cos(angle))
                                     * (across - radius * math.sin(angle)) * filament_pair(length, radius))
    return 1e-7 * 4 * total / (width * thickness) ** 2 * UM


def test_section_integral_on_a_long_bar():
    assert section_integral(100, 2, 3) == pytest.approx(84.0011e-12, rel=1e-4, abs=0)


# The via column of tcoil_1x1's tap landing on SG13G2, 5.3 um tall through a
# cut area of 2.0 by 1.9 um, is 1.75530 pH by the filament formula at the
# section's geometric mean distance 0.2235 (w + t), worked by hand at
# commit d169944. The integral over the section gives 1.7795 pH, and the
# wide SKY130 landing of coil_4x5_w10p995 (10.75 by 10.755 um, 1.5575 um
# tall) 0.0613 pH, where the filament formula gives 0.0500 pH.
def test_via_column():
    assert section_integral(5.3, 2.0, 1.9) == pytest.approx(1.7795e-12, rel=1e-4, abs=0)
    found = neumann.inductance(column(0, 0, 7.43, 12.73, 2.0, 1.9))
    assert found == pytest.approx(1.75530e-12, rel=0.025, abs=0)
    assert found == pytest.approx(1.7795e-12, rel=0.01, abs=0)
    assert neumann.inductance(column(0, 0, 12.73, 7.43, 2.0, 1.9)) == pytest.approx(found, rel=1e-9, abs=0)


def test_wide_via_column():
    assert section_integral(1.5575, 10.75, 10.755) == pytest.approx(0.0613e-12, rel=1e-3, abs=0)
    assert neumann.inductance(column(0, 0, 4.4436, 6.0011, 10.75, 10.755)) == pytest.approx(0.0613e-12, rel=0.02, abs=0)


# Two columns 5.3 um tall, of 0.5 um square sections, 10 um apart. By
# Grover's formula for two parallel filaments
#   M = 2e-7 H/m [l asinh(l / d) - sqrt(l^2 + d^2) + d]
#     = 2e-7 H/m (5.3 * 0.507882 - 11.317685 + 10) um = 2e-13 H * 1.374092 = 0.274818 pH.
def test_parallel_columns():
    assert 1e-7 * filament_pair(5.3, 10) * UM == pytest.approx(0.274818e-12, rel=1e-5, abs=0)
    first, second = column(0, 0, 7.43, 12.73, 0.5, 0.5), column(6, 8, 7.43, 12.73, 0.5, 0.5)
    assert neumann.mutual(first, second) == pytest.approx(0.274818e-12, rel=0.01, abs=0)
    assert neumann.mutual(first, neumann.reverse(second)) == pytest.approx(-0.274818e-12, rel=0.01, abs=0)


# A column that two paths pass in opposite senses, as the T-coil's tap
# landing is, counts against their mutual inductance with its own.
def test_shared_column_in_opposite_senses():
    up = column(0, 0, 7.43, 12.73, 2.0, 1.9)
    own = neumann.inductance(up)
    assert neumann.mutual(up, neumann.reverse(up)) == pytest.approx(-own, rel=1e-9, abs=0)
    assert neumann.mutual(neumann.reverse(up), up) == pytest.approx(-own, rel=1e-9, abs=0)


def test_columns_and_planar_bars_do_not_couple():
    assert neumann.mutual(bar(0, 0, 100, 0, 2, 3, z=6), column(40, 5, 0, 6, 2, 2)) == 0
    assert neumann.mutual(column(40, 5, 0, 6, 2, 2), bar(40, 0, 40, 100, 2, 3, z=6)) == 0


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
    (bar(0, 0, 100, 0, 2, 3, z=1) + [0, 0, 0, 0, 0, 1e-10, 0, 0], neumann.Tilted, "horizontal or vertical"),
    (column(0, 0, 0, 5, 2, 2) + [0, 0, 0, 1e-14, 0, 0, 0, 0], neumann.Tilted, "horizontal or vertical"),
    (column(0, 0, 0, 5, 2, 2) + [0, 0, 0, 0, 1e-14, 0, 0, 0], neumann.Tilted, "horizontal or vertical"),
])
def test_refusals(bars, refusal, words):
    with pytest.raises(refusal, match=words):
        neumann.inductance(bars)
    with pytest.raises(refusal, match=words):
        neumann.mutual(bar(0, 0, 100, 0, 2, 3), bars)


def test_refusals_are_value_errors_of_their_own():
    classes = [neumann.NoBars, neumann.ZeroLength, neumann.ZeroSection, neumann.NotFinite, neumann.NotBars,
               neumann.Tilted, neumann.BadSetting, neumann.NotCoil, neumann.NoLanding]
    assert len(set(classes)) == len(classes)
    assert all(issubclass(refusal, ValueError) for refusal in classes)


# Each limit has a case just inside it that is accepted.
@pytest.mark.parametrize("bars", [
    bar(10, 0, 10.001, 0, 2, 3),
    bar(0, 0, 100, 0, 0.001, 3),
    bar(0, 0, 100, 0, 2, 0.001),
    bar(0, 0, 100, 0, 2, 3, z=1) + [0, 0, 0, 0, 0, 1e-15, 0, 0],
    column(0, 0, 0, 5, 2, 2) + [0, 0, 0, 4e-15, 0, 0, 0, 0],
    column(0, 0, 0, 5, 2, 2) + [0, 0, 0, 0, 4e-15, 0, 0, 0],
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


# The same T-coil with a tap lead that drops to the underpass 30 um from the
# junction, through a landing with a cut area of 1 um square. Lp passes the
# column down and Ls, which runs the lead the other way, passes it up.
TAP = {"A": [segment((0, 0), (100000, 0), "A")],
       "B": [segment((100000, 0), (200000, 0), "B")],
       "CT": [segment((100000, 0), (100000, -30000), "CT"),
              segment((100000, -30000), (100000, -50000), "CT", layer="underpass")]}
LANDING = {"pad": [99000, -31000, 101000, -29000], "cut": [99500, -30500, 100500, -29500]}


def test_tcoil_tap_column():
    found = neumann.coil({"mode": "tcoil", "chains": TAP, "vias": [LANDING]}, VALUES)
    half, other = bar(0, 0, 100, 0, 2, 3, z=6), bar(100, 0, 200, 0, 2, 3, z=6)
    tap = np.concatenate([bar(100, 0, 100, -30, 2, 3, z=6), bar(100, -30, 100, -50, 2, 1, z=4)])
    down = column(100, -30, 6, 4, 1, 1)
    assert found["Lp"] == pytest.approx(neumann.inductance(half) + neumann.inductance(tap) + neumann.inductance(down),
                                        rel=1e-6, abs=0)
    assert found["Ls"] == pytest.approx(neumann.inductance(neumann.reverse(tap)) + neumann.inductance(down)
                                        + neumann.inductance(other), rel=1e-6, abs=0)
    # the quadrature of a path and of its reverse differ by some parts in 1e6
    assert found["M"] == pytest.approx(neumann.mutual(half, other) - neumann.inductance(tap) - neumann.inductance(down),
                                       rel=1e-4, abs=0)
    assert found["end_to_end"] == pytest.approx(neumann.inductance(np.concatenate([half, other])), rel=1e-9, abs=0)


@pytest.mark.parametrize("vias, count", [([], 0), ([LANDING, LANDING], 2)])
def test_change_of_layer_needs_one_landing(vias, count):
    with pytest.raises(neumann.NoLanding, match=f"{count} landings"):
        neumann.coil({"mode": "tcoil", "chains": TAP, "vias": vias}, VALUES)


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
