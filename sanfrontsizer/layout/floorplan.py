import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .netlist import LayoutError

GROUP_KINDS = ("nmos", "pmos", "digital", "cap")
NET_CLASSES = ("switching", "static", "quiet")
DUMMY = re.compile(r"d(\d*)(?::(.*))?")
DRAWN_RESISTORS = ("sky130_fd_pr__res_xhigh_po_0p35",)


@dataclass
class Slot:
    name: str
    device: str
    dummy: bool = False
    fingers: int = None


@dataclass
class Group:
    name: str
    kind: str
    rows: list
    pattern: bool = False
    caps: list = field(default_factory=list)
    column: str = None
    free: int = 0


@dataclass
class Floorplan:
    groups: list
    cell: str = None
    vdd: str = "vdd"
    vss: str = "vss"
    shielded: list = field(default_factory=list)
    classes: dict = field(default_factory=dict)

    def net_class(self, net):
        return self.classes.get(net, "quiet")


def load_floorplan(source):
    if isinstance(source, Floorplan):
        return source
    if isinstance(source, Path) or isinstance(source, str) and "\n" not in source and source.endswith((".yaml", ".yml")):
        if not Path(source).is_file():
            raise LayoutError(f"no floorplan file at {source}")
        source = Path(source).read_text()
    if isinstance(source, str):
        try:
            source = yaml.safe_load(source)
        except yaml.YAMLError as error:
            raise LayoutError(f"floorplan: cannot read the YAML ({error})") from error
    if not isinstance(source, dict) or not isinstance(source.get("groups"), list) or not source["groups"]:
        raise LayoutError("floorplan: a list of groups is needed")
    unknown = set(source) - {"cell", "groups", "supplies", "shielded", "classes"}
    if unknown:
        raise LayoutError(f"floorplan: unknown keys {', '.join(sorted(unknown))}")
    supplies = source.get("supplies") or {}
    groups = []
    names = set()
    for number, entry in enumerate(source["groups"]):
        if not isinstance(entry, dict):
            raise LayoutError(f"floorplan: group {number + 1} is not a mapping")
        name = str(entry.get("name", f"g{number + 1}"))
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise LayoutError(f"floorplan: group name {name!r} must be letters, digits and underscores")
        if name in names:
            raise LayoutError(f"floorplan: group name {name} is used twice")
        names.add(name)
        extra = set(entry) - {"name", "kind", "rows", "pattern", "caps", "column"}
        if extra:
            raise LayoutError(f"group {name}: unknown keys {', '.join(sorted(extra))}")
        kind = entry.get("kind")
        if kind not in GROUP_KINDS:
            raise LayoutError(f"group {name}: kind {kind!r} is not one of {', '.join(GROUP_KINDS)}")
        if "rows" not in entry and "pattern" not in entry:
            raise LayoutError(f"group {name}: give either rows or pattern, or both")
        pattern = "pattern" in entry
        if pattern and kind in ("digital", "cap"):
            raise LayoutError(f"group {name}: a {kind} group takes rows, not a pattern")
        # free rows lie above the pattern, whose columns line up
        raw_rows = {key: entry[key] for key in ("rows", "pattern") if key in entry}
        for key, raw in raw_rows.items():
            if not isinstance(raw, list) or not raw:
                raise LayoutError(f"group {name}: no {key}")
        free = [_row(name, raw) for raw in raw_rows.get("rows", [])]
        aligned = [_row(name, raw) for raw in raw_rows.get("pattern", [])]
        rows = free + aligned
        if any(not row for row in rows):
            raise LayoutError(f"group {name}: an empty row")
        if len({len(row) for row in aligned}) > 1:
            lengths = ", ".join(str(len(row)) for row in aligned)
            raise LayoutError(f"group {name}: pattern rows differ in length ({lengths})")
        if kind == "cap" and len(rows) > 1:
            raise LayoutError(f"group {name}: a cap group takes one row, because the plate wires leave upwards and downwards")
        caps = [str(cap).lower() for cap in _names(entry.get("caps", []))]
        if caps and kind not in ("nmos", "pmos", "digital"):
            raise LayoutError(f"group {name}: caps over a group need a device group")
        column = entry.get("column")
        if column is not None:
            column = str(column)
            if kind == "cap":
                raise LayoutError(f"group {name}: a cap group stands alone, not in column {column}")
        groups.append(Group(name=name, kind=kind, rows=rows, pattern=pattern, caps=caps, column=column,
                            free=len(free) if pattern else 0))
    _check_columns(groups)
    vdd, vss = str(supplies.get("vdd", "vdd")).lower(), str(supplies.get("vss", "vss")).lower()
    shielded = [net.lower() for net in _names(source.get("shielded", []))]
    if len(set(shielded)) != len(shielded) or {vdd, vss} & set(shielded):
        raise LayoutError(f"floorplan: shielded nets {' '.join(shielded)} must differ from each other and from the supplies")
    return Floorplan(groups=groups, cell=source.get("cell"), vdd=vdd, vss=vss, shielded=shielded,
                     classes=_classes(source.get("classes") or {}, {vdd, vss}))


def _classes(raw, rails):
    """Class of each net named under classes, by class name; nets left out are quiet."""
    if not isinstance(raw, dict):
        raise LayoutError("floorplan: classes must map a class to its nets")
    found = {}
    for kind, nets in raw.items():
        if kind not in NET_CLASSES:
            raise LayoutError(f"floorplan: net class {kind!r} is not one of {', '.join(NET_CLASSES)}")
        for net in _names(nets):
            net = net.lower()
            if net in rails or found.get(net, kind) != kind:
                raise LayoutError(f"floorplan: net {net} cannot be {kind}" + (f", it is {found[net]}" if net in found else ""))
            found[net] = kind
    return found


def columns(groups):
    """Groups in columns from left to right, each column listed from the bottom up."""
    found = []
    for group in groups:
        if group.column is not None and found and found[-1][0].column == group.column:
            found[-1].append(group)
        else:
            found.append([group])
    return found


def _check_columns(groups):
    seen = set()
    for column in columns(groups):
        name = column[0].column
        if name is None:
            continue
        if name in seen:
            raise LayoutError(f"floorplan: the groups of column {name} must follow each other")
        seen.add(name)
        holders = [group.name for group in column if group.caps]
        if len(holders) > 1:
            raise LayoutError(f"column {name}: caps are given on {', '.join(holders)}, but one group of a column holds them all")


def _names(raw):
    if isinstance(raw, str):
        return raw.split()
    if isinstance(raw, list):
        return [str(item) for item in raw]
    raise LayoutError(f"floorplan: cannot read the names {raw!r}")


def _row(group, raw):
    slots = []
    for item in _names(raw):
        text = item.strip().lower()
        match = DUMMY.fullmatch(text)
        if match:
            fingers = int(match.group(1)) if match.group(1) else None
            if fingers == 0:
                raise LayoutError(f"group {group}: dummy {text} has no fingers")
            slots.append(Slot(name=text, device=match.group(2) or "", dummy=True, fingers=fingers))
        else:
            slots.append(Slot(name=text, device=text))
    return slots


def check_floorplan(plan, circuit):
    devices = circuit.devices
    for name, device in devices.items():
        if device.kind == "res" and device.model not in DRAWN_RESISTORS:
            raise LayoutError(f"{name}: {device.model} is read but such resistors are not drawn yet, only {', '.join(DRAWN_RESISTORS)}")
    placed = Counter()
    for group in plan.groups:
        for row in group.rows:
            for slot in row:
                if slot.dummy:
                    continue
                if slot.device not in devices:
                    raise LayoutError(f"group {group.name}: floorplan names {slot.device}, which is not in the netlist")
                placed[slot.device] += 1
        for cap in group.caps:
            if cap not in devices:
                raise LayoutError(f"group {group.name}: floorplan names {cap}, which is not in the netlist")
            placed[cap] += devices[cap].m
    for name, device in devices.items():
        count = placed.get(name, 0)
        if count == 0:
            raise LayoutError(f"netlist device {name} is not placed in the floorplan")
        wanted = device.m
        if count != wanted:
            raise LayoutError(f"{name} has m={wanted} but is placed {count} times")
    for group in plan.groups:
        _check_group(plan, group, devices)


def _check_group(plan, group, devices):
    for row in group.rows:
        kinds = set()
        for index, slot in enumerate(row):
            if slot.dummy:
                template = dummy_template(row, index, devices)
                if template is None:
                    raise LayoutError(f"group {group.name}: dummy {slot.name} has no device to copy")
                kind = devices[template].kind
            else:
                kind = devices[slot.device].kind
            kinds.add(kind)
            if kind == "res":
                if group.kind != "nmos":
                    raise LayoutError(f"group {group.name}: {slot.device} is a resistor, which lies in an nmos group")
                body = devices[slot.device].nets["b"]
                if body != plan.vss:
                    raise LayoutError(f"{slot.device}: body is {body}, the substrate under the resistor is {plan.vss}")
                continue
            if group.kind == "cap" and kind != "cap":
                raise LayoutError(f"group {group.name}: {slot.device} is not a capacitor")
            if group.kind in ("nmos", "pmos") and kind != group.kind:
                raise LayoutError(f"group {group.name}: {slot.device or slot.name} is {kind}, the group is {group.kind}")
            if group.kind == "digital" and kind not in ("nmos", "pmos"):
                raise LayoutError(f"group {group.name}: {slot.device} is {kind}, a digital group holds transistors")
            if not slot.dummy and kind in ("nmos", "pmos"):
                body = devices[slot.device].nets["b"]
                wanted = plan.vdd if kind == "pmos" else plan.vss
                if body != wanted:
                    raise LayoutError(f"{slot.device}: body is {body}, the group ties it to {wanted}")
        if len(kinds - {"res"}) > 1:
            raise LayoutError(f"group {group.name}: a row mixes {', '.join(sorted(kinds))}")
    for cap in group.caps:
        if devices[cap].kind != "cap":
            raise LayoutError(f"group {group.name}: {cap} under caps is not a capacitor")


def dummy_template(row, index, devices):
    slot = row[index]
    if slot.device and slot.device not in ("nmos", "pmos"):
        if slot.device not in devices:
            raise LayoutError(f"dummy {slot.name} copies {slot.device}, which is not in the netlist")
        if devices[slot.device].kind not in ("nmos", "pmos"):
            raise LayoutError(f"dummy {slot.name} copies {slot.device}, which is no transistor")
        return slot.device
    order = sorted(range(len(row)), key=lambda other: (abs(other - index), other))
    for other in order:
        candidate = row[other]
        if candidate.dummy or devices[candidate.device].kind not in ("nmos", "pmos"):
            continue
        if not slot.device or devices[candidate.device].kind == slot.device:
            return candidate.device
    return None
