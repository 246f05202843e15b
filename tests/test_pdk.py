import pytest

from sanfrontsizer import pdk, spice

CIRCUIT = """
XN d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
XP e g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1
XC d 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Vdd vdd 0 1.2
Vd d 0 0.6
Ve e 0 0.6
Vg g 0 0.55
.control
op
let idn = -i(Vd)
let idp = i(Ve)
print idn idp
.endc
"""


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_header_loads_the_same_models_as_lib(corner, tmp_path):
    library = pdk.combined_library()
    with_lib = f"lib\n.lib {library} {corner}\n{CIRCUIT}\n.end\n"
    with_header = spice.deck(CIRCUIT, corner, 27, "header")
    slow = spice.values(spice.run(with_lib, tmp_path / "lib", name="lib")[0], ["idn", "idp"])
    fast = spice.values(spice.run(with_header, tmp_path / "header", name="header")[0], ["idn", "idp"])
    for name in ("idn", "idp"):
        assert fast[name] == pytest.approx(slow[name], rel=1e-9, abs=0)
        assert abs(fast[name]) > 1e-7


def test_unknown_corner_and_kit(monkeypatch):
    with pytest.raises(pdk.PdkError, match="unknown process corner"):
        pdk.model_header("xx")
    with pytest.raises(pdk.PdkError, match="both typical"):
        pdk.model_header("tt", res="high", cap="typical")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pdk.PdkError, match="no kit"):
        pdk.model_header("tt")


def test_corner_rescap_is_swapped():
    header = pdk.model_header("ss", res="high", cap="high")
    assert "res_high__cap_high.spice" in header
    assert "res_typical" not in header


def test_values_refuse_missing_figures():
    assert spice.values("supply_ua = 2.5e+02\n") == {"supply_ua": 250.0}
    with pytest.raises(spice.SimulationError, match="supply_ua"):
        spice.values("nothing here\n", ["supply_ua"])


def test_ngspice_error_is_raised(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken\nXQ a b nokit_device\n.op\n.end\n", tmp_path)
