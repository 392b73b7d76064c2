#!/bin/bash
# Scratch: the project's opamp_ac and opamp_op benches on an op-amp netlist, on the schematic view.
# usage: scratch/output/quick.sh NETLIST [CORNER...]   (from the project's root)
# It puts NETLIST in place of build/netlist/mascal_opamp.spice for the runs and puts the original back.
set -e
root=$(git rev-parse --show-toplevel)
net=$root/build/netlist/mascal_opamp.spice
keep=$(mktemp /tmp/opamp_netlist.XXXX)
cp "$net" "$keep"
trap 'cp "$keep" "$net"' EXIT
cp "$1" "$net"; shift
for c in ${@:-tt ss_cold ss_hot ff_hot}; do
  a=$(signoff sim "$root/signoff/mascal.toml" opamp_ac --corner "$c" --schematic -j 1 --out /tmp/quick_ac_$c 2>&1 | grep "^opamp_ac" | grep -oE "(a0_db|en_10k_nv)=[^,]*" | tr '\n' ' ')
  o=$(signoff sim "$root/signoff/mascal.toml" opamp_op --corner "$c" --schematic -j 1 --out /tmp/quick_op_$c 2>&1 | grep "^opamp_op" | grep -oE "(balance_a1_mv|balance_a2_mv)=[^,]*" | tr '\n' ' ')
  echo "$c: $a$o"
  [ -n "$a" ] && [ -n "$o" ] || exit 1
done
