"""The tools of cace/ on small runs and files written here: check_run's judgement of a run, the limits
that make_datasheet writes, and the templates that make_templates writes from the committed benches."""
import importlib.util
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ROOT / "cace"


def load(name):
    spec = importlib.util.spec_from_file_location(f"cace_{name}", TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check_run = load("check_run")
make_datasheet = load("make_datasheet")
make_templates = load("make_templates")


def command(tool, *arguments, cwd=ROOT):
    """A tool run as make runs it, for inputs that end it with a traceback rather than a message."""
    return subprocess.run([sys.executable, str(TOOLS / f"{tool}.py"), *map(str, arguments)],
                          cwd=cwd, capture_output=True, text=True, timeout=60)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# check_run

def conditions(**values):
    return {name: {"enumerate": list(choices)} for name, choices in values.items()}


def ngspice(template, variables, **more):
    return {"ngspice": {"template": template, "variables": variables, **more}}


# A datasheet as make_datasheet writes it, with a binding row, a stretch row on each side, a
# parameter with two-digit run folders, a collated one and a plot without spec entries.
DATASHEET = {
    "name": "miller_ota",
    "parameters": {
        "supply_current": {
            "spec": {"idd": {"unit": "uA", "maximum": {"value": 400}}, "out_v": {"unit": "V"}},
            "tool": ngspice("tb_op.sch", ["idd", "out_v"]),
            "conditions": conditions(corner=["tt", "ss"], temperature=[27], vdd=[1.2]),
        },
        "loop_gain": {
            "spec": {"gbw": {"unit": "MHz", "minimum": {"value": 40, "fail": False}}},
            "tool": ngspice("tb_loop.sch", ["dc_gain_db", "gbw", "pm_deg"]),
            "conditions": conditions(corner=["tt", "ss", "ff", "sf"], temperature=[-40, 27, 125], vdd=[1.2]),
        },
        "noise": {
            "spec": {"vn_1mhz": {"unit": "nV/rtHz", "maximum": {"value": 30, "fail": False}}},
            "tool": ngspice("tb_noise.sch", ["vn_1mhz", "vn_10khz"]),
            "conditions": conditions(corner=["tt", "ss"], temperature=[27], vdd=[1.2]),
        },
        "offset_mismatch": {
            "spec": {"vos_sigma": {"unit": "mV", "maximum": {"value": 2.5}}},
            "tool": ngspice("tb_offset_mismatch.sch", ["vos"], collate="seed", script="sigma.py",
                            script_variables=["vos_sigma"]),
            "conditions": conditions(corner=["tt"], temperature=[-40, 27], vdd=[1.2], seed=[1, 2, 3]),
        },
        "supply_current_plot": {
            "tool": ngspice("tb_op.sch", ["idd", None]),
            "conditions": conditions(corner=["tt", "ss"], temperature=[27], vdd=[1.2]),
        },
    },
}
RUNS = 2 + 12 + 2 + 2 * 3 + 2

HEADER = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target", "Typ Value", "Max Limit",
          "Max Value", "Status"]
PASS = "Pass ✅"
ROWS = [
    ["Supply current", "ngspice", "idd", "any", "210.000 uA", "any", "215.000 uA", "400 uA", "220.000 uA", PASS],
    ["Output voltage", "ngspice", "out_v", "any", "0.300 V", "any", "0.300 V", "any", "0.300 V", PASS],
    ["Unity-gain frequency", "ngspice", "gbw", "40 MHz", "45.000 MHz", "any", "50.000 MHz", "any", "55.000 MHz", PASS],
    ["Input noise at 1 MHz", "ngspice", "vn_1mhz", "any", "20.000 nV/rtHz", "any", "21.000 nV/rtHz", "30 nV/rtHz",
     "22.000 nV/rtHz", PASS],
    ["Offset sigma", "ngspice", "vos_sigma", "any", "1.100 mV", "any", "1.200 mV", "2.5 mV", "1.300 mV", PASS],
]


def write_summary(path, rows):
    lines = ["", "# CACE Summary for miller_ota", "", "**netlist source**: rcx", "",
             "| " + " | ".join(HEADER) + " |", "| :-- | :-- | :-- |" + " --: |" * 6 + " :-: |"]
    path.write_text("\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows]) + "\n\n")


def write_parameter(folder, parameter):
    """A parameter's folder as CACE leaves it: its summary with one row per condition set, and one run
    folder per condition set, or per seed under it where the parameter collates."""
    tool = parameter["tool"]["ngspice"]
    collate = tool.get("collate")
    swept = {name: condition["enumerate"] for name, condition in parameter["conditions"].items() if name != collate}
    varying = [name for name, values in swept.items() if len(values) > 1]
    variables = [name for name in tool["variables"] + tool.get("script_variables", []) if name is not None]
    sets = list(itertools.product(*swept.values()))
    digits = len(str(len(sets)))
    stem = Path(tool["template"]).stem
    lines = [",".join(["run", *varying, *variables])]
    for index, values in enumerate(sets):
        condition_set = dict(zip(swept, values))
        lines.append(",".join([f"run_{index:0{digits}d}", *(str(condition_set[name]) for name in varying),
                               *("1.000e-03" for _ in variables)]))
        outer = folder / f"run_{index:0{digits}d}"
        seeds = parameter["conditions"][collate]["enumerate"] if collate else [None]
        for number, seed in enumerate(seeds):
            run = outer / f"run_{number:0{digits}d}" if collate else outer
            run.mkdir(parents=True)
            written = {name: str(value) for name, value in condition_set.items()}
            if collate:
                written[collate] = str(seed)
            (run / "conditions.yaml").write_text(yaml.safe_dump({**written, "N": index}))
            (run / f"{stem}_{index}.data").write_text(" ".join("1.0e-03" for _ in tool["variables"]) + "\n")
    (folder / "simulation_summary.csv").write_text("\n".join(lines) + "\n")


def project(tmp_path, rows=ROWS, content=DATASHEET):
    """The datasheet and the folder given to CACE with --run-path, holding one complete run."""
    datasheet = tmp_path / "miller_ota.yaml"
    datasheet.write_text(yaml.safe_dump(content, sort_keys=False))
    run = tmp_path / "runs" / "RUN_2"
    for name, parameter in content["parameters"].items():
        write_parameter(run / "parameters" / name, parameter)
    write_summary(run / "summary.md", rows)
    return datasheet, tmp_path / "runs"


def judge(capsys, datasheet, runs, status, misses_allowed=False):
    options = ["--misses-allowed"] if misses_allowed else []
    code = check_run.main([*options, str(datasheet), str(runs), str(status)])
    out, err = capsys.readouterr()
    return code, out, err


def test_a_complete_run_passes(tmp_path, capsys):
    code, out, err = judge(capsys, *project(tmp_path), 0)
    assert code == 0
    assert err == ""
    assert f"5 parameters, {RUNS} of {RUNS} runs with their data" in out
    assert "note" not in out


@pytest.mark.parametrize(("status", "misses_allowed", "passed"), [
    (0, False, True), (0, True, True),
    (1, False, False), (1, True, False),
    (2, False, False), (2, True, True),
    (3, True, False), (4, True, False), (-9, True, False),
])
def test_cace_exit_status(tmp_path, capsys, status, misses_allowed, passed):
    code, out, err = judge(capsys, *project(tmp_path), status, misses_allowed)
    assert code == (0 if passed else 1)
    if status == 2 and passed:
        assert "note: CACE exited with 2, a missed limit" in out
    if not passed:
        assert f"CACE exited with {status}" in err


@pytest.mark.parametrize("runs", [0, 2])
def test_a_runs_folder_without_exactly_one_run_fails(tmp_path, capsys, runs):
    datasheet, folder = project(tmp_path)
    if runs == 0:
        shutil.rmtree(folder / "RUN_2")
    else:
        shutil.copytree(folder / "RUN_2", folder / "RUN_1")
    code, _, err = judge(capsys, datasheet, folder, 0)
    assert code == 1
    assert f"holds {runs} runs of CACE, not one" in err


def test_a_missing_runs_folder_fails(tmp_path, capsys):
    datasheet, _ = project(tmp_path)
    code, _, err = judge(capsys, datasheet, tmp_path / "elsewhere", 0)
    assert code == 1
    assert "holds 0 runs of CACE" in err


def test_a_missing_summary_fails(tmp_path, capsys):
    datasheet, runs = project(tmp_path)
    (runs / "RUN_2" / "summary.md").unlink()
    code, _, err = judge(capsys, datasheet, runs, 0)
    assert code == 1
    assert "has no summary.md" in err


@pytest.mark.parametrize(("rows", "count"), [(ROWS[1:], 4), (ROWS[:-1], 4), (ROWS + ROWS[:1], 6), ([], 0)])
def test_a_summary_without_one_row_per_spec_entry_fails(tmp_path, capsys, rows, count):
    code, _, err = judge(capsys, *project(tmp_path, rows), 0)
    assert code == 1
    assert f"the summary has {count} rows, the datasheet 5 spec entries" in err


def test_a_summary_that_repeats_one_row_and_lacks_another_fails(tmp_path, capsys):
    code, _, _ = judge(capsys, *project(tmp_path, ROWS[:-1] + ROWS[:1]), 0)
    assert code == 1


@pytest.mark.parametrize("row", [0, 4])
@pytest.mark.parametrize(("status", "misses_allowed", "passed"), [
    ("Fail ❌", False, False), ("Fail ❌", True, True),
    ("Error ❗", False, False), ("Error ❗", True, False),
    ("Skip 🟧", True, False), ("Unknown ❓", True, False), ("Cancel 🟧", True, False),
])
def test_a_row_that_did_not_pass(tmp_path, capsys, row, status, misses_allowed, passed):
    rows = [[*line[:-1], status] if index == row else line for index, line in enumerate(ROWS)]
    code, out, err = judge(capsys, *project(tmp_path, rows), 2 if misses_allowed else 0, misses_allowed)
    message = f"summary row {ROWS[row][2]}: {status}"
    assert code == (0 if passed else 1)
    assert message in (out if passed else err)
    if passed:
        assert f"note: {message}" in out


@pytest.mark.parametrize(("row", "column", "value", "noted"), [
    (2, 4, "39.999 MHz", True), (2, 4, "40.000 MHz", False),
    (3, 8, "30.001 nV/rtHz", True), (3, 8, "30.000 nV/rtHz", False),
])
def test_a_pass_just_past_a_limit_is_a_stretch_note(tmp_path, capsys, row, column, value, noted):
    rows = [list(line) for line in ROWS]
    rows[row][column] = value
    code, out, err = judge(capsys, *project(tmp_path, rows), 0)
    assert code == 0
    assert err == ""
    assert (f"note: summary row {ROWS[row][2]}: a stretch limit is missed" in out) is noted


@pytest.mark.parametrize("parameter", ["supply_current", "supply_current_plot"])
def test_a_missing_parameter_folder_fails(tmp_path, capsys, parameter):
    datasheet, runs = project(tmp_path)
    shutil.rmtree(runs / "RUN_2" / "parameters" / parameter)
    code, out, err = judge(capsys, datasheet, runs, 0)
    assert code == 1
    assert f"{parameter}: no folder" in err
    assert f"{RUNS - 2} of {RUNS} runs" in out


@pytest.mark.parametrize(("change", "message"), [
    ("missing", "loop_gain: no simulation_summary.csv"),
    ("empty", "loop_gain: simulation_summary.csv does not hold 12 condition sets"),
    ("one set too few", "loop_gain: simulation_summary.csv does not hold 12 condition sets"),
    ("one set too many", "loop_gain: simulation_summary.csv does not hold 12 condition sets"),
])
def test_a_simulation_summary_that_is_missing_or_short_fails(tmp_path, capsys, change, message):
    datasheet, runs = project(tmp_path)
    summary = runs / "RUN_2" / "parameters" / "loop_gain" / "simulation_summary.csv"
    lines = summary.read_text().splitlines()
    if change == "missing":
        summary.unlink()
    elif change == "empty":
        summary.write_text("")
    elif change == "one set too few":
        summary.write_text("\n".join(lines[:-1]) + "\n")
    else:
        summary.write_text("\n".join(lines + lines[-1:]) + "\n")
    code, _, err = judge(capsys, datasheet, runs, 0)
    assert code == 1
    assert message in err


@pytest.mark.parametrize(("file", "message"), [
    ("supply_current/run_0/conditions.yaml", "supply_current: run_0 lacks conditions.yaml"),
    ("supply_current/run_1/tb_op_1.data", "supply_current: run_1 lacks tb_op_1.data"),
    ("loop_gain/run_00/tb_loop_0.data", "loop_gain: run_00 lacks tb_loop_0.data"),
    ("loop_gain/run_11/conditions.yaml", "loop_gain: run_11 lacks conditions.yaml"),
    ("offset_mismatch/run_0/run_0/tb_offset_mismatch_0.data", "offset_mismatch: run_0/run_0 lacks"),
    ("offset_mismatch/run_1/run_2/conditions.yaml", "offset_mismatch: run_1/run_2 lacks conditions.yaml"),
    ("loop_gain/run_05", "loop_gain: run_05 lacks conditions.yaml, tb_loop_5.data"),
])
def test_a_run_folder_without_its_files_fails(tmp_path, capsys, file, message):
    datasheet, runs = project(tmp_path)
    path = runs / "RUN_2" / "parameters" / file
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    code, out, err = judge(capsys, datasheet, runs, 0)
    assert code == 1
    assert message in err
    assert f"{RUNS - 1} of {RUNS} runs" in out


def test_a_data_file_of_another_run_fails(tmp_path, capsys):
    datasheet, runs = project(tmp_path)
    folder = runs / "RUN_2" / "parameters" / "loop_gain" / "run_11"
    (folder / "tb_loop_11.data").rename(folder / "tb_loop_1.data")
    code, _, err = judge(capsys, datasheet, runs, 0)
    assert code == 1
    assert "loop_gain: run_11 lacks tb_loop_11.data" in err


@pytest.mark.parametrize("line", [1, 12])
def test_an_empty_value_is_noted(tmp_path, capsys, line):
    datasheet, runs = project(tmp_path)
    summary = runs / "RUN_2" / "parameters" / "loop_gain" / "simulation_summary.csv"
    lines = summary.read_text().splitlines()
    cells = lines[line].split(",")
    assert lines[0].split(",")[4] == "gbw"
    cells[4] = "[]"
    lines[line] = ",".join(cells)
    summary.write_text("\n".join(lines) + "\n")
    code, out, err = judge(capsys, datasheet, runs, 0)
    assert code == 0
    assert err == ""
    assert f"note: loop_gain: no gbw at {cells[0]} (corner {cells[1]}, temperature {cells[2]})" in out


@pytest.mark.parametrize("change", ["missing", "not YAML", "no parameters", "status not a number"])
def test_a_missing_or_garbled_datasheet_or_status_fails(tmp_path, change):
    datasheet, runs = project(tmp_path)
    status = "0"
    if change == "missing":
        datasheet.unlink()
    elif change == "not YAML":
        datasheet.write_text("parameters: [supply_current\n")
    elif change == "no parameters":
        datasheet.write_text("name: miller_ota\n")
    else:
        status = "passed"
    result = command("check_run", datasheet, runs, status)
    assert result.returncode != 0
    assert result.stderr


def test_a_collated_parameter_with_one_seed_passes(tmp_path, capsys):
    content = yaml.safe_load(yaml.safe_dump(DATASHEET))
    content["parameters"]["offset_mismatch"]["conditions"]["seed"]["enumerate"] = [1]
    code, _, err = judge(capsys, *project(tmp_path, content=content), 0)
    assert err == ""
    assert code == 0


def test_a_summary_without_its_table_fails(tmp_path, capsys):
    datasheet, runs = project(tmp_path)
    (runs / "RUN_2" / "summary.md").write_text("# CACE Summary for miller_ota\n\nno parameters ran\n")
    code, _, err = judge(capsys, datasheet, runs, 0)
    assert code == 1
    assert "the summary has 0 rows" in err


# make_datasheet

def configuration(tmp_path, limits_old=None, limits_new=None, own_old=None, own_new=None):
    """signoff's configuration and a copy of its limits file, each with at most one change, where the
    configuration includes the copy."""
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff/miller_ota.limits.toml").read_text())
    if limits_old is not None:
        edit(limits, limits_old, limits_new)
    config = tmp_path / "miller_ota.toml"
    config.write_text((ROOT / "signoff/miller_ota.toml").read_text())
    edit(config, 'include = "signoff/miller_ota.limits.toml"', f'include = "{limits}"')
    if own_old is not None:
        edit(config, own_old, own_new)
    return config


def written(tmp_path, config, *options):
    output = tmp_path / "out" / "miller_ota.yaml"
    assert make_datasheet.main([*options, str(TOOLS / "miller_ota.yaml"), str(config), str(output)]) == 0
    return yaml.safe_load(output.read_text())


@pytest.mark.parametrize(("name", "old", "new", "parameter", "variable", "entry", "value", "stretch"), [
    ("supply_current", "max = 400", "max = 390", "supply_current", "idd", "maximum", 390, False),
    ("dc_gain", "min = 50", "min = 52", "loop_gain", "dc_gain_db", "minimum", 52, False),
    ("offset_systematic", "max = 0.5", "max = 0.4", "offset", "vos", "maximum", 0.4, False),
    ("offset_systematic", "min = -0.5", "min = -0.4", "offset", "vos", "minimum", -0.4, False),
    ("settling", "max = 50", "max = 45", "step_response", "settle_fall", "maximum", 45, True),
    ("psrr", "min = 30", "min = 31", "psrr", "psrr_1mhz_db", "minimum", 31, True),
])
def test_a_limit_follows_the_limits_file(tmp_path, name, old, new, parameter, variable, entry, value, stretch):
    limits = (ROOT / "signoff/miller_ota.limits.toml").read_text()
    row = limits[limits.index(f'name = "{name}"'):].split("[[spec]]")[0]
    assert old in row
    config = configuration(tmp_path, row, row.replace(old, new))
    spec = written(tmp_path, config)["parameters"][parameter]["spec"][variable]
    assert spec[entry] == ({"value": value, "fail": False} if stretch else {"value": value})


def test_the_committed_limits_are_written(tmp_path):
    parameters = written(tmp_path, configuration(tmp_path))["parameters"]
    assert parameters["supply_current"]["spec"]["idd"] == {
        "display": "Supply current", "unit": "uA", "minimum": {"value": "any"}, "typical": {"value": "any"},
        "maximum": {"value": 400}}
    assert parameters["noise"]["spec"]["vn_1mhz"]["maximum"] == {"value": 30, "fail": False}
    assert parameters["offset"]["spec"]["vos"]["minimum"] == {"value": -0.5}


def test_a_limit_of_our_own_rows_follows_the_configuration(tmp_path):
    config = configuration(tmp_path, own_old='figure = "tran.step_gain_db"\nmin = 40',
                           own_new='figure = "tran.step_gain_db"\nmin = 42')
    spec = written(tmp_path, config)["parameters"]["step_response"]["spec"]["step_gain_db"]
    assert spec["minimum"] == {"value": 42}
    assert spec["unit"] == "dB"


def test_the_written_root_is_the_project(tmp_path):
    output = tmp_path / "out" / "miller_ota.yaml"
    datasheet = written(tmp_path, configuration(tmp_path))
    assert (output.parent / datasheet["paths"]["root"]).resolve() == ROOT


@pytest.mark.parametrize(("options", "sets", "temperatures"), [([], 45, 3), (["--short"], 1, 1)])
def test_the_short_form_has_one_condition_set_per_parameter(tmp_path, options, sets, temperatures):
    datasheet = written(tmp_path, configuration(tmp_path), *options)
    parameters = datasheet["parameters"]
    assert check_run.grid(parameters["supply_current"]) == (sets, 1)
    assert check_run.grid(parameters["offset_mismatch"]) == (temperatures, 40)
    if options:
        assert all(check_run.grid(parameter)[0] == 1 for parameter in parameters.values())
        assert all(parameter["conditions"][name]["enumerate"] == [value]
                   for parameter in parameters.values()
                   for name, value in (("corner", "tt"), ("temperature", 27), ("vdd", 1.2)))
        assert datasheet["paths"]["documentation"] == "build/cace/doc/tt"
    else:
        assert datasheet["paths"]["documentation"] == "build/cace/doc"


def test_a_row_that_the_configuration_lacks_fails(tmp_path, capsys):
    config = configuration(tmp_path, 'name = "gbw"', 'name = "unity_gain"')
    output = tmp_path / "out" / "miller_ota.yaml"
    assert make_datasheet.main([str(TOOLS / "miller_ota.yaml"), str(config), str(output)]) == 1
    assert "loop_gain.gbw names the row gbw" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("change", ["no source", "no configuration", "no limits file", "source not YAML",
                                    "configuration not TOML", "limits file not TOML"])
def test_a_missing_or_garbled_input_of_the_datasheet_fails(tmp_path, change):
    source = tmp_path / "source.yaml"
    source.write_text((TOOLS / "miller_ota.yaml").read_text())
    config = configuration(tmp_path)
    output = tmp_path / "out" / "miller_ota.yaml"
    if change == "no source":
        source.unlink()
    elif change == "no configuration":
        config.unlink()
    elif change == "no limits file":
        (tmp_path / "limits.toml").unlink()
    elif change == "source not YAML":
        edit(source, "  supply_current:\n", "  supply_current: [\n")
    elif change == "configuration not TOML":
        edit(config, "[[cell]]", "[[cell]")
    else:
        edit(tmp_path / "limits.toml", "min = 50", "min = ")
    result = command("make_datasheet", source, config, output)
    assert result.returncode != 0
    assert result.stderr
    assert not output.exists()


# make_templates

@pytest.fixture(scope="module")
def templates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("templates")
    result = command("make_templates", TOOLS / "miller_ota.yaml", folder)
    assert result.returncode == 0, result.stderr
    return folder


def value(text, name):
    start, end = make_templates.block(text, name)
    return text[start:end]


@pytest.mark.parametrize("name", sorted(make_templates.TEMPLATES))
def test_each_template_takes_the_models_from_cace(templates, name):
    models = value((templates / name).read_text(), "MODELS").splitlines()
    suffix = "_mismatch" if name == "tb_offset_mismatch.sch" else ""
    assert ".include CACE\\{DUT_path\\}" in models
    assert ".param vdd=CACE\\{vdd\\}" in models
    assert f".lib cornerMOSlv.lib mos_CACE\\{{corner\\}}{suffix}" in models
    assert f".lib cornerRES.lib res_typ{suffix}" in models
    assert ".temp CACE\\{temperature\\}" in models
    assert (".option seed=CACE\\{seed\\}" in models) is bool(suffix)
    assert not any(re.fullmatch(r"\.lib cornerMOSlv\.lib mos_(tt|ss|ff|sf|fs)", line) for line in models)


def test_a_figure_of_a_measure_that_may_fail_is_kept_after_its_measure(templates):
    measure = value((templates / "tb_tran.sch").read_text(), "MEASURE").splitlines()
    for figure in ("linear_low_v", "linear_high_v"):
        line = next(index for index, text in enumerate(measure) if text.startswith(f"meas dc {figure} "))
        assert measure[line + 1] == f"set cace_{figure} = $&{figure}"
        assert f"set cace_{figure} = missing" in measure[:line]


@pytest.mark.parametrize("name", sorted(make_templates.TEMPLATES))
def test_each_echo_has_the_columns_of_the_datasheet(templates, name):
    measure = value((templates / name).read_text(), "MEASURE").splitlines()
    echoes = [line for line in measure if line.startswith("echo ")]
    assert len(echoes) == 1
    words = echoes[0].split()
    assert words[-2:] == [">", "CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data"]
    columns = [word.removeprefix("$cace_") for word in words[1:-2]]
    assert all(word.startswith("$cace_") for word in words[1:-2])
    datasheet = yaml.safe_load((TOOLS / "miller_ota.yaml").read_text())
    users = [parameter["tool"]["ngspice"]["variables"] for parameter in datasheet["parameters"].values()
             if parameter["tool"]["ngspice"]["template"] == name]
    assert users
    for variables in users:
        assert len(variables) == len(columns)
        assert all(variable in (None, column) for variable, column in zip(variables, columns))


def loop_variables(tmp_path, variables=None, template=None):
    datasheet = yaml.safe_load((TOOLS / "miller_ota.yaml").read_text())
    tool = datasheet["parameters"]["loop_gain"]["tool"]["ngspice"]
    if variables is not None:
        tool["variables"] = variables
    if template is not None:
        tool["template"] = template
    path = tmp_path / "miller_ota.yaml"
    path.write_text(yaml.safe_dump(datasheet, sort_keys=False))
    return path


@pytest.mark.parametrize(("variables", "template", "message"), [
    (["gbw", "dc_gain_db", "pm_deg"], None, "are not the columns"),
    (["dc_gain_db", "pm_deg", "gbw"], None, "are not the columns"),
    (["dc_gain_db", "gbw"], None, "are not the columns"),
    (["dc_gain_db", "gbw", "pm_deg", "pm_deg"], None, "are not the columns"),
    (["dc_gain_db", "gbw", "phase_margin"], None, "are not the columns"),
    (None, "tb_loop_gain.sch", "no template tb_loop_gain.sch"),
])
def test_a_datasheet_whose_columns_differ_is_refused(tmp_path, capsys, variables, template, message):
    folder = tmp_path / "templates"
    assert make_templates.main([str(loop_variables(tmp_path, variables, template)), str(folder)]) == 1
    err = capsys.readouterr().err
    assert "parameter loop_gain" in err and message in err
    assert not folder.exists()


def test_a_null_column_is_accepted(tmp_path):
    result = command("make_templates", loop_variables(tmp_path, ["dc_gain_db", None, "pm_deg"]), tmp_path / "templates")
    assert result.returncode == 0, result.stderr


def benches(tmp_path, leave_out=None):
    folder = tmp_path / "xschem"
    folder.mkdir()
    for bench in (ROOT / "xschem").glob("tb_*.sch"):
        if bench.name != leave_out:
            shutil.copy(bench, folder)
    return folder


def test_a_missing_datasheet_of_the_templates_fails(tmp_path):
    result = command("make_templates", tmp_path / "miller_ota.yaml", tmp_path / "templates")
    assert result.returncode != 0
    assert "miller_ota.yaml" in result.stderr
    assert not (tmp_path / "templates").exists()


@pytest.mark.parametrize("bench", ["tb_op.sch", "tb_offset.sch"])
def test_a_missing_bench_fails(tmp_path, bench):
    benches(tmp_path, leave_out=bench)
    result = command("make_templates", TOOLS / "miller_ota.yaml", tmp_path / "templates", cwd=tmp_path)
    assert result.returncode != 0
    assert bench in result.stderr


@pytest.mark.parametrize(("bench", "old", "new", "message"), [
    ("tb_loop.sch", "print gbw_mhz\n", "", "the MEASURE block does not print gbw_mhz"),
    ("tb_tran.sch", "meas dc linear_high_v when", "meas dc linear_top when", "the MEASURE block does not print linear_high_v"),
    ("tb_tran.sch", "{name=MODELS only_toplevel=true", "{name=MODEL only_toplevel=true", "no single MODELS block"),
    ("tb_op.sch", "print out_v\n.endc\n", "print out_v\n", "the MEASURE block is not one .control section"),
])
def test_a_bench_that_does_not_fit_fails(tmp_path, bench, old, new, message):
    edit(benches(tmp_path) / bench, old, new)
    result = command("make_templates", TOOLS / "miller_ota.yaml", tmp_path / "templates", cwd=tmp_path)
    assert result.returncode == 1
    assert result.stderr == f"make_templates: error: xschem/{bench}: {message}\n"
