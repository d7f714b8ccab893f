"""Floorplan of the two-stage Miller OTA and its bias cell, drawn into build/gds/miller_ota.gds."""
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import (CLEAR, M1, M2, M3, M4, M5, RING, TM1, Canvas, Device, DrawingError, Ring, Row, Sizes,  # noqa: E402
                       picture, reach, snap, spread, um, within)

ROOT = Path(__file__).resolve().parent.parent
# `naspole size` draws each candidate it would write with -rd sizes=FILE -rd gds=FILE, to see that it fits.
SIZES = Path(globals().get("sizes") or ROOT / "sizing" / "miller_ota.toml")
GDS = Path(globals().get("gds") or ROOT / "build" / "gds" / "miller_ota.gds")
PNG = ROOT / "build" / "miller_ota.png"


def dummy_of(params):
    """One finger of a unit, for a dummy whose every terminal is tied to one net."""
    return dict(params, w=round(params["w"] / params["ng"], 6), ng=1)


def source_row(canvas, sizes):
    """M5, M7, M14 and M15 as units of one PMOS, M14 and M15 at the ends, the pairs of M5 and M7 spread
    between them so that each pair shares its drain, with a dummy at each end."""
    nets = {"M5": "tail", "M7": "out", "M14": "pbias", "M15": "nbias"}
    units = {name: sizes.units(name) for name in nets}
    shapes = {(unit["w"], unit["l"]) for _, unit in units.values()}
    if len(shapes) != 1 or any(unit["ng"] != 1 for _, unit in units.values()):
        raise DrawingError("M5, M7, M14 and M15 are not units of one single-finger PMOS")
    unit = units["M5"][1]

    def device(name, mirror=False):
        return Device(name, unit, "pbias", "vdd", nets[name], mirror=mirror)

    groups = []
    for name in ("M7", "M5"):
        count = units[name][0]
        groups.append([[device(name), device(name, mirror=True)] for _ in range(count // 2)]
                      + [[device(name)]] * (count % 2))
    parts = [Device("dummy", unit, "vdd", "vdd", "vdd", gate_side="ring")]
    parts += [device("M14", mirror=True) for _ in range(units["M14"][0])]
    parts += [part for group in spread(groups) for part in group]
    parts += [device("M15") for _ in range(units["M15"][0])]
    parts.append(Device("dummy", unit, "vdd", "vdd", "vdd", gate_side="ring"))
    return Row(canvas, parts)


def pair_rows(canvas, sizes):
    """M1 (A) and M2 (B) in four units each, ABBA over BAAB, with a dummy at each row end."""
    count, unit = sizes.units("M1")
    if (count, unit) != sizes.units("M2") or count != 4 or unit["ng"] % 2:
        raise DrawingError("M1 and M2 are not four equal units each with a source at both ends")
    dummy = dummy_of(unit)
    a = Device("M1", unit, "inn", "tail", "mirror")
    b = Device("M2", unit, "inp", "tail", "n1")
    end = Device("dummy", dummy, "tail", "tail", "tail", gate_side="ring")
    return Row(canvas, [end, a, b, b, a, end]), Row(canvas, [end, b, a, a, b, end], flip=True)


def sink_row(canvas, sizes):
    """M3 (A) and M4 (B) in two single-finger units each, ABBA around the drain of M4, with a dummy at each
    end, and M6 beside them sharing the right dummy's source row."""
    count, unit = sizes.units("M3")
    if (count, unit) != sizes.units("M4") or count != 2 or unit["ng"] != 1:
        raise DrawingError("M3 and M4 are not two equal single-finger units each")
    m6 = sizes.mos("M6")
    end = Device("dummy", unit, "vss", "vss", "vss", gate_side="ring")
    return Row(canvas, [end,
                        Device("M3", unit, "mirror", "vss", "mirror", mirror=True),
                        Device("M4", unit, "mirror", "vss", "n1"),
                        Device("M4", unit, "mirror", "vss", "n1", mirror=True),
                        Device("M3", unit, "mirror", "vss", "mirror"),
                        end,
                        Device("M6", m6, "n1", "vss", "out")], flip=True)


def draw():
    sizes = Sizes(SIZES)
    canvas = Canvas("miller_ota")
    mos = {name: sizes.mos(name) for name in ("M12", "M13", "M16", "M17", "M18")}
    gap = 1.0

    # Rows
    sources = source_row(canvas, sizes)
    pullup = Row(canvas, [Device("M17", mos["M17"], "vss", "vdd", "start", mirror=True)], flip=True)
    upper, lower = pair_rows(canvas, sizes)
    sinks = sink_row(canvas, sizes)
    bias = Row(canvas, [Device("M16", mos["M16"], "start", "vss", "pbias"), gap,
                        Device("M18", mos["M18"], "nbias", "vss", "start"), gap,
                        Device("M13", mos["M13"], "nbias", "vss", "nbias"), gap,
                        Device("M12", mos["M12"], "nbias", "rb_top", "pbias")], flip=True)
    left_inner = 0.3 + RING
    middle_of = lambda row: snap(min(s["y1"] for s in row.stripes) / 2)
    part_of = lambda row, share: snap(min(s["y1"] for s in row.stripes) * share)

    # vdd well: current sources, and the start-up pull-up under them
    vdd_top = -0.3 - RING
    sources.at(left_inner + CLEAR - sources.size().left, vdd_top - CLEAR - sources.size().top)
    # The three drain nets of the sources each run the row's length, so each gets its own height.
    tail_track = sources.track("tail", part_of(sources, 0.175))
    out_track = sources.track("out", part_of(sources, 0.5))
    nbias_track = sources.track("nbias", part_of(sources, 0.825))
    right_edge = sources.bbox().right
    bias_x = right_edge - bias.size().right
    m16_gate = bias_x + (bias.gates[0]["x0"] + bias.gates[0]["x1"]) / 2
    m18_drain = bias_x + [s["x"] for s in bias.stripes if s["net"] == "start"][0]
    pullup.at(m16_gate - pullup.stripes[0]["x"], sources.bbox().bottom - 0.5 + pullup.size().bottom)
    start_track = pullup.track("start", snap(pullup.stripes[0]["y1"] + 0.6), right=m18_drain - m16_gate)
    vdd_inner = pya.DBox(left_inner, min(pullup.bbox().bottom, sources.bbox().bottom) - CLEAR,
                         right_edge + CLEAR, vdd_top)
    sources.to_ring("vdd", vdd_inner.top)
    pullup.to_ring("vdd", vdd_inner.bottom)
    vdd_well = Ring(canvas, vdd_inner, "n", "sources")

    # Bias NMOS, right aligned under the sources
    bias_top = vdd_well.extent.bottom - 0.5 - RING
    bias.at(bias_x, bias_top - CLEAR + bias.size().bottom)
    rb_track = bias.track("rb_top", middle_of(bias))
    start_landing = bias.track("start", middle_of(bias))
    pbias_track = bias.track("pbias", snap(max(s["y1"] for s in bias.stripes) + 0.7))
    bias_inner = pya.DBox(bias.bbox().left - CLEAR, bias.bbox().bottom - CLEAR, vdd_inner.right, bias_top)
    bias.to_ring("vss", bias_inner.bottom)
    bias_ring = Ring(canvas, bias_inner, "p", "bias")

    # Input pair in the tail well, the gate straps of both rows facing the input lines between them
    pair_top = vdd_well.extent.bottom - 1.8 - 0.3 - RING
    upper.at(left_inner + CLEAR - upper.size().left, pair_top - CLEAR - upper.size().top)
    inn_line = snap(upper.y(upper.strap_bottom) - 0.8)
    inp_line = snap(inn_line - 1.0)
    lower.at(upper.trans.disp.x, snap(inp_line - 0.8 + lower.strap_bottom))
    tracks = {}
    for row in (upper, lower):
        tracks[row, "mirror"] = row.track("mirror", part_of(row, 0.3))
        tracks[row, "n1"] = row.track("n1", part_of(row, 0.7))
    pair_inner = pya.DBox(left_inner, lower.bbox().bottom - CLEAR,
                          max(upper.bbox().right, lower.bbox().right) + CLEAR, pair_top)
    upper.to_ring("tail", pair_inner.top)
    lower.to_ring("tail", pair_inner.bottom)
    pair_well = Ring(canvas, pair_inner, "n", "pair")

    # Mirror load and second stage
    sinks_top = pair_well.extent.bottom - 0.5 - RING
    spine_level = snap(sinks.strap_middle - 0.8)
    sinks.at(left_inner + CLEAR - sinks.size().left, sinks_top - CLEAR + spine_level - 0.2)
    n1_landing = sinks.track("n1", snap(min(s["y1"] for s in sinks.stripes if s["net"] == "n1") / 2))
    m6_out = sinks.track("out", snap(max(s["y1"] for s in sinks.stripes) / 2))
    sinks_inner = pya.DBox(left_inner, sinks.bbox().bottom - CLEAR, sinks.bbox().right + CLEAR, sinks_top)
    sinks.to_ring("vss", sinks_inner.bottom)
    sinks_ring = Ring(canvas, sinks_inner, "p", "sinks")

    # Cc: bottom plate tab on the left, top plate out to the right on TopMetal1
    cc, rz_size, rb_size = sizes.capacitor("Cc"), sizes.resistor("Rz"), sizes.resistor("RB")
    cap = canvas.pcell("cmim", {"model": "cap_cmim", "w": um(cc["w"]), "l": um(cc["l"])})
    rz = canvas.pcell("rppd", {"model": "res_rppd", "w": um(rz_size["w"]), "l": um(rz_size["l"]), "b": "0"})
    rz_pads = sorted(canvas.shapes_of(rz, M1), key=lambda b: b.bottom)
    rz_span = rz_pads[-1].center().y - rz_pads[0].center().y
    mim = canvas.shapes_of(cap, (36, 0))[0]
    plate = canvas.shapes_of(cap, M5)[0]
    cap_left = snap(max(sinks_ring.extent.right, pair_well.extent.right) + 2.5)
    cap_top = bias_ring.extent.bottom - 0.5 - (plate.top - mim.top)
    # A short capacitor still leaves Rz the height it needs beside it.
    cap_bottom = snap(min(cap_top - mim.height(), bias_ring.extent.bottom - 1.6 - rz_span - 1.2))
    shift = pya.DVector(cap_left - mim.left, cap_bottom - mim.bottom)
    canvas.place(cap, pya.DTrans(shift))
    mim, plate = mim.moved(shift), plate.moved(shift)
    island = pya.DPoint(snap(plate.right + 0.21 + 0.31), snap(mim.bottom + 1.2))
    canvas.box(TM1, mim.right - 2.0, island.y - 0.82, island.x + 0.82, island.y + 0.82)
    canvas.via(island.x, island.y, 0, 5, pads=(M1,))

    # Rz beside Cc, cap_top at its foot, out at its head
    canvas.place(rz, pya.DTrans(pya.DVector(island.x - rz_pads[0].center().x, island.y - rz_pads[0].center().y)))
    rz_top = pya.DPoint(island.x, island.y + rz_span)
    reach(canvas, rz_top.x, rz_top.y, 0, out_track[:2], out_track[2], 1)

    # RB along the bottom, rb_top at its right end under M12
    rb = canvas.pcell("rppd", {"model": "res_rppd", "w": um(rb_size["w"]), "l": um(rb_size["l"]), "b": "0"})
    turn = pya.DTrans(pya.DTrans.R90, pya.DVector(0, 0))
    rb_pads = sorted((b.transformed(turn) for b in canvas.shapes_of(rb, M1)), key=lambda b: b.left)
    rb_x = bias.stripe_x("rb_top")[-1]
    floor = min(plate.bottom, sinks_ring.extent.bottom) - 0.45
    shift = pya.DVector(rb_x - rb_pads[-1].center().x, floor - rb.dbbox().transformed(turn).top)
    canvas.place(rb, pya.DTrans(shift) * turn)
    rb_left, rb_right = rb_pads[0].center() + shift, rb_pads[-1].center() + shift
    canvas.via(rb_right.x, rb_right.y, 0, 2, pads=(M1,))
    canvas.wire(M3, [(rb_x, rb_right.y), (rb_x, rb_track[2])])
    canvas.via(rb_x, rb_track[2], 1, 2)
    joint = min(rb_left.x, sinks_ring.side("right"))
    canvas.wire(M1, [(rb_left.x, rb_left.y), (joint, rb_left.y), (joint, sinks_ring.side("bottom"))])

    # tail, from the drain of M5 nearest the middle of the pair
    middle = pair_well.tap.center().x
    x = min(sources.stripe_x("tail"), key=lambda x: abs(x - middle))
    # The tail lands in the middle of the ring's top side, so that both rows see the same ring.
    level, centre = pair_well.side("top"), snap(middle)
    canvas.via(x, tail_track[2], 1, 3)
    canvas.wire(M4, [(x, tail_track[2]), (x, level), (centre, level)], width=0.4)
    canvas.via(centre, level, 0, 3, pads=(M1,))

    # Drains of the pair: one Metal3 drop for each net through the tracks of both rows
    def drop(net, choices):
        spans = [tracks[row, net] for row in (upper, lower)]
        inside = [x for x in choices if all(span[0] + 0.2 <= x <= span[1] - 0.2 for span in spans)]
        if not inside:
            raise DrawingError(f"the floorplan no longer fits these sizes: no drop of {net} through both rows")
        return inside

    # mirror
    # Land between contact rows, since a pad beside the diode's own row would leave a Metal1 notch.
    strap = sinks.strap("mirror")
    x = drop("mirror", [x for x in sinks.gate_x("mirror") if strap[0] <= x <= strap[1]])[0]
    for row in (upper, lower):
        canvas.via(x, tracks[row, "mirror"][2], 1, 2)
    canvas.wire(M3, [(x, tracks[upper, "mirror"][2]), (x, strap[2])])
    canvas.via(x, strap[2], 0, 2)
    mirror_drop = x

    # n1 on a Metal2 spine over the mirror strap
    spine = sinks.y(spine_level)
    m4_drain = sinks.stripe_x("n1")[0]
    tab = snap(plate.left - 1.5)
    # The drop from the pair keeps clear of the vss joint on Metal3 up the sinks ring's right side
    # and of the mirror's drop, and the spine runs on to meet it.
    span = tracks[upper, "n1"]
    candidates = [snap(span[0] + 0.1 * k) for k in range(int((span[1] - span[0]) / 0.1) + 1)]
    clear = [x for x in drop("n1", candidates) if x <= sinks_ring.side("right") - 0.8 and abs(x - mirror_drop) >= 0.8]
    if not clear:
        raise DrawingError("the floorplan no longer fits these sizes: no drop of n1 clear of the vss joint")
    x = clear[-1]
    canvas.wire(M2, [(m4_drain, n1_landing[2]), (m4_drain, spine), (tab, spine)])
    if x > m4_drain:
        canvas.wire(M2, [(m4_drain, spine), (x, spine)])
    for row in (upper, lower):
        canvas.via(x, tracks[row, "n1"][2], 1, 2)
    canvas.wire(M3, [(x, tracks[upper, "n1"][2]), (x, spine)])
    # The spine itself encloses the via, and a pad would leave a notch beside the drain of M4.
    canvas.via(x, spine, 1, 2, pads=(M2,))
    x = sinks.gate_x("n1")[0]
    canvas.wire(M1, [(x, sinks.strap("n1")[2]), (x, spine)])
    canvas.via(x, spine, 0, 1)
    middle = snap((plate.bottom + plate.top) / 2)
    canvas.box(M5, tab - 0.5, min(spine - 0.5, middle), plate.left + 0.3, max(spine + 0.5, middle))
    canvas.via(tab, spine, 1, 4, pads=(M5,))

    # out
    # The drain of M6 nearest the drains of M7 keeps the join short and away from the tab of Cc.
    nearest = min(sinks.stripe_x("out"), key=lambda x: max(out_track[0] - x, x - out_track[1], 0))
    reach(canvas, nearest, m6_out[2], 1, out_track[:2], out_track[2], 1)

    # nbias, pbias, start and the pull-up's gate, down from the vdd well
    nbias_strap = bias.strap("nbias")
    reach(canvas, sources.stripe_x("nbias")[0], nbias_track[2], 1, nbias_strap[:2], nbias_strap[2], 0)
    x = within(snap(bias.stripe_x("pbias")[-1] - 0.7), pbias_track, "pbias")
    canvas.via(x, sources.strap("pbias")[2], 0, 2)
    canvas.wire(M3, [(x, sources.strap("pbias")[2]), (x, pbias_track[2])])
    canvas.via(x, pbias_track[2], 1, 2)
    for x, y, lower_metal in [(m16_gate, bias.strap("start")[2], 0), (m18_drain, start_landing[2], 1)]:
        canvas.via(x, start_track[2], 1, 2)
        canvas.wire(M3, [(x, start_track[2]), (x, y)])
        canvas.via(x, y, lower_metal, 2)
    x0, x1, y = pullup.strap("vss")
    x = snap(x1 - 1.0)
    canvas.via(x, y, 0, 2)
    canvas.wire(M3, [(x, y), (x, bias_ring.side("top"))])
    canvas.via(x, bias_ring.side("top"), 0, 2)

    # vss: the two ptap rings joined
    corner = pya.DPoint(sinks_ring.side("right"), sinks_ring.side("top"))
    joint = pya.DPoint(bias_ring.side("left"), bias_ring.side("bottom"))
    canvas.via(corner.x, corner.y, 0, 2)
    canvas.wire(M3, [(corner.x, corner.y), (corner.x, joint.y)])
    canvas.via(corner.x, joint.y, 1, 2)
    canvas.wire(M2, [(corner.x, joint.y), (joint.x, joint.y)])
    canvas.via(joint.x, joint.y, 0, 1)

    # Inputs: a Metal1 stub from each gate strap to its Metal2 line, which leaves to the left
    edge = 0.2
    lines = {"inn": inn_line, "inp": inp_line}
    taken = []
    for net, line in lines.items():
        right = edge
        for row in (upper, lower):
            for which, (x0, x1) in enumerate(row.straps[net]):
                # Stubs of the two rows that cross each other's line sit at different gates.
                gates = [x for x in row.gate_x(net) if row.x(x0) <= x <= row.x(x1)]
                x = next((x for x in gates if all(abs(x - other) >= 0.8 for other in taken)), None)
                if x is None:
                    raise DrawingError(f"the floorplan no longer fits these sizes: no room for a stub of {net}")
                taken.append(x)
                canvas.wire(M1, [(x, row.strap(net, which)[2]), (x, line)], width=0.2)
                canvas.via(x, line, 0, 1)
                right = max(right, x)
        canvas.wire(M2, [(edge, line), (right, line)])
        canvas.label(M2, net, edge + 0.2, line)

    canvas.label(M1, "vdd", vdd_well.tap.center().x, vdd_well.side("top"))
    canvas.label(M1, "vss", sinks_ring.tap.center().x, sinks_ring.side("bottom"))
    canvas.label(M2, "out", snap((out_track[0] + out_track[1]) / 2), out_track[2])

    # Bounding box from the origin
    extent = canvas.top.dbbox()
    canvas.shift = pya.DTrans(pya.DVector(-extent.left, -extent.bottom))
    canvas.top.transform(canvas.shift)
    return canvas


def main():
    canvas = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    extent = canvas.top.dbbox()
    print(f"area_um2 = {extent.width() * extent.height():.1f}")
    # The inner edge of each tap ring, for the tests of our own layout rules.
    for ring in canvas.rings:
        box = ring.inner.transformed(canvas.shift)
        print(f"ring {ring.name} {ring.kind} inner ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})")
    if "gds" not in globals():
        picture(GDS, PNG)


main()
