#!/usr/bin/env bash
# Usage: records/ampm/run.sh CORNER... runs the two mixer cores from ideal
# 50 ohm LO ports with the Q level 0.5 dB below and above the I level, at
# three LO levels, and prints each core offset and the AM-PM that follows.
# Runs go to build/records/ampm, AMPM_JOBS (default 4) at a time.
set -euo pipefail
cd "$(dirname "$0")/../.."
test -f build/gds/iq_mixer_core.gds || { echo "ampm: run make layout first"; exit 1; }
out=build/records/ampm
mkdir -p $out

# The model's mixer deck with the Q sources scaled by split_db and the 0.2 ps
# step that the recorded figures were run at
sed -e "s/^model_mixer: .*/ampm: I and Q mixer cores with the Q LO level set apart from the I level/" \
    -e "s/^\.param lo=.*/.param lo=0.29\n.param split_db=0/" \
    -e "s/^\(VLQ[PN] lsq[pn] 0 sin(0 {-\{0,1\}lo_emf\/2\)}/\1*pwr(10, split_db\/20)}/" \
    -e "/^\* The channel bench's largest step/,/time-step error\.$/d" \
    -e "s/^tran 0.1p 5n 0 0.4p$/tran 0.1p 5n 0 0.2p/" \
    -e "s/^wrdata model_mixer.txt /wrdata ampm.txt /" benches/model_mixer.sp > build/records/ampm.sp
for line in "^\.param split_db=0$" "^VLQP .*pwr(10, split_db/20)}" "^VLQN .*pwr(10, split_db/20)}" \
            "^tran 0.1p 5n 0 0.2p$" "^wrdata ampm.txt "; do
  test "$(grep -c "$line" build/records/ampm.sp)" -eq 1 || { echo "ampm: the mixer deck has no line to rewrite for $line"; exit 1; }
done

jobs=()
for corner in "$@"; do
  for lo in 0.29 0.35 0.42; do
    for split in -0.5 0.5; do
      jobs+=("$corner $lo $split")
    done
  done
done
printf '%s\n' "${jobs[@]}" | xargs -P "${AMPM_JOBS:-4}" -L 1 sh -c \
  'signoff sim records/ampm/ampm.toml ampm --corner $0 --samples 0 --at lo=$1 --at split_db=$2 --out build/records/ampm/$0.$1.$2 > build/records/ampm/$0.$1.$2.log 2>&1 || echo "ampm: run $0 $1 $2 failed"'
printf '| corner | LO at I pins | split at pins | core offset |\n| --- | --- | --- | --- |\n'
value() { sed -n "s/^$1 = //p" "$log"; }
for job in "${jobs[@]}"; do
  read -r corner lo split <<< "$job"
  log=$(ls $out/$corner.$lo.$split/spec/ampm/*/post.log)
  printf '| %s | %s V | %s dB | %s deg |\n' "$corner" "$(value lo_i_v)" "$(value split_pins_db)" "$(value core_offset_deg)"
done
