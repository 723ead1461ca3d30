#!/usr/bin/env bash
# Usage: records/step/run.sh STEP CORNER... runs the channel bench with its
# largest time step set to STEP (for example 0.125p) at each corner, side by
# side, with logs in build/records/step.
set -euo pipefail
cd "$(dirname "$0")/../.."
step=$1
shift
mkdir -p build/records/step
sed "s/^tran 0.1p \$record_stop 0 0.4p\$/tran 0.05p \$record_stop 0 $step/" benches/channel.sp > build/records/channel_fine.sp
grep -q "^tran 0.05p \$record_stop 0 $step\$" build/records/channel_fine.sp || { echo "step: the channel bench has no transient line to rewrite"; exit 1; }
for corner in "$@"; do
  signoff sim records/step/step.toml channel_fine --corner "$corner" --samples 0 \
    --out "build/records/step/$step.$corner" > "build/records/step/$step.$corner.log" 2>&1 &
done
wait
grep -h "core_offset_deg\|quadrature_deg\|gain_[iq]_db\|lo_[iq]_peak_v" build/records/step/"$step".*/spec/channel_fine/*/post.log
