import math
import sys

from nereid import phase
from nereid.channel import IF_FREQ, LO_FREQ

RF_FREQ = 30.1e9
RECORD_START = 3e-9        # the mixer_lo deck keeps 3 ns of settling
RECORD_STOP = 23e-9
LEVELS = ("0.2", "0.28", "0.32", "0.4")


def level_figures(path):
    """IF gains of both cores and the LO amplitude at the quads, from one record."""
    time, (if_i, if_q, lo, rf) = phase.read_columns(path, 4)
    amplitude_rf, _ = phase.tone(time, rf, RF_FREQ, RECORD_START, RECORD_STOP)
    amplitude_lo, _ = phase.tone(time, lo, LO_FREQ, RECORD_START, RECORD_STOP)
    amplitude_i, _ = phase.tone(time, if_i, IF_FREQ, RECORD_START, RECORD_STOP)
    amplitude_q, _ = phase.tone(time, if_q, IF_FREQ, RECORD_START, RECORD_STOP)
    if min(amplitude_rf, amplitude_lo, amplitude_i, amplitude_q) <= 0:
        raise phase.RecordError(f"{path}: a tone is missing")
    return {
        "gain_i": 20 * math.log10(amplitude_i / amplitude_rf),
        "gain_q": 20 * math.log10(amplitude_q / amplitude_rf),
        "lo": amplitude_lo,
    }


def slope(low, high):
    """IF gain change per dB of LO between two levels, the larger of the two cores.

    The bench drives all four LO pins from alike sources into loads matched
    within 0.1 fF, so the I pins' level stands for the Q pins' too.
    """
    span = 20 * math.log10(high["lo"] / low["lo"])
    return max((high[core] - low[core]) / span for core in ("gain_i", "gain_q"))


def figures(folder):
    runs = {level: level_figures(folder / f"mixer_lo_{level}") for level in LEVELS}
    return {
        "gain_i_lo020_db": runs["0.2"]["gain_i"],
        "gain_i_lo032_db": runs["0.32"]["gain_i"],
        "gain_i_lo040_db": runs["0.4"]["gain_i"],
        "gain_q_lo032_db": runs["0.32"]["gain_q"],
        "lo_pin_lo020_v": runs["0.2"]["lo"],
        "lo_slope_db_per_db": slope(runs["0.2"], runs["0.28"]),
        "lo_slope_032_db_per_db": slope(runs["0.32"], runs["0.4"]),
    }


def main():
    return phase.post("mixer post", figures)


if __name__ == "__main__":
    sys.exit(main())
