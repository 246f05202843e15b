"""Comparator chains of PMOS pairs with poly resistor loads and a mirror-loaded decision stage, on the schematic.

python3 doc/probes/comparator.py [--corner tt slow_hot] [--workers 2] NAME...

Needs `make build-all`. Each candidate replaces sfs_comparator in the small flavour's schematic netlist and keeps its
ports. Every tail mirrors ptail, whose diode carries 10 uA in 7.96 um at L 0.5 um.
"""
import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sanfrontsizer import benches, netlist, spice  # noqa: E402
from sanfrontsizer.sizing import check  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
LOGIC_P = "sky130_fd_pr__pfet_01v8"
LOGIC_N = "sky130_fd_pr__nfet_01v8"
RESISTORS = {"high": "sky130_fd_pr__res_high_po_0p35", "xhigh": "sky130_fd_pr__res_xhigh_po_0p35"}
# the decision stage's output inverter and the switched hysteresis source swing rail to rail by design
SWITCHING = ("XO", "XOL", "XHS")

# ptail diode: 10 uA in four fingers of 1.99 um at L 0.5 um
TAIL_FINGER = 1.99
TAIL_FINGER_UA = 2.5

# linear stages as (tail uA, pair width um, pair fingers, pair length um, load resistor, load length um); decision
# stage as (tail uA, pair width, pair fingers, mirror width, mirror fingers); hysteresis source as (width, length)
CANDIDATES = {
    "two_stage_high": {"stages": [(220, 140.0, 28, 0.50, "high", 3.5), (60, 24.0, 8, 0.35, "high", 13.6)],
                       "decision": (30, 8.0, 4, 4.0, 2), "hysteresis": (0.84, 0.50)},
    "two_stage_local": {"stages": [(220, 140.0, 28, 0.50, "high", 3.5), (60, 24.0, 8, 0.35, "high", 13.6)],
                        "decision": (30, 8.0, 4, 4.0, 2), "hysteresis": (0.84, 0.50), "local": 1.4},
    "review": {"stages": [(120, 48.0, 16, 0.35, "high", 6.4), (40, 12.0, 4, 0.35, "xhigh", 2.65),
                          (40, 12.0, 4, 0.35, "xhigh", 2.65)],
               "decision": (30, 8.0, 4, 4.0, 2), "hysteresis": (0.84, 0.50)},
    "two_stage": {"stages": [(220, 140.0, 28, 0.50, "high", 3.5), (60, 24.0, 8, 0.35, "xhigh", 2.0)],
                  "decision": (30, 8.0, 4, 4.0, 2), "hysteresis": (0.84, 0.50)},
    "two_stage_narrow": {"stages": [(220, 100.0, 20, 0.50, "high", 3.5), (60, 24.0, 8, 0.35, "xhigh", 2.0)],
                         "decision": (30, 8.0, 4, 4.0, 2), "hysteresis": (0.84, 0.50)},
}


def fingers_for(current, unit=TAIL_FINGER_UA):
    return max(1, round(current / unit))


def comparator(chain):
    """the sfs_comparator text and its device table (name, model, W, L, fingers)"""
    lines = [".subckt sfs_comparator inp inn out en_b blank ptail vdd vss"]
    devices = []
    unit = chain.get("local", TAIL_FINGER_UA)
    bias = "pb" if "local" in chain else "ptail"

    def mos(name, drain, gate, source, bulk, model, width, length, fingers):
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} W={width:.2f} L={length:.2f} nf={fingers}")
        devices.append((name, model, width, length, fingers))

    def resistor(name, top, kind, length):
        lines.append(f"{name} {top} vss vss {RESISTORS[kind]} l={length:.2f}")
        devices.append((name, RESISTORS[kind], 0.35, length, 1))

    # local bias: one ptail finger turned round into a PMOS diode of lower overdrive, for the tails' headroom
    if "local" in chain:
        mos("XLP", "nb", "ptail", "vdd", "vdd", PFET, TAIL_FINGER, 0.50, 1)
        mos("XLN", "nb", "nb", "vss", "vss", NFET, 2.00, 1.00, 1)
        mos("XLM", "pb", "nb", "vss", "vss", NFET, 2.00, 1.00, 1)
        diode = fingers_for(TAIL_FINGER_UA, unit)
        mos("XLD", "pb", "pb", "vdd", "vdd", PFET, diode * TAIL_FINGER, 0.50, diode)

    # linear stages, p rising and n falling with inp
    plus, minus = "inp", "inn"
    for index, (current, width, fingers, length, kind, load) in enumerate(chain["stages"], start=1):
        tail = fingers_for(current, unit)
        mos(f"XT{index}", f"t{index}", bias, "vdd", "vdd", PFET, tail * TAIL_FINGER, 0.50, tail)
        mos(f"XA{index}", f"n{index}", plus, f"t{index}", "vdd", PFET, width, length, fingers)
        mos(f"XB{index}", f"p{index}", minus, f"t{index}", "vdd", PFET, width, length, fingers)
        resistor(f"XRA{index}", f"n{index}", kind, load)
        resistor(f"XRB{index}", f"p{index}", kind, load)
        plus, minus = f"p{index}", f"n{index}"

    # decision stage, z rising with inp
    current, width, fingers, mirror, mirror_fingers = chain["decision"]
    tail = fingers_for(current, unit)
    mos("XTD", "td", bias, "vdd", "vdd", PFET, tail * TAIL_FINGER, 0.50, tail)
    mos("XDA", "dm", plus, "td", "vdd", PFET, width, 0.35, fingers)
    mos("XDB", "z", minus, "td", "vdd", PFET, width, 0.35, fingers)
    mos("XMA", "dm", "dm", "vss", "vss", NFET, mirror, 0.35, mirror_fingers)
    mos("XMB", "z", "dm", "vss", "vss", NFET, mirror, 0.35, mirror_fingers)

    # one mirror finger against a ptail copy of its balanced current, so that y trips where z sits at balance
    mos("XO", "y", "z", "vss", "vss", NFET, mirror / mirror_fingers, 0.35, 1)
    load = fingers_for(current / 2 / mirror_fingers, unit)
    mos("XOL", "y", bias, "vdd", "vdd", PFET, load * TAIL_FINGER, 0.50, load)

    # hysteresis: a small ptail copy is switched into z while the decision is high
    source_width, source_length = chain["hysteresis"]
    if source_width:
        mos("XHW", "hs", "y", "vdd", "vdd", LOGIC_P, 0.42, 0.15, 1)
        mos("XHS", "z", "ptail", "hs", "vdd", PFET, source_width, source_length, 1)

    # y is held low while disabled, because ptail then turns every tail off and leaves it floating
    mos("XYE", "y", "en_b", "vss", "vss", LOGIC_N, 0.42, 0.15, 1)
    mos("XIP", "yb", "y", "vdd", "vdd", LOGIC_P, 1.00, 0.15, 1)
    mos("XIN", "yb", "y", "vss", "vss", LOGIC_N, 0.42, 0.15, 1)
    mos("XJP", "zb", "yb", "vdd", "vdd", LOGIC_P, 1.00, 0.15, 1)
    mos("XJN", "zb", "yb", "vss", "vss", LOGIC_N, 0.42, 0.15, 1)

    # output gate, out = nor(zb, en_b, blank)
    mos("XNP1", "g1", "zb", "vdd", "vdd", LOGIC_P, 3.00, 0.15, 1)
    mos("XNP2", "g2", "en_b", "g1", "vdd", LOGIC_P, 3.00, 0.15, 1)
    mos("XNP3", "out", "blank", "g2", "vdd", LOGIC_P, 3.00, 0.15, 1)
    mos("XNN1", "out", "zb", "vss", "vss", LOGIC_N, 1.00, 0.15, 1)
    mos("XNN2", "out", "en_b", "vss", "vss", LOGIC_N, 1.00, 0.15, 1)
    mos("XNN3", "out", "blank", "vss", "vss", LOGIC_N, 1.00, 0.15, 1)
    lines.append(".ends")
    return "\n".join(lines), devices


def last_nodes(chain):
    count = len(chain["stages"])
    return f"p{count}", f"n{count}"


def nodesets(chain, prefix="xdut.xcomp"):
    """starting points for the stage outputs and the load resistors' inner nodes, because the kit's poly resistor
    has a false root some megavolts below ground that an operating point in ToT mode landed on"""
    nodes = []
    for index, stage in enumerate(chain["stages"], start=1):
        for side, load in (("p", "xrb"), ("n", "xra")):
            nodes.append(f"v({prefix}.{side}{index})=0.4")
            if stage[4] == "xhigh":
                nodes += [f"v({prefix}.{load}{index}.x0.t1)=0.39", f"v({prefix}.{load}{index}.x0.t2)=0.01"]
    return ".nodeset " + " ".join(nodes)


def replaced(cell, text):
    cell, count = re.subn(r"^\.subckt sfs_comparator .*?^\.ends", lambda _: text, cell, count=1,
                          flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise SystemExit("no comparator subcircuit in the netlist")
    return cell


def linear_loads(text, values):
    """the kit resistors as linear resistors of their operating value, because the kit's body resistor is
    behavioural and silent in .noise"""
    def swap(match):
        return f"R{match.group(1)[1:]} {match.group(2)} {match.group(3)} {values[match.group(1).lower()]:.6g}"
    return re.sub(r"^(XR\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_x?high_po_0p35 l=\S+", swap, text, flags=re.MULTILINE)


def sipm():
    """the SiPM and line of the step bench, firing one photon at 100 ns"""
    text = (ROOT / "build" / "benches" / "small" / "step.sp").read_text()
    start = text.index(".subckt sfs_sipm")
    end = text.index(".control")
    return text[start:end]


def table(path):
    rows = np.loadtxt(path)
    return rows[:, 0], rows[:, 1::2]


def crossing(time, signal, level, after=0.0, rising=True):
    """first linear-interpolated crossing of level after a time, or None"""
    above = signal > level if rising else signal < level
    for index in np.flatnonzero(above[1:] & ~above[:-1]) + 1:
        if time[index] < after:
            continue
        first, second = signal[index - 1], signal[index]
        return time[index - 1] + (level - first) / (second - first) * (time[index] - time[index - 1])
    return None


def slope_at(time, signal, instant):
    index = int(np.searchsorted(time, instant))
    window = slice(max(index - 3, 0), min(index + 3, len(time)))
    return np.polyfit(time[window], signal[window], 1)[0]


def alone(text, vdd, cm, chain):
    """comparator and bias block with ideal inputs, for current, gain, bandwidth and the pair's figures"""
    plus, minus = last_nodes(chain)
    pair = f"@m.xcomp.xa1.m{PFET}"
    lines = [text, "xbias ibias en en_b ptail pservo ptot ntot vdd vss sfs_bias",
             "xcomp inp inn out en_b blank ptail vddc vss sfs_comparator", "Ib 0 ibias 1e-05",
             f"Vdd vdd 0 {vdd:g}", f"Vddc vddc 0 {vdd:g}", "Vss vss 0 0", f"Ven en 0 {vdd:g}", "Venb en_b 0 0",
             "Vblank blank 0 0", f"Vinp inp 0 dc {cm - 1.667e-3:g} ac 1", f"Vinn inn 0 {cm:g}",
             ".control", "set num_threads=1", "set wr_singlescale", "op",
             "let supply = -i(Vddc)", "print supply",
             f"let pair_id = abs({pair}[id])", f"let pair_gm = {pair}[gm]", f"let pair_cgg = {pair}[cgg]",
             "print pair_id pair_gm pair_cgg"]
    for index in range(1, len(chain["stages"]) + 1):
        for side, feed in (("a", "xa"), ("b", "xb")):
            node = f"n{index}" if side == "a" else f"p{index}"
            lines += [f"let load_{side}{index} = v(xcomp.{node}) / abs(@m.xcomp.{feed}{index}.m{PFET}[id])",
                      f"print load_{side}{index}", f"let drain_{side}{index} = v(xcomp.{node})",
                      f"print drain_{side}{index}"]
    lines += ["let source_1 = v(xcomp.t1)", "print source_1", f"alter Vinp dc = {cm:g}", "ac dec 40 1e5 1e11",
              f"wrdata ac.txt v(xcomp.p1, xcomp.n1) v(xcomp.{plus}, xcomp.{minus})", ".endc"]
    return "\n".join(lines) + "\n"


def alone_noise(text, vdd, cm, chain):
    plus, minus = last_nodes(chain)
    lines = [text, "xbias ibias en en_b ptail pservo ptot ntot vdd vss sfs_bias",
             "xcomp inp inn out en_b blank ptail vdd vss sfs_comparator", "Ib 0 ibias 1e-05",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Ven en 0 {vdd:g}", "Venb en_b 0 0", "Vblank blank 0 0",
             f"Vinp inp 0 dc {cm:g} ac 1", f"Vinn inn 0 {cm:g}", ".control", "set num_threads=1",
             "set wr_singlescale"]
    for output, name in (("v(xcomp.p1, xcomp.n1)", "first"), (f"v(xcomp.{plus}, xcomp.{minus})", "last")):
        lines += [f"noise {output} Vinp dec 20 1e5 1e10 1", "setplot previous",
                  f"wrdata {name}.txt inoise_spectrum", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def channel_noise(record, cell, vdd, chain):
    """output noise of the whole channel, 100 kHz to 10 GHz, timing mode at code +1"""
    plus, minus = last_nodes(chain)
    lines = [cell, benches.preamble(record, mode=0, thr=1).replace("{vdd}", f"{vdd:g}"), "Vnoise nin 0 dc 0 ac 1",
             ".control", "set num_threads=1"]
    for output, name in (("v(xdut.xcomp.p1, xdut.xcomp.n1)", "first"),
                         (f"v(xdut.xcomp.{plus}, xdut.xcomp.{minus})", "last")):
        lines += [f"noise {output} Vnoise dec 20 1e5 1e10", f"let rms_{name} = onoise_total", f"print rms_{name}",
                  "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def event(record, cell, vdd, mode, chain, stop):
    plus, minus = last_nodes(chain)
    step = 20e-12 if mode == 0 else 50e-12
    lines = [cell, benches.preamble(record, mode=mode, thr=1).replace("{vdd}", f"{vdd:g}"), sipm(), ".control",
             "set num_threads=1", "set wr_singlescale", f"tran 5p {stop:g} 0 {step:g}",
             f"wrdata event.txt v(anode) v(xdut.vth) v(out) v(xdut.xcomp.{plus}, xdut.xcomp.{minus}) "
             "v(xdut.xcomp.p1, xdut.xcomp.n1) v(xdut.blank)", ".endc"]
    return "\n".join(lines) + "\n"


def rest(record, cell, vdd):
    lines = [cell, benches.preamble(record, mode=0, thr=1).replace("{vdd}", f"{vdd:g}"), ".control",
             "set num_threads=1", "op", "let rest = v(anode)", "let channel = -i(Vdd)", "print rest channel",
             ".endc"]
    return "\n".join(lines) + "\n"


def ramp(record, cell, vdd, chain, level):
    """the anode forced up through the trip and back down, at code +1 in timing mode

    The anode is ramped at 4 mV/us, slow beside the comparator's delay, because a DC sweep of the channel fell back
    to gmin stepping at every point in the first runs and then lost the hysteresis.
    """
    plus, minus = last_nodes(chain)
    bottom, top = level - 0.5e-3, level + 3.5e-3
    lines = [cell, benches.preamble(record, mode=0, thr=1).replace("{vdd}", f"{vdd:g}"),
             "Rforce anode drive 1", f"Vforce drive 0 pwl(0 {bottom:.7f} 0.2u {bottom:.7f} 1.2u {top:.7f} "
             f"2.2u {bottom:.7f})", ".control", "set num_threads=1", "set wr_singlescale", "tran 1n 2.2u 0 1n",
             f"wrdata ramp.txt v(anode) v(out) v(xdut.xcomp.{plus}, xdut.xcomp.{minus})", ".endc"]
    return "\n".join(lines) + "\n"


def headroom(record, cell, vdd, devices):
    lines = [cell, benches.preamble(record, mode=0, thr=1).replace("{vdd}", f"{vdd:g}"), ".control",
             "set num_threads=1"]
    for baseline in (0.25, 0.40):
        lines += [f"alter Vbl dc = {baseline}", "op"]
        for name, model, _, length, _ in devices:
            if "res" in model or length < 0.35 or name in SWITCHING:
                continue
            inner = f"@m.xdut.xcomp.{name.lower()}.m{model}"
            lines += [f"let q = {inner}[id]", f"let d = {inner}[vds]", f"let s = {inner}[vdsat]",
                      f"echo dev {baseline} {name} $&q $&d $&s"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def run(text, folder, name, corner):
    process, temp, _ = check.CORNERS[corner]
    output, _ = spice.run(spice.deck(text, process, temp), folder, name=name)
    return output


def probe(name, corner, scratch):
    chain = CANDIDATES[name]
    record = netlist.read_record(ROOT / "build" / "netlist" / "channel_small.json")
    built = (ROOT / "build" / "netlist" / "channel_small.spice").read_text()
    text, devices = comparator(chain)
    bare = replaced(built, text) + "\n" + nodesets(chain, "xcomp") + "\n"
    cell = replaced(built, text) + "\n" + nodesets(chain) + "\n"
    _, _, vdd = check.CORNERS[corner]
    folder = scratch / f"{name}_{corner}"
    vbl = record["vbl"]
    found = {}

    # comparator alone
    output = run(alone(bare, vdd, vbl, chain), folder / "alone", "alone", corner)
    values = spice.values(output)
    found["supply_ua"] = values["supply"] * 1e6
    found["gm_id"] = values["pair_gm"] / values["pair_id"]
    found["pair_cgg_ff"] = values["pair_cgg"] * 1e15
    found["offset_half_mv"] = math.log(2) / found["gm_id"] * 1e3
    found["source_1_v"] = values["source_1"]
    found["drain_1_v"] = max(values["drain_a1"], values["drain_b1"])
    loads = {f"xr{side}{index}": values[f"load_{side}{index}"] for index in range(1, len(chain["stages"]) + 1)
             for side in "ab"}
    found["loads_kohm"] = {key: value / 1e3 for key, value in loads.items()}
    frequency, columns = table(folder / "alone" / "ac.txt")
    for column, label in ((0, "first"), (1, "last")):
        gain = np.abs(columns[:, column] + 1j * np.loadtxt(folder / "alone" / "ac.txt")[:, 2 + 2 * column])
        found[f"{label}_gain"] = gain[0]
        below = np.flatnonzero(gain < gain[0] / math.sqrt(2))
        found[f"{label}_bandwidth_mhz"] = frequency[below[0]] / 1e6 if below.size else float("nan")

    # input-referred noise of the comparator alone
    run(alone_noise(linear_loads(bare, loads), vdd, vbl, chain), folder / "noise", "noise", corner)
    for label in ("first", "last"):
        frequency, columns = table(folder / "noise" / f"{label}.txt")
        for point in (1e7, 1e8):
            found[f"{label}_noise_{point / 1e6:g}mhz_nv"] = float(np.interp(np.log(point), np.log(frequency),
                                                                           columns[:, 0])) * 1e9

    # static trip, hysteresis and the decision stage's trip on the last linear node
    output = run(rest(record, cell, vdd), folder / "rest", "rest", corner)
    level = spice.values(output, ["rest"])["rest"]
    found["channel_ua"] = spice.values(output, ["channel"])["channel"] * 1e6
    run(ramp(record, cell, vdd, chain, level), folder / "ramp", "ramp", corner)
    rows = np.loadtxt(folder / "ramp" / "ramp.txt")
    time, anode, out, last = (rows[:, index] for index in range(4))
    rise = crossing(time, out, vdd / 2)
    fall = crossing(time, out, vdd / 2, after=1.2e-6, rising=False)
    zero = crossing(time, last, 0.0)
    if rise is None or fall is None or zero is None or rise > 1.2e-6:
        raise spice.SimulationError(f"{name} {corner}: the ramp did not trip both ways")
    found["trip_mv"] = (np.interp(rise, time, anode) - level) * 1e3
    found["fall_trip_mv"] = (np.interp(fall, time, anode) - level) * 1e3
    found["hysteresis_mv"] = found["trip_mv"] - found["fall_trip_mv"]
    found["trip_from_zero_mv"] = (np.interp(rise, time, anode) - np.interp(zero, time, anode)) * 1e3
    found["decision_trip_mv"] = float(np.interp(rise, time, last)) * 1e3

    # the project's hysteresis bench, both modes, every baseline
    deck = benches.standalone(benches.render(record, "hysteresis"), cell, *check.CORNERS[corner])
    try:
        output, _ = spice.run(deck, folder / "hysteresis", name="hysteresis")
        bench = spice.values(output, benches.FIGURES["hysteresis"])
        found["fall_margin_mv"] = bench["fall_margin_mv"]
        found["bench_hysteresis_mv"] = bench["hysteresis_mv"]
    except spice.SimulationError as error:
        found["fall_margin_mv"] = found["bench_hysteresis_mv"] = "failed"
        found["bench_error"] = str(error).splitlines()[-1]

    # channel noise for sigma_v over slope
    output = run(channel_noise(record, linear_loads(cell, loads), vdd, chain), folder / "channel", "channel", corner)
    noise = spice.values(output, ["rms_first", "rms_last"])

    # one photon at code +1, both modes
    for mode, stop in ((0, 300e-9), (1, 1.5e-6)):
        where = folder / f"event{mode}"
        run(event(record, cell, vdd, mode, chain, stop), where, "event", corner)
        rows = np.loadtxt(where / "event.txt")
        time = rows[:, 0]
        anode, reference, out, last, first, blank = (rows[:, index] for index in range(1, 7))
        if max(abs(last[0]), abs(first[0])) > vdd:
            raise spice.SimulationError(f"{name} {corner} mode {mode}: the operating point is on a false root")
        start = crossing(time, anode - reference, 0.0, after=99e-9)
        high = crossing(time, out, vdd / 2, after=99e-9)
        if start is None or high is None:
            found[f"delay_{mode}_ns"] = float("nan")
            found[f"falls_{mode}"] = False
            continue
        low = crossing(time, out, vdd / 2, after=high, rising=False)
        found[f"delay_{mode}_ns"] = (high - start) * 1e9
        found[f"falls_{mode}"] = low is not None and out[-1] < vdd / 2
        if mode == 1 and low is not None:
            ended = crossing(time, blank, vdd / 2, after=low, rising=False)
            found["blank_ns"] = (ended - low) * 1e9 if ended is not None else float("nan")
            found["tot_ns"] = (low - high) * 1e9
        if mode == 0:
            instant = crossing(time, last, found["decision_trip_mv"] * 1e-3, after=99e-9)
            slope = slope_at(time, last, instant) if instant is not None else float("nan")
            found["last_slope_mv_ns"] = slope * 1e-6
            found["last_rms_uv"] = noise["rms_last"] * 1e6
            found["last_jitter_ps"] = noise["rms_last"] / slope * 1e12 if slope > 0 else float("nan")
            instant = crossing(time, first, 0.0, after=99e-9)
            slope = slope_at(time, first, instant) if instant is not None else float("nan")
            found["first_slope_mv_ns"] = slope * 1e-6
            found["first_rms_uv"] = noise["rms_first"] * 1e6
            found["first_jitter_ps"] = noise["rms_first"] / slope * 1e12 if slope > 0 else float("nan")

    # headroom at vbl 0.25 and 0.40 V
    output = run(headroom(record, cell, vdd, devices), folder / "headroom", "headroom", corner)
    worst = (math.inf, "")
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["dev"]:
            continue
        if len(fields) != 6:
            raise spice.SimulationError(f"unparsed headroom line: {line}")
        current, vds, vdsat = (float(field) for field in fields[3:])
        if not all(math.isfinite(value) for value in (current, vds, vdsat)):
            raise spice.SimulationError(f"non-finite operating point: {line}")
        if abs(current) < check.MINIMUM_CURRENT:
            continue
        spare = abs(vds) - abs(vdsat)
        worst = min(worst, (spare, f"{fields[2]} at {fields[1]} V"))
    if not worst[1]:
        raise spice.SimulationError("no device in the headroom deck")
    found["headroom_mv"] = worst[0] * 1e3
    found["headroom_device"] = worst[1]
    (folder / "found.json").write_text(json.dumps(found, indent=1, default=str))
    return found


ROWS = [("supply_ua", "comparator current, uA", ".1f"), ("channel_ua", "channel current, uA", ".1f"),
        ("first_gain", "first-stage gain", ".2f"),
        ("first_bandwidth_mhz", "first-stage -3 dB, MHz", ".0f"), ("last_gain", "gain to the last linear node", ".1f"),
        ("last_bandwidth_mhz", "-3 dB to the last linear node, MHz", ".0f"),
        ("first_noise_10mhz_nv", "input noise of stage 1 at 10 MHz, nV/rtHz", ".2f"),
        ("last_noise_10mhz_nv", "input noise of the chain at 10 MHz, nV/rtHz", ".2f"),
        ("last_noise_100mhz_nv", "input noise of the chain at 100 MHz, nV/rtHz", ".2f"),
        ("source_1_v", "stage 1 source, V", ".3f"), ("drain_1_v", "stage 1 drain, V", ".3f"),
        ("gm_id", "input pair gm/ID, 1/V", ".1f"), ("pair_cgg_ff", "input device cgg, fF", ".0f"),
        ("offset_half_mv", "half-width offset ln 2 over gm/ID, mV", ".0f"),
        ("delay_0_ns", "decision delay, timing mode, ns", ".2f"), ("falls_0", "out falls, timing mode", ""),
        ("delay_1_ns", "decision delay, ToT mode, ns", ".2f"), ("falls_1", "out falls, ToT mode", ""),
        ("tot_ns", "ToT at code 0, ns", ".0f"), ("blank_ns", "blank after out falls, ns", ".0f"),
        ("trip_mv", "static trip above rest, mV", ".2f"), ("fall_trip_mv", "falling trip above rest, mV", ".2f"),
        ("hysteresis_mv", "hysteresis, mV", ".3f"), ("fall_margin_mv", "fall_margin (bench), mV", ".2f"),
        ("bench_hysteresis_mv", "hysteresis (bench), mV", ".2f"),
        ("trip_from_zero_mv", "trip above the last node's zero crossing, input mV", ".3f"),
        ("decision_trip_mv", "decision trip on the last linear node, mV", ".1f"),
        ("last_rms_uv", "noise at the last linear node, uV rms", ".0f"),
        ("last_slope_mv_ns", "slope there at the decision trip, mV/ns", ".1f"),
        ("last_jitter_ps", "sigma_v over slope, last node, ps", ".0f"),
        ("first_rms_uv", "noise at the stage 1 output, uV rms", ".0f"),
        ("first_slope_mv_ns", "stage 1 slope at its zero crossing, mV/ns", ".1f"),
        ("first_jitter_ps", "sigma_v over slope, stage 1, ps", ".0f"),
        ("headroom_mv", "least margin above VDSAT, mV", ".0f"), ("headroom_device", "at", "")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="+", default=["tt", "slow_hot"], choices=list(check.CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlist", action="store_true", help="print each candidate's subcircuit and stop")
    parser.add_argument("candidates", nargs="+", choices=list(CANDIDATES))
    arguments = parser.parse_args()
    if arguments.netlist:
        for name in arguments.candidates:
            print(comparator(CANDIDATES[name])[0])
        return
    jobs = [(name, corner) for name in arguments.candidates for corner in arguments.corner]
    scratch = ROOT / "build" / "probes" / "comparator"
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(lambda job: probe(*job, scratch), jobs))
    (scratch / "results.json").write_text(json.dumps({f"{name} {corner}": found for (name, corner), found
                                                      in zip(jobs, results)}, indent=1, default=str))
    print("| quantity | " + " | ".join(f"{name} {corner}" for name, corner in jobs) + " |")
    print("|---" * (len(jobs) + 1) + "|")
    for key, label, style in ROWS:
        cells = []
        for found in results:
            value = found.get(key, "none")
            cells.append(format(value, style) if isinstance(value, float) and style else str(value))
        print(f"| {label} | " + " | ".join(cells) + " |")
    for found in results:
        print(" ".join(f"{key} {value:.2f} kOhm" for key, value in found["loads_kohm"].items()))


if __name__ == "__main__":
    main()
