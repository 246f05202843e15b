"""ToT-mode clamp probe: the input stage as built against the two arrangements of the plan.

python3 doc/probes/tot_clamp.py [--flavour small] [--corner tt] [--only REGEX]

Needs `make build-all` at the commit named in doc/probes/tot_clamp.rst, whose bias, servo and
comparator subcircuits it reuses. Each deck is written to doc/probes/tot_clamp/FLAVOUR/NAME.sp
without models; the runner puts the corner's model header in front.
"""
import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sanfrontsizer import spice  # noqa: E402

HERE = Path(__file__).resolve().parent / "tot_clamp"
# the channel netlist whose bias, servo and comparator the probe reuses, as the build wrote it at this commit
BUILT = "895883a"
CORNERS = {"tt": ("tt", 27, 1.2, "typical"), "slow_hot": ("ss", 85, 1.14, "high"), "fast_cold": ("ff", -40, 1.26, "low")}
FLAVOURS = {
    "small": {"cells": 68, "cd": 47.6e-15, "rq": 400e3, "cq": 20e-15, "fired": (1, 2, 3, 5, 10, 20, 35, 50), "rest": 4e-6},
    "large": {"cells": 17, "cd": 261.344e-15, "rq": 200e3, "cq": 42e-15, "fired": (1, 2, 3, 5, 8, 11, 14, 17), "rest": 4e-6},
}
CG = 102.5e-15
LSB = 5e-3 / 3

N_LVT = "sky130_fd_pr__nfet_01v8_lvt"
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"

GATES = f"""
.subckt probe_inv a y vdd vss
XP y a vdd vdd {P} W=1 L=0.15
XN y a vss vss {N} W=0.5 L=0.15
.ends
.subckt probe_nand a b y vdd vss
XP1 y a vdd vdd {P} W=1 L=0.15
XP2 y b vdd vdd {P} W=1 L=0.15
XN1 y a m vss {N} W=1 L=0.15
XN2 m b vss vss {N} W=1 L=0.15
.ends
.subckt probe_nor3 a b c y vdd vss
XP1 m a vdd vdd {P} W=3 L=0.15
XP2 n b m vdd {P} W=3 L=0.15
XP3 y c n vdd {P} W=3 L=0.15
XN1 y a vss vss {N} W=0.5 L=0.15
XN2 y b vss vss {N} W=0.5 L=0.15
XN3 y c vss vss {N} W=0.5 L=0.15
.ends
.subckt probe_nor a b y vdd vss
XP1 m a vdd vdd {P} W=2 L=0.15
XP2 y b m vdd {P} W=2 L=0.15
XN1 y a vss vss {N} W=0.5 L=0.15
XN2 y b vss vss {N} W=0.5 L=0.15
.ends
"""

# n fired cells and the idle rest; the cathode sits 1 V of breakdown plus Vov above vbl
SIPM = """
.subckt probe_sipm anode trig k n=1 cells=68 cd=47.6f rq=400k cq=20f rs=1k latch=20u
Cdi k di {max(cells-n, 1e-3)*cd}
Rqi di anode {rq/max(cells-n, 1e-3)}
Cqi di anode {max(cells-n, 1e-3)*cq}
Cdf k df {n*cd}
Rqf df anode {rq/n}
Cqf df anode {n*cq}
Sav k sa ctl 0 avalanche
Rav sa sb {rs/n}
Vbd sb df 1
Bctl ctl 0 V = v(k) - v(df) - 1 + v(trig)
.model avalanche sw vt={(0.6 + rs*latch)/2} vh={(0.6 - rs*latch)/2} ron=1 roff=1e13
.ends
"""


def built(flavour):
    text = (HERE / f"channel_{flavour}_{BUILT}.spice").read_text()
    return {match.group(1): match.group(0) for match in re.finditer(r"^\.subckt (\S+).*?^\.ends\n", text, re.MULTILINE | re.DOTALL)}


def lines_of(block, *names):
    return "\n".join(line for line in block.splitlines() if line.split()[:1] and line.split()[0] in names)


def stage_today(blocks):
    """the input stage as built"""
    stage = blocks["sfs_input_stage"].replace(" en_tot en_tot_b nbias ", " en_tot en_tot_b out nbias ", 1)
    stage = stage.replace(".subckt sfs_input_stage ", ".subckt probe_stage ", 1)
    return stage.replace(".ends", "Ithr 0 vth {ithr}\nIret vrep 0 {ithr}\n.ends")


def stage_isolated(blocks, rest):
    """ToT follower on its own source node with its own sink, joined to the anode by a switch that opens while out is high"""
    scale = rest / 10e-6
    return f"""
.subckt probe_stage anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss {N} W=0.42 L=0.15
XMB sense en_tot fs vss {N} W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd {P} W=4 L=0.15 nf=2
XF fd gate anode vss {N_LVT} W=24.24 L=0.50 nf=12
XK kt nbias vss vss {N_LVT} W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss {N} W=4.00 L=0.15 nf=2
XTF vdd gate fs vss {N_LVT} W={24.24 * scale:.2f} L=0.50 nf={max(1, round(12 * scale))}
XTK fs nbias vss vss {N_LVT} W={22.32 * scale:.2f} L=4.00 nf={max(1, round(4 * scale))}
XS md ntot vss vss {N_LVT} W={{wtot}} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss {N} W={{wsw}} L=0.15
XSB vdd tot_off md vss {N} W={{wsw}} L=0.15
XS1 sw s1 fs vss {N} W={{ws1}} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss {N_LVT} W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss {N_LVT} W=11.16 L=4.00 nf=2
{lines_of(blocks["sfs_input_stage"], "XRT", "XCIN", "XCREF")}
Ithr 0 vth {{ithr}}
Iret vrep 0 {{ithr}}
.ends
"""


def stage_shared(blocks, scale=1.0):
    """one follower and one sink on fs in both modes: a static switch joins fs to the anode in timing mode,
    the out-driven switch in ToT mode; out is blanked for about 100 ns after it falls in ToT mode"""
    return f"""
.subckt probe_stage anode vth vbl en_tot en_tot_b out blank nbias ntot pservo vdd vss
xservo vbl fs gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XF vdd gate fs vss {N_LVT} W={24.24 * scale:.2f} L=0.50 nf={round(12 * scale)}
XK fs nbias vss vss {N_LVT} W={22.32 * scale:.2f} L=4.00 nf={round(4 * scale)}
Vka anode sw 0
XST sw en_tot_b fs vss {N_LVT} W=8.00 L=0.15 nf=4
XS1 sw s1 fs vss {N} W={{ws1}} L=0.15
XS md ntot vss vss {N_LVT} W={{wtot}} L=4.00 nf=1
XSA sw tot_on md vss {N} W={{wsw}} L=0.15
XSB vdd tot_off md vss {N} W={{wsw}} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XQR q out vss vss {N} W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={{wq}} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
XRF vdd rgate vrep vss {N_LVT} W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss {N_LVT} W=11.16 L=4.00 nf=2
{lines_of(blocks["sfs_input_stage"], "XRT", "XCIN", "XCREF")}
Ithr 0 vth {{ithr}}
Iret vrep 0 {{ithr}}
.ends
"""


def stage_blanked(blocks, rest):
    """the isolated follower with out blanked for about 100 ns after it falls in ToT mode"""
    stage = stage_isolated(blocks, rest).replace(" out nbias ntot pservo vdd vss\n", " out blank nbias ntot pservo vdd vss\n", 1)
    one_shot = f"""XQR q out vss vss {N} W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={{wq}} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
"""
    return stage.replace("Ithr 0 vth", one_shot + "Ithr 0 vth", 1)


def blanked_comparator(blocks):
    comparator = blocks["sfs_comparator"].replace(" out en_b ptail vdd vss\n", " out en_b blank ptail vdd vss\n", 1)
    comparator = comparator.replace("XNP2 out en_b n1 vdd", "XNP2 n2 en_b n1 vdd", 1)
    return comparator.replace(".ends", f"XNP3 out blank n2 vdd {P} W=2.00 L=0.15\nXNN3 out blank vss vss {N} W=1.00 L=0.15\n.ends")


def stage_keeper(blocks):
    """follower stays on the anode with a keeper, ToT sink steered by out, servo senses the replica while out is high"""
    return f"""
.subckt probe_stage anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
XMA sense sense_a anode vss {N} W=0.42 L=0.15
XMB sense sense_r vrep vss {N} W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XF vdd gate anode vss {N_LVT} W=24.24 L=0.50 nf=12
XK kt nbias vss vss {N_LVT} W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss {N} W=4.00 L=0.15 nf=2
XP kp ntot vss vss {N_LVT} W=0.42 L={{lkeep}} nf=1
XPS anode en_tot kp vss {N} W=0.42 L=0.15
XS md ntot vss vss {N_LVT} W={{wtot}} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss {N} W={{wsw}} L=0.15
XSB vdd tot_off md vss {N} W={{wsw}} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 tot_on sense_a vdd vss probe_inv
xg4 sense_a sense_r vdd vss probe_inv
XRF vdd rgate vrep vss {N_LVT} W=12.12 L=0.50 nf=6
XRK rkt nbias vss vss {N_LVT} W=11.16 L=4.00 nf=2
XRKS vrep en_tot_b rkt vss {N} W=4.00 L=0.15 nf=2
XRP rkp ntot vss vss {N_LVT} W=0.42 L={{2 * lkeep}} nf=1
XRPS vrep en_tot rkp vss {N} W=0.42 L=0.15
{lines_of(blocks["sfs_input_stage"], "XRT", "XCIN", "XCREF")}
Ithr 0 vth {{ithr}}
Iret vrep 0 {{ithr}}
.ends
"""


def channel(blocks, stage, name, open_output=False):
    """the probe's channel around one input stage, as subcircuits named after the variant"""
    blanked = " blank " in stage.split("\n", 2)[1]
    comparator = "sfs_comparator_blank" if blanked else "sfs_comparator"
    return "".join([
        stage.replace(".subckt probe_stage ", f".subckt probe_stage_{name} ", 1),
        f".subckt probe_channel_{name} anode out en en_tot vbl ibias vdd vss\n",
        lines_of(blocks[next(key for key in blocks if key.startswith("channel_"))], "XIE1", "XIE2", "XIT1", "XIT2"), "\n",
        "xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias\n",
        f"xinput anode vth vbl en_tot en_tot_b out {'blank ' if blanked else ''}ibias ntot pservo vdd vss probe_stage_{name}\n",
        f"xcomp anode vth {'open' if open_output else 'out'} en_b {'blank ' if blanked else ''}ptail vdd vss {comparator}\n.ends\n",
    ])


def library(blocks, variants):
    shared = [GATES, SIPM, blocks["sfs_bias"], blocks["sfs_servo"], blocks["sfs_comparator"],
              blanked_comparator(blocks).replace(".subckt sfs_comparator ", ".subckt sfs_comparator_blank ", 1)]
    return "".join(shared + [channel(blocks, stage, name, open_output) for (stage, open_output), name in variants.items()])


COUNT_EDGES = """let edges = 0
let index = 1
let values = v(out)
let count = length(values)
while index < count
  if values[index] > half
    if values[index - 1] <= half
      let edges = edges + 1
    end
  end
  let index = index + 1
end
print edges"""


def photon_bench(title, variant, params, flavour, mode, events, stop):
    """events: (time, fired cells); the first group holds the idle cells"""
    sipm = FLAVOURS[flavour]
    lines = [f"* {title}", f".include library_{flavour}.spice", ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
             f"Xdut anode out en en_tot vbl ibias vdd vss probe_channel_{variant}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbl vbl 0 0.3", "Ib 0 ibias 10u", "Ven en 0 {vdd}",
             f"Vent en_tot 0 {{vdd * {mode}}}", "Vk k 0 1.8", f"Cg anode 0 {CG:g}"]
    fired = sum(count for _, count in events)
    for index, (time, count) in enumerate(events):
        idle = sipm["cells"] - fired if index == 0 else 0
        edges = " ".join(f"{time + delay:.9e} {level}" for delay, level in ((0, 0), (1e-12, 1), (11e-12, 1), (12e-12, 0)))
        lines += [f"Vtrig{index} trig{index} 0 pwl(0 0 {edges})",
                  f"Xsipm{index} anode trig{index} k probe_sipm n={count} cells={count + idle} cd={sipm['cd']:g} rq={sipm['rq']:g} cq={sipm['cq']:g}"]
    lines += [".control", f"tran 0.1n {stop:g} 0 {min(1e-9, stop / 5000):g}", "let half = v(vdd)[0] / 2",
              "meas tran rest find v(anode) at = 50n", "meas tran peak max v(anode)", "let peak_mv = 1e3 * (peak - rest)",
              "meas tran rise1 when v(out) = half rise = 1", "meas tran fall1 when v(out) = half fall = 1",
              "let tot1_ns = 1e9 * (fall1 - rise1)", "print peak_mv tot1_ns"]
    if len(events) > 1:
        lines += ["meas tran rise2 when v(out) = half rise = 2", "meas tran fall2 when v(out) = half fall = 2",
                  "let tot2_ns = 1e9 * (fall2 - rise2)", "print tot2_ns"]
    lines += [COUNT_EDGES, f"meas tran low min v(anode) from = {events[-1][0] + 10e-9:.9e} to = {stop:.9e}",
              "let undershoot_mv = 1e3 * (rest - low)", "print undershoot_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_bench(title, variant, params, flavour):
    """anode held by a source, out driven; charge through the switches at out's falling edge, DC parts removed"""
    lines = [f"* {title}", f".include library_{flavour}.spice",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
             f"Xdut anode out en en_tot vbl ibias vdd vss probe_channel_{variant}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbl vbl 0 0.3", "Ib 0 ibias 10u", "Ven en 0 {vdd}",
             "Vent en_tot 0 {vdd}", "Vout out 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)",
             "Vanode anode hold 0", "Ehold hold 0 xdut.xinput.fs 0 1",
             ".control", "tran 10p 2.2u 0 10p",
             "meas tran before avg i(Vanode) from = 1.990u to = 1.999u",
             "meas tran after avg i(Vanode) from = 2.010u to = 2.019u",
             "meas tran edge integ i(Vanode) from = 1.999u to = 2.003u",
             "meas tran edge_on integ i(Vanode) from = 0.999u to = 1.003u",
             "meas tran during avg i(Vanode) from = 1.5u to = 1.9u",
             "meas tran ahead avg i(Vanode) from = 0.5u to = 0.9u",
             "let kick_off_fc = 1e15 * (edge - before * 1n - after * 3n)",
             "let kick_on_fc = 1e15 * (edge_on - ahead * 1n - during * 3n)",
             "print kick_off_fc kick_on_fc", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(flavour, name, deck, corner):
    process, temp, vdd, rescap = CORNERS[corner]
    folder = HERE / flavour
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    work = ROOT / "build" / "probes" / "tot_clamp" / flavour / corner / name
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / f"library_{flavour}.spice", work)
    body = deck.split("\n", 1)[1].replace("{vdd}", str(vdd)).replace("{vdd * ", f"{{{vdd} * ")
    try:
        text, _ = spice.run(spice.deck(body, process, temp, title=f"* {name}", res=rescap, cap=rescap), work, name=name)
    except spice.SimulationError:
        # a measure that finds no edge is a result here
        text = (work / f"{name}.out").read_text()
    keys = ("tot1_ns", "tot2_ns", "peak_mv", "edges", "undershoot_mv", "kick_off_fc", "kick_on_fc")
    return name, {key: value for key, value in spice.values(text).items() if key in keys}


def nonlinearity(counts, tot):
    counts, tot = np.asarray(counts, float), np.asarray(tot, float)
    fit = np.polyval(np.polyfit(counts, tot, 1), counts)
    return 100 * np.max(np.abs(tot - fit)) / (tot.max() - tot.min())


def cases(flavour, blocks):
    sipm = FLAVOURS[flavour]
    # code +2 from an ideal current, through the threshold resistor's 21.2 kOhm at tt
    base = {"ithr": f"{2 * LSB / 21.2e3:.4g}", "wsw": 0.42, "ws1": 0.42, "wtot": 1.0}
    today, isolated, keeper = stage_today(blocks), stage_isolated(blocks, sipm["rest"]), stage_keeper(blocks)
    keep = {**base, "lkeep": 8}
    found = {
        "today_1": (today, base, 1, [(200e-9, 1)], 4e-6),
        "today_10": (today, base, 1, [(200e-9, 10)], 12e-6),
        "isolated_timing_1": (isolated, base, 0, [(200e-9, 1)], 1e-6),
        "isolated_two_300n": (isolated, base, 1, [(200e-9, 1), (500e-9, 1)], 3e-6),
        "isolated_two_1u": (isolated, base, 1, [(200e-9, 1), (1200e-9, 1)], 4e-6),
        "isolated_two_2u": (isolated, base, 1, [(200e-9, 1), (2200e-9, 1)], 5e-6),
        "isolated_fast_1": (isolated, {**base, "wtot": 8.0}, 1, [(200e-9, 1)], 1e-6),
        "keeper_two_300n": (keeper, keep, 1, [(200e-9, 1), (500e-9, 1)], 3e-6),
    }
    shared = stage_shared(blocks)
    fast = 5.0 if flavour == "large" else 8.0
    chosen = {**base, "wsw": 2.0, "ws1": 2.0, "wq": 1.36}
    found.update({
        "shared_timing_1": (shared, chosen, 0, [(200e-9, 1)], 1e-6),
        "shared_fast_1": (shared, {**chosen, "wtot": fast}, 1, [(200e-9, 1)], 1e-6),
        "shared_two_300n": (shared, chosen, 1, [(200e-9, 1), (500e-9, 1)], 3e-6),
        "shared_two_1u": (shared, chosen, 1, [(200e-9, 1), (1200e-9, 1)], 4e-6),
        "shared_two_2u": (shared, chosen, 1, [(200e-9, 1), (2200e-9, 1)], 5e-6),
    })
    for count in sipm["fired"]:
        stop = 1e-6 + count * (0.5e-6 if flavour == "small" else 0.35e-6)
        found[f"shared_{count}"] = (shared, chosen, 1, [(200e-9, count)], stop)
        found[f"shared_fast_{count}"] = (shared, {**chosen, "wtot": fast}, 1, [(200e-9, count)], 0.6e-6 + count * 0.1e-6)

    # follower current and switch width against the fastest code's refire
    for scale in (1.0, 2.0):
        for width in (2.0, 4.0):
            stage = stage_shared(blocks, scale)
            params = {**chosen, "wsw": width, "ws1": width}
            for count in (1, 2, 3, 5):
                found[f"z{scale:g}_w{width:g}_fast_{count}"] = (stage, {**params, "wtot": fast}, 1, [(200e-9, count)], 0.6e-6 + count * 0.1e-6)
            found[f"z{scale:g}_w{width:g}_two_300n"] = (stage, params, 1, [(200e-9, 1), (500e-9, 1)], 3e-6)

    # the fastest code against the rest current and the switch widths, with and without blanking
    for rest in (4e-6, 10e-6, 20e-6):
        for width in (0.42, 2.0):
            params = {**base, "wsw": width, "ws1": width, "wtot": 5.0 if flavour == "large" else 8.0, "wq": 1.36}
            found[f"fast_r{rest * 1e6:g}u_w{width:g}"] = (stage_isolated(blocks, rest), params, 1, [(200e-9, 1)], 1e-6)
            found[f"blank_r{rest * 1e6:g}u_w{width:g}"] = (stage_blanked(blocks, rest), params, 1, [(200e-9, 1)], 1e-6)
    for count in sipm["fired"]:
        stop = 1e-6 + count * (0.5e-6 if flavour == "small" else 0.35e-6)
        found[f"isolated_{count}"] = (isolated, base, 1, [(200e-9, count)], stop)
        found[f"keeper_{count}"] = (keeper, keep, 1, [(200e-9, count)], stop)
    return found, base, isolated


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--flavour", default="small", choices=sorted(FLAVOURS))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--only")
    arguments = parser.parse_args()
    blocks = built(arguments.flavour)
    found, base, isolated = cases(arguments.flavour, blocks)
    found["isolated_kick"] = (isolated, base, None, None, None)
    found["shared_kick"] = (stage_shared(blocks), {**base, "wsw": 2.0, "ws1": 2.0, "wq": 1.36}, None, None, None)
    variants = {}
    for name, (stage, _, mode, _, _) in found.items():
        variants.setdefault((stage, mode is None), f"v{len(variants)}")
    (HERE / arguments.flavour).mkdir(parents=True, exist_ok=True)
    (HERE / arguments.flavour / f"library_{arguments.flavour}.spice").write_text(
        f"* probe library: the {arguments.flavour} channel's bias, servo and comparator at {BUILT} around each input stage\n"
        + library(blocks, variants))
    decks = {}
    for name, (stage, params, mode, events, stop) in found.items():
        variant = variants[(stage, mode is None)]
        if mode is None:
            decks[name] = kick_bench(name, variant, params, arguments.flavour)
        else:
            decks[name] = photon_bench(name, variant, params, arguments.flavour, mode, events, stop)
    if arguments.only:
        decks = {name: deck for name, deck in decks.items() if re.fullmatch(arguments.only, name)}
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, figures in pool.map(lambda item: run(arguments.flavour, item[0], item[1], arguments.corner), decks.items()):
            results[name] = figures
            print(f"{name:<22} " + "  ".join(f"{key} {value:.4g}" for key, value in sorted(figures.items())), flush=True)
    for arrangement in ("isolated", "keeper", "shared", "shared_fast"):
        counts = [count for count in FLAVOURS[arguments.flavour]["fired"] if "tot1_ns" in results.get(f"{arrangement}_{count}", {})]
        if len(counts) == len(FLAVOURS[arguments.flavour]["fired"]):
            tot = [results[f"{arrangement}_{count}"]["tot1_ns"] for count in counts]
            print(f"{arrangement} nonlinearity {nonlinearity(counts, tot):.2f} % of span")


if __name__ == "__main__":
    main()
