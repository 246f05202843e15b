import json
import re
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .devices import mag_scale, probe, read_mag, run_magic
from .floorplan import check_floorplan, load_floorplan
from .geometry import Rect, bounding, to_um
from .netlist import LayoutError, read_netlist
from .plan import Planner, cap_variant, slot_variant

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "layout"
# contacts are painted last, so that a plain layer painted over one cannot replace it
LAYER_ORDER = ("nwell", "psd", "nsd", "locali", "metal1", "metal2", "metal3", "metal4",
               "psc", "nsc", "viali", "via1", "via2", "via3")


@dataclass
class Layout:
    cell: str
    tcl: Path
    record: Path
    width_um: float
    height_um: float
    rings: list
    mag: Path = None
    gds: Path = None
    magic_seconds: float = None


def _variants(circuit, floorplan):
    devices = circuit.devices
    found = set()
    for group in floorplan.groups:
        for row in group.rows:
            for index in range(len(row)):
                found.add(slot_variant(row, index, devices, floorplan.shielded))
        for name in group.caps:
            found.add(cap_variant(devices[name]))
    return found


def _box(rect):
    return f"{rect.x0} {rect.y0} {rect.x1} {rect.y1}"


def _paint_lines(shapes):
    lines = []
    for layer in LAYER_ORDER:
        for name, rect in shapes.paint:
            if name == layer:
                lines.append(f"box values {_box(rect)}")
                lines.append(f"paint {layer}")
    unknown = {name for name, _ in shapes.paint} - set(LAYER_ORDER)
    if unknown:
        raise LayoutError(f"no paint order for layers {', '.join(sorted(unknown))}")
    return lines


def plan_layout(netlist_text, floorplan, out_folder):
    floorplan = load_floorplan(floorplan)
    circuit = read_netlist(netlist_text, floorplan.cell)
    check_floorplan(floorplan, circuit)
    out_folder = Path(out_folder)
    cells = probe(_variants(circuit, floorplan), out_folder / "generated")
    return Planner(circuit, floorplan, cells).draw(), cells


def write_layout(netlist_text, floorplan, out_folder):
    """Write CELL.tcl and CELL.plan.json under out_folder and return the Tcl path."""
    return _write(netlist_text, floorplan, out_folder).tcl


def _write(netlist_text, floorplan, out_folder):
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    drawing, cells = plan_layout(netlist_text, floorplan, out_folder)
    cell = drawing.cell
    variants = [{"command": variant.makecell(), "name": made.base or made.name}
                for variant, made in sorted(cells.items(), key=lambda item: item[1].name)]
    turned = [{"name": made.name, "base": made.base} for made in sorted(cells.values(), key=lambda made: made.name) if made.base]
    instances = []
    seen = {}
    for name, x, y, label in drawing.top.instances:
        seen[label] = seen.get(label, 0) + 1
        instances.append("box values 0 0 0 0")
        instances.append(f"set placed [getcell {name} child 0 0 parent {x} {y}]")
        instances.append(f"select cell $placed")
        instances.append(f"identify {re.sub(r'[^A-Za-z0-9_]', '_', label)}_{seen[label]}")
    for ring in drawing.rings:
        instances.append("box values 0 0 0 0")
        instances.append(f"getcell {ring.cell} child 0 0 parent 0 0")
    rings = [{"name": name, "lines": _paint_lines(shapes)} for name, shapes in drawing.ring_shapes.items()]
    labels = [{"name": name, "layer": layer, "box": _box(rect), "index": index} for name, layer, rect, index in drawing.labels]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    text = environment.get_template("cell.tcl.j2").render(
        cell=cell, width_um=drawing.width_um, height_um=drawing.height_um, comments=drawing.comments,
        variants=variants, turned=turned, rings=rings, instances=instances, paint=_paint_lines(drawing.top), labels=labels,
        saves=sorted({made.name for made in cells.values()} | {made.base for made in cells.values() if made.base})
        + sorted(drawing.ring_shapes) + [cell])
    tcl = out_folder / f"{cell}.tcl"
    tcl.write_text(text)
    rings_record = [ring.record() for ring in drawing.rings]
    record = out_folder / f"{cell}.plan.json"
    record.write_text(json.dumps({"cell": cell, "width_um": drawing.width_um, "height_um": drawing.height_um,
                                  "rings": rings_record}, indent=2) + "\n")
    return Layout(cell=cell, tcl=tcl, record=record, width_um=drawing.width_um, height_um=drawing.height_um, rings=rings_record)


def draw_layout(netlist_text, floorplan, out_folder):
    """Write the Tcl, run magic on it and return the Layout with CELL.mag and CELL.gds."""
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    for old in list(out_folder.glob("*.mag")) + list(out_folder.glob("*.gds")):
        old.unlink()
    layout = _write(netlist_text, floorplan, out_folder)
    start = time.monotonic()
    log = run_magic(layout.tcl, out_folder)
    layout.magic_seconds = time.monotonic() - start
    layout.mag = out_folder / f"{layout.cell}.mag"
    layout.gds = out_folder / f"{layout.cell}.gds"
    if f"LAYOUT DONE {layout.cell}" not in log or not layout.mag.is_file() or not layout.gds.is_file():
        raise LayoutError(f"magic did not write {layout.mag.name} and {layout.gds.name}; see {layout.tcl.with_suffix('.log')}")
    return layout


def mag_size_um(path):
    """Width and height in um of a .mag, from its own paint and the boxes of the cells it uses."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    rects = [rect for name, found in read_mag(path).items() if name != "checkpaint" for rect in found]
    text = path.read_text()
    scale = mag_scale(text)
    transform = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["transform"]:
            transform = [int(value) for value in words[1:7]]
            transform[2] *= scale
            transform[5] *= scale
        elif words[:1] == ["box"] and transform:
            a, b, c, d, e, f = transform
            x0, y0, x1, y1 = (int(value) * scale for value in words[1:5])
            xs = [a * x + b * y + c for x in (x0, x1) for y in (y0, y1)]
            ys = [d * x + e * y + f for x in (x0, x1) for y in (y0, y1)]
            rects.append(Rect(min(xs), min(ys), max(xs), max(ys)))
            transform = None
    if not rects:
        raise LayoutError(f"{path} holds no paint")
    box = bounding(rects)
    return to_um(box.width), to_um(box.height)
