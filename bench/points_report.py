#!/usr/bin/env python3

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

TRANSIENT = "Initial Transient Solution"
POINT = re.compile(r"^KALVT \S+ .*\bpoint (\d+)\b")
SATELLITE = re.compile(r"^(-sides|-rows|-knee\d+|-below)?$")
FIGURES = ("delay", "slew")


class ReportError(Exception):
    pass


# SESSION LOGS

class Tally:
    """Transients and result lines of one session log by point; each transient goes to the point
    of the result line that follows it."""

    def __init__(self, source):
        self.source = source
        self.transients = {}
        self.results = {}  # (point, kind), kind the word after KALVT
        self.ended = False

    def points(self):
        return sorted(self.transients)


def tally_log(log_text, source):
    tally = Tally(source)
    pending = 0
    for line in log_text.splitlines():
        if TRANSIENT in line:
            pending += 1
            continue
        if line.startswith("KALVT end"):
            tally.ended = True
            continue
        match = POINT.match(line)
        if match:
            point = int(match.group(1))
            kind = line.split()[1]
            tally.transients[point] = tally.transients.get(point, 0) + pending
            tally.results[point, kind] = tally.results.get((point, kind), 0) + 1
            pending = 0
        elif line.startswith("KALVT "):
            raise ReportError(f"{source}: result line without a point: {line.strip()}")
    if not tally.results:
        raise ReportError(f"{source}: no result line")
    if pending:
        raise ReportError(f"{source}: {pending} transients after the last result line")
    return tally


def transients_by_point(log_text, source):
    return tally_log(log_text, source).transients


def read_tally(folder):
    log = folder / "ngspice.log"
    if not log.is_file():
        raise ReportError(f"{log} is missing")
    return tally_log(log.read_text(), str(log))


# SECONDS TABLES

def read_seconds(path, key_fields):
    """Rows of a seconds table as (key values, seconds); the header is the key fields and seconds."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    header = [*key_fields, "seconds"]
    lines = path.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines or lines[0].split("\t") != header:
        raise ReportError(f"{path}: the header is not {', '.join(header)}")
    rows = []
    seen = set()
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        if len(fields) != len(header):
            raise ReportError(f"{path} line {number}: {len(fields)} fields instead of {len(header)}")
        *keys, seconds = fields
        for field, value in zip(key_fields, keys):
            if not re.fullmatch(r"[^\s]+", value):
                raise ReportError(f"{path} line {number}: {field} {value!r} is empty or holds a blank")
            if field == "points" and not re.fullmatch(r"[1-9][0-9]*", value):
                raise ReportError(f"{path} line {number}: points {value} is not a count")
        if not re.fullmatch(r"[0-9]+(\.[0-9]+)?", seconds):
            raise ReportError(f"{path} line {number}: seconds {seconds!r} is not a number")
        key = tuple(value for field, value in zip(key_fields, keys) if field != "points")
        if key in seen:
            raise ReportError(f"{path} line {number}: {' '.join(key)} appears twice")
        seen.add(key)
        rows.append((keys, float(seconds)))
    if not rows:
        raise ReportError(f"{path} lists no session")
    return rows


# SESSIONS

def session_folders(cell_folder, session):
    """The folder of a session and its satellites (side-state probes, knee and below-knee searches)."""
    folders = []
    for folder in sorted(cell_folder.iterdir()) if cell_folder.is_dir() else []:
        if folder.is_dir() and folder.name.startswith(session) and SATELLITE.match(folder.name[len(session):]):
            folders.append(folder)
    if not any(folder.name == session for folder in folders):
        raise ReportError(f"{cell_folder / session} is missing")
    return folders


def share_tallies(seconds, tallies, names):
    """A session's seconds shared over its points by their transients, keyed by point name, and
    the session's transients."""
    counts = {}
    for tally in tallies:
        for point, count in tally.transients.items():
            if point >= len(names):
                raise ReportError(f"{tally.source}: point {point}, but the session runs {len(names)}")
            counts[names[point]] = counts.get(names[point], 0) + count
    total = sum(counts.values())
    if total == 0:
        raise ReportError(f"{tallies[0].source}: no transient")
    return {name: seconds * count / total for name, count in counts.items()}, total


def share_seconds(seconds, folders, names):
    return share_tallies(seconds, [read_tally(folder) for folder in folders], names)


# POINTS

def run_order(config):
    """Point names in the order of a session: the nominal point (the first at dl = dvt = 0) first,
    then the others in the configuration's order."""
    points = config["point"]
    order = [point["name"] for point in points if point.get("dl") == 0.0 and point.get("dvt") == 0.0][:1]
    return order + [point["name"] for point in points if point["name"] not in order]


def cells_of(config):
    return {point["name"]: point.get("cells", config["library"]["cells"]) for point in config["point"]}


def costs(build, config):
    """Core-seconds and sessions by point: the table sessions and the sensitivity stage."""
    points = config["point"]
    order = run_order(config)
    yield_names = [name for name in order if any(p["name"] == name and p.get("setting") == "yield" for p in points)]
    cells = cells_of(config)

    table = {name: 0.0 for name in order}
    sessions = {name: 0 for name in order}
    for (cell, session, count), seconds in read_seconds(build / "runs" / "seconds.tsv", ["cell", "session", "points"]):
        names = [name for name in order if cell in cells[name]]
        if str(len(names)) != count:
            raise ReportError(f"{cell} {session} ran {count} points, the configuration gives {len(names)}")
        shares, _ = share_seconds(seconds, session_folders(build / "runs" / cell, session), names)
        for name, value in shares.items():
            table[name] += value
        for name in names:
            sessions[name] += 1

    stage = {name: 0.0 for name in order}
    stage_sessions = 0
    for (folder, count), seconds in read_seconds(build / "runs" / "sensitivity-seconds.tsv", ["folder", "points"]):
        if str(len(yield_names)) != count:
            raise ReportError(f"{folder} ran {count} points, the configuration has {len(yield_names)} yield points")
        shares, _ = share_seconds(seconds, [build.parent / folder if not Path(folder).is_absolute() else Path(folder)], yield_names)
        for name, value in shares.items():
            stage[name] += value
        stage_sessions += 1
    return order, table, sessions, stage, stage_sessions


# SETTINGS

def settings(build, names, cells):
    rows = []
    for name in names:
        path = build / "setting" / f"{name}.json"
        if not path.is_file():
            raise ReportError(f"{path} is missing")
        data = json.loads(path.read_text())
        if data.get("point") != name:
            raise ReportError(f"{path} holds the setting of {data.get('point')}")
        per_cell = []
        for cell in cells:
            arcs = [arc for arc in data["arcs"] if arc["arc"].startswith(cell + " ")]
            if not arcs:
                raise ReportError(f"{path} has no arc of {cell}")
            largest = max(arcs, key=lambda arc: arc["k"])
            per_cell.append((largest["k"], largest["arc"]))
        rows.append((name, data["k"], data["dl"] * 1e9, data["dvt"] * 1e3, data["arc"], per_cell))
    return rows


# SIGNOFF

def worst_arcs(report_path):
    """The delay or slew item of each corner with the largest error over its bound, max(5 %, 2 ps),
    against the slowest side state where ngspice gives one figure a side state."""
    path = Path(report_path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    report = json.loads(path.read_text())
    items = report.get("checks", {}).get("arcs", {}).get("items")
    if not items:
        raise ReportError(f"{path} has no arcs items")
    worst = {}
    for item in items:
        parts = item["name"].split("/")
        if len(parts) < 3 or parts[2] not in FIGURES or "table_ps" not in item:
            continue
        ngspice = item.get("ngspice_ps")
        if not ngspice:
            raise ReportError(f"{path}: {item['name']} has no ngspice figure")
        reference = max(ngspice)
        error = item["table_ps"] - reference
        ratio = abs(error) / max(0.05 * abs(reference), 2.0)
        corner = parts[1]
        if corner not in worst or ratio > worst[corner][0]:
            worst[corner] = (ratio, item["name"], item["table_ps"], reference, error, item["status"])
    if not worst:
        raise ReportError(f"{path} has no delay or slew item")
    return report.get("verdict"), worst


# REPORT

def render(config_path, build, run, ci_run, reports):
    config = tomllib.loads(Path(config_path).read_text())
    cells = config["library"]["cells"]
    order, table, sessions, stage, stage_sessions = costs(build, config)
    yield_names = [name for name in order if name != order[0]]
    lines = [
        "# Supply and temperature points",
        "",
        "<!-- generated by bench/points_report.py; do not edit -->",
        "",
        f"Every yield point has its own setting, from sensitivities simulated at that point. The settings and costs on this page are from {run}; the signoff figures are from {ci_run}.",
        "",
        "## Settings",
        "",
        "| point | k | ΔL (nm) | ΔVt (mV) | arc that sets it | " + " | ".join(f"largest k of {cell}" for cell in cells) + " |",
        "|---|---|---|---|---|" + "---|" * len(cells),
    ]
    for name, k, dl, dvt, arc, per_cell in settings(build, yield_names, cells):
        own = " | ".join(f"{value:.4f} ({label.split(' ', 1)[1]})" for value, label in per_cell)
        lines.append(f"| {name} | {k:.4f} | {dl:.3f} | {dvt:.3f} | {arc} | {own} |")
    lines += [
        "",
        "## Worst arc of signoff",
        "",
        "The item of each corner whose table value lies farthest from ngspice relative to the bound of the arcs check, the larger of 5 % and 2 ps. Where signoff simulates several side states, the figure is that of the slowest.",
        "",
        "| configuration | verdict | corner | item | table (ps) | ngspice (ps) | error (ps) | share of the bound |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for label, path in reports:
        verdict, worst = worst_arcs(path)
        for corner, (ratio, name, table_ps, reference, error, status) in sorted(worst.items()):
            lines.append(f"| {label} | {verdict} | {corner} | {name} | {table_ps:.1f} | {reference:.1f} | {error:+.2f} | {ratio:.2f} |")
    lines += [
        "",
        "## Sessions and core-seconds",
        "",
        "No session is made for a point: each table session of a cell runs every point that builds the cell, and each sensitivity session every yield point. A session's seconds are shared over its points by their transients, read from the session logs.",
        "",
        "| point | table sessions that run it | table core-s | sensitivity sessions that run it | sensitivity core-s |",
        "|---|---|---|---|---|",
    ]
    for name in order:
        staged = stage_sessions if name in yield_names else 0
        lines.append(f"| {name} | {sessions[name]} | {table[name]:.1f} | {staged} | {stage[name]:.1f} |")
    lines.append(f"| all | | {sum(table.values()):.1f} | | {sum(stage.values()):.1f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="writes reports/points.md from a main-job build and the signoff reports of a CI run")
    parser.add_argument("--config", required=True)
    parser.add_argument("--build", required=True, type=Path)
    parser.add_argument("--run", required=True, help="the run that made the build")
    parser.add_argument("--ci-run", required=True, help="the run that made the signoff reports")
    parser.add_argument("--signoff", action="append", default=[], metavar="LABEL=REPORT", required=True)
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args(argv)
    reports = []
    for entry in args.signoff:
        if "=" not in entry:
            parser.error(f"--signoff {entry}: not LABEL=REPORT")
        reports.append(tuple(entry.split("=", 1)))
    try:
        text = render(args.config, args.build, args.run, args.ci_run, reports)
    except ReportError as error:
        print(f"points_report: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
