import pytest

from conftest import accepted, refused

# the coils of the band that failed met4.5a, and the rule's width on both sides
BAND = {
    "transformer_3x4_w3p3": "mode transformer np 3 ns 4 w 3.3 s 2.0 din 120",
    "tcoil_2x2_w3p355": "mode tcoil np 2 ns 2 w 3.355 s 4.03 din 90",
    "tcoil_4x4_w3p355": "mode tcoil np 4 ns 4 w 3.355 s 4.03 din 66.82",
}
AT_RULE = "mode tcoil np 2 ns 2 w 3.005 s 4.03 din 90"
BELOW_RULE = "mode tcoil np 2 ns 2 w 3.0 s 4.03 din 90"


# The short edge of a strip's bar is a horizontal underpass edge that ends
# at a convex corner of 135 degrees, where the diagonal leaves the bar.
def short_edges(tcl, parameters, kit="sky130"):
    result = tcl(f"""domlay::use {kit}
set large [domlay::rule coil.underpass_large_width]
puts "large [expr {{$large eq {{}} ? 0 : [domlay::steps coil.underpass_large_width]}}]"
set geometry [domlay::coil::geometry {{{parameters}}}]
foreach polygon [dict get $geometry polygons] {{
    if {{[lindex $polygon 0] eq [domlay::rule coil.underpass_layer]}} {{ puts "polygon [lrange $polygon 1 end]" }}
}}""")
    accepted(result)
    large = 0
    edges = []
    for line in result.stdout.splitlines():
        kind, *values = line.split()
        if kind == "large":
            large = int(values[0])
            continue
        points = list(zip(map(int, values[::2]), map(int, values[1::2])))
        count = len(points)
        for index in range(count):
            start, end = points[index], points[(index + 1) % count]
            if start[1] != end[1]:
                continue
            for corner, before, after in ((start, points[index - 1], end), (end, start, points[(index + 2) % count])):
                incoming = (corner[0] - before[0], corner[1] - before[1])
                outgoing = (after[0] - corner[0], after[1] - corner[1])
                diagonal = outgoing if corner == end else incoming
                if abs(diagonal[0]) == abs(diagonal[1]) != 0 and turn(points) * cross(incoming, outgoing) > 0:
                    edges.append(abs(end[0] - start[0]))
                    break
    return large, edges


def cross(first, second):
    return first[0] * second[1] - first[1] * second[0]


# the sense in which the polygon runs, so that a convex corner turns with it
def turn(points):
    area = sum(cross(points[index - 1], points[index]) for index in range(len(points)))
    return 1 if area > 0 else -1


def test_short_edges_are_found_on_every_strip(tcl):
    large, edges = short_edges(tcl, BAND["transformer_3x4_w3p3"])
    assert large == 601
    # two full windows of the 3:4 transformer with four bars each, and one with two
    assert len(edges) == 10


@pytest.mark.parametrize("name", sorted(BAND))
def test_band_strips_keep_the_large_width_along_each_short_edge(tcl, name):
    large, edges = short_edges(tcl, BAND[name])
    assert edges and min(edges) >= large == 601


def test_short_edge_at_the_rule_exactly(tcl):
    large, edges = short_edges(tcl, BAND["tcoil_2x2_w3p355"])
    assert min(edges) == large


def test_width_at_the_rule_keeps_the_large_width(tcl):
    large, edges = short_edges(tcl, AT_RULE)
    assert min(edges) >= large


# A winding of 3 um is no large metal4, so its bars keep the landings that
# the spacing alone gives, which are shorter.
def test_width_one_grid_step_below_the_rule_is_left_as_drawn(tcl):
    large, edges = short_edges(tcl, BELOW_RULE)
    assert min(edges) < large
    assert min(edges) == 533


# SKY130's table without the rule, as SG13G2's is, leaves the landings that
# the spacing gives.
def test_table_without_the_rule_leaves_the_strips(tcl, tmp_path):
    from test_rules import RULES
    path = tmp_path / "sky130.tcl"
    text = (RULES / "sky130.tcl").read_text()
    assert "key coil.underpass_large_width 3005 met4.5a\n" in text
    path.write_text(text.replace("key coil.underpass_large_width 3005 met4.5a\n", "key coil.underpass_large_width \"\"\n"))
    parameters = BAND["transformer_3x4_w3p3"]
    large, edges = short_edges(tcl, parameters, kit=f"sky130 {path}")
    assert large == 0
    assert min(edges) == 558


def test_table_without_the_key_names_it(tcl, tmp_path):
    from test_rules import table_without
    path = table_without(tmp_path, "sky130", "coil.underpass_large_width")
    refused(tcl(f"domlay::use sky130 {path}; domlay::coil::geometry {{{BAND['tcoil_2x2_w3p355']}}}"),
            "'coil.underpass_large_width'", "'sky130'")


# The windows of one interpreter are kept for each W and S, and must not
# pass from one table to the next.
def test_windows_follow_the_table_in_use(tcl):
    parameters = "mode transformer np 3 ns 4 w 3.3 s 2.0 din 120"
    result = tcl(f"""domlay::use sky130
domlay::coil::geometry {{{parameters}}}
domlay::use sg13g2
set first [domlay::coil::window 660 400 1]
unset -nocomplain domlay::coil::windows
puts [expr {{$first eq [domlay::coil::window 660 400 1]}}]""")
    accepted(result)
    assert result.stdout.split() == ["1"]


def test_sg13g2_winding_of_30_um_refused_with_the_slit_rule(tcl):
    refused(tcl("domlay::use sg13g2; domlay::coil::check {mode tcoil np 2 ns 2 w 30.0 s 5.0 din 200}"),
            "w 30.0 um", "30 um", "Slt.c.TM1", "sg13g2")


def test_sg13g2_winding_one_grid_step_below_30_um_accepted(tcl):
    accepted(tcl("domlay::use sg13g2; domlay::coil::check {mode tcoil np 2 ns 2 w 29.995 s 5.0 din 200}"))


def test_sky130_has_no_slit_rule(tcl):
    accepted(tcl("domlay::use sky130; domlay::coil::check {mode tcoil np 2 ns 2 w 30.0 s 5.0 din 200}"))


def test_sweep_covers_the_band_at_both_spacings(tcl):
    result = tcl("""domlay::use sky130
foreach entry [domlay::gallery sky130 sweep] {
    lassign $entry name generator parameters
    domlay::coil::check $parameters
    puts "$generator [dict get $parameters w] [dict get $parameters s]"
}""")
    accepted(result)
    points = [(kind, float(w), float(s)) for kind, w, s in map(str.split, result.stdout.splitlines())]
    widths = [round(3.0 + 0.05 * step, 2) for step in range(11)]
    found = [("coil", w, s) for w in widths for s in (2.0, 4.03)] + [("coil", 3.355, 4.03), ("coil", 3.3, 2.0), ("coil", 3.355, 4.03)]
    assert sorted(points) == sorted(found)


def test_sg13g2_sweep_crosses_the_slit_width(tcl):
    result = tcl("""domlay::use sg13g2
foreach entry [domlay::gallery sg13g2 sweep] {
    lassign $entry name generator parameters
    puts "[dict get $parameters w] [catch {domlay::coil::check $parameters}]"
}""")
    accepted(result)
    refusals = dict(line.split() for line in result.stdout.splitlines() if float(line.split()[0]) > 29)
    assert refusals == {"29.9": "0", "29.95": "0", "29.995": "0", "30.0": "1", "30.005": "1"}


def test_kit_without_a_sweep_is_refused(tcl):
    refused(tcl("domlay::use sky130; domlay::gallery nokit sweep"), "'nokit' has no gallery sweep")
