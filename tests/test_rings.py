import klayout.db as db
import pytest

from sanfrontsizer.layout import rings


def box(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def ring(layout, cell, implant, x1, y1, x2, y2, width=0.5):
    for x_1, y_1, x_2, y_2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        box(layout, cell, rings.TAP, x_1, y_1, x_2, y_2)
        box(layout, cell, implant, x_1, y_1, x_2, y_2)


def transistor(layout, cell, x, y, length):
    box(layout, cell, rings.DIFF, x, y, x + 2, y + 1)
    box(layout, cell, rings.POLY, x + 1 - length / 2, y - 0.2, x + 1 + length / 2, y + 1.2)


def write(tmp_path, build):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    build(layout, top)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def test_guarded_nmos_passes(tmp_path):
    def build(layout, top):
        ring(layout, top, rings.PSDM, 0, 0, 6, 5)
        transistor(layout, top, 2, 2, 0.5)

    assert rings.unguarded(write(tmp_path, build)) == []


def test_ring_of_the_wrong_type_fails(tmp_path):
    def build(layout, top):
        ring(layout, top, rings.NSDM, 0, 0, 6, 5)
        transistor(layout, top, 2, 2, 0.5)

    assert [row[0] for row in rings.unguarded(write(tmp_path, build))] == ["nmos"]


def test_pmos_in_nwell_needs_an_n_ring(tmp_path):
    def build(layout, top):
        box(layout, top, rings.NWELL, -1, -1, 7, 6)
        ring(layout, top, rings.NSDM, 0, 0, 6, 5)
        transistor(layout, top, 2, 2, 0.5)
        transistor(layout, top, 10, 2, 0.5)

    rows = rings.unguarded(write(tmp_path, build))
    assert [row[0] for row in rows] == ["nmos"]
    assert rows[0][1] == pytest.approx(11.0)


@pytest.mark.parametrize("length, flagged", [(0.15, 0), (0.17, 1), (0.35, 1)])
def test_digital_length_is_exempt_and_analog_is_not(tmp_path, length, flagged):
    def build(layout, top):
        transistor(layout, top, 2, 2, length)

    assert len(rings.unguarded(write(tmp_path, build))) == flagged


def test_open_ring_does_not_guard(tmp_path):
    def build(layout, top):
        for x_1, y_1, x_2, y_2 in ((0, 0, 6, 0.5), (0, 4.5, 6, 5), (0, 0, 0.5, 5)):
            box(layout, top, rings.TAP, x_1, y_1, x_2, y_2)
            box(layout, top, rings.PSDM, x_1, y_1, x_2, y_2)
        transistor(layout, top, 2, 2, 0.5)

    assert len(rings.unguarded(write(tmp_path, build))) == 1


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    with pytest.raises(rings.RingError, match="no layout"):
        rings.unguarded(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(rings.RingError):
        rings.unguarded(garbled)
    with pytest.raises(rings.RingError, match="no transistors"):
        rings.unguarded(write(tmp_path, lambda layout, top: box(layout, top, rings.TAP, 0, 0, 1, 1)))
    assert rings.main([str(tmp_path / "none.gds")]) == 1


def test_channel_layout_is_guarded_and_a_deleted_ring_is_found(small, small_netlist, tmp_path):
    from sanfrontsizer.layout import draw_layout
    from sanfrontsizer.layout.floorplans import channel_floorplan

    drawn = draw_layout(small_netlist, channel_floorplan(small, "channel_small"), tmp_path / "layout")
    assert rings.unguarded(drawn.gds) == []
    layout = db.Layout()
    layout.read(str(drawn.gds))
    layout.delete_cell(layout.cell("channel_small_ring_pair").cell_index())
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    rows = rings.unguarded(broken)
    assert len(rows) > 8 and {row[0] for row in rows} == {"pmos"}
