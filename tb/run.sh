#!/usr/bin/env bash
set -euo pipefail
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

for pair in frotx_seq_tb:failures frotx_seq_reset_tb:reset_unknowns; do
  top=${pair%%:*}
  figure=${pair#*:}
  iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" "tb/$top.sv" rtl/frotx_seq.sv
  vvp -n "$out/$top.vvp" | tee "$out/$top.log"
  grep -Eq "^$figure = [0-9]+$" "$out/$top.log" || { echo "$top printed no $figure" >&2; exit 1; }
done
