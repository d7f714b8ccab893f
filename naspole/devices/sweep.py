"""Sweeps the kit's lv devices in ngspice into gm/ID tables.

Each deck holds one device at one corner, temperature, finger width and length. It sweeps VGS
inside VDS in a nested dc analysis, once for each VSB, and writes the device's operating-point
quantities with wrdata. We assemble the decks of one device, corner, temperature and finger width
into one .npz, which holds the lengths, the bias grids and each quantity over (L, VSB, VDS, VGS).
For the pmos the grids, the currents, the conductances and vth are magnitudes.

We sweep a single finger and divide every current, conductance and capacitance by its width, so a
lookup assumes that a device scales with its number of fingers. The finger width matters, because the
model's nmos current per width rises by about 20 percent from 1 to 9 um fingers as its threshold falls.
So every table holds one finger width, 2 um by default, and `naspole tables --sizes` adds the finger
widths and lengths of a sizing record, so that each of its devices is looked up at its own finger.

The model reports cgg, cgd, cdg and cdd without the overlap and junction parts, so we store those too
as cgsol, cgdol (gate overlap and fringe to source and drain) and cjd (drain junction of one finger).
cdg is the transcapacitance -dQd/dVg of the drain's charge. cfr is the outer fringe capacitance that
each overlap holds. The kit's model card divides it by the number of fingers, so a device of many
fingers has the fringe of a single finger in all, not in each finger (predict.Tables.state).
sid is the channel's thermal noise current and sfl its flicker noise current at 1 Hz, both in A^2/Hz.
"""

import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naspole.ngspice import BenchError, kit_init, run_deck

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.13, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
WIDTH_UM = 2.0

# Table name and the model's name of each quantity.
QUANTITIES = {
    "id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb",
    "cgg": "cgg", "cgd": "cgd", "cdg": "cdg", "cdd": "cdd", "vth": "vth",
    "cgsol": "cgsol", "cgdol": "cgdol", "cjd": "cjd", "sid": "sid", "sfl": "sfl", "cfr": "lp_cfr",
}
PER_WIDTH = tuple(name for name in QUANTITIES if name != "vth")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Steps:
    """A uniform bias sweep from 0 V, as ngspice's dc analysis steps it."""
    stop: float
    step: float

    def __post_init__(self):
        count = self.stop / self.step
        if self.step <= 0 or self.stop <= 0 or abs(count - round(count)) > 1e-9:
            raise SweepError(f"the sweep to {self.stop} V in {self.step} V steps has no whole step count")

    def values(self) -> np.ndarray:
        return np.round(np.arange(round(self.stop / self.step) + 1) * self.step, 9)


@dataclass(frozen=True)
class Grid:
    vgs: Steps
    vds: Steps
    vsb: tuple[float, ...]


GRID = Grid(vgs=Steps(1.2, 0.025), vds=Steps(1.2, 0.05), vsb=(0.0, 0.2, 0.4, 0.6))


@dataclass(frozen=True)
class Deck:
    device: str
    corner: str
    temp: int
    length: float
    width: float = WIDTH_UM

    @property
    def name(self) -> str:
        return f"{self.device}_{self.corner}_{self.temp}_w{self.width:g}_l{self.length:g}"

    @property
    def sign(self) -> int:
        """The sign of the pmos biases, which the tables store as magnitudes."""
        return -1 if self.device.endswith("pmos") else 1

    @property
    def instance(self) -> str:
        return f"n.xm1.n{self.device}"


def vectors(deck: Deck) -> list[str]:
    return ["v(g)", "v(d)", "v(b)"] + [f"@{deck.instance}[{name}]" for name in QUANTITIES.values()]


def deck_text(deck: Deck, grid: Grid = GRID) -> str:
    """The ngspice deck of one device, corner, temperature, finger width and length."""
    if deck.device not in DEVICES or deck.corner not in CORNERS:
        raise SweepError(f"no such device or corner: {deck.device} {deck.corner}")
    s = deck.sign
    saved = " ".join(vectors(deck))
    # The bulk takes -VSB for the nmos and +VSB for the pmos, with the source at 0 V.
    bulk = " ".join(f"{-s * vsb:g}" if vsb else "0" for vsb in grid.vsb)
    return f"""* {deck.device} {deck.corner} {deck.temp} degC W={deck.width:g} um L={deck.length:g} um
.lib cornerMOSlv.lib {deck.corner}
.temp {deck.temp}
vg g 0 0
vd d 0 0
vb b 0 0
xm1 d g 0 b {deck.device} w={deck.width:g}u l={deck.length:g}u ng=1
.control
set wr_singlescale
set wr_vecnames
save {saved}
let index = 0
foreach vbulk {bulk}
  alter vb dc = $vbulk
  dc vg 0 {s * grid.vgs.stop:g} {s * grid.vgs.step:g} vd 0 {s * grid.vds.stop:g} {s * grid.vds.step:g}
  wrdata vsb{{$&index}}.txt {saved}
  destroy all
  let index = index + 1
end
.endc
.end
"""


def parse(folder: Path, deck: Deck, grid: Grid = GRID) -> dict[str, np.ndarray]:
    """The quantities of one deck's wrdata files, each of shape (nSB, nDS, nGS), as the model reports them."""
    names = vectors(deck)
    vgs, vds = grid.vgs.values(), grid.vds.values()
    rows = len(vgs) * len(vds)
    found = np.empty((len(grid.vsb), rows, len(names)))
    for index, vsb in enumerate(grid.vsb):
        path = folder / f"vsb{index}.txt"
        where = f"deck {deck.name}: {path}"
        if not path.is_file():
            raise SweepError(f"{where} is missing")
        lines = path.read_text().splitlines()
        if not lines or lines[0].split() != ["v-sweep"] + names:
            raise SweepError(f"{where} does not start with the header of the saved vectors")
        if len(lines) - 1 != rows:
            raise SweepError(f"{where} has {len(lines) - 1} rows, the grid has {rows}")
        for row, line in enumerate(lines[1:]):
            words = line.split()
            if len(words) != len(names) + 1:
                raise SweepError(f"{where} row {row + 1} has {len(words)} columns, not {len(names) + 1}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SweepError(f"{where} row {row + 1} is not all numbers: {line.strip()}") from None
            if not all(math.isfinite(value) for value in values):
                raise SweepError(f"{where} row {row + 1} holds a value that is not finite: {line.strip()}")
            found[index, row] = values[1:]
        # The dc analysis steps VGS inside VDS.
        s = deck.sign
        expected = {
            "v(g)": np.tile(s * vgs, len(vds)),
            "v(d)": np.repeat(s * vds, len(vgs)),
            "v(b)": np.full(rows, -s * vsb),
        }
        for column, (name, values) in enumerate(expected.items()):
            if np.max(np.abs(found[index, :, column] - values)) > 1e-6:
                raise SweepError(f"{where} has a {name} column off the bias grid")
    shape = (len(grid.vsb), len(vds), len(vgs))
    return {name: found[:, :, 3 + column].reshape(shape) for column, name in enumerate(QUANTITIES)}


def run(deck: Deck, folder: Path, grid: Grid = GRID) -> dict[str, np.ndarray]:
    """Runs one deck in its own folder with one thread and returns its parsed quantities."""
    kit_init(folder)
    try:
        run_deck(deck_text(deck, grid), folder, "sweep")
    except BenchError as error:
        raise SweepError(f"deck {deck.name}: {error}") from None
    return parse(folder, deck, grid)


def table(decks: list[Deck], results: list[dict[str, np.ndarray]], grid: Grid = GRID) -> dict[str, np.ndarray]:
    """The arrays of one device, corner, temperature and finger width, from its decks in ascending length."""
    first = decks[0]
    width_um = first.width
    lengths = [deck.length for deck in decks]
    if lengths != sorted(set(lengths)) or any(
            (deck.device, deck.corner, deck.temp, deck.width) != (first.device, first.corner, first.temp, width_um)
            for deck in decks):
        raise SweepError(f"decks of {first.device} {first.corner} {first.temp} W={width_um:g} do not form one table")
    arrays = {
        "L": np.array(lengths),
        "VSB": np.array(grid.vsb, dtype=float),
        "VDS": grid.vds.values(),
        "VGS": grid.vgs.values(),
    }
    for name in QUANTITIES:
        values = np.stack([result[name] for result in results])
        if name in PER_WIDTH:
            values = values / width_um
        # The model reports the pmos in the device's own sense, so these are positive already
        # except for rounding noise near zero current, which we fold over as well.
        arrays[name] = np.abs(values) if first.sign < 0 and name in ("id", "gm", "gds", "gmb", "vth") else values
    arrays.update(width_um=np.array(width_um), device=np.array(first.device), corner=np.array(first.corner),
                  temp=np.array(first.temp))
    return arrays


def save(path: Path, arrays: dict[str, np.ndarray], compressed: bool = False):
    """Writes the table through a temporary file, so a broken build leaves no partial table."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as file:
        (np.savez_compressed if compressed else np.savez)(file, **arrays)
    partial.replace(path)


def table_path(out: Path, device: str, corner: str, temp: int, width_um: float = WIDTH_UM) -> Path:
    return out / f"{device}_{corner}_{temp}_w{width_um:g}.npz"


def workers() -> int:
    return len(os.sched_getaffinity(0))


class Progress:
    """Prints a line as each tenth of the decks finishes."""

    def __init__(self, total: int, stream=sys.stderr):
        self.total, self.done, self.stream = total, 0, stream

    def step(self):
        self.done += 1
        if self.done == self.total or self.done * 10 // self.total > (self.done - 1) * 10 // self.total:
            print(f"tables: {self.done} of {self.total} decks", file=self.stream, flush=True)


def build(out: Path, devices=DEVICES, corners=CORNERS, temperatures=TEMPERATURES, lengths=LENGTHS,
          grid: Grid = GRID, widths: dict[str, tuple[float, ...]] | None = None, jobs: int | None = None,
          stream=sys.stderr) -> list[Path]:
    """Runs every deck in parallel and writes one table per device, corner, temperature and finger width.

    widths gives each device's finger widths in um, WIDTH_UM alone where it is None or leaves a device out.
    """
    jobs = jobs or workers()
    if jobs < 1:
        raise SweepError("the sweep needs at least one worker")
    lengths = sorted(set(lengths))
    widths = widths or {}
    for device, values in widths.items():
        if device not in devices or not values or any(not (width > 0) for width in values):
            raise SweepError(f"the finger widths {values} of {device} are not positive widths of a swept device")
    groups = {(device, corner, temp, width): [Deck(device, corner, temp, length, width) for length in lengths]
              for device in devices for width in sorted(set(widths.get(device, (WIDTH_UM,))))
              for corner in corners for temp in temperatures}
    decks = [deck for group in groups.values() for deck in group]
    work = out / "decks"
    if work.exists():
        shutil.rmtree(work)
    results: dict[Deck, dict[str, np.ndarray]] = {}
    written = []
    progress = Progress(len(decks), stream)
    print(f"tables: {len(decks)} decks on {jobs} workers", file=stream, flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(run, deck, work / deck.name, grid): deck for deck in decks}
        for future in as_completed(running):
            deck = running[future]
            if future.exception() is not None:
                for other in running:
                    other.cancel()
                raise future.exception()
            results[deck] = future.result()
            # Each deck leaves a few hundred kB of text, so it goes once parsed.
            shutil.rmtree(work / deck.name)
            progress.step()
            key = (deck.device, deck.corner, deck.temp, deck.width)
            if all(member in results for member in groups[key]):
                path = table_path(out, *key)
                save(path, table(groups[key], [results.pop(member) for member in groups[key]], grid))
                written.append(path)
    work.rmdir()
    return written
