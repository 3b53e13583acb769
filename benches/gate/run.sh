#!/usr/bin/env bash
# Gate drive characterisation
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
usage="usage: run.sh NETLIST"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run=${RUN_DIR:-/tmp/runs/gate}
jobs=${JOBS:-3}
label=${LABEL:-clean}
parts=${PARTS:-edge iso il hand}
corners=${CORNERS:-tt ss_cold ss_hot ff_cold ff_hot}
edge_steps=${EDGE_STEPS:-5000}
carrier_steps=${CARRIER_STEPS:-2400}
post=${POST:-$root/benches}
python=${PYTHON:-python3}
[ "$jobs" -le 3 ] || { echo "run.sh: at most 3 ngspice runs at a time" >&2; exit 1; }
[ $# = 1 ] || { echo "$usage" >&2; exit 1; }
[ -f "$1" ] || { echo "run.sh: no netlist $1" >&2; exit 1; }

# Carrier of 0.4 V peak at 4 GHz, settled by 4 ns, read over 8 cycles to 6 ns
amplitude=0.4
frequency=4e9
settle=4e-9
stop=6e-9
# The step has to divide the carrier period, so the window holds whole cycles of samples.
[[ $carrier_steps =~ ^[1-9][0-9]*$ ]] && [ $((carrier_steps % 24)) = 0 ] ||
  { echo "run.sh: CARRIER_STEPS must be a multiple of 24, not $carrier_steps" >&2; exit 1; }
[[ $edge_steps =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: bad EDGE_STEPS $edge_steps" >&2; exit 1; }
for part in $parts; do
  case $part in edge|iso|il|hand) ;; *) echo "run.sh: unknown part $part (edge, iso, il, hand)" >&2; exit 1 ;; esac
done

# Copy the netlist, since each sign-off run empties its folder
mkdir -p "$run/$label/netlist"
run=$(cd "$run" && pwd)
netlist=$run/$label/netlist/uwb_gate.spice
cp "$1" "$netlist"
echo "Netlist $1 copied to $netlist"

# Map the cell's ports, in the netlist's own order, onto the bench's nets
ports=$(awk 'tolower($1) == ".subckt" && $2 == "uwb_gate" { for (i = 3; i <= NF; i++) printf "%s ", $i; exit }' "$netlist")
[ -n "$ports" ] || { echo "run.sh: no .subckt uwb_gate in $1" >&2; exit 1; }
nets=""
for port in $ports; do
  case $port in
    pulse_in|rfin|rfout|gate|gate_shunt|vdd) net=$port ;;
    vss) net=0 ;;
    rsel\[[0-2]\]) net=rsel_${port:5:1} ;;
    *) echo "run.sh: uwb_gate has a port $port that the bench does not drive" >&2; exit 1 ;;
  esac
  nets="$nets $net"
done
for port in pulse_in 'rsel[2]' 'rsel[1]' 'rsel[0]' rfin rfout gate gate_shunt vdd vss; do
  [[ " $ports " == *" $port "* ]] || { echo "run.sh: uwb_gate in $1 has no port $port" >&2; exit 1; }
done

# Write a probe copy with the far end of the gate's ladder body as one more port
# The charge deck drives both with the same ramp, so no current flows in that body
# and the probe source carries only the charge of the gate net.
probe=$run/$label/netlist/uwb_gate_probe.spice
if [[ " $parts " == *" hand "* ]]; then
  ladder_end=$(awk '$1 ~ /^[Xx]/ && $5 == "rppd" && ($2 == "gate" || $3 == "gate") { print ($2 == "gate" ? $3 : $2); count++ }
    END { if (count != 1) exit 1 }' "$netlist") ||
    { echo "run.sh: gate in $1 does not touch exactly one rppd body" >&2; exit 1; }
  sed -e "s/^\.subckt uwb_gate .*/& $ladder_end/I" -e 's/^\(\.subckt\) uwb_gate /\1 uwb_gate_probe /I' \
    -e 's/^\.ends uwb_gate$/.ends uwb_gate_probe/I' "$netlist" > "$probe"
fi

# Read the corners of the specification
source "$here/../corners.sh"
for cor in $corners; do corner "$cor" > /dev/null; done

# Print the analysis lines of a case: kind code vdd
analysis() {
  local kind=$1 code=$2 vdd=$3 low high step
  low=$(awk -v v="$vdd" 'BEGIN { print 0.1 * v }')
  high=$(awk -v v="$vdd" 'BEGIN { print 0.9 * v }')
  case $kind in
    edge)
      step=$(awk -v n="$edge_steps" 'BEGIN { printf "%.6g", 25e-9 / n }')
      cat <<EOT
save v(gate) v(gate_shunt) v(vdd) v(pulse_in)
tran $step 25n 0 $step
meas tran gate_rise trig v(gate) val=$low rise=1 td=1.5n targ v(gate) val=$high rise=1 td=1.5n
meas tran gate_fall trig v(gate) val=$high fall=1 td=1.5n targ v(gate) val=$low fall=1 td=1.5n
meas tran shunt_rise trig v(gate_shunt) val=$low rise=1 td=1.5n targ v(gate_shunt) val=$high rise=1 td=1.5n
meas tran shunt_fall trig v(gate_shunt) val=$high fall=1 td=1.5n targ v(gate_shunt) val=$low fall=1 td=1.5n
set wr_singlescale
set wr_vecnames
wrdata edge_rsel$code.txt v(gate) v(gate_shunt) v(vdd)
EOT
      ;;
    iso|il)
      step=$(awk -v n="$carrier_steps" -v t="$stop" 'BEGIN { printf "%.6g", t / n }')
      cat <<EOT
save v(rfout)
tran $step $stop $settle $step
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata $([ "$kind" = il ] && echo il || echo "iso_rsel$code").txt v(rfout)
ac lin 1 $frequency $frequency
let ac_db = 20 * log10(0.5 / mag(v(rfout)))
print ac_db
EOT
      ;;
    ladder)
      cat <<EOT
op
let ladder_ohm = 0.1 / abs(i(vprobe))
print ladder_ohm
EOT
      ;;
    charge)
      cat <<EOT
save i(vprobe) v(gate)
tran 1p 2n 0 1p
meas tran charge integ i(vprobe) from=0 to=2n
let gate_ff = -charge / $vdd * 1e15
print gate_ff
EOT
      ;;
  esac
}

# Run one case: name kind corner code
# A held pulse has start equal to top, and the hand decks put ideal sources on the probe ports.
runcase() {
  local name=$1 kind=$2 cor=$3 code=$4 dir=$run/$label/$3/$1 begin=$SECONDS mos res temp vdd
  local start=0 top=0 carrier=0 cell=$netlist instance="xg$nets uwb_gate" sources=""
  read -r mos res temp vdd <<< "$(corner "$cor")"
  case $kind in
    edge) top=1 ;;
    iso) carrier=$amplitude ;;
    il) carrier=$amplitude start=1 top=1 ;;
    ladder) cell=$probe instance="xg$nets ladder_end uwb_gate_probe" sources="vprobe gate 0 0.1" ;;
    charge)
      cell=$probe instance="xg$nets ladder_end uwb_gate_probe"
      sources="vprobe gate 0 pwl(0 0 100p 0 300p $vdd)"$'\n'"vend ladder_end 0 pwl(0 0 100p 0 300p $vdd)" ;;
  esac
  mkdir -p "$dir"
  rm -f "$dir"/*.txt "$dir/ngspice.log" "$dir/time"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  cat > "$dir/deck.sp" <<EOT
* Gate drive bench, $label, $cor, $name
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$res
.options temp=$temp
.param vdd=$vdd bit0=$((code & 1)) bit1=$((code >> 1 & 1)) bit2=$((code >> 2 & 1))
.param start=$start top=$top amplitude=$carrier acvolts=1
.include $cell
.include $here/bench.sp
$instance
$sources
.control
set num_threads=1
$(analysis "$kind" "$code" "$vdd")
.endc
.end
EOT
  (cd "$dir" && ngspice -b deck.sp > ngspice.log 2>&1) || true
  echo "$((SECONDS - begin))" > "$dir/time"
  echo "  $label $cor $name $((SECONDS - begin)) s"
}
export -f runcase corner analysis
export run label netlist probe nets here amplitude frequency settle stop edge_steps carrier_steps

# List the cases
cases=()
for cor in $corners; do
  for part in $parts; do
    case $part in
      edge) cases+=("edge_rsel0 edge $cor 0" "edge_rsel7 edge $cor 7") ;;
      iso) for code in 0 1 2 3 4 5 6 7; do cases+=("iso_rsel$code iso $cor $code"); done ;;
      il) cases+=("il il $cor 0") ;;
      hand) [ "$cor" != tt ] || cases+=("ladder ladder tt 7" "charge charge tt 7") ;;
    esac
  done
done
echo "Running ${#cases[@]} decks of $label, $jobs at a time, in $run/$label"
begin=$SECONDS
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -L 1 bash -c 'runcase "$@"' _
echo "All decks ran in $((SECONDS - begin)) s"

# Print a figure NAME = VALUE from a file, or fail
figure() {
  awk -v k="$1" '$1 == k && $2 == "=" { print $3; found = 1; exit } END { if (!found) exit 1 }' "$2" 2> /dev/null ||
    { echo "run.sh: no figure $1 in $2" >&2; echo failed; return 1; }
}
ns() { awk -v x="$1" 'BEGIN { if (x !~ /^[-+0-9.eE]+$/) print "failed"; else printf "%.3f", x * 1e9 }'; }
fixed() { awk -v x="$1" -v d="${2:-2}" 'BEGIN { if (x !~ /^[-+0-9.eE]+$/) print "failed"; else printf "%." d "f", x }'; }
# Read the figures of each corner
status=0
through=$(awk -v a="$amplitude" 'BEGIN { print a / 2 }')
for cor in $corners; do
  dir=$run/$label/$cor
  if [[ " $parts " == *" edge "* ]]; then
    echo "Edges at $cor"
    "$python" "$post/edges.py" --node 'v(gate)' "$dir/edge_rsel0/edge_rsel0.txt" "$dir/edge_rsel7/edge_rsel7.txt" \
      > "$dir/edges.txt" || status=1
  fi
  if [[ " $parts " == *" iso "* ]]; then
    echo "Isolation at $cor"
    "$python" "$post/carrier.py" --frequency $frequency --window $settle $stop --through "$through" --node 'v(rfout)' \
      "$dir"/iso_rsel[0-7]/iso_rsel[0-7].txt > "$dir/isolation.txt" || status=1
  fi
  if [[ " $parts " == *" il "* ]]; then
    echo "Insertion loss at $cor"
    "$python" "$post/carrier.py" --frequency $frequency --window $settle $stop --through "$through" --node 'v(rfout)' \
      "$dir/il/il.txt" > "$dir/insertion.txt" || status=1
  fi
done

# Write the tables
{
  if [[ " $parts " == *" edge "* ]]; then
    echo "### Edges at gate, 10-90 % (ns)"
    echo
    echo "| corner | rsel 0 rise | rsel 0 fall | rsel 7 rise | rsel 7 fall | fast | slow |"
    echo "| --- | --- | --- | --- | --- | --- | --- |"
    for cor in $corners; do
      file=$run/$label/$cor/edges.txt
      printf '| %s |' "$(corner_label $cor)"
      for key in fast_rise_ns fast_fall_ns slow_rise_ns slow_fall_ns fast_ns slow_ns; do
        printf ' %s |' "$(fixed "$(figure $key "$file")" 3)"
      done
      echo
    done
    echo
    echo "### Edges at gate_shunt, 10-90 % (ns)"
    echo
    echo "| corner | rsel 0 rise | rsel 0 fall | rsel 7 rise | rsel 7 fall |"
    echo "| --- | --- | --- | --- | --- |"
    for cor in $corners; do
      printf '| %s |' "$(corner_label $cor)"
      for code in 0 7; do
        for key in shunt_rise shunt_fall; do
          printf ' %s |' "$(ns "$(figure $key "$run/$label/$cor/edge_rsel$code/ngspice.log")")"
        done
      done
      echo
    done
    echo
  fi
  if [[ " $parts " == *" iso "* ]]; then
    echo "### Isolation at 4 GHz by rsel code, coherent DFT (dB)"
    echo
    echo "| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | worst | worst code |"
    echo "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    for cor in $corners; do
      file=$run/$label/$cor/isolation.txt
      printf '| %s |' "$(corner_label $cor)"
      for code in 0 1 2 3 4 5 6 7; do printf ' %s |' "$(fixed "$(figure iso_rsel${code}_db "$file")")"; done
      worst=$(figure worst_file "$file") || true
      echo " $(fixed "$(figure worst_db "$file")") | $(basename "$worst" .txt | sed 's/^iso_rsel//') |"
    done
    echo
    if [[ " $corners " == *" tt "* ]]; then
      echo "### Isolation at tt, DFT of the transient against AC at the same off point (dB)"
      echo
      echo "| rsel | DFT | AC | AC - DFT |"
      echo "| --- | --- | --- | --- |"
      for code in 0 1 2 3 4 5 6 7; do
        dft=$(fixed "$(figure iso_rsel${code}_db "$run/$label/tt/isolation.txt")")
        ac=$(fixed "$(figure ac_db "$run/$label/tt/iso_rsel$code/ngspice.log")")
        echo "| $code | $dft | $ac | $(awk -v a="$ac" -v d="$dft" 'BEGIN { if (a == "failed" || d == "failed") print "failed"; else printf "%.2f", a - d }') |"
      done
      echo
    fi
  fi
  if [[ " $parts " == *" il "* ]]; then
    echo "### Insertion loss at 4 GHz, rsel 0, pulse_in held high (dB)"
    echo
    echo "| corner | DFT | AC |"
    echo "| --- | --- | --- |"
    for cor in $corners; do
      echo "| $(corner_label $cor) | $(fixed "$(figure il_db "$run/$label/$cor/insertion.txt")") | $(fixed "$(figure ac_db "$run/$label/$cor/il/ngspice.log")") |"
    done
    echo
  fi
  if [[ " $parts " == *" hand "* && " $corners " == *" tt "* ]]; then
    ohm=$(figure ladder_ohm "$run/$label/tt/ladder/ngspice.log") || true
    farad=$(figure gate_ff "$run/$label/tt/charge/ngspice.log") || true
    echo "### Hand estimate of the slow edge at tt, rsel 7"
    echo
    echo "| ladder, DC (kohm) | gate net charge / vdd (fF) | 2.2 R C (ns) |"
    echo "| --- | --- | --- |"
    awk -v r="$ohm" -v c="$farad" 'BEGIN {
      if (r !~ /^[-+0-9.eE]+$/ || c !~ /^[-+0-9.eE]+$/) print "| failed | failed | failed |"
      else printf "| %.2f | %.1f | %.3f |\n", r / 1e3, c, 2.2 * r * c * 1e-15 * 1e9 }'
    echo
  fi

  # Check the DFT against the AC run at the worst code, and the slow edge against the hand estimate
  if [[ " $corners " == *" tt "* ]]; then
    echo "### Checks at tt"
    echo
    if [[ " $parts " == *" iso "* ]]; then
      worst=$(basename "$(figure worst_file "$run/$label/tt/isolation.txt")" .txt) || true
      dft=$(figure worst_db "$run/$label/tt/isolation.txt") || true
      ac=$(figure ac_db "$run/$label/tt/$worst/ngspice.log") || true
      if line=$("$python" "$post/agree.py" isolation_dft_ac --db 1 "$dft" "$ac" 2>&1); then
        echo "- $line"
      else
        echo "- failed: $line"
      fi
    fi
    if [[ " $parts " == *" edge "* && " $parts " == *" hand "* ]]; then
      slow=$(figure slow_ns "$run/$label/tt/edges.txt") || true
      estimate=$(awk -v r="$ohm" -v c="$farad" 'BEGIN { printf "%.6g", 2.2 * r * c * 1e-15 * 1e9 }')
      if line=$("$python" "$post/agree.py" slow_edge_hand --ratio 1.5 "$slow" "$estimate" 2>&1); then
        echo "- $line"
      else
        echo "- failed: $line"
      fi
    fi
    echo
  fi

  echo "### Run time of each deck (s)"
  echo
  echo "| corner | deck | time |"
  echo "| --- | --- | --- |"
  for entry in "${cases[@]}"; do
    read -r name kind cor code <<< "$entry"
    echo "| $cor | $name | $(cat "$run/$label/$cor/$name/time" 2> /dev/null || echo failed) |"
  done
} > "$run/$label/tables.md"

echo
cat "$run/$label/tables.md"

# Fail when any figure is missing
! grep -q failed "$run/$label/tables.md" && [ $status = 0 ]
