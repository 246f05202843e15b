import math
from dataclasses import dataclass
from pathlib import Path

import yaml

LAYERS = ("met1", "met2", "met3", "met4", "met5")
CAPACITORS = ("cap_mim_m3_1", "cap_mim_m3_2")

SCHEMA = {
    "sipm": {"microcells": "count", "cd_ff": "positive", "rq_kohm": "positive", "cq_ff": "positive", "overvoltage_v": "positive"},
    "avalanche": {"series_kohm": "positive", "latch_ua": "positive"},
    "line": {"layer": LAYERS, "width_um": "positive", "length_um": "positive"},
    "anode": {"step_mv": "positive", "c_in_device": CAPACITORS},
    "tot": {"fired": "counts"},
}


class FlavourError(ValueError):
    pass


@dataclass(frozen=True)
class Flavour:
    name: str
    microcells: int
    cd: float
    rq: float
    cq: float
    overvoltage: float
    series_resistance: float
    latch_current: float
    line_layer: str
    line_width: float
    line_length: float
    step: float
    c_in_device: str
    fired: tuple

    def check_fired(self, count):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise FlavourError(f"{self.name}: fired count {count!r} is not a whole number of at least 1")
        if count > self.microcells:
            raise FlavourError(f"{self.name}: fired count {count} is above the {self.microcells} microcells")
        return count


def _value(key, value, rule):
    if isinstance(rule, tuple):
        if value not in rule:
            raise FlavourError(f"{key}: {value!r} is not one of {', '.join(rule)}")
        return value
    if rule == "counts":
        if not isinstance(value, list) or not value:
            raise FlavourError(f"{key}: expected a list of fired counts")
        return [_value(f"{key}[{index}]", item, "count") for index, item in enumerate(value)]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlavourError(f"{key}: {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise FlavourError(f"{key}: {value!r} must be positive")
    if rule == "count" and value != int(value):
        raise FlavourError(f"{key}: {value!r} is not a whole number")
    return int(value) if rule == "count" else float(value)


def parse(data, source="flavour"):
    if not isinstance(data, dict):
        raise FlavourError(f"{source}: expected a mapping at the top level")
    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise FlavourError(f"{source}: name: missing or not a plain word")
    known = set(SCHEMA) | {"name"}
    extra = sorted(set(data) - known)
    if extra:
        raise FlavourError(f"{source}: unknown key {extra[0]}")
    values = {}
    for section, rules in SCHEMA.items():
        block = data.get(section)
        if not isinstance(block, dict):
            raise FlavourError(f"{source}: {section}: missing section")
        unknown = sorted(set(block) - set(rules))
        if unknown:
            raise FlavourError(f"{source}: {section}.{unknown[0]}: unknown key")
        for key, rule in rules.items():
            if key not in block or block[key] is None:
                raise FlavourError(f"{source}: {section}.{key}: missing")
            values[f"{section}.{key}"] = _value(f"{source}: {section}.{key}", block[key], rule)
    flavour = Flavour(
        name=name,
        microcells=values["sipm.microcells"],
        cd=values["sipm.cd_ff"] * 1e-15,
        rq=values["sipm.rq_kohm"] * 1e3,
        cq=values["sipm.cq_ff"] * 1e-15,
        overvoltage=values["sipm.overvoltage_v"],
        series_resistance=values["avalanche.series_kohm"] * 1e3,
        latch_current=values["avalanche.latch_ua"] * 1e-6,
        line_layer=values["line.layer"],
        line_width=values["line.width_um"],
        line_length=values["line.length_um"],
        step=values["anode.step_mv"] * 1e-3,
        c_in_device=values["anode.c_in_device"],
        fired=tuple(values["tot.fired"]),
    )
    for index, count in enumerate(flavour.fired):
        try:
            flavour.check_fired(count)
        except FlavourError as error:
            raise FlavourError(f"{source}: tot.fired[{index}]: {error}") from None
    if list(flavour.fired) != sorted(set(flavour.fired)):
        raise FlavourError(f"{source}: tot.fired: counts must rise and not repeat")
    return flavour


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FlavourError(f"{path}: no such flavour file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise FlavourError(f"{path}: not valid YAML: {error}") from None
    return parse(data, str(path))
