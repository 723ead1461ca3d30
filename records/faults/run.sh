#!/usr/bin/env bash
# Usage: records/faults/run.sh PATCH [CORNER] runs the model bench at CORNER
# (tt by default) on the work tree and on a copy of its tracked files with the
# planted fault applied, side by side, and prints both sets of figures.
# Runs go to build/records/faults/NAME.
set -euo pipefail
cd "$(dirname "$0")/../.."
patch_file=$1
corner=${2:-tt}
test -f "$patch_file" || { echo "faults: no patch $patch_file"; exit 1; }
test -f build/gds/iq_mixer_core.gds || { echo "faults: run make layout first"; exit 1; }
name=$(basename "$patch_file" .patch)
out=$PWD/build/records/faults/$name
rm -rf "$out"
mkdir -p "$out/copy/build/gds"

# PATCHED COPY
git ls-files -z | xargs -0 cp --parents -t "$out/copy"
cp build/gds/iq_mixer_core.gds "$out/copy/build/gds/"
patch -s -d "$out/copy" -p1 < "$patch_file"

# RUNS
status=0
signoff sim signoff/nereid.toml model --corner "$corner" --samples 0 --out "$out/clean" \
  > "$out/clean.log" 2>&1 &
clean=$!
(cd "$out/copy" && signoff sim signoff/nereid.toml model --corner "$corner" --samples 0 --out "$out/patched") \
  > "$out/patched.log" 2>&1 &
patched=$!
wait $clean || status=1
wait $patched || status=1

# TABLE
figures() {
  local log
  log=$(ls "$out/$1"/spec/model/"$corner"/command.log)
  grep -E "^[a-z_0-9]+ = " "$log" || { echo "faults: $log holds no figure" >&2; return 1; }
}
clean_figures=$(figures clean) || exit 1
patched_figures=$(figures patched) || exit 1
printf '| Model figure at %s | Without the fault | With %s |\n| --- | --- | --- |\n' "$corner" "$name"
while read -r figure _ value; do
  other=$(sed -n "s/^$figure = //p" <<< "$patched_figures")
  test -n "$other" || { echo "faults: the patched run did not print $figure"; exit 1; }
  printf '| %s | %s | %s |\n' "$figure" "$value" "$other"
done <<< "$clean_figures"
exit $status
