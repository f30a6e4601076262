import pytest

from conftest import ROOT, accepted, refused

KITS = ["sky130", "sg13g2"]
GENERATORS = ["mos", "guard", "mirror", "ccpair", "resarray", "caparray", "coil"]
ROWS = ["mos", "mirror", "ccpair"]

def cases(generators):
    return [(kit, generator) for kit in KITS for generator in generators]


def test_every_generator_with_defaults_is_listed(tcl):
    result = tcl("""foreach space [namespace children ::domlay] {
    if {[info commands ${space}::defaults] ne ""} { puts [namespace tail $space] }
}""")
    accepted(result)
    assert sorted(result.stdout.split()) == sorted(GENERATORS)


@pytest.mark.parametrize("kit,generator", cases(GENERATORS))
def test_defaults_pass_check(tcl, kit, generator):
    accepted(tcl(f"domlay::use {kit}; domlay::{generator}::check [domlay::{generator}::defaults]"))


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("kit,generator", cases(ROWS))
def test_defaults_draw(tcl, kit, generator, kind):
    accepted(tcl(f"domlay::use {kit}; domlay::{generator}::geometry {{type {kind}}}"))


@pytest.mark.parametrize("kit,bus,guard", [("sky130", "0.5", "0.29"), ("sg13g2", "0.3", "0.3")])
def test_default_widths_come_from_the_table(tcl, kit, bus, guard):
    result = tcl(f"""domlay::use {kit}
puts [dict get [domlay::mos::defaults] bus]
puts [dict get [domlay::mos::defaults] guard]
puts [dict get [domlay::guard::defaults] width]""")
    accepted(result)
    assert result.stdout.split() == [bus, guard, guard]


def test_table_without_a_default_fails(tcl, tmp_path):
    lines = (ROOT / "domlay" / "rules" / "sg13g2.tcl").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("key default.bus ")]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "sg13g2.tcl"
    path.write_text("\n".join(kept) + "\n")
    refused(tcl(f"domlay::use sg13g2 {path}; domlay::mos::check {{}}"), "'default.bus'", "'sg13g2'")


@pytest.mark.parametrize("kit,width", [("sky130", "1.6"), ("sg13g2", "2")])
def test_coil_defaults_are_the_least_width_and_spacing(tcl, kit, width):
    result = tcl(f"""domlay::use {kit}
puts [dict get [domlay::coil::defaults] w]
puts [dict get [domlay::coil::defaults] s]""")
    accepted(result)
    assert result.stdout.split() == [width, width]
