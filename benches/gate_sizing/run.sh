#!/usr/bin/env bash
# Gate drive sizing tables
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run=${RUN_DIR:-$here/run}
jobs=${JOBS:-3}
steps=${STEPS:-5000}
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
[ "$jobs" -le 3 ] || { echo "run.sh: at most 3 ngspice runs at a time" >&2; exit 1; }
mkdir -p "$run/cases" "$run/res"
run=$(cd "$run" && pwd)

# Read the corners of the specification
source "$here/../corners.sh"

# Print one inverter instance: name in out fingers [form]
inverter() {
  [[ $4 =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: bad finger count '$4' for $1" >&2; return 1; }
  local parity=even kind=inverter
  [ $(($4 % 2)) = 0 ] || parity=odd
  case ${5:-starved} in
    starved) ;;
    plain) kind=plain ;;
    *) echo "run.sh: unknown inverter form '$5' for $1" >&2; return 1 ;;
  esac
  echo "x$1 $2 $3 vdd vss ${kind}_$parity f=$4"
}

# Print the subckt drive of a driver set
# Counted from pulse_in, the series gate sees an even number of inversions and the shunt gate an odd number.
drive() {
  local line input series shunt form count node k path out
  local -a stages
  line=$(awk -v s="$1" '$1 == s { print $2, $3, $4, ($5 == "" ? "starved" : $5); found = 1 }
    END { if (!found) exit 1 }' "$here/sizes.txt") || { echo "run.sh: no driver set $1" >&2; return 1; }
  read -r input series shunt form <<< "$line"
  echo ".subckt drive pulse_in drive drive_shunt vdd vss"
  inverter input pulse_in buffered "$input" "$form" || return 1
  for path in series shunt; do
    out=$([ $path = series ] && echo drive || echo drive_shunt)
    IFS=, read -ra stages <<< "${!path}"
    count=${#stages[@]}
    if { [ $path = series ] && [ $((count % 2)) = 0 ]; } || { [ $path = shunt ] && [ $((count % 2)) = 1 ]; }; then
      echo "run.sh: driver set $1 gives the $path gate the wrong sense" >&2; return 1
    fi
    node=buffered
    for ((k = 1; k <= count; k++)); do
      if [ $k = $count ]; then
        inverter $path$k $node $out "${stages[$((k - 1))]}" "$form" || return 1
      else
        inverter $path$k $node $path$k "${stages[$((k - 1))]}" "$form" || return 1
        node=$path$k
      fi
    done
  done
  echo ".ends"
}

# Print a ladder subckt: name order bodies-per-unit body-length bypass-fingers
# The order lists the segments from a to y in units (124, 421 and so on), and the
# segment of 2^k units sits across the bypass gate of bit k. The fingers are one count for
# all three gates or three counts from a to y (28/20/12).
ladder() {
  local name=$1 order=$2 bodies=$3 l=$4 position units bit count b from to node next
  local -a fingers
  IFS=/ read -ra fingers <<< "$5"
  [ ${#fingers[@]} = 3 ] || fingers=("${fingers[0]}" "${fingers[0]}" "${fingers[0]}")
  [[ ${fingers[*]} =~ ^[1-9][0-9]*( [1-9][0-9]*){2}$ && $bodies =~ ^[1-9][0-9]*$ ]] ||
    { echo "run.sh: bad ladder $2 $3 $4 $5" >&2; return 1; }
  echo ".subckt $name a y on0 on1 on2 off0 off1 off2 vdd vss"
  for position in 0 1 2; do
    units=${order:$position:1}
    bit=$(( units == 4 ? 2 : units - 1 ))
    count=$((units * bodies))
    from=$([ $position = 0 ] && echo a || echo s$position)
    to=$([ $position = 2 ] && echo y || echo s$((position + 1)))
    node=$from
    for ((b = 1; b <= count; b++)); do
      next=$([ $b = $count ] && echo $to || echo r${position}_$b)
      echo "xr${position}_$b $node $next vss rppd w=0.5u l=${l}u b=0"
      node=$next
    done
    echo "xb$position $from $to on$bit off$bit vdd vss bypass f=${fingers[$position]}"
  done
  echo ".ends"
}

# Halve each finger count of a bypass list, rounding up
halve() { awk -v f="$1" 'BEGIN { n = split(f, a, "/"); for (i = 1; i <= n; i++) printf "%s%d", (i > 1 ? "/" : ""), (a[i] + 1) / 2 }'; }

# Run one case: name driver order bypass-fingers body-length bodies corner rsel [wire-fF [shunt-length]]
# The shunt ladder has half the bypass fingers and twice the bodies per unit.
runcase() {
  local name=$1 driver=$2 order=$3 fingers=$4 l=$5 bodies=$6 cor=$7 rsel=$8 wire=${9:-10} shunt_l=${10:-$5}
  local conditions mos res temp vdd circuit dir=$run/cases/$name
  mkdir -p "$dir"
  rm -f "$dir/ngspice.log"

  # Write the deck, or record a case that cannot be built as failed
  if ! conditions=$(corner "$cor") || ! [[ $rsel =~ ^[0-7]$ && $order =~ ^(124|142|214|241|412|421)$ ]] ||
     ! circuit=$(drive "$driver" && ladder ladder_series "$order" "$bodies" "$l" "$fingers" &&
                 ladder ladder_shunt "$order" $((2 * bodies)) "$shunt_l" "$(halve "$fingers")"); then
    echo "run.sh: case $name cannot be built" >&2
    echo "$name$(printf ' nan%.0s' {1..14}) failed" > "$run/res/$name"
    echo "  $name failed"
    return 0
  fi
  read -r mos res temp vdd <<< "$conditions"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  cat > "$dir/deck.sp" <<EOT
* Case $name
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$res
.options temp=$temp
.param vdd=$vdd cwire=${wire}e-15 tdelay=3n thold=10n tstop=25n steps=$steps
.param bypass0=$((1 - (rsel & 1))) bypass1=$((1 - (rsel >> 1 & 1))) bypass2=$((1 - (rsel >> 2 & 1)))
$circuit
.include $here/bench.sp
.end
EOT
  (cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || true

  # Keep the figures, and mark a case with a missing figure or an unsettled gate
  awk -v n="$name" -v vdd="$vdd" '
    $2 == "=" && !($1 in v) { v[$1] = $3 }
    END {
      split("gate_rise gate_fall shunt_rise shunt_fall gate_on shunt_off gate_off shunt_on " \
        "gate_high shunt_low gate_low shunt_high series_current shunt_current", k, " ")
      line = n; status = "ok"
      for (i = 1; i <= 14; i++) {
        x = v[k[i]]
        if (x !~ /^-?[0-9.]+e[+-][0-9]+$/) { x = "nan"; status = "failed" }
        line = line " " x
      }
      if (status == "ok" && (v["gate_high"] < 0.99 * vdd || v["shunt_high"] < 0.99 * vdd ||
          v["gate_low"] > 0.01 * vdd || v["shunt_low"] > 0.01 * vdd)) status = "unsettled"
      print line, status }' "$dir/ngspice.log" > "$run/res/$name"
  awk '$16 == "failed" { print "  " $1 " failed"; next }
    { printf "  %-16s gate rise %7.1f fall %7.1f ps, shunt rise %7.1f fall %7.1f ps %s\n",
    $1, $2 * 1e12, $3 * 1e12, $4 * 1e12, $5 * 1e12, ($16 == "ok" ? "" : $16) }' "$run/res/$name"
}
export -f runcase corner drive inverter ladder halve
export run here steps

# Allow a single case from the command line
if [ "${1:-}" = case ]; then
  shift
  runcase "$@"
  [ "$(awk '{ print $NF }' "$run/res/$1")" = ok ]
  exit
fi

runall() { printf '%s\n' "$@" | xargs -P "$jobs" -L 1 bash -c 'runcase "$@"' _; }

# Chosen sizes
driver=q40
order=124
bypass=20
length=1.3
bodies=1
shunt_length=1.15

drivers="p16 p32 p48 p64 q32 q40 q48"
uniform="4 8 12 16 20 24 32"
graded="24/16/12 28/20/12 32/24/16 36/24/12"
lengths="1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7"
corners="tt ss_cold ss_hot ff_cold ff_hot"
wires="0 10 20 40"
orders="124 142 214 241 412 421"

# List the cases
cases=()
for d in $drivers; do
  for b in $uniform; do cases+=("s1_${d}_$b $d $order $b $length $bodies ss_hot 0"); done
done
for d in p32 p48; do
  for g in $graded; do cases+=("s1_${d}_${g//\//_} $d $order $g $length $bodies ss_hot 0"); done
done
for l in $lengths; do
  for c in ff_cold ff_hot; do cases+=("s2_${l}_$c $driver $order $bypass $l $bodies $c 7"); done
done
for c in $corners; do
  for r in 0 7; do cases+=("s3_${c}_$r $driver $order $bypass $length $bodies $c $r 10 $shunt_length"); done
  cases+=("r6_$c $driver $order $bypass $length $bodies $c 7 10 $length")
done
for r in 1 2 3 4 5 6; do cases+=("s3_tt_$r $driver $order $bypass $length $bodies tt $r 10 $shunt_length"); done
for o in $orders; do
  [ "$o" = "$order" ] && continue
  for r in 0 1 2 3 4 5 6 7; do cases+=("order_${o}_$r $driver $o $bypass $length $bodies tt $r 10 $shunt_length"); done
done
for w in $wires; do
  [ "$w" = 10 ] && continue
  cases+=("cw_${w}_ss_hot $driver $order $bypass $length $bodies ss_hot 0 $w $shunt_length" "cw_${w}_ff_cold $driver $order $bypass $length $bodies ff_cold 7 $w $shunt_length")
done

rm -f "$run"/res/*
echo "Running ${#cases[@]} cases, $jobs at a time, in $run"
runall "${cases[@]}"

# Read result fields of a case: 1 to 4 gate rise, gate fall, shunt rise, shunt fall,
# 5 to 8 gate on, shunt off, gate off, shunt on (pulse_in to the gate at vdd/2),
# 13 and 14 the currents of the series and shunt ladder copies at 0.1 V
field() { awk -v f="$2" '{ print $(f + 1) }' "$run/res/$1"; }
ps() { awk -v x="$1" 'BEGIN { if (x == "nan") print "failed"; else printf "%.1f", x * 1e12 }'; }
ns() { awk -v x="$1" 'BEGIN { if (x == "nan") print "failed"; else printf "%.3f", x * 1e9 }'; }
slower() { awk -v a="$(field "$1" 1)" -v b="$(field "$1" 2)" 'BEGIN {
  if (a == "nan" || b == "nan") print "failed"; else printf "%.1f", (a > b ? a : b) * 1e12 }'; }
faster() { awk -v a="$(field "$1" 1)" -v b="$(field "$1" 2)" 'BEGIN {
  if (a == "nan" || b == "nan") print "failed"; else printf "%.3f", (a < b ? a : b) * 1e9 }'; }
kohm() { awk -v i="$(field "$1" "$2")" 'BEGIN { if (i == "nan" || i <= 0) print "failed"; else printf "%.2f", 0.1 / i / 1000 }'; }
edges() { echo "$(ns "$(field "$1" 1)") | $(ns "$(field "$1" 2)") | $(ns "$(field "$1" 3)") | $(ns "$(field "$1" 4)")"; }
# Write the tables
{
  echo "### Step 1: slower edge at gate, rsel 0, ss, 1.08 V, 125 C (ps)"
  echo
  echo "| bypass fingers | $(echo $drivers | sed 's/ / | /g') |"
  echo "| --- |$(for d in $drivers; do printf ' --- |'; done)"
  for b in $uniform; do
    printf '| %s |' "$b"
    for d in $drivers; do printf ' %s |' "$(slower s1_${d}_$b)"; done
    echo
  done
  echo
  echo "### Step 1: graded bypass gates, rsel 0, ss, 1.08 V, 125 C"
  echo
  echo "| driver | bypass fingers | gate rise (ps) | gate fall (ps) | slower (ps) |"
  echo "| --- | --- | --- | --- | --- |"
  for d in p32 p48; do
    for g in $graded; do
      n=s1_${d}_${g//\//_}
      echo "| $d | $g | $(ps "$(field $n 1)") | $(ps "$(field $n 2)") | $(slower $n) |"
    done
  done
  echo
  echo "### Step 2: unit length, rsel 7, ff, 1.32 V, bcs"
  echo
  echo "| l (um) | ladder at -40 C (kohm) | -40 C rise (ns) | -40 C fall (ns) | 125 C rise (ns) | 125 C fall (ns) | faster at the worse corner (ns) |"
  echo "| --- | --- | --- | --- | --- | --- | --- |"
  for l in $lengths; do
    cold=s2_${l}_ff_cold hot=s2_${l}_ff_hot
    echo "| $l | $(kohm $cold 13) | $(ns "$(field $cold 1)") | $(ns "$(field $cold 2)") | $(ns "$(field $hot 1)") | $(ns "$(field $hot 2)") |" \
      "$(awk -v a="$(faster $cold)" -v b="$(faster $hot)" 'BEGIN {
        if (a == "failed" || b == "failed") print "failed"; else printf "%.3f", (a < b ? a : b) }') |"
  done
  echo
  echo "### Step 3: chosen sizes over corners"
  echo
  echo "| corner | rsel | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |"
  echo "| --- | --- | --- | --- | --- | --- |"
  for r in 0 7; do
    for c in $corners; do echo "| $(corner_label $c) | $r | $(edges s3_${c}_$r) |"; done
  done
  echo
  echo "### Step 3: ladder resistance at rsel 7"
  echo
  echo "| corner | series (kohm) | shunt (kohm) | shunt with $length um bodies (kohm) |"
  echo "| --- | --- | --- | --- |"
  for c in $corners; do echo "| $(corner_label $c) | $(kohm s3_${c}_7 13) | $(kohm s3_${c}_7 14) | $(kohm r6_$c 14) |"; done
  echo
  echo "### Step 3: switching times from pulse_in at vdd/2"
  echo
  echo "| corner | rsel | gate on (ns) | shunt off (ns) | gate off (ns) | shunt on (ns) |"
  echo "| --- | --- | --- | --- | --- | --- |"
  for r in 0 7; do
    for c in $corners; do
      n=s3_${c}_$r
      echo "| $(corner_label $c) | $r | $(ns "$(field $n 5)") | $(ns "$(field $n 6)") | $(ns "$(field $n 7)") | $(ns "$(field $n 8)") |"
    done
  done
  echo
  echo "### Step 3: trim law at tt, 1.20 V, 27 C"
  echo
  echo "| rsel | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |"
  echo "| --- | --- | --- | --- | --- |"
  for r in 0 1 2 3 4 5 6 7; do echo "| $r | $(edges s3_tt_$r) |"; done
  echo
  echo "### Segment order, gate fall at tt, 1.20 V, 27 C (ns)"
  echo
  echo "| rsel | $(echo $orders | sed 's/ / | /g') |"
  echo "| --- |$(for o in $orders; do printf ' --- |'; done)"
  for r in 0 1 2 3 4 5 6 7; do
    printf '| %s |' "$r"
    for o in $orders; do
      n=order_${o}_$r
      [ "$o" = "$order" ] && n=s3_tt_$r
      printf ' %s |' "$(ns "$(field $n 2)")"
    done
    echo
  done
  echo
  echo "### Shunt bodies of $length um (twice the series unit), rsel 7"
  echo
  echo "| corner | gate rise (ns) | gate fall (ns) | shunt rise (ns) | shunt fall (ns) |"
  echo "| --- | --- | --- | --- | --- |"
  for c in $corners; do echo "| $(corner_label $c) | $(edges r6_$c) |"; done
  echo
  echo "### Wiring capacitance at gate and gate_shunt"
  echo
  echo "| wire (fF) | slower edge, rsel 0, ss, 125 C (ps) | faster edge, rsel 7, ff, -40 C (ns) |"
  echo "| --- | --- | --- |"
  for w in $wires; do
    if [ "$w" = 10 ]; then fast=s3_ss_hot_0 slow=s3_ff_cold_7; else fast=cw_${w}_ss_hot slow=cw_${w}_ff_cold; fi
    echo "| $w | $(slower $fast) | $(faster $slow) |"
  done
  echo

  # List cases with a missing figure or an unsettled gate
  awk '$NF != "ok" { print "Case " $1 ": " $NF }' "$run"/res/*
} > "$run/tables.md"

echo
cat "$run/tables.md"

# Fail when any case has a missing figure or an unsettled gate
! awk '$NF != "ok"' "$run"/res/* | grep -q .
