import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nereid import flow, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_flow"
FAULT = ROOT / "tests" / "faults" / "trim_reg_order.patch"


def faulty_rtl(folder):
    copy = folder / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl" / "trim_reg.sv")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=patch, check=True)
    return copy / "rtl" / "trim_reg.sv"


# SIMULATION OUTPUT

def test_count_reads_the_figure():
    text = "checks = 5563\nfailures = 12\ntb.sv:150: $finish called at 109840000 (1ps)\n"
    assert logic.count(text, "failures") == 12
    assert logic.count("unknown_after_reset = 0\n", "unknown_after_reset") == 0


@pytest.mark.parametrize("text", [
    "",
    "checks = 10\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 3 of 7\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_refuses_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.count(text, "failures")


def test_code_reads_binary_msb_first():
    text = "trim_a = 110\ntrim_b = 001\n"
    assert logic.code(text, "trim_a") == 6
    assert logic.code(text, "trim_b") == 1


@pytest.mark.parametrize("bits", ["1x0", "zzz", "10", "1010", "abc"])
def test_code_refuses_unknown_or_garbled_bits(bits):
    with pytest.raises(logic.LogicError):
        logic.code(f"trim_a = {bits}\n", "trim_a")


def test_code_refuses_a_missing_line():
    with pytest.raises(logic.LogicError):
        logic.code("trim_b = 100\n", "trim_a")


# ICARUS RUNS

def test_benches_pass_on_the_rtl(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "nereid.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_after_reset = 0\n"


def test_order_fault_makes_failures(tmp_path):
    figures = logic.run_benches(tmp_path, faulty_rtl(tmp_path))
    assert figures["failures"] > 0


@pytest.mark.parametrize("codes", [(5, 2), (0, 7), (4, 4)])
def test_shift_reads_back_the_codes(tmp_path, codes):
    assert logic.shift(*codes, tmp_path) == codes


def test_shift_through_the_order_fault_reverses_the_word(tmp_path):
    assert logic.shift(5, 2, tmp_path / "run", faulty_rtl(tmp_path)) == (2, 5)


@pytest.mark.parametrize("codes", [(8, 0), (0, -1), (2.0, 3)])
def test_shift_refuses_codes_outside_three_bits(tmp_path, codes):
    with pytest.raises(logic.LogicError):
        logic.shift(*codes, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(logic.LogicError, match="iverilog is not installed"):
        logic.shift(1, 2, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "trim_reg.sv"
    broken.write_text("module trim_reg (input logic sclk;\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_benches(tmp_path, broken)


def test_logic_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0


# FLOW REPORTS

def test_corner_report_known_values():
    slacks = flow.corner_slacks((CASES / "6_corners.rpt").read_text())
    assert slacks[("slow", "setup")] == 12.4031
    assert slacks[("fast", "hold")] == 0.1823
    assert flow.worst(slacks, "setup") == 12.4031
    assert flow.worst(slacks, "hold") == 0.1823


def test_worst_takes_either_corner():
    for slow, fast in ((-0.25, 0.1), (0.1, -0.25)):
        slacks = {("slow", "hold"): slow, ("fast", "hold"): fast}
        assert flow.worst(slacks, "hold") == -0.25


def test_worst_needs_both_corners():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst({("slow", "setup"): 3.0}, "setup")


@pytest.mark.parametrize("text", [
    "slow setup abc\n",
    "slow setup\n",
    "slow setup nan\n",
    "slow setup 1.0 ns\n",
    "worst slack max 15.12\n",
    "slow setup 1.0\nslow setup 2.0\n",
])
def test_corner_report_refuses_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_route_violations_add_router_and_antenna():
    metrics = json.loads((CASES / "5_2_route.json").read_text())
    assert flow.route_violations(metrics) == 4


@pytest.mark.parametrize("change", [
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__route__drc_errors": "3"},
    {"detailedroute__antenna__violating__nets": -1},
    {"detailedroute__antenna__violating__nets": True},
])
def test_route_violations_refuse_missing_or_garbled(change):
    metrics = json.loads((CASES / "5_2_route.json").read_text())
    for key, value in change.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def flow_tree(folder):
    reports = folder / "reports" / flow.STAGE
    logs = folder / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "6_corners.rpt", reports)
    shutil.copy(CASES / "6_report.json", logs)
    shutil.copy(CASES / "5_2_route.json", logs)
    return reports, logs


def test_figures_from_a_flow_folder(tmp_path):
    flow_tree(tmp_path)
    assert flow.figures(tmp_path) == {
        "setup_slack_ns": 12.4031, "hold_slack_ns": 0.1823, "route_violations": 4}


def test_figures_refuse_a_corner_report_that_disagrees(tmp_path):
    _, logs = flow_tree(tmp_path)
    final = json.loads((logs / "6_report.json").read_text())
    final["finish__timing__hold__ws"] = -0.05
    (logs / "6_report.json").write_text(json.dumps(final))
    with pytest.raises(flow.FlowError, match="hold"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("damage", ["no_report", "garbled_json"])
def test_figures_refuse_missing_files(tmp_path, damage):
    reports, logs = flow_tree(tmp_path)
    if damage == "no_report":
        (reports / "6_corners.rpt").unlink()
    else:
        (logs / "5_2_route.json").write_text("{ detailedroute")
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("script", ["exit 1\n", "exit 0\n"])
def test_flow_main_fails_on_a_failed_or_empty_run(tmp_path, monkeypatch, capsys, script):
    fake = tmp_path / "run.sh"
    fake.write_text(script)
    monkeypatch.setattr(flow, "SCRIPT", fake)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert "slack" not in capsys.readouterr().out


def test_flow_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() != 0
