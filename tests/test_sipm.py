import copy
import dataclasses

import pytest

from sanfrontsizer import benches, flavour, netlist, sipm, spice
from sanfrontsizer.measure import step
from sanfrontsizer.sizing import MIM_SMALLEST


@pytest.fixture(scope="module")
def flavours(root):
    return {name: flavour.load(root / "flavours" / f"{name}.yaml") for name in ("small", "large")}


def test_step_formula_against_hand_values(flavours):
    # charge division: small 0.5 * 20f / (68 * 14.08f + 100f) = 9.45 mV, large 0.5 * 42f / (17 * 36.19f + 100f) = 29.37 mV
    assert sipm.step_formula(flavours["small"], 100e-15) * 1e3 == pytest.approx(9.45, rel=2e-3)
    assert sipm.step_formula(flavours["large"], 100e-15) * 1e3 == pytest.approx(29.37, rel=2e-3)


def bare_step(record, folder, series=None):
    """The anode's step from one fired cell of the SiPM model alone, with c_in and the channel as one ideal capacitor."""
    record = copy.deepcopy(record)
    if series is not None:
        record["sipm"]["series_resistance"] = series
    anode = record["anode"]
    start = benches.EVENT_START
    model = netlist.environment().get_template("benches/sipm.inc.j2").render(record=record)
    body = (f"Vbl vbl 0 {record['vbl']:g}\n{model}Cin anode 0 {anode['c_in'] + anode['c_channel']:g}\n"
            # the anode needs a DC path; 1 Gohm against the avalanche switch's 10 Tohm roff leaves it 0.05 mV above vbl
            "Rrest anode vbl 1e9\n"
            f"Vtrig trig 0 pwl(0 0 {start:g} 0 {start + 1e-12:g} 1 {start + 11e-12:g} 1 {start + 12e-12:g} 0)\n"
            "Xsipm anode trig cathode sfs_sipm n=1\n"
            f".control\nset wr_singlescale\ntran 2p {start + 20e-9:g} 0 20p\nwrdata step.txt v(anode) v(xsipm.control)\n.endc")
    spice.run(spice.deck(body, title="bare sipm step"), folder, name="step")
    return step.measure(folder / "step.txt", start, anode["step"])["step_mv"]


@pytest.mark.parametrize("name", ["small", "large"])
def test_step_formula_against_the_transient(flavours, request, tmp_path, name):
    record = request.getfixturevalue(f"{name}_record")
    anode = record["anode"]
    formula = sipm.step_formula(flavours[name], anode["cg"], anode["c_in"] + anode["c_channel"])
    assert formula * 1e3 == pytest.approx(bare_step(record, tmp_path), rel=0.10)


def test_step_of_a_10_ohm_avalanche_against_hand_value(small_record, tmp_path):
    # 0.5 V x 20 fF / (68 x 14.08 fF + 102.5 fF Cg + 735.2 fF c_in + 204.7 fF channel) = 10 fC / 2000 fF = 5.00 mV
    assert bare_step(small_record, tmp_path, series=10) == pytest.approx(5.00, rel=0.01)


def test_c_in_gives_the_target_step(flavours):
    for name, expected in (("small", 0.79e-12), ("large", 3.33e-12)):
        anode = sipm.size_anode(flavours[name], 102.5e-15, 0.15e-12)
        assert anode.step * 1e3 == pytest.approx(5.0, rel=1e-6)
        assert anode.c_in == pytest.approx(expected, rel=0.02, abs=0)
    assert sipm.size_anode(flavours["small"], 102.5e-15, 0.15e-12).c_slow == pytest.approx(4.28e-12, rel=0.01, abs=0)


def test_step_that_needs_no_c_in_is_refused(flavours):
    big_step = dataclasses.replace(flavours["small"], step=12e-3)
    with pytest.raises(sipm.SipmError, match="anode.step_mv .* needs no c_in"):
        sipm.size_anode(big_step, 102.5e-15, 0.15e-12)


def step_for(flavour, cg, c_channel, c_in):
    return flavour.overvoltage * flavour.cq / (sipm.fast_capacitance(flavour, cg) + c_channel + c_in)


def test_c_in_just_above_and_just_below_the_smallest_mim(flavours):
    small = flavours["small"]
    inside = dataclasses.replace(small, step=step_for(small, 102.5e-15, 0.15e-12, MIM_SMALLEST * 1.001))
    assert sipm.size_anode(inside, 102.5e-15, 0.15e-12).c_in == pytest.approx(MIM_SMALLEST * 1.001, rel=1e-6, abs=0)
    past = dataclasses.replace(small, step=step_for(small, 102.5e-15, 0.15e-12, MIM_SMALLEST * 0.999))
    with pytest.raises(sipm.SipmError, match="anode.step_mv .* below the smallest MIM capacitor"):
        sipm.size_anode(past, 102.5e-15, 0.15e-12)


def test_line_capacitance_against_hand_value(flavours, tmp_path):
    # met5 to substrate in the kit's nominal extraction style: 6.32 aF/um2 over 4 x 992.8 um, 38.85 aF/um along 1993.6 um
    by_hand = 6.32e-18 * 4.0 * 992.8 + 38.85e-18 * 2 * (4.0 + 992.8)
    assert sipm.line_capacitance(flavours["small"], tmp_path) == pytest.approx(by_hand, rel=0.01, abs=0)


def test_line_capacitance_from_magic(flavours, tmp_path):
    narrow = sipm.line_capacitance(flavours["small"], tmp_path / "narrow")
    wide = sipm.line_capacitance(dataclasses.replace(flavours["small"], line_width=8.0), tmp_path / "wide")
    assert 80e-15 < narrow < 130e-15
    assert wide > 1.15 * narrow


def test_line_extraction_failure_is_an_error(flavours, tmp_path, monkeypatch):
    monkeypatch.setattr(sipm, "LINE_TCL", "quit -noprompt\n")
    with pytest.raises(sipm.SipmError, match="did not extract"):
        sipm.line_capacitance(flavours["small"], tmp_path)


def test_stale_line_netlist_is_not_read(flavours, tmp_path, monkeypatch):
    stale = "* stale\nC0 anode VSUBS 999f\n"
    (tmp_path / "sipm_line.spice").write_text(stale)
    assert 80e-15 < sipm.line_capacitance(flavours["small"], tmp_path) < 130e-15
    (tmp_path / "sipm_line.spice").write_text(stale)
    monkeypatch.setattr(sipm, "LINE_TCL", "quit -noprompt\n")
    with pytest.raises(sipm.SipmError, match="did not extract"):
        sipm.line_capacitance(flavours["small"], tmp_path)


def test_missing_magic_is_named(flavours, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sipm.SipmError, match="magic is not on PATH"):
        sipm.line_capacitance(flavours["small"], tmp_path / "line")
