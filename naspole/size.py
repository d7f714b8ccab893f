"""Sizes the Miller OTA from its design choices and predicts it at every grid point of `naspole predict`.

doc/sizing.md explains the steps. A set of design choices is sized in the order of the
architecture's section Sizing, predicted at a few screening points and then over the whole grid,
and held to the targets. `naspole size` writes the record from the choices that the record
itself keeps, and naspole.search looks for better choices.
"""

import math
import multiprocessing
import os
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass, fields, replace
from fractions import Fraction
from pathlib import Path

from naspole import predict
from naspole.devices import lookup, passives
from naspole.devices.lookup import RangeError, TableError
from naspole.devices.bias import beta_multiplier
from naspole.devices.tables import NMOS, PMOS, VDD, Device, Point, Tables, root
from naspole.predict import PredictError

TT = Point("tt", 27, "typ")
GRID = 0.005
ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "miller_ota.py"
DRAW_TIMEOUT = 300

# Each row the sizing can size for and the predicted figures that stand for it.
PREDICTED = {
    "dc_gain": ("dc_gain_db",),
    "gbw": ("gbw_mhz",),
    "phase_margin": ("phase_margin_deg",),
    "supply_current": ("supply_current_ua",),
    "offset_sigma": ("offset_sigma_mv",),
    "offset_systematic": ("offset_systematic_mv",),
    "slew": ("slew_rise_vus", "slew_fall_vus"),
    "noise": ("noise_nv",),
    "settling": ("settle_rise_ns", "settle_fall_ns"),
    "psrr": ("psrr_db",),
    "cmrr": ("cmrr_db",),
    "step_gain": ("step_gain_db",),
    "area": (),
}
# Rows with a bound on each side of zero, which the sizing holds by the figure's magnitude.
SIGNED = ("offset_systematic",)
# The few points where the hand-sized OTA was worst for some row, and the two points at the low
# supply. A candidate is predicted there first, and over the whole grid only once it meets every
# target there.
SCREEN = (Point("ff", 125, "bcs"), Point("sf", 125, "bcs"), Point("fs", -40, "wcs"), Point("ss", -40, "wcs"),
          Point("ss", 125, "wcs"), TT, *predict.LOW_SUPPLY)
# The points where a first cut's GBW is least, cold and slow or hot and slow, at 1.2 V and at the low
# supply, which set gm1.
LEAST_GBW = (Point("fs", -40, "wcs"), Point("ss", -40, "wcs"), Point("ss", 125, "wcs"), *predict.LOW_SUPPLY[2:])

# The structure that every candidate shares. The PMOS sources and the bias mirror are units of one
# device, so every mirror ratio is an exact count, and M6 shares the finger of M3 and M4. The unit is
# 4 um wide, which lowers the VSG of M14 so that M12 keeps enough drain voltage for the GBW to hold
# at 1.08 V, ss and 125 degC (doc/crossings.md).
PAIR_FINGER = 8.75
UNIT_FINGER = 4.0
MIRROR_FINGER = 4.5
BIAS_UNITS = 1
# The layout draws M1 and M2 as four units each in common centroid and M3 and M4 as two units each
# interdigitated. A pair unit has an even finger count, so that both its ends are sources.
PAIR_UNITS = 4
PAIR_UNIT_FINGERS = 2
MIRROR_UNITS = 2
RESISTOR_WIDTH = 0.5
FIXED = {
    "M12": Device("M12", NMOS, 4.0, 4.2, 4),
    "M13": Device("M13", NMOS, 1.0, 4.2, 1),
    "M16": Device("M16", NMOS, 1.0, 1.0, 1),
    "M17": Device("M17", PMOS, 0.15, 10.0, 1),
    "M18": Device("M18", NMOS, 1.0, 1.0, 1),
}
# The drain voltages at which the first cut reads the pair's and the mirror's current density.
PAIR_VDS = 0.45
MIRROR_VDS = 0.4
# The first cut of gm1 aims this far above the GBW target at the candidate's worst cold point.
GBW_AIM = 1.03
# A candidate whose first cut misses by more than this is far from working, and a larger step
# would only make its currents absurd.
AIM_RANGE = (0.7, 1.5)
# The share of gm6 that M6's own gate may ask of the second pole before we call the pole unreached.
UNREACHED = 0.9


class SizeError(Exception):
    """A targets file, limits file or search that gives no sizing."""


@dataclass(frozen=True)
class Target:
    row: str
    figures: tuple[str, ...]
    bound: float
    sense: int
    unit: str
    # Where the target holds: at every grid point, at tt, or at every point of the full supply.
    at: str
    # The row of signoff/pending that lists a target no candidate meets yet. The search still
    # scores its miss, but a listed miss stops neither `naspole size` nor a candidate.
    listed: str | None = None

    def met(self, value: float) -> bool:
        return self.sense * (value - self.bound) >= 0

    def holds_at(self, point: Point) -> bool:
        if self.at == "tt":
            return point == TT
        return self.at == "every point" or point.vdd == VDD

    def describe(self) -> str:
        if self.row in SIGNED:
            return f"{self.row} within {-self.sense * self.bound:.4g} {self.unit} of zero"
        return f"{self.row} {'at least' if self.sense > 0 else 'at most'} {self.bound:.4g} {self.unit}"


@dataclass(frozen=True)
class Choice:
    """The continuous design choices of one candidate. M4 and M6 share mirror_length, and M5 and M7 source_length."""
    compensation_pf: float
    pair_gm_id: float
    pair_length: float
    mirror_length: float
    source_length: float
    second_pole: float
    zero: float
    bias_ua: float
    mirror_gm_id: float
    gbw_mhz: float
    bypass_pf: float

    def describe(self) -> str:
        return ", ".join(f"{field.name} {getattr(self, field.name):g}" for field in fields(self))


CHOICES = tuple(field.name for field in fields(Choice))
LENGTH_CHOICES = ("pair_length", "mirror_length", "source_length")
TARGET_KEYS = {"margin", "margin_percent", "at", "listed"}
PLACES = ("every point", "full supply", "tt")
# Targets of our own that name no row: the figure of merit, GBW times 2 pF over the supply current,
# whose bound the targets file gives with min.
MERIT_TARGETS = {"merit": "every point", "merit_tt": "tt"}
# Our own rows, which the configuration holds beside the limits file's.
CONFIG = ROOT / "signoff/miller_ota.toml"
SEARCH_KEYS = {"seed", "budget", "population", "keep", "lengths", "bounds"}


@dataclass(frozen=True)
class Settings:
    """The search's bounds of each choice, the lengths it may round to, and its seed and budget."""
    bounds: dict[str, tuple[float, float]]
    lengths: tuple[float, ...]
    seed: int
    budget: int
    population: int
    keep: int


def read_toml(path: Path, what: str) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizeError(f"{path}: no such {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not valid TOML ({error})") from None


def number(path: Path, where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{path}: {where} is not a number: {value!r}")
    return float(value)


def sample_factor(samples: int, z: float = 1.645) -> float:
    """How far above the true sigma the sigma of this many samples reads, at its 95th percentile.

    The sample variance has samples - 1 degrees of freedom, and we take the chi-square quantile by
    the Wilson and Hilferty approximation, which is within 0.1 percent here.
    """
    k = samples - 1
    if k < 2:
        raise SizeError(f"a sigma of {samples} samples has no spread to size for")
    quantile = k * (1 - 2 / (9 * k) + z * math.sqrt(2 / (9 * k))) ** 3
    return math.sqrt(quantile / k)


def read_targets(path: Path, limits_path: Path) -> tuple[list[Target], Settings, float]:
    """The targets with their bounds from the limits file, the search's settings, and the offset's sample factor."""
    data = read_toml(Path(path), "targets file")
    unknown = sorted(set(data) - {"targets", "search", "measured"})
    if unknown:
        raise SizeError(f"{path}: unknown key {', '.join(unknown)}, expected targets, search and measured")
    if not isinstance(data.get("targets"), dict) or not data["targets"]:
        raise SizeError(f"{path}: no [targets] table")
    if not isinstance(data.get("search"), dict):
        raise SizeError(f"{path}: no [search] table")
    rows = {spec.get("name"): spec for spec in read_toml(Path(limits_path), "limits file").get("spec", [])}
    if CONFIG.is_file():
        rows = {spec.get("name"): spec for spec in read_toml(CONFIG, "configuration").get("spec", [])} | rows
    targets, samples = [], None
    for row, entry in data["targets"].items():
        if row in MERIT_TARGETS:
            targets.append(merit_target(Path(path), row, entry))
            continue
        if row not in rows:
            raise SizeError(f"{path}: the target {row} names no row of {limits_path}")
        if row not in PREDICTED:
            raise SizeError(f"{path}: the target {row} has no prediction to size for, only "
                            f"{', '.join(PREDICTED)}")
        if not isinstance(entry, dict):
            raise SizeError(f"{path}: targets.{row} is not a table")
        extra = sorted(set(entry) - TARGET_KEYS)
        if extra:
            raise SizeError(f"{path}: targets.{row} has unknown key {', '.join(extra)}")
        listed = listed_row(Path(path), row, entry)
        if ("margin" in entry) == ("margin_percent" in entry):
            raise SizeError(f"{path}: targets.{row} needs one of margin and margin_percent")
        at = entry.get("at", "every point")
        if at not in PLACES:
            raise SizeError(f"{path}: targets.{row} at = {at!r}, expected 'every point', 'full supply' or 'tt'")
        spec = rows[row]
        if row in SIGNED:
            if spec.get("min") != -spec.get("max", math.nan):
                raise SizeError(f"{limits_path}: the row {row} needs bounds at equal distance each side of zero")
        elif ("min" in spec) == ("max" in spec):
            raise SizeError(f"{limits_path}: the row {row} needs one bound, a min or a max, to size for")
        sense = 1 if "min" in spec and row not in SIGNED else -1
        limit = number(Path(limits_path), f"the bound of {row}", spec["min" if sense > 0 else "max"])
        if "margin" in entry:
            margin = number(Path(path), f"targets.{row}.margin", entry["margin"])
            bound = limit + sense * margin
        else:
            margin = number(Path(path), f"targets.{row}.margin_percent", entry["margin_percent"])
            bound = limit * (1 + sense * margin / 100)
        if margin < 0:
            raise SizeError(f"{path}: targets.{row} has a negative margin, which would ease the row")
        if "samples" in spec:
            samples = int(spec["samples"])
        targets.append(Target(row, PREDICTED[row], bound, sense, str(spec.get("unit", "")), at, listed))
    return targets, read_settings(Path(path), data["search"]), sample_factor(samples) if samples else 1.0


def listed_row(path: Path, row: str, entry: dict) -> str | None:
    listed = entry.get("listed")
    if listed is not None and (not isinstance(listed, str) or not listed.startswith("naspole:")):
        raise SizeError(f"{path}: targets.{row}.listed should name a row naspole:... of signoff/pending")
    return listed


def merit_target(path: Path, row: str, entry) -> Target:
    """A bound on the figure of merit at every point or at tt, from the targets file's own min."""
    if not isinstance(entry, dict):
        raise SizeError(f"{path}: targets.{row} is not a table")
    extra = sorted(set(entry) - {"min", "listed"})
    if extra or "min" not in entry:
        raise SizeError(f"{path}: targets.{row} takes min and listed only")
    bound = number(path, f"targets.{row}.min", entry["min"])
    return Target(row, ("merit",), bound, 1, "MHz pF/mA", MERIT_TARGETS[row],
                  listed_row(path, row, entry))


def whole(path: Path, where: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizeError(f"{path}: {where} should be a whole number of at least 1, not {value!r}")
    return value


def read_settings(path: Path, data: dict) -> Settings:
    extra = sorted(set(data) - SEARCH_KEYS)
    if extra:
        raise SizeError(f"{path}: search has unknown key {', '.join(extra)}")
    missing = sorted(SEARCH_KEYS - set(data))
    if missing:
        raise SizeError(f"{path}: search lacks {', '.join(missing)}")
    lengths = data["lengths"]
    if not isinstance(lengths, list) or not lengths:
        raise SizeError(f"{path}: search.lengths should be a list of numbers")
    lengths = tuple(sorted(number(path, "search.lengths", value) for value in lengths))
    if not isinstance(data["bounds"], dict):
        raise SizeError(f"{path}: search.bounds is not a table")
    extra = sorted(set(data["bounds"]) - set(CHOICES))
    if extra:
        raise SizeError(f"{path}: unknown choice {', '.join(extra)}")
    bounds = {}
    for name in CHOICES:
        pair = data["bounds"].get(name)
        if not isinstance(pair, list) or len(pair) != 2:
            raise SizeError(f"{path}: search.bounds.{name} should be a list of a low and a high bound")
        low, high = (number(path, f"search.bounds.{name}", value) for value in pair)
        if not low <= high:
            raise SizeError(f"{path}: search.bounds.{name} runs from {low:g} down to {high:g}")
        if name in LENGTH_CHOICES and not any(low <= length <= high for length in lengths):
            raise SizeError(f"{path}: search.bounds.{name} holds none of search.lengths")
        bounds[name] = (low, high)
    return Settings(bounds, lengths, whole(path, "search.seed", data["seed"]),
                    whole(path, "search.budget", data["budget"]), whole(path, "search.population", data["population"]),
                    whole(path, "search.keep", data["keep"]))


def read_choice(path: Path, rank: int = 1) -> Choice:
    """The design choices that a sizing record keeps, or those of a candidate of a candidates file."""
    data = read_toml(Path(path), "file of choices")
    if "choices" in data:
        found = data["choices"]
    elif isinstance(data.get("candidate"), list) and data["candidate"]:
        ranked = [entry for entry in data["candidate"] if isinstance(entry, dict) and entry.get("rank") == rank]
        if len(ranked) != 1:
            raise SizeError(f"{path}: no single candidate of rank {rank}")
        found = ranked[0].get("choices")
    else:
        raise SizeError(f"{path}: no [choices] table and no candidate")
    if not isinstance(found, dict):
        raise SizeError(f"{path}: the choices are not a table")
    missing = [name for name in CHOICES if name not in found]
    extra = sorted(set(found) - set(CHOICES))
    if missing or extra:
        raise SizeError(f"{path}: the choices lack {', '.join(missing) or 'nothing'} and have unknown "
                        f"{', '.join(extra) or 'nothing'}")
    return Choice(**{name: number(Path(path), f"choices.{name}", found[name]) for name in CHOICES})


def needs(targets_path: Path, limits_path: Path = Path("signoff/miller_ota.limits.toml")) -> predict.Needs:
    """Every finger width, length and rppd width that a candidate can have, for `naspole tables`.

    M17 is left out, as the model leaves it out.
    """
    _, settings, _ = read_targets(targets_path, limits_path)
    lengths = {device.l for device in FIXED.values() if device.name != "M17"} | set(settings.lengths)
    return predict.Needs({NMOS: (1.0, MIRROR_FINGER), PMOS: (UNIT_FINGER, PAIR_FINGER)}, tuple(sorted(lengths)),
                         (RESISTOR_WIDTH,))


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def side_for(table: passives.Passives, capacitance: float) -> float:
    """The side of a square cmim of this capacitance at tt and 27 degC, on the drawing grid."""
    def excess(side):
        return passives.capacitance(table, TT.passives, TT.temp, side, side) - capacitance

    sides = table.cmim_side
    try:
        return snap(root(excess, float(sides[0]), float(sides[-1]), 1e-4))
    except PredictError:
        raise SizeError(f"a cmim of {capacitance * 1e12:g} pF lies outside the swept sides") from None


def bias_cell(choice: Choice, tables: Tables) -> dict[str, Device]:
    """The bias devices, with RB long enough that the beta multiplier carries bias_ua at tt."""
    unit = Device("unit", PMOS, BIAS_UNITS * UNIT_FINGER, choice.source_length, BIAS_UNITS)
    devices = dict(FIXED)
    devices["M14"] = replace(unit, name="M14")
    devices["M15"] = replace(unit, name="M15")
    target = choice.bias_ua * 1e-6
    lengths = tables.passives.rppd_l

    def excess(length):
        devices["RB"] = Device("RB", "rppd", RESISTOR_WIDTH, length)
        # A resistor too short for the cell's devices to carry its current counts as too much current.
        try:
            return beta_multiplier(devices, tables).current - target
        except PredictError:
            return target

    length = snap(root(excess, float(lengths[0]), float(lengths[-1]), 1e-3))
    devices["RB"] = Device("RB", "rppd", RESISTOR_WIDTH, length)
    return devices


def point_at(tables: Tables, model: str, finger: float, length: float, gm_id: float, vds: float) -> lookup.Point:
    """Figures per um of width at a gm/ID, from the tt table of this finger."""
    table = tables.table(Device("density", model, finger, length))
    return lookup.at_gm_id(table, gm_id, length, vds, 0.0)


def whole_units(fingers: float, step: int) -> int:
    """The finger count nearest the wanted one that the layout can part into its units, at least one step."""
    return step * max(1, round(fingers / step))


def counts(tail_units: float, second_units: float, mirror_fingers: int, ratio: Fraction) -> tuple[int, int, int]:
    """Whole unit counts of M5 and M7 near these, for which M6 has a whole number of fingers.

    The offset condition of the notes gives (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5. M6 has the finger
    of M4 and ratio times its length, so M6 has 2 ratio mirror_fingers n7 / n5 fingers.
    """
    # The counts near the wanted ones come first. One unit of M5 always gives whole fingers with
    # ratio 1, so the widest window always finds counts.
    for lowest in (max(1, math.floor(tail_units)), 1):
        best = None
        for n5 in range(lowest, math.ceil(tail_units) + 2):
            for n7 in range(max(1, math.ceil(second_units * 0.95)), math.ceil(second_units * 1.3) + 2):
                fingers = 2 * ratio * Fraction(mirror_fingers * n7, n5)
                if fingers.denominator != 1:
                    continue
                cost = abs(n5 - tail_units) / tail_units + abs(n7 - second_units) / second_units
                if best is None or cost < best[0]:
                    best = (cost, n5, n7, int(fingers))
        if best is not None:
            return best[1], best[2], best[3]
    raise SizeError(f"no whole counts near {tail_units:.3g} and {second_units:.3g} units keep the offset condition")


def design(choice: Choice, folder: Path, gbw_hz: float, aim: float = 1.0) -> dict[str, Device]:
    """One candidate's devices, sized in the order of the architecture's section Sizing."""
    tables = Tables(folder, TT)
    # Step 1: Cc from the load and the phase-margin choice.
    cc = choice.compensation_pf * 1e-12
    side = side_for(tables.passives, cc)
    # Step 5 comes first in the code, because the bias current sets the unit current of every source.
    devices = bias_cell(choice, tables)
    unit_current = beta_multiplier(devices, tables).current / BIAS_UNITS

    # Step 2: gm1 from the GBW target, and the tail from gm1 and the pair's gm/ID.
    gm1 = 2 * math.pi * gbw_hz * cc * aim
    half_tail = gm1 / choice.pair_gm_id
    pair = point_at(tables, PMOS, PAIR_FINGER, choice.pair_length, choice.pair_gm_id, PAIR_VDS)
    pair_fingers = whole_units(half_tail / pair.id_w / PAIR_FINGER, PAIR_UNITS * PAIR_UNIT_FINGERS)

    # Step 3: gm6 from the second pole, with the gate of M6 on n1 and of M1 on out, and I6 at the
    # mirror's gm/ID, which the offset condition gives M6 as well. M6 shares the mirror's length, so
    # its gate on n1 grows as gm6 and the wanted gm6 = a + b gm6 solves in closed form. Where b
    # reaches 1 no gm6 gives the pole, and we take b = 0.9, so that the phase margin shows the miss.
    mirror = point_at(tables, NMOS, MIRROR_FINGER, choice.mirror_length, choice.mirror_gm_id, MIRROR_VDS)
    second = point_at(tables, NMOS, MIRROR_FINGER, choice.mirror_length, choice.mirror_gm_id, predict.COMMON_MODE)
    out = predict.LOAD_F + pair.cgg_w * pair_fingers * PAIR_FINGER
    gate_per_gm = second.cgg_w / choice.mirror_gm_id / second.id_w
    pole = 2 * math.pi * choice.second_pole * gbw_hz
    gm6 = pole * out / (1 - min(pole * gate_per_gm * (1 + out / cc), UNREACHED))
    mirror_fingers = whole_units(half_tail / mirror.id_w / MIRROR_FINGER, MIRROR_UNITS)
    n5, n7, m6_fingers = counts(2 * half_tail / unit_current, gm6 / choice.mirror_gm_id / unit_current,
                                mirror_fingers, Fraction(1))

    def unit(name, count):
        return Device(name, PMOS, count * UNIT_FINGER, choice.source_length, count)

    devices.update({
        "M1": Device("M1", PMOS, pair_fingers * PAIR_FINGER, choice.pair_length, pair_fingers),
        "M2": Device("M2", PMOS, pair_fingers * PAIR_FINGER, choice.pair_length, pair_fingers),
        "M3": Device("M3", NMOS, mirror_fingers * MIRROR_FINGER, choice.mirror_length, mirror_fingers),
        "M4": Device("M4", NMOS, mirror_fingers * MIRROR_FINGER, choice.mirror_length, mirror_fingers),
        "M5": unit("M5", n5),
        "M6": Device("M6", NMOS, m6_fingers * MIRROR_FINGER, choice.mirror_length, m6_fingers),
        "M7": unit("M7", n7),
        "Cc": Device("Cc", "cap_cmim", side, side),
        "Rz": Device("Rz", "rppd", RESISTOR_WIDTH, 10.0),
    })
    # Step 3 ends with Rz from the real gm6 at tt and the place of the zero.
    op = predict.operating_point(devices, tables)
    rz = 1 / op.states["M6"].gm + 1 / (2 * math.pi * choice.zero * gbw_hz * op.cc)
    devices["Rz"] = Device("Rz", "rppd", RESISTOR_WIDTH, resistor_length(tables, rz))
    # A bypass capacitor from pbias to vdd, where the choice asks for one.
    if choice.bypass_pf > 0:
        side = side_for(tables.passives, choice.bypass_pf * 1e-12)
        devices["Cb"] = Device("Cb", "cap_cmim", side, side)
    return devices


def resistor_length(tables: Tables, resistance: float) -> float:
    lengths = tables.passives.rppd_l

    def excess(length):
        return passives.resistance(tables.passives, TT.passives, TT.temp, RESISTOR_WIDTH, length) - resistance

    try:
        return snap(root(excess, float(lengths[0]), float(lengths[-1]), 1e-4))
    except PredictError:
        raise SizeError(f"an rppd of {resistance:.4g} Ohm lies outside the swept lengths") from None


@dataclass
class Outcome:
    choice: Choice
    devices: dict[str, Device] | None = None
    results: dict[Point, predict.Figures] | None = None
    failure: tuple[str, str, float | None] | None = None  # row, point, figure
    area: float | None = None


def value_of(target: Target, figures: predict.Figures, factor: float) -> float:
    """The target's figure at one point, the worse of its edges, as signoff would read it."""
    values = [abs(getattr(figures, name)) if target.row in SIGNED else getattr(figures, name)
              for name in target.figures]
    value = min(values) if target.sense > 0 else max(values)
    return value * factor if target.row == "offset_sigma" else value


def first_miss(targets: list[Target], results: dict[Point, predict.Figures], factor: float):
    """The first target missed, in the order of the points and then of the targets, or None.

    A listed target's miss is left out, as signoff/pending lists it.
    """
    for point, figures in results.items():
        for target in targets:
            if not target.figures or target.listed or not target.holds_at(point):
                continue
            value = value_of(target, figures, factor)
            if not target.met(value):
                return target.row, point.name, value
    return None


class Search:
    """The state each worker needs, set once before the pool forks."""
    targets: list[Target] = []
    factor: float = 1.0
    folder: Path = Path("build/tables")
    kit: dict = {}
    # The point predictions this process has made, which the search counts against its budget.
    predictions: int = 0


def evaluate(devices: dict[str, Device], points, everything: bool = False) -> dict[Point, predict.Figures]:
    """The predictions at these points, with the settling only where a target reads it unless everything."""
    settled = everything or any(target.row == "settling" and target.at != "tt" for target in Search.targets)
    points = list(points)
    Search.predictions += len(points)
    return {point: predict.predict_point(devices, Search.folder, point, Search.kit, settled or point == TT)[0]
            for point in points}


def whole_point(job: tuple[dict[str, Device], Point]) -> predict.Figures:
    """Every prediction at one point, settling included, for the record."""
    devices, point = job
    return evaluate(devices, [point], everything=True)[point]


def failure_of(error: Exception) -> tuple[str, str, None]:
    """The cause that a failed prediction gives a candidate.

    That is the headroom that bounds the pair's gm/ID (DR14), the phase margin of a follower that
    never settles, or else the sizing itself.
    """
    if isinstance(error, predict.HeadroomError):
        return "headroom", str(error), None
    if isinstance(error, predict.UnstableError):
        return "phase_margin", str(error), None
    return "sizing", str(error), None


def screen(choice: Choice) -> Outcome:
    """A candidate sized, its gm1 set once from the points of least GBW, and predicted at the screening points."""
    outcome = Outcome(choice)
    try:
        gbw = choice.gbw_mhz * 1e6
        devices = design(choice, Search.folder, gbw)
        first = evaluate(devices, LEAST_GBW)
        least = min(figures.gbw_mhz for figures in first.values()) * 1e6
        aim = min(max(GBW_AIM * gbw / least, AIM_RANGE[0]), AIM_RANGE[1])
        devices = design(choice, Search.folder, gbw, aim)
        outcome.devices = devices
        outcome.results = evaluate(devices, SCREEN)
    except (PredictError, SizeError, RangeError, TableError) as error:
        outcome.failure = failure_of(error)
        return outcome
    outcome.failure = first_miss(Search.targets, outcome.results, Search.factor)
    return outcome


def complete(outcome: Outcome) -> Outcome:
    """The rest of the grid for a candidate that passed the screening points."""
    try:
        rest = evaluate(outcome.devices, [point for point in predict.grid() if point not in outcome.results])
    except (PredictError, RangeError, TableError) as error:
        outcome.failure = failure_of(error)
        return outcome
    merged = {**outcome.results, **rest}
    outcome.results = {point: merged[point] for point in predict.grid()}
    outcome.failure = first_miss(Search.targets, outcome.results, Search.factor)
    return outcome


def drawn_area(outcome: Outcome) -> float:
    """The bounding box in um2 that the layout script draws for this candidate's record."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    with tempfile.TemporaryDirectory(prefix="naspole_draw_") as folder:
        sizes, gds = Path(folder) / "sizes.toml", Path(folder) / "candidate.gds"
        sizes.write_text(record_text(outcome))
        # The kit's PCell library writes its modules under TMPDIR by fixed names, see layout/layout.mk.
        environment = dict(os.environ, TMPDIR=folder, KLAYOUT_PATH=str(kit))
        try:
            done = subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}", "-r", str(LAYOUT)],
                                  capture_output=True, text=True, env=environment, timeout=DRAW_TIMEOUT)
        except FileNotFoundError:
            raise SizeError("klayout is not on the PATH, so no candidate can be drawn") from None
        except subprocess.TimeoutExpired:
            raise SizeError(f"the layout script did not finish within {DRAW_TIMEOUT} s") from None
    found = [line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("area_um2 =")]
    if done.returncode != 0 or len(found) != 1:
        said = (done.stdout + done.stderr).strip().splitlines()
        errors = [line for line in said if line.startswith("ERROR:")]
        reason = errors[0] if errors else said[-1] if said else f"the layout script exited with {done.returncode}"
        raise DrawingFailed(reason.removeprefix("ERROR: "))
    return float(found[0])


class DrawingFailed(SizeError):
    """The layout script could not draw a candidate."""


def summary(outcomes: list[Outcome], targets: list[Target]) -> list[str]:
    """How many candidates were tried and why the rest failed, by the first row each missed or by the model."""
    failed: dict[str, list[Outcome]] = {}
    for outcome in outcomes:
        if outcome.failure is not None:
            failed.setdefault(outcome.failure[0], []).append(outcome)
    lines = [f"tried {len(outcomes)} candidates, {len(outcomes) - sum(map(len, failed.values()))} met every target"]
    for row, group in sorted(failed.items(), key=lambda item: -len(item[1])):
        measured = [outcome for outcome in group if outcome.failure[2] is not None]
        target = next((target for target in targets if target.row == row), None)
        if target is None or not measured:
            lines.append(f"  {len(group):4d} failed by {row}, first: {group[0].failure[1]}")
            continue
        worst = min(measured, key=lambda outcome: target.sense * outcome.failure[2])
        lines.append(f"  {len(group):4d} missed {target.describe()} first, the worst at "
                     f"{worst.failure[2]:.4g} {target.unit} ({worst.failure[1]})")
    return lines


def reach(outcomes: list[Outcome], targets: list[Target], factor: float) -> list[str]:
    """For each predicted target, how many candidates met it at every point they were predicted at, and the
    best of their worst figures, so that a target no candidate meets stands out."""
    predicted = [outcome for outcome in outcomes if outcome.results]
    lines = [f"of the {len(predicted)} candidates that were predicted:"]
    for target in targets:
        if not target.figures:
            continue
        worsts = [min((value_of(target, figures, factor) for point, figures in outcome.results.items()
                       if target.holds_at(point)), key=lambda value: target.sense * value, default=None)
                  for outcome in predicted]
        worsts = [value for value in worsts if value is not None and not math.isnan(value)]
        if not worsts:
            lines.append(f"  {target.describe():<36} not predicted")
            continue
        best = max(worsts, key=lambda value: target.sense * value)
        met = sum(target.met(value) for value in worsts)
        lines.append(f"  {target.describe():<36} met by {met}, best worst {best:.4g} {target.unit}")
    return lines


def chosen(outcome: Outcome, targets: list[Target], factor: float) -> list[str]:
    """Each target beside the candidate's worst figure for it, as signoff would read it."""
    lines = []
    for target in targets:
        if target.figures:
            value, where = min(((value_of(target, figures, factor), point.name)
                                for point, figures in outcome.results.items() if target.holds_at(point)),
                               key=lambda item: target.sense * item[0])
        else:
            value, where = outcome.area, "layout"
        missed = f", a listed miss ({target.listed})" if target.listed and not target.met(value) else ""
        lines.append(f"  {target.describe():<36} worst {value:.4g} at {where}{missed}")
    return lines


def workers(jobs: int | None) -> int:
    return jobs if jobs else len(os.sched_getaffinity(0))


def prepare(targets_path: Path, limits_path: Path, folder: Path) -> Settings:
    """Sets the state that every worker needs, before a pool forks."""
    targets, settings, factor = read_targets(targets_path, limits_path)
    Search.targets, Search.factor, Search.folder = targets, factor, Path(folder)
    Search.kit = predict.mismatch_parameters(predict.kit_root())
    return settings


def size(choice: Choice, pool) -> Outcome:
    """One candidate over the whole grid, settling included, held to every target and drawn for its area."""
    outcome = screen(choice)
    if outcome.failure is not None and outcome.failure[2] is None:
        raise SizeError(f"the choices give no sizing: {outcome.failure[1]}")
    points = predict.grid()
    outcome.results = dict(zip(points, pool.map(whole_point, [(outcome.devices, point) for point in points])))
    outcome.failure = first_miss(Search.targets, outcome.results, Search.factor)
    if outcome.failure is None:
        outcome.area = drawn_area(outcome)
        area = next((target for target in Search.targets if target.row == "area"), None)
        if area is not None and not area.listed and not area.met(outcome.area):
            outcome.failure = ("area", "layout", outcome.area)
    if outcome.failure is not None:
        row, where, value = outcome.failure
        target = next(target for target in Search.targets if target.row == row)
        raise SizeError(f"the choices miss {target.describe()}: {value:.4g} {target.unit} at {where}")
    return outcome


def size_record(targets_path: Path, limits_path: Path, folder: Path, choices_path: Path, jobs: int | None = None,
                rank: int = 1):
    """The record of the choices in choices_path, after every target holds."""
    prepare(targets_path, limits_path, folder)
    choice = read_choice(choices_path, rank)
    with multiprocessing.get_context("fork").Pool(workers(jobs)) as pool:
        outcome = size(choice, pool)
    return outcome, Search.targets, Search.factor


ORDER = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "Cc", "Rz", "Cb", "M12", "M13", "M14", "M15", "M16", "M17", "M18",
         "RB")
OPTIONAL = ("Cb",)
HEADER = ("# Generated by `naspole size` (naspole/size.py) from sizing/miller_ota.targets.toml and the tables of\n"
          "# `make tables`. Do not edit it. `make size` writes it again. Sizes are in um.\n"
          "# The layout draws a device with units = N as N equal units of w/N and ng/N.\n")
# The units that the layout draws each device as. Each unit of a PMOS source is one finger.
UNITS = {"M1": PAIR_UNITS, "M2": PAIR_UNITS, "M3": MIRROR_UNITS, "M4": MIRROR_UNITS}
SOURCES = ("M5", "M7", "M14", "M15")


def units_of(device: Device) -> int | None:
    """The units that the layout draws this device as, or None where it draws the device whole."""
    units = device.ng if device.name in SOURCES else UNITS.get(device.name)
    if units is not None and device.ng % units:
        raise SizeError(f"{device.name} has {device.ng} fingers, which do not part into {units} units")
    return units


def second_stage(devices: dict[str, Device]) -> Device:
    """M6 as the offset condition of the notes gives it from the written M4, M5 and M7.

    (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5, with M6 on the finger of M4. The record takes M6 from here
    and not from the search, so the condition holds in the written sizes exactly.
    """
    m4, m5, m7, m6 = devices["M4"], devices["M5"], devices["M7"], devices["M6"]
    ratio = (Fraction(str(m7.w)) / Fraction(str(m7.l))) / (Fraction(str(m5.w)) / Fraction(str(m5.l)))
    width = 2 * ratio * Fraction(str(m4.w)) / Fraction(str(m4.l)) * Fraction(str(m6.l))
    fingers = width / Fraction(str(m4.finger))
    if fingers.denominator != 1:
        raise SizeError(f"the offset condition gives M6 {float(fingers):g} fingers, not a whole number")
    return Device("M6", NMOS, snap(float(width)), m6.l, int(fingers))


def toml_number(value: float) -> str:
    text = f"{value:.4g}"
    return text if any(mark in text for mark in ".en") else f"{text}.0"


def record_text(outcome: Outcome) -> str:
    devices = dict(outcome.devices)
    devices["M6"] = second_stage(devices)
    lines = [HEADER]
    for name in ORDER:
        if name in OPTIONAL and name not in devices:
            continue
        device = devices[name]
        lines.append(f"[{name}]")
        lines.append(f'model = "{device.model}"')
        lines.append(f"w = {device.w!r}")
        lines.append(f"l = {device.l!r}")
        if device.model == "rppd":
            lines.append("b = 0")
        elif device.model != "cap_cmim":
            lines.append(f"ng = {device.ng}")
            units = units_of(device)
            if units is not None:
                lines.append(f"units = {units}")
        lines.append("")
    lines.append("# The design choices that `naspole size` writes these sizes from.")
    lines.append("[choices]")
    lines += [f"{field.name} = {getattr(outcome.choice, field.name)!r}" for field in fields(Choice)]
    lines.append("")
    lines.append("# The predictions of `naspole predict` for these sizes at every grid point.")
    for point, figures in outcome.results.items():
        lines.append(f'[predictions."{point.name}"]')
        for field in fields(predict.Figures):
            value = getattr(figures, field.name)
            if value is not None:
                lines.append(f"{field.name} = {toml_number(float(value))}")
        lines.append("")
    return "\n".join(lines)


def write(outcome: Outcome, path: Path) -> None:
    """Writes the record in one step, so a failed run leaves the old one."""
    text = record_text(outcome)
    temporary = Path(path).with_suffix(".toml.new")
    temporary.write_text(text)
    os.replace(temporary, path)
