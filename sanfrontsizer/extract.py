import re
import sys
from collections import OrderedDict
from pathlib import Path

from .layout.netlist import MOS_MODELS

DIFFUSION = ("ad", "as", "pd", "ps")


class ExtractError(RuntimeError):
    pass


def _parameters(name, fields):
    found = {}
    for field in fields:
        if "=" not in field:
            raise ExtractError(f"{name}: {field!r} after the model is not a parameter")
        key, value = field.split("=", 1)
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise ExtractError(f"{name}: {key}={value!r} is not a number") from None
    for key in ("w", "l"):
        if key not in found:
            raise ExtractError(f"{name}: no {key}")
    if found.get("m", 1) != 1 or found.get("nf", 1) != 1:
        raise ExtractError(f"{name}: already merged (m or nf above 1)")
    return found


def merge(text):
    """Parallel transistors of a flat netlist, same model, gate, bulk, drain and source pair and size, as one line with m.

    Magic writes every finger as a device of its own, which ngspice then evaluates one by one. Fingers whose
    drain and source are swapped are parallel too. The diffusion areas and perimeters are the group's means.
    """
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    end = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise ExtractError("expected exactly one flat .subckt")
    groups = OrderedDict()
    kept = []
    for line in lines[start[0] + 1:end[0]]:
        fields = line.split()
        if len(fields) > 5 and fields[0][:1].lower() == "x" and fields[5].lower() in MOS_MODELS:
            name = fields[0]
            drain, gate, source, bulk, model = fields[1:6]
            values = _parameters(name, fields[6:])
            key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
            groups.setdefault(key, []).append((drain, source, values))
        else:
            kept.append(line)
    if not groups:
        raise ExtractError("no transistor in the netlist")
    merged = []
    for number, ((model, gate, bulk, _, width, length), members) in enumerate(groups.items()):
        drain, source, _ = members[0]
        diffusion = " ".join(f"{key}={sum(values.get(key, 0.0) for _, _, values in members) / len(members):.6g}" for key in DIFFUSION)
        merged.append(f"XM{number} {drain} {gate} {source} {bulk} {model} {diffusion} w={width:g} l={length:g} m={len(members)}")
    return "\n".join(lines[:start[0] + 1] + kept + merged + lines[end[0]:]) + "\n"


def fingers(text):
    """Total transistor width by model and length, as m times w, to compare a netlist before and after merging."""
    totals = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1].lower() == "x" and fields[5].lower() in MOS_MODELS:
            values = {key.lower(): float(value) for key, value in (field.split("=", 1) for field in fields[6:])}
            key = (fields[5].lower(), values["l"])
            totals[key] = totals.get(key, 0.0) + values.get("m", 1) * values["w"]
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m sanfrontsizer.extract EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise ExtractError(f"no extracted netlist at {source}")
        text = merge(source.read_text())
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
