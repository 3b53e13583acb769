#!/usr/bin/env bash
# Block's slow edge against the hand estimate
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run=${RUN_DIR:-/tmp/runs/edge_hand}
python=${PYTHON:-${PYTHON_EXE:-python3}}
cd "$root"
[ -f build/extracted/uwb_gate.spice ] || { echo "hand.sh: no build/extracted/uwb_gate.spice; run make first" >&2; exit 1; }
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Read one figure NAME = VALUE from a log, or stop
figure() {
  awk -v k="$1" '$1 == k && $2 == "=" { print $3; found = 1; exit } END { if (!found) exit 1 }' "$2" ||
    { echo "hand.sh: no figure $1 in $2" >&2; exit 1; }
}

# Run the block's edge bench at tt
echo "Edge bench of the block at tt"
rm -rf "$run/block"
signoff sim -j 1 --out "$run/block" signoff/uwb_timing.toml edge --corner tt > "$run/block.log" 2>&1 ||
  { echo "hand.sh: signoff sim failed ($run/block.log)" >&2; exit 1; }
slow=$(figure slow_ns "$run/block/spec/edge/tt/post.log")

# Run the ladder and charge decks on the gate-drive cell
echo "Ladder resistance and gate charge of uwb_gate at tt"
RUN_DIR=$run LABEL=cell PARTS=hand CORNERS=tt JOBS=2 PYTHON=$python \
  bash benches/gate/run.sh build/extracted/uwb_gate.spice > "$run/hand.log" 2>&1 ||
  { echo "hand.sh: benches/gate/run.sh failed ($run/hand.log)" >&2; exit 1; }
ohm=$(figure ladder_ohm "$run/cell/tt/ladder/ngspice.log")
farad=$(figure gate_ff "$run/cell/tt/charge/ngspice.log")

# Compare the slow edge with 2.2 R C
estimate=$(awk -v r="$ohm" -v c="$farad" 'BEGIN { printf "%.6g", 2.2 * r * c * 1e-15 * 1e9 }')
echo "ladder $ohm ohm, gate charge $farad fF over vdd, 2.2 R C = $estimate ns, block's slow edge $slow ns"
"$python" benches/agree.py slow_edge_block --ratio 1.5 "$slow" "$estimate"
