"""CACE's figures at tt beside signoff's of the same bench, which must agree within 1 percent.

Both run the same decks on the same extracted netlist, so a larger gap means that the datasheet's
templates or conditions have parted from the benches. CACE writes a table of every run of a
parameter to parameters/NAME/simulation_summary.md, with its conditions and figures in SI units.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from naspole.report import ReportError, logged, read_values

LIMIT = 0.01
TYPICAL = {"corner": "tt", "temperature": 27.0, "vdd": 1.2}
SIGMA_PLACE = "tt temp=27, sigma of 40 samples"
CONDITIONS = ("run", "corner", "temperature", "vdd", "seed")


@dataclass(frozen=True)
class Source:
    """Where signoff has the figure: a bench's printed figure, or a row of values.csv at one place."""
    bench: str
    name: str
    scale: float


# Each CACE figure, in SI units, and signoff's figure of the same bench in its printed unit.
FIGURES = {
    "idd": Source("op", "idd_ua", 1e6),
    "out_v": Source("op", "out_v", 1.0),
    "dc_gain_db": Source("loop", "dc_gain_db", 1.0),
    "gbw": Source("loop", "gbw_mhz", 1e-6),
    "pm_deg": Source("loop", "pm_deg", 1.0),
    "p2": Source("loop", "p2_mhz", 1e-6),
    "p2_pair": Source("loop", "p2_pair", 1.0),
    "p2_damping": Source("loop", "p2_damping", 1.0),
    "zero": Source("loop", "zero_mhz", 1e-6),
    "zero_lead_deg": Source("loop", "zero_lead_deg", 1.0),
    "linear_low_v": Source("tran", "linear_low_v", 1.0),
    "linear_high_v": Source("tran", "linear_high_v", 1.0),
    "slew_rise": Source("tran", "slew_rise_vus", 1e-6),
    "slew_fall": Source("tran", "slew_fall_vus", 1e-6),
    "settle_rise": Source("tran", "settle_rise_ns", 1e9),
    "settle_fall": Source("tran", "settle_fall_ns", 1e9),
    "step_gain_db": Source("tran", "step_gain_db", 1.0),
    "error_high": Source("tran", "error_high_mv", 1e3),
    "error_low": Source("tran", "error_low_mv", 1e3),
    "pbias_kick_rise": Source("tran", "pbias_kick_rise_mv", 1e3),
    "pbias_kick_fall": Source("tran", "pbias_kick_fall_mv", 1e3),
    "psrr_1mhz_db": Source("psrr", "psrr_1mhz_db", 1.0),
    "psrr_dc_db": Source("psrr", "psrr_dc_db", 1.0),
    "cmrr_db": Source("cmrr", "cmrr_db", 1.0),
    "adm_db": Source("cmrr", "adm_db", 1.0),
    "acm_db": Source("cmrr", "acm_db", 1.0),
    "vn_1mhz": Source("noise", "vn_1mhz_nv", 1e9),
    "vn_10khz": Source("noise", "vn_10khz_nv", 1e9),
    "vos": Source("offset", "vos_mv", 1e3),
    "vos_sigma": Source("row", "offset_sigma", 1e3),
}


class CompareError(Exception):
    """A run that can't be read, or a figure that can't be compared."""


def cells(line: str) -> list[str]:
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_summary(path: Path) -> list[dict[str, str]]:
    """The rows of one parameter's simulation summary, each a dict from column to cell."""
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not re.fullmatch(r"[\s|:\-]+", lines[1]):
        raise CompareError(f"{path} holds no table")
    header = cells(lines[0])
    if header[0] != "run":
        raise CompareError(f"{path} has a table whose first column is not run")
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(header):
            raise CompareError(f"{path} has a garbled row: {line.strip()}")
        rows.append(dict(zip(header, row)))
    return rows


def typical(row: dict[str, str]) -> bool:
    """Whether a row ran at tt, 27 degC and 1.2 V. A condition the row does not name takes its typical value."""
    for name, value in TYPICAL.items():
        if name not in row:
            continue
        found = row[name]
        if isinstance(value, str):
            if found != value:
                return False
            continue
        try:
            if not math.isclose(float(found), value, abs_tol=1e-9):
                return False
        except ValueError:
            raise CompareError(f"the condition {name} reads {found!r}, not a number") from None
    return True


def cace_figures(run: Path) -> list[tuple[str, str, float]]:
    """Every parameter's figures of a CACE run at the typical conditions, each as parameter, figure and value."""
    folder = run / "parameters"
    if not folder.is_dir():
        raise CompareError(f"{folder} is missing, so CACE has not run")
    found = []
    parameters = sorted(path for path in folder.iterdir() if path.is_dir())
    if not parameters:
        raise CompareError(f"{folder} holds no parameter")
    for parameter in parameters:
        rows = [row for row in read_summary(parameter / "simulation_summary.md") if typical(row)]
        if len(rows) != 1:
            raise CompareError(f"{parameter.name} has {len(rows)} runs at tt, 27 degC and 1.2 V, not one")
        for name, cell in rows[0].items():
            if name in CONDITIONS:
                continue
            if name not in FIGURES:
                raise CompareError(f"{parameter.name} gives {name}, which has no figure of signoff to compare")
            try:
                value = float(cell)
            except ValueError:
                # A collated figure lists every sample, which its own statistic stands for.
                if cell.startswith("["):
                    continue
                raise CompareError(f"{parameter.name} gives {name} as {cell!r}, not a number") from None
            found.append((parameter.name, name, value))
    return found


def signoff_figure(source: Source, folder: Path, cache: dict) -> float:
    if source.bench == "row":
        values = read_values(folder / "spec" / "values.csv").get((source.name, SIGMA_PLACE))
        if not values or len(values) != 1:
            raise CompareError(f"signoff's run has no single {source.name} at {SIGMA_PLACE}")
        return values[0]
    if source.bench not in cache:
        cache[source.bench] = logged(folder, source.bench, "tt")
    value = cache[source.bench].get(source.name)
    if value is None:
        raise CompareError(f"signoff's {source.bench} bench printed no {source.name} at tt")
    return value


def compare(cace_run: Path, signoff_run: Path) -> tuple[list[str], list[str]]:
    """A line for each figure, and the figures that part by more than LIMIT."""
    try:
        figures = cace_figures(cace_run)
        lines, parted, cache = [f"{'figure':<36} {'CACE':>12} {'signoff':>12} {'difference':>11}"], [], {}
        for parameter, name, value in figures:
            source = FIGURES[name]
            theirs = signoff_figure(source, signoff_run, cache)
            ours = value * source.scale
            difference = (0.0 if ours == 0 else math.inf) if theirs == 0 else ours / theirs - 1
            lines.append(f"{parameter + '.' + name:<36} {ours:>12.6g} {theirs:>12.6g} {difference:>+11.3%}")
            if not abs(difference) <= LIMIT:
                parted.append(f"{parameter}.{name}")
    except ReportError as error:
        raise CompareError(str(error)) from None
    return lines, parted


def run_folder(path: Path) -> Path:
    """A CACE run folder, or the one RUN_ folder inside the given folder."""
    if (path / "parameters").is_dir():
        return path
    runs = sorted(path.glob("RUN_*")) if path.is_dir() else []
    if len(runs) != 1:
        raise CompareError(f"{path} holds {len(runs)} CACE runs, not one")
    return runs[0]
