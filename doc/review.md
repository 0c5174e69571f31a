# Review status

The status of each finding of the design review (doc/design_review.rst), with the test or run
that shows it. Figures come from the schematic (no layout is drawn yet), from the whole sign-off
run named in the README's results table unless a line says otherwise.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | logic power | power bench: p_column_uw 67.9 uW at tt with the synthesised counter on the kit's cell transistors (limit 90); the conversion control, printed apart, draws 35.5 uW | closed |
| R2 | windows too short | column_x8 at ss_cold and ff_hot: no window ended with OVR, and the nominal conversion decided 27 counts into its reset window at ss_cold; the wakeup bench's near-full-scale code at ss_cold (1083 of 1248 counts); window counts checked by tb/column_logic_tb.sv | closed |
| R3 | stale comparator output at window start | tb/column_logic_tb.sv cases with CMP high and with one count of chatter at the window's start; column_x8 reset counts (20 to 27) | closed |
| R4 | ramp source restart kick | the source is steered, never stopped; in a column_x8 run at ff_hot in x8 mode (before the mirror divided its reference) both ramps started from 1.18 mV with slopes within 0.5%, measured from its table; the x8 code error is 0 at every corner. RAMP_RST is still held 8 counts before the reset ramp and 30 before the signal ramp | open: the hold counts differ |
| R5 | ramp noise floor | noise bench, ramp share printed apart: 204 uV at tt and 226 uV at ff_hot with the sixteen-to-one mirror, so the CDS code is 238 and 277 uV against 300 | closed |
| R6 | x8 mode headroom | ramp_gen block bench: x8 swing 1.22 V at ss_cold (a separate run); column_x8 met at ss_cold | closed |
| R7 | noise budgeted at 27 C only | noise bench at every corner: 238, 207 and 277 uV at tt, ss_cold and ff_hot, ff_hot the worst | closed |
| R8 | quantisation in the code prediction | tests/test_cds_codes.py: a perfect column scores 0 on the clock grid; errors of either sign and order, a doubled slope and a wrong sign are caught | closed |
| R9 | clock gating starves the control and synchroniser | control, timer and synchroniser on the free clock; tb/column_logic_tb.sv first conversion after reset and reset in mid-conversion; the window timer now restarts from zero on START whatever the reset timing | closed for the logic benches; the reset test that fails on any unknown output is not built |
| R10 | bias current bypasses the sleep cut | sleep bench with the bench mirrors on: 0.015 nA into IB_CMP, 0.010 nA out of IB_RAMP, 12.4 nA in all at ff_hot (limit 40) | closed |
| S1 | wake-up check blind to an unsettled slope | wakeup bench: the first conversion after sleep, at nominal slope with a 0.75 V step, gives 1083 in both the woken and the always-awake column at ss_cold, and only then is t_wake_ns (792 ns) printed | closed |
| S2 | nominal-slope reset margin unchecked | rows reset_nominal and reset_nominal_mismatch (25 to 27 counts into the window at every corner and sample) and conv_nominal (at most 1 LSB) | closed |
