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


@pytest.mark.parametrize("generator", ["mirror", "mos"])
def test_bus_at_the_wide_metal_width(tcl, generator):
    refused(check(tcl, generator, bus=3.005), "bus 3.005", "met1.3b", "sky130")


def test_wide_guard_width_accepted(tcl):
    accepted(guard(tcl, width=3.5))
    accepted(mirror(tcl, guard=1.0))
