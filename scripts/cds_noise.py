"""Noise of one CDS code, referred to the pixel, estimated from .noise spectra.

ngspice has no periodic noise analysis, so this is an estimate. The comparator's output noise is
integrated over its own bandwidth from 1/(2 T_CDS) up and referred to the pixel by its gain from
PIX, once for each decision; the two decisions are taken as uncorrelated, and the auto-zero kT/C
is left out because CDS cancels it. The ramp adds its output current noise integrated over each
ramp (S_i T / 2 C^2 for white noise, 1/f included through the integrator's response) and the
kT/C of its two resets.
"""

import argparse
import math
import sys

import numpy as np

try:
    from . import waveform
except ImportError:
    import waveform

BOLTZMANN = 1.380649e-23


def spectrum(table, name):
    frequency = waveform.column(table, "frequency")
    values = waveform.column(table, name)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise waveform.WaveformError("a spectrum needs at least ten rising positive frequencies")
    if np.any(values < 0):
        raise waveform.WaveformError(f"{name} has a negative density")
    return frequency, values


def loglog(frequency, density, points):
    """Density interpolated on a log-log scale, as .noise spectra are smooth there."""
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def decision_noise(frequency, output, gain, low):
    """RMS of one decision referred to the input: output noise from low up, over the gain at low."""
    if low < frequency[0] or low > frequency[-1]:
        raise waveform.WaveformError(f"1/(2 T_CDS) = {low:g} Hz lies outside the spectrum")
    points = np.geomspace(low, frequency[-1], 20000)
    power = np.trapezoid(loglog(frequency, output, points) ** 2, points)
    reference = float(np.interp(low, frequency, gain))
    if not reference > 0:
        raise waveform.WaveformError("the gain from the pixel is zero")
    return math.sqrt(power) / reference


def ramp_noise(frequency, current, capacitance, duration):
    """RMS voltage that a current noise leaves on the ramp capacitor over one ramp of the given duration."""
    # The integrator's response |sin(pi f T) / (pi f C)|^2 is averaged to 1/2 well above 1/T.
    knee = min(20 / duration, frequency[-1])
    close = np.geomspace(frequency[0], knee, 200000)
    weight = (np.sin(np.pi * close * duration) / (np.pi * close * capacitance)) ** 2
    power = np.trapezoid(loglog(frequency, current, close) ** 2 * weight, close)
    if knee < frequency[-1]:
        far = np.geomspace(knee, frequency[-1], 20000)
        power += np.trapezoid(loglog(frequency, current, far) ** 2 / (2 * (np.pi * far * capacitance) ** 2), far)
    return math.sqrt(power)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--comparator", required=True, help="table: frequency, onoise (V/rtHz at the preamp output), gain (from PIX)")
    parser.add_argument("--ramp", required=True, help="table: frequency, inoise (A/rtHz out of the ramp source)")
    parser.add_argument("--pixel", help="table: frequency, onoise (V/rtHz of the bench pixel at PIX)")
    parser.add_argument("--cr", type=float, required=True, help="ramp node capacitance, F")
    parser.add_argument("--temp", type=float, required=True, help="C")
    parser.add_argument("--t-reset", type=float, required=True, help="reset ramp up to its decision, s")
    parser.add_argument("--t-signal", type=float, required=True, help="signal ramp up to its decision at full scale, s")
    parser.add_argument("--t-cds", type=float, required=True, help="time between the two decisions, s")
    args = parser.parse_args(argv)
    try:
        for name in ("cr", "t_reset", "t_signal", "t_cds"):
            if not getattr(args, name) > 0:
                raise waveform.WaveformError(f"{name} must be positive")
        low = 1 / (2 * args.t_cds)
        comparator_table = waveform.read_table(args.comparator)
        frequency, output = spectrum(comparator_table, "onoise")
        gain = waveform.column(comparator_table, "gain")
        decision = decision_noise(frequency, output, gain, low)
        ramp_table = waveform.read_table(args.ramp)
        ramp_frequency, current = spectrum(ramp_table, "inoise")
        reset = BOLTZMANN * (args.temp + 273.15) / args.cr
        ramp = math.sqrt(sum(ramp_noise(ramp_frequency, current, args.cr, duration) ** 2 for duration in (args.t_reset, args.t_signal)) + 2 * reset)
        comparator = math.sqrt(2) * decision
        lines = [f"comparator_decision_uv = {decision * 1e6:.2f}", f"comparator_share_uv = {comparator * 1e6:.2f}",
                 f"ramp_share_uv = {ramp * 1e6:.2f}", f"ramp_reset_ktc_uv = {math.sqrt(2 * reset) * 1e6:.2f}",
                 f"cds_noise_uv = {math.hypot(comparator, ramp) * 1e6:.2f}"]
        if args.pixel:
            pixel_frequency, pixel = spectrum(waveform.read_table(args.pixel), "onoise")
            # The bench pixel is seen through the same comparator bandwidth, once for each decision.
            points = np.geomspace(low, min(pixel_frequency[-1], frequency[-1]), 20000)
            shape = loglog(frequency, gain, points) / float(np.interp(low, frequency, gain))
            power = np.trapezoid((loglog(pixel_frequency, pixel, points) * shape) ** 2, points)
            lines.append(f"pixel_apart_uv = {math.sqrt(2 * power) * 1e6:.2f}")
    except waveform.WaveformError as error:
        print(f"cds_noise: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
