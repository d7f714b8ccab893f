"""Small layouts for the LEF script layout/lef.py, one GDS per case, each with a top cell miller_ota.

Run as `klayout -zz -rd out=DIR -r tests/cases/pins/make_layouts.py`. The good case has the OTA's five pins,
vdd and vss on Metal1 bars, inp and inn on Metal2 bars and out on an L of Metal2, with unlabelled Metal1 and
Metal3 beside them. Every other case changes one thing of it, which tests/test_pins.py names.
"""
from pathlib import Path

import pya

M1, M2, M3 = 8, 10, 30
LABEL, PIN = 25, 2

METAL = [
    (M1, (0, 9, 10, 10)),
    (M1, (0, 0, 10, 1)),
    (M2, (0, 3, 4, 3.3)),
    (M2, (0, 5, 4, 5.3)),
    (M2, (6, 4, 10, 4.3)),
    (M2, (6, 4.3, 6.3, 7)),
    (M1, (2, 2, 8, 2.5)),
    (M3, (1, 6, 9, 8)),
]
LABELS = [
    (M1, "vdd", 5, 9.5),
    (M1, "vdd", 1, 9.5),
    (M1, "vss", 5, 0.5),
    (M2, "inp", 0.2, 3.15),
    (M2, "inn", 0.2, 5.15),
    (M2, "out", 9.8, 4.15),
]


def without(name):
    return [label for label in LABELS if label[1] != name]


CASES = {
    "good": (METAL, LABELS),
    "no_label_for_out": (METAL, without("out")),
    "label_off_metal": (METAL, without("out") + [(M2, "out", 9.8, 8.8)]),
    "label_not_on_symbol": (METAL + [(M2, (6, 1.5, 9, 1.8))], LABELS + [(M2, "bias", 7, 1.65)]),
    "vdd_on_two_shapes": (METAL, LABELS + [(M1, "vdd", 5, 2.25)]),
    "inn_on_the_shape_of_inp": (METAL, without("inn") + [(M2, "inn", 3, 3.15)]),
    "off_origin": (METAL + [(M3, (1, -1, 2, 0))], LABELS),
}


class CaseError(Exception):
    """Stops the generator with exit code 1. KLayout turns a SystemExit with a message into exit code 0."""


def draw(path, metal, labels):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("miller_ota")
    for number, (x0, y0, x1, y1) in metal:
        top.shapes(layout.layer(number, 0)).insert(pya.DBox(x0, y0, x1, y1))
    for number, text, x, y in labels:
        top.shapes(layout.layer(number, LABEL)).insert(pya.DText(text, x, y))
        top.shapes(layout.layer(number, PIN)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    layout.write(str(path))


def main():
    if "out" not in globals():
        raise CaseError("give the folder with -rd out=DIR")
    folder = Path(out)  # noqa: F821
    folder.mkdir(parents=True, exist_ok=True)
    for name, (metal, labels) in CASES.items():
        draw(folder / f"{name}.gds", metal, labels)


main()
