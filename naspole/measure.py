"""Measures the search's candidates in signoff at every corner, outside CI (DR16 and DR17).

Each candidate is sized into a copy of the project, stamped, netlisted and drawn there, and run
through signoff's DRC, LVS, extraction and every bench of signoff/miller_ota.toml at every corner,
on the RC-extracted netlist. The figures are held to the measured targets of the targets file.
"""

import csv
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from naspole.size import SizeError, read_toml

ROOT = Path(__file__).resolve().parent.parent
# signoff's checks that give every row, the area included, without the faults and the lock.
CHECKS = "drc,lvs,pex,spec"
DRAWN = ("drc", "lvs", "pex")
LOAD_PF = 2.0
# The rows a candidate's worst figure is read from, and whether the worst is the least (+1, a
# lower bound), the greatest (-1, an upper bound) or the farthest from zero (0).
SENSES = {"dc_gain": 1, "gbw": 1, "phase_margin": 1, "supply_current": -1, "offset_sigma": -1,
          "offset_systematic": 0, "area": -1, "slew": 1, "settling": -1, "step_gain": 1}


@dataclass(frozen=True)
class Measured:
    row: str
    value: float
    where: str
    bound: float

    @property
    def met(self) -> bool:
        sense = SENSES.get(self.row, 1)
        if sense == 0:
            return abs(self.value) <= self.bound
        return sense * (self.value - self.bound) >= 0


def read_bounds(path: Path) -> dict[str, float]:
    """The measured targets of the targets file's [measured] table."""
    found = read_toml(Path(path), "targets file").get("measured")
    if not isinstance(found, dict) or not found:
        raise SizeError(f"{path}: no [measured] table")
    unknown = sorted(set(found) - set(SENSES) - {"merit", "merit_tt"})
    if unknown:
        raise SizeError(f"{path}: measured has unknown row {', '.join(unknown)}")
    bounds = {}
    for row, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{path}: measured.{row} is not a number: {value!r}")
        bounds[row] = float(value)
    return bounds


def read_values(path: Path) -> dict[str, list[tuple[float, str]]]:
    """Each row's values and their places from signoff's values.csv."""
    if not Path(path).is_file():
        raise SizeError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise SizeError(f"{path} has no header row, where, value")
    found: dict[str, list[tuple[float, str]]] = {}
    for line in rows[1:]:
        try:
            found.setdefault(line[0], []).append((float(line[2]), line[1]))
        except (IndexError, ValueError):
            raise SizeError(f"{path}: unreadable line {line}") from None
    return found


def judge(values: dict[str, list[tuple[float, str]]], bounds: dict[str, float]) -> list[Measured]:
    """Each measured target beside the candidate's worst figure for it.

    The merit is GBW times 2 pF over the supply current at each corner where both are measured.
    """
    judged = []
    for row, bound in bounds.items():
        if row in ("merit", "merit_tt"):
            gbw = {where: value for value, where in values.get("gbw", [])}
            current = {where: value for value, where in values.get("supply_current", [])}
            merits = [(gbw[where] * LOAD_PF / (current[where] * 1e-3), where) for where in gbw if where in current]
            if row == "merit_tt":
                merits = [item for item in merits if item[1] == "tt"]
            if not merits:
                raise SizeError(f"no corner measures both gbw and supply_current for {row}")
            judged.append(Measured(row, *min(merits), bound))
            continue
        if row not in values:
            raise SizeError(f"the run measured no {row}")
        sense = SENSES[row]
        value, where = (max(values[row], key=lambda item: abs(item[0])) if sense == 0
                        else min(values[row], key=lambda item: sense * item[0]))
        judged.append(Measured(row, value, where, bound))
    return judged


def run(command: list[str], folder: Path, log: Path, allowed: tuple[int, ...] = (0,)) -> str:
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log.write_text(done.stdout + done.stderr)
    if done.returncode not in allowed:
        raise SizeError(f"{' '.join(command)} failed in {folder}, see {log}")
    return done.stdout


def measure(candidates: Path, rank: int, folder: Path, jobs: int) -> tuple[Path, str]:
    """Sizes one candidate into a copy of the project and signs it off there, and gives its values.csv and verdict.

    A candidate that misses a row ends SIGNOFF FAIL and is still judged, so signoff may exit 1.
    """
    folder.mkdir(parents=True, exist_ok=True)
    run(["rsync", "-a", "--delete", "--exclude", "build", f"{ROOT}/", f"{folder}/"], ROOT,
        folder.parent / f"{folder.name}.rsync.log")
    (folder / "build").mkdir(exist_ok=True)
    for shared in ("venv", "tables"):
        link = folder / "build" / shared
        if not link.exists():
            link.symlink_to(ROOT / "build" / shared)
    python = str(ROOT / "build/venv/bin/python")
    run([python, "-m", "naspole.cli", "size", "--choices", str(candidates.resolve()), "--rank", str(rank),
         "--jobs", str(jobs)], folder, folder / "size.log")
    run(["make", "stamp", "views"], folder, folder / "views.log")
    said = run(["signoff", "run", "signoff/miller_ota.toml", "--only", CHECKS, "-j", str(jobs)], folder,
               folder / "signoff.log", (0, 1))
    lines = said.strip().splitlines()
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise SizeError(f"signoff gave no verdict in {folder}, see {folder / 'signoff.log'}")
    return folder / "build/signoff/miller_ota/spec/values.csv", lines[-1]


def main(argv=None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="naspole measure", description=__doc__.splitlines()[0])
    parser.add_argument("--candidates", default="sizing/miller_ota.candidates.toml")
    parser.add_argument("--targets", default="sizing/miller_ota.targets.toml")
    parser.add_argument("--ranks", default="1,2,3", help="candidates to measure, with commas between")
    parser.add_argument("--out", default="build/measure", help="folder of the copies")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    failed = False
    try:
        bounds = read_bounds(Path(arguments.targets))
        for rank in (int(value) for value in arguments.ranks.split(",")):
            values, verdict = measure(Path(arguments.candidates), rank, Path(arguments.out).resolve() / f"rank{rank}",
                                      arguments.jobs)
            broken = drawn_failures(values.parents[1] / "report.json")
            if broken:
                print(f"candidate {rank}: {verdict}, {', '.join(broken)} failed, so its figures are not judged")
                failed = True
                continue
            judged = judge(read_values(values), bounds)
            least = min(judged, key=lambda item: margin(item))
            print(f"candidate {rank}: {verdict}, {sum(item.met for item in judged)} of {len(judged)} targets met, "
                  f"least margin {margin(least):+.1%} in {least.row}")
            for item in judged:
                print(f"  {item.row:<18} {item.value:10.4g} at {item.where:<40} bound {item.bound:g} "
                      f"{'met' if item.met else 'missed'}")
    except (SizeError, ValueError) as error:
        print(f"naspole measure: error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


def drawn_failures(report: Path) -> list[str]:
    """The drawn checks that did not pass in signoff's report, where a layout that fails them makes every figure moot."""
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        found = {name: check["status"] for name, check in checks.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizeError(f"{report}: no readable checks ({error})") from None
    return [name for name in DRAWN if found.get(name) != "pass"]


def margin(item: Measured) -> float:
    """The figure's distance inside its bound, relative to the bound, negative where it misses."""
    sense = SENSES.get(item.row, 1)
    if sense == 0:
        return (item.bound - abs(item.value)) / item.bound
    return sense * (item.value - item.bound) / abs(item.bound)


if __name__ == "__main__":
    sys.exit(main())
