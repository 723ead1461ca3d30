"""A copy of the project with the hybrids' fixed Cs set cell by cell, and hybrid_ac in it.

Usage: python3 records/recentre/variant.py NAME CS1 CS2 CS3 CS4 [CORNER...]
The copy is build/records/recentre/NAME; each CSn is the total fixed Cs of
cell n in fF, drawn as two equal square MIMs with their bottom plates. A cell
whose total is the one drawn in spice/ is left as it is.
"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
AREA_FF_UM2 = 1.5           # cap_cmim, typical
EDGE_FF_UM = 0.04           # per um of perimeter
PLATE_FF_UM2 = 1.12 / 5.83 ** 2
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CROSSINGS = ("ss_cold_high", "ff_hot_low", "hbt_wcs_passive_bcs", "hbt_bcs_passive_wcs")


def side_um(capacitance_ff):
    """Side of a square MIM of this capacitance."""
    edge = 4 * EDGE_FF_UM
    return (-edge + math.sqrt(edge ** 2 + 4 * AREA_FF_UM2 * capacitance_ff)) / (2 * AREA_FF_UM2)


def make(name, totals):
    copy = ROOT / "build" / "records" / "recentre" / name
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    for folder in ("spice", "benches", "signoff", "nereid", "crossings"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "build" / "gds").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "gds" / "iq_mixer_core.gds", copy / "build" / "gds")
    deck = copy / "spice" / "trd_hybrid.sp"
    text = deck.read_text()
    for cell, total in totals.items():
        drawn = re.search(rf"^XCSA{cell} .*half of ([0-9.]+) fF fixed Cs", text, re.M)
        if drawn and float(drawn.group(1)) == total:
            continue
        side = side_um(total / 2)
        for pattern, line in ((rf"^(XCS[AB]{cell} \S+ \S+ cap_cmim) w=\S+ l=\S+", rf"\g<1> w={side:.3f}u l={side:.3f}u"),
                              (rf"^(XCS[AB]P{cell} \S+ gnd cparasitic) c=\S+", rf"\g<1> c={PLATE_FF_UM2 * side * side:.2f}f")):
            text, count = re.subn(pattern, line, text, flags=re.M)
            if count != 2:
                raise SystemExit(f"variant: cell {cell} of trd_hybrid.sp has no pair of fixed Cs MIMs")
    deck.write_text(text)
    return copy


def run(copy, corners):
    signoff = {corner: "signoff/nereid.toml" for corner in CORNERS}
    jobs = [(corner, subprocess.Popen(
        ["signoff", "sim", signoff.get(corner, "crossings/nereid_crossings.toml"), "hybrid_ac",
         "--corner", corner, "--samples", "0", "--out", f"build/hybrid_ac.{corner}"],
        cwd=copy, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)) for corner in corners]
    status = 0
    for corner, job in jobs:
        output = job.communicate()[0]
        line = [text for text in output.splitlines() if text.startswith(f"hybrid_ac {corner}:")]
        if not line:
            print(f"{corner}: no figures", file=sys.stderr)
            status = 1
            continue
        figures = dict(item.split("=") for item in line[0].split(": ", 1)[1].split(", "))
        print(f"{copy.name} {corner}: code 4 {figures['quad_deg_c4']} deg, codes 0 / 7 "
              f"{figures['quad_deg_c0']} / {figures['quad_deg_c7']} deg, step ratio {figures['step_ratio']}, "
              f"split change {figures['split_change_db']} dB")
    return status


def main(argv):
    name, *rest = argv
    totals = dict(zip((1, 2, 3, 4), map(float, rest[:4])))
    return run(make(name, totals), rest[4:] or CORNERS + CROSSINGS)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
