import numpy as np
import pytest

from scripts import comp_delay

PERIOD, HOLD_AT, WINDOW_AT, WINDOW = 1.2e-6, 0.33e-6, 0.44e-6, 0.64e-6


def run(path, delays, slope=78.125e3, held=0.0125, cmp_high_at_open=False):
    """Ramps that pass the held level 16 counts after release, and CMP that follows by the given delays."""
    time = np.arange(0, PERIOD * len(delays), 0.2e-9)
    ramp = np.zeros_like(time)
    cmp = np.zeros_like(time)
    pix = np.zeros_like(time)
    for index, delay in enumerate(delays):
        start = index * PERIOD
        inside = (time >= start + 0.12e-6) & (time < start + 0.28e-6)
        ramp[inside] = slope * (time[inside] - start - 0.12e-6)
        inside = (time >= start + 0.28e-6) & (time < start + 0.36e-6)
        ramp[inside] = held
        inside = (time >= start + WINDOW_AT) & (time < start + WINDOW_AT + WINDOW)
        ramp[inside] = slope * (time[inside] - start - WINDOW_AT)
        crossing = start + WINDOW_AT + held / slope
        cmp[(time >= crossing + delay) & (time < start + WINDOW_AT + WINDOW)] = 1.8
        if cmp_high_at_open:
            cmp[(time >= start + WINDOW_AT - 5e-9) & (time < start + WINDOW_AT + 5e-9)] = 1.8
        pix[(time >= start) & (time < start + PERIOD)] = 0.4 + 0.2 * index
    with open(path, "w") as out:
        out.write("time ramp cmp pix\n")
        np.savetxt(out, np.array([time, ramp, cmp, pix]).T, fmt="%.9e")
    return str(path)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def call(table, levels):
    return comp_delay.main([table, "--vdd", "1.8", "--period", str(PERIOD), "--hold-at", str(HOLD_AT), "--window-at", str(WINDOW_AT),
                            "--window", str(WINDOW), "--levels", str(levels)])


@pytest.mark.parametrize("delays", [[5e-9, 8e-9, 6e-9], [8e-9, 6e-9, 5e-9]])
def test_spread_in_either_order(tmp_path, capsys, delays):
    assert call(run(tmp_path / "run.txt", delays), 3) == 0
    found = figures(capsys)
    assert found["delay_spread_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["delay_max_ns"] == pytest.approx(8.0, abs=0.15)
    assert found["delay_1_ns"] == pytest.approx(delays[0] * 1e9, abs=0.15)
    assert found["pixel_3_v"] == pytest.approx(0.8)


def test_offset_is_the_overshoot_at_the_decision(tmp_path, capsys):
    assert call(run(tmp_path / "run.txt", [10e-9, 10e-9], slope=78.125e3), 2) == 0
    # 10 ns at 78.125 mV/us overshoots by 0.78 mV
    assert figures(capsys)["vos_mv"] == pytest.approx(0.78125, abs=0.01)


def test_stale_high_comparator_fails(tmp_path):
    assert call(run(tmp_path / "run.txt", [5e-9, 5e-9], cmp_high_at_open=True), 2) == 2


def test_missing_table_and_wrong_count_fail(tmp_path):
    assert call(str(tmp_path / "none.txt"), 2) == 2
    assert call(run(tmp_path / "run.txt", [5e-9, 5e-9]), 3) == 2
