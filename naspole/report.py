"""The sizing record's predictions beside the figures of the last signoff run, at every corner it ran.

doc/report.md explains how each error is taken. A figure more than 25 percent off at tt is a miss,
and with a pending file each miss must stand there as naspole:report:FIGURE.
"""

import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from naspole.devices.tables import Point
from naspole.ngspice import BenchError, figures as printed

MISS = 0.25
GOAL = 0.10
TYPICAL = "tt 27 typ"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SIGMA_PLACE = re.compile(r"^(\w+) temp=(-?\d+), sigma of \d+ samples$")
PENDING_KEY = "naspole:report:"


class ReportError(Exception):
    """A run, a record or a configuration that the report can't read or compare."""


@dataclass(frozen=True)
class Figure:
    """A predicted figure, where signoff measures it and how its error is taken.

    source is row:NAME for a row's value in the run's values.csv, or BENCH.NAME for a figure that a
    bench or its post prints at each corner. The error is predicted over measured less 1 (ratio), the
    same of the gain in V/V for a figure in dB (gain), or the difference over the row's bound for a
    figure that aims at zero (bound).
    """
    name: str
    unit: str
    source: str
    error: str


FIGURES = (
    Figure("supply_current_ua", "uA", "row:supply_current", "ratio"),
    Figure("dc_gain_db", "dB", "row:dc_gain", "gain"),
    Figure("gbw_mhz", "MHz", "row:gbw", "ratio"),
    Figure("phase_margin_deg", "deg", "row:phase_margin", "ratio"),
    Figure("p2_mhz", "MHz", "loop.p2_mhz", "ratio"),
    Figure("p2_damping", "", "loop.p2_damping", "ratio"),
    Figure("zero_mhz", "MHz", "loop.zero_mhz", "ratio"),
    Figure("zero_lead_deg", "deg", "loop.zero_lead_deg", "ratio"),
    Figure("slew_rise_vus", "V/us", "tran.slew_rise_vus", "ratio"),
    Figure("slew_fall_vus", "V/us", "tran.slew_fall_vus", "ratio"),
    Figure("offset_sigma_mv", "mV", "row:offset_sigma", "ratio"),
    Figure("offset_systematic_mv", "mV", "row:offset_systematic", "bound"),
    Figure("noise_nv", "nV/rtHz", "row:noise", "ratio"),
    Figure("psrr_db", "dB", "row:psrr", "gain"),
    Figure("cmrr_db", "dB", "row:cmrr", "gain"),
    Figure("settle_rise_ns", "ns", "tran.settle_rise_ns", "ratio"),
    Figure("settle_fall_ns", "ns", "tran.settle_fall_ns", "ratio"),
    # From the bench, because the rows step_gain and step_gain_low_supply share it by corner.
    Figure("step_gain_db", "dB", "tran.step_gain_db", "gain"),
)

# The rows whose worst over the run stands beside the worst prediction over the grid: the predicted
# figures that make up the row, and whether the row's worst is its least (-1), greatest (+1) or
# farthest from zero (0).
WORST_ROWS = {
    "dc_gain": (("dc_gain_db",), -1),
    "gbw": (("gbw_mhz",), -1),
    "phase_margin": (("phase_margin_deg",), -1),
    "supply_current": (("supply_current_ua",), 1),
    "offset_systematic": (("offset_systematic_mv",), 0),
    "slew": (("slew_rise_vus", "slew_fall_vus"), -1),
    "settling": (("settle_rise_ns", "settle_fall_ns"), 1),
    "psrr": (("psrr_db",), -1),
    "cmrr": (("cmrr_db",), -1),
    "noise": (("noise_nv",), 1),
    "step_gain": (("step_gain_db",), -1),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str
    vdd: float


@dataclass(frozen=True)
class Place:
    """Where signoff measured a figure, and the grid point of the sizing record that predicts it.

    key is the place as the run names it, a corner or the where of a row's value.
    """
    label: str
    point: str | None
    key: str


@dataclass
class Comparison:
    figure: Figure
    place: Place
    predicted: float | None
    measured: float | None
    error: float


@dataclass
class Configuration:
    name: str
    corners: dict[str, Corner]
    rows: dict[str, dict]


def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not TOML: {error}") from None


def configuration_parts(path: Path, root: Path, seen: tuple[Path, ...] = ()) -> list[dict]:
    """A configuration and every file it includes, each relative to the project's root, the included first."""
    if path.resolve() in seen:
        raise ReportError(f"{path} includes itself")
    top = read_toml(path)
    included = top.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise ReportError(f"{path} includes {included!r}, not a list of files")
    parts = []
    for name in included:
        parts += configuration_parts(root / name, root, seen + (path.resolve(),))
    return parts + [top]


def read_configuration(path: Path, root: Path) -> Configuration:
    """The configuration's name, corners and rows, with those of the files it includes."""
    parts = configuration_parts(path, root)
    top = parts[-1]
    name = top.get("name", path.stem)
    if not isinstance(name, str) or "$" in name:
        raise ReportError(f"{path} names its runs {name!r}, which the report can't follow")
    corners, rows = {}, {}
    for part in parts:
        for entry in part.get("corner", []):
            try:
                corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]),
                                                entry.get("res", "typ"), entry.get("cap", "typ"),
                                                float(entry["vdd"]))
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path} has a corner without a name, process, temp or vdd: {entry}") from None
        for entry in part.get("spec", []):
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise ReportError(f"{path} has a row without a name: {entry}")
            rows[entry["name"]] = entry
    if "tt" not in corners:
        raise ReportError(f"{path} has no corner tt")
    return Configuration(name, corners, rows)


def grid_point(corner: Corner, temp: float | None = None) -> str | None:
    """The record's grid point for a corner, named as predict names it, or None where the grid has none."""
    temp = corner.temp if temp is None else temp
    if temp != int(temp):
        return None
    return Point(corner.process, int(temp), corner.res, corner.vdd, corner.cap).name


def read_predictions(path: Path) -> dict[str, dict[str, float]]:
    record = read_toml(path)
    predictions = record.get("predictions")
    if not isinstance(predictions, dict) or not predictions:
        raise ReportError(f"{path} holds no predictions")
    known = {figure.name for figure in FIGURES}
    for point, values in predictions.items():
        for name, value in values.items():
            if name not in known:
                raise ReportError(f"{path} predicts {name} at {point}, which the report does not compare")
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReportError(f"{path} gives {name} at {point} as {value!r}, not a number")
    return predictions


@dataclass
class Run:
    folder: Path
    verdict: str
    values: dict[tuple[str, str], list[float]]
    worst: dict[str, float]


def read_run(folder: Path, configuration: Configuration, record: Path) -> Run:
    """The last signoff run of this configuration, refused where it is another's or older than the record."""
    report = folder / "report.json"
    if not report.is_file():
        raise ReportError(f"{report} is missing, so signoff has not run; run `make signoff` first")
    try:
        data = json.loads(report.read_text())
        name, checks, verdict = data["name"], data["checks"], data["verdict"]
        spec = checks["spec"]
        worst = {key.removeprefix("spec."): float(value) for key, value in data["figures"].items()
                 if key.startswith("spec.")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError):
        raise ReportError(f"{report} is garbled: it lacks a name, verdict, figures or the spec check") from None
    if name != configuration.name:
        raise ReportError(f"{report} is a run of {name}, not of {configuration.name}")
    if not isinstance(spec, dict) or spec.get("status") in (None, "n/a") or "spec" in data.get("not_run", []):
        raise ReportError(f"{report} holds no spec check that ran")
    if report.stat().st_mtime < record.stat().st_mtime:
        raise ReportError(f"{report} is older than {record}; run signoff again")
    values = read_values(folder / "spec" / "values.csv")
    ran = {where for (row, where) in values if row == "dc_gain"}
    if ran != set(configuration.corners):
        raise ReportError(f"the run's corners ({', '.join(sorted(ran)) or 'none'}) are not the configuration's "
                          f"({', '.join(sorted(configuration.corners))})")
    return Run(folder, verdict, values, worst)


def value_rows(path: Path) -> list[tuple[int, list[str], float]]:
    """Each line of a run's values.csv after its header, with its number, its cells and its value."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise ReportError(f"{path} does not start with the columns {','.join(VALUES_HEADER)}")
    found = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(VALUES_HEADER):
                raise ValueError
            found.append((number, row, float(row[2])))
        except ValueError:
            raise ReportError(f"{path} line {number} is garbled: {','.join(row)}") from None
    return found


def read_values(path: Path) -> dict[tuple[str, str], list[float]]:
    values: dict[tuple[str, str], list[float]] = {}
    for _, row, value in value_rows(path):
        values.setdefault((row[0], row[1]), []).append(value)
    return values


def places(figure: Figure, configuration: Configuration, run: Run) -> list[Place]:
    """The places where signoff measured the figure, tt first, each with its grid point."""
    if figure.source == "row:offset_sigma":
        found = []
        for row, where in run.values:
            if row != "offset_sigma":
                continue
            match = SIGMA_PLACE.match(where)
            if not match or match.group(1) not in configuration.corners:
                raise ReportError(f"the run's offset_sigma place {where!r} can't be read")
            corner, temp = configuration.corners[match.group(1)], float(match.group(2))
            found.append(Place(f"{corner.name} temp={match.group(2)}", grid_point(corner, temp), where))
        if not found:
            raise ReportError("signoff did not measure offset_sigma, which the sizing predicts")
    else:
        found = [Place(name, grid_point(corner), name) for name, corner in configuration.corners.items()]
    for place in found:
        if place.point is None:
            raise ReportError(f"{place.label} has no grid point in the sizing record, whose grid holds whole degrees")
    return sorted(found, key=lambda place: place.point != TYPICAL)


def logged(folder: Path, bench: str, corner: str) -> dict[str, float]:
    """What a bench and its post printed at one corner of the run."""
    text = ""
    for name in ("run.log", "post.log"):
        path = folder / "spec" / bench / corner / name
        if path.is_file():
            text += path.read_text() + "\n"
    try:
        return printed(text)
    except BenchError as error:
        raise ReportError(f"the {bench} bench's log at {corner}: {error}") from None


def measured(figure: Figure, place: Place, run: Run, cache: dict) -> float | None:
    """signoff's figure at one place. A real second pole has no damping, which is None."""
    if figure.source.startswith("row:"):
        row = figure.source.removeprefix("row:")
        values = run.values.get((row, place.key))
        if values is None:
            raise ReportError(f"signoff did not measure {row} at {place.label}, which the sizing predicts")
        if len(values) != 1:
            raise ReportError(f"the run gives {len(values)} values of {row} at {place.label}")
        return values[0]
    bench, name = figure.source.split(".")
    key = (bench, place.key)
    if key not in cache:
        cache[key] = logged(run.folder, bench, place.key)
    found = cache[key]
    # Away from tt, a second pole or a zero that the loop post's fits of two orders do not agree on
    # stands as none, an infinite error that the report shows. At tt, where a miss counts, it fails.
    if name in P2_FIGURES and place.key != "tt" and unsettled(run.folder, place.key, "p2"):
        return None
    if name == "p2_damping":
        pair = found.get("p2_pair")
        if pair not in (0, 1):
            raise ReportError(f"signoff did not say at {place.label} whether p2 is a pair, which the sizing predicts")
        if pair == 0:
            return None
    value = found.get(name)
    if value is None and name in ZERO_FIGURES and place.key != "tt" and unsettled(run.folder, place.key, "zero"):
        return None
    if value is None or not math.isfinite(value):
        raise ReportError(f"signoff did not measure {bench}.{name} at {place.label}, which the sizing predicts")
    return value


ZERO_FIGURES = ("zero_mhz", "zero_lead_deg")
P2_FIGURES = ("p2_mhz", "p2_damping")


def unsettled(folder: Path, corner: str, what: str) -> bool:
    """Whether the loop post at one corner printed that its fits name no p2 or no zero."""
    path = folder / "spec" / "loop" / corner / "post.log"
    return path.is_file() and any(line.startswith(f"* no {what}:") for line in path.read_text().splitlines())


def error(kind: str, predicted: float | None, actual: float | None, bound: float | None = None) -> float:
    """The signed error of a prediction against signoff's figure; a real pole against a pair is infinitely off."""
    if predicted is None or actual is None:
        return 0.0 if predicted is None and actual is None else math.inf
    if kind == "gain":
        return 10 ** ((predicted - actual) / 20) - 1
    if kind == "bound":
        if not bound:
            raise ReportError("a figure judged against its row's bound has no bound")
        return (predicted - actual) / bound
    if kind != "ratio":
        raise ReportError(f"unknown kind of error {kind!r}")
    return math.inf if actual == 0 else predicted / actual - 1


def row_bound(configuration: Configuration, figure: Figure) -> float | None:
    if figure.error != "bound":
        return None
    row = configuration.rows.get(figure.source.removeprefix("row:"), {})
    bounds = [abs(row[key]) for key in ("min", "max") if isinstance(row.get(key), (int, float))]
    if not bounds:
        raise ReportError(f"the row {figure.source.removeprefix('row:')} has no bound to judge its error against")
    return min(bounds)


def compare(predictions: dict, configuration: Configuration, run: Run) -> list[Comparison]:
    compared, cache = [], {}
    for figure in FIGURES:
        bound = row_bound(configuration, figure)
        for place in places(figure, configuration, run):
            if place.point not in predictions:
                raise ReportError(f"the sizing record has no grid point {place.point} for {place.label}")
            predicted = predictions[place.point].get(figure.name)
            if predicted is None and figure.name != "p2_damping":
                raise ReportError(f"the sizing record lacks {figure.name} at {place.point}")
            value = measured(figure, place, run, cache)
            compared.append(Comparison(figure, place, predicted, value, error(figure.error, predicted, value, bound)))
    return compared


def worst(comparisons: list[Comparison]) -> dict[str, Comparison]:
    """The comparison of largest error for each figure. A tie goes to the earlier place."""
    found: dict[str, Comparison] = {}
    for comparison in comparisons:
        best = found.get(comparison.figure.name)
        if best is None or abs(comparison.error) > abs(best.error):
            found[comparison.figure.name] = comparison
    return found


def misses(comparisons: list[Comparison]) -> list[Comparison]:
    """The figures more than 25 percent off at tt."""
    return [comparison for comparison in comparisons if comparison.place.point == TYPICAL and abs(comparison.error) > MISS]


def within_goal(comparisons: list[Comparison]) -> list[str]:
    """The figures within 10 percent at every place, our own goal."""
    return [name for name, comparison in worst(comparisons).items() if abs(comparison.error) <= GOAL]


def pending_problems(found: list[Comparison], pending: Path) -> list[str]:
    """Each miss at tt without a row naspole:report:FIGURE in the pending file, and each such row without a miss."""
    if not pending.is_file():
        raise ReportError(f"{pending} is missing")
    listed = set()
    for line in pending.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and words[0].startswith(PENDING_KEY):
            listed.add(words[0].removeprefix(PENDING_KEY))
    missed = {comparison.figure.name for comparison in found}
    problems = [f"{name} misses at tt and has no row {PENDING_KEY}{name} in {pending}" for name in sorted(missed - listed)]
    problems += [f"{pending} lists {PENDING_KEY}{name}, but {name} is within {MISS:.0%} at tt; remove the row"
                 for name in sorted(listed - missed)]
    return problems


def number(value: float | None, name: str = "p2_damping") -> str:
    if value is None:
        return "real" if name == "p2_damping" else "none"
    return f"{value:.4g}"


def percent(value: float) -> str:
    return "kind" if math.isinf(value) else f"{value:+.1%}"


def worst_over_grid(predictions: dict, names: tuple[str, ...], sense: int) -> tuple[float, str]:
    candidates = [(predictions[point][name], point) for point in predictions for name in names]
    if sense == 0:
        return max(candidates, key=lambda item: abs(item[0]))
    return (min if sense < 0 else max)(candidates, key=lambda item: item[0])


def worst_place(run: Run, row: str, value: float) -> str:
    for (name, where), values in run.values.items():
        if name == row and any(math.isclose(found, value, rel_tol=1e-6) for found in values):
            return where
    raise ReportError(f"signoff's worst {row} of {value:g} is at no place of the run's values")


def table(comparisons: list[Comparison]) -> list[str]:
    rows = [("figure", "corner", "grid point", "predicted", "measured", "unit", "error")]
    # A damping is None both for a real pole and for a pole the fits did not settle.
    unsettled_p2 = {c.place.label for c in comparisons if c.figure.name == "p2_mhz" and c.measured is None}
    rows += [(c.figure.name, c.place.label, c.place.point, number(c.predicted),
              number(c.measured, "p2_mhz" if c.place.label in unsettled_p2 else c.figure.name),
              c.figure.unit, percent(c.error)) for c in comparisons]
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    lines = []
    for k, row in enumerate(rows):
        if k > 1 and row[0] != rows[k - 1][0]:
            lines.append("")
        lines.append("  ".join(cell.rjust(width) if i in (3, 4, 6) else cell.ljust(width)
                               for i, (cell, width) in enumerate(zip(row, widths))).rstrip())
    return lines


def text(comparisons: list[Comparison], predictions: dict, run: Run) -> str:
    lines = [f"Predictions beside signoff run {run.folder} (verdict {run.verdict})", ""]
    lines += table(comparisons)
    lines += ["", "Largest error of each figure"]
    lines += [f"  {name:<22} {percent(c.error):>8}  at {c.place.label}" for name, c in worst(comparisons).items()]
    lines += ["", "Worst prediction over the grid beside signoff's worst over the run"]
    for row, (names, sense) in WORST_ROWS.items():
        if row not in run.worst:
            raise ReportError(f"the run's report.json gives no worst {row}")
        value, point = worst_over_grid(predictions, names, sense)
        signoff = run.worst[row]
        unit = next(figure.unit for figure in FIGURES if figure.name == names[0])
        lines.append(f"  {row:<18} predicted {value:.4g} {unit} at {point}, signoff {signoff:.4g} {unit} "
                     f"at {worst_place(run, row, signoff)}")
    found = misses(comparisons)
    lines += ["", f"Misses at tt, more than {MISS:.0%} off"]
    lines += [f"  {c.figure.name}: predicted {number(c.predicted)}, measured {number(c.measured, c.figure.name)} "
              f"{c.figure.unit}, {percent(c.error)}" for c in found] or ["  none"]
    lines.append(f"{len(within_goal(comparisons))} of {len(FIGURES)} figures lie within {GOAL:.0%} at every "
                 f"place, our own goal, which gates nothing")
    return "\n".join(lines)


def report(record: Path, configuration_path: Path, folder: Path, root: Path = Path(".")) -> tuple[str, list[Comparison]]:
    configuration = read_configuration(configuration_path, root)
    predictions = read_predictions(record)
    run = read_run(folder, configuration, record)
    comparisons = compare(predictions, configuration, run)
    return text(comparisons, predictions, run), misses(comparisons)
