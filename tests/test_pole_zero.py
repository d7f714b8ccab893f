"""The pole-zero analysis by injection on a small network solved in closed form, and its refusals."""
import math

import numpy as np
import pytest

from naspole import pole_zero
from naspole.ngspice import BenchError

NAMES = ["inn", "mid", "out"]
G1 = G2 = 1e-5
GM1, GM2 = 2e-4, 1e-3
C1, C2, CC = 0.2e-12, 2e-12, 1e-12


def admittance(s: complex) -> np.ndarray:
    """A Miller two-stage: gm1 from inn into mid, gm2 from mid into out, and Cc across the second stage."""
    return np.array([
        [1e-3, 0, 0],
        [GM1, G1 + s * (C1 + CC), -s * CC],
        [0, GM2 - s * CC, G2 + s * (C2 + CC)],
    ])


def write_injections(folder):
    for f, frequency in enumerate(pole_zero.FREQUENCIES):
        impedance = np.linalg.inv(admittance(2j * math.pi * frequency))
        for k in range(len(NAMES)):
            values = [frequency] + [part for voltage in impedance[:, k] for part in (voltage.real, voltage.imag)]
            (folder / f"inject_{f}_{k}.txt").write_text(" ".join(f"{value:.12e}" for value in values) + "\n")


def closed_form():
    """The roots of the denominator and the right-half-plane zero gm2/Cc, in MHz."""
    a = C1 * C2 + CC * (C1 + C2)
    b = G1 * (C2 + CC) + G2 * (C1 + CC) + GM2 * CC
    c = G1 * G2
    second = (b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return second / (2e6 * math.pi), GM2 / CC / (2e6 * math.pi)


def test_the_injections_give_the_closed_form_poles_and_zero(tmp_path):
    write_injections(tmp_path)
    p2, zero = closed_form()
    for f in range(len(pole_zero.FREQUENCIES)):
        G, C = pole_zero.matrices(tmp_path, NAMES, f)
        found = pole_zero.figures(G, C, NAMES)
        assert found["p2_mhz"] == pytest.approx(p2, rel=1e-6)
        assert math.isnan(found["p2_damping"])
        assert found["zero_mhz"] == pytest.approx(zero, rel=1e-6) and found["zero_mhz"] > 0


def test_frequencies_that_disagree_fail(tmp_path):
    near = {"p2_mhz": 100.0, "zero_mhz": -30.0}
    assert pole_zero.agreed([near, {"p2_mhz": 100.9, "zero_mhz": -30.2}]) == near
    with pytest.raises(BenchError, match="p2_mhz is 100"):
        pole_zero.agreed([near, {"p2_mhz": 101.1, "zero_mhz": -30.0}])
    with pytest.raises(BenchError, match="zero_mhz is -30"):
        pole_zero.agreed([near, {"p2_mhz": 100.0, "zero_mhz": -29.6}])


@pytest.mark.parametrize("change, message", [
    ("missing", "is missing"),
    ("short", "does not hold one frequency"),
    ("nan", "does not hold one frequency"),
])
def test_a_missing_or_garbled_injection_fails(tmp_path, change, message):
    write_injections(tmp_path)
    path = tmp_path / "inject_0_1.txt"
    if change == "missing":
        path.unlink()
    elif change == "short":
        path.write_text(" ".join(path.read_text().split()[:-2]) + "\n")
    else:
        path.write_text(path.read_text().replace(path.read_text().split()[3], "nan", 1))
    with pytest.raises(BenchError, match=message):
        pole_zero.matrices(tmp_path, NAMES, 0)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        pole_zero.analyse(tmp_path / "none.spice", 0.3, tmp_path / "run")
