import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_VDD = 2.5
NOMINAL_VDDD = 1.2
NOMINAL_TEMP = 27


class BenchError(RuntimeError):
    """A deck that cannot be written as asked, or an ngspice run that failed."""


def compose(name, header, netlist, edits=()):
    """A deck of benches/ with its includes made absolute and lines replaced.

    Each edit is (pattern, line, what), and its pattern must match exactly one
    line of the deck, so a bench that changes under the script fails loudly.
    """
    body = (ROOT / "benches" / name).read_text()
    body = body.replace("$ROOT", str(ROOT))
    for pattern, line, what in edits:
        body, count = re.subn(pattern, line, body, flags=re.M)
        if count != 1:
            raise BenchError(f"{name} has no single {what} line")
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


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


def is_mismatch_sample(text):
    """Whether a header loads the kit's mismatch libraries."""
    return any(re.match(r"\.lib\s.*_mismatch\s*$", line, re.I) for line in text.splitlines())


def command_paths():
    """Run folder, corner header and netlist of a command bench, and its nominal header.

    The nominal header is the corner's moved to 2.5 V and 27 C without
    mismatch, written into the run folder.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    nominal = folder / "nominal_header.spice"
    nominal.write_text(nominal_header(header.read_text()))
    return folder, header, nominal, netlist


def print_figures(result):
    """A command bench's figures, one per line, whole numbers as they are."""
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def spiceinit():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def run(folder, deck_name, text):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / deck_name).write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", log, re.I | re.M):
        raise BenchError(f"{deck_name} in {folder} failed, see run.log")
    return log
