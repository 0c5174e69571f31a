"""CDS codes of the array's simulated columns, read from the bus, against a prediction each.

The table holds the shared clock, RAMP_RST, DONE and the bus (BUS_VALID, BUS_OVR, BUS0..11), and
for column k its comparator output cmpk, its pixel pixk and the ramp line where it sits. Rows are
read from the bus in order: a row is a run of BUS_VALID clocks, column 0 first. Each column's
code is then held to the column's own prediction on the clock grid (cds_codes, R8), with the line
at that column as its ramp. Beside the code error, the start-level difference of A1: the line at
the column when the signal window opens minus when the reset window opens, in LSB of the slope
that follows.
"""

import argparse
import sys

import numpy as np

try:
    from . import cds_codes, waveform
except ImportError:
    import cds_codes
    import waveform

BITS = 12


def bus_rows(table, vdd, columns):
    """Words on the bus, sampled mid-period after each rising clock edge, grouped into rows."""
    time, half = table["time"], vdd / 2
    edges = waveform.crossings(time, waveform.column(table, "clk"), half, "rise")
    period = float(np.median(np.diff(edges)))
    rows, current = [], []
    for edge in edges:
        sample = edge + period / 2
        if sample > time[-1]:
            break
        valid = waveform.value_at(time, waveform.column(table, "bus_valid"), sample) > half
        if not valid:
            if current:
                rows.append(current)
                current = []
            continue
        bits = [waveform.value_at(time, waveform.column(table, f"bus{bit}"), sample) > half for bit in range(BITS)]
        overrange = waveform.value_at(time, waveform.column(table, "bus_ovr"), sample) > half
        current.append((cds_codes.decode(bits), overrange))
    if current:
        rows.append(current)
    for index, row in enumerate(rows):
        if len(row) != columns:
            raise waveform.WaveformError(f"bus row {index + 1} holds {len(row)} words, want {columns}")
    return rows


def column_table(table, vdd, line, column, rows):
    """One column's signals under the names cds_codes reads, its DOUT and OVR from the bus rows."""
    time, half = table["time"], vdd / 2
    done_edges = waveform.crossings(time, waveform.column(table, "done"), half, "rise")
    if len(done_edges) != len(rows):
        raise waveform.WaveformError(f"{len(done_edges)} DONE edges but {len(rows)} rows on the bus")
    view = {name: table[name] for name in ("time", "clk", "ramp_rst", "done")}
    view["cmp"] = waveform.column(table, f"cmp{column}")
    view["pix"] = waveform.column(table, f"pix{column}")
    view["ramp"] = waveform.column(table, f"line{line}")
    view["ovr"] = np.zeros_like(time)
    bits = np.zeros((BITS, len(time)))
    for done, row in zip(done_edges, rows):
        code, overrange = row[column]
        held = time >= done - 1e-9
        view["ovr"][held] = vdd if overrange else 0.0
        for bit in range(BITS):
            bits[bit][held] = vdd * ((code % (1 << BITS)) >> bit & 1)
    for bit in range(BITS):
        view[f"dout{bit}"] = bits[bit]
    return view


def start_difference(view, one, slope, period):
    """Line at the signal window's opening minus at the reset window's, in LSB."""
    time, ramp = view["time"], view["ramp"]
    lsb = slope * period
    return (waveform.value_at(time, ramp, one.signal_start) - waveform.value_at(time, ramp, one.reset_start)) / lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--lines", type=int, nargs="+", required=True, help="line node of each column, column 0 first")
    parser.add_argument("--rows", type=int, required=True, help="rows the run must finish")
    args = parser.parse_args(argv)
    lines, worst_error, worst_start, faults = [], 0, 0.0, []
    try:
        table = waveform.read_table(args.table)
        rows = bus_rows(table, args.vdd, len(args.lines))
        if len(rows) != args.rows:
            raise waveform.WaveformError(f"{len(rows)} rows read from the bus, {args.rows} were expected")
        for column, line in enumerate(args.lines):
            view = column_table(table, args.vdd, line, column, rows)
            conversions, slope = cds_codes.measure(view, args.vdd, "", 0, None)
            edges = waveform.crossings(view["time"], view["clk"], args.vdd / 2, "rise")
            period = float(np.median(np.diff(edges)))
            for one in conversions:
                lines.append(f"c{column}_dout_{one.index} = {one.dout}")
                if one.fault:
                    faults.append(f"column {column} row {one.index}: {one.fault}")
                    continue
                difference = start_difference(view, one, slope, period)
                lines.append(f"c{column}_real_error_{one.index}_lsb = {one.real_error:.4f}")
                lines.append(f"c{column}_start_diff_{one.index}_lsb = {difference:.4f}")
                worst_error = max(worst_error, one.error)
                worst_start = max(worst_start, difference, key=abs)
    except waveform.WaveformError as error:
        print(f"array_codes: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if faults:
        print(f"# code_error_lsb and start_diff_lsb not printed: {'; '.join(faults)}")
    else:
        print(f"code_error_lsb = {worst_error}")
        print(f"start_diff_lsb = {worst_start:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
