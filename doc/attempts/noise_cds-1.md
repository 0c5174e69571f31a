# noise_cds, attempt 1: a filtered ramp mirror gate

## What was changed
The ramp source's mirror gate line was given a real low-pass filter, in a prototype outside the
committed design: a long-channel PMOS pseudo-resistor (0.42/4 um, gate and bulk on the diode node)
in place of the 100 kohm poly resistor, and about 10 pF of cap_mim_m3_1 from the filtered line to
VDDA. The filtered line's pull-up in sleep was removed so that it holds its charge, and the x8
branches were fed from the unfiltered diode node. The output mirror unit was also enlarged
(0.84/6.8 and 1.68/13.6 um against 0.42/3.4 um).

## The run
The noise bench (benches/noise.sp, .noise estimate on the schematic) at tt and ff_hot, through the
sign-off tool's sim command, with the prototype netlist in place of ramp_gen.

| variant | corner | ramp share (uV) | CDS code (uV) |
|---|---|---|---|
| committed ramp_gen | tt | 636.1 | 649.8 |
| committed ramp_gen | ff_hot | 701.5 | 721.5 |
| held filter, unit 0.42/3.4 | ff_hot | 190.1 | 254.2 |
| held filter, unit 0.84/6.8 | ff_hot | 128.5 | 212.1 |
| held filter, unit 1.68/13.6 | ff_hot | 108.0 | 200.4 |

A per-device breakdown of the committed design puts 420 uV each on the two bench mirror nfets at
tt (the bias reference's noise is the column's), then 159 uV on the mirror unit and 156 uV on the
diode. With the filter holding, the bench mirror falls to 8.6 uV each.

## Why it did not land
The plan's filter has a bypass that is closed at wake and opened for the conversion. That samples
the reference noise over the short settling time (about 0.5 us) and freezes it as a gain error for
the whole conversion: about 1.5e-3, or 1.2 mV at full scale, which the .noise estimate cannot see.
The filter must therefore keep its charge through sleep and be refreshed only at power-up (its
time constant is seconds). With the charge held, every bench that starts from sleep starts with a
meaningless filtered level (wake slope error of -27% in x1), so the change needs a refresh phase
in the conversion control after reset, a sleep state that no longer pulls the mirror gates to
VDDA (branch 1 cut in its source path instead), and a refresh step in every column bench. That is
an architecture change and stays open.

## Figure
Best committed figure: 721.5 uV at ff_hot (schematic, .noise estimate). The prototype reached
200.4 uV at ff_hot but was not landed.
