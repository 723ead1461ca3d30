import math
import re
import sys
from pathlib import Path

W30 = 2 * math.pi * 30e9

# Node capacitance at 30 GHz that the original 0.39 nH tank resonated, less
# the 20 fF third-harmonic trap that it carried.
NODE_F = 1 / (W30 ** 2 * 0.39e-9) - 20e-15 / (1 - (1 / 3) ** 2)


def loads(traps, shunt):
    """Tank coils and traps of one variant: traps maps each harmonic to its MIM in fF."""
    total = NODE_F
    lines = []
    for harmonic, farads in sorted(traps.items()):
        coil = 1 / ((2 * math.pi * 30e9 * harmonic) ** 2 * farads * 1e-15)
        total += farads * 1e-15 / (1 - 1 / harmonic ** 2)
        side = math.sqrt(farads / 1.5)
        for pin, node in (("P", "outp"), ("N", "outn")):
            name = f"h{harmonic}{pin.lower()}"
            lines += [f"LH{harmonic}{pin} {node} {name} {coil * 1e12:.2f}p",
                      f"RH{harmonic}{pin} {name} {name}c {{2*3.14159*30e9*{coil * 1e12:.2f}p/12}}",
                      f"XCH{harmonic}{pin} {name}c gnd cap_cmim w={side:.3f}u l={side:.3f}u"]
    tank = 1 / (W30 ** 2 * total) * 1e12
    head = ["* TUNED LOADS"]
    for pin, node, mid in (("P", "outp", "lpmid"), ("N", "outn", "lnmid")):
        head += [f"LL{pin} vcc {mid} {tank:.2f}p", f"RL{pin} {mid} {node} {{2*3.14159*30e9*{tank:.2f}p/12}}"]
        if shunt:
            head += [f"XRL{pin} vcc {node} gnd rppd w=4u l=5u b=0"]
    return "\n".join(head + ["", "* HARMONIC TRAPS"] + lines) + "\n\n"


def main(path, spec):
    """Rewrite the loads of spice/lo_buffer.sp at path, spec like '2:40,3:20 shunt'."""
    words = spec.split()
    traps = {int(h): float(c) for h, c in (item.split(":") for item in words[0].split(","))}
    text = Path(path).read_text()
    text, count = re.subn(r"\* TUNED LOADS\n.*?(?=\* TAIL\n)", lambda _: loads(traps, "shunt" in words[1:]),
                          text, flags=re.S)
    if count != 1:
        raise SystemExit(f"{path}: no single load section")
    Path(path).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
