Design review of the plan
=========================

The plan (channel, leaf blocks, calibration sequence, budgets and benches) was
reviewed twice before circuits were committed. The first round found R1 to R7. A
second round, also by reading the plan and the specification without simulation,
found S1 to S3. Each case below held for the plan as it stood and was fixed in the
plan or in a bench; the run that shows it handled is named in the last column, and
its result is kept in the project's review table (MASCAL review table, section
Findings).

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

Review of stages 2 and 3
------------------------

A later review read the plan's stage 2 and 3 against the built channel and found T1 to T8.
The start-up finding is kept below; the others belong to the op-amp, the trim DAC, the
layout and the model, and are listed with their runs in the project's review table as they
are handled.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T3
     - No start-up fault could fail bias_settle. A start-up that never lets go
       moves the operating point and the transient alike, so the settling time
       stays near 10 us; an injection cut off leaves the bias dead, and the
       settling script stopped with no figure, which is no catch.
     - High
     - The settling script prints the record's length past the 99 % point for a
       bias that never starts or never settles, and fails only on a missing or
       garbled record. A project row, bias_current, holds each bias output within
       25 % of its design current at every corner, and the planted start-up fault
       is aimed at it.
     - signoff's fault check on the planted start-up fault; startup at every
       corner; tests/test_settle.py.
