"""naspole crossings: the table's ranges and refusals, the written configuration, the worst crossing and a bad run."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from naspole import crossings
from naspole.cli import main
from naspole.crossings import Crossing, CrossingError, Row

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "signoff/crossings.toml"
CONFIG = ROOT / "signoff/miller_ota.toml"
HEADER = "row,where,value,unit,netlist\n"
GBW = Row("gbw", "loop.gbw_mhz", 40.0, None, "MHz", False)
CURRENT = Row("supply_current", "op.idd_ua", None, 400.0, "uA", False)
SLEW = Row("slew", "tran.slew_vus", 20.0, None, "V/us", True)


def table(tmp_path, **changes) -> Path:
    """The committed table with some of its lines changed, written to tmp_path."""
    lines = {"range_temp": "temp = [-40, 125]", "range_vdd": "vdd = [1.08, 1.32]",
             "process": 'process = ["tt", "ss", "ff", "sf", "fs"]', "temp": "temp = [-40, 27, 125]",
             "res": 'res = ["bcs", "wcs"]', "cap": 'cap = ["bcs", "wcs"]', "vdd": "vdd = [1.2, 1.08]"}
    lines.update(changes)
    text = "\n".join(["[range]", lines["range_temp"], lines["range_vdd"], "", "[crossings]"]
                     + [lines[key] for key in ("process", "temp", "res", "cap", "vdd") if lines[key]]) + "\n"
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    return path


def test_the_committed_table_gives_120_crossings_with_regular_names():
    found = crossings.read_table(TABLE)
    assert len(found) == 120
    names = [crossing.name for crossing in found]
    assert len(set(names)) == 120
    assert "ss_m40_rwcs_cbcs_1v08" in names and "ff_125_rbcs_cwcs_1v20" in names
    assert all(re.fullmatch(r"(tt|ss|ff|sf|fs)_(m40|27|125)_r(bcs|wcs)_c(bcs|wcs)_1v(20|08)", name) for name in names)


def test_the_temperature_range_is_the_specifications():
    header = (ROOT / "signoff/miller_ota.limits.toml").read_text().splitlines()[:3]
    stated = re.search(r"(-?\d+) to (-?\d+) degC", " ".join(header))
    ranges = tomllib.loads(TABLE.read_text())["range"]
    assert stated and [int(stated.group(1)), int(stated.group(2))] == ranges["temp"]


@pytest.mark.parametrize("line, message", [
    ("temp = [-40, 27, 125.01]", "temp 125.01 degC lies outside the range -40 to 125 degC"),
    ("temp = [-40.01, 27, 125]", "temp -40.01 degC lies outside the range"),
    ("vdd = [1.2, 1.079]", "vdd 1.079 V lies outside the range 1.08 to 1.32 V"),
    ("vdd = [1.321, 1.08]", "vdd 1.321 V lies outside the range"),
])
def test_a_temperature_or_supply_just_past_the_range_fails(tmp_path, line, message):
    key = line.split()[0]
    with pytest.raises(CrossingError, match=re.escape(message)):
        crossings.read_table(table(tmp_path, **{key: line}))


@pytest.mark.parametrize("line", ["temp = [-40, 124.99, 125]", "temp = [-40, -39.99]",
                                  "vdd = [1.08, 1.32]", "vdd = [1.0801, 1.3199]"])
def test_a_temperature_or_supply_at_or_just_inside_the_range_passes(tmp_path, line):
    key = line.split()[0]
    found = crossings.read_table(table(tmp_path, **{key: line}))
    entries = len(tomllib.loads(line)[key])
    assert len(found) == 5 * 2 * 2 * (3 * entries if key == "vdd" else 2 * entries)


@pytest.mark.parametrize("changes, message", [
    ({"process": 'process = ["tt", "xx"]'}, "process 'xx' is none of the kit's"),
    ({"res": 'res = ["bcs", "typ"]'}, "res 'typ' is neither bcs nor wcs"),
    ({"cap": 'cap = "bcs"'}, "crossings.cap is not a list"),
    ({"temp": 'temp = ["hot"]'}, "temp 'hot' is not a number"),
    ({"vdd": "vdd = [true]"}, "vdd True is not a number"),
    ({"temp": "temp = []"}, "crossings.temp is not a list with at least one entry"),
    ({"temp": "temp = [27, 27]"}, "repeats an entry"),
    ({"vdd": ""}, "crossings.vdd is not a list"),
    ({"vdd": "vdd = [1.2]\nsupply = [1.2]"}, "unknown key supply"),
    ({"range_vdd": "vdd = [1.32, 1.08]"}, "range.vdd must be two numbers in V, the lower first"),
    ({"range_vdd": "vdd = [1.08]"}, "range.vdd must be two numbers"),
    ({"range_vdd": ""}, "range must give exactly temp and vdd"),
    ({"vdd": "vdd = [1.2, 1.08"}, "is not TOML"),
])
def test_a_garbled_or_unknown_entry_fails(tmp_path, changes, message):
    with pytest.raises(CrossingError, match=re.escape(message)):
        crossings.read_table(table(tmp_path, **changes))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CrossingError, match="is missing"):
        crossings.read_table(tmp_path / "crossings.toml")


def test_the_written_configuration_has_every_crossing_with_its_keys():
    found = crossings.read_table(TABLE)
    written = tomllib.loads(crossings.configuration(found, "signoff/miller_ota.toml", "signoff/crossings.toml"))
    assert written["include"] == "signoff/miller_ota.toml"
    corners = written["corner"]
    assert len(corners) == 120
    assert all(set(corner) == {"name", "process", "vdd", "temp", "res", "cap"} for corner in corners)
    assert {(c["process"], c["temp"], c["res"], c["cap"], c["vdd"]) for c in corners} == {
        (p, t, r, c, v) for p in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 125)
        for r in ("bcs", "wcs") for c in ("bcs", "wcs") for v in (1.2, 1.08)}
    low = next(corner for corner in corners if corner["name"] == "ss_m40_rwcs_cbcs_1v08")
    assert (low["process"], low["temp"], low["res"], low["cap"], low["vdd"]) == ("ss", -40, "wcs", "bcs", 1.08)


def test_signoff_reads_the_written_configuration(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH, so the written configuration can't be validated")
    path = tmp_path / "miller_ota.toml"
    path.write_text(crossings.configuration(crossings.read_table(TABLE), "signoff/miller_ota.toml", "table"))
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_the_rows_of_the_three_benches_and_their_senses():
    rows = {row.name: row for row in crossings.read_rows(CONFIG, ROOT)}
    assert list(rows) == ["dc_gain", "gbw", "phase_margin", "supply_current", "step_gain", "slew", "settling"]
    assert (rows["gbw"].low, rows["gbw"].high, rows["gbw"].stretch) == (40, None, False)
    assert (rows["supply_current"].low, rows["supply_current"].high) == (None, 400)
    assert rows["settling"].high == 50 and rows["settling"].stretch and rows["step_gain"].low == 40


SPLIT = ('[[spec]]\nname = "step_gain"\nfigure = "tran.step_gain_db"\nmin = 40\ncorners = ["tt"]\nreason = "r"\n\n'
         '[[spec]]\nname = "step_gain_low_supply"\nfigure = "tran.step_gain_db"\nmin = {low}\nstretch = true\n'
         'corners = ["low"]\nreason = "r"\n')


@pytest.mark.parametrize("low, names", [(40, ["step_gain"]), (41, ["step_gain", "step_gain_low_supply"])])
def test_a_row_split_by_corners_is_judged_once(tmp_path, low, names):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff/miller_ota.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n' + SPLIT.format(low=low))
    rows = crossings.read_rows(config, tmp_path)
    assert [row.name for row in rows] == names
    assert not rows[0].stretch


A = Crossing("ss", 125.0, "wcs", "wcs", 1.08)
B = Crossing("ff", -40.0, "bcs", "bcs", 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_crossing_in_both_orders(order):
    found = [A, B][::order]
    values = {("gbw", A.name): [44.0], ("gbw", B.name): [61.0],
              ("supply_current", A.name): [180.0], ("supply_current", B.name): [310.0],
              ("slew", A.name): [24.0, 19.5], ("slew", B.name): [30.0, 21.0]}
    judged = {item.row.name: item for item in crossings.judge([GBW, CURRENT, SLEW], found, values)}
    assert (judged["gbw"].worst.crossing, judged["gbw"].worst.value) == (A, 44.0)
    assert (judged["supply_current"].worst.crossing, judged["supply_current"].worst.value) == (B, 310.0)
    assert (judged["slew"].worst.crossing, judged["slew"].worst.value) == (A, 19.5)
    assert [place.crossing for place in judged["slew"].misses] == [A]


@pytest.mark.parametrize("row, inside, past", [(GBW, 40.01, 39.99), (CURRENT, 399.9, 400.1)])
def test_a_figure_just_inside_and_just_past_its_bound(row, inside, past):
    judged = crossings.judge([row], [A, B], {(row.name, A.name): [inside], (row.name, B.name): [past]})[0]
    assert [place.crossing for place in judged.misses] == [B]
    assert crossings.binding_misses([judged])[0][:2] == (B, row)


def test_a_crossing_without_a_value_is_a_miss_and_its_log_is_read(tmp_path):
    clean = tmp_path / "spec/op" / A.name
    clean.mkdir(parents=True)
    (clean / "run.log").write_text("idd_ua = 2.1e+02\n")
    voided = tmp_path / "spec/op" / B.name
    voided.mkdir(parents=True)
    (voided / "run.log").write_text("idd_ua = 4.5e+02\nError: measure  out_v  when(WHEN) : out of interval\n")
    judged = crossings.judge([CURRENT], [A, B], {}, tmp_path)[0]
    assert judged.places[0].value == 210.0 and judged.places[0].logged
    assert judged.places[1].value is None and judged.places[1].printed == 450.0
    assert judged.worst.crossing == A and [place.crossing for place in judged.misses] == [B]
    without = crossings.judge([CURRENT], [A, B], {})[0]
    assert without.worst is None and len(without.misses) == 2


def values_file(tmp_path, text: str) -> Path:
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="is missing, so the study has not run"):
        crossings.read_values(tmp_path / "values.csv", [A])


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns"),
    ("name,place,value\n", "does not start with the columns"),
    (HEADER + f"gbw,{A.name},fast,MHz,layout\n", "line 2 is garbled"),
    (HEADER + f"gbw,{A.name}\n", "line 2 is garbled"),
    (HEADER + "gbw,tt,50.0,MHz,layout\n", "at tt, which is no crossing of the table"),
    (HEADER + f"gbw,{A.name},50.0,MHz,schematic\n", "on the schematic netlist"),
    (HEADER, "holds no value"),
])
def test_a_garbled_values_file_fails(tmp_path, text, message):
    with pytest.raises(CrossingError, match=re.escape(message)):
        crossings.read_values(values_file(tmp_path, text), [A])


def test_the_command_judges_a_run_again_and_fails_on_a_binding_miss(tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/miller_ota.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
        '[[spec]]\nname = "gbw"\nfigure = "loop.gbw_mhz"\nmin = 40\nunit = "MHz"\n')
    (tmp_path / "signoff/miller_ota.toml").write_text('include = "signoff/miller_ota.limits.toml"\n')
    small = table(tmp_path, process='process = ["ss"]', temp="temp = [125]", res='res = ["wcs"]',
                  cap='cap = ["wcs"]', vdd="vdd = [1.08, 1.2]")
    run = tmp_path / "out/run/spec"
    run.mkdir(parents=True)
    low, core = crossings.read_table(small)
    monkeypatch.chdir(tmp_path)
    arguments = ["crossings", "--table", str(small), "--out", "out", "--no-sim"]
    (run / "values.csv").write_text(HEADER + f"gbw,{low.name},41.5,MHz,layout\ngbw,{core.name},48.0,MHz,layout\n")
    assert main(arguments) == 0
    assert re.search(rf"41.5 MHz +{low.name}", capsys.readouterr().out)
    assert "| ss_125_rwcs_cwcs_1v08 | ss | 125 | wcs | wcs | 1.08 | 41.5 |" in (tmp_path / "out/table.md").read_text()
    (run / "values.csv").write_text(HEADER + f"gbw,{low.name},39.5,MHz,layout\ngbw,{core.name},48.0,MHz,layout\n")
    assert main(arguments) == 1
    assert re.search(rf"{low.name} +gbw +39.5 \(missed\) MHz", capsys.readouterr().out)
    (run / "values.csv").unlink()
    assert main(arguments) == 1
    assert "is missing, so the study has not run" in capsys.readouterr().err
