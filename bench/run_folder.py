#!/usr/bin/env python3

import argparse
import re
import sys
import tomllib
from pathlib import Path

from points_report import ReportError, cells_of, read_seconds, read_tally, run_order, session_folders, share_tallies

KINDS = ("delay", "clear", "constraint", "pulse", "input", "leakage")
TYPICAL = "tt"


# SCOPE

def read_config(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def scope(config):
    """The library prefix and each point, in session order, with the cells it builds in the library's order."""
    try:
        cells = config["library"]["cells"]
        prefix = config["library"]["prefix"]
        points = config["point"]
        for point in points:
            # Sessions of another model corner run in build/runs/CELL-PROCESS, which the seconds
            # table cannot tell apart from the typical ones, so such a point is refused.
            if point.get("process") != TYPICAL:
                raise ReportError(f"point {point['name']} is not on the {TYPICAL} models")
        builds = cells_of(config)
        order = [(name, [cell for cell in cells if cell in builds[name]]) for name in run_order(config)]
    except (KeyError, TypeError) as error:
        raise ReportError(f"the configuration lacks {error}") from None
    for cell in cells:
        if not any(cell in mine for _, mine in order):
            raise ReportError(f"no point builds {cell}")
    return prefix, order


def points_of(order, cell):
    return [name for name, cells in order if cell in cells]


def render_scope(prefix, order):
    lines = [f"prefix {prefix}"]
    lines += [f"point {name} {' '.join(cells)}" for name, cells in order]
    return lines


# SESSIONS

def session_kind(name):
    if re.match(r"(setup|hold|recovery|removal)_", name):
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
    raise ReportError(f"session {name} is of no kind that the bench knows")


def table_sessions(build, table, order):
    """Each row of a seconds table as (cell, session, point names, seconds, folders), the session's
    own folder first."""
    cells = {cell for _, mine in order for cell in mine}
    sessions = []
    for (cell, session, count), seconds in read_seconds(table, ["cell", "session", "points"]):
        if cell not in cells:
            raise ReportError(f"{table}: cell {cell} is not in the configuration")
        names = points_of(order, cell)
        if int(count) != len(names):
            raise ReportError(f"{table}: {cell} {session} ran {count} points, the configuration gives {len(names)}")
        folders = session_folders(build / "runs" / cell, session)
        folders.sort(key=lambda folder: folder.name != session)
        sessions.append((cell, session, names, seconds, folders))
    return sessions


# Folders of the yield stage and the checks, beside the table sessions of a cell.
def other_folder(name, point_names):
    return name.startswith(("sensitivity-", "corners-")) or any(
        name.startswith(f"{point}-unseen-") or name.startswith(f"{point}-fresh-") for point in point_names
    )


# FIGURES

def figures(run, config_path):
    """Figure lines of one run folder: one per point and cell, one per session kind."""
    _, order = scope(read_config(config_path))
    build = run / "build"
    point_names = [name for name, _ in order]
    zero = {"sessions": 0, "entries": 0, "constraint": 0, "clear_sessions": 0, "clear": 0, "seconds": 0.0}
    by_point = {(name, cell): dict(zero) for name, cells in order for cell in cells}
    by_kind = {kind: {"sessions": 0, "follow_ups": 0, "transients": 0, "seconds": 0.0} for kind in KINDS}
    claimed = set()

    for cell, session, names, seconds, folders in table_sessions(build, build / "runs" / "seconds.tsv", order):
        kind = session_kind(session)
        tallies = [read_tally(folder) for folder in folders]
        for tally in tallies:
            if not tally.ended:
                raise ReportError(f"{tally.source}: no KALVT end line")
        missing = [names[point] for point in range(len(names)) if point not in tallies[0].transients]
        if missing:
            raise ReportError(f"{tallies[0].source}: no result line at {', '.join(missing)}")
        shares, total = share_tallies(seconds, tallies, names)

        for tally in tallies:
            for point in tally.points():
                figure = by_point[names[point], cell]
                figure["sessions"] += 1
                if kind == "constraint":
                    figure["entries"] += tally.results.get((point, "constraint"), 0)
                    figure["constraint"] += tally.transients[point]
                if kind == "clear":
                    figure["clear_sessions"] += 1
                    figure["clear"] += tally.transients[point]
        for name, value in shares.items():
            by_point[name, cell]["seconds"] += value
        by_kind[kind]["sessions"] += 1
        by_kind[kind]["follow_ups"] += len(folders) - 1
        by_kind[kind]["transients"] += total
        by_kind[kind]["seconds"] += seconds
        claimed.update(folders)

    for (name, cell), figure in by_point.items():
        if figure["sessions"] == 0:
            raise ReportError(f"{build / 'runs' / 'seconds.tsv'}: no session of {cell} at {name}")
    runs = build / "runs"
    for folder in sorted(runs.iterdir()):
        if not folder.is_dir():
            continue
        if not any(folder.name in cells for _, cells in order):
            raise ReportError(f"{folder} is no cell of the configuration")
        for session in sorted(folder.iterdir()):
            if session.is_dir() and session not in claimed and not other_folder(session.name, point_names):
                raise ReportError(f"{session} belongs to no session of the seconds table")

    lines = []
    for (name, cell), figure in by_point.items():
        lines.append(
            f"point {name} {cell} {figure['sessions']} {figure['entries']} {figure['constraint']} "
            f"{figure['clear_sessions']} {figure['clear']} {figure['seconds']:.3f}"
        )
    for kind, figure in by_kind.items():
        lines.append(f"kind {kind} {figure['sessions']} {figure['follow_ups']} {figure['transients']} {figure['seconds']:.3f}")
    return lines


def sessions(run, config_path, table):
    """One line a session folder of a seconds table: cell, folder, points and seconds, a follow-up
    folder with no seconds of its own."""
    _, order = scope(read_config(config_path))
    lines = []
    for cell, session, names, seconds, folders in table_sessions(run / "build", table, order):
        for folder in folders:
            own = seconds if folder.name == session else 0.0
            lines.append(f"{cell} {folder.name} {len(names)} {own:.3f}")
    return lines


# COMMAND

def main(argv):
    parser = argparse.ArgumentParser(description="reads the configuration and the run folder of a bench run")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("scope", help="the library prefix and the points with their cells")
    command.add_argument("--config", required=True, type=Path)
    command = commands.add_parser("figures", help="sessions, entries, transients and seconds by point, cell and kind")
    command.add_argument("--config", required=True, type=Path)
    command.add_argument("--run", required=True, type=Path, help="the folder that holds build/")
    command = commands.add_parser("sessions", help="the session folders of a seconds table")
    command.add_argument("--config", required=True, type=Path)
    command.add_argument("--run", required=True, type=Path, help="the folder that holds build/")
    command.add_argument("--table", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "scope":
            lines = render_scope(*scope(read_config(args.config)))
        elif args.command == "figures":
            lines = figures(args.run, args.config)
        else:
            lines = sessions(args.run, args.config, args.table)
    except ReportError as error:
        print(f"run_folder: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
