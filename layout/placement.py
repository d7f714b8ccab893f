"""Placement helpers for KLayout drawings from the SG13_dev PCells: rows of devices, units, tap rings and routing."""
import tomllib

import pya

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
LABEL, PIN = 25, 2

RING = 0.8      # width of the tap rings
CLEAR = 0.9     # from a row to the inner edge of its ring
TRACK = 0.3     # width of a Metal2 drain track
SPLIT = 1.0     # between contact rows of two devices that can't share one
GRID = 0.005


class DrawingError(Exception):
    """Stops the drawing. KLayout turns a SystemExit with a message into a silent exit 0, but this into 1."""


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{value:g}u"


class Sizes:
    """The sizes file, read strictly: a missing device or key stops the drawing."""

    def __init__(self, path):
        with open(path, "rb") as handle:
            self.table = tomllib.load(handle)

    def mos(self, name):
        entry = self.table[name]
        model, width, length, fingers = entry["model"], float(entry["w"]), float(entry["l"]), int(entry["ng"])
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise DrawingError(f"{name}: the model {model} has no PCell here")
        finger = width / fingers
        # The PCell snaps a finger to 5 nm, and under 0.3 um it draws no contacts unless on 10 nm.
        step = 0.01 if finger < 0.3 else GRID
        if abs(finger / step - round(finger / step)) > 1e-6 or finger < 0.15 or length < 0.13:
            raise DrawingError(f"{name}: a finger of {finger:g} um by {length:g} um can't be drawn exactly")
        return {"model": model, "w": width, "l": length, "ng": fingers}

    def units(self, name):
        """The device as its record's count of equal units, each w / units wide with ng / units fingers."""
        entry, device = self.table[name], self.mos(name)
        count = int(entry["units"])
        if count < 1 or device["ng"] % count:
            raise DrawingError(f"{name}: {device['ng']} fingers don't split into {count} units")
        return count, dict(device, w=round(device["w"] / count, 6), ng=device["ng"] // count)

    def resistor(self, name):
        entry = self.table[name]
        if entry["model"] not in ("rppd", "rhigh") or int(entry["b"]) != 0:
            raise DrawingError(f"{name}: only a straight rppd or rhigh bar is drawn")
        return {"model": entry["model"], "w": float(entry["w"]), "l": float(entry["l"])}

    def capacitor(self, name):
        entry = self.table[name]
        if entry["model"] != "cap_cmim":
            raise DrawingError(f"{name}: only a cap_cmim is drawn")
        return {"w": float(entry["w"]), "l": float(entry["l"])}


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.rings = []

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1, trans=None):
        shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if trans is not None:
            shape = shape.transformed(trans)
        self.top.shapes(self.layer(spec)).insert(shape)
        return shape

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise DrawingError(f"the SG13_dev library has no {name}; set KLAYOUT_PATH to the kit's klayout folder")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, spec):
        return [shape.dbox for shape in cell.shapes(self.layer(spec)).each() if shape.is_box()]

    def via(self, x, y, lower, upper, pads=None):
        """Vias stacked at one point from metal index lower to upper, with a landing pad on each metal."""
        for level in range(lower, upper):
            half = 0.21 if VIAS[level] == TOPVIA1 else 0.095
            self.box(VIAS[level], x - half, y - half, x + half, y + half)
        for level in range(lower, upper + 1):
            half = {TM1: 0.82, M5: 0.31 if upper == 5 else 0.2}.get(METALS[level], 0.2)
            if pads and METALS[level] in pads:
                continue
            self.box(METALS[level], x - half, y - half, x + half, y + half)

    def wire(self, spec, points, width=0.3):
        """A Manhattan wire through points on one metal."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(spec, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layout.layer(spec[0], LABEL)).insert(pya.DText(text, x, y))
        self.box((spec[0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


class Device:
    def __init__(self, name, params, gate, source, drain, mirror=False, gate_side="strap"):
        self.name, self.params = name, params
        self.gate, self.source, self.drain = gate, source, drain
        self.mirror, self.gate_side = mirror, gate_side


class Row:
    """MOS PCells in a row, sharing end contacts where they abut, their gates strapped in poly on the strap
    side (local y < 0). Local y = 0 is the bottom of the active area and x = 0 the first contact row.
    A flipped row is mirrored about y, so its strap lies above it. Nothing is drawn before at().
    With join=False a diode's drain is left for the caller to wire to its strap."""

    def __init__(self, canvas, parts, flip=False, join=True):
        self.canvas, self.flip, self.join = canvas, flip, join
        self.stripes, self.gates, self.ops = [], [], []
        self.extent = pya.DBox()
        last, finger = None, None
        for part in parts:
            if not isinstance(part, Device):
                last = last + part
                continue
            first = part.drain if part.mirror and part.params["ng"] % 2 else part.source
            shape = (part.params["model"], part.params["w"] / part.params["ng"])
            if last is not None and self.stripes[-1]["x"] == last and (self.stripes[-1]["net"] != first or shape != finger):
                last = last + SPLIT
            self._device(part, last)
            last, finger = self.stripes[-1]["x"], shape
        self.strap_top = snap(min(gate["y0"] for gate in self.gates) - 0.07)
        self.strap_bottom = snap(self.strap_top - 0.3)
        self.strap_middle = snap(self.strap_top - 0.15)
        self._straps()

    def _device(self, device, start):
        canvas, params = self.canvas, device.params
        kind = "pmos" if params["model"].endswith("pmos") else "nmos"
        cell = canvas.pcell(kind, {"model": params["model"], "w": um(params["w"]), "l": um(params["l"]),
                                   "ng": str(params["ng"])})
        metal = canvas.shapes_of(cell, M1)
        xs = sorted({round((b.left + b.right) / 2, 3) for b in metal})
        polys = sorted({(round(b.left, 3), round(b.right, 3), round(b.bottom, 3), round(b.top, 3))
                        for b in canvas.shapes_of(cell, GATPOLY)})
        active = max(canvas.shapes_of(cell, ACTIV), key=lambda b: b.width())
        if len(xs) != params["ng"] + 1 or len(polys) != params["ng"]:
            raise DrawingError(f"{device.name}: the PCell drew {len(xs)} contact rows and {len(polys)} gates")
        nets = [device.source if i % 2 == 0 else device.drain for i in range(len(xs))]
        start = 0 if start is None else start
        if device.mirror:
            offset = start + xs[-1]
            local = [offset - x for x in reversed(xs)]
            nets.reverse()
            polys = [(offset - right, offset - left, bottom, top) for left, right, bottom, top in reversed(polys)]
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(offset, 0))
        else:
            offset = start - xs[0]
            local = [offset + x for x in xs]
            polys = [(offset + left, offset + right, bottom, top) for left, right, bottom, top in polys]
            trans = pya.DTrans(pya.DVector(offset, 0))
        self.ops.append(("cell", cell, trans))
        self.extent += cell.dbbox().transformed(trans)
        y0, y1 = min(b.bottom for b in metal), max(b.top for b in metal)
        for n, (x, net) in enumerate(zip(local, nets)):
            if n == 0 and self.stripes and abs(self.stripes[-1]["x"] - x) < 1e-6:
                continue
            self.stripes.append({"x": x, "net": net, "y0": y0, "y1": y1})
        for left, right, bottom, top in polys:
            self.gates.append({"x0": left, "x1": right, "y0": bottom, "y1": top, "net": device.gate,
                               "side": device.gate_side, "top": active.top})

    def box(self, spec, x0, y0, x1, y1):
        local = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.extent += local
        if self.ops is None:
            self.canvas.top.shapes(self.canvas.layer(spec)).insert(local.transformed(self.trans))
        else:
            self.ops.append(("box", spec, local))

    def at(self, x, y):
        """Place the row so that local (0, 0) lands on (x, y)."""
        self.trans = pya.DTrans(pya.DTrans.M0 if self.flip else pya.DTrans.R0, pya.DVector(x, y))
        for op in self.ops:
            if op[0] == "cell":
                self.canvas.place(op[1], self.trans * op[2])
            else:
                self.canvas.top.shapes(self.canvas.layer(op[1])).insert(op[2].transformed(self.trans))
        self.ops = None
        return self

    def _straps(self):
        runs = []
        for gate in self.gates:
            if gate["side"] != "strap":
                self._ring_side_gate(gate)
            elif runs and runs[-1]["net"] == gate["net"]:
                runs[-1]["gates"].append(gate)
            else:
                runs.append({"net": gate["net"], "gates": [gate]})
        self.straps = {}
        for run in runs:
            x0, x1 = run["gates"][0]["x0"], run["gates"][-1]["x1"]
            # A strap over one short gate is widened to enclose its contact.
            if x1 - x0 < 0.3:
                centre = snap((x0 + x1) / 2)
                x0, x1 = centre - 0.15, centre + 0.15
            self.box(GATPOLY, x0, self.strap_bottom, x1, self.strap_top)
            for gate in run["gates"]:
                self.box(GATPOLY, gate["x0"], self.strap_bottom, gate["x1"], gate["y0"] + 0.01)
                centre = snap((gate["x0"] + gate["x1"]) / 2)
                self.box(CONT, centre - 0.08, self.strap_middle - 0.08, centre + 0.08, self.strap_middle + 0.08)
            # A diode's drain rows beside the run's end gates join the strap too.
            joined = [s for s in self.stripes if s["net"] == run["net"] and self._beside(s["x"], run["gates"])]
            if not self.join:
                joined = []
            left = min([x0] + [s["x"] - 0.08 for s in joined])
            right = max([x1] + [s["x"] + 0.08 for s in joined])
            self.box(M1, left, self.strap_bottom, right, self.strap_top)
            self.straps.setdefault(run["net"], []).append((x0, x1))
            for stripe in joined:
                self.box(M1, stripe["x"] - 0.08, self.strap_bottom, stripe["x"] + 0.08, stripe["y0"] + 0.01)

    def _beside(self, x, gates):
        """Whether the contact row at x lies next to one of these gates, with no other row between."""
        xs = sorted(s["x"] for s in self.stripes)
        for gate in gates:
            left = max((v for v in xs if v < gate["x0"]), default=None)
            right = min((v for v in xs if v > gate["x1"]), default=None)
            if x in (left, right):
                return True
        return False

    def _ring_side_gate(self, gate):
        """A dummy's gate, contacted beyond the active area and joined to the contact rows on both sides."""
        top = gate["top"]
        self.box(GATPOLY, gate["x0"], gate["y1"] - 0.01, gate["x1"], top + 0.55)
        centre = snap((gate["x0"] + gate["x1"]) / 2)
        self.box(CONT, centre - 0.08, top + 0.25, centre + 0.08, top + 0.41)
        left = max(s["x"] for s in self.stripes if s["x"] < gate["x0"])
        right = min(s["x"] for s in self.stripes if s["x"] > gate["x1"])
        self.box(M1, left - 0.08, top + 0.2, right + 0.08, top + 0.46)

    def x(self, local_x):
        return self.trans.disp.x + local_x

    def y(self, local_y):
        return self.trans.disp.y + (-local_y if self.flip else local_y)

    def local_y(self, y):
        return (y - self.trans.disp.y) * (-1 if self.flip else 1)

    def strap(self, net, which=0):
        """A gate strap's Metal1 in global coordinates: (x0, x1, y of its middle)."""
        x0, x1 = self.straps[net][which]
        return self.x(x0), self.x(x1), self.y(self.strap_middle)

    def stripe_x(self, net):
        return [self.x(s["x"]) for s in self.stripes if s["net"] == net]

    def gate_x(self, net):
        return [self.x((g["x0"] + g["x1"]) / 2) for g in self.gates if g["net"] == net]

    def track(self, net, y, left=0.0, right=0.0):
        """Via1 on every contact row of net at local y, joined by Metal2. Returns its global (x0, x1, y)."""
        xs = [s["x"] for s in self.stripes if s["net"] == net]
        if not xs:
            raise DrawingError(f"no contact row of {net} in this row")
        for stripe in self.stripes:
            if stripe["net"] != net:
                continue
            x = stripe["x"]
            if y + 0.2 > stripe["y1"]:
                self.box(M1, x - 0.08, stripe["y1"] - 0.01, x + 0.08, y + 0.2)
            self.box(M1, x - 0.13, y - 0.2, x + 0.13, y + 0.2)
            self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        x0, x1 = min(xs) - 0.2 - left, max(xs) + 0.2 + right
        self.box(M2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        return self.x(x0), self.x(x1), self.y(y)

    def to_ring(self, net, y):
        """Metal1 from every contact row of net, away from the strap, to global y."""
        for stripe in self.stripes:
            if stripe["net"] == net:
                self.box(M1, stripe["x"] - 0.08, stripe["y1"] - 0.01, stripe["x"] + 0.08, self.local_y(y))

    def bbox(self):
        return self.extent.transformed(self.trans)

    def size(self):
        return self.extent


class Ring:
    """A closed tap ring of Activ, contacts and Metal1 around the box inner: "p" for a ptap ring, or "n" for
    an ntap ring with its n-well. tap is the ring's outer edge, extent that of its pSD or n-well."""

    def __init__(self, canvas, inner, kind, name):
        self.name, self.kind = name, kind
        canvas.rings.append(self)
        ix0, iy0, ix1, iy1 = inner.left, inner.bottom, inner.right, inner.top
        ox0, oy0, ox1, oy1 = ix0 - RING, iy0 - RING, ix1 + RING, iy1 + RING
        self.inner, self.tap = inner, pya.DBox(ox0, oy0, ox1, oy1)
        sides = [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]
        pitch, half = 0.36, 0.08
        for x0, y0, x1, y1 in sides:
            canvas.box(ACTIV, x0, y0, x1, y1)
            canvas.box(M1, x0, y0, x1, y1)
            horizontal = (x1 - x0) > (y1 - y0)
            start, stop = (x0 + 0.2, x1 - 0.2) if horizontal else (y0 + 0.25, y1 - 0.25)
            count = int((stop - start - 2 * half) / pitch) + 1
            first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
            middle = snap((y0 + y1) / 2 if horizontal else (x0 + x1) / 2)
            for n in range(count):
                along = snap(first + n * pitch)
                cx, cy = (along, middle) if horizontal else (middle, along)
                canvas.box(CONT, cx - half, cy - half, cx + half, cy + half)
        if kind == "p":
            e = 0.18
            self.extent = self.tap.enlarged(e, e)
            for x0, y0, x1, y1 in [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, oy0, ix0, oy1), (ix1, oy0, ox1, oy1)]:
                canvas.box(PSD, x0 - e, y0 - e, x1 + e, y1 + e)
        else:
            self.extent = self.tap.enlarged(0.3, 0.3)
            canvas.box(NWELL, self.extent.left, self.extent.bottom, self.extent.right, self.extent.top)

    def side(self, which):
        """The middle line of one side: top or bottom gives a y, left or right an x."""
        return {"top": self.tap.top - RING / 2, "bottom": self.tap.bottom + RING / 2,
                "left": self.tap.left + RING / 2, "right": self.tap.right - RING / 2}[which]


def within(x, span, what):
    if not span[0] + 0.2 <= x <= span[1] - 0.2:
        raise DrawingError(f"the floorplan no longer fits these sizes: {what}")
    return x


def reach(canvas, x, y, lower, span, level, upper_lower):
    """Joins a point on metal index lower to a line at y = level that spans x0 to x1 on metal index
    upper_lower. Where the line spans x the join runs straight on Metal3, or else on Metal4, which
    nothing else in this block uses, along x and then along the line to its nearest end."""
    x0, x1 = span
    pads = lambda index: (M1,) if index == 0 else None
    if x0 + 0.2 <= x <= x1 - 0.2:
        canvas.via(x, y, lower, 2, pads=pads(lower))
        canvas.wire(M3, [(x, y), (x, level)])
        canvas.via(x, level, upper_lower, 2, pads=pads(upper_lower))
        return
    landing = snap(min(max(x, x0 + 0.5), x1 - 0.5))
    canvas.via(x, y, lower, 3, pads=pads(lower))
    # As wide as the via pads, so a short leg leaves no notch beside a pad.
    canvas.wire(M4, [(x, y), (x, level), (landing, level)], width=0.4)
    canvas.via(landing, level, upper_lower, 3, pads=pads(upper_lower))




def spread(groups):
    """The items of several lists in one list, each list's items spaced evenly along it."""
    total = sum(len(group) for group in groups)
    placed = [((k + 0.5) * total / len(group), order, item)
              for order, group in enumerate(groups) for k, item in enumerate(group)]
    return [item for _, _, item in sorted(placed, key=lambda entry: entry[:2])]


def picture(gds, path):
    """A PNG of a written GDS with the kit's layer colours, for a look at the placement."""
    view = pya.LayoutView()
    view.load_layout(str(gds), "sg13g2")
    view.max_hier()
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.zoom_fit()
    view.save_image(str(path), 1600, 1600)
