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
simulate the trim DAC's and the op-amp's extracted netlists; only the runs under "Trim DAC,
drawn" and "Op-amp, drawn" below were repeated on them, and the table's rows have not been
rerun since. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C).

| row (specification) | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| function: gain of the calibrated channel, 1 kHz transient | 25.6-26.4 dB | 26.016 | 26.016 | 26.011 | 25.999 | tran |
| gain, 10 Hz to 10 kHz | 25.6-26.4 dB | 26.010-26.016 | 26.008-26.016 | 26.005-26.014 | 25.994-26.000 | ac |
| noise at 10 kHz, worst of trim words 256, 0 and 511 | ≤ 20 nV/rtHz | 13.24 | 12.28 | 15.71 | 15.15 | noise |
| offset after calibration, worst of 8 seeds | ≤ 250 uV | 94.7 | 87.2 | 98.9 | 369.9 (missed) | cal |
| calibration cycles, worst of 8 seeds | ≤ 100 | 74.5 | 74.5 | 74.5 | 74.5 | cal |
| phase margin of A1 in its loop | ≥ 55° | 64.3 | 51.0 (missed) | 57.6 | 41.4 (missed) | stab |
| phase margin of A2 in its loop | ≥ 55° | 92.1 | 93.3 | 92.9 | 89.4 | stab |
| bias settling, worse of the 1 us and 100 us ramps | ≤ 20 us | 9.99 | 10.79 | 9.24 | 8.61 | startup |
| bias outputs against their design currents, worst (project row) | ≤ 25 % | 0.07 | 7.69 | 11.54 | 12.91 | startup |
| CMRR at 1 kHz with each seed's trim words, worst of 8 seeds | ≥ 60 dB | 70.6 | | | | cmrr |
| supply current after calibration | ≤ 0.7 mA | 0.520 | | | | tran |
| noise at 10 Hz (stretch) | ≤ 150 nV/rtHz | 214.1 | 219.6 | 224.1 | 223.8 | noise |
| THD at 1 Vpp out (stretch) | ≤ -70 dBc | -97.8 | | | | tran |
| CMRR with the trim words at opposite ends (project row) | ≥ 60 dB | 65.2 | | | | cmrr |

The figures come from one run of every row, the clean run of `signoff run
signoff/mascal.toml --only faults -j 2`, after the bias moved to its n+ diffusion resistor.
That change holds the bias outputs within -8 to +13 % of their design currents, and costs
A1's phase margin at ss_cold and ff_hot, where the op-amp's compensation relied on the
earlier bias's current (-25 % and +47 %); with the new mismatch draws the offset at ff_hot
misses on one seed. Both rows are pending for the op-amp's resizing.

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

## Op-amp, drawn

![Op-amp layout](doc/mascal_opamp_layout.png)

*The op-amp (327 x 457 um, 149,292 um²), from `make layout` and `$PYTHON_EXE tools/render_layout.py
build/layout/mascal_opamp.gds doc/mascal_opamp_layout.png` at commit 2c91396: wells, diffusion,
poly, local interconnect and metals 1-3.* Left column, from the top: the bias (PMOS ratios in
2.5 um fingers, the NMOS lines with the sink replica and the cascode-gate resistors as
serpentines); the tail, one device of three rows of 64 fingers; the 4 x 12 input array in the
schematic's order (rows 1 and 4 A B B A ..., rows 2 and 3 B A A B ...) with a dummy at each row
end and an n-tap guard ring on cs round it, rows 2 and 4 gates down so that facing rows share a
channel; then, as two mirrored halves on the array's axis, the NMOS cascodes, the sinks (four
devices of 16 fingers a side), their resistors, the PMOS cascodes and the mirror; at the
bottom the CAL switch, RZ, the EQ switch and the two inverters. Right: the second stage (MP5,
MN5 as two devices) beside the last row of sinks, under Cc's 16 MIM units, whose bottom plates
form one metal 3 sheet on OUT and whose top plates are joined on metal 4 (mc). TA and TB leave
on the left, toward the trim DAC. Every device is the kit's generator with its own guard ring,
its fingers strapped inside its own cell (gates on metal 1, drains and sources on two metal 2
bars, sources tied to the ring where the schematic ties them to the body); terminals drop on
metal 1 or metal 3 stubs to metal 2 tracks beside each row, and metal 3 risers in the margin
between the column and Cc join a net's tracks. Every ratioed family keeps the schematic's finger
width (MIB, MTAIL, MBS, MBC, MBN 2.5 um; MMA, MMB, MKA, MKB, MP5 8 um; MSA, MSB, MSR 10 um;
MN5, MNR, MNK 2 um); MN5's finger count, RZ's length and the MIM unit's side are variables at
the top of the script. Every port and every inner net is labelled.

    make layout extracted   # the scripts, then tools/pex.tcl and tools/pex_netlist.py
    JOBS=2 make drc lvs pex # signoff run signoff/mascal_core.toml --only drc (lvs, pex)

Sign-off of the drawn cells (`signoff run signoff/mascal_core.toml -j 2`): DRC (KLayout deck
and Magic's full rules), LVS and PEX pass for both cells; the layout fault (one input unit's
drain left off its track) is caught by LVS; the verdict is OPEN, on the op-amp's gain row,
which misses at ff_hot on both views (67.0 dB extracted, 66.4 dB on the schematic, limit 70)
and stays in the pending list.

Device count and wiring: the schematic has 98 devices (77 MOS, 16 MIM units, 5 resistors);
Magic's flat extraction without merging finds 719 (698 MOS fingers, 32 of them in the eight
dummies); the merged netlist that the benches simulate, build/pex/mascal_opamp.spice, has 113
(92 MOS with mult = n m = n, the eight dummies among them, 16 MIM units, 5 resistors) and 703
wiring capacitors, 6,192 fF in all. Of that, 1,684 fF lies between OUT and mc: Magic adds about
105 fF of metal 4 over metal 3 to each MIM unit (79 fF on a lone 30 x 30 unit), 4.5 % on Cc.
The cs node carries 1,711 fF (408 fF of it to VSS, mostly the array's well), TA and TB about
800 fF each, PA 161 fF and PB 106 fF.

Extracted against schematic, each figure from one run of `signoff sim signoff/mascal.toml BENCH
--corner CORNER [--schematic]`, one at a time (the schematic without its wire-load estimates):

| figure | view | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| A1's phase margin (limit 55°) | schematic | 81.4 | 92.7 | 75.2 | 72.7 | stab |
| | extracted | 76.9 | 87.8 | 73.2 | 69.7 | stab |
| A2's phase margin (limit 55°) | schematic | 91.7 | 91.9 | 92.2 | 90.2 | stab |
| | extracted | 91.4 | 91.6 | 91.9 | 90.0 | stab |
| A1's loop crossover, MHz | schematic | 5.26 | 4.61 | 6.26 | 3.99 | stab |
| | extracted | 4.60 | 4.07 | 5.22 | 3.70 | stab |
| A1's first stage off balance, PA − PB, mV, common mode 0.55 / 0.60 / 0.65 V | schematic | 9.2 / 3.3 / −2.4 | −3.8 / −7.7 / −11.3 | −16.2 / −21.4 / −26.4 | 28.7 / 20.4 / 12.4 | opamp_op |
| | extracted | 9.1 / 3.2 / −2.4 | 2.5 / −1.5 / −5.1 | −9.9 / −15.2 / −20.2 | 21.7 / 13.6 / 5.7 | opamp_op |
| A2's first stage off balance, mV, same | schematic | −55.0 / −53.1 / −51.1 | −53.2 / −51.2 / −49.0 | −79.5 / −77.4 / −75.2 | −55.2 / −53.0 / −50.7 | opamp_op |
| | extracted | −55.0 / −53.1 / −51.1 | −47.6 / −45.5 / −43.4 | −73.8 / −71.7 / −69.5 | −61.0 / −58.8 / −56.6 | opamp_op |
| PA's step for 30 uV in calibration, mV | schematic | 14.4 | 15.3 | 33.7 | 25.7 | opamp_op |
| | extracted | 11.9 | 12.3 | 31.4 | 23.3 | opamp_op |

The extracted balance stays within 7.0 mV of the schematic's at every corner and common mode
(0.1 mV at tt, 5.7-7.0 mV at the other three). The op-amp alone at tt (`opamp_ac --corner tt`),
schematic against extracted: A0 75.21 / 75.22 dB, GBW 3.81 / 3.55 MHz, phase of its loop bench
−66.3 / −69.8°, noise at 10 kHz 6.73 / 6.74 nV/rtHz, at 10 Hz 84.5 / 84.5 nV/rtHz, supply
274.08 / 274.07 uA. Magic writes the drawn res_high_po as the kit's fixed-width models
(res_high_po_0p69, res_high_po_2p85), which at tt read 6.7 % and 1.7 % above the generic model
that the schematic uses for the same sizes; the balance's shift away from tt was not run apart
from it. Not run on the extracted op-amp here: tran, cal, noise and mismatch (the 30-seed
offset comparison of the plan's T1).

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
