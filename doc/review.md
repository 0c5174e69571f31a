# Review status

The status of each finding of the design review (Design review, all its tables), with the test
or run that shows it. Figures of R1 to V5 come from CI of commit a194719 on a clean clone, where
every column bench simulates the extracted comparator with the schematic ramp source, unless a
line says otherwise; figures of W1 to A5 come from CI of commit d38a8b9 on a clean clone.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | logic power | power bench: p_column_uw 67.7 uW at tt with the synthesised counter on the kit's cell transistors (limit 90); the conversion control, printed apart, draws 35.5 uW | closed |
| R2 | windows too short | column_x8 at ss_cold and ff_hot: no window ended with OVR, and the nominal conversion decided 27 counts into its reset window at ss_cold; the wakeup bench's near-full-scale code at ss_cold (1083 of 1248 counts); window counts checked by tb/column_logic_tb.sv | closed |
| R3 | stale comparator output at window start | tb/column_logic_tb.sv cases with CMP high and with one count of chatter at the window's start; column_x8 reset counts (20 to 27) | closed |
| R4 | ramp source restart kick | the source is steered, never stopped, and runs into the closed reset switch for exactly 8 counts before each window (V5); the x8 and nominal code errors are 0 LSB at every corner | closed |
| R5 | ramp noise floor | noise bench, ramp share printed apart: 124 uV at tt and 145 uV at ff_hot (71 uV of it 1/f), so the CDS code is 173 and 214 uV against 300 | closed |
| R6 | x8 mode headroom | ramp_gen block bench: x8 swing 1.22 V at ss_cold (a separate run); column_x8 met at ss_cold | closed |
| R7 | noise budgeted at 27 C only | noise bench at every corner: 173, 146 and 214 uV at tt, ss_cold and ff_hot, ff_hot the worst | closed |
| R8 | quantisation in the code prediction | tests/test_cds_codes.py: a perfect column scores 0 on the clock grid; errors of either sign and order, a doubled slope and a wrong sign are caught | closed |
| R9 | clock gating starves the control and synchroniser | control, timer and synchroniser on the free clock; tb/column_logic_tb.sv first conversion after reset and reset in mid-conversion; the window timer restarts from zero on START whatever the reset timing; row logic_reset: no output of the logic unknown after reset, before or after the first clock, on the RTL or on the synthesised gates (0 unknown outputs, CI of commit 7a811b8); row logic_bench: reset in the reset and signal windows and after an overflow, around the real-number model, 0 failures of 5571 checks | closed |
| R10 | bias current bypasses the sleep cut | sleep bench with the bench mirrors on: 13.8 nA in all at ff_hot (limit 40), with the bias pins cut | closed |
| S1 | wake-up check blind to an unsettled slope | wakeup bench: the first conversion after sleep, at nominal slope with a 0.75 V step, gives 1078 in both the woken and the always-awake column at ss_cold, and only then is t_wake_ns (947 ns) printed | closed |
| S2 | nominal-slope reset margin unchecked | rows reset_nominal and reset_nominal_mismatch (31 to 37 counts into the window at every corner and sample) and conv_nominal (0 LSB at every corner, at most 1 LSB over the samples) | closed |
| V1 | noise has no chosen lower frequency | noise bench: temporal noise from two frames 10 s apart, swept from 1 mHz; 214 uV at ff_hot on the extracted comparator, the ramp's 1/f share 71 uV and the figure with 1/f down to 1 Hz 211 uV, printed apart | closed |
| V2 | G2 auto-zero loop gain 159 at ss_cold | az_loop with the 2 ohm supply: G2 loop gain 44 to 62 at the three corners, inner loop through VDDV -0.010 to 0.014 (rows az_inner_vddv, and -0.111 to 0.045 over 8 samples in az_inner_vddv_mismatch); phase margin at least 88.8 deg at every corner and sample | closed |
| V3 | auto-zero switches not regular-threshold | nfet_01v8 W 4 and pfet_01v8 W 8; signoff/comparator.toml delay spread 3.69 ns at ss_cold on the extracted comparator alone (a 1.1 V pixel step during auto-zero included); wakeup at ss_cold 947 ns with equal codes; held G2 moves 0.035 mV at most between the decisions of the 0.75 V nominal conversion (ff_hot) | closed |
| V4 | no near-full-scale code at nominal slope | column_x8's nominal conversion is a 0.75 V step: code error 0 LSB at every corner, at most 1 LSB over 8 samples; G2 droop row met (0.026 to 0.036 mV) | closed |
| V5 | unequal ramp reset holds | tb/column_logic_tb.sv checks that RAMP_EN rises 8 counts before each window with RAMP_RST high; the switch itself still closes 30 counts before the signal window, because with 8 the comparator did not recover after a full-overdrive decision at ss_cold (comp_delay at ss_cold, a signoff sim run of the tree just before commit 1fe991e) | closed |
| W1 | sleep with the clock running | logic_sleep bench: counter and control asleep with CLK at 100 MHz draw 10.75 uW at tt (reported row logic_sleep_clocked); README and datasheet state that a single column needs its clock stopped in sleep; array_logic stops the columns' clock with one gate, and array_sleep counts that gate and conv_ctrl with CLK running: 19.8 nA a column at ff_hot (limit 40) | closed |
| W2 | column power without the sequencer | power bench: 67.7 uW as the specification's row names it, 104.4 uW with the column's own conv_ctrl (reported row column_power_delivered); array_power counts conv_ctrl's 1/512 share: 58.5 uW a column at tt | closed |
| W3 | wake-up from a state that sleep never leaves | wakeup starts from the sleep state's operating point; the wake is 16 counts with the switches open and 16 closed; rows wakeup 951 ns at ss_cold and wake_reset_lag -0.37 to 1.79 counts over the three corners, for a column woken from the sleep state's operating point; a column woken with its preamp gates near VDDA decides its reset level several counts early and fails that row, and the CDS code cancels the shift | closed |
| W4 | auto-zero switch notes untrue, trip error untraced | traced to the 20 ns between the two switch openings (Design notes, Auto-zero and wake-up); both open on one edge: comparator_decide trip error 0.21 mV at slow_cold (2.5 mV before); notes beside the switches rewritten | closed |
| W5 | Cpix and Cramp on separate centroids | one centroid for Cpix, Cramp and Cm (Comparator layout, Coupling capacitors, with the centroids read from the GDS); PIX and RAMP couplings to G1 23.70 and 23.65 fF; signoff/comparator.toml SIGNOFF PASS, delay spread 2.42 ns on the comparator alone | closed |
| A1 | both ramps from one start | RAMP_INT resets to VSSA and the buffer adds V_SHIFT; codes within 1 LSB at x8 (array_x8_tt met); the start levels differ by 2.3 LSB at x8 and 1.4 LSB at nominal slope (rows array_start_levels and array_start_levels_x1) | open |
| A2 | readout outlasts a conversion at x8 | array_logic_bench (row array_readout): 512 columns at x8 with START at every DONE, every column's code read back, sleep, wake and reset during a readout: 0 failures | closed |
| A3 | line load up to 263 pF during auto-zero | buffer_loop with 512 columns' G1 networks, switches closed and open, 100 to 300 pF: phase margin at least 57.1 deg at every corner (row buffer_margin) with the columns lumped at the line's middle, a bench with them spread along the line still open (buffer_loop_spread); its loop gain is 57.6 dB at ss_cold against 70 (row buffer_gain) | open |
| A4 | row-noise budget | row_noise: 347 uV at ff_hot against 15, the ramp source 10.0 uV of it; the buffer's shift resistors make the rest | open |
| A5 | 504 columns as a controlled source | bundle typed from the extracted comparator (scripts/bundle_netlist.py); checked at seven against seven simulated columns: kick on the line 0.99995 of theirs, supply current at rest 1.0000 (Array bundle record) | closed |
