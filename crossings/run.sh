#!/usr/bin/env bash
# Usage: [BENCHES="..."] [CASES="..."] crossings/run.sh [JOBS]. Logs go to
# build/crossings/CASE.log. CASES picks some of the six cases (default all), so
# that each case can run in a process of its own, and may also name the
# sign-off corners.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-2}
benches="${BENCHES:-lna_sp lna_noise hybrid_ac mixer_lo channel trim}"
cases="${CASES:-ss_cold_high ff_hot_low hbt_wcs_passive_bcs hbt_bcs_passive_wcs 9:ss_hot 17:ff_cold}"
out=build/crossings
mkdir -p "$out"

# A missed row makes signoff sim exit non-zero. Every case still runs, and
# the script fails at the end. The crossings are corner runs, without mismatch
# samples.
status=0

# CORNERS OUTSIDE THE SIGN-OFF SET
for corner in $cases; do
  case "$corner" in *:*) continue ;; esac
  echo "== $corner"
  signoff sim crossings/nereid_crossings.toml $benches --corner "$corner" --samples 0 -j "$jobs" \
    --out "$out/$corner" 2>&1 | tee "$out/$corner.log" || status=1
done

# COIL Q
# Every bare R element in spice/ is the series loss of a coil model, so the
# copy scales each one by 12/Q.
for case in $cases; do
  case "$case" in *:*) ;; *) continue ;; esac
  q=${case%%:*}
  corner=${case##*:}
  copy="$out/coil_q$q"
  rm -rf "$copy"
  mkdir -p "$copy"
  cp -r signoff crossings spice benches nereid rtl tb "$copy"/
  mkdir -p "$copy/build/gds"
  cp build/gds/iq_mixer_core.gds "$copy/build/gds/"
  for file in "$copy"/spice/*.sp; do
    awk -v q="$q" '/^[Rr][^ ]* / { gsub(/[{}]/, "", $4); $4 = "{(" $4 ")*12/" q "}" } { print }' "$file" > "$file.new"
    mv "$file.new" "$file"
  done
  echo "== coil Q $q at $corner"
  (cd "$copy" && signoff sim crossings/nereid_crossings.toml $benches --corner "$corner" --samples 0 -j "$jobs" --out run) \
    2>&1 | tee "$out/coil_q$q.log" || status=1
done
exit $status
