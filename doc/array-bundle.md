# Array bundle record

The array benches simulate eight columns and stand in for the other 504 with one bundle: the
extracted comparator's netlist typed out by scripts/bundle_netlist.py with every kit device at
m=504 (its MIM units included) and every wiring capacitor times 504, and the bench pixel scaled
the same way (`make array`, build/array/). The copies share one mismatch draw, as 504 identical
columns deciding together would, which is the worst case for a kick on the ramp line.

The bundle was checked once, at seven, against seven simulated extracted comparators:
`make bundle-check` (checks/bundle_check.toml, deck benches/blocks/bundle_check.sp, tt). Two
equal lines are driven from one eightfold ramp through 150 ohm; one carries the seven columns,
each with its own pixel and bias mirror, the other the bundle typed at seven with one pixel and
mirror scaled by seven. Every column steps its pixel by 0.4 V, so all of them decide together.
The kick is each line's departure from a copy of it whose pixels do not step.

| figure | seven columns | bundle of seven | ratio | held to |
|---|---|---|---|---|
| supply current at rest, auto-zero closed | 7 x 9.827 uA = 68.79 uA | 68.79 uA | 1.0000 | within 1% |
| kick on the line, peak to peak | 0.0531 mV | 0.0531 mV | 0.99995 | within 10% |
| decision time (first column, bundle) | 2291.4 ns | 2291.4 ns | | |

These figures come from `signoff sim checks/bundle_check.toml bundle_check --corner tt` on the
extracted comparator, run on the tree of the commit that added this record. The check is not
part of CI; it is rerun by `make bundle-check` whenever the comparator or the bundle script
changes.
