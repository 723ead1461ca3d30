import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nereid import core_match, mixer

ROOT = Path(__file__).resolve().parent.parent


def write_record(folder, gain_i_db, gain_q_db, step=0.5e-12):
    time = np.arange(0, mixer.RECORD_STOP + step / 2, step)
    rf_amplitude = 0.01
    rf = rf_amplitude * np.cos(2 * math.pi * mixer.RF_FREQ * time)
    lo = 0.29 * np.cos(2 * math.pi * mixer.LO_FREQ * time)
    if_i = rf_amplitude * 10 ** (gain_i_db / 20) * np.cos(2 * math.pi * mixer.IF_FREQ * time) + 0.2 * lo
    if_q = rf_amplitude * 10 ** (gain_q_db / 20) * np.sin(2 * math.pi * mixer.IF_FREQ * time) - 0.2 * lo
    table = np.column_stack([time, if_i, time, if_q, time, lo, time, rf])
    np.savetxt(folder / core_match.RECORD, table)


def test_gain_difference(tmp_path):
    write_record(tmp_path, 16.0, 15.8)
    result = core_match.figures(tmp_path)
    assert result["gain_i_db"] == pytest.approx(16.0, abs=0.02)
    assert result["gain_q_db"] == pytest.approx(15.8, abs=0.02)
    assert result["gain_diff_db"] == pytest.approx(0.2, abs=0.01)
    assert result["lo_pin_v"] == pytest.approx(0.29, rel=2e-3)


def test_difference_is_unsigned(tmp_path):
    write_record(tmp_path, 15.8, 16.0)
    assert core_match.figures(tmp_path)["gain_diff_db"] == pytest.approx(0.2, abs=0.01)


def test_half_amplitude_reads_six_db(tmp_path):
    write_record(tmp_path, 16.0, 16.0 - 20 * math.log10(2))
    assert core_match.figures(tmp_path)["gain_diff_db"] == pytest.approx(6.02, abs=0.01)


def test_missing_record_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "nereid.core_match"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode != 0 and core_match.RECORD in run.stderr


def test_truncated_record_fails(tmp_path):
    write_record(tmp_path, 16.0, 15.8)
    path = tmp_path / core_match.RECORD
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(mixer.phase.RecordError, match="cover"):
        core_match.figures(tmp_path)
