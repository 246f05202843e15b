"""Servo noise at the anode and at the reference node against the servo's tail, output mirror and capacitance.

python3 doc/probes/servo_noise.py [--flavour small] [--corner tt ...] NAME...

Needs `make build-all`. Each variant replaces the servo subcircuit of the schematic netlist (both servos share it)
and runs one deck: the operating point in timing mode at threshold code +1, `.noise` at the anode and at the
reference node split by instance path, and the anode's impedance at 1 MHz at vbl 0.25, 0.30 and 0.40 V.
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sanfrontsizer import benches, netlist, spice  # noqa: E402
from sanfrontsizer.sizing import check, mim  # noqa: E402

# tail in uA, output mirror ratio, capacitance in pF, output device length, input pair width and length, input
# mirror length in um, and the PMOS output source's length where it differs from the output device's
VARIANTS = {
    "built": (2.0, 1, 1.0, 4.0, 4.04, 1.0, 4.0),
    "quiet_tail": (0.25, 1, 2.0, 4.0, 4.04, 1.0, 4.0),
    "plan": (0.25, 10, 2.0, 4.0, 4.04, 1.0, 4.0),
    "plan_long": (0.25, 10, 2.0, 8.0, 4.04, 1.0, 4.0),
    "plan_4pf": (0.25, 10, 4.0, 8.0, 4.04, 1.0, 4.0),
    "mirror_4": (0.5, 4, 2.0, 8.0, 4.04, 1.0, 4.0),
    "long_pair": (0.25, 10, 2.0, 8.0, 8.0, 4.0, 4.0),
    "long_pair_4pf": (0.25, 10, 4.0, 8.0, 8.0, 4.0, 4.0),
    "wide_pair": (0.25, 10, 2.0, 8.0, 16.0, 2.0, 4.0),
    "even_10": (0.25, 10, 2.0, 8.0, 4.04, 1.0, 8.0),
    "even_10_4pf": (0.25, 10, 4.0, 8.0, 4.04, 1.0, 8.0),
    "even_10_1p8": (0.25, 10, 1.8, 8.0, 4.04, 1.0, 8.0),
    "sized": (0.25, 10, 1.8, 8.0, 13.02, 1.0, 8.0),
    "sized_6": (0.25, 10, 1.8, 6.0, 13.02, 1.0, 6.0, 8.0),
    "sized_4": (0.25, 10, 1.8, 4.0, 13.02, 1.0, 4.0, 8.0),
}
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"


def servo(tail, ratio, capacitance, length, pair_width, pair_length, input_length, source_length=None):
    """the servo subcircuit, its tail mirrored from the 2 uA diode in the bias block"""
    cap = mim(capacitance * 1e-12)
    input_width = max(3.13, 0.64 * ratio)
    output_width = input_width / ratio
    return "\n".join([
        ".subckt sfs_servo plus minus gate pservo vdd vss",
        f"XT tail pservo vdd vdd {PFET} W={5.46 * tail / 2:.2f} L=1.00 nf=1",
        f"XP1 a plus tail vdd {PFET} W={pair_width:.2f} L={pair_length:.2f} nf={2 if pair_width < 10 else 7}",
        f"XP2 b minus tail vdd {PFET} W={pair_width:.2f} L={pair_length:.2f} nf={2 if pair_width < 10 else 7}",
        f"XNA a a vss vss {NFET} W={input_width:.2f} L={input_length:.2f} nf={ratio}",
        f"XNB b b vss vss {NFET} W={input_width:.2f} L={input_length:.2f} nf={ratio}",
        f"XNC y b vss vss {NFET} W={output_width:.2f} L={length:.2f} nf=1",
        f"XNF gate a vss vss {NFET} W={output_width:.2f} L={length:.2f} nf=1",
        f"XPD y y vdd vdd {PFET} W=0.84 L={source_length or length:.2f} nf=1",
        f"XPE gate y vdd vdd {PFET} W=0.84 L={source_length or length:.2f} nf=1",
        f"XCC gate vss sky130_fd_pr__cap_mim_m3_1 W={cap.side:.2f} L={cap.side:.2f} m={cap.count}",
        ".ends",
    ])


def deck(record, cell, variant, vdd):
    if variant != "built":
        cell, count = re.subn(r"^\.subckt sfs_servo .*?^\.ends", servo(*VARIANTS[variant]), cell, count=1,
                              flags=re.MULTILINE | re.DOTALL)
        if count != 1:
            raise SystemExit("no servo subcircuit in the netlist")
    lines = [cell, benches.preamble(record, mode=0, thr=1).replace("{vdd}", f"{vdd:g}"), "Vnoise nin 0 dc 0 ac 1",
             "Iprobe 0 anode dc 0 ac 0", ".control", "set num_threads=1", "set filetype=ascii", "op",
             "print v(anode) v(xdut.vth) v(xdut.xinput.gate) v(xdut.xinput.rgate)"]
    for servo_path in ("xservo", "xrservo"):
        for device in ("xna", "xnb", "xnc", "xnf"):
            lines.append(f"print @m.xdut.xinput.{servo_path}.{device}.m{NFET}[id]")
    for output, name in (("v(anode)", "anode"), ("v(xdut.vth)", "reference")):
        # each analysis makes two plots, the spectra first
        lines += [f"noise {output} Vnoise dec 10 1e3 1e10 1", "setplot previous", f"write {name}.raw", "destroy all"]
    lines += ["alter Iprobe ac = 1"]
    for baseline in benches.BASELINES:
        lines += [f"alter Vbl dc = {baseline}", "ac lin 1 1meg 1meg", f"print mag(v(anode))"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def spectra(path):
    text = path.read_text().splitlines()
    count = int(next(line for line in text if line.startswith("No. Points")).split(":")[1])
    start = text.index("Variables:") + 1
    end = text.index("Values:")
    names = [line.split()[1] for line in text[start:end]]
    tokens = " ".join(text[end + 1:]).split()
    rows = []
    position = 0
    for _ in range(count):
        position += 1
        rows.append([float(token.split(",")[0]) for token in tokens[position:position + len(names)]])
        position += len(names)
    return names, rows


def integral(frequency, density, low):
    """power-law integral of a noise density between points, as ngspice does, from low up"""
    total = 0.0
    for first, second, a, b in zip(frequency, frequency[1:], density, density[1:]):
        if first < low * 0.999:
            continue
        a, b = a * a, b * b
        slope = math.log(b / a) / math.log(second / first) if a > 0 and b > 0 else 0.0
        if abs(slope + 1) < 1e-9:
            total += a * first * math.log(second / first)
        else:
            total += a * first / (slope + 1) * ((second / first) ** (slope + 1) - 1)
    return total


def group(path, prefix, low):
    names, rows = spectra(path)
    frequency = [row[0] for row in rows]
    power = 0.0
    for index, name in enumerate(names):
        match = re.fullmatch(r"onoise[._][mr]\.xdut\.(\S+?)\.(msky130[^.]*|x0\.rend\d)", name)
        if match and match.group(1).startswith(prefix):
            power += integral(frequency, [row[index] for row in rows], low)
    return math.sqrt(power)


def probe(flavour, variant, corner, folder):
    record = netlist.read_record(ROOT / "build" / "netlist" / f"channel_{flavour}.json")
    cell = (ROOT / "build" / "netlist" / f"channel_{flavour}.spice").read_text()
    process, temp, vdd = check.CORNERS[corner]
    text, folder = spice.run(spice.deck(deck(record, cell, variant, vdd), process, temp), folder, name="servo")
    values = {key: float(value) for key, value in re.findall(r"^(v\(\S+\)) = (\S+)", text, re.MULTILINE)}
    currents = {f"{servo}.{device}": float(value) for servo, device, value in
                re.findall(r"^@m\.xdut\.xinput\.(\w+)\.(\w+)\.m\S+\[id\] = (\S+)", text, re.MULTILINE)}
    impedance = max(float(value) for value in re.findall(r"^mag\(v\(anode\)\) = (\S+)", text, re.MULTILINE)) / 1e3
    return {"anode_v": values["v(anode)"], "vth_v": values["v(xdut.vth)"], "gate_v": values["v(xdut.xinput.gate)"],
            "anode_uv": group(folder / "anode.raw", "xinput.xservo.", 1e5) * 1e6,
            "reference_uv": group(folder / "reference.raw", "xinput.xrservo.", 1e5) * 1e6,
            "anode_all_uv": group(folder / "anode.raw", "xinput.xservo.", 1e3) * 1e6,
            "impedance_kohm": impedance,
            "output_na": max(currents[f"{servo}.{device}"] for servo in ("xservo", "xrservo") for device in ("xnc", "xnf")) * 1e9,
            "diode_na": max(currents[f"{servo}.{device}"] for servo in ("xservo", "xrservo") for device in ("xna", "xnb")) * 1e9}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--flavour", default="small", choices=("small", "large"))
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=list(check.CORNERS))
    parser.add_argument("variants", nargs="+", choices=list(VARIANTS))
    arguments = parser.parse_args()
    jobs = [(variant, corner) for variant in arguments.variants for corner in arguments.corner]
    scratch = ROOT / "build" / "probes" / "servo"
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = pool.map(lambda job: probe(arguments.flavour, *job, scratch / f"{arguments.flavour}_{job[0]}_{job[1]}"), jobs)
        print("| variant | corner | servo at anode, uV | servo at reference, uV | servo at anode from 1 kHz, uV | anode impedance, kOhm | anode, V | gate, V | mirror diode, nA | mirror output, nA |")
        for (variant, corner), found in zip(jobs, results):
            print(f"| {variant} | {corner} | {found['anode_uv']:.1f} | {found['reference_uv']:.1f} | {found['anode_all_uv']:.1f} | "
                  f"{found['impedance_kohm']:.2f} | {found['anode_v']:.4f} | {found['gate_v']:.3f} | {found['diode_na']:.1f} | {found['output_na']:.2f} |")


if __name__ == "__main__":
    main()
