"""The pins of the OTA's views held to one another, the readers of naspole/pins.py on small inputs, and the
refusals of the LEF script layout/lef.py on the layouts of tests/cases/pins/make_layouts.py."""
import concurrent.futures
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from naspole.pins import (PinError, config_ports, disagreements, lef_direction, lef_disagreements, lef_pins, lef_use,
                          netlist_ports, schematic_pins, symbol_pins)

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "layout" / "lef.py"
GENERATOR = REPOSITORY / "tests" / "cases" / "pins" / "make_layouts.py"
# The limit only keeps a hung KLayout from holding the session.
TIMEOUT = 300

OTA = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out")]
NAMES = [name for name, _ in OTA]
KINDS = {"in": "ipin", "out": "opin", "inout": "iopin"}
LEF_PINS = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "inp": ("INPUT", "SIGNAL"),
            "inn": ("INPUT", "SIGNAL"), "out": ("OUTPUT", "SIGNAL")}


def symbol_text(pins):
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "L 4 -60 -60 -60 60 {}"]
    lines += [f"B 5 -82.5 {10 * index - 2.5} -77.5 {10 * index + 2.5} {{name={name} dir={direction}}}"
              for index, (name, direction) in enumerate(pins)]
    return "\n".join(lines + ["T {@symname} -40 -7.5 0 0 0.2 0.2 {}", ""])


def schematic_text(pins):
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "N -460 -300 -400 -300 {lab=vdd}", "C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1", "l=0.13u", "w=1u",
             "}"]
    lines += [f"C {{devices/{KINDS[direction]}.sym}} -460 {100 * index} 0 1 {{name=p{index + 1} lab={name}}}"
              for index, (name, direction) in enumerate(pins)]
    return "\n".join(lines + ["C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=tail}", ""])


def lef_text(pins, uses=None):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', "", "MACRO miller_ota", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             "  SIZE 10.000 BY 10.000 ;"]
    for index, (name, direction) in enumerate(pins):
        lef, use = LEF_PINS[name]
        lef, use = (uses or {}).get(name, (lef, use))
        lines += [f"  PIN {name}", f"    DIRECTION {lef} ;", f"    USE {use} ;", "    PORT", "      LAYER Metal2 ;",
                  f"        RECT 0.000 {index}.000 1.000 {index}.500 ;", "    END", f"  END {name}"]
    lines += ["  OBS", "    LAYER Metal1 ;", "      RECT 0.000 0.000 10.000 10.000 ;", "  END", "END miller_ota", "",
              "END LIBRARY", ""]
    return "\n".join(lines)


def netlist_text(pins):
    names = [name for name, _ in pins]
    return "\n".join(["** sch_path: miller_ota.sch", f".subckt miller_ota {' '.join(names[:3])}",
                      f"+ {' '.join(names[3:])}", "XM1 out inp tail vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends",
                      ".subckt beta_bias vdd vss pbias", ".ends", ".end", ""])


def config_text(pins):
    names = " ".join(name for name, _ in pins)
    return "\n".join(['include = "signoff/miller_ota.limits.toml"', "", "[[cell]]", 'name = "beta_bias"',
                      'ports = "vdd vss pbias"', "", "[[cell]]", 'name = "miller_ota"',
                      'layout = "build/gds/miller_ota.gds"', f'ports = "{names}"', 'parasitics = "rc"', ""])


def names_of(pins):
    return [pin.name for pin in pins]


# Each view: its file's name, how it is written from (name, dir) pairs, and its reader.
VIEWS = {
    "symbol": ("miller_ota.sym", symbol_text, lambda path: names_of(symbol_pins(path))),
    "schematic": ("miller_ota.sch", schematic_text, lambda path: names_of(schematic_pins(path))),
    "LEF": ("miller_ota.lef", lef_text, lambda path: names_of(lef_pins(path))),
    "netlist": ("miller_ota.spice", netlist_text, netlist_ports),
    "configuration": ("miller_ota.toml", config_text, config_ports),
}


def written(folder, view, pins=OTA):
    filename, text, _ = VIEWS[view]
    path = folder / filename
    path.write_text(text(pins))
    return path


def read(view, path):
    return VIEWS[view][2](path)


def views_with(folder, view, pins, first):
    """Every view on the OTA's pins but one, written from pins, placed first or last."""
    found = {name: read(name, written(folder, name)) for name in VIEWS if name != view}
    damaged = {view: read(view, written(folder, view, pins))}
    return {**damaged, **found} if first else {**found, **damaged}


def test_the_committed_views_give_the_same_pins_in_the_same_order():
    views = {
        "symbol": names_of(symbol_pins(REPOSITORY / "xschem" / "miller_ota.sym")),
        "schematic": names_of(schematic_pins(REPOSITORY / "xschem" / "miller_ota.sch")),
        "LEF": names_of(lef_pins(REPOSITORY / "build" / "lef" / "miller_ota.lef")),
        "netlist": netlist_ports(REPOSITORY / "build" / "netlist" / "miller_ota.spice"),
        "configuration": config_ports(REPOSITORY / "signoff" / "miller_ota.toml"),
    }
    assert disagreements(views) == []
    assert views["symbol"] == NAMES


def test_the_committed_lef_and_schematic_give_the_symbols_directions():
    symbol = symbol_pins(REPOSITORY / "xschem" / "miller_ota.sym")
    lef = lef_pins(REPOSITORY / "build" / "lef" / "miller_ota.lef")
    schematic = schematic_pins(REPOSITORY / "xschem" / "miller_ota.sch")
    assert lef_disagreements(lef, symbol) == []
    assert [(pin.name, pin.direction) for pin in schematic] == [(pin.name, pin.direction) for pin in symbol]


def test_the_lef_direction_and_use_of_each_symbol_pin():
    assert {name: (lef_direction(direction), lef_use(name)) for name, direction in OTA} == LEF_PINS
    assert lef_direction("inout") == "INOUT"


@pytest.mark.parametrize("view", VIEWS)
def test_each_reader_on_the_small_view(tmp_path, view):
    assert read(view, written(tmp_path, view)) == NAMES


def test_the_small_views_give_directions_and_uses(tmp_path):
    symbol = symbol_pins(written(tmp_path, "symbol"))
    assert [(pin.name, pin.direction) for pin in symbol] == OTA
    assert [(pin.name, pin.direction) for pin in schematic_pins(written(tmp_path, "schematic"))] == OTA
    lef = lef_pins(written(tmp_path, "LEF"))
    assert [(pin.name, pin.direction, pin.use) for pin in lef] == [(name, *LEF_PINS[name]) for name in NAMES]
    assert lef_disagreements(lef, symbol) == []


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize("missing", NAMES)
@pytest.mark.parametrize("view", VIEWS)
def test_a_pin_missing_from_one_view_fails(tmp_path, view, missing, first):
    views = views_with(tmp_path, view, [pin for pin in OTA if pin[0] != missing], first)
    found = disagreements(views)
    assert found
    assert any(view in line and missing in line for line in found)


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize(("one", "other"), list(itertools.combinations(range(len(OTA)), 2)))
@pytest.mark.parametrize("view", VIEWS)
def test_two_pins_swapped_in_one_view_fail(tmp_path, view, one, other, first):
    pins = list(OTA)
    pins[one], pins[other] = pins[other], pins[one]
    found = disagreements(views_with(tmp_path, view, pins, first))
    assert found
    assert any(view in line and "orders" in line for line in found)


def test_a_pin_named_twice_fails(tmp_path):
    found = disagreements(views_with(tmp_path, "netlist", OTA + [("out", "out")], False))
    assert any("names out more than once" in line for line in found)


# Each view's good line, the line that replaces it, and what the reader says.
INP_BOX = "B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=in}"
INP_INSTANCE = "C {devices/ipin.sym} -460 200 0 1 {name=p3 lab=inp}"
GARBLED = [
    ("symbol", INP_BOX, "B 5 -82.5 17.5 -77.5 {name=inp dir=in}", "can't read"),
    ("symbol", INP_BOX, INP_BOX.replace("dir=in", "dir=input"), "dir of in, out or inout"),
    ("symbol", INP_BOX, INP_BOX.replace("name=inp ", ""), "needs a name"),
    ("symbol", INP_BOX, INP_BOX.rstrip("}"), "can't read"),
    ("symbol", INP_BOX, INP_BOX.replace("dir=in", 'dir="in'), "attributes"),
    ("schematic", INP_INSTANCE, "C {devices/ipin.sym} -460 200 {name=p3 lab=inp}", "can't read"),
    ("schematic", INP_INSTANCE, INP_INSTANCE.replace(" lab=inp", ""), "has no lab"),
    ("schematic", INP_INSTANCE, INP_INSTANCE.replace("lab=inp", "=inp"), "attributes"),
    ("LEF", "    DIRECTION OUTPUT ;", "    DIRECTION OUTPT ;", "can't read"),
    ("LEF", "    USE POWER ;", "    USE POWR ;", "can't read"),
    ("LEF", "    USE POWER ;", "    USE POWER", "can't read"),
    ("LEF", "    USE POWER ;", "    ;", "a ; without a statement"),
    ("LEF", "        RECT 0.000 2.000 1.000 2.500 ;", "        RECT 0.000 2.000 1.000 ;", "can't read"),
    ("LEF", "        RECT 0.000 2.000 1.000 2.500 ;", "        RECT 0.000 2.000 1.0x0 2.500 ;", "can't read"),
    ("LEF", "  END inp", "  END inn", "ends as"),
    ("LEF", "  PIN inp", "  PIN ;", "can't read"),
    ("LEF", "END miller_ota", "END LIBRARY", "not closed"),
    ("netlist", "+ inn out", "+ inn (out", "can't read the ports"),
    ("netlist", "** sch_path: miller_ota.sch", "+ stray", "continuation"),
    ("netlist", ".subckt beta_bias vdd vss pbias", ".subckt", "without a name"),
    ("netlist", ".subckt beta_bias vdd vss pbias", ".subckt miller_ota vdd vss inp inn out", "2 .subckt miller_ota"),
    ("configuration", 'ports = "vdd vss inp inn out"', 'ports = "vdd vss inp inn out', "line 10"),
    ("configuration", 'ports = "vdd vss inp inn out"', "ports = 5", "not a list of names"),
    ("configuration", 'ports = "vdd vss inp inn out"', 'ports = ""', "not a list of names"),
    ("configuration", 'name = "beta_bias"', 'name = "miller_ota"', "2 \\[\\[cell\\]\\] blocks"),
]


@pytest.mark.parametrize(("view", "old", "new", "message"), GARBLED)
def test_a_garbled_line_fails(tmp_path, view, old, new, message):
    path = written(tmp_path, view)
    text = path.read_text()
    assert text.count(old) == 1, f"the {view} has not one {old!r}"
    path.write_text(text.replace(old, new))
    with pytest.raises(PinError, match=message):
        read(view, path)


# Each view's lines that make a section, the text without them, and what the reader says.
MISSING_SECTIONS = [
    ("symbol", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("B 5")), "no B 5"),
    ("schematic", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C {devices/i")
                                        and not line.startswith("C {devices/o")), "no ipin"),
    ("LEF", lambda text: text.replace("MACRO miller_ota", "MACRO other").replace("END miller_ota", "END other"),
     "no MACRO"),
    ("LEF", lambda text: text.split("END miller_ota")[0], "no END miller_ota"),
    ("LEF", lambda text: lef_text([]), "has no PIN"),
    ("netlist", lambda text: text.replace(".subckt miller_ota", ".subckt other"), "no .subckt miller_ota"),
    ("configuration", lambda text: text.replace('name = "miller_ota"', 'name = "other"'), "0 \\[\\[cell\\]\\] blocks"),
    ("configuration", lambda text: text.replace('ports = "vdd vss inp inn out"', ""), "has no ports"),
]


@pytest.mark.parametrize(("view", "change", "message"), MISSING_SECTIONS)
def test_a_missing_section_fails(tmp_path, view, change, message):
    path = written(tmp_path, view)
    path.write_text(change(path.read_text()))
    with pytest.raises(PinError, match=message):
        read(view, path)


@pytest.mark.parametrize("view", VIEWS)
def test_a_missing_file_fails(tmp_path, view):
    with pytest.raises(PinError, match="is missing"):
        read(view, tmp_path / VIEWS[view][0])


@pytest.mark.parametrize(("name", "direction", "use", "message"), [
    ("inp", "OUTPUT", "SIGNAL", "inp is OUTPUT, the symbol gives INPUT"),
    ("out", "INOUT", "SIGNAL", "out is INOUT, the symbol gives OUTPUT"),
    ("vdd", "INPUT", "POWER", "vdd is INPUT, the symbol gives INOUT"),
    ("vdd", "INOUT", "SIGNAL", "vdd has USE SIGNAL, not POWER"),
    ("vss", "INOUT", "POWER", "vss has USE POWER, not GROUND"),
    ("inn", "INPUT", "ANALOG", "inn has USE ANALOG, not SIGNAL"),
])
def test_a_lef_pin_with_the_wrong_direction_or_use_fails(tmp_path, name, direction, use, message):
    symbol = symbol_pins(written(tmp_path, "symbol"))
    path = tmp_path / "miller_ota.lef"
    path.write_text(lef_text(OTA, {name: (direction, use)}))
    assert lef_disagreements(lef_pins(path), symbol) == [f"LEF pin {message}"]


def test_a_lef_pin_without_direction_or_use_fails(tmp_path):
    symbol = symbol_pins(written(tmp_path, "symbol"))
    path = written(tmp_path, "LEF")
    path.write_text(path.read_text().replace("    DIRECTION INPUT ;\n    USE SIGNAL ;\n", "", 1))
    assert lef_disagreements(lef_pins(path), symbol) == ["LEF pin inp is without DIRECTION, the symbol gives INPUT",
                                                         "LEF pin inp has USE missing, not SIGNAL"]


def klayout(*arguments):
    try:
        return subprocess.run(["klayout", "-zz", *arguments], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"klayout {' '.join(arguments)} ran past {TIMEOUT} s")


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH, so the LEF cases can't be drawn")
    folder = tmp_path_factory.mktemp("lef_cases")
    written(folder, "symbol")
    done = klayout("-rd", f"out={folder}", "-r", str(GENERATOR))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# Each case of make_layouts.py that the script refuses, and what it says.
REFUSED = {
    "no_label_for_out": "no_label_for_out.gds has no label for out of the symbol",
    "label_off_metal": "the label out at \\(9.800, 8.800\\) on Metal2 has no metal under it",
    "label_not_on_symbol": "the label bias at \\(7.000, 1.650\\) on Metal2 is no pin of the symbol",
    "vdd_on_two_shapes": "the labels of vdd at .* and \\(5.000, 2.250\\) on Metal1 sit on different shapes",
    "inn_on_the_shape_of_inp": "the labels of inn and inp sit on one shape of Metal2",
    "off_origin": "starts at \\(0.000, -1.000\\), not at the origin",
    "missing": "missing.gds is missing",
}


@pytest.fixture(scope="session")
def lef_runs(layouts):
    """The script on every case, three at a time, because KLayout takes about 4 s to start."""
    def run(name):
        lef = layouts / f"{name}.lef"
        # A LEF of an earlier run must go when this one fails.
        lef.write_text("stale\n")
        done = klayout("-rd", f"gds={layouts / name}.gds", "-rd", f"lef={lef}", "-rd",
                       f"symbol={layouts / 'miller_ota.sym'}", "-r", str(SCRIPT))
        return done, lef

    assert SCRIPT.is_file(), f"{SCRIPT} is missing"
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(["good", *REFUSED], pool.map(run, ["good", *REFUSED])))


def test_the_script_writes_the_pins_in_the_symbols_order(lef_runs, layouts):
    done, lef = lef_runs["good"]
    assert done.returncode == 0, done.stdout + done.stderr
    pins = lef_pins(lef)
    assert [(pin.name, pin.direction, pin.use) for pin in pins] == [(name, *LEF_PINS[name]) for name in NAMES]
    text = lef.read_text()
    assert "  SIZE 10.000 BY 10.000 ;" in text
    assert "    LAYER Metal3 ;" in text.split("  OBS")[1]


@pytest.mark.parametrize("name", REFUSED)
def test_the_script_refuses(lef_runs, name):
    done, lef = lef_runs[name]
    assert done.returncode != 0
    assert re.search(REFUSED[name], done.stdout + done.stderr), done.stdout + done.stderr
    assert not lef.exists()
    assert not lef.with_name(lef.name + ".tmp").exists()
