"""Fits of the real-number model's parameters to block simulations, and the model's linearity.

The equations are the model's own (model/ramp_gen_model.sv, model/comparator_model.sv):

- ramp, free:  dV/dt = S0 (1 + K1 V + K2 V^2), one set for each mode; held at V_RST in reset,
  which it approaches with TAU_RST.
- comparator: after the auto-zero has held RAMP_AZ and PIX_AZ, CMP rises TD after RAMP reaches
  RAMP_AZ + VTH0 + VTH1 (PIX - 1.5 V) - GAIN_PIX (PIX - PIX_AZ).

Times are in ns and levels in V, as the model reads them.
"""

import dataclasses
import math

import numpy as np

try:
    from . import waveform
except ImportError:
    import waveform

NS = 1e-9
PIX_REF = 1.5
# slope segments of a free ramp, and the part of each end left out (the release's step, the reset)
SEGMENTS = 40
SKIP_START_NS = 30.0
SKIP_END_NS = 10.0
# the top of the fitted range: above a signal window's highest decision in either mode
FIT_TOP_V = 1.1


@dataclasses.dataclass
class RampFit:
    s0: float          # V/ns
    k1: float          # 1/V
    k2: float          # 1/V^2
    v_rst: float       # V
    levels: np.ndarray   # segment mid levels, V
    slopes: np.ndarray   # segment slopes, V/ns
    rms_error: float   # of the slope fit, relative to S0
    f_az: float = math.nan      # slope with the auto-zero closed over the slope with G1 floating
    dv_rel: float = math.nan    # V, step as the reset switch opens
    dv_hold: float = math.nan   # V, step as the source is steered off a free ramp
    a_wake: float = math.nan    # the slope's shortfall just after wake-up, relative
    tau_wake: float = math.nan  # ns, its time constant from SLEEP falling

    def slope(self, v):
        return self.s0 * (1.0 + self.k1 * v + self.k2 * v * v)

    def integrate(self, v0, duration_ns, steps=200):
        """The free ramp with G1 floating, duration_ns after it stood at v0 (Runge-Kutta)."""
        v, h = v0, duration_ns / steps
        for _ in range(steps):
            a = self.slope(v)
            b = self.slope(v + h / 2 * a)
            c = self.slope(v + h / 2 * b)
            d = self.slope(v + h * c)
            v += h / 6 * (a + 2 * b + 2 * c + d)
        return v


def segment_slopes(time, ramp, start, stop, segments=SEGMENTS, top=FIT_TOP_V):
    """Mid levels and least-squares slopes (V/ns) of equal time segments of one free ramp, to top."""
    edges = np.linspace(start, stop, segments + 1)
    levels, slopes = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 3:
            raise waveform.WaveformError(f"too few points between {begin:g} and {end:g} s for a slope")
        slope, offset = np.polyfit(time[inside] - begin, ramp[inside], 1)
        level = offset + slope * (end - begin) / 2
        if level > top:
            break
        levels.append(level)
        slopes.append(slope * NS)
    if len(levels) < 5:
        raise waveform.WaveformError(f"the ramp from {start:g} s has fewer than five segments below {top} V")
    return np.array(levels), np.array(slopes)


def fit_slope(levels, slopes):
    """S0, K1, K2 of slope = S0 (1 + K1 V + K2 V^2), least squares, and the relative rms error."""
    if np.ptp(levels) < 0.1:
        raise waveform.WaveformError(f"the ramp spans {np.ptp(levels):g} V: too little for its slope curve")
    c2, c1, c0 = np.polyfit(levels, slopes, 2)
    if not c0 > 0:
        raise waveform.WaveformError(f"the fitted slope at 0 V is {c0:g} V/ns: the ramp does not rise")
    error = slopes - np.polyval([c2, c1, c0], levels)
    return c0, c1 / c0, c2 / c0, float(np.sqrt(np.mean(error ** 2)) / c0)


def fit_wake(times, ratios, taus=np.geomspace(5.0, 2000.0, 400)):
    """F, A, TAU of ratio = F (1 - A exp(-t / TAU)), least squares with TAU on a grid (t in ns)."""
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
        (c0, c1), *_ = np.linalg.lstsq(basis, ratios, rcond=None)
        error = float(np.sum((ratios - basis @ [c0, c1]) ** 2))
        if best is None or error < best[0]:
            best = (error, c0, c1, tau)
    _, c0, c1, tau = best
    if not c0 > 0:
        raise waveform.WaveformError("the settled slope ratio of the pre-ramp is not positive")
    return float(c0), float(-c1 / c0), float(tau)


# segments of the pre-ramp, which shows the source settling from its wake-up
WAKE_SEGMENTS = 40
# the release step is read over this part of a ramp's start (ns), the hold step this long after it
RELEASE_WINDOW_NS = (20.0, 100.0)
HOLD_AFTER_NS = 20.0


def fit_ramp(table, vdd, mode):
    """RampFit of one mode's run of the ramp_slope deck (mode True: eightfold).

    The run has a pre-ramp with the auto-zero closed that starts 120 ns after a wake-up and ends in
    a hold, and a ramp with G1 floating that ends in a reset. The second gives the slope curve, the
    reset level and the release step; the first, its slope against that curve as the source
    settles from its wake-up, and the hold step.
    """
    time = table["time"]
    col = lambda name: waveform.column(table, name)
    ramp = col("ramp")
    half = vdd / 2
    if np.any((col("x8") > half) != mode):
        raise waveform.WaveformError(f"the run is not all in mode x8={int(mode)}")
    releases = waveform.crossings(time, col("ramp_rst"), half, "fall")
    resets = waveform.crossings(time, col("ramp_rst"), half, "rise")
    holds = waveform.crossings(time, col("ramp_en"), half, "fall")
    ramps = {}
    for release in releases:
        closed = waveform.value_at(time, col("az1"), release) > half
        if closed in ramps:
            raise waveform.WaveformError(f"two free ramps with the auto-zero {'closed' if closed else 'open'}")
        ends = [end for end in (waveform.first_after(resets, release), waveform.first_after(holds, release)) if end]
        if not ends:
            raise waveform.WaveformError(f"the ramp released at {release:g} s never ends")
        ramps[closed] = (release, min(ends))
    if set(ramps) != {False, True}:
        raise waveform.WaveformError(f"x8={int(mode)}: the run needs a ramp with the auto-zero closed and one open")
    release, stop = ramps[False]
    levels, slopes = segment_slopes(time, ramp, release + SKIP_START_NS * NS, stop - SKIP_END_NS * NS)
    s0, k1, k2, rms = fit_slope(levels, slopes)
    before = (time >= release - 100 * NS) & (time <= release - 5 * NS)
    if np.count_nonzero(before) < 2:
        raise waveform.WaveformError(f"no reset level before the release at {release:g} s")
    fit = RampFit(s0, k1, k2, float(np.mean(ramp[before])), levels, slopes, rms)
    steps = [waveform.value_at(time, ramp, release + t * NS) - fit.integrate(fit.v_rst, t)
             for t in np.linspace(*RELEASE_WINDOW_NS, 9)]
    fit.dv_rel = float(np.mean(steps))
    # the pre-ramp: its slope against the curve as the source settles, and the hold step
    start, hold = ramps[True]
    if waveform.first_after(holds, start) != hold:
        raise waveform.WaveformError(f"x8={int(mode)}: the pre-ramp does not end in a hold")
    wakes = waveform.crossings(time, col("sleep"), half, "fall")
    wake = wakes[wakes < start]
    if not len(wake):
        raise waveform.WaveformError(f"x8={int(mode)}: the pre-ramp does not follow a wake-up")
    first, last = start + SKIP_START_NS * NS, hold - SKIP_END_NS * NS
    closed_levels, closed_slopes = segment_slopes(time, ramp, first, last, segments=WAKE_SEGMENTS, top=math.inf)
    mids = (first + (np.arange(WAKE_SEGMENTS) + 0.5) * (last - first) / WAKE_SEGMENTS - wake[-1]) / NS
    fit.f_az, fit.a_wake, fit.tau_wake = fit_wake(mids[:len(closed_levels)], closed_slopes / fit.slope(closed_levels))
    tail = (time >= hold - 200 * NS) & (time <= hold - 5 * NS)
    if np.count_nonzero(tail) < 3:
        raise waveform.WaveformError(f"too few points before the hold at {hold:g} s")
    # the free ramp carried on to the hold by a parabola through its last 200 ns
    curve = np.polyfit((time[tail] - hold) / NS, ramp[tail], 2)
    fit.dv_hold = waveform.value_at(time, ramp, hold + HOLD_AFTER_NS * NS) - float(curve[2])
    return fit


def reset_time_constant(table, vdd, v_rst):
    """ns for RAMP to fall to 1/e of its distance from V_RST after the reset that finds it highest."""
    time = table["time"]
    ramp = waveform.column(table, "ramp")
    resets = waveform.crossings(time, waveform.column(table, "ramp_rst"), vdd / 2, "rise")
    if not len(resets):
        raise waveform.WaveformError("the ramp is never reset")
    start = max(resets, key=lambda when: waveform.value_at(time, ramp, when))
    top = waveform.value_at(time, ramp, start)
    if not top - v_rst > 0.1:
        raise waveform.WaveformError(f"the ramp stands at {top:g} V when reset: too low for a time constant")
    after = time > start
    level = v_rst + (top - v_rst) / math.e
    falls = waveform.crossings(time[after], ramp[after], level, "fall")
    if not len(falls):
        raise waveform.WaveformError("the ramp does not fall back after its reset")
    return (falls[0] - start) / NS


@dataclasses.dataclass
class Decision:
    conversion: int
    x8: bool
    ramp_az: float
    pix_az: float
    pix: float
    time: float        # CMP rise, s


def events(table, vdd):
    """Times of the auto-zero holds (AZ1 falling after the pre-ramp), the ramp's releases and CMP's rises."""
    time, half = table["time"], vdd / 2
    releases = waveform.crossings(time, waveform.column(table, "ramp_rst"), half, "fall")
    holds = waveform.auto_zero_holds(time, waveform.column(table, "az1"), releases, half)
    return holds, releases, waveform.crossings(time, waveform.column(table, "cmp"), half, "rise")


def decisions(table, vdd):
    """Every window's decision after each auto-zero (AZ1 falling), with the levels it held."""
    time = table["time"]
    half = vdd / 2
    col = lambda name: waveform.column(table, name)
    ramp, pix, cmp = col("ramp"), col("pix"), col("cmp")
    holds, releases, rises = events(table, vdd)
    found = []
    for index, hold in enumerate(holds):
        end = holds[index + 1] if index + 1 < len(holds) else time[-1]
        windows = releases[(releases > hold) & (releases < end)][:2]
        if len(windows) != 2:
            raise waveform.WaveformError(f"auto-zero at {hold:g} s: {len(windows)} windows follow, 2 expected")
        ramp_az = waveform.value_at(time, ramp, hold)
        pix_az = waveform.value_at(time, pix, hold)
        for number, start in enumerate(windows):
            stop = windows[1] if number == 0 else end
            if waveform.value_at(time, cmp, start) > half:
                raise waveform.WaveformError(f"window at {start:g} s: CMP is high when it opens")
            decision = waveform.first_after(rises, start, stop)
            if decision is None:
                raise waveform.WaveformError(f"window at {start:g} s: CMP never rises")
            found.append(Decision(index, waveform.value_at(time, col("x8_r"), start) > half,
                                  ramp_az, pix_az, waveform.value_at(time, pix, decision), decision))
    if not found:
        raise waveform.WaveformError("the run holds no auto-zero followed by its windows")
    return found


@dataclasses.dataclass
class ComparatorFit:
    td: float          # ns
    vth0: float        # V, ramp-referred
    vth1: float        # V/V
    gain_pix: float    # V/V
    rms_error: float   # V, ramp-referred, of the decision levels
    count: int


def solve_levels(table, found, td):
    """Least squares of VTH0, VTH1, GAIN_PIX for one TD (ns); returns them and the rms residual."""
    time, ramp = table["time"], waveform.column(table, "ramp")
    rows, rhs = [], []
    for one in found:
        level = waveform.value_at(time, ramp, one.time - td * NS)
        # RAMP(t_cmp - TD) - RAMP_AZ = VTH0 + VTH1 (PIX - 1.5) - GAIN_PIX (PIX - PIX_AZ)
        rows.append([1.0, one.pix - PIX_REF, -(one.pix - one.pix_az)])
        rhs.append(level - one.ramp_az)
    rows, rhs = np.array(rows), np.array(rhs)
    solution, *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    residual = rhs - rows @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def fit_comparator(table, vdd, skip=1, td_max=400.0):
    """ComparatorFit over the decisions of every conversion after the first skip ones."""
    found = [one for one in decisions(table, vdd) if one.conversion >= skip]
    if len({one.x8 for one in found}) != 2:
        raise waveform.WaveformError("the delay fit needs decisions at both slopes")
    if len(found) < 6:
        raise waveform.WaveformError(f"{len(found)} decisions: too few for four parameters")
    # TD on a 0.1 ns grid: the residual is smooth, and a grid has no starting point to depend on
    grid = np.arange(0.0, td_max, 0.1)
    errors = [solve_levels(table, found, td)[1] for td in grid]
    best = int(np.argmin(errors))
    if best == 0 or best == len(grid) - 1:
        raise waveform.WaveformError(f"the delay fit ends at the edge of its range, TD = {grid[best]:.1f} ns")
    (vth0, vth1, gain), rms = solve_levels(table, found, grid[best])
    return ComparatorFit(float(grid[best]), float(vth0), float(vth1), float(gain), rms, len(found))


def coupling_gains(table, vdd):
    """G1's gains from RAMP and from PIX in the first fitted conversion, for the record."""
    time = table["time"]
    g1, ramp, pix = (waveform.column(table, name) for name in ("g1", "ramp", "pix"))
    holds, releases, rises = events(table, vdd)
    if len(holds) < 2:
        raise waveform.WaveformError("fewer than two auto-zeros: no conversion after the wake-up one")
    reset_open, signal_open = releases[releases > holds[1]][:2]
    decision = waveform.first_after(rises, reset_open, signal_open)
    if decision is None:
        raise waveform.WaveformError("no reset decision in the second conversion")
    inside = (time > reset_open + 20 * NS) & (time < decision - 60 * NS)
    if np.count_nonzero(inside) < 3:
        raise waveform.WaveformError("too few points of the reset ramp before its decision")
    alpha_ramp = float(np.polyfit(ramp[inside], g1[inside], 1)[0])
    before_reset, before_signal = reset_open - 5 * NS, signal_open - 5 * NS
    d_pix = waveform.value_at(time, pix, before_signal) - waveform.value_at(time, pix, before_reset)
    if abs(d_pix) < 0.05:
        raise waveform.WaveformError(f"the pixel step is {d_pix:g} V: too small for its coupling gain")
    d_g1 = waveform.value_at(time, g1, before_signal) - waveform.value_at(time, g1, before_reset)
    d_ramp = waveform.value_at(time, ramp, before_signal) - waveform.value_at(time, ramp, before_reset)
    alpha_pix = (d_g1 - alpha_ramp * d_ramp) / d_pix
    return alpha_ramp, alpha_pix


@dataclasses.dataclass
class Conversion:
    index: int
    x8: bool
    dout: int
    ovr: bool
    reset_open: float       # ns
    reset_decision: float   # ns, -1: none
    signal_open: float
    signal_decision: float


def read_model_run(text, expected):
    """The conversion lines of column_model_tb's output; their count must be expected."""
    found, total = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["conversion"]:
            try:
                keys = words[2::2]
                values = dict(zip(keys, words[3::2]))
                if keys != ["x8", "dout", "ovr", "reset_open", "reset_decision", "signal_open", "signal_decision"]:
                    raise ValueError(keys)
                found.append(Conversion(int(words[1]), values["x8"] == "1", int(values["dout"]),
                                        values["ovr"] == "1", float(values["reset_open"]),
                                        float(values["reset_decision"]), float(values["signal_open"]),
                                        float(values["signal_decision"])))
            except (ValueError, IndexError, KeyError):
                raise waveform.WaveformError(f"model run: unreadable line {line!r}") from None
        elif words[:2] == ["conversions", "="]:
            try:
                total = int(words[2])
            except (ValueError, IndexError):
                raise waveform.WaveformError(f"model run: unreadable line {line!r}") from None
    if total is None:
        raise waveform.WaveformError("model run: no 'conversions =' line, the run did not finish")
    if total != expected or len(found) != expected:
        raise waveform.WaveformError(f"model run: {len(found)} conversions read, {total} reported, {expected} expected")
    return found


def real_code(one, period_ns=10.0):
    """The CDS code before quantisation: signal count less reset count, in clock periods."""
    if one.reset_decision < 0 or one.signal_decision < 0:
        raise waveform.WaveformError(f"model conversion {one.index}: a window has no decision")
    return ((one.signal_decision - one.signal_open) - (one.reset_decision - one.reset_open)) / period_ns


def endpoint_inl(codes):
    """Worst deviation (LSB) of a transfer sampled at equal input steps from the line through its ends."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 3:
        raise waveform.WaveformError("an INL needs at least three points")
    line = np.linspace(codes[0], codes[-1], len(codes))
    return float(np.max(np.abs(codes - line)))


def best_fit_inl(codes):
    """Worst deviation (LSB) from the least-squares line of the transfer."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 3:
        raise waveform.WaveformError("an INL needs at least three points")
    steps = np.arange(len(codes))
    line = np.polyval(np.polyfit(steps, codes, 1), steps)
    return float(np.max(np.abs(codes - line)))
