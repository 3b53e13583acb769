#!/usr/bin/env bash
# Settling of the rf bench's windows
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
python=${PYTHON_EXE:-python3}
usage="usage: settle.sh RUN_FOLDER..."
[ $# -ge 1 ] || { echo "settle.sh: $usage" >&2; exit 1; }

# Print a figure NAME = VALUE from a text, or fail
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found++ } END { if (found != 1) exit 1 }' <<< "$2"
}

# Compare each figure with the window one carrier period later
status=0
compared=0
for folder in "$@"; do
  echo "Settling in $folder"
  if ! now=$(bash "$here/post.sh" "$folder") || ! later=$(PERIODS=1 bash "$here/post.sh" "$folder"); then
    echo "settle.sh: FAIL the post step failed in $folder" >&2
    status=1
    continue
  fi
  for name in off_rsel0_db off_rsel1_db off_rsel2_db off_rsel3_db off_rsel4_db off_rsel5_db off_rsel6_db off_rsel7_db on_db; do
    if ! first=$(figure "$name" "$now") || ! second=$(figure "$name" "$later"); then
      echo "settle.sh: FAIL no single $name in $folder" >&2
      status=1
      continue
    fi
    "$python" "$here/../agree.py" "$name" --db 0.1 "$first" "$second" || status=1
    compared=$((compared + 1))
  done
done
[ $status = 0 ] && echo "settle.sh: $compared figures in $# folders within 0.1 dB of the window one period later"
exit $status
