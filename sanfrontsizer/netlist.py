from pathlib import Path

import jinja2

from . import __version__
from .sizing import SizingError

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_channel(channel, cell=None):
    cell = cell or f"channel_{channel.flavour.name}"
    used = set()

    def mos(block, name, nodes, key=None):
        lookup = f"{block}.{key or name}"
        if lookup not in channel.devices:
            raise SizingError(f"the template uses {lookup}, which the sizer did not size")
        used.add(lookup)
        device = channel.devices[lookup]
        return f"{name} {nodes} {device.model} {device.params()}"

    def cap(block, name, nodes):
        lookup = f"{block}.{name}"
        if lookup not in channel.capacitors:
            raise SizingError(f"the template uses {lookup}, which the sizer did not size")
        used.add(lookup)
        capacitor = channel.capacitors[lookup]
        return f"{name} {nodes} {capacitor.model} {capacitor.params()}"

    def res(block, name, nodes):
        lookup = f"{block}.{name}"
        if lookup not in channel.resistors:
            raise SizingError(f"the template uses {lookup}, which the sizer did not size")
        used.add(lookup)
        resistor = channel.resistors[lookup]
        return f"{name} {nodes} {resistor.model} {resistor.params()}"

    text = environment().get_template("channel.spice.j2").render(
        cell=cell, flavour=channel.flavour.name, version=__version__, mos=mos, cap=cap, res=res, units=channel.targets.pair_units, tail_units=channel.targets.tail_units
    )
    unused = sorted(set(channel.devices) | set(channel.capacitors) | set(channel.resistors))
    unused = [key for key in unused if key not in used]
    if unused:
        raise SizingError(f"sized but not in the template: {', '.join(unused)}")
    return text
