import math
import os
import re
import sys
from pathlib import Path

from .. import flavour as flavours
from .. import netlist as render
from .. import sipm, spice
from ..layout.netlist import MOS_MODELS, read_netlist
from ..sizing import check
from ..sizing.channel import size_channel

BASELINES = (0.25, 0.30, 0.40)
MINIMUM_CURRENT = 1e-7


class HeadroomError(RuntimeError):
    pass


def transistors(text):
    """Transistor lines of a flat netlist: name, drain, gate, source, model and L."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() not in MOS_MODELS:
            continue
        length = re.search(r"\bl\s*=\s*([\d.eE+-]+)", line, re.IGNORECASE)
        if not length:
            raise HeadroomError(f"no length on the device line: {line}")
        found.append({"name": fields[0].lower(), "d": fields[1].lower(), "g": fields[2].lower(), "s": fields[3].lower(),
                      "model": fields[5].lower(), "l": round(float(length.group(1)), 3)})
    return found


def signature(model, length, drain, gate, source):
    return (model, round(length, 3), gate, frozenset((drain, source)))


def roles(channel, cell):
    """Saturated-role signatures of the schematic, with flattened net names as Magic writes them."""
    text = render.render_channel(channel, cell)
    circuit = read_netlist(text, cell)
    noted = {}
    for key, path, device in check.instances(channel):
        flat = "/".join(path.split(".")[1:])
        noted[flat] = any(role in device.note for role in check.SATURATED)
    table = {}
    for name, device in circuit.devices.items():
        if device.model not in MOS_MODELS:
            continue
        nets = {terminal: net.replace("/", "_") for terminal, net in device.nets.items()}
        key = signature(device.model, device.l, nets["d"], nets["g"], nets["s"])
        table[key] = table.get(key, False) or noted.get(name, False)
    return table


def points(baselines=BASELINES):
    """The (baseline, mode) operating points in the order the deck visits them."""
    return [(baseline, mode) for baseline in baselines for mode in (0, 1)]


def deck(header, extracted, cell, devices, vdd, temp, baselines=BASELINES):
    lines = [f"headroom of {cell}", header, f".temp {temp}", extracted, f"Xdut anode out en en_tot vbl ibias vdd vss {cell}",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbl vbl 0 0.3", "Ib 0 ibias 10u", f"Ven en 0 {vdd}", "Vent en_tot 0 0", ".control"]
    for baseline, mode in points(baselines):
        lines += [f"alter Vbl dc = {baseline}", f"alter Vent dc = {vdd * mode}", "op", f"echo point {baseline} {mode}"]
        for device in devices:
            inner = f"@m.xdut.{device['name']}.m{device['model']}"
            lines += [f"let q = {inner}[id]", f"let d = {inner}[vds]", f"let s = {inner}[vdsat]", f"echo dev {device['name']} $&q $&d $&s"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst(rows, table, devices):
    """Smallest margin above VDSAT among matched saturated devices that carry current."""
    by_name = {device["name"]: device for device in devices}
    best = None
    for where, name, current, vds, vdsat in rows:
        if not all(math.isfinite(value) for value in (current, vds, vdsat)):
            raise HeadroomError(f"{name} at {where}: non-finite operating point {current}, {vds}, {vdsat}")
        device = by_name[name]
        key = signature(device["model"], device["l"], device["d"], device["g"], device["s"])
        if abs(current) < MINIMUM_CURRENT:
            continue
        if key not in table:
            raise HeadroomError(f"{name} ({device['model']}, gate {device['g']}) carries {abs(current):.3g} A and matches no schematic device")
        if not table[key]:
            continue
        margin = abs(vds) - abs(vdsat)
        if best is None or margin < best[0]:
            best = (margin, where, name)
    if best is None:
        raise HeadroomError("no saturated device carried current")
    return best


def parse(text, devices, baselines=BASELINES):
    """Rows of (point, device, id, vds, vdsat), one for each device at each point."""
    tags = [f"{baseline} {mode}" for baseline, mode in points(baselines)]
    names = [device["name"] for device in devices]
    found = {}
    tag = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            tag = " ".join(fields[1:])
            if tag not in tags:
                raise HeadroomError(f"unexpected point: {line}")
        elif fields[:1] == ["dev"]:
            if len(fields) != 5 or tag is None:
                raise HeadroomError(f"unparsed line: {line}")
            name = fields[1]
            if name not in names:
                raise HeadroomError(f"unknown device {name}: {line}")
            if (tag, name) in found:
                raise HeadroomError(f"{name} came back twice at point {tag}")
            numbers = [spice.number(field) for field in fields[2:]]
            if None in numbers:
                raise HeadroomError(f"{name} at point {tag}: not a finite number in: {line}")
            found[(tag, name)] = numbers

    missing = [(tag, name) for tag in tags for name in names if (tag, name) not in found]
    if missing:
        tag, name = missing[0]
        raise HeadroomError(f"{len(found)} of {len(tags) * len(names)} device points came back, {name} at point {tag} is missing")
    rows = []
    for tag in tags:
        baseline, mode = tag.split()
        rows += [(f"vbl {baseline} V, en_tot {mode}", name, *found[(tag, name)]) for name in names]
    return rows


def measure(header, netlist_path, folder, vdd, temp, root=Path(".")):
    extracted = Path(netlist_path).read_text()
    match = re.search(r"^\.subckt\s+(channel_(\w+))\s", extracted, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise HeadroomError(f"no channel subcircuit in {netlist_path}")
    cell, name = match.group(1), match.group(2)
    flavour = flavours.load(root / "flavours" / f"{name}.yaml")
    channel = size_channel(flavour, sipm.line_capacitance(flavour, Path(folder) / "line"))
    table = roles(channel, cell)
    devices = transistors(extracted)
    if not devices:
        raise HeadroomError(f"no transistors in {netlist_path}")
    text, _ = spice.run(deck(header, extracted, cell, devices, vdd, temp), folder, name="headroom")
    return worst(parse(text, devices), table, devices)


def main():
    try:
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        margin, where, name = measure(header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, HeadroomError, spice.SimulationError, flavours.FlavourError, sipm.SipmError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"worst device: {name} at {where}")
    print(f"headroom_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
