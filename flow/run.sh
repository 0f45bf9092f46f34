#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_wip/flow}
mkdir -p "$work"
cd "$work" || exit 1

# TOOLS AND KIT
for tool in make yosys openroad sta python3; do
  if ! command -v "$tool" > /dev/null; then
    echo "ERROR $tool is not on the PATH"
    exit 1
  fi
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "ERROR no ORFS Makefile under FLOW_HOME='${FLOW_HOME:-}'"
  exit 1
fi
liberty=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  if [ ! -f "$liberty/sg13g2_stdcell_$corner.lib" ]; then
    echo "ERROR no kit Liberty sg13g2_stdcell_$corner.lib under '$liberty'"
    exit 1
  fi
done

# FLOW
# Every run starts from RTL. The flow's own 'make lvs' fails as installed, so it is not run.
# Make runs from the work folder, so that files the flow drops in its current folder stay there.
rm -rf -- "$work/orfs"
started=$(date +%s)
if ! env KETRAD_ROOT="$root" PDK_ROOT="$PDK_ROOT" make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "ERROR the OpenROAD flow failed, see $work/flow.log"
  exit 1
fi
echo "flow took $(( $(date +%s) - started )) s of wall time"

results=$work/orfs/results/ihp-sg13g2/scan_ctrl/base
reports=$work/orfs/reports/ihp-sg13g2/scan_ctrl/base
logs=$work/orfs/logs/ihp-sg13g2/scan_ctrl/base

# ANTENNAS OF THE FINAL LAYOUT
if ! ODB="$results/6_final.odb" openroad -no_init -exit "$root/flow/antenna.tcl" > antenna.log 2>&1; then
  tail -n 20 antenna.log
  echo "ERROR antenna check failed"
  exit 1
fi

# SLACK, ONE CORNER AT A TIME
for run in setup:slow_1p08V_125C:max hold:fast_1p32V_m40C:min; do
  IFS=: read -r check corner delay <<< "$run"
  if ! LIBERTY="$liberty/sg13g2_stdcell_$corner.lib" NETLIST="$results/6_final.v" SPEF="$results/6_final.spef" \
      SDC="$root/flow/constraint.sdc" DELAY="$delay" sta -no_init -exit "$root/flow/slack.tcl" > "$check.log" 2>&1; then
    tail -n 20 "$check.log"
    echo "ERROR $check slack run failed at $corner"
    exit 1
  fi
done

# FIGURES
python3 "$root/flow/figures.py" --drc-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --antenna-log antenna.log --setup-log setup.log --hold-log hold.log
