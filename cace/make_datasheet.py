"""The datasheet that CACE runs, with the limits of the specification filled in.

CACE reads one YAML file and can't include another, so the rows of signoff's configuration are
written into a copy of cace/miller_ota.yaml. These are the rows of signoff/miller_ota.limits.toml,
which the configuration includes, and our own rows of signoff/miller_ota.toml. A spec entry that
names a row under `limits` takes that row's unit, its min as the entry's minimum and its max as the
maximum. A stretch row is shown against its limit but fails nothing, as in signoff. Every entry
also shows the least, the median and the greatest value over its runs. With --short, each
parameter runs once at the typical conditions.

    python cace/make_datasheet.py [--short] SOURCE CONFIG OUTPUT
"""

import argparse
import copy
import os
import sys
from pathlib import Path

import yaml

from naspole.report import ReportError, configuration_parts

SWEPT = ("corner", "temperature", "vdd")


class DatasheetError(Exception):
    """A datasheet that names a row which signoff's configuration lacks."""


class PlainDumper(yaml.SafeDumper):
    """Writes the conditions that parameters share in full under each parameter, not as YAML aliases."""

    def ignore_aliases(self, data):
        return True


def spec_rows(config: Path) -> dict[str, dict]:
    """The [[spec]] rows of a signoff configuration and of the files that it includes, from the project's root."""
    found = {}
    for part in configuration_parts(config, Path(".")):
        found.update({row["name"]: row for row in part.get("spec", [])})
    return found


def limits(spec: dict, rows: dict[str, dict], name: str) -> None:
    """Fill one spec entry from the row it names, and show its least, median and greatest value."""
    row_name = spec.pop("limits", None)
    if row_name is not None:
        if row_name not in rows:
            raise DatasheetError(f"{name} names the row {row_name}, which signoff's configuration lacks")
        row = rows[row_name]
        spec["unit"] = row["unit"]
        for key, entry in (("min", "minimum"), ("max", "maximum")):
            if key in row:
                spec[entry] = {"value": row[key]}
                if row.get("stretch", False):
                    spec[entry]["fail"] = False
    for entry in ("minimum", "typical", "maximum"):
        spec[entry] = spec.pop(entry, {"value": "any"})


def short(datasheet: dict) -> None:
    """One condition set for each parameter: tt, 27 degC and 1.2 V, and all seeds of a collated parameter.

    Its documentation goes to a folder of its own, so that it does not replace the full grid's.
    """
    datasheet["paths"]["documentation"] += "/tt"
    typical = {name: datasheet["default_conditions"][name]["typical"] for name in SWEPT}
    for parameter in datasheet["parameters"].values():
        conditions = copy.deepcopy(parameter.get("conditions", {}))
        for name in SWEPT:
            conditions[name] = {"enumerate": [typical[name]]}
        parameter["conditions"] = conditions


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--short", action="store_true", help="each parameter once at the typical conditions")
    parser.add_argument("source", type=Path)
    parser.add_argument("config", type=Path, help="signoff's configuration, run from the project's root")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    datasheet = yaml.safe_load(args.source.read_text())
    try:
        rows = spec_rows(args.config)
    except ReportError as error:
        print(f"make_datasheet: error: {error}", file=sys.stderr)
        return 1
    try:
        for name, parameter in datasheet["parameters"].items():
            for variable, spec in parameter.get("spec", {}).items():
                limits(spec, rows, f"{name}.{variable}")
    except DatasheetError as error:
        print(f"make_datasheet: error: {error}", file=sys.stderr)
        return 1
    if args.short:
        short(datasheet)
    # Paths in the datasheet are relative to root, which is relative to the datasheet's own folder.
    root = (args.source.parent / datasheet["paths"]["root"]).resolve()
    datasheet["paths"]["root"] = os.path.relpath(root, args.output.parent.resolve())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    text = yaml.dump(datasheet, Dumper=PlainDumper, sort_keys=False, allow_unicode=True)
    args.output.write_text(f"# Written by cace/make_datasheet.py from {args.source} and {args.config}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
