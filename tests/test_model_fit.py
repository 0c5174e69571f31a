import math

import numpy as np
import pytest

from scripts import model_fit
from scripts.waveform import WaveformError

VDD = 1.8
NS = 1e-9


def free_ramp(time, start, v0, s0, k1, k2, factor=lambda t: 1.0):
    """RAMP of dV/dt = S0 (1 + K1 V + K2 V^2) factor(t) from v0 at start (S0 in V/ns), Runge-Kutta."""
    slope = lambda v, t: s0 * (1 + k1 * v + k2 * v * v) * factor(t) / NS
    out = np.empty_like(time)
    v, t = v0, start
    for index, now in enumerate(time):
        h = now - t
        if h > 0:
            a = slope(v, t)
            b = slope(v + h / 2 * a, t + h / 2)
            c = slope(v + h / 2 * b, t + h / 2)
            d = slope(v + h * c, t + h)
            v += h / 6 * (a + 2 * b + 2 * c + d)
            t = now
        out[index] = v
    return out


def logic(time, start_high, edges, width=0.5e-9):
    """A 0/VDD line that starts high or low and toggles at each edge, its 50% point on the edge."""
    points_t, points_v, level = [time[0]], [VDD if start_high else 0.0], start_high
    for edge in edges:
        points_t += [edge - width / 2, edge + width / 2]
        points_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    points_t.append(time[-1])
    points_v.append(VDD if level else 0.0)
    return np.interp(time, points_t, points_v)


def ramp_table(mode, slope=None, v_rst=None, tau=12.0, f_az=None, dv_rel=None, dv_hold=None, wake=None):
    """One mode's run of the ramp_slope deck, made by the model's equations: from a wake-up at
    0.5 us a pre-ramp with the auto-zero closed from 0.62 us that ends in a hold at 1.62 us, and a
    ramp with G1 floating from 2.42 us that ends in a reset (15.82 us; 4.42 us eightfold)."""
    s0, k1, k2 = slope or ((630e-6, -0.01, -0.1) if mode else (78e-6, -0.02, -0.05))
    level = v_rst if v_rst is not None else (1.5e-3 if mode else 0.2e-3)
    f_az = f_az or (0.97 if mode else 0.95)
    dv_rel = dv_rel if dv_rel is not None else (-0.2e-3 if mode else -0.4e-3)
    dv_hold = dv_hold if dv_hold is not None else (0.6e-3 if mode else 0.3e-3)
    a_wake, tau_wake = wake or ((1.3, 65.0) if mode else (1.5, 85.0))
    end = 4.42e-6 if mode else 15.82e-6
    time = np.arange(0, end + 0.3e-6, 0.5e-9)
    ramp = np.zeros_like(time)
    rst = logic(time, True, [0.62e-6, 1.92e-6, 2.42e-6, end])
    en = logic(time, False, [0.5e-6, 1.62e-6, 2.12e-6])
    az1 = logic(time, False, [0.5e-6, 1.74e-6])
    sleep = logic(time, True, [0.5e-6])
    x8_line = np.full_like(time, VDD if mode else 0.0)
    awake, pre, hold, reset, enable, release = 0.5e-6, 0.62e-6, 1.62e-6, 1.92e-6, 2.12e-6, 2.42e-6
    factor = lambda t: f_az * (1 - a_wake * math.exp(-(t - awake) / (tau_wake * NS)))
    ramp[(time >= awake) & (time < pre)] = level
    span = (time >= pre) & (time < hold)
    ramp[span] = free_ramp(time[span], pre, level + dv_rel, s0, k1, k2, factor)
    last = ramp[span][-1]
    held = last + s0 * factor(hold) * (1 + k1 * last + k2 * last * last) / NS * (hold - time[span][-1]) + dv_hold
    ramp[(time >= hold) & (time < reset)] = held
    back = (time >= reset) & (time < enable)
    ramp[back] = held * np.exp(-(time[back] - reset) / (tau * NS))
    ramp[(time >= enable) & (time < release)] = level
    span = (time >= release) & (time < end)
    ramp[span] = free_ramp(time[span], release, level + dv_rel, s0, k1, k2)
    top = ramp[span][-1]
    after = time >= end
    ramp[after] = level + (top - level) * np.exp(-(time[after] - end) / (tau * NS))
    return {"time": time, "ramp": ramp, "ramp_rst": rst, "ramp_en": en, "az1": az1, "x8": x8_line, "sleep": sleep}


def test_fit_ramp_recovers_both_modes():
    x1 = model_fit.fit_ramp(ramp_table(False), VDD, False)
    x8 = model_fit.fit_ramp(ramp_table(True), VDD, True)
    assert x1.s0 == pytest.approx(78e-6, rel=2e-3)
    assert x1.k1 == pytest.approx(-0.02, abs=2e-3)
    assert x1.k2 == pytest.approx(-0.05, abs=4e-3)
    assert x8.s0 == pytest.approx(630e-6, rel=2e-3)
    assert x8.k2 == pytest.approx(-0.1, abs=5e-3)
    assert x1.v_rst == pytest.approx(0.2e-3, abs=1e-6)
    assert x1.f_az == pytest.approx(0.95, abs=2e-3)
    assert x8.f_az == pytest.approx(0.97, abs=2e-3)
    assert x1.dv_rel == pytest.approx(-0.4e-3, abs=0.03e-3)
    assert x8.dv_rel == pytest.approx(-0.2e-3, abs=0.1e-3)
    assert x1.dv_hold == pytest.approx(0.3e-3, abs=0.03e-3)
    assert x8.dv_hold == pytest.approx(0.6e-3, abs=0.1e-3)
    assert x1.a_wake == pytest.approx(1.5, rel=0.05)
    assert x1.tau_wake == pytest.approx(85.0, rel=0.05)
    assert x8.a_wake == pytest.approx(1.3, rel=0.05)
    assert x8.tau_wake == pytest.approx(65.0, rel=0.05)


def test_fit_ramp_signs():
    # a slope rising with V, and steps of the other sign
    fit = model_fit.fit_ramp(ramp_table(False, slope=(80e-6, 0.03, 0.0), dv_rel=0.5e-3, dv_hold=-0.4e-3), VDD, False)
    assert fit.k1 == pytest.approx(0.03, abs=2e-3)
    assert fit.dv_rel == pytest.approx(0.5e-3, abs=0.05e-3)
    assert fit.dv_hold == pytest.approx(-0.4e-3, abs=0.05e-3)
    fit = model_fit.fit_ramp(ramp_table(True, slope=(600e-6, -0.03, 0.0), dv_rel=-0.5e-3, dv_hold=0.4e-3), VDD, True)
    assert fit.k1 == pytest.approx(-0.03, abs=2e-3)
    assert fit.dv_rel == pytest.approx(-0.5e-3, abs=0.1e-3)
    assert fit.dv_hold == pytest.approx(0.4e-3, abs=0.1e-3)


def test_fit_ramp_wake():
    fit = model_fit.fit_ramp(ramp_table(False, wake=(0.3, 200.0)), VDD, False)
    assert fit.a_wake == pytest.approx(0.3, rel=0.05)
    assert fit.tau_wake == pytest.approx(200.0, rel=0.05)
    fit = model_fit.fit_ramp(ramp_table(True, wake=(0.8, 40.0)), VDD, True)
    assert fit.a_wake == pytest.approx(0.8, rel=0.05)
    assert fit.tau_wake == pytest.approx(40.0, rel=0.05)


def test_fit_ramp_wrong_mode_fails():
    with pytest.raises(WaveformError):
        model_fit.fit_ramp(ramp_table(True), VDD, False)


def test_fit_ramp_needs_the_pre_ramp():
    table = ramp_table(False)
    table["az1"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        model_fit.fit_ramp(table, VDD, False)


def test_fit_ramp_flat_ramp_fails():
    table = ramp_table(False)
    table["ramp"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        model_fit.fit_ramp(table, VDD, False)


def test_reset_time_constant():
    for tau in (12.0, 30.0):
        assert model_fit.reset_time_constant(ramp_table(False, tau=tau), VDD, 0.2e-3) == pytest.approx(tau, rel=0.05)


def decision_table(td=70.0, vth0=5e-3, vth1=2e-3, gain=1.04, x1=78e-6, x8=630e-6):
    """Conversions made by the model's own equations: a wake-up one, two eightfold, two nominal."""
    step = 0.5e-9
    levels = [(1.5, 1.1, True), (1.8, 1.1, True), (1.2, 0.42, True), (1.8, 1.1, False), (1.2, 1.0, False)]
    time = np.arange(0, 5 * 16e-6, step)
    ramp, pix, cmp = np.zeros_like(time), np.full_like(time, 1.5), np.zeros_like(time)
    az1, rst, x8r = np.zeros_like(time), np.full_like(time, VDD), np.zeros_like(time)
    for index, (v_reset, v_signal, fast) in enumerate(levels):
        base = index * 16e-6
        slope = (x8 if fast else x1) / NS
        inside = (time >= base) & (time < base + 16e-6)
        x8r[inside] = VDD if fast else 0.0
        pix[inside] = v_reset
        # idle awake before the conversion, switches open for its first counts, then the
        # auto-zero with a pre-ramp released while the switches are closed
        az1[(time >= base - 0.4e-6) & (time < base)] = VDD
        az1[(time >= base + 0.05e-6) & (time < base + 0.3e-6)] = VDD
        rst[(time >= base + 0.1e-6) & (time < base + 0.25e-6)] = 0
        ramp_az = 0.01
        ramp[(time >= base) & (time < base + 0.5e-6)] = ramp_az
        tx = base + 1.5e-6
        pix[(time >= tx) & (time < base + 16e-6)] = v_signal
        for opens, closes in ((base + 0.5e-6, base + 1.2e-6), (base + 2.0e-6, base + 15.5e-6)):
            window = (time >= opens) & (time < closes)
            rst[window] = 0
            ramp[window] = slope * (time[window] - opens)
            level_pix = v_reset if opens < tx else v_signal
            trip = ramp_az + vth0 + vth1 * (level_pix - 1.5) - gain * (level_pix - v_reset)
            crossing = opens + trip / slope
            cmp[(time >= crossing + td * NS) & (time < closes)] = VDD
    return {"time": time, "ramp": ramp, "pix": pix, "cmp": cmp, "az1": az1, "ramp_rst": rst, "x8_r": x8r}


def test_fit_comparator_recovers_model():
    fit = model_fit.fit_comparator(decision_table(), VDD)
    assert fit.td == pytest.approx(70.0, abs=0.3)
    assert fit.vth0 == pytest.approx(5e-3, abs=0.1e-3)
    assert fit.vth1 == pytest.approx(2e-3, abs=0.3e-3)
    assert fit.gain_pix == pytest.approx(1.04, abs=2e-3)
    assert fit.count == 8


def test_fit_comparator_signs():
    fit = model_fit.fit_comparator(decision_table(td=140.0, vth0=-3e-3, vth1=-4e-3, gain=0.95), VDD)
    assert fit.td == pytest.approx(140.0, abs=0.3)
    assert fit.vth0 == pytest.approx(-3e-3, abs=0.1e-3)
    assert fit.vth1 == pytest.approx(-4e-3, abs=0.3e-3)
    assert fit.gain_pix == pytest.approx(0.95, abs=2e-3)


def test_fit_comparator_needs_both_slopes():
    table = decision_table()
    table["x8_r"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        model_fit.fit_comparator(table, VDD)


def test_fit_comparator_missing_decision_fails():
    table = decision_table()
    table["cmp"][table["time"] > 40e-6] = 0
    with pytest.raises(WaveformError):
        model_fit.fit_comparator(table, VDD)


LINE = ("conversion {i} x8 0 dout {d} ovr 0 reset_open 100.0000 reset_decision {r} "
        "signal_open 1000.0000 signal_decision {s}")


def test_read_model_run_and_codes():
    text = "\n".join([LINE.format(i=1, d=12, r="321.5000", s="1341.5000"),
                      LINE.format(i=2, d=0, r="321.5000", s="1221.5000"), "conversions = 2"])
    found = model_fit.read_model_run(text, 2)
    assert [one.dout for one in found] == [12, 0]
    assert model_fit.real_code(found[0]) == pytest.approx(12.0)
    assert model_fit.real_code(found[1]) == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    LINE.format(i=1, d=12, r="321.5", s="1341.5"),                                     # unfinished
    LINE.format(i=1, d=12, r="321.5", s="1341.5") + "\nconversions = 2",                # one missing
    LINE.format(i=1, d="x", r="321.5", s="1341.5") + "\nconversions = 1",               # garbled
    "conversion 1 x8 0 dout 3 ovr 0 reset_open 1.0\nconversions = 1",                   # cut short
])
def test_read_model_run_bad(text):
    with pytest.raises(WaveformError):
        model_fit.read_model_run(text, 1)


def test_real_code_without_decision_fails():
    one = model_fit.read_model_run(LINE.format(i=1, d=0, r="-1.0000", s="1341.5") + "\nconversions = 1", 1)[0]
    with pytest.raises(WaveformError):
        model_fit.real_code(one)


def bowed(amplitude, count=1024):
    k = np.arange(count)
    return 1.1 * k + 3 + amplitude * 4 * k * (count - 1 - k) / (count - 1) ** 2


def test_endpoint_inl_known_bow():
    assert model_fit.endpoint_inl(bowed(0.5)) == pytest.approx(0.5, abs=1e-3)
    assert model_fit.endpoint_inl(bowed(-0.5)) == pytest.approx(0.5, abs=1e-3)
    assert model_fit.endpoint_inl(bowed(1.0)) == pytest.approx(1.0, abs=1e-3)
    # the least-squares line halves a parabola's worst deviation, near enough
    assert model_fit.best_fit_inl(bowed(1.0)) == pytest.approx(2 / 3, abs=0.01)


def test_inl_finds_a_step_at_either_end():
    codes = np.arange(100, dtype=float)
    early, late = codes.copy(), codes.copy()
    early[10:] += 0.4
    late[90:] += 0.7
    assert model_fit.endpoint_inl(early) == pytest.approx(0.4 * 0.9, abs=0.01)
    assert model_fit.endpoint_inl(late) == pytest.approx(0.7 * 0.9, abs=0.01)


def test_inl_too_short_fails():
    with pytest.raises(WaveformError):
        model_fit.endpoint_inl([1.0, 2.0])


def test_read_model_run_garbled_count_fails():
    with pytest.raises(WaveformError):
        model_fit.read_model_run(LINE.format(i=1, d=12, r="321.5", s="1341.5") + "\nconversions = x", 1)


def test_hold_needs_a_pre_ramp():
    table = decision_table()
    holds, _, _ = model_fit.events(table, VDD)
    # one hold a conversion, at the switches' opening after the pre-ramp, never at the start
    assert len(holds) == 5
    assert all(abs(hold % 16e-6 - 0.3e-6) < 2e-9 for hold in holds)
