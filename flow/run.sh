#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh
# Sequencer through the stock flow, then its slack
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
config=$root/flow/config.mk

# ------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME must point at the stock flow" >&2
  exit 1
fi
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export TMPDIR=/tmp

flow() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

# ------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------
# Every run starts clean, because the flow does not see a changed
# config.mk. It is run from the work folder, where extraction drops
# its scratch files.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"

start=$SECONDS
if ! flow finish > flow.log 2>&1; then
  tail -n 20 flow.log >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "stock flow took $((SECONDS - start)) s"

# ------------------------------------------------------------------
# Slack, one corner loaded at a time
# ------------------------------------------------------------------
results=$work/results/sky130hd/thrum_seq/base
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(flow -s "print-$variable" | sed -n "s/^$variable: *//p")
  [ -f "$liberty" ] || { echo "flow: no $corner Liberty in config.mk" >&2; exit 1; }

  if ! RESULTS_DIR=$results CORNER=$corner CORNER_LIB=$liberty SLACK_REPORT=$work/slack_$corner.rpt \
      openroad -exit -no_init -threads 2 "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1; then
    tail -n 20 "slack_$corner.log" >&2
    echo "flow: the $corner slack run failed, see $work/slack_$corner.log" >&2
    exit 1
  fi
done

cd "$root"
python3 -m thrum.flow "$work"
