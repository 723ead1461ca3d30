#!/usr/bin/env bash
# Usage: records/passives/run.sh [families|groups|coils|all|candidates] runs
# hybrid_ac at tt with one corner family, one element group or one coil group
# changed at a time, two ngspice at a time, and prints the tables. Copies and
# runs go to build/records/passives (PASSIVES_OUT moves them).
set -euo pipefail
cd "$(dirname "$0")/../.."
test -f build/gds/iq_mixer_core.gds || { echo "passives: run make layout first"; exit 1; }
python3 records/passives/passives.py "${1:-all}"
