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
| mascal_opamp | xschem/mascal_opamp.sch | two-stage Miller op-amp; input pair of 24 pfet_01v8_lvt units a side, folded first stage, CAL opens Cc, EQ shorts PA to PB |
| mascal_trimdac | xschem/mascal_trimdac.sch, layout/mascal_trimdac.tcl | 9-bit binary-weighted PMOS current steering into TA/TB, LSB divider, power-up clamp; drawn |
| mascal_bias | xschem/mascal_bias.sch | cascoded beta multiplier on res_high_po with a start-up that turns itself off, four outputs |
| mascal_latch | xschem/mascal_latch.sch | StrongARM latch with kickback dummies, NOR SR latch, output buffer |
| mascal_tgate | xschem/mascal_tgate.sch | transmission gate with its own inverter |
| mascal_rnet | xschem/mascal_rnet.sch | R1-R4 of both networks, 19:1 from one res_high_po unit each, interdigitated with dummies |
| mascal_core | spice/mascal_core.spice | the analog core: the blocks above, the switches, the latch mux, wire-load estimates |
| mascal_channel | spice/mascal_channel.spice | the core and the calibration logic, ports VDD VSS INP INN VREF OUT CLK RST_N DONE SAT |
| mascal_logic | spice/mascal_logic.spice | the FSM under d_cosim between adc/dac bridges and kit sky130_fd_sc_hd buffers |
| mascal_fsm | rtl/mascal_fsm.sv | the calibration sequencer (SystemVerilog) |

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

Every figure in this table is on the schematic view (xschem netlists with junction areas and
wire-load estimates), taken before the trim DAC was drawn. Each comes from one run of
`signoff sim signoff/mascal.toml BENCH --corner CORNER` (25 December 2026), one bench at one
corner, and the offset, cycle and CMRR rows over the 8 fixed mismatch seeds. The benches now
simulate the trim DAC's extracted netlist; only the runs under "Trim DAC, drawn" below were
repeated on it, and the table's rows have not been rerun since. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C).

| row (specification) | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| function: gain of the calibrated channel, 1 kHz transient | 25.6-26.4 dB | 26.016 | 26.016 | 26.012 | 25.981 | tran |
| gain, 10 Hz to 10 kHz | 25.6-26.4 dB | 26.010-26.016 | 26.004-26.016 | 26.005-26.014 | 25.976-25.983 | ac |
| noise at 10 kHz, worst of trim words 256, 0 and 511 | ≤ 20 nV/rtHz | 13.24 | 12.88 | 15.81 | 19.89 | noise |
| offset after calibration, worst of 8 seeds | ≤ 250 uV | 56.6 | 57.2 | 60.7 | 178.5 | cal |
| calibration cycles, worst of 8 seeds | ≤ 100 | 74.5 | 74.5 | 74.5 | 74.5 | cal |
| phase margin of A1 in its loop | ≥ 55° | 64.1 | 56.7 | 59.9 | 64.3 | stab |
| phase margin of A2 in its loop | ≥ 55° | 92.1 | 92.8 | 92.7 | 90.3 | stab |
| bias settling, worse of the 1 us and 100 us ramps | ≤ 20 us | 10.3 | 12.5 | 9.5 | 7.6 | startup |
| CMRR at 1 kHz with each seed's trim words, worst of 8 seeds | ≥ 60 dB | 69.5 | | | | cmrr |
| supply current after calibration | ≤ 0.7 mA | 0.523 | | | | tran |
| noise at 10 Hz (stretch) | ≤ 150 nV/rtHz | 222.9 | 236.6 | 232.4 | 329.7 | noise |
| THD at 1 Vpp out (stretch) | ≤ -70 dBc | -97.8 | | | | tran |
| CMRR with the trim words at opposite ends (project row) | ≥ 60 dB | 65.2 | | | | cmrr |

The model, the logic's bench and flow rows, and every extracted figure, are not built yet.
At 10 Hz the noise rises at the ends of the trim range (115 nV/rtHz at mid-code at tt), a
stretch row that gates nothing.

Rows that are not met yet, and every part of the specification that is not built yet, are
listed in `signoff/pending`, which CI prints.

## Trim DAC, drawn

![Trim DAC layout](doc/mascal_trimdac_layout.png)

*The trim DAC (269 x 119 um, 31,978 um²), from `make layout` and `$PYTHON_EXE tools/render_layout.py
build/layout/mascal_trimdac.gds doc/mascal_trimdac_layout.png` at commit 0e0e2cb: wells, diffusion,
poly, local interconnect and metals 1-3.* From the top: the row of 32 units, the 6 reference
units and a dummy at each end, mirrored about its centre so that every bit's centroid and
the reference's sit on it (bit 4 and the divider's unit share the middle pair); the
steering switches, divider, filter and clamp with their gates down; the inverters, the
timer chain and its capacitor. Every device is the kit's generator with its own guard ring;
terminals drop on metal 1 to metal 2 tracks beside each row, and metal 3 risers in the left
margin join a net's tracks. Every port leaves on the left, toward the op-amp's first stage.
The reference is drawn as six units (MREF_0 to MREF_5) among the others, not as one device
with mult = 6.

Build, check and extract it:

    make layout        # magic ... layout/mascal_trimdac.tcl -> build/layout/mascal_trimdac.gds
    make extracted     # tools/pex.tcl, then tools/pex_netlist.py -> build/pex/mascal_trimdac.spice
    make drc lvs pex   # signoff run signoff/mascal_core.toml --only drc (lvs, pex)

The extraction is Magic's, hierarchical, with capacitance and with parallel devices merged
(`ext2spice merge conservative`). Each generated device is its own subcell; the layout
script straps the generator's m devices inside that subcell, since the generator leaves
them apart and Magic merges only devices that are parallel within one cell (tried first
unstrapped: MA3's eight devices stayed eight). `tools/pex_netlist.py` then puts each
one-device subcell back into the top cell under its instance's name (XMU0, XMA3, ...),
writes Magic's `M = n` as `mult = n m = n` for the kit's mismatch model, and orders the
ports as the schematic does. The schematic has 91 device lines (119 devices counting mult);
Magic's flat extraction finds 121 (two dummies more); the merged netlist has 98 device lines
(the reference's six units apart, two dummies) and 1,389 wiring capacitors, 2,538 fF against
the 2,586 fF of sign-off's own flat extraction. A bench probes a device by its schematic
name on both views, `@m.xdac.xmu0.msky130_fd_pr__pfet_01v8[id]`, and the gate line as
`v(xdac.line)`; every inner net is labelled.

The DAC's own bench and the channel's trim step at tt, on the extracted view and on the
schematic (without the gate line's wire-load estimate, which LVS would compare with the
layout), each from one run of `signoff sim signoff/mascal.toml BENCH --corner tt
[--schematic]`:

| figure | schematic, with the 0.3 pF estimate (before) | schematic | extracted | bench |
|---|---|---|---|---|
| LSB current | 10.126 nA | 10.126 | 10.126 | trimdac |
| full scale | 5.1744 uA | 5.1744 | 5.1744 | trimdac |
| DNL at mid-scale | 0.0049713 LSB | 0.0049713 | 0.0049718 | trimdac |
| off leakage | 0.0023745 LSB | 0.0023745 | 0.0023745 | trimdac |
| supply current | 6.1851 uA | 6.1851 | 6.1850 | trimdac |
| gate line against IREF | 44.423 uV | 44.423 | 44.418 | trimdac |
| trim step at mid-code, input-referred | 17.7 uV | 17.7 | 17.7 | dac |
| LSB over the range | 17.881-17.882 uV | 17.881-17.882 | 17.881-17.882 | dac |
| range | ±4.5686-4.569 mV | ±4.5686-4.569 | ±4.5686-4.569 | dac |

Both are operating-point benches, so the wiring capacitance does not show in them. The other
corners, mismatch and the transient benches were not run on the extracted view here.

## Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`) |
| ngspice 45 | every bench, with d_cosim for the FSM |
| xschem 3.4.7 | leaf-cell netlists |
| Icarus Verilog | the FSM for d_cosim and its test |
| sky130A under `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |
| Python 3 with numpy and pytest | measurement scripts and their tests |
| Magic 8.3 | the drawn cells from their scripts, and their merged extraction |
| netgen, KLayout | LVS and DRC inside `signoff`; KLayout's Python module (`$PYTHON_EXE`) renders layouts |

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
`VDD=` and `TEMP=` moved onto the named corners, `make rtl-test` (the FSM in Icarus), and
`make layout extracted drc lvs pex` for the drawn cells.
