"""naspole cace-compare on small CACE and signoff runs written here: its limit, the row it picks and its refusals."""
import pytest

from naspole.cace_compare import CompareError, compare, run_folder
from naspole.cli import main

GRID = [("tt", -40, 1.2), ("tt", 27, 1.2), ("ss", 27, 1.2), ("tt", 27, 1.08)]


def summary(folder, parameter, columns, rows):
    path = folder / "parameters" / parameter / "simulation_summary.md"
    path.parent.mkdir(parents=True)
    lines = [f"# Simulation Summary for {parameter}", "", "| " + " | ".join(["run", *columns]) + " |",
             "| :-- |" + " --: |" * len(columns)]
    lines += ["| " + " | ".join([f"run_{n}", *row]) + " |" for n, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def project(tmp_path, idd_at_tt=2.1e-4, sigma_at_27=1.2e-3, idd_elsewhere=3.0e-4):
    """A CACE run with the supply current over GRID and the offset sigma, and signoff's run at tt."""
    cace = tmp_path / "cace" / "RUN_1"
    rows = [[corner, str(temp), str(vdd), f"{idd_at_tt if (corner, temp, vdd) == ('tt', 27, 1.2) else idd_elsewhere:.4e}"]
            for corner, temp, vdd in GRID]
    summary(cace, "supply_current", ["corner", "temperature", "vdd", "idd"], rows)
    summary(cace, "offset_mismatch", ["temperature", "seed", "vos", "vos_sigma"],
            [[str(temp), "[1.000, 2.000, …]", "[-4.3e-04, 2.0e-03, …]", f"{value:.4e}"]
             for temp, value in ((-40, 9e-3), (27, sigma_at_27), (125, 9e-3))])
    signoff = tmp_path / "signoff"
    op = signoff / "spec" / "op" / "tt"
    op.mkdir(parents=True)
    (op / "run.log").write_text("idd_ua = 2.100000e+02\nout_v = 3.000000e-01\n")
    (signoff / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'offset_sigma,"tt temp=27, sigma of 40 samples",1.2,mV,layout\n'
        'offset_sigma,"tt temp=-40, sigma of 40 samples",1.3,mV,layout\n')
    return tmp_path / "cace", signoff


def test_equal_figures_agree_and_only_the_typical_row_is_read(tmp_path):
    cace, signoff = project(tmp_path)
    lines, parted = compare(run_folder(cace), signoff)
    assert parted == []
    assert [line.split()[0] for line in lines[1:]] == ["offset_mismatch.vos_sigma", "supply_current.idd"]


@pytest.mark.parametrize(("scale", "parts"), [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_a_figure_just_inside_and_just_past_one_percent(tmp_path, scale, parts):
    cace, signoff = project(tmp_path, idd_at_tt=2.1e-4 * scale)
    _, parted = compare(run_folder(cace), signoff)
    assert parted == (["supply_current.idd"] if parts else [])


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_the_sigma_is_read_at_27_degc_in_both_senses(tmp_path, scale):
    cace, signoff = project(tmp_path, sigma_at_27=1.2e-3 * scale)
    _, parted = compare(run_folder(cace), signoff)
    assert parted == ["offset_mismatch.vos_sigma"]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize(("change", "message"), [
    ("no summary", "simulation_summary.md is missing"),
    ("no table", "holds no table"),
    ("garbled row", "garbled row"),
    ("no typical row", "0 runs at tt"),
    ("two typical rows", "2 runs at tt"),
    ("text figure", "not a number"),
    ("unknown figure", "no figure of signoff"),
    ("no signoff figure", "printed no idd_ua"),
    ("no signoff sigma", "no single offset_sigma"),
    ("no parameters", "has not run"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, change, message):
    cace, signoff = project(tmp_path)
    supply = cace / "RUN_1" / "parameters" / "supply_current" / "simulation_summary.md"
    if change == "no summary":
        supply.unlink()
    elif change == "no table":
        supply.write_text("# Simulation Summary\n\nno runs\n")
    elif change == "garbled row":
        edit(supply, "| run_1 | tt | 27 |", "| run_1 | tt |")
    elif change == "no typical row":
        edit(supply, "| run_1 | tt | 27 | 1.2 |", "| run_1 | tt | 26 | 1.2 |")
    elif change == "two typical rows":
        edit(supply, "| run_2 | ss | 27 |", "| run_2 | tt | 27 |")
    elif change == "text figure":
        edit(supply, "| run_1 | tt | 27 | 1.2 | 2.1000e-04 |", "| run_1 | tt | 27 | 1.2 | failed |")
    elif change == "unknown figure":
        edit(supply, "| idd |", "| idd_total |")
    elif change == "no signoff figure":
        (signoff / "spec" / "op" / "tt" / "run.log").write_text("out_v = 3.0e-01\n")
    elif change == "no signoff sigma":
        edit(signoff / "spec" / "values.csv", "tt temp=27", "tt temp=28")
    elif change == "no parameters":
        for path in sorted((cace / "RUN_1").rglob("*"), reverse=True):
            path.rmdir() if path.is_dir() else path.unlink()
        (cace / "RUN_1").mkdir(exist_ok=True)
    with pytest.raises(CompareError, match=message):
        compare(run_folder(cace), signoff)


def test_a_folder_with_two_runs_fails(tmp_path):
    cace, _ = project(tmp_path)
    (cace / "RUN_2").mkdir()
    with pytest.raises(CompareError, match="2 CACE runs"):
        run_folder(cace)


@pytest.mark.parametrize(("scale", "code"), [(1.0, 0), (1.05, 1)])
def test_the_command_fails_past_the_limit(tmp_path, capsys, scale, code):
    cace, signoff = project(tmp_path, idd_at_tt=2.1e-4 * scale)
    assert main(["cace-compare", "--cace", str(cace), "--run", str(signoff)]) == code
    assert "idd" in capsys.readouterr().out


def test_a_figure_that_two_parameters_give_is_compared_in_each(tmp_path):
    cace, signoff = project(tmp_path)
    summary(cace / "RUN_1", "supply_current_plot", ["corner", "temperature", "idd"], [["tt", "27", "2.2e-04"]])
    _, parted = compare(run_folder(cace), signoff)
    assert parted == ["supply_current_plot.idd"]
