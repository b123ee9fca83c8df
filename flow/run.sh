#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform=$flow_home/platforms/ihp-sg13g2

# TOOLS
for tool in openroad yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "missing ORFS: no Makefile in FLOW_HOME=$flow_home" >&2; exit 1; }

# FLOW
# Every run starts from an empty folder, because ORFS does not track changes to the configuration.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! "${orfs[@]}" "$stage" >"$work/$stage.log" 2>&1; then
    tail -n 30 "$work/$stage.log" >&2
    echo "flow: $stage failed, see $work/$stage.log" >&2
    exit 1
  fi
done

# FIGURES
# One openroad session for each corner, so that no corner's latency leaks into another.
results=$work/results/ihp-sg13g2/kispdh_sequencer/base
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C typ:sg13g2_stdcell_typ_1p20V_25C; do
  name=${corner%%:*}
  echo "flow: timing and power at $name" >&2
  if ! CORNER=$name LIBERTY=$platform/lib/${corner#*:}.lib RESULTS=$results SDC=$root/flow/constraint.sdc \
      openroad -no_init -threads 1 -exit "$root/flow/report.tcl" >"$work/report_$name.log" 2>&1; then
    tail -n 20 "$work/report_$name.log" >&2
    exit 1
  fi
done

cd "$root"
python3 -m kispdh.flow "$work"
