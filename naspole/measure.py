"""Measures the search's candidates in signoff at every corner, outside CI (DR16 and DR17).

Each candidate is sized into a copy of the project, stamped, netlisted and drawn there, and run
through signoff's DRC, LVS, extraction and every bench of signoff/miller_ota.toml at every corner,
on the RC-extracted netlist. The figures are held to the measured targets of the targets file, each
on the side of its bound that the limits file gives, as naspole size reads it.
"""

import csv
import json
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from naspole.size import SIGNED, SizeError, number, read_targets, read_toml

ROOT = Path(__file__).resolve().parent.parent
# signoff's checks that give every row, the area included, without the faults and the lock.
CHECKS = "drc,lvs,pex,spec"
DRAWN = ("drc", "lvs", "pex")
LOAD_PF = 2.0


@dataclass(frozen=True)
class Measured:
    row: str
    value: float
    where: str
    bound: float
    # +1 where the bound is a least value, -1 where it is a greatest value, and 0 where it bounds
    # the figure's distance from zero.
    sense: int

    @property
    def met(self) -> bool:
        if self.sense == 0:
            return abs(self.value) <= self.bound
        return self.sense * (self.value - self.bound) >= 0


def read_bounds(path: Path, limits: Path) -> dict[str, tuple[float, int]]:
    """Each measured target of the targets file's [measured] table, with its sense.

    The sense is that of the row's target in the same file, which naspole size reads from the min or
    max of the limits file, so a measured row without a target fails. A row of size.SIGNED is held by
    its magnitude.
    """
    found = read_toml(Path(path), "targets file").get("measured")
    if not isinstance(found, dict) or not found:
        raise SizeError(f"{path}: no [measured] table")
    targets, _, _ = read_targets(Path(path), Path(limits))
    senses = {target.row: 0 if target.row in SIGNED else target.sense for target in targets}
    bounds = {}
    for row, value in found.items():
        if row not in senses:
            raise SizeError(f"{path}: measured.{row} has no target in [targets], so its sense is unknown")
        bounds[row] = (number(Path(path), f"measured.{row}", value), senses[row])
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


def worst(items: list[tuple[float, str]], sense: int) -> tuple[float, str]:
    """The least figure for a least bound, the greatest for a greatest one, else the farthest from zero."""
    if sense == 0:
        return max(items, key=lambda item: abs(item[0]))
    return min(items, key=lambda item: sense * item[0])


def judge(values: dict[str, list[tuple[float, str]]], bounds: dict[str, tuple[float, int]]) -> list[Measured]:
    """Each measured target beside the candidate's worst figure for it.

    The merit is GBW times 2 pF over the supply current at each corner where both are measured.
    """
    judged = []
    for row, (bound, sense) in bounds.items():
        if row in ("merit", "merit_tt"):
            gbw = {where: value for value, where in values.get("gbw", [])}
            current = {where: value for value, where in values.get("supply_current", [])}
            merits = [(gbw[where] * LOAD_PF / (current[where] * 1e-3), where) for where in gbw if where in current]
            if row == "merit_tt":
                merits = [item for item in merits if item[1] == "tt"]
            if not merits:
                raise SizeError(f"no corner measures both gbw and supply_current for {row}")
            judged.append(Measured(row, *worst(merits, sense), bound, sense))
            continue
        if row not in values:
            raise SizeError(f"the run measured no {row}")
        judged.append(Measured(row, *worst(values[row], sense), bound, sense))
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
    parser.add_argument("--limits", default="signoff/miller_ota.limits.toml",
                        help="limits file of the specification, whose min or max gives each target's sense")
    parser.add_argument("--ranks", default="1,2,3", help="candidates to measure, with commas between")
    parser.add_argument("--out", default="build/measure", help="folder of the copies")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    failed = False
    try:
        bounds = read_bounds(Path(arguments.targets), Path(arguments.limits))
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
    if item.sense == 0:
        return (item.bound - abs(item.value)) / item.bound
    return item.sense * (item.value - item.bound) / abs(item.bound)


if __name__ == "__main__":
    sys.exit(main())
