import re
import shutil
import subprocess

import pytest

from conftest import ROOT

STANDIN = ROOT / "tests" / "cases" / "mirror_standin.sp"


def figures(deck, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = deck.read_text().splitlines()
    path = tmp_path / deck.name
    path.write_text("\n".join([lines[0], f".include {STANDIN}"] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ratio_against_hand_calculation(polarity, tmp_path):
    # hand calculation: Iout / (4 Iin) = 0.42 mS * 10 kohm / 4 = 1.05
    values = figures(ROOT / "benches" / f"mirror_{polarity}.sp", tmp_path)
    assert values["ratio_dev_pct"] == pytest.approx(5.0, abs=0.01)
    assert values["ratio_err_pct"] == pytest.approx(5.0, abs=0.01)


def test_deviation_sign_follows_output(tmp_path):
    slow = STANDIN.read_text().replace("0.42m", "0.38m")
    standin = tmp_path / "standin.sp"
    standin.write_text(slow)
    deck = ROOT / "benches" / "mirror_n.sp"
    lines = deck.read_text().splitlines()
    path = tmp_path / "deck.sp"
    path.write_text("\n".join([lines[0], f".include {standin}"] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(values["ratio_dev_pct"]) == pytest.approx(-5.0, abs=0.01)
    assert float(values["ratio_err_pct"]) == pytest.approx(5.0, abs=0.01)
