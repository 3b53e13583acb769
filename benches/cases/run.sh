#!/usr/bin/env bash
# Edge case benches of uwb_timing
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
usage="usage: run.sh pairs|burst NETLIST CORNER [name=value]..."
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run=${RUN_DIR:-/tmp/runs/cases}
jobs=${JOBS:-3}
gate=${GATE:-gate}
codes=${CODES:-0 7}
[ "$jobs" -le 3 ] || { echo "run.sh: at most 3 ngspice runs at a time" >&2; exit 1; }
[ $# -ge 3 ] || { echo "$usage" >&2; exit 1; }
bench=$1 netlist=$2 cor=$3
shift 3
case $bench in pairs|burst) ;; *) echo "$usage" >&2; exit 1 ;; esac
[ -f "$netlist" ] || { echo "run.sh: no netlist $netlist" >&2; exit 1; }
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
label=${LABEL:-$(basename "$(dirname "$netlist")")}
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Read the corners of the specification
source "$here/../corners.sh"
conditions=$(corner "$cor")
read -r mos res temp vdd <<< "$conditions"

# Map the block's ports, in the netlist's own order, onto the bench's nets
ports=$(awk 'tolower($1) == ".subckt" && $2 == "uwb_timing" { for (i = 3; i <= NF; i++) printf "%s ", $i; exit }' "$netlist")
[ -n "$ports" ] || { echo "run.sh: no .subckt uwb_timing in $netlist" >&2; exit 1; }
instance="xdut"
for port in $ports; do
  case $port in
    din|pulse|vdd) net=$port ;;
    vss) net=0 ;;
    trim\[[0-2]\]|sel1\[[0-2]\]|sel2\[[0-2]\]) net=${port%%\[*}_${port:${#port}-2:1} ;;
    *) echo "run.sh: $netlist has a port $port that the benches do not drive" >&2; exit 1 ;;
  esac
  instance="$instance $net"
done
for port in din 'trim[2]' 'trim[1]' 'trim[0]' 'sel1[2]' 'sel1[1]' 'sel1[0]' 'sel2[2]' 'sel2[1]' 'sel2[0]' pulse vdd vss; do
  [[ " $ports " == *" $port "* ]] || { echo "run.sh: $netlist has no port $port" >&2; exit 1; }
done
instance="$instance uwb_timing"

# Take each cell the netlist does not define from views/
defined=$(awk 'tolower($1) == ".subckt" { print $2 }' "$netlist")
cells=""
for view in "$root"/views/*.spice; do
  name=$(awk 'tolower($1) == ".subckt" { print $2; exit }' "$view")
  grep -qx "$name" <<< "$defined" || cells="$cells.include $view"$'\n'
done

# Write and run one case deck: its own folder, the kit's .spiceinit, one thread
# A setting given on the command line adds a folder level, so code=0 runs in .../CORNER/code0.
runcase() {
  local dir=$run/$label/$bench/$cor extra="" start=$SECONDS assignment
  for assignment in "$@"; do
    dir=$dir/${assignment/=/}
    extra="$extra.param $assignment"$'\n'
  done
  for assignment in $defaults; do
    [[ " $* " == *" ${assignment%%=*}="* ]] || extra="$extra.param $assignment"$'\n'
  done
  mkdir -p "$dir"
  rm -f "$dir/ngspice.log" "$dir/time"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  cat > "$dir/deck.sp" <<EOT
* $bench bench, $label, $cor
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$res
.options temp=$temp
.param vdd=$vdd
$extra.include $netlist
$cells
$instance
.control
set gate = xdut.$gate
.endc
.include $here/$bench.sp
.end
EOT
  (cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || true
  echo "$bench $label $cor $* $((SECONDS - start)) s" | tee "$dir/time"
}
export -f runcase
export run here label bench cor mos res temp vdd cells instance netlist gate

# Run the pairs as eight decks of one sel1, the burst as one deck a code
# xargs -L joins a line that ends in a blank to the next, so no case line may end in one.
cases=()
case $bench in
  pairs)
    defaults="code=7 steps=16000 window=16n high=8n"
    for group in 0 1 2 3 4 5 6 7; do cases+=("group=$group${*:+ $*}"); done ;;
  burst)
    defaults="steps=30000 period=100n high=50n"
    for code in $codes; do cases+=("code=$code${*:+ $*}"); done ;;
esac
export defaults
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -L 1 bash -c 'runcase "$@"' _
