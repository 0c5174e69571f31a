import numpy as np
import pytest

from scripts import comp_delay

SLOPE = 78.125e3
STEP = 0.2e-9


def run(path, delays, cmp_high_at_open=False, level=0.003):
    """Conversions of two windows each: G1 - G2 crosses its auto-zero level 16 counts into each
    window, and CMP follows by the given delays, two a conversion."""
    period = 2.0e-6
    time = np.arange(0, period * len(delays) / 2, STEP)
    ramp, cmp, pix = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    az2, ramp_rst = np.zeros_like(time), np.full_like(time, 1.8)
    difference = np.full_like(time, level - 0.05)
    for conversion in range(len(delays) // 2):
        start = conversion * period
        # awake idle before the conversion, switches open for its first counts, then the
        # auto-zero, whose pre-ramp releases the ramp while the switches are closed
        az2[(time >= start - 0.08e-6) & (time < start)] = 1.8
        az2[(time >= start + 0.05e-6) & (time < start + 0.28e-6)] = 1.8
        pre = (time >= start + 0.12e-6) & (time < start + 0.28e-6)
        ramp[pre] = SLOPE * (time[pre] - start - 0.12e-6)
        ramp_rst[pre] = 0
        ramp[(time >= start + 0.28e-6) & (time < start + 0.36e-6)] = SLOPE * 0.16e-6
        difference[(time >= start) & (time < start + 0.28e-6)] = level
        for window, (opens, closes) in enumerate([(0.44e-6, 1.08e-6), (1.2e-6, 1.9e-6)]):
            inside = (time >= start + opens) & (time < start + closes)
            ramp_rst[inside] = 0
            ramp[inside] = SLOPE * (time[inside] - start - opens)
            crossing = start + opens + 0.16e-6
            difference[inside] = level + 0.5 * SLOPE * (time[inside] - crossing)
            cmp[(time >= crossing + delays[2 * conversion + window]) & (time < start + closes)] = 1.8
            pix[inside] = 1.5 - 0.3 * window
        if cmp_high_at_open:
            cmp[(time >= start + 0.43e-6) & (time < start + 0.45e-6)] = 1.8
    with open(path, "w") as out:
        out.write("time ramp cmp pix g1 g2 az2 ramp_rst\n")
        np.savetxt(out, np.array([time, ramp, cmp, pix, difference + 0.9, np.full_like(time, 0.9), az2, ramp_rst]).T, fmt="%.9e")
    return str(path)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("delays", [[130e-9, 154e-9, 131e-9, 150e-9], [154e-9, 130e-9, 150e-9, 131e-9]])
def test_spread_in_either_order(tmp_path, capsys, delays):
    assert comp_delay.main([run(tmp_path / "run.txt", delays), "--vdd", "1.8", "--windows", "4"]) == 0
    found = figures(capsys)
    assert found["delay_spread_ns"] == pytest.approx(24.0, abs=0.3)
    assert found["delay_max_ns"] == pytest.approx(154.0, abs=0.3)
    assert found["delay_2_ns"] == pytest.approx(delays[1] * 1e9, abs=0.3)
    assert found["pixel_2_v"] == pytest.approx(1.2)


def test_offset_is_the_ramp_overshoot_at_the_first_decision(tmp_path, capsys):
    assert comp_delay.main([run(tmp_path / "run.txt", [40e-9, 60e-9]), "--vdd", "1.8", "--windows", "2"]) == 0
    # 40 ns at 78.125 mV/us overshoots the held level by 3.125 mV
    assert figures(capsys)["vos_mv"] == pytest.approx(3.125, abs=0.05)


def test_auto_zero_level_is_taken_per_run(tmp_path, capsys):
    assert comp_delay.main([run(tmp_path / "run.txt", [40e-9, 60e-9], level=-0.004), "--vdd", "1.8", "--windows", "2"]) == 0
    assert figures(capsys)["delay_1_ns"] == pytest.approx(40.0, abs=0.3)


def test_stale_high_comparator_fails(tmp_path):
    assert comp_delay.main([run(tmp_path / "run.txt", [40e-9, 60e-9], cmp_high_at_open=True), "--vdd", "1.8", "--windows", "2"]) == 2


def test_missing_table_and_wrong_count_fail(tmp_path):
    assert comp_delay.main([str(tmp_path / "none.txt"), "--vdd", "1.8", "--windows", "2"]) == 2
    assert comp_delay.main([run(tmp_path / "run.txt", [40e-9, 60e-9]), "--vdd", "1.8", "--windows", "3"]) == 2
