#!/usr/bin/env bash
# Short benches against their long forms
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run=${RUN_DIR:-/tmp/runs/step_check}
jobs=${JOBS:-2}
limit_ps=${LIMIT_PS:-1}
python=${PYTHON:-${PYTHON_EXE:-python3}}
corners=${*:-tt ss_cold ss_hot ff_cold ff_hot}
config=signoff/uwb_timing.toml

[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: bad JOBS $jobs" >&2; exit 1; }
source "$here/../corners.sh"
for corner_name in $corners; do corner "$corner_name" > /dev/null; done
cd "$root"
[ -f build/merged/uwb_timing.spice ] || { echo "run.sh: no build/merged/uwb_timing.spice; run make first" >&2; exit 1; }
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Run the short forms through signoff, one thread a run
short() {
  local bench=$1 corner_name=$2 out=$run/short/$1_$2 start
  mkdir -p "$run/short"
  rm -rf "$out"
  start=$(date +%s)
  if signoff sim -j 1 --out "$out" "$config" "$bench" --corner "$corner_name" > "$out.log" 2>&1; then
    echo "short $bench at $corner_name in $(( $(date +%s) - start )) s"
  else
    echo "run.sh: signoff sim of $bench at $corner_name failed ($out.log)" >&2
    return 1
  fi
}
export -f short
export run config
cases=()
for corner_name in $corners; do cases+=("delay $corner_name" "width $corner_name"); done
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -I{} bash -c 'short {}'

# Write the long forms: a quarter of each step, and for width also windows five units
# and 2 ns longer, from the short decks that signoff wrote
edit() {
  local from=$1 to=$2 pattern
  shift 2
  cp "$from"/cells.spice "$to"/
  sed "$@" "$from/run.sp" > "$to/run.sp"
  for pattern in "${expect[@]}"; do
    grep -qF -- "$pattern" "$to/run.sp" || { echo "run.sh: $to/run.sp lacks '$pattern'; the deck changed" >&2; exit 1; }
  done
}
long=()
for corner_name in $corners; do
  for form in delay_long width_long width_wide; do
    bench=${form%_*}
    from=$run/short/${bench}_$corner_name/spec/$bench/$corner_name
    folder=$run/$form/$corner_name
    mkdir -p "$folder"
    cp "$run/short/${bench}_$corner_name/spice/.spiceinit" "$folder/"
    case $form in
      delay_long)
        expect=("tran 1.25p 10n 0 1.25p" "tran 8p 112n 0 8p")
        edit "$from" "$folder" -e 's/^tran 5p 10n 0 5p$/tran 1.25p 10n 0 1.25p/' \
          -e 's/^tran 32p 112n 0 32p$/tran 8p 112n 0 8p/' ;;
      width_long)
        expect=("let per_unit = 80" "let finest = 1.25e-12")
        edit "$from" "$folder" -e 's/^let per_unit = 20$/let per_unit = 80/' \
          -e 's/^let finest = 5e-12$/let finest = 1.25e-12/' ;;
      width_wide)
        expect=("let per_unit = 80" "let finest = 1.25e-12" "path + 6 * unit + 2e-9")
        edit "$from" "$folder" -e 's/^let per_unit = 20$/let per_unit = 80/' \
          -e 's/^let finest = 5e-12$/let finest = 1.25e-12/' \
          -e 's/path + unit + 0.1e-9$/path + 6 * unit + 2e-9/' ;;
    esac
    long+=("$form $corner_name $bench")
  done
done
simulate_long() {
  local form=$1 corner_name=$2 bench=$3 folder=$run/$1/$2 start
  start=$(date +%s)
  cd "$folder"
  if ngspice -b run.sp > run.log 2>&1; then
    case $bench in
      delay) script=unit_delay.py ;;
      width) script=width.py ;;
    esac
    "$python" "$root/benches/$script" run.log > post.log || { echo "run.sh: $form at $corner_name: post failed" >&2; return 1; }
    echo "$form at $corner_name in $(( $(date +%s) - start )) s"
  else
    echo "run.sh: $form at $corner_name failed ($folder/run.log)" >&2
    return 1
  fi
}
export -f simulate_long
export root python
printf '%s\n' "${long[@]}" | xargs -P "$jobs" -I{} bash -c 'simulate_long {}'

# Compare every figure and every measured time
status=0
for corner_name in $corners; do
  for pair in "delay short delay_long" "width short width_long" "width width_long width_wide"; do
    read -r bench first second <<< "$pair"
    [ "$first" = short ] && first_dir=$run/short/${bench}_$corner_name/spec/$bench/$corner_name \
      || first_dir=$run/$first/$corner_name
    echo "== $bench at $corner_name, $first against $second"
    "$python" "$root/benches/same_figures.py" "$limit_ps" "$first_dir" "$run/$second/$corner_name" || status=1
  done
done
exit $status
