import copy
import json

import pytest

from sanfrontsizer import pdk
from sanfrontsizer.layout.netlist import MOS_MODELS, read_netlist
from sanfrontsizer.measure import headroom
from sanfrontsizer.sizing import SizingError, check


def flat(text, cell):
    """The schematic flattened as Magic names an extraction: one line a device, nets joined by underscores."""
    circuit = read_netlist(text, cell)
    lines = [f".subckt {cell} {' '.join(circuit.ports)}"]
    for number, device in enumerate(circuit.devices.values()):
        nets = [net.replace("/", "_") for net in device.nets.values()]
        if device.model in MOS_MODELS:
            lines.append(f"X{number} {' '.join(nets)} {device.model} w={device.w} l={device.l} nf={device.nf}")
        elif device.kind == "cap":
            lines.append(f"X{number} {' '.join(nets)} {device.model} W={device.w} L={device.l} m={device.m}")
        else:
            lines.append(f"X{number} {' '.join(nets)} {device.model} L={device.l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def built(small_record, small_netlist, tmp_path_factory):
    """A project root whose build holds the small channel's record and schematic, beside a flattened copy."""
    root = tmp_path_factory.mktemp("built")
    folder = root / "build" / "netlist"
    folder.mkdir(parents=True)
    (folder / "channel_small.json").write_text(json.dumps(small_record))
    (folder / "channel_small.spice").write_text(small_netlist)
    (root / "flat.spice").write_text(flat(small_netlist, "channel_small"))
    return root


def test_measure_agrees_with_the_operating_point_check(small_record, small_netlist, built, tmp_path):
    margin, where, name = headroom.measure(pdk.model_header("tt"), built / "flat.spice", tmp_path / "measure", 1.2, 27, built)
    points, _ = check.operating_points(small_record, small_netlist, "tt", headroom.points(), tmp_path / "check")
    expected = check.headroom(small_record, points, margin=1.0)[0][0]
    assert margin == pytest.approx(expected, abs=1e-3)
    assert margin > check.HEADROOM


def test_measure_without_a_record_fails(built, tmp_path):
    with pytest.raises(SizingError, match="no sizing record"):
        headroom.measure(pdk.model_header("tt"), built / "flat.spice", tmp_path, 1.2, 27, tmp_path)


def test_schematic_device_missing_from_the_record_fails(small_record, small_netlist):
    record = copy.deepcopy(small_record)
    record["devices"]["comparator.XOE"]["instances"] = []
    with pytest.raises(headroom.HeadroomError, match="xcomp/xoe"):
        headroom.roles(record, small_netlist)


def test_net_drops_the_piece_suffix():
    assert headroom.net("XInput_FS__12") == "xinput_fs"
    assert headroom.net("xinput_fs") == "xinput_fs"


def devices():
    return [
        {"name": "x1", "d": "a", "g": "b", "s": "vss", "model": "sky130_fd_pr__nfet_01v8_lvt", "l": 0.5},
        {"name": "x2", "d": "c", "g": "b", "s": "vss", "model": "sky130_fd_pr__nfet_01v8_lvt", "l": 0.5},
    ]


def table():
    return {
        headroom.signature("sky130_fd_pr__nfet_01v8_lvt", 0.5, "a", "b", "vss"): True,
        headroom.signature("sky130_fd_pr__nfet_01v8_lvt", 0.5, "vss", "b", "c"): True,
    }


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    rows = [("p", "x1", 1e-6, 0.30, 0.10), ("p", "x2", 1e-6, 0.15, 0.10)][::order]
    margin, where, name = headroom.worst(rows, table(), devices())
    assert name == "x2" and margin == pytest.approx(0.05)


def test_drain_and_source_may_swap_and_idle_devices_are_left_out():
    rows = [("p", "x2", 1e-6, 0.20, 0.10), ("p", "x1", 1e-9, 0.01, 0.10)]
    assert headroom.worst(rows, table(), devices())[1:] == ("p", "x2")


def test_unmatched_device_with_current_fails():
    unknown = devices() + [{"name": "x3", "d": "q", "g": "r", "s": "vss", "model": "sky130_fd_pr__nfet_01v8_lvt", "l": 0.5}]
    with pytest.raises(headroom.HeadroomError, match="x3"):
        headroom.worst([("p", "x3", 1e-6, 0.3, 0.1)], table(), unknown)


def test_nothing_measured_fails():
    with pytest.raises(headroom.HeadroomError, match="no saturated device"):
        headroom.worst([("p", "x1", 0.0, 0.3, 0.1)], table(), devices())


def test_garbled_or_short_output_fails():
    first = " ".join(str(value) for value in headroom.points()[0])
    with pytest.raises(headroom.HeadroomError, match="unparsed"):
        headroom.parse(f"point {first}\ndev x1 1e-6 0.3\n", devices())
    with pytest.raises(headroom.HeadroomError, match="came back"):
        headroom.parse(f"point {first}\ndev x1 1e-6 0.3 0.1\n", devices())
    with pytest.raises(headroom.HeadroomError, match="unexpected point"):
        headroom.parse("point 0.3 0\n", devices())


def test_device_line_without_length_fails():
    with pytest.raises(headroom.HeadroomError, match="no length"):
        headroom.transistors("X1 a b c d sky130_fd_pr__nfet_01v8_lvt w=2\n")


def test_main_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert headroom.main() == 1
    assert "headroom" in capsys.readouterr().err


def output(rows=None):
    """Echo lines for both devices at every point, with rows[(point, name)] replacing a device's three fields."""
    rows = rows or {}
    lines = []
    for values in headroom.points():
        tag = " ".join(str(value) for value in values)
        lines.append(f"point {tag}")
        for name in ("x1", "x2"):
            lines.append(f"dev {name} {rows.get((tag, name), '1e-06 0.3 0.1')}")
    return "\n".join(lines) + "\n"


def test_full_output_parses():
    rows = headroom.parse(output(), devices())
    assert len(rows) == 2 * len(headroom.points())
    baseline, mode, tot, thr = headroom.points()[0]
    assert rows[0] == (f"vbl {baseline} V, en_tot {mode}, ToT code {tot}, threshold code {thr}", "x1", 1e-6, 0.3, 0.1)


@pytest.mark.parametrize("name", ["x1", "x2"])
@pytest.mark.parametrize("fields", ["nan 0.3 0.1", "1e-06 -nan 0.1", "1e-06 0.3 inf", "1e-06 0.3 1.5x", "1e-06 0.3 1.5e"])
def test_device_line_that_is_not_a_number_fails(name, fields):
    first = " ".join(str(value) for value in headroom.points()[0])
    with pytest.raises(headroom.HeadroomError, match=f"{name} at point {first}: not a finite number"):
        headroom.parse(output({(first, name): fields}), devices())


def test_devices_are_checked_by_name_and_point():
    first = " ".join(str(value) for value in headroom.points()[0])
    last = " ".join(str(value) for value in headroom.points()[-1])
    twice = output().replace("dev x2 1e-06 0.3 0.1", "dev x1 1e-06 0.3 0.1", 1)
    with pytest.raises(headroom.HeadroomError, match=f"x1 came back twice at point {first}"):
        headroom.parse(twice, devices())
    stranger = output().replace("dev x2 1e-06 0.3 0.1", "dev x9 1e-06 0.3 0.1", 1)
    with pytest.raises(headroom.HeadroomError, match="unknown device x9"):
        headroom.parse(stranger, devices())
    lost = output().split(f"point {last}")[0]
    with pytest.raises(headroom.HeadroomError, match=f"x1 at point {last} is missing"):
        headroom.parse(lost, devices())


def test_worst_refuses_a_nan_row():
    rows = [("p", "x1", 1e-6, 0.30, 0.10), ("p", "x2", 1e-6, 0.15, float("nan"))]
    with pytest.raises(headroom.HeadroomError, match="x2 at p: non-finite"):
        headroom.worst(rows, table(), devices())
