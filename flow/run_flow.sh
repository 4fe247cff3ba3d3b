#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 RUN_DIR" >&2
  exit 2
fi

project=$(cd "$(dirname "$0")/.." && pwd -P)
mkdir -p "$1"
run=$(cd "$1" && pwd -P)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
flow_home=$(cd "$FLOW_HOME" && pwd -P)

# RUN FOLDER
case "$run/" in
  "$flow_home"/*) echo "run folder $run is inside FLOW_HOME" >&2; exit 2 ;;
  "$project"/build/*) ;;
  "$project"/*) echo "run folder $run is inside the repository" >&2; exit 2 ;;
esac
rm -rf "$run/home" "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run"/timing_*.rpt
mkdir -p "$run/home"

# KLayout writes its settings under HOME, so the flow gets a home of its own.
# A caller's make flags (-k, -j, -O) break the flow's own make, so none is passed on.
orfs() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL HOME=$run/home make -C "$flow_home" \
    DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 "$@"
}

# STOCK FLOW
orfs finish

# CORNER TIMING
# Each corner gets its own session, so no clock latency is shared between them.
cat > "$run/timing.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
TCL

for corner in SLOW FAST; do
  lib=$(orfs -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
  test -f "$lib" || { echo "no single Liberty file for $corner: '$lib'" >&2; exit 1; }
  CORNER_LIB=$lib RESULTS=$run/results/sky130hd/test_sequencer/base \
    SDC=$project/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 2 "$run/timing.tcl" \
    > "$run/timing_${corner,,}.rpt"
done
