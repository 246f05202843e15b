import copy

import pytest

from sanfrontsizer import netlist, spice
from sanfrontsizer.sizing import MIM_MIN_SIDE, MIM_SMALLEST, SizingError, check, mim, poly
from sanfrontsizer.sizing.channel import VBL

ACCEPTANCE = 0.15


@pytest.fixture(scope="module")
def typical(small, small_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return check.operating_points(small, small_netlist, "channel_small", "tt", (VBL,), (0,), folder=folder)


def predicted(small):
    for key, path, device in check.instances(small):
        if hasattr(device, "prediction") and device.current > 0:
            yield key, path, device


def test_gm_and_currents_within_acceptance(small, typical):
    points, _ = typical
    checked = 0
    misses = []
    for key, path, device in predicted(small):
        point = points[("v300m0", path)]
        for name, want, got in (("id", device.current, abs(point["id"])), ("gm", device.gm, abs(point["gm"]))):
            if abs(got / want - 1) > ACCEPTANCE:
                misses.append(f"{path} {name} predicted {want:.4g} simulated {got:.4g}")
        checked += 1
    assert checked >= 20
    assert not misses, "\n".join(misses)


def test_branch_currents(small, typical):
    points, supplies = typical
    tail = sum(abs(points[("v300m0", f"xdut.xcomp.xt{unit}")]["id"]) for unit in range(1, 5))
    assert tail == pytest.approx(small.targets.preamp_current, rel=ACCEPTANCE)
    assert supplies["v300m0"] == pytest.approx(small.supply_estimate(), rel=ACCEPTANCE)


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_headroom_over_the_baseline_range(small, small_netlist, corner, tmp_path):
    points, _ = check.operating_points(small, small_netlist, "channel_small", corner, (0.25, 0.30, 0.40), folder=tmp_path)
    short = check.headroom(small, points)
    assert not short, "\n".join(f"{tag} {path}: {spare * 1e3:.1f} mV above VDSAT" for spare, tag, path, _ in short)


def test_headroom_picks_the_worst_in_either_order(small):
    path = next(path for key, path, device in check.instances(small) if key == "comparator.pair")
    points = {("a", path): {"id": 1e-6, "gm": 0, "vds": 0.20, "vdsat": 0.16}, ("b", path): {"id": 1e-6, "gm": 0, "vds": 0.30, "vdsat": 0.16}}
    assert [row[1] for row in check.headroom(small, points)] == ["a"]
    points = {("b", path): {"id": 1e-6, "gm": 0, "vds": 0.30, "vdsat": 0.16}, ("a", path): {"id": 1e-6, "gm": 0, "vds": 0.20, "vdsat": 0.16}}
    assert [row[1] for row in check.headroom(small, points)] == ["a"]
    just = {("a", path): {"id": 1e-6, "gm": 0, "vds": 0.2101, "vdsat": 0.16}}
    assert check.headroom(small, just) == []
    short = {("a", path): {"id": 1e-6, "gm": 0, "vds": 0.2099, "vdsat": 0.16}}
    assert len(check.headroom(small, short)) == 1


def test_operating_point_output_must_parse(small, small_netlist, tmp_path, monkeypatch):
    original = check.op_deck

    def garbled(*args, **kwargs):
        return original(*args, **kwargs).replace("echo dev", "echo dev broken", 1)

    monkeypatch.setattr(check, "op_deck", garbled)
    with pytest.raises(Exception, match="unparsed|incomplete"):
        check.operating_points(small, small_netlist, "channel_small", "tt", (VBL,), (0,), folder=tmp_path)


def test_supply_estimate_within_budget(small):
    assert small.supply_estimate() < 400e-6


def test_passives(small):
    assert small.capacitors["input_stage.XCIN"].value == pytest.approx(small.anode.c_in, rel=0.01, abs=0)
    assert small.capacitors["input_stage.XCREF"].value >= 2e-12 * 0.99
    assert mim(3.3e-12).count == 2
    assert poly(16.7e3).value == pytest.approx(16.7e3, rel=0.02)
    with pytest.raises(SizingError):
        poly(100.0)


def test_mim_just_above_and_just_below_the_smallest():
    assert mim(MIM_SMALLEST).side == MIM_MIN_SIDE
    assert mim(MIM_SMALLEST * 1.001).side == MIM_MIN_SIDE
    for target in (MIM_SMALLEST * 0.999, 0.0, -1e-15):
        with pytest.raises(SizingError, match="below the smallest MIM capacitor"):
            mim(target)


def test_i0_from_threshold_code_two(small):
    # (47.6 fF + 20 fF) x 0.5 V = 33.8 fC, less 4.28 pF x 2 x 5 mV / 3 = 14.27 fC, over 180 ns = 0.1085 uA
    assert small.i0 * 1e6 == pytest.approx(0.1085, rel=0.02)


def test_template_and_sizer_agree(small):
    text = netlist.render_channel(small)
    assert text.count("sky130_fd_pr__pfet_01v8_lvt W=") > 10
    short = copy.deepcopy(small)
    del short.devices["comparator.XOE"]
    with pytest.raises(SizingError, match="comparator.XOE"):
        netlist.render_channel(short)
    assert "comparator.XOE" in small.devices


def op_text(small, tags=("v300m0",)):
    lines = []
    for tag in tags:
        lines.append(f"point {tag} supply 3.2e-04")
        lines += [f"dev {tag} {path} 1e-06 1e-05 0.3 0.1" for _, path, _ in check.instances(small)]
    return "\n".join(lines) + "\n"


def test_operating_points_read_back(small):
    points, supplies = check.read_points(op_text(small), small, (VBL,), (0,))
    assert supplies == {"v300m0": pytest.approx(3.2e-4, abs=0)}
    assert len(points) == len(check.instances(small))


@pytest.mark.parametrize("field", ["nan", "-nan", "inf", "0.1x", "1.5e"])
def test_operating_point_that_is_not_a_number_fails(small, field):
    text = op_text(small).replace(" 0.3 0.1\n", f" 0.3 {field}\n", 1)
    with pytest.raises(spice.SimulationError, match="not a finite number"):
        check.read_points(text, small, (VBL,), (0,))
    supply = op_text(small).replace("supply 3.2e-04", f"supply {field}")
    with pytest.raises(spice.SimulationError, match="not a finite number"):
        check.read_points(supply, small, (VBL,), (0,))


def test_operating_points_are_checked_by_name_not_count(small):
    lines = op_text(small).splitlines()
    first, second = lines[1], lines[2]
    with pytest.raises(spice.SimulationError, match="came back twice"):
        check.read_points("\n".join(lines).replace(second, first), small, (VBL,), (0,))
    missing = second.split()[2]
    with pytest.raises(spice.SimulationError, match=f"first {missing} at v300m0"):
        check.read_points("\n".join(line for line in lines if line != second), small, (VBL,), (0,))
    with pytest.raises(spice.SimulationError, match="incomplete"):
        check.read_points(op_text(small), small, (VBL,), (0, 1))


def test_headroom_refuses_a_nan_vdsat(small):
    path = next(path for key, path, device in check.instances(small) if key == "comparator.pair")
    points = {("a", path): {"id": 1e-6, "gm": 0, "vds": 0.30, "vdsat": float("nan")}}
    with pytest.raises(spice.SimulationError, match="non-finite"):
        check.headroom(small, points)
