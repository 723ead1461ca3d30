#!/usr/bin/env bash
# Usage: records/bias_split/run.sh [CORNER...] runs this tree's channel bench on
# the netlist of commit 16a5d3a, where the LO buffer shared vbase, vcas and
# vtail with the LNA and the mixers, at each corner side by side. The bench
# and its post step only probe nets that both netlists have, so the figures
# compare with the channel bench of this tree.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
corners=${*:-tt ss_hot ss_cold ff_cold}
before=$root/build/records/before
out=$root/build/records/bias_split
mkdir -p "$out"

if [ ! -d "$before" ]; then
  git worktree add --detach "$before" 16a5d3a
fi
cp benches/channel.sp "$before/benches/channel.sp"
cp nereid/channel.py nereid/phase.py "$before/nereid/"
(cd "$before" && make layout > "$out/layout.log" 2>&1)

for corner in $corners; do
  (cd "$before" && signoff sim signoff/nereid.toml channel --corner "$corner" --samples 0 \
    --out "$out/$corner" > "$out/$corner.log" 2>&1) &
done
wait
for corner in $corners; do
  echo "== $corner"
  grep -h "^tail_vce_min_v\|^buffer_current_ma" "$out/$corner/spec/channel/$corner/run.log"
  cat "$out/$corner/spec/channel/$corner/post.log"
done
