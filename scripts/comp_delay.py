"""Comparator decision delay in every window of a run, its spread, and the residual offset.

The auto-zero level is the preamp's input difference G1 - G2 just before G2's switch opens:
there the preamp stands in unity feedback, so the difference is its own offset. A decision is
due where G1 - G2 rises back through that level, and the delay runs from there to CMP at half
the supply. Switch injection moves the crossing by the same amount in every window, so it drops
out of the spread. The offset is the ramp's rise past the level it held when the switches opened,
at the first reset decision: referred to the pixel (equal Cpix and Cramp), it holds the delay
times the slope as well, which is common to every mismatch sample, so only its spread over
samples is the residual offset.
"""

import argparse
import sys

try:
    from . import waveform
except ImportError:
    import waveform


def decisions(table, vdd):
    """(pixel, delay) of every window, and the offset of the first reset decision."""
    time, half = table["time"], vdd / 2
    ramp, cmp, pix, g1, g2, az2, ramp_rst = (waveform.column(table, name) for name in ("ramp", "cmp", "pix", "g1", "g2", "az2", "ramp_rst"))
    difference = g1 - g2
    rises = waveform.crossings(time, cmp, half, "rise")
    releases = waveform.crossings(time, ramp_rst, half, "fall")
    holds = waveform.auto_zero_holds(time, az2, releases, half)
    found, offset = [], None
    for index, hold in enumerate(holds):
        level = waveform.value_at(time, difference, hold - 1e-9)
        held = waveform.value_at(time, ramp, hold)
        end = holds[index + 1] if index + 1 < len(holds) else time[-1]
        # the reset and the signal window; a later release is the next conversion's pre-ramp
        windows = releases[(releases > hold) & (releases < end)][:2]
        if not len(windows):
            raise waveform.WaveformError(f"auto-zero at {hold:g} s: no window follows")
        passes = waveform.crossings(time, difference, level, "rise")
        for start in windows:
            later = releases[releases > start]
            stop = min(later[0] if len(later) else end, end)
            if waveform.value_at(time, cmp, start) > half:
                raise waveform.WaveformError(f"window at {start:g} s: CMP is high when it opens")
            crossing = waveform.first_after(passes, start, stop)
            decision = waveform.first_after(rises, start, stop)
            if crossing is None or decision is None:
                raise waveform.WaveformError(f"window at {start:g} s: no crossing or no decision")
            found.append((waveform.value_at(time, pix, crossing), decision - crossing))
            if offset is None:
                offset = waveform.value_at(time, ramp, decision) - held
    if not found:
        raise waveform.WaveformError("the run holds no auto-zero followed by a window")
    return found, offset


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--windows", type=int, required=True, help="decisions expected")
    args = parser.parse_args(argv)
    try:
        found, offset = decisions(waveform.read_table(args.table), args.vdd)
        if len(found) != args.windows:
            raise waveform.WaveformError(f"{len(found)} decisions in the run, {args.windows} expected")
    except waveform.WaveformError as error:
        print(f"comp_delay: {error}", file=sys.stderr)
        return 2
    for index, (pixel, delay) in enumerate(found, 1):
        print(f"pixel_{index}_v = {pixel:.4f}")
        print(f"delay_{index}_ns = {delay * 1e9:.3f}")
    delays = [delay for _, delay in found]
    print(f"delay_max_ns = {max(delays) * 1e9:.3f}")
    print(f"delay_spread_ns = {(max(delays) - min(delays)) * 1e9:.3f}")
    print(f"vos_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
