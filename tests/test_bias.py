import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nereid import bias

ROOT = Path(__file__).resolve().parent.parent
STEP = 10e-12
TIME = np.arange(0, bias.RECORD_STOP + STEP / 2, STEP)


def second_order(before, change, damping, natural_hz):
    """Ideal step at the bench's step time through a second-order low-pass."""
    omega = 2 * math.pi * natural_hz
    late = np.clip(TIME - bias.STEP_START, 0, None)
    damped = omega * math.sqrt(1 - damping ** 2)
    angle = math.acos(damping)
    response = 1 - np.exp(-damping * omega * late) * np.sin(damped * late + angle) / math.sin(angle)
    return before + change * response


def dense_settle_ns(damping, natural_hz):
    """2 % settling time of the unit step on a grid 100 times finer than the record."""
    omega = 2 * math.pi * natural_hz
    late = np.arange(0, 50e-9, STEP / 100)
    damped = omega * math.sqrt(1 - damping ** 2)
    angle = math.acos(damping)
    response = 1 - np.exp(-damping * omega * late) * np.sin(damped * late + angle) / math.sin(angle)
    return 1e9 * late[np.flatnonzero(np.abs(response - 1) > bias.BAND)[-1]]


def write_record(path, nodes):
    columns = []
    for name in bias.STEP_NODES + bias.RECORD_NODES:
        columns += [TIME, nodes.get(name, np.full_like(TIME, 1.3))]
    np.savetxt(path, np.column_stack(columns))


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "nereid.bias"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


# SINGLE NODE

def test_overshoot_and_settling_at_half_damping():
    node = bias.settling(TIME, second_order(1.0, 0.01, 0.5, 1e9))
    assert node["overshoot_pct"] == pytest.approx(16.30, abs=0.1)
    assert node["before"] == pytest.approx(1.0, abs=1e-9)
    assert node["final"] == pytest.approx(1.01, abs=1e-9)
    assert 1e9 * node["settle_s"] == pytest.approx(dense_settle_ns(0.5, 1e9), abs=0.02)
    assert 1e9 * node["settle_s"] == pytest.approx(4 / (0.5 * 2 * math.pi), rel=0.25)


def test_falling_step_keeps_its_overshoot():
    node = bias.settling(TIME, second_order(1.9, -0.03, 0.5, 1e9))
    assert node["final"] - node["before"] == pytest.approx(-0.03, abs=1e-9)
    assert node["overshoot_pct"] == pytest.approx(16.30, abs=0.1)


def test_overdamped_step_has_no_overshoot():
    node = bias.settling(TIME, second_order(1.0, 0.01, 0.99, 0.2e9))
    assert node["overshoot_pct"] < 0.1
    assert 1e9 * node["settle_s"] == pytest.approx(dense_settle_ns(0.99, 0.2e9), abs=0.02)

    # A falling edge with no overshoot must not print -0, which signoff takes as negative.
    falling = 1.9 - 0.03 * (1 - np.exp(-np.clip(TIME - bias.STEP_START, 0, None) / 2e-9))
    assert math.copysign(1, bias.settling(TIME, falling)["overshoot_pct"]) == 1


def test_dead_and_creeping_nodes_fail():
    with pytest.raises(bias.phase.RecordError, match="moves by"):
        bias.settling(TIME, second_order(1.0, 0.5e-3, 0.5, 1e9))
    with pytest.raises(bias.phase.RecordError, match="not settled"):
        bias.settling(TIME, second_order(1.0, 0.01, 0.9, 3e6))


# WORST OF THE LOOP

@pytest.mark.parametrize("ringing, slow", [("vtail", "vquad"), ("vquad", "vtail")])
def test_worst_overshoot_is_picked(ringing, slow):
    nodes = {name: second_order(1.0, 0.01, 0.7, 1e9) for name in bias.STEP_NODES}
    nodes[ringing] = second_order(1.0, 0.01, 0.3, 2e9)
    nodes[slow] = second_order(1.9, -0.03, 0.9, 0.1e9)
    result = bias.figures(TIME, nodes)
    assert result["overshoot_pct"] == result[f"{ringing}_overshoot_pct"]
    assert result["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(0.91)), abs=0.1)
    assert result[f"{slow}_change_mv"] == pytest.approx(-30.0, abs=1e-6)


@pytest.mark.parametrize("slow", bias.LOOP_NODES)
def test_slow_loop_node_sets_loop_settling(slow):
    # The loop node takes about 16 ns, vquad about 5 ns.
    nodes = {name: second_order(1.0, 0.01, 0.7, 1e9) for name in bias.LOOP_NODES}
    nodes[slow] = second_order(1.0, 0.01, 0.2, 0.2e9)
    nodes["vquad"] = second_order(1.9, -0.03, 0.9, 0.15e9)
    result = bias.figures(TIME, nodes)
    assert result["loop_settle_ns"] == result[f"{slow}_settle_ns"]
    assert result["loop_settle_ns"] == pytest.approx(dense_settle_ns(0.2, 0.2e9), abs=0.02)
    assert result["vquad_settle_ns"] == pytest.approx(dense_settle_ns(0.9, 0.15e9), abs=0.02)
    assert result["vquad_settle_ns"] < result["loop_settle_ns"]
    assert "settle_ns" not in result


def test_slow_vquad_stays_out_of_loop_settling():
    # vquad takes about 30 ns, the loop nodes 0.5 to 1.9 ns.
    nodes = {"iref": second_order(1.0, 0.01, 0.7, 1e9),
             "vtail": second_order(1.0, 0.01, 0.7, 0.5e9),
             "vtail_lo": second_order(1.0, 0.01, 0.7, 2e9),
             "vquad": second_order(1.9, -0.03, 0.9, 0.025e9)}
    result = bias.figures(TIME, nodes)
    assert result["loop_settle_ns"] == result["vtail_settle_ns"]
    assert result["loop_settle_ns"] == pytest.approx(dense_settle_ns(0.7, 0.5e9), abs=0.02)
    assert result["vquad_settle_ns"] == pytest.approx(dense_settle_ns(0.9, 0.025e9), abs=0.02)
    assert result["vquad_settle_ns"] > 5 * result["loop_settle_ns"]


# POST STEP

def test_post_prints_the_worst(tmp_path):
    nodes = {name: second_order(1.0, 0.01, 0.5, 1e9) for name in bias.LOOP_NODES}
    nodes["vquad"] = second_order(1.9, -0.03, 0.9, 0.1e9)
    write_record(tmp_path / "bias_step.txt", nodes)
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["overshoot_pct"]) == pytest.approx(16.30, abs=0.1)
    assert float(printed["vtail_settle_ns"]) == pytest.approx(dense_settle_ns(0.5, 1e9), abs=0.02)
    assert float(printed["loop_settle_ns"]) == pytest.approx(dense_settle_ns(0.5, 1e9), abs=0.02)
    assert float(printed["vquad_settle_ns"]) == pytest.approx(dense_settle_ns(0.9, 0.1e9), abs=0.02)
    assert "settle_ns" not in printed


def test_post_fails_on_missing_file(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0 and "bias_step.txt" in run.stderr


def test_post_fails_on_garbled_file(tmp_path):
    nodes = {name: second_order(1.0, 0.01, 0.5, 1e9) for name in bias.STEP_NODES}
    write_record(tmp_path / "bias_step.txt", nodes)
    lines = (tmp_path / "bias_step.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    (tmp_path / "bias_step.txt").write_text("\n".join(lines) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0 and "cannot read" in run.stderr


def test_post_fails_on_truncated_record(tmp_path):
    nodes = {name: second_order(1.0, 0.01, 0.5, 1e9) for name in bias.STEP_NODES}
    write_record(tmp_path / "bias_step.txt", nodes)
    text = (tmp_path / "bias_step.txt").read_text()
    (tmp_path / "bias_step.txt").write_text(text[:len(text) // 2])
    run = run_post(tmp_path)
    assert run.returncode != 0 and run.stderr

    lines = text.splitlines()
    (tmp_path / "bias_step.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0 and "short of" in run.stderr
