"""The LEF abstract of the Miller OTA from its GDS, with pins from the top cell's labels and the symbol's pin order.

Run as `klayout -zz -rd gds=FILE -rd lef=FILE [-rd symbol=FILE] -r layout/lef.py`.
"""
import itertools
import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT))
from naspole.pins import PinError, lef_direction, lef_use, symbol_pins  # noqa: E402
from placement import LABEL, M1, M2, M3, M4, M5, TM1  # noqa: E402

# The kit's LEF names of the routing metals, with their drawing layers. The layout draws no TopMetal2.
TM2 = (134, 0)
METALS = [("Metal1", M1), ("Metal2", M2), ("Metal3", M3), ("Metal4", M4), ("Metal5", M5), ("TopMetal1", TM1),
          ("TopMetal2", TM2)]
GDS = Path(globals().get("gds") or ROOT / "build" / "gds" / "miller_ota.gds")
LEF = Path(globals().get("lef") or ROOT / "build" / "lef" / "miller_ota.lef")
SYMBOL = Path(globals().get("symbol") or ROOT / "xschem" / "miller_ota.sym")


class LefError(Exception):
    pass


def read_top(path):
    if not path.is_file():
        raise LefError(f"{path} is missing")
    layout = pya.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def metal_regions(layout, top):
    regions = {}
    for name, (number, datatype) in METALS:
        index = layout.find_layer(number, datatype)
        region = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def labels(layout, top):
    """Each text of the top cell on a metal's label datatype, as (name, layer name, point)."""
    found = []
    for name, (number, _) in METALS:
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each(pya.Shapes.STexts):
            found.append((shape.text_string, name, shape.text_pos))
    return found


def pin_shapes(layout, top, regions, symbol):
    """Each symbol pin's layer and merged shape, from the labels that name it."""
    names = [pin.name for pin in symbol]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LefError(f"the symbol {SYMBOL.name} names {', '.join(repeated)} more than once")
    shapes, places = {}, {}
    for text, layer, point in labels(layout, top):
        place = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) on {layer}"
        at = f"{text} at {place}"
        if text not in names:
            raise LefError(f"the label {at} is no pin of the symbol {SYMBOL.name}")
        # The merged shapes share no point, since KLayout merges even shapes that only meet at a corner.
        under = next((polygon for polygon in regions[layer].each() if polygon.inside(point)), None)
        if under is None:
            raise LefError(f"the label {at} has no metal under it")
        shape = (layer, under)
        if shapes.setdefault(text, shape) != shape:
            raise LefError(f"the labels of {text} at {places[text]} and {place} sit on different shapes")
        places.setdefault(text, place)
    missing = [name for name in names if name not in shapes]
    if missing:
        raise LefError(f"{GDS.name} has no label for {', '.join(missing)} of the symbol")
    for first, second in itertools.combinations(sorted(names), 2):
        if shapes[first] == shapes[second]:
            raise LefError(f"the labels of {first} and {second} sit on one shape of {shapes[first][0]}")
    return shapes


def rectangles(region, dbu, indent):
    lines = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(pya.Polygon.TD_simple):
            box = piece.bbox()
            if piece.is_box():
                coordinates = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(f'{value * dbu:.3f}' for value in coordinates)} ;")
            else:
                points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in piece.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(layout, top, symbol):
    regions = metal_regions(layout, top)
    shapes = pin_shapes(layout, top, regions, symbol)
    dbu = layout.dbu
    extent = top.bbox()
    if extent.left != 0 or extent.bottom != 0:
        raise LefError(f"the cell {top.name} starts at ({extent.left * dbu:.3f}, {extent.bottom * dbu:.3f}), "
                       "not at the origin")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {top.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {extent.width() * dbu:.3f} BY {extent.height() * dbu:.3f} ;"]
    for pin in symbol:
        layer, polygon = shapes[pin.name]
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {lef_direction(pin.direction)} ;",
                  f"    USE {lef_use(pin.name)} ;",
                  "    PORT",
                  f"      LAYER {layer} ;"]
        lines += rectangles(pya.Region(polygon), dbu, "        ")
        lines += ["    END", f"  END {pin.name}"]
    obstruction = []
    for name, _ in METALS:
        pins = pya.Region([polygon for layer, polygon in shapes.values() if layer == name])
        rest = regions[name] - pins
        if not rest.is_empty():
            obstruction += [f"    LAYER {name} ;"] + rectangles(rest, dbu, "      ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    # A failed run leaves no LEF behind, old or partial.
    LEF.unlink(missing_ok=True)
    try:
        symbol = symbol_pins(SYMBOL)
    except PinError as error:
        raise LefError(error) from None
    layout, top = read_top(GDS)
    text = abstract(layout, top, symbol)
    LEF.parent.mkdir(parents=True, exist_ok=True)
    partial = LEF.with_name(LEF.name + ".tmp")
    partial.write_text(text)
    os.replace(partial, LEF)
    print(f"lef: {LEF} with pins {' '.join(pin.name for pin in symbol)}")


# KLayout would exit with 0 on a SystemExit with a message, and print a trace with an exception.
try:
    main()
except LefError as error:
    print(f"lef: {error}", file=sys.stderr)
    sys.exit(1)
