"""naspole size: its targets, its choice of candidate, its bad input and the committed record it wrote."""

import math
from dataclasses import replace
import re
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from naspole import predict, report, size
from naspole.cli import main
from naspole.predict import Figures, Point
from naspole.size import Choice, Outcome, SizeError, Target

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "sizing/miller_ota.toml"
TARGETS = ROOT / "sizing/miller_ota.targets.toml"
LIMITS = ROOT / "signoff/miller_ota.limits.toml"
CONFIG = ROOT / "signoff/miller_ota.toml"
TABLES = ROOT / "build/tables"
TT = Point("tt", 27, "typ")


def record():
    with open(RECORD, "rb") as handle:
        return tomllib.load(handle)


def figures(**changed) -> Figures:
    values = {name: 1.0 for name in Figures.__dataclass_fields__}
    values.update(changed)
    return Figures(**values)


@pytest.fixture(autouse=True)
def search_state():
    size.Search.targets, size.Search.factor = [], 1.0
    yield


def targets():
    """The targets of the targets file as held, with no row listed, so that each test sees its miss."""
    found, _, factor = size.read_targets(TARGETS, LIMITS)
    return {target.row: replace(target, listed=None) for target in found}, factor


def test_targets_take_their_bounds_from_the_limits():
    found, factor = targets()
    assert found["dc_gain"].bound == pytest.approx(53.25) and found["dc_gain"].sense == 1
    assert found["gbw"].bound == pytest.approx(46)
    assert found["phase_margin"].bound == pytest.approx(63.5)
    assert found["supply_current"].bound == pytest.approx(340) and found["supply_current"].sense == -1
    assert found["offset_sigma"].bound == pytest.approx(1.8)
    assert found["offset_systematic"].bound == pytest.approx(0.21)
    assert found["slew"].bound == pytest.approx(23) and found["settling"].bound == pytest.approx(44)
    assert found["step_gain"].bound == pytest.approx(46)
    assert found["merit"].bound == 408 and found["merit"].at == "every point" and found["merit_tt"].at == "tt"
    assert found["dc_gain"].at == "every point" and found["noise"].at == "tt"


def test_sample_factor_against_the_chi_square_quantile():
    # chi-square at 0.95 with 39 degrees of freedom is 54.572 by the tables.
    assert size.sample_factor(40) == pytest.approx(math.sqrt(54.572 / 39), rel=1e-3)
    with pytest.raises(SizeError):
        size.sample_factor(2)


@pytest.mark.parametrize("row, inside, past", [
    ("dc_gain", 53.251, 53.249),
    ("gbw", 46.001, 45.999),
    ("phase_margin", 63.501, 63.499),
    ("supply_current", 339.99, 340.01),
    ("offset_systematic", -0.209, -0.211),
    ("offset_systematic", 0.209, 0.211),
    ("slew", 23.001, 22.999),
    ("settling", 43.999, 44.001),
    ("step_gain", 46.001, 45.999),
    ("psrr", 30.001, 29.999),
    ("cmrr", 60.001, 59.999),
    ("noise", 29.99, 30.01),
])
def test_a_candidate_just_inside_and_just_past_each_margin(row, inside, past):
    found, factor = targets()
    target = found[row]
    assert size.first_miss([target], {TT: figures(**dict.fromkeys(target.figures, inside))}, factor) is None
    missed = size.first_miss([target], {TT: figures(**dict.fromkeys(target.figures, past))}, factor)
    assert missed == (row, "tt 27 typ", pytest.approx(abs(past)))


def test_either_edge_misses_the_slew():
    slew = Target("slew", size.PREDICTED["slew"], 20.0, 1, "V/us", "every point")
    for rise, fall in ((19.9, 25.0), (25.0, 19.9)):
        missed = size.first_miss([slew], {TT: figures(slew_rise_vus=rise, slew_fall_vus=fall)}, 1.0)
        assert missed == ("slew", "tt 27 typ", pytest.approx(19.9))


def test_offset_reads_as_signoff_would_with_forty_samples():
    found, factor = targets()
    just = 1.8 / factor
    assert size.first_miss([found["offset_sigma"]], {TT: figures(offset_sigma_mv=just * 0.999)}, factor) is None
    assert size.first_miss([found["offset_sigma"]], {TT: figures(offset_sigma_mv=just * 1.001)}, factor)


def test_a_tt_target_ignores_other_points():
    found, factor = targets()
    hot = Point("ff", 125, "bcs")
    results = {hot: figures(noise_nv=40.0), TT: figures(noise_nv=20.0)}
    assert size.first_miss([found["noise"]], results, factor) is None


def test_counts_keep_the_offset_condition_whole():
    n5, n7, fingers = size.counts(8.2, 24.3, 4, Fraction(1, 4))
    assert Fraction(2 * 4 * n7, n5) / 4 == fingers
    with pytest.raises(SizeError):
        size.counts(1.0, 1.0, 1, Fraction(1, 7))


@pytest.mark.parametrize("wanted, fingers", [(0.4, 2), (2.99, 2), (3.01, 4), (4.99, 4), (5.01, 6)])
def test_the_mirror_rounds_to_whole_units_of_two(wanted, fingers):
    assert size.whole_units(wanted, size.MIRROR_UNITS) == fingers


@pytest.mark.parametrize("wanted, fingers", [(2.0, 8), (11.99, 8), (12.01, 16), (19.99, 16), (20.01, 24)])
def test_the_pair_rounds_to_four_units_of_even_fingers(wanted, fingers):
    assert size.whole_units(wanted, size.PAIR_UNITS * size.PAIR_UNIT_FINGERS) == fingers


def test_a_count_that_does_not_part_into_units_fails():
    assert size.units_of(size.Device("M3", predict.NMOS, 9.0, 1.0, 2)) == 2
    assert size.units_of(size.Device("M7", predict.PMOS, 36.0, 2.5, 18)) == 18
    assert size.units_of(size.Device("M6", predict.NMOS, 54.0, 1.0, 12)) is None
    with pytest.raises(SizeError, match="M1 has 6 fingers, which do not part into 4 units"):
        size.units_of(size.Device("M1", predict.PMOS, 52.5, 0.5, 6))


@pytest.mark.parametrize("bypass_pf", [0.0, 1.0])
def test_a_bypass_choice_writes_cb_between_rz_and_the_bias_cell(bypass_pf):
    data = record()
    choice = Choice(**{name: data["choices"][name] for name in size.CHOICES} | {"bypass_pf": bypass_pf})
    devices = size.design(choice, TABLES, choice.gbw_mhz * 1e6)
    outcome = Outcome(choice, devices, {TT: figures(p2_damping=None)})
    text = size.record_text(outcome)
    if not bypass_pf:
        assert "Cb" not in devices and "[Cb]" not in text
        return
    cb = devices["Cb"]
    tables = predict.Tables(TABLES, TT)
    assert predict.passives.capacitance(tables.passives, "typ", 27, cb.w, cb.l) == pytest.approx(1e-12, rel=0.01)
    assert text.index("[Rz]") < text.index("[Cb]") < text.index("[M12]")


def test_the_committed_record_keeps_the_offset_condition_exactly():
    data = record()
    ratio = lambda name: Fraction(str(data[name]["w"])) / Fraction(str(data[name]["l"]))
    assert ratio("M6") / ratio("M4") == 2 * ratio("M7") / ratio("M5")
    assert data["M6"]["w"] / data["M6"]["ng"] == data["M4"]["w"] / data["M4"]["ng"]


def test_the_committed_record_gives_the_units_of_the_layout():
    data = record()
    units = {"M1": 4, "M2": 4, "M3": 2, "M4": 2} | {name: data[name]["ng"] for name in size.SOURCES}
    assert {name for name, entry in data.items() if "units" in entry} == set(units)
    for name, count in units.items():
        assert data[name]["units"] == count and data[name]["ng"] % count == 0
    # One unit of M1 has an even finger count, so that both of its ends are sources.
    assert data["M1"]["ng"] // data["M1"]["units"] % 2 == 0
    assert len({data[name]["w"] / data[name]["units"] for name in size.SOURCES}) == 1
    assert len({data[name]["l"] for name in size.SOURCES}) == 1


def test_the_record_names_its_generator():
    assert RECORD.read_text().startswith("# Generated by `naspole size`")


def test_least_predicted_gbw_over_the_grid_holds_the_row():
    """DR1: the least GBW that the sizing predicts at any grid point is at least the row's 40 MHz."""
    predictions = record()["predictions"]
    assert len(predictions) == len(predict.grid())
    assert min(point["gbw_mhz"] for point in predictions.values()) >= 40


def test_our_corners_hold_each_worst_point_of_the_binding_rows():
    with open(CONFIG, "rb") as handle:
        ours = tomllib.load(handle)["corner"]
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)["corner"]
    corners = {report.grid_point(report.Corner(c["name"], c["process"], c["temp"], c.get("res", "typ"),
                                               c.get("cap", "typ"), c["vdd"])) for c in ours + locked}
    predictions = record()["predictions"]
    for name, sense in (("dc_gain_db", -1), ("gbw_mhz", -1), ("phase_margin_deg", -1), ("supply_current_ua", 1)):
        worst = max(predictions, key=lambda point: sense * predictions[point][name])
        assert worst in corners, f"{name} is worst at {worst}, which no corner runs"


def run_size(tmp_path, targets_path, capsys, choices=RECORD):
    out = tmp_path / "miller_ota.toml"
    out.write_text("kept\n")
    code = main(["size", "--targets", str(targets_path), "--tables", str(TABLES), "--out", str(out),
                 "--choices", str(choices), "--jobs", "2"])
    assert out.read_text() == "kept\n"
    return code, capsys.readouterr().err


def edited(tmp_path, old, new, source=TARGETS, name="targets.toml"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_choices_that_miss_a_target_name_row_point_and_figure(tmp_path, capsys):
    path = edited(tmp_path, "[targets.supply_current]\nmargin_percent = 15", "[targets.supply_current]\nmargin_percent = 90")
    code, said = run_size(tmp_path, path, capsys)
    assert code == 1
    assert re.search(r"the choices miss supply_current at most 40 uA: [0-9.]+ uA at "
                     r"(tt|ss|ff|sf|fs) -?[0-9]+ (bcs|typ|wcs)", said)


@pytest.mark.parametrize("old, new, message", [
    ("gbw_mhz = 49.3", "gbw_mhz = \"fast\"", "choices.gbw_mhz is not a number"),
    ("gbw_mhz = 49.3\n", "", "the choices lack gbw_mhz"),
    ("gbw_mhz = 49.3", "gbw_mhz = 49.3\nsecond_length = 1.5", "unknown second_length"),
    ("[choices]", "[chosen]", "no [choices] table"),
])
def test_bad_choices_fail_and_leave_the_record(tmp_path, capsys, old, new, message):
    choices = edited(tmp_path, old, new, RECORD, "choices.toml")
    code, said = run_size(tmp_path, TARGETS, capsys, choices)
    assert code == 1 and message in said


@pytest.mark.parametrize("old, new, message", [
    ("[targets.gbw]", "[targets.gbw\n", "not valid TOML"),
    ("[search]", "[options]", "unknown key options"),
    ("margin_percent = 15", "margin_percent = 15\nmargin_pct = 15", "unknown key margin_pct"),
    ("zero = [0.5, 1.5]", "zero = [0.5, 1.5]\nzeros = [1, 2]", "unknown choice zeros"),
    ("zero = [0.5, 1.5]", "zero = 0.5", "search.bounds.zero should be a list"),
    ("zero = [0.5, 1.5]", "zero = [1.5, 0.5]", "search.bounds.zero runs from 1.5 down to 0.5"),
    ("pair_length = [0.5, 2.0]", "pair_length = [0.6, 0.7]", "search.bounds.pair_length holds none"),
    ("seed = 1", "seed = 0", "search.seed should be a whole number"),
    ("budget = 60000", "budget = 6e4", "search.budget should be a whole number"),
    ("keep = 5\n", "", "search lacks keep"),
    ("margin = 3.25", "margin = \"3.25\"", "is not a number"),
    ("margin = 3.25", "margin = -3.25", "negative margin"),
    ("at = \"full supply\"", "at = \"low supply\"", "expected 'every point', 'full supply' or 'tt'"),
    ("min = 408", "min = \"408\"", "targets.merit.min is not a number"),
    ("min = 408", "max = 408", "targets.merit takes min and listed only"),
    ("[targets.dc_gain]", "[targets.dc_gain_at_hot]", "names no row"),
    ("[targets.dc_gain]", "[targets.startup]", "has no prediction"),
])
def test_bad_targets_fail_and_leave_the_record(tmp_path, capsys, old, new, message):
    code, said = run_size(tmp_path, edited(tmp_path, old, new), capsys)
    assert code == 1 and message in said


def test_missing_targets_file_fails(tmp_path, capsys):
    code, said = run_size(tmp_path, tmp_path / "none.toml", capsys)
    assert code == 1 and "no such targets file" in said


def test_the_committed_record_is_what_naspole_size_writes_from_its_choices(tmp_path, capsys):
    """DR17: the record keeps its choices, and CI writes the same sizes and predictions from them in seconds."""
    out = tmp_path / "miller_ota.toml"
    assert main(["size", "--tables", str(TABLES), "--out", str(out), "--choices", str(RECORD)]) == 0
    assert out.read_text() == RECORD.read_text(), "run `make size` and commit sizing/miller_ota.toml"


def test_each_listed_target_names_a_pending_row():
    found, _, _ = size.read_targets(TARGETS, LIMITS)
    rows = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    listed = [target.listed for target in found if target.listed]
    assert listed and all(row in rows for row in listed)


def test_a_listed_target_stops_no_sizing_but_an_unlisted_one_does():
    found, factor = targets()
    gbw = found["gbw"]
    results = {TT: figures(gbw_mhz=gbw.bound - 1)}
    assert size.first_miss([gbw], results, factor)[0] == "gbw"
    listed = Target(gbw.row, gbw.figures, gbw.bound, gbw.sense, gbw.unit, gbw.at, "naspole:size:gbw_margin")
    assert size.first_miss([listed], results, factor) is None


def test_a_listed_target_must_name_a_pending_row(tmp_path, capsys):
    path = edited(tmp_path, 'listed = "naspole:size:gain_margin"', 'listed = "gain"')
    code, said = run_size(tmp_path, path, capsys)
    assert code == 1 and "targets.dc_gain.listed should name a row naspole:" in said



@pytest.mark.parametrize("order", [1, -1])
def test_reach_counts_each_target_and_takes_the_best_worst_in_both_orders(order):
    gain = Target("dc_gain", size.PREDICTED["dc_gain"], 53.0, 1, "dB", "every point")
    hot = Point("ff", 125, "bcs")
    near = Outcome(None, None, {TT: figures(dc_gain_db=56.0), hot: figures(dc_gain_db=52.9)})
    past = Outcome(None, None, {TT: figures(dc_gain_db=57.0), hot: figures(dc_gain_db=53.1)})
    unpredicted = Outcome(None, None, None, ("headroom", "ss -40 wcs 1.08V", None))
    lines = size.reach([near, past, unpredicted][::order], [gain], 1.0)
    assert lines[0] == "of the 2 candidates that were predicted:"
    assert lines[1].endswith("met by 1, best worst 53.1 dB")


def test_reach_of_no_predicted_candidate_says_so():
    gain = Target("dc_gain", size.PREDICTED["dc_gain"], 53.0, 1, "dB", "every point")
    lines = size.reach([Outcome(None, None, None, ("sizing", "no sizing", None))], [gain], 1.0)
    assert lines[1].endswith("not predicted")


@pytest.mark.parametrize("order", [1, -1])
def test_reach_of_an_upper_bound_takes_the_least_worst_in_both_orders(order):
    current = Target("supply_current", size.PREDICTED["supply_current"], 340.0, -1, "uA", "every point")
    hot = Point("ff", 125, "bcs")
    near = Outcome(None, None, {TT: figures(supply_current_ua=200.0), hot: figures(supply_current_ua=339.0)})
    past = Outcome(None, None, {TT: figures(supply_current_ua=150.0), hot: figures(supply_current_ua=341.0)})
    lines = size.reach([near, past][::order], [current], 1.0)
    assert lines[1].endswith("met by 1, best worst 339 uA")


def test_the_merit_just_inside_and_just_past_its_bound_at_every_point_and_at_tt():
    found, factor = targets()
    hot = Point("ff", 125, "bcs")
    # 40.8 MHz times 2 pF over 200 uA is 408 MHz pF/mA.
    inside, past = figures(gbw_mhz=40.81, supply_current_ua=200.0), figures(gbw_mhz=40.79, supply_current_ua=200.0)
    assert size.first_miss([found["merit"]], {TT: inside}, factor) is None
    assert size.first_miss([found["merit"]], {TT: inside, hot: past}, factor) == ("merit", "ff 125 bcs",
                                                                                 pytest.approx(407.9))
    tt_inside = figures(gbw_mhz=69.81, supply_current_ua=200.0)
    assert size.first_miss([found["merit_tt"]], {TT: tt_inside, hot: past}, factor) is None
    assert size.first_miss([found["merit_tt"]], {TT: figures(gbw_mhz=69.79, supply_current_ua=200.0)}, factor)


def test_a_full_supply_target_ignores_the_low_supply_points():
    found, factor = targets()
    slew = found["slew"]
    assert slew.at == "full supply"
    low = Point("ss", -40, "wcs", 1.08)
    cold = Point("ss", -40, "wcs")
    assert size.first_miss([slew], {TT: figures(slew_rise_vus=30.0, slew_fall_vus=30.0),
                                    low: figures(slew_rise_vus=10.0, slew_fall_vus=10.0)}, factor) is None
    missed = size.first_miss([slew], {cold: figures(slew_rise_vus=22.9, slew_fall_vus=30.0)}, factor)
    assert missed == ("slew", "ss -40 wcs", pytest.approx(22.9))
