import math

import numpy as np
import pytest

from nereid import phase

FIF = 100e6
START = 3e-9
STOP = 23e-9


def record(amplitude, phase_deg, step=1e-12, jitter=False):
    time = np.arange(0, STOP + step / 2, step)
    if jitter:
        rng = np.random.default_rng(7)
        time = np.sort(time + rng.uniform(-0.3, 0.3, time.size) * step)
        time[0], time[-1] = 0.0, STOP
    values = 1.9 + amplitude * np.cos(2 * math.pi * FIF * (time - START) + math.radians(phase_deg))
    return time, values


def test_known_tone():
    time, values = record(0.012, 37.0, jitter=True)
    amplitude, angle = phase.tone(time, values, FIF, START, STOP)
    assert amplitude == pytest.approx(0.012, rel=1e-3)
    assert angle == pytest.approx(37.0, abs=0.05)


def test_factor_of_two_and_sign():
    time, values = record(0.006, -37.0)
    amplitude, angle = phase.tone(time, values, FIF, START, STOP)
    assert amplitude == pytest.approx(0.006, rel=1e-3)
    assert angle == pytest.approx(-37.0, abs=0.05)


def test_lo_harmonics_do_not_leak():
    time, values = record(0.01, 20.0, step=0.5e-12)
    values = values + 0.3 * np.cos(2 * math.pi * 30e9 * time) + 0.1 * np.cos(2 * math.pi * 60.2e9 * time)
    amplitude, angle = phase.tone(time, values, FIF, START, STOP)
    assert amplitude == pytest.approx(0.01, rel=5e-3)
    assert angle == pytest.approx(20.0, abs=0.3)


def mixed(rf, lo, step=0.25e-12):
    time = np.arange(0, STOP + step / 2, step)
    in_phase = np.cos(2 * math.pi * rf * time) * np.cos(2 * math.pi * lo * time)
    quadrature = np.cos(2 * math.pi * rf * time) * np.cos(2 * math.pi * lo * time + math.pi / 2)
    return time, in_phase, quadrature


def test_rf_above_lo_reads_plus_90():
    time, in_phase, quadrature = mixed(30.1e9, 30e9)
    lag, amplitude_i, amplitude_q = phase.quadrature(time, in_phase, quadrature, FIF, START, STOP)
    assert lag == pytest.approx(90.0, abs=0.5)
    assert amplitude_i == pytest.approx(0.5, rel=1e-2)
    assert amplitude_q == pytest.approx(0.5, rel=1e-2)


def test_rf_below_lo_reads_minus_90():
    time, in_phase, quadrature = mixed(29.9e9, 30e9)
    lag, _, _ = phase.quadrature(time, in_phase, quadrature, FIF, START, STOP)
    assert lag == pytest.approx(-90.0, abs=0.5)


def test_swapped_i_and_q():
    time, in_phase, quadrature = mixed(30.1e9, 30e9)
    lag, _, _ = phase.quadrature(time, quadrature, in_phase, FIF, START, STOP)
    assert lag == pytest.approx(-90.0, abs=0.5)


def test_unequal_amplitudes_both_orders():
    time, small = record(0.005, 0.0)
    _, large = record(0.010, -90.0)
    lag, amplitude_i, amplitude_q = phase.quadrature(time, small, large, FIF, START, STOP)
    assert (lag, amplitude_i, amplitude_q) == pytest.approx((90.0, 0.005, 0.010), rel=2e-3)
    lag, amplitude_i, amplitude_q = phase.quadrature(time, large, small, FIF, START, STOP)
    assert (lag, amplitude_i, amplitude_q) == pytest.approx((-90.0, 0.010, 0.005), rel=2e-3)


def test_truncated_record_fails():
    time, values = record(0.01, 0.0)
    keep = time < 20e-9
    with pytest.raises(phase.RecordError, match="cover"):
        phase.tone(time[keep], values[keep], FIF, START, STOP)


def test_partial_cycle_window_fails():
    time, values = record(0.01, 0.0)
    with pytest.raises(phase.RecordError, match="whole number"):
        phase.tone(time, values, FIF, START, STOP - 1e-9)


def test_single_cycle_fails():
    time, values = record(0.01, 0.0)
    with pytest.raises(phase.RecordError, match="at least 2"):
        phase.tone(time, values, FIF, START, START + 10e-9)


def test_garbled_records_fail():
    time, values = record(0.01, 0.0)
    bad = values.copy()
    bad[100] = np.nan
    with pytest.raises(phase.RecordError, match="non-finite"):
        phase.tone(time, bad, FIF, START, STOP)
    with pytest.raises(phase.RecordError, match="monoton"):
        phase.tone(time[::-1], values, FIF, START, STOP)
    with pytest.raises(phase.RecordError, match="shape"):
        phase.tone(time, values[:-1], FIF, START, STOP)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(phase.RecordError, match="cannot read"):
        phase.read_columns(tmp_path / "absent.txt", 2)
    text = tmp_path / "garbled.txt"
    text.write_text("0 1.9 0 1.9\n1e-12 abc 1e-12 1.9\n")
    with pytest.raises(phase.RecordError):
        phase.read_columns(text, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1.9 0\n")
    with pytest.raises(phase.RecordError, match="columns"):
        phase.read_columns(short, 2)
