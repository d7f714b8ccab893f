"""The device tables of one grid point, and the devices that the sizing and the predictions look up in them."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from naspole.devices import lookup, passives
from naspole.devices.lookup import RangeError, TableError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
VDD = 1.2


class ModelError(Exception):
    """A record, table or grid point that the model cannot predict."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    ng: int = 1

    @property
    def finger(self) -> float:
        return self.w / self.ng


@dataclass(frozen=True)
class Point:
    """One point of the grid: a process, a temperature, the corner of the passives and the supply.

    passives is the corner of the resistors, and of the capacitors too unless cap names another.
    """
    process: str
    temp: int
    passives: str
    vdd: float = VDD
    cap: str | None = None

    @property
    def capacitors(self) -> str:
        return self.cap or self.passives

    @property
    def name(self) -> str:
        supply = "" if self.vdd == VDD else f" {self.vdd:g}V"
        corners = self.passives if self.capacitors == self.passives else f"{self.passives}/{self.capacitors}"
        return f"{self.process} {self.temp} {corners}{supply}"


@dataclass
class State:
    """A device at its bias, with its figures scaled to the whole device."""
    device: Device
    vgs: float
    vds: float
    vsb: float
    figures: dict[str, float] = field(default_factory=dict)

    def __getattr__(self, name):
        try:
            return self.__dict__["figures"][name]
        except KeyError:
            raise AttributeError(name) from None

    @property
    def cgd_total(self) -> float:
        """Gate to drain, the intrinsic part and the overlap."""
        return self.figures["cgd"] + self.figures["cgdol"]

    @property
    def cdrain(self) -> float:
        """The drain's capacitance to everything but the gate, with the junction."""
        return self.figures["cdd"] - self.figures["cgd"] + self.figures["cjd"]


def drain_area(w: float, ng: int, z1: float = 0.34, z2: float = 0.38) -> float:
    """The drain area in um2 that the kit's model gives a device without ad, from its own formula."""
    finger = w / ng
    if ng % 2:
        return finger * (z1 + (ng - 1) / 2 * z2)
    return finger * z2 / 2 * ng


class Tables:
    """The device tables and passives of one grid point, loaded once each."""

    def __init__(self, folder: Path, point: Point):
        self.folder, self.point = Path(folder), point
        # A search predicts many records on one grid, so every Tables of a folder and point shares its loads.
        key = (str(self.folder.resolve()), point.process, point.temp)
        self.loaded: dict[tuple[str, float], lookup.Table] = LOADED.setdefault(key, {})
        self.diodes: dict[tuple, tuple[np.ndarray, np.ndarray]] = DIODES.setdefault(key, {})
        if key[0] not in PASSIVES:
            try:
                PASSIVES[key[0]] = passives.read(self.folder)
            except TableError as error:
                raise ModelError(str(error)) from None
        self.passives = PASSIVES[key[0]]

    def table(self, device: Device) -> lookup.Table:
        key = (device.model, round(device.finger, 9))
        if key not in self.loaded:
            try:
                self.loaded[key] = lookup.load(device.model, f"mos_{self.point.process}", self.point.temp,
                                               self.folder, device.finger)
            except TableError as error:
                if "no such table" in str(error):
                    raise ModelError(
                        f"{device.name}: no table of {device.model} with {device.finger:g} um fingers at "
                        f"{self.point.name}, run `naspole tables --sizes` with this record") from None
                raise ModelError(str(error)) from None
        return self.loaded[key]

    def state(self, device: Device, vgs: float, vds: float, vsb: float = 0.0) -> State:
        found = self.lookup(device, lookup.at_vgs, vgs, vds, vsb)
        missing = [name for name in lookup.EXTRAS if name not in found]
        if missing:
            raise ModelError(f"{self.table(device).path} lacks {', '.join(missing)}, run `naspole tables` again")
        scaled = {name: value if name == "vth" else value * device.w for name, value in found.items()}
        # The table's junction is that of a lone finger, and a device of several fingers shares its drains.
        scaled["cjd"] *= drain_area(device.w, device.ng) / (device.ng * drain_area(device.finger, 1))
        # The kit gives a device one finger's outer fringe on each overlap however many fingers it
        # has, and the table's finger holds it whole, so we take it out of every finger but one.
        shared = (device.ng - 1) * found["cfr"] * device.finger
        scaled["cgdol"] -= shared
        scaled["cgsol"] -= shared
        scaled["cgg"] -= 2 * shared
        return State(device, vgs, vds, vsb, scaled)

    def current(self, device: Device, vgs: float, vds: float, vsb: float = 0.0) -> float:
        if vgs <= 0:
            return 0.0
        def drain_current(table, vgs, length, vds, vsb):
            return lookup.figure_at_vgs(table, "id", vgs, length, vds, vsb)

        return self.lookup(device, drain_current, vgs, vds, vsb) * device.w

    def vgs(self, device: Device, current: float, vds: float, vsb: float = 0.0) -> float:
        return self.lookup(device, lookup.vgs_at_id_w, current / device.w, vds, vsb)

    def diode(self, device: Device, current: float, vsb: float = 0.0) -> float:
        """The VGS of a device whose drain is its gate, along VGS = VDS."""
        vgs, log_current = self.diode_curve(device, vsb)
        per_width = current / device.w
        if not 0 < per_width <= math.exp(log_current[-1]) * (1 + lookup.EDGE):
            raise ModelError(f"{device.name} at {self.point.name}: {current * 1e6:.4g} uA is beyond what the "
                               f"device carries as a diode at {self.point.vdd:g} V")
        # Deep below threshold the curve is cut where the model's current stops rising, so the
        # root finder takes over there.
        if per_width < math.exp(log_current[0]):
            return root(lambda value: self.current(device, value, value, vsb) - current, 0.0, vgs[0], 1e-7)
        return float(np.interp(math.log(per_width), log_current, vgs))

    def diode_curve(self, device: Device, vsb: float) -> tuple[np.ndarray, np.ndarray]:
        """VGS and the log of the current per width along VGS = VDS, on a fine grid from the table.

        Each point is the table's own multilinear value, and the diode's VGS is then linear in the
        log of the current between points 2.5 mV apart, within 0.01 percent of the exact root.
        """
        key = (device.model, round(device.finger, 9), device.l, round(vsb, 9), self.point.vdd)
        if key not in self.diodes:
            table = self.table(device)
            try:
                around = [lookup.neighbours(table, name, getattr(table, name), value)
                          for name, value in (("L", device.l), ("VSB", vsb))]
            except RangeError as error:
                raise ModelError(f"{device.name} at {self.point.name}: {error}") from None
            plane = sum(wi * wj * table.figures["id"][i, j] for i, wi in around[0] for j, wj in around[1])
            top = self.point.vdd
            vgs = np.linspace(DIODE_STEP, top, int(round(top / DIODE_STEP)))
            current = bilinear(plane, table.VDS, table.VGS, vgs, vgs)
            rising = current.size - 1
            while rising > 0 and 0 < current[rising - 1] < current[rising]:
                rising -= 1
            if rising > current.size - 3:
                raise ModelError(f"{table.path}: the diode current of {device.name} does not rise towards {top:g} V")
            self.diodes[key] = (vgs[rising:], np.log(current[rising:]))
        return self.diodes[key]

    def lookup(self, device: Device, function, value: float, vds: float, vsb: float):
        try:
            return function(self.table(device), value, device.l, vds, vsb)
        except (RangeError, TableError) as error:
            raise ModelError(f"{device.name} at {self.point.name}: {error}") from None


LOADED: dict[tuple, dict] = {}
DIODES: dict[tuple, dict] = {}
PASSIVES: dict[str, passives.Passives] = {}
DIODE_STEP = 0.0025


def bilinear(plane: np.ndarray, rows: np.ndarray, columns: np.ndarray, x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """plane[rows, columns] at the points (x, y), linear in each between the grid points."""
    def weights(grid, values):
        values = np.clip(values, grid[0], grid[-1])
        k = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, grid.size - 2)
        return k, (values - grid[k]) / (grid[k + 1] - grid[k])

    i, t = weights(rows, x)
    j, u = weights(columns, y)
    return ((1 - t) * (1 - u) * plane[i, j] + t * (1 - u) * plane[i + 1, j]
            + (1 - t) * u * plane[i, j + 1] + t * u * plane[i + 1, j + 1])


def root(function, low: float, high: float, tolerance: float) -> float:
    """The root of a function that changes sign between low and high, by the Illinois method.

    It keeps the root bracketed like a bisection and converges nearly as fast as the secant.
    """
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no sign change between {low:g} and {high:g}")
    side = 0
    for _ in range(200):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or high - low < tolerance:
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
    raise ModelError(f"the root between {low:g} and {high:g} did not converge")
