import argparse
import sys
from pathlib import Path

from . import LayoutError, draw_layout, write_layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanfrontsizer.layout",
                                     description="Draw a cell from its SPICE netlist and floorplan with magic.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("floorplan", type=Path)
    parser.add_argument("out", type=Path, help="output folder, under build/")
    parser.add_argument("--tcl-only", action="store_true", help="write the Tcl without running it")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        if args.tcl_only:
            print(write_layout(text, args.floorplan, args.out))
            return 0
        layout = draw_layout(text, args.floorplan, args.out)
    except (LayoutError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"{layout.mag} and {layout.gds}: {layout.width_um:.2f} x {layout.height_um:.2f} um, magic {layout.magic_seconds:.1f} s")
    for ring in layout.rings:
        print(f"ring {ring['group']} {ring['kind']} {ring['tap']} {' '.join(f'{value:g}' for value in ring['box_um'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
