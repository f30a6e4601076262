import pytest

from conftest import refused, accepted


def check(tcl, generator, **values):
    parameters = " ".join(f"{key} {value}" for key, value in values.items())
    return tcl(f"domlay::use sky130; domlay::{generator}::check {{{parameters}}}")


def mirror(tcl, **values):
    return check(tcl, "mirror", **values)


def guard(tcl, **values):
    return check(tcl, "guard", **values)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_at_minimum(tcl, kind):
    accepted(mirror(tcl, type=kind, w=0.42))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_one_grid_step_below_minimum(tcl, kind):
    refused(mirror(tcl, type=kind, w=0.415), "w 0.415", "diff/tap.2", "sky130")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_length_at_minimum(tcl, kind):
    accepted(mirror(tcl, type=kind, l=0.15))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_length_one_grid_step_below_minimum(tcl, kind):
    refused(mirror(tcl, type=kind, l=0.145), "l 0.145", "poly.1a", "sky130")


def test_ratio_at_one(tcl):
    accepted(mirror(tcl, ratio=1))


def test_ratio_below_one(tcl):
    refused(mirror(tcl, ratio=0), "ratio '0'", "at least 1")


def test_fractional_ratio(tcl):
    refused(mirror(tcl, ratio=1.5), "ratio '1.5'")


def test_dummies_at_zero(tcl):
    accepted(mirror(tcl, dummies=0))


def test_negative_dummies(tcl):
    refused(mirror(tcl, dummies=-1), "dummies '-1'", "at least 0")


def test_guard_width_at_minimum(tcl):
    accepted(guard(tcl, width=0.29))


def test_guard_width_below_minimum(tcl):
    refused(guard(tcl, width=0.285), "width 0.285", "licon.1", "licon.5c", "sky130")


def test_mirror_passes_guard_width_on(tcl):
    refused(mirror(tcl, guard=0.285), "licon.5c")


def test_unknown_type(tcl):
    refused(mirror(tcl, type="x"), "type 'x'")
    refused(guard(tcl, type="x"), "type 'x'")


def test_garbled_numbers(tcl):
    refused(mirror(tcl, w="wide"), "'wide'")
    refused(mirror(tcl, ratio="four"), "'four'")
    refused(guard(tcl, width="thin"), "'thin'")


def test_narrow_bus_refused_at_geometry(tcl):
    refused(tcl("domlay::use sky130; domlay::mirror::geometry {bus 0.3}"), "via.1a")


@pytest.mark.parametrize("generator", ["mirror", "mos"])
def test_bus_below_the_wide_metal_width(tcl, generator):
    accepted(check(tcl, generator, bus=3.0))


# tests/test_wide_bus.py measures the spacing that a wide bus keeps
@pytest.mark.parametrize("generator", ["mirror", "mos"])
def test_bus_at_the_wide_metal_width(tcl, generator):
    accepted(check(tcl, generator, bus=3.005))


def test_wide_guard_width_accepted(tcl):
    accepted(guard(tcl, width=3.5))
    accepted(mirror(tcl, guard=1.0))


def sg13g2(tcl, generator, **values):
    parameters = " ".join(f"{key} {value}" for key, value in {"bus": 0.3, "guard": 0.3, **values}.items())
    return tcl(f"domlay::use sg13g2; domlay::{generator}::check {{{parameters}}}")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_sg13g2_width_at_a_contacted_column(tcl, kind):
    accepted(sg13g2(tcl, "mirror", type=kind, w=0.3))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_sg13g2_width_one_grid_step_below_a_contacted_column(tcl, kind):
    refused(sg13g2(tcl, "mirror", type=kind, w=0.295), "w 0.295", "Cnt.a+2*Cnt.c", "sg13g2")


@pytest.mark.parametrize("kind,rule", [("n", "Gat.a1"), ("p", "Gat.a2")])
def test_sg13g2_length(tcl, kind, rule):
    accepted(sg13g2(tcl, "mirror", type=kind, l=0.13))
    refused(sg13g2(tcl, "mirror", type=kind, l=0.125), "l 0.125", rule, "sg13g2")


def test_sg13g2_guard_width(tcl):
    accepted(tcl("domlay::use sg13g2; domlay::guard::check {width 0.3}"))
    refused(tcl("domlay::use sg13g2; domlay::guard::check {width 0.295}"), "width 0.295", "Cnt.a", "Cnt.c", "sg13g2")


@pytest.mark.parametrize("generator", ["mirror", "mos"])
def test_sg13g2_bus_at_the_wide_metal_width(tcl, generator):
    accepted(sg13g2(tcl, generator, bus=0.3))
    accepted(sg13g2(tcl, generator, bus=0.305))


def test_sg13g2_bus_narrower_than_a_via(tcl):
    accepted(tcl("domlay::use sg13g2; domlay::mirror::geometry {bus 0.29 guard 0.3}"))
    refused(tcl("domlay::use sg13g2; domlay::mirror::geometry {bus 0.285 guard 0.3}"), "V1.a+2*Mn.c", "sg13g2")
