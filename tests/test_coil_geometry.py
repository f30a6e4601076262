import json
import math
import os
import pathlib
import re
import subprocess

import klayout.db as db
import numpy
import pytest

from conftest import ROOT, accepted, refused

BUILD = ROOT / "build" / "sky130"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

GALLERY = dict(re.findall(r"^cell (\S+) coil \{(.*)\}$", (ROOT / "gallery" / "sky130.tcl").read_text(), re.M))

# the reference thesis draws its transformers at these values of W, S and D_in
THESIS = "w 10 s 10 din 120"
THESIS_RATIOS = [(3, 4), (6, 6)]

# din least draws the set at the least opening that the generator computes for it
EXTRA = {
    "coil_1x1_least": "mode transformer np 1 ns 1 w 1.6 s 1.6 din least",
    "coil_1x2_least": "mode transformer np 1 ns 2 w 1.6 s 1.6 din least",
    "coil_2x3_least": "mode transformer np 2 ns 3 w 1.6 s 1.6 din least",
    "tcoil_3x3": "mode tcoil np 3 ns 3 w 2.0 s 1.6 din 60",
    "coil_3x4_wide": f"mode transformer np 3 ns 4 {THESIS}",
    "coil_6x6_wide": f"mode transformer np 6 ns 6 {THESIS}",
    "coil_2x2_odd_width": "mode transformer np 2 ns 2 w 4.105 s 5.855 din 170.140",
    "tcoil_2x2_odd_width": "mode tcoil np 2 ns 2 w 2.005 s 1.6 din 50",
}

# the SG13G2 gallery's coils, as built in build/sg13g2
SG13G2 = sorted(re.findall(r"^cell (\S+) coil ", (ROOT / "gallery" / "sg13g2.tcl").read_text(), re.M))

COILS = sorted(GALLERY) + sorted(EXTRA) + [f"sg13g2/{name}" for name in SG13G2]


def parameters(text):
    words = text.split()
    return dict(zip(words[::2], words[1::2]))


def check(tcl, **values):
    text = " ".join(f"{key} {value}" for key, value in values.items())
    return tcl(f"domlay::use sky130; domlay::coil::check {{{text}}}")


# The limit comes back in 5 nm steps of D_in and in um, with the D_in one grid step of the half
# opening below it, which is 0.01 um less.
def least_opening(tcl, w, s, rings):
    result = tcl(f"""domlay::use sky130
set least [domlay::coil::least_opening [domlay::snap {w}] [domlay::snap {s}] {rings}]
puts "$least [domlay::format_um $least] [domlay::format_um [expr {{$least - 2}}]]"
""")
    accepted(result)
    steps, limit, below = result.stdout.split()
    return int(steps), limit, below


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def drawn(layout, number, kind):
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, kind)))
    region.merge()
    return region


@pytest.fixture(scope="session")
def extra(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coils")
    script = folder / "extra.tcl"
    cells = " ".join(f"{name} {{{text}}}" for name, text in EXTRA.items())
    script.write_text(f"""source {ROOT / 'domlay' / 'domlay.tcl'}
if {{[catch {{
    domlay::use sky130
    foreach {{name parameters}} {{{cells}}} {{
        if {{[dict get $parameters din] eq "least"}} {{
            set rings [expr {{[dict get $parameters np] + [dict get $parameters ns]}}]
            set least [domlay::coil::least_opening [domlay::snap [dict get $parameters w]] \
                           [domlay::snap [dict get $parameters s]] $rings]
            dict set parameters din [domlay::format_um $least]
        }}
        domlay::coil::draw $name $parameters
        gds write {folder}/$name.gds
        set channel [open {folder}/$name.json w]
        puts -nonewline $channel [domlay::coil::record $name $parameters]
        close $channel
    }}
}} message]}} {{
    puts "error: $message"
}} else {{
    puts "drawn"
}}
quit -noprompt
""")
    with open(os.devnull) as nothing:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                                stdin=nothing, capture_output=True, text=True, cwd=folder, timeout=120)
    assert "\ndrawn" in "\n" + result.stdout, result.stdout + result.stderr
    return folder


@pytest.fixture
def coil(request, extra):
    name = request.param
    folder = extra if name in EXTRA else BUILD
    if name.startswith("sg13g2/"):
        folder, name = ROOT / "build" / "sg13g2", name.split("/")[1]
    assert (folder / f"{name}.json").exists(), f"{folder / name}.json is missing, run make all"
    record = json.loads((folder / f"{name}.json").read_text())
    return record, read_layout(folder / f"{name}.gds")


def test_gallery_has_both_ratios_and_a_tcoil():
    kinds = {(values["mode"], int(values["ns"]) - int(values["np"])) for values in map(parameters, GALLERY.values())}
    assert {("transformer", 0), ("transformer", 1), ("tcoil", 0)} <= kinds


def test_secondary_two_turns_above_primary_refused(tcl):
    refused(check(tcl, np=2, ns=4), "N_S 4", "N_P or N_P + 1")


def test_secondary_one_turn_below_primary_refused(tcl):
    refused(check(tcl, np=3, ns=2), "N_S 2", "N_P or N_P + 1")


@pytest.mark.parametrize("primary,secondary", [(2, 2), (2, 3), (1, 1), (1, 2)])
def test_secondary_of_primary_or_one_more_accepted(tcl, primary, secondary):
    accepted(check(tcl, np=primary, ns=secondary))


def test_tcoil_with_one_more_secondary_turn_refused(tcl):
    refused(check(tcl, mode="tcoil", np=2, ns=3), "T-coil", "N_S = N_P")


@pytest.mark.parametrize("key", ["w", "s"])
def test_width_and_space_at_minimum_accepted(tcl, key):
    accepted(check(tcl, **{key: 1.6}))


@pytest.mark.parametrize("key,rule", [("w", "met5.1"), ("s", "met5.2")])
def test_width_and_space_one_grid_step_below_minimum_refused(tcl, key, rule):
    refused(check(tcl, **{key: 1.595}), f"{key} 1.595", "1.6 um", rule, "sky130")


def lowered_width_table(tmp_path):
    text = (ROOT / "domlay" / "rules" / "sky130.tcl").read_text()
    assert "key coil.width 1600 met5.1\n" in text
    path = tmp_path / "sky130.tcl"
    path.write_text(text.replace("key coil.width 1600 met5.1\n", "key coil.width 1000 met5.1\n"))
    return path


# with the kit's width rule set below the landing, the via sets the least width
def test_width_at_the_landing_accepted(tcl, tmp_path):
    accepted(tcl(f"domlay::use sky130 {lowered_width_table(tmp_path)}; domlay::coil::check {{w 1.42 din 60}}"))


def test_width_one_grid_step_below_the_landing_refused(tcl, tmp_path):
    result = tcl(f"domlay::use sky130 {lowered_width_table(tmp_path)}; domlay::coil::check {{w 1.415 din 60}}")
    refused(result, "w 1.415", "1.42 um", "via4.1+2*via4.4", "met5.3-via4.4")


@pytest.mark.parametrize("cell", sorted(GALLERY))
def test_opening_at_its_limit_accepted_and_one_step_below_refused(tcl, cell):
    values = parameters(GALLERY[cell])
    rings = int(values["np"]) + int(values["ns"])
    _, limit, below = least_opening(tcl, values["w"], values["s"], rings)
    accepted(check(tcl, **{**values, "din": limit}))
    refused(check(tcl, **{**values, "din": below}), f"D_in {below} um", f"below {limit} um")


@pytest.mark.parametrize("cell", sorted(GALLERY))
def test_opening_limit_is_not_six_pitches(tcl, cell):
    values = parameters(GALLERY[cell])
    rings = int(values["np"]) + int(values["ns"])
    _, limit, _ = least_opening(tcl, values["w"], values["s"], rings)
    six = round(6 * (float(values["w"]) + float(values["s"])), 3)
    assert float(limit) != six
    if float(limit) > six:
        refused(check(tcl, **{**values, "din": six}), f"D_in {six} um", f"below {limit} um")
    else:
        accepted(check(tcl, **{**values, "din": six}))


@pytest.mark.parametrize("rings", [2, 4, 5, 6])
def test_opening_limit_grows_with_width(tcl, rings):
    limits = [least_opening(tcl, w, 1.6, rings)[0] for w in (1.6, 2.0, 3.0, 5.0, 10.0)]
    assert limits == sorted(set(limits)), limits


@pytest.mark.parametrize("primary,secondary", THESIS_RATIOS)
def test_thesis_grid_points_accepted(tcl, primary, secondary):
    accepted(check(tcl, np=primary, ns=secondary, **parameters(THESIS)))


def test_tcoil_3x3_leads_leave_on_the_bottom(extra):
    record = json.loads((extra / "tcoil_3x3.json").read_text())
    assert sorted(port["name"] for port in record["ports"]) == ["A", "B", "CT"]
    for port in record["ports"]:
        assert port["box"][3] < 0, port


def mitred_outline(points, widths):
    sides = []
    for side in (1, -1):
        lines = []
        for (x1, y1), (x2, y2), width in zip(points, points[1:], widths):
            dx, dy = x2 - x1, y2 - y1
            offset = side * width / 2 / math.hypot(dx, dy)
            lines.append(((x1 - dy * offset, y1 + dx * offset), (dx, dy)))
        chain = [lines[0][0]]
        for (p, d), (q, e) in zip(lines, lines[1:]):
            cross = d[0] * e[1] - d[1] * e[0]
            # collinear segments keep both ends
            if cross == 0:
                chain += [(p[0] + d[0], p[1] + d[1]), q]
                continue
            t = ((q[0] - p[0]) * e[1] - (q[1] - p[1]) * e[0]) / cross
            chain.append((p[0] + t * d[0], p[1] + t * d[1]))
        p, d = lines[-1]
        chain.append((p[0] + d[0], p[1] + d[1]))
        sides.append(chain)
    return sides[0] + sides[1][::-1]


def record_paths(record):
    paths = []
    for segment in record["segments"]:
        start, end = tuple(segment["start"]), tuple(segment["end"])
        if paths and paths[-1]["name"] == segment["path"] and paths[-1]["points"][-1] == start:
            paths[-1]["points"].append(end)
            paths[-1]["widths"].append(segment["width_nm"])
        else:
            paths.append({"name": segment["path"], "layer": segment["layer"], "points": [start, end],
                          "widths": [segment["width_nm"]]})
    return paths


def rendered(record, layer):
    region = db.Region()
    for path in record_paths(record):
        if path["layer"] == layer:
            outline = mitred_outline(path["points"], path["widths"])
            region.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in outline]))
    # via pads lie on both layers
    for via in record["vias"]:
        region.insert(db.Box(*via["pad"]))
    region.merge()
    return region


@pytest.mark.parametrize("coil", COILS, indirect=True)
@pytest.mark.parametrize("layer", ["winding", "underpass"])
def test_record_renders_to_the_drawing(coil, layer):
    record, layout = coil
    layout_region = drawn(layout, *record["layers"][layer]["gds"])
    record_region = rendered(record, layer)
    if layer == "winding":
        assert not layout_region.is_empty()
    difference = record_region ^ layout_region
    places = [str(polygon.bbox()) for polygon in list(difference.each())[:5]]
    assert difference.is_empty(), f"{difference.count()} pieces, {difference.area()} nm2, first at {places}"


@pytest.mark.parametrize("coil", COILS, indirect=True)
def test_via_cuts_lie_in_recorded_cut_boxes(coil):
    record, layout = coil
    cuts = [polygon.bbox() for polygon in drawn(layout, *record["layers"]["via"]["gds"]).each()]
    boxes = [db.Box(*via["cut"]) for via in record["vias"]]
    # every coil has vias, a 1:1 transformer at its leads only
    assert cuts and boxes
    for cut in cuts:
        assert any(cut.inside(box) for box in boxes), cut
    for box in boxes:
        assert any(cut.inside(box) for cut in cuts), box


# For each 45 and 135 degree edge, the nearest antiparallel edge whose projection overlaps it gives
# the width across the metal and the gap across the space, or None where no edge faces it there.
def diagonal_distances(region):
    edges = [edge for edge in region.edges().each() if edge.dx() != 0 and abs(edge.dx()) == abs(edge.dy())]
    table = numpy.array([[edge.p1.x, edge.p1.y, edge.dx(), edge.dy()] for edge in edges], dtype=float).reshape(-1, 4)
    widths, gaps = [], []
    for edge, (x, y, dx, dy) in zip(edges, table):
        length = math.hypot(dx, dy)
        along = numpy.array([dx, dy]) / length
        # KLayout orients the edges of a merged region with the metal on their right
        inward = numpy.array([dy, -dx]) / length
        # antiparallel edges
        facing = table[table[:, 2] * dx + table[:, 3] * dy < 0]
        facing = facing[facing[:, 2] * dy == facing[:, 3] * dx]
        # overlap of projections
        start = (facing[:, :2] - (x, y)) @ along
        stop = start + facing[:, 2:] @ along
        overlap = numpy.minimum(length, numpy.maximum(start, stop)) - numpy.maximum(0, numpy.minimum(start, stop))
        offset = ((facing[:, :2] - (x, y)) @ inward)[overlap > 0]
        across = offset[offset > 0]
        beside = -offset[offset <= 0]
        widths.append((across.min() if across.size else None, edge))
        gaps.append((beside.min() if beside.size else None, edge))
    return widths, gaps


def least(distances):
    found = [entry for entry in distances if entry[0] is not None]
    return min(found, key=lambda entry: entry[0]) if found else (None, None)


def strip(low, high, length=20000, shift=0):
    # a 45-degree strip between the lines x - y = low and x - y = high, (high - low) / sqrt 2 wide
    return db.Polygon([db.Point(low + shift, shift), db.Point(high + shift, shift),
                       db.Point(high + shift + length, shift + length), db.Point(low + shift + length, shift + length)])


def region_of(*polygons, mirrored=False):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon.transformed(db.Trans.M90) if mirrored else polygon)
    region.merge()
    return region


def across_x(distance):
    # the least whole nm across x that makes a 45-degree width or gap at least this distance
    return math.ceil(distance * math.sqrt(2))


W = 1600
S = 1600


@pytest.mark.parametrize("mirrored", [False, True])
def test_measure_passes_a_strip_of_width_w(mirrored):
    width, _ = least(diagonal_distances(region_of(strip(0, across_x(W)), mirrored=mirrored))[0])
    assert width >= W


@pytest.mark.parametrize("mirrored", [False, True])
def test_measure_fails_a_strip_one_nm_narrower(mirrored):
    # no 45-degree strip is exactly W wide on a 1 nm grid, so the narrower strip is 1 nm less across x
    width, _ = least(diagonal_distances(region_of(strip(0, across_x(W) - 1), mirrored=mirrored))[0])
    assert W - 1 < width < W


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("less,passes", [(0, True), (1, False)])
def test_measure_gap_between_two_strips(mirrored, less, passes):
    high = across_x(W)
    gap = across_x(S) - less
    region = region_of(strip(0, high), strip(high + gap, 2 * high + gap), mirrored=mirrored)
    widths, gaps = diagonal_distances(region)
    assert least(widths)[0] >= W
    assert (least(gaps)[0] >= S) == passes
    assert S - 1 < least(gaps)[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_measure_finds_the_narrower_of_two_strips_in_either_order(order):
    narrow, wide = across_x(W + 10), across_x(W + 20)
    gap = across_x(S)
    strips = [strip(0, narrow), strip(narrow + gap, narrow + gap + wide)]
    width, _ = least(diagonal_distances(region_of(*[strips[index] for index in order]))[0])
    assert width == pytest.approx(narrow / math.sqrt(2), abs=1e-6)


def test_measure_ignores_edges_whose_projections_miss():
    # two strips on one line with a gap along it face no edge across the space
    widths, gaps = diagonal_distances(region_of(strip(0, 3000, 5000), strip(0, 3000, 5000, shift=8000)))
    assert all(gap is None for gap, _ in gaps)
    assert least(widths)[0] == pytest.approx(3000 / math.sqrt(2))


@pytest.mark.parametrize("coil", COILS, indirect=True)
def test_diagonal_widths_and_gaps_of_the_winding(coil):
    record, layout = coil
    widths, gaps = diagonal_distances(drawn(layout, *record["layers"]["winding"]["gds"]))
    (width, wide), (gap, near) = least(widths), least(gaps)
    assert width is not None and gap is not None
    assert width >= record["w_nm"], f"least diagonal width {width:.3f} nm at {wide}, W {record['w_nm']} nm"
    assert gap >= record["s_nm"], f"least diagonal gap {gap:.3f} nm at {near}, S {record['s_nm']} nm"


def parallel(pairs):
    return [pair for pair in pairs.each() if pair.first.d().vprod(pair.second.d()) == 0]


@pytest.mark.parametrize("coil", COILS, indirect=True)
def test_winding_passes_klayout_width_and_space_checks(coil):
    record, layout = coil
    region = drawn(layout, *record["layers"]["winding"]["gds"])
    # A landing near a ring's corner, or a strip's landing near its bend on a
    # wide coil, ends closer than W to a 45-degree edge, which narrows no
    # conductor, so only pairs of parallel facing edges count.
    narrow = parallel(region.width_check(record["w_nm"], False, db.Metrics.Projection))
    close = parallel(region.space_check(record["s_nm"], False, db.Metrics.Projection))
    assert not narrow, [str(pair) for pair in narrow[:5]]
    assert not close, [str(pair) for pair in close[:5]]


@pytest.mark.parametrize("coil", ["coil_2x2"], indirect=True)
def test_ring_diagonal_width_by_hand(coil):
    # the ring's diagonal edges lie on x + y = d with d in 5 nm steps, so W sqrt 2 rounds up to the grid
    record, _ = coil
    w = float(parameters(GALLERY["coil_2x2"])["w"]) * 1000
    grid = record["grid_nm"]
    expected = math.ceil(w * math.sqrt(2) / grid) * grid / math.sqrt(2)
    assert expected == pytest.approx(2001.112, abs=5e-4)
    diagonals = [segment["width_nm"] for segment in record["segments"]
                 if segment["kind"] == "diagonal" and segment["path"].startswith("ring")]
    assert len(diagonals) == 4 * 4
    assert diagonals == pytest.approx([expected] * len(diagonals), abs=5e-4)


# Cut areas of an odd number of steps across once came out of Magic one step
# off their mirror image, so each ring-count parity needs a coil of odd width.
def test_odd_widths_on_both_ring_parities():
    parities = set()
    for text in list(GALLERY.values()) + list(EXTRA.values()):
        values = parameters(text)
        if round(float(values["w"]) * 1000) // 5 % 2:
            parities.add((int(values["np"]) + int(values["ns"])) % 2)
    assert parities == {0, 1}


# Inside the crossing windows the underpass is the mirror image of the
# winding. The two layers are compared apart, because a boolean of both snaps
# the crossings of their 45-degree edges to the grid, and not symmetrically.
def mirror_differences(record, layout):
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * record["axis_x_nm"], 0))
    asymmetric = db.Region([db.Box(*box) for box in record["asymmetric"]])
    asymmetric += asymmetric.transformed(mirror)
    windows = db.Region([db.Box(*box) for box in record["windows"]])
    windows = (windows + windows.transformed(mirror)) - asymmetric
    winding, underpass, via = (drawn(layout, *record["layers"][name]["gds"]) - asymmetric
                               for name in ("winding", "underpass", "via"))
    found = {"via": via ^ via.transformed(mirror),
             "windows": (underpass & windows) ^ (winding & windows).transformed(mirror)}
    for name, region in [("winding", winding - windows), ("underpass", underpass - windows)]:
        found[name] = region ^ region.transformed(mirror)
    return found


@pytest.mark.parametrize("coil", COILS, indirect=True)
def test_vias_and_metal_match_their_mirror_image(coil):
    record, layout = coil
    for name, difference in mirror_differences(record, layout).items():
        places = [str(polygon.bbox()) for polygon in list(difference.each())[:3]]
        assert difference.is_empty(), f"{name}: {difference.area()} nm2 at {places}"


@pytest.mark.parametrize("layer", ["via", "winding"])
@pytest.mark.parametrize("coil", ["coil_2x3"], indirect=True)
def test_mirror_difference_finds_one_shape_moved_one_step(coil, layer):
    record, layout = coil
    index = layout.layer(*record["layers"][layer]["gds"])
    shapes = layout.top_cell().shapes(index)
    moved = next(shape for shape in shapes.each() if shape.bbox().left > 0)
    moved.transform(db.Trans(record["grid_nm"], 0))
    found = mirror_differences(record, layout)
    assert [name for name, difference in found.items() if not difference.is_empty()] == [layer]


def test_wide_winding_needs_the_wide_spacing_on_sg13g2(tcl):
    text = "mode tcoil np 2 ns 2 w {w} s {s} din 80"
    refused(tcl(f"domlay::use sg13g2; domlay::coil::check {{{text.format(w=5.005, s=4.995)}}}"), "TM2.bR", "5 um")
    accepted(tcl(f"domlay::use sg13g2; domlay::coil::check {{{text.format(w=5.005, s=5.0)}}}"))
    accepted(tcl(f"domlay::use sg13g2; domlay::coil::check {{{text.format(w=5.0, s=2.0)}}}"))
    accepted(tcl(f"domlay::use sky130; domlay::coil::check {{{text.format(w=5.005, s=1.6)}}}"))
