"""Comparator decision delay at each pixel level of a run, and its spread.

Each period of the run auto-zeroes the comparator, holds the ramp, resets it and lets it rise
again. The decision is due where the rising ramp passes the level that it held when the
auto-zero switches opened; the delay runs from that crossing to CMP at half the supply. The
offset is the ramp's overshoot of that level at the decision, referred to the pixel (equal Cpix
and Cramp). It holds the delay times the slope as well, which is common to every mismatch sample,
so only its spread over samples is the residual offset.
"""

import argparse
import sys

try:
    from . import waveform
except ImportError:
    import waveform


def decisions(table, vdd, period, hold_at, window_at, window):
    """(pixel, delay, offset) for each period that the run holds in full."""
    time = table["time"]
    ramp, cmp, pix = (waveform.column(table, name) for name in ("ramp", "cmp", "pix"))
    rises = waveform.crossings(time, cmp, vdd / 2, "rise")
    found = []
    start = 0.0
    while start + window_at + window <= time[-1]:
        held = waveform.value_at(time, ramp, start + hold_at)
        opens = start + window_at
        if waveform.value_at(time, cmp, opens) > vdd / 2:
            raise waveform.WaveformError(f"period at {start:g} s: CMP is high when the window opens")
        passes = waveform.crossings(time, ramp, held, "rise")
        crossing = waveform.first_after(passes, opens, opens + window)
        decision = waveform.first_after(rises, opens, opens + window)
        if crossing is None or decision is None:
            raise waveform.WaveformError(f"period at {start:g} s: the ramp or CMP never rose in the window")
        offset = waveform.value_at(time, ramp, decision) - held
        found.append((waveform.value_at(time, pix, crossing), decision - crossing, offset))
        start += period
    if not found:
        raise waveform.WaveformError("the run holds no whole period")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True, help="s")
    parser.add_argument("--hold-at", type=float, required=True, help="time in each period at which the ramp is held, s")
    parser.add_argument("--window-at", type=float, required=True, help="time in each period at which the ramp is released, s")
    parser.add_argument("--window", type=float, required=True, help="length of the window, s")
    parser.add_argument("--levels", type=int, required=True, help="periods expected")
    args = parser.parse_args(argv)
    try:
        found = decisions(waveform.read_table(args.table), args.vdd, args.period, args.hold_at, args.window_at, args.window)
        if len(found) != args.levels:
            raise waveform.WaveformError(f"{len(found)} periods in the run, {args.levels} expected")
    except waveform.WaveformError as error:
        print(f"comp_delay: {error}", file=sys.stderr)
        return 2
    for index, (pixel, delay, offset) in enumerate(found, 1):
        print(f"pixel_{index}_v = {pixel:.4f}")
        print(f"delay_{index}_ns = {delay * 1e9:.3f}")
    delays = [delay for _, delay, _ in found]
    print(f"delay_max_ns = {max(delays) * 1e9:.3f}")
    print(f"delay_spread_ns = {(max(delays) - min(delays)) * 1e9:.3f}")
    print(f"vos_mv = {found[0][2] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
