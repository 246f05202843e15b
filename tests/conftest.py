import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def small(root):
    from sanfrontsizer import cli

    return cli.size(root / "flavours" / "small.yaml", root / "build")


@pytest.fixture(scope="session")
def small_netlist(small):
    from sanfrontsizer import netlist

    return netlist.render_channel(small)
