"""Row noise of the shared ramp source and ramp buffer on one CDS code, referred to the pixel.

The ramp line reaches each column's G1 through Cramp just as the pixel does through Cpix, so a
noise voltage on the line counts one to one against the pixel. Two parts, taken as uncorrelated:

- the ramp source: its output current noise integrated on C_int over the reset and the signal
  ramp, by the column's method (scripts/cds_noise.py: ramp_noise, with the two-frame difference),
  plus the kT/C of its two resets;
- the line: its voltage noise density at the far end, sampled at the two decisions T_CDS apart
  through the comparator's preamp, a single pole of time constant tau (25 ns unless given):
  variance = integral of S_v(f) 4 sin^2(pi f T_CDS) 2 sin^2(pi f T_frame) / (1 + (2 pi f tau)^2).

Each table is an ngspice .noise spectrum written with sqrnoise and every contribution (wrdata all).
The kit gives some devices (a fully-on nfet_g5v0d10v5) a negative thermal noise, so the
contributions are added by magnitude: a negative one counts as noise, never as a credit. The share
of each figure's power that came from negative contributions is printed.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

try:
    from . import cds_noise, waveform
except ImportError:
    import cds_noise
    import waveform

BOLTZMANN = cds_noise.BOLTZMANN
SCALE = "frequency"
TOTALS = ("onoise_spectrum", "inoise_spectrum")
SEPARATORS = "._"


def read_contributions(path):
    """(frequency, power density summed by magnitude, power density of the negative contributions)."""
    path = Path(path)
    if not path.is_file():
        raise waveform.WaveformError(f"{path}: no such table")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise waveform.WaveformError(f"{path}: unreadable table ({error})") from None
    names = [name.lower() for name in header]
    if not names or names[0] != SCALE or len(rows) < 2:
        raise waveform.WaveformError(f"{path}: not a noise spectrum with a frequency column")
    if rows.shape[1] != len(names):
        raise waveform.WaveformError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise waveform.WaveformError(f"{path}: a value is not finite")
    columns = {}
    for name, values in zip(names, rows.T):
        if name == SCALE:
            continue
        if name in columns:
            raise waveform.WaveformError(f"{path}: repeated column {name}")
        columns[name] = values
    if "onoise_spectrum" not in columns:
        raise waveform.WaveformError(f"{path}: no onoise_spectrum column")
    total = columns["onoise_spectrum"]
    contributions = [name for name in columns if name.startswith("onoise") and name not in TOTALS]
    # a device's column is the sum of its sources' columns, named by it and a separator
    parents = set()
    for name in contributions:
        for index, char in enumerate(name):
            if char in SEPARATORS:
                parents.add(name[:index])
    leaves = [name for name in contributions if name not in parents]
    if not leaves:
        raise waveform.WaveformError(f"{path}: no noise contributions (write the spectrum with 'wrdata FILE all')")
    signed = np.sum([columns[name] for name in leaves], axis=0)
    magnitude = np.sum([np.abs(columns[name]) for name in leaves], axis=0)
    negative = np.sum([np.maximum(-columns[name], 0) for name in leaves], axis=0)
    if np.any(np.abs(signed - total) > 1e-3 * magnitude + 1e-300):
        raise waveform.WaveformError(f"{path}: the contributions do not add up to onoise_spectrum")
    frequency = rows[:, 0]
    return frequency, magnitude, negative


def ramp_figure(frequency, current_power, c_int, t_reset, t_signal, t_cds, t_frame):
    """RMS of the CDS difference that the ramp current noise leaves on C_int (no reset kT/C)."""
    frequency, current = cds_noise.spectrum({"frequency": frequency, "inoise": np.sqrt(current_power)}, "inoise")
    if frequency[0] > 0.1 / t_frame:
        raise waveform.WaveformError(f"the ramp spectrum must start a decade below 1/T_frame, at {0.1 / t_frame:g} Hz")
    return cds_noise.ramp_noise(frequency, current, c_int, t_reset, t_signal, t_cds, t_frame=t_frame)


def line_weight(frequency, t_cds, t_frame, tau):
    """CDS difference, two-frame difference and the preamp's pole, on the line's power density."""
    cds = 4 * np.sin(np.pi * frequency * t_cds) ** 2
    cds = np.where(frequency * t_cds < cds_noise.PERIODS, cds, 2.0)
    return cds * cds_noise.frame_weight(frequency, t_frame) / (1 + (2 * np.pi * frequency * tau) ** 2)


def line_figure(frequency, voltage_power, t_cds, t_frame, tau):
    """RMS of the difference of the line's noise voltage at two decisions T_CDS apart."""
    frequency, voltage = cds_noise.spectrum({"frequency": frequency, "onoise": np.sqrt(voltage_power)}, "onoise")
    if frequency[0] > 0.1 / t_frame:
        raise waveform.WaveformError(f"the line spectrum must start a decade below 1/T_frame, at {0.1 / t_frame:g} Hz")
    if frequency[-1] < 10 / (2 * np.pi * tau):
        raise waveform.WaveformError(f"the line spectrum must reach a decade above the preamp's pole, {10 / (2 * np.pi * tau):g} Hz")
    # the oscillating weight on a dense grid, its average beyond
    knee = min(cds_noise.PERIODS / t_cds, frequency[-1])
    close = np.geomspace(frequency[0], knee, 400000)
    power = np.trapezoid(cds_noise.loglog(frequency, voltage, close) ** 2 * line_weight(close, t_cds, t_frame, tau), close)
    if knee < frequency[-1]:
        far = np.geomspace(knee, frequency[-1], 20000)
        power += np.trapezoid(cds_noise.loglog(frequency, voltage, far) ** 2 * line_weight(far, t_cds, t_frame, tau), far)
    return math.sqrt(power)


def share(part, whole):
    return 100 * part ** 2 / whole ** 2 if whole > 0 else 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ramp", required=True, help="spectrum with contributions: the ramp source's output current, A^2/Hz")
    parser.add_argument("--line", required=True, help="spectrum with contributions: the line's far-end voltage, V^2/Hz")
    parser.add_argument("--c-int", type=float, required=True, help="capacitance at RAMP_INT, F")
    parser.add_argument("--temp", type=float, required=True, help="C")
    parser.add_argument("--t-reset", type=float, required=True, help="reset ramp up to its decision, s")
    parser.add_argument("--t-signal", type=float, required=True, help="signal ramp up to its decision at full scale, s")
    parser.add_argument("--t-cds", type=float, required=True, help="time between the two decisions, s")
    parser.add_argument("--t-frame", type=float, required=True, help="frame period of the two-frame difference, s")
    parser.add_argument("--tau", type=float, default=25e-9, help="time constant of the comparator's preamp, one pole, s (default 25 ns)")
    args = parser.parse_args(argv)
    try:
        for name in ("c_int", "t_reset", "t_signal", "t_cds", "t_frame", "tau"):
            if not getattr(args, name) > 0:
                raise waveform.WaveformError(f"{name} must be positive")
        if args.t_cds < args.t_signal:
            raise waveform.WaveformError("the decisions must lie at least one signal ramp apart")
        times = (args.c_int, args.t_reset, args.t_signal, args.t_cds, args.t_frame)

        frequency, current, negative = read_contributions(args.ramp)
        ramp_current = ramp_figure(frequency, current, *times)
        ramp_negative = ramp_figure(frequency, negative, *times) if np.any(negative > 0) else 0.0
        reset = 2 * BOLTZMANN * (args.temp + 273.15) / args.c_int
        ramp = math.sqrt(ramp_current ** 2 + reset)

        frequency, voltage, negative = read_contributions(args.line)
        line_times = (args.t_cds, args.t_frame, args.tau)
        line = line_figure(frequency, voltage, *line_times)
        line_negative = line_figure(frequency, negative, *line_times) if np.any(negative > 0) else 0.0
    except waveform.WaveformError as error:
        print(f"row_noise: {error}", file=sys.stderr)
        return 2
    print(f"ramp_current_uv = {ramp_current * 1e6:.3f}")
    print(f"ramp_reset_ktc_uv = {math.sqrt(reset) * 1e6:.3f}")
    print(f"ramp_negative_pct = {share(ramp_negative, ramp_current):.3f}")
    print(f"buffer_negative_pct = {share(line_negative, line):.3f}")
    print(f"ramp_uv = {ramp * 1e6:.3f}")
    print(f"buffer_uv = {line * 1e6:.3f}")
    print(f"row_noise_uv = {math.hypot(ramp, line) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
