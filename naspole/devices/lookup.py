"""Reads the gm/ID tables and looks devices up in them, after Jespers and Murmann."""
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FOLDER = Path("build/tables")
GRIDS = ("L", "VSB", "VDS", "VGS")
FIGURES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth")
SCALARS = ("width_um", "device", "corner", "temp")
# The model's cgg leaves out the gate overlaps, which the sweep stores beside it.
OVERLAPS = ("cgsol", "cgdol")
# Held by the full tables, which the predictions need, and not by the small test tables.
EXTRAS = ("cdg", "cjd", "sid", "sfl", "cfr")
WIDTH_UM = 2.0
UNITS = {"L": "um", "VSB": "V", "VDS": "V", "VGS": "V", "gm/ID": "S/A", "ID/W": "A/um"}
# A value this close to an end of a range, relative to the end, counts as the end itself.
EDGE = 1e-9


class TableError(Exception):
    """A table file that is missing, garbled or not in the shared format."""


class RangeError(Exception):
    """A lookup outside what the table swept."""


@dataclass(frozen=True)
class Table:
    path: Path
    device: str
    corner: str
    temp: float
    width_um: float
    L: np.ndarray
    VSB: np.ndarray
    VDS: np.ndarray
    VGS: np.ndarray
    figures: dict[str, np.ndarray]


@dataclass(frozen=True)
class Curve:
    """One device's figures per unit width over the VGS grid at a fixed L, VDS and VSB."""
    table: Table
    L: float
    VDS: float
    VSB: float
    VGS: np.ndarray
    figures: dict[str, np.ndarray]

    @property
    def cgg(self) -> np.ndarray:
        """The whole gate capacitance per width, with the overlaps where the table holds them."""
        return sum(self.figures[name] for name in ("cgg",) + OVERLAPS if name in self.figures)

    @property
    def gm_id(self) -> np.ndarray:
        if np.any(self.figures["id"] <= 0):
            raise RangeError(
                f"{self.table.path.name}: ID is zero somewhere at L = {self.L:g} um, VDS = {self.VDS:g} V, "
                f"VSB = {self.VSB:g} V, so gm/ID has no value there")
        return self.figures["gm"] / self.figures["id"]


@dataclass(frozen=True)
class Point:
    """The figures at one gm/ID, per unit width where they scale with it, with the overlaps in Cgg."""
    gm_id: float
    id_w: float
    gm_gds: float
    ft: float
    cgg_w: float
    vgs: float


def path_of(device: str, corner: str, temp: int, folder: Path = FOLDER, width_um: float = WIDTH_UM) -> Path:
    if int(temp) != temp:
        raise TableError(f"the temperature {temp} degC is not a whole number, so no table is named for it")
    return Path(folder) / f"{device}_{corner}_{int(temp)}_w{width_um:g}.npz"


def load(device: str, corner: str, temp: int, folder: Path = FOLDER, width_um: float = WIDTH_UM) -> Table:
    path = path_of(device, corner, temp, folder, width_um)
    table = read(path)
    found = (table.device, table.corner, table.temp, table.width_um)
    if found[:3] != (device, corner, float(temp)) or abs(found[3] - width_um) > EDGE * width_um:
        raise TableError(f"{path} holds {found[0]} {found[1]} at {found[2]:g} degC with {found[3]:g} um fingers, "
                         f"not what its name says")
    return table


def read(path: Path) -> Table:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table, run `naspole tables` first")
    if not zipfile.is_zipfile(path):
        raise TableError(f"{path} is not a readable table (not an npz file)")
    # np.load reads the members lazily, so a damaged member only shows when it is read.
    try:
        with np.load(path, allow_pickle=False) as data:
            names = set(data.files)
            missing = [name for name in GRIDS + FIGURES + SCALARS if name not in names]
            if missing:
                raise TableError(f"{path} lacks the arrays {', '.join(missing)}")
            overlaps = tuple(name for name in OVERLAPS if name in names)
            if overlaps and len(overlaps) < len(OVERLAPS):
                raise TableError(f"{path} holds {overlaps[0]} without the other gate overlap")
            optional = overlaps + tuple(name for name in EXTRAS if name in names)
            arrays = {name: data[name] for name in GRIDS + FIGURES + optional + SCALARS}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable table ({error})") from None

    for name in GRIDS:
        grid = arrays[name]
        if grid.ndim != 1 or grid.size == 0 or not np.issubdtype(grid.dtype, np.number):
            raise TableError(f"{path}: {name} should be a list of numbers, it has shape {grid.shape}")
        if not np.all(np.isfinite(grid)):
            raise TableError(f"{path}: {name} holds nan or inf")
        if np.any(np.diff(grid) <= 0):
            raise TableError(f"{path}: {name} is not strictly ascending")
    if arrays["VGS"].size < 2:
        raise TableError(f"{path}: VGS needs at least two points")
    shape = tuple(arrays[name].size for name in GRIDS)
    for name in FIGURES + optional:
        figure = arrays[name]
        if figure.shape != shape or not np.issubdtype(figure.dtype, np.number):
            raise TableError(f"{path}: {name} has shape {figure.shape}, the grids give {shape}")
        if not np.all(np.isfinite(figure)):
            raise TableError(f"{path}: {name} holds nan or inf")
    if np.any(arrays["id"] < 0) or np.any(arrays["cgg"] <= 0):
        raise TableError(f"{path}: id has values below zero or cgg at or below zero")
    for name in ("width_um", "temp"):
        value = arrays[name]
        if value.shape != () or not np.issubdtype(value.dtype, np.number) or not np.isfinite(value):
            raise TableError(f"{path}: {name} should be one finite number")
    if arrays["width_um"] <= 0:
        raise TableError(f"{path}: width_um should be positive")
    for name in ("device", "corner"):
        if arrays[name].shape != () or arrays[name].dtype.kind != "U":
            raise TableError(f"{path}: {name} should be one string")

    return Table(
        path=path, device=str(arrays["device"]), corner=str(arrays["corner"]), temp=float(arrays["temp"]),
        width_um=float(arrays["width_um"]),
        **{name: arrays[name].astype(float) for name in GRIDS},
        figures={name: arrays[name].astype(float) for name in FIGURES + optional},
    )


def outside(value: float, low: float, high: float) -> int:
    """-1 below the range, 1 above it and 0 inside, the ends included."""
    if value < low - EDGE * abs(low):
        return -1
    if value > high + EDGE * abs(high):
        return 1
    return 0


def neighbours(table: Table, name: str, grid: np.ndarray, value: float) -> list[tuple[int, float]]:
    """The one or two grid points around the value with their linear weights."""
    return bracket(table.path.name, name, UNITS[name], grid, value)


def bracket(where: str, name: str, unit: str, grid: np.ndarray, value: float) -> list[tuple[int, float]]:
    """The one or two points of an ascending grid around the value, with their linear weights."""
    value = float(value)
    if outside(value, grid[0], grid[-1]):
        raise RangeError(
            f"{where}: {name} = {value:g} {unit} lies outside the swept "
            f"{grid[0]:g} to {grid[-1]:g} {unit}, and the tables never extrapolate")
    if grid.size == 1:
        return [(0, 1.0)]
    value = min(max(value, grid[0]), grid[-1])
    k = min(int(np.searchsorted(grid, value, side="right")) - 1, grid.size - 2)
    t = (value - grid[k]) / (grid[k + 1] - grid[k])
    return [(k, 1.0 - t), (k + 1, t)]


def corners(table: Table, L: float, VDS: float, VSB: float) -> list[tuple[int, int, int, float]]:
    """The neighbouring grid points in L, VSB and VDS with their multilinear weights."""
    around = [neighbours(table, name, getattr(table, name), value)
              for name, value in (("L", L), ("VSB", VSB), ("VDS", VDS))]
    return [(i, j, k, wi * wj * wk) for i, wi in around[0] for j, wj in around[1] for k, wk in around[2]]


def curve(table: Table, L: float, VDS: float, VSB: float) -> Curve:
    """Multilinear in L, VSB and VDS between the neighbouring grid points of each."""
    figures = {name: np.zeros(table.VGS.size) for name in table.figures}
    for i, j, k, weight in corners(table, L, VDS, VSB):
        for name in figures:
            figures[name] += weight * table.figures[name][i, j, k]
    return Curve(table, float(L), float(VDS), float(VSB), table.VGS, figures)


def branch(line: Curve) -> slice:
    """The VGS points from the gm/ID maximum to the end of the sweep, along which gm/ID falls."""
    # We walk down from the top of the sweep and stop at the first peak. Deep in weak inversion
    # gm/ID is flat within the model's noise and may spike at VGS = 0, so the global maximum misleads.
    gm_id = line.gm_id
    start = gm_id.size - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    if start == gm_id.size - 1:
        raise TableError(
            f"{line.table.path}: gm/ID rises at the last VGS at L = {line.L:g} um, VDS = {line.VDS:g} V, "
            f"VSB = {line.VSB:g} V")
    return slice(start, gm_id.size)


def at_gm_id(table: Table, gm_id: float, L: float, VDS: float, VSB: float) -> Point:
    """ID/W, gm/gds, fT, Cgg/W and VGS at a gm/ID on the branch from its maximum into strong inversion."""
    line = curve(table, L, VDS, VSB)
    part = branch(line)
    values = line.gm_id[part]
    where = (f"at L = {line.L:g} um, VDS = {line.VDS:g} V, VSB = {line.VSB:g} V in {table.path.name}")
    if outside(gm_id, values[-1], values[0]) > 0:
        raise RangeError(
            f"gm/ID = {gm_id:g} S/A is above the maximum {values[0]:g} S/A {where}, reached at "
            f"VGS = {line.VGS[part][0]:g} V, and below that VGS gm/ID cannot be inverted")
    if outside(gm_id, values[-1], values[0]) < 0:
        raise RangeError(
            f"gm/ID = {gm_id:g} S/A is below the smallest swept {values[-1]:g} S/A {where}, "
            f"reached at VGS = {line.VGS[part][-1]:g} V, and the tables never extrapolate")
    figures = {name: line.figures[name][part] for name in ("id", "gm", "gds")}
    cgg = line.cgg[part]
    # np.interp needs a rising abscissa, and gm/ID falls along the branch.
    def along(quantity: np.ndarray) -> float:
        return float(np.interp(gm_id, values[::-1], quantity[::-1]))
    return Point(
        gm_id=float(gm_id),
        id_w=along(figures["id"]),
        gm_gds=along(figures["gm"] / figures["gds"]),
        ft=along(figures["gm"] / (2 * math.pi * cgg)),
        cgg_w=along(cgg),
        vgs=along(line.VGS[part]),
    )


def gm_id_at_vgs(table: Table, VGS: float, L: float, VDS: float, VSB: float) -> float:
    """gm/ID at a VGS, linear in VGS between its grid points."""
    line = curve(table, L, VDS, VSB)
    neighbours(table, "VGS", line.VGS, VGS)
    return float(np.interp(VGS, line.VGS, line.gm_id))


def gm_id_at_id_w(table: Table, id_w: float, L: float, VDS: float, VSB: float) -> float:
    """gm/ID at a current per width in A/um, linear in ID/W between the VGS grid points."""
    line = curve(table, L, VDS, VSB)
    current = line.figures["id"]
    if np.any(np.diff(current) <= 0):
        raise TableError(
            f"{table.path}: ID/W does not rise with VGS at L = {line.L:g} um, VDS = {line.VDS:g} V, "
            f"VSB = {line.VSB:g} V")
    neighbours(table, "ID/W", current, id_w)
    return float(np.interp(id_w, current, line.gm_id))


def at_vgs(table: Table, VGS: float, L: float, VDS: float, VSB: float) -> dict[str, float]:
    """Every figure per unit width at a VGS, linear in VGS between its grid points, with the overlaps in cgg."""
    line = curve(table, L, VDS, VSB)
    neighbours(table, "VGS", line.VGS, VGS)
    found = {name: float(np.interp(VGS, line.VGS, values)) for name, values in line.figures.items()}
    found["cgg"] = float(np.interp(VGS, line.VGS, line.cgg))
    return found


def vgs_at_id_w(table: Table, id_w: float, L: float, VDS: float, VSB: float) -> float:
    """The VGS at which the current per width in A/um flows, linear in ID/W between the VGS grid points."""
    line = curve(table, L, VDS, VSB)
    current = line.figures["id"]
    # Far below threshold the model's current is flat within its noise, so we invert only the part
    # above the first point at which the current stops rising.
    rising = current.size - 1
    while rising > 0 and current[rising - 1] < current[rising]:
        rising -= 1
    if rising == current.size - 1:
        raise TableError(
            f"{table.path}: ID/W does not rise at the last VGS at L = {line.L:g} um, VDS = {line.VDS:g} V, "
            f"VSB = {line.VSB:g} V")
    part = slice(rising, current.size)
    neighbours(table, "ID/W", current[part], id_w)
    return float(np.interp(id_w, current[part], line.VGS[part]))


def figure_at_vgs(table: Table, name: str, VGS: float, L: float, VDS: float, VSB: float) -> float:
    """One figure per unit width at a VGS, as `at_vgs` gives it, without working out the others."""
    along = neighbours(table, "VGS", table.VGS, VGS)
    values = table.figures[name]
    return float(sum(weight * weight_gs * values[i, j, k, g]
                     for i, j, k, weight in corners(table, L, VDS, VSB) for g, weight_gs in along))
