import json
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, write_gds

CHECK = ROOT / "checks" / "guard_ring.py"
KITS = ("sky130", "sg13g2")
MAGICRC = {
    "sky130": pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc",
    "sg13g2": pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc",
}
KEYS = ("diff", "tap", "poly", "nwell", "psd", "contact", "wiring", "resistor", "mim")
SIDES = ("bottom", "top", "left", "right")
# the ring's inner box and width, and the contact size, in nm
INNER = (0, 0, 4000, 4000)
WIDTH = 300
CUT = 160


@pytest.fixture(scope="module")
def tables(rule_tables):
    return rule_tables


def layers(tables, kit):
    table = json.loads(tables[kit].read_text())
    found = {}
    for name in KEYS:
        number, datatype = table[f"check.{name}_gds"].split()[0].split("/")
        found[name] = (int(number), int(datatype))
    return found


def write(tables, kit, path, shapes, cells=("guard",)):
    return write_gds(path, layers(tables, kit), shapes, cells)


def run(table, *paths):
    return subprocess.run([sys.executable, str(CHECK), str(table), *map(str, paths)],
                          capture_output=True, text=True, timeout=300)


def passed(result, cell="guard", *words):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[0].startswith(f"guard_ring pass {cell}: "), result.stdout
    for word in words:
        assert word in result.stdout, result.stdout
    return True


def failed(result, cell="guard", *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 1, result.stdout
    assert result.stdout.startswith(f"guard_ring fail {cell}: "), result.stdout
    for word in words:
        assert word in result.stdout, result.stdout
    return True


def grown(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def annulus(outer, inner):
    shape = db.Polygon(db.Box(*outer))
    shape.insert_hole(db.Box(*inner))
    return shape


def side_boxes(inner, width):
    x1, y1, x2, y2 = inner
    ox1, oy1, ox2, oy2 = grown(inner, width)
    return {"bottom": (ox1, oy1, ox2, y1), "top": (ox1, y2, ox2, oy2),
            "left": (ox1, y1, x1, y2), "right": (x2, y1, ox2, y2)}


def cut_box(side, inner=INNER, width=WIDTH):
    x1, y1, x2, y2 = side_boxes(inner, width)[side]
    cx, cy = (x1 + x2) // 2, (y1 + y2) // 2
    return (cx - CUT // 2, cy - CUT // 2, cx + CUT // 2, cy + CUT // 2)


def ring(tie, inner=INNER, width=WIDTH, gap=0, cuts=SIDES, cut_at=None, wiring="ring", well="whole"):
    sides = side_boxes(inner, width)
    taps = [box for name, box in sides.items() if name != "right"]
    x1, y1, x2, y2 = sides["right"]
    middle = (y1 + y2) // 2 // 5 * 5
    taps += [(x1, y1, x2, middle), (x1, middle + gap, x2, y2)] if gap else [sides["right"]]
    shapes = [("tap", db.Box(*box)) for box in taps]
    boxes = [cut_box(side, inner, width) for side in cuts]
    boxes += [cut_at] if cut_at else []
    shapes += [("contact", db.Box(*box)) for box in boxes]
    if wiring == "ring":
        shapes += [("wiring", db.Box(*box)) for box in taps]
    elif wiring == "cuts":
        shapes += [("wiring", db.Box(*box)) for box in boxes]
    outer = grown(inner, width)
    if tie == "p-substrate":
        shapes.append(("psd", annulus(grown(outer, 180), grown(inner, -180))))
    elif well == "whole":
        shapes.append(("nwell", db.Box(*grown(outer, 300))))
    else:
        shapes.append(("nwell", annulus(grown(outer, 300), grown(inner, -300))))
    return shapes


def mos(tie, x=1500, y=1500, well=False):
    shapes = [("diff", db.Box(x, y, x + 1000, y + 1000)), ("poly", db.Box(x + 400, y - 200, x + 600, y + 1200))]
    if tie == "n-well":
        shapes.append(("psd", db.Box(x - 180, y - 180, x + 1180, y + 1180)))
    if well:
        shapes.append(("nwell", db.Box(x - 500, y - 500, x + 1500, y + 1500)))
    return shapes


# Magic writes the SKY130 body with poly under its marker and the SG13G2
# body as the marker alone, with poly at both ends.
def resistor(kit, x=1800, y=1000):
    shapes = [("resistor", db.Box(x, y, x + 350, y + 2000)), ("poly", db.Box(x, y - 500, x + 350, y)),
              ("poly", db.Box(x, y + 2000, x + 350, y + 2500))]
    if kit == "sky130":
        shapes.append(("poly", db.Box(x, y, x + 350, y + 2000)))
    return shapes


def mim(x=1000, y=1000, size=2000):
    return [("mim", db.Box(x, y, x + size, y + size))]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("tie,device", [("p-substrate", "NMOS gate"), ("n-well", "PMOS gate")])
def test_closed_contacted_ring_passes(tables, tmp_path, kit, tie, device):
    gds = write(tables, kit, tmp_path / "guard.gds", ring(tie) + mos(tie))
    passed(run(tables[kit], gds), "guard", f"1 {device}, each in a closed, contacted tie ring of its type")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("tie", ["p-substrate", "n-well"])
def test_gap_of_one_grid_step_opens_the_ring(tables, tmp_path, kit, tie):
    gds = write(tables, kit, tmp_path / "guard.gds", ring(tie, gap=5) + mos(tie))
    failed(run(tables[kit], gds), "guard", f"in no closed {tie} tie ring, at (1.900 1.500 2.100 2.500) um")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("wiring", ["ring", "none"])
def test_uncontacted_ring_fails(tables, tmp_path, kit, wiring):
    cuts = () if wiring == "ring" else SIDES
    gds = write(tables, kit, tmp_path / "guard.gds", ring("p-substrate", cuts=cuts, wiring=wiring) + mos("p-substrate"))
    failed(run(tables[kit], gds), "guard", "1 NMOS gate in the p-substrate tie ring at (-0.300 -0.300 4.300 4.300) um",
           "has no contact cut on its tap under the wiring layer")


# The sides of the hole are (0 0 4 0), (4 0 4 4), (4 4 0 4) and (0 4 0 0) in
# KLayout's order of the hole's points.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bare,edge", [("bottom", "(0.000 0.000 4.000 0.000)"), ("right", "(4.000 0.000 4.000 4.000)"),
                                       ("top", "(0.000 4.000 4.000 4.000)"), ("left", "(0.000 0.000 0.000 4.000)")])
def test_one_side_without_contacts_fails(tables, tmp_path, kit, bare, edge):
    cuts = [side for side in SIDES if side != bare]
    gds = write(tables, kit, tmp_path / "guard.gds", ring("p-substrate", cuts=cuts) + mos("p-substrate"))
    failed(run(tables[kit], gds), "guard", f"whose side at {edge} um has no contact cut")


# The bottom side's band runs from 0 to 4 um along x and from -0.3 to 0 um
# across. A cut must lie wholly inside it.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cut,inside", [
    ((1920, -160, 2080, 0), True), ((1920, -155, 2080, 5), False),
    ((1920, -300, 2080, -140), True), ((1920, -305, 2080, -145), False),
    ((0, -230, 160, -70), True), ((-5, -230, 155, -70), False),
    ((3840, -230, 4000, -70), True), ((3845, -230, 4005, -70), False),
])
def test_cut_lies_inside_the_band_of_its_side(tables, tmp_path, kit, cut, inside):
    shapes = ring("p-substrate", cuts=("top", "left", "right"), cut_at=cut) + mos("p-substrate")
    result = run(tables[kit], write(tables, kit, tmp_path / "guard.gds", shapes))
    if inside:
        passed(result)
    else:
        failed(result, "guard", "whose side at (0.000 0.000 4.000 0.000) um has no contact cut")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("short", [0, 5])
def test_cut_lies_under_wiring(tables, tmp_path, kit, short):
    shapes = ring("p-substrate", wiring="cuts") + mos("p-substrate")
    x1, y1, x2, y2 = cut_box("bottom")
    shapes = [shape for shape in shapes if shape != ("wiring", db.Box(x1, y1, x2, y2))]
    shapes.append(("wiring", db.Box(x1, y1, x2, y2 - short)))
    result = run(tables[kit], write(tables, kit, tmp_path / "guard.gds", shapes))
    if short:
        failed(result, "guard", "whose side at (0.000 0.000 4.000 0.000) um has no contact cut")
    else:
        passed(result)


@pytest.mark.parametrize("kit", KITS)
def test_nmos_in_an_nwell_tie_fails(tables, tmp_path, kit):
    gds = write(tables, kit, tmp_path / "guard.gds", ring("n-well", well="annulus") + mos("p-substrate"))
    failed(run(tables[kit], gds), "guard",
           "1 NMOS gate in an n-well tie ring at (-0.300 -0.300 4.300 4.300) um and in no p-substrate tie ring")


@pytest.mark.parametrize("kit", KITS)
def test_pmos_in_a_substrate_tie_fails(tables, tmp_path, kit):
    gds = write(tables, kit, tmp_path / "guard.gds", ring("p-substrate") + mos("n-well", well=True))
    failed(run(tables[kit], gds), "guard",
           "1 PMOS gate in a p-substrate tie ring at (-0.300 -0.300 4.300 4.300) um and in no n-well tie ring")


# MIM capacitors on their own layer, one flush with the hole's edge and one
# over it by a grid step, so that no diffusion joins the ring.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("over", [0, 5])
def test_device_must_lie_inside_the_hole(tables, tmp_path, kit, over):
    shapes = ring("p-substrate") + mim(x=-over, y=1000)
    result = run(tables[kit], write(tables, kit, tmp_path / "guard.gds", shapes))
    if over:
        failed(result, "guard", f"1 MIM capacitor in no closed p-substrate tie ring, at ({-over / 1000:.3f} 1.000")
    else:
        passed(result, "guard", "1 MIM capacitor, each in")


@pytest.mark.parametrize("kit", KITS)
def test_device_outside_the_ring_fails(tables, tmp_path, kit):
    gds = write(tables, kit, tmp_path / "guard.gds", ring("p-substrate") + mos("p-substrate", x=6000))
    failed(run(tables[kit], gds), "guard", "1 NMOS gate in no closed p-substrate tie ring, at (6.400 1.500 6.600 2.500) um")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("where", ["inside", "outside", "n-well"])
def test_resistor_body(tables, tmp_path, kit, where):
    tie = "n-well" if where == "n-well" else "p-substrate"
    shapes = ring(tie) + resistor(kit, x=1800 if where != "outside" else 6000)
    result = run(tables[kit], write(tables, kit, tmp_path / "guard.gds", shapes))
    if where == "inside":
        passed(result, "guard", "1 poly resistor body, each in")
    elif where == "outside":
        failed(result, "guard", "1 poly resistor body in no closed p-substrate tie ring, at (6.000 1.000 6.350 3.000) um")
    else:
        failed(result, "guard", "1 poly resistor body in an n-well tie ring")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("where", ["inside", "outside", "n-well"])
def test_mim_capacitor(tables, tmp_path, kit, where):
    tie = "n-well" if where == "n-well" else "p-substrate"
    shapes = ring(tie) + mim(x=1000 if where != "outside" else 6000)
    result = run(tables[kit], write(tables, kit, tmp_path / "guard.gds", shapes))
    if where == "inside":
        passed(result, "guard", "1 MIM capacitor, each in")
    elif where == "outside":
        failed(result, "guard", "1 MIM capacitor in no closed p-substrate tie ring, at (6.000 1.000 8.000 3.000) um")
    else:
        failed(result, "guard", "1 MIM capacitor in an n-well tie ring")


# Two rings around one device, only one of them contacted, drawn in both
# orders. The contacted one is enough.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("contacted", ["inner", "outer", "neither"])
@pytest.mark.parametrize("reverse", [False, True])
def test_nested_rings(tables, tmp_path, kit, contacted, reverse):
    outer_inner = grown(INNER, 1000)
    inner = ring("p-substrate", cuts=SIDES if contacted == "inner" else ())
    outer = ring("p-substrate", inner=outer_inner, cuts=SIDES if contacted == "outer" else ())
    shapes = (outer + inner if reverse else inner + outer) + mos("p-substrate")
    result = run(tables[kit], write(tables, kit, tmp_path / "guard.gds", shapes))
    if contacted == "neither":
        failed(result, "guard", "has no contact cut")
    else:
        passed(result)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("reverse", [False, True])
def test_devices_are_listed_by_place(tables, tmp_path, kit, reverse):
    devices = [mos("p-substrate", x=6000), mos("p-substrate", x=9000, y=-1500)]
    if reverse:
        devices.reverse()
    shapes = ring("p-substrate") + devices[0] + devices[1]
    failed(run(tables[kit], write(tables, kit, tmp_path / "guard.gds", shapes)), "guard",
           "2 NMOS gates in no closed p-substrate tie ring, at (9.400 -1.500 9.600 -0.500) (6.400 1.500 6.600 2.500) um")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("reverse", [False, True])
def test_two_cells_one_failing(tables, tmp_path, kit, reverse):
    good = write(tables, kit, tmp_path / "good.gds", ring("p-substrate") + mos("p-substrate"), cells=("good",))
    bad = write(tables, kit, tmp_path / "bad.gds", ring("p-substrate", gap=5) + mos("p-substrate"), cells=("bad",))
    paths = [bad, good] if reverse else [good, bad]
    result = run(tables[kit], *paths)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"guard_ring {'pass' if path == good else 'fail'} {path.stem}"
                                                     for path in paths], result.stdout


@pytest.mark.parametrize("kit", KITS)
def test_cell_without_device_passes(tables, tmp_path, kit):
    gds = write(tables, kit, tmp_path / "guard.gds", ring("p-substrate", cuts=()))
    passed(run(tables[kit], gds), "guard", "no MOS gate, poly resistor or MIM capacitor, nothing to check")


@pytest.mark.parametrize("spoil", ["no gds", "garbled gds", "not gds", "no top cell", "two top cells"])
def test_unusable_gds_fails(tables, tmp_path, spoil):
    gds = tmp_path / "spoilt.gds"
    shapes = ring("p-substrate") + mos("p-substrate")
    if spoil == "garbled gds":
        write(tables, "sky130", gds, shapes)
        gds.write_bytes(gds.read_bytes()[:120])
    if spoil == "not gds":
        gds.write_text("guard\n")
    if spoil == "no top cell":
        write(tables, "sky130", gds, shapes, cells=())
    if spoil == "two top cells":
        write(tables, "sky130", gds, shapes, cells=("guard", "other"))
    good = write(tables, "sky130", tmp_path / "good.gds", shapes)
    result = run(tables["sky130"], good, gds)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("guard_ring pass guard: "), result.stdout
    assert lines[1].startswith("guard_ring fail spoilt: cannot be checked, "), result.stdout


@pytest.mark.parametrize("key", KEYS)
def test_rule_table_without_a_key_fails(tables, tmp_path, key):
    table = json.loads(tables["sky130"].read_text())
    del table[f"check.{key}_gds"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    gds = write(tables, "sky130", tmp_path / "guard.gds", ring("p-substrate") + mos("p-substrate"))
    failed(run(path, gds), "guard", f"cannot be checked, rule table {path} has no key 'check.{key}_gds'")


@pytest.mark.parametrize("key,value", [("poly", "poly"), ("tap", ""), ("diff", "65/20 65/44"), ("mim", "89/44 capm"),
                                       ("contact", 66)])
def test_rule_table_with_a_bad_layer_fails(tables, tmp_path, key, value):
    table = json.loads(tables["sky130"].read_text())
    table[f"check.{key}_gds"] = value
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    gds = write(tables, "sky130", tmp_path / "guard.gds", ring("p-substrate") + mos("p-substrate"))
    failed(run(path, gds), "guard", f"cannot be checked, rule table key 'check.{key}_gds'")


@pytest.mark.parametrize("spoil", ["missing", "garbled"])
def test_unusable_rule_table_fails(tables, tmp_path, spoil):
    path = tmp_path / "rules.json"
    if spoil == "garbled":
        path.write_text(tables["sky130"].read_text()[:200])
    gds = write(tables, "sky130", tmp_path / "guard.gds", ring("p-substrate") + mos("p-substrate"))
    failed(run(path, gds), "guard", "cannot be checked, ")


def test_no_cell_is_a_usage_error(tables):
    result = run(tables["sky130"])
    assert result.returncode == 2 and "usage" in result.stderr


# Devices that Magic paints from its own types, in grid steps, inside and
# beside a ring that domlay::guard draws, as the resistor and capacitor
# arrays will place them. On SKY130 Magic's xhrpoly is res_high_po and its
# uhrpoly res_xhigh_po.
DEVICES = {
    "sky130": {
        "res_high_po": ("poly resistor body", [("xhrpoly", 0, 0, 70, 400), ("xpc", 0, -400, 70, 0), ("xpc", 0, 400, 70, 800)]),
        "res_xhigh_po": ("poly resistor body", [("uhrpoly", 0, 0, 70, 400), ("xpc", 0, -400, 70, 0), ("xpc", 0, 400, 70, 800)]),
        "cap_mim_m3_1": ("MIM capacitor", [("mimcap", 0, 0, 400, 400)]),
    },
    "sg13g2": {
        "rppd": ("poly resistor body", [("pres", 0, 0, 100, 400), ("poly", 0, -100, 100, 0), ("poly", 0, 400, 100, 500)]),
        "cap_cmim": ("MIM capacitor", [("mimcap", 0, 0, 400, 400)]),
    },
}


def magic(kit, folder, draws, domlay=ROOT / "domlay"):
    script = folder / "draw.tcl"
    body = "\n".join(draws)
    script.write_text(f"""if {{[catch {{
source {domlay}/domlay.tcl
domlay::use {kit}
{body}
}} message]}} {{
    puts "error: $message"
}} else {{
    puts "drawn"
}}
quit -noprompt
""")
    with open(os.devnull) as nothing:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC[kit]), str(script)],
                                stdin=nothing, capture_output=True, text=True, cwd=folder, timeout=300)
    assert "\ndrawn" in "\n" + result.stdout, result.stdout + result.stderr


@pytest.mark.parametrize("kit", KITS)
def test_devices_that_magic_writes(tables, tmp_path, kit):
    draws = []
    for device, (_, parts) in DEVICES[kit].items():
        for place, offset in (("inside", 0), ("outside", 1200)):
            painted = " ".join(f"{{{layer} {x1 + offset} {y1} {x2 + offset} {y2}}}" for layer, x1, y1, x2, y2 in parts)
            draws.append(f"""set ring [domlay::guard::geometry {{type n}} {{-200 -600 600 1100}}]
domlay::paint::cell {device}_{place} [dict create shapes [concat [dict get $ring shapes] [list {painted}]] labels {{}} ports {{}}]
gds write {tmp_path}/{device}_{place}.gds""")
    magic(kit, tmp_path, draws)
    for device, (noun, _) in DEVICES[kit].items():
        passed(run(tables[kit], tmp_path / f"{device}_inside.gds"), f"{device}_inside", f"1 {noun}, each in")
        failed(run(tables[kit], tmp_path / f"{device}_outside.gds"), f"{device}_outside",
               f"1 {noun} in no closed p-substrate tie ring")


def gallery(kit):
    cells = []
    for text in (ROOT / "gallery" / f"{kit}.tcl").read_text().splitlines():
        fields = text.split(maxsplit=3)
        if fields and fields[0] == "cell":
            parameters = fields[3].strip()
            cells.append((fields[1], fields[2], parameters[1:-1] if parameters.startswith("{") else parameters))
    return cells


@pytest.mark.parametrize("kit", KITS)
def test_gallery_passes(kit):
    paths = [ROOT / "build" / kit / f"{name}.gds" for name, _, _ in gallery(kit)]
    for path in paths:
        assert path.is_file(), f"{path} is not built, run make all"
    result = run(ROOT / "build" / kit / "rules.json", *paths)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [line.split(":")[0] for line in result.stdout.splitlines()] == [f"guard_ring pass {path.stem}" for path in paths]


# The planted fault, applied to a copy of the generators, fails every cell
# of the gallery that draws transistors.
@pytest.mark.parametrize("kit", KITS)
def test_guard_ring_removed_fails(tables, tmp_path, kit):
    shutil.copytree(ROOT / "domlay", tmp_path / "domlay")
    patch = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / "guard_ring_removed.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    cells = [cell for cell in gallery(kit) if cell[1] != "coil"]
    folder = tmp_path / "built"
    folder.mkdir()
    magic(kit, folder, [f"domlay::{generator}::draw {name} {{{parameters}}}\ngds write {folder}/{name}.gds"
                        for name, generator, parameters in cells], tmp_path / "domlay")
    result = run(tables[kit], *[folder / f"{name}.gds" for name, _, _ in cells])
    assert result.returncode == 1, result.stdout + result.stderr
    assert [line.split(":")[0] for line in result.stdout.splitlines()] == [f"guard_ring fail {name}" for name, _, _ in cells]
    assert all("in no closed p-substrate tie ring" in line for line in result.stdout.splitlines()), result.stdout
