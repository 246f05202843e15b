import copy

import pytest

from sanfrontsizer import netlist, passives, spice
from sanfrontsizer.measure import headroom
from sanfrontsizer.sizing import MIM_MIN_SIDE, MIM_SMALLEST, SizingError, check, mim, poly
from sanfrontsizer.sizing.channel import VBL

ACCEPTANCE = check.ACCEPTANCE
TYPICAL = check.grid((VBL,), (0,))
TAG = check.tag(*TYPICAL[0])
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"


@pytest.fixture(scope="module")
def typical(small_record, small_netlist, tmp_path_factory):
    return check.operating_points(small_record, small_netlist, "tt", TYPICAL, tmp_path_factory.mktemp("op"))


@pytest.fixture(scope="module", params=["small", "large"])
def dac(request, tmp_path_factory):
    record = request.getfixturevalue(f"{request.param}_record")
    cell = request.getfixturevalue(f"{request.param}_netlist")
    return record, check.dac_currents(record, cell, "tt", tmp_path_factory.mktemp(f"dac_{request.param}"))


def predicted(channel, record):
    for key, path, device in check.instances(record):
        if hasattr(channel.devices[key], "prediction") and device["current"] > 0:
            yield key, path, device


def test_gm_and_currents_within_acceptance(small, small_record, typical):
    points, _ = typical
    checked = 0
    misses = []
    for key, path, device in predicted(small, small_record):
        point = points[(TAG, path)]
        for name, want, got in (("id", device["current"], abs(point["id"])), ("gm", device["gm"], abs(point["gm"]))):
            if abs(got / want - 1) > ACCEPTANCE:
                misses.append(f"{path} {name} predicted {want:.4g} simulated {got:.4g}")
        checked += 1
    assert checked >= 20
    assert not misses, "\n".join(misses)


def test_branch_currents(small, typical):
    points, supplies = typical
    tail = sum(abs(points[(TAG, f"xdut.xcomp.xt{unit}")]["id"]) for unit in range(1, 5))
    assert tail == pytest.approx(small.targets.preamp_current, rel=ACCEPTANCE, abs=0)
    assert supplies[TAG] == pytest.approx(small.supply_estimate(), rel=ACCEPTANCE, abs=0)


def test_dac_currents_against_the_operating_point(dac):
    record, found = dac
    sized = {"i0": record["i0"], "istep": record["istep"], "reference": record["devices"]["bias.XB6"]["current"],
             "threshold_positive": record["threshold_lsb_current"], "threshold_negative": record["threshold_lsb_current"]}
    misses = [f"{name}: sized {want * 1e9:.2f} nA, simulated {found[name] * 1e9:.2f} nA"
              for name, want in sized.items() if abs(found[name] / want - 1) > ACCEPTANCE]
    assert not misses, "\n".join(misses)
    for name, value in found.items():
        assert record["operating"][name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_threshold_lsb_is_a_third_of_the_step(dac):
    record, found = dac
    step = (found["threshold_positive"] + found["threshold_negative"]) / 2
    lsb = record["resistors"]["input_stage.XRT"]["value"] * step
    assert lsb * 1e3 == pytest.approx(record["anode"]["step"] * 1e3 / 3, rel=0.05)


def test_threshold_resistor_against_its_own_operating_point(small_record, tmp_path):
    resistor = small_record["resistors"]["input_stage.XRT"]
    volts = 1e-6 * resistor["value"]
    body = f"Vr r 0 {volts:g}\nXR r 0 0 {resistor['model']} L={resistor['length']:g}\n.control\nop\nlet ohm = -{volts:g} / i(Vr)\nprint ohm\n.endc"
    text, _ = spice.run(spice.deck(body, title="threshold resistor"), tmp_path)
    assert spice.values(text, ["ohm"])["ohm"] == pytest.approx(resistor["value"], rel=0.01)


def test_length_for_refuses_a_target_outside_the_sweep():
    table = passives.resistances(RESISTOR)
    shortest, longest = table[min(table)], table[max(table)]
    assert min(table) <= passives.length_for(RESISTOR, shortest * 1.001)
    assert passives.length_for(RESISTOR, longest * 0.999) <= max(table)
    for target in (shortest * 0.999, longest * 1.001):
        with pytest.raises(passives.PassiveError, match="outside"):
            passives.length_for(RESISTOR, target)


# a listed miss, on signoff/pending: at slow_hot the schematic's input pair keeps 49.3 mV at vbl 0.25 V with the
# threshold one step off balance, where the extracted cell keeps the 50 mV of the headroom row
SHORT_ON_THE_SCHEMATIC = pytest.mark.xfail(strict=True, reason="input pair 0.7 mV short at slow_hot on the schematic")


@pytest.mark.parametrize("corner", [corner if corner != "slow_hot" else pytest.param(corner, marks=SHORT_ON_THE_SCHEMATIC)
                                    for corner in check.CORNERS])
def test_headroom_over_the_baseline_range(small_record, small_netlist, corner, tmp_path):
    points, _ = check.operating_points(small_record, small_netlist, corner, headroom.points(), tmp_path)
    short = check.headroom(small_record, points)
    assert not short, "\n".join(f"{tag} {path}: {spare * 1e3:.1f} mV above VDSAT" for spare, tag, path, _ in short)


def pair(record):
    return next(path for key, path, _ in check.instances(record) if key == "comparator.pair")


def point(vds, vdsat=0.16):
    return {"id": 1e-6, "gm": 0, "vds": vds, "vdsat": vdsat}


def test_headroom_picks_the_worst_in_either_order(small_record):
    path = pair(small_record)
    assert [row[1] for row in check.headroom(small_record, {("a", path): point(0.20), ("b", path): point(0.30)})] == ["a"]
    assert [row[1] for row in check.headroom(small_record, {("b", path): point(0.30), ("a", path): point(0.20)})] == ["a"]
    assert check.headroom(small_record, {("a", path): point(0.2101)}) == []
    assert len(check.headroom(small_record, {("a", path): point(0.2099)})) == 1


def test_headroom_leaves_out_switches(small_record):
    switch = next(path for key, path, _ in check.instances(small_record) if key == "input_stage.XST")
    assert check.headroom(small_record, {("a", switch): point(0.01)}) == []


def test_operating_point_output_must_parse(small_record, small_netlist, tmp_path, monkeypatch):
    original = check.op_deck

    def garbled(*args, **kwargs):
        return original(*args, **kwargs).replace("echo dev", "echo dev broken", 1)

    monkeypatch.setattr(check, "op_deck", garbled)
    with pytest.raises(spice.SimulationError, match="unparsed|incomplete"):
        check.operating_points(small_record, small_netlist, "tt", TYPICAL, tmp_path)


def test_supply_estimate_within_budget(small):
    assert small.supply_estimate() < 400e-6


def test_passives(small_record):
    capacitors = small_record["capacitors"]
    assert capacitors["input_stage.XCIN"]["value"] == pytest.approx(small_record["anode"]["c_in"], rel=0.01, abs=0)
    assert capacitors["input_stage.XCREF"]["value"] >= 2e-12 * 0.99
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


def test_i0_from_threshold_code_two(small_record):
    # (47.6 fF + 20 fF) x 0.5 V = 33.8 fC, less 4.28 pF x 2 x 5 mV / 3 = 14.27 fC, over 180 ns = 0.1085 uA
    assert small_record["i0"] * 1e6 == pytest.approx(0.1085, rel=0.02)


def test_template_and_sizer_agree(small):
    text = netlist.render_channel(small)
    assert text.count("sky130_fd_pr__pfet_01v8_lvt W=") > 10
    short = copy.deepcopy(small)
    del short.devices["comparator.XOE"]
    with pytest.raises(SizingError, match="comparator.XOE"):
        netlist.render_channel(short)
    assert "comparator.XOE" in small.devices


def op_text(record, tags=(TAG,)):
    lines = []
    for tag in tags:
        lines.append(f"point {tag} supply 3.2e-04")
        lines += [f"dev {tag} {path} 1e-06 1e-05 0.3 0.1" for _, path, _ in check.instances(record)]
    return "\n".join(lines) + "\n"


def test_operating_points_read_back(small_record):
    points, supplies = check.read_points(op_text(small_record), small_record, TYPICAL)
    assert supplies == {TAG: pytest.approx(3.2e-4, abs=0)}
    assert len(points) == len(check.instances(small_record))


@pytest.mark.parametrize("field", ["nan", "-nan", "inf", "0.1x", "1.5e"])
def test_operating_point_that_is_not_a_number_fails(small_record, field):
    text = op_text(small_record).replace(" 0.3 0.1\n", f" 0.3 {field}\n", 1)
    with pytest.raises(spice.SimulationError, match="not a finite number"):
        check.read_points(text, small_record, TYPICAL)
    supply = op_text(small_record).replace("supply 3.2e-04", f"supply {field}")
    with pytest.raises(spice.SimulationError, match="not a finite number"):
        check.read_points(supply, small_record, TYPICAL)


def test_operating_points_are_checked_by_name_not_count(small_record):
    lines = op_text(small_record).splitlines()
    first, second = lines[1], lines[2]
    with pytest.raises(spice.SimulationError, match="came back twice"):
        check.read_points("\n".join(lines).replace(second, first), small_record, TYPICAL)
    missing = second.split()[2]
    with pytest.raises(spice.SimulationError, match=f"first {missing} at {TAG}"):
        check.read_points("\n".join(line for line in lines if line != second), small_record, TYPICAL)
    with pytest.raises(spice.SimulationError, match="incomplete"):
        check.read_points(op_text(small_record), small_record, check.grid((VBL,), (0, 1)))


def test_headroom_refuses_a_nan_vdsat(small_record):
    with pytest.raises(spice.SimulationError, match="non-finite"):
        check.headroom(small_record, {("a", pair(small_record)): point(0.30, float("nan"))})


def test_lengthened_doubles_a_narrow_mirror_and_stops_at_8_um():
    from sanfrontsizer.sizing.channel import lengthened
    assert lengthened(0.5, 4.0) == (0.5, 4.0)
    assert lengthened(0.41, 4.0) == pytest.approx((0.82, 8.0), abs=0)
    assert lengthened(0.1, 4.0) == pytest.approx((0.42, 8.0), abs=0)
    assert lengthened(0.5, 2.0, fingers=2) == pytest.approx((1.0, 4.0), abs=0)
