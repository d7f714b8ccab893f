"""naspole measure: the worst signoff figure of each measured target, and its bad input."""

import json
from pathlib import Path

import pytest

from naspole import measure
from naspole.size import SizeError

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "sizing/miller_ota.targets.toml"
LIMITS = ROOT / "signoff/miller_ota.limits.toml"
BOUNDS = measure.read_bounds(TARGETS, LIMITS)


def limits_with(folder: Path, row: str, change) -> Path:
    """A copy of the limits file with the row's [[spec]] block changed by change, a function of its text."""
    blocks = LIMITS.read_text().split("[[spec]]\n")
    found = [index for index, block in enumerate(blocks) if block.startswith(f'name = "{row}"\n')]
    assert len(found) == 1, f"no single row {row} in {LIMITS}"
    blocks[found[0]] = change(blocks[found[0]])
    path = folder / "limits.toml"
    path.write_text("[[spec]]\n".join(blocks))
    return path


def test_the_targets_file_gives_every_measured_bound_and_the_limits_file_its_sense():
    assert BOUNDS["gbw"] == (46, 1) and BOUNDS["phase_margin"] == (60, 1) and BOUNDS["merit"] == (408, 1)
    assert BOUNDS["supply_current"] == (340, -1) and BOUNDS["settling"] == (50, -1)
    assert BOUNDS["offset_systematic"] == (0.3, 0)
    # step_gain is a row of signoff/miller_ota.toml itself, with a min.
    assert BOUNDS["step_gain"] == (43, 1)
    assert set(BOUNDS) == {"dc_gain", "gbw", "phase_margin", "supply_current", "offset_sigma", "offset_systematic",
                           "area", "slew", "settling", "step_gain", "merit", "merit_tt"}


@pytest.mark.parametrize("row, old, new, sense", [("gbw", "min", "max", -1), ("supply_current", "max", "min", 1)])
def test_a_min_row_and_a_max_row_are_judged_on_the_side_the_limits_file_gives(tmp_path, row, old, new, sense):
    assert BOUNDS[row][1] == -sense
    limits = limits_with(tmp_path, row, lambda block: block.replace(f"\n{old} = ", f"\n{new} = "))
    bound, found = measure.read_bounds(TARGETS, limits)[row]
    assert (bound, found) == (BOUNDS[row][0], sense)
    above, below = bound * 1.01, bound * 0.99
    for order in (1, -1):
        judged = measure.judge({row: [(above, "tt"), (below, "ss_hot")][::order]}, {row: (bound, found)})[0]
        assert judged.where == ("ss_hot" if sense > 0 else "tt") and not judged.met
    for value, met in ((above, sense > 0), (below, sense < 0)):
        assert measure.judge({row: [(value, "tt")]}, {row: (bound, found)})[0].met is met


def test_a_measured_row_missing_from_the_limits_file_fails(tmp_path):
    limits = limits_with(tmp_path, "gbw", lambda block: block.replace('name = "gbw"', 'name = "gbw_unity"'))
    with pytest.raises(SizeError, match="gbw names no row"):
        measure.read_bounds(TARGETS, limits)


@pytest.mark.parametrize("text, message", [
    (None, "no such limits file"),
    ("[[spec]\nname = ", "not valid TOML"),
])
def test_a_missing_or_garbled_limits_file_fails(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(SizeError, match=message):
        measure.read_bounds(TARGETS, limits)


@pytest.mark.parametrize("text, message", [
    ("[measured]\n", "no \\[measured\\] table"),
    ("[measured]\ngbw = 46\nstartup = 5\n", "startup has no target"),
    ("[measured]\ngbw = \"fast\"\n", "not a number"),
])
def test_a_measured_table_without_bounds_or_a_target_fails(tmp_path, text, message):
    targets = tmp_path / "targets.toml"
    kept = TARGETS.read_text().split("[measured]")[0]
    targets.write_text(kept + text)
    with pytest.raises(SizeError, match=message):
        measure.read_bounds(targets, LIMITS)


@pytest.mark.parametrize("row, inside, past", [
    ("dc_gain", 53.01, 52.99),
    ("gbw", 46.01, 45.99),
    ("phase_margin", 60.01, 59.99),
    ("supply_current", 339.9, 340.1),
    ("offset_sigma", 1.79, 1.81),
    ("offset_systematic", -0.299, -0.301),
    ("offset_systematic", 0.299, 0.301),
    ("area", 4499.0, 4501.0),
    ("slew", 20.01, 19.99),
    ("settling", 49.9, 50.1),
    ("step_gain", 43.01, 42.99),
])
def test_a_figure_just_inside_and_just_past_each_bound(row, inside, past):
    for value, met in ((inside, True), (past, False)):
        judged = measure.judge({row: [(value, "tt")]}, {row: BOUNDS[row]})
        assert judged[0].met is met and judged[0].value == value


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_in_both_orders(order):
    values = {"gbw": [(50.0, "tt"), (44.0, "ss_hot")][::order],
              "settling": [(40.0, "tt"), (60.0, "ss_cold")][::order],
              "offset_systematic": [(0.1, "tt"), (-0.4, "ss_hot")][::order]}
    bounds = {"gbw": (46, 1), "settling": (50, -1), "offset_systematic": (0.3, 0)}
    judged = {item.row: item for item in measure.judge(values, bounds)}
    assert (judged["gbw"].value, judged["gbw"].where) == (44.0, "ss_hot")
    assert (judged["settling"].value, judged["settling"].where) == (60.0, "ss_cold")
    assert judged["offset_systematic"].value == -0.4 and not judged["offset_systematic"].met


def test_the_merit_at_the_worst_corner_and_at_tt():
    # 46 MHz at 200 uA is 460 MHz pF/mA, 50 MHz at 125 uA is 800.
    values = {"gbw": [(50.0, "tt"), (46.0, "ss_hot")], "supply_current": [(125.0, "tt"), (200.0, "ss_hot")]}
    judged = measure.judge(values, {"merit": (408, 1), "merit_tt": (698, 1)})
    assert judged[0].value == pytest.approx(460.0) and judged[0].where == "ss_hot" and judged[0].met
    assert judged[1].value == pytest.approx(800.0) and judged[1].where == "tt" and judged[1].met


def test_a_missing_row_or_file_fails(tmp_path):
    with pytest.raises(SizeError, match="measured no gbw"):
        measure.judge({}, {"gbw": (46, 1)})
    with pytest.raises(SizeError, match="no corner measures both"):
        measure.judge({"gbw": [(50.0, "tt")]}, {"merit": (408, 1)})
    with pytest.raises(SizeError, match="is missing"):
        measure.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("name,place,value\n", "no header"),
    ("row,where,value,unit,netlist\ngbw,tt,fast,MHz,layout\n", "unreadable line"),
    ("row,where,value,unit,netlist\ngbw\n", "unreadable line"),
])
def test_a_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SizeError, match=message):
        measure.read_values(path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_merit_in_both_orders(order):
    # 46 MHz at 225 uA is 408.9 MHz pF/mA, just inside, and 46 MHz at 226 uA 407.1, just past.
    values = {"gbw": [(46.0, "ss_hot"), (46.0, "ff_hot")][::order],
              "supply_current": [(225.0, "ss_hot"), (226.0, "ff_hot")][::order]}
    judged = measure.judge(values, {"merit": (408, 1)})[0]
    assert judged.where == "ff_hot" and judged.value == pytest.approx(407.08, abs=0.01) and not judged.met


@pytest.mark.parametrize("statuses, expected", [
    ({"drc": "pass", "lvs": "pass", "pex": "pass", "spec": "fail"}, []),
    ({"drc": "pass", "lvs": "fail", "pex": "pass", "spec": "fail"}, ["lvs"]),
    ({"drc": "pass", "pex": "pass"}, ["lvs"]),
])
def test_a_layout_that_fails_a_drawn_check_is_not_judged(tmp_path, statuses, expected):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {name: {"status": status} for name, status in statuses.items()}}))
    assert measure.drawn_failures(report) == expected


@pytest.mark.parametrize("text", [None, "{", '{"verdict": "SIGNOFF FAIL"}'])
def test_a_missing_or_garbled_report_fails(tmp_path, text):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(SizeError, match="no readable checks"):
        measure.drawn_failures(report)


def test_the_margin_is_relative_to_the_bound_on_the_right_side():
    lower = measure.Measured("gbw", 50.0, "tt", 46.0, 1)
    upper = measure.Measured("settling", 55.0, "ss_cold", 50.0, -1)
    either = measure.Measured("offset_systematic", -0.27, "ss_hot", 0.3, 0)
    assert measure.margin(lower) == pytest.approx(4 / 46) and measure.margin(upper) == pytest.approx(-0.1)
    assert measure.margin(either) == pytest.approx(0.1)
