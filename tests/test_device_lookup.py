import math
from pathlib import Path

import numpy as np
import pytest

from naspole import ngspice
from naspole.devices import lookup
from naspole.devices.plots import write_plots

TABLES = Path(__file__).parent / "cases" / "tables"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# Synthetic device: an EKV-like current with a leakage floor, so gm/ID peaks inside the VGS grid.
L = np.array([0.13, 0.5, 1.0])
VSB = np.array([0.0, 0.3])
VDS = np.array([0.1, 0.3, 0.6])
VGS = np.linspace(0.0, 1.2, 25)
SLOPE = 2 * 1.3 * 0.0259
LEAKAGE = 1e-9


def synthetic() -> dict[str, np.ndarray]:
    length, source, drain, gate = np.meshgrid(L, VSB, VDS, VGS, indexing="ij")
    threshold = 0.35 + 0.1 * source + 0.02 / length - 0.05 * drain
    x = (gate - threshold) / SLOPE
    soft = np.logaddexp(0, x)
    scale = 2e-6 / length * (1 + 0.2 * drain / length)
    current = scale * soft**2 + LEAKAGE
    gm = scale * 2 * soft / (1 + np.exp(-x)) / SLOPE
    cgg = 1e-15 * length * (0.3 + 0.7 / (1 + np.exp(-x)))
    return dict(
        L=L, VSB=VSB, VDS=VDS, VGS=VGS, id=current, gm=gm, gds=0.05 * current / length + 1e-13,
        gmb=0.2 * gm, cgg=cgg, cgd=0.2 * cgg, cdd=0.3 * cgg, vth=threshold,
        cgsol=np.full(cgg.shape, 0.2e-15), cgdol=np.full(cgg.shape, 0.1e-15),
        width_um=np.float64(5.0), device=np.str_("sg13_lv_nmos"), corner=np.str_("mos_tt"),
        temp=np.float64(27),
    )


def write(folder: Path, arrays: dict, name: str = "sg13_lv_nmos_mos_tt_27_w5.npz") -> Path:
    path = folder / name
    np.savez(path, **arrays)
    return path


@pytest.fixture
def table(tmp_path):
    write(tmp_path, synthetic())
    return lookup.load("sg13_lv_nmos", "mos_tt", 27, tmp_path, 5.0)


def direct(device: str, width_um: float, L: float, VGS: float, VDS: float, VSB: float, folder: Path):
    """ID, gm and gds per unit width from an ngspice operating point of one device."""
    sign = 1 if device.endswith("nmos") else -1
    deck = f"""{device} operating point
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 {sign * VGS}
vd d 0 {sign * VDS}
vb b 0 {-sign * VSB}
xm1 d g 0 b {device} w={width_um}u l={L}u ng=1
.control
set num_threads=1
op
let id = abs(@n.xm1.n{device}[ids])
let gm = abs(@n.xm1.n{device}[gm])
let gds = abs(@n.xm1.n{device}[gds])
print id gm gds
.endc
.end
"""
    ngspice.kit_init(folder)
    output = ngspice.run_deck(deck, folder, "op")
    return [ngspice.figure(output, name) / width_um for name in ("id", "gm", "gds")]


@pytest.mark.parametrize("device", DEVICES)
def test_ngspice_agrees(device, tmp_path):
    table = lookup.load(device, "mos_tt", 27, TABLES)
    L, VSB = table.L[len(table.L) // 2], table.VSB[-1]
    # VGS halfway between the grid points above 0.5 V, in moderate inversion.
    k = int(np.searchsorted(table.VGS, 0.5, side="right")) - 1
    VGS = (table.VGS[k] + table.VGS[k + 1]) / 2
    assert not np.any(np.isclose(table.VGS, VGS))
    gm_id = lookup.gm_id_at_vgs(table, VGS, L, 0.3, VSB)
    point = lookup.at_gm_id(table, gm_id, L, 0.3, VSB)
    assert point.vgs == pytest.approx(VGS)
    id_w, gm_w, gds_w = direct(device, table.width_um, L, VGS, 0.3, VSB, tmp_path)
    assert point.id_w == pytest.approx(id_w, rel=0.02)
    assert gm_id * point.id_w == pytest.approx(gm_w, rel=0.02)
    assert gm_id * point.id_w / point.gm_gds == pytest.approx(gds_w, rel=0.05)


def test_grid_points_are_exact(table):
    figures = synthetic()
    stored = figures["gm"][1, 1, 2, 12] / figures["id"][1, 1, 2, 12]
    assert lookup.gm_id_at_vgs(table, VGS[12], L[1], VDS[2], VSB[1]) == pytest.approx(stored, rel=1e-12)
    point = lookup.at_gm_id(table, stored, L[1], VDS[2], VSB[1])
    assert point.id_w == pytest.approx(figures["id"][1, 1, 2, 12], rel=1e-12)
    assert point.vgs == pytest.approx(VGS[12], rel=1e-12)
    gate = figures["cgg"][1, 1, 2, 12] + 0.3e-15
    assert point.cgg_w == pytest.approx(gate)
    assert point.ft == pytest.approx(figures["gm"][1, 1, 2, 12] / (2 * math.pi * gate))


@pytest.mark.parametrize("axis", [0, 1, 2])
def test_neighbours_in_either_order(tmp_path, axis):
    arrays = synthetic()
    swapped = dict(arrays)
    for name in lookup.FIGURES:
        order = [1, 0] + list(range(2, arrays[name].shape[axis]))
        swapped[name] = np.take(arrays[name], order, axis=axis)
    first = lookup.read(write(tmp_path, arrays, "first.npz"))
    second = lookup.read(write(tmp_path, swapped, "second.npz"))
    where = [L[0], VSB[0], VDS[0]]
    where[axis] = (first.L, first.VSB, first.VDS)[axis][:2].mean()
    length, source, drain = where
    for vgs in (0.5, 0.55, 0.8):
        one = lookup.gm_id_at_vgs(first, vgs, length, drain, source)
        other = lookup.gm_id_at_vgs(second, vgs, length, drain, source)
        assert one == pytest.approx(other, rel=1e-12)
        assert (lookup.at_gm_id(first, one, length, drain, source).id_w
                == pytest.approx(lookup.at_gm_id(second, one, length, drain, source).id_w, rel=1e-9))


def test_between_neighbours(table):
    def value(length, drain, source, vgs):
        return lookup.at_gm_id(table, lookup.gm_id_at_vgs(table, vgs, length, drain, source),
                               length, drain, source).id_w

    base = dict(length=L[1], drain=VDS[1], source=VSB[0], vgs=VGS[14])
    for name, grid, index in (("length", L, 0), ("drain", VDS, 1), ("source", VSB, 0), ("vgs", VGS, 14)):
        ends = [value(**{**base, name: grid[index + step]}) for step in (0, 1)]
        middle = value(**{**base, name: (grid[index] + grid[index + 1]) / 2})
        assert min(ends) < middle < max(ends), name


def test_round_trip(table):
    gm_id = lookup.gm_id_at_vgs(table, 0.63, 0.3, 0.45, 0.1)
    point = lookup.at_gm_id(table, gm_id, 0.3, 0.45, 0.1)
    assert point.vgs == pytest.approx(0.63, rel=1e-9)
    assert lookup.gm_id_at_id_w(table, point.id_w, 0.3, 0.45, 0.1) == pytest.approx(gm_id, rel=1e-3)


def test_ranges(table):
    bias = dict(L=L[1], VDS=VDS[1], VSB=VSB[0])
    for name, grid in (("L", L), ("VDS", VDS), ("VSB", VSB)):
        step = 1e-6 * (grid[-1] - grid[0])
        for end, past in ((grid[0], grid[0] - step), (grid[-1], grid[-1] + step)):
            assert math.isfinite(lookup.gm_id_at_vgs(table, 0.6, **{**bias, name: end}))
            with pytest.raises(lookup.RangeError, match=f"{name} = .* outside the swept"):
                lookup.gm_id_at_vgs(table, 0.6, **{**bias, name: past})
    for end, past in ((VGS[0], -1e-6), (VGS[-1], VGS[-1] + 1e-6)):
        assert math.isfinite(lookup.gm_id_at_vgs(table, end, **bias))
        with pytest.raises(lookup.RangeError, match="VGS = .* outside the swept"):
            lookup.gm_id_at_vgs(table, past, **bias)

    line = lookup.curve(table, **bias)
    gm_id = line.gm_id[lookup.branch(line)]
    current = line.figures["id"]
    assert lookup.at_gm_id(table, gm_id[0], **bias).id_w > 0
    assert lookup.at_gm_id(table, gm_id[-1], **bias).vgs == pytest.approx(VGS[-1])
    with pytest.raises(lookup.RangeError, match="above the maximum .* cannot be inverted"):
        lookup.at_gm_id(table, gm_id[0] * (1 + 1e-6), **bias)
    with pytest.raises(lookup.RangeError, match="below the smallest swept"):
        lookup.at_gm_id(table, gm_id[-1] * (1 - 1e-6), **bias)
    for end, past in ((current[0], current[0] * (1 - 1e-6)), (current[-1], current[-1] * (1 + 1e-6))):
        assert math.isfinite(lookup.gm_id_at_id_w(table, end, **bias))
        with pytest.raises(lookup.RangeError, match="ID/W = .* outside the swept"):
            lookup.gm_id_at_id_w(table, past, **bias)


def test_spike_at_zero_vgs(tmp_path):
    arrays = synthetic()
    arrays["gm"] = arrays["gm"].copy()
    arrays["gm"][..., 0] = 1e3 * arrays["id"][..., 0]
    table = lookup.read(write(tmp_path, arrays))
    line = lookup.curve(table, L[1], VDS[1], VSB[0])
    part = lookup.branch(line)
    assert part.start > 1
    peak = line.gm_id[part][0]
    assert lookup.at_gm_id(table, peak, L[1], VDS[1], VSB[0]).vgs == pytest.approx(VGS[part.start])
    with pytest.raises(lookup.RangeError, match="above the maximum"):
        lookup.at_gm_id(table, 1.01 * peak, L[1], VDS[1], VSB[0])


def broken(arrays: dict, fault: str) -> dict:
    arrays = dict(arrays)
    if fault == "no gm":
        del arrays["gm"]
    elif fault == "shape":
        arrays["gds"] = arrays["gds"][:, :, :, :-1]
    elif fault == "order":
        arrays["VDS"] = arrays["VDS"][::-1]
    elif fault == "nan":
        arrays["cgg"] = arrays["cgg"].copy()
        arrays["cgg"][0, 0, 0, 3] = np.nan
    elif fault == "overlap":
        del arrays["cgdol"]
    elif fault == "device":
        arrays["device"] = np.str_("sg13_lv_pmos")
    return arrays


@pytest.mark.parametrize("fault, message", [
    ("no gm", "lacks the arrays gm"),
    ("shape", "gds has shape"),
    ("order", "VDS is not strictly ascending"),
    ("nan", "cgg holds nan"),
    ("overlap", "cgsol without the other gate overlap"),
    ("device", "holds sg13_lv_pmos"),
])
def test_bad_tables(tmp_path, fault, message):
    path = write(tmp_path, broken(synthetic(), fault))
    with pytest.raises(lookup.TableError, match=message) as raised:
        lookup.load("sg13_lv_nmos", "mos_tt", 27, tmp_path, 5.0)
    assert str(path) in str(raised.value)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(lookup.TableError, match="no such table") as raised:
        lookup.load("sg13_lv_nmos", "mos_ss", 125, tmp_path)
    assert "sg13_lv_nmos_mos_ss_125_w2.npz" in str(raised.value)
    path = write(tmp_path, synthetic())
    whole = path.read_bytes()
    for text in (b"not a table", whole[: len(whole) // 2], whole[:200] + bytes(200) + whole[400:]):
        path.write_bytes(text)
        with pytest.raises(lookup.TableError, match="not a readable table") as raised:
            lookup.load("sg13_lv_nmos", "mos_tt", 27, tmp_path, 5.0)
        assert str(path) in str(raised.value)


def test_plots(tmp_path):
    written = write_plots(TABLES, tmp_path, conditions=(("mos_tt", 27),))
    names = {f"gm_id_{device}_mos_tt_27.png" for device in DEVICES}
    assert {path.name for path in written} == names
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_one_figure_at_a_vgs_is_what_every_figure_gives(table):
    every = lookup.at_vgs(table, 0.63, 0.8, 0.35, 0.1)
    for name in ("id", "gm", "gds", "cgd"):
        assert lookup.figure_at_vgs(table, name, 0.63, 0.8, 0.35, 0.1) == pytest.approx(every[name], rel=1e-12)
    # cgg of at_vgs holds the overlaps, the raw figure does not.
    assert every["cgg"] == pytest.approx(lookup.figure_at_vgs(table, "cgg", 0.63, 0.8, 0.35, 0.1) + 0.3e-15)


def test_vgs_at_a_current_inverts_the_current(table):
    for vgs in (0.41, 0.77):
        current = lookup.figure_at_vgs(table, "id", vgs, 0.8, 0.3, 0.0)
        assert lookup.vgs_at_id_w(table, current, 0.8, 0.3, 0.0) == pytest.approx(vgs, abs=2e-3)
    top = lookup.figure_at_vgs(table, "id", table.VGS[-1], 0.8, 0.3, 0.0)
    with pytest.raises(lookup.RangeError, match="ID/W"):
        lookup.vgs_at_id_w(table, top * 1.01, 0.8, 0.3, 0.0)


def test_a_table_under_another_finger_width_is_refused(tmp_path):
    write(tmp_path, synthetic(), "sg13_lv_nmos_mos_tt_27_w2.npz")
    with pytest.raises(lookup.TableError, match="with 5 um fingers, not what its name says"):
        lookup.load("sg13_lv_nmos", "mos_tt", 27, tmp_path)
