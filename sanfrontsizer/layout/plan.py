from collections import defaultdict
from dataclasses import dataclass, field

from . import rules
from .devices import Variant
from .floorplan import NET_CLASSES, columns, dummy_template
from .geometry import Rect, bounding, centred, to_um
from .netlist import LayoutError


class HopError(LayoutError):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


@dataclass
class Ring:
    group: str
    kind: str
    cell: str
    box: Rect
    tap: str

    def record(self):
        return {"group": self.group, "kind": self.kind, "cell": self.cell, "tap": self.tap, "box_um": self.box.microns()}


@dataclass
class Unit:
    name: str
    cell: object
    nets: list
    gate: str = None
    tap: str = None
    x: int = 0
    y: int = 0
    extent: Rect = None
    drains: list = field(default_factory=list)
    gate_pad: Rect = None

    def box(self):
        return self.extent.moved(self.x, self.y)


@dataclass
class Channel:
    nets: list
    spans: dict = field(default_factory=dict)
    lanes: dict = field(default_factory=dict)
    count: int = 0
    y0: int = 0
    shield: tuple = None
    shield_lane: int = 0

    @property
    def height(self):
        return channel_height(self.count)

    def lane_y(self, lane):
        return self.y0 + rules.CHANNEL_EDGE + rules.TRACK_WIDTH // 2 + lane * rules.TRACK_PITCH

    def track_y(self, net):
        return self.lane_y(self.lanes[net])


@dataclass
class Row:
    units: list
    kind: str
    band: int = 0
    gates: Channel = None
    drains: Channel = None
    bridges: list = field(default_factory=list)
    bare: set = field(default_factory=set)


@dataclass
class GroupPlan:
    group: object
    rows: list
    caps: list
    nets: dict
    spines: list = field(default_factory=list)
    spine_x: dict = field(default_factory=dict)
    riser_x: dict = field(default_factory=dict)
    hop_x: dict = field(default_factory=dict)
    x0: int = 0
    x1: int = 0
    y0: int = 0
    y1: int = 0

    @property
    def margin(self):
        if self.group.kind in ("nmos", "pmos"):
            return rules.RING_WIDTH + rules.RING_CLEAR
        return rules.RING_CLEAR


@dataclass
class ColumnPlan:
    entries: list
    spines: list = field(default_factory=list)
    spine_x: dict = field(default_factory=dict)
    spine_top: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    risers: list = field(default_factory=list)
    riser_x: dict = field(default_factory=dict)
    shield: tuple = None
    x0: int = 0
    x1: int = 0

    @property
    def holder(self):
        return next((entry for entry in self.entries if entry.caps), None)


@dataclass
class Shapes:
    paint: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, layer, rect):
        self.paint.append((layer, rect))


@dataclass
class Drawing:
    cell: str
    width: int
    height: int
    top: Shapes
    rings: list
    ring_shapes: dict
    labels: list
    comments: list

    @property
    def width_um(self):
        return to_um(self.width)

    @property
    def height_um(self):
        return to_um(self.height)


def apart(device, shielded):
    """Whether a transistor is drawn finger by finger with contacts in local interconnect alone, as one with a source
    or drain on a shielded net is: its fingers then share no gate contact bar above the stripes."""
    return device.kind in ("nmos", "pmos") and bool({device.nets["d"], device.nets["s"]} & set(shielded))


def mos_variant(device, shielded=()):
    # the generator takes the width of one finger, the netlist gives the total
    finger = round(device.w / device.nf / 0.005) * 0.005
    if abs(finger * device.nf - device.w) > 0.005 * device.w:
        raise LayoutError(f"{device.name}: W={device.w:g} over nf={device.nf} is off the 5 nm grid")
    if apart(device, shielded):
        return Variant(device.model, round(finger, 3), device.l, 1, li_only=True)
    return Variant(device.model, round(finger, 3), device.l, device.nf)


def cap_variant(device):
    return Variant(device.model, device.w, device.l)


def res_variant(device):
    return Variant(device.model, device.w, device.l)


def dummy_variant(device, fingers):
    if fingers is None:
        return mos_variant(device)
    variant = mos_variant(device)
    return Variant(variant.model, variant.w, variant.l, fingers)


def slot_variant(row, index, devices, shielded=()):
    slot = row[index]
    if slot.dummy:
        return dummy_variant(devices[dummy_template(row, index, devices)], slot.fingers)
    device = devices[slot.device]
    if device.kind in ("nmos", "pmos"):
        return mos_variant(device, shielded)
    return {"cap": cap_variant, "res": res_variant}[device.kind](device)


def gate_geometry(cell):
    bottom = cell.pads_bottom
    bar = Rect(bottom[0].x0, bottom[0].y0 - rules.GATE_BAR, bottom[-1].x1, bottom[0].y0)
    centre = (bottom[0].x0 + bottom[-1].x1) // 2
    mcon = centred(centre, bar.cy, rules.CONTACT, rules.CONTACT)
    pad = Rect(centre - rules.STUB_WIDTH // 2, mcon.y0 - rules.GATE_PAD_PAST_MCON, centre + rules.STUB_WIDTH // 2,
               mcon.y1 + rules.GATE_PAD_PAST_MCON)
    shapes = {"bar": bar, "mcon": mcon, "pad": pad}
    if cell.pads_top:
        # with alternating gate contacts the top ones reach the bottom bar through a local interconnect loop on the left
        top = cell.pads_top
        side_x1 = cell.stripe_li[0].x0 - rules.LI_SPACE
        side = Rect(side_x1 - rules.LI_SIDE, bar.y0, side_x1, top[0].y1 + rules.GATE_BAR)
        shapes["bar"] = Rect(side.x0, bar.y0, bar.x1, bar.y1)
        shapes["top"] = Rect(side.x0, top[0].y1, top[-1].x1, top[0].y1 + rules.GATE_BAR)
        shapes["side"] = side
    return shapes


def unit_extent(cell):
    if cell.variant.is_cap:
        return cell.bbox
    return bounding([cell.bbox] + list(gate_geometry(cell).values()))


def channel_height(count):
    if count == 0:
        return 0
    return 2 * rules.CHANNEL_EDGE + (count - 1) * rules.TRACK_PITCH + rules.TRACK_WIDTH


def lane_side(columns, index, capped):
    """0 for a lane that leaves column index only to the left, 2 only to the right, 1 for both ways or none."""
    left = any(column < index for column in columns)
    right = capped or any(column > index for column in columns)
    return 1 if left == right else 0 if left else 2


def subtract(rect, holes):
    """Rectangles that cover rect outside the holes."""
    holes = [hole for hole in holes if hole.overlaps(rect)]
    xs = sorted({rect.x0, rect.x1} | {min(max(value, rect.x0), rect.x1) for hole in holes for value in (hole.x0, hole.x1)})
    pieces = []
    for left, right in zip(xs, xs[1:]):
        cuts = sorted((max(hole.y0, rect.y0), min(hole.y1, rect.y1)) for hole in holes if hole.x0 < right and left < hole.x1)
        y = rect.y0
        for low, high in cuts:
            if low > y:
                pieces.append(Rect(left, y, right, low))
            y = max(y, high)
        if y < rect.y1:
            pieces.append(Rect(left, y, right, rect.y1))
    return pieces


def clusters(ys, gap):
    """Sorted values in runs whose neighbours lie closer than gap, as (lowest, highest) of each run."""
    runs = []
    for y in sorted(ys):
        if runs and y - runs[-1][1] < gap:
            runs[-1][1] = y
        else:
            runs.append([y, y])
    return [tuple(run) for run in runs]


def pack(spans, gap):
    """Left-edge assignment of spans (net -> (x0, x1)) to shared tracks."""
    ends = []
    lanes = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for number, end in enumerate(ends):
            if end + gap <= x0:
                lanes[net] = number
                ends[number] = x1
                break
        else:
            lanes[net] = len(ends)
            ends.append(x1)
    return lanes, len(ends)


class Planner:
    barred = frozenset()

    def __init__(self, circuit, floorplan, cells):
        self.circuit = circuit
        self.plan = floorplan
        self.cells = cells
        self.devices = circuit.devices
        self.barred = set()
        self.ports = [port.lower() for port in circuit.ports]
        self.rails = {floorplan.vdd, floorplan.vss}
        missing = sorted(rail for rail in self.rails if rail not in self.ports)
        if missing:
            raise LayoutError(f"supply {', '.join(missing)} is not a port of {circuit.name}")
        self.shielded = list(floorplan.shielded)
        absent = [net for net in self.shielded if net not in circuit.nets()]
        if absent:
            raise LayoutError(f"shielded net {', '.join(absent)} is not in {circuit.name}")

    def rail_of(self, kind):
        return self.plan.vdd if kind == "pmos" else self.plan.vss

    # units and rows

    def mos_unit(self, name, dummy_of=None, fingers=None):
        device = self.devices[dummy_of or name]
        cell = self.cells[dummy_variant(device, fingers) if dummy_of else mos_variant(device, self.shielded)]
        pad = gate_geometry(cell)["pad"]
        if dummy_of:
            rail = self.rail_of(device.kind)
            return Unit(name="dummy", cell=cell, nets=[rail] * len(cell.stripes), gate=rail, extent=unit_extent(cell),
                        drains=cell.stripes, gate_pad=pad)
        nets = [device.nets["d"] if number % 2 == 0 else device.nets["s"] for number in range(len(cell.stripes))]
        return Unit(name=name, cell=cell, nets=nets, gate=device.nets["g"], extent=unit_extent(cell), drains=cell.stripes, gate_pad=pad)

    def fingers(self, name):
        """The units of one transistor: itself, or one unit for each finger where it is drawn apart."""
        device = self.devices[name]
        if not apart(device, self.shielded):
            return [self.mos_unit(name)]
        return [self.mos_unit(name) for _ in range(device.nf)]

    def res_unit(self, name):
        # the left end joins the channel above the row and the right end the one below, like a drain and a gate; a
        # shielded end goes left, away from the neighbour on the right
        device = self.devices[name]
        cell = self.cells[res_variant(device)]
        left, right = cell.ends
        first, second = device.nets["r0"], device.nets["r1"]
        if second in self.shielded and first not in self.shielded:
            first, second = second, first
        return Unit(name=name, cell=cell, nets=[first], gate=second, extent=cell.bbox, drains=[left], gate_pad=right)

    def cap_unit(self, name):
        device = self.devices[name]
        cell = self.cells[cap_variant(device)]
        return Unit(name=name, cell=cell, nets=[device.nets["c0"], device.nets["c1"]], extent=cell.bbox)

    def build(self, group):
        if group.kind == "cap":
            caps = [self.cap_unit(slot.device) for slot in group.rows[0]]
            return GroupPlan(group=group, rows=[], caps=caps, nets={})
        rows = []
        for row in reversed(group.rows):
            units = []
            for index, slot in enumerate(row):
                if slot.dummy:
                    units.append(self.mos_unit(None, dummy_of=dummy_template(row, index, self.devices), fingers=slot.fingers))
                elif self.devices[slot.device].kind == "res":
                    units.append(self.res_unit(slot.device))
                else:
                    units.extend(self.fingers(slot.device))
            kind = group.kind
            if group.kind == "digital":
                kind = self.devices[dummy_template(row, 0, self.devices) if row[0].dummy else row[0].device].kind
                units = self.with_taps(self.orient(units), kind)
            drains = sorted({net for unit in units for net in unit.nets})
            gates = sorted({unit.gate for unit in units if unit.gate})
            rows.append(Row(units=units, kind=kind, gates=Channel(nets=gates), drains=Channel(nets=drains)))
        caps = [self.cap_unit(name) for name in group.caps for _ in range(self.devices[name].m)]
        nets = defaultdict(int)
        for row in rows:
            for net in row.drains.nets + row.gates.nets:
                nets[net] += 1
        return GroupPlan(group=group, rows=rows, caps=caps, nets=dict(nets))

    def with_taps(self, units, kind):
        # a tap at the start and then before any unit that would end too far from the last one
        def tap():
            return Unit(name="tap", cell=None, nets=[self.rail_of(kind)], tap="nsd" if kind == "pmos" else "psd",
                        extent=Rect(0, 0, rules.TAP_WIDTH, rules.TAP_HEIGHT))
        placed = [tap()]
        run = 0
        for unit in units:
            if run and run + rules.SLOT_GAP + unit.extent.width > rules.TAP_REACH:
                placed.append(tap())
                run = 0
            placed.append(unit)
            run += rules.SLOT_GAP + unit.extent.width
        return placed

    def check_tap_reach(self, entry):
        if entry.group.kind not in ("nmos", "pmos"):
            return
        inner = Rect(entry.x0, entry.y0, entry.x1, entry.y1).grown(-rules.RING_WIDTH)
        for row in entry.rows:
            for unit in row.units:
                box = unit.box()
                reach = min(box.x1 - inner.x0, inner.x1 - box.x0, box.y1 - inner.y0, inner.y1 - box.y0)
                if reach > rules.TAP_REACH:
                    raise LayoutError(f"group {entry.group.name}: {unit.name} lies {to_um(reach):.1f} um from the guard ring, "
                                      f"over the {to_um(rules.TAP_REACH):g} um that latch-up rules allow; split the group")

    # terminals

    def drain_points(self, unit):
        if unit.tap:
            return [(unit.nets[0], unit.x + rules.TAP_WIDTH // 2)]
        return [(net, stripe.cx + unit.x) for net, stripe in zip(unit.nets, unit.drains)]

    def gate_point(self, unit):
        return unit.gate, unit.gate_pad.cx + unit.x

    # placement

    def assign_spines(self, stacks):
        presence = defaultdict(set)
        for index, stack in enumerate(stacks):
            stack.nets = defaultdict(int)
            for entry in stack.entries:
                for net, count in entry.nets.items():
                    presence[net].add(index)
                    stack.nets[net] += count
        cap_nets = {net for stack in stacks for entry in stack.entries for unit in entry.caps for net in unit.nets}
        # a net in one channel of a column and in the next column on the right hops there on its track, off the bus
        self.hops = {}
        for net, found in presence.items():
            left = min(found)
            if (len(found) == 2 and max(found) == left + 1 and stacks[left].nets[net] == 1 and net not in self.rails and net not in self.barred
                    and net not in self.shielded and net not in cap_nets and net not in self.ports):
                self.hops[net] = left + 1
        self.lane_nets = sorted(net for net in set(presence) | cap_nets if net not in self.rails and net not in self.hops
                                and net not in self.shielded and (len(presence[net]) > 1 or net in cap_nets))
        self.port_home = {}
        for net in self.ports:
            if net in self.rails or net in self.shielded and (net in presence or net in cap_nets):
                continue
            if net not in presence:
                if net in cap_nets:
                    raise LayoutError(f"port {net} reaches only a capacitor, which has no port access yet")
                raise LayoutError(f"port {net} connects to no device")
            self.port_home[net] = min(presence[net])
        self.edge_ports = [net for net in ("anode", "out") if net in self.port_home]
        capped = defaultdict(set)
        for index, stack in enumerate(stacks):
            for entry in stack.entries:
                for unit in entry.caps:
                    for net in unit.nets:
                        capped[net].add(index)
        for index, stack in enumerate(stacks):
            # a later net's corridor track lies higher, so its riser stands left of an earlier net's, which may go on
            stack.risers = [net for net in reversed(self.shielded) if net in stack.nets]
            chosen = [net for net, count in stack.nets.items() if net not in self.shielded and self.hops.get(net, index) == index and (
                count > 1 or net in self.rails or net in self.lane_nets or self.port_home.get(net) == index or net in self.hops)]
            if stack.risers and self.plan.vss not in chosen:
                chosen.append(self.plan.vss)
            for entry in stack.entries:
                rail = self.rail_of(entry.group.kind)
                if entry.group.kind in ("nmos", "pmos") and not self.against_rail(stack, entry) and rail not in chosen:
                    chosen.append(rail)
            # a spine whose lane leaves to the left stands left of one whose lane leaves to the right, so the two can share a
            # lane; the vss spine that shields the risers, or the edge of a cap on a shielded net, stands last, next to the
            # groups, with the vdd spine beside it. The spines of nets hopping in from the left come first. Where a
            # column has both switching and quiet spines, the quiet ones come next, then the rails, the static and the
            # switching ones, so that the many tracks of switching nets, which run right from their spines, cross no
            # quiet spine; behind switching nets that hop in, the static ones move to the front, away from the quiet ones.
            shields = bool(stack.risers) or any(net in self.shielded for entry in stack.entries for unit in entry.caps for net in unit.nets)
            ranked = self.mixed(chosen)
            hopping = any(self.hops.get(net) == index and self.plan.net_class(net) == "switching" for net in chosen)

            def rank(net):
                if not ranked:
                    return 0
                if net in self.rails:
                    return 1
                return {"quiet": 0, "static": -1 if hopping else 2, "switching": 3}[self.plan.net_class(net)]

            stack.spines = sorted(chosen, key=lambda net: (net not in self.hops, shields and net in self.rails, shields and net == self.plan.vss,
                                                           rank(net), lane_side(presence[net] | capped[net], index, index in capped[net]), net))

    def place_columns(self, entry, x):
        strip = 2 * rules.STRIP_MARGIN + len(entry.spines) * rules.SPINE_PITCH
        entry.spine_x = {net: x + rules.STRIP_MARGIN + number * rules.SPINE_PITCH + rules.SPINE_PITCH // 2
                         for number, net in enumerate(entry.spines)}
        return self.place_units(entry, x + strip)

    def place_stack(self, stack, x):
        """Spine strip, then the groups of one column sharing their left and right edges."""
        # a spare pitch after the spines of hopping nets keeps their tracks clear of the tracks of the next spine
        hopping = sum(net in self.hops for net in stack.spines)
        strip = 2 * rules.STRIP_MARGIN + (len(stack.spines) + bool(hopping)) * rules.SPINE_PITCH
        stack.spine_x = {net: x + rules.STRIP_MARGIN + (number + bool(hopping and number >= hopping)) * rules.SPINE_PITCH
                         + rules.SPINE_PITCH // 2 for number, net in enumerate(stack.spines)}
        if stack.risers:
            # the last spine widens into the shield, a bar on the left, then a hole and a bar for each riser
            slot = stack.spine_x[self.plan.vss] - rules.SPINE_PITCH // 2
            x0 = slot + rules.METAL3_WIDE_SPACE - (rules.SPINE_PITCH - rules.SPINE_WIDTH) // 2
            stack.spine_x[self.plan.vss] = x0 + rules.SHIELD_BAR // 2
            stack.riser_x = {net: x0 + rules.SHIELD_BAR + rules.HOLE // 2 + number * (rules.HOLE + rules.SHIELD_BAR)
                             for number, net in enumerate(stack.risers)}
            stack.shield = (x0, x0 + rules.SHIELD_BAR + len(stack.risers) * (rules.HOLE + rules.SHIELD_BAR))
            strip += stack.shield[1] + rules.METAL3_WIDE_SPACE - slot - rules.SPINE_PITCH
        stack.x0 = x + strip
        stack.x1 = max(self.place_units(entry, stack.x0) for entry in stack.entries)
        for entry in stack.entries:
            entry.spine_x = stack.spine_x
            entry.riser_x = stack.riser_x
            entry.x1 = stack.x1
        return stack.x1

    def place_units(self, entry, x0):
        group = entry.group
        entry.x0 = x0
        inner = entry.x0 + entry.margin
        widest = 0
        # rows are built bottom up, so the pattern rows come first
        aligned = [group.pattern and number < len(entry.rows) - group.free for number in range(len(entry.rows))]
        if any(aligned):
            pattern = [row for row, flag in zip(entry.rows, aligned) if flag]
            widths = [max(row.units[column].extent.width for row in pattern) for column in range(len(pattern[0].units))]
        for row, flag in zip(entry.rows, aligned):
            cursor = inner
            for column, unit in enumerate(row.units):
                span = widths[column] if flag else unit.extent.width
                offset = (span - unit.extent.width) // 2 if flag else 0
                unit.x = cursor + offset - unit.extent.x0
                cursor += span + rules.SLOT_GAP
            widest = max(widest, cursor - rules.SLOT_GAP - inner)
        cursor = inner
        if entry.caps:
            # caps on the earliest shielded nets come first, as their tabs come down to the lowest corridor tracks
            order = {net: number for number, net in enumerate(self.shielded)}
            entry.caps.sort(key=lambda unit: order.get(unit.nets[0], len(order)))
        for unit in entry.caps:
            unit.x = cursor - unit.extent.x0
            cursor += unit.extent.width + rules.CAP_GAP
        if entry.caps:
            widest = max(widest, cursor - rules.CAP_GAP - inner)
        entry.x1 = inner + widest + entry.margin
        return entry.x1

    def bridges(self, row, entry):
        """Stripes on one net side by side in neighbouring units of a digital row, which a local interconnect bridge over
        the gap joins. A net found nowhere else in the column then needs no track; any other keeps the stub of one
        stripe, the one in a unit without a shielded net where there is a choice. Returns the bridged pairs and the
        stripes left without a stub."""
        stripes = [(net, unit, number) for unit in row.units if not unit.tap and not unit.cell.variant.is_res
                   for number, net in enumerate(unit.nets)]
        counts = defaultdict(int)
        for unit in row.units:
            for net, _ in self.drain_points(unit):
                counts[net] += 1
        pairs, bare = [], set()
        for (net, unit, number), (other, next_unit, next_number) in zip(stripes, stripes[1:]):
            if net != other or net in self.rails or next_unit is not row.units[row.units.index(unit) + 1]:
                continue
            pairs.append(((unit, number), (next_unit, next_number)))
            if counts[net] == 2 and net not in entry.spine_x and net not in entry.riser_x and net not in entry.hop_x:
                bare |= {(id(unit), number), (id(next_unit), next_number)}
            elif set(unit.nets) & set(self.shielded) and not set(next_unit.nets) & set(self.shielded):
                bare.add((id(unit), number))
            else:
                bare.add((id(next_unit), next_number))
        return pairs, bare

    def orient(self, units):
        """Turns the two-stripe units of a digital row end for end, by swapping drain and source, so that a unit starts
        on the net its left neighbour ends on, or else so that a shielded net comes first, nearest the riser."""
        previous = None
        for unit in units:
            if not unit.cell.variant.is_res and len(unit.nets) == 2:
                first, last = unit.nets
                if previous is not None and last == previous and first != previous:
                    unit.nets = [last, first]
                elif (previous is None or first != previous) and last in self.shielded and first not in self.shielded:
                    unit.nets = [last, first]
            previous = unit.nets[-1] if unit.nets else None
        return units

    def route_channels(self, entry):
        for row in entry.rows:
            drains = defaultdict(list)
            gates = defaultdict(list)
            if entry.group.kind == "digital":
                row.bridges, row.bare = self.bridges(row, entry)
            bare = row.bare
            for unit in row.units:
                for number, (net, x) in enumerate(self.drain_points(unit)):
                    if (id(unit), number) not in bare:
                        drains[net].append(x)
                if unit.gate:
                    net, x = self.gate_point(unit)
                    gates[net].append(x)
            for channel, points, band_above in ((row.drains, drains, False), (row.gates, gates, True)):
                for net, xs in points.items():
                    if net in entry.riser_x:
                        xs = xs + [entry.riser_x[net]]
                    elif net in entry.spine_x:
                        xs = xs + [entry.spine_x[net]]
                    elif net in entry.hop_x:
                        xs = xs + [entry.hop_x[net]]
                    channel.spans[net] = (min(xs) - rules.TRACK_END, max(xs) + rules.TRACK_END)
                # the gates under shielded drains get a vss track of their own next to the band
                under = row.drains.shield if band_above and row.drains.shield else None
                self.assign_lanes(channel, band_above, entry.spine_x.get(self.plan.vss), under)

    def assign_lanes(self, channel, band_above, shield_x, under=None):
        """Tracks of a channel. Shielded nets take the lanes next to the band, so that no other stub crosses them on
        their way to the band; a vss track and then the supply tracks part them from the other signals."""
        victims = {net: span for net, span in channel.spans.items() if net in self.shielded}
        if not victims:
            lanes, count = self.layered(channel.spans)
            channel.lanes = {net: count - 1 - lane if band_above else lane for net, lane in lanes.items()}
            channel.count = count
            if under:
                channel.shield, channel.shield_lane, channel.count = under, count, count + 1
            return
        rails = {net: span for net, span in channel.spans.items() if net in self.rails}
        others = {net: span for net, span in channel.spans.items() if net not in victims and net not in rails}
        guard = int(bool(others))
        if guard:
            channel.shield = (shield_x - rules.TRACK_END, max(x1 for _, x1 in victims.values()))
        # lanes counted away from the band
        layers = [pack(victims, rules.TRACK_SPACE), ({}, guard), pack(rails, rules.TRACK_SPACE), pack(others, rules.TRACK_SPACE)]
        if self.mixed(others):
            layers[2:] = [self.layered({**rails, **others}), ({}, 0)]
        count = sum(number for _, number in layers)
        channel.lanes = {}
        start = 0
        for number, (lanes, used) in enumerate(layers):
            if number == 1:
                channel.shield_lane = count - 1 - start if band_above else start
            for net, lane in lanes.items():
                channel.lanes[net] = count - 1 - (start + lane) if band_above else start + lane
            start += used
        channel.count = count

    def mixed(self, nets):
        return {"switching", "quiet"} <= {self.plan.net_class(net) for net in nets if net not in self.rails}

    def layered(self, spans):
        """Lanes counted away from the band. A channel with both switching and quiet nets packs the quiet ones first,
        then the rails, the static nets and the switching ones, so that the rails and static tracks part the two."""
        if not self.mixed(spans):
            # the rails take the outer lanes where that costs no lane, to part the channel from the next row's
            lanes, count = pack(spans, rules.TRACK_SPACE)
            inner, used = pack({net: span for net, span in spans.items() if net not in self.rails}, rules.TRACK_SPACE)
            outer, more = pack({net: span for net, span in spans.items() if net in self.rails}, rules.TRACK_SPACE)
            if not used or not more or used + more > count:
                return lanes, count
            return {**inner, **{net: used + lane for net, lane in outer.items()}}, count
        lanes, start = {}, 0
        for kind in ("quiet", "rail", "static", "switching"):
            layer = {net: span for net, span in spans.items() if ("rail" if net in self.rails else self.plan.net_class(net)) == kind}
            packed, used = pack(layer, rules.TRACK_SPACE)
            lanes.update({net: start + lane for net, lane in packed.items()})
            start += used
        return lanes, start

    def rows_height(self, entry):
        height = 0
        for row in entry.rows:
            row.band = max(unit.extent.height for unit in row.units)
            height += row.gates.height + row.band + row.drains.height + 2 * rules.BAND_GAP + rules.ROW_GAP
        if entry.rows:
            height -= rules.ROW_GAP
        return height

    def stack_offsets(self, stack):
        """Where each group of a column starts above its foot, and the height of the column."""
        holder = stack.holder
        caps_top = 0
        if holder:
            caps_top = max(unit.extent.height for unit in holder.caps) + 2 * holder.margin
        offsets = []
        y = 0
        for entry in stack.entries:
            # the caps lie at the foot of the column and reach over its analog groups only
            if entry.group.kind == "digital" and holder:
                y = max(y, caps_top + rules.STACK_GAP)
            offsets.append(y)
            y += self.rows_height(entry) + 2 * entry.margin + rules.STACK_GAP
        return offsets, max(y - rules.STACK_GAP, caps_top)

    def column_height(self, stack):
        return self.stack_offsets(stack)[1]

    def place_stack_rows(self, stack, y0, y1):
        # rings keep their own height so that no unit lies far from its taps, a pmos ring against the top
        offsets, total = self.stack_offsets(stack)
        heights = [self.rows_height(entry) + 2 * entry.margin for entry in stack.entries]
        last = len(stack.entries) - 1
        for number, (entry, offset, height) in enumerate(zip(stack.entries, offsets, heights)):
            y = y0 + offset
            if number == last and (number or entry.group.kind == "pmos"):
                y = y1 - height
            self.place_rows(entry, y, y + height)
        foot = y0 if last else min(stack.entries[0].y0, y1 - total)
        if stack.holder:
            for unit in stack.holder.caps:
                unit.y = foot + stack.holder.margin - unit.extent.y0

    def place_rows(self, entry, y0, y1):
        entry.y0, entry.y1 = y0, y1
        y = y0 + entry.margin
        for row in entry.rows:
            row.gates.y0 = y
            y += row.gates.height + rules.BAND_GAP
            for unit in row.units:
                if unit.tap:
                    unit.y = y + (row.band - rules.TAP_HEIGHT) // 2
                else:
                    unit.y = y - unit.extent.y0
            y += row.band + rules.BAND_GAP
            row.drains.y0 = y
            y += row.drains.height + rules.ROW_GAP
        for unit in entry.caps:
            unit.y = y0 + entry.margin - unit.extent.y0

    def cap_tabs(self, unit):
        plate = unit.cell.top_plate.moved(unit.x, unit.y)
        return plate.cx - rules.TAB_SPREAD, plate.cx + rules.TAB_SPREAD

    # the whole cell

    def draw(self):
        """The whole cell. A net whose hop to the next column would cross another track takes the bus instead, and the
        cell is planned again."""
        while True:
            self.top = Shapes()
            self.ring_shapes = {}
            self.rings = []
            self.labels = []
            self.comments = []
            self.keepout = []
            try:
                return self.draw_once()
            except HopError as error:
                self.barred.add(error.net)

    def draw_once(self):
        built = {group.name: self.build(group) for group in self.plan.groups}
        stacks = [ColumnPlan(entries=[built[group.name] for group in column]) for column in columns(self.plan.groups)]
        self.stacks = stacks
        groups = [entry for stack in stacks for entry in stack.entries]
        self.assign_spines(stacks)

        x = rules.EDGE
        for stack in stacks:
            x = self.place_stack(stack, x)
        width = x + rules.EDGE
        for net, index in self.hops.items():
            for entry in stacks[index - 1].entries:
                entry.hop_x[net] = stacks[index].spine_x[net]
        for entry in groups:
            self.route_channels(entry)

        lane_points = defaultdict(list)
        for stack in stacks:
            for net, x in stack.spine_x.items():
                if net in self.lane_nets:
                    lane_points[net].append(x)
        for entry in groups:
            for unit in entry.caps:
                for net, x in zip(unit.nets, self.cap_tabs(unit)):
                    if net not in self.rails and net not in self.shielded:
                        lane_points[net].append(x)
        lane_spans = {net: (min(xs) - rules.TRACK_END, max(xs) + rules.TRACK_END) for net, xs in lane_points.items()}
        ties = [stack.spine_x[self.plan.vss] for stack in stacks if self.plan.vss in stack.spine_x and not stack.risers]
        lanes, lane_count = self.bus(lane_spans, ties)
        self.lane_spans = lane_spans

        region_y0 = rules.RAIL_HEIGHT + rules.RAIL_GAP
        region_y1 = region_y0 + max(self.column_height(stack) for stack in stacks)
        for stack in stacks:
            self.place_stack_rows(stack, region_y0, region_y1)
        self.check_hops(stacks)
        bus_y0 = region_y1 + rules.BUS_GAP
        self.lane_y = {net: bus_y0 + rules.CHANNEL_EDGE + rules.TRACK_WIDTH // 2 + number * rules.TRACK_PITCH
                       for net, number in lanes.items()}
        port_base = bus_y0 + channel_height(lane_count) + rules.PORT_PITCH // 2
        self.port_y = {net: port_base + number * rules.PORT_PITCH for number, net in enumerate(self.edge_ports)}
        bus_y1 = port_base + len(self.edge_ports) * rules.PORT_PITCH - rules.PORT_PITCH // 2
        vdd_rail = Rect(0, bus_y1 + rules.RAIL_GAP, width, bus_y1 + rules.RAIL_GAP + rules.RAIL_HEIGHT)
        height = vdd_rail.y1
        if to_um(height) > rules.MAX_HEIGHT_UM + 1e-9:
            raise LayoutError(f"{self.circuit.name}: the cell would be {to_um(height):.2f} um high, over {rules.MAX_HEIGHT_UM} um")
        self.width, self.height = width, height
        self.rail_box = {self.plan.vss: Rect(0, 0, width, rules.RAIL_HEIGHT), self.plan.vdd: vdd_rail}
        self.corridor = self.plan_corridor(stacks, groups)

        attaches = [defaultdict(list) for _ in stacks] + [None]
        for index, stack in enumerate(stacks):
            attach = attaches[index]
            for entry in stack.entries:
                self.check_tap_reach(entry)
                self.draw_devices(entry)
                self.draw_frame(entry, attach, strapped=self.against_rail(stack, entry))
                self.draw_channels(entry, attach, attaches[index + 1])
                for unit in entry.caps:
                    self.draw_cap(unit)
            self.draw_spines(stack, index, attach)
        for net, (x0, x1) in lane_spans.items():
            y = self.lane_y[net]
            self.top.add("metal2", Rect(x0, y - rules.TRACK_WIDTH // 2, x1, y + rules.TRACK_WIDTH // 2))
        for track in self.corridor.values():
            self.top.add("metal4", track)
        if self.corridor:
            self.draw_guard(stacks, groups)
        self.draw_rails()
        self.draw_ports(stacks)
        return Drawing(cell=self.circuit.name, width=width, height=height, top=self.top, rings=self.rings,
                       ring_shapes=self.ring_shapes, labels=self.labels, comments=self.comments)

    def check_hops(self, stacks):
        """A hopping track crosses the spine strip of the next column, where no metal2 of another net may come near it.
        A track of the same net there that lies too close for a via of its own is joined to the hop by a patch at the
        spine instead."""
        gap = rules.TRACK_PITCH - rules.TRACK_WIDTH
        self.joins = {}
        hops = [(net, index, channel.track_y(net), channel.spans[net][1]) for net, index in self.hops.items()
                for entry in stacks[index - 1].entries for row in entry.rows for channel in (row.gates, row.drains)
                if net in channel.spans]
        reach = {}
        for net, index, y, _ in hops:
            near = [channel.track_y(net) for entry in stacks[index].entries for row in entry.rows for channel in (row.gates, row.drains)
                    if net in channel.spans and 0 < abs(channel.track_y(net) - y) < rules.TRACK_PITCH]
            if near:
                self.joins[(net, y)] = min(near, key=lambda other: abs(other - y))
            reach[(net, y)] = (min([y] + near[:1]), max([y] + near[:1]))
        for net, index, y, x1 in hops:
            low, high = reach[(net, y)]
            found = [(other, channel.track_y(other), span[0]) for entry in stacks[index].entries for row in entry.rows
                     for channel in (row.gates, row.drains) for other, span in channel.spans.items()]
            # two hops into one column run side by side over the gap between the columns
            found += [(other, end, 0) for other, other_index, other_y, _ in hops if other_index == index for end in reach[(other, other_y)]]
            for other, other_y, x0 in found:
                if other != net and low - rules.TRACK_PITCH < other_y < high + rules.TRACK_PITCH and x0 - gap < x1:
                    raise HopError(net, f"{net} would hop into column {index + 1} across the track of {other} at {to_um(y):g} um")

    def bus(self, spans, ties):
        """Lanes of the global bus from the bottom up: the quiet nets, a vss shield over the whole bus that joins every
        vss spine it crosses, and the switching nets, each band packed apart. A static net takes a gap in either band, or
        else a lane of its own above the shield. Without both switching and quiet nets the bus is packed as one band.
        The shield is added to spans. The quiet band lies low because the switching spines, which cross it, are fewer
        than the quiet ones."""
        switching, static, quiet = ({net: span for net, span in spans.items() if self.plan.net_class(net) == kind}
                                    for kind in NET_CLASSES)
        if not switching or not quiet or not ties:
            return pack(spans, rules.TRACK_SPACE)
        bands = [pack(band, rules.TRACK_SPACE) for band in (quiet, switching)]
        held = [[[spans[net] for net, lane in lanes.items() if lane == number] for number in range(count)] for lanes, count in bands]
        extra = {}
        for net, span in sorted(static.items(), key=lambda item: (item[1][0] - item[1][1], item[0])):
            for band, (lanes, _) in zip(held, bands):
                free = next((number for number, taken in enumerate(band) if all(
                    span[1] + rules.TRACK_SPACE <= x0 or x1 + rules.TRACK_SPACE <= span[0] for x0, x1 in taken)), None)
                if free is not None:
                    lanes[net] = free
                    band[free].append(span)
                    break
            else:
                extra[net] = span
        extra, added = pack(extra, rules.TRACK_SPACE)
        (low, below), (high, above) = bands
        vss = self.plan.vss
        reach = [x for span in spans.values() for x in span]
        spans[vss] = (min(reach + [x - rules.TRACK_END for x in ties]), max(reach + [x + rules.TRACK_END for x in ties]))
        lanes = {**low, vss: below, **{net: below + 1 + lane for net, lane in extra.items()}}
        lanes.update({net: below + 1 + added + lane for net, lane in high.items()})
        return lanes, below + 1 + added + above

    def plan_corridor(self, stacks, groups):
        """Metal4 tracks of the shielded nets over the vss rail, the first one lowest, each from its leftmost to its
        rightmost descent, or from the left edge for a port. A descent may not cross the track of a later net."""
        rail = self.rail_box[self.plan.vss]
        half = rules.RISER_WIDTH // 2
        descents = defaultdict(list)
        for stack in stacks:
            for net, x in stack.riser_x.items():
                descents[net].append(x)
        for entry in groups:
            for unit in entry.caps:
                if unit.nets[0] in self.shielded:
                    descents[unit.nets[0]].append(self.cap_tabs(unit)[0])
        corridor = {}
        for number, net in enumerate(self.shielded):
            y = rail.y0 + rules.CORRIDOR_EDGE + half + number * (rules.RISER_WIDTH + rules.METAL4_SPACE)
            if y + half + rules.CORRIDOR_EDGE > rail.y1:
                raise LayoutError(f"the {self.plan.vss} rail holds no corridor track for the shielded net {net}")
            xs = descents[net]
            x0 = 0 if net in self.ports else min(xs) - half
            corridor[net] = Rect(x0, y - half, max([x + half for x in xs] + [x0 + rules.PORT_LABEL]), y + half)
        self.descents = [x for xs in descents.values() for x in xs]
        for number, net in enumerate(self.shielded):
            for x in descents[net]:
                for other in self.shielded[number + 1:]:
                    track = corridor[other]
                    if track.x0 - rules.METAL4_SPACE < x + half and x - half < track.x1 + rules.METAL4_SPACE:
                        raise LayoutError(f"{net} would descend across the corridor track of {other} at {to_um(x):g} um; "
                                          f"it must come down left of {to_um(track.x0):g} um or right of {to_um(track.x1):g} um")
        return corridor

    def draw_guard(self, stacks, groups):
        """A vss metal4 track above the corridor, broken where the shielded nets come down. A piece joins a vss spine
        it crosses, or else drops in metal3 to the rail away from the caps, whose bottom plates keep other metal3
        1.34 um off (capm.11); a piece that can do neither is left out."""
        rail = self.rail_box[self.plan.vss]
        half = rules.RISER_WIDTH // 2
        y = rail.y1 + rules.METAL4_SPACE + half
        clear = half + rules.METAL4_SPACE + rules.TAB_WIDTH // 2
        spines = sorted(stack.spine_x[self.plan.vss] for stack in stacks if self.plan.vss in stack.spine_x)
        plates = [unit.box() for entry in groups for unit in entry.caps]
        x = 0
        for descent in sorted(self.descents) + [self.width + clear]:
            piece = Rect(x, y - half, descent - clear, y + half) if descent - clear - x >= rules.TAB_PAD else None
            x = max(x, descent + clear)
            if piece is None:
                continue
            inside = [spine for spine in spines if piece.x0 + rules.VIA3 <= spine <= piece.x1 - rules.VIA3]
            drops = [spot for spot in (piece.cx, piece.x0 + rules.TAB_PAD, piece.x1 - rules.TAB_PAD)
                     if all(spot + rules.TAB_PAD // 2 + rules.CAP_CLEAR <= plate.x0 or spot - rules.TAB_PAD // 2 - rules.CAP_CLEAR >= plate.x1
                            for plate in plates)]
            if not inside and not drops:
                continue
            self.top.add("metal4", piece)
            if inside:
                self.top.add("via3", centred(inside[0], y, rules.VIA3, rules.VIA3))
                continue
            spot = drops[0]
            self.top.add("via3", centred(spot, y, rules.VIA3, rules.VIA3))
            self.top.add("metal3", Rect(spot - rules.TAB_PAD // 2, rail.y0 + rules.RAIL_VIA_INSET // 2, spot + rules.TAB_PAD // 2, y + rules.TAB_PAD // 2))
            self.top.add("via2", Rect(spot - rules.VIA2 // 2, rail.y0 + rules.RAIL_VIA_INSET, spot + rules.VIA2 // 2, rail.y1 - rules.RAIL_VIA_INSET))
            self.keepout.append(spot)

    # drawing

    def draw_devices(self, entry):
        for row in entry.rows:
            for unit in row.units:
                if unit.tap:
                    self.draw_tap(unit)
                    continue
                self.top.instances.append((unit.cell.name, unit.x, unit.y, unit.name))
                if unit.cell.variant.is_res:
                    continue
                for part, shape in gate_geometry(unit.cell).items():
                    layer = {"mcon": "viali", "pad": "metal1"}.get(part, "locali")
                    self.top.add(layer, shape.moved(unit.x, unit.y))
        for unit in entry.caps:
            self.top.instances.append((unit.cell.name, unit.x, unit.y, unit.name))

    def draw_tap(self, unit):
        box = Rect(unit.x, unit.y, unit.x + rules.TAP_WIDTH, unit.y + rules.TAP_HEIGHT)
        contact = box.grown(-rules.TAP_CONTACT_INSET)
        self.top.add(unit.tap, box)
        self.top.add("locali", box)
        self.top.add("nsc" if unit.tap == "nsd" else "psc", contact)
        self.top.add("viali", Rect(contact.x0, box.cy, contact.x1, contact.y1))
        if unit.tap == "nsd":
            self.top.add("nwell", box.grown(rules.NWELL_OVER_TAP))

    def landing(self, unit, stripe):
        """Bottom and top of the metal1 that a stub leaves a stripe from. A stripe in local interconnect alone first
        reaches above the diffusion, where a contact lifts it to metal1."""
        top = stripe.y1 + unit.y
        if not unit.cell.variant.li_only:
            return top - 2 * rules.STUB_PAST_VIA, top
        x0, x1 = stripe.x0 + unit.x, stripe.x1 + unit.x
        self.top.add("locali", Rect(x0, top - rules.CONTACT, x1, top + rules.LI_LANDING))
        mcon = centred((x0 + x1) // 2, top + rules.LI_LANDING - rules.LI_OVER_MCON - rules.CONTACT // 2, rules.CONTACT, rules.CONTACT)
        self.top.add("viali", mcon)
        return mcon.y0 - rules.GATE_PAD_PAST_MCON, mcon.y1 + rules.GATE_PAD_PAST_MCON

    def stub(self, x, low, high, track):
        half = rules.STUB_WIDTH // 2
        reach = rules.VIA1 // 2 + rules.STUB_PAST_VIA
        self.top.add("metal1", Rect(x - half, min(low, track - reach), x + half, max(high, track + reach)))
        self.top.add("via1", centred(x, track, rules.VIA1, rules.VIA1))

    def draw_channels(self, entry, attach, onward=None):
        for row in entry.rows:
            for unit in row.units:
                if unit.tap:
                    net, x = self.drain_points(unit)[0]
                    self.stub(x, unit.y + rules.TAP_HEIGHT // 2 - rules.GATE_PAD_PAST_MCON, unit.y + rules.TAP_HEIGHT // 2, row.drains.track_y(net))
                    continue
                for number, ((net, x), stripe) in enumerate(zip(self.drain_points(unit), unit.drains)):
                    if (id(unit), number) not in row.bare:
                        self.stub(x, *self.landing(unit, stripe), row.drains.track_y(net))
                net, x = self.gate_point(unit)
                pad = unit.gate_pad.moved(unit.x, unit.y)
                self.stub(x, pad.y0, pad.y1, row.gates.track_y(net))
            for ends in row.bridges:
                # the bridge runs in local interconnect just above the diffusion, below any metal1 stub
                stripes = [unit.cell.stripe_li[number].moved(unit.x, unit.y) for unit, number in ends]
                top = max(stripe.y1 for stripe in stripes)
                for stripe in stripes:
                    self.top.add("locali", Rect(stripe.x0, stripe.y1 - rules.CONTACT, stripe.x1, top + rules.LI_BAR))
                self.top.add("locali", Rect(stripes[0].x0, top, stripes[1].x1, top + rules.LI_BAR))
            for channel in (row.gates, row.drains):
                for net, (x0, x1) in channel.spans.items():
                    y = channel.track_y(net)
                    self.top.add("metal2", Rect(x0, y - rules.TRACK_WIDTH // 2, x1, y + rules.TRACK_WIDTH // 2))
                    if net in entry.riser_x:
                        attach[net].append(y)
                    elif net in entry.spine_x:
                        attach[net].append(y)
                        self.top.add("via2", centred(entry.spine_x[net], y, rules.VIA2, rules.VIA2))
                    elif net in entry.hop_x and (net, y) in self.joins:
                        other = self.joins[(net, y)]
                        x = entry.hop_x[net]
                        self.top.add("metal2", Rect(x - rules.TRACK_END, min(y, other) - rules.TRACK_WIDTH // 2,
                                                    x + rules.TRACK_END, max(y, other) + rules.TRACK_WIDTH // 2))
                    elif net in entry.hop_x:
                        onward[net].append(y)
                        self.top.add("via2", centred(entry.hop_x[net], y, rules.VIA2, rules.VIA2))
                if channel.shield:
                    x0, x1 = channel.shield
                    y = channel.lane_y(channel.shield_lane)
                    self.top.add("metal2", Rect(x0, y - rules.TRACK_WIDTH // 2, x1, y + rules.TRACK_WIDTH // 2))
                    self.top.add("via2", centred(entry.spine_x[self.plan.vss], y, rules.VIA2, rules.VIA2))
                    attach[self.plan.vss].append(y)

    def draw_spines(self, stack, index, attach):
        for net, x in stack.spine_x.items():
            if stack.risers and net == self.plan.vss:
                self.draw_shield(stack, attach)
                continue
            ys = list(attach[net])
            if net in self.lane_y:
                ys.append(self.lane_y[net])
                self.top.add("via2", centred(x, self.lane_y[net], rules.VIA2, rules.VIA2))
            if net in self.rails:
                rail = self.rail_box[net]
                ys.extend([rail.y0 + rules.RAIL_VIA_INSET, rail.y1 - rules.RAIL_VIA_INSET])
                self.top.add("via2", Rect(x - rules.VIA2 // 2, rail.y0 + rules.RAIL_VIA_INSET, x + rules.VIA2 // 2, rail.y1 - rules.RAIL_VIA_INSET))
                self.keepout.append(x)
            if self.port_home.get(net) == index:
                ys.append(self.port_y[net] if net in self.port_y else self.height - rules.SPINE_END)
            stack.spine_top[net] = max(ys) + rules.SPINE_END
            self.top.add("metal3", Rect(x - rules.SPINE_WIDTH // 2, min(ys) - rules.SPINE_END, x + rules.SPINE_WIDTH // 2, stack.spine_top[net]))

    @staticmethod
    def against_rail(stack, entry):
        """Whether nothing stands between a ring and its rail, so that straps can run straight to it."""
        if entry.group.kind == "nmos":
            return entry is stack.entries[0]
        return entry.group.kind == "pmos" and entry is stack.entries[-1]

    def draw_shield(self, stack, attach):
        """The vss spine of a column with risers: a wide metal3 strip, holed where a shielded track climbs to its
        metal4 riser, which runs down over the strip to the corridor."""
        vss = self.plan.vss
        rail = self.rail_box[vss]
        x = stack.spine_x[vss]
        top = max(attach[vss], default=rail.y1) + rules.SPINE_END
        holes = []
        half = rules.RISER_WIDTH // 2
        for net in stack.risers:
            riser_x = stack.riser_x[net]
            for y in attach[net]:
                self.top.add("via2", centred(riser_x, y, rules.VIA2, rules.VIA2))
                self.top.add("via3", centred(riser_x, y, rules.VIA3, rules.VIA3))
            # islands closer than a hole and a bar share one hole, as a bar between them would be too thin
            for low, high in clusters(attach[net], rules.HOLE + rules.METAL3_WIDE_SPACE):
                self.top.add("metal3", Rect(riser_x - rules.TAB_PAD // 2, low - rules.TAB_PAD // 2, riser_x + rules.TAB_PAD // 2, high + rules.TAB_PAD // 2))
                holes.append(Rect(riser_x - rules.HOLE // 2, low - rules.HOLE // 2, riser_x + rules.HOLE // 2, high + rules.HOLE // 2))
            highest = max(attach[net])
            self.top.add("metal4", Rect(riser_x - half, self.corridor[net].y0, riser_x + half, highest + rules.TAB_PAD // 2))
            top = max(top, highest + rules.HOLE // 2 + rules.SHIELD_BAR)
        bottom = rail.y0 + rules.RAIL_VIA_INSET - rules.SPINE_END
        for piece in subtract(Rect(stack.shield[0], bottom, stack.shield[1], top), holes):
            self.top.add("metal3", piece)
        self.top.add("via2", Rect(x - rules.VIA2 // 2, rail.y0 + rules.RAIL_VIA_INSET, x + rules.VIA2 // 2, rail.y1 - rules.RAIL_VIA_INSET))
        self.keepout.append(x)
        stack.spine_top[vss] = top

    def draw_frame(self, entry, attach, strapped):
        group = entry.group
        box = Rect(entry.x0, entry.y0, entry.x1, entry.y1)
        if group.kind in ("nmos", "pmos"):
            tap = "psd" if group.kind == "nmos" else "nsd"
            name = f"{self.circuit.name}_ring_{group.name}"
            self.rings.append(Ring(group=group.name, kind=group.kind, cell=name, box=box, tap=tap))
            self.ring_shapes[name] = ring_shapes(box, tap)
            self.comments.append(f"ring {group.name} {group.kind} {tap} " + " ".join(f"{value:g}" for value in box.microns()))
            rail = self.rail_box[self.rail_of(group.kind)]
            if not strapped:
                # a ring with another group between it and its rail joins the rail's spine at its outer corner instead
                net = self.rail_of(group.kind)
                x = entry.spine_x[net]
                y = box.y0 + rules.RING_WIDTH // 2 if group.kind == "nmos" else box.y1 - rules.RING_WIDTH // 2
                self.top.add("metal2", Rect(x - rules.TRACK_END, y - rules.TRACK_WIDTH // 2, box.x0 + rules.RING_WIDTH, y + rules.TRACK_WIDTH // 2))
                self.top.add("via2", centred(x, y, rules.VIA2, rules.VIA2))
                self.top.add("via1", centred(box.x0 + rules.RING_WIDTH // 2, y, rules.VIA1, rules.VIA1))
                attach[net].append(y)
                return
            count = max(1, box.width // (10 * rules.RING_STRAP))
            for number in range(count):
                cx = box.x0 + (number + 1) * box.width // (count + 1)
                if group.kind == "nmos":
                    strap = Rect(cx - rules.RING_STRAP // 2, rail.y1 - rules.RAIL_VIA_INSET, cx + rules.RING_STRAP // 2, box.y0 + rules.RING_WIDTH)
                else:
                    strap = Rect(cx - rules.RING_STRAP // 2, box.y1 - rules.RING_WIDTH, cx + rules.RING_STRAP // 2, rail.y0 + rules.RAIL_VIA_INSET)
                self.top.add("metal1", strap)
        if group.kind == "digital":
            for row in entry.rows:
                if row.kind == "pmos":
                    boxes = [Rect(unit.x, unit.y, unit.x + rules.TAP_WIDTH, unit.y + rules.TAP_HEIGHT) if unit.tap else unit.box()
                             for unit in row.units]
                    self.top.add("nwell", bounding(boxes).grown(rules.ROW_NWELL))

    def draw_cap(self, unit):
        top_plate = unit.cell.top_plate.moved(unit.x, unit.y)
        bottom_plate = unit.cell.bottom_plate.moved(unit.x, unit.y)
        top_net, bottom_net = unit.nets
        top_x, bottom_x = self.cap_tabs(unit)
        half = rules.TAB_WIDTH // 2
        if top_net == self.plan.vdd:
            raise LayoutError(f"{unit.name}: a top plate on {top_net} is not drawn yet, swap the plates")
        if bottom_net in self.shielded:
            raise LayoutError(f"{unit.name}: a bottom plate on the shielded net {bottom_net} is not drawn, swap the plates")
        if top_net in self.shielded:
            self.top.add("metal4", Rect(top_x - half, self.corridor[top_net].y0, top_x + half, top_plate.y0 + half))
        elif top_net == self.plan.vss:
            if any(track.x0 - rules.METAL4_SPACE < top_x + half and top_x - half < track.x1 + rules.METAL4_SPACE for track in self.corridor.values()):
                raise LayoutError(f"{unit.name}: the top plate's tab down to {top_net} would cross the corridor")
            rail = self.rail_box[top_net]
            self.top.add("metal4", Rect(top_x - half, rail.cy - half, top_x + half, top_plate.y0 + half))
            self.via_stack(top_x, rail.cy)
            self.keepout.append(top_x)
        else:
            y = self.lane_y[top_net]
            self.top.add("metal4", Rect(top_x - half, top_plate.y1 - half, top_x + half, y + half))
            self.via_stack(top_x, y)
        if bottom_net in self.rails:
            rail = self.rail_box[bottom_net]
            if bottom_net == self.plan.vss:
                self.top.add("metal3", Rect(bottom_x - half, rail.y0 + rules.RAIL_VIA_INSET // 2, bottom_x + half, bottom_plate.y0 + half))
            else:
                self.top.add("metal3", Rect(bottom_x - half, bottom_plate.y1 - half, bottom_x + half, rail.y1 - rules.RAIL_VIA_INSET // 2))
            self.top.add("via2", Rect(bottom_x - rules.VIA2 // 2, rail.y0 + rules.RAIL_VIA_INSET, bottom_x + rules.VIA2 // 2, rail.y1 - rules.RAIL_VIA_INSET))
            self.keepout.append(bottom_x)
        else:
            y = self.lane_y[bottom_net]
            self.top.add("metal3", Rect(bottom_x - half, bottom_plate.y1 - half, bottom_x + half, y + half))
            self.top.add("via2", centred(bottom_x, y, rules.VIA2, rules.VIA2))

    def via_stack(self, x, y):
        self.top.add("via3", centred(x, y, rules.VIA3, rules.VIA3))
        self.top.add("metal3", centred(x, y, rules.TAB_PAD, rules.TAB_PAD))
        self.top.add("via2", centred(x, y, rules.VIA2, rules.VIA2))

    def draw_rails(self):
        for rail in self.rail_box.values():
            self.top.add("metal1", rail)
            self.top.add("metal2", rail)
            inner = rail.grown(-rules.RAIL_VIA_INSET)
            # via1 stays clear of every via2 that lands on the rail
            cursor = inner.x0
            for x in sorted(self.keepout) + [inner.x1 + rules.RAIL_VIA_KEEPOUT]:
                stop = min(x - rules.RAIL_VIA_KEEPOUT, inner.x1)
                if stop - cursor >= rules.VIA1:
                    self.top.add("via1", Rect(cursor, inner.y0, stop, inner.y1))
                cursor = max(cursor, x + rules.RAIL_VIA_KEEPOUT)

    def draw_ports(self, stacks):
        half = rules.PORT_WIRE // 2
        for number, port in enumerate(self.circuit.ports, start=1):
            net = port.lower()
            if net in self.rails:
                self.labels.append((port, "metal1", self.rail_box[net], number))
                continue
            if net in self.corridor:
                track = self.corridor[net]
                self.labels.append((port, "metal4", Rect(0, track.y0, rules.PORT_LABEL, track.y1), number))
                continue
            stack = stacks[self.port_home[net]]
            x = stack.spine_x[net]
            if net in self.port_y:
                y = self.port_y[net]
                self.top.add("via3", centred(x, y, rules.VIA3, rules.VIA3))
                if net == "anode":
                    self.top.add("metal4", Rect(0, y - half, x + half, y + half))
                    label = Rect(0, y - half, rules.PORT_LABEL, y + half)
                else:
                    self.top.add("metal4", Rect(x - half, y - half, self.width, y + half))
                    label = Rect(self.width - rules.PORT_LABEL, y - half, self.width, y + half)
                self.labels.append((port, "metal4", label, number))
            else:
                top = stack.spine_top[net]
                self.labels.append((port, "metal3", Rect(x - rules.SPINE_WIDTH // 2, top - rules.PORT_LABEL, x + rules.SPINE_WIDTH // 2, top), number))


def ring_shapes(box, tap):
    shapes = Shapes()
    width = rules.RING_WIDTH
    sides = [Rect(box.x0, box.y0, box.x1, box.y0 + width), Rect(box.x0, box.y1 - width, box.x1, box.y1),
             Rect(box.x0, box.y0, box.x0 + width, box.y1), Rect(box.x1 - width, box.y0, box.x1, box.y1)]
    if tap == "nsd":
        shapes.add("nwell", box.grown(rules.NWELL_OVER_TAP))
    for side in sides:
        shapes.add(tap, side)
        shapes.add("locali", side)
        shapes.add("metal1", side)
    middle = box.grown(-(width - rules.CONTACT) // 2)
    strips = [Rect(middle.x0, middle.y0, middle.x1, middle.y0 + rules.CONTACT), Rect(middle.x0, middle.y1 - rules.CONTACT, middle.x1, middle.y1),
              Rect(middle.x0, middle.y0, middle.x0 + rules.CONTACT, middle.y1), Rect(middle.x1 - rules.CONTACT, middle.y0, middle.x1, middle.y1)]
    for strip in strips:
        shapes.add("nsc" if tap == "nsd" else "psc", strip)
        shapes.add("viali", strip)
    return shapes
