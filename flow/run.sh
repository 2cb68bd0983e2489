#!/usr/bin/env bash
# ==============================================================================
# run.sh  trim decoder through the stock flow, then its timing
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh RUN_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
design=$root/flow/nq_trim_decode

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

# stock flow
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" finish

# timing, one corner a session
results=$work/results/sky130hd/nq_trim_decode/base
for corner in slow fast; do
  CORNER=$corner RESULTS=$results SDC=$design/constraint.sdc \
    openroad -exit -no_init "$design/slack.tcl" > "$work/slack_$corner.log" 2>&1
done
