import pytest

from sanfrontsizer import spice
from sanfrontsizer.sizing import check

# listed misses, each a row on signoff/pending
LISTED = {
    "input_stage.XDK": "dump keeper, a narrow one-finger mirror of the ibias diode",
}


@pytest.fixture(scope="module", params=["small", "large"])
def currents(request, tmp_path_factory):
    record = request.getfixturevalue(f"{request.param}_record")
    cell = request.getfixturevalue(f"{request.param}_netlist")
    return check.currents_at(record, cell, "tt", tmp_path_factory.mktemp(f"currents_{request.param}"))


def described(rows):
    return "\n".join(f"{path} at {point}: recorded {recorded * 1e9:.2f} nA, simulated {simulated * 1e9:.2f} nA ({error:+.1%})"
                     for error, _, path, point, recorded, simulated in rows)


def test_every_recorded_current_within_acceptance_at_tt(currents):
    assert len(currents) >= 70
    assert {key for _, key, *_ in currents} >= set(LISTED)
    misses = [row for row in check.current_misses(currents) if row[1] not in LISTED]
    assert not misses, described(misses)


@pytest.mark.parametrize("key", [pytest.param(key, marks=pytest.mark.xfail(strict=True, reason=reason))
                                 for key, reason in LISTED.items()])
def test_listed_current_misses(currents, key):
    misses = [row for row in check.current_misses(currents) if row[1] == key]
    assert not misses, described(misses)


def exact(record):
    """operating points at which every device carries its recorded current"""
    points = {}
    for key, path, device in check.instances(record):
        for point in check.current_points(record):
            points[(check.tag(*point), path)] = {"id": device["current"], "gm": 0.0, "vds": 0.3, "vdsat": 0.1}
    return points


def path_of(record, key):
    return next(path for name, path, _ in check.instances(record) if name == key)


def with_error(record, points, key, error):
    path = path_of(record, key)
    name = check.tag(*check.current_point(key, record["vbl"]))
    current = record["devices"][key]["current"]
    points[(name, path)] = dict(points[(name, path)], id=-current * (1 + error))
    return points


@pytest.mark.parametrize("error, missed", [(0.1499, False), (0.1501, True), (-0.1499, False), (-0.1501, True)])
def test_current_just_inside_and_just_past_the_acceptance(small_record, error, missed):
    points = with_error(small_record, exact(small_record), "servo.XT", error)
    misses = check.current_misses(check.recorded_currents(small_record, points))
    assert [row[1] for row in misses] == (["servo.XT"] if missed else [])


def test_largest_error_first_in_either_order(small_record):
    first = with_error(small_record, with_error(small_record, exact(small_record), "servo.XT", 0.3), "bias.XB4", -0.5)
    second = with_error(small_record, with_error(small_record, exact(small_record), "servo.XT", -0.5), "bias.XB4", 0.3)
    assert [row[1] for row in check.recorded_currents(small_record, first)[:2]] == ["bias.XB4", "servo.XT"]
    assert [row[1] for row in check.recorded_currents(small_record, second)[:2]] == ["servo.XT", "bias.XB4"]


def test_a_missing_operating_point_fails(small_record):
    points = exact(small_record)
    path = path_of(small_record, "tot_logic.XQC")
    del points[(check.tag(*check.current_point("tot_logic.XQC", small_record["vbl"])), path)]
    with pytest.raises(spice.SimulationError, match=f"no operating point of {path}"):
        check.recorded_currents(small_record, points)


def test_each_current_is_read_where_it_flows():
    vbl = 0.3
    assert check.current_point("servo.XNC", vbl) == (vbl, 0, 0, 1)
    assert check.current_point("tot_dac.XU4", vbl) == (vbl, 0, 31, 31)
    assert check.current_point("threshold_dac.XP0", vbl) == (vbl, 0, 31, 31)
    assert check.current_point("threshold_dac.XN0", vbl) == (vbl, 0, 31, -31)
    assert check.current_point("tot_logic.XQC", vbl) == (vbl, 0, 31, -31)
    assert check.current_point("comparator.XHA", vbl) == (vbl, 0, 0, 0)
