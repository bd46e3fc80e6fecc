import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "bench" / "points_report.py"
spec = importlib.util.spec_from_file_location("points_report", SCRIPT)
points_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(points_report)

TRANSIENT = "Initial Transient Solution"


def line(point, run=0):
    return f"KALVT delay setting {point} point {point} run {run} edge 1 vdd 1.2 th 0.98"


# TRANSIENTS BY POINT

# three transients before point 0's line and one before point 1's
def test_transients_go_to_the_next_result_line():
    log = "\n".join([TRANSIENT, TRANSIENT, TRANSIENT, line(0), TRANSIENT, line(1), "KALVT end"])
    assert points_report.transients_by_point(log, "s") == {0: 3, 1: 1}


def test_transients_after_the_last_line_fail():
    log = "\n".join([TRANSIENT, line(0), TRANSIENT, "KALVT end"])
    with pytest.raises(points_report.ReportError, match="after the last result line"):
        points_report.transients_by_point(log, "s")


def test_a_line_without_a_point_or_no_line_fails():
    with pytest.raises(points_report.ReportError, match="without a point"):
        points_report.transients_by_point("\n".join([TRANSIENT, "KALVT delay setting 0 run 0 vdd 1.2"]), "s")
    with pytest.raises(points_report.ReportError, match="no result line"):
        points_report.transients_by_point(TRANSIENT, "s")


# 10 s over 3 transients at point 0 and 1 at point 1, in a session and its probe folder
def test_seconds_are_shared_by_transients(tmp_path):
    main = tmp_path / "delay-clear-RESET_B"
    sides = tmp_path / "delay-clear-RESET_B-sides"
    other = tmp_path / "delay-clear-RESET_B2"
    for folder, text in [(main, [TRANSIENT, TRANSIENT, line(0), TRANSIENT, line(1)]), (sides, [TRANSIENT, line(0)]), (other, [TRANSIENT, line(1)])]:
        folder.mkdir()
        (folder / "ngspice.log").write_text("\n".join(text) + "\n")
    folders = points_report.session_folders(tmp_path, "delay-clear-RESET_B")
    assert [folder.name for folder in folders] == ["delay-clear-RESET_B", "delay-clear-RESET_B-sides"]
    shares, total = points_report.share_seconds(10.0, folders, ["nominal", "cold"])
    assert total == 4
    assert shares == pytest.approx({"nominal": 7.5, "cold": 2.5})


def test_a_missing_session_folder_or_log_fails(tmp_path):
    with pytest.raises(points_report.ReportError, match="is missing"):
        points_report.session_folders(tmp_path, "leakage")
    (tmp_path / "leakage").mkdir()
    with pytest.raises(points_report.ReportError, match="ngspice.log is missing"):
        points_report.share_seconds(1.0, [tmp_path / "leakage"], ["nominal"])


def test_a_point_beyond_the_session_fails(tmp_path):
    (tmp_path / "leakage").mkdir()
    (tmp_path / "leakage" / "ngspice.log").write_text(f"{TRANSIENT}\n{line(2)}\n")
    with pytest.raises(points_report.ReportError, match="runs 2"):
        points_report.share_seconds(1.0, [tmp_path / "leakage"], ["nominal", "cold"])


# SIGNOFF

def report(tmp_path, items, name="report.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"verdict": "PASS", "checks": {"arcs": {"items": items}}}))
    return path


def item(corner, figure, table, ngspice):
    return {"name": f"cell/{corner}/{figure}/CLK-Q/rise", "status": "pass", "table_ps": table, "ngspice_ps": [ngspice]}


# 3 ps over a bound of 2 ps beats 10 ps over a bound of 15 ps (5 % of 300 ps), in both orders
def test_worst_arc_is_the_largest_share_of_its_bound(tmp_path):
    small = item("cold", "delay", 43.0, 40.0)
    large = item("cold", "slew", 310.0, 300.0)
    for order in ([small, large], [large, small]):
        verdict, worst = points_report.worst_arcs(report(tmp_path, order))
        assert verdict == "PASS"
        assert worst["cold"][1] == "cell/cold/delay/CLK-Q/rise"
        assert worst["cold"][0] == pytest.approx(1.5)


# over side states the table is held to the slowest: 47.31 ps against 36.02 to 48.67 ps
def test_side_states_are_judged_at_the_slowest(tmp_path):
    spread = {**item("hot", "slew", 47.31, 48.67), "ngspice_ps": [36.02, 48.67]}
    _, worst = points_report.worst_arcs(report(tmp_path, [spread]))
    assert worst["hot"][3] == pytest.approx(48.67)
    assert worst["hot"][4] == pytest.approx(-1.36)


def test_a_report_without_arcs_fails(tmp_path):
    with pytest.raises(points_report.ReportError, match="is missing"):
        points_report.worst_arcs(tmp_path / "none.json")
    with pytest.raises(points_report.ReportError, match="no arcs items"):
        points_report.worst_arcs(report(tmp_path, []))
    with pytest.raises(points_report.ReportError, match="no ngspice figure"):
        points_report.worst_arcs(report(tmp_path, [{**item("cold", "delay", 1.0, 1.0), "ngspice_ps": []}]))


# SETTINGS

def test_a_setting_of_another_point_or_a_missing_one_fails(tmp_path):
    (tmp_path / "setting").mkdir()
    with pytest.raises(points_report.ReportError, match="is missing"):
        points_report.settings(tmp_path, ["yield_1p32V_m40C"], ["cell"])
    data = {"point": "yield_1p20V_25C", "k": 2.5, "dl": 8e-9, "dvt": 0.07, "arc": "cell CLK->Q rise", "arcs": [{"arc": "cell CLK->Q rise", "k": 2.5}]}
    (tmp_path / "setting" / "yield_1p32V_m40C.json").write_text(json.dumps(data))
    with pytest.raises(points_report.ReportError, match="holds the setting of yield_1p20V_25C"):
        points_report.settings(tmp_path, ["yield_1p32V_m40C"], ["cell"])
    data["point"] = "yield_1p32V_m40C"
    (tmp_path / "setting" / "yield_1p32V_m40C.json").write_text(json.dumps(data))
    rows = points_report.settings(tmp_path, ["yield_1p32V_m40C"], ["cell"])
    assert rows[0][1:4] == pytest.approx((2.5, 8.0, 70.0))
    with pytest.raises(points_report.ReportError, match="no arc of latch"):
        points_report.settings(tmp_path, ["yield_1p32V_m40C"], ["latch"])
