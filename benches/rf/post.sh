#!/usr/bin/env bash
# Isolation and insertion loss of the rf bench
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
python=${PYTHON_EXE:-python3}
usage="usage: post.sh [RUN_FOLDER], or run by signoff, which sets SIGNOFF_DIR"
[ $# -le 1 ] || { echo "post.sh: $usage" >&2; exit 1; }
folder=${1:-${SIGNOFF_DIR:-}}
[ -n "$folder" ] || { echo "post.sh: $usage" >&2; exit 1; }
[ -d "$folder" ] || { echo "post.sh: no folder $folder" >&2; exit 1; }
periods=${PERIODS:-0}
[[ $periods =~ ^[01]$ ]] || { echo "post.sh: PERIODS is 0 or 1, not $periods" >&2; exit 1; }

# Read 4 carrier cycles from 1 ns off and from 7.5 ns on
# benches/rf.sch runs one period past each window, which PERIODS=1 reads instead.
window() {
  awk -v start="$1" -v periods="$periods" 'BEGIN { start += periods * 0.25e-9; printf "%.6g %.6g", start, start + 1e-9 }'
}
"$python" "$here/../carrier.py" --frequency 4e9 --window $(window 1e-9) --through 0.2 --worst isolation_db \
  "$folder"/off_rsel{0,1,2,3,4,5,6,7}.txt
"$python" "$here/../carrier.py" --frequency 4e9 --window $(window 7.5e-9) --through 0.2 --worst insertion_loss_db \
  "$folder/on.txt"
