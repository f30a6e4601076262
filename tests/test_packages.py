import ast
import importlib.metadata as metadata
import pathlib
import sys

import pytest
from packaging.requirements import Requirement

from conftest import ROOT
import packages

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "packages"
REQUIREMENTS = ROOT / "requirements.txt"


def project_files():
    skipped = (ROOT / "build", ROOT / "tests" / "cases")
    return sorted(path for path in ROOT.rglob("*.py")
                  if not any(path.is_relative_to(folder) for folder in skipped))


def imported(path):
    modules = set()
    for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"), str(path))):
        if isinstance(node, ast.Import):
            modules.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            modules.add(node.module.split(".")[0])
    return modules


def unpinned(files, pins):
    local = {path.stem for path in project_files()}
    local |= {path.parent.name for path in project_files() if path.name == "__init__.py"}
    owners = metadata.packages_distributions()
    found = []
    for path in files:
        for module in sorted(imported(path) - set(sys.stdlib_module_names) - local):
            names = {packages.normal(name) for name in owners.get(module, [])}
            if not names:
                found.append(f"{path.name}: {module} belongs to no installed package")
            elif not names & set(pins):
                found.append(f"{path.name}: {module} comes from {', '.join(sorted(names))}, which is not pinned")
    return found


def unmet(pins):
    environment = {"extra": ""}
    found = []
    for name, version in sorted(pins.items()):
        for line in metadata.requires(name) or []:
            requirement = Requirement(line)
            if requirement.marker and not requirement.marker.evaluate(environment):
                continue
            needed = packages.normal(requirement.name)
            if needed not in pins:
                found.append(f"{name} needs {needed}, which is not pinned")
            elif not requirement.specifier.contains(pins[needed], prereleases=True):
                found.append(f"{name} needs {requirement}, but {needed} is pinned at {pins[needed]}")
    return found


def test_every_imported_module_is_pinned():
    files = project_files()
    assert ROOT / "tests" / "test_coil_geometry.py" in files
    assert not unpinned(files, packages.read(REQUIREMENTS))


def test_every_requirement_of_a_pinned_package_is_pinned():
    assert not unmet(packages.read(REQUIREMENTS))


def test_pinned_versions_are_installed():
    assert packages.main(REQUIREMENTS) == 0


def test_list_without_numpy_misses_the_coil_geometry_test():
    pins = packages.read(REQUIREMENTS)
    del pins["numpy"]
    found = unpinned(project_files(), pins)
    assert "test_coil_geometry.py: numpy comes from numpy, which is not pinned" in found
    assert all(line.endswith(": numpy comes from numpy, which is not pinned") for line in found)


def test_module_of_no_package_is_unpinned():
    found = unpinned([CASES / "absent_import.py"], packages.read(REQUIREMENTS))
    assert found == ["absent_import.py: domlay_absent belongs to no installed package"]


def test_list_without_pluggy_misses_a_requirement_of_pytest():
    pins = packages.read(REQUIREMENTS)
    del pins["pluggy"]
    assert unmet(pins) == ["pytest needs pluggy, which is not pinned"]


def test_pin_outside_a_requirement_is_found():
    pins = packages.read(REQUIREMENTS)
    pins["pluggy"] = "0.13.1"
    assert unmet(pins) == ["pytest needs pluggy<2,>=1.6, but pluggy is pinned at 0.13.1"]


@pytest.mark.parametrize("case, words", [
    ("garbled.txt", "garbled.txt:2: not a pin"),
    ("ranged.txt", "ranged.txt:2: not a pin"),
    ("twice.txt", "numpy is pinned twice"),
    ("empty.txt", "pins no package"),
])
def test_garbled_list_fails(case, words):
    with pytest.raises(ValueError, match=words):
        packages.read(CASES / case)
    assert packages.main(CASES / case) == 2


def test_undecodable_list_fails():
    with pytest.raises(UnicodeDecodeError):
        packages.read(CASES / "bytes.txt")
    assert packages.main(CASES / "bytes.txt") == 2


def test_missing_list_fails():
    with pytest.raises(FileNotFoundError):
        packages.read(CASES / "absent_list.txt")
    assert packages.main(CASES / "absent_list.txt") == 2


def test_other_version_fails(capsys):
    assert packages.main(CASES / "old.txt") == 1
    assert f"pytest 0.1 is pinned but {metadata.version('pytest')} is installed" in capsys.readouterr().err


def test_package_that_is_not_installed_fails(capsys):
    assert packages.main(CASES / "absent.txt") == 1
    assert "domlay-absent 1.0 is not installed" in capsys.readouterr().err
