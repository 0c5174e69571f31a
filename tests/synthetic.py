"""Synthetic column runs with known decisions, written as ngspice wrdata tables."""

import numpy as np

PERIOD = 10e-9
VDD = 1.8


def edge(time, at, rise_time=1e-9, high=VDD):
    """A step from 0 to high at the given time, with a linear edge."""
    return high * np.clip((time - at) / rise_time, 0, 1)


def column_run(path, conversions, slope=0.625e6, pixel_reset=1.5, step=0.5e-9, ramp_slope=None, cmp_falls=False,
               dout_override=None, overrange=(), reset_counts=21.3):
    """Write a run of the given conversions, each a pixel drop in volts; return the true codes.

    Each conversion: ramp released on clock edge k0 (reset window) and k0 + 100 (signal window),
    decisions after a reset phase of reset_counts counts plus 3.7 ns of comparator delay.
    """
    count = 400 * len(conversions) + 50
    time = np.arange(0, count * PERIOD, step)
    clock = VDD * ((time % PERIOD) < PERIOD / 2)
    ramp_rst = np.full_like(time, VDD)
    cmp = np.zeros_like(time)
    pix = np.full_like(time, pixel_reset)
    ramp = np.zeros_like(time)
    done = np.zeros_like(time)
    ovr = np.zeros_like(time)
    bits = np.zeros((12, len(time)))
    codes = []
    edges = np.arange(0, count) * PERIOD
    delay = 3.7e-9
    drawn = ramp_slope or slope
    for index, drop in enumerate(conversions):
        base = 400 * index + 10
        starts = [(base + 10) * PERIOD, (base + 150) * PERIOD]
        decisions = [starts[0] + reset_counts * PERIOD + delay, starts[1] + reset_counts * PERIOD + drop / slope + delay]
        for start, stop in zip(starts, [starts[0] + 64 * PERIOD, starts[1] + 200 * PERIOD]):
            ramp_rst -= edge(time, start + 0.3e-9) - edge(time, stop + 0.3e-9)
            inside = (time >= start) & (time < stop)
            ramp[inside] = drawn * (time[inside] - start)
        pix -= edge(time, starts[0] + 80 * PERIOD, 5e-9, drop)
        pix += edge(time, (base + 380) * PERIOD, 5e-9, drop)
        for decision, stop in zip(decisions, [starts[0] + 64 * PERIOD, starts[1] + 200 * PERIOD]):
            pulse = edge(time, decision) - edge(time, stop)
            cmp += (VDD - pulse) if cmp_falls else pulse
        counted = [int(np.count_nonzero((edges > start) & (edges <= decision))) for start, decision in zip(starts, decisions)]
        code = counted[1] - counted[0]
        codes.append(code)
        written = dout_override[index] if dout_override else code
        done_at = (base + 360) * PERIOD
        done += edge(time, done_at) - edge(time, done_at + 20 * PERIOD)
        for bit in range(12):
            level = VDD * ((written % 4096) >> bit & 1)
            bits[bit] += level * ((time >= done_at - 5 * PERIOD) & (time < done_at + 30 * PERIOD))
        if index in overrange:
            ovr += edge(time, done_at - 5 * PERIOD) - edge(time, done_at + 30 * PERIOD)
    names = ["time", "clk", "ramp_rst", "cmp", "pix", "ramp", "done", "ovr"] + [f"dout{bit}" for bit in range(12)]
    columns = [time, clock, ramp_rst, cmp, pix, ramp, done, ovr, *bits]
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, np.array(columns).T, fmt="%.9e")
    return codes


def two_columns(path, drop=0.75, woken_offset=0, sleep_until=50e-9, woken_reset_counts=21.3, awake_reset_counts=21.3,
                **options):
    """A woken column a and an always-awake column b converting the same drop; a's code is moved by woken_offset."""
    import os
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        plain = os.path.join(folder, "b.txt")
        codes = column_run(plain, [drop], reset_counts=awake_reset_counts, **options)
        lines = open(plain).read().splitlines()
        moved = os.path.join(folder, "a.txt")
        column_run(moved, [drop], dout_override=[codes[0] + woken_offset], reset_counts=woken_reset_counts, **options)
        moved_lines = open(moved).read().splitlines()
    names = lines[0].split()
    header = ["time", "clk", "a_sleep"] + ["a_" + name for name in names[2:]] + ["b_" + name for name in names[2:]]
    with open(path, "w") as out:
        out.write(" ".join(header) + "\n")
        for row_a, row_b in zip(moved_lines[1:], lines[1:]):
            a, b = row_a.split(), row_b.split()
            sleep = VDD if float(a[0]) < sleep_until else 0.0
            out.write(" ".join(a[:2] + [f"{sleep:.3e}"] + a[2:] + b[2:]) + "\n")
    return codes[0]
