import math

from .. import spice
from .channel import VBL

INSTANCES = {
    "comparator": ["xcomp"],
    "servo": ["xinput.xservo", "xinput.xrservo"],
    "input_stage": ["xinput"],
    "bias": ["xbias"],
    "top": [""],
}
CORNERS = {"tt": ("tt", 27, 1.2), "slow_hot": ("ss", 85, 1.14), "fast_cold": ("ff", -40, 1.26)}
HEADROOM = 0.05
SATURATED = ("input pair", "preamplifier tail", "preamplifier diode", "preamplifier cross", "clamp follower", "replica follower", "servo", "ToT sink", "timing sink", "ibias diode", "tail reference", "ToT reference", "gain stage diode", "gain stage mirror")


def instances(channel):
    """Simulator paths of every sized transistor, with its sizing key."""
    found = []
    for key, device in channel.devices.items():
        block, name = key.split(".", 1)
        names = [name]
        if name == "pair":
            names = [f"XM{side}{unit + 1}" for side in "AB" for unit in range(channel.targets.pair_units)]
        elif block == "comparator" and name == "XT":
            names = [f"XT{unit + 1}" for unit in range(channel.targets.tail_units)]
        for prefix in INSTANCES[block]:
            for instance in names:
                path = ".".join(part for part in ("xdut", prefix, instance.lower()) if part)
                found.append((key, path, device))
    return found


def op_deck(channel, cell_netlist, cell, vdd, vbl_values, modes=(0, 1)):
    lines = [
        cell_netlist,
        f"Xdut anode out en en_tot vbl ibias vdd vss {cell}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vbl vbl 0 {VBL}",
        "Ib 0 ibias 10u",
        f"Ven en 0 {vdd}",
        "Vent en_tot 0 0",
        ".control",
    ]
    probes = instances(channel)
    for vbl in vbl_values:
        for mode in modes:
            tag = f"v{round(vbl * 1000)}m{mode}"
            lines += [f"alter Vbl dc = {vbl}", f"alter Vent dc = {vdd * mode}", "op", f"let supply = -i(Vdd)", f"echo point {tag} supply $&supply"]
            for _, path, device in probes:
                model = device.model
                inner = f"@m.{path}.m{model}"
                lines += [f"let q = {inner}[id]", f"let g = {inner}[gm]", f"let d = {inner}[vds]", f"let s = {inner}[vdsat]",
                          f"echo dev {tag} {path} $&q $&g $&d $&s"]
    lines += [".endc"]
    return "\n".join(lines)


def operating_points(channel, cell_netlist, cell, corner="tt", vbl_values=(VBL,), modes=(0, 1), folder="build/check"):
    process, temp, vdd = CORNERS[corner]
    deck = spice.deck(op_deck(channel, cell_netlist, cell, vdd, vbl_values, modes), process, temp)
    text, _ = spice.run(deck, f"{folder}/{corner}", name="op")
    return read_points(text, channel, vbl_values, modes)


def read_points(text, channel, vbl_values=(VBL,), modes=(0, 1)):
    """Operating points by (tag, path) and supplies by tag, each expected one present, once and finite."""
    tags = [f"v{round(vbl * 1000)}m{mode}" for vbl in vbl_values for mode in modes]
    paths = [path for _, path, _ in instances(channel)]
    points = {}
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
            if (fields[1], fields[2]) in points:
                raise spice.SimulationError(f"{fields[2]} came back twice at {fields[1]}")
            points[(fields[1], fields[2])] = dict(zip(("id", "gm", "vds", "vdsat"), (_finite(field, line) for field in fields[3:])))

    missing = [tag for tag in tags if tag not in supplies]
    missing += [f"{path} at {tag}" for tag in tags for path in paths if (tag, path) not in points]
    if missing:
        raise spice.SimulationError(f"operating points incomplete: {len(missing)} missing, first {missing[0]}")
    return points, supplies


def _finite(token, line):
    value = spice.number(token)
    if value is None:
        raise spice.SimulationError(f"{token!r} is not a finite number: {line}")
    return value


def headroom(channel, points, margin=HEADROOM):
    """Devices in a saturated role with less than margin between |VDS| and VDSAT, worst first."""
    short = []
    for key, path, device in instances(channel):
        if not any(role in device.note for role in SATURATED):
            continue
        for (tag, where), point in points.items():
            if where != path:
                continue
            if not all(math.isfinite(point[name]) for name in ("id", "vds", "vdsat")):
                raise spice.SimulationError(f"{path} at {tag}: non-finite operating point {point}")
            if abs(point["id"]) < 1e-9:
                continue
            spare = abs(point["vds"]) - abs(point["vdsat"])
            if spare < margin:
                short.append((spare, tag, path, key))
    return sorted(short)
