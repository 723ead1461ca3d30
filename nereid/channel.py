import math
import sys

from nereid import phase

IF_FREQ = 100e6
LO_FREQ = 30e9
RIPPLE_FREQ = 2 * LO_FREQ
RECORD_START = 1e-9
RECORD_STOP = 21e-9
RF_AVAILABLE_DBM = -40.0
SOURCE_OHM = 100.0


def available_voltage():
    """Half the source EMF, peak, for the RF level into a matched 100 ohm load."""
    power = 1e-3 * 10 ** (RF_AVAILABLE_DBM / 10)
    return math.sqrt(8 * SOURCE_OHM * power) / 2


def figures(time, if_i, if_q, if_freq=IF_FREQ, stop=RECORD_STOP):
    lag, amplitude_i, amplitude_q = phase.quadrature(
        time, if_i, if_q, if_freq, RECORD_START, stop)
    reference = available_voltage()
    return {
        "quadrature_deg": lag,
        "phase_error_deg": abs(lag - 90.0),
        "gain_i_db": 20 * math.log10(amplitude_i / reference),
        "gain_q_db": 20 * math.log10(amplitude_q / reference),
        "imbalance_db": abs(20 * math.log10(amplitude_i / amplitude_q)),
    }


def lo_figures(time, lo_i, lo_q):
    """The 30 GHz fundamental of the differential LO at the I and Q quad bases.

    The LO quadrature is the lead of Q over I, which the mixers turn into the
    lag of the Q output behind the I output for RF above the LO.
    """
    amplitude_i, phase_i = phase.tone(time, lo_i, LO_FREQ, RECORD_START, RECORD_STOP)
    amplitude_q, phase_q = phase.tone(time, lo_q, LO_FREQ, RECORD_START, RECORD_STOP)
    lead = phase.wrap(phase_q - phase_i)
    return {"lo_i_peak_v": amplitude_i, "lo_q_peak_v": amplitude_q, "lo_quadrature_deg": lead}


def ripple_figures(time, bias):
    """Peak of the 2xLO ripple on the mixer tails' bias, in mV."""
    amplitude, _ = phase.tone(time, bias, RIPPLE_FREQ, RECORD_START, RECORD_STOP)
    return {"tail_bias_ripple_mv": 1e3 * amplitude}


def common_mode_figures(time, buffer, quad_i, quad_q):
    """Peak 60 GHz common mode at the buffer outputs and at each core's quad bases, in mV."""
    result = {}
    for name, values in (("buffer", buffer), ("quad_i", quad_i), ("quad_q", quad_q)):
        amplitude, _ = phase.tone(time, values, RIPPLE_FREQ, RECORD_START, RECORD_STOP)
        result[f"cm_{name}_mv"] = 1e3 * amplitude
    return result


def measure(path, if_freq=IF_FREQ, stop=RECORD_STOP):
    time, (if_i, if_q) = phase.read_columns(path, 2)
    return figures(time, if_i, if_q, if_freq, stop)


def measure_lo(path):
    time, (lo_i, lo_q) = phase.read_columns(path, 2)
    return lo_figures(time, lo_i, lo_q)


def measure_ripple(path):
    time, (bias,) = phase.read_columns(path, 1)
    return ripple_figures(time, bias)


def measure_common_mode(path):
    time, columns = phase.read_columns(path, 3)
    return common_mode_figures(time, *columns)


def post_figures(folder):
    result = {**measure(folder / "channel_if.txt"), **measure_lo(folder / "channel_lo.txt")}
    result["core_offset_deg"] = phase.wrap(result["quadrature_deg"] - result["lo_quadrature_deg"])
    result.update(measure_ripple(folder / "channel_bias.txt"))
    result.update(measure_common_mode(folder / "channel_cm.txt"))
    return result


def main():
    return phase.post("channel post", post_figures)


if __name__ == "__main__":
    sys.exit(main())
