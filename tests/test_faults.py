import subprocess

import pytest

from conftest import ROOT


def test_c_in_at_a_tenth_fails_the_passives(planted):
    result = planted("c_in_tenth", "tests/test_sizing.py::test_passives")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAILED tests/test_sizing.py::test_passives" in result.stdout
    assert "input_stage.XCIN" in result.stdout


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_every_planted_fault_applies_to_the_project(patch):
    applied = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "FAILED" not in applied.stdout
