import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nereid import channel, phase

ROOT = Path(__file__).resolve().parent.parent
CODES = 8
LAST_STEP = 2 * (CODES - 1)     # half steps from A = B = 0 to A = B = 7
NOMINAL_VDD = 2.5
NOMINAL_VDDD = 1.2
NOMINAL_TEMP = 27

# The search only ranks codes, so its runs are short and coarse: RF at 30.5 GHz
# gives a 500 MHz IF, whose two cycles after 1 ns of settling end at 5 ns, and
# the largest step is 1 ps. The LO quadrature does not depend on the IF, and the
# held run keeps the bench's own tone, record and step.
SEARCH_RF_FREQ = "30.5e9"
SEARCH_IF_FREQ = 500e6
SEARCH_STOP = 5e-9
SEARCH_TRAN = "tran 0.5p $record_stop 0 1p"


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

def nominal_header(text):
    """The corner's header moved to 2.5 V and 27 C without mismatch."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\s*$", "", line)
        elif line.lower().startswith(".temp"):
            line = f".temp {NOMINAL_TEMP}"
        elif re.match(r"\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={NOMINAL_VDD}"
        elif re.match(r"\.param\s+vddd\s*=", line, re.I):
            line = f".param vddd={NOMINAL_VDDD}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def channel_deck(header, netlist, code_a, code_b, search=False):
    """The channel bench with its includes made absolute and the codes set."""
    body = (ROOT / "benches" / "channel.sp").read_text()
    body = body.replace("$ROOT", str(ROOT))
    body, count = re.subn(r"^\.param code_a=\S+ code_b=\S+",
                          f".param code_a={code_a} code_b={code_b}", body, flags=re.M)
    if count != 1:
        raise TrimError("channel bench has no code parameter line")
    if search:
        edits = (
            (r"^\.param rf_freq=\S+", f".param rf_freq={SEARCH_RF_FREQ}", "RF frequency"),
            (r"^set record_stop = \S+", f"set record_stop = {SEARCH_STOP:g}", "record end"),
            (r"^tran \S+ \$record_stop 0 \S+$", SEARCH_TRAN, "transient"),
        )
        for pattern, line, what in edits:
            body, count = re.subn(pattern, line, body, flags=re.M)
            if count != 1:
                raise TrimError(f"channel bench has no single {what} line")
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def spiceinit():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def run_channel(folder, header, netlist, code_a, code_b, search=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "channel.sp").write_text(channel_deck(header, netlist, code_a, code_b, search))
    result = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", log, re.I | re.M):
        raise TrimError(f"channel run in {folder} failed, see run.log")
    power = re.search(r"^power_mw = (\S+)", log, re.M)
    if power is None:
        raise TrimError(f"channel run in {folder} printed no power")
    if search:
        figures = channel.measure(folder / "channel_if.txt", SEARCH_IF_FREQ, SEARCH_STOP)
    else:
        figures = channel.measure(folder / "channel_if.txt")
    figures["power_mw"] = float(power.group(1))
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    nominal = folder / "nominal_header.spice"
    nominal.write_text(nominal_header(header.read_text()))

    def run_search(code_a, code_b):
        figures = run_channel(folder / f"search_{code_a}{code_b}", nominal, netlist,
                              code_a, code_b, search=True)
        print(f"search A={code_a} B={code_b}: quadrature {figures['quadrature_deg']:.3f} deg",
              file=sys.stderr)
        return figures["quadrature_deg"] - 90.0

    # The two end codes do not depend on each other, so they run side by side.
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            ends = {pair(step): pool.submit(run_search, *pair(step)) for step in (0, LAST_STEP)}

            def measure(code_a, code_b):
                if (code_a, code_b) in ends:
                    return ends[(code_a, code_b)].result()
                return run_search(code_a, code_b)

            (code_a, code_b), _, _ = search(measure)
        held = run_channel(folder / "held", header, netlist, code_a, code_b)
    except (TrimError, phase.RecordError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code_a = {code_a}")
    print(f"code_b = {code_b}")
    print(f"phase_error_deg = {held['phase_error_deg']:.4f}")
    print(f"imbalance_db = {held['imbalance_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
