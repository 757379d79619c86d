#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# one testbench, which must print its figure line
simulate() {
  local top=$1 figure=$2
  rm -f "$work/$top.vvp" "$work/$top.log"
  iverilog -g2012 -o "$work/$top.vvp" -s "$top" "bench/logic/$top.sv" rtl/arasha_phases.sv
  vvp -n "$work/$top.vvp" > "$work/$top.log" || { cat "$work/$top.log"; echo "vvp failed on $top" >&2; exit 1; }
  cat "$work/$top.log"
  grep -Eq "^$figure = [0-9]+\$" "$work/$top.log" || { echo "no $figure line from $top" >&2; exit 1; }
}

simulate arasha_phases_tb failures
simulate arasha_phases_reset_tb unknown_outputs
