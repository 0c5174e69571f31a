# noise_cds, attempt 3: a sixteen-to-one ramp mirror

## What was changed
The ramp source's mirror divides its reference by sixteen instead of eight: IB_RAMP is 8 uA into
sixteen diode units of the same 1.2/8 um, and each output branch still carries about 0.5 uA. The
reference's noise current reaches the ramp divided by sixteen; with the reference scaled at a
constant current density (the bench's nfet mirror is now W 16, L 4 at 8 uA), its noise power
grows with its current, so its share of the ramp's noise falls by about the square root of two.
The replica switch and cascode scale with the ratio, the two bias-pin cuts are 2 um wide and the
level shift is 1.7 kohm, so the pin stays where it was (0.22 V at ss_cold, in the ramp_gen_slope
block bench, against 0.22 V before).

## The run
The noise bench (benches/noise.sp, .noise estimate on the schematic), through the sign-off tool's
sim command, at each of the three corners.

| variant | corner | comparator share (uV) | ramp share (uV) | CDS code (uV) |
|---|---|---|---|---|
| eight to one (attempt 2) | ff_hot | 160 | 292.2 | 333.1 |
| sixteen to one | tt | 123.3 | 202.7 | 237.2 |
| sixteen to one | ss_cold | 100.2 | 180.1 | 206.1 |
| sixteen to one | ff_hot | 159.9 | 224.8 | 275.9 |

The same change was then run on the benches whose figures the ramp source moves, one corner each
through the sim command: column_x8 at tt (code error 0, reset 27 counts at nominal slope),
wakeup at ss_cold (792 ns), sleep at ff_hot (12.4 nA), comp_delay and az_loop at ss_cold, and
power at tt. The whole sign-off run named in the README has the figures at every corner.

## Cost
The ramp source draws 15.2 uW in x1 and 21.4 uW in x8 at tt in the ramp_gen_slope block bench
(8.0 and 14.3 uW before). The sleep bench at ff_hot gives 12.4 nA for the comparator and the ramp
source (9.2 nA before), against 40.

## Figure
The bench's integration times were then brought to the reset decision that column_x8's nominal
conversions now show (27 counts, not the 21 of an earlier design), which lengthens both ramps by
60 ns: 238.1, 206.9 and 276.8 uV at tt, ss_cold and ff_hot in the same sim runs.

Best figure: 276.8 uV at ff_hot (schematic, .noise estimate), against 300: the row is met. The
stretch row (200 uV) is still missed; the comparator's two decisions alone give 160 uV there.
