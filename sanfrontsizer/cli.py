import argparse
import json
import sys
from pathlib import Path

from . import flavour as flavours
from . import benches, netlist, sipm
from .sizing import SizingError
from .sizing.channel import size_channel

BUILD = Path("build")


def size(path, build=BUILD):
    flavour = flavours.load(path)
    cg = sipm.line_capacitance(flavour, build / "sipm" / flavour.name)
    return size_channel(flavour, cg)


def table(channel):
    lines = [f"channel_{channel.flavour.name}", f"{'device':<22} {'model':<14} {'W um':>8} {'L um':>6} {'nf':>4} {'I uA':>8}  role"]
    for key, device in channel.devices.items():
        model = device.model.replace("sky130_fd_pr__", "")
        lines.append(f"{key:<22} {model:<14} {device.width:>8.2f} {device.length:>6.2f} {device.fingers:>4d} {device.current * 1e6:>8.3f}  {device.note}")
    for key, capacitor in channel.capacitors.items():
        lines.append(f"{key:<22} {'cap_mim_m3_1':<14} {capacitor.side:>8.2f} {capacitor.side:>6.2f} {capacitor.count:>4d} {'':>8}  {capacitor.value * 1e12:.3f} pF")
    for key, resistor in channel.resistors.items():
        lines.append(f"{key:<22} {'res_xhigh_po':<14} {0.35:>8.2f} {resistor.length:>6.2f} {1:>4d} {'':>8}  {resistor.value / 1e3:.1f} kOhm")
    anode = channel.anode
    lines.append(
        f"Cg {anode.cg * 1e15:.1f} fF, c_in {anode.c_in * 1e12:.3f} pF, step {anode.step * 1e3:.2f} mV, "
        f"C slow {anode.c_slow * 1e12:.2f} pF, I0 {channel.i0 * 1e6:.4f} uA, LSB {channel.lsb * 1e3:.3f} mV, "
        f"supply estimate {channel.supply_estimate() * 1e6:.0f} uA"
    )
    return "\n".join(lines)


def build_channel(path, build=BUILD, layout=True):
    channel = size(path, build)
    cell = f"channel_{channel.flavour.name}"
    text = netlist.render_channel(channel, cell)
    written = {}
    folder = build / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    spice_path = folder / f"{cell}.spice"
    spice_path.write_text(text)
    written["netlist"] = spice_path
    written["benches"] = build / "benches" / channel.flavour.name
    benches.write_all(channel, written["benches"], cell)
    if layout:
        from .layout import draw_layout
        from .layout.floorplans import channel_floorplan

        drawn = draw_layout(text, channel_floorplan(channel, cell), build / "layout" / channel.flavour.name)
        written["layout"] = drawn.mag
        written["size"] = (drawn.width_um, drawn.height_um)
    return channel, written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sanfrontsizer", description="size, render and draw the SiPM readout channel")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size", help="size a flavour and print its table")
    command.add_argument("flavour")
    command = commands.add_parser("build", help="size a flavour and write its netlist and layout under build/")
    command.add_argument("flavour")
    command.add_argument("--no-layout", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            print(table(size(arguments.flavour)))
        else:
            channel, written = build_channel(arguments.flavour, layout=not arguments.no_layout)
            print(table(channel))
            for name, value in written.items():
                print(f"{name}: {value}")
    except (flavours.FlavourError, SizingError, sipm.SipmError) as error:
        print(f"sanfrontsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
