import argparse
import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
DIGITAL_LENGTH = 0.16


class RingError(RuntimeError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def unguarded(path):
    """Analog gates that no closed tap ring of the right type encloses, as (kind, x, y) in um."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    diff = _region(layout, top, DIFF)
    poly = _region(layout, top, POLY)
    nwell = _region(layout, top, NWELL)
    tap = _region(layout, top, TAP)
    gates = (poly & diff).merged()
    if gates.is_empty():
        raise RingError(f"{path} has no transistors")

    found = []
    for kind, implant in (("nmos", PSDM), ("pmos", NSDM)):
        rings = (tap & _region(layout, top, implant)).merged()
        inside = db.Region()
        for polygon in rings.each():
            for hole in range(polygon.holes()):
                inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        typed = gates.inside(nwell) if kind == "pmos" else gates.outside(nwell)
        for gate in typed.each():
            box = gate.bbox()
            if min(box.width(), box.height()) * layout.dbu < DIGITAL_LENGTH:
                continue
            if db.Region(gate).inside(inside).is_empty():
                centre = box.center()
                found.append((kind, round(centre.x * layout.dbu, 3), round(centre.y * layout.dbu, 3)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanfrontsizer.layout.rings", description="every analog transistor lies inside a guard ring of its own type")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            rows = unguarded(path)
        except RingError as error:
            print(f"guard rings: {error}")
            failed = True
            continue
        for kind, x, y in rows:
            print(f"{path}: {kind} gate at ({x}, {y}) um outside a guard ring")
        print(f"guard rings: {path}: {len(rows)} analog gates unguarded")
        failed |= bool(rows)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
