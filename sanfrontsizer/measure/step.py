import os
import sys
from pathlib import Path

import numpy as np

from .. import benches, netlist
from ..sizing import SizingError

# the recharge ramp is fitted over this window after the avalanche ends
FIT_FROM = 0.3e-9
FIT_TO = 2.0e-9
BASELINE_WINDOW = 20e-9


class StepError(RuntimeError):
    pass


def read(path, columns=3):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path.name}: the run wrote no waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StepError(f"{path.name}: unreadable waveform ({error})") from None
    if data.shape[1] != columns or data.shape[0] < 20:
        raise StepError(f"{path.name}: expected rows of {columns} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise StepError(f"{path.name}: the waveform holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StepError(f"{path.name}: time does not rise")
    return data.T


def quench(time, control, start):
    """The instant the avalanche switch opens, where its control voltage stops falling and the cell starts to recharge."""
    after = np.nonzero(time > start)[0]
    if after.size < 3:
        raise StepError("no samples after the event")
    index = after[int(np.argmin(control[after]))]
    if index == after[-1] or not control[index] < control[after[0]]:
        raise StepError("the avalanche never ended")
    return float(time[index])


def step(time, anode, end, start):
    """The anode's jump at the end of the avalanche: the recharge ramp after it, extrapolated back, less the baseline."""
    before = (time > start - BASELINE_WINDOW) & (time < start)
    if np.count_nonzero(before) < 2:
        raise StepError("no baseline before the event")
    baseline = float(np.mean(anode[before]))
    window = (time >= end + FIT_FROM) & (time <= end + FIT_TO)
    if np.count_nonzero(window) < 4:
        raise StepError(f"only {np.count_nonzero(window)} points in the fit window after the avalanche")
    slope, offset = np.polyfit(time[window], anode[window], 1)
    return float(slope * end + offset) - baseline


def measure(path, start, sized):
    time, anode, control = read(path)
    value = step(time, anode, quench(time, control, start), start)
    if not value > 0:
        raise StepError(f"the anode stepped by {value * 1e3:.3g} mV, not upwards")
    return {"step_mv": value * 1e3, "step_ratio": value / sized}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise StepError("usage: python3 -m sanfrontsizer.measure.step build/netlist/channel_FLAVOUR.json")
        record = netlist.read_record(argv[0])
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise StepError("SIGNOFF_DIR is not set")
        figures = measure(Path(folder) / "step.txt", benches.EVENT_START, record["anode"]["step"])
    except (StepError, SizingError, KeyError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
