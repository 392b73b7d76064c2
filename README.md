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
| mascal_opamp | xschem/mascal_opamp.sch, layout/mascal_opamp.tcl | two-stage Miller op-amp; input pair of 24 pfet_01v8_lvt units a side, folded first stage, CAL opens Cc through a switch of low-Vt halves, EQ shorts PA to PB; drawn |
| mascal_trimdac | xschem/mascal_trimdac.sch, layout/mascal_trimdac.tcl | 9-bit binary-weighted PMOS current steering into TA/TB, ±2.04-2.48 mV of range (at least 6σ of the op-amp's offset) in LSBs of 8.0-9.7 uV (`dac` at the four corners, extracted, circuits of 4b165f6); 16 units of two 4/20 in series, a divider in 32nds, a filtered gate line with its junction leakage balanced, power-up clamp and filter bypass; drawn |
| mascal_bias | xschem/mascal_bias.sch | cascoded beta multiplier on an n+ diffusion resistor, whose temperature coefficient cancels most of the multiplier's, with a start-up that turns itself off, four outputs; the trim DACs' outputs from eight units each for a quarter of the flicker |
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
DONE when either word ended at 0 or 511. Each trim DAC's gate-line filter is bypassed from
power-up until its own timer runs out, some tens of microseconds after the DAC's clamp lets
go, around DONE or after it; the state the part then stays in is the settled state of the
results below.

## Results

The op-amp and the trim DAC are drawn, and every bench simulates their extracted netlists
(merged Magic extraction, see Drawn cells). The bias, latch, switches and gain network are not
drawn and are simulated from their schematics, with junction areas and the wire-load estimates
between blocks in mascal_core. Every figure below is on the extracted op-amp and DAC with the
other blocks on the schematic. Each comes from the `signoff run signoff/mascal.toml` that
`.ci/run` made on a clean clone of commit 5cec63d (27 December 2026, empty HOME, 8 cores:
2,735 s of wall time, exit 0, SIGNOFF PASS for the channel with 29 of 29 rows and for the drawn
core, all four planted faults of the channel and the core's layout fault caught). The mismatch
rows take the worst of the 8 fixed seeds (the latch rows: sigma of 30). The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives high)
and ff_hot (1.98 V, 125 C, passives low). Schematic figures beside them are in the datasheet
(doc/datasheet.md, written by `make datasheet` from that run and from the `make schematic-runs`
and `make model` records of another clean clone of the same commit).

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| function: gain of the calibrated channel, 1 kHz transient | 25.6-26.4 dB | 26.018 | 26.017 | 26.012 | 26.016 | tran |
| gain, 10 Hz to 10 kHz | 25.6-26.4 dB | 25.993-26.018 | 25.986-26.018 | 25.983-26.017 | 25.996-26.016 | ac |
| noise at 10 kHz, both trim words equal (256, 0 or 511) | ≤ 20 nV/rtHz | 13.09 | 12.03 | 15.51 | 14.73 | noise |
| offset after calibration at the DONE edge, worst of 8 seeds | ≤ 250 uV | 61.9 | 63.4 | 62.2 | 73.6 | cal |
| offset in the settled state, worst of 8 seeds (project row offset_settled) | ≤ 250 uV | 61.1 | 63.1 | 60.3 | 73.5 | cal |
| calibration cycles, worst of 8 seeds | ≤ 100 | 74.5 | 74.5 | 74.5 | 74.5 | cal |
| phase margin of A1 in its loop | ≥ 55° | 88.8 | 91.6 | 84.0 | 68.1 | stab |
| phase margin of A2 in its loop | ≥ 55° | 92.0 | 93.3 | 92.8 | 90.7 | stab |
| phase margin of A1, A2 at 1.62 V and -40 C on the fast corner (ff, low passives; project rows pm_a1_low_cold, pm_a2_low_cold), in the ff_hot column | ≥ 55° | | | | 74.8, 91.4 | stab |
| bias settling, worse of the 1 us and 100 us ramps | ≤ 20 us | 12.21 | 12.30 | 12.72 | 12.18 | startup |
| CMRR at 1 kHz with each seed's trim words, worst of 8 seeds (the specification at tt; project row cmrr_corners at all four) | ≥ 60 dB | 66.5 | 65.7 | 65.5 | 66.2 | cmrr |
| CMRR with the trim words at opposite ends, worst of 8 seeds (project row cmrr_trim_ends) | ≥ 60 dB | 65.0 | 63.5 | 63.9 | 65.1 | cmrr |
| supply current after calibration | ≤ 0.7 mA | 0.579 | | | | tran |
| model against transistors, gain at 1 kHz | ≤ 0.15 dB | 0.0004 | 0.0003 | 0.0005 | 0.0012 | model |
| logic bench failures | 0 | 0 | | | | logic |
| logic outputs unknown after reset | 0 bits | 0 | | | | logic |
| logic flow: routing, DRC, antenna, slew, capacitance, fanout violations | 0 | 0 | | | | flow |
| logic slack at the slow corner, both RC corners, 5 % derate | ≥ 0 ns | 0.901 | | | | flow |
| logic slack at the fast corner, both RC corners, 5 % derate | ≥ 0 ns | 0.242 | | | | flow |
| noise at 10 Hz, worst trim word (stretch) | ≤ 150 nV/rtHz | 133.5 | 132.7 | 136.7 | 141.2 | noise |
| THD at 1 Vpp out (stretch) | ≤ -70 dBc | -88.7 | | | | tran |
| the settled circuit's offset before trim against the transient's (project row offset_settled_draw) | ≤ 50 uV | 3.5 | 9.1 | 9.8 | 1.0 | cal |
| bias outputs against their design currents, worst (project row) | ≤ 25 % | 3.46 | 9.78 | 11.54 | 12.91 | startup |
| the model's own gain at 1 kHz (project row, T4) | 25.6-26.4 dB | 26.018 | 26.018 | 26.017 | 26.017 | model |
| trimmed offset at the nominal sample, model against transistors (project row, T5) | ≤ 20 uV | 0.003 | 0.003 | 0.000 | 0.001 | model |
| THD at 1 Vpp and 1 kHz, model against transistors (project row model_thd, V2) | ≤ 3 dB | 0 | 0.433 | 0.342 | 0 | model |
| latch offset sigma, 30 seeds, at the common mode 1.03 V / 1.45 V (project rows) | ≤ 3 mV | 1.34 / 1.94 | | | | latch (schematic) |

Printed beside the rows, and held by none:

| figure, same run | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| THD at 1 Vpp, 1 kHz, after calibration, dBc | -88.7 | -73.3 | -58.5 | -91.6 | tran |
| output swing within -70 dBc of THD, Vpp (its range, V) | 1.31 (0.24-1.56) | 1.04 (0.38-1.42) | 0.78 (0.51-1.29) | 1.49 (0.15-1.64) | tran |
| A2's output PMOS V_SD − V_SD,sat at the 1 Vpp peak, mV | +75 | -39 | -224 | +155 | tran |
| supply current after calibration, mA | 0.579 | 0.529 | 0.647 | 0.664 | tran |
| offset's move from the DONE edge to the settled state, 8 seeds, uV | 0.08 to 2.33 | -0.29 to 0.90 | 0.22 to 4.27 | -0.15 to 1.30 | cal |
| THD at 1 Vpp, 1 kHz: the model / the core on transistors, dBc | -89.6 / -88.9 | -73.7 / -73.3 | -58.9 / -58.5 | -93.1 / -91.7 | model |
| trimmed offset at the nominal sample: the model / the transistors, uV (words 255 and 255) | -13.93 / -13.92 | -14.94 / -14.94 | -17.56 / -17.56 | -24.07 / -24.07 | model |

The output swing is narrower at the low supply: A2's output PMOS is in triode at the peak of a
1 Vpp swing at 1.62 V, and THD at 1 Vpp reaches -58.5 dBc at ss_hot. The swing within -70 dBc
is found by the tran bench after the calibration transient, from 1 kHz tones at twelve
amplitudes on the settled core with the words found (benches/swing.control). The plan's 50 mV
of headroom at the 1.4 V peak stays open after three attempts (pending list); the output
stage's repair is margin work after the chopper mode.

The settled state is the one the part stays in: the core on an operating point in normal mode
with the words that the calibration found, the trim DACs' filter bypass open and every slow
node settled. The cal bench loads it as a second circuit of the same run (benches/settled.control,
benches/settled.spice), since an operating point of the channel itself would restart the logic's
co-simulation; a project row holds its offset before trim within 50 uV of the transient's, so
that it is known to draw the same mismatch.

`signoff/pending`, which CI prints, holds what is not met and is no row of the
specification, each against the plan's budget or target: A2's output headroom at 1.62 V, the
trim DAC's DNL under mismatch and its off-side leakage at 125 C, and A1's first-stage balance
at two of the crossings.

## Drawn cells

![Op-amp layout](doc/mascal_opamp_layout.png)

*The op-amp, 345.2 x 564.5 um (194,880 um²), rendered by `make datasheet` from the GDS that the
drawn core's sign-off run judged in the clean-clone run of commit 5cec63d: wells, diffusion,
poly, local interconnect and metals 1-3.* The left column holds, from the top, the bias branch
(PMOS ratios in 2.5 um fingers and the PMOS cascode diode as four of the mirror's 8/3 low-Vt
fingers in series, the NMOS lines in the cascodes' and sinks' 10 um fingers, the cascode-gate
resistor as a serpentine), the tail (one device of three rows of 64 fingers), the 4 x 12
common-centroid input array in the schematic's order (rows 1 and 4 A B B A ..., rows 2 and 3
B A A B ...) with a dummy unit at each row end and an n-tap guard ring on the common source,
then as two mirrored halves on the array's axis the NMOS cascodes, the sinks (four devices of
16 fingers a side), their resistors, the sink replica's 32 resistor units in two rows, the
PMOS cascodes (two rows of 24 fingers a device) and the mirror, and at the bottom the CAL
switch, RZ, the EQ switch and the inverters. To the right, the second stage (MP5, and MN5 as
two devices) sits under Cc's 16 MIM units, whose bottom plates form one metal 3 sheet on OUT and
whose top plates are joined on metal 4. TA and TB leave on the left, toward the trim DAC.

![Trim DAC layout](doc/mascal_trimdac_layout.png)

*The trim DAC, 286 x 130 um (37,269 um²), rendered the same way from the same run.* The top row
holds the 16 current units, each two 4/20 devices in series, with the three reference devices
and bit 5 and the divider's unit in the middle and a dummy at each end, mirrored about its
centre so that every bit's centroid and the reference's sit on it. Below it the steering
switches, the divider in 32nds, the filter's bias and the clamp; then the inverters, the
timer, the leakage balance, the filter and its bypass. The gate line's tracks run between VDD
tracks and join on a riser of their own at the right edge: D0 and the timer node couple 0.07
and 0.32 fF onto it, and no other switching net more than 0.55 fF (the clamp's kick node), in
Magic's extraction with no floor of the DAC as drawn here (commit 94f1700); D0 and the timer
node coupled 12.2 and 17.1 fF in the first drawing. Every port leaves on the left, toward the op-amp's first stage.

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
parent a negative share); it takes out, for each MIM device, the overlap of the metal above its
bottom plate over its area, at the technology file's own rate, which Magic counts between the
device's nodes beside the device itself (2.37 pF on Cc, about 4 % of it); and it leaves out
pairs under 1 fF, which cut the channel's cal run by about a fifth.

| cell (`make extracted`, circuits of commit 5cec63d) | schematic devices | Magic's netlist | merged netlist | wiring capacitance |
|---|---|---|---|---|
| mascal_opamp | 132 (80 MOS, 16 MIM, 36 resistors) | 171 device and cell lines | 147 (95 MOS with the 8 dummies, 16 MIM, 36 resistors) | 5,412 fF in 155 pairs (2,372 fF of MIM plate overlap out, 22.6 fF under the floor) |
| mascal_trimdac | 95 MOS | 125 device and cell lines | 101 (two dummies) | 2,716 fF in 150 pairs (91.3 fF under the floor) |

The drawn core has its own configuration, `signoff/mascal_core.toml` (kind analog, tt, ss_cold
and ff_hot): DRC in the kit's KLayout deck and Magic's full rules, LVS, the extraction check,
the op-amp's phase margin in each loop from its block bench, and the planted layout fault (one
input unit's drain left off its track), which LVS catches.

## Model, logic and flow

**Real-number model** (model/, SystemVerilog in Icarus, one block a file). Each op-amp is a
first stage whose output PA charges through the Miller capacitance, followed by its output
stage as the static transfer that its own DC sweep measures with its own load (A1 into the
network and A2's virtual ground, A2 into the network and 5 pF || 100 kohm), inside the loop as
in the circuit; a zero and a double pole place each op-amp's crossing and its phase there as
its own deck measures them, with no cap on the phase margin. Its calibration balance point
moves with the trim word bit by bit, and its normal-mode offset is where its output sits in the
loop against where the latch decided. The gain network is its four resistors with VREF's
source resistance and the switches' leakage into its taps; the latch is a comparator with the
trip point of its own bench; the FSM is rtl/mascal_fsm.sv itself. Every parameter comes from a
deck at the corner, run by the `model` command bench through the corner's models and the
cells' netlists (benches/model/): each op-amp's tables, limits (the ends of its sweep), loaded
gain, crossing and phase, and its balance in calibration and its sensitivity to trim current;
the network's resistors; the DACs' currents bit by bit; the latch's trip point from
benches/blocks/latch.sp at PA and PB's common mode; and the bridge's common mode, VREF and its
source resistance from the core deck's operating point. The bench prints each parameter beside
the deck figure it came from. The same bench runs the core on transistors (trim words by the
cmrr bench's operating-point search, the trimmed offset, the gain at 1 kHz, and a 1 kHz tone at
1 Vpp over one period after 30 us) and prints both:

| model bench figure | row | limit |
|---|---|---|
| gain_err_db, model against transistors at 1 kHz | model_gain (specification) | ≤ 0.15 dB |
| model_gain_db, the model's own gain | model_gain_own (project, design review T4) | 25.6-26.4 dB |
| offset_err_uv, trimmed offset at the nominal sample, model against transistors | model_offset (project, T5) | ≤ 20 uV |
| thd_err_db, THD at 1 Vpp and 1 kHz: \|model − transistors\| where the transistors are above -80 dBc, 0 where both are at or under it | model_thd (project, V2) | ≤ 3 dB |

`make model` (at a corner: `make model CORNER=ss VDD=1.62 TEMP=125`) fits the model from that
corner's block runs and writes the long records that CI does not run into build/model/: THD
over 16 coherent periods at 1 Vpp, calibration over 1,000 fixed-seed mismatch draws (sigmas
from the block benches' 30-sample runs at the same corner), and the trimmed offset's drift over
-40 to 125 C with the words held, for the nominal sample and for 1 mV on A2 trimmed out (design
review R5). Its THD record is the circuit's: the output stages are the transistors' transfers.
The datasheet shows the records of `make model` at tt.

**Logic bench** (`logic`, benches/logic.sh): the FSM with the channel model in Icarus over a
fixed list of offsets for each op-amp (zero, small of both signs, near and at both ends of the
trim range, beyond them) and two latch offsets of ±2 mV. Each word must equal a reference
search's over second copies of the op-amp and latch models (a bit kept while PA − PB plus the
latch's offset ≤ 0, as the FSM decides) and lie within one LSB of the code nearest the trip
point; DONE within 100 cycles; SAT. A reset test at power-up and in the middle of a search
counts the FSM's output bits left x or z. It prints fails and reset_unknown.

**Flow** (flow/: config.mk, mascal_fsm.sdc, run.sh, rcx.tcl, sta.tcl, figures.py): the kit's
stock OpenROAD flow on sky130hd for the FSM at 1 MHz, its half-cycle paths between the two
clock edges constrained as such, then OpenRCX on the routed design with the kit's
calibre-derived rules at the maximum and the minimum RC corner, and OpenSTA at the slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, each with both extractions and a
5 % derate, the worst slack kept (setup is worst at maximum RC, hold at minimum). The `flow`
bench prints violations (router DRC, antenna, slew, capacitance, fanout), slack_slow_ns and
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
| Python 3 with venv and pip | the Makefile makes build/venv with numpy, pytest and matplotlib, and every target that runs Python uses it: measurement scripts, their tests, the datasheet's plots |
| Magic 8.3 | the drawn cells from their scripts, and their merged extraction |
| netgen, KLayout | LVS and DRC inside `signoff`; KLayout's Python module (`$PYTHON_EXE`) renders layouts |
| OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys with read_slang, OpenROAD, OpenRCX, OpenSTA | the logic's flow on sky130hd, its extraction at two RC corners and its timing at the slow and fast corners |

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

## Getting started

Run the channel at the typical corner: it powers up, calibrates and amplifies a 1 kHz bridge
signal, and prints gain, THD, the output swing within -70 dBc, supply current and offset. The
first target you run makes build/venv (numpy, pytest, matplotlib) with the machine's Python.

    make tran

Run the project's test command (pytest, then `signoff run` whole on signoff/mascal.toml and
signoff/mascal_core.toml, after building the drawn cells and their extracted netlists):

    make test

Other targets: `make netlist rtl`, `make noise`, `make ac`, `make cmrr`, `make stab`,
`make startup`, `make cal` and `make mc` (the mismatch set), each at `CORNER=tt|ss|ff` with
`VDD=` and `TEMP=` moved onto the named corners, `make rtl-test` (the FSM in Icarus),
`make layout extracted drc lvs pex` for the drawn cells, `make flow` (the logic's flow, about
2 minutes), `make model` (the model's long records at a corner, about 25 minutes with
`JOBS=2`), `make schematic-runs` (every channel bench at every corner on the schematic, one
folder a bench under build/schematic, about 3 CPU hours) and `make datasheet`. Every run that
the datasheet reads carries a tree record written after it ends (`tools/tree_record.sh`: its
path in the clone, command and commit), and `make datasheet` refuses a run without one or from
a tree with uncommitted changes: make the runs in a clean clone, `make test` (or `.ci/run`),
`make model` and `make schematic-runs`, then `make datasheet`. `SCHEMATIC_RUN=` leaves the
schematic columns out and `DATASHEET_FLAGS=--no-model` the model; the datasheet says so. The
crossings of the specification's ranges are corners of `benches/crossings.toml`, run by hand:
`signoff sim benches/crossings.toml BENCH --corner ff_low_hot` (or ff_high_cold,
ss_passives_low, ff_passives_high).
