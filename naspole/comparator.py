"""The drawing rules of the comparator's sizing record: alpha in whole units and the second stage of DR19."""

from dataclasses import dataclass

# The devices drawn as whole fingers of one shape: the loads and M6 as fingers of M4's, the current
# sources as the OTA's PMOS source unit.
LOADS = ("M3", "M4", "M8", "M9", "M6")
SOURCES = ("M5", "M7")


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
    """The least (W/L)6/(W/L)4 of DR19, 1.5 (1 + alpha) I7/I5, with the currents in units of the source."""
    return 1.5 * (1 + alpha(record)) * fingers(record, "M7") / fingers(record, "M5")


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
    ratio = fingers(record, "M6") / fingers(record, "M4")
    if ratio < least_second_stage(record):
        found.append(f"(W/L)6/(W/L)4 is {ratio:g}, under 1.5 (1 + alpha) I7/I5 = {least_second_stage(record):g} (DR19)")
    return found
