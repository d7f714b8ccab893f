"""naspole report on small runs written here: its errors, misses, worst places and refusals."""
import json
import math
import os

import pytest

from naspole import report
from naspole.cli import main
from naspole.report import FIGURES, ReportError

CORNERS = {"tt": ("tt", 27, "typ"), "ss_hot": ("ss", 125, "wcs")}
SIGMA_TEMPS = (-40, 27, 125)
BASE = {figure.name: 10.0 for figure in FIGURES}
BASE.update(p2_damping=0.6, zero_mhz=-30.0, offset_systematic_mv=0.1)
ROWS = {"supply_current_ua": "supply_current", "dc_gain_db": "dc_gain", "gbw_mhz": "gbw",
        "phase_margin_deg": "phase_margin", "offset_systematic_mv": "offset_systematic", "noise_nv": "noise",
        "psrr_db": "psrr", "cmrr_db": "cmrr", "step_gain_db": "step_gain"}
LOOP = ("p2_mhz", "p2_damping", "zero_mhz", "zero_lead_deg")
TRAN = ("slew_rise_vus", "slew_fall_vus", "settle_rise_ns", "settle_fall_ns")


def point(place: str) -> str:
    if place.startswith("tt temp="):
        return f"tt {place.removeprefix('tt temp=')} typ"
    process, temp, passives = CORNERS[place]
    return f"{process} {temp} {passives}"


def places() -> list[str]:
    return list(CORNERS) + [f"tt temp={temp}" for temp in SIGMA_TEMPS]


def value(table: dict, name: str, place: str):
    return table.get((name, place), BASE[name])


def project(tmp_path, measured=None, predicted=None):
    """A configuration, a sizing record and a signoff run in tmp_path; returns the report's three paths."""
    measured, predicted = measured or {}, predicted or {}
    (tmp_path / "signoff").mkdir()
    limits = "".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = 1.2\ntemp = {temp}\n'
                     + (f'res = "{passives}"\ncap = "{passives}"\n' if passives != "typ" else "") + "\n"
                     for name, (process, temp, passives) in CORNERS.items())
    limits += '[[spec]]\nname = "offset_systematic"\nfigure = "offset.vos_mv"\nmin = -0.5\nmax = 0.5\n'
    (tmp_path / "signoff/miller_ota.limits.toml").write_text(limits)
    config = tmp_path / "signoff/miller_ota.toml"
    config.write_text('include = "signoff/miller_ota.limits.toml"\n')
    record = tmp_path / "record.toml"
    lines, written = [], set()
    for place in places():
        if point(place) in written:
            continue
        written.add(point(place))
        lines.append(f'[predictions."{point(place)}"]')
        for name in BASE:
            found = value(predicted, name, place)
            if found is not None:
                lines.append(f"{name} = {found!r}")
    record.write_text("\n".join(lines) + "\n")
    folder = tmp_path / "run"
    csv = ["row,where,value,unit,netlist"]
    for place in CORNERS:
        csv += [f"{row},{place},{value(measured, name, place)!r},u,layout" for name, row in ROWS.items()]
        csv += [f"slew,{place},{value(measured, name, place)!r},u,layout" for name in TRAN[:2]]
        csv += [f"settling,{place},{value(measured, name, place)!r},u,layout" for name in TRAN[2:]]
        loop = folder / "spec/loop" / place
        loop.mkdir(parents=True)
        damping = value(measured, "p2_damping", place)
        printed = [f"{name} = {value(measured, name, place)!r}" for name in LOOP if name != "p2_damping"]
        printed += ["p2_pair = 0"] if damping is None else ["p2_pair = 1", f"p2_damping = {damping!r}"]
        (loop / "post.log").write_text("\n".join(printed) + "\n")
        tran = folder / "spec/tran" / place
        tran.mkdir(parents=True)
        (tran / "run.log").write_text("\n".join(f"{name} = {value(measured, name, place)!r}"
                                                for name in (*TRAN, "step_gain_db")) + "\n")
    csv += [f'offset_sigma,"tt temp={temp}, sigma of 40 samples",{value(measured, "offset_sigma_mv", f"tt temp={temp}")!r},mV,layout'
            for temp in SIGMA_TEMPS]
    (folder / "spec/values.csv").write_text("\n".join(csv) + "\n")
    worst = {f"spec.{row}": value(measured, name, "tt") for name, row in ROWS.items()}
    worst.update({"spec.slew": value(measured, "slew_rise_vus", "tt"),
                  "spec.settling": value(measured, "settle_rise_ns", "tt")})
    (folder / "report.json").write_text(json.dumps({"name": "miller_ota", "verdict": "PASS", "figures": worst,
                                                    "checks": {"spec": {"status": "pass"}}}))
    return record, config, folder


def run(tmp_path, measured=None, predicted=None):
    record, config, folder = project(tmp_path, measured, predicted)
    configuration = report.read_configuration(config, tmp_path)
    found = report.read_run(folder, configuration, record)
    return report.compare(report.read_predictions(record), configuration, found)


def test_equal_figures_make_no_miss_and_all_meet_the_goal(tmp_path):
    record, config, folder = project(tmp_path)
    text, misses = report.report(record, config, folder, tmp_path)
    assert misses == []
    assert f"{len(FIGURES)} of {len(FIGURES)} figures lie within 10%" in text
    assert "Misses at tt, more than 25% off\n  none" in text


def test_offset_sigma_is_compared_at_each_temperature_of_its_row(tmp_path):
    compared = [c for c in run(tmp_path) if c.figure.name == "offset_sigma_mv"]
    assert [c.place.label for c in compared] == ["tt temp=27", "tt temp=-40", "tt temp=125"]
    assert [c.place.point for c in compared] == ["tt 27 typ", "tt -40 typ", "tt 125 typ"]


@pytest.mark.parametrize("name, measured, missed", [
    ("gbw_mhz", 10 / 1.249, False),
    ("gbw_mhz", 10 / 1.251, True),
    ("gbw_mhz", 10 / 0.751, False),
    ("gbw_mhz", 10 / 0.749, True),
    ("dc_gain_db", 10 - 20 * math.log10(1.249), False),
    ("dc_gain_db", 10 - 20 * math.log10(1.251), True),
    ("offset_systematic_mv", 0.1 - 0.1249, False),
    ("offset_systematic_mv", 0.1 + 0.1251, True),
])
def test_a_figure_just_inside_and_just_past_25_percent_at_tt(tmp_path, name, measured, missed):
    found = report.misses(run(tmp_path, measured={(name, "tt"): measured}))
    assert [c.figure.name for c in found] == ([name] if missed else [])


def test_a_miss_at_another_corner_is_no_miss_but_spoils_the_goal(tmp_path):
    compared = run(tmp_path, measured={("gbw_mhz", "ss_hot"): 5.0})
    assert report.misses(compared) == []
    assert "gbw_mhz" not in report.within_goal(compared)
    assert len(report.within_goal(compared)) == len(FIGURES) - 1


def test_a_sigma_miss_at_27_degc_is_a_miss_at_tt(tmp_path):
    found = report.misses(run(tmp_path, measured={("offset_sigma_mv", "tt temp=27"): 20.0}))
    assert [c.place.label for c in found] == ["tt temp=27"]


@pytest.mark.parametrize("errors", [(1.05, 0.92), (0.92, 1.05)])
def test_the_largest_error_is_picked_in_both_orders(tmp_path, errors):
    measured = {("gbw_mhz", "tt"): 10 / errors[0], ("gbw_mhz", "ss_hot"): 10 / errors[1]}
    largest = report.worst(run(tmp_path, measured=measured))["gbw_mhz"]
    assert largest.place.label == ("ss_hot" if errors[0] == 1.05 else "tt")
    assert largest.error == pytest.approx(-0.08)


def test_a_real_second_pole_against_a_pair_is_a_miss_and_two_real_ones_agree(tmp_path):
    compared = run(tmp_path, measured={("p2_damping", "tt"): None},
                   predicted={("p2_damping", "ss_hot"): None})
    damping = {c.place.label: c for c in compared if c.figure.name == "p2_damping"}
    assert math.isinf(damping["tt"].error)
    assert [c.figure.name for c in report.misses(compared)] == ["p2_damping"]


def test_the_real_pole_agrees_where_both_are_real(tmp_path):
    compared = run(tmp_path, measured={("p2_damping", "ss_hot"): None}, predicted={("p2_damping", "ss_hot"): None})
    damping = {c.place.label: c for c in compared if c.figure.name == "p2_damping"}
    assert damping["ss_hot"].error == 0


def test_the_worst_over_the_grid_stands_beside_signoffs_worst(tmp_path):
    record, config, folder = project(tmp_path, predicted={("gbw_mhz", "ss_hot"): 8.0})
    text, _ = report.report(record, config, folder, tmp_path)
    assert "gbw                predicted 8 MHz at ss 125 wcs, signoff 10 MHz at tt" in text


def change_run(folder, change):
    if change == "missing":
        (folder / "report.json").unlink()
    elif change == "not json":
        (folder / "report.json").write_text("{ verdict")
    elif change == "no spec":
        data = json.loads((folder / "report.json").read_text())
        del data["checks"]["spec"]
        (folder / "report.json").write_text(json.dumps(data))
    elif change == "other configuration":
        data = json.loads((folder / "report.json").read_text())
        data["name"] = "brownout_comp"
        (folder / "report.json").write_text(json.dumps(data))
    elif change == "other corners":
        lines = (folder / "spec/values.csv").read_text().splitlines()
        (folder / "spec/values.csv").write_text("\n".join(line for line in lines if line != lines[2]) + "\n")
    elif change == "garbled values":
        with (folder / "spec/values.csv").open("a") as handle:
            handle.write("gbw,tt,fast,MHz,layout\n")
    elif change == "no p2":
        path = folder / "spec/loop/ss_hot/post.log"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "p2_mhz" not in line))
    elif change == "no pair word":
        path = folder / "spec/loop/tt/post.log"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "p2_pair" not in line))
    elif change == "no sigma":
        lines = (folder / "spec/values.csv").read_text().splitlines()
        (folder / "spec/values.csv").write_text("\n".join(line for line in lines if "sigma" not in line) + "\n")


@pytest.mark.parametrize("change, message", [
    ("missing", "signoff has not run"),
    ("not json", "is garbled"),
    ("no spec", "is garbled"),
    ("other configuration", "is a run of brownout_comp, not of miller_ota"),
    ("other corners", "are not the configuration's"),
    ("garbled values", "line 31 is garbled: gbw,tt,fast"),
    ("no p2", "did not measure loop.p2_mhz at ss_hot"),
    ("no pair word", "whether p2 is a pair"),
    ("no sigma", "did not measure offset_sigma"),
])
def test_a_bad_run_fails_with_a_clear_message(tmp_path, change, message):
    record, config, folder = project(tmp_path)
    change_run(folder, change)
    with pytest.raises(ReportError, match=message):
        report.report(record, config, folder, tmp_path)


def test_a_run_older_than_the_record_fails(tmp_path):
    record, config, folder = project(tmp_path)
    stamp = record.stat().st_mtime
    os.utime(folder / "report.json", (stamp - 10, stamp - 10))
    with pytest.raises(ReportError, match="is older than"):
        report.report(record, config, folder, tmp_path)


def test_a_figure_predicted_but_not_measured_fails(tmp_path):
    record, config, folder = project(tmp_path)
    lines = (folder / "spec/values.csv").read_text().splitlines()
    (folder / "spec/values.csv").write_text("\n".join(line for line in lines if not line.startswith("noise,ss_hot")) + "\n")
    with pytest.raises(ReportError, match="did not measure noise at ss_hot, which the sizing predicts"):
        report.report(record, config, folder, tmp_path)


@pytest.mark.parametrize("change, message", [
    ("unknown", "predicts bandwidth_mhz at tt 27 typ, which the report does not compare"),
    ("lacking", "lacks gbw_mhz at ss 125 wcs"),
    ("text", "not a number"),
    ("empty", "holds no predictions"),
])
def test_a_bad_record_fails(tmp_path, change, message):
    record, config, folder = project(tmp_path, predicted={("gbw_mhz", "ss_hot"): None} if change == "lacking" else None)
    if change == "unknown":
        record.write_text(record.read_text().replace("[predictions.\"tt 27 typ\"]\n",
                                                     "[predictions.\"tt 27 typ\"]\nbandwidth_mhz = 1.0\n"))
    elif change == "text":
        record.write_text(record.read_text().replace("gbw_mhz = 10.0", 'gbw_mhz = "fast"', 1))
    elif change == "empty":
        record.write_text("")
    os.utime(folder / "report.json")
    with pytest.raises(ReportError, match=message):
        report.report(record, config, folder, tmp_path)


def test_a_corner_off_the_grid_fails(tmp_path):
    record, config, folder = project(tmp_path)
    limits = tmp_path / "signoff/miller_ota.limits.toml"
    limits.write_text(limits.read_text().replace('res = "wcs"', 'res = "bcs"'))
    with pytest.raises(ReportError, match="no grid point ss 125 bcs/wcs for ss_hot"):
        report.report(record, config, folder, tmp_path)


@pytest.mark.parametrize("corner, point", [
    (report.Corner("low", "ss", 125, "wcs", "wcs", 1.08), "ss 125 wcs 1.08V"),
    (report.Corner("core", "ss", 125, "wcs", "wcs", 1.2), "ss 125 wcs"),
    (report.Corner("split", "ss", 125, "bcs", "wcs", 1.2), "ss 125 bcs/wcs"),
    (report.Corner("split", "ss", 125, "wcs", "bcs", 1.08), "ss 125 wcs/bcs 1.08V"),
    (report.Corner("between", "ss", 26.5, "wcs", "wcs", 1.2), None),
])
def test_grid_point_names_the_supply_and_split_passives(corner, point):
    assert report.grid_point(corner) == point


def test_a_corner_at_the_low_supply_needs_its_grid_point(tmp_path):
    record, config, folder = project(tmp_path)
    limits = tmp_path / "signoff/miller_ota.limits.toml"
    text = limits.read_text()
    limits.write_text(text.replace('name = "ss_hot"\nprocess = "ss"\nvdd = 1.2', 'name = "ss_hot"\nprocess = "ss"\nvdd = 1.08'))
    assert limits.read_text() != text
    with pytest.raises(ReportError, match="no grid point ss 125 wcs 1.08V for ss_hot"):
        report.report(record, config, folder, tmp_path)


def pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{row}  the reason\n" for row in rows))
    return path


def test_a_miss_needs_its_pending_row_and_a_row_needs_its_miss(tmp_path):
    found = report.misses(run(tmp_path, measured={("gbw_mhz", "tt"): 5.0}))
    assert report.pending_problems(found, pending(tmp_path, ["naspole:report:gbw_mhz"])) == []
    unlisted = report.pending_problems(found, pending(tmp_path, ["naspole:rules"]))
    assert unlisted == [f"gbw_mhz misses at tt and has no row naspole:report:gbw_mhz in {tmp_path / 'pending'}"]
    stale = report.pending_problems([], pending(tmp_path, ["naspole:report:gbw_mhz"]))
    assert len(stale) == 1 and "remove the row" in stale[0]
    with pytest.raises(ReportError, match="is missing"):
        report.pending_problems(found, tmp_path / "none")


def test_the_command_prints_the_report_and_fails_on_an_unlisted_miss(tmp_path, capsys, monkeypatch):
    record, config, folder = project(tmp_path, measured={("gbw_mhz", "tt"): 5.0})
    arguments = ["report", "--sizes", str(record), "--config", str(config), "--run", str(folder)]
    monkeypatch.chdir(tmp_path)
    assert main(arguments) == 0
    assert "gbw_mhz: predicted 10, measured 5 MHz, +100.0%" in capsys.readouterr().out
    assert main(arguments + ["--pending", str(pending(tmp_path, []))]) == 1
    assert "gbw_mhz misses at tt" in capsys.readouterr().err
    assert main(arguments + ["--pending", str(pending(tmp_path, ["naspole:report:gbw_mhz"]))]) == 0
    (folder / "report.json").unlink()
    assert main(arguments) == 1
    assert "naspole report: error:" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("include = [", "is not TOML"),
    ("include = 3\n", "not a list of files"),
    ('include = "signoff/miller_ota.limits.toml"\n[[spec]]\nfigure = "op.idd_ua"\n', "a row without a name"),
    ('include = "signoff/miller_ota.limits.toml"\n[[corner]]\nname = "hot"\ntemp = 125\n', "a corner without"),
    ('name = "miller_ota-$variant"\ninclude = "signoff/miller_ota.limits.toml"\n', "can't follow"),
    ("", "has no corner tt"),
])
def test_a_missing_or_garbled_configuration_fails(tmp_path, text, message):
    record, config, folder = project(tmp_path)
    if text is None:
        config.unlink()
    else:
        config.write_text(text)
    with pytest.raises(ReportError, match=message):
        report.report(record, config, folder, tmp_path)


NOTES = {"zero": "* no zero: the fits of order 8 and 9 name -78.51 and -77.34 MHz",
         "p2": "* no p2: the fits of order 8 and 9 name 113.7 and 88.89 MHz"}


@pytest.mark.parametrize("what", ["zero", "p2"])
@pytest.mark.parametrize("corner", ["ss_hot", "tt"])
def test_a_pole_or_zero_the_fits_do_not_name_stands_as_none_away_from_tt(tmp_path, corner, what):
    record, config, folder = project(tmp_path)
    path = folder / "spec/loop" / corner / "post.log"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{what}_")]
    path.write_text(NOTES[what] + "\n" + "\n".join(kept) + "\n")
    if corner == "tt":
        with pytest.raises(ReportError, match=f"did not (measure loop.{what}_mhz|say) at tt"):
            report.report(record, config, folder, tmp_path)
        return
    text, _ = report.report(record, config, folder, tmp_path)
    configuration = report.read_configuration(config, tmp_path)
    run = report.read_run(folder, configuration, record)
    comparisons = report.compare(report.read_predictions(record), configuration, run)
    found = {c.figure.name: c for c in comparisons if c.place.key == "ss_hot" and c.figure.name.startswith(f"{what}_")}
    assert set(found) == ({"zero_mhz", "zero_lead_deg"} if what == "zero" else {"p2_mhz", "p2_damping"})
    assert all(c.measured is None and math.isinf(c.error) for c in found.values())
    shown = [line for line in text.splitlines() if line.startswith(f"{what}_") and " ss_hot " in line]
    assert len(shown) == 2 and all(" none " in line and "real" not in line for line in shown)
