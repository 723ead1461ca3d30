import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from nereid import bench, channel, logic, model, phase

CODES = 8
LAST_STEP = 2 * (CODES - 1)     # half steps from A = B = 0 to A = B = 7

# The search only ranks codes, so its runs are short and coarse: RF at 30.5 GHz
# gives a 500 MHz IF, whose two cycles after 1 ns of settling end at 5 ns, and
# the largest step is 1 ps. The LO quadrature does not depend on the IF, and the
# held run keeps the bench's own tone, record and step.
SEARCH_RF_FREQ = "30.5e9"
SEARCH_IF_FREQ = 500e6
SEARCH_STOP = 5e-9
SEARCH_TRAN = "tran 0.5p $record_stop 0 1p"
MODEL_WORKERS = 2


class TrimError(RuntimeError):
    """A search that cannot decide, or a channel run that failed."""


def pair(step):
    """Codes (A, B) for a position counted in half steps; A takes the odd half."""
    if not 0 <= step <= LAST_STEP:
        raise TrimError(f"half step {step} outside 0..{LAST_STEP}")
    return (step + 1) // 2, step // 2


def _crossing(points):
    """Zero of the piecewise-linear curve through (step, error) points, or None."""
    points = sorted(points)
    for (left, error_left), (right, error_right) in zip(points, points[1:]):
        if error_left == 0:
            return float(left)
        if error_left * error_right < 0:
            return left + (right - left) * error_left / (error_left - error_right)
    if points[-1][1] == 0:
        return float(points[-1][0])
    return None


def search(measure):
    """Choose the code pair from at most three measured pairs.

    measure(a, b) returns the signed quadrature error in degrees. Codes 0 and 7
    set the slope, the interpolated half step is measured, and the crossing of
    the three points picks the pair, so a bowed code curve does not keep a
    half step on the wrong side.
    """
    runs = {}

    def run(step):
        if step not in runs:
            runs[step] = measure(*pair(step))
        return runs[step]

    low = run(0)
    high = run(LAST_STEP)
    if high == low:
        raise TrimError("codes 0 and 7 give the same quadrature, the bank has no authority")

    guess = min(max(round(-low * LAST_STEP / (high - low)), 0), LAST_STEP)
    run(guess)

    crossing = _crossing(list(runs.items()))
    if crossing is None:
        chosen = min(runs, key=lambda step: (abs(runs[step]), step))
    else:
        chosen = min(max(int(math.floor(crossing + 0.5)), 0), LAST_STEP)
    predicted = runs.get(chosen)
    if predicted is None:
        points = sorted(runs.items())
        for (left, error_left), (right, error_right) in zip(points, points[1:]):
            if left <= chosen <= right:
                predicted = error_left + (error_right - error_left) * (chosen - left) / (right - left)
                break
    return pair(chosen), predicted, {pair(step): error for step, error in runs.items()}


# CHANNEL RUNS

def channel_deck(header, netlist, code_a, code_b, search=False):
    """The channel bench with its includes made absolute and the codes set."""
    edits = [(r"^\.param code_a=\S+ code_b=\S+", f".param code_a={code_a} code_b={code_b}", "code parameter")]
    if search:
        edits += [
            (r"^\.param rf_freq=\S+", f".param rf_freq={SEARCH_RF_FREQ}", "RF frequency"),
            (r"^set record_stop = \S+", f"set record_stop = {SEARCH_STOP:g}", "record end"),
            (r"^tran \S+ \$record_stop 0 \S+$", SEARCH_TRAN, "transient"),
        ]
    try:
        return bench.compose("channel.sp", header, netlist, edits)
    except bench.BenchError as error:
        raise TrimError(str(error)) from error


def run_channel(folder, header, netlist, code_a, code_b, search=False):
    try:
        log = bench.run(folder, "channel.sp", channel_deck(header, netlist, code_a, code_b, search))
    except bench.BenchError as error:
        raise TrimError(str(error)) from error
    power = re.search(r"^power_mw = (\S+)", log, re.M)
    if power is None:
        raise TrimError(f"channel run in {folder} printed no power")
    if search:
        figures = channel.measure(folder / "channel_if.txt", SEARCH_IF_FREQ, SEARCH_STOP)
    else:
        figures = channel.measure(folder / "channel_if.txt")
    figures["power_mw"] = float(power.group(1))
    return figures


def model_checks(nominal, held, search_runs, code_a, code_b, held_quadrature):
    """The model against the transistors: at the search's own runs and at the held pair.

    The search runs and the nominal blocks share 2.5 V and 27 C; the held run
    and the held blocks the corner's own supply and temperature.
    """
    result = {}
    worst = 0.0
    labels = {(0, 0): "low", pair(LAST_STEP): "high"}
    for codes, error in sorted(search_runs.items()):
        predicted = model.quadrature(nominal, *codes)
        worst = max(worst, abs(predicted - (90.0 + error)))
        label = labels.get(codes, "mid")
        if label == "mid":
            result["search_mid_step"] = sum(codes)
        result[f"search_{label}_deg"] = 90.0 + error
        result[f"model_{label}_deg"] = predicted
    result["model_search_error_deg"] = worst
    result["model_code_a"], result["model_code_b"] = model.choose(nominal)
    at_pair = model.pair_figures(held, code_a, code_b)
    result["model_quadrature_deg"] = at_pair["quadrature_deg"]
    result["model_error_deg"] = abs(at_pair["quadrature_deg"] - held_quadrature)
    result["model_image_rejection_db"] = at_pair["image_rejection_db"]
    return result


def main():
    try:
        folder, header, nominal, netlist = bench.command_paths()
    except (bench.BenchError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    def run_search(code_a, code_b):
        figures = run_channel(folder / f"search_{code_a}{code_b}", nominal, netlist,
                              code_a, code_b, search=True)
        print(f"search A={code_a} B={code_b}: quadrature {figures['quadrature_deg']:.3f} deg",
              file=sys.stderr)
        return figures["quadrature_deg"] - 90.0

    # The model's blocks run beside the search, under the search's header and
    # the held run's. Each deck draws the kit's mismatch in its own instance
    # order, so in a mismatch sample the blocks would not hold the channel's
    # sample, and the model is left out there.
    mismatch = bench.is_mismatch_sample(header.read_text())
    channel_pool = ThreadPoolExecutor(max_workers=2)
    model_pool = ThreadPoolExecutor(max_workers=MODEL_WORKERS)
    try:
        ends = {pair(step): channel_pool.submit(run_search, *pair(step)) for step in (0, LAST_STEP)}
        if not mismatch:
            nominal_blocks = model.submit_blocks(model_pool, folder / "model_nominal", nominal, netlist,
                                                 corner=False)
            held_blocks = model.submit_blocks(model_pool, folder / "model", header, netlist)

        def measure(code_a, code_b):
            if (code_a, code_b) in ends:
                return ends[(code_a, code_b)].result()
            return run_search(code_a, code_b)

        chosen, _, search_runs = search(measure)

        # The register shifts the pair in, and its pins set the held run's
        # codes, so the code that it loads is the code that the hybrids see.
        code_a, code_b = logic.shift(*chosen, folder / "trim_reg")
        held = run_channel(folder / "held", header, netlist, code_a, code_b)
        if mismatch:
            checks = {}
            print("trim: the model is left out of a mismatch sample", file=sys.stderr)
        else:
            checks = model_checks(nominal_blocks(), held_blocks(), search_runs, code_a, code_b,
                                  held["quadrature_deg"])
    except (TrimError, phase.RecordError, logic.LogicError, bench.BenchError,
            model.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        channel_pool.shutdown(cancel_futures=True)
        model_pool.shutdown(cancel_futures=True)

    bench.print_figures({"code_a": code_a, "code_b": code_b,
                         **{name: held[name] for name in ("quadrature_deg", "phase_error_deg", "imbalance_db")},
                         **checks})
    return 0


if __name__ == "__main__":
    sys.exit(main())
