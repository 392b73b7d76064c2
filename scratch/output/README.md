# Scratch benches for A2's output stage and the op-amp's loaded gain

Not project benches and judged by no row: short decks and scripts used to explore the
attempts on A2's output headroom (r2_output_headroom) and the op-amp's loaded open-loop gain
(opamp_a0_budget) before the project's benches judged them. Run from the project's root.

- `variant.py BASE OUT DEV:L=..,W=..,nf=.. ...` copies an op-amp netlist with some devices resized.
- `peak.sh NETLIST CORNER...` runs `peak.sp`: A2 in the channel's gain-20 loop at DC, OUT at 1.4 V
  sourcing the network's and the load's 28 uA; prints MP5's V_SD - V_SD,sat (hr_mv), V_SD,sat and
  current there. On the op-amp of commit 03ece6c it reads +58, -74, -233, +162 mV at tt, ss_cold,
  ss_hot, ff_hot, where `tran` prints +75, -39, -222, +156 mV: from 35 mV low to 6 mV high.
- `quick.sh NETLIST [CORNER...]` runs the project's opamp_ac (a0_db loaded as A1, en_10k_nv) and
  opamp_op (first-stage balance of A1 and A2) on NETLIST, putting the schematic netlist back after.

Example, the first attempt on the headroom:

    make netlist
    python3 scratch/output/variant.py build/netlist/mascal_opamp.spice /tmp/att1.spice \
      XMMA:L=1,W=64,nf=8 XMMB:L=1,W=64,nf=8 XMP5:L=1,W=320,nf=40
    scratch/output/peak.sh /tmp/att1.spice ss_hot ss_cold
    scratch/output/quick.sh /tmp/att1.spice ff_hot
