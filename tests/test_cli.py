import os
import shutil
import subprocess
import sys

import pytest
import yaml

from sanfrontsizer import benches, cli, layout, netlist
from sanfrontsizer.layout import LayoutError
from sanfrontsizer.sizing import MIM_SMALLEST


@pytest.fixture()
def run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.chdir(folder)
    return folder


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    assert lines[0].startswith("sanfrontsizer: ") and "Traceback" not in text
    return lines[0]


def flavour_with_c_in(root, small, c_in, folder):
    """small.yaml with the step that the sized small channel meets with this c_in."""
    data = yaml.safe_load((root / "flavours" / "small.yaml").read_text())
    # the anode's wiring grows with c_in by the plate fraction, so c_in counts that much more
    grown = 1 + small.targets.anode_plate_fraction
    rest = small.anode.c_fast - small.anode.c_in * grown
    data["anode"]["step_mv"] = 1e3 * small.flavour.overvoltage * small.flavour.cq / (rest + c_in * grown)
    path = folder / "edge.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_c_in_just_above_the_smallest_mim_builds(root, small, run, tmp_path):
    path = flavour_with_c_in(root, small, MIM_SMALLEST * 1.01, tmp_path)
    assert cli.main(["build", str(path), "--no-layout"]) == 0
    built = run / "build"
    assert "XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00\n" in (built / "netlist" / "channel_small.spice").read_text()
    record = netlist.read_record(built / "netlist" / "channel_small.json")
    assert record["capacitors"]["input_stage.XCIN"]["side"] == 2.0
    assert record["ports"] == list(netlist.PORTS) and record["operating"]["i0"] > 0
    assert sorted(item.name for item in (built / "benches" / "small").iterdir()) == sorted(f"{name}.sp" for name in benches.BENCHES)
    assert sorted(item.name for item in run.iterdir()) == ["build"]


@pytest.mark.parametrize("command", [["size"], ["build", "--no-layout"]])
def test_c_in_just_below_the_smallest_mim_is_refused(root, small, run, tmp_path, capsys, command):
    path = flavour_with_c_in(root, small, MIM_SMALLEST * 0.99, tmp_path)
    assert cli.main([command[0], str(path), *command[1:]]) != 0
    line = one_line(capsys.readouterr().err)
    assert "anode.step_mv" in line and "below the smallest MIM capacitor" in line
    assert list(run.iterdir()) == []


@pytest.mark.parametrize("present, missing", [((), "ngspice and magic are"), (("magic",), "ngspice is"), (("ngspice",), "magic is")])
def test_missing_tool_is_named(root, run, tmp_path, present, missing):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "python3").symlink_to(sys.executable)
    for name in present:
        (tools / name).symlink_to(shutil.which(name))
    environment = dict(os.environ, PATH=str(tools), PYTHONPATH=str(root))
    for command in (["size"], ["build", "--no-layout"]):
        result = subprocess.run([str(tools / "python3"), "-m", "sanfrontsizer", command[0], str(root / "flavours" / "small.yaml"), *command[1:]],
                                cwd=run, env=environment, capture_output=True, text=True)
        assert result.returncode != 0
        assert one_line(result.stderr) == f"sanfrontsizer: {missing} not on PATH"
        assert list(run.iterdir()) == []


def test_kit_that_is_not_there_is_named(root, run, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    for command in (["size"], ["build", "--no-layout"]):
        assert cli.main([command[0], str(root / "flavours" / "small.yaml"), *command[1:]]) != 0
        assert "PDK nokit: no kit at" in one_line(capsys.readouterr().err)
        assert list(run.iterdir()) == []


def broken(*args, **kwargs):
    raise LayoutError("magic failed on channel_small.tcl (exit 1):\nLAYOUT ERROR no room for XCIN")


def test_layout_error_leaves_no_half_written_build(root, run, monkeypatch, capsys):
    monkeypatch.setattr(layout, "draw_layout", broken)
    assert cli.main(["build", str(root / "flavours" / "small.yaml")]) != 0
    assert one_line(capsys.readouterr().err) == "sanfrontsizer: magic failed on channel_small.tcl (exit 1):"
    assert list(run.iterdir()) == []


def test_layout_error_keeps_the_earlier_build(root, run, monkeypatch, capsys):
    earlier = run / "build" / "netlist" / "channel_small.spice"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("* earlier\n")
    monkeypatch.setattr(layout, "draw_layout", broken)
    assert cli.main(["build", str(root / "flavours" / "small.yaml")]) != 0
    assert "magic failed" in one_line(capsys.readouterr().err)
    assert earlier.read_text() == "* earlier\n"
    assert sorted(str(path.relative_to(run)) for path in run.rglob("*")) == ["build", "build/netlist", "build/netlist/channel_small.spice"]
