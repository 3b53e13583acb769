#!/usr/bin/env bash
# Trim DAC sizing and width study
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run=${RUN_DIR:-$here/run}
jobs=${JOBS:-3}
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
mkdir -p "$run"
run=$(cd "$run" && pwd)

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

# Print the DAC parameters of a size set
dacparams() {
  awk -v s="$1" '$1 == s { $1 = ""; print; found = 1 } END { if (!found) exit 1 }' "$here/dac_sizes.txt"
}

# Read the corners of the specification
source "$here/../corners.sh"

# Run one delay case: size corner code
delaycase() {
  local size=$1 cor=$2 code=$3 mos res temp vdd try tstop
  read -r mos res temp vdd <<< "$(corner "$cor")"
  local name=${size}_${cor}_$code dir=$run/$size/$cor/$code
  case $code in 7|6|5) tstop=10e-9 ;; 4|3) tstop=30e-9 ;; *) tstop=80e-9 ;; esac
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  # A case whose slower tap7 edge lands in the last third of its half window runs again, four times longer.
  for try in 1 2 3; do
    cat > "$dir/deck.sp" <<EOT
* Case $name
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$res
.options temp=$temp
.param vdd=$vdd b0=$((code & 1)) b1=$((code >> 1 & 1)) b2=$((code >> 2 & 1)) tstop=$tstop
$(lineparams)
xdac b0 b1 b2 vbn vbp vddb 0 bias_dac $(dacparams "$size")
.include $here/bench.sp
.end
EOT
    (cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || true
    if python3 "$here/width_study.py" check "$dir/ngspice.log" "$tstop" > /dev/null 2>&1 || [ $try = 3 ]; then
      break
    fi
    tstop=$(awk -v t="$tstop" 'BEGIN { print t * 4 }')
  done
  python3 "$here/width_study.py" line "$dir/ngspice.log" "$size" "$cor" "$code" || echo "$size $cor $code failed"
}
export -f delaycase lineparams dacparams corner
export run here

# Allow a single case from the command line
if [ "${1:-}" = case ]; then shift; delaycase "$@"; exit; fi

runall() { printf '%s\n' "$@" | xargs -P "$jobs" -L 1 bash -c 'delaycase "$@"' _; }

# Sweep every code at the given corners: size corner...
sweep() {
  local size=$1 c code cases=()
  shift
  for c in "$@"; do for code in 0 1 2 3 4 5 6 7; do cases+=("$size $c $code"); done; done
  echo "Running ${#cases[@]} delay cases of $size, $jobs at a time, in $run"
  runall "${cases[@]}" | tee "$run/$size.results"
  python3 "$here/width_study.py" delays "$run/$size.results" "$size" "$@" > "$run/$size.delays.md"
}

# Run one start-up case: size corner name vstart tramp tsw tstop from_code to_code
startcase() {
  local size=$1 cor=$2 name=$3 vstart=$4 tramp=$5 tsw=$6 tstop=$7 from=$8 to=$9 mos res temp vdd
  read -r mos res temp vdd <<< "$(corner "$cor")"
  local dir=$run/$size/start/$cor/$name event
  [ "$vstart" = vdd ] && vstart=$vdd
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  cat > "$dir/deck.sp" <<EOT
* Start-up case $name
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$res
.options temp=$temp
.param vdd=$vdd vstart=$vstart tramp=$tramp tsw=$tsw tstop=$tstop tsteps=20000
.param a0=$((from & 1)) a1=$((from >> 1 & 1)) a2=$((from >> 2 & 1)) c0=$((to & 1)) c1=$((to >> 1 & 1)) c2=$((to >> 2 & 1))
$(lineparams)
xdac b0 b1 b2 vbn vbp vddb 0 bias_dac $(dacparams "$size")
.include $here/startup.sp
.end
EOT
  (cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || true
  event=$tsw
  [ "$from" = "$to" ] && event=$tramp
  python3 "$here/width_study.py" settle "$dir/bias.dat" "$event" "$cor" "$name" "$from" "$to" || echo "$cor $name $from $to failed"
}
export -f startcase

# Start-up and code changes at the given corners: size corner...
start() {
  local size=$1 c code pair cases=()
  shift
  for c in "$@"; do
    for code in 0 1 2 3 4 5 6 7; do cases+=("$size $c ramp$code 0 1e-6 3e-6 3e-6 $code $code"); done
    for pair in 07 70 34 67 76; do
      cases+=("$size $c step$pair vdd 1e-9 1e-7 2.1e-6 ${pair:0:1} ${pair:1:1}")
    done
  done
  echo "Running ${#cases[@]} start-up cases of $size, $jobs at a time, in $run"
  printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -L 1 bash -c 'startcase "$@"' _ | tee "$run/$size.start"
}

# Run what the command line asks: sweep SIZE [CORNER...], start SIZE [CORNER...], or everything for chosen
all="tt ssc ssh ffc ffh"
case ${1:-} in
  sweep) size=$2; shift 2; sweep "$size" ${*:-$all}; cat "$run/$size.delays.md" ;;
  start)
    size=$2; shift 2
    start "$size" ${*:-tt ssc ffh}
    python3 "$here/width_study.py" starts "$run/$size.results" "$size" "$run/$size.start" | tee "$run/$size.start.md" || true
    ;;
  "")
    sweep chosen $all
    start chosen tt ssc ffh
    python3 "$here/width_study.py" starts "$run/chosen.results" chosen "$run/chosen.start" > "$run/chosen.start.md" || true
    python3 "$here/width_study.py" study "$run/chosen.results" chosen $all > "$run/chosen.study" || true
    cat "$run/chosen.delays.md" "$run/chosen.start.md" "$run/chosen.study"
    ;;
  *) echo "run.sh: unknown command $1" >&2; exit 1 ;;
esac
