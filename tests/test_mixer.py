import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nereid import mixer, phase

ROOT = Path(__file__).resolve().parent.parent
LEVEL_VOLTS = {level: float(level) for level in mixer.LEVELS}


def write_level(folder, level, gain_i_db, gain_q_db, lo_i, lo_q, step=1e-12):
    # ngspice's first saved point lands past the record's start, as here
    time = np.arange(mixer.RECORD_START + 0.28e-12, mixer.RECORD_STOP + step / 2, step)
    rf_amplitude = 0.01
    rf = rf_amplitude * np.cos(2 * math.pi * mixer.RF_FREQ * time)
    carrier = np.cos(2 * math.pi * mixer.LO_FREQ * time + 0.4)
    if_i = rf_amplitude * 10 ** (gain_i_db / 20) * np.cos(2 * math.pi * mixer.IF_FREQ * time) + 0.2 * lo_i * carrier
    if_q = rf_amplitude * 10 ** (gain_q_db / 20) * np.sin(2 * math.pi * mixer.IF_FREQ * time)
    table = np.column_stack([time, if_i, time, if_q, time, lo_i * carrier, time, lo_q * carrier, time, rf])
    np.savetxt(folder / f"mixer_lo_{level}", table)


def gain_at(volts, slope_low, slope_high):
    """Gain curve with one slope up to 0.3 V and another above."""
    if volts < 0.3:
        return 16 + slope_low * 20 * math.log10(volts / 0.2)
    return 17 + slope_high * 20 * math.log10(volts / 0.32)


def write_sweep(folder, slope_low, slope_high, slope_low_q=None, pins=None):
    if slope_low_q is None:
        slope_low_q = slope_low
    pins = pins or {}
    for level, volts in LEVEL_VOLTS.items():
        lo_i, lo_q = pins.get(level, (volts, volts))
        gain_i = gain_at(lo_i, slope_low, slope_high)
        gain_q = gain_at(lo_q, slope_low_q, slope_high) - 0.5
        write_level(folder, level, gain_i, gain_q, lo_i, lo_q)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "nereid.mixer"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def printed(run):
    pairs = (line.split(" = ") for line in run.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# PIN AMPLITUDE

def test_fundamental_is_exact_on_a_1ps_record():
    time = np.arange(mixer.RECORD_START + 0.28e-12, mixer.RECORD_STOP + 0.5e-12, 1e-12)
    values = 0.2 * np.cos(2 * math.pi * mixer.LO_FREQ * time + 1.0) + 0.05
    amplitude = mixer.fundamental(time, values, mixer.LO_FREQ, mixer.RECORD_START, mixer.RECORD_STOP)
    assert amplitude == pytest.approx(0.2, rel=2e-4)


def test_fundamental_refuses_part_cycles():
    time = np.arange(0, 2e-9, 1e-12)
    values = np.cos(2 * math.pi * mixer.LO_FREQ * time)
    with pytest.raises(phase.RecordError, match="whole number"):
        mixer.fundamental(time, values, mixer.LO_FREQ, 0, 1.01e-9)


# FIGURES

def test_known_slopes_read_back(tmp_path):
    write_sweep(tmp_path, 0.3, 0.05)
    result = mixer.figures(tmp_path)
    assert result["gain_i_lo020_db"] == pytest.approx(16.0, abs=0.03)
    assert result["gain_i_lo032_db"] == pytest.approx(17.0, abs=0.03)
    assert result["gain_i_lo040_db"] == pytest.approx(17 + 0.05 * 20 * math.log10(1.25), abs=0.03)
    assert result["gain_q_lo032_db"] == pytest.approx(16.5, abs=0.03)
    assert result["lo_slope_db_per_db"] == pytest.approx(0.3, abs=0.005)
    assert result["lo_slope_032_db_per_db"] == pytest.approx(0.05, abs=0.005)
    for level, name in (("0.2", "lo020"), ("0.28", "lo028"), ("0.32", "lo032"), ("0.4", "lo040")):
        assert result[f"lo_pin_{name}_v"] == pytest.approx(float(level), rel=2e-4)
    assert result["lo_pin_error_pct"] < 0.02


def test_slope_sign_follows_the_gain(tmp_path):
    write_sweep(tmp_path, -0.2, 0.1)
    assert mixer.figures(tmp_path)["lo_slope_db_per_db"] == pytest.approx(-0.2, abs=0.005)


@pytest.mark.parametrize("slope_i, slope_q", [(0.12, 0.27), (0.27, 0.12)])
def test_slope_takes_the_larger_core(tmp_path, slope_i, slope_q):
    write_sweep(tmp_path, slope_i, 0.05, slope_q)
    assert mixer.figures(tmp_path)["lo_slope_db_per_db"] == pytest.approx(0.27, abs=0.005)


def test_each_core_against_its_own_pins(tmp_path):
    # Against the I pins' span the Q slope would read 1.056.
    write_sweep(tmp_path, 1.0, 0.05, pins={"0.28": (0.28, 0.28 * 1.019)})
    result = mixer.figures(tmp_path)
    assert result["lo_slope_db_per_db"] == pytest.approx(1.0, abs=0.005)
    assert result["lo_pin_error_pct"] == pytest.approx(1.9, abs=0.02)


# REFUSED RUNS

@pytest.mark.parametrize("level, core, factor", [
    ("0.2", 0, 1.03), ("0.28", 1, 0.97), ("0.32", 0, 0.97), ("0.4", 1, 1.03)])
def test_pin_three_percent_off_is_refused(tmp_path, level, core, factor):
    volts = float(level)
    pins = [volts, volts]
    pins[core] *= factor
    write_sweep(tmp_path, 0.2, 0.05, pins={level: tuple(pins)})
    with pytest.raises(phase.RecordError, match=f"level {level}: the {'IQ'[core]} pins"):
        mixer.figures(tmp_path)


def test_refused_run_exits_with_the_reason(tmp_path):
    write_sweep(tmp_path, 0.2, 0.05, pins={"0.28": (0.28 * 0.97, 0.28)})
    run = run_post(tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "level 0.28: the I pins reach 0.2716 V, -3.0 % off" in run.stderr


def test_pin_inside_two_percent_is_taken(tmp_path):
    write_sweep(tmp_path, 0.2, 0.05, pins={"0.2": (0.2 * 1.018, 0.2 * 0.982)})
    run = run_post(tmp_path)
    assert run.returncode == 0
    assert printed(run)["lo_slope_db_per_db"] == pytest.approx(0.2, abs=0.005)


def test_missing_level_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.05)
    (tmp_path / "mixer_lo_0.28").unlink()
    run = run_post(tmp_path)
    assert run.returncode != 0 and "mixer_lo_0.28" in run.stderr


def test_truncated_level_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.05)
    path = tmp_path / "mixer_lo_0.4"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(phase.RecordError, match="cover"):
        mixer.figures(tmp_path)


def test_garbled_level_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.05)
    path = tmp_path / "mixer_lo_0.32"
    rows = path.read_text().splitlines()
    rows[100] = rows[100].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0 and "mixer_lo_0.32" in run.stderr


def test_four_column_record_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.05)
    path = tmp_path / "mixer_lo_0.2"
    table = np.loadtxt(path)
    np.savetxt(path, table[:, :8])
    with pytest.raises(phase.RecordError, match="10 expected"):
        mixer.figures(tmp_path)
