"""Our own layout rules on a GDS of the kit: guard rings, LU.b and wide-line spacing (doc/layout_rules.md).

Run as `klayout -zz -rd gds=FILE -r naspole/rules/check.py`. It prints each ring, each violation and each
figure, and a last line `rules: pass` or `rules: fail`. A failure or an input it can't read exits with 1.
"""
import math
import os
import re
from pathlib import Path

import pya

LAYERS_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TIE_REACH = 20.0
# Each wide-line rule: the metals, the width a line must exceed, the least space beside it and the
# parallel run it must exceed.
WIDE_RULES = [
    (("Metal1",), 0.3, 0.22, 1.0),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 0.24, 1.0),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 0.6, 10.0),
    (("TopMetal2",), 5.0, 5.0, 50.0),
]
# The metals and their vias from the contact up, for the connectivity of the rings.
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]
LABELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# Sides of the disc that LU.b grows each tie by. Its corners lie on the circle, so a point within
# 20 cos(pi / 256) um, 1.5 nm short of 20 um, is always taken as reached.
DISC_SIDES = 256


class RuleError(Exception):
    """An input that the rules can't read, or a failed rule. KLayout exits with 1 on it."""


def kit_layers(path):
    """The kit's layer numbers by name, as NAME.drawing and NAME.text, from its KLayout layer properties."""
    if not path.is_file():
        raise RuleError(f"{path} is missing, so the kit's layer numbers are unknown")
    found = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", path.read_text()):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            found[name] = (int(match.group(1)), int(match.group(2)))
    return found


class Design:
    def __init__(self, gds, numbers):
        if not gds or not Path(gds).is_file():
            raise RuleError(f"{gds or 'no GDS'} is missing; give it with -rd gds=FILE")
        self.layout = pya.Layout()
        self.layout.read(str(gds))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{gds} has {len(tops)} top cells, not one")
        self.top, self.numbers = tops[0], numbers
        self.dbu = self.layout.dbu

    def number(self, name):
        if name not in self.numbers:
            raise RuleError(f"the kit has no layer {name}")
        return self.numbers[name]

    def index(self, name):
        """The layer's index in the layout, made empty where the GDS has no shape on it."""
        layer, datatype = self.number(name)
        return self.layout.layer(layer, datatype)

    def region(self, name):
        return pya.Region(self.top.begin_shapes_rec(self.index(f"{name}.drawing"))).merged()

    def um(self, value):
        return round(value / self.dbu)

    def place(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"


class Connectivity:
    """Nets of the taps, diffusions and metals, named by the labels on the metals."""

    def __init__(self, design, regions):
        self.design = design
        self.l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(design.layout, design.top, []))
        self.layers = {}
        for name in STACK + ["Cont"]:
            self.layers[name] = self.l2n.make_layer(design.index(f"{name}.drawing"), name)
        for name, region in regions.items():
            layer = self.l2n.make_layer(name)
            layer.insert(region)
            self.layers[name] = layer
        for name in self.layers:
            self.l2n.connect(self.layers[name])
        for name in regions:
            self.l2n.connect(self.layers[name], self.layers["Cont"])
        self.l2n.connect(self.layers["Cont"], self.layers["Metal1"])
        for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            self.l2n.connect(self.layers[lower], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[upper])
        for name in LABELS:
            text = self.l2n.make_text_layer(design.index(f"{name}.text"), f"{name}_text")
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()

    def net(self, name, polygon):
        """The net of a shape of a tap or diffusion layer, probed at a point inside it."""
        point = inner_point(polygon)
        net = self.l2n.probe_net(self.layers[name], point)
        if net is None:
            raise RuleError(f"no net found on {name} at {point}")
        return net


def net_name(net):
    """The net's label, or unnamed for a net that no label names."""
    name = net.expanded_name()
    return "unnamed" if name.startswith("$") else name


def inner_point(polygon):
    """A point inside a polygon: the middle of its first edge, moved half a unit inwards."""
    for edge in polygon.each_edge():
        middle = pya.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            probe = pya.Point(middle.x + dx, middle.y + dy)
            if polygon.inside(probe):
                return probe
    return polygon.bbox().center()


def segment_distance(a, b):
    """The least distance between two edges in database units."""
    if a.intersects(b):
        return 0.0
    return min(a.distance_abs(b.p1), a.distance_abs(b.p2), b.distance_abs(a.p1), b.distance_abs(a.p2))


def holes_of(polygon):
    return [pya.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def guard_rings(design, layers, violations, figures):
    """Each MOS gate inside a closed ring of its tap, in its own well, tied to the ring's potential."""
    gates = layers["Activ"] & layers["GatPoly"]
    wells = list(layers["NWell"].each())
    connectivity = Connectivity(design, {"ptap": layers["ptap"], "ntap": layers["ntap"], "pdiff": layers["pdiff"],
                                         "ndiff": layers["ndiff"]})
    rings = []
    for tap in ("ptap", "ntap"):
        for polygon in layers[tap].each():
            for hole in holes_of(polygon):
                net = connectivity.net(tap, polygon)
                rings.append({"tap": tap, "polygon": polygon, "hole": hole, "devices": 0, "diffusion": set(),
                              "net": net.cluster_id, "name": net_name(net)})
    margins = []
    for gate in gates.each():
        pmos = not (pya.Region(gate) & layers["NWell"]).is_empty()
        tap, kind = ("ntap", "pmos") if pmos else ("ptap", "nmos")
        around = [ring for ring in rings if pya.Region(gate).inside(pya.Region(ring["hole"])).count() == 1]
        if pmos:
            well = next((w for w in wells if pya.Region(gate).inside(pya.Region(w)).count() == 1), None)
            around = [ring for ring in around if ring["tap"] != "ntap" or
                      (well is not None and pya.Region(ring["polygon"]).inside(pya.Region(well)).count() == 1)]
        right = [ring for ring in around if ring["tap"] == tap]
        place = design.place(gate.bbox())
        if not right:
            other = "ptap" if tap == "ntap" else "ntap"
            if any(ring["tap"] == other for ring in around):
                violations.append(("guard_ring", place, f"the {kind} gate lies in a {other} ring, not in a {tap} ring"))
            else:
                violations.append(("guard_ring", place, f"no closed {tap} ring around the {kind} gate"))
            continue
        ring = min(right, key=lambda ring: ring["hole"].area())
        ring["devices"] += 1
        active = next(a for a in layers["Activ"].each() if not (pya.Region(a) & pya.Region(gate)).is_empty())
        margins.append(min(segment_distance(a, b) for a in active.each_edge() for b in ring["hole"].each_edge()))
        diffusion = "pdiff" if pmos else "ndiff"
        for piece in layers[diffusion].each():
            if not (pya.Region(piece) & pya.Region(active)).is_empty():
                ring["diffusion"].add(connectivity.net(diffusion, piece).cluster_id)
    for ring in rings:
        if not ring["devices"]:
            continue
        name = ring["name"]
        if ring["tap"] == "ptap" and name != "vss":
            violations.append(("guard_ring", design.place(ring["polygon"].bbox()),
                               f"the ptap ring is tied to {name}, not to vss"))
        if ring["tap"] == "ntap" and ring["net"] not in ring["diffusion"]:
            violations.append(("guard_ring", design.place(ring["polygon"].bbox()),
                               "the ntap ring shares no net with the source or drain of a pmos it holds"))
    if margins:
        figures["least_ring_margin_um"] = min(margins) * design.dbu
    return rings


def lu_b(design, layers, violations, figures):
    """Every part of the N+ areas outside the n-wells within TIE_REACH of a substrate tie."""
    nplus, ties = layers["nplus"], layers["ptap"]
    if nplus.is_empty():
        return
    if ties.is_empty():
        violations.append(("lu_b", design.place(nplus.bbox()), "N+ areas but no substrate tie"))
        figures["farthest_nplus_um"] = math.inf
        return

    def beyond(reach):
        radius = design.um(reach)
        disc = pya.Polygon([pya.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                      round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                            for k in range(DISC_SIDES)])
        return nplus - (ties.minkowski_sum(disc) + ties)

    for piece in beyond(TIE_REACH).each():
        violations.append(("lu_b", design.place(piece.bbox()), f"N+ farther than {TIE_REACH:g} um from a substrate tie"))
    # The farthest N+ point, by halving to 1 nm.
    low, high = 0.0, (nplus + ties).bbox().width() * design.dbu + (nplus + ties).bbox().height() * design.dbu
    while high - low > design.dbu:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    figures["farthest_nplus_um"] = high


def wide_run(edge, wide):
    """The longest part of an edge that runs along the outline of a wide part, in database units."""
    return max((piece.length() for piece in (pya.Edges(edge) & wide).merged().each()), default=0)


def wide_space(design, violations, figures):
    """The least space beside wide lines over a long parallel run, and each space under the rule's.

    A separation check of the metal against its own wide part finds no pair between two wide lines or
    across the notch of one wide polygon, because a wide line then lies in both layers and its copy
    shields the space. So one space check on the merged metal finds spaces and notches alike, and a
    pair counts where one of its edges runs along a wide part for longer than the rule's run.
    """
    least = []
    for metals, width, space, run in WIDE_RULES:
        for metal in metals:
            lines = design.region(metal)
            half = design.um(width / 2) + 1
            wide = lines.sized(-half).sized(half) & lines
            if wide.is_empty():
                continue
            reach = max(design.um(2 * space), design.um(1.0))
            longer = design.um(run) + 1
            pairs = lines.space_check(reach, False, pya.Region.Projection, None, longer, None)
            for pair in pairs.each():
                if max(wide_run(pair.first, wide), wide_run(pair.second, wide)) < longer:
                    continue
                distance = pair.distance() * design.dbu
                least.append(distance)
                if distance < space - design.dbu / 2:
                    violations.append(("wide_space", design.place(pair.bbox()),
                                       f"{metal} {distance:.3f} um beside a line wider than {width:g} um over a run "
                                       f"above {run:g} um, less than {space:g} um"))
    if least:
        figures["least_wide_space_um"] = min(least)


def main():
    design = Design(globals().get("gds"), kit_layers(LAYERS_FILE))
    layers = {name: design.region(name) for name in ("Activ", "GatPoly", "pSD", "NWell")}
    activ, poly, psd, nwell = layers["Activ"], layers["GatPoly"], layers["pSD"], layers["NWell"]
    layers["ptap"] = ((activ & psd) - nwell).merged()
    layers["ntap"] = ((activ & nwell) - psd).merged()
    layers["pdiff"] = ((activ & psd & nwell) - poly).merged()
    layers["ndiff"] = ((activ - psd - nwell) - poly).merged()
    layers["nplus"] = (activ - psd - nwell).merged()
    violations, figures = [], {}
    rings = guard_rings(design, layers, violations, figures)
    lu_b(design, layers, violations, figures)
    wide_space(design, violations, figures)
    for ring in rings:
        box = ring["polygon"].bbox()
        print(f"ring {ring['tap']} net {ring['name']} box ({box.left * design.dbu:.3f}, "
              f"{box.bottom * design.dbu:.3f}; {box.right * design.dbu:.3f}, {box.top * design.dbu:.3f}) "
              f"devices {ring['devices']}")
    for name, value in figures.items():
        print(f"figure {name} = {value:.3f}")
    for rule, place, text in violations:
        print(f"violation {rule} at {place}: {text}")
    if violations:
        print(f"rules: fail ({len(violations)} violations)")
        raise RuleError(f"{len(violations)} violations of our own layout rules")
    print("rules: pass")


main()
