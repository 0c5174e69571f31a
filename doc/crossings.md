# Crossings run

The sign-off corners pair slow transistors with high resistors and capacitors, and fast
transistors with low ones, each at the matching end of supply and temperature. The crossings run
puts each block's shortest bench, and the two short column benches, where the specification's
ranges cross the other way. It is run once before the corners are closed, outside CI:

    make crossings

The target builds the netlists, the logic and the Python environment (`make all venv`), then runs
`signoff run -j 2 crossings/column_crossings.toml`. The report is left in
build/signoff/column_crossings/ (report.json, spec/table.md, spec/values.csv and each run's deck
and log), and the console log in build/column_crossings.signoff.log. The configuration sits
outside signoff/, so CI never runs it. It has no locked limits file: its rows are its own, with
the limits given below.

## Cases

| case | process | vdd (V) | temp (C) | res, cap | vdd_pix (V) |
|---|---|---|---|---|---|
| slow_cold | ss | 1.62 | -20 | high | 3.0 |
| slow_cold_pix36 | ss | 1.62 | -20 | high | 3.6 |
| fast_hot_low | ff | 1.62 | 85 | low | 3.0 |
| fast_hot_low_pix36 | ff | 1.62 | 85 | low | 3.6 |
| ss_rc_low | ss | 1.62 | -20 | low | 3.0 |
| ss_rc_low_pix36 | ss | 1.62 | -20 | low | 3.6 |
| ff_rc_high | ff | 1.98 | 85 | high | 3.0 |
| ff_rc_high_pix36 | ff | 1.98 | 85 | high | 3.6 |

Each transistor extreme meets both ends of the passives. In the two passive crossings the
transistors sit at their own extreme of the ranges, because that is where they pull hardest
against the passives. Slow transistors are slowest and have the least headroom at 1.62 V and
-20 C (highest thresholds, lowest supply), and there they meet the smallest capacitors: the
steepest ramp, the least time for the comparator to decide, and the smallest band-limit and
coupling capacitors. Fast transistors leak most and have the most gain and bandwidth at 1.98 V and
85 C, and there they meet the largest capacitors and resistors: the slowest ramp, the longest
hold and gate-filter time constants, and the auto-zero loops with their heaviest loads. Fast and
hot at 1.62 V is the separate fast_hot_low case.

Only offset has the pixel (the bench source follower on vdd_pix), so only offset runs at the
*_pix36 cases, and it runs at both ends of the pixel supply in every case. The other benches
drive PIX from an ideal source or have no PIX, so vdd_pix does not bear on them.

## Benches and rows

| bench | block | run time a case | rows (binding) |
|---|---|---|---|
| ramp_gen_slope | ramp source | 24 s | x1 slope at least 66.4 mV/us and x8 slope at least 531.25 mV/us (15% below nominal, what the windows are sized for); sleep current at most 40 nA |
| comparator_sleep | comparator (shortest bench) | 1 s | sleep current at most 40 nA |
| comparator_decide | comparator | 60 s | CMP low before every ramp; one clean decision a ramp |
| logic_cosim | column logic under d_cosim | 24 s | DOUT = 150, OVR = 0 |
| az_loop | auto-zero loops | 2 s | phase margin at least 45 deg; inner loop gain through VDDV within -0.25 to 0.25 |
| offset | column with logic and pixel, to the reset decision | 8 s | PIX at the decision within the specification's reset range, 1.2 to 1.8 V |

The comparator's shortest bench, comparator_sleep, never wakes the comparator, so
comparator_decide runs beside it. Delays, trip error, swing, nonlinearity and power are printed as
stretch rows with no limit. The sleep limit of 40 nA holds for the comparator and the ramp source
together, and the sum is given below.

## Results

From the run of commit 2c91786 (`make crossings`, 260 s for the benches on two cores, 4.3 minutes
in all). The comparator is the drawn layout, extracted with capacitance only, in every bench that
holds it; the ramp source and the logic are schematic and synthesised netlists. In the report,
"configured" marks the benches of the extracted comparator alone, and "schematic" those that also
hold the ramp source or logic. The verdict was SIGNOFF PASS: all 11 binding rows met in every case.

Ramp source (ramp_gen_slope):

| case | x1 slope (mV/us) | x8 slope (mV/us) | x8 swing (V) | x1 nonlinearity (LSB) | x8 wake slope error (%) | sleep (nA) | x1 power (uW) |
|---|---|---|---|---|---|---|---|
| slow_cold | 68.62 | 547.4 | 1.222 | 0.098 | 0.067 | 0.124 | 13.42 |
| fast_hot_low | 88.25 | 705.3 | 1.109 | 0.072 | 0.078 | 0.128 | 13.66 |
| ss_rc_low | 87.21 | 695.9 | 1.216 | 0.106 | 0.081 | 0.123 | 13.42 |
| ff_rc_high | 70.33 | 561.9 | at least 1.433 | 0.057 | 0.067 | 0.135 | 16.90 |

At ff_rc_high the eightfold ramp stays within 1% of its slope to its end, so the bench prints the
end level as a lower bound on the swing. The slow_cold x1 slope is 3.3% above its limit
(66.4 mV/us).

Comparator (comparator_sleep and comparator_decide, extracted):

| case | sleep (nA) | comparator and ramp asleep (nA) | CMP low before ramps | clean decisions | delay x8 / nominal / signal (ns) | trip error at G1 (mV) | coupling gain | rail drop (mV) | power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.018 | 0.14 | 1 | 1 | 90.4 / 204.7 / 204.7 | 2.52 | 0.448 | 6.6 | 16.07 |
| fast_hot_low | 12.14 | 12.27 | 1 | 1 | 85.8 / 200.2 / 200.5 | 2.38 | 0.440 | 6.6 | 17.13 |
| ss_rc_low | 0.018 | 0.14 | 1 | 1 | 91.6 / 207.4 / 207.5 | 2.81 | 0.435 | 6.6 | 16.06 |
| ff_rc_high | 13.72 | 13.85 | 1 | 1 | 84.2 / 216.7 / 217.0 | 2.80 | 0.455 | 5.7 | 22.16 |

The delays of this bench run from the ramp's crossing of the level it held at auto-zero, so they
carry the static trip error: 2.5 mV at G1 is about 70 ns at the nominal slope. The trip error was
0.6 to 1.25 mV in a run of the same configuration before AZM was held by a regular pair (commit
3720014); the cause of the rise has not been traced. It is an offset that the CDS removes, and the
column's reset decisions stay 31 to 37 counts into their 64-count window.

Logic and auto-zero loops (az_loop builds the comparator from its schematic blocks, so that the
loops can be opened between them):

| case | DOUT | OVR | phase margin (deg) | G2 unity gain (MHz) | inner gain VDDV | G1 peak gain |
|---|---|---|---|---|---|---|
| slow_cold | 150 | 0 | 89.74 | 4.38 | -0.0101 | 0.447 |
| fast_hot_low | 150 | 0 | 89.16 | 3.72 | 0.0025 | 0.644 |
| ss_rc_low | 150 | 0 | 87.78 | 5.48 | -0.0101 | 0.477 |
| ff_rc_high | 150 | 0 | 90.22 | 3.04 | 0.0044 | 0.635 |

The G1 loop's gain stays below 1 over the whole sweep in every case, so the phase margin is the
G2 loop's.

Column to the reset decision (offset), at both ends of the pixel supply:

| case | PIX at 3.0 / 3.6 V (V) | reset delay at 3.0 / 3.6 V (ns) | ramp past held level at 3.0 / 3.6 V (mV) |
|---|---|---|---|
| slow_cold | 1.398 / 1.411 | 143.4 / 143.4 | 19.20 / 19.23 |
| fast_hot_low | 1.607 / 1.628 | 134.1 / 134.2 | 17.53 / 17.54 |
| ss_rc_low | 1.398 / 1.411 | 126.6 / 126.6 | 19.07 / 19.08 |
| ff_rc_high | 1.607 / 1.628 | 158.8 / 159.0 | 16.75 / 16.77 |

The pixel supply moves PIX by 13 to 21 mV and the decision by at most 0.13 ns. The ramp's rise
past its held level includes the delay times the slope, so it is not an offset in a single run.

## Failures of the first run, and what changed

The first run (schematic comparator, before the auto-zero switches were widened) ended SIGNOFF
FAIL with 6 of 11 binding rows met:

- ramp_gen_slope printed no slope or swing at ff_rc_high. The eightfold ramp never fell 1% below
  its slope, so the swing measure found no crossing, and the print line that carries the swing
  also carries both slopes. The bench now prints the end level as a lower bound on the swing in
  that case.
- comparator_decide stopped with "Timestep too small" at slow_cold at the ramp reset of its third
  sequence. It now runs on a 0.05 ns maximum step. On the extracted comparator that third
  sequence, a slow ramp for the static trip point, then found no decision at any case: it rose
  only 1.9 mV past the pre-ramp level at the pixel, less than the extracted comparator's trip
  error (2.7 mV at the pixel at slow_cold in the run of commit 3720014, up to 6.3 mV in the run
  above). It now rises 16.5 mV past it.
