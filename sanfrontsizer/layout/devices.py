import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import Rect, bounding
from .netlist import LayoutError

MAGIC_TIMEOUT_S = 600


@dataclass(frozen=True)
class Variant:
    model: str
    w: float
    l: float
    nf: int = 1
    li_only: bool = False

    @property
    def is_cap(self):
        return "cap_mim" in self.model

    @property
    def is_res(self):
        return "__res_" in self.model

    def parameters(self):
        if self.is_cap:
            return f"w {self.w:g} l {self.l:g}"
        if self.is_res:
            return f"w {self.w:g} l {self.l:g} m 1 nx 1 guard 0"
        # contacts in local interconnect alone keep metal1 off the diffusion, where it would couple source to drain
        vias = " viasrc 0 viadrn 0" if self.li_only else ""
        return f"w {self.w:g} l {self.l:g} nf {self.nf} m 1 guard 0 topc 0 botc 1 viagate 0{vias}"

    def makecell(self):
        return f"magic::gencell_makecell sky130::{self.model} {self.parameters()}"


@dataclass
class DeviceCell:
    variant: Variant
    name: str
    bbox: Rect
    stripes: list = field(default_factory=list)
    stripe_li: list = field(default_factory=list)
    pads_bottom: list = field(default_factory=list)
    pads_top: list = field(default_factory=list)
    channel: Rect = None
    top_plate: Rect = None
    bottom_plate: Rect = None
    ends: list = field(default_factory=list)
    base: str = None

    @property
    def interleaved(self):
        return bool(self.pads_top)


def magic_command(script):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no magic startup file at {rcfile}")
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def run_magic(script, folder):
    folder = Path(folder)
    try:
        result = subprocess.run(magic_command(Path(script).name), cwd=folder, capture_output=True,
                                text=True, timeout=MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic did not finish {script} within {MAGIC_TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / (Path(script).stem + ".log")).write_text(log)
    failed = [line for line in log.splitlines() if line.startswith("LAYOUT ERROR")]
    if result.returncode != 0 or failed:
        tail = "\n".join((failed or log.splitlines())[-15:])
        raise LayoutError(f"magic failed on {script} (exit {result.returncode}):\n{tail}")
    return log


def mag_scale(text):
    """Internal units (5 nm) per unit of a .mag file."""
    # magic writes a cell at the coarsest grid that holds it, and with no magscale line that is 10 nm
    match = re.search(r"^magscale (\d+) (\d+)$", text, re.MULTILINE)
    numerator, denominator = (int(match.group(1)), int(match.group(2))) if match else (1, 1)
    if (2 * numerator) % denominator:
        raise LayoutError(f"magscale {numerator} {denominator} is finer than the 5 nm grid")
    return 2 * numerator // denominator


def read_mag(path):
    text = Path(path).read_text()
    scale = mag_scale(text)
    layers = {}
    layer = None
    for line in text.splitlines():
        match = re.match(r"<< (\S+) >>", line)
        if match:
            layer = match.group(1)
            continue
        if line.startswith("rect ") and layer:
            x0, y0, x1, y1 = (int(value) * scale for value in line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def _merged_columns(rects):
    columns = []
    for rect in sorted(rects, key=lambda rect: (rect.x0, rect.y0)):
        if columns and columns[-1].x0 == rect.x0 and columns[-1].x1 == rect.x1 and rect.y0 <= columns[-1].y1:
            columns[-1] = columns[-1].union(rect)
        else:
            columns.append(rect)
    return columns


def measure_mos(variant, name, layers):
    drawn = [rect for key, rects in layers.items() if key not in ("checkpaint", "properties", "end") for rect in rects]
    contacts = [rect for key in ("ndiffc", "pdiffc") for rect in layers.get(key, [])]
    gates = [rect for key in ("nmos", "pmos", "nmoslvt", "pmoslvt") for rect in layers.get(key, [])]
    if not contacts or not gates:
        raise LayoutError(f"{name}: the generated cell has no diffusion contacts or gate")
    cell = DeviceCell(variant=variant, name=name, bbox=bounding(drawn), channel=bounding(gates))
    metal = layers.get("metal1", []) + layers.get("viali", [])
    for column in _merged_columns(contacts):
        cell.stripe_li.append(bounding([column] + [rect for rect in layers.get("locali", [])
                                                   if rect.x0 >= column.x0 and rect.x1 <= column.x1 and rect.touches(column)]))
        near = [rect for rect in metal if rect.x1 > column.x0 and rect.x0 < column.x1 and rect.touches(column.grown(20))]
        cell.stripes.append(bounding(near) if near else cell.stripe_li[-1])
    if variant.li_only and metal:
        raise LayoutError(f"{name}: metal1 on a cell drawn with local interconnect contacts alone")
    if len(cell.stripes) != variant.nf + 1:
        raise LayoutError(f"{name}: found {len(cell.stripes)} diffusion stripes for nf={variant.nf}")
    middle = cell.channel.cy
    for pad in layers.get("polycont", []):
        li = [pad] + [rect for rect in layers.get("locali", []) if rect.y0 == pad.y0 and rect.y1 == pad.y1 and rect.touches(pad)]
        box = bounding(li)
        (cell.pads_top if box.cy > middle else cell.pads_bottom).append(box)
    cell.pads_top.sort(key=lambda rect: rect.x0)
    cell.pads_bottom.sort(key=lambda rect: rect.x0)
    if not cell.pads_bottom:
        raise LayoutError(f"{name}: the generated cell has no bottom gate contact")
    return cell


def measure_cap(variant, name, layers):
    if not layers.get("mimcapcontact") or not layers.get("metal3"):
        raise LayoutError(f"{name}: the generated capacitor has no plate")
    drawn = [rect for key, rects in layers.items() if key not in ("checkpaint", "properties", "end") for rect in rects]
    return DeviceCell(variant=variant, name=name, bbox=bounding(drawn),
                      top_plate=bounding(layers["mimcapcontact"]), bottom_plate=bounding(layers["metal3"]))


def turned(rect):
    """A rectangle after magic's 90 degree turn, (x, y) to (y, -x)."""
    return Rect(rect.y0, -rect.x1, rect.y1, -rect.x0)


def measure_res(variant, name, layers):
    pads = layers.get("metal1", [])
    bodies = [rect for key in ("xpolyres", "uhrpoly", "xhrpoly") for rect in layers.get(key, [])]
    if not bodies or not pads:
        raise LayoutError(f"{name}: the generated resistor has no body or terminals")
    body = bounding(bodies)
    ends = [bounding([rect for rect in pads if rect.y0 >= body.y1]), bounding([rect for rect in pads if rect.y1 <= body.y0])]
    drawn = [rect for key, rects in layers.items() if key not in ("checkpaint", "properties", "end") for rect in rects]
    # the body is drawn upright, so the cell is used turned on its side to fit a row of short transistors
    return DeviceCell(variant=variant, name=f"{name}_r90", base=name, bbox=turned(bounding(drawn)),
                      ends=sorted((turned(end) for end in ends), key=lambda rect: rect.x0))


def probe(variants, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    ordered = sorted(set(variants), key=lambda variant: (variant.model, variant.w, variant.l, variant.nf))
    lines = ["snap internal"]
    for index, variant in enumerate(ordered):
        lines.append(f"set name [{variant.makecell()}]")
        lines.append(f'puts "PROBE {index} $name"')
        lines.append("load $name")
        lines.append("save $name")
    lines.append("quit -noprompt")
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = run_magic(script, folder)
    names = dict(re.findall(r"^PROBE (\d+) (\S+)$", log, re.MULTILINE))
    cells = {}
    for index, variant in enumerate(ordered):
        name = names.get(str(index))
        path = folder / f"{name}.mag"
        if not name or not path.is_file():
            raise LayoutError(f"magic did not generate {variant.model} {variant.parameters()}")
        layers = read_mag(path)
        measure = measure_cap if variant.is_cap else measure_res if variant.is_res else measure_mos
        cells[variant] = measure(variant, name, layers)
    return cells
