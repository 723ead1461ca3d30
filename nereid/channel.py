import math
import sys

from nereid import phase

IF_FREQ = 100e6
RECORD_START = 3e-9
RECORD_STOP = 23e-9
RF_AVAILABLE_DBM = -40.0
SOURCE_OHM = 100.0


def available_voltage():
    """Half the source EMF, peak, for the RF level into a matched 100 ohm load."""
    power = 1e-3 * 10 ** (RF_AVAILABLE_DBM / 10)
    return math.sqrt(8 * SOURCE_OHM * power) / 2


def figures(time, if_i, if_q):
    lag, amplitude_i, amplitude_q = phase.quadrature(
        time, if_i, if_q, IF_FREQ, RECORD_START, RECORD_STOP)
    reference = available_voltage()
    return {
        "quadrature_deg": lag,
        "phase_error_deg": abs(lag - 90.0),
        "gain_i_db": 20 * math.log10(amplitude_i / reference),
        "gain_q_db": 20 * math.log10(amplitude_q / reference),
        "imbalance_db": abs(20 * math.log10(amplitude_i / amplitude_q)),
    }


def measure(path):
    time, (if_i, if_q) = phase.read_columns(path, 2)
    return figures(time, if_i, if_q)


def main():
    return phase.post("channel post", lambda folder: measure(folder / "channel_if.txt"))


if __name__ == "__main__":
    sys.exit(main())
