import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_reg.sv"
TB = ROOT / "tb"

# top module, source and the figure that it prints
BENCHES = (
    ("trim_reg_tb", "trim_reg_tb.sv", "failures"),
    ("trim_reg_reset_tb", "trim_reg_reset_tb.sv", "unknown_after_reset"),
)


class LogicError(RuntimeError):
    """A missing simulator, a failed compilation or run, or output that cannot be read."""


def count(text, name):
    """The single 'name = N' line of a simulation's output, N a whole number."""
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(name)}\s*=", line)]
    if not lines:
        raise LogicError(f"no '{name} =' line in the simulation output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name} =' lines in the simulation output")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)\s*", lines[0])
    if match is None:
        raise LogicError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def code(text, port):
    """A 3-bit code printed in binary as 'port = bbb'; any x or z bit is an error."""
    match = re.search(rf"^{port} = (\S+)\s*$", text, re.M)
    if match is None:
        raise LogicError(f"no '{port} =' line in the driver output")
    bits = match.group(1)
    if re.fullmatch(r"[01xXzZ]{3}", bits) is None:
        raise LogicError(f"garbled {port}: {bits!r}")
    if re.search(r"[xXzZ]", bits):
        raise LogicError(f"{port} reads {bits}, with unknown bits")
    return int(bits, 2)


# ICARUS

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def compile_bench(top, sources, output):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    output.with_suffix(".compile.log").write_text(log)
    if result.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed on {top}:\n{log}")


def simulate(image, arguments=()):
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    image.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {image.name} (exit {result.returncode}):\n{log}")
    return log


def run_benches(folder, rtl=RTL):
    figures = {}
    for top, source, name in BENCHES:
        image = folder / f"{top}.vvp"
        compile_bench(top, [rtl, TB / source], image)
        figures[name] = count(simulate(image), name)
    return figures


def shift(code_a, code_b, folder, rtl=RTL):
    """Shift a code pair into the RTL after a reset and load it; return the codes on its pins."""
    for value in (code_a, code_b):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 7:
            raise LogicError(f"code {value!r} outside 0..7")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_reg_shift.vvp"
    compile_bench("trim_reg_shift", [rtl, TB / "trim_reg_shift.sv"], image)
    log = simulate(image, [f"+code_a={code_a}", f"+code_b={code_b}"])
    return code(log, "trim_a"), code(log, "trim_b")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = run_benches(Path(folder))
    except LogicError as error:
        print(f"trim_logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
