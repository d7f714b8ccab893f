"""The Verilog-A model beside the extracted netlist at tt and ss_hot, and the bounds that judge them."""
import os
from pathlib import Path

import pytest

from naspole import views
from naspole.report import read_configuration
from naspole.views import Bound, ViewError, judge, read_bounds

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "views.md"
TABLE = """\
# Views

## Bounds

| figure | printed as | bound |
|---|---|---|
| dc gain | `gain_db` | 1 dB |
| slew of each edge | `slew_rise_vus` and `slew_fall_vus` | 15 percent |
"""


def test_the_doc_bounds_every_figure_the_decks_print():
    bounds = read_bounds(DOC)
    assert set(bounds) == {name for names in views.PRINTED.values() for name in names}
    assert bounds["gain_db"] == Bound("gain_db", 1, "dB")
    assert bounds["settle_fall_ns"] == Bound("settle_fall_ns", 20, "percent")


def write(tmp_path, text):
    doc = tmp_path / "views.md"
    doc.write_text(text)
    return doc


def test_a_small_table_is_read(tmp_path):
    bounds = read_bounds(write(tmp_path, TABLE))
    assert bounds == {"gain_db": Bound("gain_db", 1, "dB"), "slew_rise_vus": Bound("slew_rise_vus", 15, "percent"),
                      "slew_fall_vus": Bound("slew_fall_vus", 15, "percent")}


@pytest.mark.parametrize(("old", "new", "message"), [
    ("## Bounds", "## Limits", "no section"),
    ("|---|---|---|", "|---|---|", "no table"),
    ("| 1 dB |", "| 1 |", "can't read"),
    ("| 1 dB |", "| 1 mV |", "can't read"),
    ("| 1 dB |", "| about 1 dB |", "can't read"),
    ("`gain_db`", "gain_db", "other than in backticks"),
    ("`gain_db`", "`gain_db` or so", "other than in backticks"),
    ("`slew_fall_vus`", "`slew_rise_vus`", "twice"),
])
def test_a_garbled_bounds_table_fails(tmp_path, old, new, message):
    with pytest.raises(ViewError, match=message):
        read_bounds(write(tmp_path, TABLE.replace(old, new)))


def test_a_missing_doc_fails(tmp_path):
    with pytest.raises(ViewError, match="missing"):
        read_bounds(tmp_path / "views.md")


BOUNDS = {"gain_db": Bound("gain_db", 1, "dB"), "gbw_mhz": Bound("gbw_mhz", 10, "percent")}


@pytest.mark.parametrize(("model", "within"), [
    ({"gain_db": 55.99, "gbw_mhz": 100}, True),
    ({"gain_db": 56.01, "gbw_mhz": 100}, False),
    ({"gain_db": 54.01, "gbw_mhz": 100}, True),
    ({"gain_db": 53.99, "gbw_mhz": 100}, False),
    ({"gain_db": 55, "gbw_mhz": 109.9}, True),
    ({"gain_db": 55, "gbw_mhz": 110.1}, False),
    ({"gain_db": 55, "gbw_mhz": 90.1}, True),
    ({"gain_db": 55, "gbw_mhz": 89.9}, False),
])
def test_each_bound_just_inside_and_just_past_on_both_sides(model, within):
    differences = judge(model, {"gain_db": 55, "gbw_mhz": 100}, BOUNDS)
    assert all(found.within for found in differences) is within


def test_a_relative_difference_is_of_the_extracted_figure():
    differences = {found.figure: found for found in judge({"gain_db": 55, "gbw_mhz": 110}, {"gain_db": 55, "gbw_mhz": 100},
                                                          BOUNDS)}
    assert differences["gbw_mhz"].amount == pytest.approx(10)
    differences = {found.figure: found for found in judge({"gain_db": 55, "gbw_mhz": 100}, {"gain_db": 55, "gbw_mhz": 110},
                                                          BOUNDS)}
    assert differences["gbw_mhz"].amount == pytest.approx(-100 / 11)


@pytest.mark.parametrize(("model", "extracted", "message"), [
    ({"gain_db": 55}, {"gain_db": 55, "gbw_mhz": 100}, "model view gives no gbw_mhz"),
    ({"gain_db": 55, "gbw_mhz": 100}, {"gbw_mhz": 100}, "extracted view gives no gain_db"),
    ({"gain_db": float("nan"), "gbw_mhz": 100}, {"gain_db": 55, "gbw_mhz": 100}, "model view gives no gain_db"),
    ({"gain_db": 55, "gbw_mhz": 100}, {"gain_db": 55, "gbw_mhz": 0}, "as 0"),
    ({"gain_db": 55, "gbw_mhz": 100, "pm_deg": 60}, {"gain_db": 55, "gbw_mhz": 100}, "no bound for pm_deg"),
])
def test_a_missing_or_unjudged_figure_fails(model, extracted, message):
    with pytest.raises(ViewError, match=message):
        judge(model, extracted, BOUNDS)


def test_a_run_without_its_files_fails(tmp_path):
    corner = read_configuration(ROOT / "signoff" / "miller_ota.toml", ROOT).corners["tt"]
    with pytest.raises(ViewError, match="missing"):
        views.run_view("model", corner, ROOT / "veriloga" / "compare_loop.spice", tmp_path / "run",
                       tmp_path / "none.spice", ROOT / "veriloga" / "miller_ota.models.spice", tmp_path / "none.osdi")


@pytest.fixture(scope="module")
def compared():
    corners = read_configuration(ROOT / "signoff" / "miller_ota.toml", ROOT).corners
    workers = min(4, len(os.sched_getaffinity(0)))
    found = views.compare([corners[name] for name in views.CORNERS], ROOT / "veriloga", ROOT / "build" / "views",
                          ROOT / "build" / "extracted" / "miller_ota.spice", ROOT / "veriloga" / "miller_ota.models.spice",
                          ROOT / "build" / "veriloga" / "miller_ota.osdi", workers)
    (ROOT / "build" / "views" / "compare.md").write_text(views.table(found, read_bounds(DOC)))
    return found


@pytest.mark.parametrize("corner", views.CORNERS)
def test_the_model_follows_the_extracted_netlist(compared, corner):
    differences = judge(compared[corner]["model"], compared[corner]["extracted"], read_bounds(DOC))
    misses = [f"{found.figure} {found.model:.4g} against {found.extracted:.4g}" for found in differences if not found.within]
    assert not misses, f"past the bounds of doc/views.md at {corner}: {', '.join(misses)}"
