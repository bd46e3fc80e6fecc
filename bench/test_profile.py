import importlib.util
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent / "profile.py"
spec = importlib.util.spec_from_file_location("bench_profile", SCRIPT)
profile = importlib.util.module_from_spec(spec)
spec.loader.exec_module(profile)

ProfileError = profile.ProfileError
TRANSIENT = "Initial Transient Solution"
SECONDS = "cell\tsession\tpoints\tseconds\n"

def line(points=900, end="3.5E-09", edge="1E-09", before=260, settled="1.2E-09", after=600):
    return f"PROFILE line 12 points {points} end {end} edge {edge} before {before} settled {settled} after {after}"


# PROFILE LINES

def test_a_profile_line_is_read():
    transient = profile.parse_profile(line())
    assert (transient.line, transient.points, transient.before, transient.after) == (12, 900, 260, 600)
    assert transient.end == pytest.approx(3.5e-9)
    assert transient.edge == pytest.approx(1e-9)
    assert transient.settled == pytest.approx(1.2e-9)


def test_a_leakage_line_has_no_edge():
    transient = profile.parse_profile(line(edge="none", before="none", settled="0"))
    assert transient.edge is None and transient.before is None and transient.settled == 0.0


@pytest.mark.parametrize("text", [
    line().replace(" after 600", ""),
    line().replace("settled", "setled"),
    line(points="9.1e2x"),
    line(points="900.5"),
    line(edge="none"),
    line(edge="nan"),
    "PROFILE",
])
def test_a_garbled_profile_line_fails(text):
    with pytest.raises(ProfileError):
        profile.parse_profile(text)


# 999999 is the last count that echo prints with all its digits
def test_counts_just_past_what_echo_prints_fail():
    assert profile.parse_profile(line(points=999999)).points == 999999
    with pytest.raises(ProfileError, match="prints exactly"):
        profile.parse_profile(line(points="1E+06"))


def test_an_edge_or_settled_time_just_past_the_end_fails():
    assert profile.parse_profile(line(edge="3.5E-09")).edge == pytest.approx(3.5e-9)
    with pytest.raises(ProfileError, match="outside the transient"):
        profile.parse_profile(line(edge="3.50001E-09"))
    with pytest.raises(ProfileError, match="settled"):
        profile.parse_profile(line(settled="3.50001E-09"))
    with pytest.raises(ProfileError, match="points before"):
        profile.parse_profile(line(before=901))


def test_every_transient_has_its_own_profile_line():
    log = "\n".join([TRANSIENT, line(), "KALVT x", TRANSIENT, line()])
    assert len(profile.profile_lines(log)) == 2


@pytest.mark.parametrize("log, message", [
    ([TRANSIENT, TRANSIENT, line()], "before this one has no profile line"),
    ([TRANSIENT, line(), TRANSIENT], "last transient has no profile line"),
    ([line()], "without a transient"),
    ([TRANSIENT, line(), line()], "without a transient"),
    (["KALVT end"], "no transient"),
])
def test_a_transient_without_its_profile_line_fails(log, message):
    with pytest.raises(ProfileError, match=message):
        profile.profile_lines("\n".join(log))


# RESULT LINES AND MARKS

def test_equal_result_lines_pass():
    profile.compare_results("a\nKALVT delay vdd 1.2\nKALVT end\n", "b\n  KALVT delay vdd 1.2\n" + line() + "\nKALVT end", "s")


@pytest.mark.parametrize("rerun, message", [
    ("KALVT delay vdd 1.20001\nKALVT end", "result line 1 differs"),
    ("KALVT delay vdd 1.2", "2 result lines in the original log, 1 in the rerun"),
    ("KALVT delay vdd 1.2\nKALVT end\nKALVT end", "2 result lines in the original log, 3 in the rerun"),
])
def test_a_changed_result_line_fails(rerun, message):
    with pytest.raises(ProfileError, match=message):
        profile.compare_results("KALVT delay vdd 1.2\nKALVT end", rerun, "s")


def test_an_original_log_without_result_lines_fails():
    with pytest.raises(ProfileError, match="no result line"):
        profile.compare_results("", "", "s")


def test_a_rerun_of_another_number_of_transients_fails():
    original = "\n".join([TRANSIENT, "KALVT a", TRANSIENT, "KALVT end"])
    profile.compare_transients(original, 2, "s")
    for count in (1, 3):
        with pytest.raises(ProfileError, match=f"2 transients in the original log, {count} in the rerun"):
            profile.compare_transients(original, count, "s")


def test_an_ngspice_error_fails():
    profile.check_marks("Initial Transient Solution\nKALVT end\n", "log")
    with pytest.raises(ProfileError, match="no such vector"):
        profile.check_marks("Error: no such vector t1\n", "log")


# FOLDERS

@pytest.mark.parametrize("name, kind", [
    ("setup_rising-D-fall", "constraint"),
    ("hold_falling-D-rise", "constraint"),
    ("recovery_rising-RESET_B-rise", "constraint"),
    ("removal_rising-RESET_B-rise", "constraint"),
    ("pulse-CLK-high", "pulse"),
    ("pulse-CLK-high-knee3", "pulse"),
    ("pulse-GATE-high-below", "pulse"),
    ("delay-clear-RESET_B", "clear"),
    ("delay-clear-RESET_B-sides", "clear"),
    ("delay-edge-CLK", "delay"),
    ("delay-transparent-D", "delay"),
    ("input-RESET_B", "input"),
    ("leakage", "leakage"),
    ("sensitivity-CLK", None),
    ("corners-RESET_B", None),
    ("yield_1p20V_25C-unseen-pulse-CLK-high-knee", None),
    ("yield_1p32V_125C-fresh-delay-edge-CLK", None),
])
def test_the_kind_of_a_folder(name, kind):
    assert profile.folder_kind(name) == kind


@pytest.mark.parametrize("name", ["leakage2", "clear-RESET_B", "Setup_rising-D-fall", ""])
def test_a_folder_of_no_kind_fails(name):
    with pytest.raises(ProfileError, match="no known session kind"):
        profile.folder_kind(name)


def make_run(root, rows, folders, skip=()):
    runs = root / "build" / "runs"
    runs.mkdir(parents=True)
    (runs / "seconds.tsv").write_text(SECONDS + "".join(f"{row}\n" for row in rows))
    for folder in folders:
        path = runs / folder
        path.mkdir(parents=True)
        for file in ("deck.sp", "ngspice.log"):
            if f"{folder}/{file}" not in skip:
                (path / file).write_text("")
    return profile.read_seconds(runs / "seconds.tsv")


def test_satellites_belong_to_their_job(tmp_path):
    seconds = make_run(tmp_path, ["c\tpulse-A-high\t2\t40.0", "c\tdelay-clear-R\t2\t9.5", "c\tleakage\t2\t1.0"],
                       ["c/pulse-A-high", "c/pulse-A-high-knee0", "c/pulse-A-high-below", "c/delay-clear-R",
                        "c/delay-clear-R-sides", "c/leakage", "c/sensitivity-A", "c/y-unseen-leakage"])
    sessions = profile.table_sessions(tmp_path / "build", seconds)
    assert [(s.name, s.kind, s.job) for s in sessions] == [
        ("delay-clear-R", "clear", "delay-clear-R"),
        ("delay-clear-R-sides", "clear", "delay-clear-R"),
        ("leakage", "leakage", "leakage"),
        ("pulse-A-high", "pulse", "pulse-A-high"),
        ("pulse-A-high-below", "pulse", "pulse-A-high"),
        ("pulse-A-high-knee0", "pulse", "pulse-A-high"),
    ]


@pytest.mark.parametrize("folders, message", [
    (["c/leakage", "c/input-A"], "c input-A has no line in the seconds table"),
    (["c/leakage", "c/leakage-below"], "no known session kind"),
    (["c/leakage", "c/pulse-A-high-kneeX"], "has no line in the seconds table"),
    (["c/leakage", "c/delay-edge-A-sides"], "has no line in the seconds table"),
    (["c/sensitivity-A"], "c/leakage is missing, though the seconds table lists it"),
])
def test_a_folder_without_its_seconds_line_or_a_line_without_its_folder_fails(tmp_path, folders, message):
    seconds = make_run(tmp_path, ["c\tleakage\t2\t1.0"], folders)
    with pytest.raises(ProfileError, match=message):
        profile.table_sessions(tmp_path / "build", seconds)


@pytest.mark.parametrize("file", ["deck.sp", "ngspice.log"])
def test_a_missing_deck_or_log_fails(tmp_path, file):
    seconds = make_run(tmp_path, ["c\tleakage\t2\t1.0"], ["c/leakage"], skip=[f"c/leakage/{file}"])
    with pytest.raises(ProfileError, match=f"{file} is missing"):
        profile.table_sessions(tmp_path / "build", seconds)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "header"),
    ("cell\tsession\tseconds\n", "header"),
    (SECONDS, "lists no session"),
    (SECONDS + "c\tleakage\t2\n", "3 fields"),
    (SECONDS + "c\tleakage\t2\tfast\n", "not a number"),
    (SECONDS + "c\tleakage\t2\t-1.0\n", "-1.0 seconds"),
    (SECONDS + "c\tleakage\t2\t1.0\nc\tleakage\t2\t2.0\n", "appears twice"),
])
def test_a_missing_or_garbled_seconds_table_fails(tmp_path, text, message):
    path = tmp_path / "seconds.tsv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ProfileError, match=message):
        profile.read_seconds(path)


# INSTRUMENTATION

BENCH = """* bench
vvdd vdd 0 1.2
vclk clk 0 pwl(0 0 1 0)
x1 q q_n clk vdd 0 cell
cq q 0 1e-15
cq_n q_n 0 1e-15
.control
alter vvdd dc = 1.2
"""

DELAY = BENCH + """save v(q) v(clk) v(vdd) v(th) i(vvdd)
tran 1e-12 3e-9 0 1e-12
meas tran vs find v(vdd) at=2.9e-9
meas tran qe1 integ i(vvdd) from=7e-10 to=1.8e-9
meas tran tin1 when v(clk)=0.6 rise=1 td=8e-10
echo KALVT delay vdd $&vs
.endc
.end
"""

TRIAL = BENCH + """let mid = 1e-10
    let t1 = 1e-9 - mid
    let c1 = 1e-9
    let tstop = 3e-9
    save v(q_n) v(clk) v(vdd) v(th)
    tran 2e-12 $&tstop 0 2e-12
    meas tran vs find v(vdd) at=$&tstop
.endc
.end
"""


def test_a_delay_transient_is_profiled_from_its_first_edge_window():
    text, transients = profile.instrument(DELAY, "delay")
    assert transients == [10]
    lines = text.splitlines()
    assert lines[9] == "tran 1e-12 3e-9 0 1e-12"
    block = lines[10:lines.index("meas tran vs find v(vdd) at=2.9e-9")]
    assert block == [
        "let prof_n = length(time)",
        "let prof_end = time[prof_n - 1]",
        "let prof_settled = 0",
        "let prof_last = vecmax(time * (abs(v(q) - v(q)[prof_n - 1]) gt 0.012))",
        "if prof_last > prof_settled",
        "  let prof_settled = prof_last",
        "end",
        "let prof_after = mean(time gt prof_settled) * prof_n",
        "let prof_edge = 7e-10",
        "let prof_before = mean(time lt prof_edge) * prof_n",
        "echo PROFILE line 10 points $&prof_n end $&prof_end edge $&prof_edge before $&prof_before "
        "settled $&prof_settled after $&prof_after",
    ]
    assert text.count("\n") == DELAY.count("\n") + len(block)


def test_a_constraint_trial_takes_the_earlier_start_after_a_tstop_transient():
    text, transients = profile.instrument(TRIAL, "constraint")
    assert transients == [14]
    lines = text.splitlines()
    start = lines.index("    tran 2e-12 $&tstop 0 2e-12") + 1
    block = lines[start:lines.index("    meas tran vs find v(vdd) at=$&tstop")]
    assert "    let prof_last = vecmax(time * (abs(v(q_n) - v(q_n)[prof_n - 1]) gt 0.012))" in block
    assert not any("v(clk)" in entry or "v(vdd)" in entry for entry in block)
    assert block[-6:-1] == ["    let prof_edge = t1", "    if c1 < prof_edge", "      let prof_edge = c1", "    end",
                            "    let prof_before = mean(time lt prof_edge) * prof_n"]
    assert block[-1].startswith("    echo PROFILE line 14 points")


def test_a_pulse_trial_starts_at_t1_and_leakage_has_no_edge():
    pulse, _ = profile.instrument(TRIAL, "pulse")
    assert "let prof_edge = t1" in pulse and "c1 < prof_edge" not in pulse
    leakage, _ = profile.instrument(TRIAL, "leakage")
    assert "prof_edge" not in leakage and "edge none before none" in leakage


def test_every_output_saved_by_a_transient_is_watched():
    text, _ = profile.instrument(DELAY.replace("save v(q) v(clk)", "save v(q) v(q_n) v(clk)"), "delay")
    assert text.count("let prof_last = vecmax") == 2 and "abs(v(q_n) - v(q_n)[prof_n - 1])" in text


@pytest.mark.parametrize("deck, kind, message", [
    (TRIAL.replace("    let c1 = 1e-9\n", ""), "constraint", "sets no c1"),
    (TRIAL.replace("    let t1 = 1e-9 - mid\n", ""), "pulse", "sets no t1"),
    (DELAY.replace("from=7e-10 ", "").replace("td=8e-10", ""), "delay", "no edge measurement"),
    (DELAY.replace("from=7e-10", "from=$&start"), "input", "not at a number"),
    (DELAY.replace("save v(q) v(clk)", "save v(clk)"), "delay", "saves no output"),
    (DELAY.replace("save v(q) v(clk) v(vdd) v(th) i(vvdd)\n", ""), "delay", "saves no output"),
    (DELAY.replace("alter vvdd dc = 1.2\n", ""), "delay", "no supply"),
    (DELAY.replace("cq q 0 1e-15\ncq_n q_n 0 1e-15\n", ""), "delay", "loads no output"),
    (DELAY.replace("tran 1e-12 3e-9 0 1e-12\n", ""), "delay", "runs no transient"),
])
def test_a_deck_that_cannot_be_profiled_fails(deck, kind, message):
    with pytest.raises(ProfileError, match=message):
        profile.instrument(deck, kind)


# COSTS

def rerun(name, wall, seconds=0.0, job=None):
    session = profile.Session("c", name, "pulse", job or name, Path(name))
    return profile.Rerun(session, [], wall, seconds)


def test_a_job_is_shared_by_the_rerun_times_of_its_folders():
    reruns = [rerun("pulse-A", 3.0), rerun("pulse-A-knee0", 1.0, job="pulse-A"), rerun("pulse-B", 5.0)]
    profile.share_seconds(reruns, {("c", "pulse-A"): 40.0, ("c", "pulse-B"): 7.0})
    assert [r.seconds for r in reruns] == pytest.approx([30.0, 10.0, 7.0])
    with pytest.raises(ProfileError, match="no line in the seconds table"):
        profile.share_seconds(reruns, {("c", "pulse-A"): 40.0})


def test_the_largest_session_is_picked_in_either_order():
    small, big = rerun("pulse-A", 1.0, 10.0), rerun("pulse-B", 1.0, 10.5)
    assert profile.largest([small, big]) is big
    assert profile.largest([big, small]) is big
    tied = rerun("pulse-0", 1.0, 10.5)
    assert profile.largest([big, tied]) is tied


# NGSPICE

# R = 1 kOhm and C = 1 pF (tau = 1 ns), driven by a 10 ps ramp to 1.2 V at 1 ns, at most 10 ps a step
RC = """* rc step
vvdd vdd 0 1.2
vin in 0 pwl(0 0 1e-9 0 1.01e-9 1.2)
r1 in out 1k
cout out 0 1e-12
.control
alter vvdd dc = 1.2
save v(out) v(in) v(vdd)
tran 1e-11 1e-8 0 1e-11
meas tran tout when v(out)=0.6 rise=1 td=1e-9
echo KALVT rc delay $&tout
echo KALVT end
.endc
.end
"""


def rc_session(tmp_path, deck=RC):
    original = tmp_path / "original"
    original.mkdir()
    (original / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=original, capture_output=True, text=True, timeout=60)
    (original / "ngspice.log").write_text(result.stdout + result.stderr)
    return profile.Session("rc", "delay-edge-IN", "delay", "delay-edge-IN", original)


def test_an_rc_step_settles_where_the_exponential_falls_below_one_percent(tmp_path):
    runner = profile.Runner(tmp_path / "profile", "set num_threads=1\n", 60)
    measured = runner.run(rc_session(tmp_path))
    assert len(measured.transients) == 1
    transient = measured.transients[0]

    # The step acts at the middle of the ramp, 1.005 ns, and the end value lies 1.2 V * exp(-8.995)
    # below 1.2 V, so the deviation 1.2 V * exp(-t / tau) - 0.15 mV falls to 12 mV at t = 4.593 ns.
    assert transient.end == pytest.approx(10e-9)
    assert 5.598e-9 - 0.015e-9 <= transient.settled <= 5.598e-9
    assert transient.edge == pytest.approx(1e-9)

    # At least one point each 10 ps, a few more at the start and the ramp corners
    assert 1001 <= transient.points <= 1021
    assert 100 <= transient.before <= 110
    assert 440 <= transient.after <= 443


def test_a_failed_ngspice_run_fails(tmp_path):
    runner = profile.Runner(tmp_path / "profile", "set num_threads=1\n", 60)
    session = rc_session(tmp_path)
    (session.folder / "deck.sp").write_text(RC.replace("r1 in out 1k", "r1 in out 1k\n.include nosuch.sp"))
    with pytest.raises(ProfileError):
        runner.run(session)


def test_a_session_past_its_time_limit_fails(tmp_path):
    session = rc_session(tmp_path)
    (session.folder / "deck.sp").write_text(RC.replace("tran 1e-11 1e-8 0 1e-11", "tran 1e-15 1e-3 0 1e-15"))
    runner = profile.Runner(tmp_path / "profile", "set num_threads=1\n", 1)
    with pytest.raises(ProfileError, match="longer than 1 s"):
        runner.run(session)
