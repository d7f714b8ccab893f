"""Writes doc/miller_ota_datasheet.md and its plots from CACE's runs and signoff's spec/table.md.

`make datasheet` runs CACE over the whole grid on the schematic and on the extracted netlist and
then this. The document begins with the block and its ports, then the results with their limits,
then the plots, and names the runs that made them.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from naspole.cace_compare import CompareError, read_summary, run_folder

PORTS = [("vdd", "supply", "1.2 V core supply"), ("vss", "supply", "ground and substrate tie"),
         ("inp", "input", "non-inverting input"), ("inn", "input", "inverting input"),
         ("out", "output", "output, drives 2 pF")]
# Each unit of the datasheet's specs and the factor from the SI value that CACE reads.
UNITS = {"V": 1.0, "mV": 1e3, "A": 1.0, "uA": 1e6, "µA": 1e6, "Hz": 1.0, "MHz": 1e-6, "dB": 1.0, "°": 1.0, "deg": 1.0,
         "s": 1.0, "ns": 1e9, "V/s": 1.0, "V/us": 1e-6, "V/µs": 1e-6, "V/rtHz": 1.0, "nV/rtHz": 1e9, "nV/√Hz": 1e9}
NETLISTS = ("schematic", "extracted")


class DatasheetError(Exception):
    """A run, a datasheet or a table that the generator can't read."""


def load_yaml(path: Path) -> dict:
    import yaml

    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path} is not YAML: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise DatasheetError(f"{path} has no parameters")
    return data


def specs(datasheet: dict) -> list[tuple[str, str, dict]]:
    """Each parameter and figure of the datasheet with its spec entry."""
    found = []
    for parameter, entry in datasheet["parameters"].items():
        for figure, spec in (entry.get("spec") or {}).items():
            found.append((parameter, figure, spec or {}))
    return found


def limit(spec: dict, side: str) -> float | None:
    value = (spec.get(side) or {}).get("value")
    return None if value in (None, "any") else float(value)


def number(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:
        return None


def scale_of(unit: str) -> float:
    if unit not in UNITS:
        raise DatasheetError(f"the unit {unit!r} is not one the datasheet knows")
    return UNITS[unit]


def place(row: dict[str, str]) -> str:
    parts = [row.get("corner"), f"{row['temperature']} degC" if "temperature" in row else None,
             f"{row['vdd']} V" if "vdd" in row else None]
    return " ".join(part for part in parts if part)


def extremes(rows: list[dict[str, str]], figure: str) -> tuple[tuple[float, str], tuple[float, str]]:
    values = [(number(row[figure]), place(row)) for row in rows if figure in row and number(row[figure]) is not None]
    if not values:
        raise DatasheetError(f"no run gives {figure} as a number")
    return min(values, key=lambda item: item[0]), max(values, key=lambda item: item[0])


def grid_table(datasheet: dict, runs: dict[str, Path]) -> list[str]:
    lines = ["| parameter | limit | unit | " + " | ".join(f"least on the {name} | greatest on the {name}"
                                                         for name in NETLISTS) + " |",
             "|---|---|---|" + "---|---|" * len(NETLISTS)]
    for parameter, figure, spec in specs(datasheet):
        unit = spec.get("unit", "")
        scale = scale_of(unit) if unit else 1.0
        bounds = [f"at least {low:g}" if (low := limit(spec, "minimum")) is not None else "",
                  f"at most {high:g}" if (high := limit(spec, "maximum")) is not None else ""]
        cells = []
        for name in NETLISTS:
            rows = read_summary(runs[name] / "parameters" / parameter / "simulation_summary.md")
            (least, at_least), (most, at_most) = extremes(rows, figure)
            cells += [f"{least * scale:.4g} ({at_least})", f"{most * scale:.4g} ({at_most})"]
        lines.append(f"| {spec.get('display', figure)} | {', '.join(b for b in bounds if b) or 'none'} | {unit} | "
                     + " | ".join(cells) + " |")
    return lines


def signoff_table(folder: Path) -> list[str]:
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so signoff has not run")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    return lines


def run_of(run: Path, parameter: str, row: dict[str, str]) -> Path:
    folder = run / "parameters" / parameter / row["run"]
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def typical_row(rows: list[dict[str, str]]) -> dict[str, str]:
    for row in rows:
        if row.get("corner", "tt") == "tt" and number(row.get("temperature", "27")) == 27 \
                and number(row.get("vdd", "1.2")) == 1.2:
            return row
    raise DatasheetError("no run at tt, 27 degC and 1.2 V")


def columns(path: Path, count: int) -> np.ndarray:
    """The numeric columns of an ngspice text file, its header lines skipped."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        values = [number(field) for field in fields]
        if len(fields) == count and all(value is not None for value in values):
            rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two rows of {count} numbers")
    return np.array(rows)


def bode(folder: Path, title: str, path: Path) -> None:
    import matplotlib.pyplot as plt

    data = columns(folder / "loop_gain.txt", 3)
    gain = data[:, 1] + 1j * data[:, 2]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.semilogx(data[:, 0], 20 * np.log10(np.abs(gain)))
    upper.set_ylabel("loop gain (dB)")
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(gain))))
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.axhline(-180, color="grey", linewidth=0.5)
    upper.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def step(folder: Path, edges: tuple[float, float], path: Path) -> None:
    import matplotlib.pyplot as plt

    files = sorted(folder.glob("step*.txt"))
    if len(files) != 1:
        raise DatasheetError(f"{folder} holds {len(files)} step waveforms, not one")
    # The tran bench writes the time, inp and out.
    data = columns(files[0], 3)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (edge, name) in zip(axes, zip(edges, ("rising", "falling"))):
        window = (data[:, 0] >= edge - 10e-9) & (data[:, 0] <= edge + 90e-9)
        axis.plot((data[window, 0] - edge) * 1e9, data[window, 1], label="inp", linewidth=0.8)
        axis.plot((data[window, 0] - edge) * 1e9, data[window, 2], label="out")
        axis.set_xlabel(f"time after the {name} edge (ns)")
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def against_temperature(rows_by_figure: dict[str, tuple[list[dict[str, str]], str, float]], path: Path) -> None:
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6))
    for axis, (figure_name, (rows, unit, scale)) in zip(axes.flat, rows_by_figure.items()):
        for corner in sorted({row["corner"] for row in rows}):
            points = sorted((number(row["temperature"]), number(row[figure_name]) * scale) for row in rows
                            if row["corner"] == corner and number(row.get("vdd", "1.2")) == 1.2
                            and number(row[figure_name]) is not None)
            axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
        axis.set_xlabel("temperature (degC)")
        axis.set_ylabel(f"{figure_name} ({unit})")
    axes.flat[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def histogram(values: list[float], path: Path) -> None:
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.hist(np.array(values) * 1e3, bins=12)
    axis.set_xlabel("input offset at tt and 27 degC (mV)")
    axis.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def offset_samples(run: Path, parameter: str = "offset_mismatch") -> list[float]:
    """The offset of every mismatch sample at 27 degC, from the .data file of each sample's run."""
    import yaml

    rows = [row for row in read_summary(run / "parameters" / parameter / "simulation_summary.md")
            if number(row.get("temperature", "")) == 27]
    if len(rows) != 1:
        raise DatasheetError(f"{parameter} has {len(rows)} runs at 27 degC, not one")
    folder = run_of(run, parameter, rows[0])
    values = []
    for sample in sorted(path for path in folder.iterdir() if path.is_dir()):
        conditions = yaml.safe_load((sample / "conditions.yaml").read_text())
        data = sorted(sample.glob("*.data"))
        if len(data) != 1 or number(str(conditions.get("temperature"))) != 27:
            raise DatasheetError(f"{sample} holds no single sample at 27 degC")
        values.append(float(data[0].read_text().split()[0]))
    if len(values) < 2:
        raise DatasheetError(f"{folder} holds fewer than two samples")
    return values


def write(datasheet_path: Path, runs: dict[str, Path], signoff: Path, out: Path, plots: Path, names: str) -> None:
    datasheet = load_yaml(datasheet_path)
    plots.mkdir(parents=True, exist_ok=True)
    extracted = runs["extracted"]
    loop = read_summary(extracted / "parameters" / "loop_gain" / "simulation_summary.md")
    typical = typical_row(loop)
    worst = min((row for row in loop if number(row["pm_deg"]) is not None), key=lambda row: number(row["pm_deg"]))
    bode(run_of(extracted, "loop_gain", typical), "loop gain at tt, 27 degC, 1.2 V", plots / "bode_tt.png")
    bode(run_of(extracted, "loop_gain", worst), f"loop gain at the least phase margin, {place(worst)}",
         plots / "bode_worst.png")
    tran = read_summary(extracted / "parameters" / "step_response" / "simulation_summary.md")
    step(run_of(extracted, "step_response", typical_row(tran)), (100e-9, 1100e-9), plots / "step_tt.png")
    supply = read_summary(extracted / "parameters" / "supply_current" / "simulation_summary.md")
    against_temperature({"dc_gain_db": (loop, "dB", 1.0), "gbw": (loop, "MHz", 1e-6), "pm_deg": (loop, "deg", 1.0),
                         "idd": (supply, "uA", 1e6)}, plots / "against_temperature.png")
    histogram(offset_samples(extracted), plots / "offset_histogram.png")
    relative = lambda path: Path("datasheet") / path.name if plots.parent == out.parent else path
    lines = [
        "# Miller OTA datasheet", "",
        "Generated by `make datasheet` (naspole/datasheet.py) from CACE's runs and signoff's table. Do not edit it.", "",
        "## The block", "",
        "A two-stage Miller OTA for a supply monitor on the 1.2 V core of IHP SG13G2. A PMOS input pair in its own "
        "n-well drives an NMOS mirror, and a second stage of M6 and M7 drives the output through Cc and Rz. A beta "
        "multiplier with a start-up branch biases it, so it has no bias pin.", "",
        "| pin | direction | description |", "|---|---|---|",
        *[f"| {name} | {direction} | {text} |" for name, direction, text in PORTS], "",
        "## Sign-off rows", "",
        "signoff judges each row on the netlist extracted with wire resistance at the corners of the specification.", "",
        *signoff_table(signoff), "",
        "## Characterisation grid", "",
        "CACE runs the project's own benches at the five process corners, -40, 27 and 125 degC and 1.08, 1.2 and "
        "1.32 V, on the schematic and on the extracted netlist. The table gives the least and greatest value of each "
        "figure with the place where it falls. The specification's rows hold at signoff's corners, two of them at "
        "1.08 V. Where a figure of the grid lies past a limit at 1.08 V, signoff/pending lists it under "
        "naspole:crossings (doc/crossings.md).", "",
        *grid_table(datasheet, runs), "",
        "## Plots", "",
        "All plots are of the extracted netlist.", "",
        f"![Loop gain at tt]({relative(plots / 'bode_tt.png')})", "",
        f"![Loop gain at the least phase margin]({relative(plots / 'bode_worst.png')})", "",
        f"![Step response at tt]({relative(plots / 'step_tt.png')})", "",
        f"![Gain, GBW, phase margin and supply current against temperature]"
        f"({relative(plots / 'against_temperature.png')})", "",
        f"![Offset of the mismatch samples at 27 degC]({relative(plots / 'offset_histogram.png')})", "",
        "## Runs", "", names, ""]
    out.write_text("\n".join(lines))


def names(runs: dict[str, Path], signoff: Path) -> str:
    """The sentence that names the runs behind the document."""
    import json
    from importlib.metadata import PackageNotFoundError, version

    try:
        cace = version("cace")
    except PackageNotFoundError:
        raise DatasheetError("cace is not installed, so its version is unknown") from None
    report = signoff / "report.json"
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report} is missing or garbled") from None
    return (f"CACE {cace} made the grid in its runs {runs['schematic'].name} (schematic) and "
            f"{runs['extracted'].name} (extracted) of `make datasheet`. The sign-off rows are signoff's last run "
            f"before it, whose verdict was {verdict}.")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="naspole datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--datasheet", default="build/cace/miller_ota.yaml")
    parser.add_argument("--schematic", default="build/cace/runs/schematic")
    parser.add_argument("--extracted", default="build/cace/runs/rcx")
    parser.add_argument("--signoff", default="build/signoff/miller_ota")
    parser.add_argument("--out", default="doc/miller_ota_datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet")
    arguments = parser.parse_args(argv)
    try:
        runs = {"schematic": run_folder(Path(arguments.schematic)), "extracted": run_folder(Path(arguments.extracted))}
        write(Path(arguments.datasheet), runs, Path(arguments.signoff), Path(arguments.out), Path(arguments.plots),
              names(runs, Path(arguments.signoff)))
    except (DatasheetError, CompareError) as error:
        print(f"naspole datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
