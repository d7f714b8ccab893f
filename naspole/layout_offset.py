"""The systematic offset of the extracted layout beside the schematic's, at every corner of the last signoff run.

The layout must add no offset of its own, so at tt the two may differ by at most LIMIT_MV. The
schematic's figures are a committed run of the offset bench on the schematic netlist, for the sizing
record whose sha256 they carry.
"""

import hashlib
import math
import tomllib
from pathlib import Path

from naspole.report import ReportError, value_rows

LIMIT_MV = 0.1
GATED = "tt"


class LayoutOffsetError(Exception):
    """A run or a schematic file that can't be read or compared."""


def read_schematic(path: Path, record: Path) -> dict[str, float]:
    """The schematic's offset at each corner, refused where it was run on another sizing record."""
    if not path.is_file():
        raise LayoutOffsetError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LayoutOffsetError(f"{path} is not TOML: {error}") from None
    if not record.is_file():
        raise LayoutOffsetError(f"{record} is missing")
    sha = hashlib.sha256(record.read_bytes()).hexdigest()
    if data.get("sizing_sha256") != sha:
        raise LayoutOffsetError(f"{path} was run on another sizing record than {record}; run it again")
    offsets = data.get("offset_mv")
    if not isinstance(offsets, dict) or not offsets:
        raise LayoutOffsetError(f"{path} has no table offset_mv")
    for corner, value in offsets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutOffsetError(f"{path} gives the offset at {corner} as {value!r}, not a number")
    return {corner: float(value) for corner, value in offsets.items()}


def read_extracted(path: Path, row_name: str = "offset_systematic") -> dict[str, float]:
    """The offset's row of a signoff run's values.csv, which signoff measures on the extracted netlist: the
    OTA's offset_systematic, or the comparator's trip_center."""
    if not path.is_file():
        raise LayoutOffsetError(f"{path} is missing, so signoff has not run")
    try:
        lines = value_rows(path)
    except ReportError as error:
        raise LayoutOffsetError(str(error)) from None
    offsets = {}
    for number, row, value in lines:
        if row[0] != row_name:
            continue
        if row[4] != "layout" or row[1] in offsets:
            raise LayoutOffsetError(f"{path} line {number} gives {row_name} at {row[1]} on the {row[4]} "
                                    "netlist, where one value on the extracted one was expected")
        offsets[row[1]] = value
    if not offsets:
        raise LayoutOffsetError(f"{path} has no {row_name} row")
    return offsets


def compare(schematic: dict[str, float], extracted: dict[str, float]) -> tuple[list[str], bool]:
    """A line for each corner, and whether the difference at tt lies within the limit."""
    if set(schematic) != set(extracted):
        raise LayoutOffsetError(f"the schematic's corners ({', '.join(sorted(schematic))}) are not the run's "
                                f"({', '.join(sorted(extracted))})")
    if GATED not in extracted:
        raise LayoutOffsetError(f"neither names the corner {GATED}")
    width = max(len("corner"), *map(len, extracted))
    lines = [f"{'corner':<{width}} {'schematic':>10} {'extracted':>10} {'difference':>11}  (mV)"]
    for corner in sorted(extracted, key=lambda name: (name != GATED, name)):
        lines.append(f"{corner:<{width}} {schematic[corner]:>10.4f} {extracted[corner]:>10.4f} "
                     f"{extracted[corner] - schematic[corner]:>+11.4f}")
    difference = extracted[GATED] - schematic[GATED]
    held = abs(difference) <= LIMIT_MV
    lines.append(f"At {GATED} the layout moves the offset by {difference * 1000:+.1f} uV, "
                 f"{'within' if held else 'past'} the {LIMIT_MV * 1000:g} uV it may.")
    return lines, held


def check(schematic_path: Path, record: Path, values: Path, row_name: str = "offset_systematic") -> tuple[str, bool]:
    lines, held = compare(read_schematic(schematic_path, record), read_extracted(values, row_name))
    return "\n".join(lines), held
