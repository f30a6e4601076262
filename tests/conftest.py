import os
import pathlib
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_tcl(script):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(f"source {ROOT / 'domlay' / 'domlay.tcl'}\n{script}\n")
    try:
        return subprocess.run(["tclsh", handle.name], capture_output=True, text=True, timeout=60)
    finally:
        os.unlink(handle.name)


@pytest.fixture
def tcl():
    return run_tcl


def refused(result, *words):
    assert result.returncode != 0, result.stdout
    for word in words:
        assert word in result.stderr, result.stderr
    return True


def accepted(result):
    assert result.returncode == 0, result.stderr
    return True


def unusable(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "cannot run" in result.stderr and "pass" not in result.stdout
    return True


def write_gds(path, layers, shapes, cells):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, shape in shapes:
            cell.shapes(layout.layer(*layers[layer])).insert(shape)
    layout.write(str(path))
    return path


def shapes(tcl, generator, parameters, kit="sky130"):
    result = tcl(f"""domlay::use {kit}
set geometry [domlay::{generator}::geometry {{{parameters}}}]
foreach shape [dict get $geometry shapes] {{ puts "shape $shape" }}
foreach label [dict get $geometry labels] {{ puts "label $label" }}""")
    accepted(result)
    found, labels = [], []
    for line in result.stdout.splitlines():
        kind, *fields = line.split()
        if kind == "shape":
            found.append((fields[0], *[int(value) for value in fields[1:]]))
        else:
            labels.append((fields[0], fields[1], *[int(value) for value in fields[2:]]))
    return found, labels


# Cut layers and the wiring layers that each joins. Diffusion is left out,
# because the row is one diffusion strip that only its gates divide.
JOINS = {
    "sky130": {"polycont": ("poly", "locali"), "viali": ("locali", "metal1"), "m2contact": ("metal1", "metal2"),
               "ndiffc": ("locali",), "pdiffc": ("locali",)},
    "sg13g2": {"polycont": ("poly", "metal1"), "via1": ("metal1", "metal2"),
               "ndiffc": ("metal1",), "pdiffc": ("metal1",)},
}
WIRING = ("poly", "locali", "metal1", "metal2")


def touching(a, b):
    dx = min(a[3], b[3]) - max(a[1], b[1])
    dy = min(a[4], b[4]) - max(a[2], b[2])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def joined(kit, a, b):
    if a[0] == b[0]:
        return a[0] in WIRING
    joins = JOINS[kit]
    return b[0] in joins.get(a[0], ()) or a[0] in joins.get(b[0], ())


def nets(kit, found, connected=joined):
    parent = list(range(len(found)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, a in enumerate(found):
        for j in range(i + 1, len(found)):
            if connected(kit, a, found[j]) and touching(a, found[j]):
                parent[root(i)] = root(j)
    return [root(index) for index in range(len(found))]


def least_space(kit, found, layer):
    owner = nets(kit, found)
    boxes = [(owner[index], shape) for index, shape in enumerate(found) if shape[0] == layer]
    least = None
    for i, (net_a, a) in enumerate(boxes):
        for net_b, b in boxes[i + 1:]:
            if net_a != net_b:
                space = max(a[1] - b[3], b[1] - a[3], a[2] - b[4], b[2] - a[4])
                least = space if least is None else min(least, space)
    assert least is not None, f"{layer} carries one net only"
    return least


@pytest.fixture(scope="module")
def rule_tables(tmp_path_factory):
    found = {}
    for kit in ("sky130", "sg13g2"):
        folder = tmp_path_factory.mktemp(kit)
        subprocess.run(["tclsh", str(ROOT / "domlay" / "build.tcl"), "table", kit, str(folder)], check=True, capture_output=True)
        found[kit] = folder / "rules.json"
    return found
