import argparse
import math
import sys
from pathlib import Path

from .netlist import LayoutError, spice_number

BUDGETS_FF = {"anode": 0.08, "vth": 0.4}
SHOWN = 3

# quiet nets, which count as no aggressor: the rails, the bias lines, the input stage's analog nodes and the
# comparator's first stage, and each victim for the other; every other net is an aggressor, the inner nodes of the
# servo amplifiers and the input stage's own switch drivers among them
QUIET = frozenset({"vss", "vdd", "vbl", "ibias", "nbias", "ntot", "ptot", "pservo", "ptail",
                   "xinput_fs", "xinput_gate", "xinput_vrep", "xinput_rgate",
                   "xcomp_pa", "xcomp_pb", "xcomp_tail", *BUDGETS_FF})


class CouplingError(RuntimeError):
    pass


def net_name(text):
    return text.split("__", 1)[0].lower()


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_couplings(path):
    """Capacitance in fF between each pair of nets, from the C lines of a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist at {path}")
    found = {}
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise CouplingError(f"{path.name} line {number}: {line!r} is not a capacitor between two nets with a value")
        extra = [field for field in fields[4:] if "=" not in field]
        if extra:
            raise CouplingError(f"{path.name} line {number}: cannot read {' '.join(extra)!r} after the value")
        try:
            value = spice_number(fields[3], f"{path.name} line {number}")
        except LayoutError as error:
            raise CouplingError(str(error)) from None
        if not math.isfinite(value) or value < 0:
            raise CouplingError(f"{path.name} line {number}: capacitance {fields[3]} is not a finite value of zero or more")
        first, second = net_name(fields[1]), net_name(fields[2])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        found[key] = found.get(key, 0.0) + value * 1e15
    if not found:
        raise CouplingError(f"{path.name} holds no capacitance between two nets")
    return found


def aggressors(couplings, victim):
    """Coupling in fF from each aggressor net to the victim."""
    if not any(victim in pair for pair in couplings):
        raise CouplingError(f"the victim {victim} is in no capacitance line")
    found = {}
    for pair, value in couplings.items():
        if victim not in pair:
            continue
        other = pair[1] if pair[0] == victim else pair[0]
        if other not in QUIET:
            found[other] = found.get(other, 0.0) + value
    return found


def largest(found, count=SHOWN):
    return sorted(found.items(), key=lambda item: (-item[1], item[0]))[:count]


def judge(couplings):
    """Per victim: the total in fF, its largest aggressors and whether it keeps within its budget."""
    verdicts = {}
    for victim, budget in BUDGETS_FF.items():
        found = aggressors(couplings, victim)
        total = sum(found.values())
        verdicts[victim] = (total, largest(found), total <= budget + 1e-9)
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanfrontsizer.layout.coupling",
                                     description="coupling from digital nets into the comparator's inputs in an extracted netlist")
    parser.add_argument("netlist", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.netlist:
        try:
            verdicts = judge(read_couplings(path))
        except CouplingError as error:
            print(f"coupling: {error}")
            failed = True
            continue
        print(f"coupling: {path}")
        for victim, (total, top, within) in verdicts.items():
            print(f"{victim}_coupling_ff = {total:.4f}")
            listed = ", ".join(f"{net} {value:.4f}" for net, value in top) or "none"
            print(f"{victim}_aggressors_ff = {listed}")
            print(f"{victim}: {'within' if within else 'over'} the budget of {BUDGETS_FF[victim]:g} fF")
            failed |= not within
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
