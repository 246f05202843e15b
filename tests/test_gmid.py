import shutil

import numpy as np
import pytest

from sanfrontsizer import gmid, pdk, spice

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
PLAIN = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def tables():
    return gmid.build_tables()


def operating_point(device, width, fingers, length, vgs, vds, vsb, folder):
    sign = -1 if gmid.is_pmos(device) else 1
    instance = f"@m.xm1.m{device}"
    body = f"""
XM1 d g 0 b {device} W={width:.6f} L={length} nf={fingers}
vd d 0 {sign * vds:.6f}
vg g 0 {sign * vgs:.6f}
vb b 0 {-sign * vsb:.6f}
.control
op
let drain = abs({instance}[id])
let transconductance = {instance}[gm]
print drain transconductance
.endc
"""
    text, _ = spice.run(spice.deck(body, "tt", 27), folder, name="op")
    found = spice.values(text, ["drain", "transconductance"])
    return found["drain"], found["transconductance"]


# table against a direct operating point

@pytest.mark.parametrize(
    "device, gm_id, vds, vsb",
    [
        (NFET, 12, 0.6, 0.0),
        (PFET, 12, 0.6, 0.4),
        (NFET, 16, 0.5, 0.1),
    ],
)
def test_size_matches_operating_point(tables, tmp_path, device, gm_id, vds, vsb):
    current = 10e-6
    sized = gmid.size(device, 0.5, gm_id, current, vds, vsb)
    drain, transconductance = operating_point(
        device, sized["width"], sized["fingers"], 0.5, sized["vgs"], vds, vsb, tmp_path
    )
    assert drain == pytest.approx(current, rel=0.05, abs=0)
    assert transconductance == pytest.approx(sized["gm"], rel=0.05, abs=0)
    assert sized["gm"] == pytest.approx(gm_id * current, abs=0)


def test_tables_cover_grid(tables):
    assert set(tables) == set(gmid.DEVICES)
    for table in tables.values():
        for name in gmid.COLUMNS:
            assert table.columns[name].shape == (len(gmid.LENGTHS), len(gmid.VSB), len(gmid.VDS), len(gmid.VGS))
            assert np.all(np.isfinite(table.columns[name]))


def test_lookup_fields(tables):
    point = gmid.lookup(NFET, 0.5, 12, 0.3)
    for name in ("id_w", "vgs", "gds_w", "cgg_w", "vdsat", "gamma", "sid_white_id", "sid_1k_w", "fcorner"):
        assert np.isfinite(point[name])
    assert 0 < point["vdsat"] < point["vgs"]
    weaker = gmid.lookup(NFET, 0.5, 20, 0.3)
    assert weaker["id_w"] < point["id_w"]
    assert weaker["vgs"] < point["vgs"]


def test_lookup_is_linear_in_vds(tables):
    low = gmid.lookup(NFET, 1.0, 15, 0.4)
    high = gmid.lookup(NFET, 1.0, 15, 0.6)
    middle = gmid.lookup(NFET, 1.0, 15, 0.5)
    assert middle["id_w"] == pytest.approx((low["id_w"] + high["id_w"]) / 2, abs=0)
    assert middle["vgs"] == pytest.approx((low["vgs"] + high["vgs"]) / 2)


# limits

def test_gm_id_past_largest_fails(tables):
    low, high = gmid.gm_id_range(NFET, 0.5, 0.3)
    gmid.lookup(NFET, 0.5, high * 0.999, 0.3)
    with pytest.raises(ValueError, match=f"gm/ID {high * 1.001:g} 1/V"):
        gmid.lookup(NFET, 0.5, high * 1.001, 0.3)
    gmid.lookup(NFET, 0.5, low * 1.001, 0.3)
    with pytest.raises(ValueError, match="outside the table range"):
        gmid.lookup(NFET, 0.5, low * 0.999, 0.3)


def test_gm_id_range_takes_the_narrower_neighbour(tables):
    below = gmid.gm_id_range(PFET, 1.0, 0.3)
    above = gmid.gm_id_range(PFET, 1.0, 0.4)
    between = gmid.gm_id_range(PFET, 1.0, 0.35)
    assert between == (max(below[0], above[0]), min(below[1], above[1]))


def test_unknown_device_fails(tables):
    with pytest.raises(ValueError, match="nofet"):
        gmid.lookup("nofet", 0.5, 12, 0.3)
    with pytest.raises(ValueError, match="nofet"):
        gmid.size("nofet", 0.5, 12, 1e-6, 0.3)


@pytest.mark.parametrize("vds", [1.21, 0.049])
def test_vds_outside_grid_fails(tables, vds):
    with pytest.raises(ValueError, match=f"VDS {vds:g}"):
        gmid.lookup(NFET, 0.5, 12, vds)


@pytest.mark.parametrize("vsb", [0.41, -0.01])
def test_vsb_outside_grid_fails(tables, vsb):
    with pytest.raises(ValueError, match=f"VSB {vsb:g}"):
        gmid.lookup(PFET, 0.5, 12, 0.3, vsb)


@pytest.mark.parametrize("vds, vsb", [(1.2, 0.4), (0.05, 0.0)])
def test_grid_edges_pass(tables, vds, vsb):
    point = gmid.lookup(NFET, 0.5, 12, vds, vsb)
    corner = tables[NFET].curves(gmid.LENGTHS.index(0.5), gmid.VSB.index(vsb), gmid.VDS.index(vds))
    exact = gmid._at_gm_id(corner, 12, "grid corner")
    for name in ("id_w", "vgs", "gm_w", "vdsat", "cgg_w"):
        assert np.isfinite(point[name])
        assert point[name] == pytest.approx(exact[name], rel=1e-9, abs=0)
    assert point["id_w"] > 0 and 0 < point["vgs"] < 1.2


def test_length_off_grid_fails(tables):
    with pytest.raises(ValueError, match="length 0.6 um"):
        gmid.lookup(NFET, 0.6, 12, 0.3)


def test_width_below_smallest_bin_fails(tables):
    id_w = gmid.lookup(PLAIN, 1.0, 15, 0.3)["id_w"]
    smallest = gmid.MIN_WIDTH[PLAIN]
    assert gmid.size(PLAIN, 1.0, 15, id_w * smallest * 1.01, 0.3)["width"] == pytest.approx(smallest * 1.01)
    with pytest.raises(ValueError, match="below the smallest model bin"):
        gmid.size(PLAIN, 1.0, 15, id_w * smallest * 0.99, 0.3)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_current_must_be_positive(tables, current):
    with pytest.raises(ValueError, match="must be positive"):
        gmid.size(NFET, 0.5, 12, current, 0.3)


def test_length_without_model_bin_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="could not find a valid modelname") as failure:
        gmid.run_sweeps([(PFET, 0.34, 0.0)], tmp_path, workers=1)
    assert "L=0.34" in str(failure.value)


# cache

def test_cache_rejects_bad_files(tables, tmp_path):
    source = gmid.cache_folder() / f"{PLAIN}.npz"
    key = gmid.cache_key(PLAIN)
    assert gmid.read_cache(source, key) is not None
    assert gmid.read_cache(tmp_path / "absent.npz", key) is None
    assert gmid.read_cache(source, gmid.cache_key(NFET)) is None

    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    assert gmid.read_cache(truncated, key) is None

    empty = tmp_path / "empty.npz"
    empty.write_bytes(b"")
    assert gmid.read_cache(empty, key) is None

    plain = tmp_path / "plain.npz"
    with open(plain, "wb") as handle:
        np.save(handle, np.zeros(3))
    assert gmid.read_cache(plain, key) is None

    columns = {name: np.array(values) for name, values in tables[PLAIN].columns.items()}
    columns["gm_id"][0, 0, 0, 0] += 1.0
    tampered = tmp_path / "tampered.npz"
    with open(tampered, "wb") as handle:
        np.savez(handle, key=np.array(key), digest=np.array(gmid._digest(key, tables[PLAIN].columns)), **columns)
    assert gmid.read_cache(tampered, key) is None


def test_cache_key_follows_version_grid_and_kit(monkeypatch):
    key = gmid.cache_key(NFET)
    assert gmid.cache_key(PFET) != key
    monkeypatch.setattr(gmid, "SWEEP_VERSION", gmid.SWEEP_VERSION + 1)
    assert gmid.cache_key(NFET) != key
    monkeypatch.undo()
    monkeypatch.setattr(gmid, "VDS", gmid.VDS + (1.3,))
    assert gmid.cache_key(NFET) != key
    monkeypatch.undo()
    assert gmid.cache_key(NFET) == key
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pdk.PdkError, match="nokit"):
        gmid.cache_key(NFET)


def test_garbled_cache_is_rebuilt(tables, tmp_path):
    clean = tables[PLAIN]
    garbled = tmp_path / f"{PLAIN}.npz"
    shutil.copy(gmid.cache_folder() / f"{PLAIN}.npz", garbled)
    data = bytearray(garbled.read_bytes())
    middle = len(data) // 2
    data[middle : middle + 64] = bytes(64)
    garbled.write_bytes(bytes(data))

    rebuilt = gmid.load_table(PLAIN, folder=tmp_path)
    for name in gmid.COLUMNS:
        np.testing.assert_array_equal(rebuilt.columns[name], clean.columns[name])
    assert gmid.read_cache(garbled, clean.key) is not None


# monotonic branch picks

@pytest.mark.parametrize(
    "values, branch",
    [
        ([1.0, 3.0, 2.0, 1.0], (1, 4)),
        ([3.0, 1.0, 2.0], (0, 2)),
        ([1.0, 2.0, 3.0], (2, 3)),
        ([2.0, 3.0, 3.0, 1.0], (2, 4)),
        ([4.0, 3.0, 2.0, 2.0], (0, 3)),
        ([2.0, 1.0, 4.0, 3.0], (2, 4)),
    ],
)
def test_monotonic_branch(values, branch):
    assert gmid.monotonic_branch(values) == branch


@pytest.mark.parametrize(
    "width, fingers",
    [
        (0.3, 1),
        (2.7, 1),
        (2.9, 2),
        (2 * 2**0.5 - 1e-6, 1),
        (2 * 2**0.5 + 1e-6, 2),
        (12.03, 6),
        (10.9, 5),
        (11.0, 6),
    ],
)
def test_finger_count(width, fingers):
    assert gmid.finger_count(width) == fingers


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_finger_count_needs_positive_width(width):
    with pytest.raises(ValueError, match="must be positive"):
        gmid.finger_count(width)


def test_monotonic_branch_empty_fails():
    with pytest.raises(ValueError, match="empty"):
        gmid.monotonic_branch([])
