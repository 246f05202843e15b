import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from .. import benches, netlist, pdk, spice
from ..sizing import SizingError
from ..layout.netlist import LayoutError
from . import noise
from .tot import TotError, crossings, read_run

EVENTS = 100
SEED = 1
THRESHOLD_CODE = 1
TOT_CODE = 0
MODES = ("timing", "tot")
SETS = (*MODES, "tail")

# every event starts from its operating point; the photon waits until the wideband noise has filled the anode pole
PHOTON = 10e-9
WINDOW = 20e-9
STEP = 200e-12

# out must fall in every timing-mode event, so each runs half as long again as the noiseless pulse took to fall; at a
# quarter, 2 of 200 noisy pulses of the large flavour (schematic, tt) were still high at the end
QUIET_TIMING = 200e-9
STRETCH = 1.5

# code-0 trailing edges: noise from shortly before the noiseless fall to past the re-trigger blanking (100 to 117 ns),
# at a step that holds the noise up to about the first stage's bandwidth
QUIET_STOP = 1e-6
QUIET_STEP = 2e-9
TAIL_BEFORE = 30e-9
TAIL_AFTER = 130e-9
TAIL_STEP = 2e-9

# static trip: the anode forced through 1 ohm and ramped from below its rest to above the threshold; a DC sweep
# converges slowly with the avalanche switch of the SiPM model in its hysteresis band
RAMP_START = 1e-6
RAMP = 5e-6
RAMP_BELOW = 1e-3
RAMP_ABOVE = 4e-3
RAMP_STEP = 5e-9

# slope as a centred difference over this half span
SLOPE_SPAN = 50e-12


class JitterError(RuntimeError):
    pass


def read_wave(path, columns):
    """Time and signals of one wrdata file, refused when short, garbled, not finite or not rising in time."""
    try:
        return read_run(path, columns)
    except TotError as error:
        raise JitterError(str(error)) from None


def rms(values):
    """rms of a set of arrival times about their mean"""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise JitterError(f"an rms needs two or more values, found {values.size}")
    if not np.all(np.isfinite(values)):
        raise JitterError("an arrival time is not a finite number")
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def worse(timing_ps, tot_ps):
    """The larger jitter of the two modes and its mode"""
    for value in (timing_ps, tot_ps):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise JitterError(f"jitter {value!r} is not a finite, non-negative number")
    return (timing_ps, "timing") if timing_ps >= tot_ps else (tot_ps, "tot")


def interpolate(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise JitterError(f"{instant * 1e9:.3f} ns lies outside the run")
    return float(np.interp(instant, time, signal))


def slope(time, signal, instant, span=SLOPE_SPAN):
    """Centred difference of the signal over instant plus and minus span"""
    return (interpolate(time, signal, instant + span) - interpolate(time, signal, instant - span)) / (2 * span)


def pulse(time, out, half, start, must_fall):
    """Arrival time and edges of out in one event; out must rest low until the photon."""
    before = out[time <= start]
    if before.size and before.max() > half:
        raise JitterError(f"out is high before the photon (at {time[np.argmax(out > half)] * 1e9:.2f} ns)")
    rising, falling = crossings(time, out, half)
    if not rising:
        raise JitterError("the event does not fire")
    if must_fall and (not falling or out[-1] > half):
        raise JitterError(f"out does not fall after rising at {rising[0] * 1e9:.2f} ns")
    return rising[0], rising, falling


def crossing_before(time, level_signal, instant):
    """Last rising zero crossing of the signal before the instant"""
    rising, _ = crossings(time, level_signal, 0.0)
    earlier = [value for value in rising if value <= instant]
    if not earlier:
        raise JitterError(f"the node never crosses the static trip level before out rises at {instant * 1e9:.2f} ns")
    return earlier[-1]


def trip(ramp, half):
    """Static trip of each differential node, and the sign that makes it rise toward the trip.

    ramp holds time, the forced anode, out and one differential node a column, the anode rising slowly.
    """
    time, anode, out, *nodes = ramp
    rising, _ = crossings(time, out, half)
    if not rising:
        raise JitterError("out never crosses half supply on the static ramp")
    trips = []
    for node in nodes:
        level = interpolate(time, node, rising[0])
        sign = np.sign(level - node[0])
        if sign == 0:
            raise JitterError("a decision node does not move between rest and the static trip")
        trips.append((float(sign * level), float(sign)))
    return interpolate(time, anode, rising[0]), trips


class Probes:
    """Simulator names of the differential nodes that the record names"""

    def __init__(self, record, netlist_text):
        nodes = record.get("nodes", {})
        self.flat = len(re.findall(r"^\.subckt\s", netlist_text, re.MULTILINE | re.IGNORECASE)) == 1
        try:
            self.decision = [self.name(path, netlist_text) for path in nodes["decision"]]
            self.first = [self.name(path, netlist_text) for path in nodes["first_stage"]]
        except (KeyError, TypeError):
            raise JitterError("the sizing record names no decision and first-stage nodes") from None
        if len(self.decision) != 2 or len(self.first) != 2:
            raise JitterError("decision and first-stage nodes must be differential pairs")
        self.same = self.first == self.decision

    def name(self, path, netlist_text):
        """extracted cells are flat, with Magic's nets named by the path joined with underscores"""
        if not self.flat:
            return f"xdut.{path}"
        flat = path.replace(".", "_")
        if not re.search(rf"(?<!\S){re.escape(flat)}(?!\S)", netlist_text, re.IGNORECASE):
            raise JitterError(f"the flat netlist has no net {flat} for the record's node {path}")
        return f"xdut.{flat}"

    def vectors(self):
        names = self.decision + ([] if self.same else self.first)
        return " ".join(f"v({name})" for name in names)

    def split(self, columns):
        """differential decision and first-stage signals from the columns that vectors() wrote"""
        decision = columns[0] - columns[1]
        first = decision if self.same else columns[2] - columns[3]
        return decision, first

    @property
    def count(self):
        return 2 if self.same else 4


UNITS = ("_mv_per_ns", "_ps", "_uv", "_mv", "_ns")


def named(key, mode):
    """the figure's name with the mode placed before its unit"""
    for unit in UNITS:
        if key.endswith(unit):
            return f"{key[:-len(unit)]}_{mode}{unit}"
    return f"{key}_{mode}"


def source(record, vdd, mode):
    return benches.preamble(record, mode=mode, tot=TOT_CODE, thr=THRESHOLD_CODE).replace("{vdd}", f"{vdd:g}")


def photon(record):
    sipm = netlist.environment().get_template("benches/sipm.inc.j2").render(record=record)
    return (f"{sipm}Vtrig trig 0 pwl(0 0 {PHOTON:g} 0 {PHOTON + 1e-12:.6g} 1 {PHOTON + 11e-12:.6g} 1 {PHOTON + 12e-12:.6g} 0)\n"
            "Xsipm anode trig cathode sfs_sipm n=1\n")


def static_deck(header, netlist_text, record, probes, vdd, temp):
    stop = RAMP_START + RAMP
    lines = [f"jitter static runs of {record['cell']}", header, f".temp {temp}", netlist_text, source(record, vdd, 0),
             photon(record), "Rforce anode drive 1e12", f"Vforce drive ramp {record['vbl']:g}",
             f"Vramp ramp 0 pwl(0 {-RAMP_BELOW:g} {RAMP_START:g} {-RAMP_BELOW:g} {stop:g} {RAMP_ABOVE:g})",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for mode, name in enumerate(MODES):
        lines += [benches.set_code(mode=mode), "op", f"echo operating point {name}", "print all", f"echo end {name}",
                  "let value = v(anode)", "set rest = \"$&value\"", "alter Vforce dc = $rest", "alter Rforce r = 1",
                  f"tran {RAMP_STEP / 10:.3g} {stop:.6g} 0 {RAMP_STEP:.3g}",
                  f"wrdata trip_{name}.txt v(anode) v(out) {probes.vectors()}", "alter Rforce r = 1e12"]
    for mode, name in enumerate(MODES):
        stop = PHOTON + (QUIET_TIMING if name == "timing" else WINDOW)
        lines += [benches.set_code(mode=mode), f"tran {STEP / 10:.3g} {stop:.6g} 0 {STEP:.3g}",
                  f"wrdata quiet_{name}.txt v(out) {probes.vectors()}"]
    lines += [f"tran {QUIET_STEP / 10:.3g} {PHOTON + QUIET_STOP:.6g} 0 {QUIET_STEP:.3g}", "wrdata fall.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(text, name):
    """Node voltages printed between the markers of one mode"""
    match = re.search(rf"^operating point {name}\s*$(.*?)^end {name}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise JitterError(f"the static run printed no operating point in {name} mode")
    values = {}
    for line in match.group(1).splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        node, value = fields[0].strip(), spice.number(fields[1].strip())
        if value is None:
            raise JitterError(f"operating point {name}: unparsed line: {line.strip()}")
        # branch currents and Magic's internal net names (with a #) are left out of the node set
        if re.fullmatch(r"[A-Za-z_][\w.]*", node):
            values[node] = value
    if "anode" not in values:
        raise JitterError(f"the operating point in {name} mode holds no anode voltage")
    return values


def nodeset(values):
    entries = [f"v({node})={value:.9g}" for node, value in values.items()]
    return "".join(f".nodeset {' '.join(entries[index:index + 8])}\n" for index in range(0, len(entries), 8))


class Plan:
    """The event sets in the order the deck runs them, each with its mode, stop, noise step and noise start."""

    def __init__(self, events, fall, modes=MODES, timing_fall=0.0):
        tail_start = PHOTON + fall - TAIL_BEFORE
        stops = {"timing": PHOTON + max(WINDOW, STRETCH * timing_fall), "tot": PHOTON + WINDOW}
        self.sets = [{"name": name, "mode": MODES.index(name), "count": events, "stop": stops[name], "step": STEP, "noise": 0.0}
                     for name in modes]
        self.sets.append({"name": "tail", "mode": 1, "count": events, "stop": tail_start + TAIL_BEFORE + TAIL_AFTER,
                          "step": TAIL_STEP, "noise": tail_start})
        base = 0.0
        for entry in self.sets:
            entry["bases"] = []
            for _ in range(entry["count"]):
                entry["bases"].append(base)
                base += entry["stop"] + entry["step"]


def concatenate(plan, tables, groups, folder):
    """One filesource file a group: each event's segment shifted to its base time plus the set's noise start.

    The first sample of every segment is zeroed, so that each event's operating point sees the static offset alone.
    """
    for group in groups:
        rows = []
        for entry, events in zip(plan.sets, tables):
            if len(events) != entry["count"]:
                raise JitterError(f"{entry['name']}: {len(events)} noise tables for {entry['count']} events")
            for base, event in zip(entry["bases"], events):
                if group not in event:
                    raise JitterError(f"{entry['name']}: an event has no noise table for {group}")
                path, offset = event[group]["file"], event[group]["offset"]
                data = np.loadtxt(path, ndmin=2)
                if data.shape[1] != 2 or not np.all(np.isfinite(data)) or data[0, 0] != 0 or not math.isfinite(offset):
                    raise JitterError(f"{Path(path).name}: a noise table must hold finite time and value from time 0")
                data = data.copy()
                data[0, 1] = 0.0
                if entry["noise"] > 0:
                    rows.append(np.array([[base, 0.0]]))
                data[:, 0] += base + entry["noise"]
                rows.append(data)
        table = np.vstack(rows)
        if np.any(np.diff(table[:, 0]) <= 0):
            raise JitterError(f"the concatenated noise table of {group} does not rise in time")
        np.savetxt(Path(folder) / f"noise_{group}.txt", table, fmt="%.15e")


def event_deck(header, netlist_text, record, probes, vdd, temp, plan, tables, models, operating):
    """Every event of every set in one run, each from its own operating point with its static offsets"""
    lines = [f"jitter events of {record['cell']}", header, f".temp {temp}", netlist_text, source(record, vdd, 0),
             photon(record), nodeset(operating), ".control", "set num_threads=1", "set wr_singlescale"]
    for entry, events in zip(plan.sets, tables):
        lines.append(benches.set_code(mode=entry["mode"]))
        vectors = "v(out)" if entry["name"] == "tail" else f"v(out) {probes.vectors()}"
        for index, (base, event) in enumerate(zip(entry["bases"], events)):
            for group, model in models.items():
                lines += [f"altermod @{model}[timeoffset] = {-base:.15e}", f"altermod @{model}[amploffset] = {event[group]['offset']:.9e}"]
            lines += [f"tran {entry['step'] / 10:.3g} {entry['stop']:.6g} 0 {entry['step']:.3g}",
                      f"wrdata {entry['name']}_{index}.txt {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference(path, name, probes, half, trips, must_fall):
    """Noiseless event: its arrival, and the instant and slope where each node crosses its static trip level"""
    time, out, *columns = read_wave(path, 2 + probes.count)
    try:
        arrival, _, falling = pulse(time, out, half, PHOTON, must_fall)
    except JitterError as error:
        raise JitterError(f"noiseless event in {name} mode: {error}") from None
    result = {"arrival": arrival, "fall": falling[0] if falling else None}
    for key, signal, (level, sign) in zip(("decision", "first"), probes.split(columns), trips):
        oriented = sign * signal - level
        instant = crossing_before(time, oriented, arrival)
        result[key] = {"instant": instant, "slope": slope(time, oriented, instant), "level": level, "sign": sign}
    return result


def events(folder, name, count, probes, half, quiet, must_fall):
    """Arrival times at out and at each node's trip level, the node values at the noiseless instants, and the faults"""
    arrivals, extra, faults = [], 0, []
    sampled = {"decision": [], "first": []}
    crossed = {"decision": [], "first": []}
    for index in range(count):
        try:
            time, out, *columns = read_wave(Path(folder) / f"{name}_{index}.txt", 2 + probes.count)
            arrival, rising, _ = pulse(time, out, half, PHOTON, must_fall)
            values = {}
            for key, signal in zip(("decision", "first"), probes.split(columns)):
                oriented = quiet[key]["sign"] * signal - quiet[key]["level"]
                values[key] = (interpolate(time, oriented, quiet[key]["instant"]), crossing_before(time, oriented, arrival))
        except JitterError as error:
            faults.append(f"event {index}: {error}")
            continue
        arrivals.append(arrival)
        extra += len(rising) - 1
        for key, (value, instant) in values.items():
            sampled[key].append(value)
            crossed[key].append(instant)
    return np.array(arrivals), extra, sampled, crossed, faults


def figures(arrivals, sampled, crossed, quiet):
    result = {"jitter_ps": rms(arrivals) * 1e12}
    for key, prefix in (("decision", ""), ("first", "first_")):
        sigma = float(np.std(sampled[key]))
        rate = quiet[key]["slope"]
        result[f"{prefix}sigma_v_uv"] = sigma * 1e6
        result[f"{prefix}estimate_ps"] = sigma / rate * 1e12 if rate > 0 else math.nan
        result[f"{prefix}node_jitter_ps"] = rms(crossed[key]) * 1e12
    return result


def tail(folder, count, half):
    """Pulses beyond the first on the code-0 trailing edges, and the events that do not fire or do not fall"""
    extra, faults = 0, []
    for index in range(count):
        try:
            time, out = read_wave(Path(folder) / f"tail_{index}.txt", 2)
            _, rising, _ = pulse(time, out, half, PHOTON, must_fall=True)
        except JitterError as error:
            faults.append(f"event {index}: {error}")
            continue
        extra += len(rising) - 1
    return extra, faults


def slope_errors(mode, key, rate):
    """The sigma_v over slope estimate needs a node still rising at its trip level."""
    if rate > 0:
        return []
    return [f"{mode} mode: the {key} node's slope at its static trip level is {rate * 1e-6:.3g} mV/ns, not positive"]


def seed_of(seed, index):
    return int(np.random.SeedSequence([seed, index]).generate_state(1)[0])


def summary(name, faults, count):
    return f"{name}: {len(faults)} of {count} events failed, first {faults[0]}"


def measure(header, netlist_path, folder, vdd, temp, seed=SEED, count=EVENTS, root=Path(".")):
    """Run the static and event decks; returns (figures, errors), and an error list that is not empty fails the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist_path).read_text()
    match = re.search(r"^\.subckt\s+(channel_\w+)\s", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise JitterError(f"no channel subcircuit in {netlist_path}")
    record = netlist.read_record(Path(root) / "build" / "netlist" / f"{match.group(1)}.json")
    probes = Probes(record, netlist_text)
    half = vdd / 2
    started = clock.monotonic()
    result, errors, quiet = {}, [], {}

    # static trips, operating points and noiseless events
    text, _ = spice.run(static_deck(header, netlist_text, record, probes, vdd, temp), folder, name="static")
    points = {name: operating_point(text, name) for name in MODES}
    for name in MODES:
        if points[name].get("out", 0.0) > half:
            raise JitterError(f"out is high at the operating point in {name} mode")
    for name in MODES:
        time, anode, out, *columns = read_wave(folder / f"trip_{name}.txt", 3 + probes.count)
        level, trips = trip((time, anode, out, *probes.split(columns)), half)
        result[named("trip_mv", name)] = (level - points[name]["anode"]) * 1e3
        result[named("decision_trip_mv", name)] = trips[0][0] * 1e3
        try:
            quiet[name] = reference(folder / f"quiet_{name}.txt", name, probes, half, trips, must_fall=name == "timing")
        except JitterError as error:
            errors.append(f"{error}, so its {count} noisy events are not run")
            continue
        result[named("quiet_delay_ns", name)] = (quiet[name]["arrival"] - PHOTON) * 1e9
        for key, prefix in (("decision", ""), ("first", "first_")):
            rate = quiet[name][key]["slope"]
            result[named(f"{prefix}slope_mv_per_ns", name)] = rate * 1e-6
            errors += slope_errors(name, key, rate)
    time, out = read_wave(folder / "fall.txt", 2)
    try:
        arrival, _, falling = pulse(time, out, half, PHOTON, must_fall=True)
    except JitterError as error:
        raise JitterError(f"noiseless code-0 event in ToT mode: {error}") from None
    result["quiet_tot_ns"] = (falling[0] - arrival) * 1e9

    # noise tables and the event deck
    timing_fall = quiet["timing"]["fall"] - PHOTON if "timing" in quiet else 0.0
    plan = Plan(count, falling[0] - PHOTON, [name for name in MODES if name in quiet], timing_fall)
    if "timing" in quiet:
        result["timing_stop_ns"] = plan.sets[0]["stop"] * 1e9
    schematic = noise.schematic_text(record, root=root)
    analysed = noise.analyse(header, netlist_text, record, vdd, temp, folder / "density", MODES, schematic, root,
                             start=noise.OFFSET_START)
    analyses = [analysed[noise.mode_of(mode)] for mode in range(len(MODES))]
    densities = [analysis["densities"] for analysis in analyses]
    groups = sorted(density["group"] for density in densities[0])
    if groups != sorted(density["group"] for density in densities[1]):
        raise JitterError("the two modes give different noise groups")
    for name, listed in zip(MODES, densities):
        for density in listed:
            result[named(f"white_{density['group']}", name)] = density["white"]
    tables = [noise.tables(densities[entry["mode"]], seed_of(seed, SETS.index(entry["name"])),
                             entry["count"], entry["stop"] - entry["noise"], entry["step"], folder / f"tables_{entry['name']}")
              for entry in plan.sets]

    # the noise below each window's reach is one offset an event at the comparator's input, from the whole channel's
    # noise at the decision node; the servos would cancel a DC offset at their own nodes
    for entry, drawn in zip(plan.sets, tables):
        spread = noise.low_offset(analyses[entry["mode"]], entry["stop"] - entry["noise"])
        result[f"offset_{entry['name']}_uv"] = spread * 1e6
        draw = np.random.default_rng(seed_of(seed, len(SETS) + SETS.index(entry["name"])))
        for event in drawn:
            for group in event:
                event[group]["offset"] = 0.0
            event["comparator"]["offset"] = float(draw.normal(0.0, spread))
    concatenate(plan, tables, groups, folder)
    # insert() places each group's filesource with its model, named noise_<group>, at the top level
    inserted = noise.insert(netlist_text, record, {group: f'filesource file="noise_{group}.txt"' for group in groups}, schematic)
    models = {group: f"noise_{group}" for group in groups}
    events_started = clock.monotonic()
    # ToT mode's operating point is the node set: started from timing mode's, a few ToT-mode events at tt on the
    # schematic converged to a root with out high
    spice.run(event_deck(header, inserted, record, probes, vdd, temp, plan, tables, models, points["tot"]), folder, name="events")
    result["events_s"] = clock.monotonic() - events_started
    result["run_s"] = clock.monotonic() - started

    # statistics of each mode
    modes = {}
    for name in quiet:
        arrivals, extra, sampled, crossed, faults = events(folder, name, count, probes, half, quiet[name], must_fall=name == "timing")
        result[f"fired_{name}"] = len(arrivals)
        if faults:
            errors.append(summary(f"{name} mode", faults, count))
            continue
        if extra:
            errors.append(f"{name} mode: {extra} extra pulses in {count} events")
        np.savetxt(folder / f"arrivals_{name}.txt", arrivals - PHOTON, fmt="%.9e",
                   header=f"arrival at out after the photon (s), {name} mode, {count} events, seed {seed}")
        modes[name] = figures(arrivals, sampled, crossed, quiet[name])
        for key, value in modes[name].items():
            result[named(key, name)] = value
        modes[name]["slope_mv_per_ns"] = quiet[name]["decision"]["slope"] * 1e-6
    extra, faults = tail(folder, count, half)
    if faults:
        errors.append(summary("code-0 trailing edges", faults, count))
    else:
        result["extra_pulses_noise"] = extra
    if len(modes) == 2:
        value, mode = worse(modes["timing"]["jitter_ps"], modes["tot"]["jitter_ps"])
        result["jitter_ps"] = value
        for key in ("sigma_v_uv", "slope_mv_per_ns", "estimate_ps"):
            result[key] = modes[mode][key]
    return result, errors


# corners of the specification, for a run outside sign-off
CORNERS = {"tt": ("tt", 27, 1.2, "typical"), "slow_hot": ("ss", 85, 1.14, "high"), "fast_cold": ("ff", -40, 1.26, "low")}


def outside(argv):
    """python3 -m sanfrontsizer.measure.jitter CORNER NETLIST FOLDER [SEED]: the bench on a netlist at one corner."""
    if len(argv) not in (3, 4) or argv[0] not in CORNERS:
        raise JitterError(f"usage: python3 -m sanfrontsizer.measure.jitter {{{','.join(CORNERS)}}} NETLIST FOLDER [SEED]")
    process, temp, vdd, passives = CORNERS[argv[0]]
    if len(argv) == 4 and not argv[3].isdigit():
        raise JitterError(f"seed {argv[3]!r} is not a whole number")
    header = f".param vdd={vdd:g}\n{pdk.model_header(process, passives, passives)}"
    return measure(header, argv[1], argv[2], vdd, temp, seed=int(argv[3]) if len(argv) == 4 else SEED)


def report(result, errors):
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    for error in errors:
        print(f"jitter: {error}", file=sys.stderr)
    return 1 if errors else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        try:
            return report(*outside(argv))
        except (JitterError, noise.NoiseError, spice.SimulationError, SizingError, LayoutError, ValueError, pdk.PdkError) as error:
            print(f"jitter: {error}", file=sys.stderr)
            return 1
    try:
        settings = {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP")}
    except KeyError as error:
        print(f"jitter: environment variable {error} is not set", file=sys.stderr)
        return 1
    try:
        header = f'.include "{settings["HEADER"]}"'
        seed_text = os.environ.get("SIGNOFF_SEED", "").strip()
        if seed_text and not seed_text.isdigit():
            raise JitterError(f"SIGNOFF_SEED {seed_text!r} is not a whole number")
        result, errors = measure(header, settings["NETLIST"], settings["DIR"], float(settings["VDD"]), float(settings["TEMP"]),
                                 seed=int(seed_text) if seed_text else SEED)
    except (JitterError, noise.NoiseError, spice.SimulationError, SizingError, LayoutError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return report(result, errors)


if __name__ == "__main__":
    sys.exit(main())
