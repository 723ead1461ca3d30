"""Which passives move the LO quadrature at the quads: hybrid_ac at tt with one corner
family, one element group or one coil group changed at a time.

Usage: python3 records/passives/passives.py [families|groups|coils|all|candidates]
Runs go to $PASSIVES_OUT (default build/records/passives), $PASSIVES_JOBS (default 2) ngspice at a time.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(os.environ.get("PASSIVES_OUT", ROOT / "build" / "records" / "passives")).resolve()
CONFIG = "records/passives/passives.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
JOBS = int(os.environ.get("PASSIVES_JOBS", "2"))

# cap_cmim, typical: only the area term follows the cap corner
AREA_FF_UM2 = 1.5
EDGE_FF_UM = 0.04

# CORNER FAMILIES
# (name, corner of records/passives/passives.toml)
FAMILIES = [
    ("cap wcs", "tt_cap_wcs"), ("cap bcs", "tt_cap_bcs"),
    ("res wcs", "tt_res_wcs"), ("res bcs", "tt_res_bcs"),
    ("hbt wcs", "tt_hbt_wcs"), ("hbt bcs", "tt_hbt_bcs"),
    ("mos ss", "tt_mos_ss"), ("mos ff", "tt_mos_ff"),
    ("-40 C", "tt_cold"), ("125 C", "tt_hot"),
    ("2.375 V", "tt_low"), ("2.625 V", "tt_high"),
    ("vdd 2.375 V alone", "tt_vdd_low"), ("vdd 2.625 V alone", "tt_vdd_high"),
    ("vddd 1.08 V alone", "tt_vddd_low"), ("vddd 1.32 V alone", "tt_vddd_high"),
    ("res and cap wcs", "tt_passive_wcs"), ("res and cap bcs", "tt_passive_bcs"),
]
SUMS = {
    "ss_hot": ("cap wcs", "res wcs", "hbt wcs", "mos ss", "125 C", "2.375 V"),
    "ss_cold": ("cap wcs", "res wcs", "hbt wcs", "mos ss", "-40 C", "2.375 V"),
    "ff_cold": ("cap bcs", "res bcs", "hbt bcs", "mos ff", "-40 C", "2.625 V"),
}

# ELEMENT GROUPS
# (name, kind, file under the copy, instance pattern); kind mim, cpar, rppd or hbt
CAP_GROUPS = [
    ("hybrid port coupling MIMs and plates", [("mim", "spice/trd_hybrid.sp", r"XC(IN|Q|I)"),
                                              ("cpar", "spice/trd_hybrid.sp", r"XC(IN|Q|I)P")]),
    ("hybrid fixed Cs MIMs", [("mim", "spice/trd_hybrid.sp", r"XCS[AB]\d")]),
    ("hybrid Ce MIMs", [("mim", "spice/trd_hybrid.sp", r"XCE[AB]\d")]),
    ("hybrid output shunt MIM", [("mim", "spice/trd_hybrid.sp", r"XCQB")]),
    ("hybrid trim bank MIMs", [("mim", "spice/trd_hybrid.sp", r"XCT[AB]\d\d")]),
    ("hybrid bottom plates (Cs, bank)", [("cpar", "spice/trd_hybrid.sp", r"XC(S[AB]P\d|T[AB]P\d\d)")]),
    ("buffer trap MIMs", [("mim", "spice/lo_buffer.sp", r"XCH\d[PN]")]),
    ("buffer input MIMs and plates", [("mim", "spice/lo_buffer.sp", r"XCIN[PN]"),
                                      ("cpar", "spice/lo_buffer.sp", r"XCBIN[PN]")]),
    ("buffer wire loads", [("cpar", "spice/lo_buffer.sp", r"XW\w+")]),
    ("LO routes to the quads", [("cpar", "spice/iq_mixer.sp", r"XCR[IQ][PN]")]),
    ("buffer-to-hybrid routes", [("cpar", "benches/hybrid_ac.sp", r"XWLOB[PN]")]),
    ("mixer RF coupling MIMs and plates", [("mim", "spice/iq_mixer.sp", r"XCRF[PN]"),
                                           ("cpar", "spice/iq_mixer.sp", r"XCB[PN]")]),
    ("bias tree MIMs", [("mim", "spice/bias_tree.sp", r"XC\w+")]),
]
RES_GROUPS = [
    ("hybrid isolation termination", [("rppd", "spice/trd_hybrid.sp", r"XRISO")]),
    ("hybrid output terminations", [("rppd", "spice/trd_hybrid.sp", r"XR(Q|I)")]),
    ("switch bias rppd", [("rppd", "spice/trd_hybrid.sp", r"XRT[GAB]\d\d")]),
    ("buffer loads", [("rppd", "spice/lo_buffer.sp", r"XRL[PN]")]),
    ("buffer input, base and tail rppd", [("rppd", "spice/lo_buffer.sp", r"XR(IN|B[PN]|T\d\w*)")]),
    ("quad base bias", [("rppd", "spice/iq_mixer.sp", r"XRQ[IQ][PN]")]),
    ("mixer RF bias and tails", [("rppd", "spice/iq_mixer.sp", r"XR(B[PN]|T[IQ]\w*)")]),
    ("bias tree rppd", [("rppd", "spice/bias_tree.sp", r"XR\w+")]),
]
HBT_GROUPS = [
    ("mixer HBTs (quads, RF pairs, tails)", [("hbt", "spice/iq_mixer.sp", "iq_mixer")]),
    ("LO buffer HBTs", [("hbt", "spice/lo_buffer.sp", "lo_buffer")]),
    ("bias tree HBTs", [("hbt", "spice/bias_tree.sp", "bias_tree")]),
]
COIL_GROUPS = [
    ("hybrid coils", [("coil", "spice/trd_hybrid.sp", r"R[AB]\d")]),
    ("buffer tank", [("coil", "spice/lo_buffer.sp", r"RL[PN]")]),
    ("buffer traps", [("coil", "spice/lo_buffer.sp", r"RH\d[PN]")]),
    ("buffer input coil", [("coil", "spice/lo_buffer.sp", r"RIN")]),
    ("all coils", [("coil", "spice/trd_hybrid.sp", r"R\w+"), ("coil", "spice/lo_buffer.sp", r"R\w+")]),
]

# CANDIDATE CHANGES OF THE HYBRID
# (old line start, new line) in spice/trd_hybrid.sp; None as old adds the line after XRQ.
# "git:REVISION" in place of the list takes the netlist of that commit.
CANDIDATES = {
    "drawn": [],
    "before_split": "git:b7ea989",
}
EIGHT = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_cold_high", "ff_hot_low", "hbt_wcs_passive_bcs", "hbt_bcs_passive_wcs")
COIL_CASES = ((9, "ss_hot"), (17, "ff_cold"))

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1)


class Absent(Exception):
    """An element group that the current spice/ no longer holds."""


def hbt_params(corner):
    """The npn13G2 corner parameters of cornerHBT.lib for hbt_<corner>."""
    text = (MODELS / "cornerHBT.lib").read_text()
    section = re.search(rf"^\.LIB hbt_{corner}\n(.*?)^\.ENDL", text, re.M | re.S).group(1)
    return re.findall(r"^\.param (\w+) = (\S+)", section, re.M)


def mim_side_factor(w, l, factor):
    """Factor on w and l that moves the area term by `factor` and keeps the edge term."""
    area, edge = AREA_FF_UM2 * w * l, EDGE_FF_UM * 2 * (w + l)
    target = factor * area + edge
    return (-edge + math.sqrt(edge ** 2 + 4 * area * target)) / (2 * area)


def set_param(line, key, value):
    new, count = re.subn(rf"(\s{key}=)\S+", rf"\g<1>{value:.6g}", line, count=1)
    if count != 1:
        raise SystemExit(f"passives: no {key}= in: {line}")
    return new


def edit_line(line, kind, factor):
    if kind == "mim":
        w = number(re.search(r"\sw=(\S+)", line).group(1)) * 1e6
        l = number(re.search(r"\sl=(\S+)", line).group(1)) * 1e6
        k = mim_side_factor(w, l, factor)
        return set_param(set_param(line, "w", w * k * 1e-6), "l", l * k * 1e-6)
    if kind == "cpar":
        return set_param(line, "c", number(re.search(r"\sc=(\S+)", line).group(1)) * factor)
    if kind == "rppd":
        return set_param(line, "l", number(re.search(r"\sl=(\S+)", line).group(1)) * factor)
    if kind == "coil":
        fields = line.split()
        value = fields[3].strip("{}")
        fields[3] = f"{{({value})*{factor}}}"
        return " ".join(fields)
    raise SystemExit(f"passives: unknown kind {kind}")


def apply(copy, rules, corner_side):
    """Scale each rule's elements in the copy. corner_side is wcs or bcs, or a coil Q."""
    for kind, name, pattern in rules:
        path = copy / name
        lines = path.read_text().splitlines()
        if kind == "hbt":
            start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {pattern} "))
            params = [f".param {key} = {value}" for key, value in hbt_params(corner_side)]
            lines[start + 1:start + 1] = params
            path.write_text("\n".join(lines) + "\n")
            continue
        if kind == "coil":
            factor = 12 / corner_side
        elif kind == "rppd":
            factor = {"wcs": 286 / 260, "bcs": 234 / 260}[corner_side]
        else:
            factor = {"wcs": 1.1, "bcs": 0.9}[corner_side]
        hits = 0
        for index, line in enumerate(lines):
            if re.match(rf"({pattern})\s", line):
                lines[index] = edit_line(line, kind, factor)
                hits += 1
        if hits == 0:
            raise Absent(f"{pattern} is not in {name}")
        path.write_text("\n".join(lines) + "\n")


def make_copy(name):
    copy = OUT / "copies" / name
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    for folder in ("spice", "benches", "signoff", "nereid", "crossings"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "records" / "passives").mkdir(parents=True)
    shutil.copy(ROOT / CONFIG, copy / CONFIG)
    (copy / "build" / "gds").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "gds" / "iq_mixer_core.gds", copy / "build" / "gds")
    return copy


def simulate(root, corner, out):
    """hybrid_ac at one corner in the project at root; its figures as floats."""
    result = subprocess.run(
        ["signoff", "sim", CONFIG, "hybrid_ac", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)],
        cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    line = [text for text in result.stdout.splitlines() if text.startswith(f"hybrid_ac {corner}:")]
    if not line:
        raise SystemExit(f"passives: hybrid_ac at {corner} in {root} gave no figures:\n{result.stdout}")
    figures = {}
    for item in line[0].split(": ", 1)[1].split(", "):
        key, value = item.split("=")
        figures[key] = float(value)
    figures["span"] = figures["quad_deg_c7"] - figures["quad_deg_c0"]
    return figures


def run_variant(name, rules, side, corner="tt"):
    copy = make_copy(name)
    try:
        apply(copy, rules, side)
    except Absent as reason:
        return str(reason)
    return simulate(copy, corner, OUT / "runs" / name)


def delta(figures, base):
    return (figures["quad_deg_c4"] - base["quad_deg_c4"], figures["span"] - base["span"],
            figures["split_db_c4"] - base["split_db_c4"])


def row(name, *values):
    return f"| {name} | " + " | ".join(values) + " |"


def families(pool, base):
    corners = [corner for _, corner in FAMILIES] + list(SUMS)
    results = dict(zip(corners, pool.map(lambda corner: simulate(ROOT, corner, OUT / "runs" / corner), corners)))
    print("\nCORNER FAMILIES AT TT (hybrid_ac, change against tt)")
    print(row("family", "quad c4 deg", "span deg", "split c4 dB"))
    print(row("---", "---", "---", "---"))
    terms = {}
    for name, corner in FAMILIES:
        terms[name] = delta(results[corner], base)
        print(row(name, *(f"{value:+.2f}" if i < 2 else f"{value:+.3f}" for i, value in enumerate(terms[name]))))
    print("\nSUM OF THE FAMILY TERMS AGAINST THE CORNER")
    print(row("corner", "sum quad c4", "corner quad c4", "sum span", "corner span", "sum split", "corner split"))
    print(row("---", "---", "---", "---", "---", "---", "---"))
    for corner, names in SUMS.items():
        total = [sum(terms[name][i] for name in names) for i in range(3)]
        actual = delta(results[corner], base)
        print(row(corner, f"{total[0]:+.2f}", f"{actual[0]:+.2f}", f"{total[1]:+.2f}", f"{actual[1]:+.2f}",
                  f"{total[2]:+.3f}", f"{actual[2]:+.3f}"))
    return terms


def group_table(pool, base, title, groups, sides, labels, family=None):
    jobs = [(name, side) for name, _ in groups for side in sides]
    rules = dict(groups)
    tag = lambda name, side: re.sub(r"\W+", "_", f"{name}_{side}").strip("_")
    results = dict(zip(jobs, pool.map(lambda job: run_variant(tag(*job), rules[job[0]], job[1]), jobs)))
    print(f"\n{title}")
    print(row("group", *(f"quad c4 {label}" for label in labels), *(f"span {label}" for label in labels),
              *(f"split c4 {label}" for label in labels)))
    print(row("---", *["---"] * (3 * len(sides))))
    sums = {side: [0.0, 0.0, 0.0] for side in sides}
    for name, _ in groups:
        if isinstance(results[(name, sides[0])], str):
            print(row(name, f"absent: {results[(name, sides[0])]}", *[""] * (3 * len(sides) - 1)))
            continue
        values = {side: delta(results[(name, side)], base) for side in sides}
        if not name.startswith("all "):
            for side in sides:
                sums[side] = [total + value for total, value in zip(sums[side], values[side])]
        print(row(name, *(f"{values[side][0]:+.2f}" for side in sides), *(f"{values[side][1]:+.2f}" for side in sides),
                  *(f"{values[side][2]:+.3f}" for side in sides)))
    if family:
        print(row("sum of the groups", *(f"{sums[side][0]:+.2f}" for side in sides),
                  *(f"{sums[side][1]:+.2f}" for side in sides), *(f"{sums[side][2]:+.3f}" for side in sides)))
        print(row("family (step 1)", *(f"{family[side][0]:+.2f}" for side in sides),
                  *(f"{family[side][1]:+.2f}" for side in sides), *(f"{family[side][2]:+.3f}" for side in sides)))


def candidate_copy(name, changes, q=None):
    copy = make_copy(f"{name}_q{q}" if q else name)
    path = copy / "spice" / "trd_hybrid.sp"
    if isinstance(changes, str):
        text = subprocess.run(["git", "show", f"{changes.removeprefix('git:')}:spice/trd_hybrid.sp"], cwd=ROOT,
                              check=True, capture_output=True, text=True).stdout
        changes = []
    else:
        text = path.read_text()
    for old, new in changes:
        if old is None:
            text, count = re.subn(r"^(XRQ b0 .*)$", lambda match: new + "\n" + match.group(1), text, count=1, flags=re.M)
        else:
            text, count = re.subn(rf"^{re.escape(old)}(?=\s)", new, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"passives: {old} is not in spice/trd_hybrid.sp once")
    path.write_text(text)
    if q:
        for file in ("spice/trd_hybrid.sp", "spice/lo_buffer.sp"):
            apply(copy, [("coil", file, r"R\w+")], q)
    return copy


def candidates(pool):
    print("\nCANDIDATES AT THE EIGHT CASES AND THE COIL Q CASES")
    print(row("change", "case", "quad c4", "vs tt", "c0", "c7", "span", "step ratio", "split change", "split c4",
              "s11 c0", "s11 c7", "load diff fF"))
    print(row("---", *["---"] * 12))
    for name, changes in CANDIDATES.items():
        copy = candidate_copy(name, changes)
        jobs = [(copy, corner, corner) for corner in EIGHT]
        for q, corner in COIL_CASES:
            jobs.append((candidate_copy(name, changes, q), corner, f"Q {q} {corner}"))
        results = list(pool.map(lambda job: simulate(job[0], job[1], OUT / "runs" / f"{name}.{job[2].replace(' ', '_')}"), jobs))
        tt = results[0]["quad_deg_c4"]
        for (_, _, label), f in zip(jobs, results):
            print(row(name, label, f"{f['quad_deg_c4']:.2f}", f"{f['quad_deg_c4'] - tt:+.2f}", f"{f['quad_deg_c0']:.2f}",
                      f"{f['quad_deg_c7']:.2f}", f"{f['span']:.2f}", f"{f['step_ratio']:.3f}", f"{f['split_change_db']:.3f}",
                      f"{f['split_db_c4']:+.3f}", f"{f['s11_db_c0']:.1f}", f"{f['s11_db_c7']:.1f}", f"{f['port_load_diff_ff']:.3f}"))
        spread = [f["quad_deg_c4"] - tt for f in results[:len(EIGHT)]]
        print(row(name, "spread of the eight", f"{max(spread):+.2f} / {min(spread):+.2f}", *[""] * 10))


def main(argv):
    what = argv[0] if argv else "all"
    OUT.mkdir(parents=True, exist_ok=True)
    base = simulate(ROOT, "tt", OUT / "runs" / "tt")
    print(f"tt: quad c4 {base['quad_deg_c4']:.2f} deg, span {base['span']:.2f} deg, split c4 {base['split_db_c4']:.3f} dB")
    with ThreadPoolExecutor(JOBS) as pool:
        terms = families(pool, base) if what in ("families", "all") else None
        if what in ("groups", "all"):
            for title, groups, kind in (("CAP GROUPS AT TT", CAP_GROUPS, "cap"), ("RES GROUPS AT TT", RES_GROUPS, "res"),
                                        ("HBT GROUPS AT TT", HBT_GROUPS, "hbt")):
                family = {side: terms[f"{kind} {side}"] for side in ("wcs", "bcs")} if terms else None
                group_table(pool, base, title, groups, ("wcs", "bcs"), ("wcs", "bcs"), family)
        if what in ("coils", "all"):
            group_table(pool, base, "COIL Q AT TT (only the named coils at Q 9 or 17)", COIL_GROUPS, (9, 17),
                        ("Q 9", "Q 17"))
        if what == "candidates":
            candidates(pool)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
