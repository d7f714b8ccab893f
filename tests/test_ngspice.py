"""How our runner tells a failed ngspice run from one that only printed notes."""
import pytest

from naspole.ngspice import BenchError, failure, figure, run_deck


@pytest.mark.parametrize("line", [
    "Error: no such vector as t_db.",
    "ERROR: fatal error in ngspice, exit(1)",
    " meas tran rise_20_s when v(out)=0.36 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; run simulation(s) aborted",
    "Warning: source stepping failed\nrun simulation(s) aborted",
])
def test_failures_are_found(line):
    assert failure(f"Note: start\n{line}\nslew_vus = 1\n") is not None


@pytest.mark.parametrize("line", [
    "error_high_mv = -9.42e-02",
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Note: Source stepping completed",
])
def test_notes_and_figures_are_not_failures(line):
    assert failure(f"Note: start\n{line}\n") is None


def test_failure_names_its_line():
    assert failure("a = 1\nError: measure x out of interval\nb = 2") == "Error: measure x out of interval"


def test_a_figure_named_error_is_read(tmp_path):
    output = run_deck("* figure named error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet error_low_mv = 0.25\nprint error_low_mv\n.endc\n.end\n", tmp_path)
    assert figure(output, "error_low_mv") == pytest.approx(0.25)


def test_a_failed_measure_fails_the_run(tmp_path):
    text = ("* failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n 0 1n\n"
            "meas tran never when v(a)=2 rise=1\nprint never\n.endc\n.end\n")
    with pytest.raises(BenchError, match="failed"):
        run_deck(text, tmp_path)
