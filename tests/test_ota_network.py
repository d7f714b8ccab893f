"""The engine's small-signal network of the OTA against ngspice running the same network."""

import math

import numpy as np
import pytest
import sympy

from naspole.equations import miller
from naspole.equations.values import EquationError
from naspole.ngspice import figures, kit_init, run_deck
from naspole.predict import Network, step_response

# Round values near the tt operating point of the OTA, one device at a time.
DEVICES = {
    "M1": dict(gm=220e-6, gds=1.9e-6, Cgg=250e-15, Cgd=15e-15, Cdg=85e-15, Cdd=25e-15),
    "M2": dict(gm=220e-6, gds=1.9e-6, Cgg=250e-15, Cgd=15e-15, Cdg=85e-15, Cdd=25e-15),
    "M3": dict(gm=160e-6, gds=5e-6, Cgg=100e-15, Cgd=4e-15, Cdg=36e-15, Cdd=6e-15),
    "M4": dict(gm=160e-6, gds=5e-6, Cgg=100e-15, Cgd=4e-15, Cdg=36e-15, Cdd=6e-15),
    "M5": dict(gm=240e-6, gds=2.7e-6, Cgg=120e-15, Cgd=7e-15, Cdg=50e-15, Cdd=10e-15),
    "M6": dict(gm=1.4e-3, gds=57e-6, Cgg=320e-15, Cgd=22e-15, Cdg=120e-15, Cdd=30e-15),
    "M7": dict(gm=1.06e-3, gds=5.2e-6, Cgg=510e-15, Cgd=27e-15, Cdg=180e-15, Cdd=40e-15),
    "M12": dict(gm=100e-6, gds=0.5e-6, gmb=20e-6, Cgg=60e-15, Cgd=1e-15, Cdg=20e-15, Cdd=3e-15),
    "M13": dict(gm=60e-6, gds=0.3e-6, Cgg=20e-15, Cgd=0.3e-15, Cdg=6e-15, Cdd=1e-15),
    "M14": dict(gm=100e-6, gds=1e-6, Cgg=35e-15, Cgd=2e-15, Cdg=12e-15, Cdd=4e-15),
    "M15": dict(gm=100e-6, gds=1e-6, Cgg=35e-15, Cgd=2e-15, Cdg=12e-15, Cdd=4e-15),
}
PASSIVES = dict(Cc=0.87e-12, Rz=5.7e3, RB=24.5e3, CL=2e-12)
FREQUENCIES = (1e3, 1e6, 2e7, 6e7, 2e8)
BYPASS = 2e-12


def network_lines(Cb=None) -> list[str]:
    """The network as ngspice elements, with vdd and inp driven by sources of no AC drive.

    A device's gate sees Cgg - Cgd to its source and Cgd to its drain. The drain also sees gm, gds
    and Cdd - Cgd to the source, and the rest of Cdg as a current s (Cdg - Cgd) vgs out of the
    drain, which a capacitor on a copy of vgs makes and a current-controlled source carries over.
    """
    def node(name):
        return "0" if name is None else name

    lines = ["* the engine's OTA network"]
    for name, (gate, drain, source) in miller.TERMINALS.items():
        values = DEVICES[name]
        g, d, s = node(gate), node(drain), node(source)
        lines += [
            f"cgs_{name} {g} {s} {values['Cgg'] - values['Cgd']}",
            f"cgd_{name} {g} {d} {values['Cgd']}",
            f"g_{name} {d} {s} {g} {s} {values['gm']}",
            f"r_{name} {d} {s} {1 / values['gds']}",
            f"cdd_{name} {d} {s} {values['Cdd'] - values['Cgd']}",
            f"e_{name} copy_{name} 0 {g} {s} 1",
            f"v_{name} copy_{name} sense_{name} 0",
            f"ccopy_{name} sense_{name} 0 {values['Cdg'] - values['Cgd']}",
            f"f_{name} {s} {d} v_{name} 1",
        ]
        if name in miller.BULK_ON_GROUND:
            lines.append(f"gb_{name} {d} {s} 0 {s} {values['gmb']}")
    lines += [
        f"ccc n1 cap {PASSIVES['Cc']}", f"rz cap out {PASSIVES['Rz']}", f"rb rb 0 {PASSIVES['RB']}",
        f"cl out 0 {PASSIVES['CL']}", "vvdd vdd 0 dc 0 ac 0", "vinp inp 0 dc 0 ac 0",
    ]
    if Cb is not None:
        lines.append(f"cb pbias vdd {Cb}")
    return lines


def linear_deck() -> str:
    """The network with the loop bench's probe and its two AC runs, vdd and inp at AC ground."""
    lines = network_lines() + ["vprobe out inn dc 0 ac 0", "iprobe 0 inn dc 0 ac 0", ".control"]
    for k, frequency in enumerate(FREQUENCIES):
        lines += [
            "alter @vprobe[acmag] = 1", "alter @iprobe[acmag] = 0",
            f"ac lin 1 {frequency:g} {frequency:g}", "set voltage_run = $curplot",
            "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
            f"ac lin 1 {frequency:g} {frequency:g}",
            "let u = {$voltage_run}.v(inn) - i(vprobe)", "let t = u / (1 - u)",
            f"let t{k}_re = real(t)", f"let t{k}_im = imag(t)", f"print t{k}_re", f"print t{k}_im",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def driven_deck(Cb, follower: bool, runs: dict[str, dict[str, float]]) -> str:
    """The network with inn joined to out or driven, and one AC run per entry of runs.

    Each run sets the AC drive of the named sources and prints out at every frequency.
    """
    lines = network_lines(Cb)
    lines.append("vjoin out inn dc 0" if follower else "vinn inn 0 dc 0 ac 0")
    lines.append(".control")
    for run, drives in runs.items():
        for source in ("vdd", "inp") + (() if follower else ("inn",)):
            lines.append(f"alter @v{source}[acmag] = {drives.get(source, 0)}")
        for k, frequency in enumerate(FREQUENCIES):
            lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let {run}{k}_re = real(v(out))",
                      f"let {run}{k}_im = imag(v(out))", f"print {run}{k}_re", f"print {run}{k}_im"]
    return "\n".join(lines + [".endc", ".end", ""])


def engine_network(Cb=None) -> Network:
    G, C = miller.ota_nodes(DEVICES, **PASSIVES, Cb=Cb)
    return Network(np.array(G.tolist(), dtype=float), np.array(C.tolist(), dtype=float), {})


def printed(found, run):
    return np.array([found[f"{run}{k}_re"] + 1j * found[f"{run}{k}_im"] for k in range(len(FREQUENCIES))])


def test_loop_gain_agrees_with_ngspice_on_the_same_network(tmp_path):
    kit_init(tmp_path)
    found = figures(run_deck(linear_deck(), tmp_path, "network"))
    expected = np.array([found[f"t{k}_re"] + 1j * found[f"t{k}_im"] for k in range(len(FREQUENCIES))])
    engine = engine_network().loop_gain(np.array(FREQUENCIES))
    assert np.abs(engine / expected - 1) == pytest.approx(np.zeros(len(FREQUENCIES)), abs=1e-4)


@pytest.mark.parametrize("Cb", [None, BYPASS])
def test_supply_and_input_transfers_agree_with_ngspice_on_the_same_network(tmp_path, Cb):
    # The follower from vdd and from inp, and the open loop from both inputs as the cmrr bench drives them.
    kit_init(tmp_path)
    follower = figures(run_deck(driven_deck(Cb, True, {"supply": {"vdd": 1}, "input": {"inp": 1}}),
                                tmp_path, "follower"))
    open_loop = figures(run_deck(driven_deck(Cb, False, {"dm": {"inp": 0.5, "inn": -0.5},
                                                          "cm": {"inp": 1, "inn": 1}}), tmp_path, "open"))
    network = engine_network(Cb)
    cases = [
        (follower, "supply", network.driven({"vdd": 1.0}, follower=True)),
        (follower, "input", network.driven({"inp": 1.0}, follower=True)),
        (open_loop, "dm", network.driven({"inp": 0.5, "inn": -0.5}, follower=False)),
        (open_loop, "cm", network.driven({"inp": 1.0, "inn": 1.0}, follower=False)),
    ]
    for found, run, system in cases:
        engine = np.array([system.out(frequency) for frequency in FREQUENCIES])
        assert np.abs(engine / printed(found, run) - 1) == pytest.approx(np.zeros(len(FREQUENCIES)), abs=1e-4), run
    # The figures are the dB of the same transfers.
    assert network.psrr(1e6) == pytest.approx(-20 * math.log10(abs(printed(follower, "supply")[1])), abs=1e-3)
    adm, acm = network.cmrr(1e3)
    assert adm == pytest.approx(20 * math.log10(abs(printed(open_loop, "dm")[0])), abs=1e-3)
    assert acm == pytest.approx(20 * math.log10(abs(printed(open_loop, "cm")[0])), abs=1e-3)


@pytest.mark.parametrize("slew_vus", [20.0, 1000.0])
def test_step_response_agrees_with_a_transient_of_the_same_network(tmp_path, slew_vus):
    # The input ramps by 0.3 V at the slew rate, or in 1 ns where that is slower, as the settling model drives it.
    ramp = max(0.3 / (slew_vus * 1e6), 1e-9)
    lines = [line for line in network_lines() if not line.startswith("vinp")]
    lines += [f"vinp inp 0 pwl(0 0 {ramp:g} 0.3)", "vjoin out inn dc 0", ".control",
              "tran 0.01n 200n 0 0.01n"]
    times = np.array([2e-9, 5e-9, 10e-9, 15e-9, 20e-9, 30e-9, 50e-9, 100e-9, 199e-9])
    for k, time in enumerate(times):
        lines += [f"meas tran out{k} find v(out) at={time:g}"]
    kit_init(tmp_path)
    found = figures(run_deck("\n".join(lines + [".endc", ".end", ""]), tmp_path, "step"))
    expected = np.array([found[f"out{k}"] for k in range(len(times))])
    engine = step_response(engine_network(), slew_vus, times)
    assert engine == pytest.approx(expected, abs=5e-6)


def test_dc_loop_gain_is_the_product_of_the_stage_gains():
    # At DC the mirror copies the pair's current, so A0 = gm1 (ro2 || ro4) gm6 (ro6 || ro7).
    d = DEVICES
    first = d["M1"]["gm"] / (d["M2"]["gds"] + d["M4"]["gds"])
    second = d["M6"]["gm"] / (d["M6"]["gds"] + d["M7"]["gds"])
    found = abs(engine_network().loop_gain(np.array([0.01]))[0])
    # The mirror's own gds and the tail's finite resistance move A0 by a few percent.
    assert found == pytest.approx(first * second, rel=0.05)
    assert found != pytest.approx(first * second / 2, rel=0.05)


def test_symbols_pass_through():
    symbols = {name: {key: sympy.Symbol(f"{key}_{name}", positive=True) for key in values}
               for name, values in DEVICES.items()}
    passives = sympy.symbols("Cc Rz RB CL", positive=True)
    G, C = miller.ota_nodes(symbols, *passives)
    assert G.shape == C.shape == (len(miller.NODES), len(miller.NODES))
    n1, out, tail, pbias, vdd, inp = (miller.NODES.index(name) for name in ("n1", "out", "tail", "pbias", "vdd", "inp"))
    assert G[out, n1] == symbols["M6"]["gm"]
    assert C[out, n1] == -symbols["M6"]["Cdg"]
    # M2's gate is inp, and M5's source is vdd, whose drain current leaves through it.
    assert G[n1, inp] == symbols["M2"]["gm"]
    assert G[tail, vdd] == -(symbols["M5"]["gm"] + symbols["M5"]["gds"])
    Cb = sympy.Symbol("Cb", positive=True)
    bypassed = miller.ota_nodes(symbols, *passives, Cb)[1]
    assert sympy.expand(bypassed[pbias, vdd] - C[pbias, vdd]) == -Cb
    assert sympy.expand(bypassed[pbias, pbias] - C[pbias, pbias]) == Cb


def test_sources_at_ground_leave_the_loop_network_as_it_was():
    # vdd and inp come last, so the loop's matrices are the first rows and columns. Cb only adds to pbias.
    G, C = (np.array(matrix.tolist(), dtype=float) for matrix in miller.ota_nodes(DEVICES, **PASSIVES))
    loop = len(miller.NODES) - len(miller.SOURCES)
    assert miller.NODES[loop:] == miller.SOURCES
    network, bypassed = engine_network(), engine_network(BYPASS)
    assert network.nodes == bypassed.nodes == miller.NODES[:loop]
    assert np.array_equal(network.G, G[:loop, :loop]) and np.array_equal(network.C, C[:loop, :loop])
    pbias = miller.NODES.index("pbias")
    added = bypassed.C - network.C
    assert added[pbias, pbias] == pytest.approx(BYPASS)
    added[pbias, pbias] = 0
    assert not added.any() and np.array_equal(bypassed.G, network.G)


@pytest.mark.parametrize("change, message", [
    (("M6", None), "values of M6 are missing"),
    (("M6", dict(DEVICES["M6"], gm=0)), "gm of M6 must be positive"),
    (("M7", dict(DEVICES["M7"], Cdg=-1e-15)), "Cdg of M7 must not be negative"),
])
def test_bad_values(change, message):
    devices = dict(DEVICES)
    name, values = change
    if values is None:
        del devices[name]
    else:
        devices[name] = values
    with pytest.raises(EquationError, match=message):
        miller.ota_nodes(devices, **PASSIVES)


def test_unity_crossing_of_the_network_is_near_gm1_over_cc():
    # Hand check: with the zero of Rz below the crossing the loop crosses above gm1/(2 pi Cc).
    network = engine_network()
    frequencies = np.logspace(6, 9, 3001)
    gain = np.abs(network.loop_gain(frequencies))
    unity = frequencies[np.argmax(gain < 1)]
    estimate = DEVICES["M1"]["gm"] / (2 * math.pi * PASSIVES["Cc"])
    assert 0.8 * estimate < unity < 1.6 * estimate
