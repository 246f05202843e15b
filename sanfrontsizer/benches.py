import re
from pathlib import Path

from . import netlist, spice

BENCHES = ("power", "hysteresis")
FIGURES = {"power": ["supply_ua"], "hysteresis": ["fall_margin_mv", "hysteresis_mv"]}
VBL = 0.30
IBIAS = 10e-6


def render(channel, name, cell=None, vbl=VBL):
    cell = cell or f"channel_{channel.flavour.name}"
    template = netlist.environment().get_template(f"benches/{name}.sp.j2")
    return template.render(cell=cell, vbl=vbl, ibias=f"{IBIAS:g}", lsb=channel.lsb)


def write_all(channel, folder, cell=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(channel, name, cell))
        written.append(path)
    return written


def standalone(deck, cell_netlist, corner="tt", temp=27, vdd=1.2, res="typical", cap="typical", params=None):
    """The deck as ngspice runs it outside sign-off: models, .param vdd and the cell in front."""
    title, body = deck.split("\n", 1)
    settings = {"vdd": vdd, **(params or {})}
    lines = "".join(f".param {key}={value}\n" for key, value in settings.items())
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip() + "\n", flags=re.MULTILINE)
    return spice.deck(f"{lines}{cell_netlist}\n{body}", corner, temp, title, res, cap)


def run(channel, name, cell_netlist, folder, **corner):
    deck = standalone(render(channel, name), cell_netlist, **corner)
    text, _ = spice.run(deck, folder, name=name)
    return spice.values(text, FIGURES[name])
