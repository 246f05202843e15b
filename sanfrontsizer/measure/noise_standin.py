import math
from pathlib import Path

import numpy as np

from .. import benches, netlist, spice

# white current at the anode port, scaled in each mode to this rms at the anode
TARGET = 200e-6
LOWEST = 1e3
HIGHEST = 10e9
GROUP = "anode"


class StandinError(RuntimeError):
    pass


def deck(header, netlist_text, record, vdd, temp, mode):
    sipm = netlist.environment().get_template("benches/sipm.inc.j2").render(record=record)
    lines = [f"anode impedance of {record['cell']}", header, f".temp {temp}", netlist_text,
             benches.preamble(record, mode=mode, thr=1).replace("{vdd}", f"{vdd:g}"), sipm,
             "Vtrig trig 0 0", "Xsipm anode trig cathode sfs_sipm n=1", "Icalib 0 anode dc 0 ac 1",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"ac dec 20 {LOWEST:g} {HIGHEST:g}", "let impedance = mag(v(anode))", "wrdata impedance.txt impedance",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def densities(header, netlist_text, record, vdd, temp, mode, folder):
    """One white current density into the anode that gives TARGET rms there."""
    folder = Path(folder)
    spice.run(deck(header, netlist_text, record, vdd, temp, mode), folder, name="impedance")
    path = folder / "impedance.txt"
    if not path.is_file():
        raise StandinError("the impedance run wrote no data")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise StandinError(f"impedance data of shape {data.shape} is short or not finite")
    frequency, impedance = data.T
    area = float(np.trapezoid(impedance ** 2, frequency))
    if not area > 0:
        raise StandinError("the anode impedance integrates to zero")
    return [{"group": GROUP, "unit": "A", "white": TARGET ** 2 / area, "flicker": 0.0,
             "transfer": [frequency.tolist(), impedance.tolist()]}]


def insert(netlist_text, record, values):
    """The anode source sits at the top level, on the port, so the cell is left as it is; the table drives a
    voltage that a transconductance of 1 S turns into the current."""
    unknown = set(values) - {GROUP}
    if unknown:
        raise StandinError(f"the stand-in has no group {', '.join(sorted(unknown))}")
    return (f"{netlist_text}\nAnoise_{GROUP} %v([noise_{GROUP}]) {values[GROUP]}\nRnoise_{GROUP} noise_{GROUP} 0 1\n"
            f"Gnoise_{GROUP} 0 anode noise_{GROUP} 0 1\n")


def static_sigma(density, window):
    """rms of the part below the window's reach, from LOWEST up to one over the window.

    A static offset acts through the circuit's DC response, so with a transfer (frequency and magnitude) the band
    is weighted by it and referred back through its value at LOWEST; unweighted, a source whose transfer falls
    before the reach would move the node far more than its noise does.
    """
    reach = 1 / window
    if reach <= LOWEST:
        return 0.0
    if "transfer" not in density:
        return math.sqrt(density["white"] * (reach - LOWEST) + density["flicker"] * math.log(reach / LOWEST))
    frequency, magnitude = (np.asarray(values, dtype=float) for values in density["transfer"])
    band = np.geomspace(LOWEST, reach, 400)
    gain = np.interp(band, frequency, magnitude)
    power = (density["white"] + density["flicker"] / band) * gain ** 2
    return math.sqrt(float(np.trapezoid(power, band))) / gain[0]


def segment(density, generator, points, step):
    """One noise segment with the density above one over its length, synthesised in frequency"""
    frequency = np.fft.rfftfreq(points, step)
    shape = np.zeros_like(frequency)
    shape[1:] = density["white"] + density["flicker"] / frequency[1:]
    spectrum = np.sqrt(points * shape / (2 * step) / 2) * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    if points % 2 == 0:
        spectrum[-1] = np.sqrt(points * shape[-1] / (2 * step)) * generator.standard_normal()
    return np.fft.irfft(spectrum, points)


def tables(densities, seed, count, window, step, folder):
    """For each event, each group's filesource file (time from 0 to window) and its static offset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(seed)
    points = int(round(window / step)) + 1
    time = np.arange(points) * step
    events = []
    for index in range(count):
        event = {}
        for density in densities:
            values = segment(density, generator, points, step)
            values[0] = 0.0
            path = folder / f"{density['group']}_{index}.txt"
            np.savetxt(path, np.column_stack((time, values)), fmt="%.9e")
            event[density["group"]] = (path, float(generator.normal(0.0, static_sigma(density, window))))
        events.append(event)
    return events
