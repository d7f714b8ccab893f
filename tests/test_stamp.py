import re
import shutil
import tomllib
from pathlib import Path

import pytest

from naspole.cli import main
from naspole.stamp import StampError, format_size, stamp

REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.fixture
def work(tmp_path):
    shutil.copytree(REPOSITORY / "sizing", tmp_path / "sizing")
    shutil.copytree(REPOSITORY / "xschem", tmp_path / "xschem")
    return tmp_path


def sizes_path(work):
    return work / "sizing" / "miller_ota.toml"


def schematics(work):
    return {path.name: path.read_bytes() for path in sorted((work / "xschem").glob("*.sch"))}


def edit_sizes(work, device, key, line):
    """Replaces the line of key in the table of device, or drops it when line is None."""
    path = sizes_path(work)
    text = path.read_text()
    section = re.search(rf"^\[{re.escape(device)}\]\n(.*?)(?=^\[|\Z)", text, re.M | re.S)
    body = section.group(1)
    old = re.search(rf"^{key} = .*\n", body, re.M)
    new_body = body.replace(old.group(0), "" if line is None else line + "\n", 1)
    path.write_text(text[: section.start(1)] + new_body + text[section.end(1) :])


def assert_fails(work, pattern):
    before = schematics(work)
    with pytest.raises(StampError, match=pattern):
        stamp(sizes_path(work), work / "xschem")
    assert schematics(work) == before


def test_committed_schematics_carry_the_sizes(work):
    before = schematics(work)
    assert {"miller_ota.sch", "beta_bias.sch"} <= set(before)
    assert stamp(sizes_path(work), work / "xschem") == []
    assert schematics(work) == before


def test_missing_sizes_file_fails(work):
    sizes_path(work).unlink()
    assert_fails(work, r"miller_ota\.toml: sizes file not found")


def test_bad_toml_fails(work):
    path = sizes_path(work)
    path.write_text(path.read_text().replace("[M3]", "[M3", 1))
    assert_fails(work, r"miller_ota\.toml: not valid TOML")


def test_missing_key_fails(work):
    edit_sizes(work, "M6", "l", None)
    assert_fails(work, r"miller_ota\.toml: device M6 lacks key 'l'")


def test_negative_width_fails(work):
    edit_sizes(work, "M2", "w", "w = -35.0")
    assert_fails(work, r"miller_ota\.toml: device M2 key 'w' must be a positive")


@pytest.mark.parametrize(
    ("device", "key", "line", "pattern"),
    [
        ("M5", "ng", "ng = 7.5", r"device M5 key 'ng' must be an integer"),
        ("Rz", "w", 'w = "0.5u"', r"device Rz key 'w' is not a number"),
        ("Cc", "l", "l = 0", r"device Cc key 'l' must be a positive"),
        ("M1", "model", 'model = "sg13_lv_nmos"', r"device M1 has model sg13_lv_nmos, but its instance"),
    ],
)
def test_garbled_entry_fails(work, device, key, line, pattern):
    edit_sizes(work, device, key, line)
    assert_fails(work, pattern)


@pytest.mark.parametrize(
    ("line", "accepted"),
    [("units = 4", True), ("units = 8", True), ("units = 3", False), ("units = 16", False), ("units = 0", False),
     ("units = 2.0", False), ('units = "4"', False)],
)
def test_units_must_divide_the_fingers(work, line, accepted):
    edit_sizes(work, "M1", "units", line)
    if accepted:
        assert stamp(sizes_path(work), work / "xschem") == []
    else:
        assert_fails(work, r"device M1 key 'units' must be a whole divisor of ng")


def test_units_on_a_passive_fails(work):
    edit_sizes(work, "Rz", "b", "b = 0\nunits = 1")
    assert_fails(work, r"device Rz has unknown keys units")


def test_unknown_device_fails(work):
    path = sizes_path(work)
    path.write_text(path.read_text() + '\n[M99]\nmodel = "sg13_lv_nmos"\nw = 1.0\nl = 1.0\nng = 1\n')
    assert_fails(work, r"miller_ota\.toml: device M99 is not a kit device instance in any schematic")


def test_device_absent_from_sizes_fails(work):
    path = sizes_path(work)
    text = path.read_text()
    start = text.index("[M17]")
    end = text.index("[", start + 1)
    path.write_text(text[:start] + text[end:])
    assert_fails(work, r"beta_bias\.sch: instance M17 \(sg13_lv_pmos\) has no entry in .*miller_ota\.toml")


def test_one_size_changes_one_attribute(work):
    before = schematics(work)
    old_width = format_size("w", tomllib.loads(sizes_path(work).read_text())["M3"]["w"])
    edit_sizes(work, "M3", "w", "w = 12.25")
    changed = stamp(sizes_path(work), work / "xschem")
    assert [path.name for path in changed] == ["miller_ota.sch"]
    after = schematics(work)
    assert after["beta_bias.sch"] == before["beta_bias.sch"]
    old_lines = before["miller_ota.sch"].decode().split("\n")
    new_lines = after["miller_ota.sch"].decode().split("\n")
    assert len(old_lines) == len(new_lines)
    differing = [index for index, (old, new) in enumerate(zip(old_lines, new_lines)) if old != new]
    assert len(differing) == 1
    index = differing[0]
    assert (old_lines[index], new_lines[index]) == (f"w={old_width}", "w=12.25u")
    names = [line for line in old_lines[:index] if "name=" in line]
    assert names[-1].endswith("{name=M3")


def test_command_line_reports_failure(work, monkeypatch, capsys):
    monkeypatch.chdir(work)
    sizes_path(work).write_text("[M1\n")
    assert main(["stamp"]) == 1
    assert "naspole stamp: error: sizing/miller_ota.toml: not valid TOML" in capsys.readouterr().err


def test_command_line_stamps(work, monkeypatch, capsys):
    monkeypatch.chdir(work)
    edit_sizes(work, "RB", "l", "l = 50.5")
    assert main(["stamp", "--sizes", "sizing/miller_ota.toml", "--schematics", "xschem"]) == 0
    assert "stamped xschem/beta_bias.sch" in capsys.readouterr().out
    assert "\nl=50.5u\n" in (work / "xschem" / "beta_bias.sch").read_text()


def test_each_block_stamps_only_its_own_schematics(work):
    before = schematics(work)
    edit_sizes(work, "M3", "w", "w = 12.25")
    assert [path.name for path in stamp(sizes_path(work), work / "xschem")] == ["miller_ota.sch"]
    assert schematics(work)["brownout_comp.sch"] == before["brownout_comp.sch"]
    comparator = work / "sizing" / "brownout_comp.toml"
    text = comparator.read_text()
    start = text.index("[M3]")
    comparator.write_text(text[:start] + text[start:].replace("w = ", "w = 1", 1))
    assert [path.name for path in stamp(comparator, work / "xschem")] == ["brownout_comp.sch"]
    assert schematics(work)["beta_bias.sch"] == before["beta_bias.sch"]


def test_the_committed_comparator_carries_its_sizes(work):
    before = schematics(work)
    assert stamp(work / "sizing" / "brownout_comp.toml", work / "xschem") == []
    assert schematics(work) == before


@pytest.mark.parametrize(("block", "pattern"), [("unknown_block", r"no block is named unknown_block"),
                                                ("brownout_comp", r"brownout_comp\.sch: schematic not found")])
def test_an_unknown_block_or_a_missing_schematic_fails(work, block, pattern):
    (work / "xschem" / "brownout_comp.sch").unlink()
    with pytest.raises(StampError, match=pattern):
        stamp(sizes_path(work), work / "xschem", block)
