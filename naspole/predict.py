"""Predicts the Miller OTA's figures from the gm/ID tables at every point of the sizing grid.

doc/prediction_model.md explains the model. In short, each grid point solves the beta multiplier on
its own tables, sets every device at the bias and drain voltage it has in unity feedback at 0.3 V,
and feeds the looked-up gm, gds and capacitances into the nodal equations of
naspole.equations.miller.
"""

import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from naspole.devices import passives
from naspole.devices.bias import Bias, beta_multiplier
from naspole.devices.lookup import RangeError
from naspole.devices.tables import NMOS, PMOS, VDD, Device, ModelError, Point, State, Tables, root
from naspole.equations import miller
from naspole.poles import PoleError, lowest_zero, open_loop, second_pole, without_doublets
from naspole.stamp import StampError, read_sizes

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
PASSIVE_CORNERS = ("bcs", "typ", "wcs")

# Points at 10 percent under the core's supply, where the binding rows must hold at the 0.3 V common
# mode: slow and cold, and fast and hot (DR14 of the design review), and the two crossings of the
# study (doc/crossings.md) where the GBW missed before the bias cell's sources were widened, the
# second with the resistors at bcs.
LOW_SUPPLY = (Point("ss", -40, "wcs", 1.08), Point("ff", 125, "bcs", 1.08), Point("ss", 125, "wcs", 1.08),
              Point("ss", 125, "bcs", 1.08, "wcs"))
COMMON_MODE = 0.3
LOAD_F = 2e-12
NOISE_HZ = 1e6
PSRR_HZ = 1e6
CMRR_HZ = 1e3
# The tran bench's step: 0.3 V from 0.3 V in an edge of 1 ns, settled to 0.1 percent of the step
# within a window of 1 us, which the bench samples every 0.1 ns.
STEP_V = 0.3
EDGE_S = 1e-9
BAND = 1e-3
WINDOW_S = 1e-6
TIME_STEP_S = 0.1e-9

# The devices the model uses, with the model each must have.
MODELS = {
    "M1": PMOS, "M2": PMOS, "M3": NMOS, "M4": NMOS, "M5": PMOS, "M6": NMOS, "M7": PMOS,
    "M12": NMOS, "M13": NMOS, "M14": PMOS, "M15": PMOS,
    "Cc": "cap_cmim", "Rz": "rppd", "RB": "rppd",
}
# A model that cannot predict raises the error of the device tables, so a search catches one kind.
PredictError = ModelError


class HeadroomError(ModelError):
    """The pair's VSG puts the tail node above the supply, at 0.3 V or on the step's rising edge."""


class UnstableError(ModelError):
    """The follower's closed loop has a pole in the right half plane."""


# M16 to M18 only start the bias cell. They are off in operation, and M17 (0.15 by 10 um) lies
# outside the tables, so the model leaves them out.
# Devices a record may hold, which the model uses where they are present: a bypass capacitor
# from pbias to vdd.
OPTIONAL = {"Cb": "cap_cmim"}


@dataclass(frozen=True)
class Needs:
    widths: dict[str, tuple[float, ...]]
    lengths: tuple[float, ...]
    resistor_widths: tuple[float, ...]


def read_record(path: Path) -> dict[str, Device]:
    """The devices of a sizing record that the model uses, after the stamp's own checks.

    A bypass capacitor Cb joins them where the record has one.
    """
    try:
        entries = read_sizes(Path(path))
    except StampError as error:
        raise PredictError(f"sizing record: {error}") from None
    missing = [name for name in MODELS if name not in entries]
    if missing:
        raise PredictError(f"{path}: the record lacks {', '.join(missing)}, which the model needs")
    devices = {}
    for name, model in {**MODELS, **OPTIONAL}.items():
        if name not in entries:
            continue
        entry = entries[name]
        if entry["model"] != model:
            raise PredictError(f"{path}: {name} is a {entry['model']}, the model needs a {model}")
        devices[name] = Device(name, model, float(entry["w"]), float(entry["l"]), int(entry.get("ng", 1)))
    return devices


def sweep_needs(devices: dict[str, Device]) -> Needs:
    """The finger widths of each MOS model, the lengths and the rppd widths that the tables must hold."""
    widths: dict[str, set[float]] = {NMOS: set(), PMOS: set()}
    lengths = set()
    for device in devices.values():
        if device.model in widths:
            widths[device.model].add(round(device.finger, 9))
            lengths.add(device.l)
    resistors = {device.w for device in devices.values() if device.model == "rppd"}
    return Needs({model: tuple(sorted(values)) for model, values in widths.items()},
                 tuple(sorted(lengths)), tuple(sorted(resistors)))


def grid() -> list[Point]:
    """The 45 points at the core's 1.2 V, and the points of LOW_SUPPLY."""
    return [Point(process, temp, corner)
            for process in PROCESSES for temp in TEMPERATURES for corner in PASSIVE_CORNERS] + list(LOW_SUPPLY)


@dataclass
class OperatingPoint:
    """The amplifier in unity feedback at 0.3 V, every device at its own bias."""
    bias: Bias
    states: dict[str, State]
    currents: dict[str, float]
    nodes: dict[str, float]
    tail: float
    second: float
    cc: float
    rz: float


def operating_point(devices: dict[str, Device], tables: Tables, level: float = COMMON_MODE,
                    bias: Bias | None = None) -> OperatingPoint:
    """Every device at its bias in unity feedback with the inputs at level, the bias cell solved unless given."""
    point = tables.point
    bias = bias or beta_multiplier(devices, tables)
    d = devices
    vsg = bias.vsg14
    vdd = point.vdd
    second = tables.current(d["M7"], vsg, vdd - level)
    n1 = tables.vgs(d["M6"], second, level)

    # The tail's drain voltage depends on the pair's VSG, which depends on the tail current.
    tail_node = level + 0.5
    for _ in range(100):
        if tail_node >= vdd:
            raise HeadroomError(f"{point.name}: with the inputs at {level:g} V the tail node would sit at "
                                f"{tail_node:.3g} V, with no headroom for M5 under the {vdd:g} V supply")
        tail = tables.current(d["M5"], vsg, vdd - tail_node)
        vgs3 = tables.diode(d["M3"], tail / 2)
        vsg1 = tables.vgs(d["M1"], tail / 2, tail_node - vgs3)
        following = level + vsg1
        if abs(following - tail_node) < 1e-7:
            break
        tail_node = following
    else:
        raise PredictError(f"the tail node did not converge at {point.name}")

    states = {
        "M1": tables.state(d["M1"], vsg1, tail_node - vgs3),
        "M2": tables.state(d["M2"], vsg1, tail_node - n1),
        "M3": tables.state(d["M3"], vgs3, vgs3),
        "M4": tables.state(d["M4"], vgs3, n1),
        "M5": tables.state(d["M5"], vsg, vdd - tail_node),
        "M6": tables.state(d["M6"], n1, level),
        "M7": tables.state(d["M7"], vsg, vdd - level),
    }
    currents = {
        "M1": tail / 2, "M2": tail / 2, "M3": tail / 2, "M4": tail / 2, "M5": tail,
        "M6": second, "M7": second,
        "M12": bias.current, "M14": bias.current, "M13": bias.mirrored, "M15": bias.mirrored,
    }
    try:
        cc = passives.capacitance(tables.passives, point.capacitors, point.temp, d["Cc"].w, d["Cc"].l)
        rz = passives.resistance(tables.passives, point.passives, point.temp, d["Rz"].w, d["Rz"].l)
    except RangeError as error:
        raise PredictError(f"Cc or Rz at {point.name}: {error}") from None
    nodes = {"pbias": vdd - vsg, "nbias": bias.vgs13, "tail": tail_node, "mirror": vgs3, "n1": n1,
             "out": level}
    return OperatingPoint(bias, states, currents, nodes, tail, second, cc, rz)


def two_port(state: State) -> dict[str, float]:
    """The device's values for naspole.equations.miller.ota_nodes, with overlaps and the drain junction."""
    f = state.figures
    return {"gm": f["gm"], "gds": f["gds"], "gmb": f["gmb"], "Cgg": f["cgg"], "Cgd": f["cgd"] + f["cgdol"],
            "Cdg": f["cdg"] + f["cgdol"], "Cdd": f["cdd"] + f["cgdol"] + f["cjd"]}


class Network:
    """The OTA's small-signal network at one grid point, as numbers, with each device's state.

    full_G and full_C hold every node of miller.NODES. G and C hold the nodes of the loop bench,
    with vdd and inp at AC ground, which the loop gain, the poles and zeros and the noise use.
    """

    def __init__(self, G: np.ndarray, C: np.ndarray, states: dict[str, State]):
        self.full_G, self.full_C = np.asarray(G, dtype=float), np.asarray(C, dtype=float)
        self.states = states
        kept = [k for k, name in enumerate(miller.NODES) if name not in miller.SOURCES]
        self.G, self.C = self.full_G[np.ix_(kept, kept)], self.full_C[np.ix_(kept, kept)]
        self.nodes = tuple(miller.NODES[k] for k in kept)

    @classmethod
    def build(cls, op: OperatingPoint, tables: Tables, devices: dict[str, Device]) -> "Network":
        states = dict(op.states)
        bias = op.bias
        vsg, source = bias.vsg14, bias.current * bias.rb
        states["M14"] = tables.state(devices["M14"], vsg, vsg)
        vdd = tables.point.vdd
        states["M15"] = tables.state(devices["M15"], vsg, vdd - bias.vgs13)
        states["M13"] = tables.state(devices["M13"], bias.vgs13, bias.vgs13)
        states["M12"] = tables.state(devices["M12"], bias.vgs13 - source, vdd - vsg - source, source)
        G, C = miller.ota_nodes({name: two_port(state) for name, state in states.items()},
                                op.cc, op.rz, bias.rb, LOAD_F, bypass(devices, tables))
        return cls(np.array(G.tolist(), dtype=float), np.array(C.tolist(), dtype=float), states)

    def loop_gain(self, frequencies: np.ndarray) -> np.ndarray:
        """The loop gain by the loop bench's own method, a voltage and a current injection at inn.

        A probe source between out and inn joins the two, its current is one more unknown, and
        T = u / (1 - u) with u = v(inn) of the voltage run minus the probe current of the current run.
        """
        n = len(self.nodes)
        out, inn = self.nodes.index("out"), self.nodes.index("inn")
        G = np.zeros((n + 1, n + 1))
        C = np.zeros((n + 1, n + 1))
        G[:n, :n], C[:n, :n] = self.G, self.C
        G[out, n], G[inn, n] = 1, -1
        G[n, out], G[n, inn] = 1, -1
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        matrices = G[None] + s[:, None, None] * C[None]
        voltage = np.zeros(n + 1)
        voltage[n] = 1
        current = np.zeros(n + 1)
        current[inn] = 1
        by_voltage = np.linalg.solve(matrices, np.broadcast_to(voltage, (s.size, n + 1))[..., None])[..., 0]
        by_current = np.linalg.solve(matrices, np.broadcast_to(current, (s.size, n + 1))[..., None])[..., 0]
        u = by_voltage[:, inn] - by_current[:, n]
        return u / (1 - u)

    def open_loop(self) -> tuple[np.ndarray, np.ndarray]:
        """Poles and zeros in rad/s of out over inn, with inn driven and out loaded by the gate of M1."""
        return open_loop(self.G, self.C, self.nodes.index("inn"), self.nodes.index("out"),
                         two_port(self.states["M1"])["Cgg"])

    def input_noise(self, frequency: float) -> float:
        """The input-referred noise density in V/rtHz from every device's channel noise.

        Each device's thermal and flicker noise current flows from its drain to its source. We
        refer the noise at out to the input by the open-loop gain, which is what a follower's
        input-referred noise comes to as well.
        """
        inn, out = self.nodes.index("inn"), self.nodes.index("out")
        kept = [k for k in range(len(self.nodes)) if k != inn]
        s = 2j * math.pi * frequency
        matrix = self.G[np.ix_(kept, kept)] + s * self.C[np.ix_(kept, kept)]
        place = kept.index(out)
        matrix[place, place] += s * two_port(self.states["M1"])["Cgg"]
        drive = -(self.G[kept, inn] + s * self.C[kept, inn])
        gain = abs(np.linalg.solve(matrix, drive)[place])
        # The row of the inverse at out maps a current injected at each node to the voltage at out.
        to_out = np.linalg.solve(matrix.T, np.eye(len(kept))[place])
        total = 0.0
        for name, state in self.states.items():
            _, drain, source = miller.TERMINALS[name]
            transfer = sum(sign * to_out[kept.index(self.nodes.index(node))]
                           for node, sign in ((drain, 1), (source, -1)) if node in self.nodes)
            total += (state.figures["sid"] + state.figures["sfl"] / frequency) * abs(transfer) ** 2
        return math.sqrt(total) / gain

    def driven(self, drives: dict[str, float], follower: bool) -> "Driven":
        """The network with the given nodes driven and the other sources at AC ground.

        In a follower inn is joined to out. The unknowns v satisfy (G + s C) v = g + s c, where g
        and c are the currents that the driven nodes push into them.
        """
        index = {name: k for k, name in enumerate(miller.NODES)}
        names = [name for name in miller.NODES if name not in miller.SOURCES and name not in drives
                 and not (follower and name == "inn")]
        joined = np.zeros((len(miller.NODES), len(names)))
        for k, name in enumerate(names):
            joined[index[name], k] = 1
        if follower:
            joined[index["inn"], names.index("out")] = 1
        drive = np.zeros(len(miller.NODES))
        for name, value in drives.items():
            drive[index[name]] = value
        G, C = joined.T @ self.full_G @ joined, joined.T @ self.full_C @ joined
        return Driven(tuple(names), G, C, -joined.T @ self.full_G @ drive, -joined.T @ self.full_C @ drive)

    def psrr(self, frequency: float) -> float:
        """The supply rejection in dB of the follower with inp at AC ground, minus the dB of out over vdd."""
        return -20 * math.log10(abs(self.driven({"vdd": 1.0}, follower=True).out(frequency)))

    def cmrr(self, frequency: float) -> tuple[float, float]:
        """The open-loop differential and common-mode gains in dB, as the cmrr bench drives the inputs."""
        differential = self.driven({"inp": 0.5, "inn": -0.5}, follower=False).out(frequency)
        common = self.driven({"inp": 1.0, "inn": 1.0}, follower=False).out(frequency)
        return 20 * math.log10(abs(differential)), 20 * math.log10(abs(common))


@dataclass
class Driven:
    """A network with its driven nodes moved into the drive vectors g and c."""
    names: tuple[str, ...]
    G: np.ndarray
    C: np.ndarray
    g: np.ndarray
    c: np.ndarray

    def out(self, frequency: float) -> complex:
        s = 2j * math.pi * frequency
        return np.linalg.solve(self.G + s * self.C, self.g + s * self.c)[self.names.index("out")]


def bypass(devices: dict[str, Device], tables: Tables) -> float | None:
    """The capacitance of the bypass capacitor Cb at this point, or None without one."""
    if "Cb" not in devices:
        return None
    point, cb = tables.point, devices["Cb"]
    try:
        return passives.capacitance(tables.passives, point.capacitors, point.temp, cb.w, cb.l)
    except RangeError as error:
        raise PredictError(f"Cb at {point.name}: {error}") from None


@dataclass
class Figures:
    supply_current_ua: float
    dc_gain_db: float
    gbw_mhz: float
    phase_margin_deg: float
    p2_mhz: float
    p2_damping: float | None
    zero_mhz: float
    zero_lead_deg: float
    slew_rise_vus: float
    slew_fall_vus: float
    offset_sigma_mv: float
    offset_systematic_mv: float
    noise_nv: float
    psrr_db: float
    cmrr_db: float
    settle_rise_ns: float
    settle_fall_ns: float
    step_gain_db: float

    @property
    def merit(self) -> float:
        """GBW times the 2 pF load over the supply current, in MHz pF/mA."""
        return self.gbw_mhz * LOAD_F * 1e12 / (self.supply_current_ua * 1e-3)


def crossing(network: Network) -> tuple[float, float]:
    """The first falling unity crossing in Hz and the phase margin in degrees, as the loop bench measures them."""
    frequencies = np.logspace(0, 10, 1001)
    gain = network.loop_gain(frequencies)
    magnitude = np.abs(gain)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or below.size == 0:
        raise PredictError("the loop gain never falls through unity between 1 Hz and 10 GHz")
    k = below[0]
    low, high = math.log(frequencies[k]), math.log(frequencies[k + 1])
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(network.loop_gain(np.array([math.exp(middle)]))[0]) >= 1 else (low, middle)
    unity = math.exp((low + high) / 2)
    # The phase is followed from DC, where the loop gain is positive, up to the crossing.
    path = np.append(frequencies[: k + 1], unity)
    phase = np.unwrap(np.angle(network.loop_gain(path)))
    return unity, 180 + math.degrees(phase[-1])


def slewing_tail(devices: dict[str, Device], tables: Tables, op: OperatingPoint, level: float) -> tuple[float, float]:
    """The tail current and the current of M7 while the rising output slews through a level.

    M2 is off, so M1 carries the whole tail current and the tail node sits a VSG of M1 at that
    current above the output. Near the top of the step M5 has little drain voltage left, so we
    bracket the tail node, where a plain iteration rings, between the supply and the output plus the
    VSG that M1 has at half the tail current in the follower at 0.3 V, which is less than it needs here.
    """
    d, vsg, vdd = devices, op.bias.vsg14, tables.point.vdd

    def excess(tail_node):
        tail = tables.current(d["M5"], vsg, vdd - tail_node)
        return level + tables.vgs(d["M1"], tail, tail_node - tables.diode(d["M3"], tail)) - tail_node

    low, top = level + op.states["M1"].vgs, vdd - HEADROOM_V
    try:
        short = top <= low or excess(top) > 0
    except ModelError:
        short = True
    if short:
        raise HeadroomError(f"{tables.point.name}: with the output at {level:g} V the slewing tail node would "
                            f"sit above {top:.3g} V, with no headroom for M5 under the {vdd:g} V supply")
    # At a low supply M5 may carry less here than half its current at 0.3 V, so we step down to the root.
    while excess(low) <= 0:
        if low - SCAN_V <= level:
            raise PredictError(f"{tables.point.name}: no slewing tail node lies above the output at {level:g} V")
        low -= SCAN_V
    tail_node = root(excess, low, top, 1e-7)
    return tables.current(d["M5"], vsg, vdd - tail_node), tables.current(d["M7"], vsg, vdd - level)


# The least drain voltage of M5 at which we still look a slewing tail up, and the step of the scan
# for the low end of the tail node's bracket.
HEADROOM_V = 0.01
SCAN_V = 0.02


def slew(op: OperatingPoint, rising: list[tuple[float, float]]) -> tuple[float, float]:
    """Slew of the rising and the falling output in V/us, as the tran bench reads it from 20 to 80 percent.

    The tail current charges Cc and the gate-drain capacitance of M6 on both edges. On a rising
    input M2 turns off and the tail node rises with the output, so part of the tail current charges
    the tail node's own capacitance, and M5 loses drain voltage and current as the output climbs.
    M7 must also carry the tail current and the load. So the rising edge takes its rate at each of
    SLEW_LEVELS from the currents there (rising, from slewing_tail), and the time between the first
    and the last level is the integral of the inverse rate. On a falling input the tail node follows
    the input's fast edge to its low level and then stands still.
    """
    m = op.states
    compensation = op.cc + m["M6"].cgd_total
    tail_node = m["M5"].cgd_total + m["M5"].cdrain + m["M1"].cdrain + m["M2"].cdrain
    load = LOAD_F + m["M6"].cdrain + m["M7"].cgd_total + m["M7"].cdrain + m["M1"].cgg
    inverse = np.array([1 / min(tail / (compensation + tail_node), (second - tail) / load) for tail, second in rising])
    rise = (SLEW_LEVELS[-1] - SLEW_LEVELS[0]) / float(np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(SLEW_LEVELS)))
    return rise * 1e-6, op.tail / compensation * 1e-6


# The output levels of the rising edge, from 20 to 80 percent of the step, at which the slew is read.
SLEW_LEVELS = COMMON_MODE + STEP_V * np.linspace(0.2, 0.8, 7)


def step_response(network: Network, slew_vus: float, times: np.ndarray) -> np.ndarray:
    """The follower's output in V at the given times after a step of STEP_V whose input is held to the slew rate.

    The input rises in a ramp at the slew rate, or in the bench's edge of 1 ns where that is
    slower, and the linear network follows it. While the amplifier slews, its output ramps at the
    slew rate, which the linear follower also does on such a ramp, with the current through Cc, Rz
    and the Cgd of M7 that the ramp asks for. Once the ramp ends, the network settles from that
    state as the linear closed loop. The response comes in closed form from the modes of the
    network, since the input is piecewise linear.
    """
    system = network.driven({"inp": 1.0}, follower=True)
    try:
        inverse_c = np.linalg.inv(system.C)
        eigenvalues, modes = np.linalg.eig(-inverse_c @ system.G)
        to_modes = np.linalg.inv(modes)
    except np.linalg.LinAlgError:
        raise PredictError("the follower's network has no modal form") from None
    if np.any(eigenvalues.real >= 0):
        growing = eigenvalues[eigenvalues.real >= 0][0]
        raise UnstableError(f"the follower's closed loop has a pole at {growing.real / (2 * np.pi) / 1e6:+.3g} MHz "
                            f"of real part, so it never settles")
    rate = min(slew_vus * 1e6, STEP_V / EDGE_S)
    ramp = STEP_V / rate
    # With x = modes z, each mode obeys z' = l z + a u + b u', u being the input.
    a, b = to_modes @ (inverse_c @ system.g), to_modes @ (inverse_c @ system.c)
    lam = eigenvalues[:, None]
    during = np.minimum(times, ramp)[None, :]
    with np.errstate(over="ignore", invalid="ignore"):
        grown = np.expm1(lam * during)
        # On the ramp u = rate t and u' = rate.
        z = rate * (a[:, None] * (grown - lam * during) / lam**2 + b[:, None] * grown / lam)
        after = np.maximum(times - ramp, 0)[None, :]
        z = np.exp(lam * after) * z + a[:, None] * STEP_V * np.expm1(lam * after) / lam
        output = (modes[system.names.index("out")] @ z).real
    # A network whose modes span too many decades overflows here, and its settling is not predicted.
    if not np.all(np.isfinite(output)):
        raise PredictError("the follower's step response overflows in its modal form")
    return output


def settling(network: Network, slew_vus: float) -> float:
    """Settling in s to a band of BAND times the step, as the tran bench measures it.

    The band lies around the output at the end of the window, and the settling time is the last
    exit from it, counted from the start of the input edge and interpolated between samples.
    """
    times = np.arange(0, WINDOW_S + TIME_STEP_S / 2, TIME_STEP_S)
    output = step_response(network, slew_vus, times)
    outside = np.abs(output - output[-1]) - BAND * STEP_V
    out = np.flatnonzero(outside > 0)
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k + 1 >= times.size:
        raise PredictError("the follower does not settle within the window of the step")
    return times[k] + outside[k] / (outside[k] - outside[k + 1]) * TIME_STEP_S


MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_NAMES = ("delvto", "factuo", "dw", "dl")


def mismatch_parameters(kit: Path) -> dict[str, dict[str, float]]:
    """The one-sigma mismatch parameters of the kit's lv devices, from its mismatch library."""
    path = Path(kit) / MISMATCH_LIBRARY
    if not path.is_file():
        raise PredictError(f"{path}: the kit's mismatch library is missing")
    found: dict[str, dict[str, float]] = {NMOS: {}, PMOS: {}}
    for line in path.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) != 4 or words[0].lower() != ".param" or words[2] != "=":
            continue
        for model, short in ((NMOS, "sg13g2_lv_nmos_"), (PMOS, "sg13g2_lv_pmos_")):
            for name in MISMATCH_NAMES:
                if words[1] == f"{short}{name}_mm":
                    try:
                        found[model][name] = float(words[3])
                    except ValueError:
                        raise PredictError(f"{path}: {words[1]} is not a number: {words[3]}") from None
    for model, values in found.items():
        missing = [name for name in MISMATCH_NAMES if name not in values]
        if missing:
            raise PredictError(f"{path} gives no {', '.join(missing)} for {model}")
    return found


def length_slope(tables: Tables, state: State) -> float:
    """d ln(ID)/dL in 1/um at the device's bias, from the two swept lengths around its own."""
    table = tables.table(state.device)
    lengths = table.L
    k = int(np.clip(np.searchsorted(lengths, state.device.l), 1, lengths.size - 1))
    low, high = lengths[k - 1], lengths[k]
    values = [tables.current(replace(state.device, l=length), state.vgs, state.vds, state.vsb)
              for length in (low, high)]
    return (math.log(values[1]) - math.log(values[0])) / (high - low)


def offset_sigma(op: OperatingPoint, tables: Tables, kit: dict[str, dict[str, float]]) -> float:
    """The input offset sigma in V that the kit's mismatch model gives the drawn pair and mirror.

    The extraction splits each device into its fingers, and the kit draws every finger on its own,
    with a threshold and a mobility sigma over the root of the finger's area and absolute sigmas of
    its width and length. doc/offset_extraction.md derives the terms.
    """
    m = op.states
    gm1 = (m["M1"].gm + m["M2"].gm) / 2
    total = 0.0
    for name in ("M1", "M2", "M3", "M4"):
        state, device = m[name], m[name].device
        p = kit[device.model]
        area = device.finger * device.l
        # Per finger, then over ng independent fingers in parallel.
        threshold = p["delvto"] / math.sqrt(area) / math.sqrt(device.ng)
        current = math.sqrt((p["factuo"] / math.sqrt(area)) ** 2 + (p["dw"] * 1e6 / device.finger) ** 2
                            + (p["dl"] * 1e6 * length_slope(tables, state)) ** 2) / math.sqrt(device.ng)
        total += (state.gm / gm1 * threshold) ** 2 + (state.id / gm1 * current) ** 2
    return math.sqrt(total)


def systematic_offset(op: OperatingPoint) -> float:
    """The input offset in V without mismatch, out minus inp in unity feedback.

    M4 sits at the gate voltage of the diode M3 but at the drain voltage n1 that M6 needs for its
    current, so it carries more or less than M3. The pair makes up the difference, and the input
    moves by that difference over gm of M2. The offset condition of the notes zeroes it only where
    M6 and M4 also share their length.
    """
    m = op.states
    return (m["M4"].id - m["M3"].id) / m["M2"].gm


# The levels of the tran bench's step, at which the follower's DC loop gain is read.
STEP_LEVELS = (COMMON_MODE, COMMON_MODE + STEP_V / 2, COMMON_MODE + STEP_V)


def step_gain(devices: dict[str, Device], tables: Tables, op: OperatingPoint) -> float:
    """The least DC loop gain in dB of the follower held at the step's levels, as the tran bench reads it.

    Near the top level the tail node leaves M5 little drain voltage, which is where the step's gain
    falls. At the low supply the step's top lies above the input range (DR14), and the rows hold at
    0.3 V alone, so there the figure is the loop gain at 0.3 V.
    """
    gains = []
    for level in STEP_LEVELS if tables.point.vdd == VDD else (COMMON_MODE,):
        held = op if level == COMMON_MODE else operating_point(devices, tables, level, op.bias)
        # The bench takes s/(1 - s) from the follower's slope s, which also holds the common-mode
        # gain, so a tail source near triode lowers it where the open loop's own gain does not fall.
        slope = Network.build(held, tables, devices).driven({"inp": 1.0}, follower=True).out(10.0)
        gains.append(abs(slope / (1 - slope)))
    return 20 * math.log10(min(gains))


def predict_point(devices: dict[str, Device], folder: Path, point: Point,
                  kit: dict[str, dict[str, float]], settle: bool = True) -> tuple[Figures, OperatingPoint]:
    """Every figure at one grid point. The settling takes most of the time, so a search may leave it out as nan."""
    tables = Tables(folder, point)
    op = operating_point(devices, tables)
    network = Network.build(op, tables, devices)
    try:
        unity, margin = crossing(network)
        poles, zeros = without_doublets(*network.open_loop())
        p2, damping = second_pole(poles)
        zero = lowest_zero(zeros)
        rise, fall = slew(op, [slewing_tail(devices, tables, op, level) for level in SLEW_LEVELS])
        settle_rise, settle_fall = (settling(network, rise), settling(network, fall)) if settle else (math.nan,) * 2
        least_step_gain = step_gain(devices, tables, op)
    except HeadroomError:
        raise
    except UnstableError as error:
        raise UnstableError(f"{point.name}: {error}") from None
    except (PredictError, PoleError) as error:
        raise PredictError(f"{point.name}: {error}") from None
    lead = math.degrees(math.atan(unity / -zero))
    dc = abs(network.loop_gain(np.array([10.0]))[0])
    differential, common = network.cmrr(CMRR_HZ)
    supply = op.tail + op.second + op.bias.current + op.bias.mirrored
    figures = Figures(
        supply_current_ua=supply * 1e6,
        dc_gain_db=20 * math.log10(dc),
        gbw_mhz=unity / 1e6,
        phase_margin_deg=margin,
        p2_mhz=p2 / 1e6,
        p2_damping=damping,
        zero_mhz=zero / 1e6,
        zero_lead_deg=lead,
        slew_rise_vus=rise,
        slew_fall_vus=fall,
        offset_sigma_mv=offset_sigma(op, tables, kit) * 1e3,
        offset_systematic_mv=systematic_offset(op) * 1e3,
        noise_nv=network.input_noise(NOISE_HZ) * 1e9,
        psrr_db=network.psrr(PSRR_HZ),
        cmrr_db=differential - common,
        settle_rise_ns=settle_rise * 1e9,
        settle_fall_ns=settle_fall * 1e9,
        step_gain_db=least_step_gain,
    )
    return figures, op


# Each figure, its unit and whether its worst is the least (-1) or the greatest (+1) over the grid.
# The second pole is worst where it is lowest, and the zero where it gives the least phase lead
# at that point's own crossing. The rejections are worst where least, the settling where longest.
WORST = {
    "supply_current_ua": ("uA", 1),
    "dc_gain_db": ("dB", -1),
    "gbw_mhz": ("MHz", -1),
    "phase_margin_deg": ("deg", -1),
    "p2_mhz": ("MHz", -1),
    "zero_lead_deg": ("deg", -1),
    "slew_rise_vus": ("V/us", -1),
    "slew_fall_vus": ("V/us", -1),
    "offset_sigma_mv": ("mV", 1),
    "offset_systematic_mv": ("mV", 1),
    "noise_nv": ("nV/rtHz", 1),
    "psrr_db": ("dB", -1),
    "cmrr_db": ("dB", -1),
    "settle_rise_ns": ("ns", 1),
    "settle_fall_ns": ("ns", 1),
    "step_gain_db": ("dB", -1),
}


# A signed figure is worst where it lies farthest from zero.
SIGNED = ("offset_systematic_mv",)


def worst(results: dict[Point, Figures]) -> dict[str, Point]:
    """The grid point where each figure is worst. A tie goes to the earlier point of the grid."""
    if not results:
        raise PredictError("no grid point was predicted")
    found = {}
    for name, (_, sense) in WORST.items():
        best_point, best_value = None, None
        for point, figures in results.items():
            value = getattr(figures, name)
            if not math.isfinite(value):
                raise PredictError(f"{name} is not a number at {point.name}")
            if name in SIGNED:
                value = abs(value)
            if best_value is None or sense * (value - best_value) > 0:
                best_point, best_value = point, value
        found[name] = best_point
    return found


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def predict(record: Path, folder: Path, points: list[Point] | None = None) -> dict[Point, Figures]:
    devices = read_record(record)
    kit = mismatch_parameters(kit_root())
    return {point: predict_point(devices, folder, point, kit)[0] for point in (points or grid())}


COLUMNS = (
    ("idd uA", "supply_current_ua", "{:.1f}"),
    ("gain dB", "dc_gain_db", "{:.2f}"),
    ("GBW MHz", "gbw_mhz", "{:.1f}"),
    ("PM deg", "phase_margin_deg", "{:.1f}"),
    ("p2 MHz", "p2_mhz", "{:.1f}"),
    ("zeta", "p2_damping", "{:.2f}"),
    ("zero MHz", "zero_mhz", "{:.1f}"),
    ("lead deg", "zero_lead_deg", "{:.1f}"),
    ("rise V/us", "slew_rise_vus", "{:.1f}"),
    ("fall V/us", "slew_fall_vus", "{:.1f}"),
    ("vos mV", "offset_sigma_mv", "{:.2f}"),
    ("sys mV", "offset_systematic_mv", "{:.2f}"),
    ("noise nV", "noise_nv", "{:.1f}"),
    ("psrr dB", "psrr_db", "{:.1f}"),
    ("cmrr dB", "cmrr_db", "{:.1f}"),
    ("settle r ns", "settle_rise_ns", "{:.1f}"),
    ("settle f ns", "settle_fall_ns", "{:.1f}"),
    ("step dB", "step_gain_db", "{:.1f}"),
)


def report(results: dict[Point, Figures]) -> str:
    rows = [["point"] + [title for title, _, _ in COLUMNS]]
    for point, figures in results.items():
        cells = [point.name]
        for _, name, form in COLUMNS:
            value = getattr(figures, name)
            cells.append("real" if value is None else form.format(value))
        rows.append(cells)
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(cell.rjust(width) if i else cell.ljust(width) for i, (cell, width)
                       in enumerate(zip(row, widths))) for row in rows]
    lines += ["", "worst grid point of each figure"]
    for name, point in worst(results).items():
        unit = WORST[name][0]
        lines.append(f"  {name:<18} {getattr(results[point], name):10.3f} {unit:<8} at {point.name}")
    return "\n".join(lines)
