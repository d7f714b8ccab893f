"""The noise bench's measure on stand-in cells, and a hand check at tt."""
import math
import re
from pathlib import Path

import pytest

from naspole.ngspice import BenchError, figure, figures, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/benches/noise.spice"
NETLIST = ROOT / "build/netlist/miller_ota.spice"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FREQUENCY = 1e6


def resistor_nv(ohms):
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohms) * 1e9


def stand_in(folder, ohms, gain=1.0):
    """A follower of the given gain whose output carries the thermal noise of one resistor."""
    folder.mkdir()
    cell = folder / "stand_in.spice"
    cell.write_text(
        ".subckt miller_ota vdd vss inp inn out\n"
        f"Efollow drive vss inp vss {gain}\n"
        f"Rnoise drive out {ohms}\n"
        ".ends\n"
    )
    return run(BENCH, cell, folder / "run")


@pytest.mark.parametrize("ohms", [1e3, 1e4, 1e5])
def test_figure_is_the_resistor_noise(ohms, tmp_path):
    output = stand_in(tmp_path / "cell", ohms)
    assert figure(output, "vn_1mhz_nv") == pytest.approx(resistor_nv(ohms), rel=1e-3)
    assert figure(output, "vn_10khz_nv") == pytest.approx(resistor_nv(ohms), rel=1e-3)


def test_ten_kilohms_give_12_9_nv(tmp_path):
    assert figure(stand_in(tmp_path / "cell", 1e4), "vn_1mhz_nv") == pytest.approx(12.87, abs=0.01)


@pytest.mark.parametrize("gain", [2.0, 0.5, 1.1e-3])
def test_figure_is_referred_to_the_input(gain, tmp_path):
    output = stand_in(tmp_path / "cell", 1e4, gain)
    assert figure(output, "vn_1mhz_nv") == pytest.approx(resistor_nv(1e4) / gain, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        run(BENCH, tmp_path / "missing.spice", tmp_path / "run")


@pytest.mark.parametrize("gain", [0, 0.9e-3])
def test_cell_that_does_not_follow_fails(gain, tmp_path):
    with pytest.raises(BenchError):
        stand_in(tmp_path / "cell", 1e4, gain)


def test_garbled_cell_fails(tmp_path):
    cell = tmp_path / "garbled.spice"
    cell.write_text(".subckt miller_ota vdd vss inp inn out\nRnoise out\n.ends\n")
    with pytest.raises(BenchError):
        run(BENCH, cell, tmp_path / "run")


def test_noise_and_ac_runs_share_their_grid():
    text = BENCH.read_text()
    noise = re.search(r"^noise v\(out\) vin (dec .+)$", text, re.M)
    ac = re.search(r"^ac (dec .+)$", text, re.M)
    assert noise and ac and noise.group(1) == ac.group(1)


def operating_point(folder):
    """gm, channel thermal noise sid and flicker noise sfl at 1 Hz of M1 to M4, from an op of the bench."""
    probes = []
    for device, kind in (("xm1", "pmos"), ("xm2", "pmos"), ("xm3", "nmos"), ("xm4", "nmos")):
        for name in ("gm", "sid", "sfl"):
            probe = f"@n.xdut.{device}.nsg13_lv_{kind}[{name}]"
            probes += [f"let {device}_{name} = abs({probe})", f"print {device}_{name}"]
    control = "\n".join([".control", "op", *probes, ".endc"])
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda match: control, BENCH.read_text(), flags=re.M | re.S)
    assert count == 1
    folder.mkdir()
    bench = folder / "op.spice"
    bench.write_text(text)
    return figures(run(bench, NETLIST, folder / "run"))


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_tt")
    return operating_point(folder / "op"), figure(run(BENCH, NETLIST, folder / "noise"), "vn_1mhz_nv")


# The hand checks differ from the bench for three reasons. The model gives the pmos pair a channel
# noise of 1.36 times 4kT gm at this bias (the nmos mirror 0.76), far above gamma = 2/3. Flicker
# noise still makes about 15 percent of the power at 1 MHz, with knees near 160 kHz (M1) and
# 230 kHz (M3). The tail, the second stage, Rz and the bias cell add about 1 percent of the power.


@pytest.mark.xfail(strict=True, reason="the model's channel noise of the pmos pair is about 2 times gamma = 2/3, "
                   "and flicker adds power at 1 MHz, so the bench lies more than 30 percent above this figure; "
                   "signoff/pending holds naspole:noise:hand_check")
def test_hand_check_with_gamma_two_thirds(tt):
    point, bench_nv = tt
    gm_pair = (point["xm1_gm"] + point["xm2_gm"]) / 2
    gm_mirror = (point["xm3_gm"] + point["xm4_gm"]) / 2
    vn2 = 2 * (4 * BOLTZMANN * KELVIN * (2 / 3) / gm_pair) * (1 + gm_mirror / gm_pair)
    assert bench_nv == pytest.approx(math.sqrt(vn2) * 1e9, rel=0.3)


def test_hand_check_with_the_model_noise(tt):
    point, bench_nv = tt
    gm_pair = (point["xm1_gm"] + point["xm2_gm"]) / 2
    assert point["xm1_gm"] == pytest.approx(point["xm2_gm"], rel=0.01)
    # We scale sfl by 1/f, which holds because the model's flicker slope is 1 here.
    devices = ("xm1", "xm2", "xm3", "xm4")
    current2 = sum(point[f"{device}_sid"] + point[f"{device}_sfl"] / FREQUENCY for device in devices)
    assert bench_nv == pytest.approx(math.sqrt(current2) / gm_pair * 1e9, rel=0.05)
