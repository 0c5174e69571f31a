# astrocolumn datasheet

astrocolumn is one column of a CMOS image sensor readout: a 10-bit single-slope ADC with digital
CDS in SKY130. The pixel and the column's own ramp couple through equal MIM capacitors onto one
gate of an auto-zeroed preamp, so every decision falls at the auto-zero level and the pixel's DC
level never reaches the comparator. A 12-bit up/down counter counts down through the reset level
and up through the signal level, and DOUT is the difference.

Every figure below is from the schematic (no layout is drawn yet), from the sign-off run named in
the README's results table, unless a line names another run. Noise is an estimate from .noise,
since ngspice has no periodic noise analysis.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | logic supply, same range |
| IB_CMP | bias in | 1 uA pushed into the comparator's bias diode |
| IB_RAMP | bias in | 8 uA pulled out of the ramp source's diode; the mirror divides it by sixteen |
| PIX | analog in | column line from the pixel's source follower; reset level 1.2 to 1.8 V, signal up to 0.8 V below it |
| RAMP | analog out | the column's ramp (for test) |
| CLK | in | 100 MHz free-running clock |
| RST_N | in | asynchronous reset, active low |
| START | in | starts a conversion on the next clock edge |
| SLEEP_EN | in | sleep between conversions |
| X8 | in | eightfold ramp (full scale in 128 counts), taken at START |
| TX | out | transfer pulse to the pixel |
| DOUT[11:0] | out | CDS code, twos complement, 0 to 1023 spans 0.8 V at nominal slope |
| DONE, OVR | out | conversion done; a window ended with no decision |

## Conversion

| phase | counts (x8) | what happens |
|---|---|---|
| WAKE + AZ | 12 | sleep devices on, both auto-zero switches closed, ramp source running into the reset switch |
| PRE-RAMP | 16 | the ramp rises 16 counts with the switches still closed |
| HOLD | 8 | the ramp current goes to the dump node; G2's switch opens, G1's two counts later |
| RESET RAMP | 8 | the ramp returns to VSSA, so G1 stands 16 counts below its auto-zero level |
| RESET window | 64 | counting down until the first rising CMP after two low reads |
| TX | 30 | the pixel settles to its signal level with the ramp held in reset |
| SIGNAL window | 1248 (200) | counting up, the same stop rule |
| DONE | - | DOUT valid; sleep if SLEEP_EN |

A conversion takes 1386 counts (13.9 us) at nominal slope and 338 counts (3.4 us) in x8 mode.
The first decision after wake-up falls about 65 counts after START.

## Characteristics

| parameter | condition | value | limit |
|---|---|---|---|
| CDS code error, x8 ramp, five steps | tt / ss_cold / ff_hot | 0 / 0 / 0 LSB | 1 LSB |
| real-valued code error, x8 ramp | every corner | -0.90 to +0.69 LSB | - |
| CDS code error, x8 ramp | 8 mismatch samples, tt | at most 1 LSB | 1 LSB |
| CDS code error, nominal slope | every corner / 8 samples | at most 1 LSB | - |
| reset decision into its window, nominal slope | every corner and sample | 25 to 27 counts | 8 to 56 |
| ramp slope, nominal / x8 | tt | 79.5 / 636 mV/us | - |
| ramp slope, nominal / x8 | ss_cold / ff_hot | 69.3 / 91.2 mV/us, 554 / 728 mV/us | windows sized for 15% low |
| comparator delay spread, pixel 0.3 to 1.8 V | worst corner (ss_cold) | 0.79 ns | 10 ns |
| comparator delay at nominal slope | every corner | 103 to 105 ns | - |
| auto-zero loop phase margin | worst corner (ss_cold) | 88.6 degrees | 45 |
| CDS code noise, pixel-referred | tt / ss_cold / ff_hot | 238 / 207 / 277 uV | 300 uV |
| of which the comparator, two decisions | ff_hot | 160 uV | - |
| of which the ramp source, with its resets | ff_hot | 226 uV | - |
| bench pixel's own noise, printed apart | ff_hot | 37 uV | - |
| residual offset after auto-zero, sigma | 20 samples, tt | 0.32 mV | 1 mV (stretch) |
| sleep current, comparator and ramp | ff_hot | 12.4 nA | 40 nA |
| current into IB_CMP / out of IB_RAMP in sleep | ff_hot | 0.015 / 0.010 nA | counted in the above |
| counter leakage in sleep, clock stopped | ff_hot | 11.1 nA | reported |
| wake-up to the first valid decision | ss_cold | 792 ns | 1000 ns |
| column power while counting, x8 ramp | tt | 67.9 uW | 90 uW |
| of which analog, counter with its clock pins, IB_CMP | tt | 39.3 / 26.8 / 1.8 uW | - |
| conversion control power (one per array) | tt | 35.5 uW | printed apart |

The noise meets its limit at every corner, with 23 uV to spare at ff_hot; the stretch limit of
200 uV is missed, and the comparator's two decisions alone give 160 uV there. The ramp's share
includes the bias reference's noise, which the ramp mirror passes divided by sixteen
(doc/attempts/noise_cds-3.md), so the IB_RAMP reference must be at least as quiet as the
bench's nfet mirror (W 16, L 4 at 8 uA).

## Curves

Plots are made by scripts/plots.py from the run's bench folders.

![First x8 conversion](plots/column_x8_conversion.png)

![Noise spectra](plots/noise_spectra.png)

![Wake-up](plots/wakeup.png)

## Using the IP

Bias currents must stay on while the column sleeps; the current into IB_CMP falls to picoamps
because each bias pin passes a stacked cut. After a full-range pixel jump the comparator needs
about 0.5 us of auto-zero before G2's switch opens, which the idle state (switches closed)
provides. The counter's synchroniser runs on the free clock in sleep as well, so the counter's
figure in sleep is leakage only when the clock is stopped.
