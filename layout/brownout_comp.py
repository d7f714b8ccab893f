"""Floorplan of the brown-out comparator and its bias cell, drawn into build/gds/brownout_comp.gds."""
import itertools
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from placement import (CLEAR, M1, M2, M3, M4, RING, Canvas, Device, DrawingError, Ring, Row, Sizes,  # noqa: E402
                       picture, reach, snap, um, within)

ROOT = Path(__file__).resolve().parent.parent
SIZES = Path(globals().get("sizes") or ROOT / "sizing" / "brownout_comp.toml")
# The bias cell is the OTA's, so its sizes come from the OTA's record.
BIAS_SIZES = Path(globals().get("bias_sizes") or ROOT / "sizing" / "miller_ota.toml")
GDS = Path(globals().get("gds") or ROOT / "build" / "gds" / "brownout_comp.gds")
PNG = ROOT / "build" / "brownout_comp.png"

# The four loads by their drain net and gate net. M8 and M9 are the cross-coupled pair.
LOAD_DRAIN = {"M3": "n1a", "M8": "n1a", "M4": "n1b", "M9": "n1b"}
LOAD_GATE = {"M3": "n1a", "M9": "n1a", "M4": "n1b", "M8": "n1b"}
LOAD_MIRROR = {"M3": "M4", "M4": "M3", "M8": "M9", "M9": "M8"}


def dummy_of(params):
    """One finger of a unit, for a dummy whose every terminal is tied to one net."""
    return dict(params, w=round(params["w"] / params["ng"], 6), ng=1)


def source_row(canvas, sizes, bias_sizes):
    """The mirror M20 and M7 at the left end, sharing their source, then M14, M5 and M15 as units of one
    PMOS, the units of M5 in pairs that share a drain, with a dummy at each end."""
    nets = {"M20": "mirror", "M7": "o2", "M5": "tail", "M14": "pbias", "M15": "nbias"}
    gates = {"M20": "mirror", "M7": "mirror"}
    units = {name: sizes.units(name) for name in ("M20", "M7", "M5")}
    units.update({name: bias_sizes.units(name) for name in ("M14", "M15")})
    shapes = {(unit["w"], unit["l"]) for _, unit in units.values()}
    if len(shapes) != 1 or any(unit["ng"] != 1 for _, unit in units.values()):
        raise DrawingError("M20, M7, M5, M14 and M15 are not units of one single-finger PMOS")
    if units["M20"][0] != 1 or units["M7"][0] != 1:
        raise DrawingError("M20 and M7 are not one unit each")
    unit = units["M5"][1]

    def device(name, mirror=False):
        return Device(name, unit, gates.get(name, "pbias"), "vdd", nets[name], mirror=mirror)

    count = units["M5"][0]
    tail = [device("M5", mirror=bool(k % 2)) for k in range(count)]
    parts = [Device("dummy", unit, "vdd", "vdd", "vdd", gate_side="ring"), device("M20", mirror=True), device("M7")]
    parts += [device("M14", mirror=True) for _ in range(units["M14"][0])]
    parts += tail
    parts += [device("M15") for _ in range(units["M15"][0])]
    parts.append(Device("dummy", unit, "vdd", "vdd", "vdd", gate_side="ring"))
    return Row(canvas, parts)


def pair_rows(canvas, sizes):
    """M1 (A) and M2 (B) in an even count of units each, ABBAAB over BAABBA for six, so that both rows
    together hold every unit place once for each device, with a dummy at each row end."""
    count, unit = sizes.units("M1")
    if (count, unit) != sizes.units("M2") or count % 2 or unit["ng"] % 2:
        raise DrawingError("M1 and M2 are not an even count of equal units each with a source at both ends")
    a = Device("M1", unit, "inn", "tail", "n1a")
    b = Device("M2", unit, "inp", "tail", "n1b")
    end = Device("dummy", dummy_of(unit), "tail", "tail", "tail", gate_side="ring")
    upper = [a if (place + 1) // 2 % 2 == 0 else b for place in range(count)]
    lower = [b if part is a else a for part in upper]
    return Row(canvas, [end] + upper + [end]), Row(canvas, [end] + lower + [end], flip=True)


def load_order(counts):
    """The loads' units in one row about a middle dummy, each half in pairs that share a drain, the right
    half the mirror image of the left with M3 and M4, M8 and M9 exchanged. Of the orders in which all four
    devices have their centroid on the middle, the one with the fewest gate straps."""
    half = counts["M3"] + counts["M8"]
    if counts["M3"] != counts["M4"] or counts["M8"] != counts["M9"] or half % 2:
        raise DrawingError("the loads don't split into two mirrored halves of drain-sharing pairs")
    pairs = [(first, second) for first in LOAD_DRAIN for second in LOAD_DRAIN
             if LOAD_DRAIN[first] == LOAD_DRAIN[second]]
    best = None
    for choice in itertools.product(pairs, repeat=half // 2):
        left = [name for pair in choice for name in pair]
        order = left + ["dummy"] + [LOAD_MIRROR[name] for name in reversed(left)]
        places = {name: [k for k, other in enumerate(order) if other == name] for name in LOAD_DRAIN}
        if any(len(places[name]) != counts[name] or sum(places[name]) != half * counts[name] for name in places):
            continue
        gates = [LOAD_GATE.get(name) for name in order]
        straps = 1 + sum(1 for one, other in zip(gates, gates[1:]) if one != other)
        if best is None or straps < best[0]:
            best = (straps, order)
    if best is None:
        raise DrawingError("the loads have no common-centroid order in one row")
    return best[1]


def load_row(canvas, sizes):
    """M3, M4, M8 and M9 as single-finger units of one NMOS in common centroid, with a dummy at each end and
    one in the middle. Every strap is wired to its drain track by the caller."""
    units = {name: sizes.units(name) for name in LOAD_DRAIN}
    shapes = {(unit["w"], unit["l"], unit["ng"]) for _, unit in units.values()}
    if len(shapes) != 1 or units["M3"][1]["ng"] != 1:
        raise DrawingError("M3, M4, M8 and M9 are not units of one single-finger NMOS")
    unit = units["M3"][1]
    order = load_order({name: count for name, (count, _) in units.items()})
    parts = [Device("dummy", unit, "vss", "vss", "vss", gate_side="ring")]
    for place, name in enumerate(order):
        if name == "dummy":
            parts.append(Device("dummy", unit, "vss", "vss", "vss", gate_side="ring"))
            continue
        # Units alternate in orientation so that each pair shares its drain and each neighbour its source.
        second = (place if place < len(order) // 2 else place - len(order) // 2 - 1) % 2
        parts.append(Device(name, unit, LOAD_GATE[name], "vss", LOAD_DRAIN[name], mirror=bool(second)))
    parts.append(Device("dummy", unit, "vss", "vss", "vss", gate_side="ring"))
    # A drain that M3 shares with M8 lies between a strap of n1a and one of n1b, where the row's own
    # join of a diode would come 0.11 um from the other strap, so the caller wires every strap instead.
    return Row(canvas, parts, join=False), order


def track_to(row, net, y, *targets):
    """A drain track of net at local y that also reaches each global x of targets, 0.3 um past it."""
    xs = row.stripe_x(net)
    return row.track(net, y, left=max(0.0, min(xs) - min(targets) + 0.1),
                     right=max(0.0, max(targets) - max(xs) + 0.1))


def free_x(choices, taken, what):
    """The first of choices at least 0.8 um from every x taken, which it then joins."""
    x = next((x for x in choices if all(abs(x - other) >= 0.8 for other in taken)), None)
    if x is None:
        raise DrawingError(f"the floorplan no longer fits these sizes: no room for {what}")
    taken.append(x)
    return x


def draw():
    sizes, bias_sizes = Sizes(SIZES), Sizes(BIAS_SIZES)
    canvas = Canvas("brownout_comp")
    bias_mos = {name: bias_sizes.mos(name) for name in ("M12", "M13", "M16", "M17", "M18")}
    mos = {name: sizes.mos(name) for name in ("M6", "M19", "M21", "M10", "M11", "M12", "M13")}
    gap = 1.0

    # Rows
    sources = source_row(canvas, sizes, bias_sizes)
    pullup = Row(canvas, [Device("M17", bias_mos["M17"], "vss", "vdd", "start", mirror=True)], flip=True)
    inverter_pmos = Row(canvas, [Device("M11", mos["M11"], "o2", "vdd", "o3"), gap,
                               Device("M13", mos["M13"], "o3", "vdd", "out")])
    upper, lower = pair_rows(canvas, sizes)
    loads, order = load_row(canvas, sizes)
    bias = Row(canvas, [Device("M10", mos["M10"], "o2", "vss", "o3"), gap,
                        Device("M12", mos["M12"], "o3", "vss", "out"), 2 * gap,
                        Device("M16", bias_mos["M16"], "start", "vss", "pbias"), gap,
                        Device("M18", bias_mos["M18"], "nbias", "vss", "start"), gap,
                        Device("M13", bias_mos["M13"], "nbias", "vss", "nbias"), gap,
                        Device("M12", bias_mos["M12"], "nbias", "rb_top", "pbias")], flip=True)
    stage = Row(canvas, [Device("M19", mos["M19"], "n1a", "vss", "mirror", mirror=True),
                         Device("M6", mos["M6"], "n1b", "vss", "o2"), Device("M21", mos["M21"], "pbias", "vss", "o2")])
    left_inner = 0.3 + RING
    part_of = lambda row, share: snap(min(s["y1"] for s in row.stripes) * share)

    # Columns: the pair's well on the left, the vdd well, the bias cell and the inverters right of it. The
    # two n-wells are on different potentials, so they keep 1.8 um apart.
    pair_x = left_inner + CLEAR - upper.size().left
    pair_right = pair_x + max(upper.size().right, lower.size().right) + CLEAR
    bias_left = pair_right + RING + 0.3 + 1.8 + 0.3 + RING
    bias_x = bias_left + CLEAR - bias.size().left
    loads_x = left_inner + CLEAR - loads.size().left
    gate_of = lambda row, x, k: x + (row.gates[k]["x0"] + row.gates[k]["x1"]) / 2
    inverters_x = gate_of(bias, bias_x, 0) - gate_of(inverter_pmos, 0, 0)
    sources_left = inverters_x + inverter_pmos.size().right + 1.0
    right_inner = max(bias_x + bias.size().right, loads_x + loads.size().right,
                      sources_left + sources.size().right - sources.size().left) + CLEAR
    if abs(gate_of(inverter_pmos, inverters_x, 1) - gate_of(bias, bias_x, 1)) > 1e-6:
        raise DrawingError("the inverters' PMOS and NMOS gates don't line up")

    # vdd well: the current sources at the right, the inverters' PMOS at the left, the pull-up under the sources
    vdd_top = -0.3 - RING
    sources.at(right_inner - CLEAR - sources.size().right, vdd_top - CLEAR - sources.size().top)
    inverter_pmos.at(inverters_x, vdd_top - CLEAR - inverter_pmos.size().top)
    if inverter_pmos.bbox().right > sources.bbox().left - 1.0:
        raise DrawingError("the floorplan no longer fits these sizes: the inverters meet the current sources")
    m16_gate = gate_of(bias, bias_x, 2)
    m18_drain = bias_x + [s["x"] for s in bias.stripes if s["net"] == "start"][0]
    pullup.at(m16_gate - pullup.stripes[0]["x"], sources.bbox().bottom - 0.5 + pullup.size().bottom)
    start_track = pullup.track("start", snap(pullup.stripes[0]["y1"] + 0.6), right=m18_drain - m16_gate)
    vdd_bottom = min(pullup.bbox().bottom, sources.bbox().bottom, inverter_pmos.bbox().bottom) - CLEAR
    vdd_inner = pya.DBox(bias_left, vdd_bottom, right_inner, vdd_top)
    sources.to_ring("vdd", vdd_inner.top)
    inverter_pmos.to_ring("vdd", vdd_inner.top)
    pullup.to_ring("vdd", vdd_inner.bottom)
    vdd_well = Ring(canvas, vdd_inner, "n", "sources")

    # Bias cell and the inverters' NMOS under the vdd well
    bias_top = vdd_well.extent.bottom - 0.5 - RING
    bias.at(bias_x, bias_top - CLEAR + bias.size().bottom)

    # Input pair in the tail well, the gate straps of both rows facing the input lines between them
    pair_top = vdd_top
    upper.at(pair_x, pair_top - CLEAR - upper.size().top)
    inn_line = snap(upper.y(upper.strap_bottom) - 0.8)
    inp_line = snap(inn_line - 1.0)
    lower.at(pair_x, snap(inp_line - 0.8 + lower.strap_bottom))
    tracks = {}
    for row in (upper, lower):
        tracks[row, "n1a"] = row.track("n1a", part_of(row, 0.3))
        tracks[row, "n1b"] = row.track("n1b", part_of(row, 0.7))
    pair_inner = pya.DBox(left_inner, lower.bbox().bottom - CLEAR, pair_right, pair_top)
    upper.to_ring("tail", pair_inner.top)
    lower.to_ring("tail", pair_inner.bottom)
    pair_well = Ring(canvas, pair_inner, "n", "pair")

    # Columns of the sources and the inverters that run down through the bias row
    m7_drain = sources.stripe_x("o2")[0]
    o2_drop = snap(m7_drain - 1.0)
    mirror_drop = snap(sources.stripe_x("mirror")[0] + 1.0)
    o2_gate, o3_gate = gate_of(bias, bias_x, 0), gate_of(bias, bias_x, 1)
    out_drop = snap(bias.stripe_x("out")[0] + 0.8)

    # Inverter and bias tracks
    rb_track = bias.track("rb_top", snap(min(s["y1"] for s in bias.stripes) / 2))
    start_landing = bias.track("start", snap(min(s["y1"] for s in bias.stripes) / 2))
    bias_stripes = [s for s in bias.stripes if s["net"] in ("pbias", "rb_top", "start", "nbias")]
    pbias_level = snap(max(s["y1"] for s in bias_stripes) + 0.7)
    # Each inverter's drain tracks, o3 near the strap and out near the far end of the drain rows
    far = lambda row: snap(max(s["y1"] for s in row.stripes if s["net"] == "out") - 0.45)
    o3_low = track_to(bias, "o3", 0.45, o3_gate + 0.2)
    out_low = track_to(bias, "out", far(bias), out_drop)
    o3_high = track_to(inverter_pmos, "o3", 0.45, o3_gate + 0.2)
    out_high = track_to(inverter_pmos, "out", far(inverter_pmos), out_drop)
    o2_high = track_to(sources, "o2", part_of(sources, 0.5), o2_drop)
    mirror_high = track_to(sources, "mirror", part_of(sources, 0.5), mirror_drop)
    tail_track = sources.track("tail", part_of(sources, 0.175))
    nbias_track = sources.track("nbias", part_of(sources, 0.825))

    # M6 under M7, the column from M7 over the gate left of M6's drain, sharing the bias ring's bottom
    # side. The tracks' heights are M6's, since the keeper M21 is narrower.
    stage_top = bias.bbox().bottom - CLEAR - RING
    m6_drain = next(s["x"] for s in stage.stripes if s["net"] == "o2")
    under = max((g["x0"] + g["x1"]) / 2 for g in stage.gates if g["x1"] < m6_drain and g["net"] == "n1b")
    stage_x = snap(o2_drop - under)
    stage_x = min(max(stage_x, bias_left + CLEAR - stage.size().left), right_inner - CLEAR - stage.size().right)
    stage.at(stage_x, stage_top - CLEAR - stage.size().top)
    stage_height = max(s["y1"] for s in stage.stripes)
    o2_low = track_to(stage, "o2", snap(stage_height * 0.85), min(o2_drop, o2_gate) - 0.2)
    mirror_low = track_to(stage, "mirror", snap(stage_height * 0.2), mirror_drop)
    if not o2_low[0] + 0.2 <= o2_drop <= o2_low[1] - 0.2:
        raise DrawingError("the floorplan no longer fits these sizes: M6 lies away from M7")
    if not mirror_low[0] + 0.2 <= mirror_drop <= mirror_low[1] - 0.2:
        raise DrawingError("the floorplan no longer fits these sizes: M19 lies away from M20")
    bias_inner = pya.DBox(bias_left, stage_top + RING, right_inner, bias_top)
    stage_inner = pya.DBox(bias_left, stage.bbox().bottom - CLEAR, right_inner, stage_top)
    bias.to_ring("vss", bias_inner.bottom)
    stage.to_ring("vss", stage_inner.top)
    bias_ring = Ring(canvas, bias_inner, "p", "bias")
    stage_ring = Ring(canvas, stage_inner, "p", "stage")

    # Loads along the bottom, their straps facing RB and their drain tracks facing the pair
    top = max(s["y1"] for s in loads.stripes)
    n1a_level, n1b_level = snap(top + 0.75), snap(top + 1.35)
    loads_top = min(pair_well.extent.bottom, stage_ring.extent.bottom) - 0.5 - RING
    loads.at(loads_x, loads_top - CLEAR - max(loads.size().top, n1b_level + 0.2))

    # Metal3 columns down into the loads ring: RB's, one for each strap, each of the pair's drains, the gate of M6
    rb_x = bias.stripe_x("rb_top")[-1]
    taken = [rb_x]
    columns = []
    for net, spans in loads.straps.items():
        for which, (x0, x1) in enumerate(spans):
            gates = [x for x in loads.gate_x(net) if loads.x(x0) <= x <= loads.x(x1)]
            x = free_x(sorted(gates, key=lambda x: -min(abs(x - other) for other in taken)), taken,
                       f"a strap of {net}")
            columns.append((net, which, x))
    drops = {}
    for net in ("n1a", "n1b"):
        spans = [tracks[row, net] for row in (upper, lower)]
        span = tracks[upper, net]
        choices = [snap(span[0] + 0.1 * k) for k in range(int((span[1] - span[0]) / 0.1) + 1)]
        inside = [x for x in choices if all(s[0] + 0.2 <= x <= s[1] - 0.2 for s in spans)]
        drops[net] = free_x(inside, taken, f"a drop of {net} through both rows")
    along = lambda net: [snap(x0 + 0.15 + 0.1 * k) for x0, x1, _ in [stage.strap(net)]
                         for k in range(int((x1 - x0 - 0.3) / 0.1) + 1)]
    m6_gate = free_x(stage.gate_x("n1b") + along("n1b"), taken, "the gate of M6")
    m19_gate = free_x(stage.gate_x("n1a") + along("n1a"), taken, "the gate of M19")
    ends = {net: [x for other, _, x in columns if other == net] + [drops[net]] for net in drops}
    n1a_track = track_to(loads, "n1a", n1a_level, *ends["n1a"], m19_gate)
    n1b_track = track_to(loads, "n1b", n1b_level, *ends["n1b"], m6_gate)
    loads_inner = pya.DBox(left_inner, loads.bbox().bottom - CLEAR, right_inner, loads_top)
    loads.to_ring("vss", loads_inner.top)
    loads_ring = Ring(canvas, loads_inner, "p", "loads")

    # RB along the bottom, rb_top at its right end under M12 of the bias cell
    rb_size = bias_sizes.resistor("RB")
    rb = canvas.pcell("rppd", {"model": "res_rppd", "w": um(rb_size["w"]), "l": um(rb_size["l"]), "b": "0"})
    turn = pya.DTrans(pya.DTrans.R90, pya.DVector(0, 0))
    rb_pads = sorted((b.transformed(turn) for b in canvas.shapes_of(rb, M1)), key=lambda b: b.left)
    floor = loads_ring.extent.bottom - 0.45
    shift = pya.DVector(rb_x - rb_pads[-1].center().x, floor - rb.dbbox().transformed(turn).top)
    canvas.place(rb, pya.DTrans(shift) * turn)
    rb_left, rb_right = rb_pads[0].center() + shift, rb_pads[-1].center() + shift
    canvas.via(rb_right.x, rb_right.y, 0, 2, pads=(M1,))
    canvas.wire(M3, [(rb_x, rb_right.y), (rb_x, rb_track[2])])
    canvas.via(rb_x, rb_track[2], 1, 2)
    joint = max(rb_left.x, loads_ring.side("left"))
    canvas.wire(M1, [(rb_left.x, rb_left.y), (joint, rb_left.y), (joint, loads_ring.side("bottom"))])

    # RO under RB from the same left end, which both tie to vss. Its right end reaches out on Metal4,
    # which nothing else crosses here.
    ro_size = sizes.resistor("RO")
    ro = canvas.pcell(ro_size["model"], {"model": f"res_{ro_size['model']}", "w": um(ro_size["w"]),
                                         "l": um(ro_size["l"]), "b": "0"})
    ro_pads = sorted((b.transformed(turn) for b in canvas.shapes_of(ro, M1)), key=lambda b: b.left)
    ro_box = ro.dbbox().transformed(turn)
    ro_shift = pya.DVector(rb_left.x - ro_pads[0].center().x,
                           rb.dbbox().transformed(turn).bottom + shift.y - 1.0 - ro_box.top)
    canvas.place(ro, pya.DTrans(ro_shift) * turn)
    ro_left, ro_right = ro_pads[0].center() + ro_shift, ro_pads[-1].center() + ro_shift
    if ro_right.x > rb_x - 1.5:
        raise DrawingError("the floorplan no longer fits these sizes: RO reaches RB's column")
    canvas.wire(M1, [(ro_left.x, ro_left.y), (rb_left.x, rb_left.y)])
    canvas.via(out_drop, out_low[2], 1, 3)
    canvas.wire(M4, [(out_drop, out_low[2]), (out_drop, ro_right.y), (ro_right.x, ro_right.y)])
    canvas.via(ro_right.x, ro_right.y, 0, 3, pads=(M1,))

    # tail, from the drain of M5 nearest the pair, into the middle of the pair ring's top side
    middle = pair_well.tap.center().x
    x = min(sources.stripe_x("tail"), key=lambda x: abs(x - middle))
    level, centre = pair_well.side("top"), snap(middle)
    canvas.via(x, tail_track[2], 1, 3)
    canvas.wire(M4, [(x, tail_track[2]), (x, level), (centre, level)], width=0.4)
    canvas.via(centre, level, 0, 3, pads=(M1,))

    for net, target in (("n1a", n1a_track), ("n1b", n1b_track)):
        x = drops[net]
        for row in (upper, lower):
            canvas.via(x, tracks[row, net][2], 1, 2)
        canvas.wire(M3, [(x, tracks[upper, net][2]), (x, target[2])])
        canvas.via(x, target[2], 1, 2)

    # n1b to the gate of M6 and n1a to the gate of M19
    for net, x, track in (("n1b", m6_gate, n1b_track), ("n1a", m19_gate, n1a_track)):
        y = stage.strap(net)[2]
        canvas.via(x, y, 0, 2)
        canvas.wire(M3, [(x, y), (x, track[2])])
        canvas.via(x, track[2], 1, 2)

    # The loads' straps, each to its own drain track. M3 and M4 are diodes by these joins.
    for net, which, x in columns:
        target = {"n1a": n1a_track, "n1b": n1b_track}[net]
        y = loads.strap(net, which)[2]
        canvas.via(x, y, 0, 2)
        canvas.wire(M3, [(x, y), (x, target[2])])
        canvas.via(x, target[2], 1, 2)

    # mirror: M20 down to M19
    canvas.via(mirror_drop, mirror_high[2], 1, 2)
    canvas.wire(M3, [(mirror_drop, mirror_high[2]), (mirror_drop, mirror_low[2])])
    canvas.via(mirror_drop, mirror_low[2], 1, 2)

    # o2: M7 down to M6, and along M6's track to the first inverter's gates
    canvas.via(o2_drop, o2_high[2], 1, 2)
    canvas.wire(M3, [(o2_drop, o2_high[2]), (o2_drop, o2_low[2])])
    canvas.via(o2_drop, o2_low[2], 1, 2)
    p_strap, n_strap = inverter_pmos.strap("o2")[2], bias.strap("o2")[2]
    canvas.via(o2_gate, p_strap, 0, 2)
    canvas.via(o2_gate, n_strap, 0, 2)
    canvas.wire(M3, [(o2_gate, p_strap), (o2_gate, o2_low[2])])
    canvas.via(o2_gate, o2_low[2], 1, 2)

    # o3: both drains of the first inverter and the gates of the second
    p_strap, n_strap = inverter_pmos.strap("o3")[2], bias.strap("o3")[2]
    for y, lower_metal in [(o3_high[2], 1), (p_strap, 0), (n_strap, 0), (o3_low[2], 1)]:
        canvas.via(o3_gate, y, lower_metal, 2)
    canvas.wire(M3, [(o3_gate, o3_high[2]), (o3_gate, o3_low[2])])

    # out
    canvas.via(out_drop, out_high[2], 1, 2)
    canvas.via(out_drop, out_low[2], 1, 2)
    canvas.wire(M3, [(out_drop, out_high[2]), (out_drop, out_low[2])])

    # pbias up from the keeper's gate, at the first place along it clear of the columns through the bias row
    y = stage.strap("pbias")[2]
    columns_through = [o2_drop, mirror_drop, o2_gate, o3_gate, out_drop, m16_gate, m18_drain,
                       sources.stripe_x("nbias")[0], snap(bias.stripe_x("pbias")[-1] - 0.7)]
    m21_gate = free_x(along("pbias"), columns_through, "the gate of M21")
    pbias_track = track_to(bias, "pbias", pbias_level, m21_gate)
    canvas.via(m21_gate, y, 0, 2)
    canvas.wire(M3, [(m21_gate, y), (m21_gate, pbias_track[2])])
    canvas.via(m21_gate, pbias_track[2], 1, 2)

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

    # vss: the stage ring's bottom side to the loads ring's top side
    x = stage_ring.side("left")
    canvas.via(x, stage_ring.side("bottom"), 0, 1)
    canvas.wire(M2, [(x, stage_ring.side("bottom")), (x, loads_ring.side("top"))])
    canvas.via(x, loads_ring.side("top"), 0, 1)

    # Inputs: a Metal1 stub from each gate strap to its Metal2 line, which leaves to the left
    edge = 0.2
    lines = {"inn": inn_line, "inp": inp_line}
    stubs = []
    for net, line in lines.items():
        right = edge
        for row in (upper, lower):
            for which, (x0, x1) in enumerate(row.straps[net]):
                # Stubs of the two rows that cross each other's line sit at different gates.
                gates = [x for x in row.gate_x(net) if row.x(x0) <= x <= row.x(x1)]
                x = free_x(gates, stubs, f"a stub of {net}")
                canvas.wire(M1, [(x, row.strap(net, which)[2]), (x, line)], width=0.2)
                canvas.via(x, line, 0, 1)
                right = max(right, x)
        canvas.wire(M2, [(edge, line), (right, line)])
        canvas.label(M2, net, edge + 0.2, line)

    canvas.label(M1, "vdd", vdd_well.tap.center().x, vdd_well.side("top"))
    canvas.label(M1, "vss", loads_ring.tap.center().x, loads_ring.side("bottom"))
    canvas.label(M2, "out", snap((out_low[0] + out_low[1]) / 2), out_low[2])
    # The hyst bench probes the first stage's outputs by these names.
    for net, track in (("n1a", n1a_track), ("n1b", n1b_track)):
        canvas.label(M2, net, snap((track[0] + track[1]) / 2), track[2])

    # Bounding box from the origin
    extent = canvas.top.dbbox()
    canvas.shift = pya.DTrans(pya.DVector(-extent.left, -extent.bottom))
    canvas.top.transform(canvas.shift)
    canvas.order = order
    return canvas


def main():
    canvas = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    extent = canvas.top.dbbox()
    print(f"area_um2 = {extent.width() * extent.height():.1f}")
    print(f"loads {' '.join(canvas.order)}")
    # The inner edge of each tap ring, for the tests of our own layout rules.
    for ring in canvas.rings:
        box = ring.inner.transformed(canvas.shift)
        print(f"ring {ring.name} {ring.kind} inner ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})")
    if "gds" not in globals():
        picture(GDS, PNG)


main()
