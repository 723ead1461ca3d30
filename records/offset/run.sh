#!/usr/bin/env bash
# Usage: [CORNERS="..."] [CODE_CORNERS="..."] [SPLIT_CORNERS="..."] records/offset/run.sh
set -euo pipefail
cd "$(dirname "$0")/../.."
config=records/nereid_records.toml
out=build/offset
runs=$out/runs
corners="${CORNERS:-ss_hot tt ff_cold hbt_wcs_passive_bcs ss_cold ss_cold_high ff_hot_low hbt_bcs_passive_wcs}"
code_corners="${CODE_CORNERS:-ss_hot tt ff_cold}"
split_corners="${SPLIT_CORNERS:-ss_hot tt ss_cold hbt_bcs_passive_wcs}"
export PYTHONPATH=$PWD
mkdir -p "$runs" "$out/replay"
status=0

# The machine's eight cores are shared, so no more than three ngspice runs
# go side by side.
slot() {
  while (( $(jobs -rp | wc -l) >= 3 )); do wait -n || status=1; done
}

drain() {
  for pid in $(jobs -p); do wait "$pid" || status=1; done
}

sim() {
  local bench=$1 corner=$2 folder=$3
  shift 3
  mkdir -p "$(dirname "$runs/$folder")"
  signoff sim "$config" "$bench" --corner "$corner" --samples 0 --out "$runs/$folder" "$@" \
    > "$runs/$folder.log" 2>&1
}

helper() {
  python3 - "$@" <<'EOF'
import cmath
import glob
import math
import sys

import numpy as np

from nereid import phase

RUNS = "build/offset/runs"
START, STOP = 1e-9, 5e-9


def run_folder(folder):
    found = glob.glob(f"{folder}/spec/*/*/run.sp")
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} runs")
    return found[0].rsplit("/", 1)[0]


def phasor(time, values, harmonic):
    amplitude, angle = phase.tone(time, values, 30e9 * harmonic, START, STOP)
    return cmath.rect(amplitude, math.radians(angle))


class Record:
    """IF phases and pin phasors of one run, each core's IF phase referred to its own LO."""

    def __init__(self, folder):
        run = run_folder(folder)
        stem = "lo_path" if glob.glob(f"{run}/lo_path_if.txt") else "replay"
        time, (if_i, if_q) = phase.read_columns(f"{run}/{stem}_if.txt", 2)
        _, if_phase_i = phase.tone(time, if_i, 500e6, START, STOP)
        _, if_phase_q = phase.tone(time, if_q, 500e6, START, STOP)
        self.time, self.pins = phase.read_columns(f"{run}/{stem}_pins.txt", 4)
        plus_i, minus_i, plus_q, minus_q = self.pins
        self.lo_i = phasor(self.time, plus_i - minus_i, 1)
        self.lo_q = phasor(self.time, plus_q - minus_q, 1)
        self.core_i = if_phase_i + math.degrees(cmath.phase(self.lo_i))
        self.core_q = if_phase_q + math.degrees(cmath.phase(self.lo_q))
        self.lo_quadrature = math.degrees(cmath.phase(self.lo_q / self.lo_i))
        self.offset = phase.wrap(self.core_i - self.core_q)
        self.level_db = 20 * math.log10(abs(self.lo_q) / abs(self.lo_i))
        self.run = run

    def common(self, harmonic):
        plus_i, minus_i, plus_q, minus_q = self.pins
        return (phasor(self.time, (plus_i + minus_i) / 2, harmonic),
                phasor(self.time, (plus_q + minus_q) / 2, harmonic))

    def differential(self, harmonic):
        plus_i, minus_i, plus_q, minus_q = self.pins
        return phasor(self.time, plus_i - minus_i, harmonic), phasor(self.time, plus_q - minus_q, harmonic)


def numbers(corner):
    record = Record(f"{RUNS}/{corner}/lo_path")
    inside = record.time >= START
    plus_i, minus_i, plus_q, minus_q = record.pins
    for core, plus, minus in (("i", plus_i, minus_i), ("q", plus_q, minus_q)):
        print(f".param {core}_dc={np.mean((plus + minus)[inside]) / 2:.6f}")
        for part, harmonic, values in (("d", 1, plus - minus), ("d", 3, plus - minus), ("d", 5, plus - minus),
                                       ("c", 2, (plus + minus) / 2), ("c", 4, (plus + minus) / 2)):
            tone = phasor(record.time, values, harmonic)
            print(f".param {core}_{part}{harmonic}={abs(tone):.6e} "
                  f"{core}_{part}{harmonic}_ph={math.degrees(cmath.phase(tone)):.4f}")


def buffer(corner):
    run = run_folder(f"{RUNS}/{corner}/lo_path")
    time, outputs = phase.read_columns(f"{run}/lo_path_buffer.txt", 2)
    for side, values in zip("pn", outputs):
        print(f".param {side}_dc={np.mean(values[time >= START]):.6f}")
        for harmonic in range(1, 6):
            tone = phasor(time, values, harmonic)
            print(f".param {side}_h{harmonic}={abs(tone):.6e} {side}_h{harmonic}_ph={math.degrees(cmath.phase(tone)):.4f}")


def level(corner):
    print(f"{10 ** (-Record(f'{RUNS}/{corner}/lo_path').level_db / 20):.5f}")


def turn(corner):
    print(f"{90 - Record(f'{RUNS}/{corner}/lo_path').lo_quadrature:.4f}")


def table(*corners):
    records = {}
    for corner in corners:
        for path in glob.glob(f"{RUNS}/{corner}/*/spec"):
            records[corner, path.split("/")[-2]] = Record(path[:-len("/spec")])

    print("Offset along the chain from the channel to ideal drive (deg)\n")
    chain = ("lo_path", "full", "no_common", "sine", "sine_equal", "sine_equal_90")
    print("| Corner | LO quad | Q/I level dB | Channel offset | Port impedance | Common mode | Harmonics "
          "| Level | LO quad error | Cores at 90 deg |")
    print("|---" * 10 + "|")
    for corner in corners:
        offsets = [records[corner, step].offset for step in chain]
        steps = [phase.wrap(offsets[index] - offsets[index + 1]) for index in range(len(chain) - 1)]
        reference = records[corner, "lo_path"]
        print(f"| {corner} | {reference.lo_quadrature:.2f} | {reference.level_db:+.3f} | {offsets[0]:+.2f} | "
              + " | ".join(f"{value:+.2f}" for value in steps + offsets[-1:]) + " |")

    print("\nOther runs: offset (deg)\n")
    others = ("no_harmonics", "equal_level", "rf50", "full_schematic", "sine_equal_schematic",
              "sine_equal_90_schematic", "buffer_fundamental", "buffer_all")
    print("| Corner | " + " | ".join(others) + " | Drive of the partner corner |")
    print("|---" * (len(others) + 2) + "|")
    for corner in corners:
        cells = [f"{records[corner, name].offset:+.2f}" for name in others]
        partner = [name for (where, name) in records if where == corner and name.startswith("drive_")]
        cells.append(", ".join(f"{records[corner, name].offset:+.2f} ({name[len('drive_'):]})" for name in partner))
        print(f"| {corner} | " + " | ".join(cells) + " |")

    print("\nPin content (mV) and the IF phase that the common mode moves in each core (deg)\n")
    print("| Corner | 2nd CM I | 2nd CM Q | 4th CM I | 4th CM Q | 3rd I | 3rd Q | 5th I | 5th Q "
          "| 2nd CM I, buffer fundamental | 2nd CM Q, buffer fundamental | CM shift I | CM shift Q |")
    print("|---" * 13 + "|")
    for corner in corners:
        channel = records[corner, "lo_path"]
        bare = records[corner, "buffer_fundamental"]
        values = [abs(tone) * 1e3 for harmonic in (2, 4) for tone in channel.common(harmonic)]
        values += [abs(tone) * 1e3 for harmonic in (3, 5) for tone in channel.differential(harmonic)]
        values += [abs(tone) * 1e3 for tone in bare.common(2)]
        full, flat = records[corner, "full"], records[corner, "no_common"]
        shifts = [phase.wrap(full.core_i - flat.core_i), phase.wrap(full.core_q - flat.core_q)]
        print(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in values)
              + " | " + " | ".join(f"{value:+.2f}" for value in shifts) + " |")

    split = [corner for corner in corners if (corner, "split_full") in records]
    if split:
        print("\nOffset with the RF bases shared and split between the cores (deg)\n")
        print("| Corner | Cores | Sine drive, equal levels, shared | split | Full drive, shared | split |")
        print("|---" * 6 + "|")
        for corner in split:
            for cores, suffix in (("extracted", ""), ("schematic", "_schematic")):
                values = [records[corner, name + suffix].offset
                          for name in ("sine_equal", "split_sine_equal", "full", "split_full")]
                print(f"| {corner} | {cores} | " + " | ".join(f"{value:+.2f}" for value in values) + " |")

    codes = sorted({name for (_, name) in records if name.startswith("code_")})
    if codes:
        print("\nChannel offset against the trim code\n")
        print("| Corner | Code | LO quad | Q/I level dB | Offset |")
        print("|---" * 5 + "|")
        for corner in corners:
            for name in ["lo_path"] + codes:
                if (corner, name) in records:
                    record = records[corner, name]
                    code = name[len("code_"):] if name != "lo_path" else "4"
                    print(f"| {corner} | {code} | {record.lo_quadrature:.2f} | {record.level_db:+.3f} | {record.offset:+.2f} |")


{"numbers": numbers, "buffer": buffer, "level": level, "turn": turn, "table": table}[sys.argv[1]](*sys.argv[2:])
EOF
}

# LO PATH
for corner in $corners; do
  slot
  sim offset_lo_path "$corner" "$corner/lo_path" --at code_a=4 --at code_b=4 &
done
for corner in $code_corners; do
  for code in 0 7; do
    slot
    sim offset_lo_path "$corner" "$corner/code_$code" --at code_a="$code" --at code_b="$code" &
  done
done
drain

# REPLAYS
# The replay decks read the harmonics of one corner from fixed files, so the
# corners take turns. signoff names each run folder after every --at value,
# and twenty numbers pass the file-name limit, so they cannot go by --at. A corner's drive also goes to its partner corner, which
# differs from it in the HBT corner alone.
declare -A partner=(
  [ff_hot_low]=hbt_wcs_passive_bcs [hbt_wcs_passive_bcs]=ff_hot_low
  [ss_cold_high]=hbt_bcs_passive_wcs [hbt_bcs_passive_wcs]=ss_cold_high
)
for corner in $corners; do
  helper numbers "$corner" > "$out/replay/numbers.inc"
  helper buffer "$corner" > "$out/replay/buffer.inc"
  equal=$(helper level "$corner")
  square=$(helper turn "$corner")
  while read -r variant bench common harmonics q_level q_turn flags; do
    slot
    # shellcheck disable=SC2086
    sim "$bench" "$corner" "$corner/$variant" --at common="$common" --at harmonics="$harmonics" \
      --at q_level="$q_level" --at q_turn="$q_turn" $flags &
  done <<EOF
full offset_replay 1 1 1 0
no_common offset_replay 0 1 1 0
no_harmonics offset_replay 1 0 1 0
equal_level offset_replay 1 1 $equal 0
sine offset_replay 0 0 1 0
sine_equal offset_replay 0 0 $equal 0
sine_equal_90 offset_replay 0 0 $equal $square
rf50 offset_replay_rf50 1 1 1 0
full_schematic offset_replay 1 1 1 0 --schematic
sine_equal_schematic offset_replay 0 0 $equal 0 --schematic
sine_equal_90_schematic offset_replay 0 0 $equal $square --schematic
EOF
  if [[ " $split_corners " == *" $corner "* ]]; then
    for flags in "" --schematic; do
      suffix=${flags:+_schematic}
      slot
      # shellcheck disable=SC2086
      sim offset_split_rf "$corner" "$corner/split_sine_equal$suffix" --at common=0 --at harmonics=0 \
        --at q_level="$equal" --at q_turn=0 $flags &
      slot
      # shellcheck disable=SC2086
      sim offset_split_rf "$corner" "$corner/split_full$suffix" --at common=1 --at harmonics=1 \
        --at q_level=1 --at q_turn=0 $flags &
    done
  fi
  for harmonics in 0 1; do
    slot
    variant=$([[ $harmonics == 0 ]] && echo buffer_fundamental || echo buffer_all)
    sim offset_hybrid_drive "$corner" "$corner/$variant" --at buffer_harmonics="$harmonics" \
      --at code_a=4 --at code_b=4 &
  done
  other=${partner[$corner]:-}
  if [[ -n "$other" && " $corners " == *" $other "* ]]; then
    slot
    sim offset_replay "$other" "$other/drive_$corner" --at common=1 --at harmonics=1 --at q_level=1 \
      --at q_turn=0 &
  fi
  drain
done

# TABLES
# shellcheck disable=SC2086
helper table $corners | tee "$out/tables.md"
exit $status
