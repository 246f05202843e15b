import pytest

from sanfrontsizer import netlist
from sanfrontsizer.sizing import SizingError, check, mim, poly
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
    assert small.capacitors["input_stage.XCIN"].value == pytest.approx(small.anode.c_in, rel=0.01)
    assert small.capacitors["input_stage.XCREF"].value >= 2e-12 * 0.99
    assert mim(3.3e-12).count == 2
    assert poly(16.7e3).value == pytest.approx(16.7e3, rel=0.02)
    with pytest.raises(SizingError):
        poly(100.0)


def test_i0_from_threshold_code_two(small):
    anode = small.anode
    by_hand = (anode.charge - anode.c_slow * 2 * small.lsb) / 180e-9
    assert small.i0 == pytest.approx(by_hand)
    assert 0.10e-6 < small.i0 < 0.12e-6


def test_template_and_sizer_agree(small):
    text = netlist.render_channel(small)
    assert text.count("sky130_fd_pr__pfet_01v8_lvt W=") > 10
    del small.devices["comparator.XOE"]
    try:
        with pytest.raises(SizingError, match="comparator.XOE"):
            netlist.render_channel(small)
    finally:
        pass
