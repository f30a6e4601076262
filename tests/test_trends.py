import itertools
import json
import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT, unusable
from domlay_model import record, trends

KITS = ("sky130", "sg13g2")
RATIOS = [(3, 4), (4, 4), (4, 5), (5, 5), (5, 6), (6, 6)]


def build(kit, folder):
    result = subprocess.run(["tclsh", str(ROOT / "domlay" / "build.tcl"), "trends", kit, str(folder)],
                            capture_output=True, text=True, timeout=120)
    table = subprocess.run(["tclsh", str(ROOT / "domlay" / "build.tcl"), "table", kit, str(folder)],
                           capture_output=True, text=True, timeout=60)
    assert table.returncode == 0, table.stderr
    return result


def report(folder):
    return subprocess.run([sys.executable, "-m", "domlay_model", "trends", str(folder), str(folder / "rules.json")],
                          capture_output=True, text=True, timeout=120, env=os.environ)


@pytest.fixture(scope="module")
def grids(tmp_path_factory):
    folders = {}
    for kit in KITS:
        folder = tmp_path_factory.mktemp(kit)
        result = build(kit, folder)
        assert result.returncode == 0, result.stderr
        folders[kit] = folder
    return folders


@pytest.fixture(scope="module")
def reports(grids):
    return {kit: report(folder) for kit, folder in grids.items()}


@pytest.fixture
def sky130(grids, tmp_path):
    folder = tmp_path / "sky130"
    shutil.copytree(grids["sky130"], folder)
    return folder


# Lp = Ls = 1 nH and k = 0.8 give a = 1e-18 x 0.36 = 3.6e-19, b = 2e-9 and
# b^2 - 4a = 4e-18 - 1.44e-18 = 2.56e-18, so the root is 1.6e-9.
def test_bandwidth_of_equal_windings_by_hand():
    assert trends.bandwidth(1e-9, 1e-9, 0.8, 50.0) == pytest.approx(50 * 1.6e-9 / 3.6e-19, rel=1e-12, abs=0)
    assert trends.bandwidth(1e-9, 1e-9, 0.8, 50.0) / (2 * math.pi) / 1e9 == pytest.approx(35.3678, abs=1e-4)
    assert trends.relative_bandwidth(1e-9, 1e-9, 0.8) == pytest.approx(2 * 1.6e-9 / 2e-9, rel=1e-12, abs=0)


# Lp = 1 nH, Ls = 2 nH and k = 0.5 give a = 2e-18 x 0.75 = 1.5e-18, b = 3e-9
# and b^2 - 4a = 9e-18 - 6e-18 = 3e-18, in both orders of the windings.
@pytest.mark.parametrize("lp, ls", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_bandwidth_of_unequal_windings_by_hand(lp, ls):
    root = math.sqrt(3e-18)
    assert trends.bandwidth(lp, ls, 0.5, 50.0) == pytest.approx(50 * root / 1.5e-18, rel=1e-12, abs=0)
    assert trends.relative_bandwidth(lp, ls, 0.5) == pytest.approx(2 * root / 3e-9, rel=1e-12, abs=0)


def test_bandwidth_scales_with_resistance():
    assert trends.bandwidth(1e-9, 1e-9, 0.8, 1.0) * 50 == pytest.approx(trends.bandwidth(1e-9, 1e-9, 0.8, 50.0), rel=1e-6, abs=0)


@pytest.mark.parametrize("k", [0.999999, -0.999999])
def test_coupling_just_inside_one_is_accepted(k):
    assert trends.bandwidth(1e-9, 1e-9, k) > 0
    assert trends.relative_bandwidth(1e-9, 1e-9, k) == pytest.approx(2 * abs(k), rel=1e-6, abs=0)


@pytest.mark.parametrize("lp, ls, k", [(1e-9, 1e-9, 1.0), (1e-9, 1e-9, -1.0), (1e-9, 1e-9, 1.000001),
                                       (0.0, 1e-9, 0.5), (1e-9, 0.0, 0.5), (-1e-9, 1e-9, 0.5),
                                       (1e-9, 1e-9, float("nan"))])
def test_bandwidth_refuses_values_past_its_limits(lp, ls, k):
    with pytest.raises(record.Unusable):
        trends.bandwidth(lp, ls, k)
    with pytest.raises(record.Unusable):
        trends.relative_bandwidth(lp, ls, k)


# y = 2x + 1 plus residuals that sum to zero and are orthogonal to x, so the
# least-squares line is 2x + 1 itself.
def test_line_by_hand():
    slope, intercept, residuals = trends.line([1, 2, 3], [3.1, 4.8, 7.1])
    assert slope == pytest.approx(2.0, rel=1e-6, abs=0)
    assert intercept == pytest.approx(1.0, rel=1e-6, abs=0)
    assert list(residuals) == pytest.approx([0.1, -0.2, 0.1], rel=1e-6, abs=0)


@pytest.mark.parametrize("x", [[1], [2, 2, 2], []])
def test_no_line_without_two_different_lengths(x):
    assert trends.line(x, [1.0] * len(x)) is None


@pytest.mark.parametrize("residuals, index", [([0.1, -0.5, 0.3], 1), ([0.3, -0.5, 0.1], 1), ([0.5, -0.4], 0),
                                              ([-0.4, 0.5], 1), ([-0.5, 0.4], 0), ([0.4, -0.5], 1)])
def test_largest_residual_in_both_orders(residuals, index):
    assert trends.largest(numpy.array(residuals)) == index


def test_grid_holds_54_points_on_each_kit(grids):
    expected = {(np, ns, w, din) for (np, ns), w, din in itertools.product(RATIOS, (10, 15, 20), (120, 135, 150))}
    for kit, folder in grids.items():
        listed = json.loads((folder / "points.json").read_text())
        assert listed["kit"] == kit
        points = listed["points"]
        assert len(points) == 54
        assert {(p["np"], p["ns"], p["w_um"], p["din_um"]) for p in points} == expected
        assert {(p["mode"], p["s_um"]) for p in points} == {("transformer", 10)}
        assert len({p["name"] for p in points}) == 54
        for point in points:
            found = [(folder / f"{point['name']}.{suffix}").exists() for suffix in ("json", "refused")]
            assert found.count(True) == 1, point["name"]


def test_every_refusal_names_its_limit(grids):
    for folder in grids.values():
        for path in folder.glob("*.refused"):
            message = path.read_text().strip()
            assert message.startswith("domlay::coil: D_in "), message
            assert "the smallest opening" in message


def test_report_prints_every_refused_point_with_its_message(grids, reports):
    for kit, folder in grids.items():
        result = reports[kit]
        assert result.returncode == 0, result.stderr
        refusals = sorted(folder.glob("*.refused"))
        assert refusals
        for path in refusals:
            assert f"{path.stem}  refused: {path.read_text().strip()}" in result.stdout
        assert "30 built, 24 refused" in result.stdout


def test_report_heading_names_the_resistance_and_the_thesis_cutoffs(reports):
    result = reports["sky130"]
    assert "Bandwidth of equation 2.54 at R = 50 ohm source and load, in GHz" in result.stdout
    assert "-1 dB cut-offs of field-solver S-parameters" in result.stdout


def test_planted_refusal_is_printed_and_leaves_its_cells_refused(sky130):
    (sky130 / "trend_3x4_w10_din120.json").unlink()
    message = "domlay::coil: D_in 120 um is below 121 um, a planted limit"
    (sky130 / "trend_3x4_w10_din120.refused").write_text(message + "\n")
    result = report(sky130)
    assert result.returncode == 0, result.stderr
    assert f"trend_3x4_w10_din120  refused: {message}" in result.stdout
    assert "29 built, 25 refused" in result.stdout
    bandwidth = result.stdout.split("Bandwidth of equation 2.54")[1].splitlines()
    assert bandwidth[2].split() == ["7", "3:4", "refused", "refused", "refused", "refused", "23.8"]


def test_missing_record_cannot_run(sky130):
    (sky130 / "trend_5x5_w10_din135.json").unlink()
    result = report(sky130)
    assert unusable(result)
    assert "trend_5x5_w10_din135" in result.stderr


def test_garbled_record_cannot_run(sky130):
    path = sky130 / "trend_5x5_w10_din135.json"
    path.write_text(path.read_text()[:-40])
    result = report(sky130)
    assert unusable(result)
    assert "not JSON" in result.stderr


def test_record_of_another_point_cannot_run(sky130):
    shutil.copy(sky130 / "trend_6x6_w10_din120.json", sky130 / "trend_3x4_w10_din120.json")
    assert unusable(report(sky130))


def test_record_beside_a_refusal_cannot_run(sky130):
    (sky130 / "trend_3x4_w10_din120.refused").write_text("domlay::coil: planted\n")
    assert unusable(report(sky130))


def test_empty_refusal_cannot_run(sky130):
    (sky130 / "trend_3x4_w15_din120.refused").write_text("\n")
    assert unusable(report(sky130))


def test_missing_list_of_points_cannot_run(sky130):
    (sky130 / "points.json").unlink()
    assert unusable(report(sky130))


@pytest.mark.parametrize("text", ["{\"kit\": \"sky130\", \"points\": [", "{\"kit\": \"sky130\"}",
                                  "{\"kit\": \"sky130\", \"points\": [{\"name\": \"x\"}]}"])
def test_garbled_list_of_points_cannot_run(sky130, text):
    (sky130 / "points.json").write_text(text)
    assert unusable(report(sky130))


def test_missing_rule_table_cannot_run(sky130):
    (sky130 / "rules.json").unlink()
    assert unusable(report(sky130))


def test_wrong_kit_stops_the_grid_step(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "domlay" / "build.tcl"), "trends", "nokit", str(tmp_path / "nokit")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "nokit" / "points.json").exists()
