"""The bypass capacitor Cb from pbias to vdd, predicted and simulated at tt and ss_cold.

Each Cb is drawn into a copy of the schematic netlist as a cmim and into a copy of the sizing
record, the loop and tran benches run on the copy in ngspice, and naspole predict runs on the
record at the same grid point. doc/prediction_model.md gives the table that this prints. Run it
from the project's root with build/venv/bin/python doc/bypass_study.py after `make views tables`.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from naspole import predict, size
from naspole.ngspice import figures, run

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/bypass_study"
VALUES_PF = (0.0, 0.5, 1.0, 2.0, 4.0)
# Each corner's name in signoff/miller_ota.limits.toml, its grid point and its model libraries.
CORNERS = {
    "tt": (predict.Point("tt", 27, "typ"), "mos_tt", "typ"),
    "ss_cold": (predict.Point("ss", -40, "wcs"), "mos_ss", "wcs"),
}


def copies(cb_pf: float) -> Path:
    """The record and the schematic netlist with this Cb, in a folder of their own."""
    folder = OUT / f"cb_{cb_pf:g}pf"
    folder.mkdir(parents=True, exist_ok=True)
    record = (ROOT / "sizing/miller_ota.toml").read_text()
    netlist = (ROOT / "build/netlist/miller_ota.spice").read_text()
    if cb_pf:
        tables = predict.Tables(ROOT / "build/tables", predict.Point("tt", 27, "typ"))
        side = size.side_for(tables.passives, cb_pf * 1e-12)
        record = record.replace("[M12]", f'[Cb]\nmodel = "cap_cmim"\nw = {side}\nl = {side}\n\n[M12]', 1)
        bias = "xbias vdd vss pbias beta_bias"
        if bias not in netlist:
            sys.exit(f"the netlist has no line {bias!r} to draw Cb beside")
        netlist = netlist.replace(bias, f"{bias}\nXCb pbias vdd cap_cmim w={side}u l={side}u m=1", 1)
    (folder / "miller_ota.toml").write_text(record)
    (folder / "miller_ota.spice").write_text(netlist)
    return folder


def bench(job: tuple[float, str, str]) -> dict[str, float]:
    cb_pf, corner, name = job
    point, library, passives = CORNERS[corner]
    text = (ROOT / f"build/benches/{name}.spice").read_text()
    for old, new in ((".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {library}\n.temp {point.temp}"),
                     ("res_typ", f"res_{passives}"), ("cap_typ", f"cap_{passives}")):
        if old not in text:
            sys.exit(f"the {name} bench has no {old!r} to set the corner")
        text = text.replace(old, new)
    folder = OUT / f"cb_{cb_pf:g}pf" / f"{corner}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    return figures(run(deck, OUT / f"cb_{cb_pf:g}pf" / "miller_ota.spice", folder / "run"))


def main() -> int:
    folders = {cb_pf: copies(cb_pf) for cb_pf in VALUES_PF}
    jobs = [(cb_pf, corner, name) for cb_pf in VALUES_PF for corner in CORNERS for name in ("loop", "tran")]
    with ThreadPoolExecutor(4) as pool:
        simulated = dict(zip(jobs, pool.map(bench, jobs)))
    kit = predict.mismatch_parameters(predict.kit_root())
    print("| Cb pF | corner | phase margin deg, model / bench | settling rise ns, model / bench "
          "| settling fall ns, model / bench | pbias kick rise mV |")
    print("|---|---|---|---|---|---|")
    for cb_pf in VALUES_PF:
        devices = predict.read_record(folders[cb_pf] / "miller_ota.toml")
        for corner, (point, _, _) in CORNERS.items():
            model, _ = predict.predict_point(devices, ROOT / "build/tables", point, kit)
            loop, tran = simulated[(cb_pf, corner, "loop")], simulated[(cb_pf, corner, "tran")]
            print(f"| {cb_pf:g} | {corner} | {model.phase_margin_deg:.2f} / {loop['pm_deg']:.2f} "
                  f"| {model.settle_rise_ns:.1f} / {tran['settle_rise_ns']:.1f} "
                  f"| {model.settle_fall_ns:.1f} / {tran['settle_fall_ns']:.1f} | {tran['pbias_kick_rise_mv']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
