"""Runs our benches in ngspice on a given netlist, outside the sign-off."""
import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# An error line, a failed measure or an aborted run. A figure may be named error_..., and a
# failed gmin stepping is only a note when source stepping then converges.
FAILURE = re.compile(r"^\s*error\b|^(?!.*\bstepping failed).*\bfailed\b|\baborted\b", re.I | re.M)


class BenchError(Exception):
    pass


def deck(bench: str, netlist: Path) -> str:
    """The bench with its own copies of our cells replaced by the given netlist."""
    kept, inside = [], False
    for line in bench.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside:
            kept.append(line)
        if word == ".ends":
            inside = False
    if inside:
        raise BenchError("the bench has a .subckt without .ends")
    ends = [i for i, line in enumerate(kept) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError("the bench has no .end line")
    kept.insert(ends[-1], f".include {netlist.resolve()}")
    return "\n".join(kept) + "\n"


def run(bench: Path, netlist: Path, folder: Path) -> str:
    """Runs the bench on the netlist with the kit's models and returns what ngspice printed."""
    for path in (bench, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    kit_init(folder)
    return run_deck(deck(bench.read_text(), netlist), folder, bench.stem)


def kit_init(folder: Path):
    """Puts the kit's .spiceinit in the folder, which loads its OSDI models, with one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run_deck(text: str, folder: Path, name: str = "bench") -> str:
    """Runs a deck in its own folder with one thread and returns what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(text)
    done = subprocess.run(
        ["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
    )
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    # ngspice exits 0 after a failed measure, so its messages are read too.
    line = failure(output)
    if done.returncode != 0 or line:
        raise BenchError(f"ngspice failed ({line or f'exit {done.returncode}'}), see {folder / (name + '.out')}")
    return done.stdout


def failure(output: str) -> str | None:
    """The first line of ngspice's output that shows the run failed."""
    found = FAILURE.search(output)
    if found is None:
        return None
    start = output.rfind("\n", 0, found.start()) + 1
    end = output.find("\n", found.end())
    return output[start:end if end >= 0 else len(output)].strip()


def figures(output: str) -> dict[str, float]:
    """The `name = number` lines; a name printed twice maps to nan."""
    found: dict[str, list[float]] = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line: {line.strip()}") from None
            found.setdefault(match.group(1), []).append(value)
    return {name: values[0] if len(values) == 1 else math.nan for name, values in found.items()}


def figure(output: str, name: str) -> float:
    value = figures(output).get(name)
    if value is None:
        raise BenchError(f"the bench printed no {name}")
    if not math.isfinite(value):
        raise BenchError(f"the bench printed {name} more than once or not as a number")
    return value
