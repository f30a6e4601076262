import math

import numpy as np
import pytest

from domlay_model import greenhouse, neumann

UM = 1e-6


def brute_gmd(across, up, width_a, thickness_a, width_b, thickness_b, count=48):
    """The mean of ln r over the two sections by the midpoint rule on a count by count grid of each."""
    cells = (np.arange(count) + 0.5) / count - 0.5
    x_a, y_a = (grid.ravel() for grid in np.meshgrid(cells * width_a, cells * thickness_a))
    x_b, y_b = (grid.ravel() for grid in np.meshgrid(cells * width_b + across, cells * thickness_b + up))
    total = sum(np.log(np.hypot(x_b[None, :] - x_a[start:start + 256, None], y_b[None, :] - y_a[start:start + 256, None])).sum()
                for start in range(0, len(x_a), 256))
    return math.exp(total / len(x_a) ** 2)


# Sections in um, width along the first offset and thickness along the second.
# The touching pairs share an edge, where ln r is singular.
CASES = {
    "side by side": (4.0, 0.0, 2.0, 3.0, 2.0, 3.0),
    "stacked": (0.0, 5.3, 2.0, 3.0, 2.0, 1.0),
    "diagonal": (3.0, 4.0, 2.0, 3.0, 1.0, 1.26),
    "touching side by side": (2.0, 0.0, 2.0, 3.0, 2.0, 3.0),
    "touching stacked": (0.5, 2.0, 2.0, 3.0, 3.0, 1.0),
    "touching at a corner": (2.0, 2.0, 2.0, 2.0, 2.0, 2.0),
}


@pytest.mark.parametrize("case", CASES.values(), ids=CASES.keys())
def test_against_quadrature(case):
    assert greenhouse.section_gmd(*case) == pytest.approx(brute_gmd(*case), rel=1e-3, abs=0)


@pytest.mark.parametrize("case", CASES.values(), ids=CASES.keys())
def test_both_orders(case):
    across, up, width_a, thickness_a, width_b, thickness_b = case
    assert greenhouse.section_gmd(-across, -up, width_b, thickness_b, width_a, thickness_a) == pytest.approx(
        greenhouse.section_gmd(*case), rel=1e-12, abs=0)


# Greenhouse's series for two equal side-by-side strips of width w at a
# centre distance d, with ratio = (d / w)^2:
#   ln g = ln d - 1 / 12 ratio - 1 / 60 ratio^2 - 1 / 168 ratio^3 - 1 / 360 ratio^4 - 1 / 660 ratio^5 - ...
# Strips 2 um wide and 2 nm thick.
@pytest.mark.parametrize("distance", [3.0, 4.0, 10.0])
def test_thin_strips(distance):
    ratio = (distance / 2.0) ** 2
    series = sum(1 / (denominator * ratio ** power) for power, denominator in enumerate([12, 60, 168, 360, 660], 1))
    assert greenhouse.section_gmd(distance, 0.0, 2.0, 0.002, 2.0, 0.002) == pytest.approx(
        distance * math.exp(-series), rel=1e-5, abs=0)


# The mean distance of a w by t rectangle from itself, by Grover's formula
# (Inductance Calculations, the chapter on geometric mean distances):
#   ln g = ln sqrt(w^2 + t^2) - (w^2 / 12 t^2) ln(1 + t^2 / w^2) - (t^2 / 12 w^2) ln(1 + w^2 / t^2)
#          + (2w / 3t) atan(t / w) + (2t / 3w) atan(w / t) - 25 / 12.
# With w = 2 um and t = 3 um
#   ln sqrt(13)                    =  1.282475
#   -(4 / 108) ln(13 / 4)          = -0.043654
#   -(9 / 48) ln(13 / 9)           = -0.068948
#   (4 / 9) atan(1.5)              =  0.436797
#   (1 / 1) atan(2 / 3)            =  0.588003
#   -25 / 12                       = -2.083333
#   ln g = 0.111339, g = 1.117774 um,
# a little above the 0.2235 (w + t) = 1.1175 um of the usual approximation.
def test_own_distance_by_hand():
    terms = [math.log(math.sqrt(13)), -4 / 108 * math.log(13 / 4), -9 / 48 * math.log(13 / 9), 4 / 9 * math.atan(1.5),
             math.atan(2 / 3), -25 / 12]
    assert [round(term, 6) for term in terms] == [1.282475, -0.043654, -0.068948, 0.436797, 0.588003, -2.083333]
    assert greenhouse.section_gmd(0.0, 0.0, 2.0, 3.0, 2.0, 3.0) == pytest.approx(1.117774, rel=1e-6, abs=0)


# Past FAR section sizes the expansion to second order takes over. Just
# either side of the change both agree with the quadrature.
@pytest.mark.parametrize("sizes", [19.99, 20.01])
def test_far_expansion(sizes):
    case = (sizes * 3.0 * 0.6, sizes * 3.0 * 0.8, 2.0, 3.0, 1.0, 1.26)
    assert greenhouse.section_gmd(*case) == pytest.approx(brute_gmd(*case, count=24), rel=1e-6, abs=0)


def test_arrays():
    found = greenhouse.section_gmd(np.array([[4.0], [0.0]]), np.array([[0.0], [5.3]]), 2.0, 3.0, np.array([2.0, 1.0]), 3.0)
    assert found.shape == (2, 2)
    assert found[1, 0] == pytest.approx(greenhouse.section_gmd(0.0, 5.3, 2.0, 3.0, 2.0, 3.0), rel=1e-12, abs=0)


@pytest.mark.parametrize("case", [(4.0, 0.0, 0.0, 3.0, 2.0, 3.0), (4.0, 0.0, 2.0, 3.0, 2.0, -3.0),
                                  (float("nan"), 0.0, 2.0, 3.0, 2.0, 3.0), (4.0, 0.0, 2.0, float("inf"), 2.0, 3.0)])
def test_bad_sections_are_refused(case):
    with pytest.raises(ValueError, match="section"):
        greenhouse.section_gmd(*case)


def bar(y, z, width, thickness):
    return np.array([[0, y * UM, z * UM, 100 * UM, y * UM, z * UM, width * UM, thickness * UM]])


# Two bars 100 um long at a 4 um pitch, side by side and on the two layers.
# Greenhouse's strip distance put the first pair 1.46 % above the Neumann
# integral at 3 um thickness.
@pytest.mark.parametrize("first, second", [
    (bar(0, 0, 2, 3), bar(4, 0, 2, 3)),
    (bar(0, 0, 2, 1.26), bar(4, 0, 2, 1.26)),
    (bar(0, 12.73, 2, 3), bar(0, 7.43, 2, 2)),
    (bar(0, 12.73, 6, 3), bar(5, 7.43, 2, 2)),
])
def test_parallel_bars_against_neumann(first, second):
    assert greenhouse.inductance(first, second) == pytest.approx(neumann.mutual(first, second), rel=3e-3, abs=0)
