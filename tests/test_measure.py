import numpy as np
import pytest

from sanfrontsizer.measure import step, tot

VDD = 1.2


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


def pulse_train(edges, stop=2e-6, points=4001):
    """out high between each (rise, fall) pair, with 1 ns edges; the anode and vdd as flat columns"""
    time = np.linspace(0, stop, points)
    out = np.zeros_like(time)
    for rise, fall in edges:
        out = np.maximum(out, VDD * np.clip(np.minimum(time - rise, fall - time) / 1e-9 + 0.5, 0, 1))
    return time, out, np.full_like(time, 0.3), np.full_like(time, VDD)


def test_one_pulse(tmp_path):
    path = write(tmp_path / "run.txt", *pulse_train([(0.2e-6, 0.38e-6)]))
    time, out, _, vdd = tot.read_run(path)
    width, extra = tot.pulses(time, out, vdd)
    assert width == pytest.approx(180e-9, rel=1e-3, abs=0)
    assert extra == 0


def test_extra_pulse_is_counted(tmp_path):
    time, out, _, vdd = tot.read_run(write(tmp_path / "run.txt", *pulse_train([(0.2e-6, 0.38e-6), (0.6e-6, 0.61e-6)])))
    width, extra = tot.pulses(time, out, vdd)
    assert width == pytest.approx(180e-9, rel=1e-3, abs=0)
    assert extra == 1


def test_no_pulse_fails():
    time, out, _, vdd = pulse_train([])
    with pytest.raises(tot.TotError, match="no pulse"):
        tot.pulses(time, out, vdd)


def test_out_high_at_the_end_fails():
    time, out, _, vdd = pulse_train([(0.2e-6, 3e-6)])
    with pytest.raises(tot.TotError, match="still high"):
        tot.pulses(time, out, vdd)


@pytest.mark.parametrize("damage, message", [("nan", "not a finite number"), ("short", "rows"), ("columns", "columns"), ("text", "unreadable")])
def test_damaged_waveform_fails(tmp_path, damage, message):
    columns = pulse_train([(0.2e-6, 0.38e-6)])
    if damage == "nan":
        columns[1][100] = np.nan
    if damage == "short":
        columns = [column[:tot.SMALLEST_ROWS - 1] for column in columns]
    if damage == "columns":
        columns = columns[:3]
    path = write(tmp_path / "run.txt", *columns)
    if damage == "text":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(tot.TotError, match=message):
        tot.read_run(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(tot.TotError, match="no waveform"):
        tot.read_run(tmp_path / "tot_c0_n1.txt")


def test_measure_reads_every_run(tmp_path):
    for code, unit in ((0, 180e-9), (31, 12e-9)):
        for count in (1, 2, 3):
            write(tmp_path / f"tot_c{code}_n{count}.txt", *pulse_train([(0.2e-6, 0.2e-6 + count * unit)]))
    figures = tot.measure(tmp_path, (1, 2, 3))
    assert figures["nonlinearity_pct"] == pytest.approx(0, abs=0.1)
    assert figures["longest_1phe_ns"] == pytest.approx(180, rel=1e-3)
    assert figures["shortest_1phe_ns"] == pytest.approx(12, rel=1e-2)
    assert figures["extra_pulses"] == 0


def test_straight_line_has_no_nonlinearity():
    assert tot.nonlinearity([1, 2, 5, 10], [10, 20, 50, 100]) == pytest.approx(0, abs=1e-9)


def test_bent_set_against_hand_value():
    # the fit through (0, 0), (1, 1), (2, 0) is y = 1/3, so the middle point is 2/3 off over a span of 1
    assert tot.nonlinearity([0, 1, 2], [0, 1, 0]) == pytest.approx(200 / 3, rel=1e-9)


@pytest.mark.parametrize("bend, passes", [(0.0897, True), (0.0903, False)])
def test_just_under_and_just_past_three_percent(bend, passes):
    # a middle point bend d above the line 0, 1, 2 leaves 2d/3 over a span of 2, d/3 in all
    assert (tot.nonlinearity([0, 1, 2], [0, 1 + bend, 2]) <= 3) is passes


@pytest.mark.parametrize("pattern", [(1, -3, 2, 1, -1), (1, -1, -2, 3, -1)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_is_picked_in_either_order(pattern, order):
    # the pattern sums to zero against 1 and against x, so the fit stays y = x and the worst is 0.03 over 3.98
    counts = np.arange(5.0)
    tots = counts + 0.01 * np.array(pattern)
    assert tot.nonlinearity(counts[::order], tots[::order]) == pytest.approx(100 * 0.03 / 3.98, rel=1e-9)


@pytest.mark.parametrize("counts, tots", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 2, 3], [1, np.nan, 3]), ([1, 2, 3], [2, 2, 2])])
def test_unusable_line_fails(counts, tots):
    with pytest.raises(tot.TotError):
        tot.nonlinearity(counts, tots)


def two_runs(folder, shifts):
    for index, shift in enumerate(shifts):
        first = (0.1e-6, 0.28e-6)
        second = (1.1e-6, 1.1e-6 + 180e-9 * (1 + shift / 100))
        write(folder / f"two_{index}.txt", *pulse_train([first, second], stop=2.5e-6, points=5001))


@pytest.mark.parametrize("shifts", [(2.0, -5.0), (-5.0, 2.0)])
def test_two_photon_shift_takes_the_worst_run(tmp_path, shifts):
    two_runs(tmp_path, shifts)
    figures = tot.two_photon(tmp_path, 2)
    assert figures["shift_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["shift_0_pct"] == pytest.approx(shifts[0], abs=0.05)


def test_two_photon_with_one_pulse_fails(tmp_path):
    write(tmp_path / "two_0.txt", *pulse_train([(0.1e-6, 0.28e-6)], stop=2.5e-6))
    with pytest.raises(tot.TotError, match="1 pulses"):
        tot.two_photon(tmp_path, 1)


def kick_run(path, charge, before=20e-9, after=5e-9, edge=1e-6, delay=0.0):
    """i(Vhold), out and vdd around a falling edge of out 0.5 ns after edge; the holding current steps delay later,
    with a 2 ns triangle of charge 1 ns after the step"""
    time = np.arange(0.9e-6, 1.1e-6, 10e-12)
    instant = edge + 0.5e-9
    out = VDD * np.clip((instant - time) / 1e-9 + 0.5, 0, 1)
    triangle = np.clip(1 - np.abs(time - instant - delay - 2e-9) / 1e-9, 0, None) * charge / 1e-9
    current = np.where(time < instant + delay, before, after) + triangle
    write(path, time, current, out, np.full_like(time, VDD))


@pytest.mark.parametrize("charge", [0.3e-15, -0.3e-15])
def test_kick_recovers_the_charge_and_its_sign(tmp_path, charge):
    # a positive i(Vhold) leaves the anode through Rhold into Vhold, so charge pushed out of the anode counts positive
    kick_run(tmp_path / "kick.txt", charge)
    assert tot.kick(tmp_path, 1e-6)["kick_fc"] == pytest.approx(charge * 1e15, rel=0.02)


@pytest.mark.parametrize("before, after", [(-700e-9, 0.0), (0.0, -700e-9)])
def test_kick_leaves_out_the_sink_current_of_the_steering_delay(tmp_path, before, after):
    # the sink keeps its 0.7 uA for 6 ns after out falls, 4.2 fC that the old edge at out would have counted
    kick_run(tmp_path / "kick.txt", 0.05e-15, before=before, after=after, delay=6e-9)
    figures = tot.kick(tmp_path, 1e-6)
    assert figures["kick_fc"] == pytest.approx(0.05, abs=0.005)
    assert figures["steering_delay_ns"] == pytest.approx(6.0, abs=0.05)


def test_kick_with_a_sink_that_never_lets_go_fails(tmp_path):
    kick_run(tmp_path / "kick.txt", 0.3e-15, before=-700e-9, after=0.0, delay=25e-9)
    with pytest.raises(tot.TotError, match="does not step"):
        tot.kick(tmp_path, 1e-6)


def test_kick_without_a_falling_edge_fails(tmp_path):
    kick_run(tmp_path / "kick.txt", 0.3e-15, edge=2e-6)
    with pytest.raises(tot.TotError, match="did not fall"):
        tot.kick(tmp_path, 1e-6)


def toggle_run(path, rises):
    write(path, *pulse_train([(rise, rise + 0.2e-6) for rise in rises], stop=260e-6, points=26001))


def test_toggle_counts_pulses_after_the_settling_time(tmp_path):
    # pulses 5 us after start-up and after en_tot falls are inside the settling time, the one 45 us after en_tot rises is not
    toggle_run(tmp_path / "toggle.txt", (5e-6, 105e-6, 195e-6))
    figures = tot.toggle(tmp_path, (0.0, 100e-6, 150e-6, 200e-6, 210e-6), 40e-6)
    assert figures["false_pulses"] == 1
    assert figures["last_pulse_us"] == pytest.approx(45.0, abs=0.02)


def test_toggle_with_out_high_at_the_end_fails(tmp_path):
    toggle_run(tmp_path / "toggle.txt", (259.9e-6,))
    with pytest.raises(tot.TotError, match="high at the end"):
        tot.toggle(tmp_path, (0.0, 100e-6), 40e-6)


def anode_run(path, jump=5e-3, slope=0.3e6, turns=True):
    """baseline 0.3 V, an avalanche from 20 to 20.2 ns, then the jump plus a recharge ramp; the control falls, then rises"""
    time = np.arange(0, 40e-9, 10e-12)
    start, end = 20e-9, 20.2e-9
    during = np.clip((time - start) / (end - start), 0, 1)
    anode = 0.3 + jump * during + np.where(time > end, slope * (time - end), 0)
    control = np.where(time < start, 0.5, 1.5 - 1.48 * during)
    after = np.clip(time - end, 0, None)
    control = control + (0.5 * (1 - np.exp(-after / 27e-9)) if turns else -1e6 * after)
    write(path, time, anode, control)
    return path


def test_step_recovered(tmp_path):
    figures = step.measure(anode_run(tmp_path / "step.txt"), 20e-9, 5e-3)
    assert figures["step_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["step_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_control_that_never_turns_upward_fails(tmp_path):
    with pytest.raises(step.StepError, match="never ended"):
        step.measure(anode_run(tmp_path / "step.txt", turns=False), 20e-9, 5e-3)


def test_downward_step_fails(tmp_path):
    with pytest.raises(step.StepError, match="not upwards"):
        step.measure(anode_run(tmp_path / "step.txt", jump=-5e-3, slope=0), 20e-9, 5e-3)


def test_missing_step_waveform_fails(tmp_path):
    with pytest.raises(step.StepError, match="no waveform"):
        step.read(tmp_path / "step.txt")
