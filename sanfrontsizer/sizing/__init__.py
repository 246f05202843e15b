import math
from dataclasses import dataclass, field

from .. import gmid

MODELS = {
    "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "plvt": "sky130_fd_pr__pfet_01v8_lvt",
    "n": "sky130_fd_pr__nfet_01v8",
    "p": "sky130_fd_pr__pfet_01v8",
}
GRID = 0.01
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15
MIM_MAX_SIDE = 30.0
# the kit's generator draws a side below its 2 um minimum at 2 um, although capm.1 alone allows 1 um
MIM_MIN_SIDE = 2.0
MIM_SMALLEST = MIM_DENSITY * (MIM_MIN_SIDE + MIM_EDGE) ** 2


class SizingError(ValueError):
    pass


ROLES = ("saturated", "swing", "switch", "logic", "cross")


@dataclass
class Device:
    model: str
    width: float
    length: float
    fingers: int = 1
    current: float = 0.0
    gm: float = 0.0
    note: str = ""
    role: str = "saturated"

    def __post_init__(self):
        if self.role not in ROLES:
            raise SizingError(f"{self.model}: unknown role {self.role!r}, expected one of {', '.join(ROLES)}")

    @property
    def finger(self):
        return self.width / self.fingers

    def params(self):
        return f"W={self.width:.2f} L={self.length:.2f} nf={self.fingers}"


@dataclass
class Capacitor:
    model: str
    side: float
    count: int = 1
    target: float = 0.0

    @property
    def value(self):
        return self.count * MIM_DENSITY * (self.side + MIM_EDGE) ** 2

    def params(self):
        multiplier = f" m={self.count}" if self.count > 1 else ""
        return f"W={self.side:.2f} L={self.side:.2f}{multiplier}"


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def fingers_for(width, finger_max):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    return count


def make(kind, width, length, finger_max=5.0, fingers=None, **extra):
    model = MODELS[kind]
    count = fingers or fingers_for(width, finger_max)
    finger = snap(width / count)
    if finger < 0.42:
        raise SizingError(f"{model}: finger width {finger:.3f} um is below 0.42 um")
    return Device(model=model, width=snap(finger * count), length=length, fingers=count, **extra)


def from_gm_id(kind, length, gm_id, current, vds, vsb=0.0, fingers=None, note="", role="saturated"):
    point = gmid.size(MODELS[kind], length, gm_id, current, vds, vsb)
    device = make(kind, point["width"], length, fingers=fingers or point["fingers"], current=current, gm=point["gm"], note=note, role=role)
    device.prediction = point
    return device


def scaled(device, ratio, fingers=None, current=None, note="", role=None):
    """A copy at ratio times the width, with fingers close to the source's finger width."""
    kind = next(key for key, model in MODELS.items() if model == device.model)
    width = device.width * ratio
    count = fingers or max(1, round(width / device.finger))
    if width / count < 0.42:
        count = max(1, math.floor(width / 0.42))
    result = make(kind, width, device.length, fingers=count, note=note, role=role or device.role)
    result.current = device.current * ratio if current is None else current
    result.gm = device.gm * result.current / device.current if device.current else 0.0
    return result


def mim(target, max_side=MIM_MAX_SIDE):
    if not target >= MIM_SMALLEST:
        raise SizingError(f"cap_mim_m3_1: {target * 1e15:.3g} fF is below the smallest MIM capacitor, {MIM_SMALLEST * 1e15:.2f} fF at {MIM_MIN_SIDE:.2f} um")
    area = target / MIM_DENSITY
    count = max(1, math.ceil(area / (max_side + MIM_EDGE) ** 2))
    side = snap(math.sqrt(area / count) - MIM_EDGE, 0.05)
    return Capacitor(model="sky130_fd_pr__cap_mim_m3_1", side=side, count=count, target=target)


@dataclass
class Resistor:
    model: str
    length: float
    target: float = 0.0
    simulated: float = 0.0

    @property
    def width(self):
        return 0.35

    @property
    def value(self):
        """the resistance of the kit's model at the drawn length, tt and 27 C"""
        return self.simulated

    def params(self):
        return f"L={self.length:.2f}"


def poly(target, model="sky130_fd_pr__res_xhigh_po_0p35"):
    from .. import passives

    try:
        length = passives.length_for(model, target)
    except passives.PassiveError as error:
        raise SizingError(str(error)) from None
    return Resistor(model=model, length=length, target=target, simulated=passives.resistance(model, length))
