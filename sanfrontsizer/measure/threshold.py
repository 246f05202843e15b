import os
import sys
from pathlib import Path

import numpy as np

from .. import benches, netlist, spice
from ..sizing import SizingError
from . import step

CODES = tuple(range(-31, 32))


class ThresholdError(RuntimeError):
    pass


def levels(text):
    """The threshold at each code, from the bench's 'level CODE VALUE' lines, each code once."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["level"]:
            continue
        if len(fields) != 3:
            raise ThresholdError(f"unparsed line: {line}")
        try:
            code = int(fields[1])
        except ValueError:
            raise ThresholdError(f"unparsed line: {line}") from None
        value = spice.number(fields[2])
        if value is None:
            raise ThresholdError(f"code {code}: {fields[2]!r} is not a finite number")
        if code not in CODES or code in found:
            raise ThresholdError(f"code {code} is unexpected or came back twice")
        found[code] = value
    missing = [code for code in CODES if code not in found]
    if missing:
        raise ThresholdError(f"{len(missing)} of the 63 levels are missing, the first at code {missing[0]}")
    return [found[code] for code in CODES]


def ratios(values, photon):
    """Smallest and largest step between neighbouring levels, over the 1-photon step."""
    if not photon > 0:
        raise ThresholdError(f"the 1-photon step of {photon!r} V is not positive")
    steps = np.diff(np.asarray(values, dtype=float))
    return {"step_min_ratio": float(steps.min() / photon), "step_max_ratio": float(steps.max() / photon),
            "lsb_mv": float(np.mean(steps)) * 1e3, "photon_step_mv": photon * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise ThresholdError("usage: python3 -m sanfrontsizer.measure.threshold build/netlist/channel_FLAVOUR.json")
        record = netlist.read_record(argv[0])
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ThresholdError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise ThresholdError(f"no run.log in {folder}")
        photon = step.measure(Path(folder) / "step.txt", benches.EVENT_START, record["anode"]["step"])["step_mv"] * 1e-3
        figures = ratios(levels(log.read_text()), photon)
    except (ThresholdError, step.StepError, SizingError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
