#!/usr/bin/env bash
# Isolation of the rf bench against an AC run at the same off points
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
python=${PYTHON_EXE:-python3}
usage="usage: ac.sh RUN_FOLDER [OUT_FOLDER]"
[ $# -ge 1 ] && [ $# -le 2 ] || { echo "ac.sh: $usage" >&2; exit 1; }
[ -d "$1" ] || { echo "ac.sh: no folder $1" >&2; exit 1; }
run=$(cd "$1" && pwd)
out=${2:-$run/ac}

# Read the deck and start-up file of the signoff run
# signoff writes RUN/spec/rf/CORNER/run.sp and its start-up file in RUN/spice.
init=$run/../../../spice
for file in "$run/run.sp" "$run/cells.spice" "$run/post.log" "$init/.spiceinit"; do
  [ -f "$file" ] || { echo "ac.sh: no $file (give the folder of one corner of a signoff sim run of the rf bench)" >&2; exit 1; }
done
grep -q '^\.control' "$run/run.sp" && grep -q '^\.endc' "$run/run.sp" ||
  { echo "ac.sh: $run/run.sp has no control block" >&2; exit 1; }

# Write the deck with an AC control block
# The circuit, models and parameters are the run's own; the carrier's AC source drives
# 1 V behind 50 ohm, so the matched through level is 0.5 V.
mkdir -p "$out"
ln -sf "$run/cells.spice" "$out/cells.spice"
{
  sed -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' "$run/run.sp"
  cat <<'EOT'
.control
set num_threads=1
option noinit
alterparam acvolts = 1
reset
let supply = @vvdd[dc]
compose rsel2_bits values 0 0 0 0 1 1 1 1
compose rsel1_bits values 0 0 1 1 0 0 1 1
compose rsel0_bits values 0 1 0 1 0 1 0 1
foreach code 0 1 2 3 4 5 6 7
  let level = rsel2_bits[$code] * supply
  alter vrsel2 dc = $&level
  let level = rsel1_bits[$code] * supply
  alter vrsel1 dc = $&level
  let level = rsel0_bits[$code] * supply
  alter vrsel0 dc = $&level
  ac lin 1 4e9 4e9
  let ac_off_rsel{$code}_db = 20 * log10(0.5 / mag(v(rfout)))
  print ac_off_rsel{$code}_db
end
quit
.endc
.end
EOT
} > "$out/ac.sp"

# Run the AC deck
echo "Running $out/ac.sp"
# Line buffering keeps ngspice's warnings on stderr out of the printed numbers.
(cd "$out" && SPICE_USERINIT_DIR=$init OMP_NUM_THREADS=1 stdbuf -oL ngspice -b ac.sp > ac.log 2>&1) ||
  { echo "ac.sh: ngspice failed, see $out/ac.log" >&2; exit 1; }
if grep -E '^(Error|ERROR)|[Ee]rror:' "$out/ac.log" >&2; then
  echo "ac.sh: ngspice reported an error, see $out/ac.log" >&2
  exit 1
fi

# Compare with the run's DFT figures
"$python" "$here/agreement.py" --db 1 "$run/post.log" "$out/ac.log"
