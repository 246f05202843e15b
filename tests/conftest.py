import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

PROJECT = ("sanfrontsizer", "tests", "flavours", "pyproject.toml")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def small(root):
    from sanfrontsizer import cli

    return cli.size(root / "flavours" / "small.yaml", root / "build")


@pytest.fixture(scope="session")
def large(root):
    from sanfrontsizer import cli

    return cli.size(root / "flavours" / "large.yaml", root / "build")


@pytest.fixture(scope="session")
def small_netlist(small):
    from sanfrontsizer import netlist

    return netlist.render_channel(small)


@pytest.fixture(scope="session")
def large_netlist(large):
    from sanfrontsizer import netlist

    return netlist.render_channel(large)


@pytest.fixture(scope="session")
def small_record(small):
    from sanfrontsizer import netlist

    return netlist.record(small)


@pytest.fixture(scope="session")
def large_record(large):
    from sanfrontsizer import netlist

    return netlist.record(large)


def copy_project(folder):
    """A copy of the project in folder that reads the gm/ID tables of this tree, so that none is rebuilt."""
    folder.mkdir(parents=True)
    for part in PROJECT:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, folder / part, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        else:
            shutil.copy2(source, folder / part)
    (folder / "build").mkdir()
    (folder / "build" / "gmid").symlink_to(ROOT / "build" / "gmid", target_is_directory=True)
    return folder


@pytest.fixture()
def planted(tmp_path):
    """Copy the project, apply tests/faults/NAME.patch to the copy and run the given tests there."""

    def run(fault, *tests):
        folder = copy_project(tmp_path / fault)
        applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                                 cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, f"{fault}.patch does not apply:\n{applied.stdout}{applied.stderr}"
        return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                              cwd=folder, capture_output=True, text=True)

    return run
