#!/bin/bash
# Scratch: run peak.sp on an op-amp netlist at some corners.
# usage: scratch/output/peak.sh NETLIST CORNER...   (from the project's root)
# The corner's models and parameters come from a signoff run of opamp_ac at that corner.
set -e
root=$(git rev-parse --show-toplevel)
cells=$(readlink -f "$1"); shift
for c in "$@"; do
  d=$(mktemp -d /tmp/peak.XXXX)
  signoff sim "$root/signoff/mascal.toml" opamp_ac --corner "$c" --schematic -j 1 --out "$d/ac" > /dev/null 2>&1
  sed -n '1,/^.include cells.spice/p' "$d/ac/spec/opamp_ac/$c/run.sp" | grep -v cells.spice > "$d/run.sp"
  sed "s#CELLS#$cells#" "$root/scratch/output/peak.sp" | tail -n +2 >> "$d/run.sp"
  line=$(cd "$d" && ngspice -b run.sp 2>&1 | grep -E "^HR|rror" | tr '\n' ' ')
  echo "$c: ${line:-no result}"
  case "$line" in HR*) ;; *) exit 1;; esac
done
