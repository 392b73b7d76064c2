Design review of the plan
=========================

The plan (channel, leaf blocks, calibration sequence, budgets and benches) was
reviewed twice before circuits were committed. The first round found R1 to R7. A
second round, also by reading the plan and the specification without simulation,
found S1 to S3. A third round read the plan for closing the corners and drawing the
core against the built channel, with short runs in scratch copies, and found T1 to
T8. A fourth round read the signed-off channel, its benches, model and documents with a
clean-clone run, and found V1 to V11. Each case below held for the plan as it stood and was fixed in the plan or in a
bench; the run that shows it handled is named in the last column, and its result is
kept in the project's review table (MASCAL review table, section Findings).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the standard pfet_01v8 pair, 0.6 V input at ss_cold puts the pair's
       source above the 1.62 V supply; its flicker noise would also need a large
       gate, whose pole costs phase margin in A1's loop.
     - High
     - Input pair of pfet_01v8_lvt units, plain tail, no PMOS cascode above it,
       wells tied to the common source; the gate pole is counted in A1's phase
       margin.
     - Operating point of A1 in the channel at ss_cold with the common mode at
       0.55, 0.60 and 0.65 V; stab at ss_cold and ff_hot.
   * - R2
     - A 1.4 V output peak at 1.62 V leaves too little across A2's output PMOS
       while it sources 28 uA, so the function row clips at ss_cold and ss_hot.
     - High
     - Swing of 0.4 to 1.4 V at 1.62 V at every corner while sourcing 30 uA; the
       tran bench drives 1 Vpp at every corner.
     - tran at ss_cold and ss_hot (gain within 0.1 dB of the small-signal gain).
   * - R3
     - Calibration started 8 cycles after reset release, before the bias and the
       DAC mirror line settle after a 1 us ramp; a wrong top bit is never revisited.
     - High
     - Wait 22 cycles after the reset synchroniser.
     - cal releases reset at the end of a 1 us ramp at every corner and seed;
       cal_late holds reset to 200 us and must give the same trim words.
   * - R4
     - One CAL line opened both Miller capacitors while the loops were switched one
       op-amp at a time, so the op-amp not under trim oscillated in its loop.
     - High
     - Both op-amps stay in calibration for the whole search; the latch mux alone
       picks the op-amp under trim.
     - cal prints the span of O1 while A2 is trimmed and of OUT while A1 is.
   * - R5
     - The trim step grows with absolute temperature, so 8 bits could not give both
       the 4 mV range at ss_cold and a small enough step at ss_hot.
     - Medium
     - 9 bits at the same full scale.
     - dac prints the input-referred step and range in the channel.
   * - R6
     - The bias settling time was undefined for the 100 us ramp.
     - Medium
     - Measured from VDD reaching 99 % of its final value to the last exit of any
       bias output from its 1 % band.
     - startup at every corner, both ramps.
   * - R7
     - Decision noise of the latch's preamplifier was missing from the offset
       budget, and a transient without device noise cannot show it.
     - Low
     - Budgeted from the white-noise density of the noise bench, stated as an
       estimate.
     - noise prints the density that the estimate uses.
   * - S1
     - A start-up circuit that depends on the supply's edge can start on the 1 us
       ramp and stay off on the 100 us ramp; every output then rests at its own
       final value near zero and the start-up bench reported it as already settled.
     - High
     - The 1 % band is taken about the started bias's current at that corner, from
       a separate operating point, and the bench fails when any output ends outside
       it.
     - startup at every corner, both ramps.
   * - S2
     - CMRR and noise were judged with the trims at mid-code. A trim current
       cancels a threshold mismatch at one tail current only, so a common-mode tone
       leaks through the trim in proportion to the trim; at +3 and -3 mV the plan's
       worst case falls to about 58 dB. Trim-current noise also reaches the input in
       proportion to the trim.
     - High
     - cmrr trims each mismatch sample first, by the FSM's successive
       approximation on the core's operating point, and then takes the
       common-mode and differential gains at 1 kHz with those words, and again with
       the words at opposite ends of the range; noise runs at mid-code and at both
       ends of the range. A low-pass between the trim DAC's reference and its units'
       gate line keeps the reference's noise from reaching the input at the ends.
       The trim term is added to the CMRR budget, which bounds the tail current's
       change with common mode.
     - cmrr over the mismatch set; noise at every corner.
   * - S3
     - DONE rose one cycle after the loops closed, while OUT, which ran open loop
       during the search, was still settling (about 1 mV input-referred after
       1 us); a host reading at DONE stores a wrong zero.
     - Medium
     - Ten more cycles in normal mode before DONE (75 cycles in all, limit 100).
     - cal reads the offset at the DONE edge.
   * - T1
     - Magic's merged extraction writes one finger's width with M = n. The kit's
       mismatch is scaled by the square root of l·w·mult, so a merged input side
       reads as one finger's spread shared by every finger: a pair sigma of about
       3 mV where 0.3 mV is right, and trim words that saturate.
     - High
     - The extraction script rewrites M = n as mult = n m = n, and each drawn
       device keeps its own draw.
     - 30 seeds of the op-amp's input offset (opamp_offset) on the schematic and on
       the extracted view: sigmas within 25 % of each other.
   * - T2
     - Magic extracts every finger as a device. With about 2,000 fingers in the
       op-amp, the channel's transient would take 40 CPU minutes or more at tt and
       time out in CI.
     - High
     - Parallel devices are merged in the extracted netlist, which keeps about the
       schematic's device count; the time budget is tran at tt within 20 CPU
       minutes on the extracted view and the whole CI within 30 minutes.
     - tran at tt on the extracted view (CPU time) and one whole CI run (wall time).
   * - T3
     - A start-up that never lets go shifts the operating point and the transient
       alike, and a dead bias made the settling script stop without a figure, so
       neither slip could fail a row.
     - High
     - The settling script prints a failing figure for a dead or unsettled bias;
       a project row holds each bias output within 25 % of its design current at
       every corner; the start-up fault is aimed at the row that sees it.
     - signoff's fault check reports the planted start-up fault caught by
       bias_current; startup at every corner; tests/test_settle.py.
   * - T4
     - The model reads the same netlists as the transistor bench, so a circuit slip
       moves both gains alike and the agreement row cannot fail.
     - Medium
     - A project row holds the model's own gain at every corner; the model-moving
       fault is aimed at it.
     - The model fault caught by that row (model stage).
   * - T5
     - The model's calibration record lacked the normal-mode imbalance and the
       network's ratio error, so its offset spread would be several times too narrow.
     - Medium
     - Each op-amp model carries its normal-mode offset; the ratio error is drawn
       for each sample.
     - The model's trimmed offset within 20 uV of a transistor DC calibration
       (model stage).
   * - T6
     - A1's phase margin was 56.7 deg at ss_cold on the schematic and falls about
       0.9 deg for every 100 fF that layout adds on PA and PB, so the locked 55 deg
       would fail on the extracted op-amp.
     - High
     - At least 60 deg in both loops at every corner on the schematic before
       drawing.
     - stab at every corner on the schematic, then on the extracted view.
   * - T7
     - The loop-gain bench carried its own copy of the core without the wire loads,
       so a change to the core would not reach it.
     - Medium
     - The core exposes each op-amp's inverting input apart from its feedback
       switches, and the loop-gain bench opens the loop there in the core itself.
     - stab and ac at tt agree on the closed-loop gain within 0.01 dB.
   * - T8
     - The kit's models are binned on the finger width; re-fingering a ratioed
       family apart from its partner moved A1's first stage 190 mV off balance and
       left up to 927 uV after a DC calibration.
     - High
     - Every ratioed family keeps one finger width in the layout; only the input
       units, which have no ratio partner, take wider fingers, with the schematic's
       finger count equal to the drawing's.
     - First-stage balance in the channel (balance) on the extracted view within
       20 mV of the schematic's at every corner.
   * - V1
     - The logic bench's ideal word was the code nearest the trip point, while a
       correct search returns the largest code at or below it; a slip that never
       clears bit 0 passed every case.
     - Medium
     - A reference search over the same model, words required exactly, the one-LSB
       check kept beside it.
     - A planted last-bit slip, caught by logic_bench.
   * - V2
     - The model's only nonlinearity was an assumed tanh between A2's rails, so its
       THD was neither a prediction nor a bound of the circuit's.
     - Medium
     - Each op-amp's output stage is its own DC sweep's transfer with its own load,
       inside the loop.
     - The model's THD beside a transient of the core on transistors in the same
       bench, a project row at every corner.
   * - V3
     - Model parameters typed or borrowed: the latch's offset 0, A1's limits A2's,
       the phase margin capped, the fixture's constants copied; make model ran tt
       alone.
     - Medium
     - Every parameter from a deck at the corner, printed beside its source; make
       model at any corner.
     - The model bench's parameter list; make model at ss_hot.
   * - V4
     - The datasheet named runs by absolute paths with unknown trees, two figures
       were typed and wrong, and the verdict was reworded.
     - Medium
     - Runs named by path and commit from tree records, unknown trees refused, every
       figure from a run, verdicts as printed.
     - make datasheet on a clean clone's runs.
   * - V5
     - The offset was read at DONE, before the trim DAC's filter bypass opens and its
       gate line moves by leakage and by couplings from D0 and the timer node.
     - Medium
     - The offset in the settled state, D0 and the timer node shielded from the line,
       the line's leakage balanced.
     - A project row on the settled offset over the 8 seeds at every corner; cal_late
       on the extracted view.
   * - V6
     - The trim range was sized for a spread the built op-amp does not have, so the
       noise at the range ends, the DNL in microvolts and each DAC's current were
       larger than needed.
     - Low
     - Range of at least 6 sigma of the op-amp's offset at every corner, LSB halved.
     - dac at every corner against opamp_offset, noise at the range ends, DNL over 30
       seeds.
   * - V7
     - Bias devices in other model bins than the devices they set (the PMOS cascode
       diode, the NMOS cascode and replica-cascode gates).
     - Low
     - Each bias device in its family's bin and finger width.
     - balance and opamp_op at every corner and crossing.
   * - V8
     - A2's output PMOS is in triode at the 1.4 V peak at 1.62 V (THD -57 dBc at
       ss_hot), while the datasheet stated 1 Vpp at every supply.
     - Medium
     - The output range within -70 dBc given at each corner until the output stage is
       changed.
     - tran prints the swing at which THD reaches -70 dBc.
   * - V9
     - The flow timed both corners on one nominal-RC extraction.
     - Low
     - Each corner with its RC corners.
     - flow: slack at each corner with its RC corners.
   * - V10
     - CMRR was held at tt alone.
     - Low
     - A project row at every corner over the 8 seeds, both cases.
     - cmrr at every corner.
   * - V11
     - The extraction counted metal 4's overlap onto metal 3 over each MIM unit
       beside the device, about 4 % of Cc.
     - Low
     - The plate overlap taken out in the extraction script.
     - stab at ss_cold and ff_hot with the corrected netlist.
   * - W1
     - At ff, 1.62 V, -40 C, PA sat where both standard halves of the CAL switch in
       series with RZ were off: A1 49.6°.
     - High
     - Both switch halves low-Vt.
     - Project rows pm_a1_low_cold and pm_a2_low_cold; stab at the crossings.
