# Design failures

Each failure met while building the channel, with its cause and the fix that went in.

## Op-amp

**NMOS load mirror too noisy.** The first cut had a plain NMOS mirror under the PMOS pair. Its
flicker noise (the kit's NMOS flicker coefficient is about 8 times that of pfet_01v8_lvt) made the
mirror the largest noise source, 8-20 nV/rtHz at 10 kHz for every mirror length that still kept PB
low enough. Fix: a folded first stage. The pair current flows through degenerating resistors into
NMOS sinks, and NMOS cascodes fold the difference up into a low-voltage-cascode PMOS mirror that
carries only 17 uA.

**Phase margin of A1 at 38° with Cc = 16 pF.** A2's input pair loads A1's output through R3, and
A1's own pair capacitance loads its inverting input. Fix: Cc raised to 28.8 pF (MIM), giving
64.6° at tt in the op-amp's loop bench.

**CAL switch too weak at ss_cold.** The switch that opens Cc in calibration left enough conductance
at 1.62 V and -40 C to keep part of the Miller path. Fix: the switch was widened to W/L = 40/40
(fingers) and made a full transmission gate, because an NMOS-only switch lost its drive to body
effect near the output's upper swing.

## Bias and trim DAC

**Negative channel-length modulation parameter at W = 0.42, L = 20 under ss.** The kit's model
bin for that size gives a negative Pclm at the ss corner, so the output conductance changed sign.
Fix: the long devices use widths away from that bin.

**Model bin edge at W = 3.** A device drawn exactly on a bin boundary jumped between bins across
corners. Fix: widths moved off the boundary.

**`mult` and `m` differ.** Kit subcircuits take `mult` for parallel devices while `m` on a
subcircuit instance can be dropped silently by ngspice. Fix: units are separate instances, and the
kit devices carry `mult=1`.

**Bias current out of its band over the corners.** The beta multiplier's reference resistor was
res_high_po, whose body rises only 0.05 %/K. The multiplier's current rises with temperature
(about 0.2 %/K here, between the weak-inversion T/R and the strong-inversion T^1.5/R^2), and
the passives' corner moves it the same way at the signed-off ends, so the outputs read 25.2 %
low at ss_cold and 47.2 % high at ff_hot against their design currents (the startup bench's
current_error_pct). Four tries, each an operating point of the bias alone under the bias
bench's loads at the four corners and the four crossings, in scratch decks on the sign-off's
model headers; try 4 was then run with the bias and startup benches themselves:

| try | reference resistor, M1 : M2 units | worst of the four corners | worst crossing |
|---|---|---|---|
| first cut | res_high_po 0.35/33, 2 : 8 | -25.2 % ss_cold, +47.2 % ff_hot | +46.5 % ff_low_hot |
| 1 | n+ diffusion 0.42/124, 2 : 8 | -7.5 % ss_cold, +12.9 % ff_hot | +23.2 % ss_passives_low |
| 2 | half res_high_po, half n+ diffusion, 4 : 16 | -17.6 % ss_cold, +27.6 % ff_hot | +27.2 % ff_low_hot |
| 3 | n+ diffusion 0.7, 1.0 and 2.0 um wide, 4 : 16 | +18.5, +21.4 and +24.9 % ff_hot | +18.1, +21.0 and +24.5 % ff_low_hot |
| 4 | n+ diffusion 0.42/105.3, 4 : 16 | -7.7 % ss_cold, +12.9 % ff_hot | +18.9 % ss_passives_low |

Fix: try 4. The n+ diffusion resistor (res_generic_nd, +0.14 %/K, and it keeps its
coefficient in ngspice) cancels most of the rise. At its minimum width its width bias follows
the FET corner, which offsets M1 and M2's own process spread, so wider resistors did worse.
Four units in M1 (0.5 uA a unit, moderate inversion) make the current depend less on the
transistors' corner than two units did; the outputs and the start-up's sense device were
doubled in units to keep 10 uA, 1 uA and the 2 uA sense current. The other kit resistors gave
no better coefficient: res_generic_po has +0.09 %/K, res_generic_pd +0.13 %/K with a wider
corner spread (±16 % against ±10 %), res_iso_pw gave no sensible resistance in an operating
point in ngspice, and res_xhigh_po loses its coefficient there.

**A1's phase margin lost with the corrected bias.** With the bias on its n+ diffusion
resistor the whole specification was run on the schematic once (the clean run of the fault
check). A1's phase margin fell to 51.0° at ss_cold and 41.4° at ff_hot (56.7° and 64.3°
before). The op-amp's nulling resistor is res_high_po and was sized against 1/gm of its
second stage with the earlier bias, whose current followed that same resistor (7.5 uA at
ss_cold, 14.7 uA at ff_hot). A1's loop bench with an ideal reference current gives 55° at
ff_hot only from 13.5 uA up, and at ss_cold only up to 8.4 uA; at ff_hot that lies outside
the 25 % that bias_current allows, so no bias current within the row keeps the margin. Fix:
the op-amp's Miller capacitor went from 16 x 34 um to 16 x 42 um units (58 pF) and the
nulling resistor to 2.85 x 21 (2.5 kohm), chosen by a sweep of both over the four corners
and the four crossings in `stab` with this bias: at least 73° on the schematic and 71.5°
extracted, at every corner.

**Offset at ff_hot over a new mismatch set.** The same run read 369.9 uV after
calibration for sample 2 at ff_hot, over the 250 uV limit. R1 used to be res_high_po, whose
head and body each draw a mismatch value; the n+ diffusion resistor draws none, so every
later device draws a different value and the 8 seeds form a new set. Sample 2 is now the
worst at every corner (94.7, 87.2 and 98.9 uV at tt, ss_cold and ss_hot), and with R1
shortened to L = 84 in the built netlist, so that the bias gave its earlier 14.7 uA at ff_hot,
`cal` at ff_hot over the 8 seeds still read 368.3 uV for it, so the bias's current is not
the cause. The op-amp's systematic offset at ff_hot (about
-130 uV, see Calibration left up to 349 uV at ff_hot) leaves too little margin for this
sample. Fix: A1's first stage put at balance (see Op-amp at corners); the 8 seeds read at
most 69.5 uV at ff_hot with the extracted op-amp and DAC.

**Trapezoidal integration error after the fast ramp.** The start-up bench showed a slowly
decaying error of microamperes in the sense sources' currents after the 1 us ramp, which read as
a bias still settling. Fix: the start-up bench uses Gear integration.

**DAC gate line slow.** The trim DAC's mirror gate line, loaded by 32 unit gates, took 13-18 us to
settle after power-up, longer than the wait before the first decision. Fix: a power-up clamp on
the DAC's gate line.

**Trim noise at the ends of the range.** With both trim words at 0 or 511 the channel's noise at
10 kHz rose from 12.6 to 15.9 nV/rtHz at tt and to 21.4 at ff_hot. At mid-code the DAC's
gate-line noise splits equally into TA and TB and cancels; at the ends the whole full-scale
current carries it to one side. `.noise` of the DAC alone put 14 pA/rtHz on TA − TB at code 0,
against 2.1 pA/rtHz with a noiseless IREF: the bias's NMOS flicker in the IREF current
dominated. Fix: a low-pass between IREF and the units' gate line, two NMOS 0.5/20 in series
at V_DS = 0 held in weak inversion (about 15 Mohm each) against the line's 12 pF, a pole near
0.4 kHz; 1.8 pA/rtHz at tt.

**PMOS filter resistor far below threshold.** A series PMOS with its gate at VSS was tried first.
The line sits only 0.4-0.9 V above VSS, so the PMOS was gigaohms, and junction leakage put
the line 160 mV off IREF. Fix: the NMOS pair above, their gates one V_GS above the line from
a scaled unit into a diode whose source is on IREF, so they track IREF and temperature.

**Clamp leakage through the filter.** With the power-up clamp on the filtered line, its leakage
at 125 C crossed the filter and moved the line 0.47 mV at ff_hot. Fix: the clamp pulls IREF,
and a narrow bypass (0.5/0.15) shorts the filter while the clamp acts.

**Filter bypass opened too early on the slow ramp.** A timer of two 0.5/20 into 0.9 pF opened the
bypass 11 us after the clamp let go. On the 100 us ramp the bias had not settled by then, and
with the filter's 400 us time constant the line stayed 1.7 mV off: the start-up bench failed
with "ta1 ends at 2.026 uA on the 100 us ramp". Fix: six 0.5/20 in series into 2 pF, which
open the bypass 60-95 us after the clamp lets go.

**Trim range short at ss_cold.** The 7-unit reference gave ±3.64 mV input-referred at ss_cold,
under the ±4 mV the offset budget needs. Fix: a 6-unit reference, 13.6 % more full scale
(±4.09 mV at ss_cold, 19.9 uV step at ss_hot). The DAC then draws 6.19 uA at tt, over the
plan's 6 uA for the block: full scale plus the 1 uA reference need 6.0 uA for any range gain
of 10 % or more. Halving the reference to 0.5 uA doubled the gate line's time constant and
slowed start-up at ss_cold to 16.6 us, so it was not taken.

## Latch

**Hysteresis of about ±6 mV.** A NAND SR latch sat straight on the StrongARM's outputs. A NAND
input's gate capacitance depends on the state the latch holds, so the two outputs were loaded
unequally by about 1 fF in 10 fF and each decision followed the one before. Fix: one small
inverter on each StrongARM output (both low in precharge, so equal loads) and a NOR SR latch
behind them.

**Wrong calls of 0.5 mV at ff_hot in the block bench.** The default reltol of 1e-3 allows about
2 mV of error on a 2 V node, more than the difference the StrongARM builds from 0.5 mV before it
regenerates. Fix: the latch bench sets reltol to 1e-5. In the channel the latch sees the first
stage's integrated output, hundreds of millivolts, so the channel benches keep the default.

**Offset σ of 6 mV.** The first pair was small low-Vt NMOS with minimum-size cross-coupled devices.
The low-Vt NMOS matches 1.8 times worse than the standard one, and minimum-size cross devices have
σVt of 13-18 mV. Fix: a standard-Vt pair of 8/0.75 and cross pairs of 4/0.5: σ 2.4 mV at the
common mode 1.03 V and 3.45 mV at 1.45 V over 30 samples at tt, once the bench measured it (below).

**Kickback of 20 mV peak at ff_hot.** The pair's channel charge (about 50 fC) was drawn from the
inputs when STROBE rose. Fix: dummy devices of the pair's size on each input, switched by STROBE
through two inverters, and a narrow tail switch so that the pair's channel forms as the dummies
let go (4-6 mV peak). Driven straight from STROBE the dummies released first and kicked 14 mV
the other way.

**Idle current of 1.2 uA at ff_hot.** Standard-Vt PMOS in the latch's logic leak about 180 nA/um at
125 C. Fix: pfet_01v8_hvt in all the latch's logic, 8 nA.

**Delay measures with no crossing in 26 of 30 samples.** The bench drove +-1 mV about zero, but
offsets of sigma 2.2-3.5 mV put most samples' trip points beyond 1 mV, so OUT never moved and
those runs failed; a sigma estimated from the count that decided (5.5 mV) also mixed the bench's
two common modes. Fix: the bench finds each sample's trip point by bisection over single strobes
(+-20 mV, ten halvings) at 1.03, 0.70 and 1.45 V, prints it, and runs its delay and 0.5 mV
checks about it.

**Offset sigma 3.45 mV at the common mode 1.45 V** (3.31 at ff_hot), against the plan's 3 mV:
there the pair integrates least and the cross NMOS's mismatch is divided by a gain of about 1.3.
Fix: input pair 24/0.75 on the same W = 1 tail: sigma 1.34, 1.21 and 1.94 mV at 1.03, 0.70 and
1.45 V at tt; decisions at ss_cold within 6.2 ns.

**Kickback of 27-47 mV from the first resize.** A pair four times wider with its tail and dummy
driver scaled alike upset the dummies' timing, and the wider tail raised the current density,
leaving 2.9 mV at 1.45 V. Fix: the tail kept at W = 1 and the dummies at 3/4 of the pair
(9-11 mV). Cross pairs of 8/1 were also tried: 3.04 mV at 1.45 V and 30 ns at ss_cold, not taken.

## Calibration logic and benches

**Measures that depend on other measures.** The first calibration deck read the offset between
`t_done` and `t_done + 1 us` with `from=t_done`. ngspice evaluates `from` and `to` when it reads
the deck, before any measure exists, so the run stopped with "Undefined parameter". Fix: the
offset is read with `find ... when v(done)` at the DONE edge, where a host would take its first
sample, and the windows of the ripple measures follow the fixed sequence.

**Trim words read at the end of the run.** `find ... at=t_stop` lies outside the simulated
interval by rounding and failed. Fix: the words are read 50 ns before the end.

**Every transient ran twice.** A deck with a `.tran` line and a `.control` block that calls `run`
simulates twice under `ngspice -b`: once for `run`, then once more for the dot analysis. The
second pass in the channel decks started a fresh FSM process and printed meaningless measures
after the good ones. Fix: each such control block ends with `quit`.

**Offset measures lost in control mode.** With the transient started from a control block, the
`par('v(out)-v(vref_source)')` expressions in `.meas` found no vector (`v(pa_00)`), so every run
was voided. Fix: OUT and the reference source are measured apart and subtracted in a `param`
measure.

**Channel transient over the time-out.** Two periods of the 1 kHz tone after DONE took more
than 30 minutes at tt: every clock edge costs about 20 time steps for the whole channel.
Fix: gain and THD are taken over one period starting 30 us after the tone starts (about 45
time constants of A2's loop), with a 50 ns longest step; 16 minutes at tt.

**Post command cut by the shell.** A post command's vector names `v(out)` were read by bash as
syntax. Fix: the names are quoted.

**Calibration left up to 349 uV at ff_hot.** With the first trim DAC the offset after calibration
was 20-349 uV at ff_hot over the 8 seeds, mostly negative, against 11-65 uV at the other
corners. In normal mode A1 sinks the gain network's current, so at ff_hot its first stage sits
81-102 mV off the balance at which the latch decides (`opamp_op` at ff_hot), about −130 uV at
the input, and the nominal channel reads 132 uV there. With the reworked trim DAC (6-unit
reference, filtered gate line, clamp on the reference) the 8 seeds read −31 to −178 uV at
ff_hot; which of those changes moved the spread was not run apart. The systematic part stays
for the op-amp's corner work. Fix: see Op-amp at corners, A1's first stage off balance.

**A dead bias stopped the startup bench without a figure.** The settling script exited with an
error when an output ended outside its band or its reference point was the dead state, so a
start-up fault crashed the bench and failed no row. A start-up that never lets go moves the
reference point and the transient alike, so bias_settle cannot see it either. Fix: the script
prints the record's length past the 99 % point as the settling time of such a ramp (61 us on
the 100 us ramp, 159 us on the 1 us ramp, against the 20 us limit) and exits non-zero only
for a missing or garbled record. It also prints the worst error of the four bias outputs
against their design currents after each ramp, which the project row bias_current holds
within 25 %.

## Op-amp at corners

**A1's first stage off balance.** In normal mode A1 sinks the gain network's 21 uA while A2
sources 14 uA, and one cell serves both. With a second-stage sink of 32 units (80 uA) A1's
first stage sat 81-102 mV above balance at ff_hot, which pushed its PMOS cascodes toward
triode (loaded A0 58 dB) and left about 130 uV of systematic offset. Fix: 44 units (110 uA);
A1 then sits below balance by a few millivolts at most corners and A2 further below, where
the NMOS cascodes have room. The cost is 60 uA more supply current (0.580 mA at tt) and a
harder job for A2's output PMOS at the 1.4 V peak (below).

**Sink replica on a resistor of another width.** With the sink at 44 units, A1's balance still
spread 42 mV between ss_hot and ff_hot. The mirror's current is the sinks' current less the
pair's, and the sinks ran 2.5 % apart in their ratio to IB between those corners, because the
replica's resistor (one 0.69 x 202.4 strip) and the sinks' (2.85 x 25) have heads of other
widths. Fix: the replica's resistor is 32 units of the sinks' own in series; the spread fell to
23 mV (9.2, 6.9, -12.8, 10.8 mV at tt, ss_cold, ss_hot, ff_hot).

**Phase margin steep in Rz and in the bias current.** gm1 (1.0-1.2 mS, set by the noise) is
about twice gm5, so no nulling resistor lies between 1/gm5 and 1/gm1: above the zero, the
resistor carries gm1·Rz > 1 of loop gain, and the crossing falls where the second stage's
pole sets the phase. A sweep of Rz showed 45° at ss_hot with 3.1 kohm and 49° at ff_hot with
1.9 kohm at 37 pF, and the reference current moved the margin from 34° to 80°. Fix: 58 pF and
2.5 kohm, from a sweep over the eight corners and crossings with the corrected bias.

**A1's margin at fast transistors, 1.62 V and -40 C.** The sign-off corners and the crossings
held no fast corner that is both cold and at the low supply. There (ff_hot moved to 1.62 V
and -40 C, low passives) `stab` gave A1 49.6° at 9.32 MHz extracted and 39.8° at 12.2 MHz on
the schematic. In normal mode the CAL switch carries RZ's current into PA, and both of its
terminals sit at PA, 0.87 V at that corner, where both standard-threshold halves were below
threshold (the NMOS at V_GS 0.75 V, the PMOS at V_SG 0.87 V, both with body effect): 0.43 mS,
2.3 kohm, against 2.2 mS at tt. With gm1·Rz above 1 past the zero, the nulling resistance
about doubled where gm1 is highest, and A1's loop kept its gain up to the parasitic poles. A
scratch run at fs, 1.62 V, -40 C, low passives (no corner of the sign-off) gave the switch 7 kohm and the
loop -37°; at ff and fs, 1.7 V, -40 C, typical passives, 57.8° and 42.6°. Fix: both halves low-Vt
(nfet_01v8_lvt 40/0.15, pfet_01v8_lvt 40/0.35), 35-245 ohm in scratch runs of the core on the
schematic at tt, ss, ff, sf and fs over 1.62-1.98 V and -40 and 125 C; A1 74.8° at 2.67 MHz at
the new corner (extracted), which the project rows pm_a1_low_cold and pm_a2_low_cold hold. A
low-Vt PMOS beside the standard NMOS also stayed on (71-350 ohm), but left the switch a larger
part of the nulling resistance at ss_hot.

**Cascode compensation tried.** Cc was moved from PA to TA, the NMOS cascode's source, with
no nulling resistor (a scratch copy of the netlist). A1's loop then crossed at 14-30 MHz with
no margin at any corner. TA carries only the cascode's 17 uA, so its impedance (about
3-5 kohm) is no low-impedance node. Not taken.

**A2's output in triode at the 1.4 V peak (open).** At 1.62 V the 1.4 V peak leaves 0.22 V
across MP5 while it carries the sink's 104-127 uA and the load's 28 uA; its V_SD,sat is then
0.26 V at ss_cold and 0.44 V at ss_hot, so `tran` prints V_SD − V_SD,sat of -39 and -222 mV
there (+75 mV at tt, +156 mV at ff_hot), against the plan's 50 mV. The transient gain holds
(within 0.007 dB of the small-signal gain), but THD at 1 Vpp is -56.8 dBc at ss_hot. A wider
MP5 at L = 3 would need about seven times the area for the 50 mV, and its gate capacitance
would cost A1's margin; a shorter one breaks its ratio with the mirror. An output stage that
does not carry the whole sink current at the peak (class AB) is the fix; it is not built, and
the miss stands in the pending list. Three attempts were then made on the schematic (a scratch
deck with A2 in its gain-20 loop at DC, 1.4 V out, sourcing 28 uA, which read +58, -74, -233,
+162 mV where tran prints +75, -39, -222, +156 on the same op-amp):

1. MP5 and its mirror at 8 times the beta (mirror 64/1 in 8 fingers, MP5 320/1 in 40, 8 um
   fingers): tran at ss_hot printed +53.2 mV, THD -83.3 dBc, gain 26.015 dB. But at ff_hot
   the mirror's V_SG fell to 0.29 V and the PMOS cascodes went into triode: A0 loaded as A1
   49.6 dB, A1's first stage 12-22 mV off balance. Not taken.
2. A sweep between the two, on top of the 384/2 cascodes (headroom at ss_hot and ss_cold, A0
   at ff_hot): mirror/MP5 24/3 and 120/3: -233, -74 mV, 72.0 dB; 24/2, 120/2: -154, -33,
   66.3; 32/2, 160/2: -102, -1, 62.7; 24/1, 120/1: -37, +43, 53.8; 64/1, 320/1: +53, +105,
   49.8. The first-stage balance in normal mode ties MP5's V_SG to the mirror's, so no
   class-A point meets the headroom and the gain together.
3. Class AB, by hand: even with MN5 at no current at the peak, today's MP5 needs V_SD,sat =
   0.451 V x sqrt(28/154) = 0.19 V (-20 mV). A wider MP5 with its quiescent current set by a
   translinear floating source puts PA away from PB, while the calibration shorts PA to PB and
   the latch compares them: the calibration's reference would have to be redesigned with the
   stage. Not built.

**Extracted transient over its time.** tran at tt on the first extracted netlists took 1,423
CPU seconds against the plan's 1,200. Magic's hierarchical extraction gives a pair of nodes
several capacitors, some negative, and hundreds of couplings under 1 fF; a cal run with all of
them took 168 s against 138 s without those under 1 fF and 121 s with none, in runs side by side (118 s on the
schematic). Fix: tools/pex_netlist.py sums each pair's capacitance and leaves out pairs under
1 fF (18.6 fF of the op-amp's 7,335 fF, 77.0 fF of the DAC's 2,534 fF); tran at tt took 1,174 s.

## Op-amp layout

**Generator refused a second copy.** Creating every device of a row before placing any left
two identical devices (MSRC and MCR) on the same spot, and Magic would not place a cell on an
exact copy of itself. Fix: each generated device is parked apart until it is placed.

**Resistor ends not found.** The script measured each resistor's ends as local interconnect,
but the ends are poly contacts (xpc); the measure came back empty and both ends of a resistor
landed on one point, which the script's own stub check caught before drawing. Fix: the ends are
measured as xpc.

**Array guard ring's contacts at its corners.** The n-tap ring drawn round the input array had
its diffusion and local-interconnect contacts running into the corners, short of the tap's and
metal's enclosure in one direction (licon.7, li.5, met1.5 in both decks). Fix: the contacts stop
0.5 um short of each corner.

**Via of the short-gate switches too close to the fingers.** The CAL switch's 8-finger devices
(L = 0.15) have gate contacts alternately at the top and bottom, joined on metal 3. The first via
sat over the first finger, where for short gates the contact row is only 0.275 um above the
diffusion, 0.115 um from the columns' ends (m1.2). Fix: the via sits past the last column.

**Vias under the MIM.** The second stage's drains rose to Cc's bottom-plate sheet through vias
under the MIM units, which Magic's rules forbid within 0.1 um of the MIM layer (capm.8/via2.4).
Fix: the vias sit in the gaps between the capacitor's columns.

**MIM unit clamped to 30 um.** The kit's generator limits cap_mim_m3_1 to 30 x 30 um by default
and drew a 30 um unit without complaint when asked for 34 (a scratch run). Fix: the script raises
the generator's limits (wmax, lmax 40), so that the 34 x 34 unit is drawn as the schematic has
it; both decks pass.

**Tail split in three broke the benches' probe.** The block and channel benches probe the tail
as `xa1.xmtail`; drawn as three devices MTAIL_1..3, the extracted netlist had no MTAIL and
opamp_op would have been voided on the extracted view. Fix: the tail is one generated device of
three rows of 64 fingers, strapped inside its cell (rows joined on metal 3), so it keeps its name
and merges into one line of mult = 192.

**Extracted resistors on other models.** Magic writes the drawn res_high_po as the kit's
fixed-width models (res_high_po_0p69, res_high_po_2p85), where the schematic names the generic
res_high_po with its width. A first note here put them 6.7 % and 1.7 % apart; the kit's
fixed-width models are wrappers that call the generic one with that width, and a plain
operating-point run of both forms, at tt and at ss with res high, gave the same resistance to
five digits (2,990.74 ohm for 2.85 x 25 at tt). So they are one model, and the note was wrong.
The first stage's balance still moves up to 7 mV between the views away from tt (within T8's
20 mV); its cause was not run apart.

## Tools

**Netlist target passed `--tcl` twice.** xschem keeps only the last `--tcl`, so the flag that makes
the top level a subcircuit was lost. Fix: one `--tcl` with both settings.

**xschem exit status 10.** xschem returns 10 when a pin's direction in the symbol disagrees with the
schematic, while still writing a netlist. Fix: directions made to agree, so the netlist target
treats any non-zero status as a failure.

## Core configuration

**Op-amp's loaded open-loop gain under budget at ff_hot.** The first run of the analog core's
configuration (row opamp_a0 from the op-amp's block bench) gave 58.1 dB at ff_hot against the
plan's 70 dB, on the schematic (72.8 dB at tt, 73.3 dB at ss_cold): A1's first stage sat
81-102 mV off balance there. With the first stage at balance it reads 67.4 dB at ff_hot on the
schematic and 68.0 dB extracted (75.3, 73.8, 72.1 dB extracted at tt, ss_cold, ss_hot), still
under the plan's budget; at 125 C the cascodes'
output resistance sets it, and A1's loop gain at 1 kHz (61 dB at ff_hot) is what the channel
uses. The configuration's row on the op-amp alone is now its phase margin in each loop from
its loop bench, the specification's figure for a drawn op-amp. At ff_hot the mirror and the
PMOS cascode share the mirror's 0.57 V of V_SG, the mirror at the edge of saturation, and the
cascode's r_o (9.2 uS at 0.25 V) set PA's upper side to about 2.5 Mohm. Fix: PMOS cascodes
384/2 (48 fingers of 8 um, was 96/1; V_SD,sat 0.10 V at ff_hot): A0 loaded as A1 79.1, 76.5,
75.5, 72.5 dB extracted at tt, ss_cold, ss_hot, ff_hot (sweep at ff_hot on the schematic: 96/1
67.4, 128/2 68.9, 192/2 70.4, 256/2 71.2, 288/3 71.2, 384/2 72.0 dB; retuning the cascode-gate
diode instead made it worse).

## Real-number model and its bench

**A resistor read with another's current.** The model bench's first network deck tied N2 to
O1 to measure R2 from O1's source, but left OUT at 0.9 V, so R4's current also flowed into O1's
source: R2 read 771 ohm against 999 and R1/R2 24.6. Fix: the copy that measures R2 ties N2 and
OUT to O1, so O1's source feeds R2 alone (R1/R2 then 19.000).

**Secant steps below the printed digits.** The calibration balance is found by secant steps on
operating points, with each value carried between plots in an ngspice variable. Variables hold
six digits, so near the root two steps gave the same value and the next divided by zero. Fix:
`set numdgt=12`, and the steps stop once PA - PB is under 1 uV or two steps agree.

**A dominant pole from the -3 dB point.** A2's open-loop gain falls 3 dB at 35 Hz but crosses
unity at 12.5 MHz, not at A0 x 35 Hz = 2.6 MHz: between them the response is not one pole. A
pole taken from the -3 dB point would have put the model's loop gain at 1 kHz a factor of five
low. Fix: the model's first pole is placed so that its gain at 1 kHz equals the transistors',
and its second so that its phase margin at unity gain equals theirs (85 degrees at most, since
A1's nulling zero gives it more than two poles can). Later replaced: a zero and a double pole
give each op-amp its own crossing and phase there, with no cap (design review V3).

**Icarus and SystemVerilog strings.** Icarus 13 has no string-indexed associative arrays, no
`getc()`, no package variables assigned as statements, and `case` on a string failed with a
width mismatch in vvp; a ternary between two string function results inside a comparison
crashed vvp. Fix: fixed arrays with a name lookup, indexing `s[i]`, package tasks after
`import`, if/else chains and a helper function.

**`$isunknown` in Icarus.** It flagged fully known vectors as unknown, so all 24 calibrations
of the logic bench failed. Fix: the reset test asks `^vector === 1'bx`.

**Model speed.** The channel mode first took 88 s, because the trim's balance point was summed
over 9 bits at every time step. Fix: it is recomputed only when a word changes (25 s), and a
2 ns step (13 s; 1, 2 and 4 ns gave the same figures to the printed digits).

**Latch samples without a figure.** The latch bench's +-1 mV delay measures found no crossing in
a sample whose offset is over 1 mV, so 26 of its 30 samples failed; `make model`'s sigma script
counted the samples that decided to estimate the latch's offset (about 5.5 mV against the plan's
3 mV). Fix: the latch bench now prints each sample's trip point (Latch, above), and the sigma
script reads it.

**The output stage's transfer in the wrong place of the loop.** Design review V2 asks the model
to carry each op-amp's static transfer from its own DC sweep. The transistors' THD at tt is
-88.57 dBc (core transient, 1 Vpp at OUT, 1 kHz), while the core's closed-loop DC sweep at tt
(operating-point search, then `dc vd` with tight tolerances, a sine passed through the swept
curve) gives -104.6 dBc: four fifths of the distortion at 1 kHz is dynamic. Three placements
were tried in a Python prototype on the tt tables before the model was written:
1. The output as the state of the first stage's integrator, with the DC transfer's inverse in
   its feedback (tau dOUT/dt = vd - X(OUT)): -105.5 dBc, the static figure. It leaves out the
   current that Cc carries to move PA, which the output stage's low gain in its load (21 for
   A2, 1.7 for A1) makes a bend in PA as large as the output's over 21.
2. A one-pole filter on the input, then the DC transfer: -62.6 dBc. The bends then meet the
   loop gain at the harmonic's frequency instead of the first stage's.
3. PA as the first stage's state, driven toward the static PA of the input (the sweep's PA
   against vd): the output lagged by 30 us and the THD was -20 dBc. The first stage's drive
   is a current (gm1 times the input's excess over the one that holds PA), not a node voltage
   that the table bounds at the rails.
Fix: PA as the state, tau1 (1 - G'(PA)) dPA/dt = -a1 (e - X(PA)), with OUT = G(PA) and X(PA)
both read from the sweep's rows (model/mascal_opamp_model.sv): -89.21 dBc in the prototype at
tt against -88.57, and -57.41 at ss_hot against -57.10.

**A zero and a double pole that missed their crossing.** The first fit of the zero and poles
above the crossing scanned the zero's frequency on a grid of a tenth of a decade and found no
bracket for A1 at tt (margin 120 degrees): the solutions lie in the last tenth of a decade below
the zero at which the poles must go to infinity to keep a gain above 1 at the crossing. A
crossing below the gain-bandwidth (a lag) also gives two solutions, since the lead is not
monotonic there. Fix: the scan starts at that limit (or far above the crossing) and steps
down a twentieth of a decade, taking the first crossing of the phase wanted, then bisects;
tests recover a lead above 90 degrees, a lead below 90 and a lag.

**A ratio read where the figure was small.** With the model's parameters read from the decks,
offset_err_uv fell to 0.002 uV at tt, which signoff took for a figure printed without its
prefix against a 20 uV limit, so model_offset was "not measured". Fix: the bench's
`as_printed` lists its three differences (gain_err_db, offset_err_uv, thd_err_db), each of which
can be near zero in its own unit.

**Sigma runs away from tt stopped on a row of tt.** `make model CORNER=ss VDD=1.62 TEMP=125`
first stopped after the latch's 30 samples at ss_hot: signoff exits 1 when a row is missed,
and latch_offset_high_cm, a row held at tt alone, read 3.01 mV of sigma there against its 3 mV
(latch_offset 1.41 mV). Fix: the Makefile goes on past a missed row, stops on a run that gave
no value, and the sigma script fails on any sample without its figure.

## Logic flow

**Hold buffers past the limit.** The first flow run stopped in clock-tree repair (RSZ-0060, at
102 hold buffers): the 1 ns clock uncertainty applied to hold as well as setup asked every path
for 1 ns of hold margin. Fix: 1 ns for setup, 50 ps for hold; the tree's skew is timed from the
layout.

**Thin hold slack at the fast corner.** With HOLD_SLACK_MARGIN = 0.1 the hold slack with the
5 % derate was 62 ps, on the removal check from the reset synchroniser. Fix: 0.25 ns gave
244 ps at no cost in run time.

## Datasheet and the benches' curves

**Swept .noise.** `noise ... dec` leaves the integrated-noise plot current, so the spectrum is
not found. Fix: `setplot previous` before reading it.

**`wrdata` of complex vectors.** It writes real and imaginary columns under one name. Fix:
real vectors (`vdb`, `cph`) made with `let` first.

**CMRR across two .ac plots.** The plot numbers shift with the number of earlier analyses.
Fix: the differential plot's name is kept (`set differential_plot = $curplot`) and read as
`{$differential_plot}.out`.

**"Schematic" in sign-off's tables.** values.csv's netlist column and table.md's "met on the
schematic" appear whenever any cell lacks a layout, even with the op-amp and DAC extracted.
Fix: the datasheet takes each run's view from its cells.spice header and leaves the words out.

**A run with no values.** `signoff sim cal --samples 0` leaves values.csv with its header
alone. Fix: the generator accepts an empty table in one folder and fails if no folder has any.

**Sign-off's words edited, runs of unknown tree** (design review, third round, V4). The fix
above dropped "on the schematic" from each row's status, and the verdict was reworded; the
tree of each run was read when the datasheet was generated, from whatever repository held the
folder, so runs made in scratch folders were named by absolute paths with their tree unknown.
Fix: status and verdict quoted as printed (the verdict from the run's own printed output, kept
beside its report); the Makefile writes each run's tree record (tools/tree_record.sh) when the
run ends, and the generator refuses a folder without one or made from a dirty tree.

**A check run three times over.** `signoff sim ... --samples 2` samples every bench it names,
not only the benches of rows with seeds: a one-core check of ac, noise, stab, startup, cmrr,
cal, model and tran at tt ran tran three times (4,578 CPU seconds in all), and tran's second
seed failed in tone.py's swing search ("THD stays under -70 dBc over the whole sweep": the
±40 mV sweep reaches ±0.8 V at OUT, and the nominal run's range ended at 1.696 V, 4 mV short
of it). Fix: `make schematic-runs` passes no --samples, so each bench keeps its rows' seeds;
the sweep's reach is tran's, and is left to that bench.

## Time of the CI run

**Over 30 minutes.** `.ci/run` on a clean clone of commit 20ed3e8 took 1,828 s, against
1,614 s for commit 464edbe with the same circuits: the machine's load alone moves the run by
minutes, and the channel's sign-off leaves no slack (about 8,600 CPU seconds on 8 cores, then
the planted faults). Cause found: every `alterparam ... reset` re-reads the whole circuit and
the kit's models, about 3 s a time for the channel's core; the trim search (19 of them in the
model bench's core deck and in each cmrr run) and the model's op-amp searches (about 45 a
deck) spent most of their time there. Fix: the trim bits are top-level sources in the
controls (`vt<word>_<bit>`) and the searches `alter` sources instead; `signoff sim
signoff/mascal.toml model --corner tt` then printed the same words, offsets and gains to the
last digit (transistor offset -14.025 uV, words 255 and 255, gain 26.018 dB) in 69 s
against 162 s, and `cmrr --corner tt --samples 8` the same 66.256-67.138 dB.

**tran past 30 minutes.** `.ci/run` on a clean clone of commit 3499e08 (the CAL switch of
low-Vt halves) ended after 2,663 s with tran stopped at sign-off's 30-minute time-out at every corner (at
ss_hot in its output-swing tones), and the rows function_tt, function and idd without a value;
every other row was met. The same 1.12 ms at tt, two runs side by side with nothing else, the
op-amp before the change in the second:
1,344 s and 73,952 time points, against 1,431 s and 73,946 points, so the circuit did not slow
the run; the machine did (the whole bench took 986-1,047 s a corner in the CI run of 4b165f6).
About 40,000 of the points are the 2,000 clock edges after calibration, about 20 points each,
and the rest the 50 ns longest step between them. Fix: the tran bench may take 60 minutes
(`minutes = 60`); in the clean-clone CI run of 5cec63d it took 1,776 to 1,895 s a corner.

**nice did not keep background runs out of CI's way.** A second `.ci/run`, on a clean clone
of 5cec63d with tran allowed 60 minutes, was started beside `make schematic-runs` and `make
model` at `nice -n 19`, each started with setsid. The kernel groups each session's processes
(autogroup, /proc/sys/kernel/sched_autogroup_enabled = 1) and shares the CPU between groups
before nice counts, so the three sessions took about a third each: tran had 25 CPU minutes in
48 minutes of wall time and again stopped at its time-out. Fix: no background run beside CI;
a session's whole group is lowered with `echo 19 > /proc/PID/autogroup`, not with nice.

**A longer step is slower.** tran's longest step raised from 50 ns to 100 ns (`tran --corner
tt`, extracted): 64,986 time points against 73,954, but 1,101 CPU seconds against 822 alone
before, with the same figures (26.01786 dB, -88.676 dBc, 0.579725 mA). Kept at 50 ns.

## Trim DAC's mid-scale DNL under mismatch

The plan asks DNL <= 0.5 LSB at mid-scale; the drawn DAC spreads 0.005-1.90 LSB over 30
fixed-seed samples at tt (`trimdac --corner tt --samples 30`, extracted; 0.076-1.62 on the
schematic). The kit's mismatch is on the threshold alone (delvto ~ 1/sqrt(l*w*mult)), so a
unit's current spreads as sigma_Vt * gm/I ~ 1/(L*sqrt(I)): at the unit's fixed current a wider
unit gains nothing, a longer one does, and L = 20 um is the kit's longest bin, so length means
units in series. The gate area on the line grows with the series count, and the line's tail
after the power-up clamp lets go, C_line/gm_ref, with its square. Attempts, each one bench at
one corner unless said:

1. **Divider at four times the area** (W = 2, L = 8 for bits 3..0 and the termination), on a
   hand-edited schematic netlist with paired units: 0.0046-0.754 LSB against 0.0019-0.730
   without it. The divider is not what spreads the mid-scale step. Not kept.
2. **Units, reference and sense as series pairs of 4/20**, one middle net a group, MRB and the
   timer chain at twice their series counts, drawn and extracted (a local branch, trial-dac-pairs, not merged;
   commit 3701a7a; DRC and LVS pass): DNL 0.012-0.875 LSB extracted (sigma of the magnitude
   0.208 against 0.465, 5 of 30 seeds above 0.5), 0.055-0.838 on the schematic; cal, dac
   (range +-4.35 mV at ss_cold), noise (15.93 nV/rtHz at ss_hot) held. But the line carries
   twice the gate (about 5,600 um2) on a reference of half the gm: the outputs' tail after the
   clamp went from 1.2-1.3 us to about 3.5 us, and `startup` read bias_settle 27.0 us at
   ss_cold and 34.5 us at ss_hot (limit 20; 13.35 at tt, 13.1 at ff_hot). Not kept.
3. **Pairs with a stronger clamp** (MCLAMP 0.42/4 against 0.42/8, commit ae2bb93): the clamp no
   longer lets go 20 mV short at ss_cold (16.41 us), 13.83 at ss_hot, 18.45 at ff_hot, but it
   overshoots at tt: 20.02 us against 20. Not kept.
4. **Series fours** (schematic netlist trial, 30 samples at tt): 0.015-0.62 LSB, four times the
   gate on the line; not drawn, since pairs already miss the settling row.
5. **Half the full scale from sixteen series pairs** (design review V6; drawn and kept): 16 units
   of two 4/20 in series, one middle net a unit, on a reference of three single 4/20 at the
   units' current density, so the line carries about the first DAC's gate (the reference a
   quarter of six pairs'). DNL 0.013-1.109 LSB extracted (sigma of the magnitude 0.278 against
   0.465, rms 0.54, 14 of 30 seeds above 0.5), 0.001-1.166 on the schematic (rms 0.56 against
   0.75 for the first DAC on the same bench); bias_settle 11.9-12.4 us extracted. The unit's
   spread falls by about 1.4 (twice the area at the same density), but an LSB is now 1/32 of a
   unit where it was 1/16, which takes back most of it. The row stays open.
6. **Series threes at half the full scale** (schematic, a reference of two single 4/20, MRB and
   the timer chain at 1.5 times their counts): 0.018-0.861 LSB (rms 0.37, 6 of 30 above 0.5),
   but bias_settle 22.1, 23.6, 24.5 and 22.2 us at tt, ss_cold, ss_hot and ff_hot. Not kept.

The locked bias_settle row and the plan's 6 uA for the DAC hold the unit's length and current
where they are; a start-up boost of the reference's current, which could shorten the tail,
was not tried. The row stays in the pending list with the drawn DAC's figure. At a fixed
number of bits the mid-scale spread falls only as the square root of the whole unit area on the
line, so the settling row bounds it; thermometer-coding the top bits, which would make the
mid-scale step one unit's error (about 0.14 LSB rms), needs a decoder in the DAC and was not
tried.

**Other solver settings.** On one cal seed at tt run by hand (extracted): Gear integration took
148 CPU seconds against 95 s with the trapezoidal rule; `.option klu` aborted the transient
after 738 time points. Neither kept.

## Review repairs (third round of the design review)

**Cascode-bias stacks moved TA.** To put the op-amp's bias devices in their families' bins, the
NMOS cascode gate (MCR) and the replica's cascode (MSRC) were first drawn as two 10/2 fingers in
series each, near the cascodes' density. The stacks read about 10-15 mV more V_GS than the single
6/2 devices they replaced, so TA and TB rose by that much and the input pair's least headroom at
the ff_passives_high crossing fell from 33 to 22 mV (`opamp_op`, bridge at 0.55 V, extracted).
Fix: one 10/2 finger each, at 0.5 uA/sq against the cascodes' 0.85. TA then sits 22-27 mV lower,
the pair keeps 57 mV at that crossing and the sinks 87 mV at ff_hot, and the replica runs about
25 mV above TA, which the degenerated sinks do not see (their current within 0.1 uA).

**An operating point after the calibration transient.** The settled offset needs the channel
on an operating point with the words the calibration found. An `op` after the `tran` in the same
deck restarts the logic's co-simulation, which then drives no outputs (every trim bit and control
line at 0 V, "mismatched XSPICE/co-simulator input counts: 3/0"). Fix: the deck loads a second
circuit, the core alone with static control lines, under the run's own header and seed and with
its instances in the channel's order, so that each device draws the same mismatch
(benches/settled.control); a project row holds the two circuits' offsets before trim within
50 uV of each other, where a different draw would differ by hundreds of microvolts.

**Offset before trim read before OUT had settled.** The cal bench read the offset before trim 17
to 18 us after reset release, when OUT still moved by about 80 uV (input-referred) a
microsecond; the settled circuit's operating point differed from it by up to 54 uV over the 8
seeds at tt. Fix: the window is 20 to 21 us after release (OUT moves about 5 uV a microsecond
there, and CAL comes at 24), and the two agree within a few microvolts.

**The output range from a static transfer.** The first estimate of the swing within -70 dBc
took a DC sweep of the settled channel and computed the THD of a sine through it. At tt it gave
-105 dBc at 1 Vpp where the 1 kHz transient gives -88.9: the loop gain at 1 kHz is far below its
DC value, so a static transfer understates the distortion. The DC sweep also needed gmin stepping
at every point with ngspice's default iteration limit. Fix: 1 kHz tones at twelve amplitudes on
the settled core (benches/swing.control), one period each after 40 us; at 1 Vpp they give -88.9
dBc at tt and -58.5 at ss_hot against the channel transient's -88.7 and -57.1.

**A millisecond of the core took 160 CPU seconds.** The core alone, with no logic, still carried
the fixture's 1 MHz clock source and buffer, and every clock edge cut the time step to under a
nanosecond (34,890 points in 1.1 ms); the supply's ramp also started the run from 0 V. Fix: the
swing runs hold the supplies and move the clock's first edge past the run: 1,075 points and
about 3 s for 1.05 ms, with the same THD at 1 Vpp (-88.89 against -88.92 dBc at tt).

## Trim DAC's range and gate line (design review V5 and V6)

**First drawing of the half-scale DAC at 60,300 um2.** The pairs' middle nets each took a
track above the unit row and another below it, the timer kept twelve 0.5/20 devices (the
line's V_SG rose with the units' density, and twice the chain held its current), and bit 4's
sixteen divider devices stood in one column: 413.7 x 145.8 um, against 269 x 119 um before.
Fix: each pair's two devices side by side with their middle node strapped in metal 1 (A turned
over, so that its source and ring meet VDD below, and B's ring metal on its right), so no
middle net needs a track; six timer devices into a 21/20 capacitor (the bypass opens 70-115 us
after the clamp lets go, extracted, against 62-108 us before); bit 4 in two columns of eight.

**Timer node 1.05 fF onto the line behind its shields.** With the line's tracks between VDD
tracks in every channel and its riser apart at the right edge, D0 fell from 12.2 to 0.07 fF,
but the timer node still coupled 1.05 fF: its track was the sources channel's nearest to row
S, along the devices gated by the line (MRB0-3 and MSENSE, about 100 um of gate). Moving the
line's channel tracks one more track from the rows changed nothing (1.049 fF). Fix: VDD and
IREF nearest the row, the timer two tracks further: 0.32 fF.

**Noise at 10 Hz at the trim range's ends (pending row noise_10_trim_ends).** Half the full
scale brought the worst trim word from 221.4-228.6 to 150.0, 151.4, 153.0 and 155.8 nV/rtHz at
tt, ss_cold, ss_hot and ff_hot (`noise`, extracted), against 150 (121.2-130.8 at mid-code).
At code 0 at ff_hot, a `.noise` with each device's share gives the bias's two DAC outputs
(xbias.xm17, xm19) 21 % of the output noise power at 10 Hz, and each DAC 1.1 %. The full
scale cannot fall further: the range at ss_cold is only 9.8 % over six sigma of the op-amp's
offset. Not fixed here; quieter IBD output devices in the bias (the same current from about
four times the gate area) would bring ff_hot to about 143.


**Off-side current over the plan's 0.1 LSB at 125 C.** With the LSB halved, the current that
the off switches' drains put into TA at code 0 (or TB at code 511), about 0.5 nA of junction
leakage, reads 0.105 and 0.107 LSB at ss_hot and ff_hot (`trimdac`, extracted; 0.043 and 0.044
before) against the plan's 0.1. Most of it is the divider's 31 drains a side. The drains on TA
and on TB are the same devices, so the current is equal on both sides at every code. Not fixed:
narrower divider devices would double their mismatch, and drains shared between fingers
(nf in place of m) were not tried.

**make model stopped at tt, -40 C.** The model bench's DC sweep of A2's output stage at tt and
-40 C (one of `make model`'s drift temperatures, which CI does not run) found one point on
another branch: with OUT on its lower rail at an input of -63.5 mV, ngspice's gmin stepping
returned OUT at 1.70 V and an op-amp input of 0.535 V, and the next step fell back to the rail.
The stage reader keeps a row only when it rises over the last one kept, so nothing after that
point was kept (2 rows) and the bench stopped, as it must on too few rows. Fix: a point that the
next one falls back from in both input and output is skipped; the sweep then gives 167 rows,
and the figures at tt, 27 C are unchanged to the printed digits (model_thd_dbc -89.602).
