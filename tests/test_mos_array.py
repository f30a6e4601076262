import pytest

from conftest import ROOT, accepted, least_space, nets, refused, shapes

# in 5 nm steps: poly.2 and Gat.b, met1.2 and M1.b
POLY_SPACE = {"sky130": 42, "sg13g2": 36}
METAL1_SPACE = {"sky130": 28, "sg13g2": 36}
# the default bus of each kit
BUS = {"sky130": 100, "sg13g2": 60}


def array(tcl, kit, arguments, table=""):
    result = tcl(f"""domlay::use {kit} {table}
foreach shape [dict get [domlay::mos::array {arguments}] shapes] {{ puts $shape }}""")
    accepted(result)
    return [(fields[0], *map(int, fields[1:])) for fields in (line.split() for line in result.stdout.splitlines())]


def column_contacts(found):
    return sorted((shape for shape in found if shape[0] in ("ndiffc", "pdiffc")), key=lambda shape: shape[1])


def gate_poly(found, finger):
    fingers = sorted((shape for shape in found if shape[0] == "poly" and shape[2] < 0), key=lambda shape: shape[1])
    return fingers[finger]


def test_nets_join_touching_wiring_through_its_cuts():
    found = [("poly", 0, 0, 10, 10), ("poly", 10, 0, 20, 10), ("poly", 20, 10, 30, 20), ("polycont", 22, 12, 28, 18),
             ("locali", 20, 10, 40, 20), ("metal1", 30, 10, 40, 20), ("ndiffc", 50, 0, 60, 10), ("locali", 50, 0, 60, 10)]
    owner = nets("sky130", found)
    assert owner[0] == owner[1] != owner[2]
    assert owner[2] == owner[3] == owner[4]
    assert owner[5] != owner[4]
    assert owner[6] == owner[7] != owner[4]
    assert least_space("sky130", found, "locali") == 10


# A diode-connected column between fingers of the top gate with a finger of
# another gate between them: the bus spans the other finger's poly end.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_top_gate_bus_with_a_tied_column_clears_other_gates_under_it(tcl, kit):
    found = array(tcl, kit, f"n 200 100 {{S G D S}} {{G X G}} S {{D}} G none {BUS[kit]}")
    owner = nets(kit, found)
    gates = [owner[found.index(gate_poly(found, finger))] for finger in range(3)]
    assert gates[0] == gates[2] != gates[1]
    assert least_space(kit, found, "poly") >= POLY_SPACE[kit]


# A column of the top gate net beyond the fingers of that gate, with a
# finger of another gate between them in the last case.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("columns,gates,column,finger", [("{S D G}", "{G G}", 2, 0), ("{G D S}", "{G G}", 0, 0),
                                                         ("{G S D S}", "{X G G}", 0, 1)])
def test_top_gate_column_outside_the_bus_span_joins_the_gate(tcl, kit, columns, gates, column, finger):
    found = array(tcl, kit, f"n 200 100 {columns} {gates} S {{D}} G none {BUS[kit]}")
    owner = nets(kit, found)
    assert owner[found.index(column_contacts(found)[column])] == owner[found.index(gate_poly(found, finger))]
    if "X" in gates:
        assert least_space(kit, found, "poly") >= POLY_SPACE[kit]


def odd_via_table(tmp_path):
    lines = (ROOT / "domlay" / "rules" / "sky130.tcl").read_text().splitlines()
    changes = {"key via1.size 260 ": "key via1.size 265 ",
               "key stack.polymetal {{locali 0 80} {viali 0 0} {metal1 30 60}}":
                   "key stack.polymetal {{locali 0 80} {viali 0 0} {metal1 100 60}}"}
    changed = list(lines)
    for old, new in changes.items():
        found = [index for index, line in enumerate(lines) if line.startswith(old)]
        assert len(found) == 1, old
        changed[found[0]] = lines[found[0]].replace(old, new)
    path = tmp_path / "sky130.tcl"
    path.write_text("\n".join(changed) + "\n")
    return path


# The gate contact past the last column keeps the metal1 space from the via
# pad of that column, which its own strap passes on the way up to the gate
# track. A table with an odd via size in grid steps (53) puts the larger half
# of that pad on the side of the contact, and a wider metal1 strap on the
# poly contact (0.37 um across) makes the strap, not its via pad, set the
# clearance on the contact's side.
@pytest.mark.parametrize("odd", [False, True])
def test_gate_contact_clears_the_via_pad_of_the_last_column(tcl, tmp_path, odd):
    table = odd_via_table(tmp_path) if odd else ""
    found = array(tcl, "sky130", "p 400 30 {S D S D} {G G G} S {D G} G none 100", table)
    assert least_space("sky130", found, "metal1") >= METAL1_SPACE["sky130"]


def test_narrow_bus_without_tracks_is_drawn(tcl):
    accepted(tcl("domlay::use sky130; domlay::mos::array n 200 100 {S D S} {G G} S {} G none 60"))


def test_narrow_bus_with_tracks_is_refused(tcl):
    refused(tcl("domlay::use sky130; domlay::mos::array n 200 100 {S D S} {G G} S {D} G none 60"),
            "bus 0.3", "via.1a", "sky130")


def test_gate_net_in_up_that_is_not_the_top_gate_is_named_so(tcl):
    result = tcl("domlay::use sky130; domlay::mos::array n 200 100 {S D S} {G H} S {D H} G none 100")
    refused(result, "net H", "top gate G")


def test_net_in_up_on_no_column_is_named(tcl):
    refused(tcl("domlay::use sky130; domlay::mos::array n 200 100 {S D S} {G G} S {D Q} G none 100"),
            "net Q", "no column")


# least metal areas in nm2: met1.6 and met2.6 on SKY130, M1.d and Mn.d on SG13G2
METAL_AREA = {"sky130": {"metal1": 83000, "metal2": 67600}, "sg13g2": {"metal1": 90000, "metal2": 144000}}


def areas(kit, found, layer):
    owner = nets(kit, found)
    pieces = {}
    for index, shape in enumerate(found):
        if shape[0] == layer:
            pieces.setdefault(owner[index], []).append(shape[1:])
    found_areas = []
    for boxes in pieces.values():
        xs = sorted({x for box in boxes for x in (box[0], box[2])})
        ys = sorted({y for box in boxes for y in (box[1], box[3])})
        area = 0
        for x1, x2 in zip(xs, xs[1:]):
            for y1, y2 in zip(ys, ys[1:]):
                if any(box[0] <= x1 and x2 <= box[2] and box[1] <= y1 and y2 <= box[3] for box in boxes):
                    area += (x2 - x1) * (y2 - y1)
        found_areas.append(area * 25)
    return found_areas


def test_areas_of_touching_and_apart_pieces():
    found = [("metal1", 0, 0, 10, 10), ("metal1", 5, 5, 15, 15), ("metal1", 30, 0, 32, 2)]
    assert sorted(areas("sky130", found, "metal1")) == [100, 4375]


# A net in up with a single column gets a track of one via. On SG13G2 its
# metal2 is 0.29 um by 0.3 um, below the 0.144 um2 of Mn.d.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_track_of_one_via_keeps_the_metal2_area(tcl, kit):
    found = array(tcl, kit, f"n 200 100 {{S D S G}} {{G G G}} S {{D}} G none {BUS[kit]}")
    assert min(areas(kit, found, "metal2")) >= METAL_AREA[kit]["metal2"]


# A top gate left out of up keeps its poly contact past the last column,
# whose metal1 pad then joins nothing.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("up", ["{}", "{D}"])
def test_top_gate_left_out_of_up_keeps_the_metal1_area(tcl, kit, up):
    found = array(tcl, kit, f"n 200 100 {{S D S}} {{G G}} S {up} G none {BUS[kit]}")
    assert min(areas(kit, found, "metal1")) >= METAL_AREA[kit]["metal1"]


def gallery_rows(kit):
    lines = (ROOT / "gallery" / f"{kit}.tcl").read_text().splitlines()
    return [line.split(maxsplit=3)[1:] for line in lines if line.split()[2] in ("mos", "mirror", "ccpair")]


@pytest.mark.parametrize("kit,name,generator,parameters",
                         [(kit, *row) for kit in ("sky130", "sg13g2") for row in gallery_rows(kit)])
def test_every_metal_piece_of_the_gallery_keeps_its_area(tcl, kit, name, generator, parameters):
    found, _ = shapes(tcl, generator, parameters.strip("{}"), kit)
    for layer in ("metal1", "metal2"):
        assert min(areas(kit, found, layer)) >= METAL_AREA[kit][layer], (name, layer)
