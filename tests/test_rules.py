"""naspole/rules/check.py on small layouts drawn by tests/cases/rules/make_cases.py, each rule just inside
and just past its limit, and its refusals."""
import concurrent.futures
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "naspole" / "rules" / "check.py"
GENERATOR = REPOSITORY / "tests" / "cases" / "rules" / "make_cases.py"
# The limit only keeps a hung KLayout from holding the session.
TIMEOUT = 300

# Each case with its expected outcome, the one rule that must fail, and the figures least_wide_space_um and
# farthest_nplus_um where the geometry makes them exact. A figure is left out where the case has nothing
# that the rule measures, or where the rules leave open whether the script prints it. Every ring case has its
# ring's inner edge 1.5 um above and below the middle of the device and 2 um beside it, so the farthest
# N+ point lies 1.5 um from the ring. A tie beside a device lies 4 um from the far edge of its active.
# The diagonal N+ squares have their far corner at (11.94, 15.92) and (12.06, 16.08) um from the
# ptap's corner, which is 19.9 and 20.1 um away while under 20 um in x and in y.
# A run 5 nm under 10 um still gives the 10 um cases on Metal4 a figure, because the rule of Metal2 to
# Metal5 measures the same space. A line with a narrow neck beside its neighbour counts the run of its
# longer wide part only.
CASES = [
    ("nmos_in_ptap_ring", "pass", None, None, 1.5),
    ("nmos_in_ptap_ring_with_gap", "fail", "guard_ring", None, 1.5),
    ("nmos_in_ptap_ring_on_vdd", "fail", "guard_ring", None, 1.5),
    ("nmos_in_ntap_ring", "fail", "guard_ring", None, 4.0),
    ("nmos_without_ring", "fail", "guard_ring", None, 4.0),
    ("pmos_in_ntap_ring", "pass", None, None, None),
    ("pmos_in_ntap_ring_strap_cut", "fail", "guard_ring", None, None),
    ("pmos_in_ptap_ring", "fail", "guard_ring", None, None),
    ("nplus_19p9_from_tie", "pass", None, None, 19.9),
    ("nplus_20p1_from_tie", "fail", "lu_b", None, 20.1),
    ("nplus_19p9_from_tie_diagonal", "pass", None, None, 19.9),
    ("nplus_20p1_from_tie_diagonal", "fail", "lu_b", None, 20.1),
    ("metal1_width_0p5_space_0p225_run_1p1", "pass", None, 0.225, None),
    ("metal1_width_0p5_space_0p215_run_1p1", "fail", "wide_space", 0.215, None),
    ("metal1_width_0p5_space_0p215_run_0p9", "pass", None, None, None),
    ("metal1_width_0p3_space_0p215_run_1p1", "pass", None, None, None),
    ("metal2_width_0p4_space_0p235_run_1p5", "fail", "wide_space", 0.235, None),
    ("metal2_width_0p4_space_0p245_run_1p5", "pass", None, 0.245, None),
    ("metal3_width_0p4_space_0p235_run_1p5", "fail", "wide_space", 0.235, None),
    ("metal3_width_0p4_space_0p245_run_1p5", "pass", None, 0.245, None),
    ("metal3_width_0p39_space_0p235_run_1p5", "pass", None, None, None),
    ("metal4_width_0p4_space_0p235_run_1p5", "fail", "wide_space", 0.235, None),
    ("metal4_width_0p4_space_0p245_run_1p5", "pass", None, 0.245, None),
    ("metal5_width_0p4_space_0p235_run_1p5", "fail", "wide_space", 0.235, None),
    ("metal5_width_0p4_space_0p245_run_1p5", "pass", None, 0.245, None),
    ("metal1_width_10p5_space_0p59_run_10p5", "fail", "wide_space", 0.59, None),
    ("metal1_width_10p5_space_0p61_run_10p5", "pass", None, 0.61, None),
    ("metal1_width_10p5_space_0p59_run_9p5", "pass", None, 0.59, None),
    ("metal1_width_9p5_space_0p59_run_10p5", "pass", None, 0.59, None),
    ("metal5_width_10p5_space_0p59_run_10p5", "fail", "wide_space", 0.59, None),
    ("metal5_width_10p5_space_0p61_run_10p5", "pass", None, 0.61, None),
    ("topmetal2_width_5p5_space_4p9_run_51", "fail", "wide_space", 4.9, None),
    ("topmetal2_width_5p5_space_5p1_run_51", "pass", None, 5.1, None),
    ("topmetal2_width_5p5_space_4p9_run_49", "pass", None, None, None),
    ("topmetal2_width_4p9_space_4p9_run_51", "pass", None, None, None),
    ("two_nmos_margins_0p3_0p5", "pass", None, None, 1.5),
    ("two_nmos_margins_0p5_0p3", "pass", None, None, 1.5),
    ("two_nplus_5_10_from_tie", "pass", None, None, 10.0),
    ("two_nplus_10_5_from_tie", "pass", None, None, 10.0),
    ("metal1_width_0p5_spaces_0p25_0p3", "pass", None, 0.25, None),
    ("metal1_width_0p5_spaces_0p3_0p25", "pass", None, 0.25, None),
    ("metal1_two_lines_width_0p5_space_0p225_run_1p005", "pass", None, 0.225, None),
    ("metal1_two_lines_width_0p5_space_0p215_run_1p005", "fail", "wide_space", 0.215, None),
    ("metal1_two_lines_width_0p5_space_0p225_run_0p995", "pass", None, None, None),
    ("metal1_two_lines_width_0p5_space_0p215_run_0p995", "pass", None, None, None),
    ("metal1_notch_width_0p5_space_0p225_run_1p005", "pass", None, 0.225, None),
    ("metal1_notch_width_0p5_space_0p215_run_1p005", "fail", "wide_space", 0.215, None),
    ("metal1_notch_width_0p5_space_0p225_run_0p995", "pass", None, None, None),
    ("metal1_notch_width_0p5_space_0p215_run_0p995", "pass", None, None, None),
    ("metal2_two_lines_width_0p4_space_0p245_run_1p005", "pass", None, 0.245, None),
    ("metal2_two_lines_width_0p4_space_0p235_run_1p005", "fail", "wide_space", 0.235, None),
    ("metal2_two_lines_width_0p4_space_0p245_run_0p995", "pass", None, None, None),
    ("metal2_two_lines_width_0p4_space_0p235_run_0p995", "pass", None, None, None),
    ("metal2_notch_width_0p4_space_0p245_run_1p005", "pass", None, 0.245, None),
    ("metal2_notch_width_0p4_space_0p235_run_1p005", "fail", "wide_space", 0.235, None),
    ("metal2_notch_width_0p4_space_0p245_run_0p995", "pass", None, None, None),
    ("metal2_notch_width_0p4_space_0p235_run_0p995", "pass", None, None, None),
    ("metal4_two_lines_width_10p5_space_0p605_run_10p005", "pass", None, 0.605, None),
    ("metal4_two_lines_width_10p5_space_0p595_run_10p005", "fail", "wide_space", 0.595, None),
    ("metal4_two_lines_width_10p5_space_0p605_run_9p995", "pass", None, 0.605, None),
    ("metal4_two_lines_width_10p5_space_0p595_run_9p995", "pass", None, 0.595, None),
    ("metal4_notch_width_10p5_space_0p605_run_10p005", "pass", None, 0.605, None),
    ("metal4_notch_width_10p5_space_0p595_run_10p005", "fail", "wide_space", 0.595, None),
    ("metal4_notch_width_10p5_space_0p605_run_9p995", "pass", None, 0.605, None),
    ("metal4_notch_width_10p5_space_0p595_run_9p995", "pass", None, 0.595, None),
    ("metal1_notch_0p25_beside_line_0p3", "pass", None, 0.25, None),
    ("metal1_notch_0p3_beside_line_0p25", "pass", None, 0.25, None),
    ("metal1_wide_1p005_neck_wide_0p5_space_0p215", "fail", "wide_space", 0.215, None),
    ("metal1_wide_0p5_neck_wide_1p005_space_0p215", "fail", "wide_space", 0.215, None),
    ("metal1_wide_0p995_neck_wide_0p5_space_0p215", "pass", None, None, None),
]
# The least ring margin, from a device's active to its ring's inner edge, where a case gives it exactly.
MARGINS = {"nmos_in_ptap_ring": 1.0, "two_nmos_margins_0p3_0p5": 0.3, "two_nmos_margins_0p5_0p3": 0.3}

# The ring line of each case whose ring encloses a device of its own kind: tap, net and device count.
RINGS = {
    "nmos_in_ptap_ring": ("ptap", "vss", 1),
    "nmos_in_ptap_ring_on_vdd": ("ptap", "vdd", 1),
    "pmos_in_ntap_ring": ("ntap", "vdd", 1),
    "pmos_in_ntap_ring_strap_cut": ("ntap", "vdd", 1),
}
DEVICE = (-1.0, -0.5, 1.0, 0.5)

RULES = {"guard_ring", "lu_b", "wide_space"}
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
VIOLATION = re.compile(rf"violation (\w+) at \({NUMBER}, {NUMBER}\): \S.*")
FIGURE = re.compile(rf"figure (\w+) = {NUMBER}")
RING = re.compile(rf"ring (ptap|ntap) net (\S+) box \({NUMBER}, {NUMBER}; {NUMBER}, {NUMBER}\) devices (\d+)")


def klayout(*arguments):
    try:
        return subprocess.run(["klayout", "-zz", *arguments], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"klayout {' '.join(arguments)} ran past {TIMEOUT} s")


def check(gds):
    # Without the script KLayout also exits non-zero, which would let the refusals pass unseen.
    assert SCRIPT.is_file(), f"{SCRIPT} is missing"
    return klayout("-rd", f"gds={gds}", "-r", str(SCRIPT))


def structures(path):
    """The cell names of a GDS file, from its STRNAME records."""
    data, names, at = path.read_bytes(), [], 0
    while at + 4 <= len(data):
        length, record = int.from_bytes(data[at:at + 2], "big"), data[at + 2]
        if length < 4:
            break
        if record == 0x06:
            names.append(data[at + 4:at + length].rstrip(b"\0").decode())
        at += length
    return names


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH, so the rule cases can't be drawn")
    folder = tmp_path_factory.mktemp("rule_cases")
    done = klayout("-rd", f"out={folder}", "-r", str(GENERATOR))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="session")
def results(cases):
    """The script's run on every case, four at a time, because KLayout takes about 3 s to start."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        runs = dict(zip([case[0] for case in CASES], pool.map(lambda case: check(cases / f"{case[0]}.gds"), CASES)))
    return runs


def test_the_generator_draws_each_case_in_its_own_cell(cases):
    names = [case[0] for case in CASES]
    assert len(set(names)) == len(names)
    assert {path.stem for path in cases.glob("*.gds")} == set(names) | {"no_top_cell"}
    for name in names:
        assert structures(cases / f"{name}.gds") == [name]
    assert structures(cases / "no_top_cell.gds") == []


@pytest.mark.parametrize(("name", "outcome", "rule", "wide_space", "farthest"), CASES, ids=[case[0] for case in CASES])
def test_the_script_on_each_case(results, name, outcome, rule, wide_space, farthest):
    done = results[name]
    output = done.stdout + done.stderr
    lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    assert lines, output
    violations = []
    for line in lines:
        if line.startswith("violation"):
            match = VIOLATION.fullmatch(line)
            assert match and match.group(1) in RULES, f"garbled violation line: {line}"
            violations.append(match.group(1))
    if outcome == "pass":
        assert done.returncode == 0, output
        assert lines[-1] == "rules: pass"
        assert violations == []
    else:
        assert done.returncode == 1, output
        assert lines[-1].startswith("rules: fail")
        assert rule in violations, output
        assert set(violations) == {rule}, output

    figures = [FIGURE.fullmatch(line) for line in lines if line.startswith("figure")]
    assert all(figures), output
    values = {match.group(1): float(match.group(2)) for match in figures}
    assert len(values) == len(figures), "a figure is printed twice"
    for key, expected in (("least_wide_space_um", wide_space), ("farthest_nplus_um", farthest)):
        if expected is not None:
            assert key in values, output
            assert values[key] == pytest.approx(expected, abs=0.005)

    if name in RINGS:
        rings = [RING.fullmatch(line) for line in lines if line.startswith("ring ")]
        assert len(rings) == 1 and rings[0], output
        kind, net, x0, y0, x1, y1, count = rings[0].groups()
        assert (kind, net, int(count)) == RINGS[name]
        assert float(x0) < DEVICE[0] and float(y0) < DEVICE[1] and float(x1) > DEVICE[2] and float(y1) > DEVICE[3]


@pytest.mark.parametrize("kind", ["missing", "garbled"])
def test_an_unreadable_gds_fails(tmp_path, kind):
    gds = tmp_path / f"{kind}.gds"
    if kind == "garbled":
        gds.write_text("this is a text file, not a GDS stream\n")
    done = check(gds)
    assert done.returncode != 0
    assert "rules: pass" not in done.stdout + done.stderr
    assert "ERROR" in done.stderr


def test_a_gds_without_a_top_cell_fails(cases):
    done = check(cases / "no_top_cell.gds")
    assert done.returncode != 0
    assert "rules: pass" not in done.stdout + done.stderr
    assert "ERROR" in done.stderr


@pytest.mark.parametrize(("name", "margin"), MARGINS.items())
def test_the_least_ring_margin_in_both_orders(results, name, margin):
    figures = dict(FIGURE.fullmatch(line.strip()).groups() for line in results[name].stdout.splitlines()
                   if line.startswith("figure"))
    assert float(figures["least_ring_margin_um"]) == pytest.approx(margin, abs=0.005)
