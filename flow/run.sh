#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

fail() {
  echo "flow: $*" >&2
  exit 1
}

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/hulwake_logic/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
if [[ -z "${TERM:-}" || "$TERM" == dumb ]]; then
  export TERM=xterm
fi
cores=$(nproc)
export NUM_CORES=$(( cores < 4 ? cores : 4 ))

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || fail "the flow failed, see build/flow/flow.log"
echo "flow took $(( SECONDS - start )) s" >> "$work/flow.log"
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# REPORTS
report() {
  local kind=$1 lib=$2 name=$3
  RESULTS_DIR=$results REPORT_KIND=$kind REPORT_LIB=$lib REPORT_SDC=$root/flow/constraint.sdc \
    REPORT_OUT=$work/$name.txt openroad -no_init -exit "$root/flow/report.tcl" \
    > "$work/$name.log" 2>&1 || fail "the $name report failed, see build/flow/$name.log"
}

value() {
  local file=$work/$1.txt key=$2 found
  [[ -f $file ]] || fail "build/flow/$1.txt is missing"
  found=$(awk -v key="$key" '$1 == key { print $2 }' "$file")
  [[ $found =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $key in build/flow/$1.txt"
  echo "$found"
}

report checks "" checks
report timing "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" slow
report timing "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" fast
report power "$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib" typical

# FIGURES
worst() {
  local setup hold
  setup=$(value "$1" setup)
  hold=$(value "$1" hold)
  awk -v setup="$setup" -v hold="$hold" 'BEGIN {
    worst = setup < hold ? setup : hold
    if (worst > 1e6) exit 1
    printf "%.3f\n", worst
  }' || fail "no path was timed at the $1 corner"
}

antenna=$(value checks antenna)
drc=$(value checks drc)
slow=$(worst slow)
fast=$(worst fast)
power=$(value typical power_w)
half_slow=$(value slow half_cycle)
half_fast=$(value fast half_cycle)

echo "violations = $(( drc + antenna ))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "half_cycle_slack_slow_ns = $half_slow"
echo "half_cycle_slack_fast_ns = $half_fast"
awk -v watts="$power" 'BEGIN { printf "power_uw = %.1f\n", watts * 1e6 }'
