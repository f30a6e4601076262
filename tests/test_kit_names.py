import pathlib
import re

import pytest

from conftest import ROOT

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "kit_names"
RULES = ROOT / "domlay" / "rules"

# Kit names and device families of both kits. The tables add each kit's own
# name and its model names, so a new kit is covered by its table.
FRAGMENTS = {"sky130", "sky130_fd_pr", "nfet_01v8", "pfet_01v8", "res_xhigh_po", "cap_mim_m3", "res_generic",
             "sg13g2", "ihp", "sg13_lv", "sg13_hv", "rppd", "rsil", "rhigh", "cap_cmim", "npn13g2", "res_topmetal"}
DEVICE_KEYS = ("mos.n.model", "mos.p.model", "coil.resistor", "coil.port_resistor")


def kit_names(rules):
    tables = sorted(rules.glob("*.tcl"))
    if not tables:
        raise FileNotFoundError(f"no rule tables in {rules}")
    names = set(FRAGMENTS)
    for table in tables:
        names.add(table.stem)
        devices = {}
        for line in table.read_text(encoding="utf-8").splitlines():
            fields = line.split()
            if len(fields) >= 3 and fields[0] == "key" and fields[1] in DEVICE_KEYS:
                devices[fields[1]] = fields[2]
        missing = [key for key in DEVICE_KEYS if key not in devices]
        if missing:
            raise ValueError(f"rule table {table.name} has no {', '.join(missing)}")
        names.update(devices.values())
    return names


def named(folder, names):
    files = sorted(folder.glob("*.tcl"))
    if not files:
        raise FileNotFoundError(f"no generator files in {folder}")
    pattern = re.compile("|".join(re.escape(name) for name in sorted(names, key=len, reverse=True)), re.I)
    found = []
    for path in files:
        for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
            found.extend(f"{path.name}:{number}: {match.group(0)}" for match in pattern.finditer(line))
    return found


def check(folder, rules=RULES):
    found = named(folder, kit_names(rules))
    assert not found, "generator files name a kit or a kit's device:\n" + "\n".join(found)


def test_generators_name_no_kit():
    check(ROOT / "domlay")


def test_both_kits_and_their_models_are_names():
    names = kit_names(RULES)
    assert {"sky130", "sg13g2", "sky130_fd_pr__nfet_01v8", "sg13_lv_pmos", "res_topmetal2"} <= names


def test_clean_case_passes():
    check(CASES / "clean")


def test_case_naming_a_kit_fails():
    with pytest.raises(AssertionError) as failure:
        check(CASES / "named")
    assert "comment.tcl:1: SKY130" in str(failure.value)
    assert "model.tcl:3: sg13_lv_nmos" in str(failure.value)


def test_one_name_in_one_line_fails(tmp_path):
    (tmp_path / "one.tcl").write_text("proc domlay::one {} {\n    return nokit_ihp_cell\n}\n")
    with pytest.raises(AssertionError, match="one.tcl:2: ihp"):
        check(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "absent")


def test_folder_without_generators_fails(tmp_path):
    (tmp_path / "notes.txt").write_text("no generator here\n")
    with pytest.raises(FileNotFoundError):
        check(tmp_path)


def test_garbled_generator_fails(tmp_path):
    (tmp_path / "garbled.tcl").write_bytes(b"proc domlay::x {} {\n    return \xff\xfe\n}\n")
    with pytest.raises(UnicodeDecodeError):
        check(tmp_path)


def test_table_without_a_model_fails(tmp_path):
    rules = tmp_path / "rules"
    rules.mkdir()
    text = (RULES / "sg13g2.tcl").read_text()
    (rules / "nokit.tcl").write_text(text.replace("key mos.p.model sg13_lv_pmos\n", ""))
    with pytest.raises(ValueError, match="mos.p.model"):
        check(CASES / "clean", rules)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(CASES / "clean", tmp_path)
