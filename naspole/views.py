"""The Verilog-A model beside the extracted netlist in the same benches, judged by the bounds of doc/views.md."""

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from naspole.ngspice import figures, kit_init, run_deck
from naspole.report import Corner

DECKS = ("compare_loop", "compare_step", "compare_noise")
VIEWS = ("model", "extracted")
# tt and the slowest corner at 1.2 V, ss at 125 degC with both passives at wcs.
CORNERS = ("tt", "ss_hot")
UNITS = ("dB", "deg", "percent")
BOUNDS_HEADING = "## Bounds"
ROW = re.compile(r"^\|\s*([^|]+?)\s*\|\s*([^|]+?)\s*\|\s*([0-9.]+)\s+(\w+)\s*\|\s*$")


class ViewError(Exception):
    """A bound, run or figure of the comparison that can't be read."""


@dataclass(frozen=True)
class Bound:
    figure: str
    amount: float
    unit: str

    @property
    def relative(self) -> bool:
        return self.unit == "percent"


@dataclass(frozen=True)
class Difference:
    figure: str
    model: float
    extracted: float
    bound: Bound

    @property
    def amount(self) -> float:
        """The model's departure from the extracted netlist, in percent where the bound is relative."""
        if self.bound.relative:
            return 100 * (self.model - self.extracted) / abs(self.extracted)
        return self.model - self.extracted

    @property
    def within(self) -> bool:
        return abs(self.amount) <= self.bound.amount


def read_bounds(doc: Path) -> dict[str, Bound]:
    """The table under BOUNDS_HEADING: a row a figure or pair of figures, each named in backticks."""
    if not doc.is_file():
        raise ViewError(f"{doc} is missing")
    lines = doc.read_text().splitlines()
    try:
        start = lines.index(BOUNDS_HEADING)
    except ValueError:
        raise ViewError(f"{doc} has no section {BOUNDS_HEADING!r}") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
    if len(table) < 3 or not re.fullmatch(r"\|(\s*-+\s*\|){3}", table[1].replace(" ", "")):
        raise ViewError(f"{doc} has no table of three columns under {BOUNDS_HEADING!r}")
    bounds = {}
    for line in table[2:]:
        match = ROW.match(line)
        if not match or match.group(4) not in UNITS:
            raise ViewError(f"{doc}: can't read the bound {line!r}")
        names = re.findall(r"`(\w+)`", match.group(2))
        if not names or re.sub(r"`\w+`|[,\s]|and", "", match.group(2)):
            raise ViewError(f"{doc}: the row {line!r} names its figures other than in backticks")
        for name in names:
            if name in bounds:
                raise ViewError(f"{doc} bounds {name} twice")
            bounds[name] = Bound(name, float(match.group(3)), match.group(4))
    return bounds


def judge(model: dict[str, float], extracted: dict[str, float], bounds: dict[str, Bound]) -> list[Difference]:
    """Each bounded figure of the model beside the extracted netlist's. Both must give every one."""
    differences = []
    for name, bound in bounds.items():
        values = []
        for view, printed in (("model", model), ("extracted", extracted)):
            value = printed.get(name)
            if value is None or not math.isfinite(value):
                raise ViewError(f"the {view} view gives no {name}")
            values.append(value)
        if bound.relative and values[1] == 0:
            raise ViewError(f"the extracted netlist gives {name} as 0, which a relative bound can't judge")
        differences.append(Difference(name, values[0], values[1], bound))
    unbounded = (set(model) | set(extracted)) - set(bounds)
    if unbounded:
        raise ViewError(f"no bound for {', '.join(sorted(unbounded))}")
    return differences


def corner_text(corner: Corner) -> str:
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def view_text(view: str, corner: str, extracted: Path, cards: Path) -> str:
    if view == "extracted":
        return f".include {extracted.resolve()}\n"
    if view == "model":
        return "\n".join([
            f".include {cards.resolve()}",
            ".subckt miller_ota vdd vss inp inn out",
            f"Nmodel vdd vss inp inn out miller_ota_{corner}",
            ".ends",
        ]) + "\n"
    raise ViewError(f"no view {view!r}")


def run_view(view: str, corner: Corner, deck: Path, folder: Path, extracted: Path, cards: Path,
             osdi: Path) -> dict[str, float]:
    """One deck on one view at one corner, in its own folder, and the figures it printed."""
    for path in (deck, extracted if view == "extracted" else cards) + ((osdi,) if view == "model" else ()):
        if not path.is_file():
            raise ViewError(f"{path} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    kit_init(folder)
    if view == "model":
        with (folder / ".spiceinit").open("a") as init:
            init.write(f"osdi {osdi.resolve()}\n")
    (folder / "corner.spice").write_text(corner_text(corner))
    (folder / "view.spice").write_text(view_text(view, corner.name, extracted, cards))
    output = run_deck(deck.read_text(), folder, deck.stem)
    printed = {name: value for name, value in figures(output).items() if name in PRINTED[deck.stem]}
    missing = set(PRINTED[deck.stem]) - set(printed)
    if missing:
        raise ViewError(f"{folder}: the {deck.stem} deck printed no {', '.join(sorted(missing))}")
    return printed


# The figures each deck prints, which its runs must give.
PRINTED = {
    "compare_loop": ("idd_ua", "vos_mv", "gain_db", "gbw_mhz", "pm_deg"),
    "compare_step": ("slew_rise_vus", "slew_fall_vus", "settle_rise_ns", "settle_fall_ns"),
    "compare_noise": ("noise_10khz_nv", "noise_1mhz_nv"),
}


def compare(corners: list[Corner], decks: Path, folder: Path, extracted: Path, cards: Path, osdi: Path,
            workers: int) -> dict[str, dict[str, dict[str, float]]]:
    """Every deck on both views at each corner, as figures by corner and view."""
    jobs = [(corner, view, deck) for corner in corners for view in VIEWS for deck in DECKS]
    # The extracted step runs take longest, so they start first.
    jobs.sort(key=lambda job: (job[1] != "extracted", job[2] != "compare_step"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [(job, pool.submit(run_view, job[1], job[0], decks / f"{job[2]}.spice",
                                  folder / job[0].name / job[1] / job[2], extracted, cards, osdi))
                for job in jobs]
        found: dict[str, dict[str, dict[str, float]]] = {}
        for (corner, view, _), run in runs:
            found.setdefault(corner.name, {}).setdefault(view, {}).update(run.result())
    return found


def table(found: dict[str, dict[str, dict[str, float]]], bounds: dict[str, Bound]) -> str:
    lines = ["| corner | figure | model | extracted | difference | bound |", "|---|---|---|---|---|---|"]
    for corner, views in found.items():
        for difference in judge(views["model"], views["extracted"], bounds):
            unit = difference.bound.unit
            lines.append(f"| {corner} | {difference.figure} | {difference.model:.4g} | {difference.extracted:.4g} "
                         f"| {difference.amount:+.2f} {unit} | {difference.bound.amount:g} {unit} |")
    return "\n".join(lines) + "\n"
