"""The device sweep: its decks, its strict parser and one small real sweep."""

from pathlib import Path

import numpy as np
import pytest

from naspole.devices import sweep
from naspole.devices.sweep import Deck, Grid, Steps, SweepError

TINY = Grid(vgs=Steps(0.1, 0.05), vds=Steps(0.2, 0.1), vsb=(0.0, 0.2))
NMOS = Deck("sg13_lv_nmos", "mos_tt", 27, 1.0)
PMOS = Deck("sg13_lv_pmos", "mos_tt", 27, 1.0)
TABLES = Path(__file__).parent / "cases" / "tables"


def write_output(folder, deck, grid=TINY):
    """wrdata files as ngspice writes them for the grid, with made-up but finite quantities."""
    folder.mkdir(exist_ok=True)
    names = sweep.vectors(deck)
    s = deck.sign
    for index, vsb in enumerate(grid.vsb):
        lines = [" ".join(["v-sweep"] + names)]
        for vds in grid.vds.values():
            for vgs in grid.vgs.values():
                row = [s * vgs, s * vgs, s * vds, -s * vsb] + [1e-6 * (1 + vgs)] * len(sweep.QUANTITIES)
                lines.append(" ".join(f"{value:.8e}" for value in row))
        (folder / f"vsb{index}.txt").write_text("\n".join(lines) + "\n")


def test_parser_reads_a_whole_output(tmp_path):
    write_output(tmp_path, NMOS)
    found = sweep.parse(tmp_path, NMOS, TINY)
    assert set(found) == set(sweep.QUANTITIES)
    assert found["id"].shape == (2, 3, 3)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "is missing"),
    (lambda path: path.write_text(path.read_text().replace("e-06", "e-0x", 1)), "not all numbers"),
    (lambda path: path.write_text(path.read_text().replace("1.05000000e-06", "nan", 1)), "not finite"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n"), "rows, the grid has"),
    (lambda path: path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n"), "columns"),
])
def test_parser_fails_on_a_damaged_output(tmp_path, damage, message):
    write_output(tmp_path, NMOS)
    damage(tmp_path / "vsb1.txt")
    with pytest.raises(SweepError, match=message) as error:
        sweep.parse(tmp_path, NMOS, TINY)
    assert NMOS.name in str(error.value)


def test_pmos_deck_biases_are_negative_and_grids_are_magnitudes(tmp_path):
    text = sweep.deck_text(PMOS)
    assert "dc vg 0 -1.2 -0.025 vd 0 -1.2 -0.05" in text
    assert "foreach vbulk 0 0.2 0.4 0.6" in text
    assert "foreach vbulk 0 -0.2 -0.4 -0.6" in sweep.deck_text(NMOS)
    write_output(tmp_path, PMOS)
    arrays = sweep.table([PMOS], [sweep.parse(tmp_path, PMOS, TINY)], TINY)
    for name in ("VGS", "VDS", "VSB"):
        assert np.all(arrays[name] >= 0) and np.all(np.diff(arrays[name]) > 0)
    assert arrays["id"].shape == (1, 2, 3, 3)


def test_ngspice_error_names_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "deck_text", lambda deck, grid: "* broken\nxm1 d g\n.end\n")
    with pytest.raises(SweepError, match="sg13_lv_nmos_mos_tt_27_w2_l1"):
        sweep.build(tmp_path, devices=("sg13_lv_nmos",), corners=("mos_tt",), temperatures=(27,),
                    lengths=(1.0,), grid=TINY, jobs=1)


def test_small_real_sweep(tmp_path):
    grid = Grid(vgs=Steps(1.2, 0.1), vds=Steps(1.2, 0.3), vsb=(0.0, 0.3))
    written = sweep.build(tmp_path, devices=("sg13_lv_pmos",), corners=("mos_tt",), temperatures=(27,),
                          lengths=(0.5, 2.0), grid=grid, jobs=2)
    assert [path.name for path in written] == ["sg13_lv_pmos_mos_tt_27_w2.npz"]
    with np.load(written[0]) as table:
        assert table["id"].shape == (2, 2, 5, 13)
        # Saturated, from well below threshold to full gate drive.
        on = table["id"][:, :, 1:, :]
        assert np.all(np.diff(on, axis=-1) > 0)
        ratio = table["gm"][:, :, 1:, 1:] / on[..., 1:]
        assert 1 < ratio.min() and ratio.max() < 45
        assert 0.2 < table["vth"].min() and table["vth"].max() < 0.7
        assert str(table["device"]) == "sg13_lv_pmos" and float(table["width_um"]) == sweep.WIDTH_UM


def test_unit_test_tables_hold_the_format():
    for device in sweep.DEVICES:
        with np.load(TABLES / f"{device}_mos_tt_27_w2.npz") as table:
            shape = tuple(len(table[name]) for name in ("L", "VSB", "VDS", "VGS"))
            assert shape == (3, 2, 4, 49)
            assert all(table[name].shape == shape for name in sweep.QUANTITIES)
            assert str(table["device"]) == device and str(table["corner"]) == "mos_tt" and int(table["temp"]) == 27


def test_each_finger_width_gets_its_own_table(tmp_path):
    grid = Grid(vgs=Steps(1.2, 0.3), vds=Steps(1.2, 0.6), vsb=(0.0,))
    written = sweep.build(tmp_path, devices=("sg13_lv_nmos",), corners=("mos_tt",), temperatures=(27,),
                          lengths=(1.0,), grid=grid, widths={"sg13_lv_nmos": (1.0, 9.0)}, jobs=2)
    assert sorted(path.name for path in written) == ["sg13_lv_nmos_mos_tt_27_w1.npz", "sg13_lv_nmos_mos_tt_27_w9.npz"]
    narrow, wide = (np.load(tmp_path / name) for name in sorted(path.name for path in written))
    assert float(narrow["width_um"]) == 1.0 and float(wide["width_um"]) == 9.0
    # The nmos carries more current per width in a wider finger, at full gate drive.
    assert wide["id"][0, 0, -1, -1] > 1.05 * narrow["id"][0, 0, -1, -1]


@pytest.mark.parametrize("widths", [{"sg13_lv_pmos": (2.0,)}, {"sg13_lv_nmos": ()}, {"sg13_lv_nmos": (0.0,)}])
def test_bad_finger_widths(tmp_path, widths):
    with pytest.raises(SweepError, match="finger widths"):
        sweep.build(tmp_path, devices=("sg13_lv_nmos",), corners=("mos_tt",), temperatures=(27,),
                    lengths=(1.0,), grid=TINY, widths=widths, jobs=1)
