"""Reading ngspice tables and finding events in them."""

import math
import re
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A table or a signal that cannot give the figure asked of it."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable table ({error})") from None
    if not header or len(rows) < 2:
        raise WaveformError(f"{path}: no data rows")
    # ngspice writes v(node) and i(source); the bare name serves
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names {names}")
    if rows.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: a value is not finite")
    table = dict(zip(names, rows.T))
    time = table[names[0]]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: the first column does not rise")
    table["time"] = time
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"the table has no column {name!r}: {sorted(table)}") from None


def crossings(time, values, level, edge="rise"):
    """Times at which values pass level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def first_after(times, start, stop=math.inf):
    """The first event in (start, stop], or None."""
    later = times[(times > start) & (times <= stop)]
    return float(later[0]) if len(later) else None


def last_before(times, when):
    earlier = times[times < when]
    if not len(earlier):
        raise WaveformError(f"no event before {when:g} s")
    return float(earlier[-1])


def slope(time, values, start, stop):
    """Least-squares slope of values over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3 or stop <= start:
        raise WaveformError(f"too few points between {start:g} and {stop:g} s for a slope")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def auto_zero_holds(time, az, releases, level):
    """Times at which the auto-zero switches open to hold: falls of an AZ line after the pre-ramp.

    The pre-ramp releases the ramp while the switches are closed, so a hold is a fall of AZ with
    a ramp release since AZ last rose. AZ also falls as a conversion starts from an awake idle,
    for the counts while the tail bias would come up after sleep; that fall holds nothing.
    """
    falls = crossings(time, az, level, "fall")
    rises = crossings(time, az, level, "rise")
    holds = []
    for fall in falls:
        earlier = rises[rises < fall]
        closed_since = earlier[-1] if len(earlier) else time[0]
        if np.any((releases > closed_since) & (releases < fall)):
            holds.append(fall)
    return np.array(holds)
