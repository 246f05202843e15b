import math

from .. import benches, spice

CORNERS = {"tt": ("tt", 27, 1.2), "slow_hot": ("ss", 85, 1.14), "fast_cold": ("ff", -40, 1.26)}
HEADROOM = 0.05
# predicted currents against the operating point at tt
ACCEPTANCE = 0.15
# (mode, ToT code, threshold code) with every DAC bit on, the threshold to either side
FULL_POSITIVE = (0, 31, 31)
FULL_NEGATIVE = (0, 31, -31)
# a device below this current is off at that point and needs no margin
MINIMUM_CURRENT = 1e-8
MOS = ("nfet", "pfet")


def instances(record):
    """Simulator paths of every sized transistor, with its sizing key and its record entry."""
    found = []
    for key, device in sorted(record["devices"].items()):
        if not any(kind in device["model"] for kind in MOS):
            continue
        for path in device["instances"]:
            found.append((key, f"xdut.{path}", device))
    return found


def tag(vbl, mode, tot=0, thr=0):
    return f"v{round(vbl * 1000)}m{mode}t{tot}h{thr}"


def op_deck(record, cell_netlist, points):
    """One op at each (vbl, mode, ToT code, threshold code) point, with every transistor's figures echoed."""
    lines = [cell_netlist, benches.preamble(record), ".control"]
    probes = instances(record)
    for vbl, mode, tot, thr in points:
        lines += [f"alter Vbl dc = {vbl}", benches.set_code(tot=tot, thr=thr, mode=mode), "op", "let supply = -i(Vdd)",
                  f"echo point {tag(vbl, mode, tot, thr)} supply $&supply"]
        for _, path, device in probes:
            inner = f"@m.{path}.m{device['model']}"
            lines += [f"let q = {inner}[id]", f"let g = {inner}[gm]", f"let d = {inner}[vds]", f"let s = {inner}[vdsat]",
                      f"echo dev {tag(vbl, mode, tot, thr)} {path} $&q $&g $&d $&s"]
    lines += [".endc"]
    return "\n".join(lines)


def grid(vbl_values, modes=(0, 1), codes=((0, 0),)):
    return [(vbl, mode, tot, thr) for vbl in vbl_values for mode in modes for tot, thr in codes]


def operating_points(record, cell_netlist, corner="tt", points=None, folder="build/check"):
    process, temp, vdd = CORNERS[corner]
    points = points or grid((record["vbl"],))
    deck = spice.deck(op_deck(record, cell_netlist, points).replace("{vdd}", f"{vdd:g}"), process, temp)
    text, _ = spice.run(deck, f"{folder}/{corner}", name="op")
    return read_points(text, record, points)


def read_points(text, record, points):
    """Operating points by (tag, path) and supplies by tag, each expected one present, once and finite."""
    tags = [tag(*point) for point in points]
    paths = [path for _, path, _ in instances(record)]
    found = {}
    supplies = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            if len(fields) != 4 or fields[1] not in tags or fields[2] != "supply":
                raise spice.SimulationError(f"unparsed operating point line: {line}")
            if fields[1] in supplies:
                raise spice.SimulationError(f"point {fields[1]} came back twice")
            supplies[fields[1]] = _finite(fields[3], line)
        elif fields[:1] == ["dev"]:
            if len(fields) != 7 or fields[1] not in tags or fields[2] not in paths:
                raise spice.SimulationError(f"unparsed operating point line: {line}")
            if (fields[1], fields[2]) in found:
                raise spice.SimulationError(f"{fields[2]} came back twice at {fields[1]}")
            found[(fields[1], fields[2])] = dict(zip(("id", "gm", "vds", "vdsat"), (_finite(field, line) for field in fields[3:])))

    missing = [name for name in tags if name not in supplies]
    missing += [f"{path} at {name}" for name in tags for path in paths if (name, path) not in found]
    if missing:
        raise spice.SimulationError(f"operating points incomplete: {len(missing)} missing, first {missing[0]}")
    return found, supplies


def _finite(token, line):
    value = spice.number(token)
    if value is None:
        raise spice.SimulationError(f"{token!r} is not a finite number: {line}")
    return value


def headroom(record, points, margin=HEADROOM):
    """Devices in a saturated role with less than margin between |VDS| and VDSAT, worst first."""
    short = []
    for key, path, device in instances(record):
        if device["role"] != "saturated":
            continue
        for (name, where), point in points.items():
            if where != path:
                continue
            if not all(math.isfinite(point[field]) for field in ("id", "vds", "vdsat")):
                raise spice.SimulationError(f"{path} at {name}: non-finite operating point {point}")
            if abs(point["id"]) < MINIMUM_CURRENT:
                continue
            spare = abs(point["vds"]) - abs(point["vdsat"])
            if spare < margin:
                short.append((spare, name, path, key))
    return sorted(short)


def current_point(key, vbl):
    """(vbl, mode, ToT code, threshold code) at which a device's recorded current flows.

    The DAC units carry theirs at full scale, the blanking timer's charge while out is held high by the lowest
    threshold, and the comparator, sized at balance, at threshold code 0. Every other device is at rest in timing
    mode at threshold code +1.
    """
    if key.startswith(("tot_dac.XU", "threshold_dac.XP")):
        return vbl, *FULL_POSITIVE
    if key.startswith("threshold_dac.XN") or key == "tot_logic.XQC":
        return vbl, *FULL_NEGATIVE
    if key.startswith("comparator."):
        return vbl, 0, 0, 0
    return vbl, 0, 0, 1


def current_points(record):
    return sorted({current_point(key, record["vbl"]) for key, _, device in instances(record) if device["current"] > 0})


def recorded_currents(record, points):
    """(error, key, path, point, recorded, simulated) of every transistor with a recorded current, largest error first"""
    rows = []
    for key, path, device in instances(record):
        if device["current"] <= 0:
            continue
        name = tag(*current_point(key, record["vbl"]))
        if (name, path) not in points:
            raise spice.SimulationError(f"no operating point of {path} at {name}")
        simulated = abs(points[(name, path)]["id"])
        rows.append((simulated / device["current"] - 1, key, path, name, device["current"], simulated))
    return sorted(rows, key=lambda row: (-abs(row[0]), row[2]))


def current_misses(rows, acceptance=ACCEPTANCE):
    return [row for row in rows if abs(row[0]) > acceptance]


def currents_at(record, cell_netlist, corner="tt", folder="build/check"):
    points = current_points(record)
    found, _ = operating_points(record, cell_netlist, corner, points, folder)
    return recorded_currents(record, found)


def dac_currents(record, cell_netlist, corner="tt", folder="build/check"):
    """I0, the ToT step and the threshold steps of both signs, from the operating point with every bit on.

    Timing mode, where the ToT sink runs into the supply whatever the comparator decides.
    """
    points = [(record["vbl"], *FULL_POSITIVE), (record["vbl"], *FULL_NEGATIVE)]
    found, _ = operating_points(record, cell_netlist, corner, points, folder)
    positive, negative = tag(*points[0]), tag(*points[1])

    def current(key, where):
        return sum(abs(found[(where, f"xdut.{path}")]["id"]) for path in record["devices"][key]["instances"])

    return {
        "i0": current("tot_dac.XI0", positive),
        "istep": current("tot_dac.XU4", positive) / 16,
        "reference": current("bias.XB6", positive),
        "threshold_positive": current("threshold_dac.XP4", positive) / 16,
        "threshold_negative": current("threshold_dac.XN4", negative) / 16,
    }
