"""Wake-up time of a column, valid only against an always-awake column of the same run.

Column a sleeps and is woken by its first conversion; column b never sleeps and converts the
same pixel on the same clock. The wake-up time runs from a's SLEEP falling to a's first reset
decision, and is printed only if a's first CDS code is within one count of b's, with no OVR and
the comparator low when each window opens. Beside it, the woken reset decision's lag behind the
awake one in clock counts (real-valued, positive when the woken column decides later): CDS hides
an auto-zero that has not settled at wake-up, and this lag shows it.
"""

import argparse
import sys

import numpy as np

try:
    from . import cds_codes, waveform
except ImportError:
    import cds_codes
    import waveform


def report(woken, awake, wake, period, awake_name="awake"):
    """Figure lines of a woken conversion against an awake one: both codes, the reset lag in
    counts and the wake-up time, or the plain reason why a figure is not printed."""
    lines = [f"dout_woken = {woken.dout}", f"dout_awake = {awake.dout}"]
    faults = [f"{name}: {one.fault}" for name, one in (("woken", woken), ("awake", awake)) if one.fault]
    if faults:
        lines.append(f"# reset_lag_counts not printed: {'; '.join(faults)}")
    else:
        lag = ((woken.reset_decision - woken.reset_start) - (awake.reset_decision - awake.reset_start)) / period
        lines.append(f"reset_lag_counts = {lag:.2f}")
    if not faults and abs(woken.dout - awake.dout) > 1:
        faults.append(f"the woken code differs from the {awake_name} code by {woken.dout - awake.dout} counts")
    if faults:
        lines.append(f"# t_wake_ns not printed: {'; '.join(faults)}")
    else:
        lines.append(f"t_wake_ns = {(woken.reset_decision - wake) * 1e9:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        table = waveform.read_table(args.table)
        woken, _ = cds_codes.measure(table, args.vdd, "a_", 0, 1)
        awake, _ = cds_codes.measure(table, args.vdd, "b_", 0, 1)
        woken, awake = woken[0], awake[0]
        wakes = waveform.crossings(table["time"], waveform.column(table, "a_sleep"), args.vdd / 2, "fall")
        wake = waveform.last_before(wakes, woken.reset_start)
        clock_edges = waveform.crossings(table["time"], waveform.column(table, "clk"), args.vdd / 2, "rise")
        period = float(np.median(np.diff(clock_edges)))
    except waveform.WaveformError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(woken, awake, wake, period, "always-awake")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
