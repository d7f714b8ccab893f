"""Writes xschem/brownout_comp.sch, the brown-out comparator, with a net label on every device pin.

The sizes it writes are placeholders: `naspole stamp brownout_comp` writes those of sizing/brownout_comp.toml.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent

# name, kind, x, y, drain, gate, source, bulk
DEVICES = [
    ("M5", "pmos", 0, -300, "tail", "pbias", "vdd", "vdd"),
    ("M1", "pmos", -200, -120, "n1a", "inn", "tail", "tail"),
    ("M2", "pmos", 200, -120, "n1b", "inp", "tail", "tail"),
    ("M3", "nmos", -400, 60, "n1a", "n1a", "vss", "vss"),
    ("M8", "nmos", -200, 60, "n1a", "n1b", "vss", "vss"),
    ("M9", "nmos", 200, 60, "n1b", "n1a", "vss", "vss"),
    ("M4", "nmos", 400, 60, "n1b", "n1b", "vss", "vss"),
    ("M20", "pmos", 600, -300, "mirror", "mirror", "vdd", "vdd"),
    ("M7", "pmos", 800, -300, "o2", "mirror", "vdd", "vdd"),
    ("M19", "nmos", 600, 60, "mirror", "n1a", "vss", "vss"),
    ("M6", "nmos", 800, 60, "o2", "n1b", "vss", "vss"),
    ("M21", "nmos", 1000, 60, "o2", "pbias", "vss", "vss"),
    ("M11", "pmos", 1200, -120, "o3", "o2", "vdd", "vdd"),
    ("M10", "nmos", 1200, 60, "o3", "o2", "vss", "vss"),
    ("M13", "pmos", 1400, -120, "out", "o3", "vdd", "vdd"),
    ("M12", "nmos", 1400, 60, "out", "o3", "vss", "vss"),
]
# Pin offsets of the kit's MOS symbols, unrotated.
OFFSETS = {
    "nmos": {"drain": (20, -30), "gate": (-20, 0), "source": (20, 30), "bulk": (20, 0)},
    "pmos": {"drain": (20, 30), "gate": (-20, 0), "source": (20, -30), "bulk": (20, 0)},
}
PORTS = [("iopin", "vdd", -600, -400), ("iopin", "vss", -600, 200), ("ipin", "inp", -600, -40),
         ("ipin", "inn", -600, 0), ("opin", "out", 1600, 0)]


def main(folder=HERE):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Brown-out comparator. Written by xschem/make_brownout_comp.py} -600 -520 0 0 0.4 0.4 {}"]
    labels = 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{labels} sig_type=std_logic lab={net}}}")

    for name, kind, x, y, *nets in DEVICES:
        model = f"sg13_lv_{kind}"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl=1u\nw=1u\nng=1\nm=1\n"
                     f"model={model}\nspiceprefix=X\n}}")
        for terminal, net in zip(("drain", "gate", "source", "bulk"), nets):
            dx, dy = OFFSETS[kind][terminal]
            label(x + dx, y + dy, net, terminal != "gate")
    lines.append("C {sg13g2_pr/rhigh.sym} 1600 100 0 0 {name=RO\nw=1u\nl=1u\nmodel=rhigh\nbody=vss\n"
                 "spiceprefix=X\nb=0\nm=1\n}")
    label(1600, 70, "out", True)
    label(1600, 130, "vss", True)
    lines.append("C {beta_bias.sym} -400 -300 0 0 {name=xbias}")
    label(-400, -360, "vdd", True)
    label(-400, -240, "vss", True)
    label(-320, -300, "pbias", True)
    for number, (kind, net, x, y) in enumerate(PORTS, 1):
        lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {int(kind == 'opin')} {{name=p{number} lab={net}}}")
    (folder / "brownout_comp.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
