import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .netlist import LayoutError, spice_number

# budgets in fF against the switching nets: 0.1 fC of kick at 1.2 V on the nodes joined to the anode, 0.36 fC on md,
# whose charge reaches the anode at each pulse start, and 1 fF on the bias lines
BUDGETS_FF = {"anode": 0.08, "xinput_fs": 0.08, "md": 0.3, "vth": 0.4,
              "xinput_gate": 0.2, "xinput_rgate": 0.2, "xinput_vrep": 0.2,
              "pservo": 1.0, "ptail": 1.0, "ptot": 1.0, "ntot": 1.0, "ibias": 1.0, "xbias_b1": 1.0}
SHOWN = 3

# quiet nets count as no aggressor, and static control nets, which change only with the mode, are shown apart; every
# other net, an unnamed node among them, is taken as switching
QUIET = frozenset({"vss", "vdd", "vbl", "ibias", "nbias", "ntot", "ptot", "pservo", "ptail", "anode", "vth",
                   "xinput_fs", "xinput_gate", "xinput_vrep", "xinput_rgate", "xcomp_pa", "xcomp_pb", "xcomp_tail"})
QUIET_PREFIXES = ("xbias_", "xinput_xservo_", "xinput_xrservo_")
STATIC = frozenset({"en", "en_b", "en_tot", "en_tot_b"})
STATIC_PATTERN = re.compile(r"(tot|thr)\d+|(xthr|xtot)_.*")


def net_class(net):
    if net in QUIET or net.startswith(QUIET_PREFIXES):
        return "quiet"
    if net in STATIC or STATIC_PATTERN.fullmatch(net):
        return "static"
    return "switching"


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


def neighbours(couplings, victim):
    """Coupling in fF from each other net to the victim."""
    if not any(victim in pair for pair in couplings):
        raise CouplingError(f"the victim {victim} is in no capacitance line")
    found = {}
    for pair, value in couplings.items():
        if victim in pair:
            other = pair[1] if pair[0] == victim else pair[0]
            found[other] = found.get(other, 0.0) + value
    return found


def aggressors(couplings, victim, kind="switching"):
    """Coupling in fF from each net of one class to the victim."""
    return {net: value for net, value in neighbours(couplings, victim).items() if net_class(net) == kind}


def largest(found, count=SHOWN):
    return sorted(found.items(), key=lambda item: (-item[1], item[0]))[:count]


@dataclass
class Verdict:
    total: float
    top: list
    within: bool
    wiring: float
    static: list


def judge(couplings):
    """Per victim: the coupling in fF from switching nets, its largest aggressors, whether it keeps within its budget,
    the whole wiring capacitance and the largest static nets."""
    verdicts = {}
    for victim, budget in BUDGETS_FF.items():
        found = aggressors(couplings, victim)
        total = sum(found.values())
        verdicts[victim] = Verdict(total, largest(found), total <= budget + 1e-9, sum(neighbours(couplings, victim).values()),
                                   largest(aggressors(couplings, victim, "static"), 1))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sanfrontsizer.layout.coupling",
                                     description="coupling from switching nets into the quiet nodes of the ToT path in an extracted netlist")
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
        for victim, verdict in verdicts.items():
            print(f"{victim}_coupling_ff = {verdict.total:.4f}")
            listed = ", ".join(f"{net} {value:.4f}" for net, value in verdict.top) or "none"
            print(f"{victim}_aggressors_ff = {listed}")
            listed = ", ".join(f"{net} {value:.4f}" for net, value in verdict.static) or "none"
            print(f"{victim}_static_ff = {listed}")
            print(f"{victim}_wiring_ff = {verdict.wiring:.4f}")
            print(f"{victim}: {'within' if verdict.within else 'over'} the budget of {BUDGETS_FF[victim]:g} fF")
            failed |= not verdict.within
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
