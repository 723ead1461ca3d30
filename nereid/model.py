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
DRIVE_CODES = (0, 4, 7)     # the LO drive and cores run at these codes on both hybrids
DRIVE_STOP = 2e-9           # 30 LO cycles after 1 ns
BLOCK_IF_FREQ = 500e6       # the cores and mixer runs end two 500 MHz cycles after 1 ns
BLOCK_STOP = 5e-9
BLOCK_RF_FREQ = 30.5e9
HARMONICS = 5
PINS = ("ip", "in", "qp", "qn")
MIXER_LEVELS = ("0.3", "0.4")
BLOCK_WORKERS = 3
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0


class ModelError(RuntimeError):
    """Block data that is missing, garbled or cannot be used."""


# BLOCK DATA

@dataclass
class LoDrive:
    """The LO buffer into both hybrids at one code, the cores as load."""
    code: int
    buffer_p: complex          # 30 GHz phasors at the two buffer outputs
    buffer_n: complex
    pins: dict                 # pin name -> (DC, [phasor of harmonics 1 to 5])

    @property
    def lo_i(self):
        return self.pins["ip"][1][0] - self.pins["in"][1][0]

    @property
    def lo_q(self):
        return self.pins["qp"][1][0] - self.pins["qn"][1][0]


@dataclass
class Cores:
    """The cores behind the LNA with the pins of one LO drive run replayed."""
    code: int
    lo_i: complex              # 30 GHz phasors of the differential LO at each core
    lo_q: complex
    gain_i_db: float           # conversion gain, available RF voltage to IF at 500 MHz
    gain_q_db: float
    if_quadrature_deg: float

    @property
    def offset_deg(self):
        """IF quadrature less the LO quadrature at the pins: what the cores add."""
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


@dataclass
class Blocks:
    hybrid: dict               # (side, code) -> (loi, loq) over the hybrid's input
    drives: dict               # code -> LoDrive
    cores: dict                # code -> Cores
    levels: list = None
    front_end: FrontEnd = None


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


def _phasor(time, values, freq, stop=BLOCK_STOP, start=RECORD_START):
    amplitude, angle = phase.tone(time, values, freq, start, stop)
    return cmath.rect(amplitude, math.radians(angle))


def read_lo_drive(path, code):
    time, (buffer_p, buffer_n, *pins) = phase.read_columns(path, 6)
    inside = (time >= RECORD_START) & (time <= DRIVE_STOP)
    levels = {}
    for name, values in zip(PINS, pins):
        harmonics = [_phasor(time, values, harmonic * LO_FREQ, DRIVE_STOP)
                     for harmonic in range(1, HARMONICS + 1)]
        levels[name] = (float(values[inside].mean()), harmonics)
    drive = LoDrive(code=code, buffer_p=_phasor(time, buffer_p, LO_FREQ, DRIVE_STOP),
                    buffer_n=_phasor(time, buffer_n, LO_FREQ, DRIVE_STOP), pins=levels)
    if min(abs(drive.buffer_p), abs(drive.buffer_n), *(abs(levels[name][1][0]) for name in PINS)) <= 0:
        raise ModelError(f"{path}: an LO tone is missing")
    return drive


def pins_include(drive):
    """The .param lines that replay a drive run's pins in the cores run."""
    lines = []
    for name in PINS:
        level, harmonics = drive.pins[name]
        lines.append(f".param {name}_dc={level:.6f}")
        for order, tone in enumerate(harmonics, start=1):
            lines.append(f".param {name}_{order}={abs(tone):.6e} "
                         f"{name}_{order}_ph={math.degrees(cmath.phase(tone)):.4f}")
    return "\n".join(lines) + "\n"


def read_cores(path, code):
    time, (lo_i, lo_q, if_i, if_q, rf) = phase.read_columns(path, 5)
    lag, amplitude_i, amplitude_q = phase.quadrature(
        time, if_i, if_q, BLOCK_IF_FREQ, RECORD_START, BLOCK_STOP)
    emf, _ = phase.tone(time, rf, BLOCK_RF_FREQ, RECORD_START, BLOCK_STOP)
    lo_i, lo_q = _phasor(time, lo_i, LO_FREQ), _phasor(time, lo_q, LO_FREQ)
    if min(abs(lo_i), abs(lo_q), emf) <= 0:
        raise ModelError(f"{path}: a tone is missing")
    # gains from the available voltage, half the source EMF
    return Cores(code=code, lo_i=lo_i, lo_q=lo_q,
                 gain_i_db=20 * math.log10(2 * amplitude_i / emf),
                 gain_q_db=20 * math.log10(2 * amplitude_q / emf),
                 if_quadrature_deg=lag)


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

def interpolate(points, position):
    """Piecewise-linear value at position through (position, value) points, lines extended past the ends."""
    points = sorted(points)
    if len(points) < 2:
        raise ModelError("a term that moves with the code needs runs at two codes at least")
    for (left, value_left), (right, value_right) in zip(points, points[1:]):
        if position <= right:
            break
    return value_left + (value_right - value_left) * (position - left) / (right - left)


def buffer_outputs(drives, code_a, code_b):
    """Buffer output phasors: LO+ follows hybrid A's code, LO- hybrid B's."""
    buffer_p = interpolate([(code, drive.buffer_p) for code, drive in drives.items()], code_a)
    buffer_n = interpolate([(code, drive.buffer_n) for code, drive in drives.items()], code_b)
    return buffer_p, buffer_n


def small_signal_lo(blocks, code_a, code_b):
    """LO phasors at the I and Q cores: each buffer output times its hybrid's AC transfer.

    Hybrid A on the buffer's LO+ drives the + pins, hybrid B on LO- the - pins.
    """
    buffer_p, buffer_n = buffer_outputs(blocks.drives, code_a, code_b)
    a_i, a_q = blocks.hybrid[("a", code_a)]
    b_i, b_q = blocks.hybrid[("b", code_b)]
    return buffer_p * a_i - buffer_n * b_i, buffer_p * a_q - buffer_n * b_q


def lo_at_cores(blocks, code_a, code_b):
    """LO phasors at the cores under full drive.

    The AC transfers load the ports with the quads at balance, which reads
    the LO quadrature up to 0.8 deg high at tt. Each core's phasor is scaled
    by the ratio of the drive runs' pin fundamental to the AC phasor, taken
    along the half steps between the drive codes.
    """
    ratios_i, ratios_q = [], []
    for code, drive in blocks.drives.items():
        small_i, small_q = small_signal_lo(blocks, code, code)
        ratios_i.append((2 * code, drive.lo_i / small_i))
        ratios_q.append((2 * code, drive.lo_q / small_q))
    small_i, small_q = small_signal_lo(blocks, code_a, code_b)
    return (small_i * interpolate(ratios_i, code_a + code_b),
            small_q * interpolate(ratios_q, code_a + code_b))


def core_offset(blocks, code_a, code_b):
    """The cores' offset along the half steps, A + B, between the codes that ran."""
    return interpolate([(2 * code, cores.offset_deg) for code, cores in blocks.cores.items()],
                       code_a + code_b)


def quadrature(blocks, code_a, code_b):
    """IF lag of Q behind I: the LO quadrature at the cores plus the cores' own offset."""
    lo_i, lo_q = lo_at_cores(blocks, code_a, code_b)
    return phase.wrap(math.degrees(cmath.phase(lo_q / lo_i)) + core_offset(blocks, code_a, code_b))


def lo_slopes(levels):
    """IF gain change per dB of LO for each core, between the two mixer levels."""
    low, high = sorted(levels, key=lambda level: level.lo_v)
    span = 20 * math.log10(high.lo_v / low.lo_v)
    if span < 0.5:
        raise ModelError(f"mixer levels {low.lo_v:.3f} and {high.lo_v:.3f} V are too close for a slope")
    return ((high.gain_i_db - low.gain_i_db) / span, (high.gain_q_db - low.gain_q_db) / span)


def gains(blocks, code_a, code_b):
    """Conversion gains at 100 MHz, from the available RF voltage to each IF output.

    The cores run gives each output's gain at code 4. The LO level at the
    chosen codes moves it along the mixer's slope, and the IF load's response
    moves it from the run's 500 MHz to 100 MHz.
    """
    slope_i, slope_q = lo_slopes(blocks.levels)
    reset_i, reset_q = lo_at_cores(blocks, RESET_CODE, RESET_CODE)
    lo_i, lo_q = lo_at_cores(blocks, code_a, code_b)
    reset = blocks.cores[RESET_CODE]
    front_end = blocks.front_end
    if_response = 20 * math.log10(front_end.if_load_100_ohm / front_end.if_load_500_ohm)
    gain_i = reset.gain_i_db + if_response + slope_i * 20 * math.log10(abs(lo_i) / abs(reset_i))
    gain_q = reset.gain_q_db + if_response + slope_q * 20 * math.log10(abs(lo_q) / abs(reset_q))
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


def choose(blocks):
    """The pair of least quadrature error, the lower half step on a tie."""
    return min(pairs(), key=lambda pair: abs(quadrature(blocks, *pair) - 90.0))


def pair_figures(blocks, code_a, code_b):
    """Errors, gains and image rejection at one pair."""
    lag = quadrature(blocks, code_a, code_b)
    gain_i, gain_q = gains(blocks, code_a, code_b)
    lo_i, lo_q = lo_at_cores(blocks, code_a, code_b)
    error = abs(lag - 90.0)
    imbalance = abs(gain_i - gain_q)
    return {
        "quadrature_deg": lag,
        "phase_error_deg": error,
        "imbalance_db": imbalance,
        "image_rejection_db": image_rejection_db(error, imbalance),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "lo_i_v": abs(lo_i),
        "lo_q_v": abs(lo_q),
    }


# BLOCK RUNS

def _run(folder, deck, header, netlist, edits=()):
    return bench.run(folder, deck, bench.compose(deck, header, netlist, edits))


def _drive_and_cores(folder, header, netlist, code):
    """One LO drive run, then the cores with its pins replayed."""
    codes = (r"^\.param code_a=\S+ code_b=\S+", f".param code_a={code} code_b={code}", "code parameter")
    lo_folder = folder / f"lo_{code}"
    _run(lo_folder, "model_lo.sp", header, netlist, (codes,))
    drive = read_lo_drive(lo_folder / "model_lo.txt", code)

    cores_folder = folder / f"cores_{code}"
    cores_folder.mkdir(parents=True, exist_ok=True)
    (cores_folder / "pins.inc").write_text(pins_include(drive))
    _run(cores_folder, "model_cores.sp", header, netlist)
    return drive, read_cores(cores_folder / "model_cores.txt", code)


def _mixer_level(folder, header, netlist, level):
    edit = (r"^\.param lo=\S+", f".param lo={level}", "LO level")
    run_folder = folder / f"mixer_{level}"
    _run(run_folder, "model_mixer.sp", header, netlist, (edit,))
    return read_mixer_level(run_folder / "model_mixer.txt")


def _front_end(folder, header, netlist):
    return read_front_end(_run(folder / "front_end", "model_rf.sp", header, netlist))


def _hybrid(folder, header, netlist):
    return read_hybrid(_run(folder / "hybrid", "model_hybrid.sp", header, netlist))


def submit_blocks(pool, folder, header, netlist, corner=True):
    """Queue the model's block runs under one header; returns a function that collects them.

    The nominal set is the hybrids, and the LO drive and cores at each drive
    code. The corner set adds the two mixer levels and the front end.
    """
    hybrid = pool.submit(_hybrid, folder, header, netlist)
    chains = {code: pool.submit(_drive_and_cores, folder, header, netlist, code) for code in DRIVE_CODES}
    if corner:
        levels = [pool.submit(_mixer_level, folder, header, netlist, level) for level in MIXER_LEVELS]
        front_end = pool.submit(_front_end, folder, header, netlist)

    def collect():
        runs = {code: chain.result() for code, chain in chains.items()}
        blocks = Blocks(hybrid=hybrid.result(),
                        drives={code: run[0] for code, run in runs.items()},
                        cores={code: run[1] for code, run in runs.items()})
        if corner:
            blocks.levels = [level.result() for level in levels]
            blocks.front_end = front_end.result()
        return blocks

    return collect


def figures(nominal, corner):
    """The model's figures at a corner, with the pair chosen from the nominal blocks."""
    code_a, code_b = choose(nominal)
    result = {"code_a": code_a, "code_b": code_b, **pair_figures(corner, code_a, code_b)}
    result["lna_gain_db"] = corner.front_end.lna_gain_db
    result["lna_nf_db"] = corner.front_end.lna_nf_db
    result["nf_db"] = noise_figure_db(corner.front_end, min(result["gain_i_db"], result["gain_q_db"]))
    result["core_offset_deg"] = core_offset(corner, code_a, code_b)
    for code, cores in sorted(corner.cores.items()):
        result[f"core_offset_deg_c{code}"] = cores.offset_deg
    for code, drive in sorted(corner.drives.items()):
        small_i, small_q = small_signal_lo(corner, code, code)
        result[f"ac_lo_error_deg_c{code}"] = phase.wrap(
            math.degrees(cmath.phase(small_q / small_i) - cmath.phase(drive.lo_q / drive.lo_i)))
    for code in CODES:
        result[f"quad_deg_c{code}"] = quadrature(corner, code, code)
    return result


def main():
    try:
        folder, header, nominal_header, netlist = bench.command_paths()
    except (bench.BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    pool = ThreadPoolExecutor(max_workers=BLOCK_WORKERS)
    try:
        nominal = submit_blocks(pool, folder / "nominal", nominal_header, netlist, corner=False)
        corner = submit_blocks(pool, folder / "corner", header, netlist)
        result = figures(nominal(), corner())
    except (bench.BenchError, ModelError, phase.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)

    bench.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
