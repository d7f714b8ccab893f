"""naspole layout-offset on small runs written here: its limit at tt and its refusals."""
import hashlib

import pytest

from naspole.cli import main
from naspole.layout_offset import LayoutOffsetError, check

HEADER = "row,where,value,unit,netlist\n"


def project(tmp_path, extracted, schematic, sha=None):
    record = tmp_path / "record.toml"
    record.write_text("[M1]\nw = 1.0\n")
    digest = sha or hashlib.sha256(record.read_bytes()).hexdigest()
    lines = [f'sizing_sha256 = "{digest}"', "[offset_mv]"] + [f"{corner} = {value!r}" for corner, value in schematic.items()]
    fixture = tmp_path / "schematic_offset.toml"
    fixture.write_text("\n".join(lines) + "\n")
    values = tmp_path / "run/spec/values.csv"
    values.parent.mkdir(parents=True)
    rows = [f"offset_systematic,{corner},{value!r},mV,layout" for corner, value in extracted.items()]
    values.write_text(HEADER + "dc_gain,tt,55.0,dB,layout\n" + "\n".join(rows) + "\n")
    return fixture, record, values


@pytest.mark.parametrize(("moved", "held"), [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_the_difference_at_tt_just_inside_and_just_past_the_limit(tmp_path, moved, held):
    paths = project(tmp_path, {"tt": 0.2 + moved, "ss_hot": 0.3}, {"tt": 0.2, "ss_hot": 0.3})
    text, found = check(*paths)
    assert found is held
    assert ("within" if held else "past") in text.splitlines()[-1]


def test_a_large_difference_away_from_tt_is_printed_but_not_gated(tmp_path):
    text, held = check(*project(tmp_path, {"tt": 0.2, "ss_hot": 0.9}, {"tt": 0.2, "ss_hot": 0.3}))
    assert held
    assert "+0.6000" in text


def test_tt_comes_first(tmp_path):
    text, _ = check(*project(tmp_path, {"ff_cold": 0.1, "tt": 0.2}, {"ff_cold": 0.1, "tt": 0.2}))
    assert text.splitlines()[1].startswith("tt ")


@pytest.mark.parametrize(("extracted", "schematic", "message"), [
    ({"tt": 0.2, "ss_hot": 0.3}, {"tt": 0.2}, "corners"),
    ({"ss_hot": 0.3}, {"ss_hot": 0.3}, "neither names the corner tt"),
])
def test_corners_that_do_not_agree_fail(tmp_path, extracted, schematic, message):
    with pytest.raises(LayoutOffsetError, match=message):
        check(*project(tmp_path, extracted, schematic))


def test_a_schematic_run_on_another_record_fails(tmp_path):
    with pytest.raises(LayoutOffsetError, match="another sizing record"):
        check(*project(tmp_path, {"tt": 0.2}, {"tt": 0.2}, sha="0" * 64))


@pytest.mark.parametrize(("old", "new", "message"), [
    ("offset_systematic,tt,0.2,mV,layout", "offset_systematic,tt,about 0.2,mV,layout", "garbled"),
    ("offset_systematic,tt,0.2,mV,layout", "offset_systematic,tt,0.2,mV", "garbled"),
    ("offset_systematic,tt,0.2,mV,layout", "offset_systematic,tt,0.2,mV,schematic", "extracted one was expected"),
    ("offset_systematic,tt,0.2,mV,layout", "offset_systematic,tt,0.2,mV,layout\noffset_systematic,tt,0.2,mV,layout",
     "extracted one was expected"),
    ("offset_systematic,tt,0.2,mV,layout\n", "", "no offset_systematic row"),
    ("row,where,value,unit,netlist", "row,where,value", "does not start"),
])
def test_a_garbled_run_fails(tmp_path, old, new, message):
    fixture, record, values = project(tmp_path, {"tt": 0.2}, {"tt": 0.2})
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(LayoutOffsetError, match=message):
        check(fixture, record, values)


@pytest.mark.parametrize(("old", "new", "message"), [
    ("tt = 0.2", 'tt = "0.2"', "not a number"),
    ("tt = 0.2", "tt = nan", "not a number"),
    ("[offset_mv]", "[offsets]", "no table offset_mv"),
    ("[offset_mv]", "[offset_mv", "not TOML"),
])
def test_a_garbled_schematic_file_fails(tmp_path, old, new, message):
    fixture, record, values = project(tmp_path, {"tt": 0.2}, {"tt": 0.2})
    fixture.write_text(fixture.read_text().replace(old, new))
    with pytest.raises(LayoutOffsetError, match=message):
        check(fixture, record, values)


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_a_missing_file_fails(tmp_path, missing):
    paths = project(tmp_path, {"tt": 0.2}, {"tt": 0.2})
    paths[missing].unlink()
    with pytest.raises(LayoutOffsetError, match="missing"):
        check(*paths)


@pytest.mark.parametrize(("moved", "code"), [(0.05, 0), (0.15, 1)])
def test_the_command_fails_past_the_limit(tmp_path, capsys, moved, code):
    fixture, record, values = project(tmp_path, {"tt": 0.2 + moved}, {"tt": 0.2})
    arguments = ["layout-offset", "--sizes", str(record), "--schematic", str(fixture), "--run", str(tmp_path / "run")]
    assert main(arguments) == code
    assert "At tt the layout moves the offset" in capsys.readouterr().out


def test_the_command_fails_without_a_run(tmp_path, capsys):
    fixture, record, _ = project(tmp_path, {"tt": 0.2}, {"tt": 0.2})
    arguments = ["layout-offset", "--sizes", str(record), "--schematic", str(fixture), "--run", str(tmp_path / "none")]
    assert main(arguments) == 1
    assert "signoff has not run" in capsys.readouterr().err


def test_the_comparator_s_trip_center_is_read_by_its_row(tmp_path):
    fixture, record, values = project(tmp_path, {"tt": 0.2}, {"tt": 0.2})
    values.write_text(values.read_text().replace("offset_systematic,", "trip_center,"))
    with pytest.raises(LayoutOffsetError, match="no offset_systematic row"):
        check(fixture, record, values)
    text, held = check(fixture, record, values, "trip_center")
    assert held and "+0.0 uV" in text
