#!/usr/bin/env bash
# Usage: records/bias_split/run.sh [CORNER...] runs the channel bench of commit
# 16a5d3a, where the LO buffer shared vbase, vcas and vtail with the LNA and the
# mixers, at each corner side by side, and reads the LO quadrature at the quads
# from its records with this tree's post step. The channel bench of this tree
# gives the same figures for the split bias by itself.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
corners=("${@:-tt ss_hot ss_cold ff_cold}")
before=$root/build/records/before
out=$root/build/records/bias_split
mkdir -p "$out"

if [ ! -d "$before" ]; then
  git worktree add --detach "$before" 16a5d3a
fi
(cd "$before" && make layout > "$out/layout.log" 2>&1)

for corner in ${corners[@]}; do
  (cd "$before" && signoff sim signoff/nereid.toml channel --corner "$corner" --samples 0 \
    --out "$out/$corner" > "$out/$corner.log" 2>&1) &
done
wait

for corner in ${corners[@]}; do
  python3 - "$out/$corner/spec/channel/$corner" "$corner" <<'PY'
import sys
from pathlib import Path
from nereid import channel, phase
folder, corner = Path(sys.argv[1]), sys.argv[2]
result = {**channel.measure(folder / "channel_if.txt"), **channel.measure_lo(folder / "channel_lo.txt")}
offset = phase.wrap(result["quadrature_deg"] - result["lo_quadrature_deg"])
print(f"{corner}: quadrature {result['quadrature_deg']:.2f} deg, LO quadrature {result['lo_quadrature_deg']:.2f} deg, "
      f"offset {offset:+.2f} deg, LO at the I / Q quads {result['lo_i_peak_v']:.3f} / {result['lo_q_peak_v']:.3f} V")
PY
done
