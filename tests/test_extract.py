import pytest

from sanfrontsizer import extract, spice

NFET = "sky130_fd_pr__nfet_01v8_lvt"

RAW = f"""* toy, extracted by Magic
.subckt toy d g s vdd vss
X0 d g vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X1 vss g d vss {NFET} ad=0.29 pd=2.29 as=0.145 ps=1.145 w=2 l=0.5
X2 d g vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5
X3 s g vss vss {NFET} ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
C0 d vss 1.5f
.ends toy
"""


def transistors(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_drain_and_source_swapped():
    merged = extract.merge(RAW)
    lines = transistors(merged)
    assert len(lines) == 3
    assert any(line.endswith("w=2 l=0.5 m=2") and " d g vss vss " in f" {line} " for line in lines)
    assert any(line.endswith("w=1 l=0.5 m=1") for line in lines)
    assert "C0 d vss 1.5f" in merged


def test_total_width_is_kept():
    before, after = extract.fingers(RAW), extract.fingers(extract.merge(RAW))
    assert after == before
    assert before[(NFET, 0.5)] == pytest.approx(7.0, abs=0)


def test_diffusion_of_a_group_is_the_mean():
    line = next(line for line in transistors(extract.merge(RAW)) if line.endswith("m=2"))
    assert "as=0.2175" in line and "ad=0.29" in line


@pytest.mark.parametrize("bad, message", [
    ("w=2 l=0.5 m=2", "already merged"),
    ("w=2 l=0.5 nf=2", "already merged"),
    ("w=two l=0.5", "not a number"),
    ("l=0.5", "no w"),
    ("w=2 0.5", "not a parameter"),
])
def test_garbled_or_merged_lines_are_refused(bad, message):
    text = RAW.replace("ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5", bad)
    with pytest.raises(extract.ExtractError, match=message):
        extract.merge(text)


def test_netlist_without_one_subcircuit_is_refused():
    with pytest.raises(extract.ExtractError, match="one flat"):
        extract.merge(RAW.replace(".ends toy", ""))
    with pytest.raises(extract.ExtractError, match="no transistor"):
        extract.merge(".subckt empty a\nC0 a 0 1f\n.ends\n")


def test_missing_file_fails(tmp_path, capsys):
    assert extract.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_merged_netlist_draws_the_same_current(tmp_path):
    # a second simulation: both netlists at one operating point
    def current(text, name):
        body = f"{text}\nXdut d g s vdd 0 toy\nVd d 0 0.6\nVs s 0 0.6\nVg g 0 0.7\nVdd vdd 0 1.2\n.control\nop\nlet id = -i(Vd)\nprint id\n.endc\n"
        out, _ = spice.run(spice.deck(body), tmp_path / name, name=name)
        return spice.values(out, ["id"])["id"]

    assert current(extract.merge(RAW), "merged") == pytest.approx(current(RAW, "raw"), rel=1e-3)
