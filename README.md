# MASCAL

MASCAL is a bridge-sensor front end for SKY130 (sky130A, 1.8 V devices). It amplifies a
1 kohm resistive bridge by 20 (26.0 dB) into an ADC input of 5 pF || 100 kohm, centred on a
0.9 V reference, with about 13 nV/rtHz of input noise at 10 kHz. It runs from 1.62 to 1.98 V
over -40 to 125 C, and it trims its own offset at power-up: each op-amp's loop is opened, its
inputs are shorted at the bridge, its first stage drives a StrongARM latch, and one
successive-approximation FSM sets a 9-bit current trim word for each op-amp.

## Block diagram

```
 VEXC 1.2 V -- bridge 4 x 1 kohm
   INN ----------------------+-----------> A1 + ----+--> O1
                       S1 cal |                     |
   N1 ----------- S1 normal --+-----------> A1 -    |
   VREF -- R1 = 19 Ru1 -- N1 -- R2 = Ru1 -- O1      |
                  O1 -- R3 = Ru2 -- N2 -- R4 = 19 Ru2 -- OUT --> 5 pF || 100 kohm
   INP ----------------------+-----------> A2 + ----+--> OUT
                       S2 cal |
   N2 ----------- S2 normal --+-----------> A2 -

   OUT = VREF + 20 (INP - INN)

   calibration   PA/PB of A1 or A2 --> MUX --> LATCH --> CMP --> FSM
                 FSM --> TRIM1 --> DAC1 --> TA/TB of A1,  TRIM2 --> DAC2 --> TA/TB of A2
   bias          BIAS (with start-up) --> IB1, IB2 (op-amps), IBD1, IBD2 (DACs)
   logic         CLK, RST_N --> FSM --> kit buffers --> S1 S2 MUX CAL EQ STROBE TRIM
                 DONE, SAT out
```

| block | file | what it is |
|---|---|---|
| mascal_opamp | xschem/mascal_opamp.sch, layout/mascal_opamp.tcl | two-stage Miller op-amp; input pair of 24 pfet_01v8_lvt units a side, folded first stage, CAL opens Cc, EQ shorts PA to PB; drawn |
| mascal_trimdac | xschem/mascal_trimdac.sch, layout/mascal_trimdac.tcl | 9-bit binary-weighted PMOS current steering into TA/TB, LSB divider, power-up clamp; drawn |
| mascal_bias | xschem/mascal_bias.sch | cascoded beta multiplier on an n+ diffusion resistor, whose temperature coefficient cancels most of the multiplier's, with a start-up that turns itself off, four outputs |
| mascal_latch | xschem/mascal_latch.sch | StrongARM latch (input pair 24/0.75) with kickback dummies, NOR SR latch, output buffer; its bench finds each sample's trip point |
| mascal_tgate | xschem/mascal_tgate.sch | transmission gate with its own inverter |
| mascal_rnet | xschem/mascal_rnet.sch | R1-R4 of both networks, 19:1 from one res_high_po unit each, interdigitated with dummies |
| mascal_core | spice/mascal_core.spice | the analog core: the blocks above, the switches, the latch mux, wire-load estimates between blocks; each op-amp's inverting input is a port apart from its feedback switches, so that the loop-gain bench opens the loop in this netlist |
| mascal_channel | spice/mascal_channel.spice | the core and the calibration logic, ports VDD VSS INP INN VREF OUT CLK RST_N DONE SAT |
| mascal_logic | spice/mascal_logic.spice | the FSM under d_cosim between adc/dac bridges and kit sky130_fd_sc_hd buffers |
| mascal_fsm | rtl/mascal_fsm.sv | the calibration sequencer (SystemVerilog); flow/ takes it through the stock OpenROAD flow |
| model | model/*.sv | the channel's real-number model (Icarus), with the FSM itself |

Two schematics, mascal_rnet and mascal_trimdac, are regular arrays typed out by the scripts
of the same name in tools/; they say so in their first line. The other four are drawn by hand.

## Calibration

After RST_N is released, a two-stage synchroniser and a 22-cycle wait let the bias settle.
CAL then opens both loops and both Miller capacitors for the whole search, and MUX picks the
op-amp that the latch sees, A2 first and then A1. Each word is found MSB first, two cycles a
bit: EQ shorts the first stage for half a cycle, the first stage integrates its residual for
a cycle, and STROBE fires the latch. The channel then returns to normal mode, waits ten more
cycles for OUT to settle, and raises DONE 75 cycles after reset release. SAT is raised with
DONE when either word ended at 0 or 511.

## Results

The op-amp and the trim DAC are drawn, and every bench simulates their extracted netlists
(merged Magic extraction, see Drawn cells). The bias, latch, switches and gain network are not
drawn and are simulated from their schematics, with junction areas and the wire-load estimates
between blocks in mascal_core. Every figure below is on the extracted op-amp and DAC with the
other blocks on the schematic. Each comes from the `signoff run signoff/mascal.toml` that
`.ci/run` made on a clean clone of commit 314549c (26 December 2026, empty HOME, 8 cores:
1,672 s of wall time, exit 0, SIGNOFF PASS for the channel and for the drawn core, all three
planted faults of the channel and the core's layout fault caught). Its figures equal those of
the clean-clone run of commit 464edbe, with the same circuits, to the printed digits; the
calibration benches' longer step moved the cal offsets by at most 0.013 uV. The mismatch rows take the
worst of the 8 fixed seeds (the latch rows: sigma of 30). The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives high) and ff_hot
(1.98 V, 125 C, passives low). Schematic figures beside them are in the review table and the
datasheet (doc/datasheet.md, written by `make datasheet` from that CI run, `make model` and
`signoff sim signoff/mascal.toml BENCH --schematic` runs of every channel bench at every
corner). Those schematic runs were made from the working tree with the circuits of commit
464edbe, into folders outside the repository, so the datasheet names their tree as unknown.

| row (specification) | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| function: gain of the calibrated channel, 1 kHz transient | 25.6-26.4 dB | 26.018 | 26.017 | 26.009 | 26.016 | tran |
| gain, 10 Hz to 10 kHz | 25.6-26.4 dB | 25.990-26.018 | 25.983-26.018 | 25.978-26.016 | 25.993-26.016 | ac |
| noise at 10 kHz, worst of trim words 256, 0 and 511 | ≤ 20 nV/rtHz | 13.66 | 12.76 | 16.04 | 15.28 | noise |
| offset after calibration, worst of 8 seeds | ≤ 250 uV | 49.8 | 51.5 | 37.8 | 53.2 | cal |
| calibration cycles, worst of 8 seeds | ≤ 100 | 74.5 | 74.5 | 74.5 | 74.5 | cal |
| phase margin of A1 in its loop | ≥ 55° | 90.6 | 83.0 | 71.6 | 70.6 | stab |
| phase margin of A2 in its loop | ≥ 55° | 93.0 | 93.6 | 93.8 | 91.0 | stab |
| bias settling, worse of the 1 us and 100 us ramps | ≤ 20 us | 10.17 | 10.61 | 9.56 | 8.92 | startup |
| CMRR at 1 kHz with each seed's trim words, worst of 8 seeds | ≥ 60 dB | 66.3 | | | | cmrr |
| supply current after calibration | ≤ 0.7 mA | 0.580 | | | | tran |
| model against transistors, gain at 1 kHz | ≤ 0.15 dB | 0.0004 | 0.0005 | 0.0006 | 0.0007 | model |
| logic bench failures | 0 | 0 | | | | logic |
| logic outputs unknown after reset | 0 bits | 0 | | | | logic |
| logic flow: routing, DRC, antenna, slew, capacitance, fanout violations | 0 | 0 | | | | flow |
| logic slack at the slow corner, 5 % derate | ≥ 0 ns | 0.907 | | | | flow |
| logic slack at the fast corner, 5 % derate | ≥ 0 ns | 0.244 | | | | flow |
| noise at 10 Hz (stretch) | ≤ 150 nV/rtHz | 221.4 | 228.6 | 226.5 | 222.1 | noise |
| THD at 1 Vpp out (stretch) | ≤ -70 dBc | -88.7 | | | | tran |
| CMRR with the trim words at opposite ends (project row) | ≥ 60 dB | 63.9 | | | | cmrr |
| bias outputs against their design currents, worst (project row) | ≤ 25 % | 0.07 | 7.69 | 11.54 | 12.91 | startup |
| the model's own gain at 1 kHz (project row, T4) | 25.6-26.4 dB | 26.018 | 26.018 | 26.016 | 26.017 | model |
| trimmed offset at the nominal sample, model against transistors (project row, T5) | ≤ 20 uV | 0.024 | 0.025 | 0.055 | 0.083 | model |
| latch offset sigma, 30 seeds, at the common mode 1.03 V / 1.45 V (project rows) | ≤ 3 mV | 1.34 / 1.94 | | | | latch (schematic) |

Printed beside the rows, and held by none: the model's and the transistors' trimmed offsets at
the nominal sample -14.00/-14.03, -15.62/-15.65, -20.25/-20.31 and -23.17/-23.26 uV, both with
words 255 and 255 at every corner; supply current 0.529, 0.648 and 0.664 mA at ss_cold, ss_hot
and ff_hot; THD at 1 Vpp -72.9, -57.1 and -89.0 dBc there; A2's output PMOS V_SD − V_SD,sat at
the 1.4 V peak +75 mV at tt, -39 mV at ss_cold, -223 mV at ss_hot and +155 mV at ff_hot (the
plan asks for 50 mV; after three attempts the miss stays in the pending list). The op-amp's
loaded open-loop gain as A1 is 79.1, 76.5, 75.5 and 72.5 dB extracted at tt, ss_cold,
ss_hot and ff_hot, over the plan's 70 (`signoff sim signoff/mascal.toml opamp_ac --corner C`
on the circuits of commit ed6e090, which the CI run's have). The crossings (fast process at 1.62 V and
125 C, fast at 1.98 V and -40 C, slow with low passives, fast with high passives) are in the
review table for the op-amp before its cascodes were widened.

`signoff/pending`, which CI prints, holds what is not met and is no row of the
specification: A2's output headroom at 1.62 V and the trim DAC's DNL under mismatch against
the plan's budget; and the specification's stretch row on noise at 10 Hz, which gates nothing
and is missed at the ends of the trim range. At 10 Hz the noise rises at the ends
of the trim range (121 nV/rtHz at mid-code at tt, extracted, in the same CI run), a stretch row
that gates nothing.

## Drawn cells

![Op-amp layout](doc/mascal_opamp_layout.png)

*The op-amp, 345 x 557 um (192,256 um²), rendered by `$PYTHON_EXE tools/render_layout.py
build/layout/mascal_opamp.gds doc/mascal_opamp_layout.png` from `make layout` at commit
cf9d127: wells, diffusion, poly, local interconnect and metals 1-3.* The left column holds,
from the top, the bias branch (PMOS ratios in 2.5 um fingers, the NMOS lines, the cascode-gate
resistor as a serpentine), the tail (one device of three rows of 64 fingers), the 4 x 12
common-centroid input array in the schematic's order (rows 1 and 4 A B B A ..., rows 2 and 3
B A A B ...) with a dummy unit at each row end and an n-tap guard ring on the common source,
then as two mirrored halves on the array's axis the NMOS cascodes, the sinks (four devices of
16 fingers a side), their resistors, the sink replica's 32 resistor units in two rows, the
PMOS cascodes (two rows of 24 fingers a device) and the mirror, and at the bottom the CAL switch, RZ, the EQ switch and the
inverters. To the right, the second stage (MP5, and MN5 as two devices) sits under Cc's 16 MIM
units, whose bottom plates form one metal 3 sheet on OUT and whose top plates are joined on
metal 4. TA and TB leave on the left, toward the trim DAC.

![Trim DAC layout](doc/mascal_trimdac_layout.png)

*The trim DAC, 269 x 119 um (31,978 um²), rendered the same way at commit 0e0e2cb.* The row
of 32 units, the 6 reference units and a dummy at each end is mirrored about its centre, so
that every bit's centroid and the reference's sit on it; below it the steering switches,
divider, filter and clamp, then the inverters and the timer. Every port leaves on the left,
toward the op-amp's first stage.

Both cells are Magic scripts (layout/) that place the kit's device generators and draw plain
metal straps. Every device is a generated cell with its own guard ring, its fingers strapped
inside that cell; terminals drop to metal 2 tracks beside each row, and metal 3 risers join a
net's tracks. Every ratioed family keeps the schematic's finger width (2.5, 8, 10 and 2 um in
the op-amp), since the kit's models are binned on it; only the input units, which have no ratio
partner, take 40 um fingers, and the schematic has the same. Every port and every inner net is
labelled, and each instance carries its schematic device's name.

    make layout        # layout/*.tcl -> build/layout/CELL.gds
    make extracted     # tools/pex.tcl, tools/pex_netlist.py -> build/pex/CELL.spice
    make drc lvs pex   # signoff run signoff/mascal_core.toml --only drc (lvs, pex)

The extracted netlist is Magic's, hierarchical, with capacitance and with parallel devices
merged (`ext2spice merge conservative`). `tools/pex_netlist.py` puts each one-device cell
back under its instance's name, so that a bench probes a device as on the schematic
(`@m.xa2.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds]`); it writes Magic's `M = n` as
`mult = n m = n`, so that the kit's mismatch model sees the merged group's whole area; it
sums the capacitance of each pair of nodes (Magic's hierarchical extraction can give a cell's
parent a negative share) and leaves out pairs under 1 fF. The floor drops 18.7 fF of the
op-amp's 7,758 fF and 77.0 fF of the DAC's 2,534 fF, and cut the channel's cal run by about
a fifth.

| cell (`make extracted`, circuits of commit 464edbe) | schematic devices | Magic, unmerged | merged netlist | wiring capacitance |
|---|---|---|---|---|
| mascal_opamp | 129 (77 MOS, 16 MIM, 36 resistors) | 750 (698 MOS fingers) before the PMOS cascodes went from 12 to 48 fingers each; 72 fingers more since, by count | 144 (92 MOS with the 8 dummies, 16 MIM, 36 resistors) | 7,739 fF in 149 pairs |
| mascal_trimdac | 91 lines, 119 with mult | 121 | 98 (two dummies) | 2,457 fF in 132 pairs |

The drawn core has its own configuration, `signoff/mascal_core.toml` (kind analog, tt, ss_cold
and ff_hot): DRC in the kit's KLayout deck and Magic's full rules, LVS, the extraction check,
the op-amp's phase margin in each loop from its block bench, and the planted layout fault (one
input unit's drain left off its track), which LVS catches.

## Model, logic and flow

**Real-number model** (model/, SystemVerilog in Icarus, one block a file). Each op-amp is its
loaded DC gain, two poles and a tanh output limit, with its calibration balance point moved by
the trim word bit by bit and its normal-mode offset (where its output sits in the loop against
where the latch decided); the gain network is its four resistors with VREF's source resistance
and the switches' leakage into its taps; the latch is a comparator with offset; the FSM is
rtl/mascal_fsm.sv itself. Its parameters come from block decks (benches/model/) run by the
`model` command bench at each corner through the corner's models and the cells' netlists:
each op-amp in its place with its load (open-loop gain, gain at 1 kHz, phase at unity gain,
the balance in calibration and its sensitivity to trim current, the input it needs in normal
mode), A2's output limits from a DC sweep, the network's resistors and the DACs' currents bit
by bit. The same bench runs the core on transistors (trim words by the cmrr bench's
operating-point search, the trimmed offset, the gain at 1 kHz) and prints both:

| model bench figure | row | limit |
|---|---|---|
| gain_err_db, model against transistors at 1 kHz | model_gain (specification) | ≤ 0.15 dB |
| model_gain_db, the model's own gain | model_gain_own (project, design review T4) | 25.6-26.4 dB |
| offset_err_uv, trimmed offset at the nominal sample, model against transistors | model_offset (project, T5) | ≤ 20 uV |

`make model` writes the long records that CI does not run into build/model/: THD over 16
coherent periods at 1 Vpp, calibration over 1,000 fixed-seed mismatch draws (sigmas from the
block benches' 30-sample runs), and the trimmed offset's drift from -40 to 125 C with the
words held, for the nominal sample and for 1 mV on A2 trimmed out (design review R5). The
datasheet shows them.

**Logic bench** (`logic`, benches/logic.sh): the FSM with the channel model in Icarus over a
fixed list of offsets for each op-amp (zero, small of both signs, near and at both ends of the
trim range, beyond them): the words within one LSB of the ideal, DONE within 100 cycles, SAT;
and a reset test at power-up and in the middle of a search that counts the FSM's output bits
left x or z. It prints fails and reset_unknown.

**Flow** (flow/: config.mk, mascal_fsm.sdc, run.sh, sta.tcl, figures.py): the kit's stock
OpenROAD flow on sky130hd for the FSM at 1 MHz, its half-cycle paths between the two clock
edges constrained as such, then OpenSTA on the routed design at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners, each alone, with a 5 % derate. The `flow` bench
prints violations (router DRC, antenna, slew, capacitance, fanout), slack_slow_ns and
slack_fast_ns.

## Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`) |
| ngspice 45 | every bench, with d_cosim for the FSM |
| xschem 3.4.7 | leaf-cell netlists |
| Icarus Verilog | the FSM for d_cosim and its test, the real-number model, the logic's bench |
| sky130A under `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |
| Python 3 with numpy, pytest and matplotlib | measurement scripts, their tests, and the datasheet's plots |
| Magic 8.3 | the drawn cells from their scripts, and their merged extraction |
| netgen, KLayout | LVS and DRC inside `signoff`; KLayout's Python module (`$PYTHON_EXE`) renders layouts |
| OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys with read_slang, OpenROAD, OpenSTA | the logic's flow on sky130hd and its timing at the slow and fast corners |

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

## Getting started

Run the channel at the typical corner: it powers up, calibrates and amplifies a 1 kHz bridge
signal, and prints gain, THD, supply current and offset.

    make tran

Run the project's test command (pytest, then `signoff run` whole on signoff/mascal.toml and
signoff/mascal_core.toml, after building the drawn cells and their extracted netlists):

    make test

Other targets: `make netlist rtl`, `make noise`, `make ac`, `make cmrr`, `make stab`,
`make startup`, `make cal` and `make mc` (the mismatch set), each at `CORNER=tt|ss|ff` with
`VDD=` and `TEMP=` moved onto the named corners, `make rtl-test` (the FSM in Icarus),
`make layout extracted drc lvs pex` for the drawn cells, `make flow` (the logic's flow, about
2 minutes), `make model` (the model's long records, about 15 minutes with `JOBS=2`) and
`make datasheet` (doc/datasheet.md and its plots from a finished `signoff run
signoff/mascal.toml`, build/signoff/mascal, and from `make model`'s records;
`SCHEMATIC_RUN=` adds a schematic run's columns, `DATASHEET_FLAGS=--no-model` leaves the model
out and says so). The crossings of the specification's
ranges are corners of `benches/crossings.toml`, run by hand: `signoff sim
benches/crossings.toml BENCH --corner ff_low_hot` (or ff_high_cold, ss_passives_low,
ff_passives_high).
