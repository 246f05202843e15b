import re
from pathlib import Path

from . import netlist, spice

BENCHES = ("power", "hysteresis", "rest", "tot", "step", "twophoton", "kick", "toggle", "threshold", "impedance")
FIGURES = {"power": ["supply_ua"], "hysteresis": ["fall_margin_mv", "hysteresis_mv"], "rest": ["out_rest_v"]}
BASELINES = (0.25, 0.30, 0.40)
TOT_BITS = 5
THRESHOLD_MAGNITUDE_BITS = 5


def code_bits(tot=0, thr=0):
    """Levels of the digital inputs for a ToT code (0 to 31) and a signed threshold code (-31 to 31)."""
    if not isinstance(tot, int) or not 0 <= tot < 2 ** TOT_BITS:
        raise ValueError(f"ToT code {tot!r} is outside 0 to {2 ** TOT_BITS - 1}")
    if not isinstance(thr, int) or abs(thr) >= 2 ** THRESHOLD_MAGNITUDE_BITS:
        raise ValueError(f"threshold code {thr!r} is outside -31 to 31")
    levels = {f"tot{bit}": (tot >> bit) & 1 for bit in range(TOT_BITS)}
    levels.update({f"thr{bit}": (abs(thr) >> bit) & 1 for bit in range(THRESHOLD_MAGNITUDE_BITS)})
    levels[f"thr{THRESHOLD_MAGNITUDE_BITS}"] = int(thr < 0)
    return levels


def preamble(record, mode=0, tot=0, thr=0, enable=1, drive=None, threshold_source=False):
    """The device under test and its sources; each digital input is vdd times a set_NAME source of 0 or 1.

    drive replaces the value of set_NAME sources, for example {"en": "pwl(0 0 1u 1)"}, and of the supply, {"vdd": ...}.
    With threshold_source the threshold's bits follow the signed code given by the voltage of the node code, which
    the bench drives.
    """
    drive = drive or {}
    levels = {"en": enable, "en_tot": mode, **code_bits(tot, thr)}
    unknown = set(drive) - set(levels) - {"vdd"}
    if unknown:
        raise ValueError(f"no digital input {', '.join(sorted(unknown))}")
    lines = [f"Xdut {' '.join(record['ports'])} {record['cell']}", f"Vdd vdd 0 {drive.get('vdd', '{vdd}')}", "Vss vss 0 0",
             f"Vbl vbl 0 {record['vbl']:g}", f"Ib 0 ibias {record['ibias']:g}"]
    # the threshold resistor's model has a false root with vth some volts below ground, which an operating point
    # reached from a previous run's solution can land on (extracted cell, fast_cold, tot bench)
    lines.append(f".nodeset v(xdut.{record.get('nodes', {}).get('reference', 'vth')})={record['vbl']:g}")
    for name, level in levels.items():
        lines.append(f"B{name} {name} 0 V = v(vdd) * v(set_{name})")
        if threshold_source and name.startswith("thr"):
            bit = int(name[3:])
            if bit == THRESHOLD_MAGNITUDE_BITS:
                lines.append(f"Bset_{name} set_{name} 0 V = v(code) < -0.5 ? 1 : 0")
            else:
                lines.append(f"Bset_{name} set_{name} 0 V = floor(abs(v(code)) / {2 ** bit} + 1e-3) - 2 * floor(abs(v(code)) / {2 ** (bit + 1)} + 1e-3)")
        else:
            lines.append(f"Vset_{name} set_{name} 0 {drive.get(name, level)}")
    return "\n".join(lines) + "\n"


def set_code(tot=None, thr=None, mode=None):
    """control lines that change the ToT code, the threshold code or the mode inside a run"""
    levels = {}
    if tot is not None:
        levels.update({key: value for key, value in code_bits(tot, 0).items() if key.startswith("tot")})
    if thr is not None:
        levels.update({key: value for key, value in code_bits(0, thr).items() if key.startswith("thr")})
    if mode is not None:
        levels["en_tot"] = mode
    return "\n".join(f"alter Vset_{name} dc = {level}" for name, level in levels.items())


EVENT_START = 100e-9
SECOND_PHOTON = (0.3e-6, 1e-6, 2e-6)
# each threshold level is held until the replica servo has settled, which half a microsecond does not allow
THRESHOLD_STAIR = 2e-6
KICK_EDGE = 0.3e-6
# start-up ramp of the supply from an operating point solved with it at 0 V, then en_tot down and up, then en down and up
RAMP = 10e-6
TOGGLES = (100e-6, 150e-6, 200e-6, 210e-6)
TOGGLE_STOP = 260e-6
# the settling time that the datasheet states for a start from a discharged supply and for a change of en_tot or en
SETTLING = 40e-6
# pulses are counted over ten times the event's expected ToT, and never less than this
SHORTEST_WINDOW = 2e-6
# largest time step as a share of the run, finer for the 1-photon runs whose ToT is a row of its own;
# finer steps move the longer ToTs by under 0.2 % of the span
STEPS = 1000
STEPS_ONE_PHOTON = 4000


def tot_runs(record):
    """(code, fired count, stop time) of every run of the tot bench"""
    anode = record["anode"]
    threshold = record["tot_threshold_code"] * record["lsb"]
    runs = []
    for code in (0, 31):
        current = record["operating"]["i0"] + code * record["operating"]["istep"]
        for count in record["fired"]:
            expected = (count * anode["charge"] - anode["c_slow"] * threshold) / current
            stop = EVENT_START + max(10 * expected, SHORTEST_WINDOW)
            runs.append((code, count, stop, stop / (STEPS_ONE_PHOTON if count == 1 else STEPS)))
    return runs


def render(record, name):
    template = netlist.environment().get_template(f"benches/{name}.sp.j2")
    return template.render(record=record, preamble=lambda **options: preamble(record, **options), set_code=set_code,
                           lsb=record["lsb"], vbl=record["vbl"], baselines=BASELINES, below=-1e-3, above=4e-3, step=1e-4,
                           start=EVENT_START, runs=tot_runs(record) if name == "tot" else [],
                           delays=SECOND_PHOTON, window=1.5e-6, edge=KICK_EDGE, ramp=RAMP, stop=TOGGLE_STOP,
                           toggles=tuple(value for instant in TOGGLES for value in (instant, instant + 1e-9)),
                           stair=THRESHOLD_STAIR)


def write_all(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render(record, name))
        written.append(path)
    return written


def standalone(deck, cell_netlist, corner="tt", temp=27, vdd=1.2, res="typical", cap="typical", params=None):
    """The deck as ngspice runs it outside sign-off: models, .param vdd and the cell in front."""
    title, body = deck.split("\n", 1)
    settings = {"vdd": vdd, **(params or {})}
    lines = "".join(f".param {key}={value}\n" for key, value in settings.items())
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip() + "\n", flags=re.MULTILINE)
    return spice.deck(f"{lines}{cell_netlist}\n{body}", corner, temp, title, res, cap)


def run(record, name, cell_netlist, folder, **corner):
    deck = standalone(render(record, name), cell_netlist, **corner)
    text, _ = spice.run(deck, folder, name=name)
    return spice.values(text, FIGURES[name])
