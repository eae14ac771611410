# Figures of the OpenROAD flow bench, read from the flow's reports (flow/flow_report.py)

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "flow" / "flow_report.py"
CASES = HERE / "cases"
TAIL = Path("ihp-sg13g2") / "adc_ctrl" / "base"

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def figures(case):
    folder = CASES / case
    return flow_report.figures(folder, folder)


def work_tree(tmp_path, case, netlist="sg13g2_lgcp_1 \\clock_gate.cell  (.GATE(\\clock_gate.enable ),\n"):
    """An ORFS WORK_HOME with the case's files where the flow writes them."""
    logs, reports, results = (tmp_path / kind / TAIL for kind in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    for path in (CASES / case).iterdir():
        shutil.copy(path, (logs if path.suffix in (".log", ".json") else reports) / path.name)
    (results / "6_final.v").write_text(f"module adc_ctrl (clk);\n {netlist} sg13g2_buf_1 input1 (.A(d));\nendmodule\n")
    return tmp_path


def run(work, *extra):
    done = subprocess.run([sys.executable, str(SCRIPT), str(work), *extra], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_clean_run_gives_its_known_figures():
    print("flow_clean: a real run, routed clean; setup worst 8.5089 ns at slow, hold worst 0.1269 ns at fast")
    got = figures("flow_clean")
    assert got == {"route_violations": 0, "setup_slack_ns": 8.5089, "hold_slack_ns": 0.1269}


def test_violations_are_counted():
    print("flow_drc: the router stopped after a pass with 3 violations, which its DRC report lists")
    assert figures("flow_drc")["route_violations"] == 3


def test_violations_count_the_larger_of_log_and_report(tmp_path):
    print("a DRC report that lists one violation more than the router's last count")
    for path in (CASES / "flow_drc").iterdir():
        shutil.copy(path, tmp_path / path.name)
    report = (tmp_path / "5_route_drc.rpt").read_text()
    (tmp_path / "5_route_drc.rpt").write_text(report + report.split("violation type:")[1].join(["violation type:", ""]))
    assert flow_report.figures(tmp_path, tmp_path)["route_violations"] == 4


def test_negative_slack_stays_negative():
    print("flow_negative: setup -0.0420 ns at slow, hold -0.0150 ns at fast")
    got = figures("flow_negative")
    assert got["setup_slack_ns"] == -0.042 and got["hold_slack_ns"] == -0.015
    text = flow_report.format_figures(got)
    assert "setup_slack_ns = -0.0420" in text and "hold_slack_ns = -0.0150" in text


@pytest.mark.parametrize("case", ["flow_slow_setup_fast_hold", "flow_fast_setup_slow_hold"])
def test_worst_corner_is_picked_in_either_order(case):
    print(f"{case}: setup 12.5 and 20.25 ns, hold 0.05 and 0.30 ns at the two corners")
    slacks = flow_report.corner_slacks(CASES / case / "6_corner_slack.rpt")
    assert sorted(slacks["setup"].values()) == [12.5, 20.25]
    assert sorted(slacks["hold"].values()) == [0.05, 0.3]
    got = figures(case)
    assert got["setup_slack_ns"] == 12.5 and got["hold_slack_ns"] == 0.05


def test_corners_are_read_apart():
    slacks = flow_report.corner_slacks(CASES / "flow_slow_setup_fast_hold" / "6_corner_slack.rpt")
    assert slacks == {"setup": {"slow": 12.5, "fast": 20.25}, "hold": {"slow": 0.3, "fast": 0.05}}
    slacks = flow_report.corner_slacks(CASES / "flow_fast_setup_slow_hold" / "6_corner_slack.rpt")
    assert slacks == {"setup": {"slow": 20.25, "fast": 12.5}, "hold": {"slow": 0.05, "fast": 0.3}}


@pytest.mark.parametrize("case, says", [
    ("flow_missing", "missing"),
    ("flow_garbled", "unreadable slack row"),
    ("flow_unrouted", "no detailed-route violation count"),
])
def test_missing_or_garbled_report_fails(case, says):
    with pytest.raises(flow_report.ReportError, match=says):
        figures(case)


def test_missing_corner_fails(tmp_path):
    print("a corner report that holds the slow corner alone")
    text = (CASES / "flow_clean" / "6_corner_slack.rpt").read_text()
    (tmp_path / "6_corner_slack.rpt").write_text(text[:text.index("\n=====", text.index("corner fast setup") - 90)])
    with pytest.raises(flow_report.ReportError, match="no setup section for corner fast"):
        flow_report.corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_empty_section_fails(tmp_path):
    text = (CASES / "flow_clean" / "6_corner_slack.rpt").read_text()
    start = text.index("corner fast hold")
    (tmp_path / "6_corner_slack.rpt").write_text(text[:text.index("Group", start)] + "No paths found.\n")
    with pytest.raises(flow_report.ReportError, match="no 'Group Slack' table"):
        flow_report.corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_disagreement_with_the_flow_metrics_fails(tmp_path):
    print("a corner report whose worst setup slack is not the flow's own finish__timing__setup__ws")
    for path in (CASES / "flow_clean").iterdir():
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 7.9, "finish__timing__hold__ws": 0.126923}')
    with pytest.raises(flow_report.ReportError, match="disagrees"):
        flow_report.figures(tmp_path, tmp_path)
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 8.50893')
    with pytest.raises(flow_report.ReportError, match="unreadable JSON"):
        flow_report.figures(tmp_path, tmp_path)
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 8.50893}')
    with pytest.raises(flow_report.ReportError, match="finish__timing__hold__ws"):
        flow_report.figures(tmp_path, tmp_path)


def test_command_prints_exactly_three_figures(tmp_path):
    done = run(work_tree(tmp_path, "flow_clean"), "--require-cell", "sg13g2_lgcp_1")
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 8.5089", "hold_slack_ns = 0.1269"]


def test_command_fails_on_a_missing_report(tmp_path):
    done = run(work_tree(tmp_path, "flow_missing"))
    assert done.returncode == 1 and done.stdout == ""
    assert "6_corner_slack.rpt" in done.stderr


def test_command_fails_without_the_clock_gate_cell(tmp_path):
    print("a final netlist whose clock gate is not the kit's sg13g2_lgcp_1")
    done = run(work_tree(tmp_path, "flow_clean", netlist=""), "--require-cell", "sg13g2_lgcp_1")
    assert done.returncode == 1 and "no sg13g2_lgcp_1" in done.stderr
