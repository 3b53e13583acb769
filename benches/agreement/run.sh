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
long_steps=${LONG_STEPS:-0}
limit_ps=${LIMIT_PS:-0.1}
python=${PYTHON:-${PYTHON_EXE:-python3}}
corners=${*:-tt ss_cold}
config=signoff/uwb_timing.toml

[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: bad JOBS $jobs" >&2; exit 1; }
[[ $long_steps =~ ^[0-9]+$ ]] || { echo "run.sh: bad LONG_STEPS $long_steps" >&2; exit 1; }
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

# Rerun the width decks per code at LONG_STEPS steps, to part step error from the merge
if [ "$long_steps" -gt 0 ] && [[ " $benches " == *" width "* ]]; then
  long=()
  for corner_name in $corners; do
    for netlist in merged magic; do
      for code in 0 1 2 3 4 5 6 7; do
        short=$run/$netlist/width_$corner_name
        folder=$run/long/$netlist/${corner_name}_c$code
        mkdir -p "$folder"
        cp "$short/spec/width/$corner_name/cells.spice" "$short/spice/.spiceinit" "$folder/"
        sed -e "s/^compose steps values .*/compose steps values $(printf "$long_steps %.0s" 1 2 3 4 5 6 7 8)/" \
          -e "s/^foreach code 0 1 2 3 4 5 6 7$/foreach code $code/" \
          "$short/spec/width/$corner_name/run.sp" > "$folder/run.sp"
        grep -q "^foreach code $code$" "$folder/run.sp" || { echo "run.sh: the width deck has no code loop to narrow" >&2; exit 1; }
        long+=("$folder")
      done
    done
  done
  printf '%s\n' "${long[@]}" | xargs -P "$jobs" -I{} bash -c \
    'cd {} && ngspice -b run.sp > run.log 2>&1 && echo "long form {} done" || { echo "run.sh: long form {} failed" >&2; exit 1; }'
  for corner_name in $corners; do
    for netlist in merged magic; do
      folder=$run/long/$netlist/$corner_name
      mkdir -p "$folder"
      cat "$run/long/$netlist/${corner_name}"_c[0-7]/run.log > "$folder/run.log"
      "$python" "$root/benches/width.py" "$folder/run.log" > "$folder/post.log"
    done
    echo "== width at $corner_name, $long_steps steps a code, merged against Magic's netlist"
    "$python" "$root/benches/same_figures.py" "$limit_ps" "$run/long/merged/$corner_name" "$run/long/magic/$corner_name" || status=1
  done
fi
exit $status
