#!/usr/bin/env bash
# ---------------------------------------------------------------- flow/run.sh
# trx_ctrl through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    MULVIRA_ROOT="$root" NUM_CORES="${NUM_CORES:-8}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; echo "flow: failed, see $work/flow.log" >&2; exit 1; }
