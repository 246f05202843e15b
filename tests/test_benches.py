import pytest

from sanfrontsizer import benches, spice


def standin(root, **params):
    text = (root / "tests" / "cases" / "hysteresis_standin.spice").read_text()
    values = " ".join(f"{key}={value}" for key, value in params.items())
    return text.replace(".param rest0=0 rest1=0 ref_offset=0 half=0.5m", f".param {values}", 1)


def hysteresis(small, root, tmp_path, **params):
    full = {"rest0": 0, "rest1": 0, "ref_offset": 0, "half": 0.5e-3, **params}
    return benches.run(small, "hysteresis", standin(root, **full), tmp_path)


def expected_margin(small, rest, ref_offset, half):
    return 1e3 * (ref_offset - half + small.lsb - rest)


def test_fall_margin_against_hand_value(small, root, tmp_path):
    got = hysteresis(small, root, tmp_path, rest0=-0.5e-3, rest1=-0.5e-3, ref_offset=0, half=0.5e-3)
    assert got["fall_margin_mv"] == pytest.approx(expected_margin(small, -0.5e-3, 0, 0.5e-3), abs=0.03)
    assert got["hysteresis_mv"] == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("rest0, rest1", [(1.0e-3, 0.2e-3), (0.2e-3, 1.0e-3)])
def test_worst_mode_is_picked_in_either_order(small, root, tmp_path, rest0, rest1):
    got = hysteresis(small, root, tmp_path, rest0=rest0, rest1=rest1, ref_offset=0, half=0.4e-3)
    assert got["fall_margin_mv"] == pytest.approx(expected_margin(small, max(rest0, rest1), 0, 0.4e-3), abs=0.03)


@pytest.mark.parametrize("rest, passes", [(0.60e-3, True), (0.70e-3, False)])
def test_row_just_inside_and_just_past(small, root, tmp_path, rest, passes):
    # 1.667 mV LSB less 0.5 mV of half hysteresis less the rest offset, against the row's 0.5 mV
    got = hysteresis(small, root, tmp_path, rest0=rest, rest1=rest, ref_offset=0, half=0.5e-3)
    assert (got["fall_margin_mv"] >= 0.5) is passes


def test_comparator_that_never_falls_fails_the_bench(small, root, tmp_path):
    with pytest.raises(spice.SimulationError):
        hysteresis(small, root, tmp_path, rest0=0, rest1=0, ref_offset=-0.05, half=0.5e-3)


def test_benches_render_for_both_flavours(small, large):
    for channel in (small, large):
        for name in benches.BENCHES:
            text = benches.render(channel, name)
            assert text.startswith("* ")
            assert f"channel_{channel.flavour.name}" in text and "{vdd}" in text
    assert "channel_small" not in benches.render(large, "power")


@pytest.mark.parametrize("timing, tot", [(250e-6, 300e-6), (300e-6, 250e-6)])
def test_power_takes_the_larger_mode_in_either_order(small, root, tmp_path, timing, tot):
    text = (root / "tests" / "cases" / "power_standin.spice").read_text().replace(".param timing=250u tot=300u", f".param timing={timing} tot={tot}")
    got = benches.run(small, "power", text, tmp_path)
    assert got["supply_ua"] == pytest.approx(300.0, rel=1e-4)


def test_power_bench_fails_without_its_figure(small, root, tmp_path, monkeypatch):
    text = (root / "tests" / "cases" / "power_standin.spice").read_text()
    original = benches.render
    monkeypatch.setattr(benches, "render", lambda *args, **kwargs: original(*args, **kwargs).replace("print supply_ua", "print tot"))
    with pytest.raises(spice.SimulationError, match="supply_ua"):
        benches.run(small, "power", text, tmp_path)
