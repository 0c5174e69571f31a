"""Phase margin of loops broken for an AC run.

Each loop's gain L = -v(return) / v(injected) is given as real and imaginary columns, so that a
negative-feedback loop starts near 0 degrees at low frequency. The margin is 180 degrees plus
the phase of L where |L| first falls through 1.
"""

import argparse
import sys

import numpy as np

try:
    from . import waveform
except ImportError:
    import waveform


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise waveform.WaveformError("the loop gain is below 1 at the lowest frequency, so it never crosses")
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
    args = parser.parse_args(argv)
    try:
        table = waveform.read_table(args.table)
        frequency = waveform.column(table, "frequency")
        margins = {}
        for name in args.loops:
            gain = waveform.column(table, f"re_{name}") + 1j * waveform.column(table, f"im_{name}")
            margins[name] = phase_margin(frequency, gain)
    except waveform.WaveformError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 2
    for name, (margin, crossing) in margins.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"unity_{name}_mhz = {crossing * 1e-6:.4f}")
    print(f"phase_margin_deg = {min(margin for margin, _ in margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
