"""Kick of the ToT sink's steering switch against its width, on the schematic.

python3 doc/probes/steering.py [--corner tt] WIDTH...

Needs `make build-all`. The kick bench of each flavour runs on its schematic netlist with XSA drawn at each width.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sanfrontsizer import benches, netlist, spice  # noqa: E402
from sanfrontsizer.sizing import check  # noqa: E402

SWITCH = re.compile(r"^(XSA anode sink md vss \S+ W=)(\S+)", re.MULTILINE)


def kick(flavour, width, corner, folder):
    record = netlist.read_record(ROOT / "build" / "netlist" / f"channel_{flavour}.json")
    cell = (ROOT / "build" / "netlist" / f"channel_{flavour}.spice").read_text()
    cell, count = SWITCH.subn(lambda match: f"{match.group(1)}{width:.2f}", cell)
    if count != 1:
        raise SystemExit(f"channel_{flavour}: no single XSA line to resize")
    process, temp, vdd = check.CORNERS[corner]
    deck = benches.standalone(benches.render(record, "kick"), cell, corner=process, temp=temp, vdd=vdd)
    spice.run(deck, folder, name="kick")
    from sanfrontsizer.measure import tot
    return tot.kick(folder, benches.KICK_EDGE)["kick_fc"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=list(check.CORNERS))
    parser.add_argument("widths", nargs="+", type=float)
    arguments = parser.parse_args()
    jobs = [(flavour, width) for flavour in ("small", "large") for width in arguments.widths]
    scratch = ROOT / "build" / "probes" / "steering"
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = pool.map(lambda job: kick(*job, arguments.corner, scratch / f"{job[0]}_{job[1]:.2f}"), jobs)
        for (flavour, width), value in zip(jobs, results):
            print(f"{flavour} XSA {width:.2f} um: kick {value:+.3f} fC")


if __name__ == "__main__":
    main()
