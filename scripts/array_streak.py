"""Real-valued codes of the array's columns at nominal slope, for streaking and position.

Each conversion in the table releases RAMP_RST three times: the pre-ramp, the reset window and the
signal window; a window opens on the clock edge that releases it. A column's real-valued code is
the time from the signal window's opening to its first CMP rise, less the time from the reset
window's opening to its first CMP rise, in clock periods. Row A has the aggressors deciding just
before the victim, row B far from it: the victim's code in A less its code in B is the streak. In
row B the victim (far end) and the reference column (at the buffer) convert the same levels: their
difference is the position error. The counter's stop rule (R3) waits in each window for two low
reads of CMP and stops at the next high one, so a CMP still high when a window opens delays only
its arming: a column's decision is its first CMP rise after it has been low for two clock periods
in the window (at nominal slope the far column's comparator comes down from the ramp reset a few
ns after the window opens). Beside them, the start-level difference of the line at both ends.
A run of one row (--rows 1) gives the position error alone, and the spread of every column's code.
"""

import argparse
import sys

import numpy as np

try:
    from . import waveform
except ImportError:
    import waveform


def windows(table, vdd, after=0.0):
    """(reset window opening, signal window opening) of each conversion after a time, on the clock grid."""
    time, half = table["time"], vdd / 2
    edges = waveform.crossings(time, waveform.column(table, "clk"), half, "rise")
    releases = waveform.crossings(time, waveform.column(table, "ramp_rst"), half, "fall")
    releases = releases[releases > after]
    if len(releases) % 3:
        raise waveform.WaveformError(f"{len(releases)} ramp releases: not three for each conversion")
    period = float(np.median(np.diff(edges)))
    opened = [(waveform.last_before(edges, releases[k + 1]), waveform.last_before(edges, releases[k + 2]))
              for k in range(0, len(releases), 3)]
    return opened, period


def real_code(table, vdd, column, opening, period):
    """Signal decision time less reset decision time, each from its window's opening, in periods."""
    time, half = table["time"], vdd / 2
    cmp = waveform.column(table, f"cmp{column}")
    rises = waveform.crossings(time, cmp, half, "rise")
    reset_start, signal_start = opening
    falls = waveform.crossings(time, cmp, half, "fall")
    decisions = []
    for name, start, stop in (("reset", reset_start, signal_start), ("signal", signal_start, time[-1])):
        low_from = start
        if waveform.value_at(time, cmp, start) > half:
            low_from = waveform.first_after(falls, start, stop)
            if low_from is None:
                raise waveform.WaveformError(f"column {column}: CMP never falls in the {name} window")
        rise = waveform.first_after(rises, low_from, stop)
        if rise is not None and rise - low_from < 2 * period:
            raise waveform.WaveformError(f"column {column}: CMP low for less than two reads in the {name} window")
        decisions.append(rise)
    reset, signal = decisions
    if reset is None or signal is None:
        raise waveform.WaveformError(f"column {column}: CMP never rose in a window")
    return ((signal - signal_start) - (reset - reset_start)) / period


def start_difference(table, node, opening, slope, period):
    """Line at the signal window's opening less at the reset window's, in LSB of the slope."""
    time, line = table["time"], waveform.column(table, node)
    reset_start, signal_start = opening
    return (waveform.value_at(time, line, signal_start) - waveform.value_at(time, line, reset_start)) / (slope * period)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--victim", type=int, required=True, help="the victim column, at the far end")
    parser.add_argument("--reference", type=int, required=True, help="the column at the buffer with the victim's levels")
    parser.add_argument("--slope", type=float, default=78.125e3, help="nominal ramp slope, V/s")
    parser.add_argument("--lines", nargs="+", default=["line0", "line8"], help="line nodes for the start levels")
    parser.add_argument("--rows", type=int, choices=(1, 2), default=2)
    parser.add_argument("--after", type=float, default=0.0,
                        help="ignore ramp releases before this time, s: the logic's own reset moves RAMP_RST")
    parser.add_argument("--columns", type=int, default=8, help="columns for the spread (--rows 1)")
    args = parser.parse_args(argv)
    lines = []
    try:
        table = waveform.read_table(args.table)
        opened, period = windows(table, args.vdd, args.after)
        if len(opened) != args.rows:
            raise waveform.WaveformError(f"{len(opened)} conversions, want {args.rows}")
        last = opened[-1]
        victim_far = real_code(table, args.vdd, args.victim, last, period)
        reference_far = real_code(table, args.vdd, args.reference, last, period)
        if args.rows == 2:
            victim_near = real_code(table, args.vdd, args.victim, opened[0], period)
            lines += [f"victim_near_counts = {victim_near:.4f}", f"victim_far_counts = {victim_far:.4f}",
                      f"reference_far_counts = {reference_far:.4f}", f"streak_lsb = {victim_near - victim_far:.4f}"]
        else:
            codes = [real_code(table, args.vdd, column, last, period) for column in range(args.columns)]
            lines += [f"c{column}_counts = {code:.4f}" for column, code in enumerate(codes)]
            lines.append(f"spread_lsb = {max(codes) - min(codes):.4f}")
        lines.append(f"position_lsb = {victim_far - reference_far:.4f}")
        starts = [start_difference(table, node, row, args.slope, period) for node in args.lines for row in opened]
        lines.append(f"start_diff_x1_lsb = {max(starts, key=abs):.4f}")
    except waveform.WaveformError as error:
        print(f"array_streak: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
