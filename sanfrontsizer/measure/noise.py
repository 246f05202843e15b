import fnmatch
import math
import os
import re
import sys
from pathlib import Path

import numpy

from .. import benches, netlist, spice
from ..layout.netlist import MOS_MODELS, LayoutError, read_netlist
from ..sizing import SizingError
from . import headroom
from .headroom import net

GROUPS = ("anode", "reference", "anode_servo", "replica_servo", "comparator")
OUTPUTS = ("anode", "reference", "first_stage", "decision")
MODES = {"timing": 0, "tot": 1}
THRESHOLD_CODE = 1
START = 1e5
STOP = 1e10
PER_DECADE = 10
AGREEMENT = 0.01
GROUND = "vss"
THRESHOLD_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
# the kit's resistor is a subcircuit whose head resistor carries the device current
HEAD_RESISTOR = "x0.rend1"
LINEAR_RESISTOR = "sfs_noise_resistor"
# lowest frequency of the static offset that tables() draws for each event
OFFSET_START = 1e3
# static check: (period, step, settle, lowest bin, highest bin) of each run; the first period sets the lowest bin
# at START, and the comparator's noise at the first stage reaches past 1 GHz, which the fine run holds
SPLIT = 1e8
STATIC_RUNS = ((1e-5, 1e-9, 5e-7, 0.0, SPLIT), (1e-7, 5e-11, 2e-8, SPLIT, math.inf))

# each group's source: a current into a record node, or a voltage in series with the gates of the
# devices that match an instance pattern; the last entry is the output its density is referred at
INJECTION = {
    "anode": ("current", "anode", "anode"),
    "reference": ("current", "reference", "reference"),
    "anode_servo": ("gate", "xinput.xservo.xp1", "anode"),
    "replica_servo": ("gate", "xinput.xrservo.xp1", "reference"),
    "comparator": ("gate", "xcomp.xma*", "first_stage"),
}
SOURCE_MODEL = ("amploffset=[0]", "amplscale=[1]", "timeoffset=0", "timescale=1", "timerelative=false", "amplstep=false")


class NoiseError(RuntimeError):
    pass


def mode_of(mode):
    if mode in MODES:
        return mode
    for name, level in MODES.items():
        if mode == level:
            return name
    raise NoiseError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")


# netlist text

def logical(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuits(lines):
    """Each .subckt by lower-case name: its ports and the indices of its first and last line."""
    found = {}
    current = None
    for index, line in enumerate(lines):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            current = {"name": fields[1].lower(), "ports": [field.lower() for field in fields[2:] if "=" not in field], "start": index}
        elif keyword == ".ends" and current is not None:
            current["end"] = index
            found[current["name"]] = current
            current = None
    return found


def instance_fields(line):
    """Name, nodes and target of an X line; parameters are dropped."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[0].lower(), [field.lower() for field in fields[1:-1]], fields[-1].lower()


def body(lines, circuit):
    return [index for index in range(circuit["start"] + 1, circuit["end"]) if lines[index].strip() and not lines[index].lstrip().startswith(("*", "."))]


def is_flat(lines, circuits, cell):
    inner = set(circuits) - {cell}
    for index in body(lines, circuits[cell]):
        fields = lines[index].split()
        if fields[0][:1].lower() == "x" and instance_fields(lines[index])[2] in inner:
            return False
    return True


def cell_of(lines, record):
    circuits = subcircuits(lines)
    cell = record["cell"].lower()
    if cell not in circuits:
        raise NoiseError(f"no .subckt {record['cell']} in the netlist")
    return circuits, cell


def uses(lines, circuits, cell):
    """How many times each subcircuit is instantiated below the cell, counted through the hierarchy."""
    counts = {cell: 1}

    def visit(name, depth):
        if depth > 20:
            raise NoiseError(f"subcircuit nesting too deep at {name}")
        for index in body(lines, circuits[name]):
            if lines[index].split()[0][:1].lower() != "x":
                continue
            target = instance_fields(lines[index])[2]
            if target in circuits:
                counts[target] = counts.get(target, 0) + 1
                visit(target, depth + 1)

    visit(cell, 0)
    return counts


# extracted devices by signature

def signature(model, length, terminals):
    if model in MOS_MODELS:
        return headroom.signature(model, length, *terminals[:3])
    return (model, round(length, 3), None, frozenset(terminals[:2]))


def schematic_paths(schematic, cell):
    """Schematic instance paths of every transistor and resistor by signature, nets named as Magic flattens them."""
    try:
        circuit = read_netlist(schematic, cell)
    except LayoutError as error:
        raise NoiseError(f"schematic netlist: {error}") from None
    table = {}
    for name, device in circuit.devices.items():
        if device.kind == "cap":
            continue
        nets = [value.replace("/", "_") for value in device.nets.values()]
        table.setdefault(signature(device.model, device.l, nets), []).append(name.replace("/", "."))
    return table


def flat_devices(lines, circuit):
    """Transistors and resistors of a flat netlist: name, line index, model, length and nets without piece suffixes."""
    found = []
    for index in body(lines, circuit):
        fields = lines[index].split()
        if not fields[0][:1].lower() == "x":
            continue
        positional = [field for field in fields if "=" not in field]
        model = positional[-1].lower()
        if model in MOS_MODELS:
            count = 4
        elif model.startswith("sky130_fd_pr__res_"):
            count = 3
        else:
            continue
        length = re.search(r"\bl\s*=\s*([\d.eE+-]+)", lines[index], re.IGNORECASE)
        if not length or len(positional) != count + 2:
            raise NoiseError(f"cannot read the device line: {lines[index]}")
        found.append({"name": fields[0].lower(), "index": index, "model": model, "l": float(length.group(1)),
                      "nets": [net(field) for field in positional[1:count + 1]], "gate": positional[2]})
    return found


def mapping(lines, circuit, schematic, cell):
    """Each extracted device's schematic instance paths; a device that matches none fails."""
    table = schematic_paths(schematic, cell)
    found = {}
    for device in flat_devices(lines, circuit):
        key = signature(device["model"], device["l"], device["nets"])
        # a layout dummy has every terminal on one rail, so it has no schematic device and adds no noise
        if device["model"] in MOS_MODELS and len(set(device["nets"])) == 1:
            found[device["name"]] = {**device, "paths": [], "dummy": True}
            continue
        if key not in table:
            raise NoiseError(f"extracted device {device['name']} ({device['model']}, L {device['l']:g}, nets {' '.join(device['nets'])}) "
                             f"matches no schematic device")
        found[device["name"]] = {**device, "paths": table[key]}
    return found


def group_of(path, record):
    """Noise group of a schematic instance path (dotted, below the cell)."""
    for group, prefixes in record["noise_groups"].items():
        if any(path.startswith(prefix.lower()) for prefix in prefixes):
            return group
    return "anode"


def schematic_text(record, schematic=None, root=Path(".")):
    if schematic is not None:
        return schematic
    path = Path(root) / "build" / "netlist" / f"{record['cell']}.spice"
    if not path.is_file():
        raise NoiseError(f"no schematic netlist at {path}")
    return path.read_text()


# sources

def source_lines(group, kind, plus, minus, value):
    """The source element, and for a filesource its model, which goes at the top level."""
    text = value.strip()
    if text.lower().startswith("filesource"):
        given = text[len("filesource"):].strip()
        if "file=" not in given.replace(" ", ""):
            raise NoiseError(f"{group}: a filesource value needs file=")
        keys = {item.split("=", 1)[0] for item in re.findall(r"(\w+)\s*=", given)}
        defaults = [item for item in SOURCE_MODEL if item.split("=", 1)[0] not in keys]
        port = "%vd" if kind == "gate" else "%id"
        return f"Anoise_{group} {port}([{plus} {minus}]) noise_{group}", f".model noise_{group} filesource ({given} {' '.join(defaults)})"
    letter = "V" if kind == "gate" else "I"
    return f"{letter}noise_{group} {plus} {minus} {text}", None


def node_path(record, key):
    nodes = record["nodes"]
    if key not in nodes:
        raise NoiseError(f"the sizing record names no node {key!r}")
    return nodes[key]


def place(netlist_text, record, values, schematic=None):
    """The netlist with one source for each group in values, and where each source's element sits.

    Sources go inside the cell's subcircuits: a current into the anode or the reference node, or a voltage
    in series with the gates of the matching devices. A value is a source value ("dc 0 ac 1", "0") or
    "filesource file=... [amploffset=[...]]", which places an XSPICE filesource with its model at the top.
    """
    unknown = set(values) - set(GROUPS)
    if unknown:
        raise NoiseError(f"no noise group {', '.join(sorted(unknown))}")
    lines = logical(netlist_text)
    circuits, cell = cell_of(lines, record)
    flat = is_flat(lines, circuits, cell)
    devices = mapping(lines, circuits[cell], schematic_text(record, schematic), record["cell"]) if flat else None
    added = {}
    renamed = {}
    models = []
    where = {}

    for group in GROUPS:
        if group not in values:
            continue
        kind, target, _ = INJECTION[group]
        if kind == "current":
            node = node_path(record, target)
            if not isinstance(node, str):
                raise NoiseError(f"node {target} is not a single net")
            if "." in node and not flat:
                raise NoiseError(f"a current source below the cell's own level ({node}) is not supported")
            element, model = source_lines(group, kind, GROUND, node.replace(".", "_"), values[group])
            added.setdefault(circuits[cell]["end"], []).append(element)
            where[group] = ""
        elif flat:
            element, model, chosen = flat_gate(lines, devices, group, target, values[group])
            renamed.update(chosen)
            added.setdefault(circuits[cell]["end"], []).append(element)
            where[group] = ""
        else:
            element, model, index, chosen, prefix = hierarchical_gate(lines, circuits, cell, group, target, values[group])
            renamed.update(chosen)
            added.setdefault(index, []).append(element)
            where[group] = prefix
        if model:
            models.append(model)

    for index, line in renamed.items():
        lines[index] = line
    text = []
    for index, line in enumerate(lines):
        text += added.get(index, [])
        text.append(line)
    return "\n".join(models + text) + "\n", where


def insert(netlist_text, record, values, schematic=None):
    """The netlist with the sources of the groups in values, placed as place() does."""
    return place(netlist_text, record, values, schematic)[0]


def flat_gate(lines, devices, group, pattern, value):
    chosen = []
    for device in devices.values():
        hits = [fnmatch.fnmatchcase(path, pattern) for path in device["paths"]]
        if any(hits) and not all(hits):
            raise NoiseError(f"{group}: extracted device {device['name']} stands for {', '.join(device['paths'])}, "
                             f"of which only some match {pattern}")
        if hits and all(hits) and device["model"] in MOS_MODELS:
            chosen.append(device)
    if not chosen:
        raise NoiseError(f"{group}: no extracted transistor matches {pattern}")
    gates = {device["gate"] for device in chosen}
    if len(gates) != 1:
        raise NoiseError(f"{group}: the devices that match {pattern} have gates on {', '.join(sorted(gates))}")
    gate = gates.pop()
    inner = f"{net(gate)}_noise_{group}"
    changed = {}
    for device in chosen:
        fields = lines[device["index"]].split()
        fields[2] = inner
        changed[device["index"]] = " ".join(fields)
    element, model = source_lines(group, "gate", inner, gate, value)
    return element, model, changed


def hierarchical_gate(lines, circuits, cell, group, pattern, value):
    """Source in series with the matching gates of a hierarchical netlist.

    Where the matching devices sit in a subcircuit that is instantiated more than once, their gate net must be a
    port of it that reaches no other device, and the connection is broken in the instantiating line instead.
    """
    chain = pattern.split(".")
    counts = uses(lines, circuits, cell)
    parent, line_index, current = None, None, cell
    for name in chain[:-1]:
        found = [index for index in body(lines, circuits[current])
                 if lines[index].split()[0][:1].lower() == "x" and instance_fields(lines[index])[0] == name]
        if len(found) != 1:
            raise NoiseError(f"{group}: no single instance {name} in {current}")
        target = instance_fields(lines[found[0]])[2]
        if target not in circuits:
            raise NoiseError(f"{group}: {name} in {current} is not a subcircuit")
        parent, line_index, current = current, found[0], target
    definition = circuits[current]
    chosen = []
    others = []
    for index in body(lines, definition):
        name, nodes, target = instance_fields(lines[index])
        if fnmatch.fnmatchcase(name, chain[-1]) and target in MOS_MODELS:
            chosen.append((index, nodes))
        else:
            others.append(nodes)
    if not chosen:
        raise NoiseError(f"{group}: no transistor matches {pattern}")
    gates = {nodes[1] for _, nodes in chosen}
    if len(gates) != 1:
        raise NoiseError(f"{group}: the devices that match {pattern} have gates on {', '.join(sorted(gates))}")
    gate = gates.pop()
    prefix = ".".join(chain[:-1])

    if counts.get(current, 0) == 1:
        inner = f"{gate}_noise_{group}"
        changed = {}
        for index, _ in chosen:
            fields = lines[index].split()
            fields[2] = inner
            changed[index] = " ".join(fields)
        element, model = source_lines(group, "gate", inner, gate, value)
        return element, model, definition["end"], changed, prefix

    used_elsewhere = any(gate in nodes for nodes in others) or any(gate in nodes[:1] + nodes[2:] for _, nodes in chosen)
    if gate not in definition["ports"] or used_elsewhere or parent is None or counts.get(parent, 0) != 1:
        raise NoiseError(f"{group}: {current} is instantiated {counts.get(current, 0)} times and its gate net {gate} "
                         f"is not a port that only the matching devices use, so the source cannot be placed")
    fields = lines[line_index].split()
    position = definition["ports"].index(gate) + 1
    outer = fields[position]
    inner = f"{outer}_noise_{group}"
    fields[position] = inner
    element, model = source_lines(group, "gate", inner, outer, value)
    return element, model, circuits[parent]["end"], {line_index: " ".join(fields)}, ".".join(chain[:-2])


# threshold resistor

def threshold_resistor(lines, circuits, cell, record, devices):
    """The threshold resistor's line, its simulator path below the cell and the probes of its two nets."""
    reference = node_path(record, "reference")
    if devices is not None:
        found = [device for device in devices.values()
                 if device["model"] == THRESHOLD_MODEL and reference.replace(".", "_") in device["nets"][:2]]
        if len(found) != 1:
            raise NoiseError(f"{len(found)} {THRESHOLD_MODEL} devices on {reference} in the extracted netlist, expected one")
        device = found[0]
        return {"index": device["index"], "path": device["name"], "nets": [probe(record, name, True) for name in device["nets"][:2]],
                "schematic": device["paths"]}
    counts = uses(lines, circuits, cell)
    hits = []
    for name, circuit in circuits.items():
        for index in body(lines, circuit):
            instance, nodes, target = instance_fields(lines[index])
            if target == THRESHOLD_MODEL:
                hits.append((name, index, instance, nodes))
    paths = {}
    for name in circuits:
        paths[name] = instance_paths(lines, circuits, cell, name)
    found = []
    for name, index, instance, nodes in hits:
        if counts.get(name, 0) != 1:
            continue
        prefix = paths[name][0]
        local = {port: outer for port, outer in zip(circuits[name]["ports"], port_nets(lines, circuits, cell, name))}
        nets = [local.get(node, f"{prefix}{node}" if prefix else node) for node in nodes[:2]]
        if reference in nets:
            found.append({"index": index, "path": f"{prefix}{instance}", "nets": [probe(record, item, False) for item in nets],
                          "schematic": [f"{prefix}{instance}"]})
    if len(found) != 1:
        raise NoiseError(f"{len(found)} {THRESHOLD_MODEL} devices on {reference} in the schematic netlist, expected one")
    return found[0]


def instance_paths(lines, circuits, cell, name):
    """Dotted instance prefixes (ending in a dot, empty for the cell) at which a subcircuit is instantiated."""
    if name == cell:
        return [""]
    found = []
    for parent, circuit in circuits.items():
        for index in body(lines, circuit):
            if lines[index].split()[0][:1].lower() != "x":
                continue
            instance, _, target = instance_fields(lines[index])
            if target == name and parent != name:
                found += [f"{prefix}{instance}." for prefix in instance_paths(lines, circuits, cell, parent)]
    return found


def port_nets(lines, circuits, cell, name):
    """The dotted nets on a once-used subcircuit's ports, as seen from the cell."""
    if name == cell:
        return circuits[cell]["ports"]
    for parent, circuit in circuits.items():
        for index in body(lines, circuit):
            if lines[index].split()[0][:1].lower() != "x":
                continue
            instance, nodes, target = instance_fields(lines[index])
            if target == name:
                outer = dict(zip(circuits[parent]["ports"], port_nets(lines, circuits, cell, parent)))
                prefix = instance_paths(lines, circuits, cell, parent)[0]
                return [outer.get(node, f"{prefix}{node}") for node in nodes]
    raise NoiseError(f"{name} is not instantiated")


def probe(record, name, flat):
    """Simulator name of a net given as a dotted path below the cell."""
    if name in record["ports"]:
        return name
    return "xdut." + (name.replace(".", "_") if flat else name)


def output_probe(record, output, flat):
    node = node_path(record, output)
    if isinstance(node, str):
        return f"v({probe(record, node, flat)})"
    if len(node) != 2:
        raise NoiseError(f"node {output} is neither a net nor a pair of nets")
    return f"v({probe(record, node[0], flat)}, {probe(record, node[1], flat)})"


def linear_resistor(lines, resistor):
    fields = [field for field in lines[resistor["index"]].split() if "=" not in field]
    return fields[:-1] + [LINEAR_RESISTOR]


# decks

def testbench(record, mode):
    sipm = netlist.environment().get_template("benches/sipm.inc.j2").render(record=record)
    return "\n".join([benches.preamble(record, mode=MODES[mode], thr=THRESHOLD_CODE), sipm,
                      "Vtrig trig 0 0", "Xsipm anode trig cathode sfs_sipm n=1",
                      "Vnoise_input noise_input 0 dc 0 ac 1"])


def resistance_deck(header, text, record, vdd, temp, resistor, modes):
    current = f"@r.xdut.{resistor['path']}.{HEAD_RESISTOR}[i]"
    lines = [f"threshold resistor of {record['cell']}", header, f".temp {temp}", text,
             testbench(record, modes[0]).replace("{vdd}", f"{vdd:g}"), ".control"]
    for mode in modes:
        lines += [benches.set_code(mode=MODES[mode]), "op",
                  f"let resistance = (v({resistor['nets'][0]}) - v({resistor['nets'][1]})) / {current}",
                  f"echo resistance {mode} $&resistance", "let level = v(out)", f"echo output {mode} $&level"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def outputs(record):
    """Distinct outputs by their nets, each with the names that share it."""
    found = {}
    for output in OUTPUTS:
        node = node_path(record, output)
        key = node if isinstance(node, str) else tuple(node)
        found.setdefault(key, []).append(output)
    return list(found.values())


def noise_deck(header, text, record, vdd, temp, resistor, where, resistances, modes, flat, start=START):
    shared = outputs(record)
    lines = [f"noise of {record['cell']} by group", header, f".temp {temp}",
             f".subckt {LINEAR_RESISTOR} r0 r1 sub", "R0 r0 r1 1e4", ".ends", text,
             testbench(record, modes[0]).replace("{vdd}", f"{vdd:g}"), ".control", "set filetype=ascii"]
    probes = " ".join(sorted({probe(record, net_name, flat) for names in shared for net_name in nets(record, names[0])}))
    # every plot is destroyed once written, so that each noise analysis leaves its spectra in noise1
    for mode in modes:
        lines += [benches.set_code(mode=MODES[mode]), f"alter @r.xdut.{resistor['path']}.r0[resistance] = {resistances[mode]:.6g}"]
        for names in shared:
            lines += [f"noise {output_probe(record, names[0], flat)} Vnoise_input dec {PER_DECADE} {start:g} {STOP:g} 1",
                      f"echo total {mode} {names[0]} $&onoise_total", "setplot noise1",
                      f"write {mode}_{names[0]}.raw", "destroy all"]
        for group in GROUPS:
            element = f"{'v' if INJECTION[group][0] == 'gate' else 'i'}.xdut.{where[group] + '.' if where[group] else ''}"
            element += f"{'v' if INJECTION[group][0] == 'gate' else 'i'}noise_{group}"
            lines += [f"alter @{element}[acmag] = 1", f"ac dec {PER_DECADE} {start:g} {STOP:g}",
                      f"write {mode}_gain_{group}.raw {probes}", "destroy all", f"alter @{element}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def nets(record, output):
    node = node_path(record, output)
    return [node] if isinstance(node, str) else list(node)


# results

def read_raw(path):
    """Vector names and values of an ascii raw file with one plot; complex values come back complex."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no raw file {path}")
    lines = [line.rstrip() for line in path.read_text().splitlines()]
    header = {}
    for line in lines:
        if line.startswith(("Variables:", "Values:")):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        end = [index for index, line in enumerate(lines) if line.strip() == "Values:"][0]
    except (KeyError, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ascii raw file") from None
    complex_values = "complex" in header.get("Flags", "")
    names = [lines[start + 1 + number].split("\t")[2] if len(lines[start + 1 + number].split("\t")) > 2 else None for number in range(count)]
    if None in names:
        raise NoiseError(f"{path}: unreadable variable list")
    tokens = [line.split() for line in lines[end + 1:] if line.strip()]
    if len(tokens) != count * points:
        raise NoiseError(f"{path}: {len(tokens)} values for {count} vectors of {points} points")
    data = numpy.zeros((points, count), dtype=complex if complex_values else float)
    for number, fields in enumerate(tokens):
        point, column = divmod(number, count)
        text = fields[-1]
        try:
            value = complex(*(float(part) for part in text.split(","))) if complex_values else float(text)
        except (TypeError, ValueError):
            raise NoiseError(f"{path}: unparsed value {text!r} of {names[column]}") from None
        if not numpy.isfinite(value):
            raise NoiseError(f"{path}: {names[column]} is not finite at point {point}")
        data[point, column] = value
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def integrate(frequency, power):
    """Integral of a power spectral density that follows a power law between its points, as ngspice integrates it."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.size < 2:
        raise NoiseError("a spectrum needs as many densities as frequencies, and two at least")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(power))):
        raise NoiseError("a spectrum holds a value that is not finite")
    if numpy.any(power < 0) or numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("a spectrum needs rising positive frequencies and no negative density")
    total = 0.0
    for low, high, first, second in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if first == 0 or second == 0:
            total += (first + second) / 2 * (high - low)
            continue
        slope = math.log(second / first) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += first * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
    return total


def device_vectors(vectors):
    """Per-device spectra of a noise1 plot: a vector that extends another's name by a component is left out."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = []
    for name in names:
        parts = [name[:index] for index, character in enumerate(name) if character in "._"]
        if not any(part in known for part in parts):
            totals.append(name)
    return totals


def device_path(vector):
    """Instance path of a noise vector below the testbench, with the element letter dropped."""
    match = re.fullmatch(r"onoise[._][a-z]\.(.+)|onoise_([^.]+)", vector)
    if not match:
        raise NoiseError(f"unexpected noise vector {vector}")
    return match.group(1) or match.group(2)


def groups_of(vectors, record, devices):
    """Each device vector's group; devices is the extracted netlist's mapping, or None for the schematic."""
    found = {}
    for vector in device_vectors(vectors):
        path = device_path(vector)
        if not path.startswith("xdut."):
            found[vector] = "anode"
            continue
        path = path[len("xdut."):]
        if devices is None:
            found[vector] = group_of(path, record)
            continue
        name = path.split(".", 1)[0]
        if name not in devices:
            raise NoiseError(f"noise vector {vector}: {name} is not a device of the extracted netlist")
        paths = devices[name]["paths"]
        kinds = {group_of(item, record) for item in paths} or {"anode"}
        if len(kinds) != 1:
            raise NoiseError(f"extracted device {name} stands for {', '.join(paths)}, which lie in the groups {', '.join(sorted(kinds))}")
        found[vector] = kinds.pop()
    return found


def split(vectors, record, devices, total, where):
    """Integrated power of each group at one output; the sum must agree with ngspice's own total."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{where}: the noise plot has no frequency or onoise_spectrum")
    frequency = vectors["frequency"].real
    grouping = groups_of(vectors, record, devices)
    if not grouping:
        raise NoiseError(f"{where}: no device noise vector")
    powers = {group: 0.0 for group in GROUPS}
    spectra = {group: numpy.zeros_like(frequency) for group in GROUPS}
    for vector, group in grouping.items():
        power = vectors[vector].real ** 2
        spectra[group] += power
        powers[group] += integrate(frequency, power)
    summed = sum(powers.values())
    if not total > 0 or abs(math.sqrt(summed) / total - 1) > AGREEMENT:
        raise NoiseError(f"{where}: the groups add up to {math.sqrt(summed) * 1e6:.2f} uV, ngspice's total is {total * 1e6:.2f} uV")
    return frequency, powers, spectra


def fit(frequency, power, gain):
    """White and 1/f densities through the gain that fit a group's output power between each pair of frequencies,
    each interval's error taken relative to its power.

    The fit holds the group's total output power exactly; a negative coefficient is set to zero.
    """
    gain = numpy.asarray(gain, dtype=float)
    if numpy.any(gain <= 0):
        raise NoiseError("a referral gain is zero")
    intervals = range(len(frequency) - 1)
    white = numpy.array([integrate(frequency[i:i + 2], gain[i:i + 2]) for i in intervals])
    flicker = numpy.array([integrate(frequency[i:i + 2], gain[i:i + 2] / frequency[i:i + 2]) for i in intervals])
    measured = numpy.array([integrate(frequency[i:i + 2], power[i:i + 2]) for i in intervals])
    total = measured.sum()
    if not total > 0:
        raise NoiseError("a group has no noise at its output")
    weight = 1 / numpy.maximum(measured, 1e-9 * total)
    matrix = numpy.array([[numpy.sum(weight * white * white), numpy.sum(weight * white * flicker), white.sum()],
                          [numpy.sum(weight * white * flicker), numpy.sum(weight * flicker * flicker), flicker.sum()],
                          [white.sum(), flicker.sum(), 0.0]])
    vector = numpy.array([numpy.sum(weight * white * measured), numpy.sum(weight * flicker * measured), total])
    density, coefficient, _ = numpy.linalg.solve(matrix, vector)
    if density < 0:
        density, coefficient = 0.0, total / flicker.sum()
    elif coefficient < 0:
        density, coefficient = total / white.sum(), 0.0
    return float(density), float(coefficient)


def read_totals(text, modes, record):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["total"]:
            if len(fields) != 4:
                raise NoiseError(f"unparsed line: {line}")
            value = spice.number(fields[3])
            if value is None:
                raise NoiseError(f"not a finite total: {line}")
            found[(fields[1], fields[2])] = value
    for mode in modes:
        for names in outputs(record):
            if (mode, names[0]) not in found:
                raise NoiseError(f"ngspice printed no total for {names[0]} in {mode} mode")
    return found


def read_resistances(text, modes, vdd):
    found = {}
    rest = set()
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["resistance"]:
            value = spice.number(fields[2]) if len(fields) == 3 else None
            if value is None or value <= 0:
                raise NoiseError(f"unparsed resistance: {line}")
            found[fields[1]] = value
        elif fields[:1] == ["output"]:
            value = spice.number(fields[2]) if len(fields) == 3 else None
            if value is None:
                raise NoiseError(f"unparsed output level: {line}")
            if value > vdd / 2:
                raise NoiseError(f"out is high ({value:.3f} V) at rest in {fields[1]} mode, so the channel is not at rest")
            rest.add(fields[1])
    missing = [mode for mode in modes if mode not in found or mode not in rest]
    if missing:
        raise NoiseError(f"no threshold resistance or output level in {', '.join(missing)} mode")
    return found


def analyse(header, netlist_text, record, vdd, temp, folder, modes=tuple(MODES), schematic=None, root=Path("."), start=START):
    """Noise of every group at every output, and each group's fitted source, for each mode."""
    modes = [mode_of(mode) for mode in modes]
    folder = Path(folder)
    lines = logical(netlist_text)
    circuits, cell = cell_of(lines, record)
    flat = is_flat(lines, circuits, cell)
    devices = mapping(lines, circuits[cell], schematic_text(record, schematic, root), record["cell"]) if flat else None
    resistor = threshold_resistor(lines, circuits, cell, record, devices)

    text, _ = spice.run(resistance_deck(header, "\n".join(lines), record, vdd, temp, resistor, modes), folder / "resistance", name="resistance")
    resistances = read_resistances(text, modes, vdd)

    replaced = list(lines)
    replaced[resistor["index"]] = " ".join(linear_resistor(lines, resistor))
    placed, where = place("\n".join(replaced), record, {group: "dc 0 ac 0" for group in GROUPS}, schematic_text(record, schematic, root) if flat else None)
    run = folder / "noise"
    text, _ = spice.run(noise_deck(header, placed, record, vdd, temp, resistor, where, resistances, modes, flat, start), run, name="noise")
    totals = read_totals(text, modes, record)

    results = {}
    for mode in modes:
        result = {"resistance": resistances[mode], "powers": {}, "totals": {}, "spectra": {}, "densities": [], "gains": {}}
        spectra = {}
        for names in outputs(record):
            vectors = read_raw(run / f"{mode}_{names[0]}.raw")
            frequency, powers, spectra[names[0]] = split(vectors, record, devices, totals[(mode, names[0])], f"{mode} mode, {names[0]}")
            for name in names:
                result["powers"][name] = powers
                result["totals"][name] = totals[(mode, names[0])]
                result["spectra"][name] = (frequency, vectors["onoise_spectrum"].real ** 2)
                spectra[name] = spectra[names[0]]
        for group in GROUPS:
            output = INJECTION[group][2]
            vectors = read_raw(run / f"{mode}_gain_{group}.raw")
            response = None
            for index, net_name in enumerate(nets(record, output)):
                key = f"v({probe(record, net_name, flat)})".lower()
                if key not in vectors and key[2:-1] not in vectors:
                    raise NoiseError(f"{mode} mode: no {key} in the response to the {group} source")
                values = vectors.get(key, vectors.get(key[2:-1]))
                response = values if index == 0 else response - values
            if not numpy.allclose(vectors["frequency"].real, frequency, rtol=1e-9):
                raise NoiseError(f"{mode} mode: the {group} response is not on the noise frequencies")
            result["gains"][group] = numpy.abs(response) ** 2
            white, flicker = fit(frequency, spectra[output][group], result["gains"][group])
            result["densities"].append({"group": group, "unit": "V" if INJECTION[group][0] == "gate" else "A",
                                        "white": white, "flicker": flicker})
        results[mode] = result
    results["devices"] = devices
    results["resistor"] = resistor
    return results


def densities(header, netlist_text, record, vdd, temp, mode, folder, schematic=None, root=Path(".")):
    """Each group's source as {"group", "unit", "white", "flicker"}: density white + flicker/f, in unit^2/Hz."""
    mode = mode_of(mode)
    return analyse(header, netlist_text, record, vdd, temp, folder, (mode,), schematic, root)[mode]["densities"]


def sources(header, netlist_text, record, vdd, temp, mode, folder, window, schematic=None, root=Path(".")):
    """Each group's source, as densities() gives it, and the rms of the channel's noise below a window's reach referred
    to the comparator's input: all groups' noise at the decision node from OFFSET_START to 1/window, over the gain from
    the comparator's source at the lowest frequency.

    A static offset drawn from a group's own density would act through the circuit's DC response, which the servos
    cancel at the anode and the reference node, so it is drawn once for the whole channel at the comparator's input.
    """
    mode = mode_of(mode)
    result = analyse(header, netlist_text, record, vdd, temp, folder, (mode,), schematic, root, start=OFFSET_START)[mode]
    return result["densities"], low_offset(result, window)


def low_offset(result, window):
    frequency, power = result["spectra"]["decision"]
    gain = result["gains"]["comparator"]
    top = 1 / window
    if not frequency[0] < top <= frequency[-1]:
        raise NoiseError(f"a window of {window:g} s reaches {top:g} Hz, outside the sweep of {frequency[0]:g} to {frequency[-1]:g} Hz")
    if not gain[0] > 0:
        raise NoiseError("the comparator's source does not reach the decision node")
    below_top = band(frequency, power, frequency[0]) - band(frequency, power, top)
    return math.sqrt(max(below_top, 0.0) / gain[0])


# time series

def series(density, step, points, rng):
    """White samples at the step plus the 1/f part drawn over the bins of the record.

    Linear interpolation between the samples gives the white density up to about a quarter of 1/step. The first
    sample is zero, so that the operating point that ngspice finds at the start is the noiseless rest.
    """
    white = rng.normal(0.0, math.sqrt(density["white"] / (2 * step)), points)
    frequency = numpy.fft.rfftfreq(points, step)
    spectrum = numpy.zeros(frequency.size, dtype=complex)
    scale = numpy.sqrt(density["flicker"] / frequency[1:] * points / (4 * step))
    spectrum[1:] = scale * (rng.normal(size=frequency.size - 1) + 1j * rng.normal(size=frequency.size - 1))
    if points % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    values = white + numpy.fft.irfft(spectrum, n=points)
    values[0] = 0.0
    return values


def multisine(density, step, points, rng, low=0.0, high=math.inf):
    """One period of the record's bins from low up to high, each at exactly its share of the density and at a random
    phase, raised by the loss that linear interpolation between the samples causes."""
    frequency = numpy.fft.rfftfreq(points, step)
    inside = (frequency > 0) & (frequency >= low) & (frequency < high)
    amplitude = numpy.zeros(frequency.size)
    amplitude[inside] = numpy.sqrt((density["white"] + density["flicker"] / frequency[inside]) * points / (2 * step))
    amplitude[inside] /= numpy.sinc(frequency[inside] * step) ** 2
    if points % 2 == 0:
        amplitude[-1] /= math.sqrt(2)
    phase = numpy.exp(2j * math.pi * rng.random(frequency.size))
    return numpy.fft.irfft(amplitude * phase, n=points)


def check_densities(densities):
    for density in densities:
        if density.get("group") not in GROUPS or density.get("unit") not in ("A", "V"):
            raise NoiseError(f"not a noise source: {density}")
        if not all(isinstance(density.get(key), (int, float)) and math.isfinite(density[key]) and density[key] >= 0 for key in ("white", "flicker")):
            raise NoiseError(f"{density['group']}: densities must be finite and not negative")


def write_table(path, step, values):
    numpy.savetxt(path, numpy.column_stack((numpy.arange(values.size) * step, values)), fmt="%.6e")
    return path


def below(density, window, start=OFFSET_START):
    """Variance of the fitted density from start up to 1/window, the part that a window cannot hold."""
    top = 1 / window
    if top <= start:
        return 0.0
    return density["white"] * (top - start) + density["flicker"] * math.log(top / start)


def tables(densities, seed, count, window, step, folder):
    """For each of count events, each group's filesource table over the window and its static offset."""
    check_densities(densities)
    if not (count >= 1 and window > 0 and 0 < step < window):
        raise NoiseError(f"cannot draw {count} events of {window:g} s at steps of {step:g} s")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rng = numpy.random.default_rng(seed)
    points = int(round(window / step)) + 1
    events = []
    for event in range(count):
        drawn = {}
        for density in densities:
            values = series(density, step, points, rng)
            offset = float(rng.normal(0.0, math.sqrt(below(density, window))))
            path = write_table(folder / f"event{event:04d}_{density['group']}.txt", step, values)
            drawn[density["group"]] = {"file": path, "offset": offset}
        events.append(drawn)
    return events


def filesource(entry, offset=True):
    """The source value that insert() turns into a filesource driven by a table from tables()."""
    text = f'filesource file="{Path(entry["file"]).resolve()}"'
    return text + (f" amploffset=[{entry['offset']:.6e}]" if offset else "")


def band(frequency, power, low):
    """Integral of a power-law spectrum from low to its last frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(power, dtype=float)
    if low <= frequency[0]:
        return integrate(frequency, power)
    index = int(numpy.searchsorted(frequency, low)) - 1
    if index >= frequency.size - 1:
        return 0.0
    first, second = power[index], power[index + 1]
    if first > 0 and second > 0:
        start = first * (low / frequency[index]) ** (math.log(second / first) / math.log(frequency[index + 1] / frequency[index]))
    else:
        start = first + (second - first) * (low - frequency[index]) / (frequency[index + 1] - frequency[index])
    return integrate(numpy.concatenate(([low], frequency[index + 1:])), numpy.concatenate(([start], power[index + 1:])))


def static(header, netlist_text, record, vdd, temp, folder, densities, seed, schematic=None, root=Path(".")):
    """Rms of transients at rest in timing mode, every source on, at the first stage and the decision node.

    Each source repeats with the run's period, and its bins carry exactly the fitted density at random phases, so
    that the rms over one period does not scatter with the draw of amplitudes. The cross terms between groups that
    share a bin still do, by a few percent with the seed. A long run at a coarse step holds the bins below SPLIT
    and a short run at a fine step those above, and their powers add.
    """
    check_densities(densities)
    folder = Path(folder)
    rng = numpy.random.default_rng(seed)
    lines = logical(netlist_text)
    circuits, cell = cell_of(lines, record)
    flat = is_flat(lines, circuits, cell)
    probes = {output: [probe(record, name, flat) for name in nets(record, output)] for output in ("first_stage", "decision")}
    columns = sorted({name for names in probes.values() for name in names})
    vectors = " ".join(f"v({name})" for name in columns)

    decks = []
    for number, (period, step, settle, low, high) in enumerate(STATIC_RUNS):
        points = int(round(period / step))
        lead = int(round(settle / step))
        run = folder / f"static{number}"
        run.mkdir(parents=True, exist_ok=True)
        values = {}
        for density in densities:
            cycle = multisine(density, step, points, rng, low, high)
            drive = numpy.concatenate((cycle[points - lead:], cycle, cycle[:1]))
            drive[0] = 0.0
            values[density["group"]] = filesource({"file": write_table(run / f"{density['group']}.txt", step, drive)}, offset=False)
        placed = insert(netlist_text, record, values, schematic_text(record, schematic, root) if flat else None)
        stop = (lead + points) * step
        deck = "\n".join([f"static noise of {record['cell']}", header, f".temp {temp}", placed,
                          testbench(record, "timing").replace("{vdd}", f"{vdd:g}"), ".control", "set wr_singlescale",
                          f"tran {step:g} {stop:g} 0 {step:g}", f"linearize {vectors}", f"wrdata {folder.resolve()}/static{number}.txt {vectors}",
                          ".endc", ".end"]) + "\n"
        decks.append((f"static{number}", deck))
    spice.run_many(decks, folder, workers=len(decks))

    powers = {output: 0.0 for output in probes}
    for number, (period, step, settle, _, _) in enumerate(STATIC_RUNS):
        points = int(round(period / step))
        lead = int(round(settle / step))
        path = folder / f"static{number}.txt"
        try:
            data = numpy.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise NoiseError(f"{path}: {error}") from None
        if data.shape[1] != len(columns) + 1 or not numpy.all(numpy.isfinite(data)):
            raise NoiseError(f"{path}: expected time and {len(columns)} finite columns")
        kept = data[(data[:, 0] >= (lead - 0.5) * step) & (data[:, 0] < (lead + points - 0.5) * step)]
        if kept.shape[0] != points:
            raise NoiseError(f"{path}: {kept.shape[0]} samples in the measured period, expected {points}")
        for output, names in probes.items():
            signal = kept[:, 1 + columns.index(names[0])]
            if len(names) == 2:
                signal = signal - kept[:, 1 + columns.index(names[1])]
            powers[output] += float(numpy.var(signal))
    return {output: math.sqrt(power) for output, power in powers.items()}


def servo_noise(results):
    """Worst of the anode servo at the anode and the replica servo at the reference node, over the modes."""
    worst = None
    for mode, result in results.items():
        if mode not in MODES:
            continue
        for group, output in (("anode_servo", "anode"), ("replica_servo", "reference")):
            value = math.sqrt(result["powers"][output][group])
            if worst is None or value > worst[0]:
                worst = (value, mode, group, output)
    if worst is None:
        raise NoiseError("no mode was analysed")
    return worst


def report(results):
    """Printed lines: a table of each mode, then the figures, each the worse of the modes."""
    modes = [mode for mode in results if mode in MODES]
    lines = []
    for mode in modes:
        result = results[mode]
        lines.append(f"{mode} mode, threshold code +{THRESHOLD_CODE}, {START / 1e3:g} kHz to {STOP / 1e9:g} GHz, rms in uV; "
                     f"threshold resistor as a linear {result['resistance'] / 1e3:.2f} kOhm, its value in the kit's model at this operating point")
        lines.append(f"  {'group':<14}" + "".join(f"{output:>13}" for output in OUTPUTS))
        for group in GROUPS:
            lines.append(f"  {group:<14}" + "".join(f"{math.sqrt(result['powers'][output][group]) * 1e6:13.2f}" for output in OUTPUTS))
        lines.append(f"  {'total':<14}" + "".join(f"{result['totals'][output] * 1e6:13.2f}" for output in OUTPUTS))
        for density in result["densities"]:
            lines.append(f"  source {density['group']:<14} white {density['white']:.4g} {density['unit']}^2/Hz, 1/f coefficient {density['flicker']:.4g} {density['unit']}^2")
    for group in GROUPS:
        for output in OUTPUTS:
            value = max(math.sqrt(results[mode]["powers"][output][group]) for mode in modes)
            lines.append(f"{group}_{output}_uv = {value * 1e6:.3f}")
    for output in OUTPUTS:
        lines.append(f"total_{output}_uv = {max(results[mode]['totals'][output] for mode in modes) * 1e6:.3f}")
    value, mode, group, output = servo_noise(results)
    lines.append(f"worst servo: {group} at the {output} node, {mode} mode")
    lines.append(f"servo_noise_uv = {value * 1e6:.3f}")
    return lines


def main():
    try:
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        match = re.search(r"^\.subckt\s+(channel_\w+)\s", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise NoiseError(f"no channel subcircuit in {os.environ['SIGNOFF_NETLIST']}")
        record = netlist.read_record(Path("build") / "netlist" / f"{match.group(1)}.json")
        results = analyse(header, text, record, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_DIR"])
    except (KeyError, OSError, NoiseError, spice.SimulationError, SizingError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    devices = results["devices"]
    if devices is not None:
        dummies = sorted(name for name, device in devices.items() if device.get("dummy"))
        print(f"extracted devices mapped to the schematic by signature: {len(devices) - len(dummies)}, layout dummies: {len(dummies)}")
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
