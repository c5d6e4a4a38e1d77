#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
cores=${NUM_CORES:-$(nproc)}
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$run/results/ihp-sg13g2/sequencer/base
reports=$run/reports/ihp-sg13g2/sequencer/base
logs=$run/logs/ihp-sg13g2/sequencer/base

fail() {
  echo "flow: $1" >&2
  exit 1
}

# FRESH RUN FOLDER
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/sta"
mkdir -p "$run/sta"

# STOCK FLOW
# Its output goes to flow.log, because its own "Number of violations = N" lines would read as figures.
# make runs in the run folder, since extraction leaves a scratch file in the working directory.
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$run" NUM_CORES="$cores" > "$run/flow.log" 2>&1); then
  tail -n 20 "$run/flow.log" >&2
  fail "the stock flow failed, see $run/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# TIMING, ONE CORNER AT A TIME
# The flow's final report times slow and fast in one session and gives only their worst, so each corner
# is timed again on its own, on the final database with the flow's extracted parasitics and the
# project's SDC (5% derates).
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name=${corner%%:*}
  if ! STA_LIB="$libraries/${corner#*:}.lib" STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" \
       STA_SDC="$root/flow/constraint.sdc" \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$run/sta/$name.log" 2>&1; then
    fail "the $name timing run failed, see $run/sta/$name.log"
  fi
done

# FIGURES
# violations counts the DRC violations left after detailed routing plus the nets that the antenna check
# after it flags. Both slacks are the worst of the slow and fast corners.
python3 "$root/flow/report.py" --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
  --sta "slow=$run/sta/slow.log" --sta "fast=$run/sta/fast.log"
