import pytest

from sanfrontsizer import spice


def test_whole_numbers_are_read():
    text = "supply_ua = 2.5e+02\n  hysteresis_mv =  -1.25 \nedges = 3\n"
    assert spice.values(text, ["supply_ua", "hysteresis_mv", "edges"]) == {"supply_ua": 250.0, "hysteresis_mv": -1.25, "edges": 3.0}


@pytest.mark.parametrize("token", ["1.5x", "1.5e", "1.5e+", "0x10", "", "1.5,2"])
def test_garbled_figure_is_refused(token):
    with pytest.raises(spice.SimulationError, match="supply_ua = .* is not a finite number"):
        spice.values(f"supply_ua = {token}\n", ["supply_ua"])


@pytest.mark.parametrize("token", ["nan", "-nan", "NaN", "inf", "-inf", "1e999"])
def test_non_finite_figure_is_refused(token):
    with pytest.raises(spice.SimulationError, match="supply_ua"):
        spice.values(f"supply_ua = {token}\n", ["supply_ua"])


@pytest.mark.parametrize("first, second", [("1.0", "nan"), ("nan", "1.0"), ("1.0", "2.0"), ("2.0", "1.0")])
def test_repeated_figure_with_another_value_is_refused(first, second):
    with pytest.raises(spice.SimulationError, match="supply_ua"):
        spice.values(f"supply_ua = {first}\nsupply_ua = {second}\n", ["supply_ua"])


def test_repeated_figure_with_the_same_value_is_read():
    assert spice.values("supply_ua = 1.0\nSUPPLY_UA = 1.000e+00\n", ["supply_ua"]) == {"supply_ua": 1.0}


def test_missing_figure_is_refused():
    with pytest.raises(spice.SimulationError, match="missing from the output: hysteresis_mv"):
        spice.values("supply_ua = 1.0\n", ["supply_ua", "hysteresis_mv"])


def test_unrequested_names_are_lenient_but_never_misread():
    text = "width = 1.5x\nheight = 1.5e\nnoise = nan\nstep = 1.0\nstep = 2.0\ngain = 4\nsupply_ua = 1.0\n"
    assert spice.values(text, ["supply_ua"]) == {"gain": 4.0, "supply_ua": 1.0}
    assert spice.values(text) == {"gain": 4.0, "supply_ua": 1.0}


def test_value_on_the_next_line_is_not_taken():
    with pytest.raises(spice.SimulationError, match="supply_ua = '' is not a finite number"):
        spice.values("supply_ua =\n2.5\n", ["supply_ua"])


def test_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run("title\n.end\n", tmp_path / "run")
