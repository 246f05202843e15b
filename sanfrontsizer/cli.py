import argparse
import shutil
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

from . import flavour as flavours
from . import benches, gmid, netlist, pdk, sipm, spice
from .layout.netlist import LayoutError
from .sizing import SizingError
from .sizing.channel import calibrate, size_channel

BUILD = Path("build")
TOOLS = ("ngspice", "magic")
ERRORS = (flavours.FlavourError, SizingError, sipm.SipmError, pdk.PdkError, spice.SimulationError, gmid.TableError, LayoutError)


def size(path, build=BUILD):
    flavour = flavours.load(path)
    cg = sipm.line_capacitance(flavour, build / "sipm" / flavour.name)
    return calibrate(size_channel(flavour, cg), build / "calibrate" / flavour.name)


def table(channel):
    lines = [f"channel_{channel.flavour.name}", f"{'device':<22} {'model':<14} {'W um':>8} {'L um':>6} {'nf':>4} {'I uA':>8}  role"]
    for key, device in channel.devices.items():
        model = device.model.replace("sky130_fd_pr__", "")
        lines.append(f"{key:<22} {model:<14} {device.width:>8.2f} {device.length:>6.2f} {device.fingers:>4d} {device.current * 1e6:>8.3f}  {device.note}")
    for key, capacitor in channel.capacitors.items():
        lines.append(f"{key:<22} {'cap_mim_m3_1':<14} {capacitor.side:>8.2f} {capacitor.side:>6.2f} {capacitor.count:>4d} {'':>8}  {capacitor.value * 1e12:.3f} pF")
    for key, resistor in channel.resistors.items():
        model = resistor.model.replace("sky130_fd_pr__", "").replace("_0p35", "")
        lines.append(f"{key:<22} {model:<14} {0.35:>8.2f} {resistor.length:>6.2f} {1:>4d} {'':>8}  {resistor.value / 1e3:.1f} kOhm")
    anode = channel.anode
    lines.append(
        f"Cg {anode.cg * 1e15:.1f} fF, c_in {anode.c_in * 1e12:.3f} pF, step {anode.step * 1e3:.2f} mV, "
        f"C slow {anode.c_slow * 1e12:.2f} pF, I0 {channel.i0 * 1e6:.4f} uA, LSB {channel.lsb * 1e3:.3f} mV, "
        f"supply estimate {channel.supply_estimate() * 1e6:.0f} uA"
    )
    if channel.operating:
        operating = channel.operating
        lines.append(
            f"at tt: I0 {operating['i0'] * 1e6:.4f} uA, ToT step {operating['istep'] * 1e9:.2f} nA, code 31 "
            f"{(operating['i0'] + 31 * operating['istep']) * 1e6:.3f} uA, threshold step {operating['threshold_positive'] * 1e9:.2f} nA "
            f"and {operating['threshold_negative'] * 1e9:.2f} nA, predicted 1-photon ToT {channel.predicted_tot() * 1e9:.1f} ns at code 0"
        )
    return "\n".join(lines)


@contextmanager
def staged(build=BUILD):
    """A scratch folder beside build whose parts replace those of build only when the block succeeds."""
    build = Path(build)
    build.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f".{build.name}-", dir=build.parent))
    try:
        yield scratch
        for group in sorted(scratch.iterdir()):
            for part in sorted(group.iterdir()):
                target = build / group.name / part.name
                target.parent.mkdir(parents=True, exist_ok=True)
                if target.is_dir() and not target.is_symlink():
                    shutil.rmtree(target)
                elif target.exists() or target.is_symlink():
                    target.unlink()
                part.rename(target)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def build_channel(path, build=BUILD, layout=True):
    build = Path(build)
    with staged(build) as scratch:
        channel = size(path, scratch)
        name = channel.flavour.name
        cell = f"channel_{name}"
        text = netlist.render_channel(channel, cell)
        (scratch / "netlist").mkdir()
        (scratch / "netlist" / f"{cell}.spice").write_text(text)
        record = netlist.record(channel, cell)
        netlist.write_record(channel, scratch / "netlist" / f"{cell}.json", cell)
        benches.write_all(record, scratch / "benches" / name)
        written = {"netlist": build / "netlist" / f"{cell}.spice", "record": build / "netlist" / f"{cell}.json",
                   "benches": build / "benches" / name}
        if layout:
            from .layout import draw_layout
            from .layout.floorplans import channel_floorplan

            drawn = draw_layout(text, channel_floorplan(channel, cell), scratch / "layout" / name)
            written["layout"] = build / "layout" / name / drawn.mag.name
            written["size"] = (drawn.width_um, drawn.height_um)
    return channel, written


def missing_tools():
    return [tool for tool in TOOLS if shutil.which(tool) is None]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sanfrontsizer", description="size, render and draw the SiPM readout channel")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size", help="size a flavour and print its table")
    command.add_argument("flavour")
    command = commands.add_parser("build", help="size a flavour and write its netlist and layout under build/")
    command.add_argument("flavour")
    command.add_argument("--no-layout", action="store_true")
    arguments = parser.parse_args(argv)
    missing = missing_tools()
    if missing:
        print(f"sanfrontsizer: {' and '.join(missing)} {'is' if len(missing) == 1 else 'are'} not on PATH", file=sys.stderr)
        return 2
    try:
        if arguments.command == "size":
            with staged() as scratch:
                channel = size(arguments.flavour, scratch)
            print(table(channel))
        else:
            channel, written = build_channel(arguments.flavour, layout=not arguments.no_layout)
            print(table(channel))
            for name, value in written.items():
                print(f"{name}: {value}")
    except ERRORS as error:
        # one line only, the rest of a tool error is the tail of its log
        lines = str(error).strip().splitlines() or [type(error).__name__]
        print(f"sanfrontsizer: {lines[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
