#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# --compare FOLDER: the routed views kept there (make phases) must equal this run's
compare=""
if [ "${1:-}" = "--compare" ]; then
  compare="${2:?--compare needs a folder}"
elif [ $# -gt 0 ]; then
  echo "usage: flow/run.sh [--compare FOLDER]" >&2
  exit 2
fi

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "missing OpenROAD flow scripts under $FLOW_HOME" >&2; exit 1; }

export OPENROAD_EXE YOSYS_EXE
OPENROAD_EXE=$(command -v openroad)
YOSYS_EXE=$(command -v yosys)
export PYTHONDONTWRITEBYTECODE=1

# a calling make's jobs and flags stay out of the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# the flow leaves scratch files in the folder that it runs in, so that is build/flow too
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# the simulated netlist comes from the kept copy, so a flow that now routes differently fails here
if [ -n "$compare" ]; then
  results="$work/results/sky130hd/arasha_phases/base"
  for view in v def spef; do
    kept="$compare/arasha_phases.$view"
    test -f "$kept" || { echo "missing $kept: run make phases" >&2; exit 1; }
    if ! diff -q <(grep -v '^\*DATE' "$results/6_final.$view") <(grep -v '^\*DATE' "$kept") > /dev/null; then
      echo "$kept differs from this run's 6_final.$view: run make phases" >&2
      exit 1
    fi
  done
fi

python3 scripts/flow_figures.py "$work"
