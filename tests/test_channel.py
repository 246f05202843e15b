import pytest

from sanfrontsizer import spice

DISABLED = """
Xdut anode out en en_tot vbl ibias vdd vss channel_small
Vdd vdd 0 1.2
Vss vss 0 0
Vbl vbl 0 0.3
Ib 0 ibias 10u
Ven en 0 0
Vent en_tot 0 {mode}
.control
op
let supply = -i(Vdd)
let output = v(out)
let rest = v(anode)
print supply output rest
.endc
"""


@pytest.mark.parametrize("mode", [0, 1.2])
def test_disabled_channel_holds_the_anode_and_keeps_out_low(small_netlist, tmp_path, mode):
    text, _ = spice.run(spice.deck(small_netlist + DISABLED.format(mode=mode)), tmp_path)
    got = spice.values(text, ["supply", "output", "rest"])
    assert got["output"] < 0.05
    assert got["rest"] == pytest.approx(0.3, abs=3e-3)
    assert got["supply"] < 50e-6
