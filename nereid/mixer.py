import math
import sys

import numpy as np

from nereid import phase
from nereid.channel import IF_FREQ, LO_FREQ

RF_FREQ = 30.1e9
RECORD_START = 3e-9        # the mixer_lo deck keeps 3 ns of settling
RECORD_STOP = 23e-9
LEVELS = ("0.2", "0.28", "0.32", "0.4")
PIN_TOLERANCE = 0.02       # largest miss of a level's pin amplitude against its name
CORES = ("i", "q")


def fundamental(time, values, freq, start, stop):
    """Amplitude of the tone at freq over [start, stop], integrated on the simulator's own samples.

    phase.tone resamples linearly, which reads a 30 GHz tone on a 1 ps record
    about 0.3 % low. The trapezoid sum over the samples keeps the amplitude
    exact, as the deck's own measure does.
    """
    time, values = phase.check_record(time, values)
    phase.whole_cycles(time, freq, start, stop)

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    samples_time = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    product = samples * np.exp(-2j * math.pi * freq * samples_time)
    spectrum = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(samples_time))
    return 2 * abs(spectrum) / (stop - start)


def level_figures(path):
    """IF gains of both cores and the LO amplitude at the I quads, from one core_match record."""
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


def sweep_level(path):
    """IF gain of each core and the LO amplitude at its own quad pins, from one mixer_lo record.

    The gains are measured as in level_figures. The pin amplitudes are exact,
    since each level is checked against its name.
    """
    time, (if_i, if_q, lo_i, lo_q, rf) = phase.read_columns(path, 5)
    amplitude_rf, _ = phase.tone(time, rf, RF_FREQ, RECORD_START, RECORD_STOP)
    run = {}
    for core, if_values, lo_values in zip(CORES, (if_i, if_q), (lo_i, lo_q)):
        amplitude_if, _ = phase.tone(time, if_values, IF_FREQ, RECORD_START, RECORD_STOP)
        amplitude_lo = fundamental(time, lo_values, LO_FREQ, RECORD_START, RECORD_STOP)
        if min(amplitude_rf, amplitude_if, amplitude_lo) <= 0:
            raise phase.RecordError(f"{path}: a tone is missing")
        run[core] = {"gain": 20 * math.log10(amplitude_if / amplitude_rf), "lo": amplitude_lo}
    return run


def check_pins(level, run):
    """Refuse a level whose pins missed the amplitude that names it."""
    named = float(level)
    for core in CORES:
        error = run[core]["lo"] / named - 1
        if abs(error) > PIN_TOLERANCE:
            raise phase.RecordError(
                f"level {level}: the {core.upper()} pins reach {run[core]['lo']:.4f} V, "
                f"{100 * error:+.1f} % off the named {named:g} V (at most "
                f"{100 * PIN_TOLERANCE:g} %)")


def slope(low, high):
    """IF gain change per dB of LO between two levels, the larger of the two cores.

    Each core's gain is taken against the level at its own pins.
    """
    slopes = []
    for core in CORES:
        span = 20 * math.log10(high[core]["lo"] / low[core]["lo"])
        slopes.append((high[core]["gain"] - low[core]["gain"]) / span)
    return max(slopes)


def figures(folder):
    runs = {}
    for level in LEVELS:
        runs[level] = sweep_level(folder / f"mixer_lo_{level}")
        check_pins(level, runs[level])
    pin_error = max(abs(runs[level][core]["lo"] / float(level) - 1)
                    for level in LEVELS for core in CORES)
    return {
        "gain_i_lo020_db": runs["0.2"]["i"]["gain"],
        "gain_i_lo032_db": runs["0.32"]["i"]["gain"],
        "gain_i_lo040_db": runs["0.4"]["i"]["gain"],
        "gain_q_lo032_db": runs["0.32"]["q"]["gain"],
        "lo_pin_lo020_v": runs["0.2"]["i"]["lo"],
        "lo_pin_lo028_v": runs["0.28"]["i"]["lo"],
        "lo_pin_lo032_v": runs["0.32"]["i"]["lo"],
        "lo_pin_lo040_v": runs["0.4"]["i"]["lo"],
        "lo_pin_error_pct": 100 * pin_error,
        "lo_slope_db_per_db": slope(runs["0.2"], runs["0.28"]),
        "lo_slope_032_db_per_db": slope(runs["0.32"], runs["0.4"]),
    }


def main():
    return phase.post("mixer post", figures)


if __name__ == "__main__":
    sys.exit(main())
