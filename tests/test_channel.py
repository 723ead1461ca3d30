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


def test_short_record_at_another_if(tmp_path):
    reference = channel.available_voltage()
    time = np.arange(0, 5e-9 + 0.5e-12, 1e-12)
    angle = 2 * math.pi * 500e6 * time
    table = np.column_stack([time, 8 * reference * np.cos(angle),
                             time, 4 * reference * np.cos(angle - math.radians(86.0))])
    np.savetxt(tmp_path / "short.txt", table)
    result = channel.measure(tmp_path / "short.txt", 500e6, 5e-9)
    assert result["quadrature_deg"] == pytest.approx(86.0, abs=0.05)
    assert result["gain_i_db"] - result["gain_q_db"] == pytest.approx(6.02, abs=0.01)
    with pytest.raises(channel.phase.RecordError):
        channel.measure(tmp_path / "short.txt")
    with pytest.raises(channel.phase.RecordError):
        channel.measure(tmp_path / "short.txt", 300e6, 5e-9)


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


def lo_record(amplitude_i, amplitude_q, third, step=0.5e-12):
    """Differential LO at both quads: the fundamental plus a 3rd harmonic of relative size third."""
    time = np.arange(0, 23e-9 + step / 2, step)
    angle = 2 * math.pi * channel.LO_FREQ * time
    lo_i = amplitude_i * (np.cos(angle) + third * np.cos(3 * angle))
    lo_q = amplitude_q * (np.sin(angle) - third * np.sin(3 * angle + 0.7))
    return time, lo_i, lo_q


def bias_record(ripple, step=0.5e-12):
    """A bias level of 0.99 V with a 60 GHz ripple of peak ripple and some 30 GHz beside it."""
    time = np.arange(0, 23e-9 + step / 2, step)
    angle = 2 * math.pi * channel.LO_FREQ * time
    return time, 0.99 + ripple * np.cos(2 * angle + 0.3) + 3 * ripple * np.cos(angle)


def common_mode_record(buffer, quad_i, quad_q, step=0.5e-12):
    """Common mode at the buffer and both cores: a 60 GHz tone of each peak, with 30 and 90 GHz beside it."""
    time = np.arange(0, 23e-9 + step / 2, step)
    angle = 2 * math.pi * channel.LO_FREQ * time
    columns = [0.5 + size * np.cos(2 * angle + 0.4) + 0.05 * np.cos(angle) + 0.02 * np.cos(3 * angle)
               for size in (buffer, quad_i, quad_q)]
    return time, columns


def write_records(folder, lo=None, if_lag=90.0, bias=None, common_mode=None):
    time, if_i, if_q = outputs(0.05, 0.05, if_lag)
    np.savetxt(folder / "channel_if.txt", np.column_stack([time, if_i, time, if_q]))
    time, lo_i, lo_q = lo if lo is not None else lo_record(0.42, 0.51, 0.0)
    np.savetxt(folder / "channel_lo.txt", np.column_stack([time, lo_i, time, lo_q]))
    time, level = bias if bias is not None else bias_record(2e-3)
    np.savetxt(folder / "channel_bias.txt", np.column_stack([time, level]))
    time, columns = common_mode if common_mode is not None else common_mode_record(40e-3, 8e-3, 11e-3)
    np.savetxt(folder / "channel_cm.txt", np.column_stack([time, columns[0], time, columns[1], time, columns[2]]))


def leading_lo(lead_deg, amplitude_i=0.35, amplitude_q=0.36, step=0.5e-12):
    """Differential LO whose Q leads I by lead_deg, with a 3rd harmonic on Q."""
    time = np.arange(0, 23e-9 + step / 2, step)
    angle = 2 * math.pi * channel.LO_FREQ * time
    lo_i = amplitude_i * np.cos(angle)
    lo_q = amplitude_q * np.cos(angle + math.radians(lead_deg)) + 0.1 * np.cos(3 * angle)
    return time, lo_i, lo_q


def post(folder):
    return subprocess.run([sys.executable, "-m", "nereid.channel"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def test_lo_level_is_the_fundamental():
    time, lo_i, lo_q = lo_record(0.42, 0.51, 0.5)
    result = channel.lo_figures(time, lo_i, lo_q)
    assert result["lo_i_peak_v"] == pytest.approx(0.42, rel=2e-3)
    assert result["lo_q_peak_v"] == pytest.approx(0.51, rel=2e-3)

    # half the swing would read the harmonics too
    assert (lo_i.max() - lo_i.min()) / 2 > 1.2 * 0.42


def test_post_prints_figures(tmp_path):
    write_records(tmp_path)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["quadrature_deg"]) == pytest.approx(90.0, abs=0.05)
    assert float(printed["lo_i_peak_v"]) == pytest.approx(0.42, rel=2e-3)
    assert float(printed["lo_q_peak_v"]) == pytest.approx(0.51, rel=2e-3)


def test_post_fails_on_missing_and_garbled_lo_records(tmp_path):
    write_records(tmp_path)
    (tmp_path / "channel_lo.txt").unlink()
    run = post(tmp_path)
    assert run.returncode != 0 and "channel_lo.txt" in run.stderr

    time, lo_i, lo_q = lo_record(0.42, 0.51, 0.5)
    np.savetxt(tmp_path / "channel_lo.txt", np.column_stack([time, lo_i, lo_q]))
    run = post(tmp_path)
    assert run.returncode != 0 and "columns" in run.stderr

    lo_q = lo_q.copy()
    lo_q[1000] = np.nan
    write_records(tmp_path, (time, lo_i, lo_q))
    run = post(tmp_path)
    assert run.returncode != 0 and "non-finite" in run.stderr

    keep = time < 12e-9
    write_records(tmp_path, (time[keep], lo_i[keep], lo_q[keep]))
    run = post(tmp_path)
    assert run.returncode != 0 and "cover" in run.stderr


def test_lo_quadrature_is_the_lead_of_q():
    result = channel.lo_figures(*leading_lo(94.0))
    assert result["lo_quadrature_deg"] == pytest.approx(94.0, abs=0.02)
    assert result["lo_i_peak_v"] == pytest.approx(0.35, rel=2e-3)
    assert result["lo_q_peak_v"] == pytest.approx(0.36, rel=2e-3)

    # I and Q exchanged, the lead changes sign
    time, lo_i, lo_q = leading_lo(94.0)
    assert channel.lo_figures(time, lo_q, lo_i)["lo_quadrature_deg"] == pytest.approx(-94.0, abs=0.02)


def test_post_prints_the_cores_offset(tmp_path):
    write_records(tmp_path, lo=leading_lo(94.0), if_lag=91.5)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["lo_quadrature_deg"]) == pytest.approx(94.0, abs=0.02)
    assert float(printed["core_offset_deg"]) == pytest.approx(-2.5, abs=0.05)

    write_records(tmp_path, lo=leading_lo(88.0), if_lag=91.5)
    printed = dict(line.split(" = ") for line in post(tmp_path).stdout.splitlines())
    assert float(printed["core_offset_deg"]) == pytest.approx(3.5, abs=0.05)


def test_ripple_is_the_2xlo_tone():
    result = channel.ripple_figures(*bias_record(15e-3))
    assert result["tail_bias_ripple_mv"] == pytest.approx(15.0, rel=5e-3)
    result = channel.ripple_figures(*bias_record(0.3e-3))
    assert result["tail_bias_ripple_mv"] == pytest.approx(0.3, rel=1e-2)


def test_post_fails_on_missing_and_garbled_bias_records(tmp_path):
    write_records(tmp_path)
    (tmp_path / "channel_bias.txt").unlink()
    run = post(tmp_path)
    assert run.returncode != 0 and "channel_bias.txt" in run.stderr

    time, level = bias_record(2e-3)
    np.savetxt(tmp_path / "channel_bias.txt", np.column_stack([time, level, level]))
    run = post(tmp_path)
    assert run.returncode != 0 and "columns" in run.stderr

    keep = time < 12e-9
    np.savetxt(tmp_path / "channel_bias.txt", np.column_stack([time[keep], level[keep]]))
    run = post(tmp_path)
    assert run.returncode != 0 and "cover" in run.stderr


def test_common_mode_is_the_2xlo_tone_of_each_node():
    time, columns = common_mode_record(40e-3, 8e-3, 11e-3)
    result = channel.common_mode_figures(time, *columns)
    assert result["cm_buffer_mv"] == pytest.approx(40.0, rel=5e-3)
    assert result["cm_quad_i_mv"] == pytest.approx(8.0, rel=5e-3)
    assert result["cm_quad_q_mv"] == pytest.approx(11.0, rel=5e-3)

    # the order of the nodes follows the columns
    time, columns = common_mode_record(2e-3, 30e-3, 5e-3)
    result = channel.common_mode_figures(time, *columns)
    assert result["cm_quad_i_mv"] == pytest.approx(30.0, rel=5e-3)
    assert result["cm_buffer_mv"] == pytest.approx(2.0, rel=2e-2)


def test_post_prints_and_checks_the_common_mode(tmp_path):
    write_records(tmp_path)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["cm_quad_q_mv"]) == pytest.approx(11.0, rel=5e-3)

    (tmp_path / "channel_cm.txt").unlink()
    run = post(tmp_path)
    assert run.returncode != 0 and "channel_cm.txt" in run.stderr

    time, columns = common_mode_record(40e-3, 8e-3, 11e-3)
    np.savetxt(tmp_path / "channel_cm.txt", np.column_stack([time, columns[0], time, columns[1]]))
    run = post(tmp_path)
    assert run.returncode != 0 and "columns" in run.stderr
