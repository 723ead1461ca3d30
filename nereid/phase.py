import math
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """The record cannot be measured: too short, not whole cycles, or garbled."""


def check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1 or time.size != values.size:
        raise RecordError("time and value columns differ in shape")
    if time.size < 16:
        raise RecordError(f"record has only {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RecordError("record holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not increase monotonically")
    return time, values


def whole_cycles(time, freq, start, stop):
    """Whole cycles of freq in the window [start, stop], which the record must cover."""
    if not (freq > 0 and stop > start):
        raise RecordError("frequency and window must be positive")

    cycles = (stop - start) * freq
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6 * max(whole, 1):
        raise RecordError(f"window holds {cycles:.6g} cycles, not a whole number")
    if whole < 2:
        raise RecordError(f"window holds {whole} cycle(s), at least 2 are needed")
    # A simulator's first saved point can land a fraction of a step past the
    # window's start, so allow 2 % of a cycle at either end.
    slack = 0.02 / freq
    if time[0] > start + slack or time[-1] < stop - slack:
        raise RecordError(
            f"record {time[0]:.4g}..{time[-1]:.4g} s does not cover the window "
            f"{start:.4g}..{stop:.4g} s")
    return whole


def tone(time, values, freq, start, stop, points_per_cycle=None):
    """Amplitude and phase (deg) of the tone at freq over [start, stop].

    The phase is that of A*cos(2*pi*freq*(t - start) + phase). The window must
    hold a whole number of cycles, at least two, and lie inside the record.
    """
    time, values = check_record(time, values)
    whole = whole_cycles(time, freq, start, stop)
    span = stop - start

    # Resample finely: the IF sits under LO harmonics that would alias on a coarse grid.
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if points_per_cycle is None:
        count = max(inside, 64 * whole)
    else:
        count = points_per_cycle * whole
    count = int(2 ** math.ceil(math.log2(count)))
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, values)

    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)
    basis = np.exp(-2j * math.pi * whole * np.arange(count) / count)
    spectrum = np.sum(samples * window * basis)
    amplitude = 2 * abs(spectrum) / np.sum(window)
    phase = math.degrees(math.atan2(spectrum.imag, spectrum.real))
    return amplitude, phase


def wrap(angle):
    """Angle in degrees wrapped into (-180, 180]."""
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0:
        wrapped += 360.0
    return wrapped - 180.0


def quadrature(time, in_phase, quadrature_phase, freq, start, stop):
    """Lag of the Q tone behind the I tone (deg) and both amplitudes."""
    amplitude_i, phase_i = tone(time, in_phase, freq, start, stop)
    amplitude_q, phase_q = tone(time, quadrature_phase, freq, start, stop)
    if amplitude_i <= 0 or amplitude_q <= 0:
        raise RecordError("an IF output carries no tone")
    return wrap(phase_i - phase_q), amplitude_i, amplitude_q


def read_columns(path, columns):
    """Rows of an ngspice wrdata file: time, then the named value columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if table.shape[0] == 0 or table.shape[1] != 2 * columns:
        raise RecordError(
            f"{path} has {table.shape[1]} columns, {2 * columns} expected")
    time = table[:, 0]
    for index in range(1, columns):
        if not np.allclose(table[:, 2 * index], time, rtol=0, atol=1e-18):
            raise RecordError(f"{path}: column {2 * index} is not the time axis")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def post(label, compute):
    """Run a bench's post step on the run folder and print its figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = compute(folder)
    except RecordError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0
