"""Checks a CACE run of the datasheet, which CACE's exit code alone does not.

CACE exits with 0 when it can't find or read the datasheet, and it leaves out a parameter whose
simulations failed from its plots and tables. The run folder must hold exactly one run, whose
summary has a row for every spec entry of the datasheet and none that failed or erred, and each
parameter must have its summary and every run of its grid with the conditions and the data file.
With --misses-allowed, a missed limit is printed but passes. A missed stretch limit, which CACE
shows as a pass, and a condition set where a script gave a figure no value are printed too.

    python cace/check_run.py [--misses-allowed] DATASHEET RUNS STATUS

RUNS is the folder given to CACE with --run-path, and STATUS is CACE's exit code.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import yaml

# CACE's exit codes
STATUS = {0: "passed", 1: "an error", 2: "a missed limit", 3: "an unknown result", 4: "a cancelled parameter"}
MISSED = 2


def grid(parameter: dict) -> tuple[int, int]:
    """The condition sets of a parameter and the runs of each, which are more than one where CACE collates."""
    tool = parameter["tool"]["ngspice"]
    collate = tool.get("collate")
    sets, runs = 1, 1
    for name, condition in parameter["conditions"].items():
        if name == collate:
            runs = len(condition["enumerate"])
        else:
            sets *= len(condition["enumerate"])
    return sets, runs


def collated(parameter: dict) -> bool:
    """Whether CACE nests one folder per collated run inside each condition set's folder, even for one run."""
    return bool(parameter["tool"]["ngspice"].get("collate"))


def check_parameter(folder: Path, name: str, parameter: dict) -> tuple[list[str], int]:
    """What is missing from one parameter's folder, and how many runs it holds."""
    problems = []
    sets, runs = grid(parameter)
    if not folder.is_dir():
        return [f"{name}: no folder {folder}"], 0
    summary = folder / "simulation_summary.csv"
    if not summary.is_file():
        problems.append(f"{name}: no simulation_summary.csv")
    elif len(summary.read_text().splitlines()) != sets + 1:
        problems.append(f"{name}: simulation_summary.csv does not hold {sets} condition sets")
    digits = len(str(sets))
    template = Path(parameter["tool"]["ngspice"]["template"]).stem
    found = 0
    for index in range(sets):
        outer = folder / f"run_{index:0{digits}d}"
        # CACE numbers the collated runs with as many digits as the condition sets.
        inner = [outer / f"run_{number:0{digits}d}" for number in range(runs)] if collated(parameter) else [outer]
        for run in inner:
            missing = [file for file in ("conditions.yaml", f"{template}_{index}.data") if not (run / file).is_file()]
            if missing:
                problems.append(f"{name}: {run.relative_to(folder)} lacks {', '.join(missing)}")
            else:
                found += 1
    return problems, found


def empty_values(summary: Path, name: str) -> list[str]:
    """The condition sets of a parameter where a figure has no value, which CACE writes as []."""
    with summary.open(newline="") as file:
        rows = list(csv.DictReader(file))
    notes = []
    for row in rows:
        empty = [figure for figure, value in row.items() if value == "[]"]
        if empty:
            conditions = ", ".join(f"{key} {row[key]}" for key in ("corner", "temperature", "vdd") if key in row)
            notes.append(f"{name}: no {', '.join(empty)} at {row['run']} ({conditions})")
    return notes


def number(cell: str) -> float | None:
    """The number at the start of a cell of the summary, if it has one."""
    try:
        return float(cell.split()[0])
    except (IndexError, ValueError):
        return None


def summary_rows(path: Path) -> list[tuple[str, str, bool]]:
    """The result and the status of each row of CACE's summary.md, and whether a value lies beyond
    a limit, which a row that fails nothing still shows as a pass."""
    rows = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 10 and cells[0] not in ("Parameter", "") and not cells[0].startswith(":"):
            low, least, high, most = (number(cells[index]) for index in (3, 4, 7, 8))
            beyond = (low is not None and least is not None and least < low) or (
                high is not None and most is not None and most > high)
            rows.append((cells[2], cells[9], beyond))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--misses-allowed", action="store_true", help="print a missed limit, but pass")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("runs", type=Path)
    parser.add_argument("status", type=int)
    args = parser.parse_args(argv)
    datasheet = yaml.safe_load(args.datasheet.read_text())
    problems, notes = [], []
    if args.status == MISSED and args.misses_allowed:
        notes.append("CACE exited with 2, a missed limit")
    elif args.status != 0:
        problems.append(f"CACE exited with {args.status}, {STATUS.get(args.status, 'an unknown code')}")
    folders = sorted(args.runs.glob("RUN_*")) if args.runs.is_dir() else []
    if len(folders) != 1:
        problems.append(f"{args.runs} holds {len(folders)} runs of CACE, not one")
    else:
        run = folders[0]
        summary = run / "summary.md"
        if not summary.is_file():
            problems.append(f"{run} has no summary.md")
        else:
            rows = summary_rows(summary)
            wanted = sorted(entry for parameter in datasheet["parameters"].values() for entry in parameter.get("spec", {}))
            if len(rows) != len(wanted):
                problems.append(f"the summary has {len(rows)} rows, the datasheet {len(wanted)} spec entries")
            elif sorted(result for result, _, _ in rows) != wanted:
                problems.append("the summary's rows are not the datasheet's spec entries, one for each")
            for result, status, beyond in rows:
                if status.startswith("Pass") and beyond:
                    notes.append(f"summary row {result}: a stretch limit is missed, which fails nothing")
                elif status.startswith("Fail") and args.misses_allowed:
                    notes.append(f"summary row {result}: {status}")
                elif not status.startswith("Pass"):
                    problems.append(f"summary row {result}: {status}")
        total = 0
        for name, parameter in datasheet["parameters"].items():
            missing, runs = check_parameter(run / "parameters" / name, name, parameter)
            problems += missing
            total += runs
            summary = run / "parameters" / name / "simulation_summary.csv"
            if summary.is_file():
                notes += empty_values(summary, name)
        expected = sum(math.prod(grid(parameter)) for parameter in datasheet["parameters"].values())
        print(f"check_run: {run}: {len(datasheet['parameters'])} parameters, {total} of {expected} runs with their data")
    for note in notes:
        print(f"check_run: note: {note}")
    for problem in problems:
        print(f"check_run: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
