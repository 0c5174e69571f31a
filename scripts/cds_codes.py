"""CDS codes of a column run and their error against a prediction on the clock grid.

Each conversion is read from the run's table: the clock, the RAMP_RST line that opens both
windows, the comparator output, the pixel and ramp nodes, DONE, OVR and the DOUT bits. The
reset decision is taken where it fell; the signal decision is predicted at the same phase of
its own ramp plus the pixel step over the measured ramp slope. Both decisions are counted on
the clock grid, so a perfect column scores exactly 0 and quantisation costs nothing (R8).
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

try:
    from . import waveform
except ImportError:
    import waveform

BITS = 12


@dataclasses.dataclass
class Conversion:
    index: int
    done: float
    reset_start: float
    signal_start: float
    dout: int
    overrange: bool
    reset_decision: float = math.nan
    signal_decision: float = math.nan
    pixel_step: float = math.nan
    predicted: int = None
    reset_counts: int = None
    real_error: float = math.nan
    fault: str = ""

    @property
    def error(self):
        return None if self.predicted is None else abs(self.dout - self.predicted)


def decode(bits):
    """Twos-complement value of DOUT, least significant bit first."""
    value = sum(int(bit) << position for position, bit in enumerate(bits))
    return value - (1 << len(bits)) if bits[-1] else value


def edges_in(clock_edges, start, stop):
    """Clock rising edges in (start, stop]."""
    return int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))


def read_conversions(table, vdd, prefix=""):
    """The conversions of one column, one for each rising edge of its DONE."""
    time = table["time"]
    column = lambda name: waveform.column(table, prefix + name)
    half = vdd / 2
    clock_edges = waveform.crossings(time, waveform.column(table, "clk"), half, "rise")
    if len(clock_edges) < 3:
        raise waveform.WaveformError("the clock has fewer than three rising edges")
    done_edges = waveform.crossings(time, column("done"), half, "rise")
    releases = waveform.crossings(time, column("ramp_rst"), half, "fall")
    found = []
    for index, done in enumerate(done_edges):
        before = releases[releases < done]
        if len(before) < 2:
            raise waveform.WaveformError(f"conversion {index + 1}: fewer than two ramp releases before DONE")
        # A window opens on the clock edge that releases the ramp.
        reset_start = waveform.last_before(clock_edges, before[-2])
        signal_start = waveform.last_before(clock_edges, before[-1])
        sample = done + 1e-9
        bits = [waveform.value_at(time, column(f"dout{bit}"), sample) > half for bit in range(BITS)]
        overrange = waveform.value_at(time, column("ovr"), sample) > half
        found.append(Conversion(index + 1, done, reset_start, signal_start, decode(bits), overrange))
    if not found:
        raise waveform.WaveformError(f"no rising edge on {prefix}done: the column finished no conversion")
    return found, clock_edges


def ramp_slope(table, conversions, prefix=""):
    """Slope of the longest signal ramp, from just after its release to its decision."""
    time, ramp = table["time"], waveform.column(table, prefix + "ramp")
    longest = max(conversions, key=lambda one: one.signal_decision - one.signal_start)
    start = longest.signal_start + 0.1 * (longest.signal_decision - longest.signal_start)
    return waveform.slope(time, ramp, start, longest.signal_decision)


def armed_at(time, cmp, half, falls, start, stop, period):
    """When the stop rule can first stop in a window: at its opening, or where a high CMP first falls.

    The counter skips a window's first two reads and arms on two low reads (R3), so a CMP that is
    still high when the window opens only delays the arming; None if it never falls.
    """
    if waveform.value_at(time, cmp, start) <= half:
        return start
    return waveform.first_after(falls, start, stop)


def measure(table, vdd, prefix="", first=0, count=None, slope=None, stop_rule=False):
    """Decisions, prediction and error of conversions first to first + count; the slope is theirs unless given.

    CMP must be low when each window opens; with stop_rule, it may instead fall later in the
    window, and the decision is then its first rise at least two clock periods after that fall.
    """
    time, half = table["time"], vdd / 2
    conversions, clock_edges = read_conversions(table, vdd, prefix)
    conversions = conversions[first:None if count is None else first + count]
    cmp = waveform.column(table, prefix + "cmp")
    pix = waveform.column(table, prefix + "pix")
    rises = waveform.crossings(time, cmp, half, "rise")
    falls = waveform.crossings(time, cmp, half, "fall")
    period = float(np.median(np.diff(clock_edges)))
    for one in conversions:
        if one.overrange:
            one.fault = "OVR is set"
            continue
        armed = {}
        for name, start, stop in (("reset", one.reset_start, one.signal_start), ("signal", one.signal_start, one.done)):
            if not stop_rule:
                armed[name] = start
                if waveform.value_at(time, cmp, start) > half and not one.fault:
                    one.fault = f"CMP is not low when the {name} window opens"
                continue
            armed[name] = armed_at(time, cmp, half, falls, start, stop, period)
            if armed[name] is None:
                one.fault = f"CMP never falls in the {name} window"
            elif armed[name] > start:
                armed[name] += 2 * period
        if one.fault:
            continue
        one.reset_decision = waveform.first_after(rises, armed["reset"], one.signal_start) or math.nan
        one.signal_decision = waveform.first_after(rises, armed["signal"], one.done) or math.nan
        if math.isnan(one.reset_decision) or math.isnan(one.signal_decision):
            one.fault = "CMP never rose in a window"
            continue
        one.pixel_step = (waveform.value_at(time, pix, one.reset_decision)
                          - waveform.value_at(time, pix, one.signal_decision))
    valid = [one for one in conversions if not one.fault]
    if valid and slope is None:
        slope = ramp_slope(table, valid, prefix)
    if valid and not slope > 0:
        raise waveform.WaveformError(f"the ramp slope is {slope:g} V/s: the ramp does not rise")
    for one in valid:
        predicted = one.signal_start + (one.reset_decision - one.reset_start) + one.pixel_step / slope
        one.reset_counts = edges_in(clock_edges, one.reset_start, one.reset_decision)
        one.predicted = edges_in(clock_edges, one.signal_start, predicted) - one.reset_counts
        one.real_error = one.dout - one.pixel_step / slope / period
    return conversions, slope


def report(conversions, slope, prefix, lines, clock_edges=None):
    """Figure lines: the worst error and the fewest reset counts, or a plain reason why there are none."""
    for one in conversions:
        lines.append(f"{prefix}dout_{one.index} = {one.dout}")
        if one.fault:
            lines.append(f"# {prefix}conversion {one.index}: no figure, {one.fault}")
        else:
            lines.append(f"{prefix}real_error_{one.index}_lsb = {one.real_error:.4f}")
    if slope:
        lines.append(f"{prefix}slope_mv_per_us = {slope * 1e-3:.4f}")
    if conversions and all(not one.fault for one in conversions):
        lines.append(f"{prefix}code_error_lsb = {max(one.error for one in conversions)}")
        lines.append(f"{prefix}reset_counts = {min(one.reset_counts for one in conversions)}")
    else:
        lines.append(f"# {prefix}code_error_lsb and {prefix}reset_counts not printed: a conversion has no valid decision")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata table of the run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--x8", type=int, required=True, help="eightfold conversions, from the first")
    parser.add_argument("--nominal", type=int, default=0, help="nominal-slope conversions after them")
    parser.add_argument("--prefix", default="", help="prefix of one column's signals")
    args = parser.parse_args(argv)
    lines = []
    try:
        table = waveform.read_table(args.table)
        finished = len(read_conversions(table, args.vdd, args.prefix)[0])
        if finished != args.x8 + args.nominal:
            raise waveform.WaveformError(f"{finished} conversions finished, {args.x8 + args.nominal} were expected")
        for prefix, first, count in (("", 0, args.x8), ("nominal_", args.x8, args.nominal)):
            if count:
                report(*measure(table, args.vdd, args.prefix, first, count), prefix, lines)
    except waveform.WaveformError as error:
        print(f"cds_codes: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
