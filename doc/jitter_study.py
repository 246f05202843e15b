"""Acceptance of the jitter statistic: the Monte Carlo jitter at out against sigma_v over the slope.

python3 doc/jitter_study.py [--flavour small] [--corner tt] [--netlist schematic|extracted] [--events 200] [--seed 1] FOLDER

Needs `make build-all` (and `make extract` for the extracted netlist). Runs the jitter bench's measurement in FOLDER
and prints, for each mode that fires, both figures, their ratio and whether they agree within 25%.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sanfrontsizer import pdk  # noqa: E402
from sanfrontsizer.measure import jitter  # noqa: E402
from sanfrontsizer.sizing import check  # noqa: E402

AGREEMENT = 0.25


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--flavour", default="small")
    parser.add_argument("--corner", default="tt", choices=sorted(check.CORNERS))
    parser.add_argument("--netlist", default="schematic", choices=("schematic", "extracted"))
    parser.add_argument("--events", type=int, default=200)
    parser.add_argument("--seed", type=int, default=jitter.SEED)
    options = parser.parse_args()

    process, temp, vdd = check.CORNERS[options.corner]
    cell = f"channel_{options.flavour}"
    path = ROOT / "build" / ("netlist" if options.netlist == "schematic" else "extracted") / (
        f"{cell}.spice" if options.netlist == "schematic" else f"{cell}.merged.spice")
    result, errors = jitter.measure(pdk.model_header(process), path, options.folder, vdd, temp, seed=options.seed,
                                    count=options.events, root=ROOT)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    for error in errors:
        print(f"bench error: {error}")

    compared = 0
    agree = True
    for mode in jitter.MODES:
        for node in ("", "first_"):
            measured, estimate = result.get(f"jitter_{mode}_ps"), result.get(f"{node}estimate_{mode}_ps")
            if measured is None or estimate is None:
                continue
            ratio = measured / estimate
            within = abs(ratio - 1) <= AGREEMENT
            agree = agree and within
            compared += 1
            label = "first stage" if node else "decision node"
            print(f"{mode} mode, {label}: out {measured:.1f} ps, sigma_v over slope {estimate:.1f} ps, ratio {ratio:.2f}, "
                  f"{'within' if within else 'outside'} {AGREEMENT:.0%}; the node's own crossings "
                  f"{result[f'{node}node_jitter_{mode}_ps']:.1f} ps")
    if not compared:
        print("no mode gave both figures")
    return 0 if compared and agree and not errors else 1


if __name__ == "__main__":
    sys.exit(main())
