"""The parameters of the OTA's Verilog-A model, from the sizing record and the figures of a CI run."""

import cmath
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from naspole.ngspice import BenchError, figures
from naspole.report import Corner, grid_point

# The figures that the model takes from each corner of a run, by bench, and those a corner may lack.
TAKEN = {
    "op": ("idd_ua",),
    "offset": ("vos_mv",),
    "loop": ("dc_gain_db", "gbw_mhz", "pm_deg"),
    "tran": ("slew_rise_vus", "slew_fall_vus", "linear_low_v", "linear_high_v"),
    "noise": ("vn_1mhz_nv", "vn_10khz_nv"),
}
OPTIONAL = {"linear_low_v", "linear_high_v"}
# The bias cell's and the block's PMOS sources, which all carry the same unit current.
SOURCES = ("M5", "M7", "M14", "M15")
# The follower's level in every bench, where the model's output sits at zero differential input.
ZERO_LEVEL = 0.3


class BehaviourError(Exception):
    """A run, figure table or record that the model's parameters can't be taken from."""


class WindowError(BehaviourError):
    """A corner where the run's follower has no 40 dB window at both levels of the step."""


def collect(run: Path, corners: list[str]) -> dict[str, dict[str, float]]:
    """The figures of TAKEN at each corner, read from the run logs of a signoff run folder."""
    table = {}
    for corner in corners:
        values = {}
        for bench, names in TAKEN.items():
            log = run / "spec" / bench / corner / "run.log"
            if not log.is_file():
                raise BehaviourError(f"{log} is missing")
            try:
                printed = figures(log.read_text())
            except BenchError as error:
                raise BehaviourError(f"{log}: {error}") from None
            for name in names:
                value = printed.get(name)
                if value is None and name in OPTIONAL:
                    continue
                if value is None or not math.isfinite(value):
                    raise BehaviourError(f"{log} gives no single {name}")
                values[name] = value
        table[corner] = values
    return table


def zero_factor(f_hz: float, zero_hz: float) -> complex:
    """1 - s/(2 pi zero) at f, for a zero whose root lies at zero_hz (negative in the left half-plane)."""
    return 1 - 1j * f_hz / zero_hz


def pair_factor(f_hz: float, p2_hz: float, damping: float) -> complex:
    x = f_hz / p2_hz
    return 1 - x * x + 2j * damping * x


def gain(f_hz: float, gain_db: float, p1_hz: float, p2_hz: float, damping: float, zero_hz: float) -> complex:
    """The model's open-loop gain, which is also its loop gain as a follower."""
    a0 = 10 ** (gain_db / 20)
    return a0 * zero_factor(f_hz, zero_hz) / ((1 + 1j * f_hz / p1_hz) * pair_factor(f_hz, p2_hz, damping))


def first_pole(gain_db: float, gbw_hz: float, p2_hz: float, damping: float, zero_hz: float) -> float:
    """The dominant pole that puts the loop gain's unity crossing at gbw_hz."""
    a0 = 10 ** (gain_db / 20)
    rest = a0 * abs(zero_factor(gbw_hz, zero_hz)) / abs(pair_factor(gbw_hz, p2_hz, damping))
    if rest <= 1:
        raise BehaviourError(f"no dominant pole puts the unity crossing at {gbw_hz:g} Hz")
    return gbw_hz / math.sqrt(rest * rest - 1)


def loop_shape(gain_db: float, gbw_hz: float, pm_deg: float, damping: float, zero_hz: float) -> tuple[float, float]:
    """The first pole and the natural frequency of the second pole pair at which the model's loop has
    the given unity crossing and phase margin, with the pair's damping and the zero held."""

    def margin_error(p2_hz):
        p1 = first_pole(gain_db, gbw_hz, p2_hz, damping, zero_hz)
        phase = math.degrees(cmath.phase(gain(gbw_hz, gain_db, p1, p2_hz, damping, zero_hz)))
        return 180 + (phase if phase <= 0 else phase - 360) - pm_deg

    low, high = gbw_hz / 20, gbw_hz * 50
    try:
        if margin_error(low) * margin_error(high) > 0:
            raise BehaviourError(f"no second pole between {low:g} and {high:g} Hz gives {pm_deg:g} deg of margin")
        p2 = brentq(margin_error, low, high, xtol=1e-6 * gbw_hz)
    except BehaviourError:
        raise
    except (ValueError, ZeroDivisionError) as error:
        raise BehaviourError(f"the loop shape can't be solved: {error}") from None
    return first_pole(gain_db, gbw_hz, p2, damping, zero_hz), p2


@dataclass(frozen=True)
class Card:
    """The model's parameters at one corner, in SI units."""
    corner: str
    gain_db: float
    p1_hz: float
    p2_hz: float
    p2_damping: float
    zero_hz: float
    offset_v: float
    cc: float
    rise_current: float
    fall_current: float
    source_current: float
    supply_current: float
    swing_low: float
    swing_high: float
    noise_white: float
    noise_flicker: float

    def parameters(self) -> dict[str, float]:
        return {name: getattr(self, name) for name in self.__dataclass_fields__ if name != "corner"}


def source_units(record: dict) -> dict[str, int]:
    units = {}
    for name in SOURCES:
        device = record.get(name)
        count = device.get("units") if isinstance(device, dict) else None
        if not isinstance(count, int) or count < 1:
            raise BehaviourError(f"the sizing record gives {name} no count of units")
        units[name] = count
    return units


def card(corner: Corner, values: dict[str, float], record: dict) -> Card:
    """The model's parameters at a corner from its figures and the record."""
    if "linear_low_v" not in values or "linear_high_v" not in values:
        raise WindowError(f"{corner.name}: the follower's 40 dB window has no end at one of the step's levels, "
                             "so the run gives no swing there")
    point = grid_point(corner)
    prediction = record.get("predictions", {}).get(point) if point else None
    if not prediction or "p2_damping" not in prediction or "zero_mhz" not in prediction:
        raise BehaviourError(f"{corner.name}: the sizing record predicts no second pole and zero at {point}")
    try:
        cc = float(record["choices"]["compensation_pf"]) * 1e-12
    except (KeyError, TypeError, ValueError):
        raise BehaviourError("the sizing record gives no compensation_pf among its choices") from None
    units = source_units(record)
    unit_current = values["idd_ua"] * 1e-6 / sum(units.values())
    damping = float(prediction["p2_damping"])
    zero_hz = float(prediction["zero_mhz"]) * 1e6
    p1, p2 = loop_shape(values["dc_gain_db"], values["gbw_mhz"] * 1e6, values["pm_deg"], damping, zero_hz)
    rise_current = values["slew_rise_vus"] * 1e6 * cc
    white_10khz, total_10khz = values["vn_1mhz_nv"] * 1e-9, values["vn_10khz_nv"] * 1e-9
    # The flicker density falls as 1/f, so a hundredth of its 10 kHz power remains at 1 MHz.
    flicker = (total_10khz ** 2 - white_10khz ** 2) / (1 - 0.01)
    white = white_10khz ** 2 - flicker * 0.01
    if flicker <= 0 or white <= 0:
        raise BehaviourError(f"{corner.name}: the noise at 10 kHz and 1 MHz gives no white and flicker part")
    return Card(
        corner=corner.name,
        gain_db=values["dc_gain_db"],
        p1_hz=p1,
        p2_hz=p2,
        p2_damping=damping,
        zero_hz=zero_hz,
        offset_v=values["vos_mv"] * 1e-3,
        cc=cc,
        rise_current=rise_current,
        fall_current=unit_current * units["M5"],
        source_current=unit_current * units["M7"] - rise_current,
        supply_current=values["idd_ua"] * 1e-6,
        swing_low=values["linear_low_v"],
        swing_high=corner.vdd - values["linear_high_v"],
        noise_white=math.sqrt(white),
        noise_flicker=math.sqrt(flicker),
    )


def read_figures(path: Path) -> tuple[dict, dict[str, dict[str, float]]]:
    """The committed figures of a run: its header keys and the figures by corner."""
    if not path.is_file():
        raise BehaviourError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BehaviourError(f"{path} is not TOML: {error}") from None
    header = {key: value for key, value in data.items() if not isinstance(value, dict)}
    corners = {key: value for key, value in data.items() if isinstance(value, dict)}
    if not corners:
        raise BehaviourError(f"{path} holds no corner")
    required = {name for names in TAKEN.values() for name in names} - OPTIONAL
    for corner, values in corners.items():
        missing = required - set(values)
        if missing:
            raise BehaviourError(f"{path} gives no {', '.join(sorted(missing))} at {corner}")
        for name, value in values.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BehaviourError(f"{path} gives {name} at {corner} as {value!r}, not a number")
    return header, corners


MODULE = """\
// Behavioural model of the Miller OTA for system simulation. Written by veriloga/generate.py from
// the sizing record and the figures of the CI run at {commit}, with the parameters of tt as defaults.
// veriloga/miller_ota.models.spice gives a card for each corner. Do not edit it.
`include "disciplines.vams"
`include "constants.vams"

module miller_ota(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical noise_in, first, pair, pair_rate, zeroed;

{parameters}
    // The follower's level in the benches, where the output sits at zero differential input.
    parameter real zero_level = {zero_level};
    // M6 pulls the output down far harder than any load of the specification asks.
    parameter real sink_current = 1e-3;
    parameter real output_conductance = 1;
    // the devices' own output conductance, which keeps a saturated output defined
    parameter real output_floor = 1e-6;
    parameter real clamp_conductance = 0.01;
    parameter real clamp_knee = 0.002;

    real a0, gm1, r1, wn, wz, vid, low, high, error, iout, isource;

    analog function real limited;
        input x, positive, negative;
        real x, positive, negative;
        limited = x > 0 ? positive * tanh(x / positive) : negative * tanh(x / negative);
    endfunction

    analog function real softplus;
        input x, knee;
        real x, knee;
        softplus = max(x, 0) + knee * ln(1 + exp(-abs(x) / knee));
    endfunction

    analog begin
        a0 = pow(10, gain_db / 20);
        gm1 = a0 * `M_TWO_PI * p1_hz * cc;
        r1 = a0 / gm1;
        wn = `M_TWO_PI * p2_hz;
        wz = `M_TWO_PI * zero_hz;

        // input noise and offset
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(noise_white * noise_white, "white");
        I(noise_in) <+ flicker_noise(noise_flicker * noise_flicker * 1e4, 1, "flicker");
        vid = V(inp, inn) + offset_v + V(noise_in);

        // first stage: the pair's current into Cc, limited by the slewing tail
        I(first) <+ -limited(gm1 * vid, rise_current, fall_current) + V(first) / r1 + ddt(cc * V(first));

        // swing between the rails' limits, relative to zero_level
        low = swing_low - zero_level;
        high = V(vdd, vss) - swing_high - zero_level;
        I(first) <+ clamp_conductance * (softplus(V(first) - high, clamp_knee) - softplus(low - V(first), clamp_knee));

        // second pole pair and the zero
        I(pair) <+ 1e-3 * (ddt(V(pair)) / wn - V(pair_rate));
        I(pair_rate) <+ 1e-3 * (ddt(V(pair_rate)) / wn - V(first) + V(pair) + 2 * p2_damping * V(pair_rate));
        I(zeroed) <+ 1e-3 * (V(zeroed) - V(pair) + ddt(V(pair)) / wz);

        // output stage: M7 sources what Cc leaves of its current, and M6 sinks
        error = V(vss) + zero_level + V(zeroed) - V(out);
        iout = limited(output_conductance * error, source_current, sink_current) + output_floor * error;
        isource = 0.5 * (iout + sqrt(iout * iout + 1e-14));
        I(vdd, out) <+ isource;
        I(out, vss) <+ isource - iout;
        I(vdd, vss) <+ supply_current * tanh(V(vdd, vss) / 0.1);
    end
endmodule
"""

# Each parameter's meaning, in the order of the card.
MEANINGS = {
    "gain_db": "dc gain",
    "p1_hz": "first pole",
    "p2_hz": "natural frequency of the second pole pair",
    "p2_damping": "damping of the second pole pair",
    "zero_hz": "zero, negative in the left half-plane",
    "offset_v": "input offset at the follower's 0.3 V",
    "cc": "Cc, from the sizing record",
    "rise_current": "slewing tail current on a rising output",
    "fall_current": "tail current on a falling output",
    "source_current": "current of M7 less the rising edge's current in Cc",
    "supply_current": "supply current",
    "swing_low": "lowest output above vss",
    "swing_high": "least output headroom below vdd",
    "noise_white": "white input noise in V/sqrt(Hz)",
    "noise_flicker": "flicker input noise at 10 kHz in V/sqrt(Hz)",
}


DEFAULT_CORNER = "tt"


def number(value: float) -> str:
    return f"{value:.6g}"


def render(header: dict, table: dict[str, dict[str, float]], record: dict,
           corners: dict[str, Corner]) -> tuple[str, str, int]:
    """The Verilog-A module with the defaults of tt, the model cards of each corner and their count."""
    cards, skipped = [], []
    for name, corner in corners.items():
        if name not in table:
            raise BehaviourError(f"the run's figures have no corner {name}")
        try:
            cards.append(card(corner, table[name], record))
        except WindowError as error:
            skipped.append(str(error))
    default = next((found for found in cards if found.corner == DEFAULT_CORNER), None)
    if default is None:
        raise BehaviourError(f"no card at {DEFAULT_CORNER}, whose parameters are the module's defaults")
    parameters = "\n".join(f"    parameter real {key} = {number(value)};  // {MEANINGS[key]}"
                           for key, value in default.parameters().items())
    model = MODULE.format(commit=header["run"], parameters=parameters, zero_level=ZERO_LEVEL)
    lines = ["* Model cards of veriloga/miller_ota.va for each corner of signoff/miller_ota.toml, written by",
             f"* veriloga/generate.py from the sizing record and the CI run at {header['run']}."]
    if skipped:
        lines += ["* Corners without a card:"] + [f"*   {reason}" for reason in skipped]
    for found in cards:
        lines.append(f".model miller_ota_{found.corner} miller_ota")
        lines += [f"+ {key}={number(value)}" for key, value in found.parameters().items()]
    return model, "\n".join(lines) + "\n", len(cards)
