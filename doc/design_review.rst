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

Third review
------------

The sign-off run of the schematic column at every corner was read against the specification.
Each case was then simulated, and the fix is covered by the run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The noise bench swept from 100 Hz while the ramp's current was still 1/f there, so the
       CDS figure rested on an unchosen lower limit: 277 uV from 100 Hz, 306 uV from 1 Hz at
       ff_hot, against 300.
     - high
     - Temporal noise from two frames 10 s apart (EMVA 1288), weighted by
       2 sin^2(pi f T_frame), swept from 1 mHz; the ramp's 1/f share and the figure with 1/f
       taken down to 1 Hz are printed apart. The ramp mirror's branch has four times the gate
       area, and the IB_RAMP reference has a stated noise bound that the bench's mirror meets.
     - noise bench (cds_noise_uv, ramp_flicker_uv, cds_noise_1hz_uv) on the extracted comparator
   * - V2
     - The G2 auto-zero loop gain was 159 at ss_cold, 2.6 times the preamp's gain: stage 2 and
       the clamp's sense device drew a current that follows OUT1 through the preamp's header,
       closing a second loop through VDDV that was negative at tt and positive at ss_cold.
     - medium
     - Stage 2 and the clamp's sense device sit on their own header pair (VDDV2). The az_loop
       bench prints the inner loop's gain, has the column benches' 2 ohm supply, and runs over
       the mismatch samples.
     - az_loop rows az_inner_vddv, az_inner_vddv_mismatch and az_stability_mismatch
   * - V3
     - The auto-zero transmission gates were nfet_01v8_lvt and pfet_01v8_lvt, where the
       specification names regular-threshold devices.
     - medium
     - nfet_01v8 W 4 and pfet_01v8 W 8 at L 0.15, sized so that a 1.1 V pixel step during
       auto-zero settles within the window at ss_cold.
     - comparator_delay on the extracted comparator alone (signoff/comparator.toml); wakeup at
       ss_cold; G2 droop row g2_droop_nominal at every corner
   * - V4
     - No row judged a near-full-scale code at nominal slope, where droop on the held gates
       shows 64 times more than in x8 mode.
     - medium
     - column_x8's nominal conversion is a 0.75 V step, and the held G2's change between its two
       decisions is a row.
     - column_x8 rows conv_nominal, g2_droop_nominal and their mismatch rows
   * - V5
     - RAMP_RST held the ramp 8 counts before the reset ramp and 30 before the signal ramp
       (R4 left open), so the two ramps started from different source states.
     - low
     - The source is steered off through TX; a SIGRST phase closes the reset switch with the
       source on for exactly 8 counts before the signal window, as RAMPRST does before the reset
       window.
     - tb/column_logic_tb.sv hold checks; column_x8 code errors at every corner

Fourth review
-------------

The signed-off column (CI of 89c3014) was read against a clean-clone run, and short decks were
run after it. Each case below was checked against that run's files; the fix is covered by the run
in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - Nothing in column_counter or conv_ctrl stops the clock in sleep. Asleep with CLK at
       100 MHz their synthesised netlists draw 8.0 and 2.7 uW (tt), about 6 uA, while
       counter_leakage is taken with the clock tied low.
     - medium
     - A single column needs its clock stopped while it sleeps; the README and the datasheet say
       so with the figure measured with the clock running. The array stops its columns' clock
       with one clock gate, and its sleep figure counts that gate with the clock running.
     - logic_sleep bench, reported row logic_sleep_clocked (column); array_sleep (array)
   * - W2
     - column_power leaves out conv_ctrl, which column_logic holds in every column: 67.7 uW as
       the specification's row names it, 104.1 uW for the column as delivered.
     - low
     - Both figures are stated. In the array conv_ctrl is once per array and its 1/512 share
       counts.
     - power bench, reported row column_power_delivered; array_power
   * - W3
     - The wake-up bench started from .ic zeros. From the sleep state's operating point the
       tail bias NB comes up from its clamp in about 150 ns at ss_cold while VDDV is up in
       20 ns, so D1 and OUT1 overshoot towards VDDV and G1 and G2, tied to them, follow; they
       were still settling through the pre-ramp and moved RAMP through Cramp. At ss_cold the
       woken comparator was still high when its reset window opened, and at tt its reset
       decision came 2.9 counts before the awake column's.
     - high
     - The bench starts from the sleep state's operating point. The wake phase is now 32
       counts: 16 with the auto-zero switches open while the bias comes up, then 16 with them
       closed before the pre-ramp. A project row holds the reset decision of a column woken
       from the sleep state's operating point within 2 counts of the awake one at every corner.
       A column woken with G1 and G2 near VDDA (they float in sleep) decides its reset level
       several counts early and fails that row; the CDS code cancels the shift.
     - wakeup rows wakeup and wake_reset_lag
   * - W4
     - The note "N and P of equal W*L so their charge injection cancels" stood beside W 4 and
       W 8 devices, and the pfet is nearly off at the 0.78 V auto-zero level at ss_cold. G1
       fell 2.5 mV in the 20 ns between the G2 and G1 switch openings: with G2's switch open,
       OUT1 moved with that switch's charge and G1's loop, still closed, followed it. This was
       the static trip error of 2.4 to 2.8 mV.
     - medium
     - Both switches open on one clock edge (the trip error falls to 0.2 mV at slow_cold).
       Equal W*L was tried and made it worse (2.9 mV), because the pfet carries little charge at
       ss_cold. The notes beside the switches now say what the devices do.
     - comparator_decide trip error at the crossings; tb/column_logic_tb.sv switch timing
   * - W5
     - Cramp sat in the right MIM column and Cpix in the left, so a process gradient entered
       the code gain Cpix/Cramp, which no mismatch run sees; in the array that ratio is the
       whole column-to-column gain spread.
     - medium
     - Cpix and Cramp each take two opposite corners of the 2 x 4 unit array, crossed, so
       Cpix, Cramp and Cm share one centroid. The RAMP spine runs on past its tracks so that the
       wiring from PIX and from RAMP to G1 stays equal.
     - Comparator layout record (centroids, couplings); signoff/comparator.toml SIGNOFF PASS;
       column sign-off on the extracted comparator

Review of the array's plan
--------------------------

The plan for 512 columns on one shared ramp source and buffer was reviewed by reading before any
of it was built. The plan was changed as the fix column says; the runs in the last column are
signoff sim runs of signoff/array.toml at the corner named, on the first cut of the array
(schematic ramp source and buffer, extracted comparators).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - A reset level made in the ramp source (V_START at 100 ohm) could not return both ramps to
       one start: at x8 with 300 pF the two releases landed 15.8 mV apart, every code 2.5 LSB
       high, and a bright row's TX adds about 100 pC.
     - high
     - RAMP_INT resets to VSSA through a thick nfet switch of about 12 ohm and the buffer adds
       V_SHIFT (0.47 V at tt). A row holds the line at the opening of both windows within
       0.1 LSB, x1 and x8, dark and bright row.
     - array_x8 row array_start_levels and array_streak row array_start_levels_x1: open, the
       buffer returns the line's far end from the pre-ramp too slowly (2.3 LSB at x8, 1.4 LSB at
       nominal slope); codes still within 1 LSB (array_x8_tt)
   * - A2
     - At x8 the readout of 512 columns (5.12 us) outlasts a conversion (3.38 us), so the next
       DONE overwrote the latches while the token was near column 338.
     - high
     - The latches load only once the token has passed the last column, and START waits while
       they are full (BUSY).
     - array_logic_bench (row array_readout): 512 columns at x8 with START at every DONE, every
       column's code read back against the model
   * - A3
     - During auto-zero each column loads the line with nearly its whole 0.5 pF: about 263 pF,
       outside the buffer's stated 100 to 200 pF, and the x8 pre-ramp needs 164 uA.
     - medium
     - The buffer (class-AB output) is shown stable from 100 to 300 pF with the real G1
       networks of a bundle of 512 columns, switches closed and open.
     - buffer_loop rows buffer_margin and buffer_gain; the columns spread along the line in the
       bench is open (buffer_loop_spread)
   * - A4
     - A 25 uV row-noise budget broke the plan's own rule that a row pattern shows at a tenth of
       the random noise (157 uV at ff_hot).
     - high
     - Row noise at most 15 uV at ff_hot (ramp 11, buffer 10); C_int 776 pF with a degenerated
       source on VDDH.
     - row_noise (row row_noise): the ramp source meets its share, the buffer does not (open)
   * - A5
     - The 504 columns beyond the eight simulated ones were a controlled source repeating one
       G1: an ideal source standing in for the IP's analog blocks.
     - high
     - A bundle typed from the extracted comparator and the bench pixel with every kit device
       and MIM unit at m=504 (scripts/bundle_netlist.py), checked once at seven against seven
       simulated columns.
     - Array bundle record (kick on the line and supply current at rest, make bundle-check)
