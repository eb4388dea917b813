import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dowel import controller, flow_reports
from dowel.controller import BenchError
from dowel.flow_reports import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = Path("sky130hd") / "offset_search" / "base"


def slack_case(name):
    return (CASES / f"flow_slack_{name}.rpt").read_text()


# bench output

def test_bench_figures_read():
    text = "ERROR at 401.0 ns, every code: dac=110000\ncases = 765\nerrors = 3\nbench.sv:316: $finish called\n"
    assert controller.parse_figures(text, ("cases", "errors")) == {"cases": 765, "errors": 3}


@pytest.mark.parametrize("text", [
    "cases = 765\n",
    "cases = 765\nerrors = \n",
    "cases = 765\nerrors = 1.5\n",
    "cases = 765\nerrors = 0\nerrors = 0\n",
    "cases = 765\nABORT: time limit reached\nerrors = 0\n",
    "cases = 765\nerrors=0\n",
])
def test_bench_output_refused(text):
    with pytest.raises(BenchError):
        controller.parse_figures(text, ("cases", "errors"))


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "offset_search.sv"
    broken.write_text("module offset_search(input logic tck; endmodule\n")
    monkeypatch.setattr(controller, "DESIGN", broken)
    with pytest.raises(BenchError, match="does not compile"):
        controller.run_bench("offset_search_reset_tb", ("samples", "unknown_outputs"), tmp_path)


def test_bench_command_exits_non_zero_on_a_missing_figure(tmp_path):
    bench = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", bench)
    shutil.copytree(ROOT / "dowel", tmp_path / "dowel")
    text = (bench / "offset_search_reset_tb.sv").read_text()
    (bench / "offset_search_reset_tb.sv").write_text(text.replace('$display("unknown_outputs', '$display("unknown'))
    done = subprocess.run([sys.executable, "-m", "dowel.controller", "--dir", str(tmp_path / "run")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no line for unknown_outputs" in done.stderr


# flow reports

def test_corner_slack_known_report():
    worst = flow_reports.read_corner_slack(slack_case("good"))
    assert worst == {("slow", "setup"): 1.6653, ("slow", "hold"): 0.9034,
                     ("fast", "setup"): 3.1466, ("fast", "hold"): 0.1942}


def test_worse_corner_taken_in_both_orders(tmp_path):
    # setup is worse at slow and hold at fast in one case, the other way round (fast listed first) in the other
    for name, setup, hold in (("good", 1.6653, 0.1942), ("fast_worse", 0.8125, -0.052)):
        work = tmp_path / name
        shutil.copytree(CASES / "flow_run", work)
        (work / "reports" / RUN / "6_corner_slack.rpt").write_text(slack_case(name))
        metrics = work / "logs" / RUN / "6_report.json"
        values = json.loads(metrics.read_text())
        values.update({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})
        metrics.write_text(json.dumps(values))
        found = dict(flow_reports.figures(work))
        assert found["setup_slack_ns"] == setup
        assert found["hold_slack_ns"] == hold


@pytest.mark.parametrize("name, message", [("missing_hold", "no hold slack for corner fast"),
                                           ("garbled", "unread line")])
def test_corner_slack_refused(name, message):
    with pytest.raises(ReportError, match=message):
        flow_reports.read_corner_slack(slack_case(name))


def test_corner_without_its_clock_refused():
    text = slack_case("good").replace("tck                                     3.1466\n", "")
    with pytest.raises(ReportError, match="clock tck"):
        flow_reports.read_corner_slack(text)


def test_run_figures():
    found = dict(flow_reports.figures(CASES / "flow_run"))
    assert found["setup_slack_ns"] == 1.6653
    assert found["hold_slack_ns"] == 0.1942
    assert found["route_violations"] == 0
    assert found["cells"] == 123


def test_metric_that_disagrees_with_the_report_fails(tmp_path):
    shutil.copytree(CASES / "flow_run", tmp_path / "run")
    metrics = tmp_path / "run" / "logs" / RUN / "6_report.json"
    values = json.loads(metrics.read_text())
    values["finish__timing__hold__ws"] = 0.0971
    metrics.write_text(json.dumps(values))
    with pytest.raises(ReportError, match="hold slack"):
        flow_reports.figures(tmp_path / "run")


@pytest.mark.parametrize("missing", ["reports/{run}/6_corner_slack.rpt", "reports/{run}/5_route_drc.rpt",
                                     "logs/{run}/6_report.json", "logs/{run}/5_2_route.json"])
def test_missing_report_fails(tmp_path, missing):
    shutil.copytree(CASES / "flow_run", tmp_path / "run")
    (tmp_path / "run" / missing.format(run=RUN)).unlink()
    with pytest.raises(ReportError, match="cannot read"):
        flow_reports.figures(tmp_path / "run")


def test_route_violations_counted():
    report = ("violation type: Short\n\tsrcs: net7 net9\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
              "violation type: Metal Spacing\n\tsrcs: net3 \n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")
    assert flow_reports.route_violations({"detailedroute__route__drc_errors": 2}, report) == 2


@pytest.mark.parametrize("metrics, report", [
    ({}, ""),
    ({"detailedroute__route__drc_errors": "0"}, ""),
    ({"detailedroute__route__drc_errors": 0}, "violation type: Short\n"),
    ({"detailedroute__route__drc_errors": 1}, ""),
])
def test_route_violations_refused(metrics, report):
    with pytest.raises(ReportError):
        flow_reports.route_violations(metrics, report)


def test_flow_reports_command_fails_on_a_garbled_report(tmp_path):
    shutil.copytree(CASES / "flow_run", tmp_path / "run")
    (tmp_path / "run" / "reports" / RUN / "6_corner_slack.rpt").write_text(slack_case("garbled"))
    done = subprocess.run([sys.executable, "-m", "dowel.flow_reports", str(tmp_path / "run")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
