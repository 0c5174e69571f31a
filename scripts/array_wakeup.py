"""Wake-up of the array: the far column's first decision after sleep, against an awake conversion.

The array sleeps from reset and is woken by the first START; the second conversion follows at once
with the array awake and the same pixel levels. For the far column the wake-up time runs from
SLEEP falling to its first reset decision, and is printed only if its two codes, read from the
bus, agree within one count with no OVR and the comparator low in each window before it decides,
by the counter's stop rule (cds_codes.measure with stop_rule). Beside it,
the woken reset decision's lag behind the awake one in clock counts (positive when later).
"""

import argparse
import sys

import numpy as np

try:
    from . import array_codes, cds_codes, waveform, wakeup
except ImportError:
    import array_codes
    import cds_codes
    import waveform
    import wakeup


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--lines", type=int, nargs="+", required=True, help="line node of each column, column 0 first")
    parser.add_argument("--column", type=int, required=True, help="the far column")
    args = parser.parse_args(argv)
    try:
        if not 0 <= args.column < len(args.lines):
            raise waveform.WaveformError(f"column {args.column} is not among the {len(args.lines)} given by --lines")
        table = waveform.read_table(args.table)
        rows = array_codes.bus_rows(table, args.vdd, len(args.lines))
        if len(rows) != 2:
            raise waveform.WaveformError(f"{len(rows)} rows on the bus, want the woken and the awake one")
        view = array_codes.column_table(table, args.vdd, args.lines[args.column], args.column, rows)
        (woken, awake), _ = cds_codes.measure(view, args.vdd, stop_rule=True)
        edges = waveform.crossings(view["time"], view["clk"], args.vdd / 2, "rise")
        period = float(np.median(np.diff(edges)))
        wakes = waveform.crossings(view["time"], waveform.column(table, "sleep"), args.vdd / 2, "fall")
        wake = waveform.last_before(wakes, woken.reset_start)
    except waveform.WaveformError as error:
        print(f"array_wakeup: {error}", file=sys.stderr)
        return 2
    print("\n".join(wakeup.report(woken, awake, wake, period)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
