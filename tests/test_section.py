import math

import pytest

from domlay_model import section
from domlay_model.record import Unusable

SKY130_BOTTOM = 6.0011 - 0.63
SKY130_PERMITTIVITY = 6.32 * SKY130_BOTTOM * 1e-12 / section.EPSILON0


def complete_elliptic(modulus):
    a, b = 1.0, math.sqrt(1 - modulus * modulus)
    for _ in range(40):
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def test_permittivity_by_hand():
    # 6.32 aF/um2 at 5.3711 um is 6.32e-6 F/m2 x 5.3711e-6 m / 8.8542e-12 F/m
    assert section.permittivity(6.32, SKY130_BOTTOM) == pytest.approx(3.8338, abs=1e-4)
    assert SKY130_PERMITTIVITY == pytest.approx(section.permittivity(6.32, SKY130_BOTTOM), rel=1e-12, abs=0)


# Two thin coplanar strips of width w at a gap s with no ground couple by
# eps K(k') / K(k) with k = s / (s + 2 w) (conformal mapping). At w = s =
# 2 um, k = 1/3, K(k) = 1.6174, K(k') = 2.5286 and eps0 x 1.5634 =
# 13.843 aF/um. In two dimensions a ground plane takes its share of the
# field however far it lies, shrinking only as 1 / ln h, so the coupling
# rises towards that value as the ground recedes and stays below it.
def test_thin_strips_approach_the_conformal_map_as_the_ground_recedes():
    k = 1 / 3
    assert (complete_elliptic(k), complete_elliptic(math.sqrt(1 - k * k))) == pytest.approx((1.6174, 2.5286), abs=1e-4)
    hand = section.EPSILON0 * complete_elliptic(math.sqrt(1 - k * k)) / complete_elliptic(k) * 1e12
    assert hand == pytest.approx(13.843, abs=0.001)
    found = [section.coupling(2.0, 2.0, 0.002, 2.0, height, 1.0) for height in (40.0, 400.0, 4000.0, 40000.0)]
    assert found == sorted(found) and found[-1] < hand
    assert found[-1] == pytest.approx(hand, rel=0.1, abs=0)


# Thick lines close together couple mostly through their facing walls, eps t / g.
def test_facing_walls_approach_the_parallel_plate():
    plate = section.EPSILON0 * 20.0 / 0.2 * 1e12
    found = section.coupling(2.0, 2.0, 20.0, 0.2, 5.0, 1.0)
    assert plate < found < 1.1 * plate


# The 60 um metal5 pair of the design, 2 um wide and 1.6 um apart, which a
# FastCap2 run with a uniform oxide of 3.9 over a ground plane put at 3.8 fF.
def test_metal5_pair_against_the_field_solve_of_the_design():
    per_um = section.coupling(2.0, 2.0, 1.26, 1.6, SKY130_BOTTOM, SKY130_PERMITTIVITY)
    assert per_um == pytest.approx(62.906, abs=0.001)
    assert per_um * 60 * 3.9 / SKY130_PERMITTIVITY == pytest.approx(3800, rel=0.05, abs=0)


def test_ground_takes_coupling_away():
    near = section.coupling(2.0, 2.0, 1.0, 4.0, 1.0, 4.0)
    far = section.coupling(2.0, 2.0, 1.0, 4.0, 100.0, 4.0)
    assert near < far


@pytest.mark.parametrize("widths", [(2.0, 6.0), (6.0, 2.0)])
def test_unequal_widths_in_both_orders(widths):
    assert section.coupling(*widths, 3.0, 2.0, 11.23, 4.1) == pytest.approx(
        section.coupling(*reversed(widths), 3.0, 2.0, 11.23, 4.1), rel=1e-6, abs=0)
    assert section.coupling(2.0, 2.0, 3.0, 2.0, 11.23, 4.1) < section.coupling(*widths, 3.0, 2.0, 11.23, 4.1)


def test_panels_are_fine_enough(monkeypatch):
    coarse = section.coupling(2.0, 2.0, 3.0, 2.0, 11.23, 4.1)
    monkeypatch.setattr(section, "PANELS", 2 * section.PANELS)
    section._coupling.cache_clear()
    try:
        fine = section.coupling(2.0, 2.0, 3.0, 2.0, 11.23, 4.1)
    finally:
        section._coupling.cache_clear()
    assert fine == pytest.approx(coarse, rel=0.005, abs=0)


@pytest.mark.parametrize("sizes", [(0.0, 2.0, 1.0, 1.0, 5.0, 4.0), (2.0, 2.0, 1.0, -1.0, 5.0, 4.0),
                                   (2.0, 2.0, 1.0, 1.0, 5.0, 0.0), (2.0, 2.0, float("nan"), 1.0, 5.0, 4.0),
                                   (2.0, 2.0, 1.0, "1", 5.0, 4.0), (2.0, 2.0, 1.0, True, 5.0, 4.0)])
def test_refuses_a_size_that_is_not_positive(sizes):
    with pytest.raises(Unusable, match="not positive"):
        section.coupling(*sizes)
