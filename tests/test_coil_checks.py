import json
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, unusable

BUILD = ROOT / "build" / "sky130"
STEP = 5
NEEDED = {"symmetry": "windows", "ports": "ports"}


def built(cell, folder=BUILD):
    gds, record = folder / f"{cell}.gds", folder / f"{cell}.json"
    assert gds.is_file() and record.is_file(), f"{cell} is not built, run make all"
    return gds, record


def run(check, gds, record):
    script = ROOT / "checks" / f"coil_{check}.py"
    return subprocess.run([sys.executable, str(script), str(gds), str(record)],
                          capture_output=True, text=True, timeout=120)


def passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].endswith(" pass"), result.stdout
    return True


def failed(result, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert " fail, " in result.stdout.splitlines()[-1], result.stdout
    for word in words:
        assert word in result.stdout, result.stdout
    return True


def perturbed(tmp_path, cell, change=None, folder=BUILD):
    gds, record = built(cell, folder)
    layout = db.Layout()
    layout.read(str(gds))
    data = json.loads(record.read_text())
    if change:
        change(layout, data)
    layout.write(str(tmp_path / gds.name))
    (tmp_path / record.name).write_text(json.dumps(data))
    return tmp_path / gds.name, tmp_path / record.name


def layer(layout, data, name, kind="gds"):
    return layout.top_cell().shapes(layout.layer(*data["layers"][name][kind]))


def move_vertex(inside):
    # The winding is written back merged, because a vertex that Magic's
    # fragments share with a neighbour can move without changing the metal.
    def change(layout, data):
        windows = db.Region([db.Box(*box) for box in data["windows"]])
        shapes = layer(layout, data, "winding")
        polygons = list(db.Region(shapes).merged().each())
        for polygon in polygons:
            points = list(polygon.each_point_hull())
            for corner, point in enumerate(points):
                moved = point + db.Vector(STEP, 0)
                before, after = points[corner - 1], points[(corner + 1) % len(points)]
                area = db.Region([db.Polygon([before, point, moved]), db.Polygon([point, moved, after])])
                if min(before.x, point.x, after.x) > 0 and (area - windows if inside else area & windows).is_empty():
                    points[corner] = moved
                    polygon.assign_hull(points)
                    shapes.clear()
                    for each in polygons:
                        shapes.insert(each)
                    return
        raise AssertionError("no vertex to move")
    return change


def move_via(layout, data):
    shapes = layer(layout, data, "via")
    windows = [db.Box(*box) for box in data["windows"]]
    via = next(shape for shape in shapes.each()
               if shape.bbox().left > 0 and any(shape.bbox().inside(window) for window in windows))
    via.transform(db.Trans(STEP, 0))


def empty(key):
    def change(layout, data):
        data[key] = []
    return change


def labels(layout, data):
    return {shape.text_string: shape for shape in layer(layout, data, "underpass", "label").each()}


def exchange(layout, data):
    texts = labels(layout, data)
    texts["P1"].text_string, texts["P2"].text_string = "P2", "P1"


def move_text(layout, data):
    labels(layout, data)["P1"].transform(db.Trans(0, -data["w_nm"]))


def duplicate(layout, data):
    layer(layout, data, "underpass", "label").insert(labels(layout, data)["P1"].text)


def stray(layout, data):
    layer(layout, data, "winding", "label").insert(db.Text("P3", 0, 0))


GALLERY = sorted(re.findall(r"^cell (\S+) coil ", (ROOT / "gallery" / "sky130.tcl").read_text(), re.M))


@pytest.mark.parametrize("cell", GALLERY)
def test_gallery_coil_is_mirror_exact(cell):
    passed(run("symmetry", *built(cell)))


@pytest.mark.parametrize("cell", GALLERY)
def test_gallery_coil_ports_are_labelled(cell):
    passed(run("ports", *built(cell)))


@pytest.mark.parametrize("cell,change,words", [
    ("coil_2x2", move_vertex(inside=False), ["winding outside the windows"]),
    ("coil_2x2", move_vertex(inside=True), ["underpass inside the windows"]),
    ("coil_2x2", move_via, ["via inside the windows"]),
    ("coil_2x2", empty("windows"), ["winding outside", "underpass outside"]),
    ("tcoil_2x2", empty("asymmetric"), ["winding outside", "underpass outside", "via outside"]),
])
def test_asymmetry_fails(tmp_path, cell, change, words):
    failed(run("symmetry", *perturbed(tmp_path, cell, change)), *words)


@pytest.mark.parametrize("change,words", [
    (exchange, ["text P1", "text P2", "outside its port box"]),
    (move_text, ["text P1", "outside its port box"]),
    (duplicate, ["port P1 has 2 texts"]),
    (stray, ["text P3", "names no port"]),
])
def test_mislabelled_port_fails(tmp_path, change, words):
    failed(run("ports", *perturbed(tmp_path, "coil_2x2", change)), *words)


@pytest.mark.parametrize("check", ["symmetry", "ports"])
@pytest.mark.parametrize("spoil", ["no gds", "no record", "garbled record", "no key", "other cell"])
def test_unusable_input_fails(tmp_path, check, spoil):
    edits = {"no key": lambda layout, data: data.pop(NEEDED[check]),
             "other cell": lambda layout, data: data.update(cell="coil_other")}
    gds, record = perturbed(tmp_path, "coil_2x2", edits.get(spoil))
    if spoil == "no gds":
        gds.unlink()
    if spoil == "no record":
        record.unlink()
    if spoil == "garbled record":
        record.write_text(record.read_text()[:200])
    unusable(run(check, gds, record))


SG13G2 = ROOT / "build" / "sg13g2"
SG13G2_GALLERY = sorted(re.findall(r"^cell (\S+) coil ", (ROOT / "gallery" / "sg13g2.tcl").read_text(), re.M))


@pytest.mark.parametrize("check", ["symmetry", "ports"])
@pytest.mark.parametrize("cell", SG13G2_GALLERY)
def test_sg13g2_gallery_coil_passes(cell, check):
    passed(run(check, *built(cell, SG13G2)))


def pin_texts(layout, data):
    return {shape.text_string: shape for shape in layer(layout, data, "inductor_pin", "label").each()}


def move_pin_text(layout, data):
    pin_texts(layout, data)["LA"].transform(db.Trans(0, 2 * data["w_nm"]))


def rename_pin_text(layout, data):
    pin_texts(layout, data)["LA"].text_string = "LX"


def drop_device_text(layout, data):
    layer(layout, data, "device_text").clear()


@pytest.mark.parametrize("change,words", [
    (move_pin_text, ["inductor pin LA", "not one inside its pin box"]),
    (rename_pin_text, ["inductor pin LA has 0 texts", "text LX", "names no port"]),
    (drop_device_text, ["device text inductor3"]),
])
def test_misplaced_inductor_text_fails(tmp_path, change, words):
    failed(run("ports", *perturbed(tmp_path, "tcoil_2x2", change, SG13G2)), *words)
