# Design notes

Each design failure met while building the column: what was seen, why, and what changed. Figures
are from schematic simulations unless a note says otherwise.

## ramp_gen

**IB_RAMP pin too low at ss_cold (found from device checks).** A single cascode bias made by a
resistor level shift would have left the IB_RAMP pin near 0.1 V at ss_cold, where a pfet_01v8
needs 1.31 V of |Vgs| at 0.5 uA and the cascode's body effect another 0.2 V. Each cascode now has
its body tied to its source and is wide and short, so the shift drops to 120 kohm x 0.5 uA and
the pin sits at 0.25 V at ss_cold.

**Steering dead band (found by analysis, not simulated).** Transmission gates at the cascode drain
would leave a dead band at 1.62 V (the nfet passes up to about 0.8 V, the pfet only from about
1.0 V), which breaks the 0.85 V swing. The current is steered by PMOS switches at the cascode
source instead, around 1.2 to 1.5 V where both are fully on, with one ramp cascode and one dump
cascode per branch.

**Slope droop after wake at ff_hot.** The x1 slope fell 0.85% over the first microseconds after
wake and the x1 nonlinearity was 0.49 LSB. The idle x8 branches' floating cascode nodes and
n-wells drained into RAMP below threshold with a 1/t tail once the cascode gate fell at wake. The
extra branches now have their own cascode-gate net (G2X), held at VDDA in x1 mode, and the
nonlinearity is 0.11 LSB (ramp_gen_slope block bench, ff_hot).

**Slow x8 wake at ss_cold.** The x8 reset-ramp slope was 1.0% low 0.44 us after wake. The
0.5 uA reference slews about 200 fF of mirror gates, slowed further by about 40 fF of parasitic
on a 300 kohm poly filter resistor and by minimum-size pass devices to the extra branches. The
filter resistor is now 100 kohm and the pass devices 1.5 um wide; the error is below 0.2%. The
x8 pre-ramp is still short after a mode change (20 to 61 mV against 100 mV), so the first x8
reset decision comes early in its window; the filter time constant is only about 10 ns, so the
filter does little against reference noise in the ramp's band.
