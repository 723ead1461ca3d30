import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from nereid import bench, phase
from nereid.channel import LO_FREQ, RECORD_START

CODES = range(8)
RESET_CODE = 4
BLOCK_IF_FREQ = 500e6       # the LO path and mixer runs end two 500 MHz cycles after 1 ns
BLOCK_STOP = 5e-9
BLOCK_RF_FREQ = 30.5e9
MIXER_LEVELS = ("0.3", "0.4")
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0


class ModelError(RuntimeError):
    """Block data that is missing, garbled or cannot be used."""


# BLOCK DATA

@dataclass
class LoPath:
    """The LO path and mixer run at code 4 on both hybrids."""
    buffer_p: complex          # 30 GHz phasors at the two buffer outputs
    buffer_n: complex
    lo_i: complex              # 30 GHz phasors of the differential LO at each core
    lo_q: complex
    gain_i_db: float           # conversion gain, available RF voltage to IF at 500 MHz
    gain_q_db: float
    if_quadrature_deg: float

    @property
    def mixer_offset_deg(self):
        """IF quadrature less the LO quadrature: what the cores add to the hybrids' phase."""
        lo_quadrature = math.degrees(cmath.phase(self.lo_q / self.lo_i))
        return phase.wrap(self.if_quadrature_deg - lo_quadrature)


@dataclass
class MixerLevel:
    lo_v: float
    gain_i_db: float
    gain_q_db: float


@dataclass
class FrontEnd:
    lna_gain_db: float         # available RF voltage to the transconductor bases, 30.1 GHz
    lna_nf_db: float
    if_noise_v2_per_hz: float  # IF output noise with the quads at rest
    if_load_100_ohm: float
    if_load_500_ohm: float


def read_hybrid(log):
    """Transfers loi/input and loq/input of hybrids a and b at every code."""
    transfers = {}
    for line in log.splitlines():
        if not line.startswith("hybrid "):
            continue
        words = line.split()
        try:
            side, code = words[1], int(words[2])
            values = [float(word) for word in words[3:]]
        except (IndexError, ValueError) as error:
            raise ModelError(f"garbled hybrid line: {line!r}") from error
        if side not in ("a", "b") or code not in CODES or len(values) != 4:
            raise ModelError(f"garbled hybrid line: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"non-finite hybrid transfer: {line!r}")
        transfers[(side, code)] = (complex(values[0], values[1]), complex(values[2], values[3]))
    missing = [key for key in ((side, code) for side in "ab" for code in CODES) if key not in transfers]
    if missing:
        raise ModelError(f"hybrid transfers missing for {missing}")
    return transfers


def _phasor(time, values, freq, start, stop):
    amplitude, angle = phase.tone(time, values, freq, start, stop)
    return cmath.rect(amplitude, math.radians(angle))


def read_lo_path(path):
    time, (buffer_p, buffer_n, lo_i, lo_q, if_i, if_q, rf) = phase.read_columns(path, 7)
    tones = {name: _phasor(time, values, LO_FREQ, RECORD_START, BLOCK_STOP)
             for name, values in (("buffer_p", buffer_p), ("buffer_n", buffer_n),
                                  ("lo_i", lo_i), ("lo_q", lo_q))}
    lag, amplitude_i, amplitude_q = phase.quadrature(
        time, if_i, if_q, BLOCK_IF_FREQ, RECORD_START, BLOCK_STOP)
    emf, _ = phase.tone(time, rf, BLOCK_RF_FREQ, RECORD_START, BLOCK_STOP)
    if min(abs(tone) for tone in tones.values()) <= 0 or emf <= 0:
        raise ModelError(f"{path}: a tone is missing")
    # gains from the available voltage, half the source EMF
    return LoPath(gain_i_db=20 * math.log10(2 * amplitude_i / emf),
                  gain_q_db=20 * math.log10(2 * amplitude_q / emf),
                  if_quadrature_deg=lag, **tones)


def read_mixer_level(path):
    time, (if_i, if_q, lo_i, lo_q, rf) = phase.read_columns(path, 5)
    _, amplitude_i, amplitude_q = phase.quadrature(
        time, if_i, if_q, BLOCK_IF_FREQ, RECORD_START, BLOCK_STOP)
    amplitude_rf, _ = phase.tone(time, rf, BLOCK_RF_FREQ, RECORD_START, BLOCK_STOP)
    level_i, _ = phase.tone(time, lo_i, LO_FREQ, RECORD_START, BLOCK_STOP)
    level_q, _ = phase.tone(time, lo_q, LO_FREQ, RECORD_START, BLOCK_STOP)
    if min(amplitude_rf, level_i, level_q) <= 0:
        raise ModelError(f"{path}: a tone is missing")
    return MixerLevel(lo_v=(level_i + level_q) / 2,
                      gain_i_db=20 * math.log10(amplitude_i / amplitude_rf),
                      gain_q_db=20 * math.log10(amplitude_q / amplitude_rf))


def read_front_end(log):
    values = {}
    for name in ("lna_gain_db", "lna_nf_db", "if_noise_v2_per_hz", "if_load_100_ohm", "if_load_500_ohm"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise ModelError(f"front-end run printed {name} {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise ModelError(f"front-end run printed {name} = {found[0]!r}") from error
        if not math.isfinite(values[name]):
            raise ModelError(f"front-end run printed {name} = {found[0]}")
    if min(values["if_noise_v2_per_hz"], values["if_load_100_ohm"], values["if_load_500_ohm"]) <= 0:
        raise ModelError("front-end run printed a noise or load that is not positive")
    return FrontEnd(**values)


# EQUATIONS

def lo_at_cores(hybrid, lo_path, code_a, code_b):
    """LO phasors at the I and Q cores: each buffer output times its hybrid's transfer.

    Hybrid A on the buffer's LO+ drives the + pins, hybrid B on LO- the - pins.
    """
    a_i, a_q = hybrid[("a", code_a)]
    b_i, b_q = hybrid[("b", code_b)]
    lo_i = lo_path.buffer_p * a_i - lo_path.buffer_n * b_i
    lo_q = lo_path.buffer_p * a_q - lo_path.buffer_n * b_q
    return lo_i, lo_q


def quadrature(hybrid, lo_path, code_a, code_b):
    """IF lag of Q behind I: the LO quadrature at the cores plus the cores' own offset."""
    lo_i, lo_q = lo_at_cores(hybrid, lo_path, code_a, code_b)
    return phase.wrap(math.degrees(cmath.phase(lo_q / lo_i)) + lo_path.mixer_offset_deg)


def lo_slopes(levels):
    """IF gain change per dB of LO for each core, between the two mixer levels."""
    low, high = sorted(levels, key=lambda level: level.lo_v)
    span = 20 * math.log10(high.lo_v / low.lo_v)
    if span < 0.5:
        raise ModelError(f"mixer levels {low.lo_v:.3f} and {high.lo_v:.3f} V are too close for a slope")
    return ((high.gain_i_db - low.gain_i_db) / span, (high.gain_q_db - low.gain_q_db) / span)


def gains(hybrid, lo_path, levels, front_end, code_a, code_b):
    """Conversion gains at 100 MHz, from the available RF voltage to each IF output.

    The LO path run gives each output's gain at code 4. The LO level at the
    chosen codes moves it along the mixer's slope, and the IF load's response
    moves it from the run's 500 MHz to 100 MHz.
    """
    slope_i, slope_q = lo_slopes(levels)
    reset_i, reset_q = lo_at_cores(hybrid, lo_path, RESET_CODE, RESET_CODE)
    lo_i, lo_q = lo_at_cores(hybrid, lo_path, code_a, code_b)
    if_response = 20 * math.log10(front_end.if_load_100_ohm / front_end.if_load_500_ohm)
    gain_i = lo_path.gain_i_db + if_response + slope_i * 20 * math.log10(abs(lo_i) / abs(reset_i))
    gain_q = lo_path.gain_q_db + if_response + slope_q * 20 * math.log10(abs(lo_q) / abs(reset_q))
    return gain_i, gain_q


def image_rejection_db(phase_error_deg, imbalance_db):
    """Image rejection of an ideal IF quadrature combiner after the I and Q outputs."""
    ratio = 10 ** (imbalance_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + ratio ** 2 + 2 * ratio * cosine
    image = 1 + ratio ** 2 - 2 * ratio * cosine
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def noise_figure_db(front_end, gain_db):
    """Channel noise figure estimate: the LNA's, plus the mixer's IF noise at rest.

    The mixer's part is its output noise with the quads balanced, referred to the
    100 ohm source through the conversion gain, so it is an estimate from .noise
    and not a periodic noise analysis.
    """
    lna = 10 ** (front_end.lna_nf_db / 10)
    emf_gain = 10 ** (gain_db / 20) / 2
    mixer = front_end.if_noise_v2_per_hz / (4 * BOLTZMANN * T0 * SOURCE_OHM * emf_gain ** 2)
    return 10 * math.log10(lna + mixer)


def pairs():
    """The production search's half steps: A = B, or A one code above B."""
    return [((step + 1) // 2, step // 2) for step in range(2 * (len(CODES) - 1) + 1)]


def choose(hybrid, lo_path):
    """The pair of least quadrature error, the lower half step on a tie."""
    return min(pairs(), key=lambda pair: abs(quadrature(hybrid, lo_path, *pair) - 90.0))


# BLOCK RUNS

def block_runs(folder, header, netlist, corner=True):
    """Run the model's blocks under one header, side by side.

    The nominal set is the hybrid and the LO path; the corner set adds the two
    mixer levels and the front end.
    """
    runs = {
        "hybrid": ("model_hybrid.sp", ()),
        "lo_path": ("model_lo.sp", ()),
    }
    if corner:
        for level in MIXER_LEVELS:
            runs[f"mixer_{level}"] = ("model_mixer.sp", ((r"^\.param lo=\S+", f".param lo={level}", "LO level"),))
        runs["front_end"] = ("model_rf.sp", ())

    def run(name):
        deck, edits = runs[name]
        return bench.run(folder / name, deck, bench.compose(deck, header, netlist, edits))

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        logs = dict(zip(runs, pool.map(run, runs)))

    blocks = {
        "hybrid": read_hybrid(logs["hybrid"]),
        "lo_path": read_lo_path(folder / "lo_path" / "model_lo.txt"),
    }
    if corner:
        blocks["levels"] = [read_mixer_level(folder / f"mixer_{level}" / "model_mixer.txt")
                            for level in MIXER_LEVELS]
        blocks["front_end"] = read_front_end(logs["front_end"])
    return blocks


def figures(nominal, corner):
    """The model's figures at a corner, with the pair chosen from the nominal blocks."""
    code_a, code_b = choose(nominal["hybrid"], nominal["lo_path"])
    hybrid, lo_path = corner["hybrid"], corner["lo_path"]
    lag = quadrature(hybrid, lo_path, code_a, code_b)
    gain_i, gain_q = gains(hybrid, lo_path, corner["levels"], corner["front_end"], code_a, code_b)
    lo_i, lo_q = lo_at_cores(hybrid, lo_path, code_a, code_b)
    error = abs(lag - 90.0)
    imbalance = abs(gain_i - gain_q)
    result = {
        "code_a": code_a,
        "code_b": code_b,
        "quadrature_deg": lag,
        "phase_error_deg": error,
        "imbalance_db": imbalance,
        "image_rejection_db": image_rejection_db(error, imbalance),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "lna_gain_db": corner["front_end"].lna_gain_db,
        "lna_nf_db": corner["front_end"].lna_nf_db,
        "nf_db": noise_figure_db(corner["front_end"], min(gain_i, gain_q)),
        "lo_i_v": abs(lo_i),
        "lo_q_v": abs(lo_q),
        "mixer_offset_deg": lo_path.mixer_offset_deg,
    }
    for code in CODES:
        result[f"quad_deg_c{code}"] = quadrature(hybrid, lo_path, code, code)
    return result


def main():
    try:
        folder, header, nominal_header, netlist = bench.command_paths()
    except (bench.BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            nominal = pool.submit(block_runs, folder / "nominal", nominal_header, netlist, False)
            corner = pool.submit(block_runs, folder / "corner", header, netlist, True)
            result = figures(nominal.result(), corner.result())
    except (bench.BenchError, ModelError, phase.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
