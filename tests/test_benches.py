import pytest

from sanfrontsizer import benches, netlist, spice
from sanfrontsizer.measure.tot import kick


def standin(root, name, defaults, **params):
    text = (root / "tests" / "cases" / f"{name}_standin.spice").read_text()
    values = " ".join(f"{key}={value}" for key, value in {**defaults, **params}.items())
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    return text.replace(line, f".param {values}", 1)


def hysteresis(record, root, tmp_path, **params):
    defaults = {"rest0": 0, "rest1": 0, "ref_offset": 0, "half": 0.5e-3, "lsb": record["lsb"]}
    return benches.run(record, "hysteresis", standin(root, "hysteresis", defaults, **params), tmp_path)


def expected_margin(record, rest, ref_offset, half):
    return 1e3 * (ref_offset + record["lsb"] - half - rest)


def test_fall_margin_and_hysteresis_against_hand_values(small_record, root, tmp_path):
    # 1.667 mV of code +1 less 0.5 mV of half hysteresis less a rest 0.5 mV below vbl gives 1.667 mV
    got = hysteresis(small_record, root, tmp_path, rest0=-0.5e-3, rest1=-0.5e-3, half=0.5e-3)
    assert got["fall_margin_mv"] == pytest.approx(1.667, abs=0.03)
    assert got["hysteresis_mv"] == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("rest0, rest1", [(1.0e-3, 0.2e-3), (0.2e-3, 1.0e-3)])
def test_worst_mode_is_picked_in_either_order(small_record, root, tmp_path, rest0, rest1):
    got = hysteresis(small_record, root, tmp_path, rest0=rest0, rest1=rest1, half=0.4e-3)
    assert got["fall_margin_mv"] == pytest.approx(expected_margin(small_record, max(rest0, rest1), 0, 0.4e-3), abs=0.03)


@pytest.mark.parametrize("rest, passes", [(0.60e-3, True), (0.70e-3, False)])
def test_row_just_inside_and_just_past(small_record, root, tmp_path, rest, passes):
    # 1.667 mV of code +1 less 0.5 mV of half hysteresis less the rest offset, against the row's 0.5 mV
    got = hysteresis(small_record, root, tmp_path, rest0=rest, rest1=rest, half=0.5e-3)
    assert (got["fall_margin_mv"] >= 0.5) is passes


def test_comparator_that_never_falls_fails_the_bench(small_record, root, tmp_path):
    with pytest.raises(spice.SimulationError):
        hysteresis(small_record, root, tmp_path, ref_offset=-0.05)


def rest(record, root, tmp_path, **params):
    defaults = {"rest0": 0, "rest1": 0, "ref_offset": 0, "half": 0.5e-3, "lsb": record["lsb"]}
    return benches.run(record, "rest", standin(root, "hysteresis", defaults, **params), tmp_path)


def test_out_at_rest_is_low_with_the_anode_under_the_threshold(small_record, root, tmp_path):
    assert rest(small_record, root, tmp_path)["out_rest_v"] < 0.01


@pytest.mark.parametrize("rest0, rest1", [(5e-3, 0), (0, 5e-3)])
def test_out_that_rests_high_in_either_mode_is_reported(small_record, root, tmp_path, rest0, rest1):
    assert rest(small_record, root, tmp_path, rest0=rest0, rest1=rest1)["out_rest_v"] == pytest.approx(1.2, abs=0.01)


def power(record, root, tmp_path, timing, tot):
    text = standin(root, "power", {"timing": timing, "tot": tot})
    return benches.run(record, "power", text, tmp_path)


@pytest.mark.parametrize("timing, tot", [(250e-6, 300e-6), (300e-6, 250e-6)])
def test_power_takes_the_larger_mode_in_either_order(small_record, root, tmp_path, timing, tot):
    assert power(small_record, root, tmp_path, timing, tot)["supply_ua"] == pytest.approx(300.0, rel=1e-4)


def test_power_bench_fails_without_its_figure(small_record, root, tmp_path, monkeypatch):
    original = benches.render
    monkeypatch.setattr(benches, "render", lambda *args, **kwargs: original(*args, **kwargs).replace("print supply_ua", "print tot"))
    with pytest.raises(spice.SimulationError, match="supply_ua"):
        power(small_record, root, tmp_path, 250e-6, 300e-6)


def test_kick_bench_counts_charge_out_of_the_anode_as_positive(small_record, root, tmp_path):
    text = (root / "tests" / "cases" / "kick_standin.spice").read_text().replace("edge=0.3u", f"edge={benches.KICK_EDGE}")
    spice.run(benches.standalone(benches.render(small_record, "kick"), text), tmp_path, name="kick")
    assert kick(tmp_path, benches.KICK_EDGE)["kick_fc"] == pytest.approx(0.3, rel=0.02)


def test_benches_render_for_both_flavours(small_record, large_record):
    for record in (small_record, large_record):
        for name in benches.BENCHES:
            text = benches.render(record, name)
            assert text.startswith("* ")
            assert f"Xdut {' '.join(netlist.PORTS)} {record['cell']}\n" in text
            assert "{vdd}" in text
    assert "channel_small" not in benches.render(large_record, "power")


def test_code_bits():
    assert set(benches.code_bits(0, 0).values()) == {0}
    assert benches.code_bits(31, 0) == {**{f"tot{bit}": 1 for bit in range(5)}, **{f"thr{bit}": 0 for bit in range(6)}}
    plus, minus = benches.code_bits(0, 1), benches.code_bits(0, -1)
    assert (plus["thr0"], plus["thr1"], plus["thr5"]) == (1, 0, 0)
    assert (minus["thr0"], minus["thr1"], minus["thr5"]) == (1, 0, 1)
    assert benches.code_bits(0, -31) == {**{f"tot{bit}": 0 for bit in range(5)}, **{f"thr{bit}": 1 for bit in range(6)}}
    assert benches.code_bits(0, 31)["thr5"] == 0


@pytest.mark.parametrize("tot, thr", [(32, 0), (-1, 0), (0, 32), (0, -32)])
def test_code_outside_the_range_is_refused(tot, thr):
    with pytest.raises(ValueError, match="outside"):
        benches.code_bits(tot, thr)


def test_set_code():
    assert benches.set_code() == ""
    assert benches.set_code(mode=1) == "alter Vset_en_tot dc = 1"
    lines = benches.set_code(tot=5, thr=-3).splitlines()
    assert lines[:5] == [f"alter Vset_tot{bit} dc = {level}" for bit, level in enumerate((1, 0, 1, 0, 0))]
    assert lines[5:] == [f"alter Vset_thr{bit} dc = {level}" for bit, level in enumerate((1, 1, 0, 0, 0, 1))]
    with pytest.raises(ValueError):
        benches.set_code(thr=-32)
