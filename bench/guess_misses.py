"""How far the plain guess of a search off the nominal point lies from the value found there.

The guess of an entry is the nominal point's value scaled by the ratio of the two points' relaxed
delays; a check that keeps its output has no relaxed delay (zero at both points), and its guess is
the nominal value. For every constraint session of every cell under RUNS (a build/runs folder),
the script reads the result lines of the nominal and the other point's session logs and prints the
median and the largest miss of the guess over the table, in ps.

    python bench/guess_misses.py RUNS NOMINAL_POINT OTHER_POINT
"""

import statistics
import sys
from pathlib import Path

KINDS = ("setup_", "hold_", "recovery_", "removal_")


class Failure(Exception):
    pass


def read_results(log):
    """Value and relaxed delay (s) of each run of one session log, by run number."""
    if not log.is_file():
        raise Failure(f"no session log {log}")
    results = {}
    ended = False
    for number, line in enumerate(log.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["KALVT", "end"]:
            ended = True
            continue
        if words[:2] != ["KALVT", "constraint"]:
            continue
        if len(words) % 2:
            raise Failure(f"{log}:{number}: a field without a value")
        try:
            fields = {key: float(value) for key, value in zip(words[2::2], words[3::2])}
        except ValueError:
            raise Failure(f"{log}:{number}: a field is not a number") from None
        for key in ("run", "value", "relaxed"):
            if key not in fields:
                raise Failure(f"{log}:{number}: no field {key}")
        run = fields["run"]
        if run != int(run) or run < 0 or int(run) in results:
            raise Failure(f"{log}:{number}: run {run} is not a new count")
        results[int(run)] = (fields["value"], fields["relaxed"])
    if not ended:
        raise Failure(f"{log}: no end line")
    if not results:
        raise Failure(f"{log}: no result line")
    return results


def misses(nominal, other):
    """Misses (s) of the guess at every run, both sessions holding the same runs."""
    if sorted(nominal) != sorted(other):
        raise Failure("the two sessions hold different runs")
    found = []
    for run in sorted(nominal):
        (value, relaxed), (found_value, found_relaxed) = nominal[run], other[run]
        if relaxed == 0.0 and found_relaxed == 0.0:
            guess = value
        elif relaxed > 0.0 and found_relaxed > 0.0:
            guess = value * found_relaxed / relaxed
        else:
            raise Failure(f"run {run}: a relaxed delay at one point only")
        found.append(found_value - guess)
    return found


def sessions(runs, point):
    names = []
    for cell in sorted(path for path in runs.iterdir() if path.is_dir()):
        for folder in sorted(cell.iterdir()):
            job = folder.name.removeprefix(f"{point}-")
            if folder.name.startswith(f"{point}-") and job.startswith(KINDS):
                names.append((cell.name, job))
    return names


def report(runs, nominal_point, other_point):
    lines = ["| cell | session | entries | median miss | largest miss |", "|---|---|---|---|---|"]
    names = sessions(runs, nominal_point)
    if not names:
        raise Failure(f"no constraint session of {nominal_point} under {runs}")
    for cell, job in names:
        nominal = read_results(runs / cell / f"{nominal_point}-{job}" / "ngspice.log")
        other = read_results(runs / cell / f"{other_point}-{job}" / "ngspice.log")
        sizes = [abs(miss) * 1e12 for miss in misses(nominal, other)]
        lines.append(f"| {cell} | {job} | {len(sizes)} | {statistics.median(sizes):.2f} ps | {max(sizes):.2f} ps |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(report(Path(arguments[0]), arguments[1], arguments[2]))
    except Failure as failure:
        print(f"guess_misses.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
