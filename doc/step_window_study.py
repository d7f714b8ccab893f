"""The follower's 40 dB window at 1.08 V, on copies of the schematic netlist with other sizes.

Each variant changes a few sizes in a copy of build/netlist/miller_ota.spice. A DC sweep of the
follower, as the tran bench makes it, gives the loop gain at the step's top of 0.6 V and the top of
the 40 dB window at the crossings of 1.08 V where step_gain is least, and the loop bench gives the
GBW at ss, 125 degC, wcs and 1.08 V and the phase margin at ff, 27 degC, bcs and 1.2 V.
doc/crossings.md gives the table that this prints. Run it from the project's root with
build/venv/bin/python doc/step_window_study.py after `make views`.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from naspole.ngspice import figures, kit_init, run, run_deck

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/step_window_study"
PAIR = ("XM1 mirror inn tail tail sg13_lv_pmos w=70u l=0.5u ng=8", "XM2 n1 inp tail tail sg13_lv_pmos w=70u l=0.5u ng=8")
SOURCES = ("XM5 tail pbias vdd vdd sg13_lv_pmos w=24u", "XM7 out pbias vdd vdd sg13_lv_pmos w=72u",
           "XM15 nbias pbias vdd vdd sg13_lv_pmos w=4u", "XM14 pbias pbias vdd vdd sg13_lv_pmos w=4u")
# The sizes of each variant, as (line start in the committed netlist, its replacement).
VARIANTS = {
    "committed, 4 um units": [],
    "2 um units, the sizes before the mend": list(zip(SOURCES, (
        "XM5 tail pbias vdd vdd sg13_lv_pmos w=12u", "XM7 out pbias vdd vdd sg13_lv_pmos w=36u",
        "XM15 nbias pbias vdd vdd sg13_lv_pmos w=2u", "XM14 pbias pbias vdd vdd sg13_lv_pmos w=2u"))) + [
        ("XRB rb_top vss vss rppd w=0.5u l=47.215u", "XRB rb_top vss vss rppd w=0.5u l=44.745u"),
        ("XRz cap_top out vss rppd w=0.5u l=5.295u", "XRz cap_top out vss rppd w=0.5u l=5.3u")],
    "8 um units": list(zip(SOURCES, (
        "XM5 tail pbias vdd vdd sg13_lv_pmos w=48u", "XM7 out pbias vdd vdd sg13_lv_pmos w=144u",
        "XM15 nbias pbias vdd vdd sg13_lv_pmos w=8u", "XM14 pbias pbias vdd vdd sg13_lv_pmos w=8u"))),
    "pair twice as wide": list(zip(PAIR, (
        "XM1 mirror inn tail tail sg13_lv_pmos w=140u l=0.5u ng=16",
        "XM2 n1 inp tail tail sg13_lv_pmos w=140u l=0.5u ng=16"))),
}
# process, temp, resistors, capacitors, supply
WINDOW = [("ss", 125, "wcs", "wcs", 1.08), ("ss", 125, "bcs", "wcs", 1.08), ("ss", 27, "bcs", "bcs", 1.08),
          ("ss", -40, "bcs", "bcs", 1.08)]
GBW = ("ss", 125, "wcs", "wcs", 1.08)
MARGIN = ("ff", 27, "bcs", "bcs", 1.2)

SWEEP = """* DC sweep of the follower, as in the tran bench
.control
option reltol=1e-5 vntol=1e-9
dc vin 0 1.2 5m
let slope = deriv(v(out))
let gain_db = db(abs(slope/(1 - slope)) + 1e-30)
meas dc gain_top_db find gain_db at=0.6
meas dc window_top_v when gain_db=40 fall=last
.endc
.end
"""


def netlist(name: str) -> Path:
    text = (ROOT / "build/netlist/miller_ota.spice").read_text()
    for old, new in VARIANTS[name]:
        if old not in text:
            sys.exit(f"the netlist has no {old!r} for the variant {name}")
        text = text.replace(old, new, 1)
    folder = OUT / name.split(",")[0].replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "miller_ota.spice").write_text(text)
    return folder / "miller_ota.spice"


def header(corner) -> str:
    process, temp, res, cap, vdd = corner
    return (f".lib cornerMOSlv.lib mos_{process}\n.lib cornerRES.lib res_{res}\n.lib cornerCAP.lib cap_{cap}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def window(job) -> dict[str, float]:
    name, corner = job
    path = netlist(name)
    deck = (f"follower window\n{header(corner)}.include {path}\nxdut vdd 0 inp out out miller_ota\n"
            f"Vsupply vdd 0 {{vdd}}\nVin inp 0 0.3\n{SWEEP}")
    folder = path.parent / ("window_" + "_".join(map(str, corner)))
    kit_init(folder)
    return figures(run_deck(deck, folder, "window"))


def loop(job) -> dict[str, float]:
    name, corner = job
    text = (ROOT / "build/benches/loop.spice").read_text()
    old = ".param vdd=1.2\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
    if old not in text:
        sys.exit("the loop bench has no corner lines to replace")
    path = netlist(name)
    folder = path.parent / ("loop_" + "_".join(map(str, corner)))
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "loop.spice"
    bench.write_text(text.replace(old, header(corner)))
    return figures(run(bench, path, folder / "run"))


def main() -> None:
    names = list(VARIANTS)
    for name in names:
        netlist(name)
    with ThreadPoolExecutor(4) as pool:
        windows = list(pool.map(window, [(name, corner) for name in names for corner in WINDOW]))
        loops = list(pool.map(loop, [(name, corner) for name in names for corner in (GBW, MARGIN)]))
    columns = [f"{p} {t} {r}/{c} {v}" for p, t, r, c, v in WINDOW]
    print("| variant | " + " | ".join(f"gain at 0.6 V, {column}" for column in columns)
          + " | GBW at ss 125 wcs 1.08 | phase margin at ff 27 bcs 1.2 |")
    print("|---" * (len(columns) + 3) + "|")
    for index, name in enumerate(names):
        found = windows[index * len(WINDOW):(index + 1) * len(WINDOW)]
        cells = [f"{item['gain_top_db']:.2f} dB, top {item['window_top_v']:.3f} V" for item in found]
        gbw, margin = loops[2 * index], loops[2 * index + 1]
        print(f"| {name} | " + " | ".join(cells) + f" | {gbw['gbw_mhz']:.2f} MHz | {margin['pm_deg']:.2f} deg |")


if __name__ == "__main__":
    main()
