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
| mascal_trimdac | xschem/mascal_trimdac.sch | 9-bit binary-weighted PMOS current steering into TA/TB, LSB divider, power-up clamp |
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

Every figure below is on the schematic view (xschem netlists with junction areas and
wire-load estimates), from the run named under the table (25 December 2026), with the offset,
cycle and CMRR rows over the 8 fixed mismatch seeds. One bench at one corner is run with
`signoff sim signoff/mascal.toml BENCH --corner CORNER`. No block is drawn yet, so no figure is extracted. The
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

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

## Getting started

Run the channel at the typical corner: it powers up, calibrates and amplifies a 1 kHz bridge
signal, and prints gain, THD, supply current and offset.

    make tran

Run the project's test command (pytest, then `signoff run signoff/mascal.toml` whole):

    make test

Other targets: `make netlist rtl`, `make noise`, `make ac`, `make cmrr`, `make stab`,
`make startup`, `make cal` and `make mc` (the mismatch set), each at `CORNER=tt|ss|ff` with
`VDD=` and `TEMP=` moved onto the named corners, and `make rtl-test` (the FSM in Icarus).
