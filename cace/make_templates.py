"""CACE templates of the project's xschem benches.

A template is the bench of xschem/ with two changes. Its MODELS block takes the netlist, the supply,
the process corner and the temperature from CACE, and its MEASURE block ends with an echo of the
bench's figures in SI units into the file that CACE reads. The datasheet names these columns under
`variables`, and a datasheet whose columns differ from the echo of its template is refused.

    python cace/make_templates.py DATASHEET FOLDER
"""

import argparse
import sys
from pathlib import Path

import yaml

BENCHES = Path("xschem")

# The columns of each template's .data file: the name that CACE reads, the figure that the bench
# prints, and the factor from the figure to SI units. cace/README.md gives the same table.
FIGURES = {
    "op": [("idd", "idd_ua", 1e-6), ("out_v", "out_v", 1)],
    "loop": [("dc_gain_db", "dc_gain_db", 1), ("gbw", "gbw_mhz", 1e6), ("pm_deg", "pm_deg", 1)],
    "tran": [
        ("step_gain_db", "step_gain_db", 1),
        ("linear_low_v", "linear_low_v", 1),
        ("linear_high_v", "linear_high_v", 1),
        ("slew_rise", "slew_rise_vus", 1e6),
        ("slew_fall", "slew_fall_vus", 1e6),
        ("settle_rise", "settle_rise_ns", 1e-9),
        ("settle_fall", "settle_fall_ns", 1e-9),
        ("error_high", "error_high_mv", 1e-3),
        ("error_low", "error_low_mv", 1e-3),
        ("pbias_kick_rise", "pbias_kick_rise_mv", 1e-3),
        ("pbias_kick_fall", "pbias_kick_fall_mv", 1e-3),
    ],
    "psrr": [("psrr_1mhz_db", "psrr_1mhz_db", 1), ("psrr_dc_db", "psrr_dc_db", 1)],
    "cmrr": [("cmrr_db", "cmrr_db", 1), ("adm_db", "adm_db", 1), ("acm_db", "acm_db", 1)],
    "noise": [("vn_1mhz", "vn_1mhz_nv", 1e-9), ("vn_10khz", "vn_10khz_nv", 1e-9)],
    "offset": [("vos", "vos_mv", 1e-3)],
}

# Each template and the bench that it is made from. The mismatch template draws one sample for each seed.
TEMPLATES = {
    "tb_op.sch": ("op", False),
    "tb_loop.sch": ("loop", False),
    "tb_tran.sch": ("tran", False),
    "tb_psrr.sch": ("psrr", False),
    "tb_cmrr.sch": ("cmrr", False),
    "tb_noise.sch": ("noise", False),
    "tb_offset.sch": ("offset", False),
    "tb_offset_mismatch.sch": ("offset", True),
}

# The tran bench's step, written beside the data for plots outside CACE.
WAVEFORMS = {
    "tran": ["set wr_singlescale", "set wr_vecnames", "wrdata CACE\\{simpath\\}/step.txt v(inp) v(out)"],
}


class TemplateError(Exception):
    """A bench or a datasheet that does not fit the templates."""


def models(mismatch: bool) -> str:
    """The MODELS block of a template, with xschem's escaped braces."""
    suffix = "_mismatch" if mismatch else ""
    lines = [
        "* DUT, models and temperature from CACE",
        ".include CACE\\{DUT_path\\}",
        ".param vdd=CACE\\{vdd\\}",
        f".lib cornerMOSlv.lib mos_CACE\\{{corner\\}}{suffix}",
        f".lib cornerRES.lib res_typ{suffix}",
        f".lib cornerCAP.lib cap_typ{suffix}",
    ]
    if mismatch:
        lines.append(".option seed=CACE\\{seed\\}")
    lines.append(".temp CACE\\{temperature\\}")
    return "\n".join(lines) + "\n"


def measure(text: str, bench: str) -> str:
    """The MEASURE block of a template: the bench's own, each figure kept in SI units where it is
    printed, then the echo of every figure and the waveforms.

    The echo reads ngspice variables, because the tran bench prints some figures from its DC sweep,
    whose vectors the later plots do not see. A figure whose measure failed keeps the word missing,
    which CACE can't read as a number, so it fails the parameter instead of moving the columns.
    """
    lines = text.split("\n")
    if lines[0] != ".control" or lines[-2:] != [".endc", ""]:
        raise TemplateError("the MEASURE block is not one .control section")
    names = [name for name, _, _ in FIGURES[bench]]
    lines[1:1] = ["* each figure for CACE, missing until it is printed"] + [f"set cace_{name} = missing" for name in names]
    for name, figure, scale in FIGURES[bench]:
        # A figure is printed by a print line, or by a meas line of its own name where its measure may fail.
        printed = [number for number, line in enumerate(lines)
                   if line.split() == ["print", figure] or (line.split()[:1] == ["meas"] and line.split()[2:3] == [figure])]
        if not printed:
            raise TemplateError(f"the MEASURE block does not print {figure}")
        kept = [f"let {name} = {figure}*{scale:g}"] if name != figure or scale != 1 else []
        lines[printed[-1] + 1:printed[-1] + 1] = kept + [f"set cace_{name} = $&{name}"]
    columns = " ".join(f"$cace_{name}" for name in names)
    lines[-2:-2] = ["* figures in SI units for CACE, in the order of the datasheet's variables",
                    f"echo {columns} > CACE\\{{simpath\\}}/CACE\\{{filename\\}}_CACE\\{{N\\}}.data",
                    *WAVEFORMS.get(bench, [])]
    return "\n".join(lines)


def block(text: str, name: str) -> tuple[int, int]:
    """Where the value of the code block NAME starts and ends in a schematic."""
    opening = f"{{name={name} only_toplevel=true\nvalue=\""
    start = text.find(opening)
    if start < 0 or text.find(opening, start + 1) >= 0:
        raise TemplateError(f"no single {name} block")
    start += len(opening)
    end = text.find('"}', start)
    if end < 0:
        raise TemplateError(f"the {name} block does not end")
    return start, end


def template(text: str, bench: str, mismatch: bool) -> str:
    """The CACE template of one bench."""
    start, end = block(text, "MODELS")
    text = text[:start] + models(mismatch) + text[end:]
    start, end = block(text, "MEASURE")
    return text[:start] + measure(text[start:end], bench) + text[end:]


def check_datasheet(datasheet: dict) -> None:
    """Each parameter's variables must name the columns of its template, or null."""
    for name, parameter in datasheet["parameters"].items():
        tool = parameter["tool"]["ngspice"]
        if tool["template"] not in TEMPLATES:
            raise TemplateError(f"parameter {name}: no template {tool['template']}")
        bench, _ = TEMPLATES[tool["template"]]
        columns = [column for column, _, _ in FIGURES[bench]]
        variables = tool["variables"]
        if len(variables) != len(columns) or any(v is not None and v != c for v, c in zip(variables, columns)):
            raise TemplateError(f"parameter {name}: variables {variables} are not the columns {columns} of {tool['template']}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        check_datasheet(yaml.safe_load(args.datasheet.read_text()))
        args.folder.mkdir(parents=True, exist_ok=True)
        for name, (bench, mismatch) in TEMPLATES.items():
            source = BENCHES / f"tb_{bench}.sch"
            try:
                text = template(source.read_text(), bench, mismatch)
            except TemplateError as error:
                raise TemplateError(f"{source}: {error}") from None
            (args.folder / name).write_text(text)
    except TemplateError as error:
        print(f"make_templates: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
