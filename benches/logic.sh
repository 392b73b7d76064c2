#!/usr/bin/env bash
# MASCAL logic bench: the calibration FSM (rtl/mascal_fsm.sv) with the channel's real-number
# model in Icarus, self-checking over a fixed list of offsets, and a reset test
# (benches/logic_tb.sv). Prints "fails = N" and "reset_unknown = N".
# Run by signoff from the project's root (a copy of it, for a planted fault); compiles and
# runs in its own folder, $SIGNOFF_DIR, or in build/logic when run by hand.
# Exits non-zero when the compilation or the simulation fails, or a figure is missing.
set -euo pipefail

dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"
log="$dir/logic.log"

iverilog -g2012 -Wall -s mascal_logic_tb -o "$dir/logic.vvp" -c model/sources.f benches/logic_tb.sv \
  > "$dir/compile.log" 2>&1 || { cat "$dir/compile.log"; echo "logic: compilation failed" >&2; exit 1; }

status=0
vvp -n "$dir/logic.vvp" +params=benches/logic_params.txt > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -20 "$log"
  echo "logic: simulation failed (exit $status); see $log" >&2
  exit 1
fi

# The cases that failed, then the two figures; each must be printed once
grep -E '^FAIL' "$log" || true
for name in fails reset_unknown; do
  line=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    echo "logic: no single '$name = N' line in $log" >&2
    exit 1
  fi
  echo "$line"
done
