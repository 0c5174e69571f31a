# astrocolumn datasheet

astrocolumn is one column of a CMOS image sensor readout in SKY130: a 10-bit single-slope ADC with
digital correlated double sampling (CDS). The pixel and the column's own ramp couple through equal
MIM capacitors onto one gate of an auto-zeroed preamp, so every decision falls at the auto-zero
level and the pixel's DC level never reaches the comparator. A 12-bit up/down counter counts down
through the reset level and up through the signal level at 100 MHz, and DOUT is the difference.
Idle columns sleep: the signal path is nfet_01v8_lvt, and stacked regular-threshold sleep devices
cut every leakage path (dual-threshold transistor stacking).

The figures in the tables and plots come from the sign-off run named in each caption, {{run}},
and from the model records named in their own section. The prose gives the design's counts,
levels and currents; the few measured figures in it name their source.

## Block diagram

```
 pixel (source follower on vdd_pix)                     comparator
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

## Pins

| pin | direction | level | function and timing |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog supply |
| VDDD, VSSD | supply | 1.62 to 1.98 V | logic supply (sky130_fd_sc_hd cells) |
| IB_CMP | bias in | 1 uA | pushed into the comparator's bias diode; the pin sits near the bias node NB |
| IB_RAMP | bias in | 8 uA | pulled out of the ramp source's diode bank, which divides it by sixteen; the pin sits a diode's Vsg and a level shift below VDDA, 0.22 V at ss_cold in the ramp source's block bench (Design notes, section Ramp source noise) |
| PIX | analog in | reset level 1.2 to 1.8 V | column line from the pixel's source follower; signal up to 0.8 V below the reset level |
| RAMP | analog out | - | the column's ramp, for test |
| CLK | in | logic | 100 MHz, free-running; every register of the logic is on its rising edge or a gated copy |
| RST_N | in | logic | reset, active low: asserted at any time, released on a clock edge (recovery and removal are timed) |
| START | in | logic | high for one clock starts a conversion; from the array's sequencer on CLK, 0.3 to 4.0 ns after its edge |
| SLEEP_EN | in | logic | high: the column sleeps from the end of a conversion to the next START; same timing as START |
| X8 | in | logic | eightfold ramp (full scale in 128 counts), taken with START; same timing as START |
| TX | out | logic | transfer pulse to the pixel, 10 counts long, 128 counts after the clock edge that takes START |
| DOUT[11:0] | out | logic | CDS code, two's complement, valid from DONE to the next START; saturates at -2048 and 2047 |
| DONE | out | logic | rises at the end of the signal window, held to the next START |
| OVR | out | logic | a window ended with no decision: DOUT is no CDS code; held with DONE |

Outputs are launched from CLK and leave 3.0 ns of the 10 ns period to the switch drivers and the
readout; the logic is timed with 20 fF on every output. CMP, the comparator's output, is
asynchronous to CLK and reaches only the counter's two-flop synchroniser (timing of the routed
logic: Column logic through the kit's flow, section Settings and why).

## Conversion

The sequence in clock counts from the clock edge that takes START (conv_ctrl):

| phase | counts | what happens |
|---|---|---|
| WAKE | 16 | sleep devices on, auto-zero switches still open while the tail bias comes up; the ramp source runs into the closed reset switch |
| AUTO-ZERO | 16 | both auto-zero switches closed; G1 and G2 settle from their sleep levels to the auto-zero level |
| PRE-RAMP | 16 | the reset switch opens and the ramp rises with the auto-zero switches still closed |
| HOLD | 6 + 2 | the ramp current goes to the dump node and the ramp holds; both auto-zero switches open together 6 counts into it, once a shared ramp line has stopped moving |
| RESET RAMP | 8 | the counter is cleared; the source runs into the closed reset switch, so the ramp returns to its reset level near VSSA and G1 stands below its auto-zero level |
| RESET window | 64 | counting down until the first rising CMP after two low reads |
| TX | 10 | transfer pulse; the ramp is held in reset with the source steered off |
| SETTLE | 12 | the pixel settles to its signal level |
| SIGNAL RESET | 8 | the source runs into the closed reset switch for 8 counts, as before the reset window |
| SIGNAL window | 1248 (x8: 200) | counting up, the same stop rule |
| DONE | - | DOUT valid; the column sleeps if SLEEP_EN is high, else it idles with both auto-zero switches closed |

A conversion takes 1406 counts (14.06 us) at nominal slope and 358 counts (3.58 us) in x8 mode. The
reset window opens 64 counts after START, and the first decision falls there plus the reset
decision's count into its window (row reset_nominal at nominal slope). In each window the counter
skips the first two reads of CMP, which carry CMP from before the window, arms on two low reads
and stops on the next high read. At nominal slope one count is about 0.78 mV at the pixel (0.8 V
for 1024 codes; the model records give the code width that the fitted ramp makes), and the signal
window holds full scale with the ramp up to 15% slow.

## What the IP needs

**Bias currents.** IB_CMP is 1 uA into the comparator's bias diode. IB_RAMP is 8 uA out of the ramp
source's diode bank, divided by sixteen, so its noise reaches the ramp directly: the IB_RAMP
reference must have a current noise density of at most 80 pA/rtHz at 1 Hz and 3 pA/rtHz at 10 kHz
(astrocolumn README, section Bias references, which gives what a reference at that bound and the
benches' own 4:1 nfet mirror add to a CDS code). Both currents must stay on while the column
sleeps; the current into each bias pin then falls to picoamps, because each pin passes a stacked
cut.

**Clock.** 100 MHz, free-running. The counter's synchroniser, its bit 0 and two clock gates see
every clock; the upper counter groups fire only on carry or borrow, the sequencer's outputs only
when its phase moves, and its window timer's low nibble on every clock of a conversion.
Nothing in the column's logic stops its clock in sleep: with CLK running, a sleeping column's
counter and conversion control draw the power of row logic_sleep_clocked (about 10.8 uW at tt,
some 6 uA), against the counter's leakage of a few nanoamps with the clock stopped (row
counter_leakage). A single column must therefore have its clock stopped while it sleeps; the
array stops its columns' clock with one clock gate. Row column_power counts the comparator,
ramp source and counter, as the specification names them; row column_power_delivered adds the
column's own conversion control, which column_logic instantiates in every column (in the array
it is once per array).

## Using the IP

1. Hold RST_N low and release it on a clock edge. The column comes out of reset asleep; with
   SLEEP_EN low it wakes on the next clock and idles awake, with SLEEP_EN high it wakes at START
   and sleeps again after DONE.
2. Put the pixel's reset level on PIX before START: the auto-zero holds PIX when both switches
   open, 54 counts after START (the column benches reset the pixel 300 ns ahead of START).
3. Raise START for one clock, with X8 set for an eightfold conversion (full scale in 128 counts).
4. Drive the pixel's transfer from TX; PIX must settle to its signal level within the 30 counts
   from TX's rise to the signal window.
5. At DONE read DOUT, and OVR: with OVR set, a window had no decision and DOUT is not a CDS code.

An awake idle column keeps both auto-zero switches closed, so the auto-zero follows the pixel
between conversions; a sleeping column has the 32 counts of AUTO-ZERO and PRE-RAMP to auto-zero
(row wakeup gives the time from wake-up to the first valid decision, and row wake_reset_lag holds
the reset decision of a column woken from the sleep state's operating point within 2 counts of an
awake column's). G1 and G2 float while the column sleeps, so where they stand at wake-up depends
on the column's history: a column woken with its preamp gates near VDDA decides its reset level
several counts early and fails that row, and the CDS code cancels the shift. The first eightfold
conversion after a change of X8 decides earlier in its reset window, since the ramp source's
eightfold branches take about 0.4 us to wake; both windows still see the same slope within 1%
(Design notes, section Benches).

## Specification

From {{run}}: {{verdicts}}.

Every row of the specification, the column configuration's own rows (project rows) and the
comparator's, with its limit, the worst value of the run and where it fell (the number of values
and their range beside it), and the report's status. The source says what the row's bench
simulates: "extracted comparator, schematic ramp source" for the column benches (the comparator's
drawn layout with its wiring capacitance, the ramp source as drawn in its schematic, the logic
synthesised onto the kit's cells); "schematic" for az_loop, which builds the comparator from its
four schematic blocks so that each auto-zero loop can be opened between them; "model" for the
real-number model fitted at each corner; "RTL" and "RTL and gates" for the logic's benches in
Icarus Verilog; "routed layout" for the logic through the kit's flow; "extracted" for the
comparator alone. Noise is an estimate from .noise, since ngspice has no periodic noise analysis,
taken as in the EMVA 1288 standard (Standard for Characterization of Image Sensors and Cameras)
from the difference of two frames 10 s apart.

{{spec_table}}

The other checks of the same run:

{{checks}}

## Curves

The column's curves, drawn by scripts/plots.py from the run's bench folders.

{{plot column_x8_conversion}}

{{plot noise_spectra}}

{{plot comp_delay}}

{{plot wakeup}}

## Model records

The real-number model (model/, around the logic's RTL) with its parameters fitted at tt: the
full-range transfer by the code-density method at nominal slope with the noise off, and the code's
noise at five levels. The rows inl and model_agreement above are the model bench's own figures at
each corner of the sign-off run; these records are longer runs of the model at tt alone. The
model's noise is the comparator's share only: the ramp source's noise is not in the model, and
the noise row above is the noise bench's.

{{model_records}}

{{plot model_transfer}}

{{plot model_dnl_inl}}

{{plot model_noise}}

## Layout

The comparator is drawn in Magic with the kit's device generators (Comparator layout); its rows
place the common-centroid input pair, the coupling capacitors with G1 and G2 on one centroid, and
the sleep headers and footers beside the rails they cut. The logic is routed through the kit's
OpenROAD flow (Column logic through the kit's flow).

{{plot comparator_layout}}

{{plot column_logic_layout}}
