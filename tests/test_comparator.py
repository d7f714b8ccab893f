"""The comparator's hand-sized record against its drawing rules: alpha in whole units and DR19."""
import copy
import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from naspole.comparator import ComparatorError, alpha, least_second_stage, problems
from naspole.stamp import stamp

ROOT = Path(__file__).resolve().parent.parent


def records():
    return (tomllib.loads((ROOT / "sizing" / "brownout_comp.toml").read_text()),
            tomllib.loads((ROOT / "sizing" / "miller_ota.toml").read_text()))


def with_fingers(record, name, count):
    found = copy.deepcopy(record)
    unit = found[name]["w"] / found[name]["ng"]
    found[name]["w"], found[name]["ng"] = round(unit * count, 6), count
    return found


def test_the_committed_record_keeps_its_rules():
    record, ota = records()
    assert problems(record, ota) == []
    assert alpha(record) > 1


def test_the_second_stage_just_at_and_just_under_dr19():
    record, ota = records()
    least = math.ceil(least_second_stage(record) * record["M19"]["ng"] - 1e-9)
    assert problems(with_fingers(record, "M6", least), ota) == []
    assert any("DR19" in text for text in problems(with_fingers(record, "M6", least - 1), ota))


def test_a_wider_mirror_output_asks_a_larger_pull_down():
    record, _ = records()
    assert least_second_stage(with_fingers(record, "M7", record["M7"]["ng"] + 1)) > least_second_stage(record)
    assert least_second_stage(with_fingers(record, "M20", record["M20"]["ng"] + 1)) < least_second_stage(record)


@pytest.mark.parametrize(("name", "key", "value", "message"), [
    ("M8", "l", 3.0, "M8 is not drawn in fingers of M4's"),
    ("M6", "w", 100.0, "M6 is not drawn in fingers of M4's"),
    ("M5", "l", 1.0, "M5 is not drawn in units of the OTA's source"),
    ("M7", "w", 7.0, "M7 is not drawn in units of the OTA's source"),
    ("M19", "l", 1.0, "M19 is not drawn in fingers of M4's"),
    ("M20", "l", 1.0, "M20 is not drawn in units of the OTA's source"),
    ("M2", "l", 1.0, "M1 and M2 differ"),
])
def test_a_device_off_its_finger_fails(name, key, value, message):
    record, ota = records()
    record[name][key] = value
    assert any(message in text for text in problems(record, ota))


@pytest.mark.parametrize("name", ["M3", "M9"])
def test_unequal_sides_fail_in_either_order(name):
    record, ota = records()
    assert any("two sides" in text for text in problems(with_fingers(record, name, record[name]["ng"] + 1), ota))


@pytest.mark.parametrize("name", ["M4", "M7", "M19", "M20"])
def test_a_missing_device_fails(name):
    record, ota = records()
    del record[name]
    with pytest.raises(ComparatorError, match=name):
        problems(record, ota)


def generator(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_schematic_is_its_generator_s_output_stamped(tmp_path):
    generator(ROOT / "xschem" / "make_brownout_comp.py").main(tmp_path)
    stamp(ROOT / "sizing" / "brownout_comp.toml", tmp_path)
    assert (tmp_path / "brownout_comp.sch").read_text() == (ROOT / "xschem" / "brownout_comp.sch").read_text()


def test_the_benches_are_their_generator_s_output(tmp_path):
    generator(ROOT / "xschem" / "brownout_comp" / "make_benches.py").main(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("tb_*.sch"))
    assert written == sorted(path.name for path in (ROOT / "xschem" / "brownout_comp").glob("tb_*.sch"))
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / "brownout_comp" / name).read_text()
