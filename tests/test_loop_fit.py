"""The fit of the loop bench's response: p2, its damping and the zero of known rational loop gains."""
import math

import numpy as np
import pytest

from naspole import loop_fit
from naspole.loop_fit import FitError
from naspole.poles import drop_pairs

FREQUENCIES = np.logspace(0, 10, 1001)
MHZ = 2 * math.pi * 1e6


def loop_gain(pair=None, real=None, zero=-32.0, doublet=None):
    """700 (1 - s/z) over a dominant pole at 40 kHz, a pair or a real second pole, and a pole at 2 GHz."""
    s = 2j * math.pi * FREQUENCIES
    gain = 700 * (1 - s / (zero * MHZ)) / ((1 + s / (0.04 * MHZ)) * (1 + s / (2000 * MHZ)))
    if pair is not None:
        natural, damping = pair
        w = natural * MHZ
        gain /= 1 + 2 * damping * s / w + (s / w) ** 2
    if real is not None:
        gain /= (1 + s / (real[0] * MHZ)) * (1 + s / (real[1] * MHZ))
    if doublet is not None:
        pole, zero_of_pair = doublet
        gain *= (1 + s / (zero_of_pair * MHZ)) / (1 + s / (pole * MHZ))
    return gain


def write(path, frequencies, gain, header="frequency       re(t)           im(t)"):
    rows = "\n".join(f" {f:.8e}  {g.real:.8e} {g.imag:.8e}" for f, g in zip(frequencies, gain))
    path.write_text(f" {header}\n{rows}\n")
    return path


def test_a_pair_is_named_by_its_natural_frequency_and_damping():
    found, notes = loop_fit.figures(FREQUENCIES, loop_gain(pair=(75, 0.58)))
    assert notes == []
    assert found["p2_pair"] == 1
    assert found["p2_mhz"] == pytest.approx(75, rel=1e-3)
    assert found["p2_damping"] == pytest.approx(0.58, rel=1e-3)
    assert found["zero_mhz"] == pytest.approx(-32, rel=1e-3)
    assert found["fit_error"] <= loop_fit.TOLERANCE


@pytest.mark.parametrize("real", [(60, 300), (300, 60)])
def test_the_lower_of_two_real_poles_is_p2_in_either_order(real):
    found, _ = loop_fit.figures(FREQUENCIES, loop_gain(real=real))
    assert found["p2_pair"] == 0 and "p2_damping" not in found
    assert found["p2_mhz"] == pytest.approx(60, rel=1e-3)


@pytest.mark.parametrize("spread, p2_mhz", [(0.049, 75), (0.051, 3)])
def test_a_doublet_within_five_percent_drops_out(spread, p2_mhz):
    found, _ = loop_fit.figures(FREQUENCIES, loop_gain(pair=(75, 0.58), doublet=(3, 3 * (1 + spread))))
    assert found["p2_mhz"] == pytest.approx(p2_mhz, rel=1e-2)


def test_the_zero_keeps_its_sign_and_leads_by_its_angle_at_the_crossing():
    found, _ = loop_fit.figures(FREQUENCIES, loop_gain(pair=(75, 0.58), zero=40))
    assert found["zero_mhz"] == pytest.approx(40, rel=1e-3)
    unity = loop_fit.unity_crossing(FREQUENCIES, loop_gain(pair=(75, 0.58), zero=40))
    assert found["zero_lead_deg"] == pytest.approx(-math.degrees(math.atan(unity / 40e6)), rel=1e-6)
    assert found["zero_lead_deg"] < 0


def test_the_crossing_agrees_with_a_finer_sweep():
    fine = np.logspace(7, 8, 100001)
    s = 2j * math.pi * fine
    gain = 700 * (1 + s / (32 * MHZ)) / ((1 + s / (0.04 * MHZ)) * (1 + s / (2000 * MHZ)))
    gain /= 1 + 2 * 0.58 * s / (75 * MHZ) + (s / (75 * MHZ)) ** 2
    exact = fine[np.flatnonzero(np.abs(gain) < 1)[0]]
    assert loop_fit.unity_crossing(FREQUENCIES, loop_gain(pair=(75, 0.58))) == pytest.approx(exact, rel=1e-3)


def test_a_response_that_no_order_fits_gives_neither_figure():
    noisy = loop_gain(pair=(75, 0.58)) * (1 + 0.01 * np.random.default_rng(1).standard_normal(FREQUENCIES.size))
    with pytest.raises(FitError, match="no fit up to order"):
        loop_fit.least_fit(FREQUENCIES, noisy)
    found, notes = loop_fit.figures(FREQUENCIES, noisy)
    assert found == {} and notes[0].startswith("no p2 and no zero: no fit up to order")


@pytest.mark.parametrize("more, p2_kept, zero_kept", [
    ((75.0 * 1.009, 0.58, -32.0 * 1.009), True, True),
    ((75.0 * 1.011, 0.58, -32.0), False, True),
    ((75.0 / 1.011, 0.58, -32.0), False, True),
    ((75.0, None, -32.0), False, True),
    ((75.0, 0.58, -32.0 * 1.011), True, False),
    ((75.0, 0.58, -32.0 / 1.011), True, False),
])
def test_a_figure_that_one_order_more_names_otherwise_is_left_out(monkeypatch, more, p2_kept, zero_kept):
    least = (75.0, 0.58, -32.0)
    named = {}

    def fake(fit, band, order):
        named[order] = True
        values = least if len(named) == 1 else more
        return values[0] * 1e6, values[1], values[2] * 1e6

    monkeypatch.setattr(loop_fit, "named", fake)
    found, notes = loop_fit.figures(FREQUENCIES, loop_gain(pair=(75, 0.58)))
    assert ("p2_mhz" in found) == p2_kept and ("p2_pair" in found) == p2_kept
    assert ("zero_mhz" in found) == zero_kept and ("zero_lead_deg" in found) == zero_kept
    assert len(notes) == (not p2_kept) + (not zero_kept)


@pytest.mark.parametrize("distance, left", [(0.9e-3, 1), (1.1e-3, 2)])
def test_a_pole_and_zero_that_cancel_drop_out(distance, left):
    for pole in (complex(-2, 0), complex(-2, 5)):
        zero = pole * (1 + distance)
        poles, zeros = drop_pairs([complex(-1e-3, 0), pole], [zero, complex(-40, 0)], loop_fit.CANCELLED)
        assert len(poles) == left and len(zeros) == left


def test_a_gain_that_never_crosses_unity_fails():
    with pytest.raises(FitError, match="never falls through unity"):
        loop_fit.unity_crossing(FREQUENCIES, np.full(FREQUENCIES.size, 10 + 0j))


def test_the_bench_file_is_read_and_the_figures_printed(tmp_path, capsys):
    write(tmp_path / "loop_gain.txt", FREQUENCIES, loop_gain(pair=(75, 0.58)))
    assert loop_fit.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "natural frequency of the complex pair" in printed
    assert "p2_mhz = 75" in printed and "p2_pair = 1" in printed


def test_the_notes_are_printed_as_comments():
    printed = loop_fit.lines({"fit_order": 8, "p2_mhz": 60.0, "p2_pair": 0}, ["no zero: the fits differ"])
    assert printed[:2] == ["* no zero: the fits differ", "* p2 is the real second pole"]
    assert printed[2:] == ["fit_order = 8", "p2_mhz = 60", "p2_pair = 0"]


@pytest.mark.parametrize("change, message", [
    (None, "is missing"),
    ("header", "does not start with the columns"),
    ("word", "is not three numbers"),
    ("short", "is not three numbers"),
    ("nan", "is not three numbers"),
    ("few", "too few to fit"),
    ("order", "do not rise"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, capsys, change, message):
    path = tmp_path / "loop_gain.txt"
    if change is not None:
        write(path, FREQUENCIES, loop_gain(pair=(75, 0.58)))
        lines = path.read_text().splitlines()
        if change == "header":
            lines[0] = " frequency re(v) im(v)"
        elif change == "word":
            lines[5] = lines[5].replace("e", "x", 1)
        elif change == "short":
            lines[5] = " ".join(lines[5].split()[:2])
        elif change == "nan":
            lines[5] = " 1.0 nan 0.0"
        elif change == "few":
            lines = lines[:10]
        elif change == "order":
            lines[3], lines[4] = lines[4], lines[3]
        path.write_text("\n".join(lines) + "\n")
    assert loop_fit.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
