# noise_cds, attempt 2: a dividing ramp mirror with long units

## What was changed
The ramp source's mirror now divides its reference by eight: IB_RAMP is 4 uA into eight diode
units, and each output branch still carries about 0.5 uA, so the reference's noise current reaches
the ramp divided by eight (the noise of a mirror's input is copied at its ratio, whatever the
mirror). The units are 1.2/8 um instead of 0.42/3.4 um, for 1/f noise, with the cascodes widened
to keep the mirror's Vds, a 3 kohm level shift so the IB_RAMP pin stays at 0.24 V at ss_cold, and
a 25 kohm gate resistor so the eight longer units still wake within 0.11% of their slope. The
bench's IB_RAMP mirror is sized for its 4 uA (nfet W 8, L 4) so that it stays saturated there.

## The run
The noise bench (benches/noise.sp, .noise estimate on the schematic), through the sign-off tool's
sim command, at tt and ff_hot.

| variant | corner | ramp share (uV) | CDS code (uV) |
|---|---|---|---|
| before, 1:1 mirror, 0.5 uA | ff_hot | 701.6 | 719.6 |
| eight to one, bench mirror W 2 L 4 | tt | 301.7 | 325.9 |
| eight to one, bench mirror W 2 L 4 | ff_hot | 329.5 | 366.3 |
| four to one, bench mirror W 2 L 4 | tt | 389.3 | 408.4 |
| eight to one, bench mirror W 8 L 4 (landed) | ff_hot | 292.2 | 333.1 |

With the bench mirror replaced by a noiseless 4 uA source, the ramp source's own share is 120 uV
at tt and 138 uV at ff_hot (reset kT/C included), and the code would be 172 and 211 uV. What
remains is the bias reference's noise: at 4 uA the bench nfets are in strong inversion, where the
noise they pass falls only as the square root of the ratio.

## Cost
The ramp source draws 8.0 uW in x1 and 14.3 uW in x8 at tt (1.8 and 8.1 uW before), which the
column's 90 uW limit absorbs.

## Figure
Best figure: 333.1 uV at ff_hot (schematic, .noise estimate), against 300. The next step is in the
bias reference (a quieter or filtered IB_RAMP source) or the held filter of attempt 1 with a
refresh phase in the logic.
