import copy

import pytest
import yaml

from sanfrontsizer import cli, flavour


@pytest.fixture()
def data(root):
    return yaml.safe_load((root / "flavours" / "small.yaml").read_text())


def test_both_flavours_load(root):
    small = flavour.load(root / "flavours" / "small.yaml")
    large = flavour.load(root / "flavours" / "large.yaml")
    assert (small.microcells, large.microcells) == (68, 17)
    assert small.cd * 1e15 == pytest.approx(47.6)
    assert large.cd * 1e15 == pytest.approx(261.344)
    assert large.fired[-1] == 17


@pytest.mark.parametrize("section, key", [("sipm", "cd_ff"), ("line", "layer"), ("tot", "fired"), ("avalanche", "latch_ua")])
def test_missing_key_is_named(data, section, key):
    del data[section][key]
    with pytest.raises(flavour.FlavourError, match=f"{section}.{key}: missing"):
        flavour.parse(data)


def test_missing_section_is_named(data):
    del data["anode"]
    with pytest.raises(flavour.FlavourError, match="anode: missing section"):
        flavour.parse(data)


@pytest.mark.parametrize("value", [-47.6, 0, "47.6f", None, True, float("nan")])
def test_bad_capacitance_is_named(data, value):
    data["sipm"]["cd_ff"] = value
    with pytest.raises(flavour.FlavourError, match="sipm.cd_ff"):
        flavour.parse(data)


def test_unknown_layer_and_device(data):
    bad = copy.deepcopy(data)
    bad["line"]["layer"] = "met6"
    with pytest.raises(flavour.FlavourError, match="line.layer"):
        flavour.parse(bad)
    data["anode"]["c_in_device"] = "nokit_cap"
    with pytest.raises(flavour.FlavourError, match="anode.c_in_device"):
        flavour.parse(data)


def test_unknown_key_is_refused(data):
    data["sipm"]["rq_ohm"] = 400e3
    with pytest.raises(flavour.FlavourError, match="sipm.rq_ohm: unknown key"):
        flavour.parse(data)


def test_fired_count_just_above_microcells(root):
    data = yaml.safe_load((root / "flavours" / "large.yaml").read_text())
    data["tot"]["fired"] = [1, 2, 17]
    assert flavour.parse(data).fired == (1, 2, 17)
    data["tot"]["fired"] = [1, 2, 18]
    with pytest.raises(flavour.FlavourError, match=r"tot.fired\[2\].*18 is above the 17 microcells"):
        flavour.parse(data)
    large = flavour.parse(yaml.safe_load((root / "flavours" / "large.yaml").read_text()))
    with pytest.raises(flavour.FlavourError, match="above the 17"):
        large.check_fired(18)


def test_fired_counts_must_rise(data):
    data["tot"]["fired"] = [1, 3, 2]
    with pytest.raises(flavour.FlavourError, match="must rise"):
        flavour.parse(data)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("name: small\nsipm: [unclosed\n")
    with pytest.raises(flavour.FlavourError, match="not valid YAML"):
        flavour.load(path)


def test_cli_stops_on_bad_flavour_and_writes_nothing(tmp_path, data, monkeypatch, capsys):
    data["sipm"]["cq_ff"] = -20
    path = tmp_path / "bad.yaml"
    path.write_text(yaml.safe_dump(data))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", str(path), "--no-layout"]) == 2
    assert "sipm.cq_ff" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_missing_file(tmp_path):
    with pytest.raises(flavour.FlavourError, match="no such flavour file"):
        flavour.load(tmp_path / "none.yaml")
