"""The psrr bench's measure on stand-in cells, and its figure at tt against a transient."""
import math
from pathlib import Path

import pytest

from naspole.ngspice import BenchError, figure, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/benches/psrr.spice"
NETLIST = ROOT / "build/netlist/miller_ota.spice"
TRANSIENT = ROOT / "tests/cases/psrr_tran.spice"


def flat(gain):
    """out is inp plus gain times the supply, at every frequency."""
    return f"Esupply ripple vss vdd vss {gain:.10g}\nEout out ripple inp vss 1\n"


# The supply's share of out passes a pole at 1 MHz (1k and 159.15 pF), buffered from the load.
POLE = (
    "Esupply ripple vss vdd vss 0.01\n"
    "Rpole ripple slow 1k\n"
    "Cpole slow vss 159.15494309p\n"
    "Ebuffer lagged vss slow vss 1\n"
    "Eout out lagged inp vss 1\n"
)
# The supply's share of out is k(1 + s/(2 pi 1 MHz)), as the current of 159.15 nF is added through 1 ohm.
ZERO = (
    "Esupply ripple vss vdd vss 0.01\n"
    "Clead ripple sense 159.15494309n\n"
    "Vsense sense vss 0\n"
    "Hlead lead ripple Vsense 1\n"
    "Eout out lead inp vss 1\n"
)


def stand_in(body, folder):
    folder.mkdir()
    cell = folder / "stand_in.spice"
    cell.write_text(".subckt miller_ota vdd vss inp inn out\n" + body + ".ends\n")
    output = run(BENCH, cell, folder / "run")
    return figure(output, "psrr_1mhz_db"), figure(output, "psrr_dc_db")


@pytest.mark.parametrize("expected_db", [40.0, 20 * math.log10(50), 29.9, 30.1])
def test_flat_supply_gain(expected_db, tmp_path):
    at_1mhz, at_dc = stand_in(flat(10 ** (-expected_db / 20)), tmp_path / "cell")
    assert at_1mhz == pytest.approx(expected_db, abs=1e-3)
    assert at_dc == pytest.approx(expected_db, abs=1e-3)


def test_more_supply_gain_reads_less(tmp_path):
    quiet, _ = stand_in(flat(0.01), tmp_path / "quiet")
    loud, _ = stand_in(flat(0.02), tmp_path / "loud")
    assert loud < quiet


@pytest.mark.parametrize("body, expected_db", [(POLE, 40 + 10 * math.log10(2)), (ZERO, 40 - 10 * math.log10(2))])
def test_reads_at_1mhz(body, expected_db, tmp_path):
    at_1mhz, at_dc = stand_in(body, tmp_path / "cell")
    assert at_1mhz == pytest.approx(expected_db, abs=1e-3)
    assert at_dc == pytest.approx(40.0, abs=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        run(BENCH, tmp_path / "absent.spice", tmp_path / "run")


@pytest.mark.parametrize("body", [
    "Eout out vss inp vss 1\n",
    "Vout out vss 0.3\n",
    "Eout out vss inp\n",
], ids=["out_follows_inp_only", "out_held", "garbled"])
def test_no_figure_without_a_measure(body, tmp_path):
    with pytest.raises(BenchError):
        stand_in(body, tmp_path / "cell")


def test_bench_agrees_with_a_transient(tmp_path):
    bench = figure(run(BENCH, NETLIST, tmp_path / "ac"), "psrr_1mhz_db")
    transient = figure(run(TRANSIENT, NETLIST, tmp_path / "tran"), "psrr_tran_db")
    assert bench == pytest.approx(transient, abs=1.5)
