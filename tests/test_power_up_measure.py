"""The comparator's power_up bench, run unchanged on stand-ins that set out as a fraction of vdd."""
from pathlib import Path

import pytest

from naspole.ngspice import BenchError, figure, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/benches/brownout_comp/power_up.spice"

# The first window of the 300 ns ramp and the return from the dip to 0 V in the dips' run, where vdd
# lies between 0.5 and 1.1 V. No other run has vdd in its window at these times.
RAMP = "(time > 0.2u) * (time < 0.25u)"
RETURN = "(time > 11.6u) * (time < 11.7u)"


def out_ratio(expression, folder, supply=None):
    """out/vdd as the bench reads it, with out driven at expression times vdd."""
    folder.mkdir()
    cell = folder / "stand_in.spice"
    cell.write_text(
        ".subckt brownout_comp vdd vss inp inn out\n"
        f"Bout out vss V = v(vdd) * ({expression})\n"
        "Rin inp inn 1meg\n"
        ".ends\n"
    )
    bench = BENCH
    if supply is not None:
        bench = folder / "power_up.spice"
        bench.write_text(BENCH.read_text().replace(".param vdd=1.2", f".param vdd={supply}"))
    return figure(run(bench, cell, folder / "run"), "out_ratio")


@pytest.mark.parametrize(("expression", "expected"), [
    ("0", 0.0),
    ("1", 1.0),
    ("0.49", 0.49),
    ("0.51", 0.51),
])
def test_the_ratio_is_read_wherever_vdd_rises_through_the_window(expression, expected, tmp_path):
    assert out_ratio(expression, tmp_path / "case") == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize(("first", "second"), [(0.3, 0.4), (0.4, 0.3)])
def test_the_greatest_of_two_windows_is_kept_in_either_order(first, second, tmp_path):
    expression = f"{first} * {RAMP} + {second} * {RETURN}"
    assert out_ratio(expression, tmp_path / "case") == pytest.approx(max(first, second), abs=0.01)


def test_out_high_while_vdd_falls_is_not_read(tmp_path):
    # The first dip's fall, from 6 to 6.1 us in the dips' run, is the only place this is high in a window.
    assert out_ratio("(time > 6.0u) * (time < 6.1u)", tmp_path / "case") < 0.01


def test_out_high_above_the_window_is_not_read(tmp_path):
    assert out_ratio("v(vdd) > 1.12", tmp_path / "case") < 0.01


def test_at_1v08_the_window_ends_just_under_the_top(tmp_path):
    assert out_ratio("v(vdd) > 1.07", tmp_path / "case", supply=1.08) == pytest.approx(1.0, abs=1e-3)
    assert out_ratio("v(vdd) > 1.0795", tmp_path / "above", supply=1.08) < 0.01


def test_a_supply_that_never_reaches_the_window_fails(tmp_path):
    with pytest.raises(BenchError):
        out_ratio("0", tmp_path / "case", supply=0.45)


def test_a_netlist_without_the_comparator_fails(tmp_path):
    folder = tmp_path / "case"
    folder.mkdir()
    cell = folder / "stand_in.spice"
    cell.write_text(".subckt other vdd vss inp inn out\nRin inp inn 1meg\n.ends\n")
    with pytest.raises(BenchError):
        run(BENCH, cell, folder / "run")
