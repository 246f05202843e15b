import re
from dataclasses import dataclass, field

from .. import netlist
from . import rules
from .floorplan import load_floorplan
from .geometry import to_um
from .netlist import LayoutError, read_netlist

SERVO = "xinput/xservo/"
REPLICA_SERVO = "xinput/xrservo/"
INPUT = "xinput/"
BIAS = "xbias/"
COMPARATOR = "xcomp/"
DIGITAL_LENGTH = 0.15

# rough sizes in um, a little over what the planner draws, and a column height that leaves room for the lanes above
COLUMN_HEIGHT = 44.5
WIDEST_COLUMN = 160.0
WIDTH_STEP = 0.5
FINGER_SPACE = 0.33
UNIT_EDGE = 0.55
BAND_EDGE = 1.0
RES_EDGE = 4.2
CAP_EDGE = 2.2
# a ring no taller than twice the tap reach keeps every unit near a tap
RING_INNER = 2 * to_um(rules.TAP_REACH) - 1.0


@dataclass
class Part:
    name: str
    kind: str
    column: str
    items: list = field(default_factory=list)
    pattern: list = None
    caps: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    @property
    def margin(self):
        if self.kind == "digital":
            return to_um(rules.RING_CLEAR)
        return to_um(rules.RING_WIDTH + rules.RING_CLEAR)


def block_of(name):
    if name.startswith((SERVO, REPLICA_SERVO)):
        return "servo"
    for block, prefix in (("input", INPUT), ("bias", BIAS), ("comparator", COMPARATOR)):
        if name.startswith(prefix):
            return block
    return "top"


def role_of(device):
    if device.kind in ("nmos", "pmos") and device.l <= DIGITAL_LENGTH + 1e-9:
        return "digital"
    if device.kind == "res":
        return "nmos"
    return device.kind


def numbered(devices, prefix):
    pattern = re.compile(re.escape(prefix) + r"(\d+)")
    found = [(int(match.group(1)), name) for name in devices if (match := pattern.fullmatch(name))]
    return [name for _, name in sorted(found)]


def pair_pattern(a_units, b_units):
    """Two rows of a common-centroid pair, A B B A over B A A B, with a short dummy at each end."""
    if len(a_units) != len(b_units) or not a_units or len(a_units) % 4:
        raise LayoutError(f"the input pair needs a multiple of four units a side, found {len(a_units)} and {len(b_units)}")
    top, bottom = [], []
    for start in range(0, len(a_units), 4):
        a1, a2, a3, a4 = a_units[start:start + 4]
        b1, b2, b3, b4 = b_units[start:start + 4]
        top += [a1, b1, b2, a2]
        bottom += [b3, a3, a4, b4]
    return [["D2"] + top + ["D2"], ["D2"] + bottom + ["D2"]]


# sizes

def unit_size(devices, name):
    """Rough drawn width and height of one unit in um."""
    if name not in devices:
        return 2 * (0.35 + FINGER_SPACE) + UNIT_EDGE, 2.0 + BAND_EDGE
    device = devices[name]
    if device.kind == "res":
        return device.l + RES_EDGE, 0.4
    return device.nf * (device.l + FINGER_SPACE) + UNIT_EDGE, device.w / device.nf + BAND_EDGE


def cap_size(device):
    return device.w + CAP_EDGE, device.l + CAP_EDGE


def row_width(devices, row):
    gap = to_um(rules.SLOT_GAP)
    return sum(unit_size(devices, name)[0] for name in row) + gap * (len(row) - 1)


def channel_height(count):
    return to_um(rules.CHANNEL_EDGE * 2 + rules.TRACK_WIDTH + rules.TRACK_PITCH * (count - 1)) if count else 0.0


def row_height(devices, row, rails):
    gates, drains = set(), set()
    for name in row:
        if name not in devices:
            gates.add("rail")
            drains.add("rail")
            continue
        device = devices[name]
        if device.kind == "res":
            drains.add(device.nets["r0"])
            gates.add(device.nets["r1"])
        else:
            gates.add(device.nets["g"])
            drains.update((device.nets["d"], device.nets["s"]))
    if rails:
        drains.add("rail")
    band = max(unit_size(devices, name)[1] for name in row)
    return channel_height(len(gates)) + band + channel_height(len(drains)) + 2 * to_um(rules.BAND_GAP)


def part_height(devices, part):
    rows = (part.pattern or []) + part.rows
    if not rows:
        return 0.0
    digital = part.kind == "digital"
    height = sum(row_height(devices, row, digital) for row in rows) + to_um(rules.ROW_GAP) * (len(rows) - 1)
    return height + 2 * part.margin


def cap_band(devices, caps):
    if not caps:
        return 0.0, 0.0
    sizes = [cap_size(devices[name]) for name in caps for _ in range(devices[name].m)]
    return sum(width for width, _ in sizes) + to_um(rules.CAP_GAP) * (len(sizes) - 1), max(height for _, height in sizes)


# packing

def pack(devices, items, limit):
    """First-fit of items (devices kept side by side) into rows no wider than limit."""
    rows = []
    gap = to_um(rules.SLOT_GAP)
    for item in items:
        width = row_width(devices, item)
        for row in rows:
            if row_width(devices, row) + gap + width <= limit:
                row.extend(item)
                break
        else:
            rows.append(list(item))
    return rows


def pack_digital(devices, items, limit):
    rows = []
    for kind in ("pmos", "nmos"):
        rows += pack(devices, [item for item in items if devices[item[0]].kind == kind], limit - to_um(rules.TAP_WIDTH + rules.SLOT_GAP))
    return rows


def fill(devices, parts, limit):
    for part in parts:
        packer = pack_digital if part.kind == "digital" else pack
        part.rows = packer(devices, part.items, limit)


def holder(parts):
    """The analog group whose caps lie at the foot of the column, if any."""
    return next((part for part in parts if part.kind in ("nmos", "pmos") and (part.items or part.pattern)), None)


def column_height(devices, parts):
    caps = cap_band(devices, [name for part in parts for name in part.caps])[1]
    caps_top = caps + 2 * holder(parts).margin if caps else 0.0
    gap = to_um(rules.STACK_GAP)
    y = 0.0
    for part in parts:
        if part.kind == "digital" and caps:
            y = max(y, caps_top + gap)
        y += part_height(devices, part) + gap
    return max(y - gap, caps_top)


def column_fits(devices, parts):
    for part in parts:
        if part.kind in ("nmos", "pmos") and part_height(devices, part) - 2 * to_um(rules.RING_WIDTH) > RING_INNER:
            return False
    return column_height(devices, parts) <= COLUMN_HEIGHT


def fit_column(devices, parts):
    """The narrowest row limit at which the column keeps within its height, leaving the parts packed at it."""
    widest_item = max((row_width(devices, item) for part in parts for item in part.items), default=0.0)
    fixed = max((row_width(devices, row) for part in parts for row in part.pattern or []), default=0.0)
    limit = max(widest_item, fixed, 1.0)
    while limit <= WIDEST_COLUMN:
        fill(devices, parts, limit)
        if column_fits(devices, parts):
            return limit
        limit += WIDTH_STEP
    names = ", ".join(part.name for part in parts)
    raise LayoutError(f"column {parts[0].column} ({names}) does not fit {COLUMN_HEIGHT:g} um high within {WIDEST_COLUMN:g} um")


def column_width(devices, parts):
    rows = [row for part in parts for row in (part.pattern or []) + part.rows]
    return max(row_width(devices, row) for row in rows)


def place_caps(devices, columns, caps):
    """Caps to columns, the widest first, each where it widens the cell least. A column holds its caps at its foot."""
    widths = {name: column_width(devices, parts) for name, parts in columns.items()}
    held = {name: [] for name in columns}
    for cap in sorted(caps, key=lambda name: -cap_band(devices, [name])[0]):
        growth = {}
        for name, parts in columns.items():
            owner = holder(parts)
            if owner is None:
                continue
            owner.caps = held[name] + [cap]
            if column_fits(devices, parts):
                growth[name] = max(widths[name], cap_band(devices, owner.caps)[0]) - max(widths[name], cap_band(devices, held[name])[0])
            owner.caps = held[name]
        if not growth:
            raise LayoutError(f"the capacitor {cap} fits under no column")
        held[min(growth, key=growth.get)].append(cap)
    for name, parts in columns.items():
        if held[name]:
            holder(parts).caps = held[name]


# the channel

def pairs(devices, prefix, *couples):
    return [tuple(prefix + name for name in couple if prefix + name in devices) for couple in couples]


def channel_parts(devices):
    servo_n, servo_p = [], []
    for prefix in (SERVO, REPLICA_SERVO):
        servo_n += pairs(devices, prefix, ("xna", "xnb"), ("xnc", "xnf"))
        servo_p += pairs(devices, prefix, ("xt", "xp1", "xp2"), ("xpd", "xpe"))
    input_n = pairs(devices, INPUT, ("xf", "xrf"), ("xrt",), ("xk", "xrk"), ("xs", "xrs"))
    bias_n = pairs(devices, BIAS, ("xb0", "xb1"), ("xb3",), ("xb5",), ("xb8",))
    bias_p = pairs(devices, BIAS, ("xb2",), ("xb4",), ("xb6", "xb7"))
    load = pairs(devices, COMPARATOR, ("xla", "xlb"), ("xca", "xcb"), ("xga", "xgb"), ("xoc", "xod"))
    tails = [(name,) for name in numbered(devices, COMPARATOR + "xt")]
    gain = pairs(devices, COMPARATOR, ("xha", "xhb"), ("xxa", "xxb"), ("xoa", "xob"))
    pattern = pair_pattern(numbered(devices, COMPARATOR + "xma"), numbered(devices, COMPARATOR + "xmb"))
    parts = [
        Part("servo_n", "nmos", "servo", servo_n),
        Part("servo_p", "pmos", "servo", servo_p),
        Part("input_n", "nmos", "input", input_n),
        Part("logic", "digital", "input"),
        Part("bias_n", "nmos", "bias", bias_n),
        Part("bias_p", "pmos", "bias", bias_p),
        Part("load", "nmos", "front", load),
        Part("pair", "pmos", "front", pattern=pattern),
        Part("output_logic", "digital", "back"),
        Part("gain", "pmos", "back", tails + gain),
    ]
    for part in parts:
        part.items = [item for item in part.items if item]

    # whatever the lists above leave out goes to the group of its block and kind
    homes = {("servo", "nmos"): "servo_n", ("servo", "pmos"): "servo_p", ("servo", "digital"): "logic",
             ("input", "nmos"): "input_n", ("input", "pmos"): "servo_p", ("input", "digital"): "logic",
             ("bias", "nmos"): "bias_n", ("bias", "pmos"): "bias_p", ("bias", "digital"): "output_logic",
             ("comparator", "nmos"): "load", ("comparator", "pmos"): "gain", ("comparator", "digital"): "output_logic"}
    by_name = {part.name: part for part in parts}
    placed = {name for part in parts for item in part.items for name in item} | {name for row in pattern for name in row}
    caps = []
    top = []
    for name, device in devices.items():
        if name in placed:
            continue
        if device.kind == "cap":
            caps.append(name)
        elif block_of(name) == "top":
            top.append(name)
        else:
            by_name[homes[block_of(name), role_of(device)]].items.append((name,))

    # a device of the top cell joins the group of its kind that shares most nets with it
    for name in top:
        device = devices[name]
        role = role_of(device)
        nets = set(device.nets.values()) - {"vdd", "vss"}
        candidates = [part for part in parts if part.kind == role and part.pattern is None]
        if not candidates:
            raise LayoutError(f"the channel floorplan has no {role} group for {name}")
        shared = [len(nets & {net for item in part.items for member in item for net in devices[member].nets.values()})
                  for part in candidates]
        candidates[shared.index(max(shared))].items.append((name,))
    return parts, caps


def channel_groups(devices):
    """Group entries for load_floorplan, every device of the flat netlist placed once."""
    parts, caps = channel_parts(devices)
    columns = {}
    for part in parts:
        columns.setdefault(part.column, []).append(part)
    for column in columns.values():
        fit_column(devices, column)
    place_caps(devices, columns, caps)
    for column in columns.values():
        limit = max(fit_column(devices, column), cap_band(devices, [name for part in column for name in part.caps])[0])
        fill(devices, column, limit)
    groups = []
    for part in parts:
        entry = {"name": part.name, "kind": part.kind, "column": part.column}
        if part.rows:
            entry["rows"] = [" ".join(row) for row in part.rows]
        if part.pattern:
            entry["pattern"] = [" ".join(row) for row in part.pattern]
        if part.caps:
            entry["caps"] = part.caps
        if part.rows or part.pattern:
            groups.append(entry)
    return groups


def channel_floorplan(channel, cell):
    """The floorplan of the channel as the sizer made it, for draw_layout."""
    circuit = read_netlist(netlist.render_channel(channel, cell), cell)
    return load_floorplan({"cell": cell, "groups": channel_groups(circuit.devices)})
