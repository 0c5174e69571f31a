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

RESULTS_TABLE

## Running it

The project needs the sign-off tool `signoff` on the PATH (with ngspice, xschem, Icarus Verilog
and Yosys, and the SKY130 kit under `$PDK_ROOT`). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed is on the list of
open items, signoff/pending.

Set up and run the column at the typical corner, printing its CDS codes (eightfold ramp, five
conversions and one at nominal slope):

    make sim

Set up and pass the tests (the measurement scripts' tests and the logic's synthesis script):

    make test

`make signoff` runs the whole sign-off of signoff/column.toml at every corner and mismatch
sample; `make logic-test` runs the logic's own Icarus benches.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol for each analog block, and the comparator and column levels |
| rtl/ | conversion control, counter, clock gate and the d_cosim top |
| benches/ | one ngspice deck for each bench of the sign-off, and block benches in benches/blocks/ |
| scripts/ | measurement in Python (numpy, scipy), tested under tests/ |
| flow/ | Yosys synthesis of the logic onto sky130_fd_sc_hd |
| signoff/ | the locked limits, the configuration and the open items |
| tests/ | pytest tests; cases/ for inputs written here, faults/ for planted faults |
| doc/, docs/ | design review, review status, design notes, datasheet and plots |
