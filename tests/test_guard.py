import math

import pytest

from conftest import shapes

TAP = {"n": ("psubdiff", "psubdiffcont"), "p": ("nsubdiff", "nsubdiffcont")}

# sky130 in 5 nm steps: licon.2, mcon.2, met1.4, licon.5c, licon.7, met1.2, diff/tap.3, met1.3b
CONTACT_SPACE = 34
CUT_SPACE = 38
METAL_ENCLOSURE = 6
ACROSS = 12
ALONG = 24
CLEARANCE = 54
WIDE_SPACE = 56

# sg13g2 in 5 nm steps: Cnt.b1 between rows, M1.c1, Cnt.c on all sides, Act.b, M1.e
SG13G2 = {"row_space": 40, "metal_enclosure": 10, "enclosure": 14, "clearance": 42, "wide_space": 44}
SG13G2_ROW = "w 1.0 l 0.5 fingers 2 dummies 1 bus 0.3"


def ring(tcl, kind, width, generator="mos", parameters="w 1.0 l 0.5 fingers 2 dummies 1 bus 0.5", kit="sky130"):
    found, _ = shapes(tcl, generator, f"type {kind} {parameters} guard {width}", kit)
    tap, contact = TAP[kind]
    sides = [shape[1:] for shape in found if shape[0] == tap]
    assert len(sides) == 4
    outer = (min(s[0] for s in sides), min(s[1] for s in sides), max(s[2] for s in sides), max(s[3] for s in sides))
    bottom = min(sides, key=lambda s: s[1])
    left = min(sides, key=lambda s: s[0] if s[2] - s[0] < s[3] - s[1] else math.inf)
    right = max(sides, key=lambda s: s[2] if s[2] - s[0] < s[3] - s[1] else -math.inf)
    top = max(sides, key=lambda s: s[3])
    inner = (left[2], bottom[3], right[0], top[1])
    contacts = [shape[1:] for shape in found if shape[0] == contact]
    return found, outer, inner, contacts


def sg13g2_ring(tcl, kind, width):
    return ring(tcl, kind, width, parameters=SG13G2_ROW, kit="sg13g2")


def in_ring(box, outer, inner):
    x1, y1, x2, y2 = box
    return (outer[0] <= x1 and outer[1] <= y1 and x2 <= outer[2] and y2 <= outer[3]
            and not (inner[0] < x2 and x1 < inner[2] and inner[1] < y2 and y1 < inner[3]))


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def grow(box, x, y):
    return (box[0] - x, box[1] - y, box[2] + x, box[3] + y)


WIDTHS = ["0.29", "0.295", "0.55", "0.575", "0.595", "0.6", "0.645", "0.65", "1.0", "3.5"]


@pytest.mark.parametrize("width,rows", [("0.29", 1), ("0.645", 1), ("0.65", 2), ("1.005", 2), ("1.01", 3)])
def test_contact_rows_fill_the_width(tcl, width, rows):
    # hand count: 1 + (width - 2 x 0.06 - 0.17) // (0.17 + 0.19) rows
    _, _, inner, contacts = ring(tcl, "n", width)
    assert len([box for box in contacts if box[3] <= inner[1]]) == rows


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width", WIDTHS)
def test_ring_cuts_stay_on_their_contact_rows(tcl, kind, width):
    found, outer, inner, contacts = ring(tcl, kind, width)
    cuts = [shape[1:] for shape in found if shape[0] == "viali" and in_ring(shape[1:], outer, inner)]
    assert sorted(cuts) == sorted(contacts)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width", WIDTHS)
def test_ring_contact_rows_keep_their_spacing(tcl, kind, width):
    _, _, _, contacts = ring(tcl, kind, width)
    for index, a in enumerate(contacts):
        for b in contacts[index + 1:]:
            assert distance(a, b) >= max(CONTACT_SPACE, CUT_SPACE), (a, b)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width", WIDTHS)
def test_ring_contacts_are_enclosed(tcl, kind, width):
    _, outer, inner, contacts = ring(tcl, kind, width)
    for box in contacts:
        horizontal = box[2] - box[0] > box[3] - box[1]
        enclosed = grow(box, ALONG, ACROSS) if horizontal else grow(box, ACROSS, ALONG)
        assert in_ring(enclosed, outer, inner), box
        assert in_ring(grow(box, METAL_ENCLOSURE, METAL_ENCLOSURE), outer, inner), box


def nearest_metal_inside(found, outer, inner):
    inside = [shape[1:] for shape in found if shape[0] == "metal1" and not in_ring(shape[1:], outer, inner)]
    assert inside
    return min(min(box[0] - inner[0], box[1] - inner[1], inner[2] - box[2], inner[3] - box[3]) for box in inside)


def open_places(found, outer, inner, layer):
    middle = [((outer[0] + inner[0]) // 2, y) for y in range(outer[1] + 1, outer[3])] \
        + [((outer[2] + inner[2]) // 2, y) for y in range(outer[1] + 1, outer[3])] \
        + [(x, (outer[1] + inner[1]) // 2) for x in range(outer[0] + 1, outer[2])] \
        + [(x, (outer[3] + inner[3]) // 2) for x in range(outer[0] + 1, outer[2])]
    boxes = [shape[1:] for shape in found if shape[0] == layer]
    return [p for p in middle if not any(b[0] <= p[0] <= b[2] and b[1] <= p[1] <= b[3] for b in boxes)]


@pytest.mark.parametrize("width,gap", [("0.29", CLEARANCE), ("3.0", CLEARANCE), ("3.005", WIDE_SPACE), ("3.5", WIDE_SPACE)])
def test_wide_ring_keeps_the_wide_metal_spacing(tcl, width, gap):
    found, outer, inner, _ = ring(tcl, "n", width)
    assert nearest_metal_inside(found, outer, inner) == gap


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width", ["0.595", "1.0", "3.5"])
def test_wide_ring_is_closed_on_every_layer(tcl, kind, width):
    found, outer, inner, _ = ring(tcl, kind, width)
    tap = TAP[kind][0]
    for layer in (tap, "locali", "metal1"):
        gaps = open_places(found, outer, inner, layer)
        assert not gaps, f"{layer} ring open at {gaps[:3]}"


SG13G2_WIDTHS = ["0.3", "0.305", "0.655", "0.66", "1.0", "1.02", "3.5"]


@pytest.mark.parametrize("width,rows", [("0.3", 1), ("0.655", 1), ("0.66", 2), ("1.015", 2), ("1.02", 3)])
def test_sg13g2_contact_rows_fill_the_width(tcl, width, rows):
    # hand count: 1 + (width - 2 x 0.07 - 0.16) // (0.16 + 0.20) rows
    _, _, inner, contacts = sg13g2_ring(tcl, "n", width)
    assert len([box for box in contacts if box[3] <= inner[1]]) == rows


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width", SG13G2_WIDTHS)
def test_sg13g2_ring_contact_rows_keep_their_spacing(tcl, kind, width):
    _, _, _, contacts = sg13g2_ring(tcl, kind, width)
    for index, a in enumerate(contacts):
        for b in contacts[index + 1:]:
            assert distance(a, b) >= SG13G2["row_space"], (a, b)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width", SG13G2_WIDTHS)
def test_sg13g2_ring_contacts_are_enclosed(tcl, kind, width):
    _, outer, inner, contacts = sg13g2_ring(tcl, kind, width)
    enclosure = SG13G2["enclosure"]
    for box in contacts:
        assert in_ring(grow(box, enclosure, enclosure), outer, inner), box
        assert in_ring(grow(box, SG13G2["metal_enclosure"], SG13G2["metal_enclosure"]), outer, inner), box


@pytest.mark.parametrize("width,gap", [("0.3", SG13G2["clearance"]), ("0.305", SG13G2["wide_space"]),
                                       ("3.5", SG13G2["wide_space"])])
def test_sg13g2_wide_ring_keeps_the_wide_metal_spacing(tcl, width, gap):
    found, outer, inner, _ = sg13g2_ring(tcl, "n", width)
    assert nearest_metal_inside(found, outer, inner) == gap


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("width", ["0.3", "0.66", "3.5"])
def test_sg13g2_ring_is_closed_on_every_layer(tcl, kind, width):
    found, outer, inner, _ = sg13g2_ring(tcl, kind, width)
    tap = TAP[kind][0]
    for layer in (tap, "metal1"):
        gaps = open_places(found, outer, inner, layer)
        assert not gaps, f"{layer} ring open at {gaps[:3]}"


def test_sg13g2_nwell_encloses_the_tie_ring(tcl):
    found, outer, _, _ = sg13g2_ring(tcl, "p", "0.3")
    wells = [shape[1:] for shape in found if shape[0] == "nwell"]
    # NW.e: 0.24 um of n-well around the n-tie
    assert wells == [grow(outer, 48, 48)]
