"""The rppd and cmim table: hand checks at typ, and its bad input."""

from pathlib import Path

import numpy as np
import pytest

from naspole.devices import passives
from naspole.devices.lookup import RangeError, TableError

TABLES = Path(__file__).resolve().parent.parent / "build/tables"


@pytest.fixture(scope="module")
def table():
    return passives.read(TABLES)


def test_cmim_against_the_kit_model_by_hand(table):
    # cmim_core has CJ = 1.5 fF/um2 and CJSW = 40 aF/um at typ, and CJ is 0.9 times that at bcs.
    assert passives.capacitance(table, "typ", 27, 24, 24) == pytest.approx(1.5e-15 * 576 + 40e-18 * 96, rel=1e-3)
    assert passives.capacitance(table, "bcs", 27, 24, 24) == pytest.approx(0.9 * 1.5e-15 * 576 + 40e-18 * 96,
                                                                           rel=1e-3)


def test_rppd_against_its_sheet_resistance_by_hand(table):
    # 260 Ohm per square over 48 by 0.506 um, and 35 Ohm um of each head over the width.
    estimate = 260 * 48 / 0.506 + 2 * 35 / 0.5
    assert passives.resistance(table, "typ", 27, 0.5, 48) == pytest.approx(estimate, rel=0.03)


def test_rppd_is_linear_in_its_length(table):
    values = table.rppd[table.corners.index("wcs"), -1, 0]
    fit = np.polyfit(table.rppd_l, values, 1)
    assert np.max(np.abs(np.polyval(fit, table.rppd_l) / values - 1)) < 1e-5


def test_corners_and_temperatures_move_the_right_way(table):
    resistance = {corner: passives.resistance(table, corner, 27, 0.5, 11) for corner in ("bcs", "typ", "wcs")}
    assert resistance["bcs"] < resistance["typ"] < resistance["wcs"]
    assert passives.resistance(table, "typ", 125, 0.5, 11) > passives.resistance(table, "typ", -40, 0.5, 11)


@pytest.mark.parametrize("call, message", [
    (lambda t: passives.resistance(t, "typ", 27, 0.7, 10), "rppd width 0.7 um is not one of"),
    (lambda t: passives.resistance(t, "typ", 27, 0.5, 101), "rppd length = 101 um lies outside"),
    (lambda t: passives.capacitance(t, "typ", 27, 4, 24), "cmim width = 4 um lies outside"),
    (lambda t: passives.capacitance(t, "nokit", 27, 24, 24), "no passives corner 'nokit'"),
    (lambda t: passives.capacitance(t, "typ", 50, 24, 24), "no passives at 50 degC"),
])
def test_outside_the_table(table, call, message):
    with pytest.raises(RangeError, match=message):
        call(table)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(TableError, match="run `naspole tables` first"):
        passives.read(tmp_path)
    (tmp_path / passives.NAME).write_bytes(b"not a table")
    with pytest.raises(TableError, match="not a readable table"):
        passives.read(tmp_path)
    with np.load(TABLES / passives.NAME) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["cmim"] = arrays["cmim"][:, :, :2]
    np.savez(tmp_path / passives.NAME, **arrays)
    with pytest.raises(TableError, match="cmim should hold positive numbers"):
        passives.read(tmp_path)


def test_deck_measures_every_part():
    text = passives.deck_text("wcs", 125, (0.5,), (10.0, 20.0), (5.0,))
    assert ".lib cornerRES.lib res_wcs" in text and ".lib cornerCAP.lib cap_wcs" in text and ".temp 125" in text
    assert text.count("print rppd_") == 2 and text.count("print cmim_") == 1


def test_a_value_missing_from_ngspice_fails(tmp_path, monkeypatch):
    whole = passives.deck_text
    monkeypatch.setattr(passives, "deck_text", lambda *values: whole(*values).replace("print cmim_0_0\n", ""))
    with pytest.raises(passives.SweepError, match="no positive cmim_0_0"):
        passives.measure(tmp_path, "typ", 27, (0.5,), (10.0,), (5.0,))
