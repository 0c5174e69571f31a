"""Phase margin of loops broken for an AC run.

Each loop's gain L = -v(return) / v(injected) is given as real and imaginary columns, so that a
negative-feedback loop starts near 0 degrees at low frequency. The margin is 180 degrees plus
the phase of L where |L| first falls through 1. A loop whose gain stays below 1 over the whole
sweep cannot encircle -1 and has no phase margin to give: its peak gain is printed instead, and
the figure is the worst margin of the loops that do cross.
"""

import argparse
import sys

import numpy as np

try:
    from . import waveform
except ImportError:
    import waveform


def phase_margin(frequency, gain):
    """(margin, crossing frequency), or None for a loop whose gain never reaches 1."""
    magnitude = np.abs(gain)
    if magnitude.max() < 1:
        return None
    if magnitude[0] <= 1:
        raise waveform.WaveformError("the loop gain rises through 1 above the lowest frequency: widen the sweep or look at the loop")
    if np.real(gain[0]) <= 0:
        raise waveform.WaveformError("the loop gain is not positive at low frequency: the loop is not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise waveform.WaveformError("the loop gain never falls to 1 in the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # interpolate on log frequency and log magnitude between the two points around the crossing
    left, right = index - 1, index
    share = np.log(magnitude[left]) / (np.log(magnitude[left]) - np.log(magnitude[right]))
    crossing = float(np.exp(np.log(frequency[left]) + share * (np.log(frequency[right]) - np.log(frequency[left]))))
    at = phase[left] + share * (phase[right] - phase[left])
    return 180 + at, crossing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--loops", nargs="+", required=True, help="loop names; columns re_NAME and im_NAME")
    parser.add_argument("--inner", nargs=3, action="append", default=[], metavar=("NAME", "FREE", "HELD"),
                        help="an inner loop NAME from the outer loop FREE and the same loop with NAME's node held, HELD")
    args = parser.parse_args(argv)
    try:
        table = waveform.read_table(args.table)
        frequency = waveform.column(table, "frequency")
        margins = {}
        peaks = {}
        for name in args.loops:
            gain = waveform.column(table, f"re_{name}") + 1j * waveform.column(table, f"im_{name}")
            margins[name] = phase_margin(frequency, gain)
            peaks[name] = float(np.abs(gain).max())
        inner = {}
        for name, free, held in args.inner:
            free_gain = waveform.column(table, f"re_{free}")[0] + 1j * waveform.column(table, f"im_{free}")[0]
            held_gain = waveform.column(table, f"re_{held}")[0] + 1j * waveform.column(table, f"im_{held}")[0]
            if free_gain == 0:
                raise waveform.WaveformError(f"loop {free} has no gain at the lowest frequency")
            inner[name] = float(np.real(held_gain / free_gain)) - 1
        if all(margin is None for margin in margins.values()):
            raise waveform.WaveformError("no loop's gain reaches 1, so there is no margin to judge")
    except waveform.WaveformError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 2
    for name, found in margins.items():
        print(f"peak_gain_{name} = {peaks[name]:.4f}")
        if found is None:
            print(f"# loop {name}: gain below 1 over the whole sweep, no phase margin")
            continue
        print(f"pm_{name}_deg = {found[0]:.2f}")
        print(f"unity_{name}_mhz = {found[1] * 1e-6:.4f}")
    for name, gain in inner.items():
        print(f"inner_gain_{name} = {gain:.4f}")
    print(f"phase_margin_deg = {min(found[0] for found in margins.values() if found):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
