import math
import os
import re
import sys
from pathlib import Path

from .. import benches, netlist, spice
from ..layout.netlist import MOS_MODELS, LayoutError, read_netlist
from ..sizing import SizingError, check

BASELINES = benches.BASELINES
# the comparator stays near its balance at threshold code +1 and -1, as it does in use; in ToT mode a threshold
# under the anode's rest holds out high and the sink then drains the anode, which is no operating point
POINTS = ((0, 31, 1), (0, 31, -1), (1, 31, 1))


class HeadroomError(RuntimeError):
    pass


def net(name):
    """a net's name without the piece suffix that resistance extraction adds"""
    return re.sub(r"__.*$", "", name.lower())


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
        found.append({"name": fields[0].lower(), "d": net(fields[1]), "g": net(fields[2]), "s": net(fields[3]),
                      "model": fields[5].lower(), "l": round(float(length.group(1)), 3)})
    return found


def signature(model, length, drain, gate, source):
    return (model, round(length, 3), gate, frozenset((drain, source)))


def roles(record, schematic):
    """Saturated-role signatures of the schematic, with flattened net names as Magic writes them."""
    circuit = read_netlist(schematic, record["cell"])
    saturated = {}
    for device in record["devices"].values():
        for path in device["instances"]:
            saturated[path.replace(".", "/")] = device["role"] == "saturated"
    table = {}
    for name, device in circuit.devices.items():
        if device.model not in MOS_MODELS:
            continue
        if name not in saturated:
            raise HeadroomError(f"{name} of the schematic is not in the sizing record")
        nets = {terminal: value.replace("/", "_") for terminal, value in device.nets.items()}
        key = signature(device.model, device.l, nets["d"], nets["g"], nets["s"])
        table[key] = table.get(key, False) or saturated[name]
    return table


def points(baselines=BASELINES):
    """The (baseline, mode, ToT code, threshold code) operating points in the order the deck visits them."""
    return [(baseline, mode, tot, thr) for baseline in baselines for mode, tot, thr in POINTS]


def deck(header, extracted, record, devices, vdd, temp, baselines=BASELINES):
    lines = [f"headroom of {record['cell']}", header, f".temp {temp}", extracted,
             benches.preamble(record).replace("{vdd}", f"{vdd:g}"), ".control"]
    for baseline, mode, tot, thr in points(baselines):
        lines += [f"alter Vbl dc = {baseline}", benches.set_code(tot=tot, thr=thr, mode=mode), "op",
                  f"echo point {baseline} {mode} {tot} {thr}"]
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
        if abs(current) < check.MINIMUM_CURRENT:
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
    tags = [" ".join(str(value) for value in point) for point in points(baselines)]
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
        baseline, mode, tot, thr = tag.split()
        rows += [(f"vbl {baseline} V, en_tot {mode}, ToT code {tot}, threshold code {thr}", name, *found[(tag, name)]) for name in names]
    return rows


def measure(header, netlist_path, folder, vdd, temp, root=Path(".")):
    extracted = Path(netlist_path).read_text()
    match = re.search(r"^\.subckt\s+(channel_\w+)\s", extracted, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise HeadroomError(f"no channel subcircuit in {netlist_path}")
    cell = match.group(1)
    record = netlist.read_record(root / "build" / "netlist" / f"{cell}.json")
    schematic = root / "build" / "netlist" / f"{cell}.spice"
    if not schematic.is_file():
        raise HeadroomError(f"no schematic netlist at {schematic}")
    table = roles(record, schematic.read_text())
    devices = transistors(extracted)
    if not devices:
        raise HeadroomError(f"no transistors in {netlist_path}")
    text, _ = spice.run(deck(header, extracted, record, devices, vdd, temp), folder, name="headroom")
    return worst(parse(text, devices), table, devices)


def main():
    try:
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        margin, where, name = measure(header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, HeadroomError, spice.SimulationError, SizingError, LayoutError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"worst device: {name} at {where}")
    print(f"headroom_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
