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

From the whole sign-off run of commit 541afe8 (`signoff run signoff/column.toml` in CI, on a
clean clone). Every figure is from the schematic: no layout is drawn yet, so rows that the
specification states on the extracted comparator are judged on its schematic for now. Noise is an
estimate from .noise.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| conv_x8_tt: CDS code error, x8 ramp, five levels | 1 LSB | 0 LSB | tt | met |
| conv_x8: the same at every corner | 1 LSB | 0 LSB | tt, ss_cold, ff_hot | met |
| conv_x8_mismatch: the same, 8 mismatch samples | 1 LSB | 1 LSB | tt sample 6 | met |
| az_stability: auto-zero loop phase margin | at least 45 deg | 88.6 deg | ss_cold | met |
| noise_cds: noise of one CDS code, pixel-referred | 300 uV | 276.8 uV | ff_hot | met |
| noise_cds_stretch | 200 uV (stretch) | 276.8 uV | ff_hot | missed, stretch |
| delay_variation: comparator delay spread, nominal slope | 10 ns | 0.79 ns | ss_cold | met |
| inl: INL on the model | 1 LSB | - | - | open: no model yet |
| model_agreement | 1 LSB | - | - | open: no model yet |
| offset_sigma_stretch: residual offset, 20 samples | 1 mV (stretch) | 0.32 mV | tt | met, stretch |
| sleep_current: comparator and ramp source | 40 nA | 12.4 nA | ff_hot | met |
| counter_leakage: reported beside it, clock stopped | - | 11.1 nA | ff_hot | reported |
| wakeup: to the first valid decision | 1000 ns | 792 ns | ss_cold | met |
| column_power: comparator, ramp source and counter | 90 uW | 67.9 uW | tt | met |
| logic_bench, logic_reset, flow rows | - | - | - | open: not built yet |
| reset_nominal (project row): reset decision at nominal slope | 8 to 56 counts | 25 counts | ff_hot | met |
| reset_nominal_mismatch (project row) | 8 to 56 counts | 26 counts | tt sample 1 | met |
| conv_nominal (project row): nominal-slope CDS code error | 1 LSB | 0 LSB | tt, ss_cold, ff_hot | met |
| conv_nominal_mismatch (project row) | 1 LSB | 1 LSB | tt sample 4 | met |

The planted fault (tests/faults/cramp_unit_on_pix.patch) is caught by conv_x8_tt. The
verdict of that run is SIGNOFF OPEN: everything that fails is on signoff/pending.

## Running it

The project needs the sign-off tool `signoff` on the PATH (with ngspice, xschem, Icarus Verilog,
Yosys, Magic and KLayout's Python module under `$PYTHON_EXE`, and the SKY130 kit under
`$PDK_ROOT`). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed is on the list of
open items, signoff/pending.

Set up and run the column at the typical corner, printing its CDS codes (eightfold ramp, five
conversions and one at nominal slope):

    make sim

Set up and pass the tests (the measurement scripts' tests and the logic's synthesis script):

    make test

`make signoff` runs the whole sign-off of signoff/column.toml and signoff/comparator.toml at every
corner and mismatch sample; `make layout` draws the comparator into build/gds/ with Magic;
`make logic-test` runs the logic's own Icarus benches. `make crossings` runs each block's shortest
bench at the crossings of the specification's ranges (outside CI, recorded in doc/crossings.md).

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
| xschem/ | one schematic and symbol for each analog block, and the comparator and column levels |
| layout/ | the comparator drawn in Magic Tcl with the kit's device generators |
| crossings/ | the crossings configuration, run by `make crossings` outside CI |
| rtl/ | conversion control, counter, clock gate and the d_cosim top |
| benches/ | one ngspice deck for each bench of the sign-off, and block benches in benches/blocks/ |
| scripts/ | measurement in Python (numpy, scipy), tested under tests/ |
| flow/ | Yosys synthesis of the logic onto sky130_fd_sc_hd |
| signoff/ | the locked limits, the configuration and the open items |
| tests/ | pytest tests; faults/ for planted faults (circuit and layout patches) |
| doc/ | design review, review status, design notes, datasheet and plots |
