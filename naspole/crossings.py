"""The crossing study: the shortest benches at every crossing of process, temperature, passives and supply.

The crossings come from a short table, signoff/crossings.toml, and each temperature and supply
must lie in the range that the table states. The study writes a signoff configuration that
includes the project's own and adds one corner per crossing, runs the op, loop and tran benches
there with `signoff sim` on the RC-extracted netlist, and gives the worst crossing of each row
that those benches judge. doc/crossings.md gives the study's run.
"""

import itertools
import math
import os
import resource
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from naspole.ngspice import FIGURE, failure
from naspole.report import ReportError, configuration_parts, value_rows

# The sections of cornerMOSlv.lib, and those of cornerRES.lib and cornerCAP.lib besides typ.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("bcs", "wcs")
KEYS = ("process", "temp", "res", "cap", "vdd")
RANGED = {"temp": "degC", "vdd": "V"}
BENCHES = ("op", "loop", "tran")
EXTRACTED = "layout"


class CrossingError(Exception):
    """A table, configuration or run of the crossing study that can't be read or judged."""


@dataclass(frozen=True)
class Crossing:
    process: str
    temp: float
    res: str
    cap: str
    vdd: float

    @property
    def name(self) -> str:
        """A regular name such as ss_m40_rwcs_cbcs_1v08."""
        temp = number(self.temp).replace("-", "m").replace(".", "p")
        vdd = (f"{self.vdd:.2f}" if round(self.vdd, 2) == self.vdd else repr(self.vdd)).replace(".", "v")
        return f"{self.process}_{temp}_r{self.res}_c{self.cap}_{vdd}"


@dataclass(frozen=True)
class Row:
    """A row of the specification that the study's benches judge, with its bounds."""
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]

    @property
    def limit(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)} {self.unit}".strip()
        if self.low is not None:
            return f"at least {number(self.low)} {self.unit}".strip()
        return f"at most {number(self.high)} {self.unit}".strip()

    def margin(self, value: float) -> float:
        """How far the value lies inside its nearest bound, negative where it misses."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


@dataclass(frozen=True)
class Place:
    """A row at one crossing: its worst value there or what a voided run printed, and whether it came from a log."""
    crossing: Crossing
    value: float | None
    printed: float | None = None
    logged: bool = False

    def missed(self, row: Row) -> bool:
        return self.value is None or row.margin(self.value) < 0


@dataclass
class Judged:
    row: Row
    places: list[Place]

    @property
    def measured(self) -> list[Place]:
        return [place for place in self.places if place.value is not None]

    @property
    def worst(self) -> Place | None:
        """The measured place of least margin. A tie goes to the earlier crossing."""
        found = None
        for place in self.measured:
            if found is None or self.row.margin(place.value) < self.row.margin(found.value):
                found = place
        return found

    @property
    def misses(self) -> list[Place]:
        return [place for place in self.places if place.missed(self.row)]


def number(value: float) -> str:
    return str(int(value)) if float(value).is_integer() else repr(float(value))


def read_toml(path: Path, what: str) -> dict:
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path} is not TOML ({what}): {error}") from None


def is_number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_table(path: Path) -> list[Crossing]:
    """Every crossing of the table, in its order, after the checks of each entry and its range."""
    data = read_toml(path, "crossing table")
    unknown = sorted(set(data) - {"range", "crossings"})
    if unknown:
        raise CrossingError(f"{path}: unknown key {', '.join(unknown)}")
    ranges = read_ranges(path, data.get("range"))
    lists = data.get("crossings")
    if not isinstance(lists, dict):
        raise CrossingError(f"{path}: no table [crossings]")
    unknown = sorted(set(lists) - set(KEYS))
    if unknown:
        raise CrossingError(f"{path}: crossings has unknown key {', '.join(unknown)}")
    entries = {}
    for key in KEYS:
        values = lists.get(key)
        if not isinstance(values, list) or not values:
            raise CrossingError(f"{path}: crossings.{key} is not a list with at least one entry")
        for value in values:
            check_entry(path, key, value, ranges)
        if len(set(values)) != len(values):
            raise CrossingError(f"{path}: crossings.{key} repeats an entry: {values}")
        entries[key] = [float(value) if key in RANGED else value for value in values]
    return [Crossing(*values) for values in itertools.product(*(entries[key] for key in KEYS))]


def read_ranges(path: Path, ranges) -> dict[str, tuple[float, float]]:
    if not isinstance(ranges, dict):
        raise CrossingError(f"{path}: no table [range]")
    if set(ranges) != set(RANGED):
        raise CrossingError(f"{path}: range must give exactly {' and '.join(RANGED)}, not {', '.join(sorted(ranges))}")
    found = {}
    for key, unit in RANGED.items():
        bounds = ranges[key]
        if (not isinstance(bounds, list) or len(bounds) != 2 or not all(is_number(value) for value in bounds)
                or bounds[0] >= bounds[1]):
            raise CrossingError(f"{path}: range.{key} must be two numbers in {unit}, the lower first: {bounds!r}")
        found[key] = (float(bounds[0]), float(bounds[1]))
    return found


def check_entry(path: Path, key: str, value, ranges: dict[str, tuple[float, float]]) -> None:
    if key == "process" and value not in PROCESSES:
        raise CrossingError(f"{path}: process {value!r} is none of the kit's {', '.join(PROCESSES)}")
    if key in ("res", "cap") and value not in PASSIVES:
        raise CrossingError(f"{path}: {key} {value!r} is neither {' nor '.join(PASSIVES)}")
    if key in RANGED:
        if not is_number(value):
            raise CrossingError(f"{path}: {key} {value!r} is not a number")
        low, high = ranges[key]
        if not low <= value <= high:
            raise CrossingError(f"{path}: {key} {number(value)} {RANGED[key]} lies outside the range "
                                f"{number(low)} to {number(high)} {RANGED[key]}")


def configuration(crossings: list[Crossing], include: str, table: str) -> str:
    """A signoff configuration that includes the project's and adds one corner per crossing."""
    lines = [f"# Written by `naspole crossings` from {table}.", f'include = "{include}"', ""]
    for crossing in crossings:
        lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {number(crossing.vdd)}", f"temp = {number(crossing.temp)}",
                  f'res = "{crossing.res}"', f'cap = "{crossing.cap}"', ""]
    return "\n".join(lines)


def read_parts(path: Path, root: Path) -> list[dict]:
    """A configuration and every file it includes, the included first."""
    try:
        return configuration_parts(path, root)
    except ReportError as error:
        raise CrossingError(str(error)) from None


def read_rows(config: Path, root: Path, benches: tuple[str, ...] = BENCHES) -> list[Row]:
    """The rows whose figure one of the benches prints, the binding rows first, each in the order of the files."""
    rows = []
    for part in read_parts(config, root):
        for entry in part.get("spec", []):
            figure = entry.get("figure") if isinstance(entry, dict) else None
            if not isinstance(figure, str) or figure.split(".")[0] not in benches:
                continue
            name = entry.get("name")
            if not isinstance(name, str):
                raise CrossingError(f"{config} has a row without a name: {entry}")
            if "samples" in entry or "at" in entry:
                raise CrossingError(f"the row {name} has samples or an at sweep, which the study can't judge per crossing")
            low, high = entry.get("min"), entry.get("max")
            if not any(is_number(bound) for bound in (low, high)) or any(
                    bound is not None and not is_number(bound) for bound in (low, high)):
                raise CrossingError(f"the row {name} has no numeric min or max")
            row = Row(name, figure, None if low is None else float(low), None if high is None else float(high),
                      str(entry.get("unit", "")), entry.get("stretch") is True)
            # A row that another splits by corners, such as step_gain and its stretch row at the low
            # supply, step_gain_low_supply, is judged once at every crossing, as the first one.
            if any((kept.figure, kept.low, kept.high) == (row.figure, row.low, row.high) for kept in rows):
                continue
            rows.append(row)
    if not rows:
        raise CrossingError(f"{config} has no row that the benches {', '.join(benches)} judge")
    return sorted(rows, key=lambda row: row.stretch)


def corner_names(config: Path, root: Path) -> set[str]:
    return {entry.get("name") for part in read_parts(config, root) for entry in part.get("corner", [])
            if isinstance(entry, dict)}


def read_values(path: Path, crossings: list[Crossing]) -> dict[tuple[str, str], list[float]]:
    """Each row's values at each crossing from the run's values.csv, which must hold only crossings."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing, so the study has not run")
    try:
        lines = value_rows(path)
    except ReportError as error:
        raise CrossingError(str(error)) from None
    names = {crossing.name for crossing in crossings}
    values: dict[tuple[str, str], list[float]] = {}
    for line_number, line, value in lines:
        if line[1] not in names:
            raise CrossingError(f"{path} line {line_number} is at {line[1]}, which is no crossing of the table")
        if line[4] != EXTRACTED:
            raise CrossingError(f"{path} line {line_number} was measured on the {line[4]} netlist, not the extracted one")
        values.setdefault((line[0], line[1]), []).append(value)
    if not values:
        raise CrossingError(f"{path} holds no value, so no bench ran at any crossing")
    return values


def logged(folder: Path, row: Row, crossing: Crossing) -> tuple[list[float], str | None]:
    """The figure as the bench and its post printed it at one crossing, and the line that voided the run, if any."""
    name = row.figure.split(".", 1)[1]
    found, output = [], ""
    for log in ("run.log", "post.log"):
        path = folder / "spec" / row.bench / crossing.name / log
        if path.is_file():
            output += path.read_text(errors="replace") + "\n"
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found.append(value)
    return found, failure(output)


def judge(rows: list[Row], crossings: list[Crossing], values: dict[tuple[str, str], list[float]],
          folder: Path | None = None) -> list[Judged]:
    """Each row at each crossing, at the worst of its values there.

    signoff leaves a row out of values.csv at every crossing once one run of its bench is voided.
    So where the run's folder is given, a crossing without a value takes the figure that its bench
    printed in a run that did not fail, and a voided run keeps what it printed beside it.
    """
    judged = []
    for row in rows:
        places = []
        for crossing in crossings:
            found = values.get((row.name, crossing.name))
            if found:
                places.append(Place(crossing, min(found, key=row.margin)))
                continue
            printed, failed = logged(folder, row, crossing) if folder is not None else ([], None)
            worst = min(printed, key=row.margin) if printed else None
            if failed is None and worst is not None:
                places.append(Place(crossing, worst, logged=True))
            else:
                places.append(Place(crossing, None, worst))
        judged.append(Judged(row, places))
    return judged


def figure(value: float | None) -> str:
    return "" if value is None else f"{value:.4g}"


def cell(row: Row, place: Place) -> str:
    if place.value is None:
        return "void" if place.printed is None else f"void, printed {figure(place.printed)}"
    return figure(place.value) + (" (missed)" if place.missed(row) else "")


def summary(judged: list[Judged]) -> list[tuple[str, ...]]:
    """The worst crossing of each row: row, limit, worst, crossing, margin, crossings missed and
    the worst figure that a voided run printed."""
    lines = []
    for item in judged:
        row, worst = item.row, item.worst
        name = row.name + (" (stretch)" if row.stretch else "")
        voided = [place for place in item.places if place.value is None]
        missed = f"{len(item.misses)} of {len(item.places)}" + (f", {len(voided)} void" if voided else "")
        printed = [place for place in voided if place.printed is not None]
        void = ""
        if printed:
            place = min(printed, key=lambda place: row.margin(place.printed))
            void = f"{figure(place.printed)} {row.unit} at {place.crossing.name}".replace("  ", " ")
        if worst is None:
            lines.append((name, row.limit, "void", "every crossing", "", missed, void))
            continue
        lines.append((name, row.limit, f"{figure(worst.value)} {row.unit}".strip(), worst.crossing.name,
                      f"{row.margin(worst.value):+.4g} {row.unit}".strip(), missed, void))
    return lines


def binding_misses(judged: list[Judged]) -> list[tuple[Crossing, Row, Place]]:
    """Each crossing where a binding row misses or was not measured, in crossing order."""
    found = [(place.crossing, item.row, place) for item in judged if not item.row.stretch for place in item.misses]
    order = {place.crossing: index for index, place in enumerate(judged[0].places)} if judged else {}
    return sorted(found, key=lambda entry: order[entry[0]])


def markdown(judged: list[Judged], run: str) -> str:
    """The worst crossing of each row, the binding misses and every crossing's figures as markdown."""
    lines = ["# Crossing study", "", f"Figures of the run in {run}, on the RC-extracted netlist.", ""]
    from_logs = [item.row.name for item in judged if any(place.logged for place in item.places)]
    if from_logs:
        lines += [f"The figures of {', '.join(from_logs)} come from the benches' logs, because signoff leaves a row "
                  "out of values.csv at every crossing once one run of its bench is voided.", ""]
    lines += ["## Worst crossing of each row", "",
             "| row | limit | worst | crossing | margin | crossings missed | worst printed in a voided run |",
             "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(entry) + " |" for entry in summary(judged)]
    lines += ["", "## Misses of binding rows", ""]
    misses = binding_misses(judged)
    lines += [f"- {crossing.name}: {row.name} {cell(row, place)} {row.unit}, {row.limit}".rstrip()
              for crossing, row, place in misses] or ["None."]
    lines += ["", "## Every crossing", "",
              "| crossing | process | temp | res | cap | vdd | "
              + " | ".join(f"{item.row.name} ({item.row.unit})" for item in judged) + " |",
              "|" + "---|" * (6 + len(judged))]
    for index, place in enumerate(judged[0].places if judged else []):
        crossing = place.crossing
        cells = [crossing.name, crossing.process, number(crossing.temp), crossing.res, crossing.cap,
                 number(crossing.vdd)] + [cell(item.row, item.places[index]) for item in judged]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def text(judged: list[Judged]) -> str:
    """The worst crossing of each row and each binding miss, for the terminal."""
    rows = [("row", "limit", "worst", "crossing", "margin", "missed", "voided run printed")] + summary(judged)
    widths = [max(len(entry[i]) for entry in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(value.ljust(width) for value, width in zip(entry, widths)).rstrip() for entry in rows]
    misses = binding_misses(judged)
    lines += ["", f"Crossings where a binding row misses or its run is void: {len({entry[0] for entry in misses})}"]
    lines += [f"  {crossing.name:<24} {row.name:<16} {cell(row, place)} {row.unit}".rstrip()
              for crossing, row, place in misses] or ["  none"]
    return "\n".join(lines)


def simulate(config: Path, crossings: list[Crossing], jobs: int, folder: Path, log: Path) -> tuple[float, float]:
    """Runs the benches at every crossing in one run folder; gives the wall time and the CPU time in seconds.

    signoff sim exits 1 where a row misses or a run is voided, which the study judges itself.
    """
    command = ["signoff", "sim", str(config), *BENCHES, "--corner", ",".join(c.name for c in crossings),
               "-j", str(jobs), "--out", str(folder)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with log.open("w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    said = log.read_text().strip().splitlines()
    if done.returncode not in (0, 1) or not said or not said[-1].startswith("Not a sign-off"):
        raise CrossingError(f"signoff sim failed (exit {done.returncode}), see {log}")
    if not (folder / "spec/values.csv").is_file():
        raise CrossingError(f"signoff sim wrote no values.csv, see {log}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return wall, cpu


def count_runs(folder: Path, crossings: list[Crossing]) -> int:
    """The bench runs that left a log in the run folder."""
    return sum((folder / "spec" / bench / crossing.name / "run.log").is_file()
               for bench in BENCHES for crossing in crossings)


def study(table: Path, config: Path, out: Path, jobs: int, simulate_first: bool = True,
          root: Path = Path(".")) -> tuple[str, list[Judged], str]:
    """Writes the configuration, runs the benches unless told not to and judges the run.

    Gives the terminal's text, every row judged and a line on the run's size and time.
    """
    crossings = read_table(table)
    clash = sorted({crossing.name for crossing in crossings} & corner_names(config, root))
    if clash:
        raise CrossingError(f"{config} already has corners named {', '.join(clash)}")
    out.mkdir(parents=True, exist_ok=True)
    written = out / config.name
    written.write_text(configuration(crossings, config.as_posix(), table.as_posix()))
    rows = read_rows(written, root)
    folder = out / "run"
    timing = ""
    if simulate_first:
        wall, cpu = simulate(written, crossings, jobs, folder, out / "sim.log")
        timing = (f"{count_runs(folder, crossings)} bench runs at {len(crossings)} crossings with -j {jobs} in "
                  f"{wall:.0f} s of wall time and {cpu / 60:.1f} CPU-minutes")
    judged = judge(rows, crossings, read_values(folder / "spec/values.csv", crossings), folder)
    (out / "table.md").write_text(markdown(judged, folder.as_posix()))
    return text(judged), judged, timing
