import math
from dataclasses import dataclass, field

from .. import gmid, sipm
from . import MODELS, SizingError, from_gm_id, make, mim, poly, scaled, snap

VDD = 1.2
VBL = 0.30
BIAS_CURRENT = 10e-6
TOT_BITS = 5
THRESHOLD_BITS = 5
THRESHOLD_RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
SMALLEST_FINGER = 0.42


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
    # a slow servo with a 10 to 1 output mirror keeps its noise at the follower's gate under 50 uV from 100 kHz up
    # (doc/probes/servo_noise.rst)
    servo_current: float = 0.25e-6
    # the blanking timer shares the servo's bias diode, which must stay stiff against the timer's steps
    servo_bias_current: float = 2e-6
    servo_mirror_ratio: int = 10
    servo_length: float = 8.0
    # ten fingers of the mirror diode at this length still fit beside the servos' gate capacitors
    servo_mirror_length: float = 6.0
    servo_compensation: float = 1.8e-12
    clamp_current: float = 20e-6
    follower_gm_id: float = 22.0
    replica_ratio: float = 0.25
    timing_switch_width: float = 16.0
    # the anode's wiring in the drawn strip, a part that does not grow with c_in and one that does
    anode_wiring: float = 70e-15
    anode_plate_fraction: float = 0.045
    hold_switch_width: float = 0.42
    # long enough that the anode keeps a photon's charge for the comparator's decision in ToT mode
    hold_switch_length: float = 1.0
    restore_switch_width: float = 1.5
    tot_threshold_lsb: int = 2
    tot_time: float = 180e-9
    tot_fastest_time: float = 11e-9
    # the comparator's delay from the threshold crossing to out, which starts the sink late
    decision_delay: float = 5e-9
    tot_unit_gm_id: float = 22.0
    tot_unit_length: float = 2.0
    tot_reference_units: int = 4
    lsb_fraction: float = 1.0 / 3.0
    threshold_lsb_current: float = 50e-9
    threshold_unit_gm_id: float = 15.0
    threshold_unit_length: float = 2.0
    reference_capacitance: float = 2e-12
    blanking_time: float = 100e-9
    blanking_current: float = 0.5e-6
    blanking_trip: float = 0.6


@dataclass
class Channel:
    flavour: object
    targets: Targets
    devices: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    anode: object = None
    i0: float = 0.0
    istep: float = 0.0
    i0_units: int = 0
    lsb: float = 0.0
    threshold_lsb_current: float = 0.0
    operating: dict = field(default_factory=dict)

    @property
    def threshold(self):
        """the comparator's threshold at the ToT benches' code, above the replica"""
        return self.targets.tot_threshold_lsb * self.lsb

    def tot_current(self, code):
        if not 0 <= code < 2 ** TOT_BITS:
            raise SizingError(f"ToT code {code} is outside 0 to {2 ** TOT_BITS - 1}")
        return self.i0 + code * self.istep

    def predicted_tot(self, code=0):
        """1-photon ToT: the charge above threshold over the sink current, less the SiPM's lag, plus the decision delay.

        The avalanche quenches at its latch current, so the photon brings its charge less that overvoltage. While the
        sink ramps the anode down, the cells' own Cd trails it through Rq/N and keeps I Rq N Cd^2 / C_slow of charge,
        which the sink need not remove: a fixed time Rq N Cd^2 / C_slow. The simulated currents replace the sized
        ones once the sizer has run its operating point.
        """
        current = self.operating.get("i0", self.i0) + code * self.operating.get("istep", self.istep)
        anode = self.anode
        flavour = self.flavour
        quench = flavour.series_resistance * flavour.latch_current / flavour.overvoltage
        lag = flavour.rq * flavour.microcells * flavour.cd ** 2 / anode.c_slow
        return (anode.charge * (1 - quench) - anode.c_slow * self.threshold) / current - lag + self.targets.decision_delay

    def supply_estimate(self):
        t = self.targets
        comparator = t.preamp_current * (1 + t.gain_ratio * (1 + t.output_ratio))
        servo = 2 * t.servo_current * (1 + 1 / t.servo_mirror_ratio)
        clamp = t.clamp_current * (1 + t.replica_ratio)
        reference = 2 * t.tot_reference_units * self.istep
        bias = BIAS_CURRENT + t.servo_bias_current + reference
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
    devices["comparator.XXA"] = devices["comparator.XXB"] = scaled(diode, t.hysteresis_ratio, current=0.0, note="hysteresis cross pair", role="cross")
    output = scaled(diode, t.output_ratio * gain.current / split, note="output stage source", role="swing")
    devices["comparator.XOA"] = devices["comparator.XOB"] = output
    mirror = from_gm_id("nlvt", 0.5, 10.0, output.current, vds=0.55, note="output stage mirror", role="swing")
    devices["comparator.XOC"] = devices["comparator.XOD"] = mirror
    devices["comparator.XOE"] = make("n", 1.0, 0.15, note="disable pull-down", role="switch")
    devices["comparator.XNP"] = make("p", 3.0, 0.15, note="output gate", role="logic")
    devices["comparator.XNN"] = make("n", 1.0, 0.15, note="output gate", role="logic")


def size_bias(targets, devices):
    t = targets
    reference = from_gm_id("nlvt", 4.0, 14.0, BIAS_CURRENT, vds=0.5, fingers=4, note="ibias diode")
    devices["bias.XB0"] = reference
    devices["bias.XB1"] = scaled(reference, 1.0, note="preamplifier tail reference")
    tail = devices["comparator.XT"]
    devices["bias.XB2"] = scaled(tail, BIAS_CURRENT / tail.current, current=BIAS_CURRENT, note="preamplifier tail diode")
    devices["bias.XSE"] = make("n", 2.0, 0.15, note="enable switch", role="switch")
    devices["bias.XSP"] = make("p", 1.0, 0.15, note="disable pull-up", role="switch")
    devices["bias.XB3"] = scaled(reference, t.servo_bias_current / BIAS_CURRENT, note="servo bias reference")


def size_servo(targets, devices):
    t = targets
    branch = t.servo_current / 2
    ratio = t.servo_mirror_ratio
    # the tails and the blanking timer take whole fingers of the diode's own width, as a narrower finger at L 1
    # carries some 20 % more than its share
    share = t.servo_current / t.servo_bias_current
    diode = from_gm_id("plvt", 1.0, 12.0, t.servo_bias_current, vds=0.3, fingers=round(1 / share), note="servo tail diode")
    devices["bias.XB4"] = diode
    devices["servo.XT"] = scaled(diode, share, note="servo tail")
    devices["servo.XP1"] = devices["servo.XP2"] = from_gm_id("plvt", 1.0, 20.0, branch, vds=0.3, vsb=0.4, note="servo pair")

    # the output mirror divides by whole fingers of its output device's width, as a single wide diode carries some
    # 30 % more per micron than the narrow output
    devices["servo.XNA"] = devices["servo.XNB"] = make("n", 0.64 * ratio, t.servo_mirror_length, fingers=ratio, current=branch, note="servo mirror diode")
    devices["servo.XNC"] = devices["servo.XNF"] = make("n", 0.64, t.servo_mirror_length, fingers=1, current=branch / ratio, note="servo mirror output")
    devices["servo.XPD"] = devices["servo.XPE"] = make("plvt", 0.84, t.servo_length, fingers=1, current=branch / ratio, note="servo output source")


def size_input_stage(flavour, targets, devices, line_cg):
    t = targets
    follower = from_gm_id("nlvt", 0.5, t.follower_gm_id, t.clamp_current, vds=VDD - VBL, vsb=VBL, note="clamp follower")
    devices["input_stage.XF"] = follower
    devices["input_stage.XRF"] = scaled(follower, t.replica_ratio, note="replica follower")
    reference = devices["bias.XB0"]
    devices["input_stage.XK"] = scaled(reference, t.clamp_current / BIAS_CURRENT, note="clamp sink")
    devices["input_stage.XRK"] = scaled(reference, t.replica_ratio * t.clamp_current / BIAS_CURRENT, note="replica sink")
    devices["input_stage.XST"] = make("nlvt", t.timing_switch_width, 0.15, fingers=4, note="timing-mode anode switch", role="switch")
    devices["input_stage.XSH"] = make("n", t.hold_switch_width, t.hold_switch_length, note="ToT-mode hold switch", role="switch")
    devices["input_stage.XSR"] = make("n", t.restore_switch_width, 0.15, note="ToT-mode restore switch, while out is blanked after each pulse", role="switch")
    # the steering switch cancels the charge of the two that close as it opens; the long hold switch counts two thirds
    # of its gate area, which keeps the kick bench near zero on the schematic at tt in both flavours (doc/probes/steering.rst)
    steering = snap(t.restore_switch_width + 2 / 3 * t.hold_switch_width * t.hold_switch_length / 0.15)
    devices["input_stage.XSA"] = make("n", steering, 0.15, note="ToT sink steering to the anode", role="switch")
    devices["input_stage.XSB"] = make("n", steering, 0.15, note="ToT sink steering to the dump follower", role="switch")

    switches = t.timing_switch_width + t.hold_switch_width + t.restore_switch_width + steering
    channel_c = (t.pair_units * devices["comparator.pair"].prediction["cgg"] + follower.prediction["cgs"] + switches * 0.6e-15
                 + t.anode_wiring)
    return sipm.size_anode(flavour, line_cg, channel_c, t.anode_plate_fraction)


def lengthened(width, length, fingers=1):
    """A mirror narrower than its fingers allow, drawn longer at the same W/L, up to 8 um."""
    while width < SMALLEST_FINGER * fingers and length < 8.0:
        width, length = width * 2, length * 2
    return max(width, SMALLEST_FINGER * fingers), length


def unit_width(kind, length, gm_id, current, vds):
    point = gmid.lookup(MODELS[kind], length, gm_id, vds)
    return max(0.42, round(current / point["id_w"] / 0.01) * 0.01)


def shortest_tot_current(flavour, anode, threshold, time, delay):
    """Sink current that brings one photon back to threshold after time, with the fired cell still recharging.

    The fast step's charge sits on the fast capacitance, and the recharge through Rq adds the rest of the
    photon's charge with the cell's time constant. The sink starts the comparator's delay after the event.
    """
    fast = anode.c_fast * anode.step
    recharge = flavour.rq * (flavour.cd + flavour.cq)
    slow = anode.charge - fast
    return (fast + slow * (1 - math.exp(-time / recharge)) - anode.c_fast * threshold) / (time - delay)


def size_tot_dac(flavour, targets, devices, anode, lsb):
    t = targets
    threshold = t.tot_threshold_lsb * lsb
    i0 = (anode.charge - anode.c_slow * threshold) / t.tot_time
    if i0 <= 0:
        raise SizingError(f"{flavour.name}: the threshold holds more charge than one photon, no ToT current is left")
    fastest = shortest_tot_current(flavour, anode, threshold, t.tot_fastest_time, t.decision_delay)
    ratio = fastest / i0
    if ratio <= 1.5:
        raise SizingError(f"{flavour.name}: code 31 needs only {ratio:.2f} times I0, the DAC has no range")
    units = max(1, round((2 ** TOT_BITS - 1) / (ratio - 1)))
    istep = i0 / units
    width = unit_width("nlvt", t.tot_unit_length, t.tot_unit_gm_id, istep, vds=0.2)

    def unit(count, note):
        return make("nlvt", width * count, t.tot_unit_length, fingers=count, current=istep * count, note=note)

    half = t.tot_reference_units // 2
    devices["tot_dac.XR1"] = devices["tot_dac.XR2"] = unit(half, "ToT reference diode")
    devices["tot_dac.XI0"] = unit(units, "ToT sink I0")
    for bit in range(TOT_BITS):
        devices[f"tot_dac.XU{bit}"] = unit(2 ** bit, f"ToT sink bit {bit}")
        devices[f"tot_dac.XW{bit}"] = make("n", 0.42, 0.15, note=f"ToT bit {bit} switch", role="switch")
    return i0, istep, units


def size_references(targets, devices, istep):
    t = targets
    current = t.tot_reference_units * istep
    reference = devices["bias.XB0"]
    width, length = lengthened(reference.finger * current / BIAS_CURRENT * reference.fingers, reference.length)
    devices["bias.XB5"] = make("nlvt", width, length, fingers=1, current=current, note="DAC reference")
    devices["bias.XSR"] = make("n", 0.42, 0.15, note="DAC reference enable", role="switch")
    devices["bias.XSRP"] = make("p", 0.42, 0.15, note="DAC reference pull-up", role="switch")
    diode = from_gm_id("plvt", t.threshold_unit_length, t.threshold_unit_gm_id, current, vds=0.5, note="DAC reference diode")
    devices["bias.XB6"] = diode
    devices["bias.XB7"] = scaled(diode, 1.0, note="DAC reference mirror")
    return unit_width("plvt", t.threshold_unit_length, t.threshold_unit_gm_id, t.threshold_lsb_current, vds=0.6)


def size_threshold_dac(targets, devices, p_width, istep):
    """sign-magnitude: PMOS units source into vth for positive codes, NMOS units sink from it for negative ones"""
    t = targets
    n_unit = devices["tot_dac.XI0"]
    n_width = max(0.42, round(n_unit.finger * t.threshold_lsb_current / istep / 0.01) * 0.01)
    length = t.threshold_unit_length
    for bit in range(THRESHOLD_BITS):
        count = 2 ** bit
        current = t.threshold_lsb_current * count
        devices[f"threshold_dac.XP{bit}"] = make("plvt", p_width * count, length, fingers=count, current=current, note=f"positive threshold bit {bit}")
        devices[f"threshold_dac.XN{bit}"] = make("nlvt", n_width * count, length, fingers=count, current=current, note=f"negative threshold bit {bit}")
        for key in ("XPA", "XPB"):
            devices[f"threshold_dac.{key}{bit}"] = make("p", 0.42, 0.15, note="threshold switch", role="switch")
        for key in ("XNA", "XNB"):
            devices[f"threshold_dac.{key}{bit}"] = make("n", 0.42, 0.15, note="threshold switch", role="switch")


def size_logic(targets, devices):
    t = targets
    devices["gates.XP"] = make("p", 1.0, 0.15, note="logic", role="logic")
    devices["gates.XN"] = make("n", 0.5, 0.15, note="logic", role="logic")
    devices["gates.XPS"] = make("p", 2.0, 0.15, note="logic, series", role="logic")
    devices["gates.XNS"] = make("n", 1.0, 0.15, note="logic, series", role="logic")
    devices["tot_logic.XQR"] = make("n", 1.0, 0.15, note="timer reset", role="switch")
    servo_tail = devices["bias.XB4"]
    devices["tot_logic.XQC"] = scaled(servo_tail, t.blanking_current / servo_tail.current, current=t.blanking_current, note="timer charge", role="swing")


def size_channel(flavour, line_cg, targets=None):
    targets = targets or Targets()
    devices = {}
    size_comparator(targets, devices)
    size_bias(targets, devices)
    size_servo(targets, devices)
    anode = size_input_stage(flavour, targets, devices, line_cg)
    lsb = flavour.step * targets.lsb_fraction
    i0, istep, units = size_tot_dac(flavour, targets, devices, anode, lsb)
    # the dumped sink holds md near the anode's rest, so that md brings little charge when it steers back; a keeper of
    # I0 stops the dump node from floating up while the sink is on the anode
    follower = devices["input_stage.XF"]
    ratio = max(2 * i0 / targets.clamp_current, SMALLEST_FINGER / follower.width)
    devices["input_stage.XD"] = scaled(follower, ratio, fingers=1, current=2 * i0, note="dump follower")
    reference = devices["bias.XB0"]
    width, length = lengthened(reference.finger * i0 / BIAS_CURRENT * reference.fingers, reference.length)
    # the keeper only has to conduct, so it may leave saturation when the dumped sink is at full scale
    devices["input_stage.XDK"] = make("nlvt", width, length, fingers=1, current=i0, note="dump keeper", role="swing")
    p_width = size_references(targets, devices, istep)
    size_threshold_dac(targets, devices, p_width, istep)
    size_logic(targets, devices)
    devices["top.XIP"] = make("p", 1.0, 0.15, note="input inverter", role="logic")
    devices["top.XIN"] = make("n", 0.5, 0.15, note="input inverter", role="logic")

    blanking = mim(targets.blanking_current * targets.blanking_time / targets.blanking_trip)
    capacitors = {"servo.XCC": mim(targets.servo_compensation), "input_stage.XCIN": mim(anode.c_in),
                  "input_stage.XCREF": mim(targets.reference_capacitance), "tot_logic.XCQ": blanking}
    resistors = {"input_stage.XRT": poly(lsb / targets.threshold_lsb_current, THRESHOLD_RESISTOR)}
    return Channel(flavour=flavour, targets=targets, devices=devices, capacitors=capacitors, resistors=resistors, anode=anode,
                   i0=i0, istep=istep, i0_units=units, lsb=lsb, threshold_lsb_current=targets.threshold_lsb_current)


def calibrate(channel, folder):
    """Trim the DAC reference and the threshold resistor from the currents of an operating point at tt.

    The reference mirror from ibias is the one ratio between unlike devices, so its error shows in I0.
    """
    from .. import netlist
    from . import check

    def measure(name):
        return check.dac_currents(netlist.record(channel), netlist.render_channel(channel), "tt", folder=f"{folder}/{name}")

    reference = channel.devices["bias.XB5"]
    for attempt in range(4):
        found = measure(f"reference{attempt}")
        if abs(found["i0"] / channel.i0 - 1) < 0.01:
            break
        width, length = lengthened(reference.width * channel.i0 / found["i0"], reference.length, reference.fingers)
        reference = make("nlvt", width, length, fingers=reference.fingers,
                         current=reference.current, note=reference.note, role=reference.role)
        channel.devices["bias.XB5"] = reference
    else:
        raise SizingError(f"I0 is {found['i0'] * 1e9:.1f} nA after four trims of the DAC reference, against {channel.i0 * 1e9:.1f} nA")

    # the threshold units are not the references' fingers, so their widths are trimmed to the sized step
    target = channel.threshold_lsb_current
    for side, key in (("P", "threshold_positive"), ("N", "threshold_negative")):
        ratio = target / found[key]
        kind = "plvt" if side == "P" else "nlvt"
        for bit in range(THRESHOLD_BITS):
            unit = channel.devices[f"threshold_dac.X{side}{bit}"]
            # a unit already at the narrowest finger stays there, and the resistor's trim takes the rest
            width = max(unit.width * ratio, SMALLEST_FINGER * unit.fingers)
            channel.devices[f"threshold_dac.X{side}{bit}"] = make(kind, width, unit.length, fingers=unit.fingers,
                                                                  current=unit.current, note=unit.note, role=unit.role)
    found = measure("threshold")
    step = (found["threshold_positive"] + found["threshold_negative"]) / 2
    channel.resistors["input_stage.XRT"] = poly(channel.lsb / step, THRESHOLD_RESISTOR)
    channel.operating = measure("final")
    return channel
