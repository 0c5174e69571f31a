Design review
=============

The plan was reviewed before any circuit was drawn, by reading only. Each row is a case that
failed the plan as first written, the change made to the plan, and the test or run that covers
it now. The second table holds the cases of a later review of the plan and specification, also
by reading; each was then run on the circuit as built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At 100 MHz each flip-flop costs about 4.6 uW in clock power alone, so a fully
       synchronous counter, synchroniser, window timer and state register draw about 130 uW and
       the column exceeds 90 uW.
     - high
     - Only the counter's low nibble sees every clock; the upper nibbles are clocked through
       clock gates on carry or borrow. The conversion control is shared by the array and its
       power is printed beside the column's.
     - power bench (p_column_uw, p_ctrl_uw) on the synthesised netlists
   * - R2
     - At ss_cold the slope is about 10% low, so full scale plus pre-ramp and latency overruns a
       1088-count window, and an 8-count reset window in x8 mode is filled by latency alone.
     - high
     - Windows in counts, equal in both modes for the reset phase: pre-ramp 16, reset window
       64, signal window 1248 (x8: 200).
     - column_x8 at ss_cold and ff_hot; window counts in the logic bench
   * - R3
     - After auto-zero the comparator rests at its trip point, so a stale high or a chatter edge
       stops the down-count near zero and the code is 20 to 30 counts high.
     - high
     - RAMP_RST is held at least 8 counts before each window, and a window stops only on a
       rising edge of the synchronised CMP after two low reads.
     - column_x8 reset counts; logic bench with CMP high at window open
   * - R4
     - Switching the ramp source off and on inside a conversion dumps 5 to 10 fC onto RAMP in
       the reset ramp only, about 3 LSB at nominal slope.
     - medium
     - The source runs from wake to done; RAMP_EN steers its current between RAMP and a dump
       node, and RAMP_RST releases both ramps on the same kind of edge.
     - column_x8 code error; ramp waveform at the start of both ramps
   * - R5
     - A 2 pF ramp capacitor leaves about 256 uV of accumulated current noise at full scale,
       and with its resets and the comparator the code noise exceeds 300 uV.
     - high
     - C_R about 6 pF, source and mirror in strong inversion, mirror gate RC-filtered, PMOS
       1/f budgeted by W*L.
     - noise bench, ramp share printed apart
   * - R6
     - Raising IB_RAMP eightfold through the same devices raises the overdrive by sqrt(8); at
       ss_cold and 1.62 V the ramp can no longer swing 0.85 V.
     - high
     - An X8 pin switches in seven more equal output branches; IB_RAMP is the same in both
       modes.
     - column_x8 at ss_cold; ramp_gen swing in both modes (block bench)
   * - R7
     - The noise budget was summed at 27 C but is judged at ff_hot, where it reaches 299 to
       319 uV.
     - medium
     - Every term budgeted at ff_hot.
     - noise bench at every corner
   * - R8
     - A real-valued prediction compared with a difference of two clock-quantised counts is up
       to 1 count off even for a perfect column.
     - high
     - The prediction is made on the clock grid from the measured reset decision, the pixel
       step and the measured slope; the real-valued error is printed beside it.
     - tests of the code prediction (known-answer cases)
   * - R9
     - With the clock gated outside the windows, the control cannot count its phases and the
       synchroniser holds a stale CMP into the next window.
     - high
     - Control, timer and synchroniser run on the free clock with RST_N; only counter bits are
       gated.
     - logic reset test; first conversion after reset in the logic bench
   * - R10
     - With the bench mirrors on, 1 uA pushed into IB_CMP in sleep lifts VSSV and NB and flows
       backwards through the output stage: 25 times the sleep limit.
     - high
     - Each bias pin passes a stacked regular-threshold cut; NB is clamped to VSSA and the
       ramp's PMOS gates to VDDA in sleep.
     - sleep bench with the bench mirrors on, current into each bias pin printed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Sleep can disturb the ramp's filtered mirror gate, so the slope is low for microseconds
       after wake-up. The reset decision is ratiometric and still lands within a count, so a
       wake-up check on the reset decision alone passes while the signal ramp loses tens of
       counts.
     - high
     - The wakeup bench runs a whole CDS conversion at nominal slope with a near-full-scale
       signal as the first conversion after sleep, and prints the wake-up time only if that
       code is within 1 count of an always-awake column converting the same pixel.
     - wakeup bench (dout_woken, dout_awake, t_wake_ns)
   * - S2
     - The pre-ramp puts G1 only 16 nominal counts (about 5 mV at the gate) below its auto-zero
       level at nominal slope, against 42 mV in x8 mode. A systematic trip error of a few
       millivolts leaves CMP high before the reset window, so the window ends with OVR. Every
       x8 row passes meanwhile, and the offset row takes only sigma.
     - high
     - Stage 2 is sized at the mirror's current density so its trip point tracks the auto-zero
       level, and column_x8 ends with one nominal-slope conversion through the logic at every
       corner and mismatch sample; it prints no figure if CMP is high when a window opens or
       OVR is set.
     - column_x8 rows reset_nominal, reset_nominal_mismatch, conv_nominal and conv_nominal_mismatch
