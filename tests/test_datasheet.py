"""The datasheet generator's picks and refusals on small CACE runs written here."""
import pytest

from naspole import datasheet
from naspole.datasheet import DatasheetError


def rows(values):
    return [{"run": f"run_{n}", "corner": corner, "temperature": str(temp), "pm_deg": value}
            for n, (corner, temp, value) in enumerate(values)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_and_greatest_in_both_orders(order):
    found = rows([("ss", 125, "61.5"), ("ff", -40, "75.0"), ("tt", 27, "70.0")][::order])
    (least, at_least), (most, at_most) = datasheet.extremes(found, "pm_deg")
    assert (least, at_least, most, at_most) == (61.5, "ss 125 degC", 75.0, "ff -40 degC")


def test_a_figure_that_no_run_gives_fails():
    with pytest.raises(DatasheetError, match="no run gives pm_deg"):
        datasheet.extremes(rows([("tt", 27, "failed")]), "pm_deg")


def test_the_typical_row_is_tt_at_27_degc():
    found = rows([("ss", 27, "1"), ("tt", -40, "2"), ("tt", 27, "3")])
    assert datasheet.typical_row(found)["pm_deg"] == "3"
    with pytest.raises(DatasheetError, match="no run at tt"):
        datasheet.typical_row(found[:2])


@pytest.mark.parametrize(("text", "message"), [
    ("frequency re im\n1 2 3\n", "fewer than two rows"),
    ("1 2\n3 4\n", "fewer than two rows"),
])
def test_a_short_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.columns(path, 3)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.columns(tmp_path / "loop_gain.txt", 3)


def test_an_unknown_unit_fails():
    with pytest.raises(DatasheetError, match="unit 'furlong'"):
        datasheet.scale_of("furlong")


def test_a_missing_signoff_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="signoff has not run"):
        datasheet.signoff_table(tmp_path)
