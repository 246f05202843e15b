import hashlib
import json
import logging
import math
import os
import re
import shutil
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import pdk, spice

SWEEP_VERSION = 1

DEVICES = (
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__nfet_01v8",
)
LENGTHS = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0)
VGS_STOP = 1.2
VGS_STEP = 0.01
VGS = np.round(np.arange(121) * VGS_STEP, 2)
VDS = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.9, 1.2)
VSB = (0.0, 0.2, 0.4)
WIDTH = 2.0
FINGERS = 1
CORNER = "tt"
TEMPERATURE = 27
NOISE_FREQUENCIES = (1e3, 1e4)

# smallest finger width with a model bin
MIN_WIDTH = {device: 0.42 for device in DEVICES}

BOLTZMANN = 1.380649e-23
FOLDER = "build/gmid"
PROJECT_ROOT = Path(__file__).resolve().parents[1]

DC_FIELDS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
COLUMNS = (
    "id_w", "gm_id", "gm_w", "gds_w", "gmbs_w", "cgg_w", "cgs_w", "cgd_w",
    "vth", "vdsat", "gamma", "sid_white_id", "sid_1k_w", "fcorner",
)
POSITIVE_COLUMNS = ("id_w", "gm_id", "gm_w", "gds_w", "cgg_w", "gamma", "sid_white_id", "sid_1k_w", "fcorner")
LOG_COLUMNS = ("id_w", "gm_w", "gds_w", "sid_1k_w", "fcorner")

log = logging.getLogger(__name__)


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    device: str
    key: str
    columns: dict

    def curves(self, length_index, vsb_index, vds_index):
        return {name: values[length_index, vsb_index, vds_index] for name, values in self.columns.items()}


_loaded = {}


def is_pmos(device):
    return "pfet" in device


def cache_folder(folder=FOLDER):
    # a relative folder is taken from the project root, so every caller shares one cache
    folder = Path(folder)
    return folder if folder.is_absolute() else PROJECT_ROOT / folder


def cache_key(device):
    kit = [str(pdk.combined_library())]
    for line in pdk.model_header(CORNER).splitlines():
        match = re.match(r'\.include\s+"(.+)"', line)
        if match:
            status = Path(match.group(1)).stat()
            kit.append(f"{match.group(1)} {status.st_size} {status.st_mtime_ns}")
    spec = {
        "version": SWEEP_VERSION,
        "device": device,
        "kit": kit,
        "lengths": LENGTHS,
        "vgs": [float(VGS[0]), VGS_STOP, VGS_STEP],
        "vds": VDS,
        "vsb": VSB,
        "width": WIDTH,
        "fingers": FINGERS,
        "corner": CORNER,
        "temperature": TEMPERATURE,
        "noise": NOISE_FREQUENCIES,
    }
    return hashlib.sha256(json.dumps(spec, sort_keys=True).encode()).hexdigest()


def _digest(key, columns):
    hasher = hashlib.sha256(key.encode())
    for name in COLUMNS:
        hasher.update(name.encode())
        hasher.update(np.ascontiguousarray(columns[name], dtype="<f8").tobytes())
    return hasher.hexdigest()


def _shape():
    return (len(LENGTHS), len(VSB), len(VDS), len(VGS))


def read_cache(path, key):
    """The columns stored at path, or None when the file is missing, stale, partial or corrupt."""
    try:
        data = np.load(path, allow_pickle=False)
    except FileNotFoundError:
        return None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        log.info("unreadable gm/ID cache %s (%s)", path, error)
        return None
    if not isinstance(data, np.lib.npyio.NpzFile):
        log.info("gm/ID cache %s is not an npz archive", path)
        return None
    try:
        with data:
            stored_key = str(data["key"])
            stored_digest = str(data["digest"])
            columns = {name: np.array(data[name], dtype=float) for name in COLUMNS}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        log.info("unreadable gm/ID cache %s (%s)", path, error)
        return None
    if stored_key != key:
        log.info("stale gm/ID cache %s", path)
        return None
    if any(values.shape != _shape() for values in columns.values()):
        log.info("gm/ID cache %s has the wrong shape", path)
        return None
    if stored_digest != _digest(key, columns):
        log.info("gm/ID cache %s fails its digest", path)
        return None
    return columns


def write_cache(path, key, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, key=np.array(key), digest=np.array(_digest(key, columns)), **columns)
    os.replace(partial, path)


def sweep_deck(device, length, vsb):
    sign = -1 if is_pmos(device) else 1
    instance = f"@m.xm1.m{device}"
    saves = " ".join(f"{instance}[{field}]" for field in DC_FIELDS)
    lines = [
        f"XM1 d g 0 b {device} W={WIDTH} L={length} nf={FINGERS}",
        "vd supply 0 0",
        "vsense supply d 0",
        "hsense out 0 vsense 1",
        "vg g 0 dc 0 ac 1",
        f"vb b 0 {-sign * vsb:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"save {saves}",
    ]

    # dc sweeps
    for index, vds in enumerate(VDS):
        lines += [
            f"alter vd dc = {sign * vds:g}",
            f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
            f"wrdata dc{index}.txt {saves}",
            "destroy all",
        ]

    # drain current noise
    # the noise output is v(out) of a 1 ohm ccvs, so it reads in A/sqrt(Hz).
    # delete all drops the save list of the dc sweeps, which would hide the noise vectors.
    low, high = NOISE_FREQUENCIES
    lines += ["delete all", "unset wr_vecnames", "set appendwrite"]
    for vds in VDS:
        lines.append(f"alter vd dc = {sign * vds:g}")
        for vgs in VGS:
            lines += [
                f"alter vg dc = {sign * vgs:g}",
                f"noise v(out) vg dec 1 {low:g} {high:g} 1",
                "setplot noise1",
                f"wrdata noise.txt onoise_spectrum onoise.m.xm1.m{device}.1overf",
                "destroy all",
            ]
    lines.append(".endc")
    return spice.deck("\n".join(lines), CORNER, TEMPERATURE, title=f"gm/ID sweep {device} L={length} VSB={vsb}")


def _job_name(device, length, vsb):
    return f"{device}-L{length:g}-VSB{vsb:g}"


def parse_sweep(folder, device):
    """Columns of one (device, L, VSB) run, each shaped (VDS, VGS)."""
    folder = Path(folder)
    fields = {field: np.empty((len(VDS), len(VGS))) for field in DC_FIELDS}
    for index in range(len(VDS)):
        path = folder / f"dc{index}.txt"
        data = _load_text(path, skip=1, columns=1 + len(DC_FIELDS), rows=len(VGS))
        if not np.allclose(np.abs(data[:, 0]), VGS, atol=1e-6):
            raise TableError(f"{path}: gate sweep does not match the grid")
        for column, field in enumerate(DC_FIELDS, start=1):
            fields[field][index] = data[:, column]

    path = folder / "noise.txt"
    data = _load_text(path, skip=0, columns=3, rows=2 * len(VDS) * len(VGS))
    if not np.allclose(data[:, 0].reshape(-1, 2), NOISE_FREQUENCIES, rtol=1e-6):
        raise TableError(f"{path}: noise frequencies do not match {NOISE_FREQUENCIES}")
    total = data[:, 1].reshape(len(VDS), len(VGS), 2) ** 2
    flicker = data[:, 2].reshape(len(VDS), len(VGS), 2) ** 2

    current = np.abs(fields["id"])
    gm = np.abs(fields["gm"])
    kelvin = TEMPERATURE + 273.15
    # white part from the upper frequency, where flicker is the smaller share
    white = total[..., 1] - flicker[..., 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log10(flicker[..., 0] / flicker[..., 1]) / np.log10(NOISE_FREQUENCIES[1] / NOISE_FREQUENCIES[0])
        corner = NOISE_FREQUENCIES[0] * (flicker[..., 0] / white) ** (1 / slope)
        return {
            "id_w": current / WIDTH,
            "gm_id": gm / current,
            "gm_w": gm / WIDTH,
            "gds_w": np.abs(fields["gds"]) / WIDTH,
            "gmbs_w": np.abs(fields["gmbs"]) / WIDTH,
            # the model's cgg is intrinsic only, so the overlaps are added
            "cgg_w": (fields["cgg"] + fields["cgso"] + fields["cgdo"] + fields["cgbo"]) / WIDTH,
            "cgs_w": (fields["cgso"] - fields["cgs"]) / WIDTH,
            "cgd_w": (fields["cgdo"] - fields["cgd"]) / WIDTH,
            "vth": np.abs(fields["vth"]),
            "vdsat": np.abs(fields["vdsat"]),
            "gamma": white / (4 * BOLTZMANN * kelvin * gm),
            "sid_white_id": white / current,
            "sid_1k_w": flicker[..., 0] / WIDTH,
            "fcorner": corner,
        }


def _load_text(path, skip, columns, rows):
    try:
        data = np.loadtxt(path, skiprows=skip, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read ngspice output {path}: {error}") from error
    if data.shape != (rows, columns):
        raise TableError(f"{path}: expected {rows} rows of {columns} columns, found {data.shape}")
    return data


def run_sweeps(jobs, folder, workers=None):
    """Run the (device, length, vsb) jobs in one pool and return their columns in job order."""
    runs = Path(folder) / "runs"
    names = [_job_name(*job) for job in jobs]
    for name in names:
        shutil.rmtree(runs / name, ignore_errors=True)
    decks = [(name, sweep_deck(*job)) for name, job in zip(names, jobs)]
    workers = workers or len(os.sched_getaffinity(0))
    try:
        spice.run_many(decks, runs, workers=workers)
    except spice.SimulationError as error:
        text = str(error)
        failed = [job for name, job in zip(names, jobs) if f"{name}.sp" in text]
        where = f"{failed[0][0]} W={WIDTH} L={failed[0][1]}" if failed else "a gm/ID sweep"
        if "could not find a valid modelname" in text:
            raise TableError(
                f"{where} has no model bin in {pdk.combined_library()}: "
                f"ngspice says 'could not find a valid modelname'"
            ) from error
        raise TableError(f"{where} failed in ngspice: {text}") from error
    return [parse_sweep(runs / name, job[0]) for name, job in zip(names, jobs)]


def _check(device, columns):
    for name in COLUMNS:
        values = columns[name]
        if not np.all(np.isfinite(values)):
            raise TableError(f"{device}: column {name} has {np.count_nonzero(~np.isfinite(values))} non-finite values")
        if name in POSITIVE_COLUMNS and not np.all(values > 0):
            raise TableError(f"{device}: column {name} has {np.count_nonzero(values <= 0)} values at or below zero")


def build_tables(folder=FOLDER, workers=None, devices=DEVICES):
    """Tables of the devices by name, built with ngspice where the cache is missing or invalid."""
    root = cache_folder(folder)
    tables = {}
    pending = []
    for device in devices:
        if device not in DEVICES:
            raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
        key = cache_key(device)
        columns = read_cache(root / f"{device}.npz", key)
        if columns is None:
            pending.append((device, key))
        else:
            tables[device] = Table(device, key, columns)

    jobs = [(device, length, vsb) for device, _ in pending for length in LENGTHS for vsb in VSB]
    results = iter(run_sweeps(jobs, root, workers)) if jobs else iter(())
    for device, key in pending:
        columns = {name: np.empty(_shape()) for name in COLUMNS}
        for length_index in range(len(LENGTHS)):
            for vsb_index in range(len(VSB)):
                sweep = next(results)
                for name in COLUMNS:
                    columns[name][length_index, vsb_index] = sweep[name]
        _check(device, columns)
        write_cache(root / f"{device}.npz", key, columns)
        tables[device] = Table(device, key, columns)

    for device, table in tables.items():
        _loaded[(str(root), device)] = table
    return tables


def load_table(device, folder=FOLDER, workers=None):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    table = _loaded.get((str(cache_folder(folder)), device))
    if table is None:
        table = build_tables(folder, workers, devices=(device,))[device]
    return table


def monotonic_branch(values):
    """Start and stop of the run that falls strictly from the last largest value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("empty curve")
    start = len(values) - 1 - int(np.argmax(values[::-1]))
    stop = start + 1
    while stop < len(values) and values[stop] < values[stop - 1]:
        stop += 1
    return start, stop


def _bracket(grid, value, name, unit):
    grid = np.asarray(grid, dtype=float)
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise ValueError(f"{name} {value:g} {unit} is outside the table grid {grid[0]:g} to {grid[-1]:g} {unit}")
    index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    weight = float(np.clip((value - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0))
    return [(index, 1.0 - weight), (index + 1, weight)]


def _length_index(device, length):
    for index, value in enumerate(LENGTHS):
        if abs(value - length) < 1e-6:
            return index
    raise ValueError(
        f"length {length:g} um of {device} is not in the gm/ID grid {', '.join(f'{value:g}' for value in LENGTHS)} um"
    )


def _at_gm_id(curves, gm_id, where):
    curve = curves["gm_id"]
    start, stop = monotonic_branch(curve)
    high, low = curve[start], curve[stop - 1]
    if not low <= gm_id <= high:
        raise ValueError(f"gm/ID {gm_id:g} 1/V is outside the table range {low:.3f} to {high:.3f} 1/V of {where}")
    if stop - start == 1:
        index, fraction = start, 0.0
    else:
        index = start + int(np.searchsorted(-curve[start:stop], -gm_id, side="right")) - 1
        index = min(index, stop - 2)
        fraction = (curve[index] - gm_id) / (curve[index] - curve[index + 1])
    point = {"vgs": float(VGS[index] + fraction * (VGS[min(index + 1, len(VGS) - 1)] - VGS[index]))}
    for name, values in curves.items():
        first, second = values[index], values[min(index + 1, len(values) - 1)]
        if name in LOG_COLUMNS:
            point[name] = float(np.exp(np.log(first) + fraction * (np.log(second) - np.log(first))))
        else:
            point[name] = float(first + fraction * (second - first))
    point["gm_id"] = gm_id
    return point


def gm_id_range(device, length, vds, vsb=0.0, folder=FOLDER):
    """Lowest and highest gm/ID that lookup accepts at this bias."""
    table = load_table(device, folder)
    length_index = _length_index(device, length)
    low, high = -np.inf, np.inf
    for vds_index, vds_weight in _bracket(VDS, vds, "VDS", "V"):
        for vsb_index, vsb_weight in _bracket(VSB, vsb, "VSB", "V"):
            if vds_weight * vsb_weight == 0:
                continue
            curve = table.columns["gm_id"][length_index, vsb_index, vds_index]
            start, stop = monotonic_branch(curve)
            low, high = max(low, curve[stop - 1]), min(high, curve[start])
    return float(low), float(high)


def lookup(device, length, gm_id, vds, vsb=0.0, folder=FOLDER):
    """Per-width figures at a grid length, linear in VDS and VSB; lengths off the grid are refused."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    length_index = _length_index(device, length)
    vds_points = _bracket(VDS, vds, "VDS", "V")
    vsb_points = _bracket(VSB, vsb, "VSB", "V")
    table = load_table(device, folder)

    result = {}
    for vds_index, vds_weight in vds_points:
        for vsb_index, vsb_weight in vsb_points:
            weight = vds_weight * vsb_weight
            if weight == 0:
                continue
            where = f"{device} at L {length:g} um, VDS {VDS[vds_index]:g} V, VSB {VSB[vsb_index]:g} V"
            point = _at_gm_id(table.curves(length_index, vsb_index, vds_index), gm_id, where)
            for name, value in point.items():
                result[name] = result.get(name, 0.0) + weight * value

    result["gm_id"] = gm_id
    result.update(device=device, length=length, vds=vds, vsb=vsb)
    return result


def finger_count(width):
    """Whole fingers that bring the finger width nearest to the table width, fewer on a tie."""
    if not width > 0:
        raise ValueError(f"width {width!r} um must be positive")
    ratio = width / WIDTH
    candidates = sorted({max(1, math.floor(ratio)), max(1, math.ceil(ratio))})
    return min(candidates, key=lambda fingers: abs(math.log(ratio / fingers)))


def size(device, length, gm_id, current, vds, vsb=0.0, folder=FOLDER):
    """Total width in um, fingers near the table width, and the predicted figures for a drain current in A."""
    if not current > 0:
        raise ValueError(f"drain current {current!r} A must be positive")
    point = lookup(device, length, gm_id, vds, vsb, folder)
    width = current / point["id_w"]
    fingers = finger_count(width)
    if width / fingers < MIN_WIDTH[device]:
        raise ValueError(
            f"width {width:.3f} um of {device} for {current:g} A is below the smallest model bin {MIN_WIDTH[device]} um"
        )
    gm = gm_id * current
    kelvin = TEMPERATURE + 273.15
    return {
        "width": width,
        "fingers": fingers,
        "finger_width": width / fingers,
        "length": length,
        "current": current,
        "gm": gm,
        "gds": point["gds_w"] * width,
        "gmbs": point["gmbs_w"] * width,
        "vgs": point["vgs"],
        "vth": point["vth"],
        "vdsat": point["vdsat"],
        "cgg": point["cgg_w"] * width,
        "cgs": point["cgs_w"] * width,
        "cgd": point["cgd_w"] * width,
        "gamma": point["gamma"],
        "svg_white": 4 * BOLTZMANN * kelvin * point["gamma"] / gm,
        "svg_1k": point["sid_1k_w"] * width / gm**2,
        "fcorner": point["fcorner"],
    }
