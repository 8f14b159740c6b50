#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
}

# fresh build
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
orfs finish

# slack, one corner a session
for corner in slow fast; do
  export SLACK_CORNER=$corner
  orfs run RUN_SCRIPT="$here/slack.tcl" RUN_LOG_NAME_STEM="slack_$corner"
done
