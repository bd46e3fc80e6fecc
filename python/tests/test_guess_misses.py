import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "bench" / "guess_misses.py"
spec = importlib.util.spec_from_file_location("guess_misses", SCRIPT)
guess_misses = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guess_misses)


def write_log(path, lines, end=True):
    path.mkdir(parents=True)
    text = "\n".join(lines + (["KALVT end"] if end else []))
    (path / "ngspice.log").write_text(text + "\n")


def line(run, value, relaxed):
    return f"KALVT constraint setting 0 run {run} vdd 1.2 th 0.98 value {value} relaxed {relaxed} runs 3"


def tables(root, other_values, other_relaxed=4e-10, kept=False):
    relaxed = 0.0 if kept else 2e-10
    other = 0.0 if kept else other_relaxed
    write_log(root / "cellx" / "nom-setup_rising-D-rise", [line(0, 1e-10, relaxed), line(1, -2e-11, relaxed)])
    write_log(root / "cellx" / "yld-setup_rising-D-rise", [line(r, v, other) for r, v in enumerate(other_values)])


# guesses 2e-10 and -4e-11 at twice the relaxed delay: misses 3 ps and 5 ps
def test_misses_by_hand(tmp_path):
    tables(tmp_path, [2.03e-10, -3.5e-11])
    text = guess_misses.report(tmp_path, "nom", "yld")
    assert "| cellx | setup_rising-D-rise | 2 | 4.00 ps | 5.00 ps |" in text


# the largest miss is the largest in either order of the runs
def test_largest_in_both_orders(tmp_path):
    tables(tmp_path / "a", [2.10e-10, -4.1e-11])
    tables(tmp_path / "b", [2.01e-10, -5.0e-11])
    assert "| 2 | 5.50 ps | 10.00 ps |" in guess_misses.report(tmp_path / "a", "nom", "yld")
    assert "| 2 | 5.50 ps | 10.00 ps |" in guess_misses.report(tmp_path / "b", "nom", "yld")


# a kept output: the guess is the nominal value
def test_kept_output_guesses_the_nominal_value(tmp_path):
    tables(tmp_path, [1.01e-10, -2e-11], kept=True)
    assert "| 2 | 0.50 ps | 1.00 ps |" in guess_misses.report(tmp_path, "nom", "yld")


def test_relaxed_delay_at_one_point_only_fails(tmp_path):
    tables(tmp_path, [1e-10, -2e-11], other_relaxed=0.0)
    with pytest.raises(guess_misses.Failure, match="one point only"):
        guess_misses.report(tmp_path, "nom", "yld")


def test_missing_log_fails(tmp_path):
    write_log(tmp_path / "cellx" / "nom-hold_rising-D-rise", [line(0, 1e-10, 2e-10)])
    with pytest.raises(guess_misses.Failure, match="no session log"):
        guess_misses.report(tmp_path, "nom", "yld")


def test_garbled_or_unended_logs_fail(tmp_path):
    write_log(tmp_path / "a", [line(0, 1e-10, 2e-10)], end=False)
    with pytest.raises(guess_misses.Failure, match="no end line"):
        guess_misses.read_results(tmp_path / "a" / "ngspice.log")
    write_log(tmp_path / "b", ["KALVT constraint setting 0 run 0 value x relaxed 1"])
    with pytest.raises(guess_misses.Failure, match="not a number"):
        guess_misses.read_results(tmp_path / "b" / "ngspice.log")
    write_log(tmp_path / "c", ["KALVT constraint setting 0 run 0 value 1e-10"])
    with pytest.raises(guess_misses.Failure, match="no field relaxed"):
        guess_misses.read_results(tmp_path / "c" / "ngspice.log")
    write_log(tmp_path / "d", [])
    with pytest.raises(guess_misses.Failure, match="no result line"):
        guess_misses.read_results(tmp_path / "d" / "ngspice.log")
    write_log(tmp_path / "e", [line(0, 1e-10, 2e-10), line(0, 1e-10, 2e-10)])
    with pytest.raises(guess_misses.Failure, match="not a new count"):
        guess_misses.read_results(tmp_path / "e" / "ngspice.log")


def test_sessions_of_other_runs_fail(tmp_path):
    write_log(tmp_path / "cellx" / "nom-setup_rising-D-rise", [line(0, 1e-10, 2e-10)])
    write_log(tmp_path / "cellx" / "yld-setup_rising-D-rise", [line(1, 1e-10, 2e-10)])
    with pytest.raises(guess_misses.Failure, match="different runs"):
        guess_misses.report(tmp_path, "nom", "yld")


def test_no_session_fails(tmp_path):
    (tmp_path / "cellx").mkdir()
    with pytest.raises(guess_misses.Failure, match="no constraint session"):
        guess_misses.report(tmp_path, "nom", "yld")
