import math

import numpy as np
import pytest

from sanfrontsizer import netlist, pdk, spice
from sanfrontsizer.measure import noise

CASES = "tests/cases"
BOLTZMANN = 1.380649e-23


@pytest.fixture()
def toy(root):
    schematic = (root / CASES / "noise_toy.spice").read_text()
    flat = (root / CASES / "noise_toy_flat.spice").read_text()
    record = {"cell": "toy", "ports": ["anode", "vbl", "vdd", "vss"], "nodes": netlist.NODES, "noise_groups": netlist.NOISE_GROUPS}
    return schematic, flat, record


@pytest.fixture()
def spectra(root):
    return noise.read_raw(root / CASES / "noise_spectra.txt")


def inside(text, subcircuit):
    """Lines of one subcircuit of a netlist."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {subcircuit} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start + 1:end]


# integration

def test_power_law_integral_gives_kt_over_c_of_an_rc():
    resistance, capacitance, temperature = 10e3, 2e-12, 300.15
    frequency = np.logspace(2, 14, 121)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * temperature * resistance / (1 + (frequency / corner) ** 2)
    expected = BOLTZMANN * temperature / capacitance
    assert noise.integrate(frequency, power) == pytest.approx(expected, rel=5e-3)


def test_power_law_integral_is_exact_on_a_steep_slope():
    frequency = np.logspace(8, 10, 21)
    power = 1e-14 * (frequency / 1e8) ** -4
    expected = 1e-14 * 1e8 / 3 * (1 - 1e-6)
    assert noise.integrate(frequency, power) == pytest.approx(expected, rel=1e-9)
    assert np.trapezoid(power, frequency) > 1.05 * expected


@pytest.mark.ngspice
def test_ngspice_rc_spectrum_gives_kt_over_c_of_the_reference_node(tmp_path):
    deck = spice.deck("Vin in 0 dc 0 ac 1\nR1 in out 31.9k\nC1 out 0 2p\n.control\nset filetype=ascii\n"
                      "noise v(out) Vin dec 10 1e3 1e13 1\necho total $&onoise_total\nsetplot noise1\nwrite rc.raw\n.endc", title="rc noise")
    text, folder = spice.run(deck, tmp_path, name="rc")
    vectors = noise.read_raw(folder / "rc.raw")
    ngspice_total = float(text.split("total ")[1].split()[0])
    frequency, powers, _ = noise.split(vectors, {"noise_groups": {}}, None, ngspice_total, "rc")
    expected = math.sqrt(BOLTZMANN * 300.15 / 2e-12)
    assert math.sqrt(sum(powers.values())) == pytest.approx(expected, rel=1e-2)
    assert ngspice_total == pytest.approx(expected, rel=1e-2)


def test_integral_refuses_a_spectrum_with_nan():
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.integrate([1e5, 1e6, 1e7], [1.0, math.nan, 1.0])


def test_band_from_inside_an_interval():
    frequency = np.array([1e5, 1e6, 1e7])
    power = np.array([1e-12, 1e-13, 1e-14])
    assert noise.band(frequency, power, 1e5) == pytest.approx(noise.integrate(frequency, power))
    assert noise.band(frequency, power, 3e5) == pytest.approx(1e-7 * math.log(1e7 / 3e5), rel=1e-9)


# grouping

def test_split_by_group_counts_each_device_once(spectra):
    record = {"noise_groups": netlist.NOISE_GROUPS}
    frequency = spectra["frequency"].real
    total = math.sqrt(noise.integrate(frequency, spectra["onoise_spectrum"] ** 2))
    _, powers, _ = noise.split(spectra, record, None, total, "case")
    assert sorted(noise.device_vectors(spectra)) == sorted([
        "onoise.m.xdut.xinput.xservo.xp1.msky130_fd_pr__pfet_01v8_lvt", "onoise.m.xdut.xcomp.xma1.msky130_fd_pr__pfet_01v8_lvt",
        "onoise_r.xdut.xinput.xrt.r0", "onoise.m.xdut.xinput.xf.msky130_fd_pr__nfet_01v8_lvt", "onoise_r.xsipm.rqi"])
    servo = noise.integrate(frequency, spectra["onoise.m.xdut.xinput.xservo.xp1.msky130_fd_pr__pfet_01v8_lvt"] ** 2)
    assert powers["anode_servo"] == pytest.approx(servo)
    anode = sum(noise.integrate(frequency, spectra[name] ** 2) for name in ("onoise.m.xdut.xinput.xf.msky130_fd_pr__nfet_01v8_lvt", "onoise_r.xsipm.rqi"))
    assert powers["anode"] == pytest.approx(anode)
    assert powers["reference"] > 0 and powers["comparator"] > 0 and powers["replica_servo"] == 0


def test_split_fails_when_the_groups_miss_the_total(spectra):
    total = math.sqrt(noise.integrate(spectra["frequency"].real, spectra["onoise_spectrum"] ** 2))
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.split(spectra, {"noise_groups": netlist.NOISE_GROUPS}, None, total * 1.02, "case")


def test_split_fails_without_the_total_spectrum(spectra):
    del spectra["onoise_spectrum"]
    with pytest.raises(noise.NoiseError, match="onoise_spectrum"):
        noise.split(spectra, {"noise_groups": netlist.NOISE_GROUPS}, None, 1e-4, "case")


@pytest.mark.parametrize("damage, message", [("nan", "not finite"), ("garbled", "unparsed value"), ("short", "values for")])
def test_damaged_raw_file_fails(root, tmp_path, damage, message):
    lines = (root / CASES / "noise_spectra.txt").read_text().splitlines()
    values = lines.index("Values:")
    if damage == "nan":
        lines[values + 3] = "\tnan"
    elif damage == "garbled":
        lines[values + 3] = "\t1.2e-0x7"
    else:
        lines = lines[:-5]
    path = tmp_path / "damaged.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_raw(path)


def test_missing_total_fails():
    record = {"nodes": netlist.NODES}
    text = "total timing anode 1e-4\ntotal timing reference 1e-4\n"
    with pytest.raises(noise.NoiseError, match="no total for first_stage"):
        noise.read_totals(text, ["timing"], record)


def test_channel_not_at_rest_fails():
    text = "resistance timing 31867.4\noutput timing 1.19\nresistance tot 31867.4\noutput tot 1e-7\n"
    with pytest.raises(noise.NoiseError, match="not at rest"):
        noise.read_resistances(text, ["timing", "tot"], 1.2)
    with pytest.raises(noise.NoiseError, match="in tot mode"):
        noise.read_resistances("resistance timing 31867.4\noutput timing 1e-7\n", ["timing", "tot"], 1.2)


def test_extracted_device_of_no_schematic_device_fails(toy):
    schematic, flat, record = toy
    flat = flat.replace("C0 anode vss 1e-15", "X21 anode xinput_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5")
    with pytest.raises(noise.NoiseError, match="x21 .* matches no schematic device"):
        noise.place(flat, record, {"anode": "0"}, schematic)


def test_noise_vector_of_an_unknown_extracted_device_fails(toy):
    schematic, flat, record = toy
    lines = noise.logical(flat)
    circuits, cell = noise.cell_of(lines, record)
    devices = noise.mapping(lines, circuits[cell], schematic, "toy")
    assert devices["x20"]["dummy"]
    vectors = {"onoise.m.xdut.x1.msky130_fd_pr__pfet_01v8_lvt": None, "onoise.m.xdut.x99.msky130_fd_pr__pfet_01v8_lvt": None}
    with pytest.raises(noise.NoiseError, match="x99 is not a device"):
        noise.groups_of(vectors, record, devices)


def test_extracted_devices_fall_in_their_schematic_groups(toy):
    schematic, flat, record = toy
    lines = noise.logical(flat)
    circuits, cell = noise.cell_of(lines, record)
    devices = noise.mapping(lines, circuits[cell], schematic, "toy")
    vectors = {f"onoise.m.xdut.{name}.msky130_fd_pr__x": None for name in ("x1", "x8", "xm16", "x12", "x20")}
    vectors["onoise_r.xdut.x14.r0"] = None
    grouping = noise.groups_of(vectors, record, devices)
    assert [grouping[f"onoise.m.xdut.{name}.msky130_fd_pr__x"] for name in ("x1", "x8", "xm16", "x12", "x20")] == \
        ["anode_servo", "replica_servo", "comparator", "anode", "anode"]
    assert grouping["onoise_r.xdut.x14.r0"] == "reference"


def test_threshold_resistor_is_found_in_either_netlist(toy):
    schematic, flat, record = toy
    lines = noise.logical(schematic)
    circuits, cell = noise.cell_of(lines, record)
    found = noise.threshold_resistor(lines, circuits, cell, record, None)
    assert (found["path"], found["nets"]) == ("xinput.xrt", ["xdut.xinput.vrep", "xdut.vth"])
    lines = noise.logical(flat)
    circuits, cell = noise.cell_of(lines, record)
    found = noise.threshold_resistor(lines, circuits, cell, record, noise.mapping(lines, circuits[cell], schematic, "toy"))
    assert (found["path"], found["nets"], found["schematic"]) == ("x14", ["xdut.vth", "xdut.xinput_vrep"], ["xinput.xrt"])


# sources

def test_insert_in_a_hierarchical_netlist(toy):
    schematic, _, record = toy
    text = noise.insert(schematic, record, {group: "dc 0 ac 1" for group in noise.GROUPS})
    assert "xservo vbl_noise_anode_servo anode gate vdd vss toy_servo" in inside(text, "toy_input")
    assert "Vnoise_anode_servo vbl_noise_anode_servo vbl dc 0 ac 1" in inside(text, "toy_input")
    assert "Vnoise_replica_servo vbl_noise_replica_servo vbl dc 0 ac 1" in inside(text, "toy_input")
    assert "XP1 a plus tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1" in inside(text, "toy_servo")
    comparator = inside(text, "toy_comparator")
    assert sum("inp_noise_comparator" in line.split()[2] for line in comparator if line.startswith("XMA")) == 2
    assert not any("noise" in line for line in comparator if line.startswith(("XMB", "XL", "XT")))
    assert "Vnoise_comparator inp_noise_comparator inp dc 0 ac 1" in comparator
    assert {"Inoise_anode vss anode dc 0 ac 1", "Inoise_reference vss vth dc 0 ac 1"} <= set(inside(text, "toy"))


def test_insert_in_a_flat_netlist(toy):
    schematic, flat, record = toy
    text, where = noise.place(flat, record, {group: "0" for group in noise.GROUPS}, schematic)
    lines = inside(text, "toy")
    assert "X1 xinput_xservo_tail vbl_noise_anode_servo xinput_xservo_a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1" in lines
    assert "X7 xinput_xrservo_a vbl_noise_replica_servo xinput_xrservo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1" in lines
    assert "XM16 xcomp_tail anode_noise_comparator xcomp_pa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4" in lines
    assert "XM17 xcomp_pb vth xcomp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4" in lines
    assert {"Vnoise_anode_servo vbl_noise_anode_servo vbl 0", "Vnoise_comparator anode_noise_comparator anode 0",
            "Inoise_reference vss vth 0"} <= set(lines)
    assert set(where.values()) == {""}


def test_filesource_value_places_an_xspice_source(toy, tmp_path):
    schematic, _, record = toy
    entry = {"file": tmp_path / "table.txt", "offset": 1.5e-6}
    text = noise.insert(schematic, record, {"comparator": noise.filesource(entry), "anode": noise.filesource(entry, offset=False)})
    models = [line for line in text.splitlines() if line.startswith(".model")]
    assert text.splitlines()[:2] == models
    model = next(line for line in models if line.startswith(".model noise_comparator filesource (file="))
    assert "amploffset=[1.500000e-06]" in model and "timerelative=false" in model and model.count("amploffset") == 1
    assert "Anoise_comparator %vd([inp_noise_comparator inp]) noise_comparator" in inside(text, "toy_comparator")
    assert "Anoise_anode %id([vss anode]) noise_anode" in inside(text, "toy")


def test_shared_subcircuit_whose_gate_net_reaches_another_device_fails(toy):
    schematic, _, record = toy
    schematic = schematic.replace("XNF gate b vss vss", "XNF gate plus vss vss")
    with pytest.raises(noise.NoiseError, match="cannot be placed"):
        noise.insert(schematic, record, {"anode_servo": "0"})


def test_unknown_group_fails(toy):
    schematic, _, record = toy
    with pytest.raises(noise.NoiseError, match="no noise group"):
        noise.insert(schematic, record, {"follower": "0"})


# referral and tables

def test_fit_recovers_white_and_flicker_through_a_pole():
    frequency = np.logspace(5, 10, 51)
    gain = 4 / (1 + (frequency / 3e7) ** 2)
    white, flicker = 2e-16, 3e-10
    density, coefficient = noise.fit(frequency, (white + flicker / frequency) * gain, gain)
    assert density == pytest.approx(white, rel=1e-3)
    assert coefficient == pytest.approx(flicker, rel=1e-3)


def test_fit_keeps_the_total_and_drops_a_negative_coefficient():
    frequency = np.logspace(5, 10, 51)
    gain = np.ones_like(frequency)
    power = 1e-16 * (frequency / 1e5) ** 0.3
    density, coefficient = noise.fit(frequency, power, gain)
    assert coefficient == 0
    assert density * noise.integrate(frequency, gain) == pytest.approx(noise.integrate(frequency, power))


def densities():
    return [{"group": "anode_servo", "unit": "V", "white": 1e-14, "flicker": 1e-9},
            {"group": "anode", "unit": "A", "white": 2e-23, "flicker": 0.0}]


def test_tables_repeat_with_the_seed(tmp_path):
    first = noise.tables(densities(), 7, 2, 50e-9, 0.1e-9, tmp_path / "first")
    second = noise.tables(densities(), 7, 2, 50e-9, 0.1e-9, tmp_path / "second")
    for one, two in zip(first, second):
        for group in ("anode_servo", "anode"):
            assert one[group]["file"].read_text() == two[group]["file"].read_text()
            assert one[group]["offset"] == two[group]["offset"]
    data = np.loadtxt(first[0]["anode"]["file"])
    assert data.shape == (501, 2)
    assert data[0, 1] == 0
    assert data[-1, 0] == pytest.approx(50e-9)


def test_tables_draw_the_white_density_and_the_offset_below_the_window(tmp_path):
    events = noise.tables(densities(), 3, 200, 50e-9, 0.1e-9, tmp_path)
    white = np.concatenate([np.loadtxt(event["anode"]["file"])[1:, 1] for event in events])
    assert np.var(white) == pytest.approx(2e-23 / 2e-10, rel=0.05)
    offsets = np.array([event["anode_servo"]["offset"] for event in events])
    expected = 1e-14 * (2e7 - 1e3) + 1e-9 * math.log(2e7 / 1e3)
    assert np.var(offsets) == pytest.approx(expected, rel=0.25)


def test_multisine_holds_exactly_the_density_in_its_band():
    rng = np.random.default_rng(1)
    step, points = 1e-9, 10000
    cycle = noise.multisine({"white": 1e-16, "flicker": 0.0}, step, points, rng, 0.0, 1e8)
    spectrum = np.abs(np.fft.rfft(cycle)) ** 2
    frequency = np.fft.rfftfreq(points, step)
    assert np.all(spectrum[frequency >= 1e8] < 1e-30)
    expected = np.sum(1e-16 / np.sinc(frequency[(frequency > 0) & (frequency < 1e8)] * step) ** 4) / (points * step)
    assert np.var(cycle) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("bad", [{"group": "anode", "unit": "A", "white": math.nan, "flicker": 0.0},
                                 {"group": "follower", "unit": "A", "white": 1e-23, "flicker": 0.0},
                                 {"group": "anode", "unit": "A", "white": -1e-23, "flicker": 0.0}])
def test_tables_refuse_a_bad_density(tmp_path, bad):
    with pytest.raises(noise.NoiseError):
        noise.tables([bad], 1, 1, 50e-9, 0.1e-9, tmp_path)


# figures

def results(timing, tot):
    """Two modes whose servos give the rms values (anode servo at the anode, replica servo at the reference) in uV."""
    found = {}
    for mode, (anode, reference) in (("timing", timing), ("tot", tot)):
        powers = {output: {group: 1e-12 for group in noise.GROUPS} for output in noise.OUTPUTS}
        powers["anode"]["anode_servo"] = (anode * 1e-6) ** 2
        powers["reference"]["replica_servo"] = (reference * 1e-6) ** 2
        found[mode] = {"powers": powers, "totals": {output: 1e-3 for output in noise.OUTPUTS}, "resistance": 3e4,
                       "densities": [{"group": group, "unit": "V", "white": 1e-16, "flicker": 0.0} for group in noise.GROUPS]}
    return found


@pytest.mark.parametrize("timing, tot, mode, group", [((40.0, 30.0), (20.0, 45.0), "tot", "replica_servo"),
                                                      ((20.0, 45.0), (40.0, 30.0), "timing", "replica_servo"),
                                                      ((48.0, 30.0), (10.0, 10.0), "timing", "anode_servo")])
def test_worse_mode_and_servo_are_picked_in_either_order(timing, tot, mode, group):
    value, worst_mode, worst_group, _ = noise.servo_noise(results(timing, tot))
    assert (worst_mode, worst_group) == (mode, group)
    assert value == pytest.approx(max(*timing, *tot) * 1e-6)


def test_figure_just_past_the_limit_is_printed_past_it():
    lines = noise.report(results((50.004, 10.0), (20.0, 10.0)))
    assert spice.values("\n".join(lines), ["servo_noise_uv"])["servo_noise_uv"] == pytest.approx(50.004)
    assert "anode_servo_anode_uv = 50.004" in lines


def test_each_figure_is_printed_once():
    printed = spice.PRINTED.findall("\n".join(noise.report(results((30.0, 10.0), (20.0, 10.0)))))
    names = [name for name, _ in printed]
    assert len(names) == len(set(names)) == len(noise.GROUPS) * len(noise.OUTPUTS) + len(noise.OUTPUTS) + 1


# static check against .noise

@pytest.mark.ngspice
def test_sources_reproduce_the_noise_at_the_first_stage(small_record, small_netlist, tmp_path):
    header = pdk.model_header("tt")
    analysed = noise.analyse(header, small_netlist, small_record, 1.2, 27, tmp_path / "noise", modes=("timing",), schematic=small_netlist)["timing"]
    found = noise.static(header, small_netlist, small_record, 1.2, 27, tmp_path / "static", analysed["densities"], 1)
    for output in ("first_stage", "decision"):
        assert found[output] == pytest.approx(analysed["totals"][output], rel=0.10)
