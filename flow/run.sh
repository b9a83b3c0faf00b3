#!/usr/bin/env bash
# ==============================================================================
# run.sh    OpenROAD flow and corner timing of the controller
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"
for tool in make sta iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool is not on the path"
done

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The work folder is also the flow's working directory, so nothing is written
# into the installed flow. Its own make lvs fails as installed, so LVS is not
# run here.

rm -rf "$work"
mkdir -p "$work/sta" "$work/gate"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  finish > flow.log 2>&1 || { tail -n 40 flow.log >&2; fail "the flow failed, see $work/flow.log"; }

results=$work/results/ihp-sg13g2/sahbal_cal/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
export SAHBAL_NETLIST=$results/6_final.v
export SAHBAL_SPEF=$results/6_final.spef
export SAHBAL_SDC=$root/flow/sahbal_cal.sdc

# ------------------------------------------------------------------------------
# Timing, one Liberty corner a session
# ------------------------------------------------------------------------------

for corner in slow_1p08V_125C fast_1p32V_m40C; do
  SAHBAL_LIBERTY=$libraries/sg13g2_stdcell_$corner.lib \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "sta/${corner%%_*}.rpt" 2>&1 \
    || fail "sta failed at $corner, see $work/sta/${corner%%_*}.rpt"
done

# ------------------------------------------------------------------------------
# Power at the typical corner
# ------------------------------------------------------------------------------
# One window over the calibration and one over the 100 cycles after done,
# when the clock gate holds the flops still.

iverilog -g2012 -o gate/power_tb.vvp \
  "$root/flow/power_tb.sv" "$SAHBAL_NETLIST" "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" \
  > gate/iverilog.log 2>&1 || fail "iverilog failed, see $work/gate/iverilog.log"

for window in calibration after_done; do
  vcd=$work/gate/$window.vcd
  vvp -n gate/power_tb.vvp +VCD_FILE="$vcd" $([[ $window == after_done ]] && echo +after_done) \
    > "gate/power_tb_$window.log" 2>&1 || fail "the activity run failed, see $work/gate/power_tb_$window.log"
  SAHBAL_VCD=$vcd SAHBAL_LIBERTY=$libraries/sg13g2_stdcell_typ_1p20V_25C.lib \
    sta -no_init -no_splash -exit "$root/flow/power.tcl" > "sta/typ_power_$window.rpt" 2>&1 \
    || fail "sta failed on power, see $work/sta/typ_power_$window.rpt"
done
