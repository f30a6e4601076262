import collections
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, accepted, refused, shapes
from conftest import nets as shared_nets

KITS = ["sky130", "sg13g2"]
GALLERY = {"sky130": "w 12.0 l 12.0", "sg13g2": "w 14.0 l 14.0"}

# Magic layers of each kit: the MIM, its contact, the plate metals, the bus
# metals, the vias between them, and the descent to metal1.
LAYERS = {
    "sky130": {"mim": "mimcap", "contact": "mimcc", "bottom": "metal3", "top": "metal4",
               "top_bus": "metal5", "bottom_bus": "metal2", "ring": "metal1"},
    "sg13g2": {"mim": "mimcap", "contact": "mimcc", "bottom": "metal5", "top": "metal6",
               "top_bus": "metal7", "bottom_bus": "metal4", "ring": "metal1"},
}
JOINS = {
    "sky130": {"mimcc": ("mimcap", "metal4"), "via4": ("metal4", "metal5"), "via2": ("metal2", "metal3"),
               "via3": ("metal3", "metal4"), "via1": ("metal1", "metal2")},
    "sg13g2": {"mimcc": ("mimcap", "metal6"), "via6": ("metal6", "metal7"), "via4": ("metal4", "metal5"),
               "via5": ("metal5", "metal6"), "via3": ("metal3", "metal4"), "via2": ("metal2", "metal3"),
               "via1": ("metal1", "metal2")},
}
WIRING = {"sky130": ("metal1", "metal2", "metal3", "metal4", "metal5", "mimcap"),
          "sg13g2": ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7", "mimcap")}


def geometry(tcl, kit, parameters):
    return shapes(tcl, "caparray", parameters, kit)


def plan(tcl, kit, parameters):
    result = tcl(f"domlay::use {kit}\nputs [domlay::caparray::plan [domlay::caparray::check {{{parameters}}}]]")
    accepted(result)
    return [[int(site) for site in row.split()] for row in re.findall(r"\{([^{}]*)\}", result.stdout)]


def joined(kit, a, b):
    if a[0] == b[0]:
        return a[0] in WIRING[kit]
    joins = JOINS[kit]
    return b[0] in joins.get(a[0], ()) or a[0] in joins.get(b[0], ())


def nets(kit, found, labels):
    roots = shared_nets(kit, found, joined)
    names = {}
    for text, layer, *box in labels:
        for index, shape in enumerate(found):
            if shape[0] == layer and inside(box, shape[1:]):
                assert names.get(roots[index], text) == text, f"{text} shorted to {names[roots[index]]}"
                names[roots[index]] = text
                break
        else:
            raise AssertionError(f"label {text} lies on no {layer}")
    return [names.get(root) for root in roots]


def overlapping(a, b):
    return min(a[3], b[3]) > max(a[1], b[1]) and min(a[4], b[4]) > max(a[2], b[2])


def inside(box, shape):
    return shape[0] <= box[0] and shape[1] <= box[1] and box[2] <= shape[2] and box[3] <= shape[3]


def centre(box):
    return ((box[1] + box[3]) / 2, (box[2] + box[4]) / 2)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups,rows", [("{4 4}", 2), ("{2 4}", 2)])
def test_units_are_identical(tcl, kit, groups, rows):
    found, _ = geometry(tcl, kit, f"{GALLERY[kit]} groups {groups} rows {rows}")
    layers = LAYERS[kit]
    mims = [shape for shape in found if shape[0] == layers["mim"]]
    assert len({(m[3] - m[1], m[4] - m[2]) for m in mims}) == 1
    size = 12.0 if kit == "sky130" else 14.0
    assert (mims[0][3] - mims[0][1]) * 0.005 == pytest.approx(size)
    # plate, contact and top strap sit alike on every unit
    for layer in ("bottom", "contact", "top"):
        offsets = set()
        for mim in mims:
            around = [shape for shape in found if shape[0] == layers[layer] and inside(mim[1:], shape[1:])
                      and overlapping(shape, mim)] if layer != "contact" else \
                     [shape for shape in found if shape[0] == layers[layer] and inside(shape[1:], mim[1:])]
            around = [s for s in around if (s[3] - s[1]) >= mim[3] - mim[1] or layer == "contact"]
            assert len(around) == 1, (layer, mim, around)
            offsets.add(tuple(value - mim[1 + index % 2] for index, value in enumerate(around[0][1:])))
        assert len(offsets) == 1, (layer, offsets)


@pytest.mark.parametrize("groups,rows", [("{4 4}", 2), ("{2 4}", 2), ("{2 2}", 1), ("{1 2 4}", 1), ("{2 6}", 2)])
def test_each_group_is_centred_on_the_core(tcl, groups, rows):
    layout = plan(tcl, "sky130", f"groups {groups} rows {rows} dummies 1")
    core = [row[1:-1] for row in layout[1:-1]]
    centre_row, centre_column = (len(core) - 1) / 2, (len(core[0]) - 1) / 2
    counts = [int(value) for value in groups.strip("{}").split()]
    for group, count in enumerate(counts, 1):
        sites = [(r, c) for r, row in enumerate(core) for c, site in enumerate(row) if site == group]
        assert len(sites) == count
        assert sum(r for r, _ in sites) / count == pytest.approx(centre_row)
        assert sum(c for _, c in sites) / count == pytest.approx(centre_column)


def test_units_of_a_group_are_spread(tcl):
    # ABAB over BABA: no two units of a group side by side in a row
    core = [row[1:-1] for row in plan(tcl, "sky130", "groups {4 4} rows 2")[1:-1]]
    assert core == [[1, 2, 1, 2], [2, 1, 2, 1]]


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_dummy_rings_surround_the_core(tcl, dummies):
    layout = plan(tcl, "sky130", f"groups {{2 4}} rows 2 dummies {dummies}")
    assert len(layout) == 2 + 2 * dummies and len(layout[0]) == 3 + 2 * dummies
    for r, row in enumerate(layout):
        for c, site in enumerate(row):
            ring = min(r, c, len(layout) - 1 - r, len(row) - 1 - c) < dummies
            assert (site == 0) == ring


@pytest.mark.parametrize("kit", KITS)
def test_ports_are_labelled_on_metal_and_nets_hold(tcl, kit):
    parameters = f"{GALLERY[kit]} groups {{2 4}} rows 2"
    found, labels = geometry(tcl, kit, parameters)
    assert [label[0] for label in labels] == ["TOP1", "BOTTOM1", "TOP2", "BOTTOM2", "SUB"]
    for label in labels:
        assert label[1].startswith("metal")
    owner = nets(kit, found, labels)
    layers = LAYERS[kit]
    layout = plan(tcl, kit, parameters)
    mims = sorted((shape for shape in found if shape[0] == layers["mim"]), key=lambda s: (s[2], s[1]))
    plates = [shape for shape in found if shape[0] == layers["bottom"]]
    sites = [site for row in layout for site in row]
    assert len(mims) == len(sites)
    for mim, group in zip(mims, sites):
        top = owner[found.index(mim)]
        plate = next(p for p in plates if inside(mim[1:], p[1:]))
        bottom = owner[found.index(plate)]
        assert (top, bottom) == ((f"TOP{group}", f"BOTTOM{group}") if group else ("SUB", "SUB"))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("groups,rows", [("{4 4}", 2), ("{2 4}", 2), ("{1 2 4}", 1)])
def test_top_plate_wiring_stays_off_other_bottom_plates(tcl, kit, groups, rows):
    found, labels = geometry(tcl, kit, f"{GALLERY[kit]} groups {groups} rows {rows}")
    owner = nets(kit, found, labels)
    for index, shape in enumerate(found):
        net = owner[index]
        if not net or not net.startswith("TOP"):
            continue
        for other, plate in enumerate(found):
            if owner[other] and owner[other].startswith("BOTTOM") and owner[other] != "BOTTOM" + net[3:]:
                assert not overlapping(shape, plate), (net, shape, owner[other], plate)


@pytest.mark.parametrize("kit", KITS)
def test_every_unit_carries_the_same_wiring_over_its_plate(tcl, kit):
    found, labels = geometry(tcl, kit, f"{GALLERY[kit]} groups {{2 4}} rows 2")
    owner = nets(kit, found, labels)
    layers = LAYERS[kit]
    core = [index for index, shape in enumerate(found) if shape[0] == layers["mim"] and owner[index] != "SUB"]
    views = collections.Counter()
    for index in core:
        mim = found[index]
        plate = next(p for p in found if p[0] == layers["bottom"] and inside(mim[1:], p[1:]))
        box = (plate[1] - 2000, plate[2] - 2000, plate[3] + 2000, plate[4] + 2000)
        # every top-plate shape that comes near the unit, clipped to that box
        view = []
        for shape in found:
            if owner[found.index(shape)] and owner[found.index(shape)].startswith("TOP") and shape[0] in (layers["top"], layers["mim"]):
                clip = (max(shape[1], plate[1]), max(shape[2], plate[2]), min(shape[3], plate[3]), min(shape[4], plate[4]))
                if clip[0] < clip[2] and clip[1] < clip[3]:
                    view.append((shape[0], clip[0] - plate[1], clip[1] - plate[2], clip[2] - plate[1], clip[3] - plate[2]))
        views[tuple(sorted(view))] += 1
        assert box
    assert len(views) == 1, views


def netlist(tcl, kit, parameters):
    result = tcl(f"domlay::use {kit}\nputs -nonewline [domlay::caparray::netlist carray {{{parameters}}}]")
    accepted(result)
    return result.stdout.splitlines()


@pytest.mark.parametrize("kit,model,size", [("sky130", "sky130_fd_pr__cap_mim_m3_1", "w=12 l=12"),
                                            ("sg13g2", "cap_cmim", "w=14u l=14u")])
def test_netlist_puts_the_top_plate_first(tcl, kit, model, size):
    lines = netlist(tcl, kit, f"{GALLERY[kit]} groups {{2 4}} rows 2 dummies 1")
    assert lines[0] == ".subckt carray TOP1 BOTTOM1 TOP2 BOTTOM2 SUB"
    assert lines[-1] == ".ends carray"
    devices = [line.split() for line in lines[1:-1]]
    assert len(devices) == 4 * 5
    counts = collections.Counter((d[1], d[2]) for d in devices)
    assert counts == {("TOP1", "BOTTOM1"): 2, ("TOP2", "BOTTOM2"): 4, ("SUB", "SUB"): 14}
    for device in devices:
        assert device[3] == model and " ".join(device[4:]) == size
        assert "m=" not in " ".join(device)


def test_netlist_without_dummies(tcl):
    lines = netlist(tcl, "sky130", "groups {1 2} rows 1 dummies 0")
    assert [line.split()[1:3] for line in lines[1:-1]] == [["TOP2", "BOTTOM2"], ["TOP1", "BOTTOM1"], ["TOP2", "BOTTOM2"]]


@pytest.mark.parametrize("kit,parameters,words", [
    ("sky130", "w 0.995 l 10", ["w 0.995", "capm.1", "sky130"]),
    ("sg13g2", "w 10 l 1.135", ["l 1.135", "MIM.a", "sg13g2"]),
    ("sky130", "w 20.005 l 10", ["w 20.005", "capm.6", "sky130"]),
    ("sg13g2", "w 1.14 l 1.14", ["w 1.14", "MIM.f", "sg13g2"]),
    ("sg13g2", "w 75.005 l 75", ["w 75.005", "MIM.g", "sg13g2"]),
    ("sky130", "groups {4 0}", ["groups", "'0'"]),
    ("sg13g2", "groups {}", ["groups", "empty"]),
    ("sky130", "groups {4 4} rows 3", ["rows 3", "8 units"]),
    ("sg13g2", "groups {2 4} rows 4", ["rows 4", "6 units"]),
    ("sky130", "model nokit_cap", ["model 'nokit_cap'", "mim.name", "sky130", "cap_mim_m3_1"]),
    ("sg13g2", "model sky130_fd_pr__cap_mim_m3_1", ["model 'sky130_fd_pr__cap_mim_m3_1'", "sg13g2", "cap_cmim"]),
    ("sky130", "dummies -1", ["dummies '-1'"]),
])
def test_check_refuses_naming_the_rule(tcl, kit, parameters, words):
    refused(tcl(f"domlay::use {kit}; domlay::caparray::check {{{parameters}}}"), "domlay::caparray", *words)


@pytest.mark.parametrize("kit,parameters", [("sky130", "w 1.0 l 1.0"), ("sky130", "w 20 l 20"),
                                            ("sg13g2", "w 1.14 l 1.145"), ("sg13g2", "w 75 l 75"),
                                            ("sky130", "model sky130_fd_pr__cap_mim_m3_1"), ("sg13g2", "model cap_cmim")])
def test_check_accepts_the_limits(tcl, kit, parameters):
    accepted(tcl(f"domlay::use {kit}; domlay::caparray::check {{{parameters}}}"))


@pytest.mark.parametrize("kit", KITS)
def test_aspect_ratio_rule_of_a_table(tcl, tmp_path, kit):
    text = (ROOT / "domlay" / "rules" / f"{kit}.tcl").read_text()
    assert 'key mim.max_aspect ""' in text
    path = tmp_path / f"{kit}.tcl"
    path.write_text(text.replace('key mim.max_aspect ""', "key mim.max_aspect 4 nokit.aspect"))
    refused(tcl(f"domlay::use {kit} {path}; domlay::caparray::check {{w 16.005 l 4}}"),
            "w 16.005", "nokit.aspect", kit)
    refused(tcl(f"domlay::use {kit} {path}; domlay::caparray::check {{w 4 l 16.005}}"), "nokit.aspect")
    accepted(tcl(f"domlay::use {kit} {path}; domlay::caparray::check {{w 4 l 16}}"))


def test_guard_ring_is_a_substrate_tie(tcl):
    found, labels = geometry(tcl, "sky130", "groups {4 4} rows 2 guard 0.5")
    assert [shape for shape in found if shape[0] == "psubdiff"]
    assert not [shape for shape in found if shape[0] in ("nsubdiff", "nwell")]
    refused(tcl("domlay::use sky130; domlay::caparray::check {guard 0.2}"), "guard", "width 0.2")


def test_guard_ring_removed_fault_takes_the_ring_away(tmp_path):
    copy = tmp_path / "domlay"
    shutil.copytree(ROOT / "domlay", copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "guard_ring_removed.patch")],
                   cwd=tmp_path, check=True)
    script = f"""source {copy / 'domlay.tcl'}
domlay::use sky130
foreach shape [dict get [domlay::caparray::geometry {{groups {{4 4}} rows 2}}] shapes] {{ puts [lindex $shape 0] }}"""
    path = tmp_path / "run.tcl"
    path.write_text(script)
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    accepted(result)
    layers = set(result.stdout.split())
    assert "mimcap" in layers and "psubdiff" not in layers and "psubdiffcont" not in layers
