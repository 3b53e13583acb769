#!/usr/bin/env bash
# Agreement of the merged netlist with Magic's own
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run=${RUN_DIR:-/tmp/runs/agreement}
jobs=${JOBS:-2}
benches=${BENCHES:-delay width}
limit_ps=${LIMIT_PS:-0.1}
python=${PYTHON:-${PYTHON_EXE:-python3}}
corners=${*:-tt ss_cold}
config=signoff/uwb_timing.toml

[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: bad JOBS $jobs" >&2; exit 1; }
source "$here/../corners.sh"
for corner_name in $corners; do corner "$corner_name" > /dev/null; done
cd "$root"
for cell in uwb_timing uwb_gate; do
  [ -f "build/merged/$cell.spice" ] || { echo "run.sh: no build/merged/$cell.spice; run make first" >&2; exit 1; }
done
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Simulate each bench at each corner on both netlists, one thread a run
cases=()
for corner_name in $corners; do
  for bench in $benches; do
    cases+=("merged $bench $corner_name" "magic $bench $corner_name")
  done
done
# Clearing the merged netlists makes signoff simulate Magic's own extraction
simulate() {
  local netlist=$1 bench=$2 corner_name=$3 out=$run/$1/$2_$3 start
  local options=()
  [ "$netlist" = magic ] && options=(-D timing_merged= -D gate_merged=)
  mkdir -p "$run/$netlist"
  rm -rf "$out"
  start=$(date +%s)
  if signoff sim -j 1 --out "$out" "${options[@]}" "$config" "$bench" --corner "$corner_name" > "$out.log" 2>&1; then
    echo "simulated $bench at $corner_name on the $netlist netlist in $(( $(date +%s) - start )) s"
  else
    echo "run.sh: signoff sim of $bench at $corner_name on the $netlist netlist failed ($out.log)" >&2
    return 1
  fi
}
export -f simulate
export run config
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -I{} bash -c 'simulate {}'

# Compare every figure
status=0
for corner_name in $corners; do
  for bench in $benches; do
    echo "== $bench at $corner_name, merged against Magic's netlist"
    "$python" "$root/benches/same_figures.py" "$limit_ps" \
      "$run/merged/${bench}_$corner_name/spec/$bench/$corner_name" \
      "$run/magic/${bench}_$corner_name/spec/$bench/$corner_name" || status=1
  done
done

exit $status
