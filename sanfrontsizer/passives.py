import hashlib
import json
import math
import re
from pathlib import Path

from . import gmid, pdk, spice

LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)
TEST_CURRENT = 1e-6
FOLDER = "build/passives"
RESISTORS = ("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_high_po_0p35")


class PassiveError(RuntimeError):
    pass


def _key(model):
    kit = []
    for line in pdk.model_header("tt").splitlines():
        match = re.match(r'\.include\s+"(.+)"', line)
        if match:
            status = Path(match.group(1)).stat()
            kit.append(f"{match.group(1)} {status.st_size} {status.st_mtime_ns}")
    spec = {"model": model, "lengths": LENGTHS, "current": TEST_CURRENT, "kit": kit, "temperature": 27}
    return hashlib.sha256(json.dumps(spec, sort_keys=True).encode()).hexdigest()


def _sweep(model, folder):
    lines = []
    for index, length in enumerate(LENGTHS):
        lines += [f"I{index} 0 r{index} {TEST_CURRENT:g}", f"XR{index} r{index} 0 0 {model} L={length:g}"]
    lines += [".control", "op"] + [f"let ohm{index} = v(r{index}) / {TEST_CURRENT:g}" for index in range(len(LENGTHS))]
    lines += [f"print ohm{index}" for index in range(len(LENGTHS))] + [".endc"]
    text, _ = spice.run(spice.deck("\n".join(lines), "tt", 27, title=f"resistance of {model}"), folder, name="sweep")
    values = spice.values(text, [f"ohm{index}" for index in range(len(LENGTHS))])
    table = {length: values[f"ohm{index}"] for index, length in enumerate(LENGTHS)}
    if any(not math.isfinite(value) or value <= 0 for value in table.values()):
        raise PassiveError(f"{model}: the sweep gave a resistance that is not a positive number")
    return table


def resistances(model, folder=FOLDER):
    """Resistance of the kit's model at tt and 27 C against drawn length, from a cached ngspice sweep."""
    if model not in RESISTORS:
        raise PassiveError(f"no resistance sweep for {model}")
    cache = gmid.cache_folder(folder) / f"{model}.json"
    key = _key(model)
    try:
        stored = json.loads(cache.read_text())
        if stored.get("key") == key and len(stored.get("table", [])) == len(LENGTHS):
            return {float(length): float(value) for length, value in stored["table"]}
    except (OSError, ValueError, TypeError):
        pass
    table = _sweep(model, cache.parent / f"sweep-{model}")
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_name(cache.name + ".partial")
    partial.write_text(json.dumps({"key": key, "table": sorted(table.items())}, indent=1) + "\n")
    partial.replace(cache)
    return table


def resistance(model, length, folder=FOLDER):
    table = resistances(model, folder)
    lengths = sorted(table)
    if not lengths[0] <= length <= lengths[-1]:
        raise PassiveError(f"{model}: L {length:g} um is outside the swept {lengths[0]:g} to {lengths[-1]:g} um")
    for low, high in zip(lengths, lengths[1:]):
        if length <= high:
            weight = (length - low) / (high - low)
            return table[low] + weight * (table[high] - table[low])
    return table[lengths[-1]]


def length_for(model, target, grid=0.05, folder=FOLDER):
    """The drawn length whose simulated resistance is nearest the target."""
    table = resistances(model, folder)
    lengths = sorted(table)
    if not table[lengths[0]] <= target <= table[lengths[-1]]:
        raise PassiveError(f"{model}: {target:g} Ohm is outside {table[lengths[0]]:.4g} to {table[lengths[-1]]:.4g} Ohm of the sweep")
    for low, high in zip(lengths, lengths[1:]):
        if target <= table[high]:
            length = low + (target - table[low]) / (table[high] - table[low]) * (high - low)
            break
    candidates = {round(math.floor(length / grid) * grid, 6), round(math.ceil(length / grid) * grid, 6)}
    candidates = [value for value in candidates if lengths[0] <= value <= lengths[-1]]
    return min(candidates, key=lambda value: abs(resistance(model, value, folder) - target))
