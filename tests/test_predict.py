"""naspole predict: its checks against ngspice at tt on the current sizes, and its bad input."""

import hashlib
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from naspole import predict, report
from naspole.devices.tables import root
from naspole.cli import main
from naspole.loop_fit import read_response
from naspole.ngspice import figure, figures, run
from naspole.predict import Figures, Point, PredictError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "sizing/miller_ota.toml"
TABLES = ROOT / "build/tables"
NETLIST = ROOT / "build/netlist/miller_ota.spice"
BENCHES = ROOT / "build/benches"
SIGNOFF = Path(__file__).parent / "fixtures/signoff_offset_sigma.toml"
BENCH_FIGURES = Path(__file__).parent / "fixtures/signoff_figures.toml"
CORNER_FIGURES = Path(__file__).parent / "fixtures/signoff_corners.toml"
CONFIG = ROOT / "signoff/miller_ota.toml"
TT = Point("tt", 27, "typ")
# The start-up devices are off in operation, and M17 lies outside the tables.
COMPARED = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M12", "M13", "M14", "M15")
INSTANCES = {name: f"xbias.x{name.lower()}" if name in ("M12", "M13", "M14", "M15") else f"x{name.lower()}"
             for name in COMPARED}


@pytest.fixture(scope="module")
def tt():
    devices = predict.read_record(RECORD)
    tables = predict.Tables(TABLES, TT)
    op = predict.operating_point(devices, tables)
    figures, _ = predict.predict_point(devices, TABLES, TT, predict.mismatch_parameters(predict.kit_root()))
    return op, figures


@pytest.mark.parametrize("point, name", [
    (Point("ss", 125, "wcs", 1.08), "ss 125 wcs 1.08V"),
    (Point("ss", 125, "bcs", 1.08, "wcs"), "ss 125 bcs/wcs 1.08V"),
    (Point("ss", 125, "wcs", 1.2, "bcs"), "ss 125 wcs/bcs"),
    (Point("ss", 125, "wcs", 1.2, "wcs"), "ss 125 wcs"),
])
def test_a_point_names_split_passives_and_the_low_supply(point, name):
    assert point.name == name


@pytest.mark.parametrize("resistors, capacitors", [("bcs", "wcs"), ("wcs", "bcs")])
def test_split_passives_take_each_kind_from_its_own_corner(resistors, capacitors):
    devices = predict.read_record(RECORD)

    def held(point):
        return predict.operating_point(devices, predict.Tables(TABLES, point))

    split = held(Point("ss", 125, resistors, 1.2, capacitors))
    by_resistors, by_capacitors = held(Point("ss", 125, resistors)), held(Point("ss", 125, capacitors))
    assert by_resistors.cc != by_capacitors.cc and by_resistors.rz != by_capacitors.rz
    assert split.cc == by_capacitors.cc
    assert split.rz == by_resistors.rz
    assert split.bias.current == pytest.approx(by_resistors.bias.current, rel=1e-9)


# The two-port values that the model takes from each device, as the op reports them. The op's cgg
# leaves out the overlaps, and its cdd the overlap and the junction.
TWO_PORT = {
    "Cgg": ("cgg", "cgdol", "cgsol"), "Cgd": ("cgd", "cgdol"), "Cdg": ("cdg", "cgdol"), "Cdd": ("cdd", "cgdol", "cjd"),
}
CAPACITANCES = sorted({name for names in TWO_PORT.values() for name in names})


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Drain currents and capacitances from an op of the op bench on the schematic netlist at tt."""
    folder = tmp_path_factory.mktemp("predict_tt")
    probes = []
    for name, instance in INSTANCES.items():
        kind = "pmos" if predict.MODELS[name] == predict.PMOS else "nmos"
        for quantity in ("ids", *CAPACITANCES):
            probes += [f"let {name.lower()}_{quantity} = abs(@n.xdut.{instance}.nsg13_lv_{kind}[{quantity}])",
                       f"print {name.lower()}_{quantity}"]
    control = "\n".join([".control", "op", *probes, ".endc"])
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda match: control, (BENCHES / "op.spice").read_text(),
                          flags=re.M | re.S)
    assert count == 1
    bench = folder / "currents.spice"
    bench.write_text(text)
    return figures(run(bench, NETLIST, folder / "op"))


@pytest.mark.parametrize("name", COMPARED)
def test_drain_current_within_ten_percent(tt, simulated, name):
    op, _ = tt
    assert op.currents[name] == pytest.approx(simulated[f"{name.lower()}_ids"], rel=0.10)


def test_bias_current_within_five_percent(tt, simulated):
    op, _ = tt
    assert op.bias.current == pytest.approx(simulated["m12_ids"], rel=0.05)
    assert op.bias.mirrored == pytest.approx(simulated["m13_ids"], rel=0.05)


@pytest.mark.parametrize("name", ["M1", "M2", "M3", "M4", "M5", "M6", "M7"])
@pytest.mark.parametrize("value", TWO_PORT)
def test_capacitance_within_five_percent(tt, simulated, name, value):
    """The many-finger devices once read up to 43 percent high here, with the fringe of every finger."""
    op, _ = tt
    model = predict.two_port(op.states[name])[value]
    assert model == pytest.approx(sum(simulated[f"{name.lower()}_{part}"] for part in TWO_PORT[value]), rel=0.05)


@pytest.fixture(scope="module")
def loop_gain(tmp_path_factory):
    """The loop bench's loop gain on the schematic netlist at tt."""
    folder = tmp_path_factory.mktemp("loop_tt")
    run(BENCHES / "loop.spice", NETLIST, folder)
    return read_response(folder / "loop_gain.txt")


def test_loop_gain_follows_the_bench_from_1_to_500_mhz(tt, loop_gain):
    """Above 10 MHz the phase once parted by 2.4 deg near the crossing, from the fringe of every finger."""
    op, _ = tt
    frequencies, measured = loop_gain
    band = (frequencies >= 1e6) & (frequencies <= 500e6)
    assert band.sum() > 200
    tables = predict.Tables(TABLES, TT)
    model = predict.Network.build(op, tables, predict.read_record(RECORD)).loop_gain(frequencies[band])
    phase = np.degrees(np.unwrap(np.angle(model)) - np.unwrap(np.angle(measured[band])))
    assert np.max(np.abs(phase)) <= 0.5
    assert np.max(np.abs(20 * np.log10(np.abs(model / measured[band])))) <= 0.2


@pytest.fixture(scope="module")
def corners():
    """The loop and tran benches' figures on the schematic netlist at some corners, and the predictions there."""
    found = tomllib.loads(CORNER_FIGURES.read_text())
    # The figures belong to one sizing, so a new record needs a new signoff run.
    assert hashlib.sha256(RECORD.read_bytes()).hexdigest() == found["sizing_sha256"]
    assert found["netlist"] == "schematic"
    configuration = report.read_configuration(CONFIG, ROOT)
    devices = predict.read_record(RECORD)
    kit = predict.mismatch_parameters(predict.kit_root())
    predicted = {}
    for name in found["corner"]:
        process, temp, passives = report.grid_point(configuration.corners[name]).split()
        predicted[name] = predict.predict_point(devices, TABLES, Point(process, int(temp), passives), kit)[0]
    return found["corner"], predicted


# Every corner of the fixture. The phase margin is worst at ff_room_rlow and the GBW at ss_hot_rlow.
CORNERS = ["tt", "ff_room_rlow", "ss_hot_rlow", "ss_hot", "ss_cold"]


@pytest.mark.parametrize("corner", CORNERS)
def test_dc_gain_within_one_db(corners, corner):
    measured, predicted = corners
    assert abs(predicted[corner].dc_gain_db - measured[corner]["dc_gain_db"]) <= 1


@pytest.mark.parametrize("corner", CORNERS)
def test_gbw_within_ten_percent(corners, corner):
    measured, predicted = corners
    assert predicted[corner].gbw_mhz == pytest.approx(measured[corner]["gbw_mhz"], rel=0.10)


@pytest.mark.parametrize("corner", CORNERS)
def test_step_gain_within_three_db(corners, corner):
    """The model reads it 0.4 to 2.6 dB high, most at ss_hot_rlow, where the step's top nears the tail's headroom."""
    measured, predicted = corners
    assert abs(predicted[corner].step_gain_db - measured[corner]["step_gain_db"]) <= 3


@pytest.mark.parametrize("corner", CORNERS)
def test_phase_margin_within_two_degrees(corners, corner):
    measured, predicted = corners
    assert abs(predicted[corner].phase_margin_deg - measured[corner]["pm_deg"]) <= 2


# At ss_hot the rising edge's 80 percent level falls where the output stalls after its jump through
# Rz, so 3 percent less Cc reads 45 percent more slew there (doc/prediction_model.md). The resized
# OTA misses at ss_hot_rlow on the rising edge too.
SLEW_MISSES = {("ss_hot", "rise"), ("ss_hot_rlow", "rise")}
SLEW_CASES = [
    pytest.param(corner, edge, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the model reads the rising slew 19 to 27 percent above the tran bench on the "
        "schematic there; signoff/pending holds naspole:predict:slew_ss_hot")) if (corner, edge) in SLEW_MISSES else (corner, edge)
    for corner in CORNERS for edge in ("rise", "fall")
]


@pytest.mark.parametrize("corner, edge", SLEW_CASES)
def test_slew_within_fifteen_percent(corners, corner, edge):
    measured, predicted = corners
    assert getattr(predicted[corner], f"slew_{edge}_vus") == pytest.approx(measured[corner][f"slew_{edge}_vus"],
                                                                            rel=0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_the_rising_slew_takes_the_slower_of_tail_and_second_stage(tt, order):
    op, _ = tt
    m = op.states
    compensation = op.cc + m["M6"].cgd_total
    tail_node = m["M5"].cgd_total + m["M5"].cdrain + m["M1"].cdrain + m["M2"].cdrain
    load = predict.LOAD_F + m["M6"].cdrain + m["M7"].cgd_total + m["M7"].cdrain + m["M1"].cgg
    levels = len(predict.SLEW_LEVELS)
    # The tail limits with a strong M7, and M7 with a weak one.
    cases = [((30e-6, 1e-3), 30e-6 / (compensation + tail_node)), ((30e-6, 60e-6), 30e-6 / load)][::order]
    for currents, rate in cases:
        rise, fall = predict.slew(op, [currents] * levels)
        assert rise == pytest.approx(rate * 1e-6) and fall == pytest.approx(op.tail / compensation * 1e-6)


def test_the_rising_slew_integrates_the_inverse_rate(tt):
    op, _ = tt
    low = predict.slew(op, [(20e-6, 1e-3)] * len(predict.SLEW_LEVELS))[0]
    high = predict.slew(op, [(40e-6, 1e-3)] * len(predict.SLEW_LEVELS))[0]
    # Half the levels at each current and one trapezoid between them, in closed form.
    half = len(predict.SLEW_LEVELS) // 2
    mixed = predict.slew(op, [(20e-6, 1e-3)] * half + [(40e-6, 1e-3)] * (len(predict.SLEW_LEVELS) - half))[0]
    steps = len(predict.SLEW_LEVELS) - 1
    inverse = ((half - 1) / low + 0.5 * (1 / low + 1 / high) + (steps - half) / high) / steps
    assert high == pytest.approx(2 * low) and mixed == pytest.approx(1 / inverse)


def test_a_slewing_tail_without_headroom_fails(tt):
    op, _ = tt
    devices = predict.read_record(RECORD)
    with pytest.raises(predict.HeadroomError, match="output at 1.19 V the slewing tail node would sit above"):
        predict.slewing_tail(devices, predict.Tables(TABLES, TT), op, 1.19)


def test_a_follower_that_never_settles_fails(tt):
    op, _ = tt
    tables = predict.Tables(TABLES, TT)
    network = predict.Network.build(op, tables, predict.read_record(RECORD))
    # Every conductance turned round puts every pole in the right half plane.
    growing = predict.Network(-network.full_G, network.full_C, network.states)
    with pytest.raises(predict.UnstableError, match="closed loop has a pole at \\+"):
        predict.settling(growing, 20.0)


def test_a_step_response_that_overflows_fails(tt, monkeypatch):
    op, _ = tt
    tables = predict.Tables(TABLES, TT)
    network = predict.Network.build(op, tables, predict.read_record(RECORD))
    assert predict.settling(network, 20.0) > 0
    monkeypatch.setattr(predict.np, "expm1", lambda values: np.full_like(values, np.inf))
    with pytest.raises(predict.PredictError, match="step response overflows"):
        predict.settling(network, 20.0)


def test_offset_sigma_within_fifteen_percent_of_signoff(tt):
    """The model aims at the expected sigma, so it is held to a draw of 300 samples, which spreads by 4 percent."""
    signoff = tomllib.loads(SIGNOFF.read_text())
    # The figure belongs to one sizing, so a new record needs a new signoff figure.
    assert hashlib.sha256(RECORD.read_bytes()).hexdigest() == signoff["sizing_sha256"]
    assert signoff["samples"] == 300
    assert tt[1].offset_sigma_mv == pytest.approx(signoff["sigma_mv"]["27"], rel=0.15)


@pytest.fixture(scope="module")
def benches():
    """The psrr, cmrr and tran benches' figures at tt on the schematic netlist, for this sizing record."""
    found = tomllib.loads(BENCH_FIGURES.read_text())
    # The figures belong to one sizing, so a new record needs a new signoff run.
    assert hashlib.sha256(RECORD.read_bytes()).hexdigest() == found["sizing_sha256"]
    assert (found["corner"], found["netlist"]) == ("tt", "schematic")
    return found


def test_psrr_within_three_db_of_the_bench(tt, benches):
    assert abs(tt[1].psrr_db - benches["psrr"]["psrr_1mhz_db"]) <= 3


@pytest.mark.xfail(strict=True, reason="listed miss: the model reads 95.61 dB against the bench's 86.89 dB at tt; "
                   "signoff/pending holds naspole:predict:psrr_dc")
def test_dc_supply_rejection_within_three_db_of_the_bench(tt, benches):
    """The psrr bench reads its DC figure at 10 Hz."""
    op, _ = tt
    tables = predict.Tables(TABLES, TT)
    network = predict.Network.build(op, tables, predict.read_record(RECORD))
    assert abs(network.psrr(10.0) - benches["psrr"]["psrr_dc_db"]) <= 3


def test_cmrr_within_three_db_of_the_bench(tt, benches):
    assert abs(tt[1].cmrr_db - benches["cmrr"]["cmrr_db"]) <= 3


def test_cmrr_gains_against_the_bench(tt, benches):
    """The differential gain within 1 dB like the loop's, and the common-mode gain within 3 dB."""
    op, _ = tt
    tables = predict.Tables(TABLES, TT)
    differential, common = predict.Network.build(op, tables, predict.read_record(RECORD)).cmrr(predict.CMRR_HZ)
    assert abs(differential - benches["cmrr"]["adm_db"]) <= 1
    assert abs(common - benches["cmrr"]["acm_db"]) <= 3


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settling_within_25_percent_of_the_bench(tt, benches, edge):
    predicted = getattr(tt[1], f"settle_{edge}_ns")
    assert predicted == pytest.approx(benches["tran"][f"settle_{edge}_ns"], rel=0.25)


def test_every_grid_point_predicts(capsys):
    assert main(["predict", "--sizes", str(RECORD), "--tables", str(TABLES)]) == 0
    text = capsys.readouterr().out
    assert text.count("\n") > len(predict.grid())
    for name in predict.WORST:
        assert re.search(rf"^  {name} .* at \w+ -?\d+ \w+(/\w+)?( [0-9.]+V)?$", text, re.M)


def make(value: float) -> Figures:
    return Figures(*(value,) * 5, None, *(value,) * 12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_both_orders(order):
    low, high = Point("ss", -40, "wcs"), Point("ff", 125, "bcs")
    results = dict([(low, make(1.0)), (high, make(2.0))][::order])
    found = predict.worst(results)
    assert found["dc_gain_db"] == low and found["gbw_mhz"] == low
    assert found["supply_current_ua"] == high and found["offset_sigma_mv"] == high
    # The rejections are worst where least, the settling where longest.
    assert found["psrr_db"] == low and found["cmrr_db"] == low
    assert found["settle_rise_ns"] == high and found["settle_fall_ns"] == high
    assert found["step_gain_db"] == low


def test_worst_refuses_a_missing_number():
    with pytest.raises(PredictError, match="not a number"):
        predict.worst({TT: make(math.nan)})
    with pytest.raises(PredictError, match="no grid point"):
        predict.worst({})


@pytest.mark.parametrize("spread, poles_left, zeros_left", [(0.049, 3, 1), (0.051, 4, 2)])
def test_doublets_within_five_percent_drop_out(spread, poles_left, zeros_left):
    poles = np.array([-1e5, -1e7, complex(-4e8, 4e8), complex(-4e8, -4e8)])
    zeros = np.array([-1e7 * (1 + spread), -2e8])
    left = predict.without_doublets(poles, zeros)
    assert (len(left[0]), len(left[1])) == (poles_left, zeros_left)


@pytest.mark.parametrize("spread, zeros_left", [(0.049, 2), (0.051, 3)])
def test_a_real_pole_takes_one_member_of_a_nearly_real_zero_pair(spread, zeros_left):
    pair = [complex(-1e7 * (1 + spread), 1e4), complex(-1e7 * (1 + spread), -1e4)]
    poles, zeros = predict.without_doublets(np.array([-1e5, -1e7]), np.array(pair + [-2e8]))
    assert len(zeros) == zeros_left and len(poles) == zeros_left - 1
    if zeros_left == 2:
        assert predict.lowest_zero(zeros) == pytest.approx(-abs(pair[0]) / (2 * math.pi))


def test_second_pole_of_a_pair_and_of_a_real_pole():
    pair = predict.second_pole([-1e5, complex(-3, 4) * 1e8, complex(-3, -4) * 1e8])
    assert pair[0] == pytest.approx(5e8 / (2 * math.pi)) and pair[1] == pytest.approx(0.6)
    assert predict.second_pole([-2e8, -1e5, -9e8]) == (pytest.approx(2e8 / (2 * math.pi)), None)


def test_root_finds_a_root_and_refuses_no_sign_change():
    assert root(lambda x: x**3 - 2, 0, 2, 1e-12) == pytest.approx(2 ** (1 / 3))
    with pytest.raises(PredictError, match="no sign change"):
        root(lambda x: x * x + 1, -1, 1, 1e-9)


def bad_record(tmp_path, change):
    text = RECORD.read_text()
    changed = change(text)
    assert changed != text, "the change no longer finds its text in the record"
    path = tmp_path / "record.toml"
    path.write_text(changed)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"\[M6\][^\[]*", "", text), "lacks M6"),
    (lambda text: text.replace("[M6]", "[M6", 1), "not valid TOML"),
    (lambda text: text.replace('[M5]\nmodel = "sg13_lv_pmos"', '[M5]\nmodel = "sg13_lv_nmos"', 1),
     "M5 is a sg13_lv_nmos"),
    (lambda text: text.replace("w = 54.0\nl = 1.0", "w = 54.0\nl = 9.0", 1), "L = 9 um lies outside"),
    (lambda text: text.replace("w = 54.0\nl = 1.0\nng = 12", "w = 54.0\nl = 1.0\nng = 18", 1),
     "no table of sg13_lv_nmos with 3 um fingers"),
    (lambda text: text.replace("w = 0.5\nl = 47.215", "w = 0.7\nl = 47.215", 1), "rppd width 0.7 um"),
])
def test_bad_record(tmp_path, capsys, change, message):
    path = bad_record(tmp_path, change)
    with pytest.raises(PredictError, match=message):
        predict.predict(path, TABLES, [TT])
    assert main(["predict", "--sizes", str(path), "--tables", str(TABLES)]) == 1
    assert message.split()[0] in capsys.readouterr().err


CB = '\n[Cb]\nmodel = "cap_cmim"\nw = {w}\nl = 20.0\n'


def test_a_record_without_cb_predicts_without_it():
    devices = predict.read_record(RECORD)
    assert "Cb" not in devices
    assert predict.bypass(devices, predict.Tables(TABLES, TT)) is None


def test_a_record_with_cb_puts_it_on_the_bias_line(tmp_path):
    path = bad_record(tmp_path, lambda text: text + CB.format(w=20.0))
    devices = predict.read_record(path)
    assert devices["Cb"] == predict.Device("Cb", "cap_cmim", 20.0, 20.0)
    tables = predict.Tables(TABLES, TT)
    network = predict.Network.build(predict.operating_point(devices, tables), tables, devices)
    plain = predict.read_record(RECORD)
    bare = predict.Network.build(predict.operating_point(plain, tables), tables, plain)
    # The cmim of 20 by 20 um, about 0.6 pF, joins pbias to vdd, and nothing else moves.
    cb = predict.passives.capacitance(tables.passives, "typ", 27, 20.0, 20.0)
    assert 0.4e-12 < cb < 0.8e-12
    pbias, vdd = predict.miller.NODES.index("pbias"), predict.miller.NODES.index("vdd")
    added = network.full_C - bare.full_C
    assert added[pbias, pbias] == pytest.approx(cb) and added[pbias, vdd] == pytest.approx(-cb)
    added[[pbias, pbias, vdd, vdd], [pbias, vdd, pbias, vdd]] = 0
    assert not added.any() and np.array_equal(network.full_G, bare.full_G)
    assert network.psrr(1e6) != bare.psrr(1e6)
    predict.predict(path, TABLES, [TT])


@pytest.mark.parametrize("cb, message", [
    ('\n[Cb]\nmodel = "rppd"\nw = 0.5\nl = 10.0\nb = 0\n', "Cb is a rppd, the model needs a cap_cmim"),
    ('\n[Cb]\nmodel = "cap_cmim"\nw = 20.0\n', "device Cb lacks key 'l'"),
    ('\n[Cb]\nmodel = "cap_cmim"\nw = "big"\nl = 20.0\n', "device Cb key 'w' is not a number"),
    (CB.format(w=200.0), "Cb at tt 27 typ: .*200"),
])
def test_a_garbled_cb_fails(tmp_path, cb, message):
    path = bad_record(tmp_path, lambda text: text + cb)
    with pytest.raises(PredictError, match=message):
        predict.predict(path, TABLES, [TT])


def test_missing_tables_say_how_to_build_them(tmp_path, capsys):
    assert main(["predict", "--sizes", str(RECORD), "--tables", str(tmp_path)]) == 1
    assert "run `naspole tables`" in capsys.readouterr().err
    shutil.copy(TABLES / "passives.npz", tmp_path)
    with pytest.raises(PredictError, match="run `naspole tables --sizes`"):
        predict.predict(RECORD, tmp_path, [TT])


def test_tables_hold_what_the_record_needs():
    needs = predict.sweep_needs(predict.read_record(RECORD))
    assert needs.widths == {predict.NMOS: (1.0, 4.5), predict.PMOS: (4.0, 8.75)}
    assert needs.lengths == (0.5, 1.0, 2.5, 4.2) and needs.resistor_widths == (0.5,)


def test_zero_and_second_pole_against_the_notes_by_hand(tt):
    op, figures = tt
    m = op.states
    gm6 = m["M6"].gm
    # The zero of Cc and Rz, 1/(Cc (1/Gm2 - Rz)), from "Two-stage operational amplifier: frequency response".
    zero = 1 / (op.cc * (1 / gm6 - op.rz)) / (2 * math.pi)
    assert figures.zero_mhz * 1e6 == pytest.approx(zero, rel=0.05)
    # The notes' second pole Gm2 Cc / (C1 C2 + Cc (C1 + C2)) with n1's and out's own capacitances. It
    # leaves out Rz, which parts the second and third poles into a pair, so we only hold it within 2 times.
    c1 = m["M2"].cgd_total + m["M2"].cdrain + m["M4"].cdrain + m["M6"].cgg
    c2 = predict.LOAD_F + m["M6"].cdrain + m["M7"].cgd_total + m["M7"].cdrain + m["M1"].cgg
    p2 = gm6 * op.cc / (c1 * c2 + op.cc * (c1 + c2)) / (2 * math.pi)
    assert 0.5 * p2 < figures.p2_mhz * 1e6 < 2 * p2


@pytest.mark.parametrize("figure", ["cdg", "cfr"])
def test_tables_without_the_new_figures_are_refused(tmp_path, figure):
    for path in TABLES.glob("*_mos_tt_27_w*.npz"):
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files if name != figure}
        np.savez(tmp_path / path.name, **arrays)
    shutil.copy(TABLES / "passives.npz", tmp_path)
    with pytest.raises(PredictError, match=f"lacks {figure}, run `naspole tables` again"):
        predict.predict(RECORD, tmp_path, [TT])


def test_tables_refuse_a_bad_record_before_sweeping(tmp_path, capsys):
    assert main(["tables", "--sizes", str(tmp_path / "missing.toml"), "--out", str(tmp_path / "tables")]) == 1
    assert "sizes file not found" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()
