"""The Verilog-A model's parameters: the loop fit, the cards, the committed model and its refusals."""
import cmath
import hashlib
import math
import tomllib
from pathlib import Path

import pytest

from naspole.behaviour import (BehaviourError, WindowError, card, collect, first_pole, gain, loop_shape,
                               read_figures, render)
from naspole.report import Corner, read_configuration

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "sizing" / "miller_ota.toml"
FIGURES = ROOT / "veriloga" / "miller_ota.figures.toml"
TT = Corner("tt", "tt", 27.0, "typ", "typ", 1.2)


def record():
    return tomllib.loads(RECORD.read_text())


def committed():
    return read_figures(FIGURES)


def test_the_committed_model_and_cards_are_what_the_generator_writes():
    header, table = committed()
    assert header["sizing_sha256"] == hashlib.sha256(RECORD.read_bytes()).hexdigest(), \
        "the model's figures come from another sizing record: run veriloga/generate.py on a CI run of this one"
    corners = read_configuration(ROOT / "signoff" / "miller_ota.toml", ROOT).corners
    model, cards, _ = render(header, table, record(), corners)
    assert (ROOT / "veriloga" / "miller_ota.va").read_text() == model
    assert (ROOT / "veriloga" / "miller_ota.models.spice").read_text() == cards


@pytest.mark.parametrize(("pm_deg", "zero_hz"), [(66.5, -60e6), (74.0, -50e6), (60.0, 200e6)])
def test_the_fitted_loop_crosses_unity_at_the_gbw_with_the_margin(pm_deg, zero_hz):
    p1, p2 = loop_shape(55.7, 93e6, pm_deg, 0.8, zero_hz)
    loop = gain(93e6, 55.7, p1, p2, 0.8, zero_hz)
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(loop)) == pytest.approx(pm_deg, abs=1e-4)
    assert abs(gain(1.0, 55.7, p1, p2, 0.8, zero_hz)) == pytest.approx(10 ** (55.7 / 20), rel=1e-6)


def test_the_first_pole_by_hand():
    # Without the pair and the zero, A0 p1 / sqrt(1 + (f/p1)^2) = 1 at f.
    p1 = first_pole(60, 100e6, 1e15, 0.8, -1e15)
    assert p1 == pytest.approx(100e6 / math.sqrt(1e6 - 1), rel=1e-6)


def test_a_margin_that_no_pair_gives_fails():
    with pytest.raises(BehaviourError, match="no second pole"):
        loop_shape(55.7, 93e6, 170, 0.8, -60e6)


def test_a_gain_below_unity_at_the_gbw_fails():
    with pytest.raises(BehaviourError, match="no dominant pole"):
        first_pole(-10, 93e6, 1e12, 0.8, -1e12)


def test_the_tail_current_over_cc_is_the_falling_slew_at_tt():
    # The hand check of the slew's currents: 6 of the 26 source units over Cc of 1.08 pF.
    found = card(TT, committed()[1]["tt"], record())
    assert found.fall_current == pytest.approx(committed()[1]["tt"]["idd_ua"] * 1e-6 * 6 / 26)
    hand = found.fall_current / found.cc / 1e6
    assert hand == pytest.approx(committed()[1]["tt"]["slew_fall_vus"], rel=0.15)


def test_the_noise_splits_into_white_and_flicker():
    values = dict(committed()[1]["tt"], vn_1mhz_nv=10.0, vn_10khz_nv=math.sqrt(200.0))
    found = card(TT, values, record())
    # 100 + f^2 = 200 at 10 kHz and w^2 + f^2/100 = 100 at 1 MHz.
    flicker = 100 / 0.99
    assert found.noise_flicker == pytest.approx(math.sqrt(flicker) * 1e-9)
    assert found.noise_white == pytest.approx(math.sqrt(100 - flicker / 100) * 1e-9)


@pytest.mark.parametrize(("change", "error", "message"), [
    ({"linear_high_v": None}, WindowError, "window"),
    ({"linear_low_v": None}, WindowError, "window"),
    ({"vn_10khz_nv": 10.0, "vn_1mhz_nv": 12.0}, BehaviourError, "white and flicker"),
])
def test_a_corner_without_its_figures_gets_no_card(change, error, message):
    values = dict(committed()[1]["tt"], **change)
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(error, match=message):
        card(TT, values, record())


@pytest.mark.parametrize(("section", "key", "message"), [
    ("choices", "compensation_pf", "compensation_pf"),
    ("M5", "units", "no count of units"),
    ("predictions", "tt 27 typ", "predicts no second pole"),
])
def test_a_record_without_what_the_card_needs_fails(section, key, message):
    found = record()
    del found[section][key]
    with pytest.raises(BehaviourError, match=message):
        card(TT, committed()[1]["tt"], found)


def test_render_needs_a_card_at_tt():
    header, table = committed()
    corners = read_configuration(ROOT / "signoff" / "miller_ota.toml", ROOT).corners
    table = dict(table, tt={name: value for name, value in table["tt"].items() if name != "linear_high_v"})
    with pytest.raises(BehaviourError, match="no card at tt"):
        render(header, table, record(), corners)


@pytest.mark.parametrize(("text", "message"), [
    ('run = "x"\n', "no corner"),
    ('run = "x"\n[tt]\nidd_ua = 1.0\n', "gives no"),
    ("run = \n", "not TOML"),
])
def test_a_garbled_figures_file_fails(tmp_path, text, message):
    path = tmp_path / "figures.toml"
    path.write_text(text)
    with pytest.raises(BehaviourError, match=message):
        read_figures(path)


def test_a_figure_that_is_no_number_fails(tmp_path):
    path = tmp_path / "figures.toml"
    path.write_text(FIGURES.read_text().replace("idd_ua = ", 'idd_ua = "', 1).replace("\nvos_mv", '"\nvos_mv', 1))
    with pytest.raises(BehaviourError, match="not a number"):
        read_figures(path)


def run_folder(tmp_path, logs):
    for bench, text in logs.items():
        log = tmp_path / "spec" / bench / "tt" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return tmp_path


LOGS = {
    "op": "idd_ua = 2.1e+02\n",
    "offset": "vos_mv = 1.1e-01\n",
    "loop": "dc_gain_db = 55.7\ngbw_mhz = 92.9\npm_deg = 66.5\n",
    "tran": "slew_rise_vus = 35.3\nslew_fall_vus = 45.3\nlinear_low_v        =  1.4e-01\n",
    "noise": "vn_1mhz_nv = 13.2\nvn_10khz_nv = 72.8\n",
}


def test_a_run_is_collected_without_an_end_of_the_window(tmp_path):
    table = collect(run_folder(tmp_path, LOGS), ["tt"])
    assert table["tt"]["linear_low_v"] == 0.14
    assert "linear_high_v" not in table["tt"]


@pytest.mark.parametrize(("bench", "text", "message"), [
    ("op", "", "no single idd_ua"),
    ("op", "idd_ua = 1.0\nidd_ua = 2.0\n", "no single idd_ua"),
    ("op", "idd_ua = lots\n", "unreadable"),
    ("noise", None, "missing"),
])
def test_a_run_without_a_figure_or_log_fails(tmp_path, bench, text, message):
    logs = dict(LOGS, **{bench: text})
    logs = {name: value for name, value in logs.items() if value is not None}
    with pytest.raises(BehaviourError, match=message):
        collect(run_folder(tmp_path, logs), ["tt"])
