import pathlib

from conftest import ROOT, refused, accepted

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "rules"


def table_without(tmp_path, name):
    lines = (ROOT / "domlay" / "rules" / "sky130.tcl").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"key {name} ")]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "sky130.tcl"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_sky130_loads(tcl):
    result = tcl("domlay::use sky130; puts [domlay::rule contact.size]; puts [domlay::steps contact.size]")
    accepted(result)
    assert result.stdout.split() == ["170", "34"]


def test_missing_key_names_key_and_kit(tcl):
    refused(tcl("domlay::use sky130; domlay::rule no.such.key"), "no.such.key", "sky130")


def test_generator_reports_key_missing_from_table(tcl, tmp_path):
    path = table_without(tmp_path, "mos.n.w_min")
    result = tcl(f"domlay::use sky130 {path}; domlay::mirror::check {{type n}}")
    refused(result, "'mos.n.w_min'", "'sky130'")


def test_geometry_reports_key_missing_from_table(tcl, tmp_path):
    path = table_without(tmp_path, "contact.gate_space")
    result = tcl(f"domlay::use sky130 {path}; domlay::mirror::geometry {{type n}}")
    refused(result, "'contact.gate_space'")


def test_nokit_is_refused(tcl):
    refused(tcl("domlay::use nokit"), "'nokit'", "no rule table", "sky130")


def test_garbled_table_fails(tcl):
    refused(tcl(f"domlay::use sky130 {CASES / 'garbled.tcl'}"), "garbled")


def test_table_can_not_run_commands(tcl, tmp_path):
    marker = pathlib.Path("/tmp/domlay_rule_table_ran")
    marker.unlink(missing_ok=True)
    refused(tcl(f"domlay::use sky130 {CASES / 'command.tcl'}"), "garbled")
    assert not marker.exists()


def test_value_off_grid_fails(tcl):
    refused(tcl(f"domlay::use sky130 {CASES / 'off_grid.tcl'}; domlay::steps contact.size"),
            "contact.size", "off the 5 nm grid")


def test_key_given_twice_fails(tcl):
    refused(tcl(f"domlay::use sky130 {CASES / 'twice.tcl'}"), "given twice")


def test_no_kit_in_use_fails(tcl):
    refused(tcl("domlay::rule grid.nm"), "no kit in use")
