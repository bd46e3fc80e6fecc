#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

TRANSIENT = "Initial Transient Solution"
RESULT = "KALVT"
TAG = "PROFILE"
FAILURE_MARKS = ("error", "failed", "timestep too small", "aborted", "no such vector", "not found", "cannot")
SETTLED_SHARE = 0.01  # of the supply
LARGEST_COUNT = 999999  # echo prints six digits
KINDS = ("constraint", "pulse", "clear", "delay", "input", "leakage")
CONSTRAINTS = ("setup_", "hold_", "recovery_", "removal_")
SATELLITES = {"pulse": re.compile(r"-knee\d+|-below"), "clear": re.compile(r"-sides")}
SECONDS_HEADER = ["cell", "session", "points", "seconds"]
PROFILE_FIELDS = ("line", "points", "end", "edge", "before", "settled", "after")

TRAN = re.compile(r"^\s*tran\s", re.IGNORECASE)
MEAS = re.compile(r"^\s*meas\s+tran\s", re.IGNORECASE)
WINDOW_START = re.compile(r"\b(?:td|from)=(\S+)", re.IGNORECASE)
SAVE = re.compile(r"^\s*save\s", re.IGNORECASE)
SAVED_VOLTAGE = re.compile(r"\bv\(([^)\s]+)\)", re.IGNORECASE)
SUPPLY = re.compile(r"^\s*alter\s+vvdd\s+dc\s*=\s*(\S+)\s*$", re.IGNORECASE)
LOAD = re.compile(r"^c(\S+)\s+(\S+)\s+0\s+\S+", re.IGNORECASE)
VECTOR = re.compile(r"^\s*let\s+(\w+)\s*=", re.IGNORECASE)


class ProfileError(Exception):
    pass


@dataclass
class Session:
    cell: str
    name: str
    kind: str
    job: str  # the session of the seconds table that ran this folder
    folder: Path


@dataclass
class Transient:
    line: int
    points: int
    end: float
    edge: float | None
    before: int | None
    settled: float
    after: int


@dataclass
class Rerun:
    session: Session
    transients: list
    wall: float
    seconds: float = 0.0


@dataclass
class Totals:
    sessions: int = 0
    transients: int = 0
    simulated: float = 0.0
    points: int = 0
    seconds: float = 0.0
    wall: float = 0.0

    def add(self, rerun):
        self.sessions += 1
        self.transients += len(rerun.transients)
        self.simulated += sum(t.end for t in rerun.transients)
        self.points += sum(t.points for t in rerun.transients)
        self.seconds += rerun.seconds
        self.wall += rerun.wall


# FOLDERS

def folder_kind(name):
    """Kind of a session folder, or None for a folder that no table session wrote."""
    if name.startswith(("sensitivity-", "corners-")) or "-unseen-" in name or "-fresh-" in name:
        return None
    if name.startswith(CONSTRAINTS):
        return "constraint"
    if name.startswith("pulse-"):
        return "pulse"
    if name.startswith("delay-clear-"):
        return "clear"
    if name.startswith("delay-"):
        return "delay"
    if name.startswith("input-"):
        return "input"
    if name == "leakage":
        return "leakage"
    raise ProfileError(f"folder {name} is of no known session kind")


def read_seconds(path):
    """Wall seconds of each (cell, session) of the seconds table."""
    if not path.is_file():
        raise ProfileError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != SECONDS_HEADER:
        raise ProfileError(f"{path}: the first line is not the header {' '.join(SECONDS_HEADER)}")
    seconds = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        if len(fields) != len(SECONDS_HEADER):
            raise ProfileError(f"{path}:{number}: {len(fields)} fields, not {len(SECONDS_HEADER)}")
        cell, session, points, value = fields
        try:
            int(points)
            value = float(value)
        except ValueError:
            raise ProfileError(f"{path}:{number}: the points or seconds are not a number") from None
        if not value >= 0.0:
            raise ProfileError(f"{path}:{number}: {value} seconds")
        if (cell, session) in seconds:
            raise ProfileError(f"{path}:{number}: {cell} {session} appears twice")
        seconds[(cell, session)] = value
    if not seconds:
        raise ProfileError(f"{path} lists no session")
    return seconds


def job_of(cell, name, kind, seconds):
    if (cell, name) in seconds:
        return name
    satellite = SATELLITES.get(kind)
    if satellite:
        for other_cell, session in seconds:
            if other_cell == cell and name.startswith(session) and satellite.fullmatch(name[len(session):]):
                return session
    raise ProfileError(f"{cell} {name} has no line in the seconds table")


def table_sessions(build, seconds):
    """Every table session folder under build/runs, each with the job of the seconds table that ran it."""
    runs = build / "runs"
    if not runs.is_dir():
        raise ProfileError(f"{runs} is missing")
    sessions = []
    for cell_folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        for folder in sorted(path for path in cell_folder.iterdir() if path.is_dir()):
            kind = folder_kind(folder.name)
            if kind is None:
                continue
            job = job_of(cell_folder.name, folder.name, kind, seconds)
            for file in ("deck.sp", "ngspice.log"):
                if not (folder / file).is_file():
                    raise ProfileError(f"{folder / file} is missing")
            sessions.append(Session(cell_folder.name, folder.name, kind, job, folder))
    for cell, session in seconds:
        if not any(s.cell == cell and s.name == session for s in sessions):
            raise ProfileError(f"{runs / cell / session} is missing, though the seconds table lists it")
    return sessions


# INSTRUMENTATION

def loaded_outputs(lines):
    """Nodes that carry a load capacitor in the bench, which are the cell's outputs."""
    outputs = set()
    for line in lines:
        if line.strip().lower() == ".control":
            break
        match = LOAD.match(line.strip())
        if match and match.group(1).lower() == match.group(2).lower():
            outputs.add(match.group(2).lower())
    return outputs


def static_edge(lines, start, source):
    """The td= or from= of the first edge measurement after the transient at lines[start]."""
    for line in lines[start + 1:]:
        if TRAN.match(line):
            break
        if MEAS.match(line):
            match = WINDOW_START.search(line)
            if match:
                try:
                    float(match.group(1))
                except ValueError:
                    raise ProfileError(f"{source}:{start + 1}: the first edge window starts at {match.group(1)}, not at a number") from None
                return match.group(1)
    raise ProfileError(f"{source}:{start + 1}: no edge measurement follows the transient")


def edge_lines(kind, lines, index, defined, indent, source):
    if kind == "leakage":
        return []
    if kind in ("delay", "clear", "input"):
        return [f"{indent}let prof_edge = {static_edge(lines, index, source)}"]
    needed = ["t1", "c1"] if kind == "constraint" else ["t1"]
    for name in needed:
        if name not in defined:
            raise ProfileError(f"{source}:{index + 1}: the {kind} trial sets no {name} before its transient")
    block = [f"{indent}let prof_edge = t1"]
    if kind == "constraint":
        block += [f"{indent}if c1 < prof_edge", f"{indent}  let prof_edge = c1", f"{indent}end"]
    return block


def instrument(text, kind, source="deck"):
    """The deck with profile lines after every transient, and the line numbers of its transients."""
    lines = text.splitlines()
    outputs = loaded_outputs(lines)
    if not outputs:
        raise ProfileError(f"{source}: the bench loads no output")
    supply = None
    saved = None
    defined = set()
    result = []
    transients = []
    for index, line in enumerate(lines):
        result.append(line)
        match = SUPPLY.match(line)
        if match:
            try:
                supply = float(match.group(1))
            except ValueError:
                raise ProfileError(f"{source}:{index + 1}: the supply {match.group(1)} is not a number") from None
        if SAVE.match(line):
            saved = [node for node in SAVED_VOLTAGE.findall(line) if node.lower() in outputs]
        match = VECTOR.match(line)
        if match:
            defined.add(match.group(1).lower())
        if not TRAN.match(line):
            continue

        number = index + 1
        if supply is None or supply <= 0.0:
            raise ProfileError(f"{source}:{number}: no supply is set before the transient")
        if not saved:
            raise ProfileError(f"{source}:{number}: the transient saves no output")
        indent = line[:len(line) - len(line.lstrip())]
        tolerance = SETTLED_SHARE * supply
        block = [
            f"{indent}let prof_n = length(time)",
            f"{indent}let prof_end = time[prof_n - 1]",
            f"{indent}let prof_settled = 0",
        ]
        for node in saved:
            block += [
                f"{indent}let prof_last = vecmax(time * (abs(v({node}) - v({node})[prof_n - 1]) gt {tolerance!r}))",
                f"{indent}if prof_last > prof_settled",
                f"{indent}  let prof_settled = prof_last",
                f"{indent}end",
            ]
        block.append(f"{indent}let prof_after = mean(time gt prof_settled) * prof_n")
        edge = edge_lines(kind, lines, index, defined, indent, source)
        if edge:
            block += edge + [f"{indent}let prof_before = mean(time lt prof_edge) * prof_n"]
            fields = "edge $&prof_edge before $&prof_before"
        else:
            fields = "edge none before none"
        block.append(f"{indent}echo {TAG} line {number} points $&prof_n end $&prof_end {fields} "
                     f"settled $&prof_settled after $&prof_after")
        result += block
        transients.append(number)
    if not transients:
        raise ProfileError(f"{source}: the deck runs no transient")
    return "\n".join(result) + "\n", transients


# LOG

def count(text, name, source):
    value = number(text, name, source)
    if abs(value - round(value)) > 1e-6 or not 0 <= round(value) <= LARGEST_COUNT:
        raise ProfileError(f"{source}: {name} {text} is not a count that echo prints exactly")
    return int(round(value))


def number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        raise ProfileError(f"{source}: {name} {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ProfileError(f"{source}: {name} {text} is not finite")
    return value


def parse_profile(line, source="log"):
    words = line.split()
    if len(words) != 1 + 2 * len(PROFILE_FIELDS) or words[0] != TAG or words[1::2] != list(PROFILE_FIELDS):
        raise ProfileError(f"{source}: garbled profile line {line.strip()!r}")
    values = dict(zip(words[1::2], words[2::2]))
    points = count(values["points"], "points", source)
    end = number(values["end"], "end", source)
    settled = number(values["settled"], "settled", source)
    after = count(values["after"], "after", source)
    if (values["edge"] == "none") != (values["before"] == "none"):
        raise ProfileError(f"{source}: garbled profile line {line.strip()!r}")
    edge = before = None
    if values["edge"] != "none":
        edge = number(values["edge"], "edge", source)
        before = count(values["before"], "before", source)
        if not 0.0 <= edge <= end:
            raise ProfileError(f"{source}: the first edge at {edge} s lies outside the transient of {end} s")
        if before > points:
            raise ProfileError(f"{source}: {before} points before the edge of {points}")
    if points < 2 or end <= 0.0:
        raise ProfileError(f"{source}: a transient of {points} points and {end} s")
    if not 0.0 <= settled <= end or after > points:
        raise ProfileError(f"{source}: settled at {settled} s with {after} points after, in {points} points and {end} s")
    return Transient(count(values["line"], "line", source), points, end, edge, before, settled, after)


def profile_lines(text, source="log"):
    """One profile line for each transient, each printed after that transient and before the next."""
    transients = []
    pending = False
    for number_, line in enumerate(text.splitlines(), 1):
        place = f"{source}:{number_}"
        if TRANSIENT in line:
            if pending:
                raise ProfileError(f"{place}: the transient before this one has no profile line")
            pending = True
        elif line.lstrip().startswith(TAG):
            if not pending:
                raise ProfileError(f"{place}: a profile line without a transient")
            transients.append(parse_profile(line, place))
            pending = False
    if pending:
        raise ProfileError(f"{source}: the last transient has no profile line")
    if not transients:
        raise ProfileError(f"{source}: no transient")
    return transients


def result_lines(text):
    return [line.strip() for line in text.splitlines() if line.lstrip().startswith(RESULT)]


def compare_results(original, rerun, source):
    first = result_lines(original)
    second = result_lines(rerun)
    if not first:
        raise ProfileError(f"{source}: the original log holds no result line")
    for index, (a, b) in enumerate(zip(first, second)):
        if a != b:
            raise ProfileError(f"{source}: result line {index + 1} differs\n  original {a}\n  rerun    {b}")
    if len(first) != len(second):
        raise ProfileError(f"{source}: {len(first)} result lines in the original log, {len(second)} in the rerun")


def compare_transients(original, rerun, source):
    first = sum(1 for line in original.splitlines() if TRANSIENT in line)
    if first != rerun:
        raise ProfileError(f"{source}: {first} transients in the original log, {rerun} in the rerun")


def check_marks(text, source):
    for number_, line in enumerate(text.splitlines(), 1):
        lower = line.lower()
        for mark in FAILURE_MARKS:
            if mark in lower:
                raise ProfileError(f"{source}:{number_}: ngspice printed {mark!r}: {line.strip()}")


# RERUN

class Runner:
    def __init__(self, output, spiceinit, timeout):
        self.output = output
        self.spiceinit = spiceinit
        self.timeout = timeout
        self.live = {}
        self.lock = threading.Lock()
        self.stopped = False

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.live.values():
                process.kill()

    def run(self, session):
        folder = self.output / "runs" / session.cell / session.name
        source = f"{session.cell} {session.name}"
        deck, transients = instrument((session.folder / "deck.sp").read_text(), session.kind, source)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        (folder / "deck.sp").write_text(deck)

        environment = dict(os.environ, PDK="ihp-sg13g2")
        start = time.monotonic()
        with self.lock:
            if self.stopped:
                raise ProfileError(f"{source}: not run, another session failed")
            try:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
            except OSError as error:
                raise ProfileError(f"cannot start ngspice: {error}") from None
            self.live[source] = process
        try:
            stdout, stderr = process.communicate(timeout=self.timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            raise ProfileError(f"{source}: ngspice ran longer than {self.timeout} s") from None
        finally:
            with self.lock:
                self.live.pop(source, None)
        wall = time.monotonic() - start
        text = stdout.decode(errors="replace") + stderr.decode(errors="replace")
        log = folder / "ngspice.log"
        log.write_text(text)

        if process.returncode != 0:
            raise ProfileError(f"{source}: ngspice exited with {process.returncode} (log {log})")
        check_marks(text, str(log))
        original = (session.folder / "ngspice.log").read_text(errors="replace")
        compare_results(original, text, source)
        profiled = profile_lines(text, str(log))
        compare_transients(original, len(profiled), source)
        strays = sorted({t.line for t in profiled} - set(transients))
        if strays:
            raise ProfileError(f"{log}: profile lines of deck lines {strays}, which run no transient")
        return Rerun(session, profiled, wall)


def rerun_all(sessions, runner, jobs):
    order = sorted(sessions, key=lambda s: (-(s.folder / "ngspice.log").stat().st_size, s.cell, s.name))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(runner.run, session): session for session in order}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception()]
        if failed:
            runner.stop()
            for future in futures:
                future.cancel()
            wait(futures)
            raise failed[0].exception()
    return [future.result() for future in futures]


def share_seconds(reruns, seconds):
    """Each job's seconds shared over its folders in proportion to their rerun wall times."""
    jobs = {}
    for rerun in reruns:
        jobs.setdefault((rerun.session.cell, rerun.session.job), []).append(rerun)
    for key, members in jobs.items():
        if key not in seconds:
            raise ProfileError(f"{key[0]} {key[1]} has no line in the seconds table")
        total = sum(member.wall for member in members)
        if total <= 0.0:
            raise ProfileError(f"{key[0]} {key[1]}: the reruns took no time")
        for member in members:
            member.seconds = seconds[key] * member.wall / total


# REPORT

def largest(reruns):
    """The rerun of the most core-seconds, the first by cell and name on a tie."""
    return max(sorted(reruns, key=lambda r: (r.session.cell, r.session.name)), key=lambda r: r.seconds)


def shares(rerun):
    transients = rerun.transients
    points = sum(t.points for t in transients)
    simulated = sum(t.end for t in transients)
    after = (sum(t.after for t in transients) / points, sum(t.end - t.settled for t in transients) / simulated)
    if any(t.edge is None for t in transients):
        return None, after
    before = (sum(t.before for t in transients) / points, sum(t.edge for t in transients) / simulated)
    return before, after


def percent(value):
    return "none" if value is None else f"{100.0 * value:.1f} %"


def cost_row(label, totals):
    per_ns = totals.points / (totals.simulated * 1e9)
    per_thousand = totals.seconds / (totals.points / 1000.0)
    return (f"| {label} | {totals.sessions} | {totals.transients} | {totals.simulated * 1e9:.1f} | {totals.points} | "
            f"{totals.seconds:.1f} | {totals.wall:.1f} | {per_ns:.1f} | {per_thousand:.3f} |")


def render(run, jobs, reruns):
    by_kind = {kind: [r for r in reruns if r.session.kind == kind] for kind in KINDS}
    lines = [
        "# Transient profile of the table sessions",
        "",
        "<!-- generated by bench/profile.py; do not edit -->",
        "",
        f"Every table session of the run folder {run} was run again, one single-thread ngspice process a session and "
        f"{jobs} at a time, from a copy of its deck with profile lines after each transient. Every rerun reproduced "
        "the result lines of its original log exactly, and ran as many transients. A session is one folder, so the follow-up folders (the knee and "
        "below folders of a pulse search and the side-state folder of the clear arc) are sessions of their own.",
        "",
        "## Definitions",
        "",
        "The accepted points of a transient are the length of its `time` vector, which holds every accepted time "
        "point, and its simulated time is the last value of `time`.",
        "",
        "| kind | folders | first measured edge |",
        "|---|---|---|",
        "| constraint | setup, hold, recovery and removal | the earlier of the moving edge's start (t1) and the related edge's start (c1) |",
        "| pulse | pulse, with its knee and below folders | the start of the pulse (t1) |",
        "| clear | delay-clear, with its side-state folder | the start of the first edge window (the td or from of the transient's first edge measurement) |",
        "| delay | every other delay folder | the start of the first edge window, as for clear |",
        "| input | input | the start of the rise window |",
        "| leakage | leakage | none, because the transient only sets the state |",
        "",
        f"The outputs have settled after the last accepted point at which any output saved by the transient (a node "
        f"with a load capacitor, such as q or q_n) is farther than {100 * SETTLED_SHARE:.0f} % of the supply from its "
        "value at the end of the transient. An output that never moves has settled at time zero. The points before "
        "the edge lie strictly before it and the points after settling strictly after the settled time. The two "
        "parts overlap when the outputs settle before the first edge, as in a trial whose output holds, so their "
        "shares must not be added.",
        "",
        "The seconds table times each job of the characterisation as one single-thread ngspice process, and a job "
        "runs a session with its follow-up folders, which have no line of their own. We share each job's seconds "
        "over its folders in proportion to the wall time of their reruns. The rerun seconds are those wall times, taken under the load of the "
        "concurrent reruns, and are given for comparison only.",
        "",
        "## Cost by kind",
        "",
        "| kind | sessions | transients | simulated ns | accepted points | core-seconds | rerun seconds | points per ns | core-seconds per 1000 points |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    overall = Totals()
    for kind in KINDS:
        totals = Totals()
        for rerun in by_kind[kind]:
            totals.add(rerun)
            overall.add(rerun)
        if totals.sessions:
            lines.append(cost_row(kind, totals))
    lines.append(cost_row("all", overall))

    lines += [
        "",
        "## Outside the measured window",
        "",
        "For the session of each kind with the most core-seconds, summed over its transients.",
        "",
        "| kind | session | transients | core-seconds | points before edge | time before edge | points after settling | time after settling |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for kind in KINDS:
        if not by_kind[kind]:
            continue
        rerun = largest(by_kind[kind])
        before, after = shares(rerun)
        before = before or (None, None)
        lines.append(f"| {kind} | {rerun.session.cell} {rerun.session.name} | {len(rerun.transients)} | "
                     f"{rerun.seconds:.1f} | {percent(before[0])} | {percent(before[1])} | "
                     f"{percent(after[0])} | {percent(after[1])} |")
    return "\n".join(lines) + "\n"


def transient_table(reruns):
    rows = ["cell\tsession\tkind\tline\tpoints\tend_ns\tedge_ns\tbefore\tsettled_ns\tafter"]
    for rerun in sorted(reruns, key=lambda r: (r.session.cell, r.session.name)):
        for t in rerun.transients:
            edge = "none" if t.edge is None else f"{t.edge * 1e9:.6g}"
            before = "none" if t.before is None else str(t.before)
            rows.append(f"{rerun.session.cell}\t{rerun.session.name}\t{rerun.session.kind}\t{t.line}\t{t.points}\t"
                        f"{t.end * 1e9:.6g}\t{edge}\t{before}\t{t.settled * 1e9:.6g}\t{t.after}")
    return "\n".join(rows) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Profile the transients of the table sessions of a run folder.")
    parser.add_argument("run", type=Path, help="working folder of a characterisation, holding build/runs")
    parser.add_argument("output", type=Path, help="folder for the instrumented reruns and the report")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    parser.add_argument("--timeout", type=float, default=3600.0, help="seconds allowed for one session (default 3600)")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise ProfileError(f"--jobs {args.jobs} is below one")
        run = args.run.resolve()
        output = args.output.resolve()
        if output == run or run in output.parents:
            raise ProfileError(f"the output folder {output} lies inside the run folder {run}")
        if shutil.which("ngspice") is None:
            raise ProfileError("ngspice is not on the PATH")
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ProfileError("PDK_ROOT is not set")
        kit_init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit_init.is_file():
            raise ProfileError(f"{kit_init} is missing")

        seconds = read_seconds(run / "build" / "runs" / "seconds.tsv")
        sessions = table_sessions(run / "build", seconds)
        output.mkdir(parents=True, exist_ok=True)
        runner = Runner(output, kit_init.read_text() + "\nset num_threads=1\n", args.timeout)
        reruns = rerun_all(sessions, runner, args.jobs)
        share_seconds(reruns, seconds)
        report = render(run, args.jobs, reruns)
    except ProfileError as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    (output / "profile.md").write_text(report)
    (output / "transients.tsv").write_text(transient_table(reruns))
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
