# astrocolumn

One column of a low-noise CMOS image sensor readout in SKY130: a 10-bit single-slope ADC with
digital correlated double sampling. The comparator is auto-zeroed and capacitively coupled, each
column has its own ramp source, and a 12-bit up/down counter in SystemVerilog counts down through
the reset level and up through the signal level at 100 MHz, so its final count is the CDS code.
Idle columns sleep through row blanking: the signal path is nfet_01v8_lvt, and stacked
regular-threshold sleep devices cut every leakage path (dual-threshold transistor stacking, DTTS).

```
 bench pixel (source follower on vdd_pix)                 comparator
   PIX ---------------------------------+      +-------------------------------------------------+
                                        +-Cpix-+ G1  nfet_01v8_lvt pair   pfet CS     inverters  |
 ramp_gen                                      |     pfet mirror load  -> + nfet  ->  ---------- |--> CMP
   IB_RAMP -> pfet cascode mirror, x1 / x8 -+-Cramp  tail on NB    OUT1    load               |   |
   steered to RAMP or a dump node,   RAMP --+      | G2 -- Cm      auto-zero switches G1-D1, G2-OUT1 |   |
   C_int about 6 pF, reset switch                  | sleep_net: stacked headers and footers,      |   |
                                                   |   bias-pin cut, NB clamp, CMP hold          |   |
                                                   +-------------------------------------------------+   |
 column logic (SystemVerilog, sky130_fd_sc_hd)                                                          |
   conv_ctrl: WAKE+AZ, PRE-RAMP, HOLD, RESET-RAMP, RESET window, TX, SIGNAL window, DONE                |
   column_counter: two-flop synchroniser on CMP, 12-bit up/down counter, gated upper groups  <----------+
   DOUT[11:0] = signal count - reset count
```

## Results

From CI of commit d38a8b9 on a clean clone (`bash .ci/run`, 25.0 minutes): `signoff run
signoff/column.toml` ends SIGNOFF PASS, `signoff run signoff/comparator.toml` ends SIGNOFF PASS,
and `signoff run signoff/array.toml` ends SIGNOFF OPEN, every row it misses being on the list of
open items (signoff/pending), which holds the array's alone. The comparator is drawn
(layout/comparator.tcl) and every column bench simulates its extracted netlist, capacitance only;
the ramp source is its schematic and the counter and control are synthesised onto the kit's
cells, so signoff reports these rows "on the schematic". The auto-zero loop rows come from
az_loop, which builds the comparator from its four schematic blocks so that each loop can be
opened between them. inl and model_agreement come from the real-number model, fitted at each
corner to block simulations that the model bench makes. Noise is an estimate from .noise.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| conv_x8_tt: CDS code error, x8 ramp, five levels | 1 LSB | 0 LSB | tt | met |
| conv_x8: the same at every corner | 1 LSB | 0 LSB | every corner | met |
| conv_x8_mismatch: the same, 8 mismatch samples | 1 LSB | 0 LSB | every sample | met |
| az_stability: auto-zero loop phase margin (schematic blocks) | at least 45 deg | 88.8 deg | ff_hot | met |
| noise_cds: noise of one CDS code, pixel-referred, extracted comparator | 300 uV | 214.0 uV | ff_hot | met |
| noise_cds_stretch | 200 uV (stretch) | 214.0 uV | ff_hot | missed, stretch |
| delay_variation: comparator delay spread, nominal slope, extracted | 10 ns | 6.96 ns | ss_cold | met |
| inl: endpoint INL of a 1024-code nominal-slope sweep, on the model, noise off | 1 LSB | 0.062 LSB | ff_hot | met |
| model_agreement: model against transistors, five x8 codes | 1 LSB | 0 LSB | every corner | met |
| offset_sigma_stretch: residual offset, 20 samples | 1 mV (stretch) | 0.61 mV | tt | met, stretch |
| sleep_current: comparator (extracted) and ramp source | 40 nA | 13.8 nA | ff_hot | met |
| counter_leakage: reported beside it, clock stopped | - | 11.1 nA | ff_hot | reported |
| wakeup: to the first valid decision, from the sleep state | 1000 ns | 951 ns | ss_cold | met |
| column_power: comparator, ramp source and counter | 90 uW | 67.7 uW | tt | met |
| logic_bench, logic_reset: failed checks, unknown outputs after reset | 0 | 0 | - | met |
| flow_setup_slack, flow_hold_slack: routed logic, slow and fast corners, 5% derate | at least 0 ns | 1.272 ns, 0.148 ns | - | met |
| flow_violations: routing and antenna violations | 0 | 0 | - | met |
| wake_reset_lag: reset decision of a column woken from the sleep state's operating point against an always-awake column's | within 2 counts | 1.79 counts | ff_hot | met |
| logic_sleep_clocked: counter and control asleep, CLK running at 100 MHz | - | 10.75 uW | tt | reported |
| column_power_delivered: the column with its own conversion control | - | 104.4 uW | tt | reported |
| other project rows of signoff/column.toml (reset decision, nominal-slope code, held G2 droop, inner auto-zero loop, margin over samples) | - | - | every corner and sample | met |
| comparator: delay_variation on the comparator alone (signoff/comparator.toml) | 10 ns | 2.42 ns | ss_cold | met |

Two figures need a word. The specification's column power names the comparator, ramp source and
counter, and is met as written (67.7 uW); column_logic, as delivered, also holds its own
conversion control, which brings the column to 104.4 uW. In the array the control is once per
array. And nothing in the column's logic stops its clock in sleep: a single column must have its
clock stopped while it sleeps, since with CLK running its counter and control draw 10.75 uW
(about 6 uA), against the counter's 11.1 nA of leakage with the clock stopped. The array stops
its columns' clock with one clock gate.

G1 and G2 float while a column sleeps, so where they stand at wake-up depends on its history: a
column woken with its preamp gates near VDDA decides its reset level several counts early and
fails row wake_reset_lag, and the CDS code cancels the shift.

The model's codes meet the transistors' at every corner (model bench). The model records (`make
model-records`, doc/model-records.md: model, parameters fitted at tt, commit 1e554c8) give no
missing code over 0 to 1023, a worst DNL of 0.05 LSB at the method's 1/16 LSB resolution, and a
code noise of 119 to 127 uV against the comparator's share of 121 uV; they were made before the
wake-up and auto-zero timing of this release and were not made again.

All four planted faults are caught: tests/faults/cramp_unit_on_pix.patch (a ramp coupling unit
wired to PIX in layout and schematic alike) by conv_x8_tt; tests/faults/ramp_cascode_gate_on_ramp.patch
(the nominal-slope branch's cascode gate on RAMP) by inl; tests/faults/stop_one_low_read.patch (the
counter's stop rule armed by one low read) by logic_bench; and
tests/faults/comparator_cross_wire.patch (one unit of the input pair with its drain on OUT1) by the
comparator's LVS. The crossings of the specification's ranges are recorded in the Crossings run
document, section Results (commit 2c91786); they were made before the auto-zero switches opened
together, the coupling capacitors moved onto one centroid and the wake-up grew to 32 counts, and
were not run again for this release.

## The array

The array is the column's next form: 512 columns on one shared ramp source and one ramp line
buffer, so the per-column 6 pF ramp source and its share of the noise and of the column-to-column
gain spread leave the column. Each column keeps its drawn comparator and its counter; its Cramp
hangs on the shared line RAMP_L. A sensor 1024 columns wide places one array above and one below
the pixels.

```
 VDDH (pixel supply)                                            ramp line RAMP_L, 21.6 mm, 300 ohm
 ramp_gen_array                      ramp_buffer                   line0 --+-------+--- ... ---+ line8
   IB_RAMP -> degenerated thick-oxide  RAMP_L = RAMP_INT + V_SHIFT         |       |           |
   pfet mirror, x1/x8 branches,  ----> (0.47 V), folded cascode,         Cramp   Cramp       Cramp
   C_int 776 pF, reset to VSSA         class-AB output, sleeps           col 0   col 1  ..  col 511
                                                                          comparator (drawn) -> CMP
 array_logic (SystemVerilog): conv_ctrl once; a column_counter, a 13-bit latch (code and OVR) and a
   token stage a column; the token puts one column a clock on BUS[11:0]; the latches load once the
   token has passed the last column and START waits while they are full (BUSY); one clock gate
   stops the columns' clock in sleep
```

| block | file | what it is |
|---|---|---|
| ramp_gen_array | xschem/ramp_gen_array.sch (typed by xschem/ramp_gen_array_sch.py) | ramp source on VDDH: ten 12.6 kohm-degenerated thick pfets (two the diode, eight branches that always run, seven of them steered to RAMP_INT only with X8), C_int of 522 MIM units (776 pF), 200 um reset switch to VSSA, level shifters from the 1.8 V logic |
| ramp_buffer | xschem/ramp_buffer.sch | line buffer on VDDH: thick pfet input pair whose tail feeds between two resistors so the loop holds RAMP_L at RAMP_INT plus V_SHIFT, folded cascode, class-AB output |
| array_logic | rtl/array_logic.sv, rtl/array_column.sv | the logic of N columns (512 in the product, 8 in the transistor benches) |

The array benches simulate eight columns on transistors at both ends and along the line (the line
as an RC ladder of eight sections), and stand in for the other 504 with one bundle typed from the
extracted comparator with every kit device at m=504 (scripts/bundle_netlist.py; its check at
seven against seven simulated columns is the Array bundle record in doc/). signoff/array.toml
holds the array's own rows, with the budgets of the array's plan.

Results of the array's first cut, from the same CI run (signoff/array.toml, the project's own rows
with the budgets of the array's plan, schematic ramp source and buffer, extracted comparators):

| row | budget | value | where | status |
|---|---|---|---|---|
| array_x8_tt: CDS code error of every simulated column, two rows (bright and dark), x8, codes read from the bus | 1 LSB | 1 LSB | tt | met |
| array_start_levels: line at the signal window's opening against the reset window's, x8 | 0.1 LSB | -2.28 LSB | tt | open |
| array_start_levels_x1: the same at nominal slope | 0.1 LSB | 1.40 LSB | tt | open |
| array_streak: victim's code with six aggressors and the bundle deciding 1 to 8 counts before it | 0.25 LSB | 0.78 LSB | tt | open |
| array_position: far end against the buffer end, same pixel levels, nominal slope | 0.25 LSB | 0.17 LSB | tt | met |
| row_noise: shared ramp source and buffer on one CDS code, pixel-referred, estimate from .noise | 15 uV | 347 uV | ff_hot | open |
| buffer_margin: buffer phase margin, 100 to 300 pF with the columns' G1 networks lumped at the line's middle | at least 45 deg | 57.1 deg | ss_cold | met |
| buffer_gain: buffer DC loop gain | at least 70 dB | 57.6 dB | ss_cold | open |
| array_power: a column with its 1/512 share, counting, the larger of x1 and x8 | 90 uW | 58.3 uW | tt | met |
| array_sleep: a column with its share, CLK running into the array's clock gate | 40 nA | 19.8 nA | ff_hot | met |
| array_slice_leakage: counter, flag, latch and token stage, clock stopped | - | 16.1 nA | ff_hot | reported |
| array_wakeup: far column's first valid decision after sleep | 1000 ns | 854 ns | ss_cold | met |
| array_wake_reset_lag: its woken reset decision against its awake one | within 2 counts | -3.99 counts | ss_cold | open |
| array_readout: failed checks of the array logic's bench (512 columns, x8, START at every DONE) | 0 | 0 | - | met |

The open rows stand in signoff/pending with their causes. The buffer's noise comes from the way
its first cut makes V_SHIFT (two source resistors in the input pair); the start levels, the
streak and the wake lag come from how slowly its output settles on the line; the ramp source
alone meets its share of the row noise (10.0 uV at ff_hot, row_noise's ramp_uv). The rows at the
other corners, under mismatch, the gain spread and the drawn shared blocks come next.

## Running it

The project needs the sign-off tool `signoff` on the PATH (with ngspice, xschem, Icarus Verilog,
Yosys, Magic, OpenROAD and KLayout's Python module under `$PYTHON_EXE`, the SKY130 kit under
`$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed is on the list of
open items, signoff/pending.

Set up and run the column at the typical corner, printing its CDS codes (eightfold ramp, five
conversions and one at nominal slope):

    make sim

Set up and pass the tests (the measurement scripts' tests and the logic's Icarus benches):

    make test

Run the array's first cut at the typical corner, printing the codes of two rows read from its
bus (eight simulated columns, the bundle of 504 and the shared ramp source and buffer):

    make array-sim

`make signoff` runs the whole sign-off of signoff/column.toml at every corner and mismatch sample
(`signoff run signoff/array.toml` and `signoff run signoff/comparator.toml` do the same for the
array and the drawn comparator); `make bundle-check` checks the array's bundle of columns once
against seven simulated columns (the Array bundle record in doc/); `make layout` draws the comparator into build/gds/ with Magic;
`make logic-test` runs the logic's Icarus benches (the directed ones, the self-checking bench
around the model and the reset test); `make flow` takes the logic through the kit's OpenROAD flow
to a routed layout and prints its slack and violations (the Flow record in doc/). `make crossings`
runs each block's shortest bench at the crossings of the specification's ranges, and
`make model-records` the model's full-range linearity and noise histograms; both are outside CI
and recorded in doc/.

## Bias references

The column takes its two bias currents from the array. IB_CMP is 1 uA into the comparator's
bias diode. IB_RAMP is 8 uA out of the ramp source's diode bank, which divides it by sixteen, so
its noise reaches the ramp directly: the IB_RAMP reference must have a current noise density of
at most 80 pA/rtHz at 1 Hz and 3 pA/rtHz at 10 kHz. A reference at that bound adds at most 96 uV
rms to a CDS code at ff_hot. The benches' own reference, a 4:1 nfet mirror with a W 64, L 16
output, gives 61 to 67 pA/rtHz at 1 Hz and 2.5 to 2.7 pA/rtHz at 10 kHz and adds 73 uV (noise
bench, schematic, ff_hot).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol for each analog block, the comparator and column levels, and the array's ramp source and buffer |
| layout/ | the comparator drawn in Magic Tcl with the kit's device generators |
| crossings/ | the crossings configuration, run by `make crossings` outside CI |
| rtl/ | conversion control, counter, clock gate and column_logic, the logic's top; array_logic and its column slice |
| model/ | the real-number SystemVerilog model of the ramp source, comparator and pixel around the RTL, and its run bench |
| benches/ | one ngspice deck for each bench of the sign-off, the model's block decks in benches/model/, block benches in benches/blocks/, and the logic's d_cosim wrappers |
| tb/ | the logic's Icarus benches: directed benches, the self-checking bench around the model, the reset test |
| scripts/ | measurement, the model bench and report reading in Python (numpy, scipy), tested under tests/ |
| flow/ | Yosys synthesis of the logic onto sky130_fd_sc_hd, and the kit's OpenROAD flow (config, SDC, one script) |
| signoff/ | the locked limits, the configurations of the column, the comparator and the array, and the open items |
| checks/ | the bundle check's configuration, run by `make bundle-check` outside CI |
| tests/ | pytest tests; cases/ for their inputs, faults/ for planted faults (circuit, layout and logic patches) |
| doc/ | datasheet, design review, review status, design notes, flow record, crossings, plots |
