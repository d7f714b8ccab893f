"""A pole-zero analysis of the OTA's netlist at tt, from ngspice's own small-signal matrices.

ngspice's .pz gives up on the OTA's netlist (its iteration limit, then poles in the right half plane),
so we build the nodal matrices from AC runs. The loop is opened at inn, which a source holds at the
follower's DC level, and a unit AC current goes into one node at a time. The node voltages of those
runs are the columns of the impedance matrix Z, and Y = Z^-1 = G + jwC below the devices' own
internal poles. The poles and zeros of out over inn then follow from G and C by naspole.poles, with
out loaded by the capacitance at inn as the loop bench loads it. Two frequencies give two sets of
matrices, which must name the same p2 and zero.
"""

import math
from pathlib import Path

import numpy as np

from naspole.ngspice import BenchError, kit_init, run_deck
from naspole.poles import PoleError, lowest_zero, open_loop, second_pole, without_doublets

FREQUENCIES = (1e6, 1e8)
BAND_HZ = 1e10
AGREEMENT = 0.01
# Source nodes hold no unknown: the supply, the input and the source that holds inn.
SOURCES = ("vdd", "inp", "hold")

HEAD = """* open loop of the OTA held at the follower's operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
xdut vdd 0 inp inn out miller_ota
Cload out 0 2p
Vsupply vdd 0 1.2
Vcm inp 0 0.3
Vhold hold 0 {level}
* 1 Meg holds inn at DC, and the analysis drops inn's own row, so it adds nothing at AC.
Rhold hold inn 1Meg
"""


def nodes(netlist: Path, level: float, folder: Path) -> list[str]:
    """Every node of the open loop's operating point but ground and the sources."""
    deck = HEAD.format(netlist=netlist.resolve(), level=level) + ".control\nop\nprint all\n.endc\n.end\n"
    output = run_deck(deck, folder, "nodes")
    found = []
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and words[0] not in SOURCES:
            found.append(words[0])
    if "inn" not in found or "out" not in found:
        raise BenchError(f"the open loop's operating point names no inn or out, see {folder / 'nodes.out'}")
    return found


def injection_deck(netlist: Path, level: float, names: list[str]) -> str:
    lines = [HEAD.format(netlist=netlist.resolve(), level=level)]
    lines += [f"Inject{k} 0 {name} dc 0 ac 0" for k, name in enumerate(names)]
    lines += [".control", "set wr_singlescale"]
    probes = " ".join(f"re(v({name})) im(v({name}))" for name in names)
    for f, frequency in enumerate(FREQUENCIES):
        for k in range(len(names)):
            lines += [f"alter @inject{j}[acmag] = {int(j == k)}" for j in range(len(names))]
            lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata inject_{f}_{k}.txt {probes}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def matrices(folder: Path, names: list[str], f: int) -> tuple[np.ndarray, np.ndarray]:
    """G and C from the injections at the f-th frequency."""
    size = len(names)
    impedance = np.zeros((size, size), dtype=complex)
    for k in range(size):
        path = folder / f"inject_{f}_{k}.txt"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        row = np.loadtxt(path, ndmin=1)
        if row.shape != (1 + 2 * size,) or not np.all(np.isfinite(row)):
            raise BenchError(f"{path} does not hold one frequency and {size} complex voltages")
        impedance[:, k] = row[1::2] + 1j * row[2::2]
    admittance = np.linalg.inv(impedance)
    return admittance.real, admittance.imag / (2 * math.pi * FREQUENCIES[f])


def figures(G: np.ndarray, C: np.ndarray, names: list[str]) -> dict[str, float]:
    """p2 and the zero of out over inn, named by the rules of naspole.poles."""
    inn, out = names.index("inn"), names.index("out")
    poles, zeros = open_loop(G, C, inn, out, C[inn, inn])
    band = 2 * math.pi * BAND_HZ
    if any(pole.real > 0 and abs(pole) <= band for pole in poles):
        raise BenchError("the open loop has a pole in the right half plane inside the band")
    poles, zeros = without_doublets(poles[np.abs(poles) <= band], zeros[np.abs(zeros) <= band])
    p2, damping = second_pole(poles)
    return {"p2_mhz": p2 / 1e6, "p2_damping": math.nan if damping is None else damping,
            "zero_mhz": lowest_zero(zeros) / 1e6}


def analyse(netlist: Path, level: float, folder: Path) -> dict[str, float]:
    """p2 and the zero at tt, from the matrices at the lower frequency once both frequencies agree."""
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    kit_init(folder)
    names = nodes(netlist, level, folder)
    run_deck(injection_deck(netlist, level, names), folder, "inject")
    try:
        found = [figures(*matrices(folder, names, f), names) for f in range(len(FREQUENCIES))]
    except (PoleError, np.linalg.LinAlgError) as error:
        raise BenchError(f"the pole-zero analysis failed: {error}") from None
    return agreed(found)


def agreed(found: list[dict[str, float]]) -> dict[str, float]:
    """The figures of the lower frequency, once those of every frequency lie within 1 percent of them."""
    for name in ("p2_mhz", "zero_mhz"):
        for frequency, other in zip(FREQUENCIES[1:], found[1:]):
            low, high = found[0][name], other[name]
            if abs(high - low) > AGREEMENT * abs(low):
                raise BenchError(f"{name} is {low:.4g} from the matrices at {FREQUENCIES[0]:g} Hz "
                                 f"and {high:.4g} at {frequency:g} Hz")
    return found[0]
