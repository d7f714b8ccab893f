"""The drawing rules of the comparator's sizing record: alpha in whole units and the second stage of DR19."""

from dataclasses import dataclass

# The devices drawn as whole fingers of one shape: the loads, M6 and M19 as fingers of M4's, the tail and
# the second stage's mirror as the OTA's PMOS source unit.
LOADS = ("M3", "M4", "M8", "M9", "M6", "M19")
SOURCES = ("M5", "M7", "M20")
# M6 sinks at least this many times what M7 sources when both sides of the first stage carry equal
# currents, so o2 stays low until the first stage has resolved.
PULL_DOWN = 2


class ComparatorError(Exception):
    """A comparator record that breaks its drawing rules or can't be read."""


@dataclass(frozen=True)
class Finger:
    w: float
    l: float

    @classmethod
    def of(cls, record: dict, name: str) -> "Finger":
        device = record.get(name)
        try:
            return cls(round(float(device["w"]) / int(device["ng"]), 6), float(device["l"]))
        except (KeyError, TypeError, ValueError, ZeroDivisionError):
            raise ComparatorError(f"the record gives {name} no w, l and ng") from None


def fingers(record: dict, name: str) -> int:
    try:
        return int(record[name]["ng"])
    except (KeyError, TypeError, ValueError):
        raise ComparatorError(f"the record gives {name} no ng") from None


def alpha(record: dict) -> float:
    """(W/L)8 over (W/L)3, a ratio of whole fingers of one shape."""
    return fingers(record, "M8") / fingers(record, "M3")


def least_second_stage(record: dict) -> float:
    """The least (W/L)6/(W/L)19 of DR19, PULL_DOWN times the mirror ratio (W/L)7/(W/L)20."""
    return PULL_DOWN * fingers(record, "M7") / fingers(record, "M20")


def problems(record: dict, ota: dict) -> list[str]:
    """Every drawing rule that the record breaks."""
    found = []
    load = Finger.of(record, "M4")
    for name in LOADS:
        if Finger.of(record, name) != load:
            found.append(f"{name} is not drawn in fingers of M4's, {load.w:g} by {load.l:g} um")
    unit = Finger.of(ota, "M5")
    for name in SOURCES:
        if Finger.of(record, name) != unit:
            found.append(f"{name} is not drawn in units of the OTA's source, {unit.w:g} by {unit.l:g} um")
    if fingers(record, "M3") != fingers(record, "M4") or fingers(record, "M8") != fingers(record, "M9"):
        found.append("the two sides of the first stage's loads differ")
    if Finger.of(record, "M1") != Finger.of(record, "M2") or fingers(record, "M1") != fingers(record, "M2"):
        found.append("M1 and M2 differ")
    ratio = fingers(record, "M6") / fingers(record, "M19")
    if ratio < least_second_stage(record):
        found.append(f"(W/L)6/(W/L)19 is {ratio:g}, under {PULL_DOWN} (W/L)7/(W/L)20 = {least_second_stage(record):g} (DR19)")
    return found
