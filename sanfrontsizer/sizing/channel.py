from dataclasses import dataclass, field

from .. import sipm
from . import SizingError, from_gm_id, make, mim, poly, scaled

VDD = 1.2
VBL = 0.30
BIAS_CURRENT = 10e-6


@dataclass
class Targets:
    preamp_current: float = 180e-6
    pair_gm_id: float = 11.0
    pair_length: float = 0.35
    pair_units: int = 4
    tail_units: int = 4
    load_gm_id: float = 20.0
    load_cross_ratio: float = 0.75
    tail_gm_id: float = 10.0
    gain_ratio: float = 0.4
    gain_length: float = 0.35
    hysteresis_ratio: float = 1.25
    output_ratio: float = 0.5
    servo_current: float = 2e-6
    servo_length: float = 4.0
    servo_compensation: float = 1e-12
    timing_current: float = 10e-6
    follower_gm_id: float = 22.0
    replica_ratio: float = 0.5
    tot_reference: float = 1e-6
    tot_threshold_lsb: int = 2
    tot_time: float = 180e-9
    lsb_fraction: float = 1.0 / 3.0
    threshold_lsb_current: float = 100e-9
    reference_capacitance: float = 2e-12


@dataclass
class Channel:
    flavour: object
    targets: Targets
    devices: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    anode: object = None
    i0: float = 0.0
    lsb: float = 0.0

    def supply_estimate(self):
        t = self.targets
        comparator = t.preamp_current * (1 + t.gain_ratio * (1 + t.output_ratio))
        servo = 2 * 2 * t.servo_current
        clamp = t.timing_current * (1 + t.replica_ratio)
        bias = BIAS_CURRENT + t.servo_current + t.tot_reference
        return comparator + servo + clamp + bias


def size_comparator(targets, devices):
    t = targets
    half = t.preamp_current / 2
    tail_node = VBL + 0.51
    pair = from_gm_id("plvt", t.pair_length, t.pair_gm_id, half / t.pair_units, vds=tail_node - 0.55, vsb=VDD - tail_node, note="input pair unit")
    devices["comparator.pair"] = pair
    devices["comparator.XT"] = from_gm_id("plvt", 0.5, t.tail_gm_id, t.preamp_current / t.tail_units, vds=VDD - tail_node, note="preamplifier tail unit")
    load = from_gm_id("nlvt", 0.5, t.load_gm_id, half, vds=0.55, note="preamplifier load")
    diode = scaled(load, 1.0 / (1.0 + t.load_cross_ratio), note="preamplifier diode load")
    devices["comparator.XLA"] = devices["comparator.XLB"] = diode
    devices["comparator.XCA"] = devices["comparator.XCB"] = scaled(load, t.load_cross_ratio / (1.0 + t.load_cross_ratio), note="preamplifier cross load")
    gain = scaled(diode, t.gain_ratio * (1.0 + t.load_cross_ratio), note="gain stage mirror")
    devices["comparator.XGA"] = devices["comparator.XGB"] = gain
    # at balance the cross-coupled device carries hysteresis_ratio times the diode's current
    split = gain.current / (1.0 + t.hysteresis_ratio)
    diode = from_gm_id("plvt", t.gain_length, 10.0, split, vds=0.6, note="gain stage diode")
    devices["comparator.XHA"] = devices["comparator.XHB"] = diode
    devices["comparator.XXA"] = devices["comparator.XXB"] = scaled(diode, t.hysteresis_ratio, current=0.0, note="hysteresis cross pair")
    output = scaled(diode, t.output_ratio * gain.current / split, note="output stage source")
    devices["comparator.XOA"] = devices["comparator.XOB"] = output
    mirror = from_gm_id("nlvt", 0.5, 10.0, output.current, vds=0.55, note="output stage mirror")
    devices["comparator.XOC"] = devices["comparator.XOD"] = mirror
    devices["comparator.XOE"] = make("n", 1.0, 0.15, note="disable pull-down")
    devices["comparator.XNP1"] = devices["comparator.XNP2"] = make("p", 2.0, 0.15, note="output gate")
    devices["comparator.XNN1"] = devices["comparator.XNN2"] = make("n", 1.0, 0.15, note="output gate")


def size_bias(targets, devices):
    t = targets
    reference = from_gm_id("nlvt", 4.0, 14.0, BIAS_CURRENT, vds=0.5, fingers=4, note="ibias diode")
    devices["bias.XB0"] = reference
    devices["bias.XB1"] = scaled(reference, 1.0, note="preamplifier tail reference")
    tail = devices["comparator.XT"]
    devices["bias.XB2"] = scaled(tail, BIAS_CURRENT / tail.current, current=BIAS_CURRENT, note="preamplifier tail diode")
    devices["bias.XSE"] = make("n", 2.0, 0.15, note="enable switch")
    devices["bias.XSP"] = make("p", 1.0, 0.15, note="disable pull-up")
    devices["bias.XB3"] = scaled(reference, t.servo_current / BIAS_CURRENT, note="servo bias reference")
    devices["bias.XB5"] = scaled(reference, t.tot_reference / BIAS_CURRENT, note="ToT reference")
    ptot = from_gm_id("plvt", 1.0, 12.0, t.tot_reference, vds=0.5, note="ToT reference diode")
    devices["bias.XB6"] = devices["bias.XB7"] = ptot


def size_servo(targets, devices):
    t = targets
    branch = t.servo_current / 2
    devices["servo.XT"] = from_gm_id("plvt", 1.0, 12.0, t.servo_current, vds=0.3, note="servo tail")
    devices["servo.XP1"] = devices["servo.XP2"] = from_gm_id("plvt", 1.0, 14.0, branch, vds=0.3, vsb=0.4, note="servo pair")
    devices["servo.XNA"] = devices["servo.XNB"] = devices["servo.XNC"] = devices["servo.XNF"] = from_gm_id("n", t.servo_length, 16.0, branch, vds=0.4, fingers=1, note="servo mirror")
    devices["servo.XPD"] = devices["servo.XPE"] = from_gm_id("plvt", t.servo_length, 14.0, branch, vds=0.5, fingers=4, note="servo output source")
    devices["bias.XB4"] = scaled(devices["servo.XT"], 1.0, note="servo tail diode")


def size_input_stage(flavour, targets, devices, line_cg):
    t = targets
    follower = from_gm_id("nlvt", 0.5, t.follower_gm_id, t.timing_current, vds=VDD - VBL, vsb=VBL, note="clamp follower")
    devices["input_stage.XF"] = follower
    devices["input_stage.XRF"] = scaled(follower, t.replica_ratio, note="replica follower")
    reference = devices["bias.XB0"]
    devices["input_stage.XK"] = scaled(reference, t.timing_current / BIAS_CURRENT, note="timing sink")
    devices["input_stage.XRK"] = scaled(reference, t.replica_ratio * t.timing_current / BIAS_CURRENT, note="replica timing sink")
    for key in ("XKS", "XSS", "XRKS", "XRSS"):
        devices[f"input_stage.{key}"] = make("n", 4.0, 0.15, fingers=2, note="mode switch")

    channel_c = t.pair_units * devices["comparator.pair"].prediction["cgg"] + follower.prediction["cgs"]
    anode = sipm.size_anode(flavour, line_cg, channel_c)
    lsb = flavour.step * t.lsb_fraction
    threshold = t.tot_threshold_lsb * lsb
    i0 = (anode.charge - anode.c_slow * threshold) / t.tot_time
    if i0 <= 0:
        raise SizingError(f"{flavour.name}: the threshold holds more charge than one photon, no ToT current is left")

    sink = make("nlvt", 1.0, 4.0, current=i0, note="ToT sink, code 0")
    ratio = t.tot_reference / i0
    devices["input_stage.XS"] = sink
    devices["input_stage.XRS"] = scaled(sink, t.replica_ratio, note="replica ToT sink")
    devices["bias.XB8"] = scaled(sink, ratio, current=t.tot_reference, note="ToT diode")
    return anode, i0, lsb


def size_channel(flavour, line_cg, targets=None):
    targets = targets or Targets()
    devices = {}
    size_comparator(targets, devices)
    size_bias(targets, devices)
    size_servo(targets, devices)
    anode, i0, lsb = size_input_stage(flavour, targets, devices, line_cg)
    devices["top.XIE1"] = devices["top.XIT1"] = make("p", 1.0, 0.15, note="inverter")
    devices["top.XIE2"] = devices["top.XIT2"] = make("n", 0.5, 0.15, note="inverter")
    capacitors = {"servo.XCC": mim(targets.servo_compensation), "input_stage.XCIN": mim(anode.c_in), "input_stage.XCREF": mim(targets.reference_capacitance)}
    resistors = {"input_stage.XRT": poly(lsb / targets.threshold_lsb_current)}
    return Channel(flavour=flavour, targets=targets, devices=devices, capacitors=capacitors, resistors=resistors, anode=anode, i0=i0, lsb=lsb)
