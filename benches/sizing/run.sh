#!/usr/bin/env bash
# Delay cell sizing tables
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run=${RUN_DIR:-$here/run}
jobs=${JOBS:-3}
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
mkdir -p "$run/cases" "$run/res"
run=$(cd "$run" && pwd)

# Sweep grid for the 1 ns search
sweep="0.250 0.275 0.300 0.325 0.350 0.400 0.450 0.550"
target=1.0e-9

# Print the .param line of a size set
sizeparams() {
  awk -v s="$1" '$1 == s {
    split("1 1 1 1 2 2 2 2", st, " ")
    split("wn wp wsn wsp wn wp wsn wsp", w, " ")
    line = ".param"
    for (i = 1; i <= 8; i++) {
      split($(i + 1), a, "x")
      n = w[i]; sub(/^w/, "n", n)
      line = line " " w[i] st[i] "=" a[1] " " n st[i] "=" a[2]
    }
    print line; found = 1 }
    END { if (!found) exit 1 }' "$here/sizes.txt"
}

# Print the total gate width of one unit in um
unitwidth() {
  awk -v s="$1" '$1 == s { t = 0
    for (i = 2; i <= 9; i++) { split($i, a, "x"); t += a[1] * a[2] }
    printf "%.1f", t }' "$here/sizes.txt"
}

# Run one case: name size corner temp vdd bias vb tg kp
runcase() {
  local name=$1 size=$2 corner=$3 temp=$4 vdd=$5 bias=$6 vb=$7 tg=$8 kp=$9
  local dir=$run/cases/$name kmir=0 vbpfix=0 tstop=5e-9 try
  case $bias in
    rails)  vb=$vdd ;;
    fixed)  vbpfix=$(awk -v a="$vdd" -v b="$vb" 'BEGIN { print a - b }') ;;
    mirror) kmir=1 ;;
  esac
  [ "$bias" = rails ] || tstop=40e-9
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  # A slow case whose line delay exceeds a third of the window runs again, four times longer.
  for try in 1 2 3; do
    cat > "$dir/deck.sp" <<EOT
* Case $name
.lib cornerMOSlv.lib mos_$corner
.options temp=$temp
.param vdd=$vdd vb=$vb kmir=$kmir vbpfix=$vbpfix tg=$tg kp=$kp tstop=$tstop
$(sizeparams "$size")
.include $here/bench.sp
.end
EOT
    (cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || true
    local res
    res=$(awk -v t="$tstop" '
      $2 == "=" && !($1 in v) { v[$1] = $3 }
      END {
        ok = (v["dfall"] ~ /^[0-9.e+-]+$/ && v["drise"] ~ /^[0-9.e+-]+$/)
        if (ok) ok = (v["dfall"] < t / 3 && v["drise"] < t / 3)
        printf "%s %s %s %s %s", (ok ? "ok" : "short"), v["dfall"], v["drise"], v["iref"], v["vbpv"] }' "$dir/ngspice.log")
    if [ "${res%% *}" = ok ] || [ $try = 3 ]; then
      echo "$name ${res#* } $tstop ${res%% *}" > "$run/res/$name"
      awk -v n="$name" -v f="${res#* }" 'BEGIN { split(f, a, " ")
        printf "  %-14s din rise %8.1f ps  din fall %8.1f ps\n", n, a[1] / 7e-12, a[2] / 7e-12 }'
      return
    fi
    tstop=$(awk -v t="$tstop" 'BEGIN { print t * 4 }')
  done
}
export -f runcase sizeparams
export run here

# Allow a single case from the command line
if [ "${1:-}" = case ]; then shift; runcase "$@"; exit; fi

runall() { printf '%s\n' "$@" | xargs -P "$jobs" -L 1 bash -c 'runcase "$@"' _; }

# List phase 1 cases
cases=()
for s in plan plan_fing equal chosen starve3 starve5 fanout2 large; do
  cases+=("st_$s $s ss -40 1.08 rails 0 1 1")
done
cases+=("tgoff_plan plan ss -40 1.08 rails 0 0 1" "tgoff_chosen chosen ss -40 1.08 rails 0 0 1")
cases+=("c_ss125 chosen ss 125 1.08 rails 0 1 1" "c_tt27 chosen tt 27 1.2 rails 0 1 1"
        "c_ffm40 chosen ff -40 1.32 rails 0 1 1" "c_ff125 chosen ff 125 1.32 rails 0 1 1")
for v in 0.70 0.55; do
  cases+=("fx_ss_$v chosen ss -40 1.08 fixed $v 1 1" "fx_ff_$v chosen ff 125 1.32 fixed $v 1 1")
done
for v in $sweep; do cases+=("sw_$v chosen ff 125 1.32 mirror $v 1 1"); done

echo "Running ${#cases[@]} cases, $jobs at a time, in $run"
runall "${cases[@]}"

# Read a result field: name field (1 dfall, 2 drise, 3 iref, 4 vbp, 5 tstop, 6 status)
res() { awk -v f="$2" '{ print $(f + 1) }' "$run/res/$1"; }

# Find vbn for a 1 ns faster unit
# Interpolates log delay linearly between the two sweep points around the target.
vstar=$(for v in $sweep; do
    echo "$v $(res sw_$v 1) $(res sw_$v 2)"
  done | awk -v t="$target" '
    { d = ($2 < $3 ? $2 : $3) / 7 }
    NR > 1 && (pd - t) * (d - t) <= 0 && !done {
      x = pv + (log(t) - log(pd)) / (log(d) - log(pd)) * ($1 - pv)
      printf "%.3f", x; done = 1 }
    { pv = $1; pd = d }
    END { if (!done) exit 1 }')
echo "Unit of 1 ns at ff 125 C near vbn = $vstar V"
runall "g3_nom chosen ff 125 1.32 mirror $vstar 1 1" "g3_fault chosen ff 125 1.32 mirror $vstar 1 4"

# Write the tables
ps() { awk -v x="$1" 'BEGIN { printf "%.1f", x / 7e-12 }'; }
slow() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.1f", (a > b ? a : b) / 7e-12 }'; }
ns() { awk -v x="$1" 'BEGIN { printf "%.3f", x / 7e-9 }'; }
fastns() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", (a < b ? a : b) / 7e-9 }'; }
row() { local f r; f=$(res "$1" 1); r=$(res "$1" 2); echo "$(ps "$f") | $(ps "$r") | $(slow "$f" "$r")"; }
rowns() { local f r; f=$(res "$1" 1); r=$(res "$1" 2); echo "$(ns "$f") | $(ns "$r") | $(fastns "$f" "$r")"; }

{
  echo "### Sizing steps, fully on, ss, 1.08 V, -40 C, gates on"
  echo
  echo "| size set | gate width per unit (um) | din rise (ps) | din fall (ps) | slower (ps) |"
  echo "| --- | --- | --- | --- | --- |"
  for s in plan plan_fing equal chosen starve3 starve5 fanout2 large; do
    echo "| $s | $(unitwidth $s) | $(row st_$s) |"
  done
  echo
  echo "### Mux gate state, fully on, ss, 1.08 V, -40 C"
  echo
  echo "| size set | gates | din rise (ps) | din fall (ps) | slower (ps) |"
  echo "| --- | --- | --- | --- | --- |"
  for s in plan chosen; do
    echo "| $s | on | $(row st_$s) |"
    echo "| $s | off | $(row tgoff_$s) |"
  done
  echo
  echo "### Chosen sizes, fully on, over corners"
  echo
  echo "| corner | vdd (V) | temp (C) | din rise (ps) | din fall (ps) | slower (ps) |"
  echo "| --- | --- | --- | --- | --- | --- |"
  echo "| ss | 1.08 | -40 | $(row st_chosen) |"
  echo "| ss | 1.08 | 125 | $(row c_ss125) |"
  echo "| tt | 1.20 | 27 | $(row c_tt27) |"
  echo "| ff | 1.32 | -40 | $(row c_ffm40) |"
  echo "| ff | 1.32 | 125 | $(row c_ff125) |"
  echo
  echo "### Chosen sizes, starved, vbp = vdd - vbn"
  echo
  echo "| corner | vbn (V) | vbp (V) | din rise (ns) | din fall (ns) | faster (ns) |"
  echo "| --- | --- | --- | --- | --- | --- |"
  for c in ss ff; do
    for v in 0.70 0.55; do
      case $c in ss) label="ss, 1.08 V, -40 C"; vd=1.08 ;; ff) label="ff, 1.32 V, 125 C"; vd=1.32 ;; esac
      echo "| $label | $v | $(awk -v a=$vd -v b=$v 'BEGIN { printf "%.2f", a - b }') | $(rowns fx_${c}_$v) |"
    done
  done
  echo
  echo "### Chosen sizes, vbn sweep with replica vbp, ff, 1.32 V, 125 C"
  echo
  echo "| vbn (V) | vbp (V) | replica current (uA) | din rise (ns) | din fall (ns) | faster (ns) |"
  echo "| --- | --- | --- | --- | --- | --- |"
  for v in $sweep; do
    echo "| $v | $(awk -v x="$(res sw_$v 4)" 'BEGIN { printf "%.3f", x }') | $(awk -v x="$(res sw_$v 3)" 'BEGIN { printf "%.2f", x * 1e6 }') | $(rowns sw_$v) |"
  done
  echo
  echo "### Fault wide_starving_pfet at vbn = $vstar V, ff, 1.32 V, 125 C"
  echo
  echo "| line | vbp (V) | replica current (uA) | din rise (ns) | din fall (ns) | faster (ns) |"
  echo "| --- | --- | --- | --- | --- | --- |"
  for c in nom fault; do
    echo "| $c | $(awk -v x="$(res g3_$c 4)" 'BEGIN { printf "%.3f", x }') | $(awk -v x="$(res g3_$c 3)" 'BEGIN { printf "%.2f", x * 1e6 }') | $(rowns g3_$c) |"
  done
  echo
  awk -v a="$(res g3_nom 1)" -v b="$(res g3_nom 2)" -v c="$(res g3_fault 1)" -v d="$(res g3_fault 2)" 'BEGIN {
    n = (a < b ? a : b) / 7e-9; f = (c < d ? c : d) / 7e-9
    printf "The faster unit drops from %.3f ns to %.3f ns (%.0f %%) with the fault.\n", n, f, 100 * (n - f) / n }'
  # Flag cases that never settled
  grep -l " short$" "$run"/res/* 2>/dev/null | sed 's|.*/|Did not settle: |' || true
} > "$run/tables.md"

echo
cat "$run/tables.md"
