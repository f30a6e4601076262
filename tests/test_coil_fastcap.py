import json
import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, unusable

sys.path.insert(0, str(ROOT / "checks"))
import coil_fastcap

CHECK = ROOT / "checks" / "coil_fastcap.py"
CASES = ROOT / "tests" / "cases" / "coil_fastcap"
TABLE = CASES / "table.json"
LINES = CASES / "lines.json"
TCOIL = CASES / "tcoil.json"
EPSILON0 = 8.8541878128e-18


def run(*arguments):
    return subprocess.run([sys.executable, str(CHECK), *map(str, arguments)], capture_output=True, text=True,
                          timeout=120, env={**os.environ, "PYTHONPATH": os.pathsep.join(sys.path)})


@pytest.fixture(scope="module")
def solved():
    layers, permittivity = coil_fastcap.stack(TABLE)
    _, mode, nets, widths = coil_fastcap.conductors(LINES)
    grounded, _ = coil_fastcap.solve(nets, layers, widths, permittivity, coil_fastcap.PANELS)
    return coil_fastcap.solver_figures(grounded, mode)


def model(path, cell, figures, factors):
    """A model output whose figures are the solver's times a factor each."""
    substrate_p, substrate_s, between = (figures[name] * factors.get(name, 1.0)
                                         for name in ("P to substrate", "S to substrate", "P to S"))
    path.write_text(json.dumps({
        "cell": cell, "mode": "transformer",
        "capacitance_f": {"substrate": substrate_p + substrate_s, "between": between},
        "winding_capacitance_f": {"P": substrate_p + between, "S": substrate_s + between}}))
    return path


def renamed(tmp_path, cell):
    record = json.loads(LINES.read_text())
    record["cell"] = cell
    path = tmp_path / f"{cell}.json"
    path.write_text(json.dumps(record))
    return path


# Sakurai and Tamaru, Simple formulas for two- and three-dimensional
# capacitances, give a line of width W and thickness T at a height H over
# the ground plane C / (epsilon L) = 1.15 W/H + 2.80 (T/H)^0.222 within about
# 6 %. Yuan and Trick, A simple formula for the estimation of the
# capacitance of two-dimensional interconnects in VLSI circuits, give
# W/H - T/2H + 2 pi / ln(1 + 2H/T + sqrt(2H/T (2H/T + 2))). The plate is
# solved at two lengths, so that the ends cancel in the difference.
def test_wide_plate_against_the_formulas():
    layers, permittivity = coil_fastcap.stack(TABLE)
    assert layers["winding"] == pytest.approx((1.0, 2.0), rel=1e-12, abs=0)
    assert permittivity == pytest.approx(1.0, rel=1e-9, abs=0)
    width, height, thickness = 10.0, 1.0, 1.0
    found = []
    for length in (40, 80):
        nets = {"P": {"winding": db.Region(db.Box(0, 0, length * 1000, int(width * 1000))), "underpass": db.Region()}}
        grounded, _ = coil_fastcap.solve(nets, layers, {"winding": width}, permittivity, coil_fastcap.PANELS)
        found.append(grounded["P", "P"])
    per_um = (found[1] - found[0]) / 40
    sakurai = (1.15 * width / height + 2.80 * (thickness / height) ** 0.222) * EPSILON0
    ratio = 2 * height / thickness
    yuan_trick = (width / height - thickness / (2 * height)
                  + 2 * math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2)))) * EPSILON0
    assert per_um == pytest.approx(sakurai, rel=0.06, abs=0)
    assert per_um == pytest.approx(yuan_trick, rel=0.06, abs=0)


def test_images_stand_for_the_ground_plane():
    layers, permittivity = coil_fastcap.stack(TABLE)
    _, _, nets, widths = coil_fastcap.conductors(LINES)
    grounded, _ = coil_fastcap.solve(nets, layers, widths, permittivity, coil_fastcap.PANELS)
    lifted = {name: layer for name, layer in layers.items()}
    lifted["winding"] = (21.0, 22.0)
    far, _ = coil_fastcap.solve(nets, lifted, widths, permittivity, coil_fastcap.PANELS)
    # far from the plane the lines keep their coupling and lose most of their capacitance to it
    assert -far["P", "S"] < -grounded["P", "S"] * 1.5
    assert far["P", "P"] + far["P", "S"] < (grounded["P", "P"] + grounded["P", "S"]) * 0.8


def test_tcoil_is_one_conductor(solved):
    layers, permittivity = coil_fastcap.stack(TABLE)
    _, mode, nets, widths = coil_fastcap.conductors(TCOIL)
    assert mode == "tcoil" and sorted(nets) == ["coil"]
    grounded, _ = coil_fastcap.solve(nets, layers, widths, permittivity, coil_fastcap.PANELS)
    whole = solved["P to substrate"] + solved["S to substrate"]
    assert coil_fastcap.solver_figures(grounded, mode)["coil to substrate"] == pytest.approx(whole, rel=1e-3, abs=0)


def test_model_figures_of_a_tcoil(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"cell": "lines_tcoil", "mode": "tcoil", "capacitance_f": {"substrate": 2e-15},
                                "winding_capacitance_f": {"A": 1.5e-15, "B": 1.5e-15}}))
    assert coil_fastcap.model_figures(path, "lines_tcoil", "tcoil") == {"coil to substrate": 2e-15}


def test_equal_figures_pass(tmp_path, solved):
    result = run(TABLE, LINES, model(tmp_path / "model.json", "lines", solved, {}))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "coil_fastcap pass, 3 figures" in result.stdout
    for name in ("P to substrate", "S to substrate", "P to S"):
        assert f"lines: {name}" in result.stdout


@pytest.mark.parametrize("name", ["P to substrate", "S to substrate", "P to S"])
@pytest.mark.parametrize("factor, passes", [(1.2501, False), (1.2499, True), (0.7499, False), (0.7501, True)])
def test_just_past_the_limit_fails(tmp_path, solved, name, factor, passes):
    result = run(TABLE, LINES, model(tmp_path / "model.json", "lines", solved, {name: factor}))
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    worst = f"worst lines {name} {(factor - 1) * 100:+.1f} %"
    assert worst in result.stdout
    if not passes:
        assert f"lines: {name}" in result.stdout and "past the limit" in result.stdout
        assert "coil_fastcap fail, 1 of 3 figures past the limit" in result.stdout


@pytest.mark.parametrize("errors, verdict", [((1.10, 0.80), 0), ((1.30, 0.60), 1)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_coil_in_both_orders(tmp_path, solved, errors, verdict, order):
    pairs = []
    for cell, factor in zip(("first", "second"), errors):
        pairs += [renamed(tmp_path, cell), model(tmp_path / f"{cell}.model.json", cell, solved, {"P to S": factor})]
    if order < 0:
        pairs = pairs[2:] + pairs[:2]
    result = run(TABLE, *pairs)
    assert result.returncode == verdict, result.stdout + result.stderr
    assert f"worst second P to S {(errors[1] - 1) * 100:+.1f} %" in result.stdout


def test_judge_picks_the_greatest_error_either_way():
    rows = [("a", "P to S", 1.1, 1.0), ("b", "P to S", 0.8, 1.0)]
    for ordered in (rows, rows[::-1]):
        assert coil_fastcap.judge(ordered)[1][0] == "b"


def garbled(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    return path


def edited(tmp_path, source, change):
    data = json.loads(source.read_text())
    change(data)
    return garbled(tmp_path, json.dumps(data))


@pytest.mark.parametrize("broken", [
    "missing table", "garbled table", "table without a height", "table with a word", "missing record",
    "garbled record", "record without segments", "record of an unknown winding", "record without S",
    "missing model", "garbled model", "model of another cell", "model without between",
    "model with a word"])
def test_missing_or_garbled_input_fails(tmp_path, solved, broken):
    table, record = TABLE, LINES
    output = model(tmp_path / "model.json", "lines", solved, {})
    if broken == "missing table":
        table = tmp_path / "none.json"
    elif broken == "garbled table":
        table = garbled(tmp_path, '{"coil.winding_height_um": 1.5,')
    elif broken == "table without a height":
        table = edited(tmp_path, TABLE, lambda data: data.pop("coil.underpass_height_um"))
    elif broken == "table with a word":
        table = edited(tmp_path, TABLE, lambda data: data.update({"coil.winding_area_af_um2": "high"}))
    elif broken == "missing record":
        record = tmp_path / "none.json"
    elif broken == "garbled record":
        record = garbled(tmp_path, LINES.read_text()[:200])
    elif broken == "record without segments":
        record = edited(tmp_path, LINES, lambda data: data.pop("segments"))
    elif broken == "record of an unknown winding":
        record = edited(tmp_path, LINES, lambda data: data["segments"][2].update({"winding": "Q"}))
    elif broken == "record without S":
        record = edited(tmp_path, LINES, lambda data: data["segments"].pop(2))
    elif broken == "missing model":
        output = tmp_path / "none.json"
    elif broken == "garbled model":
        output = garbled(tmp_path, "Lp = 1 nH\n")
    elif broken == "model of another cell":
        output = edited(tmp_path, output, lambda data: data.update({"cell": "other"}))
    elif broken == "model without between":
        output = edited(tmp_path, output, lambda data: data["capacitance_f"].pop("between"))
    elif broken == "model with a word":
        output = edited(tmp_path, output, lambda data: data["winding_capacitance_f"].update({"P": "large"}))
    assert unusable(run(table, record, output))


def test_odd_arguments_fail(tmp_path, solved):
    result = run(TABLE, LINES)
    assert result.returncode == 2 and "pairs" in result.stderr


def fake_solver(monkeypatch, matrix, printed=b"", error=None):
    def solve(problem):
        os.write(1, printed)
        if error:
            raise error
        return matrix
    monkeypatch.setattr(coil_fastcap.fastcap2.Problem, "solve", solve)
    monkeypatch.setattr(coil_fastcap.fastcap2.Problem, "conductors",
                        lambda problem: ["P%real", "P%image", "S%real", "S%image"])


def lines_nets():
    layers, permittivity = coil_fastcap.stack(TABLE)
    _, _, nets, widths = coil_fastcap.conductors(LINES)
    return nets, layers, widths, permittivity


SYMMETRIC = [[3.0, -1.0, -0.5, -0.2], [-1.0, 0.0, -0.2, 0.0], [-0.5, -0.2, 3.0, -1.0], [-0.2, 0.0, -1.0, 0.0]]


def test_solver_matrix_is_read_with_its_images(monkeypatch):
    fake_solver(monkeypatch, [[value * 1e-15 for value in row] for row in SYMMETRIC])
    grounded, _ = coil_fastcap.solve(*lines_nets(), coil_fastcap.PANELS)
    assert grounded["P", "P"] == pytest.approx(4.0e-15, rel=1e-12, abs=0)
    assert grounded["P", "S"] == pytest.approx(-0.3e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("printed, error", [
    (b"NONCONVERGENCE AFTER 12 ITERATIONS\n", None),
    (b"gmres: WARNING exiting without converging\n", None),
    (b"", RuntimeError("Internal error - see previous messages for details."))])
def test_solver_failure_fails(monkeypatch, printed, error):
    fake_solver(monkeypatch, [[value * 1e-15 for value in row] for row in SYMMETRIC], printed, error)
    with pytest.raises(coil_fastcap.Failed):
        coil_fastcap.solve(*lines_nets(), coil_fastcap.PANELS)


def test_asymmetric_solution_fails(monkeypatch):
    matrix = [row[:] for row in SYMMETRIC]
    matrix[0][2] = -0.52
    fake_solver(monkeypatch, [[value * 1e-15 for value in row] for row in matrix])
    with pytest.raises(coil_fastcap.Failed, match="apart"):
        coil_fastcap.solve(*lines_nets(), coil_fastcap.PANELS)


def test_wall_panels_double_from_the_ends():
    cuts = coil_fastcap.doubling(100.0, 1.0, 5.0)
    sizes = [round((b - a) * 100, 9) for a, b in zip(cuts, cuts[1:])]
    assert sizes[:3] == [1.0, 2.0, 4.0] and sizes[-3:] == [4.0, 2.0, 1.0]
    assert max(sizes) <= 5.0 and cuts[0] == 0.0 and cuts[-1] == 1.0
    assert coil_fastcap.doubling(6.0, 1.0, 5.0) == pytest.approx([step / 6 for step in range(7)], abs=1e-12)


@pytest.mark.parametrize("over, passes", [(0, True), (1, False)])
def test_panel_count_limit(monkeypatch, over, passes):
    nets, layers, widths, permittivity = lines_nets()
    count = sum(len(coil_fastcap.net_panels(net, layers, widths, coil_fastcap.PANELS)) for net in nets.values())
    rule = coil_fastcap.PANELS._replace(most=count - over)
    fake_solver(monkeypatch, [[value * 1e-15 for value in row] for row in SYMMETRIC])
    if passes:
        assert coil_fastcap.solve(nets, layers, widths, permittivity, rule)[1] == count
    else:
        with pytest.raises(coil_fastcap.Failed, match=f"{count} panels, more than the {count - 1}"):
            coil_fastcap.solve(nets, layers, widths, permittivity, rule)


def test_solver_figure_at_or_below_zero_fails():
    with pytest.raises(coil_fastcap.Failed):
        coil_fastcap.judge([("lines", "P to S", 1e-15, 0.0)])


def test_coil_past_the_limit_cannot_run(monkeypatch, tmp_path, solved, capsys):
    monkeypatch.setattr(coil_fastcap, "PANELS", coil_fastcap.PANELS._replace(most=10))
    assert coil_fastcap.main([str(TABLE), str(LINES), str(model(tmp_path / "model.json", "lines", solved, {}))]) == 2
    captured = capsys.readouterr()
    assert "more than the 10 that the check solves" in captured.err and "pass" not in captured.out
