#!/usr/bin/env python3

import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

CONSTRAINTS = ("setup_", "hold_", "recovery_", "removal_")
LIMIT = 0.2  # below it, 0.1 ps of delay moves the entry by more than 0.5 ps
RESULT = "KALVT"
TAG = "constraint"
NEEDED = ("setting", "point", "run", "value", "hi", "lo", "span", "interpolated", "relaxed", "dlo", "dhi")

BLOCK = re.compile(r"^\s*alterparam\s", re.IGNORECASE)
LABEL = re.compile(r"^\*\s+\S+\s+\S+\s+\S+,\s+constrained slew\s+(\S+)\s+ns,\s+related slew\s+(\S+)\s+ns\s*$")
ECHO = re.compile(r"^\s*echo\s+KALVT\s+\w+\s+setting\s+(\d+)\s+point\s+(\d+)\s+run\s+(\d+)\s")
KEPT = re.compile(r"^\s*meas\s+tran\s+vmax\s+max\s", re.IGNORECASE)
MOVING = re.compile(r"^\s*meas\s+tran\s+tq\s+when\s", re.IGNORECASE)


class SlopeError(Exception):
    pass


@dataclass
class Label:
    line: int
    constrained: str  # ns, as printed in the deck
    related: str
    run: int | None = None  # the run echoed under it

    def key(self):
        return (float(self.constrained), float(self.related))


@dataclass
class Entry:
    run: int
    label: Label
    interpolated: bool
    slope: float | None


@dataclass
class Table:
    cell: str
    session: str
    kept: bool
    entries: list


# FOLDERS

def constraint_sessions(run):
    runs = run / "build" / "runs"
    if not runs.is_dir():
        raise SlopeError(f"{runs} is missing")
    sessions = []
    for cell in sorted(path for path in runs.iterdir() if path.is_dir()):
        for folder in sorted(path for path in cell.iterdir() if path.is_dir()):
            if not folder.name.startswith(CONSTRAINTS) or "-unseen-" in folder.name or "-fresh-" in folder.name:
                continue
            for file in ("deck.sp", "ngspice.log"):
                if not (folder / file).is_file():
                    raise SlopeError(f"{folder / file} is missing")
            sessions.append(folder)
    if not sessions:
        raise SlopeError(f"{runs} holds no constraint session")
    return sessions


# DECK

def slew(text, source):
    try:
        value = float(text)
    except ValueError:
        raise SlopeError(f"{source}: the slew {text!r} is not a number") from None
    if not value > 0.0 or value == float("inf"):
        raise SlopeError(f"{source}: a slew of {text} ns")
    return text


def read_deck(text, source):
    """Whether the deck keeps the output, and the label of every (point, run) that echoes a result."""
    kept = moving = False
    label = None
    labels = {}

    def close(label):
        if label is not None and label.run is None:
            raise SlopeError(f"{source}:{label.line}: the label line is followed by no result echo")

    for number, line in enumerate(text.splitlines(), 1):
        kept |= bool(KEPT.match(line))
        moving |= bool(MOVING.match(line))
        if BLOCK.match(line):
            close(label)
            label = None
            continue
        match = LABEL.match(line)
        if match:
            close(label)
            place = f"{source}:{number}"
            label = Label(number, slew(match.group(1), place), slew(match.group(2), place))
            continue
        match = ECHO.match(line)
        if match:
            if label is None:
                raise SlopeError(f"{source}:{number}: a result echo without a label line in its block")
            key = (int(match.group(2)), int(match.group(3)))
            if label.run not in (None, key[1]):
                raise SlopeError(f"{source}:{number}: the label line {label.line} echoes runs {label.run} and {key[1]}")
            if labels.setdefault(key, label) is not label:
                raise SlopeError(f"{source}:{number}: point {key[0]} run {key[1]} is echoed under two label lines")
            label.run = key[1]
    close(label)

    if kept == moving:
        raise SlopeError(f"{source}: the trial neither keeps the output nor measures its edge, or does both")
    if not labels:
        raise SlopeError(f"{source}: the deck echoes no result")
    return kept, labels


# LOG

def number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        raise SlopeError(f"{source}: {name} {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SlopeError(f"{source}: {name} {text} is not finite")
    return value


def index(values, name, source):
    value = values[name]
    if value != round(value) or value < 0:
        raise SlopeError(f"{source}: {name} {value} is not an index")
    return int(value)


def parse_result(line, source="log"):
    words = line.split()
    if len(words) < 2 or words[0] != RESULT or words[1] != TAG or len(words) % 2:
        raise SlopeError(f"{source}: garbled result line {line.strip()!r}")
    values = {}
    for name, text in zip(words[2::2], words[3::2]):
        if name in values:
            raise SlopeError(f"{source}: {name} appears twice")
        values[name] = number(text, name, source)
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise SlopeError(f"{source}: the result line has no {' '.join(missing)}")
    for name in ("setting", "point", "run"):
        values[name] = index(values, name, source)
    if values["interpolated"] not in (0.0, 1.0):
        raise SlopeError(f"{source}: interpolated is {values['interpolated']}, not 0 or 1")
    return values


def read_log(text, source):
    """Result lines of the log by (point, run)."""
    results = {}
    finished = False
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != RESULT:
            continue
        place = f"{source}:{number_}"
        if finished:
            raise SlopeError(f"{place}: a result line after KALVT end")
        if words[1:] == ["end"]:
            finished = True
            continue
        if len(words) > 1 and words[1] == "bracket":
            raise SlopeError(f"{place}: the search found no bracket: {line.strip()}")
        values = parse_result(line, place)
        key = (values["point"], values["run"])
        if key in results:
            raise SlopeError(f"{place}: point {key[0]} run {key[1]} is reported twice")
        results[key] = (place, values)
    if not finished:
        raise SlopeError(f"{source}: the log has no KALVT end line")
    return results


# SLOPES

def width(values, source):
    span = values["hi"] - values["lo"]
    if not span > 0.0:
        raise SlopeError(f"{source}: the bracket [{values['lo']:g}, {values['hi']:g}] has no width")
    return span


def slope(values, source="log"):
    """Change of delay per unit of offset across the last bracket, (dlo - dhi) / (hi - lo)."""
    span = width(values, source)
    rise = values["dlo"] - values["dhi"]
    if not rise > 0.0:
        raise SlopeError(f"{source}: the delay {values['dlo']:g} at the failing end is not above "
                         f"{values['dhi']:g} at the passing end")
    return rise / span


def table_at(folder, point):
    deck = folder / "deck.sp"
    log = folder / "ngspice.log"
    kept, labels = read_deck(deck.read_text(errors="replace"), str(deck))
    results = read_log(log.read_text(errors="replace"), str(log))
    runs = sorted(run for (p, run) in labels if p == point)
    if not runs:
        raise SlopeError(f"{deck}: no block echoes a result at point {point}")
    strays = sorted(run for (p, run) in results if p == point and run not in runs)
    if strays:
        raise SlopeError(f"{log}: result lines at point {point} for runs {strays}, which the deck does not echo")
    entries = []
    for run in runs:
        if (point, run) not in results:
            raise SlopeError(f"{log}: point {point} run {run} has no result line")
        place, values = results[(point, run)]
        width(values, place)
        interpolated = values["interpolated"] == 1.0
        if kept and interpolated:
            raise SlopeError(f"{place}: a kept-output check ended on the push-out line")
        entries.append(Entry(run, labels[(point, run)], interpolated, slope(values, place) if interpolated else None))
    return Table(folder.parent.name, folder.name, kept, entries)


# REPORT

def summary(table):
    """Entries on the push-out line, the least, median and largest slope, and the entries below the limit."""
    slopes = [entry.slope for entry in table.entries if entry.interpolated]
    if not slopes:
        return 0, None, None, None, []
    below = sorted((entry for entry in table.entries if entry.interpolated and entry.slope < LIMIT),
                   key=lambda entry: entry.label.key())
    return len(slopes), min(slopes), statistics.median(slopes), max(slopes), below


def figure(value):
    return "none" if value is None else f"{value:.3f}"


def row(table):
    count, least, median, largest, below = summary(table)
    if table.kept:
        remark = "kept output, no delays"
    elif not count:
        remark = "no entry on the push-out line"
    elif not below:
        remark = "none"
    else:
        remark = "<br>".join(f"run {entry.run} at {entry.label.constrained} / {entry.label.related} ns: "
                             f"{entry.slope:.3f}" for entry in below)
    return (f"| {table.cell} | {table.session} | {len(table.entries)} | {count} | {figure(least)} | "
            f"{figure(median)} | {figure(largest)} | {remark} |")


def render(run, point, tables):
    lines = [
        f"## Push-out slopes at point {point}",
        "",
        "<!-- generated by bench/pushout_slopes.py; do not edit -->",
        "",
        f"For every constraint table of the run folder {run}, the slope is taken at the last bracket of each "
        "entry that ended on the push-out line. It is the difference of the delays at the failing and the passing "
        "end divided by the width of the bracket, so it gives the change of delay for each ps of offset. "
        f"Where the slope is below {LIMIT}, an error of 0.1 ps in the delay moves the entry by more than 0.5 ps. "
        "Those entries are listed by their constrained and related slew. Checks that keep the output measure no "
        "delay and have no slope.",
        "",
        f"| cell | session | entries | on the push-out line | least | median | largest | below {LIMIT} (constrained / related slew) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [row(table) for table in tables]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Push-out slopes at the last bracket of every constraint entry of a run folder.")
    parser.add_argument("run", type=Path, help="working folder of a characterisation, holding build/runs")
    parser.add_argument("point", help="point index of the result lines")
    args = parser.parse_args(argv)
    try:
        if not args.point.isdigit():
            raise SlopeError(f"the point {args.point!r} is not an index")
        point = int(args.point)
        tables = [table_at(folder, point) for folder in constraint_sessions(args.run)]
        report = render(args.run, point, tables)
    except SlopeError as error:
        print(f"pushout_slopes: {error}", file=sys.stderr)
        return 1
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
