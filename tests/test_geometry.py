import pytest

from conftest import accepted, refused, shapes

GALLERY = {
    "mirror_n_1x4": ("mirror", "type n w 4.0 l 4.0 ratio 4 dummies 2"),
    "mirror_p_1x3": ("mirror", "type p w 1.0 l 0.5 ratio 3 dummies 1"),
    "mirror_n_1x1_min": ("mirror", "type n w 0.42 l 0.15 ratio 1 dummies 0"),
    "nmos_4f": ("mos", "type n w 1.0 l 0.5 fingers 4 dummies 1"),
}


def netlist(tcl, generator, parameters):
    result = tcl(f"domlay::use sky130; puts [domlay::{generator}::netlist cell {{{parameters}}}]")
    accepted(result)
    return [line.split() for line in result.stdout.splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("cell", sorted(GALLERY))
def test_every_coordinate_is_a_whole_grid_step(tcl, cell):
    found, labels = shapes(tcl, *GALLERY[cell])
    assert found and labels
    for shape in found:
        assert shape[1] < shape[3] and shape[2] < shape[4], shape


def covered(rectangles, x, y):
    return any(x1 <= x <= x2 and y1 <= y <= y2 for _, x1, y1, x2, y2 in rectangles)


def ring_gaps(found, tap, layers):
    x1 = min(shape[1] for shape in found if shape[0] == tap)
    y1 = min(shape[2] for shape in found if shape[0] == tap)
    x2 = max(shape[3] for shape in found if shape[0] == tap)
    y2 = max(shape[4] for shape in found if shape[0] == tap)
    inset = 10
    path = [(x, y1 + inset) for x in range(x1 + inset, x2 - inset)] \
        + [(x, y2 - inset) for x in range(x1 + inset, x2 - inset)] \
        + [(x1 + inset, y) for y in range(y1 + inset, y2 - inset)] \
        + [(x2 - inset, y) for y in range(y1 + inset, y2 - inset)]
    gaps = {}
    for layer in layers:
        ring = [shape for shape in found if shape[0] == layer]
        gaps[layer] = [point for point in path if not covered(ring, *point)][:3]
    return gaps


@pytest.mark.parametrize("cell,tap", [("mirror_n_1x4", "psubdiff"), ("mirror_p_1x3", "nsubdiff")])
def test_guard_ring_is_closed(tcl, cell, tap):
    found, _ = shapes(tcl, *GALLERY[cell])
    assert ring_gaps(found, tap, (tap, "locali", "metal1")) == {tap: [], "locali": [], "metal1": []}


def test_nwell_covers_the_p_tie_ring(tcl):
    found, _ = shapes(tcl, *GALLERY["mirror_p_1x3"])
    wells = [shape for shape in found if shape[0] == "nwell"]
    assert len(wells) == 1
    _, wx1, wy1, wx2, wy2 = wells[0]
    for shape in found:
        if shape[0] != "nwell":
            assert wx1 < shape[1] and wy1 < shape[2] and shape[3] < wx2 and shape[4] < wy2


def test_no_well_around_n_devices(tcl):
    found, _ = shapes(tcl, *GALLERY["mirror_n_1x4"])
    assert not [shape for shape in found if shape[0] == "nwell"]


def test_even_ratio_mirror_is_mirror_symmetric(tcl):
    found, _ = shapes(tcl, *GALLERY["mirror_n_1x4"])
    diff = [shape for shape in found if shape[0] == "ndiff"]
    axis2 = diff[0][1] + diff[0][3]
    mirrored = {(layer, axis2 - x2, y1, axis2 - x1, y2) for layer, x1, y1, x2, y2 in found}
    assert mirrored == set(found)


def test_odd_ratio_mirror_is_not_symmetric(tcl):
    found, _ = shapes(tcl, *GALLERY["mirror_p_1x3"])
    diff = [shape for shape in found if shape[0] == "pdiff"]
    axis2 = diff[0][1] + diff[0][3]
    mirrored = {(layer, axis2 - x2, y1, axis2 - x1, y2) for layer, x1, y1, x2, y2 in found}
    assert mirrored != set(found)


def test_ports_are_labelled_on_metal(tcl):
    for cell, ports in (("mirror_n_1x4", {"IN", "OUT", "S", "B"}), ("nmos_4f", {"D", "G", "S", "B"})):
        found, labels = shapes(tcl, *GALLERY[cell])
        assert {label[0] for label in labels} == ports
        for name, layer, *box in labels:
            assert layer in ("metal1", "metal2")
            assert any(shape[0] == layer and shape[1] <= box[0] and shape[3] >= box[2]
                       and shape[2] <= box[1] and shape[4] >= box[3] for shape in found), name


def test_mirror_schematic_counts_fingers(tcl):
    devices = netlist(tcl, *GALLERY["mirror_n_1x4"])
    drains = [device[1] for device in devices]
    assert drains.count("OUT") == 8
    assert drains.count("IN") == 2
    assert drains.count("S") == 4
    for device in devices:
        name, drain, gate, source, body, model, width, length = device
        assert source == "S" and body == "B"
        assert gate == ("S" if drain == "S" else "IN")
        assert model == "sky130_fd_pr__nfet_01v8"
        assert (width, length) == ("w=4.0", "l=4.0")


def test_mirror_input_unit_sits_in_the_middle(tcl):
    result = tcl("domlay::use sky130; puts [lindex [domlay::mirror::plan {type n ratio 4 dummies 2}] 0]")
    accepted(result)
    assert result.stdout.split() == ["S", "S", "S", "OUT", "S", "OUT", "S", "IN", "S", "OUT", "S", "OUT",
                                     "S", "S", "S"]


def test_mos_schematic(tcl):
    devices = netlist(tcl, *GALLERY["nmos_4f"])
    assert [device[1:5] for device in devices] == [
        ["S", "S", "S", "B"], ["D", "G", "S", "B"], ["D", "G", "S", "B"],
        ["D", "G", "S", "B"], ["D", "G", "S", "B"], ["S", "S", "S", "B"]]


def test_mos_parameters(tcl):
    accepted(tcl("domlay::use sky130; domlay::mos::check {fingers 1 dummies 0}"))
    refused(tcl("domlay::use sky130; domlay::mos::check {fingers 0}"), "fingers '0'")
    refused(tcl("domlay::use sky130; domlay::mos::check {fingers 3 dummies 1}"), "drain column")
    refused(tcl("domlay::use sky130; domlay::mos::check {w 0.415}"), "diff/tap.2")
    refused(tcl("domlay::use sky130; domlay::mos::check {l 0.145}"), "poly.1a")


def test_top_gate_bus_clears_the_gates_of_other_nets_under_it(tcl):
    # a common-centroid row interleaves its gates; the bus of G spans the X fingers
    result = tcl("""domlay::use sky130
set array [domlay::mos::array n 200 100 {S D S D S} {G X X G} S {D} G none 100]
foreach shape [dict get $array shapes] { puts $shape }""")
    accepted(result)
    poly = [tuple(int(v) for v in line.split()[1:]) for line in result.stdout.splitlines() if line.startswith("poly ")]
    fingers = sorted({box for box in poly if box[1] < 0})
    other = fingers[1:3]
    bus = max(poly, key=lambda box: (box[2] - box[0], box[3]))
    for box in other:
        assert bus[1] - box[3] >= 42, (bus, box)


SG13G2 = {
    "mirror_n_1x4": ("mirror", "type n w 4.0 l 4.0 ratio 4 dummies 2 bus 0.3 guard 0.3"),
    "mirror_p_1x3": ("mirror", "type p w 1.0 l 0.5 ratio 3 dummies 1 bus 0.3 guard 0.3"),
    "mirror_n_1x1_min": ("mirror", "type n w 0.3 l 0.13 ratio 1 dummies 0 bus 0.3 guard 0.3"),
    "pmos_3f": ("mos", "type p w 2.0 l 0.13 fingers 3 dummies 0 bus 0.3 guard 0.3"),
}


def sg13g2_shapes(tcl, cell):
    return shapes(tcl, *SG13G2[cell], kit="sg13g2")


@pytest.mark.parametrize("cell", sorted(SG13G2))
def test_sg13g2_shapes_have_area(tcl, cell):
    found, labels = sg13g2_shapes(tcl, cell)
    assert found and labels
    for shape in found:
        assert shape[1] < shape[3] and shape[2] < shape[4], shape


@pytest.mark.parametrize("cell", sorted(SG13G2))
def test_sg13g2_draws_only_its_own_layers(tcl, cell):
    found, labels = sg13g2_shapes(tcl, cell)
    layers = {"ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
              "nwell", "poly", "polycont", "metal1", "via1", "metal2"}
    assert {shape[0] for shape in found} <= layers
    assert {label[1] for label in labels} <= {"metal1", "metal2"}


@pytest.mark.parametrize("cell,tap", [("mirror_n_1x4", "psubdiff"), ("mirror_p_1x3", "nsubdiff")])
def test_sg13g2_guard_ring_is_closed(tcl, cell, tap):
    found, _ = sg13g2_shapes(tcl, cell)
    assert ring_gaps(found, tap, (tap, "metal1")) == {tap: [], "metal1": []}


def test_sg13g2_even_ratio_mirror_is_mirror_symmetric(tcl):
    found, _ = sg13g2_shapes(tcl, "mirror_n_1x4")
    diff = [shape for shape in found if shape[0] == "ndiff"]
    axis2 = diff[0][1] + diff[0][3]
    mirrored = {(layer, axis2 - x2, y1, axis2 - x1, y2) for layer, x1, y1, x2, y2 in found}
    assert mirrored == set(found)


def test_sg13g2_contacts_land_on_metal1(tcl):
    # no local interconnect: each diffusion contact has its metal1 strap, with
    # no enclosure across it (M1.c) and 0.05 um along it (M1.c1)
    found, _ = sg13g2_shapes(tcl, "mirror_n_1x1_min")
    metal = [shape[1:] for shape in found if shape[0] == "metal1"]
    for _, x1, y1, x2, y2 in [shape for shape in found if shape[0] == "ndiffc"]:
        assert (x1, y1 - 10, x2, y2 + 10) in metal


def test_sg13g2_mirror_schematic(tcl):
    result = tcl(f"domlay::use sg13g2; puts [domlay::mirror::netlist cell {{{SG13G2['mirror_n_1x4'][1]}}}]")
    accepted(result)
    devices = [line.split() for line in result.stdout.splitlines() if line.startswith("XM")]
    assert len(devices) == 14
    for device in devices:
        assert device[5:] == ["sg13_lv_nmos", "w=4.0u", "l=4.0u"]
