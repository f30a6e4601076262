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
