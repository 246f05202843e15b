import json
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import __version__
from .sizing import SizingError
from .sizing.channel import BIAS_CURRENT, THRESHOLD_BITS, TOT_BITS, VBL, VDD

TEMPLATES = Path(__file__).parent / "templates"
# nodes that the noise and jitter benches read, as simulator paths below the cell
NODES = {"anode": "anode", "reference": "vth", "follower_gate": "xinput.gate", "replica_gate": "xinput.rgate",
         "first_stage": ["xcomp.pa", "xcomp.pb"], "decision": ["xcomp.pa", "xcomp.pb"]}
# noise groups by instance path prefix; devices under none of them join the anode group
NOISE_GROUPS = {"anode_servo": ["xinput.xservo."], "replica_servo": ["xinput.xrservo."], "comparator": ["xcomp."],
                "reference": ["xinput.xrf", "xinput.xrk", "xinput.xrt", "xthr."]}
PORTS = ("anode", "out", "en", "en_tot", *(f"tot{bit}" for bit in range(TOT_BITS)),
         *(f"thr{bit}" for bit in range(THRESHOLD_BITS + 1)), "vbl", "ibias", "vdd", "vss")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


@dataclass
class Rendered:
    text: str
    cell: str
    keys: dict


def _render(channel, cell=None):
    cell = cell or f"channel_{channel.flavour.name}"
    emitted = []
    tables = {"device": channel.devices, "capacitor": channel.capacitors, "resistor": channel.resistors}

    def element(kind, block, name, nodes, key=None):
        lookup = f"{block}.{key or name}"
        if lookup not in tables[kind]:
            raise SizingError(f"the template uses {lookup}, which the sizer did not size")
        emitted.append((name, lookup))
        part = tables[kind][lookup]
        return f"{name} {nodes} {part.model} {part.params()}"

    text = environment().get_template("channel.spice.j2").render(
        cell=cell, flavour=channel.flavour.name, version=__version__, ports=PORTS,
        mos=lambda *args: element("device", *args), cap=lambda *args: element("capacitor", *args),
        res=lambda *args: element("resistor", *args),
        units=channel.targets.pair_units, tail_units=channel.targets.tail_units, tot_bits=TOT_BITS, threshold_bits=THRESHOLD_BITS,
    )
    sized = set(channel.devices) | set(channel.capacitors) | set(channel.resistors)
    unused = sorted(sized - {lookup for _, lookup in emitted})
    if unused:
        raise SizingError(f"sized but not in the template: {', '.join(unused)}")
    return Rendered(text=text, cell=cell, keys=_keys(text, emitted))


def _keys(text, emitted):
    """(subcircuit, instance) of every sized element, in the order the template wrote them"""
    found = {}
    queue = list(emitted)
    subcircuit = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuit = words[1].lower()
        elif words[0].lower() == ".ends":
            subcircuit = None
        elif queue and words[0] == queue[0][0]:
            name, lookup = queue.pop(0)
            found[(subcircuit, name.lower())] = lookup
    if queue:
        raise SizingError(f"the template's element {queue[0][0]} was not found in the rendered netlist")
    return found


def render_channel(channel, cell=None):
    return _render(channel, cell).text


def instance_paths(text, cell):
    """The simulator path prefixes of every subcircuit below the cell, such as xinput.xservo."""
    from .layout.netlist import _split_instance, parse_subcircuits

    subcircuits = parse_subcircuits(text)
    prefixes = {}

    def visit(name, prefix):
        prefixes.setdefault(name, []).append(prefix)
        for line in subcircuits[name]["lines"]:
            instance, _, target, _ = _split_instance(line)
            if target.lower() in subcircuits:
                visit(target.lower(), f"{prefix}{instance.lower()}.")

    visit(cell.lower(), "")
    return prefixes


def record(channel, cell=None):
    """The sizing record that the benches, checks and floorplanner read, beside the netlist."""
    rendered = _render(channel, cell)
    prefixes = instance_paths(rendered.text, rendered.cell)
    paths = {}
    for (subcircuit, name), lookup in rendered.keys.items():
        paths.setdefault(lookup, []).extend(f"{prefix}{name}" for prefix in prefixes.get(subcircuit, []))
    anode = channel.anode
    devices = {key: {"model": device.model, "w": device.width, "l": device.length, "nf": device.fingers,
                     "current": device.current, "gm": device.gm, "role": device.role, "note": device.note,
                     "instances": sorted(paths.get(key, []))}
               for key, device in channel.devices.items()}
    capacitors = {key: {"model": part.model, "side": part.side, "count": part.count, "value": part.value,
                        "instances": sorted(paths.get(key, []))} for key, part in channel.capacitors.items()}
    resistors = {key: {"model": part.model, "length": part.length, "target": part.target, "value": part.value,
                       "instances": sorted(paths.get(key, []))} for key, part in channel.resistors.items()}
    return {
        "cell": rendered.cell, "flavour": channel.flavour.name, "ports": list(PORTS),
        "vdd": VDD, "vbl": VBL, "ibias": BIAS_CURRENT,
        "anode": {"cg": anode.cg, "c_in": anode.c_in, "c_channel": anode.c_channel, "c_fast": anode.c_fast,
                  "c_slow": anode.c_slow, "step": anode.step, "charge": anode.charge},
        "fired": list(channel.flavour.fired),
        "sipm": {"microcells": channel.flavour.microcells, "cd": channel.flavour.cd, "rq": channel.flavour.rq,
                 "cq": channel.flavour.cq, "overvoltage": channel.flavour.overvoltage,
                 "series_resistance": channel.flavour.series_resistance, "latch_current": channel.flavour.latch_current},
        "i0": channel.i0, "istep": channel.istep, "i0_units": channel.i0_units, "lsb": channel.lsb,
        "threshold_lsb_current": channel.threshold_lsb_current, "tot_threshold_code": channel.targets.tot_threshold_lsb,
        "predicted_tot_ns": channel.predicted_tot() * 1e9,
        "nodes": NODES, "noise_groups": NOISE_GROUPS, "operating": channel.operating,
        "devices": devices, "capacitors": capacitors, "resistors": resistors,
    }


def write_record(channel, path, cell=None):
    path = Path(path)
    path.write_text(json.dumps(record(channel, cell), indent=1, sort_keys=True) + "\n")
    return path


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing record at {path}; run the build first")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise SizingError(f"{path}: not a sizing record ({error})") from None
    for key in ("cell", "devices", "vbl", "ibias", "lsb", "i0"):
        if key not in data:
            raise SizingError(f"{path}: the sizing record has no {key}")
    return data
