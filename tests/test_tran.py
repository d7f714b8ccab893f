"""The tran bench's measures on stand-in cells, its reversed step and its slew against the operating point."""
import math
from pathlib import Path

import pytest

from naspole.ngspice import BenchError, figure, figures, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/benches/tran.spice"
NETLIST = ROOT / "build/netlist/miller_ota.spice"
LOAD_F = 2e-12
PARAMS = ".param v_low=0.3 v_high=0.6 t_rise=100n t_fall=1100n t_edge=1n t_hold=1u"
SOURCE = "pwl(0 {v_low} {t_rise} {v_low} {t_rise+t_edge} {v_high} {t_fall} {v_high} {t_fall+t_edge} {v_low})"
EDGES = ("slew_rise_vus", "slew_fall_vus", "settle_rise_ns", "settle_fall_ns", "error_high_mv", "error_low_mv")


def reversed_step(text: str) -> str:
    """The bench with its falling edge first, from the high level."""
    assert text.count(PARAMS) == 1 and text.count(SOURCE) == 1 and text.count("dc {v_low} pwl") == 1
    text = text.replace(PARAMS, PARAMS.replace("t_rise=100n t_fall=1100n", "t_rise=1100n t_fall=100n"))
    text = text.replace("dc {v_low} pwl", "dc {v_high} pwl")
    return text.replace(
        SOURCE, "pwl(0 {v_high} {t_fall} {v_high} {t_fall+t_edge} {v_low} {t_rise} {v_low} {t_rise+t_edge} {v_high})"
    )


def stand_in(body: str, folder: Path) -> Path:
    folder.mkdir(parents=True)
    cell = folder / "stand_in.spice"
    cell.write_text(f".subckt miller_ota vdd vss inp inn out\nVpbias pbias vss 0.6\n{body}\n.ends\n")
    return cell


def tran(cell: Path, folder: Path, bench: Path = BENCH) -> dict[str, float]:
    output = run(bench, cell, folder)
    return {name: figure(output, name) for name in EDGES + ("step_gain_db",)}


# A DC transfer with a loop gain of 1/(1e-3 + 0.04 (v - 0.6)^2) - 1, which crosses 40 dB at 0.128 and 1.072 V.
SHAPED = "Etarget target vss vol='(1 - 1e-3)*v(inp) - 0.04*(v(inp) - 0.6)^3/3'"


def slewing(rise_a: float, fall_a: float) -> str:
    """A follower that charges the load with a fixed current on each edge."""
    return (
        f"{SHAPED}\nBcharge vss out i = v(target) > v(out) ? "
        f"{rise_a}*tanh((v(target) - v(out))/5m) : {fall_a}*tanh((v(target) - v(out))/5m)"
    )


def banded(offset_v: float) -> str:
    """A fast follower that stands offset_v off each new level for 30 ns after its edge."""
    return (
        f"{SHAPED}\nRlag target lag 1k\nClag lag vss 0.5p\n"
        f"Voffset offset vss pwl(0 0 100n 0 100.01n {offset_v} 130n {offset_v} 130.01n 0 "
        f"1100n 0 1100.01n {-offset_v} 1130n {-offset_v} 1130.01n 0)\n"
        "Eout out vss vol='v(lag) + v(offset)'"
    )


def saturating(center: float, swing: float, dip: float = 0.0) -> str:
    """An amplifier of out = center + swing tanh(2000 x) - dip tanh(20000 x), with x = inp - inn."""
    return f"Eout out vss vol='{center} + {swing}*tanh(2000*(v(inp) - v(inn))) - {dip}*tanh(20000*(v(inp) - v(inn)))'"


def follower_error_mv(level: float, center: float, swing: float, dip: float) -> float:
    """out - in of that amplifier as a follower at out = level, by bisection on x."""
    low, high = -0.01, 0.01
    for _ in range(100):
        x = (low + high) / 2
        if center + swing * math.tanh(2000 * x) - dip * math.tanh(20000 * x) < level:
            low = x
        else:
            high = x
    return -x * 1e3


@pytest.mark.parametrize("rise_a, fall_a", [(80e-6, 50e-6), (50e-6, 80e-6)])
def test_each_edge_has_its_own_slew(rise_a, fall_a, tmp_path):
    found = tran(stand_in(slewing(rise_a, fall_a), tmp_path / "cell"), tmp_path / "run")
    assert found["slew_rise_vus"] == pytest.approx(rise_a / LOAD_F / 1e6, rel=0.01)
    assert found["slew_fall_vus"] == pytest.approx(fall_a / LOAD_F / 1e6, rel=0.01)


def test_reversed_step_keeps_each_edge(tmp_path):
    cell = stand_in(slewing(80e-6, 50e-6), tmp_path / "cell")
    bench = tmp_path / "tran_reversed.spice"
    bench.write_text(reversed_step(BENCH.read_text()))
    found = tran(cell, tmp_path / "run", bench)
    assert found["slew_rise_vus"] == pytest.approx(40.0, rel=0.01)
    assert found["slew_fall_vus"] == pytest.approx(25.0, rel=0.01)


def test_offset_just_past_the_band_delays_settling(tmp_path):
    found = tran(stand_in(banded(0.31e-3), tmp_path / "cell"), tmp_path / "run")
    assert found["settle_rise_ns"] == pytest.approx(30.0, abs=0.1)
    assert found["settle_fall_ns"] == pytest.approx(30.0, abs=0.1)


def test_offset_just_inside_the_band_settles_with_the_edge(tmp_path):
    found = tran(stand_in(banded(0.29e-3), tmp_path / "cell"), tmp_path / "run")
    # The lag of 0.5 ns trails the 1 ns ramp by 0.3 V 0.5 (1 - e^-2) = 130 mV, and with the offset the
    # output enters the band once that falls to 0.59 mV, 1 + 0.5 ln(130/0.59) = 3.70 ns after the edge starts.
    assert found["settle_rise_ns"] == pytest.approx(3.70, abs=0.1)
    assert found["settle_fall_ns"] == pytest.approx(3.70, abs=0.1)


# The gain is 2000 swing (1 - ((out - center)/swing)^2), less 200 near out = center where there is a dip.
# The least over the step lies at 0.3 V, at 0.6 V and at the dip at 0.45 V in the three cases, and each
# crosses 40 dB within a millivolt of where 2000 swing (1 - u^2) = 100, with out = center + swing u,
# less the dip once u is more than a few percent from zero.
@pytest.mark.parametrize("center, swing, dip, least_db, low_v, high_v", [
    (0.6, 0.6, 0.0, 20 * math.log10(1200 * 0.75), 0.0255, 1.1745),
    (0.4, 0.4, 0.0, 20 * math.log10(800 * 0.75), 0.0258, 0.7742),
    (0.45, 0.45, 0.01, 20 * math.log10(900 - 200), 0.0357, 0.8643),
])
def test_loop_gain_and_static_error_of_a_known_amplifier(center, swing, dip, least_db, low_v, high_v, tmp_path):
    found = figures(run(BENCH, stand_in(saturating(center, swing, dip), tmp_path / "cell"), tmp_path / "run"))
    assert found["step_gain_db"] == pytest.approx(least_db, abs=0.05)
    assert found["linear_low_v"] == pytest.approx(low_v, abs=0.002)
    assert found["linear_high_v"] == pytest.approx(high_v, abs=0.002)
    for name, level in (("error_low_mv", 0.3), ("error_high_mv", 0.6)):
        assert found[name] == pytest.approx(follower_error_mv(level, center, swing, dip), abs=0.005)


def test_window_is_the_one_around_the_step(tmp_path):
    # 1 - slope is 1e-3 + 0.0356 (v - 0.6)^2 + 0.02 sech^2((v - 0.85)/0.03), so the gain drops under
    # 40 dB near 0.82 V and rises over it again before it falls for good near 1.1 V.
    transfer = ("Eout out vss vol='(1 - 1e-3)*v(inp) - 0.0356*(v(inp) - 0.6)^3/3"
                " - 0.02*0.03*tanh((v(inp) - 0.85)/0.03)'")

    def error(v):
        return 1e-3 + 0.0356 * (v - 0.6) ** 2 + 0.02 / math.cosh((v - 0.85) / 0.03) ** 2 - 1 / 101

    low, high = 0.6, 0.85
    for _ in range(60):
        low, high = ((low + high) / 2, high) if error((low + high) / 2) < 0 else (low, (low + high) / 2)
    found = figures(run(BENCH, stand_in(transfer, tmp_path / "cell"), tmp_path / "run"))
    assert found["linear_high_v"] == pytest.approx(low, abs=0.003)
    assert found["linear_high_v"] < 0.9


def test_both_edges_print_under_the_row_names(tmp_path):
    output = run(BENCH, stand_in(slewing(80e-6, 50e-6), tmp_path / "cell"), tmp_path / "run")
    slews = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("slew_vus =")]
    settles = [line for line in output.splitlines() if line.startswith("settle_ns =")]
    assert slews == pytest.approx([40.0, 25.0], rel=0.01)
    assert len(settles) == 2


def test_output_that_never_moves_voids_the_run(tmp_path):
    with pytest.raises(BenchError):
        tran(stand_in("Vout out vss 0.3", tmp_path / "cell"), tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        tran(tmp_path / "absent.spice", tmp_path / "run")


def test_bench_without_its_step_cannot_be_reversed():
    with pytest.raises(AssertionError):
        reversed_step(BENCH.read_text().replace(PARAMS, ""))


@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    forward = tran(NETLIST, folder / "forward")
    bench = folder / "tran_reversed.spice"
    bench.write_text(reversed_step(BENCH.read_text()))
    backward = tran(NETLIST, folder / "reversed", bench)
    return forward, backward


def test_ota_edges_keep_their_figures_when_the_step_is_reversed(ota):
    forward, backward = ota
    # The rising edge is the slower one, because part of the tail current must charge the tail node.
    assert forward["slew_rise_vus"] < 0.95 * forward["slew_fall_vus"]
    assert backward["slew_rise_vus"] == pytest.approx(forward["slew_rise_vus"], rel=0.02)
    assert backward["slew_fall_vus"] == pytest.approx(forward["slew_fall_vus"], rel=0.02)
    assert backward["settle_rise_ns"] == pytest.approx(forward["settle_rise_ns"], abs=2.0)
    assert backward["settle_fall_ns"] == pytest.approx(forward["settle_fall_ns"], abs=2.0)


OPERATING_POINT = """* tail and second-stage currents and Cc of the follower at 0.3 V
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
xdut vdd 0 inp out out miller_ota
Vsupply vdd 0 1.2
Vin inp 0 0.3
.control
op
let tail_a = abs(@n.xdut.xm5.nsg13_lv_pmos[ids])
let second_a = abs(@n.xdut.xm7.nsg13_lv_pmos[ids])
let cc_f = @c.xdut.xcc.c1[capacitance]
print tail_a
print second_a
print cc_f
.endc
.end
"""


def test_ota_slew_against_the_operating_point(ota, tmp_path):
    forward, _ = ota
    bench = tmp_path / "op.spice"
    bench.write_text(OPERATING_POINT)
    output = run(bench, NETLIST, tmp_path / "run")
    tail_a, second_a, cc_f = (figure(output, name) for name in ("tail_a", "second_a", "cc_f"))
    # Both edges slew at the tail current into Cc, unless M7 can't charge the load and Cc faster on the rise.
    first_stage = tail_a / cc_f / 1e6
    second_stage = second_a / (LOAD_F + cc_f) / 1e6
    assert forward["slew_fall_vus"] == pytest.approx(first_stage, rel=0.25)
    assert forward["slew_rise_vus"] == pytest.approx(min(first_stage, second_stage), rel=0.25)
