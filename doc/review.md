# MASCAL review table

The plan was reviewed before any circuit existed (findings R1 to R7), again by reading it
against the specification (cases S1 to S3), a third time for closing the corners and
drawing the core (T1 to T8), and the signed-off channel a fourth time (V1 to V11); W1 was
found after sign-off, at a corner of the specification's ranges that no signed-off corner
held. The findings and fixes are kept in the design review document
(Design review of the plan). This table gives, for each finding, the run that shows it
handled in the circuit and its result, or why it is still open.

Unless a row says otherwise, every run below was started with `signoff sim
signoff/mascal.toml BENCH --corner CORNER`, one bench at a time, on the tree of commit
18a9803 (25 December 2026), with the op-amp and the trim DAC extracted and the bias, latch,
switches and network on their schematics. Mismatch runs use the 8 fixed seeds
(`--samples 8`). "Schematic" marks a run with `--schematic`, or a figure taken before the
core was drawn.

## Findings

| id | run | result | status |
|---|---|---|---|
| R1 | `opamp_op` at every corner: A1 in its loop at the bridge common mode 0.55, 0.60, 0.65 V | ss_cold: tail V_DS − V_DS,sat 306-403 mV, pair unit 624-722 mV, gm1 1.181-1.190 mS (0.7 % over the range); the pair's least headroom is 161 mV (ff_hot, 0.55 V); `stab` pm_a1 85.0° at ss_cold, 71.5° at ff_hot | handled |
| R2 | `tran` and `ac` at every corner | transient gain at 1 kHz against the small-signal gain at 1 kHz: tt 26.016/26.017, ss_cold 26.015/26.016, ss_hot 26.007/26.014, ff_hot 26.013/26.013 dB, within 0.007 dB. A2's output PMOS V_SD − V_SD,sat at the 1.4 V peak: +75 mV (tt), −39 (ss_cold), −222 (ss_hot), +156 mV (ff_hot); THD at 1 Vpp −88.7, −72.9, −56.8, −88.4 dBc | gain handled; the output PMOS is in triode at the peak at 1.62 V, so the 30 mV of the finding and the plan's 50 mV are missed at ss_cold and ss_hot (pending list, and Design failures, A2's output in triode at the 1.4 V peak) |
| R3 | `cal` at tt and `cal_late` at tt (reset held to 200 us), before this stage's changes, schematic | both end with trim words 255 and 255, 74.5 cycles after release, offset 24.0 uV | handled; not rerun since |
| R4 | `cal` over 8 seeds at every corner: O1 while A2 is trimmed, OUT while A1 is | O1 spans 222-1079 mV at 1.0-3.0 reversals a microsecond, OUT 15-513 mV at 1.0-2.7, over the four corners. Both follow the EQ and STROBE cadence of two events a microsecond; an oscillation of the loop (above 4 MHz) would read 8 or more | handled |
| R5 | `dac` at every corner | step 18.2, 16.2, 20.1, 20.2 uV (≤ 30 at ss_hot); range ±4.70, ±4.31, ±5.37, ±5.34 mV (≥ ±4 at ss_cold) | handled; the trimmed offset's drift over temperature is for the datasheet |
| R6 | `startup` at every corner, 1 us and 100 us ramps | 10.18, 10.64, 9.51, 8.90 us on the 1 us ramp, 0 on the 100 us ramp (limit 20); the four crossings 8.80-10.03 us (schematic op-amp, see Bias over the corners and crossings) | handled |
| R7 | `noise` at every corner | 13.0 nV/rtHz at 10 kHz at mid-code at tt (white region), 13.6 at the worst trim word | handled, see below |
| S1 | `startup` at every corner; `tests/test_settle.py` | the band is ±1 % about the started bias's currents from a separate operating point; a record that ends outside it now prints the record's length past the 99 % point, and fails bias_settle | fixed |
| S2 | `cmrr` over 8 seeds at tt; `noise` at every corner | CMRR with each seed's own trim words 66.1-67.1 dB, with the words at opposite ends 63.7 dB (nominal) and 62.1-66.2 dB over the seeds; noise at 10 kHz at the worst trim word 13.64, 12.74, 16.01, 15.26 nV/rtHz against 12.97, 11.87, 15.40, 14.67 at mid-code | fixed at tt, where the specification holds CMRR |
| S3 | `cal` at every corner over 8 seeds | DONE rises 74.5 cycles after release; offset read at the DONE edge: at most 39.8 (tt), 61.6 (ss_cold), 69.3 (ss_hot), 69.5 uV (ff_hot) | fixed |
| T1 | `opamp_offset --corner tt --samples 30`, extracted and schematic | input offset sigma 312 uV extracted, 349 uV on the schematic (0.89 of it, within 25 %); offset before trim over the 8 cal seeds 73-1290 uV (tt), 24-1289 uV (ff_hot) extracted, against 4-1102 uV at ff_hot on the schematic before the corner work | handled |
| T2 | device counts (Drawn cells in the README); `tran --corner tt` under /usr/bin/time, extracted and schematic | the op-amp's merged netlist has 144 devices against the schematic's 129 (Magic's unmerged extraction 750). tran at tt: 1,174 CPU seconds (19.6 minutes) on the extracted view, with seven other runs on the 8 cores; 787 s (13.1 minutes) on the schematic with one other run; 1,423 s extracted before couplings under 1 fF were left out. The whole CI on a clean clone of commit 7517baa took 1,338 s (22.3 minutes) of wall time on 8 cores; after the PMOS cascodes were widened (commit cf9d127), tran at tt took 822 CPU seconds on the extracted view alone, against 819 s alone before the change with the same number of time points: the 1,174 s above were taken beside seven other runs | handled, with 0.4 minute to spare for tran at tt |
| T3 | `signoff run signoff/mascal.toml --only faults -j 2` with the fault startup_never_releases (pull-up M9 and M10 at L = 1.6 instead of 16), schematic op-amp; `startup` at every corner; `tests/test_settle.py` | caught: `caught by spec:bias_current: 248.4 % (at most 25) at ff_hot; 6 values from 7.692 to 248.4, 4 outside`. With the fault the outputs end 1.8 to 2.4 times their design currents at tt and 2.5 to 3.5 times at ff_hot, and bias_settle fails there too; at ss_cold and ss_hot the start-up still lets go. bias_current now reads 0.07, 7.69, 11.54, 12.91 % | handled |
| T4 | `model` at every corner (schematic: `signoff sim signoff/mascal.toml model --schematic`; extracted: `--corner tt --at temp=-40,27,125`, and the whole sign-off run under Time of the runs); `signoff run` with the fault r4_eighteen_units | the model's own gain 26.015-26.017 dB at every corner on both views, against the transistors' within 0.0005-0.0010 dB (model_gain, limit 0.15); the fault (the network's generator ends R4 after 18 units) is aimed at the project row model_gain_own, which reads the model alone ; in the clean-clone CI run at commit 464edbe the fault was caught by model_gain_own (25.559 dB at ss_hot, 25.559-25.561 dB at the four corners), and the clean run met model_gain at 0.0004-0.0007 dB and model_gain_own at 26.016-26.018 dB | handled |
| T5 | `model` as for T4 | the model's trimmed offset at the nominal sample against the transistors' operating-point calibration: schematic -18.75/-18.78 (tt), -19.69/-19.72 (ss_cold), -26.34/-26.40 (ss_hot), -33.52/-33.62 uV (ff_hot); extracted at tt -19.86/-19.89 uV, and at -40 and 125 C -20.14/-20.17 and -23.81/-23.88 uV (before the PMOS cascodes were widened); after it, in the clean-clone CI run at commit 464edbe, extracted -14.00/-14.03, -15.62/-15.65, -20.25/-20.31, -23.17/-23.26 uV; words 255 and 255 on both sides everywhere. The model carries each op-amp's normal-mode offset from its deck (the input it needs at its operating output, less its calibration balance), the network's four resistors, VREF's 5 ohm and the switches' leakage. `make model` after the change: the 1,000 draws' trimmed offsets have sigma 25.9 uV and reach 95.0 uV, around the 8 transistor seeds' 1.0-53.2 uV over the four corners (extracted; histogram in the datasheet) | handled |
| T6 | `stab` at every corner, extracted and schematic | pm_a1 91.9, 85.0, 75.2, 71.5° extracted against 93.9, 84.1, 73.3, 73.2° on the schematic (tt, ss_cold, ss_hot, ff_hot); pm_a2 91.0-93.8° against 91.2-94.0°. On the schematic before this stage 64.1, 56.7, 59.9, 64.3°. After the PMOS cascodes were widened (commit cf9d127): pm_a1 90.6, 83.0, 71.6, 70.6° extracted against 94.3, 83.7, 70.9, 73.6° on the schematic; pm_a2 93.0, 93.6, 93.8, 91.0° against 93.3, 93.8, 94.0, 91.2°; the op-amp's loop bench in the drawn core's configuration 90.9, 75.1, 63.8° (A1's loop, tt, ss_cold, ff_hot) | handled |
| T7 | `stab` and `ac` at tt | closed-loop gain at 1 kHz 26.017 dB in stab (probes at rest) and 26.016 dB in ac, 0.001 dB apart; both simulate spice/mascal_core.spice | handled |
| T8 | `balance` at every corner, extracted and schematic | A1's first stage off balance in the channel 9.2, 13.1, −6.5, 4.1 mV extracted against 9.2, 6.9, −12.8, 10.8 mV on the schematic (at most 6.7 mV apart); A2's −47.2, −33.0, −59.9, −63.4 against −47.2, −38.6, −65.8, −57.5 mV. After the PMOS cascodes were widened (commit cf9d127): A1's 7.0, 11.3, −9.5, 1.1 mV extracted against 7.0, 5.2, −15.7, 7.7 mV on the schematic (at most 6.6 mV apart) | handled |

The whole CI (`.ci/run` on a clean clone) is recorded under Time of the runs; the figures
it judged equal the ones above to the printed digits.

## Findings of the third stage

Found while building the model, its sigmas and the logic's flow; none is a finding of the
design review document.

| finding | run | result | status |
|---|---|---|---|
| The latch's offset against the plan's 3 mV | `latch --corner tt --samples 30` (and ff_hot, ss_cold), schematic, with the bench's new trip-point search | before: sigma 2.40, 2.16, 3.45 mV at the common modes 1.03, 0.70, 1.45 V (tt), 3.31 mV at 1.45 V at ff_hot; after the input pair went from 8/0.75 to 24/0.75: 1.34, 1.21, 1.94 mV (tt), 1.31, 1.17, 1.82 mV (ff_hot), decisions within 6.2 ns at ss_cold; `cal --corner tt` over 8 seeds: 74.5 cycles, worst offset 39.83 before and 39.81 uV after (two seeds one trim step apart) | handled; project rows latch_offset and latch_offset_high_cm |
| The trim DAC's mid-scale DNL under mismatch | `trimdac --corner tt --samples 30`, extracted (make model's sigma runs); three attempts, each with `trimdac`, `startup`, `dac`, `cal` and `noise` at one corner (Design failures, Trim DAC's mid-scale DNL) | 0.005 to 1.90 LSB over the 30 seeds, sigma of the magnitude 0.465 LSB, against the plan's 0.5 LSB (random); the offset row holds over the 8 seeds. Units as series pairs, drawn and extracted: 0.012-0.875 LSB (sigma 0.208), but bias_settle 27.0 us at ss_cold and 34.5 us at ss_hot, and 20.02 us at tt with a stronger clamp (limit 20); a larger divider changed nothing; series fours on the schematic 0.015-0.62 LSB | open after three attempts, in the pending list with the drawn DAC's figure |
| The model's distortion | `make model` (thd) against `tran --corner tt` | the model gave -61.5 dBc at 1 Vpp where the transistors give -88.7 (extracted): its tanh limit sat after its poles and compressed from mid-range. Replaced by the output stages' own transfers (design review V2): `make model` at tt on a clean clone of 74d45e0 gives -89.6 dBc against -88.7 from the CI run's tran and -88.9 from the model bench's transient of the core | handled (V2) |
| Drift of a trimmed offset (design review R5) | `make model` (drift, 1 mV on A2 trimmed at 27 C, words held) | -84.5 uV at -40 C and +133.8 uV at 125 C for 1 mV trimmed (the plan estimated 0.33 mV for 1 mV to 125 C: the DAC's current follows the bias's temperature coefficient, which partly tracks the first stage's gm); the nominal sample moves -0.3 and -4.0 uV. After the PMOS cascodes were widened, `make model` at tree 8ce87a4: -84.7 and +135.6 uV for 1 mV, the nominal sample -0.5 and -2.1 uV. With the review repairs, `make model` on a clean clone of 74d45e0: -74.2 and +119.7 uV for 1 mV, the nominal sample -0.2 and -1.7 uV; the 1,000 draws' trimmed offsets have sigma 24.8 uV and reach 89.7 uV | reported in the datasheet |

## Findings of the review of the signed-off channel

A review of the signed-off channel, with a clean-clone run, found V1 to V11 (Design review of
the plan, third round). Each row below names the run that shows it handled. "CI run" is the
`signoff run signoff/mascal.toml` that `.ci/run` made on a clean clone of commit 4b165f6
(1,649 s of wall time on 8 cores, exit 0, SIGNOFF PASS for the channel, 27 of 27 rows, and
for the drawn core, every planted fault caught). Other runs were started by hand with `signoff
sim signoff/mascal.toml BENCH --corner CORNER -j 1` on the circuits of that commit (crossings:
`benches/crossings.toml`), extracted unless marked.

| id | run | result | status |
|---|---|---|---|
| V1 | CI run: `logic` and the fault fsm_last_bit_slip; `bash benches/logic.sh` with each logic fault applied to a copy | The bench compares each word with a reference search over second copies of the op-amp and latch models (a bit kept while PA − PB plus the latch's offset ≤ 0) and requires it exactly, with the one-LSB check against the trip point beside it; 26 cases, two of them with a latch offset of ±2 mV. Clean: 0 failures, 0 unknown bits. The planted last-bit slip (bit 0's decision never taken, every word odd): caught by logic_bench, 19 failures; the old bench passed it with 0. The earlier slip (a bit never cleared): 19 failures | handled |
| V2 | CI run: `model` at every corner (row model_thd) | Each op-amp's output stage in the model is its own DC sweep's transfer with its own load, after a first stage that charges PA through the Miller capacitance, inside the loop. THD at 1 Vpp and 1 kHz, model against a transient of the core on transistors in the same bench: -89.6 / -88.9 (tt), -73.7 / -73.3 (ss_cold), -58.9 / -58.5 (ss_hot), -93.1 / -91.7 dBc (ff_hot); model_thd 0, 0.436, 0.348, 0 dB (limit 3) | handled |
| V3 | CI run: `model`; `make model` at tt on a clean clone of 74d45e0; `make model CORNER=ss VDD=1.62 TEMP=125` on the model's working branch (commit 0d50408, before this stage's circuit changes) | Every parameter from a deck at the corner, printed beside its source: each op-amp's tables, limits, crossing and phase from its own load, no cap on the phase margin; the latch's trip point from its own bench at PA and PB's common mode; the bridge's common mode (0.5994 V, where 0.6 V was typed), VREF and its source resistance from the core deck. `make model CORNER=ss VDD=1.62 TEMP=125` runs that corner's blocks and sigma runs: THD -57.42 dBc from the model against -57.10 on transistors | handled |
| V4 | `make datasheet` in the clean clone of 4b165f6, on its CI run, its `make schematic-runs` and the `make model` records of a clean clone of 74d45e0 (the same circuits; the model bench's stage reader fixed, Design failures) | Each run is named by its path in the clone and its commit from a tree record written after it; a run without one, or from a tree with uncommitted changes, is refused; every figure comes from a run (cell sizes from the drawn core's run and its GDS), verdicts are quoted as printed; the first table gives min, typical and max over the corners, view and run | handled |
| V5 | CI run: `cal` at every corner over 8 seeds (rows offset_settled, offset_settled_draw); trim DAC block bench and extraction on the DAC's working branch (commit 94f1700, the DAC drawn as it lands); `cal` and `cal_late` at tt | Settled offset, the core on an operating point with the words found and the bypass open: 47.9, 48.6, 43.1, 54.6 uV at worst (limit 250) against 48.1, 49.0, 43.8, 54.7 at the DONE edge; its move from the DONE edge -0.44 to 2.55 uV over the 32 seed-corners. D0 and the timer node now couple 0.07 and 0.32 fF onto the gate line (12.2 and 17.1 fF before), and p+ junctions balance the line's leakage: the full scale moves -590 and -185 ppm between bypass closed and open at ss_hot and ff_hot, against +9,206 and +9,053 before. cal_late at tt (reset released at 200 us, after the bypass has opened) finds words 255 and 256, as cal at tt, with 22.73 uV at DONE and 22.39 uV settled in both | handled |
| V6 | `opamp_offset --samples 30` at every corner (tt from `make model`'s sigma runs); `dac` at every corner; `trimdac --samples 30` at tt (`make model`'s sigma runs); CI run: `noise`, `cal` | Op-amp offset sigma 316, 314, 332, 326 uV (6σ 1.90, 1.88, 1.99, 1.96 mV); range ±2.204, ±2.043, ±2.470, ±2.475 mV, step 8.5, 7.5, 8.2, 8.3 uV (tt, ss_cold, ss_hot, ff_hot; ±4.70, ±4.31, ±5.37, ±5.35 mV and 18.2-20.2 uV before). DNL at mid-scale over 30 seeds 0.013-1.109 LSB (14 over 0.5), against 0.005-1.90 before. Noise at the range ends at 10 Hz 133.5, 132.7, 136.7, 141.2 nV/rtHz (221-229 before), at 10 kHz 13.09, 12.03, 15.51, 14.73. Words over the 8 seeds 184-332 and 207-319; none saturates | handled; the DNL stays in the pending list against the plan's 0.5 LSB |
| V7 | `balance` and `opamp_op` at every corner and at the four crossings | The PMOS cascode diode MKC is four of the mirror's 8/3 low-Vt fingers in series (one 8/12 diode in the mirror's bin), MCR and MSRC one 10/2 finger each in the cascodes' bin (6/2 before). A1's first stage off balance in the channel with the bias devices changed and the DAC as it was (commit 7555d1f, `-j 2`): 5.4, 9.9, -10.8, -1.2 mV (7.0, 11.3, -9.5, 1.1 before), and -3.0, 18.1, 11.7, -2.8 mV at the crossings; with the half-scale DAC as it lands 17.7, 19.5, 4.6, 14.7 mV and 13.0, 28.5, 22.4, 11.6 mV (Crossings), outside the plan's 20 mV at ff_high_cold and ss_passives_low. Loaded open-loop gain as A1 79.7, 77.6, 76.3, 72.4 dB (`opamp_ac`; 79.1, 76.5, 75.5, 72.5 before). Input pair's least headroom (bridge at 0.55 V; `opamp_op` at commit 7555d1f, a block bench that the DAC does not reach) 440, 643, 253, 187 mV, and 57 mV at ff_passives_high (33 before); mirror V_SD − V_SD,sat 45-64 mV at the corners on the schematic (31-51 before) | handled; A1's balance at two crossings in the pending list |
| V8 | CI run: `tran` at every corner | The tran bench prints the output swing within -70 dBc from 1 kHz tones at twelve amplitudes on the settled core with the words found: 1.31 Vpp (0.24-1.56 V), 1.04 (0.38-1.42), 0.78 (0.51-1.29), 1.49 (0.15-1.64); the datasheet gives it a corner and no longer states 1 Vpp at every supply. The output stage's repair is margin work after the chopper mode | handled as the finding asks; A2's headroom stays in the pending list |
| V9 | CI run: `flow` | OpenRCX on the routed design with the kit's calibre-derived rules at maximum and minimum RC; each Liberty corner is timed with both and keeps the worst: slack 0.9006 ns slow (hold at minimum RC; 0.9120 at maximum, 0.9073 before on the nominal extraction), 0.2418 ns fast (0.2440 before) | handled |
| V10 | CI run: `cmrr` at every corner over 8 seeds (rows cmrr_corners, cmrr_trim_ends) | With each seed's words 66.1, 65.3, 64.9, 65.4 dB at worst; with the words at opposite ends 64.7, 63.3, 63.6, 64.1 dB (limit 60) | handled |
| V11 | `make extracted`; CI run: `stab` | Magic counted metal 4's overlap onto metal 3 over each MIM unit beside the device: 2,372 fF (148 fF a unit) between OUT and Cc's top plate, about 4 % of Cc. tools/pex_netlist.py now takes each MIM device's plate overlap out at the technology file's rate and fails if the metal does not cover it; 159 fF of fringe stays. pm_a1 82.0° at ss_cold and 67.7° at ff_hot (83.0 and 70.6 before, with V7's change beside it); pm_a2 93.5 and 90.8° | handled |

## Finding after sign-off

W1 (Design review of the plan, W1): fast transistors at 1.62 V and -40 C with low passives,
a corner of the specification's ranges that no signed-off corner or crossing held. Runs by
hand with `signoff sim signoff/mascal.toml stab -j 5` (every row's corners, the new rows'
among them) on the circuits of c537568 (before) and a68ae49 (after), extracted unless
marked; the CI run is `.ci/run` on a clean clone of commit 5cec63d.

| id | run | result | status |
|---|---|---|---|
| W1 | `stab` at the rows' corners, extracted and `--schematic`; `stab --corner ff_hot --at vdd=1.62 --at temp=-40 --samples 3`; `opamp_loop` in the drawn core's configuration; CI run: rows pm_a1_low_cold and pm_a2_low_cold | Before: A1 49.6° at 9.32 MHz extracted, 39.8° at 12.2 MHz on the schematic, at the new corner, with the CAL switch at 0.43 mS there (PA 0.87 V). After, both halves low-Vt: A1 74.8° at 2.67 MHz extracted and 78.8° on the schematic there, 70.0-77.3° over three fixed-seed mismatch samples; pm_a1 88.8, 91.6, 84.0, 68.1° extracted at tt, ss_cold, ss_hot, ff_hot (88.6, 82.0, 70.3, 67.7 before) and 95.1, 93.5, 86.3, 72.6° on the schematic; pm_a2 90.7-93.3°, 91.4° at the new corner. The op-amp's loop bench (ideal 10 uA reference) A1 88.5, 82.7, 60.9° at tt, ss_cold, ff_hot (88.6, 74.3, 60.2 before). Crossings under Crossings. CI run: pm_a1_low_cold 74.8° and pm_a2_low_cold 91.4° at ff, 1.62 V, -40 C; pm_a1 88.8, 91.6, 84.0, 68.1° and pm_a2 92.0, 93.3, 92.8, 90.7° at tt, ss_cold, ss_hot, ff_hot; every other row met as before, its values under Time of the runs | handled |

With the switch's devices on the kit's low-Vt models, the 8 fixed seeds draw other mismatch
samples of the channel: the offset before trim at tt moved by 27-239 uV a seed (`cal --corner
tt --samples 8` on the circuits of c537568 against the CI run), although the switch carries no
DC current in normal mode, and the trim words moved with it. The offset rows read that new
set of draws.

## Figures before and after the corner work

Before: the landing before this stage, on the schematic (first cut of the core). After: the
runs named above, with the op-amp and DAC extracted.

| figure | before: tt, ss_cold, ss_hot, ff_hot | after: tt, ss_cold, ss_hot, ff_hot |
|---|---|---|
| offset after calibration, worst of 8 seeds (limit 250 uV) | 56.6, 57.2, 60.7, 178.5 | 39.8, 61.6, 69.3, 69.5 |
| A1's phase margin (limit 55°, plan 60° on the schematic) | 64.1, 56.7, 59.9, 64.3 | 91.9, 85.0, 75.2, 71.5 |
| A2's phase margin | 92.1, 92.8, 92.7, 90.3 | 93.1, 93.6, 93.8, 91.0 |
| noise at 10 kHz, worst trim word (limit 20 nV/rtHz) | 13.24, 12.88, 15.81, 19.89 | 13.64, 12.74, 16.01, 15.26 |
| A1's first stage off balance in the channel, mV (target 20) | ff_hot 81-102 (opamp_op, ideal 10 uA reference) | 9.2, 13.1, −6.5, 4.1 |
| bias outputs against design, worst (limit 25 %) | 0.59, 25.21, 8.04, 47.22 | 0.07, 7.69, 11.54, 12.91 |
| CMRR at tt, worst seed (limit 60 dB) | 69.5 | 66.1 |
| supply current at tt (limit 0.7 mA) | 0.523 | 0.580 |
| THD at tt (stretch, −70 dBc) | −97.8 | −88.7 |

The worst offset is at ff_hot before and after, and now sits among the others: A1's first
stage stays within 13 mV of balance at every corner (its second-stage sink went from 32 to 44
units), where it was 81-102 mV off at ff_hot. The noise at the worst corner fell from 19.89 to
16.01 nV/rtHz, because A1 no longer loses first-stage gain at ff_hot. CMRR, supply current and
THD at tt gave up some of their margin: the larger Miller capacitor lowers A1's loop gain at
1 kHz, and the second stage carries 110 uA where it carried 80.

## Crossings

Each block's shortest bench at the crossings that the specification's ranges allow, once,
outside CI: `signoff sim benches/crossings.toml BENCH --corner CORNER`, on the same tree,
extracted. ff_low_hot is ff at 1.62 V and 125 C with low passives; ff_high_cold ff at 1.98 V
and -40 C; ss_passives_low ss at 1.62 V and -40 C with low passives; ff_passives_high ff at
1.98 V and 125 C with high passives. The bias and start-up at the crossings are under Bias
over the corners and crossings.

| figure | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high | bench |
|---|---|---|---|---|---|
| A1's phase margin (limit 55°) | 73.3 | 82.5 | 88.5 | 90.5 | stab |
| A2's phase margin (limit 55°) | 91.3 | 92.1 | 92.5 | 92.0 | stab |
| noise at 10 kHz, worst trim word (limit 20 nV/rtHz) | 15.35 | 12.18 | 11.55 | 17.15 | noise |
| trim step, uV; range, ±mV | 20.1; 5.38 | 16.6; 4.30 | 16.2; 4.38 | 19.7; 5.26 | dac |
| A1's, A2's first stage off balance in the channel, mV | 2.5, −66.2 | 21.6, −40.0 | 14.9, −34.3 | 2.1, −61.1 | balance |
| pair unit's V_SD − V_SD,sat, least over 0.55-0.65 V, mV | 167 | 548 | 737 | 33 | opamp_op |

Every row run at the crossings is met. Two figures sit outside the plan's targets without
failing a row: A1's first stage is 21.6 mV off balance at ff_high_cold (target 20 mV at the
signed-off corners), and the input pair keeps 33 mV of headroom at ff_passives_high with the
bridge at 0.55 V (the plan asks 50 mV at ss_cold, where it has 624 mV). Neither needs a row of
its own: the first adds about 10 uV of systematic offset, and the second leaves the pair in
saturation.

The crossings again after the review repairs (V6, V7, V11, and the bias's DAC outputs), on the
circuits of commit 4b165f6, `-j 1`, extracted:

| figure | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high | bench |
|---|---|---|---|---|---|
| noise at 10 kHz, worst trim word (limit 20 nV/rtHz) | 14.82 | 11.54 | 10.85 | 16.52 | noise |
| noise at 10 Hz, worst trim word (stretch, 150 nV/rtHz) | 141.2 | 135.8 | 129.5 | 146.6 | noise |
| trim step, uV; range, ±mV | 8.25; 2.50 | 7.85; 2.04 | 7.35; 2.06 | 7.9; 2.48 | dac |
| A1's, A2's first stage off balance in the channel, mV | 13.0, −55.6 | 28.5, −33.0 | 22.4, −26.8 | 11.6, −51.5 | balance |
| pair unit's V_SD − V_SD,sat, least over 0.55-0.65 V, mV (commit 7555d1f, the op-amp as it lands) | 193 | 567 | 757 | 57 | opamp_op |
| bias settling, us; bias outputs against design, % | 11.20; 12.46 | 11.78; 10.07 | 10.16; 18.87 | 14.13; 13.87 | startup |

Every row run at the crossings is met. A1's first stage sits further off balance than before
at every corner and crossing, by 10 to 16 mV: the half-scale trim DAC puts about 1.3 uA less
into each of TA and TB at mid-code, the NMOS cascodes and the mirror carry that much more, and
PB moves with the mirror's V_SG. It is 17.7, 19.5, 4.6 and 14.7 mV at tt, ss_cold, ss_hot and
ff_hot, within the plan's 20 mV, and 28.5 and 22.4 mV at ff_high_cold and ss_passives_low,
outside it (pending list). Over A1's first-stage gain (2,430 to 5,780 at the four corners, from
the model bench's sweeps in the CI run) 28.5 mV is 5 to 12 uV of systematic offset in normal
mode; the offset rows hold at every corner. The input pair
now keeps 57 mV at ff_passives_high.

The phase margins at the crossings with the CAL switch of low-Vt halves (W1), on the circuits
of commit a68ae49, `signoff sim benches/crossings.toml stab --corner ff_low_hot,ff_high_cold,ss_passives_low,ff_passives_high -j 4`,
extracted, with the schematic's beside them (`--schematic`):

| figure | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high | bench |
|---|---|---|---|---|---|
| A1's phase margin, extracted (schematic), limit 55° | 68.4 (72.9) | 75.0 (79.0) | 86.4 (92.5) | 88.2 (93.1) | stab |
| A1's crossover, MHz, extracted | 2.51 | 2.72 | 5.15 | 1.93 | stab |
| A2's phase margin, extracted (schematic), limit 55° | 90.8 (91.1) | 91.4 (91.7) | 92.1 (92.5) | 91.9 (92.2) | stab |

## Time of the runs

tran is the longest bench. At tt it took 1,174 CPU seconds on the extracted view (with seven
other runs sharing the 8 cores) and 787 s on the schematic (with one other run); before
couplings under 1 fF were left out of the extracted netlists it took 1,423 s. At the other
corners, with eight runs on the 8 cores, it took 17 to 19 minutes of wall time. One cal seed
takes 1.4 to 3 minutes under the same load, one cmrr seed 35-40 s, and each other bench of a
row under 30 s. The sign-off configurations run side by side in CI, so that the drawn core's
checks fit beside the channel's transients. `.ci/run` on a clean clone of commit 7517baa, with
an empty HOME, took 1,338 s (22.3 minutes) of wall time on 8 cores and ended with exit 0: the
channel's sign-off OPEN (spec 13 of 19 items passed in 1,016 s, the six others the stage 3
rows in the pending list; the start-up fault caught in 233 s), and the drawn core's SIGNOFF
PASS (its layout fault caught in 88 s).

With the third stage built (the model bench at every corner, the logic bench, the flow, the
latch's 30-seed rows and two more planted faults), `.ci/run` on a clean clone with an empty
HOME took 1,623 s (27.1 minutes) at commit 1bc1afc, with another designer's runs on two of the
8 cores for its first 13 minutes, and 1,614 s (26.9 minutes) at commit 464edbe (the op-amp's
PMOS cascodes widened), with three background schematic runs at the lowest priority beside it.
Both ended with exit 0 and SIGNOFF PASS for the channel and for the drawn core. At 464edbe the
channel's rows took 1,111 s (23 of 23 items) and its three faults 367 s (start-up slip, R4
typed as 18 units, a trim bit never cleared: each caught by the row it is aimed at); the flow
bench takes about 100 s on 2 cores and the model bench about 3 CPU minutes a corner.

The machine's speed moves these times by up to 40 %: one cal seed at tt took 121 s in the run
of commit 464edbe and 161-171 s in the two runs below, each with eight runs on the 8 cores,
and `.ci/run` at commit 20ed3e8, with the circuits and benches of 464edbe, took 1,828 s. The
searches on operating points then moved their trial words by `alter` on the bit sources, not
by `alterparam` and `reset` (which re-reads the circuit and the kit's models each time); the
calibration benches' longest step went from 20 to 50 ns; pytest runs beside the sign-off
runs and the build four at a time (Design failures, Time of the CI run). `.ci/run` on a clean
clone with an empty HOME took 1,865 s at commit 0018ffd (the searches changed, the machine
slow: tran 1,096-1,324 s a corner, the channel's rows 1,399 s, its faults 312 s) and
1,672 s at commit 314549c (all three changes; tran 1,104-1,254 s a corner, the rows 1,308 s,
the faults 274 s, the model bench 66-73 s a corner against 162-173 s). Both ended with exit 0
and SIGNOFF PASS for the channel and for the drawn core, every fault caught; their figures
equal those of 464edbe except the cal offsets, which moved by at most 0.013 uV. The channel's
rows are now held by tran at the slowest corner, a single 1.12 ms transient; the faults by the
start-up slip, whose bias oscillates at ff_hot (250 s for that run alone). A third clean-clone run, at commit
a9d4b77 (the same circuits and benches; documents, the datasheet and the model's tree record
changed), took 1,318 s with the machine fast again (tran 755-868 s a corner, one cal seed
118 s, the channel's rows 963 s, its faults 277 s), exit 0, SIGNOFF PASS for both
configurations, and every figure equal to the run of 314549c.

With the review repairs (the settled offset on every cal seed, CMRR at every corner over the 8
seeds, the model's transistor tone, the tran bench's twelve tones and the fourth planted
fault), `.ci/run` on a clean clone of commit 4b165f6 with an empty HOME took 1,649 s (27.5
minutes) on 8 cores and ended with exit 0 and SIGNOFF PASS for both configurations: the
channel's 27 rows in 1,258 s and its four faults in 318 s, the drawn core's checks beside them.
tran took 986 to 1,047 s a corner (the channel's transient and, after it, the settled core's
twelve 1 kHz tones, about 75 s), one cal seed about 124 s with its settled operating point, the
model bench 103 to 111 s a corner.

With the CAL switch of low-Vt halves and the two rows at ff, 1.62 V, -40 C (W1), `.ci/run` on a
clean clone of commit 3499e08 with an empty HOME ended after 2,663 s with exit 1: tran stopped at sign-off's 30-minute time-out at every
corner (at ss_hot in its output-swing tones), and every other row was met. Run two at a time
with nothing else, tran's main transient at tt took 1,344 s with the new op-amp and 1,431 s with the old one
(73,952 and 73,946 time points), against about 950 s in the run of 4b165f6: the machine was
slower that day. The tran bench now has 60 minutes (Design failures, Time of the CI run). A
second run, at 5cec63d, shared the machine with `make schematic-runs` and `make model` in
sessions of their own, and its tran again reached the time-out (Design failures, nice did not
keep background runs out of CI's way); it was stopped. The third, at 5cec63d with no other run beside it for its first 20
minutes and then `make schematic-runs` for cal at the lowest group priority (autogroup nice 19), took 2,735 s (45.6
minutes) and ended with exit 0 and SIGNOFF PASS for both configurations: the channel's 29 rows
in 2,137 s, its four faults in 489 s, pytest 222 passed. tran took 1,776 to 1,895 s a corner,
over the former 30 minutes at three of the four.
The figures equal those of the run of 3499e08 wherever that run gave one; against 4b165f6 the
offsets differ by seed (the mismatch draws changed, Finding after sign-off) and the phase
margins as W1 gives them.

## Notes on the findings

**R7, decision noise.** ngspice has no noise in transient, so the latch's decision noise is an
estimate from `.noise`. During a decision the op-amp under trim integrates its own input noise
for 1 us, a noise bandwidth of about 500 kHz. With the op-amp's own density at 10 kHz
(6.7 nV/rtHz from its block bench) this is 4.6 uV σ a decision; with the whole channel's
12.6 nV/rtHz as an upper bound it is 8.9 uV. Three σ on each op-amp adds 28 to 53 uV to the
offset budget, which the worst seed's 60.7 uV outside ff_hot leaves room for.

**S2, CMRR budget with trims.** A trim current cancels a threshold mismatch at one tail current.
When the common mode moves the tail current by a fraction x a volt, each trim's input-referred
value moves by up to x times the trim (the pair is near weak inversion, so gm follows the
current). The channel sees the difference of the two trims, so the term is x·|T2 − T1|, at most
x·8 mV for opposite full-scale trims. The plan's worst case in phase is 0.66e-3 (63.6 dB), so
the trim term must stay under 0.34e-3 for 60 dB, which bounds the tail at x ≤ 4.2 % a volt for
opposite full-scale trims. A1's tail moves 5.3 % a volt at ss_cold (`op_a1`, 87.87 to 87.40 uA
over 0.1 V), so the budget alone does not close at opposite full-scale trims. The simulated
channel does at tt, ss_cold and ss_hot (64.0-65.5 dB with the words at 0 and 511), because the
A1 and resistor terms are far from their in-phase worst cases. The seeds' own words lie within
205-301 at those corners, about ±0.9 mV. The project row `cmrr_trim_ends` holds the
opposite-ends case at tt, where the specification holds CMRR. At ff_hot the channel's CMRR is
54.4 dB even at mid-code (A1's loop gain is lowest there) and 43.3 dB at opposite ends; the
specification does not hold CMRR at ff_hot, but the corner work on A1's gain is meant to
raise it.

**S2, noise at the trim ends.** At mid-code the trim DAC's reference noise splits equally into
TA and TB and cancels; at either end the whole full-scale current carries it to one side. The
first DAC added 9.7 nV/rtHz in quadrature at 10 kHz at the ends at tt, from the bias's flicker
noise in its reference current. A low-pass between the reference and the units' gate line
(a pole near 0.4 kHz) brought the ends to within 0.7 nV/rtHz of mid-code at tt; at ff_hot the
rest of the rise comes from the op-amp's first stage run off balance by the full trim current.
At 10 Hz, below the filter's pole, the ends still add noise (stretch row, printed only).

**Offset at ff_hot.** Before this stage calibration left −31 to −178 uV at ff_hot, all of
one sign and about −130 uV of it systematic: in normal mode A1 sinks the gain network's
21 uA, and its first stage sat 81-102 mV off the balance at which the latch decides. The
second-stage sink now carries 44 units (110 uA) where it carried 32, and the sink replica's
resistor is 32 units of the sinks' own, so A1's first stage sits within 13 mV of balance at
every corner, and the worst seed at ff_hot reads 69.5 uV.

**A1's phase margin and the bias current.** gm1 (1.0-1.2 mS, set by the noise) is about twice
gm5 here, so the nulling resistor cannot sit between 1/gm5 and 1/gm1, and A1's margin is steep
in Rz and in the bias current. With 37 pF and 2.4 kohm the corrected bias left 53.4° at
ff_hot. A sweep of Rz (20-26 um) and the Miller unit (34-42 um) over the eight corners and
crossings in `stab` picked 21 um and 42 um (2.5 kohm, 58 pF): at least 73° everywhere on the
schematic. A1's loop bench with its ideal reference stepped from 8 to 14.7 uA gave, with the
Miller capacitor at 37 pF, 34-80° at ff_hot and tt over that range; the chosen sizes hold the
channel, whose bias moves only -8 to +13 %.

## Bias over the corners and crossings

The bias's reference resistor moved from res_high_po to n+ diffusion, with four units in M1
(Design failures, Bias current out of its band over the corners). Each figure below is from
one run, before the change (the channel as it stood on main) and after it. IB1 comes from the
bias block bench, started with `signoff sim signoff/mascal.toml bias --corner CORNER -j 2`.
The current error and the settling time come from the startup bench, started with `signoff
sim signoff/mascal.toml startup --corner CORNER -j 2`; the current error is the worst of the
four outputs after either ramp against 10 uA (IB1, IB2) or 1 uA (IBD1, IBD2), held within
25 % by the project row bias_current; the settling time is the 1 us ramp's, and the 100 us
ramp's is 0 at every corner, before and after. The crossings ran once, outside CI, with
`signoff sim benches/crossings.toml BENCH --corner CORNER -j 2`.

| corner | process, VDD, temperature, passives | IB1 before (uA) | IB1 after (uA) | IBD1 after (uA) | current error before (%) | current error after (%) | settle_us before | settle_us after |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C, typical | 10.06 | 10.01 | 1.001 | 0.59 | 0.07 | 10.27 | 9.99 |
| ss_cold | ss, 1.62 V, -40 C, high | 7.49 | 9.23 | 0.923 | 25.21 | 7.69 | 12.52 | 10.79 |
| ss_hot | ss, 1.62 V, 125 C, high | 10.80 | 11.15 | 1.115 | 8.04 | 11.54 | 9.54 | 9.24 |
| ff_hot | ff, 1.98 V, 125 C, low | 14.72 | 11.29 | 1.129 | 47.22 | 12.91 | 7.61 | 8.61 |
| ff_low_hot (crossing) | ff, 1.62 V, 125 C, low | 14.65 | 11.25 | 1.124 | 46.53 | 12.46 | 7.58 | 8.80 |
| ff_high_cold (crossing) | ff, 1.98 V, -40 C, low | 9.95 | 9.15 | 0.915 | 0.60 | 8.52 | 9.37 | 9.46 |
| ss_passives_low (crossing) | ss, 1.62 V, -40 C, low | 11.12 | 11.89 | 1.189 | 11.14 | 18.87 | 9.44 | 8.86 |
| ff_passives_high (crossing) | ff, 1.98 V, 125 C, high | 9.93 | 8.89 | 0.889 | 0.70 | 11.10 | 9.76 | 10.03 |

Before the change bias_current failed at ss_cold and ff_hot and at the crossing ff_low_hot.
After it both bias rows are met at the four corners and at the four crossings, so no crossing
needs a row of its own. The worst case is the crossing ss_passives_low (slow transistors with
low passives at -40 C), 18.9 %. The bias's own supply current, outputs excluded, is 4.34 uA
at tt and 3.89 to 5.00 uA over the corners and crossings (26.4 uA with the four outputs at tt,
29.8 uA at ff_hot, within the 40 uA budget). The start-up's off current, the pull-up that
stays on, is 0.34 uA at tt, 0.19 uA at ss and 0.26 to 0.59 uA at ff (under 1 uA). The
outputs move 0.32 % (IB1) over 1.62 to 1.98 V at tt.

