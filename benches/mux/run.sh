#!/usr/bin/env bash
# Mux, AND gate and pulse buffer benches
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run=${RUN_DIR:-$here/run}
jobs=${JOBS:-3}
arrangement=${ARRANGEMENT:-unit-plain-delay4}
codes=${CODES:-0 1 2 3 4 5 6 7}
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
mkdir -p "$run"
run=$(cd "$run" && pwd)
[ "$jobs" -le 3 ] || { echo "run.sh: at most 3 ngspice runs at a time" >&2; exit 1; }

# Split the arrangement into its line, tree and gate files
IFS=- read -r line tree gate <<< "$arrangement"
parts="$here/arrangements/taps_$line.sp $here/arrangements/tree_$tree.sp $here/arrangements/gate_$gate.sp"
for part in $parts; do
  [ -f "$part" ] || { echo "run.sh: no $part for arrangement $arrangement" >&2; exit 1; }
done

# Print the .param line of the line size set
lineparams() {
  awk '$1 == "layout" {
    split("1 1 1 1 2 2 2 2", st, " ")
    split("wn wp wsn wsp wn wp wsn wsp", w, " ")
    line = ".param"
    for (i = 1; i <= 8; i++) {
      split($(i + 1), a, "x")
      n = w[i]; sub(/^w/, "n", n)
      line = line " " w[i] st[i] "=" a[1] " " n st[i] "=" a[2]
    }
    print line }' "$here/../sizing/sizes.txt"
}

# Print the .param line of a block size set
blockparams() {
  awk -v s="$1" '$1 == s { $1 = ".param"; print; found = 1 } END { if (!found) exit 1 }' "$here/sizes.txt"
}

# Read the corners of the specification
source "$here/../corners.sh"

# Run one bench: bench size corner steps, then any name=value parameters
# Each parameter adds a folder level, so group=3 runs in .../CORNER/group3.
runbench() {
  local bench=$1 size=$2 cor=$3 steps=$4 mos res temp vdd start=$SECONDS
  shift 4
  read -r mos res temp vdd <<< "$(corner "$cor")"
  local dir=$run/$bench/$arrangement/$size/$cor extra=""
  for assignment in "$@"; do
    dir=$dir/${assignment/=/}
    extra="$extra.param $assignment"$'\n'
  done
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  cat > "$dir/deck.sp" <<EOT
* $bench bench, $size, $cor
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$res
.options temp=$temp
.param vdd=$vdd steps=$steps
$(lineparams)
$(blockparams "$size")
$extra$(printf '.include %s\n' $parts)
.control
set codes = ( $codes )
.endc
.include $here/$bench.sp
.end
EOT
  (cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || true
  echo "$bench $arrangement $size $cor $* $((SECONDS - start)) s" | tee "$dir/time"
}
export -f runbench lineparams blockparams corner
export run here arrangement codes parts

runall() { printf '%s\n' "$@" | xargs -P "$jobs" -L 1 bash -c 'runbench "$@"' _; }

# Allow a single bench, or the eight pair groups of one size and corner, from the command line
case ${1:-} in
  case) shift; runbench "$@" ;;
  pairs)
    [ $# -ge 4 ] || { echo "usage: run.sh pairs SIZE CORNER STEPS [name=value]..." >&2; exit 1; }
    size=$2 cor=$3 steps=$4
    shift 4
    groups=()
    for group in 0 1 2 3 4 5 6 7; do groups+=("pairs $size $cor $steps group=$group $*"); done
    runall "${groups[@]}" ;;
esac
