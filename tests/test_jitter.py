import math
import tomllib

import numpy as np
import pytest

from sanfrontsizer import spice
from sanfrontsizer.measure import histogram, jitter, noise

CASES = "tests/cases"
RECORD = {"nodes": {"decision": ["xcomp.pa", "xcomp.pb"], "first_stage": ["xcomp.pa", "xcomp.pb"]}}
FLAT = ".subckt channel_small anode out\nXM0 vss xcomp_pa xcomp_pb vss sky130_fd_pr__nfet_01v8_lvt\n.ends\n"
HALF = 0.6


@pytest.fixture
def probes():
    return jitter.Probes(RECORD, FLAT)


def limit(root, name):
    limits = tomllib.loads((root / "signoff" / "channel.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == name)


def event(path, rise=None, fall=None, stop=35e-9, extra=None):
    """out high from rise to fall with 0.2 ns edges, and a decision pair that falls at 3 mV/ns from 20 ns"""
    time = np.linspace(0, stop, 701)
    out = np.zeros_like(time)
    for start, end in [edge for edge in ((rise, fall), extra) if edge and edge[0] is not None]:
        out = np.maximum(out, 1.2 * np.clip(np.minimum(time - start, (end or 1) - time) / 0.2e-9 + 0.5, 0, 1))
    difference = np.where(time < 20e-9, 0.0, -3e6 * (time - 20e-9))
    np.savetxt(path, np.column_stack((time, out, 0.4 + difference / 2, 0.4 - difference / 2)))
    return path


def test_rms_of_the_arrivals_against_a_hand_value(root):
    values = histogram.read_arrivals(root / CASES / "jitter_arrivals.txt")
    assert jitter.rms(values) * 1e12 == pytest.approx(math.sqrt(2), rel=1e-6)


def test_just_past_the_limit(root):
    values = histogram.read_arrivals(root / CASES / "jitter_arrivals_past_limit.txt")
    jitter_ps = jitter.rms(values) * 1e12
    assert jitter_ps == pytest.approx(50.5, rel=1e-6)
    assert jitter_ps > limit(root, "jitter")


@pytest.mark.parametrize("timing, tot, expected", [(30.0, 40.0, (40.0, "tot")), (40.0, 30.0, (40.0, "timing")),
                                                   (50.5, 12.0, (50.5, "timing"))])
def test_worse_mode_in_both_orders(timing, tot, expected):
    assert jitter.worse(timing, tot) == expected


@pytest.mark.parametrize("value", [math.nan, -1.0, None])
def test_worse_refuses_a_bad_figure(value):
    with pytest.raises(jitter.JitterError, match="not a finite"):
        jitter.worse(value, 20.0)


def test_slope_readout_on_a_ramp(root, probes):
    # pa - pb falls at 3 mV/ns from 20 ns; oriented by -1 and offset by a 0.5 mV trip it crosses at 20 + 1/6 ns
    quiet = jitter.reference(root / CASES / "jitter_quiet_ramp.txt", "timing", probes, HALF, [(0.5e-3, -1.0), (0.5e-3, -1.0)], must_fall=True)
    assert quiet["arrival"] == pytest.approx(25e-9, abs=1e-12)
    assert quiet["decision"]["instant"] == pytest.approx(20e-9 + 0.5e-3 / 3e6, abs=1e-13)
    assert quiet["decision"]["slope"] * 1e-6 == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("rate, fails", [(1e3, False), (0.0, True), (-3e6, True), (float("nan"), True)])
def test_slope_that_is_not_positive_fails(rate, fails):
    assert bool(jitter.slope_errors("timing", "decision", rate)) == fails


def test_static_trip_and_orientation():
    time = np.linspace(0, 5e-6, 501)
    anode = 0.299 + 1e3 * time
    out = np.where(anode > 0.3018, 1.2, 0.0)
    node = 0.01 - 5 * (anode - 0.299)
    level, trips = jitter.trip((time, anode, out, node), HALF)
    assert level == pytest.approx(0.3018, abs=2e-5)
    assert trips[0][1] == -1.0
    assert trips[0][0] == pytest.approx(-(0.01 - 5 * (level - 0.299)), abs=1e-9)


def test_static_trip_without_a_crossing_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(jitter.JitterError, match="never crosses"):
        jitter.trip((time, time, np.zeros_like(time), time), HALF)


def quiet(probes, folder):
    event(folder / "quiet_timing.txt", 25e-9, 30e-9)
    return jitter.reference(folder / "quiet_timing.txt", "timing", probes, HALF, [(0.5e-3, -1.0), (0.5e-3, -1.0)], must_fall=True)


def test_events_give_the_arrival_spread(tmp_path, probes):
    reference = quiet(probes, tmp_path)
    shifts = np.array([0, 2, -2, 1, -1]) * 1e-12
    for index, shift in enumerate(shifts):
        event(tmp_path / f"timing_{index}.txt", 25e-9 + shift, 30e-9)
    arrivals, extra, sampled, crossed, faults = jitter.events(tmp_path, "timing", 5, probes, HALF, reference, must_fall=True)
    assert faults == [] and extra == 0
    assert jitter.rms(arrivals) * 1e12 == pytest.approx(math.sqrt(2), rel=1e-3)
    assert np.allclose(sampled["decision"], 0, atol=1e-9)


@pytest.mark.parametrize("damage, message", [("missing", "no waveform"), ("silent", "does not fire"), ("stuck", "does not fall"),
                                             ("nan", "not a finite number"), ("garbled", "unreadable"), ("early", "before the photon")])
def test_a_damaged_event_fails_with_its_reason(tmp_path, probes, damage, message):
    reference = quiet(probes, tmp_path)
    for index in range(3):
        event(tmp_path / f"timing_{index}.txt", 25e-9, 30e-9)
    path = tmp_path / "timing_1.txt"
    if damage == "missing":
        path.unlink()
    if damage == "silent":
        event(path)
    if damage == "stuck":
        event(path, 25e-9, 99e-9)
    if damage == "early":
        event(path, 25e-9, 30e-9, extra=(2e-9, 4e-9))
    if damage in ("nan", "garbled"):
        lines = path.read_text().splitlines()
        lines[300] = "nan nan nan nan" if damage == "nan" else lines[300].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    arrivals, _, _, _, faults = jitter.events(tmp_path, "timing", 3, probes, HALF, reference, must_fall=True)
    assert len(arrivals) == 2
    assert len(faults) == 1 and faults[0].startswith("event 1:") and message in faults[0]
    assert message in jitter.summary("timing mode", faults, 3)


def test_an_extra_pulse_is_counted(tmp_path, probes):
    reference = quiet(probes, tmp_path)
    event(tmp_path / "timing_0.txt", 25e-9, 28e-9, extra=(31e-9, 33e-9))
    _, extra, _, _, faults = jitter.events(tmp_path, "timing", 1, probes, HALF, reference, must_fall=True)
    assert faults == [] and extra == 1


def test_arrival_file_with_a_nan_fails(root):
    with pytest.raises(jitter.JitterError, match="not a finite number"):
        histogram.read_arrivals(root / CASES / "jitter_arrivals_nan.txt")


def test_missing_arrival_file_fails(tmp_path):
    with pytest.raises(jitter.JitterError, match="no arrival-time file"):
        histogram.read_arrivals(tmp_path / "arrivals_timing.txt")


def test_histogram_writes_a_png(root, tmp_path):
    png = tmp_path / "jitter.png"
    assert histogram.histogram(root / CASES / "jitter_arrivals.txt", png) == pytest.approx(math.sqrt(2), rel=1e-6)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_probe_names_follow_the_netlist(probes):
    assert probes.decision == ["xdut.xcomp_pa", "xdut.xcomp_pb"]
    assert jitter.Probes(RECORD, ".subckt sfs_comparator inp inn\n.ends\n" + FLAT).decision == ["xdut.xcomp.pa", "xdut.xcomp.pb"]
    with pytest.raises(jitter.JitterError, match="no net xcomp_pb"):
        jitter.Probes(RECORD, FLAT.replace("xcomp_pb", "xcomp_pc"))
    with pytest.raises(jitter.JitterError, match="names no decision"):
        jitter.Probes({"nodes": {}}, FLAT)


def test_plan_places_the_tails_around_the_fall():
    plan = jitter.Plan(3, 240e-9)
    names = [entry["name"] for entry in plan.sets]
    assert names == ["timing", "tot", "tail"]
    tail = plan.sets[2]
    assert tail["noise"] == pytest.approx(jitter.PHOTON + 240e-9 - jitter.TAIL_BEFORE)
    assert tail["stop"] == pytest.approx(jitter.PHOTON + 240e-9 + jitter.TAIL_AFTER)
    bases = [base for entry in plan.sets for base in entry["bases"]]
    assert all(later > earlier for earlier, later in zip(bases, bases[1:]))
    assert plan.sets[0]["stop"] == pytest.approx(jitter.PHOTON + jitter.WINDOW)
    assert jitter.Plan(3, 240e-9, timing_fall=80e-9).sets[0]["stop"] == pytest.approx(jitter.PHOTON + jitter.STRETCH * 80e-9)


def test_concatenated_tables_rise_and_start_each_event_at_zero(tmp_path):
    plan = jitter.Plan(2, 100e-9, ["tot"])
    density = [{"group": "anode", "unit": "A", "white": 1e-22, "flicker": 0.0}]
    tables = [noise.tables(density, index, entry["count"], entry["stop"] - entry["noise"], entry["step"], tmp_path / entry["name"])
              for index, entry in enumerate(plan.sets)]
    jitter.concatenate(plan, tables, ["anode"], tmp_path)
    table = np.loadtxt(tmp_path / "noise_anode.txt")
    assert np.all(np.diff(table[:, 0]) > 0)
    for entry in plan.sets:
        for base in entry["bases"]:
            assert np.interp(base + entry["noise"], table[:, 0], table[:, 1]) == pytest.approx(0.0, abs=1e-15)


def test_filesource_follows_the_time_and_amplitude_offsets(tmp_path):
    # two segments of 20 ns, flat at 1 and 2 after their zeroed first sample, read through a 1 ohm load
    time = np.arange(0, 20e-9 + 1e-12, 1e-9)
    first, second = np.ones_like(time), 2 * np.ones_like(time)
    first[0] = second[0] = 0.0
    table = np.vstack([np.column_stack((time, first)), np.column_stack((time + 21e-9, second))])
    np.savetxt(tmp_path / "noise_anode.txt", table, fmt="%.15e")
    deck = "\n".join(["filesource offsets", "Anoise %v([n]) sfs_noise_anode", "Rload n 0 1",
                      '.model sfs_noise_anode filesource (file="noise_anode.txt" amploffset=[0] amplscale=[1] timeoffset=0 '
                      "timescale=1 timerelative=false amplstep=false)", ".control", "set num_threads=1",
                      "tran 0.1n 20n 0 1n", "meas tran first avg v(n) from=5n to=20n",
                      "altermod @sfs_noise_anode[timeoffset] = -2.1e-08", "altermod @sfs_noise_anode[amploffset] = 0.5",
                      "op", "let dc_second = v(n)", "print dc_second",
                      "tran 0.1n 20n 0 1n", "meas tran second avg v(n) from=5n to=20n", ".endc", ".end"]) + "\n"
    text, _ = spice.run(deck, tmp_path, name="filesource")
    figures = spice.values(text, ["first", "second", "dc_second"])
    assert figures["first"] == pytest.approx(1.0, abs=1e-6)
    assert figures["second"] == pytest.approx(2.5, abs=1e-6)
    assert figures["dc_second"] == pytest.approx(0.5, abs=1e-9)
