#!/usr/bin/env bash
# Usage: records/recentre/run.sh runs hybrid_ac with the fixed Cs of each
# variant tried for the trim range's re-centring (total fixed Cs of cells 1
# to 4 in fF), at the four corners and the four crossing corners.
set -euo pipefail
cd "$(dirname "$0")/../.."
python3 records/recentre/variant.py before 103.8 100.0 101.0 123.0
python3 records/recentre/variant.py banks_1_6 99.9 107.18 93.82 126.9
python3 records/recentre/variant.py ends_only 95.8 100.0 101.0 131.0
python3 records/recentre/variant.py inner_only 103.8 110.0 91.0 123.0
python3 records/recentre/variant.py chosen 103.8 105.9 95.1 123.0
