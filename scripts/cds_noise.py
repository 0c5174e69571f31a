"""Noise of one CDS code, referred to the pixel, estimated from .noise spectra.

Temporal noise is taken as in the EMVA 1288 standard (Standard for Characterization of Image Sensors
and Cameras, section on temporal noise): the difference of two frames one frame period apart, its
variance halved. That weights every spectrum by 2 sin^2(pi f T_frame) on top of the CDS weighting,
so the 1/f noise far below 1/T_frame drops out and the integral has a lower limit.

ngspice has no periodic noise analysis, so this is an estimate. The comparator's output noise is
integrated over its own bandwidth from 1/(2 T_CDS) up and referred to the pixel by its gain from
PIX, once for each decision; the two decisions are taken as uncorrelated, and the auto-zero kT/C
is left out because CDS cancels it. The ramp adds its output current noise through the difference
of its two integrations (the reset ramp and the signal ramp, decisions T_CDS apart) and the kT/C of
its two resets.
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
POINTS_PER_DECADE = 10
# above this many periods the oscillating weights are replaced by their averages
PERIODS = 20


def spectrum(table, name):
    frequency = waveform.column(table, "frequency")
    values = waveform.column(table, name)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise waveform.WaveformError("a spectrum needs at least ten rising positive frequencies")
    decades = math.log10(frequency[-1] / frequency[0])
    if len(frequency) - 1 < POINTS_PER_DECADE * decades * 0.99:
        raise waveform.WaveformError(f"{name} has fewer than {POINTS_PER_DECADE} points a decade")
    if np.any(values < 0):
        raise waveform.WaveformError(f"{name} has a negative density")
    return frequency, values


def loglog(frequency, density, points):
    """Density interpolated on a log-log scale, as .noise spectra are smooth there."""
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def frame_weight(frequency, t_frame):
    """2 sin^2(pi f T_frame), with its average of 1 far above 1/T_frame; None leaves noise unweighted."""
    if t_frame is None:
        return np.ones_like(frequency)
    weight = 2 * np.sin(np.pi * frequency * t_frame) ** 2
    return np.where(frequency * t_frame < PERIODS, weight, 1.0)


def decision_noise(frequency, output, gain, low, t_frame):
    """RMS of one decision referred to the input: output noise from low up, over the gain at low."""
    if low < frequency[0] or low > frequency[-1]:
        raise waveform.WaveformError(f"1/(2 T_CDS) = {low:g} Hz lies outside the spectrum")
    points = np.geomspace(low, frequency[-1], 20000)
    power = np.trapezoid(loglog(frequency, output, points) ** 2 * frame_weight(points, t_frame), points)
    reference = float(np.interp(low, frequency, gain))
    if not reference > 0:
        raise waveform.WaveformError("the gain from the pixel is zero")
    return math.sqrt(power) / reference


def ramp_transfer(frequency, capacitance, t_reset, t_signal, t_cds):
    """|H(f)|^2 from ramp current to the CDS difference of the two ramp voltages at their decisions."""
    # reset ramp over (-t_reset, 0), signal ramp over (t_cds - t_signal, t_cds)
    omega = 2 * np.pi * frequency
    signal = np.exp(1j * omega * t_cds) * (1 - np.exp(-1j * omega * t_signal))
    reset = 1 - np.exp(-1j * omega * t_reset)
    return np.abs(signal - reset) ** 2 / (omega * capacitance) ** 2


def ramp_noise(frequency, current, capacitance, t_reset, t_signal, t_cds, t_frame=None, low=None):
    """RMS of the CDS difference that the ramp current noise leaves on the ramp capacitor."""
    low = frequency[0] if low is None else low
    if low < frequency[0]:
        raise waveform.WaveformError(f"the ramp spectrum starts above {low:g} Hz")
    # far above the inverse of the shortest span the cross terms average out and |H|^2 tends to 4 / (omega C)^2
    spans = [span for span in (t_reset, t_signal, t_cds - t_signal, t_cds - t_signal + t_reset) if span > 0]
    knee = min(PERIODS / min(spans), frequency[-1])
    close = np.geomspace(low, knee, 400000)
    weight = ramp_transfer(close, capacitance, t_reset, t_signal, t_cds) * frame_weight(close, t_frame)
    power = np.trapezoid(loglog(frequency, current, close) ** 2 * weight, close)
    if knee < frequency[-1]:
        far = np.geomspace(knee, frequency[-1], 20000)
        power += np.trapezoid(loglog(frequency, current, far) ** 2 / (np.pi * far * capacitance) ** 2, far)
    return math.sqrt(power)


def flicker(current):
    """The part of a current density above its white floor, the floor taken as its lowest value."""
    floor = float(np.min(current))
    return np.sqrt(np.maximum(current ** 2 - floor ** 2, 0.0))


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
    parser.add_argument("--t-frame", type=float, required=True, help="frame period of the two-frame difference, s")
    args = parser.parse_args(argv)
    try:
        for name in ("cr", "t_reset", "t_signal", "t_cds", "t_frame"):
            if not getattr(args, name) > 0:
                raise waveform.WaveformError(f"{name} must be positive")
        if args.t_cds < args.t_signal:
            raise waveform.WaveformError("the decisions must lie at least one signal ramp apart")
        low = 1 / (2 * args.t_cds)
        comparator_table = waveform.read_table(args.comparator)
        frequency, output = spectrum(comparator_table, "onoise")
        gain = waveform.column(comparator_table, "gain")
        decision = decision_noise(frequency, output, gain, low, args.t_frame)
        comparator = math.sqrt(2) * decision

        ramp_frequency, current = spectrum(waveform.read_table(args.ramp), "inoise")
        if ramp_frequency[0] > 0.1 / args.t_frame:
            raise waveform.WaveformError(f"the ramp spectrum must start a decade below 1/T_frame, at {0.1 / args.t_frame:g} Hz")
        if ramp_frequency[0] > 1:
            raise waveform.WaveformError("the ramp spectrum must start at 1 Hz or below")
        times = (args.cr, args.t_reset, args.t_signal, args.t_cds)
        reset = 2 * BOLTZMANN * (args.temp + 273.15) / args.cr
        ramp = math.sqrt(ramp_noise(ramp_frequency, current, *times, t_frame=args.t_frame) ** 2 + reset)
        ramp_flicker = ramp_noise(ramp_frequency, flicker(current), *times, t_frame=args.t_frame)
        # the same spectra with the 1/f taken down to 1 Hz and no frame difference
        ramp_1hz = math.sqrt(ramp_noise(ramp_frequency, current, *times, low=1.0) ** 2 + reset)

        lines = [f"comparator_decision_uv = {decision * 1e6:.2f}", f"comparator_share_uv = {comparator * 1e6:.2f}",
                 f"ramp_share_uv = {ramp * 1e6:.2f}", f"ramp_flicker_uv = {ramp_flicker * 1e6:.2f}",
                 f"ramp_reset_ktc_uv = {math.sqrt(reset) * 1e6:.2f}",
                 f"cds_noise_uv = {math.hypot(comparator, ramp) * 1e6:.2f}",
                 f"cds_noise_1hz_uv = {math.hypot(comparator, ramp_1hz) * 1e6:.2f}"]
        if args.pixel:
            pixel_frequency, pixel = spectrum(waveform.read_table(args.pixel), "onoise")
            # The bench pixel is seen through the same comparator bandwidth, once for each decision.
            points = np.geomspace(low, min(pixel_frequency[-1], frequency[-1]), 20000)
            shape = loglog(frequency, gain, points) / float(np.interp(low, frequency, gain))
            power = np.trapezoid((loglog(pixel_frequency, pixel, points) * shape) ** 2 * frame_weight(points, args.t_frame), points)
            lines.append(f"pixel_apart_uv = {math.sqrt(2 * power) * 1e6:.2f}")
    except waveform.WaveformError as error:
        print(f"cds_noise: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
