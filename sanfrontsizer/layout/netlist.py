import re
from dataclasses import dataclass, field


class LayoutError(ValueError):
    pass


MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__nfet_01v8_lvt": "nmos",
    "sky130_fd_pr__pfet_01v8": "pmos",
    "sky130_fd_pr__pfet_01v8_lvt": "pmos",
}
CAP_MODELS = {"sky130_fd_pr__cap_mim_m3_1": "cap"}
RES_MODELS = {
    "sky130_fd_pr__res_high_po_0p35": "res",
    "sky130_fd_pr__res_xhigh_po_0p35": "res",
}
MODELS = {**MOS_MODELS, **CAP_MODELS, **RES_MODELS}
MIN_LENGTH = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}
MOS_MIN_LENGTH = 0.15
MOS_MIN_FINGER = 0.42
CAP_SIDE = (2.0, 30.0)
RES_WIDTH = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p35": 0.35}
RES_MIN_LENGTH = 0.5
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "cap": ("c0", "c1"), "res": ("r0", "r1", "b")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: dict
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    m: int = 1


@dataclass
class Circuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)

    def nets(self):
        found = set()
        for device in self.devices.values():
            found.update(device.nets.values())
        return found


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise LayoutError(f"{where}: cannot read the value {text!r} (expressions are not supported)")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LayoutError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


TOKEN = re.compile(r"""\S+?=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")


def _split_instance(line):
    tokens = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise LayoutError(f"{tokens[0]}: node {token!r} after parameters")
        else:
            positional.append(token)
    if not positional:
        raise LayoutError(f"{tokens[0]}: no subcircuit named")
    return tokens[0], positional[:-1], positional[-1], params


def parse_subcircuits(text):
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise LayoutError(f".subckt {current['name']} has no .ends")
            tokens = line.split()
            if len(tokens) < 2:
                raise LayoutError("a .subckt line without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = {"name": tokens[1], "ports": ports, "lines": []}
        elif lower.startswith(".ends"):
            if current is None:
                raise LayoutError(".ends without .subckt")
            subcircuits[current["name"].lower()] = current
            current = None
        elif lower.startswith("."):
            if current is not None and not lower.startswith((".param", ".option")):
                raise LayoutError(f"{current['name']}: unsupported line {line!r}")
        elif current is not None:
            if lower[0] != "x":
                raise LayoutError(f"{current['name']}: only X instances are supported, found {line.split()[0]}")
            current["lines"].append(line)
    if current is not None:
        raise LayoutError(f".subckt {current['name']} has no .ends")
    if not subcircuits:
        raise LayoutError("no .subckt in the netlist")
    return subcircuits


def _top_name(subcircuits):
    used = set()
    for circuit in subcircuits.values():
        for line in circuit["lines"]:
            used.add(_split_instance(line)[2].lower())
    tops = [name for name in subcircuits if name not in used]
    if len(tops) != 1:
        raise LayoutError(f"cannot tell the top cell among {', '.join(sorted(tops)) or 'none'}; name it")
    return tops[0]


def _device(name, model, nodes, params):
    kind = MODELS[model]
    terminals = TERMINALS[kind]
    if len(nodes) != len(terminals):
        raise LayoutError(f"{name}: {model} takes {len(terminals)} nodes, found {len(nodes)}")
    device = Device(name=name, model=model, kind=kind, nets=dict(zip(terminals, nodes)))
    if kind == "res":
        params = {"w": str(RES_WIDTH[model]), **params}
    for key in ("w", "l"):
        if key not in params:
            raise LayoutError(f"{name}: parameter {key.upper()} is missing")
        value = spice_number(params[key], name)
        # the kit's subcircuits take microns, so a value given in metres is scaled
        device.__dict__[key] = round(value * 1e6 if value < 1e-3 else value, 4)
    device.nf = int(round(spice_number(params.get("nf", "1"), name)))
    device.m = int(round(spice_number(params.get("m", "1"), name)))
    for key in ("mf", "mult"):
        # sign-off lvs multiplies by m alone, so a layout drawn from another factor would not match
        if key in params and spice_number(params[key], name) != 1:
            raise LayoutError(f"{name}: {key.upper()}={params[key]} is not supported, give the units as m")
    if device.nf < 1 or device.m < 1:
        raise LayoutError(f"{name}: nf and m must be positive")
    if kind in ("nmos", "pmos"):
        shortest = MIN_LENGTH.get(model, MOS_MIN_LENGTH)
        if device.l < shortest - 1e-9:
            raise LayoutError(f"{name}: L={device.l:g} is under the {shortest:g} um that {model} allows")
        if device.w / device.nf < MOS_MIN_FINGER - 1e-9:
            raise LayoutError(f"{name}: W/nf={device.w / device.nf:g} is under {MOS_MIN_FINGER:g} um")
    if kind == "res":
        if abs(device.w - RES_WIDTH[model]) > 1e-6:
            raise LayoutError(f"{name}: W={device.w:g} is not the {RES_WIDTH[model]:g} um that {model} is drawn at")
        if device.l < RES_MIN_LENGTH - 1e-9:
            raise LayoutError(f"{name}: L={device.l:g} is under the {RES_MIN_LENGTH:g} um that {model} allows")
        if device.nf != 1:
            raise LayoutError(f"{name}: a resistor takes no nf")
    if kind == "cap":
        for key in ("w", "l"):
            value = getattr(device, key)
            if not CAP_SIDE[0] - 1e-9 <= value <= CAP_SIDE[1] + 1e-9:
                raise LayoutError(f"{name}: {key.upper()}={value:g} is outside {CAP_SIDE[0]:g} to {CAP_SIDE[1]:g} um")
    return device


def _flatten(subcircuits, key, prefix, mapping, circuit, depth):
    if depth > 20:
        raise LayoutError(f"subcircuit nesting too deep at {prefix}")
    definition = subcircuits[key]
    for line in definition["lines"]:
        instance, nodes, target, params = _split_instance(line)
        nodes = [mapping.get(node.lower(), f"{prefix}{node.lower()}") for node in nodes]
        name = f"{prefix}{instance.lower()}"
        target_key = target.lower()
        if target_key in subcircuits:
            child = subcircuits[target_key]
            if len(nodes) != len(child["ports"]):
                raise LayoutError(f"{name}: {target} has {len(child['ports'])} ports, found {len(nodes)} nodes")
            child_map = {port.lower(): node for port, node in zip(child["ports"], nodes)}
            _flatten(subcircuits, target_key, f"{name}/", child_map, circuit, depth + 1)
        elif target_key in MODELS:
            if name in circuit.devices:
                raise LayoutError(f"instance {name} appears twice")
            circuit.devices[name] = _device(name, target_key, nodes, params)
        else:
            raise LayoutError(f"{name}: unknown device type {target}")


def read_netlist(text, cell=None):
    subcircuits = parse_subcircuits(text)
    key = cell.lower() if cell else _top_name(subcircuits)
    if key not in subcircuits:
        raise LayoutError(f"no .subckt {cell} in the netlist")
    top = subcircuits[key]
    circuit = Circuit(name=top["name"], ports=list(top["ports"]))
    mapping = {port.lower(): port.lower() for port in top["ports"]}
    _flatten(subcircuits, key, "", mapping, circuit, 0)
    if not circuit.devices:
        raise LayoutError(f"{top['name']} holds no device")
    return circuit
