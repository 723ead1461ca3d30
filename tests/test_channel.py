import math
import subprocess
import sys

import numpy as np
import pytest

from nereid import channel

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def outputs(amplitude_i, amplitude_q, lag_deg, step=1e-12):
    time = np.arange(0, 23e-9 + step / 2, step)
    angle = 2 * math.pi * channel.IF_FREQ * time
    if_i = amplitude_i * np.cos(angle)
    if_q = amplitude_q * np.cos(angle - math.radians(lag_deg))
    return time, if_i, if_q


def test_available_voltage_is_half_the_emf():
    assert channel.available_voltage() == pytest.approx(4.472e-3, rel=1e-3)


def test_gain_and_errors():
    reference = channel.available_voltage()
    time, if_i, if_q = outputs(10 * reference, 5 * reference, 93.0)
    result = channel.figures(time, if_i, if_q)
    assert result["gain_i_db"] == pytest.approx(20.0, abs=0.01)
    assert result["gain_q_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert result["quadrature_deg"] == pytest.approx(93.0, abs=0.05)
    assert result["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert result["imbalance_db"] == pytest.approx(6.02, abs=0.01)


def test_error_and_imbalance_are_unsigned_in_both_orders():
    reference = channel.available_voltage()
    time, if_i, if_q = outputs(5 * reference, 10 * reference, 87.0)
    result = channel.figures(time, if_i, if_q)
    assert result["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert result["imbalance_db"] == pytest.approx(6.02, abs=0.01)


def test_post_fails_on_missing_and_truncated_records(tmp_path):
    command = [sys.executable, "-m", "nereid.channel"]
    run = subprocess.run(command, cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode != 0 and "channel_if.txt" in run.stderr

    time, if_i, if_q = outputs(0.01, 0.01, 90.0)
    keep = time < 15e-9
    table = np.column_stack([time[keep], if_i[keep], time[keep], if_q[keep]])
    np.savetxt(tmp_path / "channel_if.txt", table)
    run = subprocess.run(command, cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode != 0 and "cover" in run.stderr


def test_post_prints_figures(tmp_path):
    time, if_i, if_q = outputs(0.05, 0.05, 90.0)
    np.savetxt(tmp_path / "channel_if.txt", np.column_stack([time, if_i, time, if_q]))
    run = subprocess.run([sys.executable, "-m", "nereid.channel"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "quadrature_deg = 90.0" in run.stdout
