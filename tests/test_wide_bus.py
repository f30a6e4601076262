import pytest

from conftest import accepted, nets, refused, shapes

# In 5 nm steps. Metal1: met1.2 and met1.3b on SKY130, M1.b, M1.e and M1.f
# on SG13G2. Metal2: met2.2 and met2.3b, Mn.b, Mn.e and Mn.f. The ring's
# clearance is at least diff/tap.3 (0.27 um) on SKY130 and Act.b (0.21 um)
# on SG13G2.
METAL1 = {"sky130": [(0, 28), (601, 56)], "sg13g2": [(0, 36), (61, 44), (2001, 120)]}
METAL2 = {"sky130": [(0, 28), (601, 56)], "sg13g2": [(0, 42), (79, 48), (2001, 120)]}
TAP_SPACE = {"sky130": 54, "sg13g2": 42}

# a bus at each side of every wide-metal width, in um
BUSES = {"sky130": ["3.0", "3.005"], "sg13g2": ["0.3", "0.305", "0.39", "0.395", "10.0", "10.005"]}
CASES = [(kit, bus) for kit, buses in BUSES.items() for bus in buses]

ROW = "type n w 1.0 l 0.5 fingers 4 dummies 1"
MIRROR = "type n w 1.0 l 0.5 ratio 3 dummies 1"
PAIR = "type n w 1.0 l 0.5 fingers 8 rows 2 dummies 1"


def expected(table, kit, bus):
    steps = round(float(bus) * 200)
    return max(space for width, space in table[kit] if steps >= width)


def gap(a, b):
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def labelled(labels, layer):
    return {label[0]: label[2:] for label in labels if label[1] == layer}


def nearest_other_net(kit, found, box, layer):
    owner = nets(kit, found)
    own = {owner[index] for index, shape in enumerate(found) if shape[0] == layer and gap(shape[1:], box) < 0}
    return min(gap(shape[1:], box) for index, shape in enumerate(found)
               if shape[0] == layer and owner[index] not in own)


def track_gaps(boxes):
    ordered = sorted(boxes, key=lambda box: box[1])
    return [upper[1] - lower[3] for lower, upper in zip(ordered, ordered[1:])]


@pytest.mark.parametrize("kit,bus", CASES)
@pytest.mark.parametrize("generator,parameters", [("mos", ROW), ("mirror", MIRROR)])
def test_source_bus_keeps_the_metal1_space_of_its_width(tcl, kit, bus, generator, parameters):
    found, labels = shapes(tcl, generator, f"{parameters} bus {bus}", kit)
    source = labelled(labels, "metal1")["S"]
    assert source[3] - source[1] == round(float(bus) * 200)
    assert nearest_other_net(kit, found, source, "metal1") == expected(METAL1, kit, bus)


@pytest.mark.parametrize("kit,bus", CASES)
def test_ring_keeps_the_space_of_the_bus_inside_it(tcl, kit, bus):
    found, labels = shapes(tcl, "mos", f"{ROW} bus {bus}", kit)
    source = labelled(labels, "metal1")["S"]
    ring = [shape[1:] for shape in found if shape[0] == "metal1" and shape[4] < source[1]]
    assert min(source[1] - box[3] for box in ring) == max(expected(METAL1, kit, bus), TAP_SPACE[kit])


@pytest.mark.parametrize("kit,bus", CASES)
@pytest.mark.parametrize("generator,parameters,count", [("mos", ROW, 2), ("mirror", MIRROR, 2), ("ccpair", PAIR, 5)])
def test_tracks_keep_the_metal2_space_of_their_width(tcl, kit, bus, generator, parameters, count):
    _, labels = shapes(tcl, generator, f"{parameters} bus {bus}", kit)
    tracks = labelled(labels, "metal2")
    assert len(tracks) == count
    gaps = track_gaps(tracks.values())
    if generator == "ccpair":
        # source and gate tracks below the first row, drain tracks above it
        gaps = [gaps[0], gaps[1], gaps[3]]
    assert set(gaps) == {expected(METAL2, kit, bus)}


# met1.3a of SKY130 spaces metal1 attached to a line wider than 3 um by
# 0.28 um over the first 0.28 um from it. Two source straps 60 nm plus l
# apart leave the bus closer than that for l below 0.22 um, and are joined
# there. The mirror has two such pairs, a dummy column beside the first and
# the last source column.
def attached(found, source, length):
    owner = nets("sky130", found)
    net = next(owner[index] for index, shape in enumerate(found) if shape[0] == "metal1" and shape[1:] == source)
    top = source[3] + length
    return [(shape[1], source[3], shape[3], min(shape[4], top)) for index, shape in enumerate(found)
            if shape[0] == "metal1" and owner[index] == net and shape[2] < top and shape[4] > source[3]]


def pieces(boxes):
    merged = []
    for box in sorted(boxes):
        if merged and box[0] <= merged[-1][2]:
            merged[-1] = (merged[-1][0], box[1], max(merged[-1][2], box[2]), box[3])
        else:
            merged.append(box)
    return merged


@pytest.mark.parametrize("l,bus,least", [("0.215", "3.005", 56), ("0.22", "3.005", 56), ("0.15", "4.0", 56),
                                         ("0.15", "3.0", 42)])
def test_straps_leave_a_wide_bus_at_the_halo_space(tcl, l, bus, least):
    found, labels = shapes(tcl, "mirror", f"type n w 1.0 l {l} ratio 3 dummies 1 bus {bus}", "sky130")
    source = labelled(labels, "metal1")["S"]
    joined = pieces(attached(found, source, 56))
    assert min(right[0] - left[2] for left, right in zip(joined, joined[1:])) >= least


def test_straps_beside_a_bus_just_below_the_wide_width_are_not_joined(tcl):
    narrow, _ = shapes(tcl, "mirror", "type n w 1.0 l 0.15 ratio 3 dummies 1 bus 3.0", "sky130")
    wide, _ = shapes(tcl, "mirror", "type n w 1.0 l 0.15 ratio 3 dummies 1 bus 3.005", "sky130")
    metal = [shape for shape in wide if shape[0] == "metal1"]
    assert len(metal) == len([shape for shape in narrow if shape[0] == "metal1"]) + 2


def check(tcl, kit, generator, parameters):
    return tcl(f"domlay::use {kit}; domlay::{generator}::check {{{parameters}}}")


GENERATORS = [("mos", ROW), ("mirror", MIRROR), ("ccpair", PAIR)]


@pytest.mark.parametrize("generator,parameters", GENERATORS)
def test_bus_as_wide_as_a_line_without_slots_is_accepted(tcl, generator, parameters):
    accepted(check(tcl, "sg13g2", generator, f"{parameters} bus 30.0"))


@pytest.mark.parametrize("generator,parameters", GENERATORS)
def test_bus_wider_than_a_line_without_slots_is_refused(tcl, generator, parameters):
    refused(check(tcl, "sg13g2", generator, f"{parameters} bus 30.005"), f"domlay::{generator}", "bus 30.005",
            "Slt.c", "sg13g2")


@pytest.mark.parametrize("generator,parameters", GENERATORS)
def test_sky130_has_no_widest_bus(tcl, generator, parameters):
    accepted(check(tcl, "sky130", generator, f"{parameters} bus 40.0"))


def test_guard_ring_wider_than_a_line_without_slots_is_refused(tcl):
    accepted(tcl("domlay::use sg13g2; domlay::guard::check {width 30.0}"))
    refused(tcl("domlay::use sg13g2; domlay::guard::check {width 30.005}"), "width 30.005", "Slt.c", "sg13g2")


@pytest.mark.parametrize("bus", ["wide", "0", "-1.0", ""])
@pytest.mark.parametrize("generator,parameters", GENERATORS)
def test_bus_that_is_no_width_is_refused(tcl, generator, parameters, bus):
    refused(check(tcl, "sg13g2", generator, f"{parameters} bus {{{bus}}}"), f"bus '{bus}'")


@pytest.mark.parametrize("kit,bus,rule", [("sky130", "0.315", "via.1a"), ("sg13g2", "0.285", "V1.a+2*Mn.c")])
@pytest.mark.parametrize("generator,parameters", GENERATORS)
def test_bus_too_narrow_for_a_via_is_refused(tcl, kit, bus, rule, generator, parameters):
    refused(tcl(f"domlay::use {kit}; domlay::{generator}::geometry {{{parameters} bus {bus}}}"), rule, kit)
