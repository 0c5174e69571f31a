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
| comparator_decide | comparator | 8 s | CMP low before every ramp; one clean decision a ramp |
| logic_cosim | column logic under d_cosim | 24 s | DOUT = 150, OVR = 0 |
| az_loop | auto-zero loops | 2 s | phase margin at least 45 deg; inner loop gain through VDDV within -0.25 to 0.25 |
| offset | column with logic and pixel, to the reset decision | 8 s | PIX at the decision within the specification's reset range, 1.2 to 1.8 V |

The comparator's shortest bench, comparator_sleep, never wakes the comparator, so
comparator_decide runs beside it. Delays, trip error, swing, nonlinearity and power are printed as
stretch rows with no limit. The sleep limit of 40 nA holds for the comparator and the ramp source
together, and the sum is given below.

## Results

All figures are from the schematic (no layout is drawn), from the run of commit XXXXXXX
(`make crossings`, 2 min 35 s wall time on two cores). The verdict was SIGNOFF FAIL: 6 of 11
binding rows passed, and 5 had a case with no value (see Failures).

Ramp source (ramp_gen_slope):

| case | x1 slope (mV/us) | x8 slope (mV/us) | x8 swing (V) | x1 nonlinearity (LSB) | x8 wake slope error (%) | sleep (nA) | x1 power (uW) | status |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 67.93 | 543.7 | 1.226 | 0.100 | 0.068 | 0.129 | 13.33 | met |
| fast_hot_low | 87.86 | 702.4 | 1.112 | 0.074 | 0.075 | 0.091 | 13.60 | met |
| ss_rc_low | 86.34 | 691.3 | 1.219 | 0.107 | 0.074 | 0.129 | 13.34 | met |
| ff_rc_high | (70.4) | (562.7) | none | 0.059 | 0.060 | 0.123 | 16.92 | no value |

At ff_rc_high the bench printed no slope or swing, so all three of its binding rows fail. The
figures in brackets come from the crossing times (t1a, t1b, t8a, t8b) in that case's log, and are
not judged. The slow_cold x1 slope is 2.3% above its limit.

Comparator:

| case | sleep (nA) | comparator and ramp asleep (nA) | CMP low before ramps | clean decisions | delay x8 / nominal / signal (ns) | trip error (mV) | alpha | rail drop (mV) | power (uW) | status |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.0116 | 0.141 | none | none | none | none | none | none | none | no value (decide) |
| fast_hot_low | 10.68 | 10.77 | 1 | 1 | 59.7 / 117.6 / 117.8 | 0.60 | 0.470 | 7.2 | 15.58 | met |
| ss_rc_low | 0.0116 | 0.141 | 1 | 1 | 61.2 / 110.5 / 110.7 | 0.65 | 0.464 | 7.4 | 15.31 | met |
| ff_rc_high | 12.19 | 12.31 | 1 | 1 | 60.5 / 130.3 / 130.5 | 0.72 | 0.478 | 6.6 | 20.01 | met |

Logic and auto-zero loops:

| case | DOUT | OVR | phase margin (deg) | G2 unity gain (MHz) | inner gain VDDV | G1 peak gain | status |
|---|---|---|---|---|---|---|---|
| slow_cold | 150 | 0 | 78.62 | 5.33 | -0.0101 | 0.303 | met |
| fast_hot_low | 150 | 0 | 89.31 | 3.84 | 0.0025 | 0.626 | met |
| ss_rc_low | 150 | 0 | 76.04 | 6.58 | -0.0101 | 0.350 | met |
| ff_rc_high | 150 | 0 | 90.31 | 3.12 | 0.0044 | 0.623 | met |

The G1 loop's gain stays below 1 over the whole sweep in every case, so the phase margin is the
G2 loop's.

Column to the reset decision (offset), at both ends of the pixel supply:

| case | PIX at 3.0 / 3.6 V (V) | reset delay at 3.0 / 3.6 V (ns) | ramp past held level at 3.0 / 3.6 V (mV) | status |
|---|---|---|---|---|
| slow_cold | 1.398 / 1.411 | 105.83 / 105.83 | 10.38 / 10.39 | met |
| fast_hot_low | 1.607 / 1.628 | 104.08 / 104.08 | 9.80 / 9.80 | met |
| ss_rc_low | 1.398 / 1.411 | 92.19 / 92.19 | 10.11 / 10.11 | met |
| ff_rc_high | 1.607 / 1.628 | 123.99 / 124.03 | 9.83 / 9.83 | met |

The pixel supply moves PIX by 13 to 21 mV and the decision by at most 0.04 ns. The ramp's rise
past its held level includes the delay times the slope, so it is not an offset in a single run.

## Failures

**ramp_gen_slope gives no figures at ff_rc_high.** The eightfold ramp is measured for its swing
where the local slope falls 1% below the linear slope. At ff_rc_high (high capacitance, 1.98 V)
the ramp is slowest and has the most headroom: it reaches 1.435 V at 22.99 us with its slope still
within 0.52% (sr8_min = 0.9948), so that measure finds nothing. The print line that carries
swing_x8_v also carries both slopes, and so none of them is printed. This is a fault of the bench
and not of the ramp source. The bench has to print the end level as a lower bound on the swing
when the slope never falls by 1%. Until then the case stands as a failure of ramp_slope_x1,
ramp_slope_x8 and ramp_sleep_current.

**comparator_decide stalls at slow_cold.** ngspice stops with "Timestep too small" at 6.288 us,
"trouble with node vaz1b#branch". That instant is the ramp reset of the bench's third sequence
(static trip point), 40 ns after AZ1 opens. The ss_rc_low case, with the same transistors, supply
and temperature, runs through, and an earlier run of this configuration, made before the
auto-zero switches in cmp_input changed, ran slow_cold through as well. With the maximum time step cut from 0.2 ns to 0.05 ns the deck runs at
slow_cold with CMP low before every ramp, clean decisions and a nominal delay of 115.3 ns (a copy
of the deck, outside this run). We read it as a stiff step at the new auto-zero switches that the
integrator cannot take with the 0.2 ns step, not a wrong decision. Until the bench is mended,
slow_cold stands as a failure of cmp_low_before_ramps and cmp_clean_decisions.
