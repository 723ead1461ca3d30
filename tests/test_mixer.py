import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nereid import mixer

ROOT = Path(__file__).resolve().parent.parent


def write_level(folder, level, gain_i_db, gain_q_db, lo_amplitude, step=0.5e-12):
    time = np.arange(0, mixer.RECORD_STOP + step / 2, step)
    rf_amplitude = 0.01
    rf = rf_amplitude * np.cos(2 * math.pi * mixer.RF_FREQ * time)
    lo = lo_amplitude * np.cos(2 * math.pi * mixer.LO_FREQ * time)
    if_i = rf_amplitude * 10 ** (gain_i_db / 20) * np.cos(2 * math.pi * mixer.IF_FREQ * time) + 0.2 * lo
    if_q = rf_amplitude * 10 ** (gain_q_db / 20) * np.sin(2 * math.pi * mixer.IF_FREQ * time)
    table = np.column_stack([time, if_i, time, if_q, time, lo, time, rf])
    np.savetxt(folder / f"mixer_lo_{level}", table)


def write_curve(folder, slope_low, slope_high, slope_low_q=None):
    lows = {"0.2": 0.2, "0.28": 0.28}
    highs = {"0.32": 0.32, "0.4": 0.4}
    if slope_low_q is None:
        slope_low_q = slope_low
    for level, amplitude in lows.items():
        gain = 16 + slope_low * 20 * math.log10(amplitude / 0.2)
        gain_q = 15.5 + slope_low_q * 20 * math.log10(amplitude / 0.2)
        write_level(folder, level, gain, gain_q, amplitude)
    for level, amplitude in highs.items():
        gain = 17 + slope_high * 20 * math.log10(amplitude / 0.32)
        write_level(folder, level, gain, gain - 0.5, amplitude)


def test_gains_and_slopes(tmp_path):
    write_curve(tmp_path, 0.3, 0.05)
    result = mixer.figures(tmp_path)
    assert result["gain_i_lo020_db"] == pytest.approx(16.0, abs=0.02)
    assert result["gain_i_lo032_db"] == pytest.approx(17.0, abs=0.02)
    assert result["gain_q_lo032_db"] == pytest.approx(16.5, abs=0.02)
    assert result["lo_pin_lo020_v"] == pytest.approx(0.2, rel=2e-3)
    assert result["lo_slope_db_per_db"] == pytest.approx(0.3, abs=0.01)
    assert result["lo_slope_032_db_per_db"] == pytest.approx(0.05, abs=0.01)


def test_slope_sign_follows_the_gain(tmp_path):
    write_curve(tmp_path, -0.2, 0.1)
    result = mixer.figures(tmp_path)
    assert result["lo_slope_db_per_db"] == pytest.approx(-0.2, abs=0.01)


@pytest.mark.parametrize("slope_i, slope_q", [(0.12, 0.27), (0.27, 0.12)])
def test_slope_takes_the_worse_core(tmp_path, slope_i, slope_q):
    write_curve(tmp_path, slope_i, 0.05, slope_q)
    result = mixer.figures(tmp_path)
    assert result["lo_slope_db_per_db"] == pytest.approx(0.27, abs=0.01)


def test_missing_level_fails(tmp_path):
    write_curve(tmp_path, 0.3, 0.05)
    (tmp_path / "mixer_lo_0.28").unlink()
    run = subprocess.run([sys.executable, "-m", "nereid.mixer"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode != 0 and "mixer_lo_0.28" in run.stderr


def test_truncated_level_fails(tmp_path):
    write_curve(tmp_path, 0.3, 0.05)
    path = tmp_path / "mixer_lo_0.4"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(mixer.phase.RecordError, match="cover"):
        mixer.figures(tmp_path)
