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
Cw8 vth blank 0.03f
{rest}
.ends cell
"""


def filled(lines):
    """Capacitor lines with every victim that they leave out tied to vss."""
    named = " ".join(lines).split()
    rest = [f"{victim} vss 1f" for victim in coupling.BUDGETS_FF if victim not in named]
    return [f"Cw{number} {line}" for number, line in enumerate(lines + rest, start=100)]


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def netlist(lines):
    body = "\n".join(filled(lines))
    return f".subckt cell anode vth vss\n{body}\n.ends cell\n"


def hand():
    return HAND.format(rest="\n".join(filled(["anode vss 0f", "vth vss 0f", "md vss 0f"])))


def test_hand_case(tmp_path):
    verdicts = coupling.judge(coupling.read_couplings(write(tmp_path, hand())))
    anode = verdicts["anode"]
    assert anode.total == pytest.approx(0.026)
    assert anode.top == [("out", pytest.approx(0.02)), ("md", pytest.approx(0.006))]
    assert anode.wiring == pytest.approx(52.026)
    assert anode.within
    vth = verdicts["vth"]
    assert vth.total == pytest.approx(0.03)
    assert vth.top == [("blank", pytest.approx(0.03))]
    assert vth.static == [("xthr_pe0", pytest.approx(0.25))]
    assert vth.within
    assert verdicts["md"].total == 0.0


@pytest.mark.parametrize("victim, budget", list(coupling.BUDGETS_FF.items()))
def test_budgets(tmp_path, victim, budget):
    aggressor = "steer" if victim == "md" else "md"
    at = netlist([f"{victim} {aggressor} {budget}f"])
    assert coupling.main([str(write(tmp_path, at))]) == 0
    past = netlist([f"{victim} {aggressor} {budget + 0.0001:.4f}f"])
    assert coupling.main([str(write(tmp_path, past))]) == 1


def test_static_nets_shown_apart(tmp_path, capsys):
    path = write(tmp_path, netlist(["pservo en_tot_b 30f", "pservo thr5 2f", "pservo steer 0.5f"]))
    assert coupling.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "pservo_coupling_ff = 0.5000" in out
    assert "pservo_static_ff = en_tot_b 30.0000" in out
    assert "pservo_wiring_ff = 32.5000" in out


@pytest.mark.parametrize("net, kind", [
    ("vss", "quiet"), ("vdd", "quiet"), ("vbl", "quiet"), ("ibias", "quiet"), ("nbias", "quiet"), ("ntot", "quiet"),
    ("ptot", "quiet"), ("pservo", "quiet"), ("ptail", "quiet"), ("xbias_b1", "quiet"), ("xbias_b5", "quiet"),
    ("xcomp_pa", "quiet"), ("xcomp_pb", "quiet"), ("xcomp_tail", "quiet"), ("xinput_fs", "quiet"),
    ("xinput_vrep", "quiet"), ("xinput_gate", "quiet"), ("xinput_rgate", "quiet"), ("vth", "quiet"), ("anode", "quiet"),
    ("xinput_xservo_y", "quiet"), ("xinput_xrservo_a", "quiet"),
    ("en", "static"), ("en_b", "static"), ("en_tot", "static"), ("en_tot_b", "static"), ("tot4", "static"),
    ("thr0", "static"), ("xthr_pe0", "static"), ("xtot_d4", "static"),
    ("xcomp_qa", "switching"), ("xcomp_o1", "switching"), ("xcomp_n2", "switching"), ("xlogic_q", "switching"),
    ("out", "switching"), ("md", "switching"), ("a_15_n11#", "switching"), ("steer", "switching"),
    ("blank", "switching"), ("xinput_sink", "switching"), ("xinput_dump", "switching"), ("xinput_hold", "switching"),
    ("xinput_restore", "switching"), ("xinput_steer_b", "switching"), ("xinput_restore_b", "switching"),
    ("xinput_xsink_m", "switching"), ("xinput_xhold_m", "switching"),
])
def test_aggressor_list(tmp_path, net, kind):
    victim = "xinput_gate" if net == "xinput_fs" else "xinput_fs"
    path = write(tmp_path, netlist([f"{victim} {net} 0.05f"]))
    verdict = coupling.judge(coupling.read_couplings(path))[victim]
    assert coupling.net_class(net) == kind
    assert verdict.total == pytest.approx(0.05 if kind == "switching" else 0.0)


@pytest.mark.parametrize("victim", ["anode", "md"])
@pytest.mark.parametrize("values", [(0.01, 0.03, 0.02, 0.005), (0.005, 0.02, 0.03, 0.01)])
def test_largest_first(tmp_path, victim, values):
    nets = ("out", "blank", "xinput_hold", "xlogic_q")
    path = write(tmp_path, netlist([f"{victim} {net} {value}f" for net, value in zip(nets, values)]))
    verdict = coupling.judge(coupling.read_couplings(path))[victim]
    ranked = sorted(zip(nets, values), key=lambda item: -item[1])[:3]
    assert [net for net, _ in verdict.top] == [net for net, _ in ranked]
    assert verdict.total == pytest.approx(sum(values))


@pytest.mark.parametrize("line, message", [
    ("Cw9 anode out", "not a capacitor between two nets"),
    ("Cw9 anode out lots", "cannot read the value"),
    ("Cw9 anode out 1f extra", "cannot read 'extra'"),
    ("Cw9 anode out -1f", "finite value of zero or more"),
    ("Cw9 anode out nan", "cannot read the value"),
    ("+ 2f", "a continuation with nothing before it"),
])
def test_garbled_line_fails(tmp_path, line, message):
    text = netlist(["anode out 0.01f"])
    text = line + "\n" + text if line.startswith("+") else text.replace(".ends", line + "\n.ends")
    path = write(tmp_path, text)
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.read_couplings(path)
    assert coupling.main([str(path)]) == 1


def test_missing_and_empty_fail(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist at" in capsys.readouterr().out
    with pytest.raises(coupling.CouplingError, match="no capacitance between two nets"):
        coupling.read_couplings(write(tmp_path, ".subckt cell anode vth\n.ends cell\n"))
    with pytest.raises(coupling.CouplingError, match="the victim vth is in no capacitance line"):
        coupling.judge(coupling.read_couplings(write(tmp_path, netlist(["anode out 0.01f"]).replace("Cw103 vth vss 1f\n", ""))))


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    good = write(tmp_path, netlist(["anode vss 1f"]), "good.spice")
    assert coupling.main([str(good), str(tmp_path / "none.spice")]) == 1
    out = capsys.readouterr().out
    assert "anode: within the budget" in out
    assert "no netlist at" in out


def test_figures_printed(tmp_path, capsys):
    assert coupling.main([str(write(tmp_path, hand()))]) == 0
    out = capsys.readouterr().out
    assert "anode_coupling_ff = 0.0260" in out
    assert "vth_aggressors_ff = blank 0.0300" in out
    assert "vth_static_ff = xthr_pe0 0.2500" in out
