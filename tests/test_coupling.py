import pytest

from sanfrontsizer.layout import coupling

HAND = """* hand case
.subckt cell anode vth out vdd vss
X0 out anode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 anode out 0.02f
Cw1 anode vss 40f
Cw2 anode vth 12f
Cw3 anode__2 md 0.005f
Cw4 md anode 1e-18 $ **FLOATING
Cw5 vth thr5 0.1f
C6 vth
+ xthr_pe0 2.5e-16
Cw7 out vss 3f
.ends cell
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def netlist(lines):
    body = "\n".join(f"Cw{number} {line}" for number, line in enumerate(lines))
    return f".subckt cell anode vth vss\n{body}\n.ends cell\n"


def test_hand_case(tmp_path):
    verdicts = coupling.judge(coupling.read_couplings(write(tmp_path, HAND)))
    total, top, within = verdicts["anode"]
    assert total == pytest.approx(0.026)
    assert top == [("out", pytest.approx(0.02)), ("md", pytest.approx(0.006))]
    assert within
    total, top, within = verdicts["vth"]
    assert total == pytest.approx(0.35)
    assert [net for net, _ in top] == ["xthr_pe0", "thr5"]
    assert within


@pytest.mark.parametrize("victim, budget", [("anode", 0.08), ("vth", 0.4)])
def test_budgets(tmp_path, victim, budget):
    other = "vth" if victim == "anode" else "anode"
    at = netlist([f"{victim} out {budget}f", f"{other} out 0f"])
    assert coupling.main([str(write(tmp_path, at))]) == 0
    past = netlist([f"{victim} out {budget + 0.0001:.4f}f", f"{other} out 0f"])
    assert coupling.main([str(write(tmp_path, past))]) == 1


@pytest.mark.parametrize("net, counted", [
    ("vss", False), ("vdd", False), ("vbl", False), ("ibias", False), ("nbias", False), ("ntot", False), ("ptot", False),
    ("pservo", False), ("ptail", False), ("xcomp_pa", False), ("xcomp_pb", False), ("xcomp_tail", False),
    ("xinput_fs", False), ("xinput_vrep", False), ("xinput_gate", False), ("xinput_rgate", False), ("vth", False),
    ("xinput_xservo_y", True), ("xinput_xrservo_a", True), ("xcomp_qa", True), ("xlogic_q", True), ("out", True),
    ("en_tot_b", True), ("md", True), ("thr0", True), ("a_15_n11#", True), ("steer", True), ("blank", True),
    ("xinput_sink", True), ("xinput_dump", True), ("xinput_hold", True), ("xinput_restore", True),
    ("xinput_steer_b", True), ("xinput_restore_b", True), ("xinput_xsink_m", True), ("xinput_xhold_m", True),
])
def test_aggressor_list(tmp_path, net, counted):
    path = write(tmp_path, netlist([f"anode {net} 0.05f", "vth vss 1f"]))
    total, _, _ = coupling.judge(coupling.read_couplings(path))["anode"]
    assert total == pytest.approx(0.05 if counted else 0.0)


@pytest.mark.parametrize("values", [(0.01, 0.03, 0.02, 0.005), (0.005, 0.02, 0.03, 0.01)])
def test_largest_first(tmp_path, values):
    nets = ("out", "blank", "hold", "md")
    path = write(tmp_path, netlist([f"anode {net} {value}f" for net, value in zip(nets, values)] + ["vth vss 1f"]))
    _, top, _ = coupling.judge(coupling.read_couplings(path))["anode"]
    ranked = sorted(zip(nets, values), key=lambda item: -item[1])[:3]
    assert [net for net, _ in top] == [net for net, _ in ranked]


@pytest.mark.parametrize("line, message", [
    ("Cw9 anode out", "not a capacitor between two nets"),
    ("Cw9 anode out lots", "cannot read the value"),
    ("Cw9 anode out 1f extra", "cannot read 'extra'"),
    ("Cw9 anode out -1f", "finite value of zero or more"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = write(tmp_path, netlist(["anode out 0.01f", "vth vss 1f"]).replace(".ends", line + "\n.ends"))
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.read_couplings(path)
    assert coupling.main([str(path)]) == 1


def test_missing_and_empty_fail(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist at" in capsys.readouterr().out
    with pytest.raises(coupling.CouplingError, match="no capacitance between two nets"):
        coupling.read_couplings(write(tmp_path, ".subckt cell anode vth\n.ends cell\n"))
    with pytest.raises(coupling.CouplingError, match="the victim vth is in no capacitance line"):
        coupling.judge(coupling.read_couplings(write(tmp_path, netlist(["anode out 0.01f"]))))


def test_figures_printed(tmp_path, capsys):
    assert coupling.main([str(write(tmp_path, HAND))]) == 0
    out = capsys.readouterr().out
    assert "anode_coupling_ff = 0.0260" in out
    assert "vth_aggressors_ff = xthr_pe0 0.2500, thr5 0.1000" in out
