import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .pdk import pdk_root
from .sizing import MIM_SMALLEST

LINE_TCL = """drc off
cellname rename (UNNAMED) sipm_line
box 0um 0um {width}um {length}um
paint {layer}
label anode FreeSans 1 {layer}
port make 1
extract style ngspice(si)
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
"""


class SipmError(RuntimeError):
    pass


def line_capacitance(flavour, folder):
    """Cg of the output line, drawn in Magic and extracted to substrate."""
    folder = Path(folder)
    rc = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if shutil.which("magic") is None:
        raise SipmError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)

    # a run in which Magic draws nothing must not find the last run's netlist
    for name in ("sipm_line.spice", "sipm_line.ext", "magic.out"):
        (folder / name).unlink(missing_ok=True)

    (folder / "line.tcl").write_text(LINE_TCL.format(width=flavour.line_width, length=flavour.line_length, layer=flavour.line_layer))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "line.tcl"],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    netlist = folder / "sipm_line.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SipmError(f"Magic did not extract the output line (exit {result.returncode}), see {folder / 'magic.out'}")
    match = re.search(r"^C\S*\s+anode\s+VSUBS\s+([\d.eE+-]+)([pf]?)\s*$", netlist.read_text(), re.MULTILINE)
    if not match:
        raise SipmError(f"no capacitance from anode to substrate in {netlist}")
    scale = {"p": 1e-12, "f": 1e-15, "": 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def step_formula(flavour, cg, extra=0.0):
    """The charge-division step of one fired cell, with extra capacitance at the anode."""
    n, cd, cq = flavour.microcells, flavour.cd, flavour.cq
    series = cd * cq / (cd + cq)
    return flavour.overvoltage * cq / (n * series + cg + extra)


def fast_capacitance(flavour, cg):
    """Anode capacitance that shares the fast charge, without c_in and the channel."""
    series = flavour.cd * flavour.cq / (flavour.cd + flavour.cq)
    return flavour.microcells * series + cg


@dataclass(frozen=True)
class Anode:
    cg: float
    c_in: float
    c_channel: float
    c_fast: float
    c_slow: float
    step: float
    charge: float


def size_anode(flavour, cg, c_channel, plate_fraction=0.0):
    """c_in for the flavour's target step, and the capacitances that follow.

    plate_fraction is the wiring the layout adds to the anode for each farad of c_in, which c_channel then holds.
    """
    target = flavour.overvoltage * flavour.cq / flavour.step
    c_in = (target - fast_capacitance(flavour, cg) - c_channel) / (1 + plate_fraction)
    c_channel = c_channel + plate_fraction * max(c_in, 0.0)
    if c_in <= 0:
        raise SipmError(f"{flavour.name}: anode.step_mv of {flavour.step * 1e3:.2f} mV needs no c_in, the anode already has {target * 1e12:.3f} pF")
    if c_in < MIM_SMALLEST:
        raise SipmError(f"{flavour.name}: anode.step_mv of {flavour.step * 1e3:.4g} mV needs a c_in of {c_in * 1e15:.3g} fF, "
                        f"below the smallest MIM capacitor of {MIM_SMALLEST * 1e15:.2f} fF")
    c_slow = flavour.microcells * flavour.cd + cg + c_in + c_channel
    charge = (flavour.cd + flavour.cq) * flavour.overvoltage
    return Anode(cg=cg, c_in=c_in, c_channel=c_channel, c_fast=target, c_slow=c_slow, step=step_formula(flavour, cg, c_in + c_channel), charge=charge)
