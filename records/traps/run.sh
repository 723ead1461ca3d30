#!/usr/bin/env bash
# Usage: [CORNERS="..."] records/traps/run.sh. The LO path at code 4 and the
# buffer's output impedance for each set of harmonic traps, on a copy of the
# project whose buffer loads are rewritten; figures in build/traps/tables.md.
set -euo pipefail
cd "$(dirname "$0")/../.."
corners="${CORNERS:-tt ss_hot ff_cold}"
out=build/traps
mkdir -p "$out"
export PYTHONPATH=$PWD
status=0

# name, traps (harmonic:fF), shunt resistor or none
variants=(
  "third_only 3:20 shunt"
  "second_40f 2:40,3:20 shunt"
  "fifth_added 2:40,3:40,5:15 shunt"
  "large_third 2:60,3:120,5:20 shunt"
  "chosen 2:120,3:120,5:20 none"
)

slot() {
  while (( $(jobs -rp | wc -l) >= 3 )); do wait -n || status=1; done
}

for line in "${variants[@]}"; do
  read -r name traps shunt <<< "$line"
  copy="$out/$name"
  rm -rf "$copy"
  mkdir -p "$copy/build/gds"
  cp -r signoff crossings records spice benches nereid "$copy"/
  cp build/gds/iq_mixer_core.gds "$copy/build/gds/"
  python3 records/traps/variant.py "$copy/spice/lo_buffer.sp" "$traps $shunt"
  for corner in $corners; do
    slot
    (cd "$copy" && signoff sim records/nereid_records.toml offset_lo_path --corner "$corner" --samples 0 \
      --at code_a=4 --at code_b=4 --out "runs/$corner" > "runs_$corner.log" 2>&1) &
    slot
    (cd "$copy" && signoff sim records/nereid_records.toml traps_zout --corner "$corner" --samples 0 \
      --out "zout/$corner" > "zout_$corner.log" 2>&1) &
  done
done
for pid in $(jobs -p); do wait "$pid" || status=1; done

{
  echo "LO path at code 4"
  echo
  python3 records/traps/post.py $(for line in "${variants[@]}"; do for corner in $corners; do
    echo "$out/${line%% *}/runs/$corner"; done; done)
  echo
  echo "Buffer output impedance (ohm) and transfer to the I and Q pins at each harmonic"
  echo
  for line in "${variants[@]}"; do for corner in $corners; do
    echo "${line%% *} $corner: $(grep -h '^[a-z_0-9]* = ' "$out/${line%% *}"/zout/"$corner"/spec/traps_zout/*/run.log | tr '\n' ' ')"
  done; done
} | tee "$out/tables.md"
exit $status
