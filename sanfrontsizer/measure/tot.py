import os
import sys
from pathlib import Path

import numpy as np

from .. import benches, netlist
from ..sizing import SizingError

CODES = (0, 31)
SMALLEST_ROWS = 20


# the sink must have let go this long after out falls
STEERING_REACH = 20e-9


class TotError(RuntimeError):
    pass


def read_run(path, columns=4):
    """Time and the written signals of one run, as the benches' wrdata writes them, by default out, anode and vdd."""
    path = Path(path)
    if not path.is_file():
        raise TotError(f"{path.name}: the run wrote no waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TotError(f"{path.name}: unreadable waveform ({error})") from None
    if data.shape[1] != columns or data.shape[0] < SMALLEST_ROWS:
        raise TotError(f"{path.name}: expected at least {SMALLEST_ROWS} rows of {columns} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TotError(f"{path.name}: the waveform holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TotError(f"{path.name}: time does not rise")
    return tuple(data.T)


def crossings(time, signal, level):
    """Rising and falling times where the signal crosses the level, linearly interpolated."""
    above = signal > level
    rising, falling = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(float(instant))
    return rising, falling


def pulses(time, out, vdd):
    """ToT of the first pulse and the count of further pulses; out must rest low before and after."""
    level = float(np.median(vdd)) / 2
    if out[0] > level:
        raise TotError("out is high before the event")
    if out[-1] > level:
        raise TotError("out is still high at the end of the run")
    rising, falling = crossings(time, out, level)
    if not rising:
        raise TotError("the event gave no pulse")
    if len(rising) != len(falling):
        raise TotError(f"{len(rising)} rising and {len(falling)} falling edges")
    return falling[0] - rising[0], len(rising) - 1


def nonlinearity(counts, tots):
    """Worst deviation from the least-squares line of ToT against fired count, in percent of the span."""
    counts = np.asarray(counts, dtype=float)
    tots = np.asarray(tots, dtype=float)
    if counts.size < 3 or counts.size != tots.size:
        raise TotError(f"a line fit needs three or more ToT values, one for each count, found {counts.size} and {tots.size}")
    if not (np.all(np.isfinite(counts)) and np.all(np.isfinite(tots))):
        raise TotError("a ToT value is not a finite number")
    span = tots.max() - tots.min()
    if not span > 0:
        raise TotError("the ToT does not grow with the fired count")
    fit = np.polyval(np.polyfit(counts, tots, 1), counts)
    return 100.0 * float(np.max(np.abs(tots - fit))) / float(span)


def measure(folder, fired):
    folder = Path(folder)
    tot = {}
    extra = 0
    for code in CODES:
        for count in fired:
            name = f"tot_c{code}_n{count}.txt"
            try:
                time, out, _, vdd = read_run(folder / name)
                width, more = pulses(time, out, vdd)
            except TotError as error:
                raise TotError(f"code {code}, {count} fired: {error}") from None
            tot[code, count] = width
            extra += more
    return {
        "nonlinearity_pct": nonlinearity(fired, [tot[0, count] for count in fired]),
        "nonlinearity_fast_pct": nonlinearity(fired, [tot[31, count] for count in fired]),
        "longest_1phe_ns": tot[0, 1] * 1e9,
        "shortest_1phe_ns": tot[31, 1] * 1e9,
        "extra_pulses": extra,
        "tot": tot,
    }


def two_photon(folder, count):
    """Shift of the second photon's ToT against the first's, in percent, worst over the runs."""
    worst = 0.0
    shifts = []
    for index in range(count):
        time, out, _, vdd = read_run(Path(folder) / f"two_{index}.txt")
        level = float(np.median(vdd)) / 2
        if out[0] > level or out[-1] > level:
            raise TotError(f"run {index}: out is high at the start or the end")
        rising, falling = crossings(time, out, level)
        if len(rising) != 2 or len(falling) != 2:
            raise TotError(f"run {index}: {len(rising)} pulses where two photons should give two")
        shift = 100.0 * ((falling[1] - rising[1]) / (falling[0] - rising[0]) - 1)
        shifts.append(shift)
        worst = max(worst, abs(shift))
    return {"shift_pct": worst, **{f"shift_{index}_pct": value for index, value in enumerate(shifts)}}


def kick(folder, edge):
    """Charge that the switches push out of the anode pin when out falls, with the holding source's steady currents
    taken off on either side of the instant the sink lets go.

    The sink keeps drawing its current for the steering delay after out falls. That charge belongs to the ToT, not to
    the switches, so the step from the sink's current to the one after is placed where the holding current first
    crosses half-way between them, and the delay to that instant is printed as well.
    """
    time, current, out, vdd = read_run(Path(folder) / "kick.txt")
    level = float(np.median(vdd)) / 2
    if not out[np.searchsorted(time, edge) - 1] > level:
        raise TotError("out is not high before the threshold steps")
    _, falling = crossings(time, out, level)
    falling = [instant for instant in falling if instant > edge]
    if not falling:
        raise TotError("out did not fall after the threshold stepped")
    instant = falling[0]

    def mean(start, stop):
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 3:
            raise TotError("too few points in a window around the edge")
        return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))

    before = mean(instant - 40e-9, instant - 10e-9)
    reach = (time >= instant - 1e-9) & (time <= instant + STEERING_REACH)
    after = mean(instant + STEERING_REACH + 30e-9, instant + STEERING_REACH + 60e-9)
    middle = (before + after) / 2
    crossed = [step for step in crossings(time[reach], current[reach], middle) for step in step]
    if not crossed:
        raise TotError(f"the holding current does not step from {before * 1e9:.3g} to {after * 1e9:.3g} nA "
                       f"within {STEERING_REACH * 1e9:.0f} ns of out falling")
    step = min(crossed)
    window = (time >= step - 4e-9) & (time <= step + 10e-9)
    charge = float(np.trapezoid(current[window], time[window]))
    start, stop = time[window][0], time[window][-1]
    return {"kick_fc": 1e15 * (charge - before * (step - start) - after * (stop - step)),
            "steering_delay_ns": 1e9 * (step - instant)}


def toggle(folder, events, settle):
    """Pulses of out later than the settling time after each change of the supply, en_tot or en."""
    time, out, _, vdd = read_run(Path(folder) / "toggle.txt")
    level = float(vdd[-1]) / 2
    rising, _ = crossings(time, out, level)
    false = 0
    last = 0.0
    bounds = list(events) + [float(time[-1])]
    for start, stop in zip(bounds, bounds[1:]):
        inside = [instant for instant in rising if start <= instant < stop]
        false += sum(1 for instant in inside if instant >= start + settle)
        if inside:
            last = max(last, inside[-1] - start)
    if out[-1] > level:
        raise TotError("out is high at the end of the run")
    return {"false_pulses": false, "last_pulse_us": last * 1e6}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = ("tot", "twophoton", "kick", "toggle")
    try:
        if len(argv) != 2 or argv[0] not in kinds:
            raise TotError(f"usage: python3 -m sanfrontsizer.measure.tot {{{','.join(kinds)}}} build/netlist/channel_FLAVOUR.json")
        kind, path = argv
        record = netlist.read_record(path)
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise TotError("SIGNOFF_DIR is not set")
        if kind == "tot":
            figures = measure(folder, record["fired"])
            for (code, count), width in sorted(figures.pop("tot").items()):
                print(f"tot_c{code}_n{count}_ns = {width * 1e9:.3f}")
        elif kind == "twophoton":
            figures = two_photon(folder, len(benches.SECOND_PHOTON))
        elif kind == "kick":
            figures = kick(folder, benches.KICK_EDGE)
        else:
            figures = toggle(folder, (0.0, *benches.TOGGLES), benches.SETTLING)
    except (TotError, SizingError) as error:
        print(f"{argv[0] if argv else 'tot'}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
