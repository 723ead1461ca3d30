import sys

import numpy as np

from nereid import phase

STEP_START = 2e-9
RECORD_STOP = 100e-9
LOOP_NODES = ("iref", "vtail", "vtail_lo")
# vquad sits outside the loop and settles through a passive RC, so it is
# reported apart and its slow tail cannot hide a loop node that rings.
STEP_NODES = LOOP_NODES + ("vquad",)
RECORD_NODES = ("vbase", "vcas", "vbase_lo", "vcas_lo")

BAND = 0.02                 # settling band, share of the change
LEAST_CHANGE = 1e-3         # V, a loop node that moves less is taken as dead
# The last tenth of the record after the step must stay within a quarter of
# the band, so a node still creeping there cannot pass for settled.
TAIL_SHARE = 0.1
TAIL_DRIFT = 0.005


def settling(time, values, start=STEP_START, stop=RECORD_STOP):
    """Level before the step, final level, overshoot (%) and settling time (s) of one node."""
    time, values = phase.check_record(time, values)
    if time[0] > start / 2:
        raise phase.RecordError(f"record starts at {time[0] * 1e9:.3g} ns, after the level before the step")
    if time[-1] < stop * (1 - 1e-9):
        raise phase.RecordError(f"record ends at {time[-1] * 1e9:.4g} ns, short of {stop * 1e9:.4g} ns")

    before = np.interp(start, time, values)
    final = values[-1]
    change = final - before
    size = abs(change)
    if size < LEAST_CHANGE:
        raise phase.RecordError(f"node moves by {change * 1e3:.3g} mV, less than {LEAST_CHANGE * 1e3:.3g} mV")

    # LEVELS AT BOTH ENDS
    quiet = (time >= start / 2) & (time <= start)
    tail = time >= stop - TAIL_SHARE * (stop - start)
    if np.count_nonzero(quiet) < 2 or np.count_nonzero(tail) < 2:
        raise phase.RecordError("record has too few samples before the step or in its tail")
    if np.ptp(values[quiet]) > TAIL_DRIFT * size:
        raise phase.RecordError("level before the step is still moving")
    drift = np.ptp(values[tail]) / size
    if drift > TAIL_DRIFT:
        raise phase.RecordError(f"record has not settled, its tail moves by {100 * drift:.2g} % of the change")

    # OVERSHOOT
    after = time >= start
    excess = np.max((values[after] - final) * np.sign(change))
    # 0.0 goes first so a node with no overshoot prints 0, not -0, which signoff judges as negative.
    overshoot = 100 * max(0.0, excess) / size

    # SETTLING
    error = np.abs(values - final) / size
    outside = np.flatnonzero(after & (error > BAND))
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        share = (error[last] - BAND) / (error[last] - error[last + 1])
        settle = time[last] + share * (time[last + 1] - time[last]) - start

    return {"before": before, "final": final, "overshoot_pct": overshoot, "settle_s": settle}


def figures(time, nodes):
    result = {}
    for name in STEP_NODES:
        try:
            node = settling(time, nodes[name])
        except phase.RecordError as error:
            raise phase.RecordError(f"{name}: {error}") from error
        result[f"{name}_change_mv"] = 1e3 * (node["final"] - node["before"])
        result[f"{name}_overshoot_pct"] = node["overshoot_pct"]
        result[f"{name}_settle_ns"] = 1e9 * node["settle_s"]
    result["overshoot_pct"] = max(result[f"{name}_overshoot_pct"] for name in STEP_NODES)
    result["loop_settle_ns"] = max(result[f"{name}_settle_ns"] for name in LOOP_NODES)
    return result


def measure(path):
    names = STEP_NODES + RECORD_NODES
    time, columns = phase.read_columns(path, len(names))
    return figures(time, dict(zip(names, columns)))


def main():
    return phase.post("bias_step post", lambda folder: measure(folder / "bias_step.txt"))


if __name__ == "__main__":
    sys.exit(main())
