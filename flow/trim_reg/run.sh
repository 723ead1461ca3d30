#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no ORFS Makefile in $FLOW_HOME" >&2; exit 2; }

mkdir -p "$1"
work="$(cd "$1" && pwd)"
flow="$(cd "$FLOW_HOME" && pwd)"
case "$work/" in
  "$flow"/*) echo "run.sh: the work folder must lie outside \$FLOW_HOME" >&2; exit 2 ;;
esac

# Spinning OpenMP threads took global placement of this small block from 1 s
# to 30 s on a loaded machine, so idle threads sleep.
export OMP_WAIT_POLICY=PASSIVE

# Make runs in the work folder, so stray files of the tools land there too.
cd "$work"
make -f "$flow/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  NUM_CORES="$(nproc)" finish
