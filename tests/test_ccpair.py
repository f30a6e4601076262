import pytest

from conftest import ROOT, accepted, least_space, refused, shapes

ONE_ROW = "type n w 4.0 l 1.0 fingers 4 rows 1 dummies 2"
TWO_ROWS = "type p w 2.0 l 1.0 fingers 8 rows 2 dummies 2"


def plan(tcl, parameters):
    result = tcl(f"domlay::use sky130; puts [domlay::ccpair::plan [domlay::ccpair::check {{{parameters}}}]]")
    accepted(result)
    nets, gates = result.stdout.strip().split("} {")
    return nets.strip("{").split(), gates.strip("}").split()


def rows_of(tcl, parameters):
    nets, gates = plan(tcl, parameters)
    rows = [gates]
    if "rows 2" in parameters:
        rows.append([{"GA": "GB", "GB": "GA"}.get(gate, gate) for gate in reversed(gates)])
    return rows


def check(tcl, parameters):
    return tcl(f"domlay::use sky130; domlay::ccpair::check {{{parameters}}}")


def test_one_row_reads_abba(tcl):
    nets, gates = plan(tcl, ONE_ROW)
    assert nets == "S S S DA S DB S DB S DA S S S".split()
    assert gates == "S S GA GA GB GB GB GB GA GA S S".split()


def test_longer_row_turns_abba_and_baab(tcl):
    _, gates = plan(tcl, "fingers 12 dummies 0")
    assert gates == ("GA GA GB GB GB GB GA GA GB GB GA GA GA GA GB GB GA GA GB GB GB GB GA GA").split()


# With an even number of groups each side has one end of the row, so the
# row read backwards is the row with A and B exchanged.
def test_row_of_two_groups_reads_backwards_as_exchanged(tcl):
    nets, gates = plan(tcl, "fingers 8 dummies 2")
    swap = {"GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"}
    assert [swap.get(gate, gate) for gate in gates] == gates[::-1]
    assert [swap.get(net, net) for net in nets] == nets[::-1]


# Each source column carries the current of the fingers beside it, and the
# end columns of the active fingers carry one finger each. Counting it for
# each side tells whether the ends favour one side.
def source_share(nets, gates, side):
    fingers = [index for index, gate in enumerate(gates) if gate == side]
    load = lambda column: sum(1 for finger in (column - 1, column) if 0 <= finger < len(gates) and gates[finger] != "S")
    return sum(load(finger if nets[finger] == "S" else finger + 1) for finger in fingers)


@pytest.mark.parametrize("fingers, equal", [(4, False), (8, True), (12, False), (16, True)])
def test_end_columns_favour_no_side_with_an_even_number_of_groups(tcl, fingers, equal):
    nets, gates = plan(tcl, f"fingers {fingers} dummies 2")
    assert (source_share(nets, gates, "GA") == source_share(nets, gates, "GB")) == equal


@pytest.mark.parametrize("parameters", [ONE_ROW, TWO_ROWS, "fingers 8 dummies 1", "fingers 16 rows 2 dummies 0"])
def test_sides_share_their_centroid(tcl, parameters):
    rows = rows_of(tcl, parameters)
    centre = {}
    for side in ("GA", "GB"):
        places = [(index, row) for row, gates in enumerate(rows) for index, gate in enumerate(gates) if gate == side]
        centre[side] = (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
    assert centre["GA"] == centre["GB"]
    counts = {side: sum(gates.count(side) for gates in rows) for side in ("GA", "GB")}
    assert counts["GA"] == counts["GB"] == int(parameters.split("fingers ")[1].split()[0])


SG13G2 = " bus 0.3 guard 0.3"


@pytest.mark.parametrize("kit, parameters", [("sky130", ONE_ROW), ("sg13g2", ONE_ROW + SG13G2)])
def test_one_row_is_mirror_symmetric(tcl, kit, parameters):
    found, _ = shapes(tcl, "ccpair", parameters, kit)
    diff = [shape for shape in found if shape[0] == "ndiff"]
    axis2 = diff[0][1] + diff[0][3]
    mirrored = {(layer, axis2 - x2, y1, axis2 - x1, y2) for layer, x1, y1, x2, y2 in found}
    assert mirrored == set(found)


@pytest.mark.parametrize("kit, parameters", [
    ("sky130", TWO_ROWS),
    ("sky130", "type n w 1.0 l 0.5 fingers 16 rows 2 dummies 1"),
    ("sky130", "type n w 0.42 l 0.15 fingers 8 rows 2 dummies 1"),
    ("sg13g2", TWO_ROWS + SG13G2),
    ("sg13g2", "type n w 0.3 l 0.13 fingers 8 rows 2 dummies 1" + SG13G2),
])
def test_two_rows_repeat_under_a_half_turn(tcl, kit, parameters):
    found, labels = shapes(tcl, "ccpair", parameters, kit)
    ring = [shape for shape in found if shape[0] == "metal1"]
    x1 = min(shape[1] for shape in ring)
    y1 = min(shape[2] for shape in ring)
    x2 = max(shape[3] for shape in ring)
    y2 = max(shape[4] for shape in ring)
    turned = {(layer, x1 + x2 - b2, y1 + y2 - c2, x1 + x2 - b1, y1 + y2 - c1) for layer, b1, c1, b2, c2 in found}
    assert turned == set(found)


def test_two_rows_are_not_mirror_symmetric_about_the_source_track(tcl):
    found, labels = shapes(tcl, "ccpair", TWO_ROWS)
    source = [label for label in labels if label[0] == "S"][0]
    axis2 = source[3] + source[5]
    mirrored = {(layer, x1, axis2 - y2, x2, axis2 - y1) for layer, x1, y1, x2, y2 in found}
    assert mirrored != set(found)


def test_ports_are_labelled_on_metal(tcl):
    _, labels = shapes(tcl, "ccpair", TWO_ROWS)
    layers = {label[0]: label[1] for label in labels}
    assert layers == {"DA": "metal2", "DB": "metal2", "GA": "metal2", "GB": "metal2", "S": "metal2", "B": "metal1"}


def schematic(tcl, parameters):
    result = tcl(f"domlay::use sky130; puts [domlay::ccpair::netlist pair {{{parameters}}}]")
    accepted(result)
    return [line.split() for line in result.stdout.splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("parameters, each, dummies", [(ONE_ROW, 4, 4), (TWO_ROWS, 8, 8)])
def test_schematic_has_a_device_a_finger(tcl, parameters, each, dummies):
    devices = schematic(tcl, parameters)
    terminals = [tuple(device[1:5]) for device in devices]
    assert terminals.count(("DA", "GA", "S", "B")) == each
    assert terminals.count(("DB", "GB", "S", "B")) == each
    assert terminals.count(("S", "S", "S", "B")) == dummies
    assert len(devices) == 2 * each + dummies


def test_schematic_ports(tcl):
    result = tcl(f"domlay::use sky130; puts [domlay::ccpair::netlist pair {{{ONE_ROW}}}]")
    assert result.stdout.splitlines()[0] == ".subckt pair DA DB GA GB S B"


@pytest.mark.parametrize("fingers, rows", [(4, 1), (8, 1), (8, 2), (16, 2)])
def test_whole_groups_are_accepted(tcl, fingers, rows):
    accepted(check(tcl, f"fingers {fingers} rows {rows}"))


@pytest.mark.parametrize("fingers, rows", [(2, 1), (6, 1), (4, 2), (12, 2), (3, 1)])
def test_broken_groups_are_refused(tcl, fingers, rows):
    refused(check(tcl, f"fingers {fingers} rows {rows}"), f"fingers '{fingers}'", "ABBA")


@pytest.mark.parametrize("rows", [0, 3, "two"])
def test_other_row_counts_are_refused(tcl, rows):
    refused(check(tcl, f"rows {rows}"), f"rows '{rows}'")


def test_negative_dummies_are_refused(tcl):
    refused(check(tcl, "dummies -1"), "dummies '-1'")


def test_length_below_the_kit_is_refused(tcl):
    refused(check(tcl, "l 0.145"), "l 0.145", "poly.1a", "sky130")


def table_with_metal1_space(tmp_path, space):
    text = (ROOT / "domlay" / "rules" / "sky130.tcl").read_text()
    assert "key m1.space 140 met1.2\n" in text
    path = tmp_path / "sky130.tcl"
    path.write_text(text.replace("key m1.space 140 met1.2\n", f"key m1.space {space} met1.2\n"))
    return path


# At l 0.15 um the column pitch is 0.44 um. A gate stub (0.32 um via pad)
# beside a source strap (0.23 um) leaves 0.44 - 0.16 - 0.115 = 0.165 um.
def test_pitch_at_the_stub_spacing_is_accepted(tcl, tmp_path):
    path = table_with_metal1_space(tmp_path, 165)
    accepted(tcl(f"domlay::use sky130 {path}; domlay::ccpair::check {{l 0.15}}"))


def test_pitch_one_step_short_of_the_stub_spacing_is_refused(tcl, tmp_path):
    path = table_with_metal1_space(tmp_path, 170)
    refused(tcl(f"domlay::use sky130 {path}; domlay::ccpair::check {{l 0.15}}"), "l 0.15", "0.44 um", "met1.2")


# A via of 53 grid steps has its larger half, 0.165 um with its metal1
# enclosure, on the side of the next source strap. With the least L of the
# table lowered so that the pitch check binds, the least accepted pitch is
# 0.165 + 0.115 + 0.14 = 0.42 um, at l 0.13 um.
def test_pitch_with_an_odd_via_size_keeps_the_metal1_space(tcl, tmp_path):
    text = (ROOT / "domlay" / "rules" / "sky130.tcl").read_text()
    for old, new in (("key via1.size 260 ", "key via1.size 265 "), ("key mos.n.l_min 150 ", "key mos.n.l_min 100 ")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "sky130.tcl"
    path.write_text(text)
    refused(tcl(f"domlay::use sky130 {path}; domlay::ccpair::check {{l 0.125}}"), "l 0.125", "met1.2")
    result = tcl(f"""domlay::use sky130 {path}
foreach shape [dict get [domlay::ccpair::geometry {{w 1.0 l 0.13 fingers 4 dummies 0}}] shapes] {{ puts $shape }}""")
    accepted(result)
    found = [(fields[0], *map(int, fields[1:])) for fields in (line.split() for line in result.stdout.splitlines())]
    assert least_space("sky130", found, "metal1") >= 28
