import pytest

from conftest import ROOT, accepted, least_space, nets, refused

KITS = ["sky130", "sg13g2"]
# the gallery unit of each kit
UNIT = {"sky130": "model res_xhigh_po w 5.73 l 3.2", "sg13g2": "model rppd w 2.0 l 9.0"}
BODY = {"sky130": "uhrpoly", "sg13g2": "pres"}
# in 5 nm steps: poly.9 and Sal.b between strips, met1.2 and M1.b
STRIP_SPACE = {"sky130": 96, "sg13g2": 84}
METAL1_SPACE = {"sky130": 28, "sg13g2": 36}
# Magic extracts a res_xhigh_po 0.16 um longer than its body
BODY_LENGTH = {"sky130": 640 - 32, "sg13g2": 1800}


def geometry(tcl, kit, parameters, table=""):
    result = tcl(f"""domlay::use {kit} {table}
set geometry [domlay::resarray::geometry {{{parameters}}}]
foreach shape [dict get $geometry shapes] {{ puts "shape $shape" }}
foreach label [dict get $geometry labels] {{ puts "label $label" }}
foreach unit [dict get $geometry units] {{ puts "unit $unit" }}
foreach strip [dict get $geometry strips] {{ puts "strip [join [lmap shape $strip {{join $shape ,}}]]" }}
puts "ports [dict get $geometry ports]"
puts "pitch [dict get $geometry pitch]" """)
    accepted(result)
    found = {"shapes": [], "labels": [], "units": [], "strips": []}
    for line in result.stdout.splitlines():
        kind, *fields = line.split()
        if kind == "shape":
            found["shapes"].append((fields[0], *map(int, fields[1:])))
        elif kind == "label":
            found["labels"].append((fields[0], fields[1], *map(int, fields[2:])))
        elif kind == "unit":
            found["units"].append((int(fields[0]), fields[1], fields[2]))
        elif kind == "strip":
            found["strips"].append([(shape.split(",")[0], *map(int, shape.split(",")[1:])) for shape in fields])
        elif kind == "ports":
            found["ports"] = fields
        else:
            found["pitch"] = int(fields[0])
    return found


def netlist(tcl, kit, parameters):
    result = tcl(f"domlay::use {kit}; puts -nonewline [domlay::resarray::netlist rarray {{{parameters}}}]")
    accepted(result)
    return result.stdout.splitlines()


@pytest.mark.parametrize("groups,order", [("{1 4}", [2, 2, 1, 2, 2]), ("{2 2}", [1, 2, 2, 1]),
                                          ("{3 2}", [1, 2, 1, 2, 1]), ("{2 6}", [2, 1, 2, 2, 2, 2, 1, 2]),
                                          ("{1 1 1}", [1, 2, 3])])
def test_placement_interleaves_the_groups(tcl, groups, order):
    result = tcl(f"domlay::use sky130; puts [domlay::resarray::placement {groups}]")
    accepted(result)
    assert [int(group) for group in result.stdout.split()] == order


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups", ["{1 4}", "{2 2}", "{3 2}", "{2 6}", "{4 1 2}"])
def test_group_centroids_meet_at_the_row_centre(tcl, kit, groups):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {groups} connect series dummies 2")
    centre = (len(found["units"]) - 1) / 2
    for group in set(unit[0] for unit in found["units"]) - {0}:
        places = [index for index, unit in enumerate(found["units"]) if unit[0] == group]
        assert sum(places) / len(places) == centre, group


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("dummies", [0, 1, 3])
def test_dummies_at_both_ends_are_tied_to_the_ring(tcl, kit, dummies):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {{1 4}} connect series dummies {dummies}")
    units = found["units"]
    assert len(units) == 5 + 2 * dummies
    ends = units[:dummies] + units[len(units) - dummies:]
    assert all(unit == (0, "SUB", "SUB") for unit in ends)
    assert all(unit[0] != 0 for unit in units[dummies:len(units) - dummies])
    pads = pad_nets(kit, found)
    ring = label_nets(kit, found)["SUB"]
    for index in list(range(dummies)) + list(range(len(units) - dummies, len(units))):
        assert pads[index] == (ring, ring)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups,connect", [("{2 2}", "series"), ("{1 4}", "series"), ("{1 4}", "{series parallel}"),
                                            ("{3 1 2}", "{parallel series parallel}")])
def test_units_are_identical_strips(tcl, kit, groups, connect):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {groups} connect {connect}")
    pitch = found["pitch"]
    first = sorted(found["strips"][0])
    for index, strip in enumerate(found["strips"]):
        moved = sorted((shape[0], shape[1] - index * pitch, shape[2], shape[3] - index * pitch, shape[4])
                       for shape in strip)
        assert moved == first, index
    bodies = [shape for shape in found["shapes"] if shape[0] == BODY[kit]]
    assert len(bodies) == len(found["units"])
    assert {shape[4] - shape[2] for shape in bodies} == {BODY_LENGTH[kit]}


# Every unit rises from both pads on metal1 as wide as the pads, and meets
# its own tracks through a via array across the riser. Only the heights of
# the arrays differ from unit to unit.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups,connect", [("{1 4}", "{series parallel}"), ("{2 2}", "series")])
def test_every_unit_is_wired_alike(tcl, kit, groups, connect):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {groups} connect {connect}")
    pitch = found["pitch"]
    via = {"sky130": "m2contact", "sg13g2": "via1"}[kit]
    enclosure = {"sky130": 6, "sg13g2": 9}[kit]
    risers, vias = set(), set()
    for index, unit in enumerate(found["units"]):
        if unit[0] == 0:
            continue
        pads = [shape for shape in found["strips"][index] if shape[0] == "metal1"]
        x1, x2 = pads[0][1], pads[0][3]
        assert {(pad[1], pad[3]) for pad in pads} == {(x1, x2)}
        own = [shape for shape in found["shapes"] if shape[0] in ("metal1", via)
               and x1 <= shape[1] and shape[3] <= x2 and shape not in found["strips"][index]]
        metal = [shape for shape in own if shape[0] == "metal1"]
        assert {(shape[1], shape[3]) for shape in metal} == {(x1, x2)}
        risers.add(tuple(sorted((shape[2], shape[4]) for shape in metal)))
        cuts = [shape for shape in own if shape[0] == via]
        assert {(shape[1], shape[3]) for shape in cuts} == {(x1 + enclosure, x2 - enclosure)}
        vias.add(tuple(sorted((shape[1] - index * pitch, shape[3] - index * pitch, shape[4] - shape[2])
                              for shape in cuts)))
    assert len(risers) == 1 and len(next(iter(risers))) == 2
    assert len(vias) == 1 and len(next(iter(vias))) == 2


# Each track is the table's track width, unless a cell gives its own, and
# is labelled at its middle.
@pytest.mark.parametrize("kit,track,steps", [("sky130", "", 1200), ("sg13g2", "", 600), ("sky130", "track 0.32", 64),
                                             ("sg13g2", "track 1.0", 200)])
def test_tracks_are_labelled_at_their_middle(tcl, kit, track, steps):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {{1 2 3}} connect {{series parallel series}} {track}")
    shapes = found["shapes"]
    owner = nets(kit, shapes)
    labelled = set()
    for text, layer, x1, y1, x2, y2 in found["labels"]:
        if text == "SUB":
            continue
        assert layer == "metal2" and (x1, y1) == (x2, y2), text
        under = [index for index, shape in enumerate(shapes) if shape[0] == "metal2"
                 and shape[1] <= x1 <= shape[3] and shape[2] <= y1 <= shape[4]]
        assert len(under) == 1, text
        shape = shapes[under[0]]
        assert shape[4] - shape[2] == steps
        assert abs((shape[1] + shape[3]) - 2 * x1) <= 1 and shape[2] + shape[4] == 2 * y1
        labelled.add(owner[under[0]])
    tracks = {owner[index] for index, shape in enumerate(shapes) if shape[0] == "metal2"}
    assert tracks == labelled


def label_nets(kit, found):
    owner = nets(kit, found["shapes"])
    named = {}
    for text, layer, x1, y1, x2, y2 in found["labels"]:
        under = [index for index, shape in enumerate(found["shapes"]) if shape[0] == layer
                 and shape[1] <= x1 and shape[2] <= y1 and x2 <= shape[3] and y2 <= shape[4]]
        assert under, text
        assert len({owner[index] for index in under}) == 1
        named[text] = owner[under[0]]
    return named


# the nets of the bottom and the top metal1 pad of each unit
def pad_nets(kit, found):
    owner = nets(kit, found["shapes"])
    pads = []
    for strip in found["strips"]:
        metal = sorted((shape for shape in strip if shape[0] == "metal1"), key=lambda shape: shape[2])
        bottom, top = metal[0], metal[-1]
        pads.append((owner[found["shapes"].index(bottom)], owner[found["shapes"].index(top)]))
    return pads


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups,connect", [("{2 2}", "series"), ("{1 4}", "series"), ("{1 4}", "{series parallel}"),
                                            ("{3 1 2}", "{parallel series parallel}"), ("{5}", "series")])
def test_every_end_reaches_the_track_of_its_net(tcl, kit, groups, connect):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {groups} connect {connect}")
    named = label_nets(kit, found)
    assert len(set(named.values())) == len(named)
    for unit, pads in zip(found["units"], pad_nets(kit, found)):
        assert pads == (named[unit[2]], named[unit[1]]), unit


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups,ports", [("{1}", "A B SUB"), ("{2 2}", "A T1 B SUB"), ("{1 2 3}", "A T1 T2 B SUB")])
def test_every_port_is_labelled_on_metal(tcl, kit, groups, ports):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {groups}")
    assert found["ports"] == ports.split()
    layers = {label[0]: label[1] for label in found["labels"]}
    for port in found["ports"]:
        assert layers[port] in ("metal1", "metal2")
    label_nets(kit, found)


@pytest.mark.parametrize("kit,track,metal2", [("sky130", "", 56), ("sg13g2", "", 48), ("sky130", "track 0.32", 28),
                                              ("sg13g2", "track 0.29", 42)])
def test_spacing_between_nets(tcl, kit, track, metal2):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {{1 2 3}} connect {{series parallel series}} {track}")
    shapes = found["shapes"]
    assert least_space(kit, shapes, "metal1") >= METAL1_SPACE[kit]
    assert least_space(kit, shapes, "metal2") >= metal2
    bodies = sorted((shape for shape in shapes if shape[0] == BODY[kit]), key=lambda shape: shape[1])
    assert {b[1] - a[3] for a, b in zip(bodies, bodies[1:])} == {STRIP_SPACE[kit]}


@pytest.mark.parametrize("kit", KITS)
def test_ring_is_a_substrate_tie_named_sub(tcl, kit):
    found = geometry(tcl, kit, f"{UNIT[kit]} groups {{2 2}}")
    taps = [shape for shape in found["shapes"] if shape[0] == "psubdiff"]
    assert len(taps) == 4
    assert not [shape for shape in found["shapes"] if shape[0] in ("nwell", "nsubdiff")]
    assert "SUB" in label_nets(kit, found)


def test_ring_removed_by_the_guard_fault(tcl, tmp_path):
    import shutil
    import subprocess
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "domlay", copy / "domlay")
    patch = ROOT / "tests" / "faults" / "guard_ring_removed.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    result = subprocess.run(["tclsh"], input=f"""source {copy / 'domlay' / 'domlay.tcl'}
domlay::use sky130
foreach shape [dict get [domlay::resarray::geometry {{groups {{2 2}}}}] shapes] {{ puts [lindex $shape 0] }}""",
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    layers = result.stdout.split()
    assert "uhrpoly" in layers and "psubdiff" not in layers


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups,connect,ratios", [("{2 2}", "series", [2, 2]), ("{1 4}", "series", [1, 4]),
                                                   ("{1 4}", "{series parallel}", [1, 0.25]),
                                                   ("{3 1 2}", "{parallel series parallel}", [1 / 3, 1, 0.5])])
def test_netlist_joins_the_units_as_drawn(tcl, kit, groups, connect, ratios):
    lines = netlist(tcl, kit, f"{UNIT[kit]} groups {groups} connect {connect} dummies 2")
    ports = lines[0].split()[2:]
    assert lines[0].split()[:2] == [".subckt", "rarray"]
    assert ports == ["A"] + [f"T{index}" for index in range(1, len(ratios))] + ["B", "SUB"]
    devices = [line.split() for line in lines[1:-1]]
    count = sum(int(value) for value in groups.strip("{}").split())
    assert len(devices) == count + 4
    assert lines[-1] == ".ends rarray"
    model = {"sky130": "sky130_fd_pr__res_xhigh_po_5p73", "sg13g2": "rppd"}[kit]
    assert {device[4] for device in devices} == {model}
    assert all(device[3] == "SUB" for device in devices)
    assert sum(device[1:3] == ["SUB", "SUB"] for device in devices) == 4
    # resistance between neighbouring ports in units, by nodal analysis
    import numpy
    wired = [device[1:3] for device in devices if "SUB" not in device[1:3]]
    for index, ratio in enumerate(ratios):
        start, end = ports[index], ports[index + 1]
        nodes = sorted({node for pair in wired for node in pair} - {end})
        matrix = numpy.zeros((len(nodes), len(nodes)))
        for pair in wired:
            places = [nodes.index(node) if node in nodes else None for node in pair]
            for a, b in (places, places[::-1]):
                if a is not None:
                    matrix[a, a] += 1
                    if b is not None:
                        matrix[a, b] -= 1
        current = numpy.zeros(len(nodes))
        current[nodes.index(start)] = 1
        voltage = numpy.linalg.solve(matrix, current)
        assert voltage[nodes.index(start)] == pytest.approx(ratio, rel=1e-9), (start, end)


@pytest.mark.parametrize("kit,parameters,words", [
    ("sky130", "groups {}", ["groups", "no group"]),
    ("sg13g2", "groups {2 0}", ["groups", "'0'", "at least 1"]),
    ("sky130", "groups {1 x}", ["groups", "'x'"]),
    ("sky130", "w 1.0", ["w 1.0", "the widths of the res_xhigh_po models", "sky130", "0.35, 0.69, 1.41, 2.85, 5.73"]),
    ("sky130", "w 0.345", ["w 0.345", "sky130"]),
    ("sg13g2", "w 0.495", ["w 0.495", "Rppd.a", "sg13g2"]),
    ("sg13g2", "l 0.495", ["l 0.495", "Rppd.e", "sg13g2"]),
    ("sky130", "l 0.495", ["l 0.495", "least l of the kit's res_xhigh_po device", "sky130"]),
    ("sky130", "connect serial", ["connect 'serial'", "neither series nor parallel"]),
    ("sg13g2", "groups {1 4} connect {series series series}", ["connect", "3 words for 2 groups"]),
    ("sky130", "model nokit", ["model 'nokit'", "sky130", "res_xhigh_po"]),
    ("sg13g2", "model res_xhigh_po", ["model 'res_xhigh_po'", "sg13g2", "rppd"]),
    ("sky130", "dummies -1", ["dummies '-1'"]),
    ("sg13g2", "guard 0.295", ["width 0.295", "Cnt.a", "sg13g2"]),
    ("sky130", "track 0.315", ["track 0.315", "0.32 um", "via.1a+2*via.4a", "met2.5-met2.4", "sky130"]),
    ("sg13g2", "track 0.285", ["track 0.285", "0.29 um", "V1.a+2*Mn.c", "Mn.c1-Mn.c", "sg13g2"]),
    ("sky130", "track wide", ["track 'wide'", "not a number"]),
    ("sg13g2", "track 30.005", ["track 30.005", "30 um", "metal2", "Slt.c", "sg13g2"]),
])
def test_check_refuses_naming_value_rule_and_kit(tcl, kit, parameters, words):
    refused(tcl(f"domlay::use {kit}; domlay::resarray::check {{{parameters}}}"), *words)


@pytest.mark.parametrize("kit,parameters", [("sky130", "w 0.35 l 0.5 track 0.32"), ("sg13g2", "w 0.5 l 0.5 track 0.29"),
                                            ("sg13g2", "w 0.5 l 0.5 track 30.0"),
                                            ("sky130", "w 5.73 l 3.2 groups {1 4} connect {series parallel}")])
def test_check_accepts_the_least_unit(tcl, kit, parameters):
    accepted(tcl(f"domlay::use {kit}; domlay::resarray::check {{{parameters}}}"))


def test_defaults_come_from_the_table(tcl):
    for kit, model, width, track in [("sky130", "res_xhigh_po", "0.35", "6.0"), ("sg13g2", "rppd", "0.5", "3.0")]:
        result = tcl(f"domlay::use {kit}; puts [dict get [domlay::resarray::defaults] model]; "
                     f"puts [dict get [domlay::resarray::defaults] w]; puts [dict get [domlay::resarray::defaults] track]")
        accepted(result)
        assert result.stdout.split() == [model, width, track]
