"""The cmrr bench's measure on stand-in cells, its failures, and a second method on the OTA."""
import math
from pathlib import Path

import pytest

from naspole.ngspice import BenchError, figure, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/benches/cmrr.spice"
NETLIST = ROOT / "build/netlist/miller_ota.spice"
OPEN_LOOP = ROOT / "tests/cases/cmrr_open.spice"
NAMES = ("cmrr_db", "adm_db", "acm_db")

# Each stand-in drives out = 0.3 + Adm (inp - inn) + Acm ((inp + inn)/2 - 0.3).
GAINS = {
    "ideal": (1000, 0.1),
    "exchanged": (0.1, 1000),
    "inverted_common_mode": (1000, -0.1),
    "other_ratio": (200, 2),
    "just_above_60_db": (1000, 1000 / 10 ** (60.1 / 20)),
    "just_below_60_db": (1000, 1000 / 10 ** (59.9 / 20)),
}


def stand_in(body, folder):
    folder.mkdir()
    cell = folder / "stand_in.spice"
    cell.write_text(".subckt miller_ota vdd vss inp inn out\n" + body + ".ends\n")
    return cell


def ideal_amplifier(adm, acm):
    return f"Bout out vss v = 0.3 + {adm!r}*(v(inp)-v(inn)) + {acm!r}*((v(inp)+v(inn))/2 - 0.3)\n"


def bench_figures(bench, netlist, folder):
    output = run(bench, netlist, folder)
    return {name: figure(output, name) for name in NAMES}


@pytest.mark.parametrize("name", GAINS)
def test_each_gain_comes_from_its_own_run(name, tmp_path):
    adm, acm = GAINS[name]
    cell = stand_in(ideal_amplifier(adm, acm), tmp_path / name)
    found = bench_figures(BENCH, cell, tmp_path / "run")
    assert found["adm_db"] == pytest.approx(20 * math.log10(abs(adm)), abs=0.001)
    assert found["acm_db"] == pytest.approx(20 * math.log10(abs(acm)), abs=0.001)
    assert found["cmrr_db"] == pytest.approx(20 * math.log10(abs(adm / acm)), abs=0.001)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        bench_figures(BENCH, tmp_path / "missing.spice", tmp_path / "run")


def test_no_common_mode_gain_prints_no_figure(tmp_path):
    cell = stand_in("Bout out vss v = 0.3 + 1000*(v(inp)-v(inn))\n", tmp_path / "cell")
    with pytest.raises(BenchError):
        bench_figures(BENCH, cell, tmp_path / "run")


def test_shorted_inputs_print_no_figure(tmp_path):
    body = "Vshort inp inn 0\n" + ideal_amplifier(1000, 0.1)
    cell = stand_in(body, tmp_path / "cell")
    with pytest.raises(BenchError):
        bench_figures(BENCH, cell, tmp_path / "run")


def test_bench_agrees_with_open_loop_transfer_functions(tmp_path):
    bench = bench_figures(BENCH, NETLIST, tmp_path / "bench")
    output = run(OPEN_LOOP, NETLIST, tmp_path / "open_loop")
    # The open loop is biased from the follower, so its output must sit where the follower's does.
    assert abs(figure(output, "out_error_mv")) < 0.1
    assert figure(output, "cmrr_db") == pytest.approx(bench["cmrr_db"], abs=2.0)
    assert figure(output, "adm_db") == pytest.approx(bench["adm_db"], abs=0.5)
    assert figure(output, "acm_db") == pytest.approx(bench["acm_db"], abs=2.0)
