import pathlib
import re

import pytest

from conftest import ROOT, refused, accepted

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "rules"
RULES = ROOT / "domlay" / "rules"
KITS = ["sky130", "sg13g2"]

# parameters that every kit accepts, so that a refusal comes from the table
VALID = "type n w 1.0 l 0.5 bus 0.3 guard 0.3"


def keys(kit):
    return [line.split()[1] for line in (RULES / f"{kit}.tcl").read_text().splitlines() if line.startswith("key ")]


def table_without(tmp_path, kit, name):
    lines = (RULES / f"{kit}.tcl").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"key {name} ")]
    assert len(kept) == len(lines) - 1
    path = tmp_path / f"{kit}.tcl"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_sky130_loads(tcl):
    result = tcl("domlay::use sky130; puts [domlay::rule contact.size]; puts [domlay::steps contact.size]")
    accepted(result)
    assert result.stdout.split() == ["170", "34"]


def test_sg13g2_loads(tcl):
    result = tcl("domlay::use sg13g2; puts [domlay::rule contact.size]; puts [domlay::steps contact.size]")
    accepted(result)
    assert result.stdout.split() == ["160", "32"]


def test_every_kit_has_a_table():
    assert sorted(path.stem for path in RULES.glob("*.tcl")) == sorted(KITS)


def test_tables_have_the_same_keys():
    assert sorted(keys("sg13g2")) == sorted(keys("sky130"))
    for kit in KITS:
        assert len(set(keys(kit))) == len(keys(kit)), kit


@pytest.mark.parametrize("kit", KITS)
def test_every_length_is_on_the_grid(tcl, kit):
    lengths = [name for name in keys(kit) if not name.startswith("grid.") and not re.search(r"_(mohm|um|um2|af)$", name)]
    script = f"""domlay::use {kit}
foreach name {{{" ".join(lengths)}}} {{
    if {{[string is integer -strict [domlay::rule $name]]}} {{ domlay::steps $name }}
}}
puts done"""
    result = tcl(script)
    accepted(result)
    assert result.stdout.split() == ["done"]


@pytest.mark.parametrize("kit", KITS)
def test_missing_key_names_key_and_kit(tcl, kit):
    refused(tcl(f"domlay::use {kit}; domlay::rule no.such.key"), "no.such.key", kit)


@pytest.mark.parametrize("kit", KITS)
def test_generator_reports_key_missing_from_table(tcl, tmp_path, kit):
    path = table_without(tmp_path, kit, "mos.n.w_min")
    result = tcl(f"domlay::use {kit} {path}; domlay::mirror::check {{{VALID}}}")
    refused(result, "'mos.n.w_min'", f"'{kit}'")


@pytest.mark.parametrize("kit", KITS)
def test_geometry_reports_key_missing_from_table(tcl, tmp_path, kit):
    path = table_without(tmp_path, kit, "contact.gate_space")
    result = tcl(f"domlay::use {kit} {path}; domlay::mirror::geometry {{{VALID}}}")
    refused(result, "'contact.gate_space'", f"'{kit}'")


def test_nokit_is_refused(tcl):
    refused(tcl("domlay::use nokit"), "'nokit'", "no rule table", "sg13g2, sky130")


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
