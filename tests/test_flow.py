# ------------------------------------------------------------------
# test_flow.py  flow report reader on known reports
# ------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return str(CASES / name)


def run_reader(**paths):
    files = {"slack": case("flow_slack.rpt"),
             "route": case("flow_route.json"),
             "drc": case("flow_route_drc.rpt"),
             "design": case("flow_report.json"),
             "times": case("flow_times.txt")}
    files.update(paths)
    command = [sys.executable, str(ROOT / "flow" / "figures.py")]
    for name, path in files.items():
        command += [f"--{name}", str(path)]
    return subprocess.run(command, capture_output=True, text=True)


def printed(output):
    rows = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        rows[name] = float(value)
    return rows


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------
def test_slack_known_answer():
    slack = figures.read_slack(case("flow_slack.rpt"))
    assert slack[("slow", "setup")] == pytest.approx(0.5096502, abs=1e-6)
    assert slack[("fast", "hold")] == pytest.approx(0.02265221, abs=1e-7)
    assert figures.worst(slack, "setup") == pytest.approx(0.5096502, abs=1e-6)
    assert figures.worst(slack, "hold") == pytest.approx(0.02265221, abs=1e-7)


def test_slack_worst_in_other_order_and_negative():
    slack = figures.read_slack(case("flow_slack_swapped.rpt"))
    assert figures.worst(slack, "setup") == pytest.approx(-0.125, abs=1e-9)
    assert figures.worst(slack, "hold") == pytest.approx(-0.008, abs=1e-9)


def test_slack_garbled_line_fails():
    with pytest.raises(figures.ReportError, match="unread line"):
        figures.read_slack(case("flow_slack_garbled.rpt"))


def test_slack_unconstrained_fails():
    with pytest.raises(figures.ReportError, match="no constrained path"):
        figures.read_slack(case("flow_slack_unconstrained.rpt"))


def test_slack_missing_corner_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    lines = (CASES / "flow_slack.rpt").read_text().splitlines()
    report.write_text("\n".join(line for line in lines if not line.startswith("fast hold")))
    with pytest.raises(figures.ReportError, match="fast hold"):
        figures.read_slack(str(report))


def test_slack_missing_file_fails(tmp_path):
    with pytest.raises(figures.ReportError, match="cannot read"):
        figures.read_slack(str(tmp_path / "absent.rpt"))


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------
def test_route_known_answer():
    assert figures.count_drc(case("flow_route_drc.rpt")) == 3
    assert figures.read_route(case("flow_route.json"), case("flow_route_drc.rpt")) == 3


def test_route_clean_report(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert figures.read_route(str(metrics), str(report)) == 0


def test_route_count_disagreeing_with_report_fails(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(figures.ReportError, match="lists 3 violations"):
        figures.read_route(str(metrics), case("flow_route_drc.rpt"))


def test_route_garbled_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("Segmentation fault\n")
    with pytest.raises(figures.ReportError, match="no violation entries"):
        figures.count_drc(str(report))


def test_route_metrics_without_count_fails(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__net": 1384}))
    with pytest.raises(figures.ReportError, match="violation count"):
        figures.read_route(str(metrics), case("flow_route_drc.rpt"))


def test_route_metrics_not_json_fails(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(figures.ReportError, match="not JSON"):
        figures.read_route(str(metrics), case("flow_route_drc.rpt"))


# ------------------------------------------------------------------
# Cells and CPU time
# ------------------------------------------------------------------
def test_design_known_answer():
    area, count = figures.read_design(case("flow_report.json"))
    assert count == 981
    assert area == pytest.approx(138.97656, abs=1e-4)


def test_design_without_classes_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"finish__design__instance__count": 1117}))
    with pytest.raises(figures.ReportError, match="no cell classes"):
        figures.read_design(str(report))


def test_times_known_answer():
    assert figures.read_times(case("flow_times.txt")) == pytest.approx(771.09, abs=1e-6)


def test_times_garbled_fails(tmp_path):
    report = tmp_path / "times.txt"
    report.write_text("0m0.012s 0m0.004s\n12m14.092s\n")
    with pytest.raises(figures.ReportError, match="user and system"):
        figures.read_times(str(report))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def test_command_prints_figures():
    result = run_reader()
    assert result.returncode == 0, result.stderr
    rows = printed(result.stdout)
    assert rows["setup_slack_ns"] == pytest.approx(0.5097, abs=1e-4)
    assert rows["hold_slack_ns"] == pytest.approx(0.0227, abs=1e-4)
    assert rows["hold_slack_slow_ns"] == pytest.approx(0.0451, abs=1e-4)
    assert rows["route_violations"] == 3
    assert rows["cell_count"] == 981
    assert rows["area_um2"] == pytest.approx(138.98, abs=0.01)
    assert rows["cpu_s"] == 771


def test_command_fails_on_missing_report(tmp_path):
    result = run_reader(slack=tmp_path / "absent.rpt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_command_fails_on_garbled_report():
    result = run_reader(slack=case("flow_slack_garbled.rpt"))
    assert result.returncode != 0
    assert "unread line" in result.stderr
