import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent / "pushout_slopes.py"
spec = importlib.util.spec_from_file_location("bench_pushout_slopes", SCRIPT)
slopes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slopes)

SlopeError = slopes.SlopeError
EXAMPLE = ("KALVT constraint setting 1 point 1 run 44 vdd 1.08 th 0.98 value -6.37851E-10 hi -6.34893E-10 "
           "lo -6.38893E-10 span 4E-12 interpolated 1 relaxed 4.66482E-10 steps 3 runs 5 widenings 0 bounded 1 "
           "dlo 5.13E-10 dhi 5.12E-10")
MOVING = "    meas tran tq when v(q)=0.6 fall=last"
KEPT = "    meas tran vmax max v(q) from=$&ref to=$&stop"
SLEWS = ["0.0186", "0.142555", "2.5074"]


def result(run, point=0, lo=-1.0e-10, width=4e-12, dlo=5.0e-10, rise=1e-12, interpolated=1, extra=""):
    hi = lo + width
    return (f"KALVT constraint setting {point} point {point} run {run} vdd 1.2 th 0.98 value {hi:.6E} "
            f"hi {hi:.6E} lo {lo:.6E} span {width:.6E} interpolated {interpolated} relaxed 4.6E-10 steps 3 "
            f"runs 5 widenings 0 bounded 1{extra} dlo {dlo:.6E} dhi {dlo - rise:.6E}")


def deck(runs, points=(0,), pass_line=MOVING):
    """A deck whose blocks echo the runs in the given order, each under its own label line."""
    lines = ["* kalvt bench for c at nominal", ".control"]
    for point in points:
        lines += ["alterparam c dl = 0.0", "alterparam c dvt = 0.0", "reset"]
        for run, (constrained, related) in runs:
            lines += [f"* hold_rising D rise, constrained slew {constrained} ns, related slew {related} ns",
                      pass_line,
                      f"  echo KALVT bracket setting {point} point {point} run {run} vdd $vs th $th end 1",
                      f"  echo KALVT constraint setting {point} point {point} run {run} vdd $vs th $th value $&value"]
    lines += ["echo KALVT end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid():
    """Runs numbered by constrained row and related column, echoed column by column."""
    return [(row * 3 + column, (SLEWS[row], SLEWS[column])) for column in range(3) for row in range(3)]


def make_session(root, name, deck_text, log_lines, cell="c"):
    folder = root / "build" / "runs" / cell / name
    folder.mkdir(parents=True)
    if deck_text is not None:
        (folder / "deck.sp").write_text(deck_text)
    if log_lines is not None:
        (folder / "ngspice.log").write_text("\n".join(["Circuit: * kalvt bench"] + log_lines) + "\n")
    return folder


def two_runs(first, second, **common):
    return [result(0, **common, **first), result(1, **common, **second), "KALVT end"]


TWO = [(0, ("0.0186", "0.0186")), (1, ("0.0186", "2.5074"))]


# SLOPE

def test_the_slope_of_a_made_up_line_by_hand():
    # one ps more delay at the failing end over a bracket of four ps
    assert slopes.slope(slopes.parse_result(EXAMPLE)) == pytest.approx(0.25, rel=1e-9)


def test_a_zero_width_bracket_fails():
    values = slopes.parse_result(EXAMPLE.replace("lo -6.38893E-10", "lo -6.34893E-10"))
    with pytest.raises(SlopeError, match="no width"):
        slopes.slope(values)


def test_a_failing_end_no_later_than_the_passing_end_fails():
    values = slopes.parse_result(EXAMPLE.replace("dhi 5.12E-10", "dhi 5.13E-10"))
    with pytest.raises(SlopeError, match="not above"):
        slopes.slope(values)


# RESULT LINES

@pytest.mark.parametrize("text, message", [
    (EXAMPLE.replace(" dlo 5.13E-10 dhi 5.12E-10", ""), "no dlo dhi"),
    (EXAMPLE.replace(" dhi 5.12E-10", ""), "no dhi"),
    (EXAMPLE.replace("dlo 5.13E-10", "dlo 5.1.3E-10"), "not a number"),
    (EXAMPLE.replace("dhi 5.12E-10", "dhi nan"), "not finite"),
    (EXAMPLE.replace("hi -6.34893E-10", "hi -6.34893E-10x"), "not a number"),
    (EXAMPLE.replace("run 44", "run 4.5"), "not an index"),
    (EXAMPLE.replace("interpolated 1", "interpolated 2"), "not 0 or 1"),
    (EXAMPLE + " dlo 5.13E-10", "twice"),
    (EXAMPLE + " bounded", "garbled"),
    ("KALVT", "garbled"),
])
def test_a_garbled_result_line_fails(text, message):
    with pytest.raises(SlopeError, match=message):
        slopes.parse_result(text)


@pytest.mark.parametrize("lines, message", [
    ([result(0)], "no KALVT end"),
    ([result(0), result(0), "KALVT end"], "reported twice"),
    (["KALVT bracket setting 0 point 0 run 0 vdd 1.2 th 0.98 end 1 offset 1E-09 widenings 0 limit 1", "KALVT end"],
     "no bracket"),
    (["KALVT end", result(0)], "after KALVT end"),
    (["KALVT delay setting 0 point 0 run 0", "KALVT end"], "garbled"),
])
def test_a_garbled_log_fails(lines, message):
    with pytest.raises(SlopeError, match=message):
        slopes.read_log("\n".join(lines), "log")


# DECKS

def test_a_run_takes_the_label_line_of_its_own_echo():
    kept, labels = slopes.read_deck(deck(grid(), points=(0, 1)), "deck")
    assert not kept and len(labels) == 18
    # the second label line of a block is echoed as run 3, not as run 1
    assert (labels[(1, 3)].constrained, labels[(1, 3)].related) == ("0.142555", "0.0186")
    assert (labels[(1, 1)].constrained, labels[(1, 1)].related) == ("0.0186", "0.142555")


def test_a_kept_output_deck_is_recognised():
    kept, _ = slopes.read_deck(deck(TWO, pass_line=KEPT), "deck")
    assert kept


@pytest.mark.parametrize("text, message", [
    (deck(TWO).replace("  echo KALVT bracket setting 0 point 0 run 1 vdd $vs th $th end 1\n", "")
     .replace("  echo KALVT constraint setting 0 point 0 run 1 vdd $vs th $th value $&value\n", ""),
     "followed by no result echo"),
    (deck(TWO).replace("* hold_rising D rise, constrained slew 0.0186 ns, related slew 2.5074 ns\n", ""),
     "echoes runs 0 and 1"),
    (deck(TWO + TWO[:1]), "under two label lines"),
    (deck(TWO).replace("* hold_rising D rise, constrained slew 0.0186 ns, related slew 0.0186 ns\n", ""),
     "without a label line"),
    (deck(TWO).replace("slew 2.5074 ns", "slew 2.50.74 ns"), "not a number"),
    (deck(TWO).replace(MOVING, ""), "neither keeps"),
    (deck(TWO).replace(MOVING, KEPT + "\n" + MOVING), "neither keeps"),
    ("* kalvt bench\n" + MOVING + "\n", "echoes no result"),
])
def test_a_garbled_deck_fails(text, message):
    with pytest.raises(SlopeError, match=message):
        slopes.read_deck(text, "deck")


# TABLES

def test_entries_just_below_the_limit_are_listed_and_just_above_are_not(tmp_path):
    runs = [(0, ("0.0186", "0.0186")), (1, ("0.0186", "2.5074")), (2, ("2.5074", "0.0186"))]
    log = [result(0, rise=0.804e-12), result(1, rise=0.796e-12), result(2, rise=0.6e-12), "KALVT end"]
    folder = make_session(tmp_path, "hold_rising-D-rise", deck(runs), log)
    table = slopes.table_at(folder, 0)
    count, least, median, largest, below = slopes.summary(table)
    assert count == 3
    assert [entry.run for entry in below] == [1, 2]
    assert least == pytest.approx(0.15, rel=1e-4)
    assert median == pytest.approx(0.199, rel=1e-4)
    assert largest == pytest.approx(0.201, rel=1e-4)
    row = slopes.row(table)
    assert "run 1 at 0.0186 / 2.5074 ns: 0.199<br>run 2 at 2.5074 / 0.0186 ns: 0.150" in row
    assert "run 0 " not in row


@pytest.mark.parametrize("first, second", [(1.2e-12, 2e-12), (2e-12, 1.2e-12)])
def test_the_least_and_largest_slope_in_either_order(tmp_path, first, second):
    folder = make_session(tmp_path, "setup_rising-D-rise", deck(TWO), two_runs({"rise": first}, {"rise": second}))
    _, least, median, largest, below = slopes.summary(slopes.table_at(folder, 0))
    assert (least, median, largest) == pytest.approx((0.3, 0.4, 0.5), rel=1e-4)
    assert below == []


def test_an_entry_off_the_push_out_line_has_no_slope(tmp_path):
    log = [result(0, rise=0.4e-12), result(1, dlo=1.0, rise=0.5, interpolated=0), "KALVT end"]
    folder = make_session(tmp_path, "recovery_rising-RESET_B-rise", deck(TWO), log)
    table = slopes.table_at(folder, 0)
    assert [entry.slope is None for entry in table.entries] == [False, True]
    assert slopes.summary(table)[:4] == (1, pytest.approx(0.1), pytest.approx(0.1), pytest.approx(0.1))


def test_a_table_without_an_entry_on_the_line_says_so(tmp_path):
    log = two_runs({}, {}, interpolated=0)
    folder = make_session(tmp_path, "setup_rising-D-rise", deck(TWO), log)
    assert slopes.row(slopes.table_at(folder, 0)).endswith("| 2 | 0 | none | none | none | no entry on the push-out line |")


def test_a_kept_check_has_no_delays(tmp_path):
    log = two_runs({}, {}, interpolated=0, dlo=0.0, rise=0.0)
    folder = make_session(tmp_path, "removal_rising-RESET_B-rise", deck(TWO, pass_line=KEPT), log)
    table = slopes.table_at(folder, 0)
    assert table.kept
    assert slopes.row(table) == ("| c | removal_rising-RESET_B-rise | 2 | 0 | none | none | none | "
                                 "kept output, no delays |")


def test_a_kept_check_on_the_push_out_line_fails(tmp_path):
    folder = make_session(tmp_path, "hold_falling-D-rise", deck(TWO, pass_line=KEPT), two_runs({}, {}))
    with pytest.raises(SlopeError, match="kept-output check ended on the push-out line"):
        slopes.table_at(folder, 0)


def test_only_the_asked_point_is_read(tmp_path):
    log = [result(0, point=0, rise=0.4e-12), result(1, point=0, rise=0.4e-12),
           result(0, point=1, rise=2e-12), result(1, point=1, rise=3e-12), "KALVT end"]
    folder = make_session(tmp_path, "setup_rising-D-rise", deck(TWO, points=(0, 1)), log)
    assert slopes.summary(slopes.table_at(folder, 1))[1:4] == pytest.approx((0.5, 0.625, 0.75))


@pytest.mark.parametrize("log, point, message", [
    ([result(0), "KALVT end"], 0, "point 0 run 1 has no result line"),
    ([result(0, point=1), result(1, point=1), "KALVT end"], 0, "point 0 run 0 has no result line"),
    (two_runs({}, {}), 2, "no block echoes a result at point 2"),
    (two_runs({}, {}) [:2] + [result(5), "KALVT end"], 0, r"runs \[5\]"),
    (two_runs({}, {"width": 0.0}), 0, "no width"),
    (two_runs({}, {"width": 0.0, "interpolated": 0}), 0, "no width"),
    (two_runs({}, {"rise": -1e-13}), 0, "not above"),
    ([result(0), result(1).replace(" dlo", " dl0"), "KALVT end"], 0, "no dlo"),
    ([result(0), result(1).replace("dhi ", "dhi x"), "KALVT end"], 0, "not a number"),
])
def test_a_table_that_cannot_be_read_fails(tmp_path, log, point, message):
    folder = make_session(tmp_path, "setup_rising-D-rise", deck(TWO), log)
    with pytest.raises(SlopeError, match=message):
        slopes.table_at(folder, point)


# COMMAND

def test_the_section_has_a_row_for_every_constraint_table(tmp_path, capsys):
    make_session(tmp_path, "setup_rising-D-rise", deck(TWO), two_runs({"rise": 0.4e-12}, {"rise": 2e-12}))
    make_session(tmp_path, "removal_rising-RESET_B-rise", deck(TWO, pass_line=KEPT),
                 two_runs({}, {}, interpolated=0, dlo=0.0, rise=0.0))
    make_session(tmp_path, "delay-edge-CLK", None, None)
    make_session(tmp_path, "yield_1p20V_25C-unseen-setup_rising-D-rise-last", None, None)
    assert slopes.main([str(tmp_path), "0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "## Push-out slopes at point 0"
    rows = [line for line in lines if line.startswith("| c |")]
    assert rows == [
        "| c | removal_rising-RESET_B-rise | 2 | 0 | none | none | none | kept output, no delays |",
        "| c | setup_rising-D-rise | 2 | 2 | 0.100 | 0.300 | 0.500 | run 0 at 0.0186 / 0.0186 ns: 0.100 |",
    ]


@pytest.mark.parametrize("files, message", [
    ((None, ["KALVT end"]), "deck.sp is missing"),
    ((deck(TWO), None), "ngspice.log is missing"),
])
def test_a_missing_deck_or_log_fails(tmp_path, capsys, files, message):
    make_session(tmp_path, "hold_rising-D-rise", *files)
    assert slopes.main([str(tmp_path), "0"]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("point, message", [("-1", "not an index"), ("1.0", "not an index"), ("x", "not an index")])
def test_a_garbled_point_fails(tmp_path, capsys, point, message):
    make_session(tmp_path, "hold_rising-D-rise", deck(TWO), two_runs({}, {}))
    assert slopes.main([str(tmp_path), point]) == 1
    assert message in capsys.readouterr().err


def test_a_run_folder_without_constraint_sessions_fails(tmp_path, capsys):
    assert slopes.main([str(tmp_path), "0"]) == 1
    assert "build/runs is missing" in capsys.readouterr().err
    make_session(tmp_path, "leakage", deck(TWO), ["KALVT end"])
    assert slopes.main([str(tmp_path), "0"]) == 1
    assert "holds no constraint session" in capsys.readouterr().err
