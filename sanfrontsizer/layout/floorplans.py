import re
from collections import Counter
from dataclasses import dataclass, field

from .. import netlist
from . import rules
from .floorplan import load_floorplan
from .geometry import to_um
from .netlist import LayoutError, read_netlist
from .plan import apart, pack as track_pack

SERVO = "xinput/xservo/"
REPLICA_SERVO = "xinput/xrservo/"
INPUT = "xinput/"
BIAS = "xbias/"
TOT = "xtot/"
THRESHOLD = "xthr/"
LOGIC = "xlogic/"
COMPARATOR = "xcomp/"
BLOCKS = (("servo", (SERVO, REPLICA_SERVO)), ("input", INPUT), ("bias", BIAS), ("tot", TOT), ("threshold", THRESHOLD),
          ("logic", LOGIC), ("comparator", COMPARATOR))
DIGITAL_LENGTH = 0.15

# groups from left to right, each column from the bottom up. The anode switches stand at the foot of a column of
# their own, so that the anode's riser passes no driver track, with their drivers right above them and the ToT DAC
# next on the right, at the far end of md.
CHANNEL_PLAN = (
    ("input_n", "nmos", "input"),
    ("input_switches", "nmos", "steering"),
    ("input_drivers", "digital", "steering"),
    ("tot", "nmos", "tot"),
    ("bias_n", "nmos", "tot"),
    ("tot_switches", "digital", "tot"),
    ("servo_n", "nmos", "servo"),
    ("servo_p", "pmos", "servo"),
    ("lsb_n", "nmos", "threshold_lsb"),
    ("lsb_switches", "digital", "threshold_lsb"),
    ("lsb_p", "pmos", "threshold_lsb"),
    ("msb_n", "nmos", "threshold_msb"),
    ("msb_switches", "digital", "threshold_msb"),
    ("msb_p", "pmos", "threshold_msb"),
    ("bias_switches", "digital", "bias"),
    ("bias_p", "pmos", "bias"),
    ("load", "nmos", "front"),
    ("pair", "pmos", "front"),
    ("output_logic", "digital", "back"),
    ("gain", "pmos", "back"),
    ("logic", "digital", "logic"),
    ("blank", "pmos", "logic"),
)
HOMES = {("servo", "nmos"): "servo_n", ("servo", "pmos"): "servo_p", ("servo", "digital"): "input_drivers",
         ("input", "nmos"): "input_n", ("input", "pmos"): "servo_p", ("input", "digital"): "input_drivers",
         ("tot", "nmos"): "tot", ("tot", "digital"): "tot_switches",
         ("threshold", "nmos"): "lsb_n", ("threshold", "pmos"): "lsb_p", ("threshold", "digital"): "lsb_switches",
         ("bias", "nmos"): "bias_n", ("bias", "pmos"): "bias_p", ("bias", "digital"): "bias_switches",
         ("logic", "pmos"): "blank", ("logic", "digital"): "logic",
         ("comparator", "nmos"): "load", ("comparator", "pmos"): "gain", ("comparator", "digital"): "output_logic"}
# the comparator's inputs run in a shielded corridor along the vss rail, anode below vth
SHIELDED = ("anode", "vth")
# each cap goes to the foot of a column: c_in over the quiet followers, where it comes down to the corridor left of
# every descent of vth, the threshold reference over the ToT mirror, and the blanking cap stays with its one-shot, away
# from the anode
CAP_HOSTS = {INPUT + "xcin": ("input",), INPUT + "xcref": ("tot",), LOGIC + "xcq": ("logic",)}
CAP_COLUMNS = ("servo", "input", "tot")
# the two largest threshold bits take a column of their own, as one column of all five would be too tall for its switches
THRESHOLD_MSB_BITS = 2

# an analog nmos of the input stage on the ToT DAC's output, a cascode for one, stands in the DAC's column, so that the
# output stays off the bus
DAC_OUTPUT = "md"
# the comparator's latch and output stage swing rail to rail on long devices, which the rule on drivers below misses
SWITCHING = ("xcomp/qa", "xcomp/qb", "xcomp/o1", "xcomp/o2")
# the switch nodes of both DACs move only with their codes
STATIC_BLOCKS = (THRESHOLD, TOT)

# rough sizes in um, a little over what the planner draws, and a column height that leaves room for the lanes above
COLUMN_HEIGHT = 46.0
WIDEST_COLUMN = 240.0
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
    for block, prefix in BLOCKS:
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

def unit_size(devices, name, row=()):
    """Rough drawn width and height of one unit in um; a dummy copies the nearest transistor of its row."""
    if name not in devices:
        index = row.index(name) if name in row else 0
        nearest = sorted((abs(other - index), other) for other, member in enumerate(row)
                         if member in devices and devices[member].kind in ("nmos", "pmos"))
        if not nearest:
            return 2 * (0.35 + FINGER_SPACE) + UNIT_EDGE, 2.0 + BAND_EDGE
        template = devices[row[nearest[0][1]]]
        digits = re.fullmatch(r"d(\d*)", name, re.IGNORECASE)
        fingers = int(digits.group(1)) if digits and digits.group(1) else template.nf
        return fingers * (template.l + FINGER_SPACE) + UNIT_EDGE, template.w / template.nf + BAND_EDGE
    device = devices[name]
    if device.kind == "res":
        return device.l + RES_EDGE, 0.4
    if apart(device, SHIELDED):
        return device.nf * (device.l + FINGER_SPACE + UNIT_EDGE + to_um(rules.SLOT_GAP)) - to_um(rules.SLOT_GAP), device.w / device.nf + BAND_EDGE
    return device.nf * (device.l + FINGER_SPACE) + UNIT_EDGE, device.w / device.nf + BAND_EDGE


def cap_size(device):
    return device.w + CAP_EDGE, device.l + CAP_EDGE


def row_width(devices, row):
    gap = to_um(rules.SLOT_GAP)
    return sum(unit_size(devices, name, row)[0] for name in row) + gap * (len(row) - 1)


def pattern_width(devices, pattern):
    """Width of pattern rows, whose columns line up and take the widest unit of each."""
    if not pattern:
        return 0.0
    widths = [max(unit_size(devices, row[column], row)[0] for row in pattern) for column in range(len(pattern[0]))]
    return sum(widths) + to_um(rules.SLOT_GAP) * (len(widths) - 1)


def channel_height(count):
    return to_um(rules.CHANNEL_EDGE * 2 + rules.TRACK_WIDTH + rules.TRACK_PITCH * (count - 1)) if count else 0.0


def row_kind(devices, row):
    return next(devices[name].kind for name in row if name in devices)


def row_terminals(devices, row, digital):
    """Rough x of the gate and drain terminals of a row, by net, and the height of its band."""
    rail = "vdd" if row_kind(devices, row) == "pmos" else "vss"
    gates, drains = {}, {}
    gap = to_um(rules.SLOT_GAP)
    reach = to_um(rules.TAP_REACH)
    x = run = 0.0
    band = to_um(rules.TAP_HEIGHT) if digital else 0.0
    for number, name in enumerate(row):
        width, height = unit_size(devices, name, row)
        band = max(band, height)
        if digital and (number == 0 or run + gap + width > reach):
            drains.setdefault(rail, []).append(x)
            x += to_um(rules.TAP_WIDTH) + gap
            run = 0.0
        device = devices.get(name)
        if device is None:
            gates.setdefault(rail, []).append(x + width / 2)
            drains.setdefault(rail, []).extend((x, x + width))
        elif device.kind == "res":
            drains.setdefault(device.nets["r0"], []).append(x)
            gates.setdefault(device.nets["r1"], []).append(x + width)
        else:
            gates.setdefault(device.nets["g"], []).append(x + width / 2)
            pitch = device.l + FINGER_SPACE
            for stripe in range(device.nf + 1):
                net = device.nets["d"] if stripe % 2 == 0 else device.nets["s"]
                drains.setdefault(net, []).append(x + UNIT_EDGE / 2 + stripe * pitch)
        x += width + gap
        run += width + gap
    return gates, drains, band


def tracks(points, shared):
    """Tracks of one channel: a net with a spine runs from the left edge, the others share tracks where they do not overlap."""
    end = to_um(rules.TRACK_END)
    spans = {net: (-1.0 if net in shared else min(xs) - end, max(xs) + end) for net, xs in points.items()}
    return track_pack(spans, to_um(rules.TRACK_SPACE))[1]


def row_height(devices, row, digital, shared):
    gates, drains, band = row_terminals(devices, row, digital)
    return channel_height(tracks(gates, shared)) + band + channel_height(tracks(drains, shared)) + 2 * to_um(rules.BAND_GAP)


def part_rows(part):
    return (part.pattern or []) + part.rows


def shared_nets(devices, parts):
    """Nets that reach a spine: the rails and nets of the top cell, nets in two channels of the column or outside it."""
    members = {name for part in parts for row in part_rows(part) for name in row}
    outside = {net for name, device in devices.items() if name not in members for net in device.nets.values()}
    counts = Counter()
    for part in parts:
        for row in part_rows(part):
            gates, drains, _ = row_terminals(devices, row, part.kind == "digital")
            counts.update(gates.keys())
            counts.update(drains.keys())
    return {net for net, count in counts.items() if count > 1 or "/" not in net or net in outside}


def part_height(devices, part, shared):
    rows = part_rows(part)
    if not rows:
        return 0.0
    digital = part.kind == "digital"
    height = sum(row_height(devices, row, digital, shared) for row in rows) + to_um(rules.ROW_GAP) * (len(rows) - 1)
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
    shared = shared_nets(devices, parts)
    caps = cap_band(devices, [name for part in parts for name in part.caps])[1]
    caps_top = caps + 2 * holder(parts).margin if caps else 0.0
    gap = to_um(rules.STACK_GAP)
    y = 0.0
    for part in parts:
        if part.kind == "digital" and caps:
            y = max(y, caps_top + gap)
        y += part_height(devices, part, shared) + gap
    return max(y - gap, caps_top)


def column_fits(devices, parts):
    shared = shared_nets(devices, parts)
    for part in parts:
        if part.kind in ("nmos", "pmos") and part_height(devices, part, shared) - 2 * to_um(rules.RING_WIDTH) > RING_INNER:
            return False
    return column_height(devices, parts) <= COLUMN_HEIGHT


def fit_column(devices, parts):
    """The narrowest row limit at which the column keeps within its height, leaving the parts packed at it."""
    widest_item = max((row_width(devices, item) for part in parts for item in part.items), default=0.0)
    fixed = max((pattern_width(devices, part.pattern) for part in parts), default=0.0)
    limit = max(widest_item, fixed, 1.0)
    while limit <= WIDEST_COLUMN:
        fill(devices, parts, limit)
        if column_fits(devices, parts):
            return limit
        limit += WIDTH_STEP
    names = ", ".join(part.name for part in parts)
    raise LayoutError(f"column {parts[0].column} ({names}) does not fit {COLUMN_HEIGHT:g} um high within {WIDEST_COLUMN:g} um")


def column_width(devices, parts):
    rows = [row for part in parts for row in part.rows]
    return max([row_width(devices, row) for row in rows] + [pattern_width(devices, part.pattern) for part in parts])


def refitted_width(devices, parts):
    """Width of a column packed anew to hold its caps, or None where no width lets it fit."""
    try:
        fit_column(devices, parts)
    except LayoutError:
        return None
    return max(column_width(devices, parts), cap_band(devices, holder(parts).caps)[0])


def place_caps(devices, columns, caps, hosts=None, own_hosts=None):
    """Caps to columns (to those named in hosts, or in own_hosts for a cap listed there), the widest first, each where
    it widens the cell least and, among those, next to its own nets. A column holds its caps at its foot, and one
    that would grow too tall for them is packed anew, wider."""
    widths = {name: column_width(devices, parts) for name, parts in columns.items()}
    held = {name: [] for name in columns}

    def allowed(cap):
        return (own_hosts or {}).get(cap, hosts)

    def choices(cap):
        return len(columns) if allowed(cap) is None else len(allowed(cap))

    for cap in sorted(caps, key=lambda name: (choices(name), -cap_band(devices, [name])[0], name)):
        nets = set(devices[cap].nets.values())
        cost = {}
        for name, parts in columns.items():
            owner = holder(parts)
            if owner is None or allowed(cap) is not None and name not in allowed(cap):
                continue
            owner.caps = held[name] + [cap]
            if column_fits(devices, parts):
                width = max(widths[name], cap_band(devices, owner.caps)[0])
            else:
                kept = [part.rows for part in parts]
                width = refitted_width(devices, parts)
                for part, rows in zip(parts, kept):
                    part.rows = rows
            if width is not None:
                growth = width - max(widths[name], cap_band(devices, held[name])[0])
                members = [member for part in parts for row in part_rows(part) for member in row if member in devices]
                elsewhere = not nets & {net for member in members for net in devices[member].nets.values()} - {"vdd", "vss"}
                cost[name] = (growth, elsewhere)
            owner.caps = held[name]
        if not cost:
            raise LayoutError(f"the capacitor {cap} fits under no column")
        chosen = min(cost, key=cost.get)
        held[chosen].append(cap)
        parts = columns[chosen]
        holder(parts).caps = held[chosen]
        if not column_fits(devices, parts):
            widths[chosen] = refitted_width(devices, parts)
        holder(parts).caps = []
    for name, parts in columns.items():
        if held[name]:
            holder(parts).caps = held[name]


# the channel

def pairs(devices, prefix, *couples):
    return [tuple(prefix + name for name in couple if prefix + name in devices) for couple in couples]


def gate_items(devices, prefix):
    """The pull-up and the pull-down of each gate instance under prefix, each kept side by side."""
    found = {}
    for name, device in devices.items():
        if name.startswith(prefix) and "/" in name[len(prefix):]:
            found.setdefault((name.rsplit("/", 1)[0], device.kind), []).append(name)
    return [tuple(sorted(names)) for _, names in sorted(found.items())]


def mirror_pattern(devices, reference, outputs):
    """Two rows of a mirror. The two largest outputs share the centre column, the reference halves stand point symmetric
    beside it, each between two outputs, the smaller outputs lie further out, a slot left over takes a dummy as wide as
    its column, and a one-finger dummy ends each row."""
    if len(reference) != 2 or len(outputs) < 6:
        raise LayoutError(f"the ToT mirror needs two reference halves and six outputs, found {len(reference)} and {len(outputs)}")
    first, second = (devices[name].nf for name in reference)
    if first != second:
        raise LayoutError(f"the ToT reference halves differ, {first} and {second} fingers")
    ordered = sorted(outputs, key=lambda name: (-devices[name].nf, name))
    rest = ordered[4:]
    depth = -(-len(rest) // 4)
    left = [[None, None] for _ in range(depth)]
    right = [[None, None] for _ in range(depth)]
    # the slots beside the reference halves come first
    slots = [slot for column in range(depth) for slot in ((left[column], 0), (right[column], 1), (left[column], 1), (right[column], 0))]
    for name, (column, row) in zip(rest, slots):
        column[row] = name

    def filled(column):
        fingers = max((devices[name].nf for name in column if name), default=1)
        return [name or f"D{fingers}" for name in column]

    left = [filled(column) for column in left[::-1]]
    right = [filled(column) for column in right]
    top = [column[0] for column in left] + [reference[0], ordered[0], ordered[3]] + [column[0] for column in right]
    bottom = [column[1] for column in left] + [ordered[2], ordered[1], reference[1]] + [column[1] for column in right]
    return [["D1"] + top + ["D1"], ["D1"] + bottom + ["D1"]]


def single(names):
    return [(name,) for name in names]


def channel_items(devices):
    """Devices of each group of the channel, in the order they are packed, and the patterns of the matched groups.
    A device on a shielded net comes first in its group, nearest the riser at the group's left."""
    servo_n, servo_p = pairs(devices, INPUT, ("xrt",)), []
    for prefix in (SERVO, REPLICA_SERVO):
        # each mirror diode is ten 6 um fingers, too long to stand beside its twin
        servo_n += pairs(devices, prefix, ("xna",), ("xnb",), ("xnc", "xnf"))
        servo_p += pairs(devices, prefix, ("xt", "xp1", "xp2"), ("xpd", "xpe"))
    bits = len(numbered(devices, THRESHOLD + "xp"))
    inverters = gate_items(devices, THRESHOLD)
    threshold = {}
    for bit in range(bits):
        side = "msb" if bit >= bits - THRESHOLD_MSB_BITS else "lsb"
        threshold.setdefault(f"{side}_n", []).extend(pairs(devices, THRESHOLD, (f"xn{bit}",)))
        threshold.setdefault(f"{side}_p", []).extend(pairs(devices, THRESHOLD, (f"xp{bit}",)))
        # the switch on vth stands beside its series switch, so that the node between them needs no track
        threshold.setdefault(f"{side}_vth", []).extend(pairs(devices, THRESHOLD, (f"xpb{bit}", f"xpa{bit}"), (f"xnb{bit}", f"xna{bit}")))
        threshold.setdefault(f"{side}_switches", []).extend(item for item in inverters if item[0].startswith(f"{THRESHOLD}xi{bit}/"))
    for side in ("lsb", "msb"):
        threshold[f"{side}_switches"] = threshold.pop(f"{side}_vth", []) + threshold.get(f"{side}_switches", [])
    items = {
        "servo_n": servo_n,
        "servo_p": servo_p,
        "input_n": pairs(devices, INPUT, ("xf", "xrf"), ("xk", "xrk")),
        # hold and restore nearest the riser and the wide en_tot_b switch beside the md pair: of the orders tried, this
        # one coupled least into the anode in extraction
        "input_switches": pairs(devices, INPUT, ("xsh",), ("xsr",), ("xst",), ("xsa", "xsb")),
        "input_drivers": [item for item in gate_items(devices, INPUT) if all(role_of(devices[name]) == "digital" for name in item)],
        "tot_switches": single(numbered(devices, TOT + "xw")),
        **threshold,
        "bias_n": pairs(devices, BIAS, ("xb0", "xb1"), ("xb3",), ("xb5",)),
        "bias_p": pairs(devices, BIAS, ("xb6",), ("xb7",), ("xb2",), ("xb4",)),
        "logic": gate_items(devices, LOGIC),
        "load": pairs(devices, COMPARATOR, ("xla", "xlb"), ("xca", "xcb"), ("xga", "xgb"), ("xoc", "xod")),
        "gain": single(numbered(devices, COMPARATOR + "xt")) + pairs(devices, COMPARATOR, ("xha", "xhb"), ("xxa", "xxb"), ("xoa", "xob")),
    }
    patterns = {
        "tot": mirror_pattern(devices, numbered(devices, TOT + "xr"), numbered(devices, TOT + "xi") + numbered(devices, TOT + "xu")),
        "pair": pair_pattern(numbered(devices, COMPARATOR + "xma"), numbered(devices, COMPARATOR + "xmb")),
    }
    return items, patterns


def channel_parts(devices):
    items, patterns = channel_items(devices)
    parts = []
    for name, kind, column in CHANNEL_PLAN:
        parts.append(Part(name, kind, column, [item for item in items.get(name, []) if item], pattern=patterns.get(name)))

    # whatever channel_items leaves out goes to the group of its block and kind
    by_name = {part.name: part for part in parts}
    placed = {name for part in parts for item in part.items for name in item}
    placed |= {name for part in parts for row in part.pattern or [] for name in row}
    caps = []
    top = []
    for name, device in devices.items():
        if name in placed:
            continue
        home = HOMES.get((block_of(name), role_of(device)))
        if role_of(device) == "nmos" and DAC_OUTPUT in device.nets.values() and block_of(name) == "input":
            home = "bias_n"
        if device.kind == "cap":
            caps.append(name)
        elif block_of(name) == "top":
            top.append(name)
        elif home is None:
            raise LayoutError(f"the channel floorplan has no {role_of(device)} group in the {block_of(name)} block for {name}")
        else:
            by_name[home].items.append((name,))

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
    place_caps(devices, columns, caps, CAP_COLUMNS, CAP_HOSTS)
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


def net_classes(circuit, rails=("vdd", "vss")):
    """Switching, static and quiet nets. Control ports that reach only digital gates are static, as is a logic net
    that digital devices gated by static nets drive from a rail. A net that a digital device with any other gate drives
    from a rail is switching, and so is a node inside a digital stack next to a switching net. The DAC switch nodes
    are static and the rest is quiet."""
    devices = circuit.devices
    rails = set(rails)
    digital = [device for device in devices.values() if role_of(device) == "digital"]
    terminals = {}
    for device in devices.values():
        for terminal, net in device.nets.items():
            terminals.setdefault(net, []).append((device, terminal))
    ports = {port.lower() for port in circuit.ports}

    def channels(device):
        return (device.nets["d"], device.nets["s"]), (device.nets["s"], device.nets["d"])

    static = {net for net in ports - rails
              if all(terminal == "g" and role_of(device) == "digital" for device, terminal in terminals[net])}
    for device in digital:
        for net, other in channels(device):
            if device.nets["g"] in static and other in rails and net not in rails and net not in ports and all(
                    role_of(owner) == "digital" and (terminal == "g" or owner.nets["g"] in static) for owner, terminal in terminals[net]):
                static.add(net)
    switching = {net for net in SWITCHING if net in terminals}
    for device in digital:
        for net, other in channels(device):
            if device.nets["g"] not in static and other in rails and net not in rails | static:
                switching.add(net)
    inner = {net for net, found in terminals.items() if net not in ports and net not in rails
             and all(role_of(device) == "digital" and terminal in ("d", "s") for device, terminal in found)}
    grown = True
    while grown:
        grown = False
        for device in digital:
            for net, other in channels(device):
                if net in inner and other in switching and net not in switching:
                    switching.add(net)
                    grown = True
    classes = {net: "quiet" for net in terminals if net not in rails}
    classes.update({net: "static" for net in terminals if net.startswith(STATIC_BLOCKS)})
    classes.update({net: "static" for net in static})
    classes.update({net: "switching" for net in switching})
    return classes


def channel_floorplan(channel, cell):
    """The floorplan of the channel as the sizer made it, for draw_layout."""
    circuit = read_netlist(netlist.render_channel(channel, cell), cell)
    classes = net_classes(circuit)
    return load_floorplan({"cell": cell, "groups": channel_groups(circuit.devices), "shielded": list(SHIELDED),
                           "classes": {kind: sorted(net for net, found in classes.items() if found == kind)
                                       for kind in ("switching", "static")}})
