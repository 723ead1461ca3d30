import subprocess
import sys

import pytest

from nereid import room

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def test_margins_of_a_centred_range():
    result = room.margins(85.5, 94.0)
    assert result["room_low_deg"] == pytest.approx(4.5)
    assert result["room_high_deg"] == pytest.approx(4.0)
    assert result["room_deg"] == pytest.approx(4.0)


def test_worst_end_in_both_orders():
    assert room.margins(88.0, 95.0)["room_deg"] == pytest.approx(2.0)
    assert room.margins(85.0, 92.0)["room_deg"] == pytest.approx(2.0)
    assert room.margins(89.0, 96.0)["room_deg"] < room.margins(85.0, 92.0)["room_deg"]


def test_range_that_misses_ninety_is_negative():
    assert room.margins(91.0, 99.0)["room_low_deg"] == pytest.approx(-1.0)
    assert room.margins(91.0, 99.0)["room_deg"] == pytest.approx(-1.0)

    # a falling code curve fails on both sides
    result = room.margins(94.0, 86.0)
    assert result["room_low_deg"] < 0 and result["room_high_deg"] < 0


def test_bench_fails_outside_signoff():
    run = subprocess.run([sys.executable, "-m", "nereid.room"], cwd=ROOT, env={"PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode == 2 and "SIGNOFF_DIR" in run.stderr
