"""Small layouts for the layout rule script naspole/rules/check.py, one GDS per case.

Run as `klayout -zz -rd out=DIR -r tests/cases/rules/make_cases.py`. Each case is written to DIR/NAME.gds
with a top cell NAME, drawn in plain boxes on the kit's layers. DIR/no_top_cell.gds is a library
without cells, which the script must refuse. tests/test_rules.py lists every case with its expected
outcome and the figures that its geometry gives.
"""
from pathlib import Path

import pya

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}
M1 = METALS["metal1"]
M1_LABEL = (8, 25)

CONTACT = 0.16
CONTACT_SPACE = 0.18
ACTIV_OVER_CONTACT = 0.07
METAL_OVER_CONTACT = 0.05
# A tap is one contact row wide, and its Metal1 stays under the 0.3 um of a wide Metal1 line.
TAP = CONTACT + 2 * ACTIV_OVER_CONTACT
PSD_OVER_ACTIV = 0.18
NWELL_OVER_ACTIV = 0.31

# Every ring is drawn around this inner box, and every MOS device in its middle.
RING_INNER = (-2.0, -1.5, 2.0, 1.5)
DEVICE = (-1.0, -0.5, 1.0, 0.5)
GATE = (-0.065, -0.68, 0.065, 0.68)
SOURCE_CONTACT = (-0.68, -0.08, -0.52, 0.08)
# A ptap beside a device without a ring, 4 um from the far edge of its active.
SIDE_TIE = (3.0, -1.8, 3.3, 1.8)

# The neighbour of a wide line is drawn at or just above its layer's least width.
NEIGHBOUR = {"metal1": 0.2, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2, "topmetal2": 2.0}
OVERHANG = 1.0


class CaseError(Exception):
    """Stops the generator with exit code 1. KLayout turns a SystemExit with a message into exit code 0."""


def nm(value):
    return int(round(value * 1000))


def grown(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def tag(value):
    return f"{value:g}".replace(".", "p")


class Drawing:
    """One case: a layout in 1 nm units with one top cell named after the case."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, box):
        self.shapes(layer).insert(pya.Box(*(nm(value) for value in box)))

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def label(self, text, x, y):
        self.shapes(M1_LABEL).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def write(self, path):
        self.layout.write(str(path))


def region_of(*boxes):
    region = pya.Region()
    for box in boxes:
        region.insert(pya.Box(*(nm(value) for value in box)))
    return region.merged()


def frame(inner, width):
    """The closed frame of the given width around the inner box."""
    return region_of(grown(inner, width)) - region_of(inner)


def contact_row(strip, margin):
    """Contacts on the long axis of a strip one contact row wide, centred, each at least margin from
    the strip's ends, on the kit's 5 nm grid."""
    x0, y0, x1, y1 = (nm(value) for value in strip)
    along_x = x1 - x0 > y1 - y0
    start, end = (x0, x1) if along_x else (y0, y1)
    middle = (y0 + y1) // 2 if along_x else (x0 + x1) // 2
    size, pitch = nm(CONTACT), nm(CONTACT + CONTACT_SPACE)
    count = (end - start - 2 * nm(margin) + nm(CONTACT_SPACE)) // pitch
    if count < 1:
        raise CaseError(f"no contact fits in the strip {strip}")
    first = start + (end - start - (count * pitch - nm(CONTACT_SPACE))) // 2 // 5 * 5
    boxes = []
    for index in range(count):
        low = first + index * pitch
        if along_x:
            boxes.append(pya.Box(low, middle - size // 2, low + size, middle + size // 2))
        else:
            boxes.append(pya.Box(middle - size // 2, low, middle + size // 2, low + size))
    return boxes


def tap_ring(drawing, kind, net, gap=None):
    """A tap ring around RING_INNER with a contact row and a Metal1 ring on each side, and the net's
    label on the bottom side. A ptap ring carries pSD over its active. An ntap ring gets no well here,
    so the caller draws the well it belongs to. A gap box, when given, is cut through the active,
    the contacts and the Metal1."""
    x0, y0, x1, y1 = RING_INNER
    activ = frame(RING_INNER, TAP)
    metal = frame(grown(RING_INNER, ACTIV_OVER_CONTACT - METAL_OVER_CONTACT), CONTACT + 2 * METAL_OVER_CONTACT)
    strips = [((x0 - TAP, y0 - TAP, x0, y1 + TAP), ACTIV_OVER_CONTACT),
              ((x1, y0 - TAP, x1 + TAP, y1 + TAP), ACTIV_OVER_CONTACT),
              ((x0, y0 - TAP, x1, y0), CONTACT_SPACE),
              ((x0, y1, x1, y1 + TAP), CONTACT_SPACE)]
    contacts = [contact for strip, margin in strips for contact in contact_row(strip, margin)]
    if gap is not None:
        cut = region_of(gap)
        activ -= cut
        metal -= cut
        # A contact left beside the gap would stand past the cut edge of the active.
        keep_clear = region_of(grown(gap, ACTIV_OVER_CONTACT))
        contacts = [contact for contact in contacts if (pya.Region(contact) & keep_clear).is_empty()]
    drawing.region(ACTIV, activ)
    if kind == "ptap":
        drawing.region(PSD, frame(grown(RING_INNER, -PSD_OVER_ACTIV), TAP + 2 * PSD_OVER_ACTIV))
    for contact in contacts:
        drawing.shapes(CONT).insert(contact)
    drawing.region(M1, metal)
    drawing.label(net, (x0 + x1) / 2, y0 - TAP / 2)


def tie(drawing, box, net):
    """A ptap of one contact row, its Metal1 and the net's label."""
    drawing.box(ACTIV, box)
    drawing.box(PSD, grown(box, PSD_OVER_ACTIV))
    for contact in contact_row(box, ACTIV_OVER_CONTACT):
        drawing.shapes(CONT).insert(contact)
    drawing.box(M1, grown(box, METAL_OVER_CONTACT - ACTIV_OVER_CONTACT))
    x0, y0, x1, y1 = box
    drawing.label(net, (x0 + x1) / 2, (y0 + y1) / 2)


def nmos(drawing):
    drawing.box(ACTIV, DEVICE)
    drawing.box(GATPOLY, GATE)


def pmos(drawing, straps=()):
    """A PMOS in the middle, its source contacted on Metal1, with the given Metal1 straps."""
    drawing.box(ACTIV, DEVICE)
    drawing.box(PSD, grown(DEVICE, PSD_OVER_ACTIV))
    drawing.box(GATPOLY, GATE)
    drawing.box(CONT, SOURCE_CONTACT)
    drawing.box(M1, grown(SOURCE_CONTACT, METAL_OVER_CONTACT))
    for strap in straps:
        drawing.box(M1, strap)


def ring_well(drawing):
    """One n-well under the ntap ring and everything inside it."""
    drawing.box(NWELL, grown(RING_INNER, TAP + NWELL_OVER_ACTIV))


# From the left side of the ring's Metal1 to the source contact's Metal1, and the same with 0.3 um cut out.
STRAP = (RING_INNER[0] - TAP / 2, SOURCE_CONTACT[1] - METAL_OVER_CONTACT,
         SOURCE_CONTACT[2] + METAL_OVER_CONTACT, SOURCE_CONTACT[3] + METAL_OVER_CONTACT)
CUT_STRAP = [(STRAP[0], STRAP[1], -1.6, STRAP[3]), (-1.3, STRAP[1], STRAP[2], STRAP[3])]


def nmos_in_ptap_ring(drawing):
    nmos(drawing)
    tap_ring(drawing, "ptap", "vss")


def nmos_in_ptap_ring_with_gap(drawing):
    nmos(drawing)
    # Through the right side, which lies farther from the device than the top and bottom do,
    # so the gap leaves the farthest N+ point 1.5 um from the ring.
    x1 = RING_INNER[2]
    tap_ring(drawing, "ptap", "vss", gap=(x1 - 0.1, -0.05, x1 + TAP + 0.1, 0.05))


def nmos_in_ptap_ring_on_vdd(drawing):
    nmos(drawing)
    tap_ring(drawing, "ptap", "vdd")


def nmos_in_ntap_ring(drawing):
    """The well is a frame under the ring only, so the gate stays outside the n-well and the device is
    an NMOS. A vss ptap outside the ring keeps it within the latch-up distance."""
    nmos(drawing)
    tap_ring(drawing, "ntap", "vdd")
    drawing.region(NWELL, frame(grown(RING_INNER, -NWELL_OVER_ACTIV), TAP + 2 * NWELL_OVER_ACTIV))
    tie(drawing, SIDE_TIE, "vss")


def nmos_without_ring(drawing):
    nmos(drawing)
    tie(drawing, SIDE_TIE, "vss")


def pmos_in_ntap_ring(drawing):
    pmos(drawing, straps=[STRAP])
    tap_ring(drawing, "ntap", "vdd")
    ring_well(drawing)


def pmos_in_ntap_ring_strap_cut(drawing):
    pmos(drawing, straps=CUT_STRAP)
    tap_ring(drawing, "ntap", "vdd")
    ring_well(drawing)


def pmos_in_ptap_ring(drawing):
    """The PMOS's own n-well ends inside the ring, so the ring's active lies outside every n-well."""
    pmos(drawing)
    drawing.box(NWELL, grown(DEVICE, 0.4))
    tap_ring(drawing, "ptap", "vss")


def nplus_from_tie(farthest):
    """A plain N+ active 2 um high whose far edge lies farthest from a ptap that spans its height,
    so the farthest point is measured straight along x."""
    def draw(drawing):
        tie(drawing, (-0.8, -1.0, -0.5, 3.0), "vss")
        drawing.box(ACTIV, (0.0, 0.0, farthest - 0.5, 2.0))
    return draw


def nplus_from_tie_diagonal(scale):
    """A 2 um square N+ active up and right of a ptap whose top right corner is at the origin. The
    square's far corner sits at (3, 4) times scale from it, so the farthest point is 5 times scale away
    along a diagonal while it lies under 20 um from the ptap in x and in y alike."""
    def draw(drawing):
        tie(drawing, (-TAP, -2.0, 0.0, 0.0), "vss")
        x, y = 3 * scale, 4 * scale
        drawing.box(ACTIV, (x - 2.0, y - 2.0, x, y))
    return draw


def two_nmos_in_ptap_ring(left_margin, right_margin):
    """Two NMOS in one ptap ring, the left one left_margin from the ring's left side and the right one
    right_margin from its right side, the left one drawn first. Both lie 1 um from the top and bottom."""
    def draw(drawing):
        x0, _, x1, _ = RING_INNER
        for box in ((x0 + left_margin, -0.5, x0 + left_margin + 1.0, 0.5), (x1 - right_margin - 1.0, -0.5, x1 - right_margin, 0.5)):
            drawing.box(ACTIV, box)
            drawing.box(GATPOLY, ((box[0] + box[2]) / 2 - 0.065, -0.68, (box[0] + box[2]) / 2 + 0.065, 0.68))
        tap_ring(drawing, "ptap", "vss")
    return draw


def two_nplus_from_tie(first, second):
    """Two plain N+ actives 2 um high on either side of a ptap that spans their height, the first drawn
    on the right with its far edge first um from the tie, the second on the left second um from it."""
    def draw(drawing):
        tie(drawing, (-0.15, -1.0, 0.15, 3.0), "vss")
        drawing.box(ACTIV, (0.65, 0.0, 0.15 + first, 2.0))
        drawing.box(ACTIV, (-0.15 - second, 0.0, -0.65, 2.0))
    return draw


def wide_line_two_neighbours(above, below):
    """A Metal1 line 0.5 um wide with a neighbour above it drawn first and one below it drawn second,
    each over a run of 1.5 um."""
    def draw(drawing):
        layer = METALS["metal1"]
        drawing.box(layer, (0.0, -0.5, 3.5, 0.0))
        drawing.box(layer, (OVERHANG, above, OVERHANG + 1.5, above + NEIGHBOUR["metal1"]))
        drawing.box(layer, (OVERHANG, -0.5 - below - NEIGHBOUR["metal1"], OVERHANG + 1.5, -0.5 - below))
    return draw


def wide_pair(metal, width, space, run):
    """A line of the given width, OVERHANG longer than the run at each end, and a separate neighbour of
    the layer's least width above it over the run."""
    def draw(drawing):
        layer = METALS[metal]
        length = run + 2 * OVERHANG
        drawing.box(layer, (0.0, -width, length, 0.0))
        drawing.box(layer, (OVERHANG, space, OVERHANG + run, space + NEIGHBOUR[metal]))
    return draw


def two_wide_lines(metal, width, space, run):
    """Two lines of the same width, the first OVERHANG longer than the run at each end and the second
    above it over the run."""
    def draw(drawing):
        layer = METALS[metal]
        drawing.box(layer, (0.0, -width, run + 2 * OVERHANG, 0.0))
        drawing.box(layer, (OVERHANG, space, OVERHANG + run, space + width))
    return draw


def notch(metal, width, space, run):
    """One polygon in a U shape, two arms of the given width on a base of the same width, with a slot of
    the given space between the arms as deep as the run."""
    def draw(drawing):
        layer = METALS[metal]
        drawing.region(layer, region_of((0.0, 0.0, 2 * width + space, width), (0.0, width, width, width + run),
                                        (width + space, width, 2 * width + space, width + run)))
    return draw


def notch_beside_line(slot, space):
    """A Metal1 U shape with arms 0.5 um wide and a slot 1.5 um deep, and a separate Metal1 line 0.5 um
    wide beside its right arm, over the same run."""
    def draw(drawing):
        layer = METALS["metal1"]
        right = 1.0 + slot
        drawing.region(layer, region_of((0.0, 0.0, right, 0.5), (0.0, 0.5, 0.5, 2.0), (right - 0.5, 0.5, right, 2.0)))
        drawing.box(layer, (right + space, 0.5, right + space + 0.5, 2.0))
    return draw


def necked_line(left, right):
    """A Metal1 line 0.5 um wide for left, 0.2 um wide for 0.5 um and 0.5 um wide again for right, with its
    top edge straight, and a neighbour 0.2 um wide at 0.215 um above it over the whole line."""
    def draw(drawing):
        layer = METALS["metal1"]
        end = left + 0.5 + right
        drawing.region(layer, region_of((0.0, -0.5, left, 0.0), (left, -0.2, left + 0.5, 0.0),
                                        (left + 0.5, -0.5, end, 0.0)))
        drawing.box(layer, (0.0, 0.215, end, 0.215 + NEIGHBOUR["metal1"]))
    return draw


SPACING = [
    ("metal1", 0.5, 0.225, 1.1), ("metal1", 0.5, 0.215, 1.1), ("metal1", 0.5, 0.215, 0.9),
    ("metal1", 0.3, 0.215, 1.1),
    *[(metal, 0.4, space, 1.5) for metal in ("metal2", "metal3", "metal4", "metal5") for space in (0.235, 0.245)],
    ("metal3", 0.39, 0.235, 1.5),
    ("metal1", 10.5, 0.59, 10.5), ("metal1", 10.5, 0.61, 10.5), ("metal1", 10.5, 0.59, 9.5),
    ("metal1", 9.5, 0.59, 10.5), ("metal5", 10.5, 0.59, 10.5), ("metal5", 10.5, 0.61, 10.5),
    ("topmetal2", 5.5, 4.9, 51), ("topmetal2", 5.5, 5.1, 51), ("topmetal2", 5.5, 4.9, 49),
    ("topmetal2", 4.9, 4.9, 51),
]

# Two wide lines side by side and a notch between two wide arms, for the rule of Metal1, that of Metal2 to
# Metal5 and the 10 um rule, each 5 nm inside and past its space with a run 5 nm above and below its length.
SIDE_BY_SIDE = [(metal, width, space, run)
                for metal, width, spaces, length in (("metal1", 0.5, (0.225, 0.215), 1.0),
                                                     ("metal2", 0.4, (0.245, 0.235), 1.0),
                                                     ("metal4", 10.5, (0.605, 0.595), 10.0))
                for space in spaces for run in (length + 0.005, length - 0.005)]


def cases():
    listed = [(draw.__name__, draw) for draw in (
        nmos_in_ptap_ring, nmos_in_ptap_ring_with_gap, nmos_in_ptap_ring_on_vdd, nmos_in_ntap_ring,
        nmos_without_ring, pmos_in_ntap_ring, pmos_in_ntap_ring_strap_cut, pmos_in_ptap_ring)]
    listed += [(f"nplus_{tag(distance)}_from_tie", nplus_from_tie(distance)) for distance in (19.9, 20.1)]
    listed += [(f"nplus_{tag(5 * scale)}_from_tie_diagonal", nplus_from_tie_diagonal(scale)) for scale in (3.98, 4.02)]
    listed += [(f"{metal}_width_{tag(width)}_space_{tag(space)}_run_{tag(run)}", wide_pair(metal, width, space, run))
               for metal, width, space, run in SPACING]
    for first, second in ((0.3, 0.5), (0.5, 0.3)):
        listed.append((f"two_nmos_margins_{tag(first)}_{tag(second)}", two_nmos_in_ptap_ring(first, second)))
    for first, second in ((5.0, 10.0), (10.0, 5.0)):
        listed.append((f"two_nplus_{tag(first)}_{tag(second)}_from_tie", two_nplus_from_tie(first, second)))
    for above, below in ((0.25, 0.3), (0.3, 0.25)):
        listed.append((f"metal1_width_0p5_spaces_{tag(above)}_{tag(below)}", wide_line_two_neighbours(above, below)))
    for metal, width, space, run in SIDE_BY_SIDE:
        listed.append((f"{metal}_two_lines_width_{tag(width)}_space_{tag(space)}_run_{tag(run)}",
                       two_wide_lines(metal, width, space, run)))
        listed.append((f"{metal}_notch_width_{tag(width)}_space_{tag(space)}_run_{tag(run)}",
                       notch(metal, width, space, run)))
    for slot, space in ((0.25, 0.3), (0.3, 0.25)):
        listed.append((f"metal1_notch_{tag(slot)}_beside_line_{tag(space)}", notch_beside_line(slot, space)))
    for left, right in ((1.005, 0.5), (0.5, 1.005), (0.995, 0.5)):
        listed.append((f"metal1_wide_{tag(left)}_neck_wide_{tag(right)}_space_0p215", necked_line(left, right)))
    return listed


def main():
    if not globals().get("out"):
        raise CaseError("name the output folder with -rd out=DIR")
    folder = Path(globals()["out"])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in cases():
        drawing = Drawing(name)
        draw(drawing)
        drawing.write(folder / f"{name}.gds")
    empty = pya.Layout()
    empty.dbu = 0.001
    empty.write(str(folder / "no_top_cell.gds"))


main()
