"""The loop bench's probe against an ideal break, and its failed measures."""
from pathlib import Path

import pytest

from naspole import loop_fit, pole_zero
from naspole.ngspice import BenchError, figure, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/benches/loop.spice"
NETLIST = ROOT / "build/netlist/miller_ota.spice"
BREAK = ROOT / "tests/cases/loop_break.spice"
OP = ROOT / "build/benches/op.spice"
NAMES = ("dc_gain_db", "gbw_mhz", "pm_deg")


def loop_figures(bench, folder):
    output = run(bench, NETLIST, folder)
    return {name: figure(output, name) for name in NAMES}


def test_probe_agrees_with_a_break(tmp_path):
    probe = loop_figures(BENCH, tmp_path / "probe")
    broken = loop_figures(BREAK, tmp_path / "break")
    # The break drops the load of inn on out, which lifts its crossing by 5.7 percent at tt. The loop
    # gain falls only about 7 dB a decade there, above the zero of Rz, so a small load moves it far.
    assert probe["dc_gain_db"] == pytest.approx(broken["dc_gain_db"], abs=0.2)
    assert probe["gbw_mhz"] == pytest.approx(broken["gbw_mhz"], rel=0.10)
    assert probe["pm_deg"] == pytest.approx(broken["pm_deg"], abs=3.0)
    assert probe["gbw_mhz"] > 40 and probe["pm_deg"] > 55


def test_no_crossing_prints_no_figure(tmp_path):
    text = BENCH.read_text()
    assert "value=2p" in text or " 2p" in text
    heavy = tmp_path / "loop.spice"
    heavy.write_text(text.replace(" 2p", " 1", 1))
    with pytest.raises(BenchError):
        loop_figures(heavy, tmp_path / "run")


def test_p2_and_the_zero_agree_with_a_pole_zero_analysis(tmp_path):
    """The fit of the loop response against the poles and zeros of ngspice's own matrices, at tt on the schematic."""
    run(BENCH, NETLIST, tmp_path / "loop")
    fitted, notes = loop_fit.figures(*loop_fit.read_response(tmp_path / "loop" / loop_fit.RESPONSE))
    assert notes == []
    level = figure(run(OP, NETLIST, tmp_path / "op"), "out_v")
    analysed = pole_zero.analyse(NETLIST, level, tmp_path / "pole_zero")
    # The analysis loads out with the whole capacitance at inn, the probe with the input as the loop
    # drives it, and p2 parts by about 3 percent. 10 percent still catches a factor of 2.
    assert fitted["p2_pair"] == 1
    assert fitted["p2_mhz"] == pytest.approx(analysed["p2_mhz"], rel=0.10)
    assert fitted["p2_damping"] == pytest.approx(analysed["p2_damping"], rel=0.10)
    assert fitted["zero_mhz"] == pytest.approx(analysed["zero_mhz"], rel=0.10)
