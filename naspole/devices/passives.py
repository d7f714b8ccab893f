"""Measures the kit's rppd resistor and cmim capacitor in ngspice at every corner and temperature.

One deck for each corner of the passives and temperature holds an rppd of every swept width and
length and a cmim of every swept side, measures each resistor at DC with 0.1 V across it and each
capacitor at 1 MHz, and prints the values. Both bodies sit at 0 V. We store them in passives.npz
beside the device tables, and a lookup interpolates linearly in each coordinate, which is exact
for the rppd's resistance (linear in its length) and the cmim's capacitance (linear in its width
and length apart).
"""

import shutil
import sys
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naspole.devices.lookup import EDGE, RangeError, TableError, bracket
from naspole.devices.sweep import TEMPERATURES, SweepError, save, workers
from naspole.ngspice import BenchError, figures, kit_init, run_deck

CORNERS = ("typ", "bcs", "wcs")
RPPD_WIDTHS = (0.5, 1.0, 2.0)
RPPD_LENGTHS = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0)
CMIM_SIDES = (5.0, 10.0, 25.0, 50.0, 75.0)
NAME = "passives.npz"
DRIVE_V = 0.1
FREQUENCY_HZ = 1e6


@dataclass(frozen=True)
class Passives:
    path: Path
    corners: tuple[str, ...]
    temps: np.ndarray
    rppd_w: np.ndarray
    rppd_l: np.ndarray
    rppd: np.ndarray
    cmim_side: np.ndarray
    cmim: np.ndarray


def deck_text(corner: str, temp: int, rppd_w, rppd_l, sides) -> str:
    lines = [f"* rppd and cmim at {corner} {temp} degC",
             f".lib cornerRES.lib res_{corner}", f".lib cornerCAP.lib cap_{corner}", f".temp {temp}"]
    for i, w in enumerate(rppd_w):
        for j, l in enumerate(rppd_l):
            lines += [f"vr_{i}_{j} r_{i}_{j} 0 {DRIVE_V}", f"xr_{i}_{j} r_{i}_{j} 0 0 rppd w={w:g}u l={l:g}u b=0"]
    for i, w in enumerate(sides):
        for j, l in enumerate(sides):
            lines += [f"vc_{i}_{j} c_{i}_{j} 0 dc 0 ac 1", f"xc_{i}_{j} c_{i}_{j} 0 cap_cmim w={w:g}u l={l:g}u"]
    # Each analysis makes a new plot, so the values of one are printed before the next runs.
    lines += [".control", "op"]
    for i in range(len(rppd_w)):
        for j in range(len(rppd_l)):
            lines += [f"let rppd_{i}_{j} = {DRIVE_V} / (-i(vr_{i}_{j}))", f"print rppd_{i}_{j}"]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for i in range(len(sides)):
        for j in range(len(sides)):
            lines += [f"let cmim_{i}_{j} = imag(-i(vc_{i}_{j})) / (2 * pi * {FREQUENCY_HZ:g})", f"print cmim_{i}_{j}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(folder: Path, corner: str, temp: int, rppd_w, rppd_l, sides) -> tuple[np.ndarray, np.ndarray]:
    kit_init(folder)
    where = f"passives at {corner} {temp} degC"
    try:
        found = figures(run_deck(deck_text(corner, temp, rppd_w, rppd_l, sides), folder, "passives"))
    except BenchError as error:
        raise SweepError(f"{where}: {error}") from None
    rppd = np.empty((len(rppd_w), len(rppd_l)))
    cmim = np.empty((len(sides), len(sides)))
    for array, prefix in ((rppd, "rppd"), (cmim, "cmim")):
        for (i, j), _ in np.ndenumerate(array):
            value = found.get(f"{prefix}_{i}_{j}")
            if value is None or not np.isfinite(value) or value <= 0:
                raise SweepError(f"{where}: ngspice printed no positive {prefix}_{i}_{j}, see {folder}")
            array[i, j] = value
    return rppd, cmim


def build(out: Path, rppd_widths=RPPD_WIDTHS, rppd_lengths=RPPD_LENGTHS, sides=CMIM_SIDES,
          temperatures=TEMPERATURES, jobs: int | None = None, stream=sys.stderr) -> Path:
    """Runs one deck for each corner and temperature and writes passives.npz."""
    rppd_w, rppd_l, sides = (sorted(set(values)) for values in (rppd_widths, rppd_lengths, sides))
    work = Path(out) / "passives"
    points = [(corner, temp) for corner in CORNERS for temp in temperatures]
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        results = list(pool.map(
            lambda point: measure(work / f"{point[0]}_{point[1]}", *point, rppd_w, rppd_l, sides), points))
    shape = (len(CORNERS), len(temperatures))
    arrays = {
        "corners": np.array(CORNERS), "temps": np.array(temperatures, dtype=float),
        "rppd_w": np.array(rppd_w, dtype=float), "rppd_l": np.array(rppd_l, dtype=float),
        "rppd": np.array([result[0] for result in results]).reshape(shape + (len(rppd_w), len(rppd_l))),
        "cmim_side": np.array(sides, dtype=float),
        "cmim": np.array([result[1] for result in results]).reshape(shape + (len(sides), len(sides))),
    }
    path = Path(out) / NAME
    save(path, arrays)
    shutil.rmtree(work)
    print(f"passives: {len(points)} decks", file=stream, flush=True)
    return path


def read(folder: Path) -> Passives:
    path = Path(folder) / NAME
    if not path.is_file():
        raise TableError(f"{path}: no such table, run `naspole tables` first")
    if not zipfile.is_zipfile(path):
        raise TableError(f"{path} is not a readable table (not an npz file)")
    names = ("corners", "temps", "rppd_w", "rppd_l", "rppd", "cmim_side", "cmim")
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [name for name in names if name not in data.files]
            if missing:
                raise TableError(f"{path} lacks the arrays {', '.join(missing)}")
            arrays = {name: data[name] for name in names}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable table ({error})") from None
    corners = tuple(str(corner) for corner in arrays["corners"])
    grids = {name: arrays[name].astype(float) for name in ("temps", "rppd_w", "rppd_l", "cmim_side")}
    for name, grid in grids.items():
        if grid.ndim != 1 or grid.size == 0 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
            raise TableError(f"{path}: {name} should be an ascending list of numbers")
    shapes = {
        "rppd": (len(corners), grids["temps"].size, grids["rppd_w"].size, grids["rppd_l"].size),
        "cmim": (len(corners), grids["temps"].size, grids["cmim_side"].size, grids["cmim_side"].size),
    }
    for name, shape in shapes.items():
        values = arrays[name]
        if values.shape != shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise TableError(f"{path}: {name} should hold positive numbers of shape {shape}, it has {values.shape}")
    return Passives(path=path, corners=corners, temps=grids["temps"], rppd_w=grids["rppd_w"],
                    rppd_l=grids["rppd_l"], rppd=arrays["rppd"].astype(float), cmim_side=grids["cmim_side"],
                    cmim=arrays["cmim"].astype(float))


def index(table: Passives, corner: str, temp: float) -> tuple[int, int]:
    if corner not in table.corners:
        raise RangeError(f"{table.path.name} holds no passives corner {corner!r}, only {', '.join(table.corners)}")
    found = np.flatnonzero(np.abs(table.temps - temp) <= EDGE * max(1.0, abs(temp)))
    if found.size != 1:
        raise RangeError(f"{table.path.name} holds no passives at {temp:g} degC")
    return table.corners.index(corner), int(found[0])


def resistance(table: Passives, corner: str, temp: float, w: float, l: float) -> float:
    """The rppd's resistance in Ohm. Its width must be one the table swept, because R goes as 1/w."""
    c, t = index(table, corner, temp)
    found = np.flatnonzero(np.abs(table.rppd_w - w) <= EDGE * w)
    if found.size != 1:
        raise RangeError(f"{table.path.name}: rppd width {w:g} um is not one of the swept widths "
                         f"{', '.join(f'{value:g}' for value in table.rppd_w)} um, run `naspole tables --sizes`")
    return sum(weight * table.rppd[c, t, found[0], k]
               for k, weight in bracket(table.path.name, "rppd length", "um", table.rppd_l, l))


def capacitance(table: Passives, corner: str, temp: float, w: float, l: float) -> float:
    """The cmim's capacitance in F."""
    c, t = index(table, corner, temp)
    return sum(wi * wj * table.cmim[c, t, i, j]
               for i, wi in bracket(table.path.name, "cmim width", "um", table.cmim_side, w)
               for j, wj in bracket(table.path.name, "cmim length", "um", table.cmim_side, l))
