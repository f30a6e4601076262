import re
import shutil
import subprocess

import pytest

from conftest import ROOT

STANDIN = ROOT / "tests" / "cases" / "pair_standin.sp"


def run(polarity, tmp_path, row=0.0, two=0.0, standin=None):
    assert shutil.which("ngspice"), "ngspice is not installed"
    cells = tmp_path / "standin.sp"
    cells.write_text(STANDIN.read_text() if standin is None else standin)
    lines = (ROOT / "benches" / f"pair_{polarity}.sp").read_text().splitlines()
    splits = f".param split_{polarity}_one_row={row} split_{polarity}_two_rows={two}"
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([lines[0], f".include {cells}", splits] + lines[1:]) + "\n")
    # ngspice reads .spiceinit from its working folder and runs two threads unless told
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          timeout=120, cwd=tmp_path)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        values.setdefault(name, []).append(float(value))
    assert len(values["offset_abs_uv"]) == 2, result.stdout
    assert len(values["offset_mv"]) == 1, result.stdout
    return values


def refused(result):
    assert result.returncode != 0, result.stdout
    assert "offset_abs_uv" not in result.stdout
    assert "offset_mv" not in result.stdout
    return True


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_offsets_against_hand_calculation(polarity, tmp_path):
    # hand calculation: equal currents need equal Vgs - Vth on both sides, so the
    # offset is Vth(A) - Vth(B), 1.000 mV for the row and -2.500 mV for two rows
    values = figures(run(polarity, tmp_path, row=1e-3, two=-2.5e-3))
    assert values["offset_mv"][0] == pytest.approx(1.000, abs=1e-3)
    assert values["offset_abs_uv"][0] == pytest.approx(1000.0, abs=1.0)
    assert values["offset_abs_uv"][1] == pytest.approx(2500.0, abs=1.0)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("split", [1e-3, -1e-3], ids=["a_higher", "b_higher"])
def test_offset_sign_follows_the_higher_threshold(polarity, split, tmp_path):
    values = figures(run(polarity, tmp_path, row=split, two=split))
    assert values["offset_mv"][0] == pytest.approx(split * 1e3, abs=1e-3)
    assert values["offset_abs_uv"] == [pytest.approx(1000.0, abs=1.0)] * 2


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_two_rows_reported_apart_from_the_row(polarity, tmp_path):
    values = figures(run(polarity, tmp_path, row=0.0, two=3e-3))
    assert values["offset_mv"][0] == pytest.approx(0.0, abs=1e-3)
    assert values["offset_abs_uv"][0] == pytest.approx(0.0, abs=1.0)
    assert values["offset_abs_uv"][1] == pytest.approx(3000.0, abs=1.0)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_matched_pair_has_no_offset(polarity, tmp_path):
    values = figures(run(polarity, tmp_path))
    assert values["offset_mv"][0] == pytest.approx(0.0, abs=1e-6)
    assert values["offset_abs_uv"] == [pytest.approx(0.0, abs=1e-3)] * 2


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_secant_settles_at_15_mv(polarity, tmp_path):
    # at 15 mV the square law bends the imbalance away from the first secant
    values = figures(run(polarity, tmp_path, row=15e-3, two=-15e-3))
    assert values["offset_mv"][0] == pytest.approx(15.000, abs=1e-3)
    assert values["offset_abs_uv"] == [pytest.approx(15000.0, abs=1.0)] * 2


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("cell", ["one_row", "two_rows"])
def test_tail_share_just_inside_the_limit(polarity, cell, tmp_path):
    # 0.36 uA of the 40 uA tail leaves through the body, 0.9 %
    name = f"ccpair_{polarity}_{cell}"
    standin = STANDIN.read_text().replace(f".ends {name}\n", f"ileak S B 0.36u\n.ends {name}\n")
    values = figures(run(polarity, tmp_path, row=1e-3, two=1e-3, standin=standin))
    assert values["offset_mv"][0] == pytest.approx(1.000, abs=1e-3)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("cell", ["one_row", "two_rows"])
def test_tail_share_just_past_the_limit_fails(polarity, cell, tmp_path):
    # 0.44 uA of the 40 uA tail leaves through the body, 1.1 %
    name = f"ccpair_{polarity}_{cell}"
    standin = STANDIN.read_text().replace(f".ends {name}\n", f"ileak S B 0.44u\n.ends {name}\n")
    assert refused(run(polarity, tmp_path, row=1e-3, two=1e-3, standin=standin))


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("cell", ["one_row", "two_rows"])
def test_gate_without_effect_fails(polarity, cell, tmp_path):
    # side B of one cell follows GA, so no GB voltage balances a 1 mV split
    standin = STANDIN.read_text().split("\n")
    start = standin.index(f".subckt ccpair_{polarity}_{cell} DA DB GA GB S B")
    for number in range(start, start + 3):
        standin[number] = standin[number].replace("GB, S", "GA, S").replace("S, GB", "S, GA")
    assert refused(run(polarity, tmp_path, row=1e-3, two=1e-3, standin="\n".join(standin)))


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_missing_cell_fails(polarity, tmp_path):
    name = f"ccpair_{polarity}_two_rows"
    text = STANDIN.read_text()
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}\n") + len(f".ends {name}\n")
    assert refused(run(polarity, tmp_path, standin=text[:start] + text[end:]))


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_garbled_cell_fails(polarity, tmp_path):
    text = STANDIN.read_text()
    side = {"n": "bb DB S ", "p": "bb S DB "}[polarity]
    line = next(line for line in text.splitlines() if line.startswith(side))
    assert refused(run(polarity, tmp_path, standin=text.replace(line, line[:-1], 1)))


def bounded(polarity, cell, imbalance):
    # side B of one cell stops at half the tail less or more imbalance/2, so the
    # drain currents stay that far apart once GB passes the bound. The probe step
    # lowers GB, which takes current from an nfet and gives it to a pfet, so the
    # bound lies on the other side of the balance point in each polarity.
    text = STANDIN.read_text().split("\n")
    start = text.index(f".subckt ccpair_{polarity}_{cell} DA DB GA GB S B")
    number = start + 2
    assert text[number].startswith("bb ")
    bound = {"n": "min", "p": "max"}[polarity]
    current = 20e-6 - imbalance / 2 if polarity == "n" else 20e-6 + imbalance / 2
    text[number] = text[number].replace("i = side(", f"i = {bound}(side(") + f", {current!r})"
    return "\n".join(text)


# hand calculation: at 20 uA a side Veff = 0.2 V and Vov = 0.1875 V, so a side has
# gm = beta Veff (1 + Vov / sqrt(Vov^2 + 0.01)) / 2 = 188.2 uS, and the limit of
# 10 nV at the gate is 1.88 pA of imbalance
@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("cell", ["one_row", "two_rows"])
def test_imbalance_just_inside_the_settling_limit(polarity, cell, tmp_path):
    figures(run(polarity, tmp_path, standin=bounded(polarity, cell, 1.7e-12)))


# ngspice settles the p stand-in on its floor within its own tolerance, so the
# bench sees balance there. Both p cases are listed in tests/misses.
FLOOR_MISSED = pytest.mark.xfail(strict=True, raises=AssertionError,
                                 reason="op settles within tolerance of the p stand-in's floor")


@pytest.mark.parametrize("polarity, cell", [
    ("n", "one_row"),
    ("n", "two_rows"),
    pytest.param("p", "one_row", marks=FLOOR_MISSED),
    pytest.param("p", "two_rows", marks=FLOOR_MISSED),
])
def test_imbalance_just_past_the_settling_limit_fails(polarity, cell, tmp_path):
    assert refused(run(polarity, tmp_path, standin=bounded(polarity, cell, 2.1e-12)))
