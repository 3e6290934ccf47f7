#!/usr/bin/env bash
# Runs the sequencer through the stock ORFS flow for sky130hd and prints its figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-${SIGNOFF_DIR:-$root/build/flow}}
work=$(realpath -m "$work")
results=$work/results/sky130hd/gempix_seq/base
netlist=$root/blocks/gempix_seq.spice
mkdir -p "$work"

# ---- FLOW
# WORK_HOME keeps every result, log and report out of $FLOW_HOME.
if ! make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" GEMPIX_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: a stage failed (log: $work/flow.log)" >&2
  exit 1
fi

# ---- FIGURES
python3 "$root/scripts/flow_figures.py" "$work"

# ---- KIT-CELL NETLIST
# `pixel` simulates the committed netlist, so a cell list that differs from this run's fails the bench.
if [ "${1:-}" = "--write-netlist" ]; then
  python3 "$root/scripts/seq_netlist.py" write "$results" "$netlist"
else
  python3 "$root/scripts/seq_netlist.py" check "$results" "$netlist"
fi
