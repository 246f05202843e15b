import json
import re
from pathlib import Path

import pytest
import yaml

from sanfrontsizer.layout import LayoutError, draw_layout, load_floorplan, mag_size_um, plan_layout, read_netlist, write_layout
from sanfrontsizer.layout import devices, rules
from sanfrontsizer.layout.floorplan import check_floorplan, dummy_template
from sanfrontsizer.layout.geometry import Rect, to_um
from sanfrontsizer.layout.plan import GroupPlan, Planner, Row, Unit, pack

CASES = Path(__file__).parent / "cases"
TOY = (CASES / "layout_toy.spice").read_text()
TOY_PLAN = yaml.safe_load((CASES / "layout_toy_floorplan.yaml").read_text())
PORTS = ["anode", "inp", "inn", "out", "vdd", "vss", "ibias"]


def toy_plan(**changes):
    plan = json.loads(json.dumps(TOY_PLAN))
    plan.update(changes)
    return plan


def check(netlist, plan):
    floorplan = load_floorplan(plan)
    check_floorplan(floorplan, read_netlist(netlist, floorplan.cell))


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    return draw_layout(TOY, CASES / "layout_toy_floorplan.yaml", tmp_path_factory.mktemp("toy"))


# toy cell

def test_toy_tcl_written(tmp_path):
    tcl = write_layout(TOY, TOY_PLAN, tmp_path)
    text = tcl.read_text()
    for model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "cap_mim_m3_1"):
        assert f"magic::gencell_makecell sky130::sky130_fd_pr__{model} " in text
    assert re.findall(r"^label (\S+) c metal\d$", text, re.MULTILINE) == PORTS
    assert re.findall(r"^port make (\d+)$", text, re.MULTILINE) == [str(number) for number in range(1, 8)]
    assert re.findall(r"^# ring (\S+) (\S+) (\S+) ", text, re.MULTILINE) == [
        ("bias", "pmos", "nsd"), ("pair", "pmos", "nsd"), ("load", "nmos", "psd")]
    record = json.loads((tmp_path / "layout_toy.plan.json").read_text())
    assert [ring["cell"] for ring in record["rings"]] == ["layout_toy_ring_bias", "layout_toy_ring_pair", "layout_toy_ring_load"]


def test_toy_drawn_within_height(toy):
    assert toy.mag.is_file() and toy.gds.is_file()
    width, height = mag_size_um(toy.mag)
    assert height <= rules.MAX_HEIGHT_UM
    assert height == pytest.approx(toy.height_um)
    assert width == pytest.approx(toy.width_um)
    assert width < 290


def test_toy_ports_labelled_in_order(toy):
    text = toy.mag.read_text()
    labels = re.findall(r"^rlabel (\S+) .* (\S+)\nport (\d+)", text, re.MULTILINE)
    assert [(name, int(index)) for _, name, index in labels] == [(port, number) for number, port in enumerate(PORTS, start=1)]
    layers = {name: layer for layer, name, _ in labels}
    assert layers["anode"] == "metal4"
    assert layers["vdd"] == layers["vss"] == "metal1"


def test_toy_rings_enclose_their_devices(tmp_path):
    drawing, cells = plan_layout(TOY, TOY_PLAN, tmp_path)
    boxes = {ring.group: ring.box for ring in drawing.rings}
    bounds = {made.name: made.bbox for made in cells.values()}
    members = {}
    for group in TOY_PLAN["groups"]:
        for row in group.get("rows", []) + group.get("pattern", []):
            for name in row.split():
                members.setdefault(name.lower(), group["name"])
    inside = 0
    for cell, x, y, name in drawing.top.instances:
        group = members.get(name)
        if group in boxes:
            box = bounds[cell].moved(x, y)
            ring = boxes[group].grown(-rules.RING_WIDTH)
            assert ring.x0 < box.x0 and box.x1 < ring.x1 and ring.y0 < box.y0 and box.y1 < ring.y1, name
            inside += 1
    assert inside == 11


def test_height_limit(tmp_path, monkeypatch):
    drawing, _ = plan_layout(TOY, TOY_PLAN, tmp_path)
    monkeypatch.setattr(rules, "MAX_HEIGHT_UM", drawing.height_um)
    plan_layout(TOY, TOY_PLAN, tmp_path)
    monkeypatch.setattr(rules, "MAX_HEIGHT_UM", drawing.height_um - 0.005)
    with pytest.raises(LayoutError, match="um high, over"):
        plan_layout(TOY, TOY_PLAN, tmp_path)


# floorplan against netlist

def test_unknown_instance_named():
    plan = toy_plan(groups=TOY_PLAN["groups"] + [{"name": "extra", "kind": "nmos", "rows": ["XGHOST"]}])
    with pytest.raises(LayoutError, match="xghost, which is not in the netlist"):
        check(TOY, plan)


def test_unplaced_device_named():
    groups = json.loads(json.dumps(TOY_PLAN["groups"]))
    groups[0]["rows"] = ["XBIAS XTAIL"]
    with pytest.raises(LayoutError, match="device xcl is not placed"):
        check(TOY, toy_plan(groups=groups))


def test_unknown_device_type_named():
    netlist = TOY.replace("XRST anode out vss vss sky130_fd_pr__nfet_01v8 ", "XRST anode out vss vss sky130_fd_pr__nfet_g5v0d10v5 ")
    with pytest.raises(LayoutError, match="xrst: unknown device type sky130_fd_pr__nfet_g5v0d10v5"):
        check(netlist, TOY_PLAN)


def test_pattern_rows_differ_in_length():
    groups = json.loads(json.dumps(TOY_PLAN["groups"]))
    groups[1]["pattern"] = ["D XMA1 XMB1 D", "XMB2 XMA2 D"]
    with pytest.raises(LayoutError, match=r"group pair: pattern rows differ in length \(4, 3\)"):
        check(TOY, toy_plan(groups=groups))


def test_placed_twice():
    groups = json.loads(json.dumps(TOY_PLAN["groups"]))
    groups[0]["rows"] = ["XBIAS XTAIL XCL XBIAS"]
    with pytest.raises(LayoutError, match="xbias has m=1 but is placed 2 times"):
        check(TOY, toy_plan(groups=groups))


def test_device_in_wrong_group():
    groups = json.loads(json.dumps(TOY_PLAN["groups"]))
    groups[0]["rows"] = ["XBIAS XTAIL XCL XRST"]
    groups[2]["rows"] = ["XML1 XML2", "D XCS D"]
    with pytest.raises(LayoutError, match="xrst is nmos, the group is pmos"):
        check(TOY, toy_plan(groups=groups))


def test_body_not_on_rail():
    netlist = TOY.replace("XML2 ota n1 vss vss", "XML2 ota n1 vss n1")
    with pytest.raises(LayoutError, match="xml2: body is n1"):
        check(netlist, TOY_PLAN)


@pytest.mark.parametrize("old, new, message", [
    ("XMA1 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5", "XMA1 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.345", "under the 0.35 um"),
    ("XINN out cs vss vss sky130_fd_pr__nfet_01v8 W=0.42", "XINN out cs vss vss sky130_fd_pr__nfet_01v8 W=0.415", "under 0.42 um"),
    ("W=4 L=0.15 nf=4", "W=1.66 L=0.15 nf=4", "under 0.42 um"),
    ("W=22 L=22 MF=1", "W=22 L=22 MF=2", "MF=2 is not supported"),
    ("W=22 L=22 MF=1", "W=30.01 L=22", "W=30.01 is outside"),
    ("W=22 L=22 MF=1", "W=22 L=1.99", "L=1.99 is outside"),
    ("W=2 L=1 nf=1", "W={wb} L=1 nf=1", "cannot read the value"),
])
def test_device_limits(old, new, message):
    assert old in TOY
    with pytest.raises(LayoutError, match=message):
        check(TOY.replace(old, new, 1), TOY_PLAN)


def test_limits_just_inside():
    netlist = (TOY.replace("W=22 L=22 MF=1", "W=30 L=2")
               .replace("XMA1 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5", "XMA1 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35")
               .replace("W=4 L=0.15 nf=4", "W=1.68 L=0.15 nf=4"))
    check(netlist, TOY_PLAN)
    circuit = read_netlist(netlist)
    assert (circuit.devices["xc1"].w, circuit.devices["xc1"].l) == (30, 2)
    assert circuit.devices["xma1"].l == 0.35


def test_resistor_refused():
    netlist = TOY.replace(".ends", "XR1 cs out vss sky130_fd_pr__res_high_po_0p35 W=0.35 L=5\n.ends")
    with pytest.raises(LayoutError, match="xr1: .* resistors are not drawn yet"):
        check(netlist, TOY_PLAN)


def test_supply_must_be_port():
    plan = toy_plan(supplies={"vdd": "vpwr"})
    floorplan = load_floorplan(plan)
    circuit = read_netlist(TOY)
    with pytest.raises(LayoutError, match="supply vpwr is not a port"):
        Planner(circuit, floorplan, {})


# garbled input

@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nXM1 x y x x sky130_fd_pr__nfet_01v8 W=1 L=1\n", "has no .ends"),
    ("* nothing\n", "no .subckt"),
    (".subckt a x\nM1 x x x x nfet W=1 L=1\n.ends\n", "only X instances"),
    (".subckt a x\nXM1 x x x sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n", "takes 4 nodes, found 3"),
    (".subckt a x\nXM1 x x x x sky130_fd_pr__nfet_01v8 L=1\n.ends\n", "W is missing"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(LayoutError, match=message):
        read_netlist(text)


@pytest.mark.parametrize("plan, message", [
    ("just text", "a list of groups"),
    ({"groups": []}, "a list of groups"),
    ({"groups": [{"name": "a", "kind": "bjt", "rows": ["X1"]}]}, "kind 'bjt'"),
    ({"groups": [{"name": "a", "kind": "nmos"}]}, "either rows or pattern"),
    ({"groups": [{"name": "a", "kind": "nmos", "rows": ["X1"], "colour": 3}]}, "unknown keys colour"),
    ({"groups": [{"name": "a", "kind": "cap", "rows": ["XC1", "XC2"]}]}, "a cap group takes one row"),
    ({"groups": [{"name": "a", "kind": "digital", "pattern": ["X1"]}]}, "takes rows, not a pattern"),
    ({"groups": [{"name": "a", "kind": "nmos", "rows": ["X1"]}, {"name": "a", "kind": "nmos", "rows": ["X2"]}]}, "used twice"),
])
def test_garbled_floorplan(plan, message):
    with pytest.raises(LayoutError, match=message):
        load_floorplan(plan)


def test_flattened_hierarchy():
    text = (".subckt inv a y vdd vss\nXN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
            "XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n.ends\n"
            ".subckt top in out vdd vss\nX1 in mid vdd vss inv\nX2 mid out vdd vss inv\n.ends\n")
    circuit = read_netlist(text)
    assert circuit.name == "top"
    assert sorted(circuit.devices) == ["x1/xn", "x1/xp", "x2/xn", "x2/xp"]
    assert circuit.devices["x2/xn"].nets == {"d": "out", "g": "mid", "s": "vss", "b": "vss"}
    check(text, {"groups": [{"name": "logic", "kind": "digital", "rows": ["X1/XP X2/XP", "X1/XN X2/XN"]}]})


def test_xschem_style_parameters():
    text = (".subckt a d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 "
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" as = \"'2 * W/nf * 0.29'\" sa=0 mult=1 m=1\n.ends\n")
    device = read_netlist(text).devices["xm1"]
    assert (device.w, device.l, device.nf, device.m) == (2, 0.15, 2, 1)


def test_finger_width_from_total():
    circuit = read_netlist(TOY)
    assert circuit.devices["xcs"].w == 4 and circuit.devices["xcs"].nf == 4
    from sanfrontsizer.layout.plan import mos_variant
    assert mos_variant(circuit.devices["xcs"]).w == 1


# picking rules

def test_dummy_copies_nearest_device():
    circuit = read_netlist(TOY)
    plan = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["XML1 D D XCS", "XML1 D XCS", "XCS D D XML1"]}]})
    rows = plan.groups[0].rows
    assert dummy_template(rows[0], 1, circuit.devices) == "xml1"
    assert dummy_template(rows[0], 2, circuit.devices) == "xcs"
    assert dummy_template(rows[1], 1, circuit.devices) == "xml1"
    assert dummy_template(rows[2], 1, circuit.devices) == "xcs"
    assert dummy_template(rows[2], 2, circuit.devices) == "xml1"
    typed = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["XML1 D:nmos D:xcs"]}]}).groups[0].rows[0]
    assert dummy_template(typed, 1, circuit.devices) == "xml1"
    assert dummy_template(typed, 2, circuit.devices) == "xcs"


def test_pack_shares_only_disjoint_spans():
    gap = rules.TRACK_SPACE
    lanes, count = pack({"a": (0, 100), "b": (100 + gap, 200)}, gap)
    assert count == 1 and lanes["a"] == lanes["b"]
    lanes, count = pack({"a": (0, 100), "b": (100 + gap - 1, 200)}, gap)
    assert count == 2 and lanes["a"] != lanes["b"]
    lanes, count = pack({"b": (100 + gap - 1, 200), "a": (0, 100)}, gap)
    assert count == 2 and lanes["a"] != lanes["b"]
    lanes, count = pack({"a": (0, 500), "b": (50, 60), "c": (70, 80)}, 5)
    assert count == 2 and lanes["b"] == lanes["c"] != lanes["a"]


@pytest.mark.parametrize("wide_row", [0, 1])
def test_pattern_columns_take_the_widest(wide_row):
    planner = object.__new__(Planner)
    rows = []
    for number in range(2):
        width = 400 if number == wide_row else 200
        units = [Unit(name=f"u{number}{column}", cell=None, nets=[], extent=Rect(-width // 2, 0, width // 2, 100)) for column in range(2)]
        rows.append(Row(units=units, kind="nmos"))
    group = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "pattern": ["X1 X2", "X3 X4"]}]}).groups[0]
    entry = GroupPlan(group=group, rows=rows, caps=[], nets={})
    right = planner.place_columns(entry, 0)
    for column in range(2):
        assert rows[0].units[column].x == rows[1].units[column].x
    assert rows[0].units[1].x - rows[0].units[0].x == 400 + rules.SLOT_GAP
    assert right == entry.x0 + 2 * entry.margin + 800 + rules.SLOT_GAP


# tools

def test_missing_magic(monkeypatch):
    monkeypatch.setattr(devices.shutil, "which", lambda name: None)
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        devices.magic_command("x.tcl")


def test_missing_floorplan_file(tmp_path):
    with pytest.raises(LayoutError, match="no floorplan file"):
        load_floorplan(tmp_path / "none.yaml")


def test_missing_layout(tmp_path):
    with pytest.raises(LayoutError, match="no layout at"):
        mag_size_um(tmp_path / "none.mag")


# resistors

RESISTOR = "XRT cs n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=2.9\n.ends"


def with_resistor(row="XML1 XML2 XRST XRT"):
    groups = json.loads(json.dumps(TOY_PLAN["groups"]))
    groups[2]["rows"][0] = row
    return TOY.replace(".ends", RESISTOR), toy_plan(groups=groups)


def test_resistor_drawn_turned(tmp_path):
    netlist, plan = with_resistor()
    device = read_netlist(netlist).devices["xrt"]
    assert (device.kind, device.w, device.l, device.nets["b"]) == ("res", 0.35, 2.9, "vss")
    text = write_layout(netlist, plan, tmp_path).read_text()
    assert "magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 2.9 m 1 nx 1 guard 0" in text
    turned = re.findall(r"^getcell (\S+) 90 child 0 0 parent 0 0$", text, re.MULTILINE)
    assert len(turned) == 1 and turned[0].startswith("sky130_fd_pr__res_xhigh_po_0p35_")
    drawing, cells = plan_layout(netlist, plan, tmp_path)
    made = next(cell for cell in cells.values() if cell.variant.is_res)
    assert made.bbox.width > made.bbox.height
    assert [name for _, _, _, name in drawing.top.instances].count("xrt") == 1


@pytest.mark.parametrize("line, message", [
    ("XRT cs n1 vss sky130_fd_pr__res_xhigh_po_0p69 L=2.9", "xrt: unknown device type sky130_fd_pr__res_xhigh_po_0p69"),
    ("XRT cs n1 vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35", "xrt: parameter L is missing"),
    ("XRT cs n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=2.9 W=0.69", "W=0.69 is not the 0.35 um"),
    ("XRT cs n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=0.49", "L=0.49 is under the 0.5 um"),
    ("XRT cs n1 sky130_fd_pr__res_xhigh_po_0p35 L=2.9", "takes 3 nodes, found 2"),
])
def test_resistor_garbled(line, message):
    with pytest.raises(LayoutError, match=message):
        read_netlist(TOY.replace(".ends", line + "\n.ends"))


def test_resistor_length_just_inside():
    assert read_netlist(TOY.replace(".ends", "XRT cs n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=0.5\n.ends")).devices["xrt"].l == 0.5


def test_resistor_body_off_substrate():
    netlist, plan = with_resistor()
    with pytest.raises(LayoutError, match="xrt: body is n1, the substrate under the resistor is vss"):
        check(netlist.replace("XRT cs n1 vss", "XRT cs vss n1"), plan)


def test_resistor_outside_nmos_group():
    netlist, plan = with_resistor()
    plan["groups"][2]["rows"][0] = "XML1 XML2 XRST"
    plan["groups"][0]["rows"] = ["XBIAS XTAIL XCL XRT"]
    with pytest.raises(LayoutError, match="xrt is a resistor, which lies in an nmos group"):
        check(netlist, plan)


def test_dummy_never_copies_a_resistor():
    netlist, plan = with_resistor("XRT D XML1 XML2 XRST")
    circuit = read_netlist(netlist)
    row = load_floorplan(plan).groups[2].rows[0]
    assert dummy_template(row, 1, circuit.devices) == "xml1"
    typed = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["D:xrt XML1"]}]}).groups[0].rows[0]
    with pytest.raises(LayoutError, match="copies xrt, which is no transistor"):
        dummy_template(typed, 0, circuit.devices)


# floorplan additions

def test_short_dummy():
    circuit = read_netlist(TOY)
    row = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["D2 XCS D"]}]}).groups[0].rows[0]
    assert (row[0].fingers, row[2].fingers) == (2, None)
    from sanfrontsizer.layout.plan import slot_variant
    assert (slot_variant(row, 0, circuit.devices).nf, slot_variant(row, 2, circuit.devices).nf) == (2, 4)
    assert slot_variant(row, 0, circuit.devices).w == slot_variant(row, 1, circuit.devices).w
    with pytest.raises(LayoutError, match="dummy d0 has no fingers"):
        load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["D0 XCS"]}]})


def test_rows_above_a_pattern():
    group = load_floorplan({"groups": [{"name": "a", "kind": "pmos", "rows": ["XBIAS XTAIL"],
                                        "pattern": ["D XMA1 XMB1 D", "D XMB2 XMA2 D"]}]}).groups[0]
    assert (group.pattern, group.free, len(group.rows)) == (True, 1, 3)
    assert [slot.device for slot in group.rows[0]] == ["xbias", "xtail"]


@pytest.mark.parametrize("groups, message", [
    ([{"name": "a", "kind": "nmos", "column": "c", "rows": ["X1"]}, {"name": "b", "kind": "digital", "rows": ["X2"]},
      {"name": "c", "kind": "pmos", "column": "c", "rows": ["X3"]}], "the groups of column c must follow each other"),
    ([{"name": "a", "kind": "nmos", "column": "c", "rows": ["X1"], "caps": ["XC1"]},
      {"name": "b", "kind": "pmos", "column": "c", "rows": ["X2"], "caps": ["XC2"]}], "caps are given on a, b"),
    ([{"name": "a", "kind": "cap", "column": "c", "rows": ["XC1"]}], "a cap group stands alone"),
])
def test_garbled_columns(groups, message):
    with pytest.raises(LayoutError, match=message):
        load_floorplan({"groups": groups})


def test_stacked_column_drawn(tmp_path):
    groups = json.loads(json.dumps(TOY_PLAN["groups"]))
    assert [group["name"] for group in groups[2:]] == ["load", "logic"]
    groups[2]["column"] = groups[3]["column"] = "stage"
    stacked, cells = plan_layout(TOY, toy_plan(groups=groups), tmp_path)
    single, _ = plan_layout(TOY, TOY_PLAN, tmp_path)
    assert stacked.width_um < single.width_um
    load = next(ring.box for ring in stacked.rings if ring.group == "load")
    places = {name: (cell, x, y) for cell, x, y, name in stacked.top.instances}
    cell, x, y = places["xc1"]
    cap = next(made for made in cells.values() if made.name == cell).bbox.moved(x, y)
    for name in ("xinp", "xinn"):
        cell, x, y = places[name]
        gate = next(made for made in cells.values() if made.name == cell).bbox.moved(x, y)
        assert gate.y0 > cap.y1 > load.y1
        assert load.x0 <= gate.x0 < gate.x1 <= load.x1


def test_mag_scale(tmp_path):
    path = tmp_path / "coarse.mag"
    path.write_text("magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 20\n<< end >>\n")
    assert devices.read_mag(path)["metal1"] == [Rect(0, 0, 20, 40)]
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 20\n<< end >>\n")
    assert devices.read_mag(path)["metal1"] == [Rect(0, 0, 10, 20)]
    path.write_text("magic\ntech sky130A\nmagscale 1 4\n<< metal1 >>\nrect 0 0 10 20\n<< end >>\n")
    with pytest.raises(LayoutError, match="finer than the 5 nm grid"):
        devices.read_mag(path)


# the channel floorplan

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def channels(tmp_path_factory):
    from sanfrontsizer import cli, netlist
    found = {}
    for flavour in ("small", "large"):
        channel = cli.size(ROOT / "flavours" / f"{flavour}.yaml", tmp_path_factory.mktemp(flavour))
        cell = f"channel_{flavour}"
        found[flavour] = (channel, cell, netlist.render_channel(channel, cell))
    return found


def floorplan_names(groups):
    names = []
    for group in groups:
        for key in ("rows", "pattern"):
            for row in group.get(key, []):
                names += [name for name in row.split() if not re.fullmatch(r"d\d*", name, re.IGNORECASE)]
        names += group.get("caps", [])
    return names


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_places_every_device_once(channels, flavour):
    from sanfrontsizer.layout.floorplans import channel_floorplan, channel_groups
    channel, cell, text = channels[flavour]
    circuit = read_netlist(text, cell)
    names = floorplan_names(channel_groups(circuit.devices))
    assert sorted(names) == sorted(circuit.devices)
    check_floorplan(channel_floorplan(channel, cell), circuit)


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_pair_is_common_centroid(channels, flavour):
    from sanfrontsizer.layout.floorplans import channel_groups
    _, cell, text = channels[flavour]
    pair = next(group for group in channel_groups(read_netlist(text, cell).devices) if group["name"] == "pair")
    assert pair["pattern"] == ["D2 xcomp/xma1 xcomp/xmb1 xcomp/xmb2 xcomp/xma2 D2", "D2 xcomp/xmb3 xcomp/xma3 xcomp/xma4 xcomp/xmb4 D2"]
    for side in ("xma", "xmb"):
        places = [(row, column) for row, line in enumerate(pair["pattern"]) for column, name in enumerate(line.split()) if side in name]
        assert sum(column for _, column in places) / len(places) == 2.5
        assert sum(row for row, _ in places) / len(places) == 0.5


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_digital_outside_rings(channels, flavour):
    from sanfrontsizer.layout.floorplans import channel_groups
    _, cell, text = channels[flavour]
    circuit = read_netlist(text, cell)
    for group in channel_groups(circuit.devices):
        # the anode's switches keep a ring of their own, the long hold switch among them
        if group["name"] == "input_switches":
            assert group["kind"] == "nmos"
            continue
        for row in group.get("rows", []) + group.get("pattern", []):
            for name in row.split():
                device = circuit.devices.get(name)
                if device and device.kind in ("nmos", "pmos"):
                    assert (device.l <= 0.15) == (group["kind"] == "digital"), name


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_within_height(channels, flavour, tmp_path):
    from sanfrontsizer.layout.floorplans import channel_floorplan
    channel, cell, text = channels[flavour]
    drawing, _ = plan_layout(text, channel_floorplan(channel, cell), tmp_path)
    assert drawing.height_um <= rules.MAX_HEIGHT_UM
    # the quiet servos' 1.8 pF caps and 8 um mirrors took the large strip from 471.6 to 486.6 um
    assert drawing.width_um < 490
    assert {ring.group for ring in drawing.rings} == {"servo_n", "servo_p", "input_n", "input_switches", "blank", "tot", "lsb_n", "lsb_p", "msb_n",
                                                      "msb_p", "bias_n", "bias_p", "load", "pair", "gain"}
    ports = [(name, layer) for name, layer, _, _ in drawing.labels]
    assert [name for name, _ in ports] == read_netlist(text, cell).ports
    layers = dict(ports)
    assert layers.pop("anode") == layers.pop("out") == "metal4"
    assert layers.pop("vdd") == layers.pop("vss") == "metal1"
    boxes = {name: box for name, _, box, _ in drawing.labels}
    assert boxes["anode"].x0 == 0 and boxes["vss"].y0 < boxes["anode"].y0 < boxes["anode"].y1 < boxes["vss"].y1
    assert set(layers.values()) == {"metal3"}
    assert {"tot0", "tot4", "thr0", "thr5", "en", "en_tot", "vbl", "ibias"} <= set(layers)


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_tot_mirror_pattern(channels, flavour):
    from sanfrontsizer.layout.floorplans import channel_groups
    _, cell, text = channels[flavour]
    devices = read_netlist(text, cell).devices
    tot = next(group for group in channel_groups(devices) if group["name"] == "tot")
    rows = [line.split() for line in tot["pattern"]]
    mirror = sorted(name for name in devices if re.fullmatch(r"xtot/x[riu]\d+", name))
    assert sorted(name for row in rows for name in row if name in devices) == mirror
    reference = {"xtot/xr1", "xtot/xr2"}
    for row in rows:
        assert re.fullmatch(r"D\d+", row[0]) and re.fullmatch(r"D\d+", row[-1])
        for column, name in enumerate(row):
            if name in reference:
                assert row[column - 1] in devices and row[column + 1] in devices
                assert row[column - 1] not in reference and row[column + 1] not in reference
    first, second = ((number, row.index(name)) for number, row in enumerate(rows) for name in row if name in reference)
    assert first[0] != second[0] and first[1] + second[1] == len(rows[0]) - 1


def test_channel_takes_a_new_device(channels):
    from sanfrontsizer.layout.floorplans import channel_groups
    _, cell, text = channels["small"]
    text = text.replace("XOE o2 en_b vss vss", "XNEW pa pb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1\nXOE o2 en_b vss vss")
    groups = channel_groups(read_netlist(text, cell).devices)
    load = next(group for group in groups if group["name"] == "load")
    assert "xcomp/xnew" in " ".join(load["rows"])


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_net_classes(channels, flavour):
    from sanfrontsizer.layout.floorplans import net_classes
    _, cell, text = channels[flavour]
    classes = net_classes(read_netlist(text, cell))
    switching = ["out", "steer", "blank", "xinput/sink", "xinput/dump", "xinput/hold", "xinput/restore", "xinput/restore_b",
                 "xinput/steer_b", "xinput/xhold/m", "xlogic/q", "xlogic/xblank/n", "xcomp/o1", "xcomp/qb", "xcomp/n1", "xcomp/n2"]
    static = ["en", "en_b", "en_tot", "en_tot_b", "tot0", "tot4", "thr0", "thr5", "xthr/pe0", "xthr/thr0_b", "xtot/d4"]
    quiet = ["md", "xinput/dn", "pservo", "ptail", "ptot", "ntot", "ibias", "vbl", "xbias/b1", "xinput/fs", "xinput/gate", "xinput/rgate", "xinput/vrep",
             "xinput/xservo/y", "anode", "vth", "xcomp/pa", "xcomp/pb", "xcomp/tail"]
    assert {net: classes[net] for net in switching + static + quiet} == {
        **{net: "switching" for net in switching}, **{net: "static" for net in static}, **{net: "quiet" for net in quiet}}
    assert "vss" not in classes and "vdd" not in classes


def planned(channel, cell, text, folder):
    from sanfrontsizer.layout.devices import probe
    from sanfrontsizer.layout.floorplans import channel_floorplan
    from sanfrontsizer.layout.writer import _variants
    floorplan = channel_floorplan(channel, cell)
    circuit = read_netlist(text, cell)
    planner = Planner(circuit, floorplan, probe(_variants(circuit, floorplan), folder))
    planner.draw()
    return planner


@pytest.fixture(scope="module")
def planners(channels, tmp_path_factory):
    return {flavour: planned(*channels[flavour], tmp_path_factory.mktemp(flavour)) for flavour in channels}


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_bus_bands(planners, flavour):
    planner = planners[flavour]
    shield = planner.lane_y["vss"]
    for net, y in planner.lane_y.items():
        kind = planner.plan.net_class(net)
        assert net == "vss" or (y > shield if kind == "switching" else y < shield if kind == "quiet" else y != shield), net
    x0, x1 = planner.lane_spans["vss"]
    assert all(x0 <= low and high <= x1 for low, high in planner.lane_spans.values())
    ties = [stack for stack in planner.stacks if "vss" in stack.spine_x and not stack.risers]
    assert len(ties) >= 3
    assert "md" not in planner.lane_y and planner.hops["md"] == 2


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_follower_spine_apart_from_drivers(planners, flavour):
    planner = planners[flavour]
    steering = next(stack for stack in planner.stacks if any(entry.group.name == "input_switches" for entry in stack.entries))
    spines = sorted(steering.spine_x, key=steering.spine_x.get)
    place = spines.index("xinput/fs")
    assert all(planner.plan.net_class(net) != "switching" for net in spines[max(place - 1, 0):place + 2])


def test_channel_cascode_on_md_stays_off_the_bus(channels, tmp_path, monkeypatch):
    from sanfrontsizer.layout import floorplans
    channel, cell, text = channels["small"]
    text = text.replace("XSA anode sink md ", "XSA anode sink mdi ").replace("XSB vdd dump md ", "XSB vdd dump mdi ")
    text = text.replace("XCIN anode vss", "XCAS mdi nbias md vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=2\nXCIN anode vss")
    groups = {group["name"]: " ".join(group.get("rows", [])).split() for group in floorplans.channel_groups(read_netlist(text, cell).devices)}
    assert "xinput/xcas" in groups["bias_n"]
    monkeypatch.setattr(floorplans.netlist, "render_channel", lambda *_: text)
    planner = planned(channel, cell, text, tmp_path)
    assert "md" not in planner.lane_y and "xinput/mdi" not in planner.lane_y
    assert to_um(planner.height) <= rules.MAX_HEIGHT_UM


def test_channel_device_without_a_group(channels):
    from sanfrontsizer.layout.floorplans import channel_parts
    _, cell, text = channels["small"]
    text = text.replace("XW0 md tot0 d0 vss", "XPNEW md tot0 d0 vss sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1\nXW0 md tot0 d0 vss")
    with pytest.raises(LayoutError, match="no pmos group in the tot block for xtot/xpnew"):
        channel_parts(read_netlist(text, cell).devices)


def test_channel_pair_needs_four_units():
    from sanfrontsizer.layout.floorplans import pair_pattern
    pair_pattern(["a1", "a2", "a3", "a4"], ["b1", "b2", "b3", "b4"])
    with pytest.raises(LayoutError, match="multiple of four units a side, found 3 and 3"):
        pair_pattern(["a1", "a2", "a3"], ["b1", "b2", "b3"])
    with pytest.raises(LayoutError, match="found 4 and 3"):
        pair_pattern(["a1", "a2", "a3", "a4"], ["b1", "b2", "b3"])


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_caps_go_where_they_widen_least(order):
    from sanfrontsizer.layout.floorplans import Part, place_caps
    text = (".subckt caps a b vss\nXA a a vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=8\n"
            "XB b b vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24\nXC a vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20\n.ends\n")
    devices = read_netlist(text).devices
    parts = {"narrow": Part("narrow", "nmos", "narrow", [("xa",)], rows=[["xa"]]),
             "wide": Part("wide", "nmos", "wide", [("xb",)], rows=[["xb"]])}
    place_caps(devices, {name: [parts[name]] for name in order}, ["xc"])
    assert (parts["wide"].caps, parts["narrow"].caps) == (["xc"], [])


def test_channel_column_past_its_height(channels, monkeypatch):
    from sanfrontsizer.layout import floorplans
    _, cell, text = channels["small"]
    devices = read_netlist(text, cell).devices
    parts, _ = floorplans.channel_parts(devices)
    servo = [part for part in parts if part.column == "servo"]
    floorplans.fit_column(devices, servo)
    height = floorplans.column_height(devices, servo)
    monkeypatch.setattr(floorplans, "COLUMN_HEIGHT", height)
    floorplans.fit_column(devices, servo)
    monkeypatch.setattr(floorplans, "COLUMN_HEIGHT", 10.0)
    with pytest.raises(LayoutError, match=r"column servo \(servo_n, servo_p\) does not fit 10 um high"):
        floorplans.fit_column(devices, servo)


def test_cap_too_tall_for_every_column(monkeypatch):
    from sanfrontsizer.layout import floorplans
    text = (".subckt caps a vss\nXA a a vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=8\n"
            "XC a vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20\n.ends\n")
    devices = read_netlist(text).devices
    part = floorplans.Part("a", "nmos", "a", [("xa",)], rows=[["xa"]])
    monkeypatch.setattr(floorplans, "COLUMN_HEIGHT", 20.0)
    with pytest.raises(LayoutError, match="the capacitor xc fits under no column"):
        floorplans.place_caps(devices, {"a": [part]}, ["xc"])
    digital = floorplans.Part("l", "digital", "l", [("xa",)], rows=[["xa"]])
    monkeypatch.setattr(floorplans, "COLUMN_HEIGHT", 40.0)
    with pytest.raises(LayoutError, match="fits under no column"):
        floorplans.place_caps(devices, {"l": [digital]}, ["xc"])
    floorplans.place_caps(devices, {"a": [part], "l": [digital]}, ["xc"])
    assert (part.caps, digital.caps) == (["xc"], [])


def test_channel_top_gates_join_their_nets(channels):
    from sanfrontsizer.layout.floorplans import channel_groups
    _, cell, text = channels["small"]
    groups = {group["name"]: " ".join(group.get("rows", [])).split() for group in channel_groups(read_netlist(text, cell).devices)}
    assert {"xie1", "xie2", "xbias/xse", "xbias/xsp"} <= set(groups["bias_switches"])
    assert {"xit1", "xit2", "xlogic/xsteer/xn1"} <= set(groups["logic"])
    swapped = text.replace("XIE1 en_b en vdd vdd", "XIE1 en_tot_b en_tot vdd vdd").replace("XIT1 en_tot_b en_tot vdd vdd", "XIT1 en_b en vdd vdd")
    groups = {group["name"]: " ".join(group.get("rows", [])).split() for group in channel_groups(read_netlist(swapped, cell).devices)}
    assert "xit1" in groups["bias_switches"] and "xie1" in groups["logic"]


MIRROR = """.subckt mirror ref vss {outputs}
XR1 ref ref vss vss sky130_fd_pr__nfet_01v8_lvt W={halves[0]} L=4 nf={halves[0]}
XR2 ref ref vss vss sky130_fd_pr__nfet_01v8_lvt W={halves[1]} L=4 nf={halves[1]}
{lines}
.ends
"""


def mirror_devices(fingers, halves=(4, 4)):
    lines = "\n".join(f"XU{bit} d{bit} ref vss vss sky130_fd_pr__nfet_01v8_lvt W={count} L=4 nf={count}"
                      for bit, count in enumerate(fingers))
    outputs = " ".join(f"d{bit}" for bit in range(len(fingers)))
    return read_netlist(MIRROR.format(outputs=outputs, halves=halves, lines=lines)).devices


@pytest.mark.parametrize("fingers", [(1, 2, 4, 8, 16, 3), (16, 8, 4, 3, 2, 1)])
def test_mirror_centre_takes_the_largest(fingers):
    from sanfrontsizer.layout.floorplans import mirror_pattern
    devices = mirror_devices(fingers)
    outputs = [f"xu{bit}" for bit in range(len(fingers))]
    rows = mirror_pattern(devices, ["xr1", "xr2"], outputs)
    centre = {row[len(row) // 2] for row in rows}
    assert {devices[name].nf for name in centre} == {16, 8}
    assert mirror_pattern(devices, ["xr1", "xr2"], outputs[::-1]) == rows


def test_mirror_limits():
    from sanfrontsizer.layout.floorplans import mirror_pattern
    devices = mirror_devices((1, 2, 4, 8, 16, 3))
    outputs = [f"xu{bit}" for bit in range(6)]
    assert len(mirror_pattern(devices, ["xr1", "xr2"], outputs)) == 2
    with pytest.raises(LayoutError, match="two reference halves and six outputs, found 2 and 5"):
        mirror_pattern(devices, ["xr1", "xr2"], outputs[:5])
    with pytest.raises(LayoutError, match="found 1 and 6"):
        mirror_pattern(devices, ["xr1"], outputs)
    uneven = mirror_devices((1, 2, 4, 8, 16, 3), halves=(4, 5))
    with pytest.raises(LayoutError, match="reference halves differ, 4 and 5 fingers"):
        mirror_pattern(uneven, ["xr1", "xr2"], outputs)


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_cap_goes_beside_its_net_when_widths_tie(order):
    from sanfrontsizer.layout.floorplans import Part, place_caps
    text = (".subckt caps a b vss\nXA a a vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24\n"
            "XB b b vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24\nXC b vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20\n.ends\n")
    devices = read_netlist(text).devices

    def placed(hosts=None):
        parts = {"far": Part("far", "nmos", "far", [("xa",)], rows=[["xa"]]),
                 "near": Part("near", "nmos", "near", [("xb",)], rows=[["xb"]])}
        place_caps(devices, {name: [parts[name]] for name in order}, ["xc"], hosts)
        return parts["near"].caps, parts["far"].caps

    assert placed() == (["xc"], [])
    assert placed(hosts=["far"]) == ([], ["xc"])


@pytest.mark.parametrize("rows", [[["xu0", "xu4"], ["xu4", "xu0"]], [["xu4", "xu0"], ["xu0", "xu4"]]])
def test_rough_pattern_width_takes_the_widest_of_each_column(rows):
    from sanfrontsizer.layout.floorplans import pattern_width, row_width
    devices = mirror_devices((1, 2, 4, 8, 16, 3))
    assert pattern_width(devices, rows) == pytest.approx(row_width(devices, ["xu4", "xu4"]))
    assert pattern_width(devices, []) == 0.0


def test_rough_spines_of_a_column():
    from sanfrontsizer.layout.floorplans import Part, shared_nets
    text = (".subckt two g vss\nXA x1/n g vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n"
            "XB x1/n g vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n")
    devices = read_netlist(text).devices
    assert shared_nets(devices, [Part("a", "nmos", "a", rows=[["xa", "xb"]])]) == {"g", "vss"}
    assert shared_nets(devices, [Part("a", "nmos", "a", rows=[["xa"], ["xb"]])]) == {"g", "vss", "x1/n"}
    assert shared_nets(devices, [Part("a", "nmos", "a", rows=[["xa"]])]) == {"g", "vss", "x1/n"}


def test_rough_tracks_share_only_local_nets():
    from sanfrontsizer.layout.floorplans import tracks
    apart = {"a": [0.0, 1.0], "b": [5.0, 6.0]}
    assert tracks(apart, set()) == 1
    assert tracks(apart, {"a"}) == 1
    assert tracks(apart, {"b"}) == 2
    assert tracks({"a": [0.0, 5.1], "b": [6.0, 7.0]}, set()) == 1
    assert tracks({"a": [0.0, 5.3], "b": [6.0, 7.0]}, set()) == 2
    assert tracks({}, set()) == 0


@pytest.mark.parametrize("flip", [False, True])
def test_spines_face_their_lanes(flip):
    from sanfrontsizer.layout.plan import ColumnPlan
    planner = object.__new__(Planner)
    planner.rails = {"vdd", "vss"}
    planner.ports = []
    planner.shielded = []
    planner.plan = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["X1"]}]})
    left, right = ("a_left", "z_right") if flip else ("z_left", "a_right")
    group = planner.plan.groups[0]
    nets = [{left: 2}, {left: 1, right: 2, "vss": 2}, {right: 1}]
    stacks = [ColumnPlan(entries=[GroupPlan(group=group, rows=[], caps=[], nets=found)]) for found in nets]
    planner.assign_spines(stacks)
    assert stacks[1].spines == [left, "vss", right]


# shielded nets

@pytest.fixture(scope="module")
def shielded_toy(tmp_path_factory):
    drawing, _ = plan_layout(TOY, toy_plan(shielded=["anode"]), tmp_path_factory.mktemp("shielded"))
    return drawing


def test_shielded_port_runs_in_the_corridor(shielded_toy):
    labels = {name: (layer, box) for name, layer, box, _ in shielded_toy.labels}
    layer, box = labels["anode"]
    rail = labels["vss"][1]
    assert layer == "metal4" and box.x0 == 0 and rail.y0 < box.y0 < box.y1 < rail.y1
    metal4 = [rect for layer, rect in shielded_toy.top.paint if layer == "metal4"]
    corridor = next(rect for rect in metal4 if rect.x0 == 0 and rect.y0 == box.y0)
    risers = [rect for rect in metal4 if rect.y0 == corridor.y0 and rect.y1 > rail.y1]
    assert len(risers) == 1 and risers[0].x1 == corridor.x1


def test_guard_breaks_at_each_descent(shielded_toy):
    rail = next(box for name, _, box, _ in shielded_toy.labels if name == "vss")
    metal4 = [rect for layer, rect in shielded_toy.top.paint if layer == "metal4"]
    guard = [rect for rect in metal4 if rect.y0 == rail.y1 + rules.METAL4_SPACE]
    risers = [rect for rect in metal4 if rect.y0 < rail.y1 < rect.y1]
    assert guard and risers
    for piece in guard:
        for riser in risers:
            assert piece.x1 + rules.METAL4_SPACE <= riser.x0 or riser.x1 + rules.METAL4_SPACE <= piece.x0


@pytest.mark.parametrize("shielded, message", [
    (["anode", "ota"], "anode would descend across the corridor track of ota"),
    (["ota", "anode"], "ota would descend across the corridor track of anode"),
])
def test_descent_across_a_later_track_refused(tmp_path, shielded, message):
    with pytest.raises(LayoutError, match=message):
        plan_layout(TOY, toy_plan(shielded=shielded), tmp_path)


def test_shielded_bottom_plate_refused(tmp_path):
    with pytest.raises(LayoutError, match="xc1: a bottom plate on the shielded net ota is not drawn"):
        plan_layout(TOY.replace("XC1 ota vss", "XC1 vss ota"), toy_plan(shielded=["ota"]), tmp_path)


@pytest.mark.parametrize("shielded, message", [(["nowhere"], "shielded net nowhere is not in layout_toy"),
                                               (["vss"], "must differ"), (["anode", "anode"], "must differ")])
def test_garbled_shielded_nets(shielded, message):
    with pytest.raises(LayoutError, match=message):
        Planner(read_netlist(TOY), load_floorplan(toy_plan(shielded=shielded)), {})


@pytest.mark.parametrize("band_above", [False, True])
def test_shielded_lanes_lie_next_to_the_band(band_above):
    from sanfrontsizer.layout.plan import Channel
    planner = object.__new__(Planner)
    planner.shielded, planner.rails = ["anode"], {"vdd", "vss"}
    planner.plan = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["X1"]}]})
    channel = Channel(nets=[], spans={"anode": (0, 100), "md": (0, 300), "vss": (0, 300), "fs": (50, 60)})
    planner.assign_lanes(channel, band_above, 10)
    order = sorted(channel.lanes, key=channel.lanes.get, reverse=band_above)
    assert order[:2] == ["anode", "vss"] and channel.count == 5
    assert channel.shield == (10 - rules.TRACK_END, 100)
    assert channel.shield_lane == (3 if band_above else 1)
    quiet = Channel(nets=[], spans={"anode": (0, 100), "vdd": (0, 300)})
    planner.assign_lanes(quiet, band_above, 10)
    assert quiet.shield is None and quiet.count == 2
    under = Channel(nets=[], spans={"thr5": (0, 100)})
    planner.assign_lanes(under, band_above, 10, under=(5, 50))
    assert (under.shield, under.shield_lane, under.count) == ((5, 50), 1, 2)


def fake_unit(name, nets, x=0):
    from types import SimpleNamespace
    cell = SimpleNamespace(variant=SimpleNamespace(is_res=False, li_only=False))
    return Unit(name=name, cell=cell, nets=list(nets), x=x, drains=[Rect(100 * number, 0, 100 * number + 34, 200) for number in range(len(nets))])


def test_switch_turned_to_share_a_stripe():
    planner = object.__new__(Planner)
    planner.shielded, planner.rails = ["anode"], {"vdd", "vss"}
    units = planner.orient([fake_unit("xsa", ["md", "anode"]), fake_unit("xsb", ["vdd", "md"], x=300)])
    assert [unit.nets for unit in units] == [["anode", "md"], ["md", "vdd"]]
    entry = GroupPlan(group=None, rows=[], caps=[], nets={}, spine_x={"md": -500})
    pairs, bare = planner.bridges(Row(units=units, kind="nmos"), entry)
    assert [[(unit.name, number) for unit, number in pair] for pair in pairs] == [[("xsa", 1), ("xsb", 0)]]
    assert bare == {(id(units[0]), 1)}


def test_bridge_keeps_the_stub_away_from_the_shielded_net():
    planner = object.__new__(Planner)
    planner.shielded, planner.rails = ["anode"], {"vdd", "vss"}
    units = [fake_unit("xsb", ["vdd", "md"]), fake_unit("xsa", ["md", "anode"], x=300)]
    entry = GroupPlan(group=None, rows=[], caps=[], nets={}, spine_x={"md": -500})
    assert planner.bridges(Row(units=units, kind="nmos"), entry)[1] == {(id(units[1]), 0)}
    local = [fake_unit("xpb", ["vth", "pe"]), fake_unit("xpa", ["pe", "pd"], x=300)]
    assert planner.bridges(Row(units=local, kind="pmos"), entry)[1] == {(id(local[0]), 1), (id(local[1]), 0)}


def test_shielded_switch_drawn_finger_by_finger():
    from sanfrontsizer.layout.plan import mos_variant
    text = ".subckt sw anode g fs vss\nXS anode g fs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4\n.ends\n"
    device = read_netlist(text).devices["xs"]
    assert mos_variant(device) == devices.Variant("sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.15, 4)
    apart = mos_variant(device, ["anode"])
    assert (apart.nf, apart.li_only) == (1, True) and "viasrc 0 viadrn 0" in apart.parameters()
    assert "viasrc" not in mos_variant(device, ["vth"]).parameters()


def test_rings_off_their_rails_join_the_spines(tmp_path):
    groups = {group["name"]: group for group in json.loads(json.dumps(TOY_PLAN["groups"]))}
    groups["bias"]["column"] = groups["load"]["column"] = "stack"
    order = [groups[name] for name in ("bias", "load", "pair", "logic")]
    drawing, _ = plan_layout(TOY, toy_plan(groups=order), tmp_path)
    vias = {(rect.cx, rect.cy) for layer, rect in drawing.top.paint if layer == "via1"}
    corners = {ring.group: ring.box for ring in drawing.rings}
    half = rules.RING_WIDTH // 2
    assert (corners["bias"].x0 + half, corners["bias"].y1 - half) in vias
    assert (corners["load"].x0 + half, corners["load"].y0 + half) in vias


def test_geometry_helpers():
    from sanfrontsizer.layout.plan import clusters, subtract
    hole = Rect(40, 40, 60, 60)
    pieces = subtract(Rect(0, 0, 100, 100), [hole])
    assert sum(piece.width * piece.height for piece in pieces) == 100 * 100 - 20 * 20
    assert not any(piece.overlaps(hole) for piece in pieces)
    assert subtract(Rect(0, 0, 10, 10), [Rect(20, 20, 30, 30)]) == [Rect(0, 0, 10, 10)]
    assert clusters([300, 99, 0], 100) == [(0, 99), (300, 300)]
    assert clusters([0, 100, 300], 100) == [(0, 0), (100, 100), (300, 300)]


def test_rough_dummy_copies_its_neighbour():
    from sanfrontsizer.layout import floorplans
    mirror = mirror_devices((1, 2, 4, 8, 16, 3))
    device = mirror["xu4"]
    width, height = floorplans.unit_size(mirror, "D2", ["xu4", "D2"])
    assert width == pytest.approx(2 * (device.l + floorplans.FINGER_SPACE) + floorplans.UNIT_EDGE)
    assert height == pytest.approx(device.w / device.nf + floorplans.BAND_EDGE)
    assert floorplans.unit_size(mirror, "D2", ["D2"]) == floorplans.unit_size(mirror, "D2")


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_cap_keeps_to_its_own_hosts(order):
    from sanfrontsizer.layout.floorplans import Part, place_caps
    text = (".subckt caps a b vss\nXA a a vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24\n"
            "XB b b vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24\nXC b vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20\n.ends\n")
    parts = {"far": Part("far", "nmos", "far", [("xa",)], rows=[["xa"]]), "near": Part("near", "nmos", "near", [("xb",)], rows=[["xb"]])}
    place_caps(read_netlist(text).devices, {name: [parts[name]] for name in order}, ["xc"], None, {"xc": ("far",)})
    assert (parts["far"].caps, parts["near"].caps) == (["xc"], [])


DRIVERS = ("xsteer_b", "xsink", "xdump", "xhold", "xrestore_b", "xrestore")


@pytest.mark.parametrize("flavour", ["small", "large"])
def test_channel_drivers_stand_above_their_switches(channels, flavour):
    from sanfrontsizer.layout.floorplans import channel_groups
    _, cell, text = channels[flavour]
    devices = read_netlist(text, cell).devices
    groups = channel_groups(devices)
    names = {group["name"]: " ".join(group.get("rows", [])).split() for group in groups}
    assert sorted(names["input_switches"]) == sorted(f"xinput/{name}" for name in ("xst", "xsh", "xsr", "xsa", "xsb"))
    drivers = sorted(name for name in devices if name.split("/")[:2] in [["xinput", gate] for gate in DRIVERS])
    assert len(drivers) == 18 and sorted(names["input_drivers"]) == drivers
    columns = [group["column"] for group in groups]
    order = list(dict.fromkeys(columns))
    steering = next(group for group in groups if group["name"] == "input_switches")["column"]
    assert [group["name"] for group in groups if group["column"] == steering] == ["input_switches", "input_drivers"]
    assert order[order.index(steering) + 1] == next(group for group in groups if group["name"] == "tot")["column"]
    assert next(group for group in groups if group["name"] == "input_n")["caps"] == ["xinput/xcin"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_caps_with_one_host_go_first(order):
    from sanfrontsizer.layout.floorplans import Part, place_caps
    text = (".subckt caps a b vss\nXA a a vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24\n"
            "XB b b vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24\nXC1 a vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20\n"
            "XC2 a vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22\n.ends\n")
    parts = {"a": Part("a", "nmos", "a", [("xa",)], rows=[["xa"]]), "b": Part("b", "nmos", "b", [("xb",)], rows=[["xb"]])}
    place_caps(read_netlist(text).devices, {name: [parts[name]] for name in order}, ["xc2", "xc1"], ("a", "b"), {"xc1": ("a",)})
    assert (parts["a"].caps, parts["b"].caps) == (["xc1"], ["xc2"])


@pytest.mark.parametrize("holder", ["load", "bias"])
def test_lone_ring_keeps_its_own_height_under_a_taller_cap(tmp_path, holder):
    groups = json.loads(json.dumps(TOY_PLAN["groups"]))
    for group in groups:
        group.pop("caps", None)
        if group["name"] == holder:
            group["caps"] = ["XC1"]
    drawing, cells = plan_layout(TOY, toy_plan(groups=groups), tmp_path)
    bounds = {made.name: made.bbox for made in cells.values()}
    cap = next(bounds[cell].moved(x, y) for cell, x, y, name in drawing.top.instances if name == "xc1")
    ring = next(ring.box for ring in drawing.rings if ring.group == holder)
    margin = rules.RING_WIDTH + rules.RING_CLEAR
    assert ring.height < cap.height and ring.x0 + margin == cap.x0
    if holder == "load":
        assert cap.y0 == ring.y0 + margin
    else:
        assert cap.y1 == ring.y1 - margin


@pytest.mark.parametrize("shielded, spines", [(["vth"], ["a_left", "z_right", "vdd", "vss"]), ([], ["a_left", "vdd", "vss", "z_right"])])
def test_vss_spine_next_to_a_shielded_cap(shielded, spines):
    from sanfrontsizer.layout.plan import ColumnPlan
    planner = object.__new__(Planner)
    planner.rails = {"vdd", "vss"}
    planner.ports = []
    planner.shielded = shielded
    planner.plan = load_floorplan({"groups": [{"name": "a", "kind": "nmos", "rows": ["X1"]}]})
    group = planner.plan.groups[0]
    cap = Unit(name="xc", cell=None, nets=["vth", "vss"])
    nets = [{"a_left": 2}, {"a_left": 1, "z_right": 2, "vss": 2, "vdd": 2}, {"z_right": 1}]
    stacks = [ColumnPlan(entries=[GroupPlan(group=group, rows=[], caps=[cap] if number == 1 else [], nets=found)])
              for number, found in enumerate(nets)]
    planner.assign_spines(stacks)
    assert stacks[1].spines == spines
