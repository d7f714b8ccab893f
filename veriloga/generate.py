"""Writes the Verilog-A model of the Miller OTA and its model cards from the sizing record and a CI run.

    build/venv/bin/python veriloga/generate.py --run CLONE/build/signoff/miller_ota --commit HASH
copies the figures the model takes from the run logs of a CI clone into veriloga/miller_ota.figures.toml,
and then writes veriloga/miller_ota.va and veriloga/miller_ota.models.spice. Without --run it writes
the two from the committed figures.
"""

import argparse
import hashlib
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from naspole.behaviour import TAKEN, BehaviourError, collect, read_figures, render  # noqa: E402
from naspole.report import read_configuration  # noqa: E402

RECORD = ROOT / "sizing" / "miller_ota.toml"
CONFIG = ROOT / "signoff" / "miller_ota.toml"
FIGURES = ROOT / "veriloga" / "miller_ota.figures.toml"
MODEL = ROOT / "veriloga" / "miller_ota.va"
CARDS = ROOT / "veriloga" / "miller_ota.models.spice"


def record_hash() -> str:
    return hashlib.sha256(RECORD.read_bytes()).hexdigest()


def write_figures(run: Path, commit: str, corners: list[str]):
    table = collect(run, corners)
    lines = [
        f"# The figures of the CI run at {commit} that the Verilog-A model takes, copied by veriloga/generate.py",
        "# from build/signoff/miller_ota/spec/BENCH/CORNER/run.log of that run's clone, on the sizing record",
        "# with this sha256. Benches: " + ", ".join(f"{bench} ({', '.join(names)})" for bench, names in TAKEN.items()),
        f'run = "{commit}"',
        f'sizing_sha256 = "{record_hash()}"',
    ]
    for corner, values in table.items():
        lines += ["", f"[{corner}]"] + [f"{name} = {value!r}" for name, value in values.items()]
    FIGURES.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, help="the signoff folder of a CI clone's run")
    parser.add_argument("--commit", help="the commit that CI ran")
    args = parser.parse_args()
    record = tomllib.loads(RECORD.read_text())
    corners = read_configuration(CONFIG, ROOT).corners
    if args.run:
        if not args.commit:
            parser.error("--run needs --commit")
        write_figures(args.run, args.commit, list(corners))
    header, table = read_figures(FIGURES)
    if header.get("sizing_sha256") != record_hash():
        raise BehaviourError(f"{FIGURES} comes from another sizing record; run the generator on a CI run of this one")
    model, cards, count = render(header, table, record, corners)
    MODEL.write_text(model)
    CARDS.write_text(cards)
    print(f"wrote {MODEL.relative_to(ROOT)} and {count} cards in {CARDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
