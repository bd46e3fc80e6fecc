import json
import os
import subprocess
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parents[2]
TOLERANCE = 1e-6
RUN_LIMIT = 300  # seconds for one kalvt run, a guard against a hang only

LEDGER = []


def locate_kalvt():
    given = os.environ.get("KALVT")
    path = Path(given) if given else REPO_ROOT / "target" / "release" / "kalvt"
    path = path.resolve()
    if not path.is_file() or not os.access(path, os.X_OK):
        pytest.fail(f"kalvt binary not found at {path}: build it with cargo build --release "
                    f"or point KALVT at it", pytrace=False)
    return path


class Runner:
    def __init__(self, binary, folder):
        self.binary = binary
        self.folder = folder
        self.running = {}
        self.reports = {}

    def command(self, name, text):
        case = self.folder / f"{name}.toml"
        case.write_text(text)
        return [str(self.binary), "yield", "--input", str(case), "--json", str(self.folder / f"{name}.json")]

    def call(self, name, text):
        return subprocess.run(self.command(name, text), capture_output=True, text=True, timeout=RUN_LIMIT)

    def start(self, name, text):
        if name not in self.running:
            self.running[name] = subprocess.Popen(self.command(name, text), stdout=subprocess.PIPE,
                                                  stderr=subprocess.PIPE, text=True)

    def report(self, name, text):
        if name not in self.reports:
            self.start(name, text)
            process = self.running[name]
            try:
                _, stderr = process.communicate(timeout=RUN_LIMIT)
            except subprocess.TimeoutExpired:
                process.kill()
                process.communicate()
                pytest.fail(f"kalvt yield on {name} did not finish", pytrace=False)
            if process.returncode != 0:
                pytest.fail(f"kalvt yield failed on {name} (exit {process.returncode}):\n{stderr}", pytrace=False)
            self.reports[name] = json.loads((self.folder / f"{name}.json").read_text())
        return self.reports[name]


@pytest.fixture(scope="session")
def kalvt():
    return locate_kalvt()


@pytest.fixture(scope="session")
def runner(kalvt, tmp_path_factory):
    return Runner(kalvt, tmp_path_factory.mktemp("yield"))


@pytest.fixture
def check():
    def compare(expression, label, ours, reference):
        difference = abs(ours - reference)
        LEDGER.append((expression, label, ours, reference, difference))
        assert difference <= TOLERANCE, (f"{expression} at {label}: kalvt {ours!r}, scipy {reference!r}, "
                                         f"difference {difference:.3e}")
    return compare


def pytest_terminal_summary(terminalreporter):
    if not LEDGER:
        return
    terminalreporter.section("kalvt against scipy")
    terminalreporter.write_line(f"{'expression':14} {'points':>6} {'over':>5} {'largest |difference|':>21}  at")
    for expression in sorted({row[0] for row in LEDGER}):
        rows = [row for row in LEDGER if row[0] == expression]
        worst = max(rows, key=lambda row: row[4])
        over = sum(1 for row in rows if row[4] > TOLERANCE)
        terminalreporter.write_line(f"{expression:14} {len(rows):6d} {over:5d} {worst[4]:21.3e}  {worst[1]}")
