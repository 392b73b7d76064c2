# MASCAL review table

The plan was reviewed before any circuit existed (the design review of the plan, findings R1
to R7), and again by reading it against the specification (second round, cases S1 to S3).
The review of stages 2 and 3 added T1 to T8; T3, the start-up fault, is handled here.
The findings and fixes are kept in the design review document (Design review of the plan).
This table gives, for each finding, the run that shows it handled in the circuit and its
result, or why it is still open.

Every run below is on the schematic (xschem netlists with junction areas and wire-load
estimates) unless its row says extracted, started with `signoff sim signoff/mascal.toml BENCH --corner CORNER`, one bench
at one corner. Mismatch runs use the 8 fixed seeds.

## Findings

| id | run | result | status |
|---|---|---|---|
| R1 | `op_a1 --corner ss_cold --schematic`: A1 in the channel, bridge common mode 0.549, 0.599, 0.649 V | tail V_DS − V_DS,sat 437, 389, 340 mV; pair unit 718, 767, 816 mV; gm1 0.937, 0.935, 0.933 mS (0.45 % over the range); `stab` pm_a1 56.7° at ss_cold, 64.3° at ff_hot | handled |
| R2 | `tran` and `ac` at every corner | transient gain at 1 kHz against the small-signal gain: tt 26.016/26.016, ss_cold 26.016/26.016, ss_hot 26.012/26.014, ff_hot 25.981/25.983 dB, all within 0.003 dB; THD at 1 Vpp −97.8 (tt), −82.3 (ss_cold), −66.1 (ss_hot), −74.9 dBc (ff_hot) | gain handled; A2's output PMOS V_DS − V_DS,sat at the peak is not measured yet, and the −66 dBc at ss_hot shows the output stage near its edge there |
| R3 | `cal` at tt (reset released at the end of the 1 us ramp) and `cal_late` at tt (reset held to 200 us) | both end with trim words 255 and 255, 74.5 cycles after release, offset 24.0 uV | handled |
| R4 | `cal` over 8 seeds at tt, ss_cold and ss_hot: ripple of O1 while A2 is trimmed and of OUT while A1 is | O1 spans 262-1369 mV at 1.00-1.27 reversals a microsecond, OUT 112-699 mV at 0.60-1.40 (all three corners); nominal tt 173 and 302 mV at 1.73 and 1.00. Both nodes follow the EQ and STROBE cadence of two events a microsecond; an oscillation of the loop (above 4 MHz) would read 8 or more. Both op-amps stay in calibration for the whole search, so every word is taken with the other op-amp held in calibration | handled |
| R5 | `dac` at tt, ss_cold, ss_hot, ff_hot | step 17.7, 15.4, 19.8, 21.1 uV (≤ 30 at ss_hot); range ±4.57, ±4.09, ±5.29, ±5.50 mV (≥ ±4 at ss_cold) | handled; the trimmed offset's drift over temperature is for the datasheet |
| R6 | `startup` at every corner, 1 us and 100 us ramps | tt 9.99 and 0 us, ss_cold 10.79 and 0, ss_hot 9.24 and 0, ff_hot 8.61 and 0 (limit 20), with the bias on its n+ diffusion resistor (before it 10.27, 12.52, 9.54 and 7.61 on the 1 us ramp); the four crossings 8.80 to 10.03 us (see Bias over the corners and crossings) | handled; the planted start-up fault is caught (T3) |
| R7 | `noise` at tt | 12.6 nV/rtHz at 10 kHz at mid-code (white region) | handled, see below |
| S1 | `startup` at every corner; `tests/test_settle.py` | the band is ±1 % about the started bias's currents from a separate operating point; a record that ends outside it, or a reference in the dead state, fails the run | fixed |
| S2 | `cmrr` over 8 seeds at tt; `cmrr` and `noise` at every corner | CMRR with each seed's own trim words 69.5-73.0 dB at tt; with the words at opposite ends 65.2 (tt), 65.5 (ss_cold), 64.0 (ss_hot), 43.3 dB (ff_hot, 54.4 at mid-code); noise at 10 kHz at trim words 0 or 511 13.24, 12.88, 15.81, 19.89 nV/rtHz against 12.57, 12.02, 15.20, 18.95 at mid-code | fixed at tt, where the specification holds CMRR; the low CMRR at ff_hot is open for the corner work |
| T3 | `signoff run signoff/mascal.toml --only faults -j 2` with the fault startup_never_releases (pull-up M9 and M10 at L = 1.6 instead of 16); `startup` at every corner; `tests/test_settle.py` | caught: `caught by spec:bias_current: 248.4 % (at most 25) at ff_hot; 6 values from 7.692 to 248.4, 4 outside` (`PASS faults 1 of 1 items passed, 3656 s`). With the fault the outputs end 1.8 to 2.4 times their design currents at tt and 2.5 to 3.5 times at ff_hot, and bias_settle fails there too (159 and 61 us, the records past the 99 % points); at ss_cold and ss_hot the start-up still lets go and the figures equal the clean ones. The faulted copy ran bias_current alone in 191 s; the whole check took 61 minutes on 2 cores, because it runs every row of the specification on the clean project as its baseline. A dead or unsettled bias now prints the record past the 99 % point instead of stopping the bench | handled |
| S3 | `cal` at every corner over 8 seeds | DONE rises 74.5 cycles after release; offset read at the DONE edge: at most 56.6 (tt), 57.2 (ss_cold), 60.7 (ss_hot), 178.5 uV (ff_hot) | fixed; the ff_hot margin is thin (see below) |
| T1, T2 (trim DAC) | `signoff run signoff/mascal_core.toml`; `signoff sim signoff/mascal.toml trimdac` and `dac --corner tt`, extracted and `--schematic` | DAC drawn: DRC (KLayout deck and Magic's full rules) and LVS pass; the merged extraction has 98 device lines against the schematic's 91 (119 devices with mult), with mult = n m = n on the merged ones, and 2,538 fF of wiring (sign-off's flat extraction 2,586 fF); trimdac and dac at tt agree with the schematic to the printed digits (README, "Trim DAC, drawn") | the flow is built; T1's 30-seed op-amp offset run and T2's tran time wait for the drawn op-amp |
| T2, T6, T8 (op-amp) | `signoff run signoff/mascal_core.toml -j 2`; Magic's flat extraction without merging; `signoff sim signoff/mascal.toml stab` and `opamp_op` at tt, ss_cold, ss_hot, ff_hot and `opamp_ac --corner tt`, extracted and `--schematic` (the schematic without its wire-load estimates) | op-amp drawn: DRC (KLayout deck and Magic's full rules), LVS and PEX pass, the layout fault is caught by LVS. T2: 98 devices on the schematic (77 MOS), 719 in Magic's unmerged extraction (698 MOS fingers), 113 in the merged netlist (92 MOS, 1.19 x the schematic's, eight dummies among them), 6,192 fF of wiring. T6: pm_a1 76.9, 87.8, 73.2, 69.7° extracted against 81.4, 92.7, 75.2, 72.7° on the schematic (tt, ss_cold, ss_hot, ff_hot); pm_a2 90.0-91.6° against 90.2-92.2°. T8: A1's first stage off balance within 0.1 mV of the schematic's at tt and 5.7-7.0 mV at the other corners (A2's within 5.9 mV), every corner and common mode (README, "Op-amp, drawn") | T2's device count and T6, T8 handled on the extracted op-amp; T2's tran time at tt and T1's 30-seed offset run on the extracted view not run here; the op-amp's gain row misses at ff_hot on both views (pending list) |

## Notes on the findings

**R7, decision noise.** ngspice has no noise in transient, so the latch's decision noise is an
estimate from `.noise`. During a decision the op-amp under trim integrates its own input noise
for 1 us, a noise bandwidth of about 500 kHz. With the op-amp's own density at 10 kHz
(6.5 nV/rtHz from its block bench) this is 4.6 uV σ a decision; with the whole channel's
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

**Offset at ff_hot.** Calibration leaves −31 to −178 uV at ff_hot over the 8 seeds, all of one
sign and about −130 uV of it systematic (the nominal channel reads 132 uV), against at most
61 uV elsewhere. The row is met, with the least margin of any corner. The latch decides at the first stage's
balance, but in normal mode A1 sinks the gain network's current and at ff_hot its first stage
sits 81-102 mV off balance (`opamp_op` at ff_hot), which the first stage's gain there leaves at
about 130 uV at the input. The corner work on the op-amp is to remove it (second stage sized
so that the first stage sits at balance under A1's load at every corner, or more first-stage
gain).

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

## Channel rows with the corrected bias

The fault check's clean run is a run of every row of the specification on the schematic
with the corrected bias (`signoff run signoff/mascal.toml --only faults -j 2`, its clean
baseline in build/signoff/mascal/faults/clean-spec). Its figures, against the ones the project
published before the change:

| row | limit | tt | ss_cold | ss_hot | ff_hot | before: tt, ss_cold, ss_hot, ff_hot |
|---|---|---|---|---|---|---|
| function (gain, transient) | 25.6-26.4 dB | 26.016 | 26.016 | 26.011 | 25.999 | 26.016, 26.016, 26.012, 25.981 |
| noise at 10 kHz, worst of three trim words | ≤ 20 nV/rtHz | 13.24 | 12.28 | 15.71 | 15.15 | 13.24, 12.88, 15.81, 19.89 |
| offset after calibration, worst of 8 seeds | ≤ 250 uV | 94.7 | 87.2 | 98.9 | 369.9 | 56.6, 57.2, 60.7, 178.5 |
| phase margin of A1 | ≥ 55° | 64.3 | 51.0 | 57.6 | 41.4 | 64.1, 56.7, 59.9, 64.3 |
| phase margin of A2 | ≥ 55° | 92.1 | 93.3 | 92.9 | 89.4 | 92.1, 92.8, 92.7, 90.3 |
| CMRR at 1 kHz, worst of 8 seeds (tt) | ≥ 60 dB | 70.6 | | | | 69.5 |
| supply current (tt) | ≤ 0.7 mA | 0.520 | | | | 0.523 |

The corrected bias moves the op-amps' currents at the corners (-8 % at ss_cold and +13 % at
ff_hot, where they were -25 % and +47 %), which costs A1's phase margin at ss_cold and
ff_hot (Design failures, A1's phase margin lost with the corrected bias). The offset at
ff_hot fails on a new mismatch set, not on the bias's current (Design failures, Offset at
ff_hot over a new mismatch set). Both rows stand in the pending list for the op-amp's
resizing. A1's loop bench (`signoff sim signoff/mascal.toml opamp_loop --corner CORNER -j 2`,
with its ideal reference current stepped in copies of the run's deck, run with ngspice) gives the
reference current that A1 needs for 55°:

| corner | A1's phase margin against the reference current |
|---|---|
| ss_cold | 56.1° at 7.0 uA, 56.9° at 7.5, 56.3° at 8.0, 54.7° at 8.5, 51.3° at 9.2, 46.7° at 10 |
| ss_hot | 59.1° at 7.0 uA, 66.4° at 8.0, 68.3° at 9.2, 65.2° at 10, 57.6° at 11.2, 52.8° at 12 |
| ff_hot | 33.1° at 10 uA, 41.7° at 11.3, 46.0° at 12, 52.0° at 13, 55.2° at 13.5, 58.6° at 14, 64.0° at 14.7 |

