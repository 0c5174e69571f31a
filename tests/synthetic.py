"""Synthetic column runs with known decisions, written as ngspice wrdata tables."""

import numpy as np

PERIOD = 10e-9
VDD = 1.8


def edge(time, at, rise_time=1e-9, high=VDD):
    """A step from 0 to high at the given time, with a linear edge."""
    return high * np.clip((time - at) / rise_time, 0, 1)


def column_run(path, conversions, slope=0.625e6, pixel_reset=1.5, step=0.5e-9, ramp_slope=None, cmp_falls=False,
               dout_override=None, overrange=(), reset_counts=21.3, cmp_high=()):
    """Write a run of the given conversions, each a pixel drop in volts; return the true codes.

    Each conversion: ramp released on clock edge k0 (reset window) and k0 + 100 (signal window),
    decisions after a reset phase of reset_counts counts plus 3.7 ns of comparator delay.
    cmp_high: (conversion, window, since, until) with window 0 (reset) or 1 (signal): CMP also held high
    from since to until seconds after that window's opening edge, crossing half swing at both.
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
        for conversion, window, since, until in cmp_high:
            if conversion == index:
                at = starts[window] - 0.5e-9
                cmp = np.maximum(cmp, edge(time, at + since) - edge(time, at + until))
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


BUS_BITS = 12


def array_run(path, steps_by_row, columns=4, lines=None, slope=0.625e6, pixel_reset=1.5, line_start=0.2,
              reset_counts=12.3, delay=3.7e-9, code_offsets=None, overrange=(), start_offsets=None, missing_word=None,
              sleep_until=None, cmp_high_until=None):
    """Write an array run, a row of pixel drops (volts, one a column) per conversion; return the true codes by row.

    Clock of 10 ns sampled every 1 ns, edges exactly on the samples. Each row, from clock b: the reset window
    opens on edge b + 5 for 40 counts, the pixels drop on b + 50, the signal window opens on b + 55 for 80
    counts, DONE rises on b + 140, and from b + 141 BUS_VALID is high one clock a column, column 0 first.
    Decisions fall reset_counts counts plus delay into the reset window, and as far into the signal window
    plus the drop over the slope. lines: line node of each column (default one each).
    code_offsets: {column: counts} added to that column's word on the bus in every row.
    overrange: (row, column) pairs with BUS_OVR set. missing_word: (row, column) left off the bus.
    start_offsets: {column: lsb} by which the column's line node sits higher from the close of the reset
    window through the signal window.
    reset_counts: one value, or one a row. sleep_until: SLEEP high from the start, falling there (half swing).
    cmp_high_until: {(row, column): s} CMP also high from 3 ns before the reset window opens until s into it.
    """
    lines = list(range(columns)) if lines is None else list(lines)
    assert len(lines) == columns and all(len(row) == columns for row in steps_by_row)
    samples, step = 10, PERIOD / 10
    row_clocks = 150 + columns
    clocks = 5 + row_clocks * len(steps_by_row) + 5
    index = np.arange(clocks * samples + 1)
    time = index * step
    phase = index % samples
    clock = np.where(phase < 5, VDD, 0.0)
    clock[(phase == 0) | (phase == 5)] = VDD / 2
    lsb = slope * PERIOD
    node_offset = {node: 0.0 for node in lines}
    for column, offset in (start_offsets or {}).items():
        node_offset[lines[column]] += offset * lsb
    ramp_rst = np.full_like(time, VDD)
    done = np.zeros_like(time)
    line = {node: np.full_like(time, line_start) for node in node_offset}
    cmp = np.zeros((columns, len(time)))
    pix = np.full((columns, len(time)), float(pixel_reset))
    bus = np.zeros((BUS_BITS, len(time)))
    bus_valid = np.zeros_like(time)
    bus_ovr = np.zeros_like(time)

    def held(clock_from, clock_to):
        """Samples from just after edge clock_from to edge clock_to."""
        return (index > clock_from * samples) & (index <= clock_to * samples)

    codes = []
    for row, steps in enumerate(steps_by_row):
        base = 5 + row_clocks * row
        windows = [(base + 5, base + 45), (base + 55, base + 135)]
        for opens, closes in windows:
            ramp_rst -= edge(time, opens * PERIOD, 2 * step) - edge(time, closes * PERIOD, 2 * step)
        for node, offset in node_offset.items():
            line[node][(index >= windows[0][1] * samples) & (index < windows[1][1] * samples)] += offset
            for opens, closes in windows:
                inside = (index >= opens * samples) & (index < closes * samples)
                line[node][inside] += slope * (index[inside] - opens * samples) * step
        done += edge(time, (base + 140) * PERIOD, 2 * step) - edge(time, (base + 143) * PERIOD, 2 * step)
        found = []
        for column, drop in enumerate(steps):
            pix[column] -= edge(time, (base + 50) * PERIOD, 5 * step, drop)
            pix[column] += edge(time, (base + 145 + columns) * PERIOD, 5 * step, drop)
            counts = reset_counts[row] if isinstance(reset_counts, (list, tuple)) else reset_counts
            into = counts * PERIOD + delay
            decisions = [windows[0][0] * PERIOD + into, windows[1][0] * PERIOD + into + drop / slope]
            counted = []
            for (opens, closes), decision in zip(windows, decisions):
                assert opens * PERIOD < decision < (closes - 1) * PERIOD, "decision outside its window"
                # a 2 ns edge that crosses VDD/2 at the decision; low again as the window closes
                cmp[column] += edge(time, decision - step, 2 * step) - edge(time, closes * PERIOD, 2 * step)
                counted.append(int(np.floor((decision - opens * PERIOD) / PERIOD)))
            found.append(counted[1] - counted[0])
            if (row, column) in (cmp_high_until or {}):
                opens = windows[0][0] * PERIOD
                until = opens + cmp_high_until[row, column]
                stale = edge(time, opens - 3e-9 - step, 2 * step) - edge(time, until - step, 2 * step)
                cmp[column] = np.maximum(cmp[column], stale)
        codes.append(found)
        slot = base + 141
        for column, code in enumerate(found):
            if missing_word == (row, column):
                continue
            word = (code + (code_offsets or {}).get(column, 0)) % (1 << BUS_BITS)
            on = held(slot, slot + 1)
            bus_valid[on] = VDD
            bus_ovr[on] = VDD if (row, column) in overrange else 0.0
            for bit in range(BUS_BITS):
                bus[bit][on] = VDD * (word >> bit & 1)
            slot += 1
    names = (["time", "clk", "ramp_rst", "done", "bus_valid", "bus_ovr"] + [f"bus{bit}" for bit in range(BUS_BITS)]
             + [f"cmp{k}" for k in range(columns)] + [f"pix{k}" for k in range(columns)]
             + [f"line{node}" for node in sorted(line)])
    data = [time, clock, ramp_rst, done, bus_valid, bus_ovr, *bus, *cmp, *pix, *(line[node] for node in sorted(line))]
    if sleep_until is not None:
        names.append("sleep")
        data.append(VDD - edge(time, sleep_until - step, 2 * step))
    with open(path, "w") as out:
        out.write(" ".join(names[:1] + [f"v({name})" for name in names[1:]]) + "\n")
        np.savetxt(out, np.array(data).T, fmt="%.9e")
    return codes



def streak_run(path, codes_by_row, reset_counts=None, line_nodes=("line0", "line8"), slope=78.125e3, line_start=0.2,
               start_offsets=None, cmp_high=None, early_release=None):
    """Write a nominal-slope array run, a row of real codes (counts, one a column) per conversion.

    Clock of 10 ns sampled every 1 ns, edges exactly on the samples. Each row, from clock b: RAMP_RST
    releases the pre-ramp on edge b + 2 for 4 counts, the reset window on b + 10 for 40 counts and the
    signal window on b + 60 for 80 counts. Column k's CMP rises (half swing) reset_counts[k] counts into
    the reset window and that plus its code into the signal window, and falls as each window closes.
    start_offsets: {(row, node): lsb} by which the line node sits higher from the close of the reset
    window through the signal window. cmp_high: {(row, column, window): s}, window 0 (reset) or 1
    (signal): CMP also high from 3 ns before that window opens until s into it.
    early_release: time of one more RAMP_RST release, one count long (the logic's own reset).
    """
    columns = len(codes_by_row[0])
    reset_counts = [12.3 + 0.17 * column for column in range(columns)] if reset_counts is None else reset_counts
    samples, step = 10, PERIOD / 10
    row_clocks = 150
    index = np.arange((5 + row_clocks * len(codes_by_row) + 5) * samples + 1)
    time = index * step
    phase = index % samples
    clock = np.where(phase < 5, VDD, 0.0)
    clock[(phase == 0) | (phase == 5)] = VDD / 2
    lsb = slope * PERIOD
    ramp_rst = np.full_like(time, VDD)
    if early_release is not None:
        ramp_rst -= edge(time, early_release, 2 * step) - edge(time, early_release + PERIOD, 2 * step)
    line = {node: np.full_like(time, line_start) for node in line_nodes}
    cmp = np.zeros((columns, len(time)))
    for row, codes in enumerate(codes_by_row):
        base = 5 + row_clocks * row
        ramps = [(base + 2, base + 6), (base + 10, base + 50), (base + 60, base + 140)]
        for opens, closes in ramps:
            ramp_rst -= edge(time, opens * PERIOD, 2 * step) - edge(time, closes * PERIOD, 2 * step)
            inside = (index >= opens * samples) & (index < closes * samples)
            for node in line:
                line[node][inside] += slope * (index[inside] - opens * samples) * step
        windows = ramps[1:]
        for node in line:
            offset = (start_offsets or {}).get((row, node), 0.0) * lsb
            line[node][(index >= windows[0][1] * samples) & (index < windows[1][1] * samples)] += offset
        for column, code in enumerate(codes):
            decisions = [reset_counts[column], reset_counts[column] + code]
            for window, ((opens, closes), counts) in enumerate(zip(windows, decisions)):
                decision = (opens + counts) * PERIOD
                assert opens * PERIOD < decision < (closes - 1) * PERIOD, "decision outside its window"
                cmp[column] += edge(time, decision - step, 2 * step) - edge(time, closes * PERIOD, 2 * step)
                if (row, column, window) in (cmp_high or {}):
                    since, until = opens * PERIOD - 3e-9, opens * PERIOD + cmp_high[row, column, window]
                    stale = edge(time, since - step, 2 * step) - edge(time, until - step, 2 * step)
                    cmp[column] = np.maximum(cmp[column], stale)
    names = ["time", "clk", "ramp_rst"] + [f"cmp{column}" for column in range(columns)] + list(line)
    data = [time, clock, ramp_rst, *cmp, *line.values()]
    with open(path, "w") as out:
        out.write(" ".join(names[:1] + [f"v({name})" for name in names[1:]]) + "\n")
        np.savetxt(out, np.array(data).T, fmt="%.9e")
