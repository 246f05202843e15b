import pytest

from sanfrontsizer import benches, netlist, spice
from sanfrontsizer.measure import tot

START = benches.EVENT_START


def trigger(instants):
    return " ".join(f"{t:.9g} 0 {t + 1e-12:.9g} 1 {t + 11e-12:.9g} 1 {t + 12e-12:.9g} 0" for t in instants)


@pytest.mark.parametrize("mode", [0, 1])
def test_disabled_channel_holds_the_anode_and_keeps_out_low(small_record, small_netlist, tmp_path, mode):
    deck = ("disabled channel\n" + benches.preamble(small_record, mode=mode, enable=0)
            + ".control\nop\nlet supply = -i(Vdd)\nlet output = v(out)\nlet rest = v(anode)\nprint supply output rest\n.endc\n.end\n")
    text, _ = spice.run(benches.standalone(deck, small_netlist), tmp_path)
    got = spice.values(text, ["supply", "output", "rest"])
    assert got["output"] < 0.05
    assert got["rest"] == pytest.approx(small_record["vbl"], abs=3e-3)
    assert got["supply"] < 50e-6


def test_disabled_channel_keeps_its_anode_through_dark_counts(small_record, small_netlist, tmp_path):
    instants = [START + k * 1e-6 for k in range(100)]
    later = instants[-1] + 1e-6
    sipm = netlist.environment().get_template("benches/sipm.inc.j2").render(record=small_record)
    deck = (f"dark counts\n{benches.preamble(small_record, mode=1, thr=small_record['tot_threshold_code'], enable=0)}{sipm}"
            f"Vtrig trig 0 pwl(0 0 {trigger(instants)})\nXsipm anode trig cathode sfs_sipm n=1\n.control\n"
            f"tran 1n {later + 0.1e-6:.9g} 0 20n\n"
            f"meas tran rest find v(anode) at={START - 10e-9:.9g}\nmeas tran late find v(anode) at={later:.9g}\n"
            "meas tran peak max v(anode)\nlet drift_mv = 1e3 * (late - rest)\nlet rise_mv = 1e3 * (peak - rest)\n"
            "print drift_mv rise_mv\n.endc\n.end\n")
    text, _ = spice.run(benches.standalone(deck, small_netlist), tmp_path, name="dark")
    got = spice.values(text, ["drift_mv", "rise_mv"])
    assert got["rise_mv"] > 0.5 * small_record["anode"]["step"] * 1e3
    assert abs(got["drift_mv"]) < 1.0


def test_two_photons_a_microsecond_apart_give_two_pulses(small_record, small_netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "SECOND_PHOTON", (1e-6,))
    spice.run(benches.standalone(benches.render(small_record, "twophoton"), small_netlist), tmp_path, name="twophoton")
    time, out, _, vdd = tot.read_run(tmp_path / "two_0.txt")
    rising, falling = tot.crossings(time, out, vdd[-1] / 2)
    assert len(rising) == len(falling) == 2
    assert rising[0] < falling[0] < START + 1e-6 < rising[1] < falling[1]


@pytest.mark.parametrize("name", ["small", "large"])
def test_predicted_tot_against_one_photon(name, request, tmp_path, monkeypatch):
    channel = request.getfixturevalue(name)
    record = request.getfixturevalue(f"{name}_record")
    runs = benches.tot_runs
    monkeypatch.setattr(benches, "tot_runs", lambda record: [run for run in runs(record) if run[:2] == (0, 1)])
    deck = benches.render(record, "tot")
    assert deck.count("\ntran ") == 1
    spice.run(benches.standalone(deck, request.getfixturevalue(f"{name}_netlist")), tmp_path, name="tot")
    time, out, _, vdd = tot.read_run(tmp_path / "tot_c0_n1.txt")
    width, _ = tot.pulses(time, out, vdd)
    assert width * 1e9 == pytest.approx(channel.predicted_tot() * 1e9, rel=0.10)
