import math

import numpy as np
import pytest
from scipy.special import sici

from scripts import cds_noise

FREQUENCY = np.geomspace(1e-3, 1e9, 241)
T_FRAME = 10.0


def write(path, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, np.array([columns[name] for name in names]).T, fmt="%.9e")
    return str(path)


def run(tmp_path, capsys, gain=20.0, density=1e-6, current=1e-24, cr=6e-12, t_reset=210e-9, t_signal=10.45e-6, t_frame=T_FRAME,
        frequency=FREQUENCY, extra=()):
    band = np.where(frequency <= 1e6, density, 1e-15)
    current = np.broadcast_to(current, frequency.shape)
    comparator = write(tmp_path / "cmp.txt", {"frequency": frequency, "onoise": band, "gain": np.full_like(frequency, gain)})
    ramp = write(tmp_path / "ramp.txt", {"frequency": frequency, "inoise": current})
    code = cds_noise.main(["--comparator", comparator, "--ramp", ramp, "--cr", str(cr), "--temp", "27", "--t-reset", str(t_reset),
                           "--t-signal", str(t_signal), "--t-cds", "11e-6", "--t-frame", str(t_frame), *extra])
    out = capsys.readouterr().out
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_white_band_known_answer(tmp_path, capsys):
    code, found = run(tmp_path, capsys, current=1e-30)
    low = 1 / 22e-6
    expected = 1e-6 * math.sqrt(1e6 - low) / 20
    assert code == 0
    # The log-log edge of the band costs a little; a factor of two would not pass.
    assert found["comparator_decision_uv"] == pytest.approx(expected * 1e6, rel=0.05)
    assert found["comparator_share_uv"] == pytest.approx(math.sqrt(2) * found["comparator_decision_uv"], rel=1e-3)


def test_gain_divides(tmp_path, capsys):
    _, once = run(tmp_path, capsys, gain=10.0, current=1e-30)
    _, twice = run(tmp_path, capsys, gain=20.0, current=1e-30)
    assert once["comparator_decision_uv"] == pytest.approx(2 * twice["comparator_decision_uv"], rel=1e-3)


def test_white_ramp_current_known_answer(tmp_path, capsys):
    current, cr, t_reset, t_signal = 1e-13, 6e-12, 210e-9, 10.45e-6
    _, found = run(tmp_path, capsys, density=1e-15, current=current, cr=cr, t_reset=t_reset, t_signal=t_signal)
    accumulated = current ** 2 * (t_reset + t_signal) / (2 * cr ** 2)
    reset = 2 * 1.380649e-23 * 300.15 / cr
    assert found["ramp_reset_ktc_uv"] == pytest.approx(math.sqrt(reset) * 1e6, rel=1e-3)
    assert found["ramp_share_uv"] == pytest.approx(math.sqrt(accumulated + reset) * 1e6, rel=0.02)
    assert found["ramp_flicker_uv"] < 0.01 * found["ramp_share_uv"]
    assert found["cds_noise_uv"] == pytest.approx(math.hypot(found["ramp_share_uv"], found["comparator_share_uv"]), rel=1e-3)


def flicker_below(corner, at_1hz=1e-11, floor=1e-30):
    """A 1/f current density below corner and nothing above it."""
    return np.where(FREQUENCY <= corner, at_1hz / np.sqrt(FREQUENCY), floor)


def test_flicker_known_answer(tmp_path, capsys):
    # Far below 1/T the CDS difference sees the 1/f as a slope error over t_signal - t_reset, and the
    # frame difference weights K/f by 2 sin^2(pi f T_frame): integral Cin(2 pi f_c T_frame).
    corner, cr, t_reset, t_signal = 100.0, 6e-12, 3e-6, 8e-6
    _, found = run(tmp_path, capsys, density=1e-15, current=flicker_below(corner), cr=cr, t_reset=t_reset, t_signal=t_signal)
    gain = ((t_signal - t_reset) / cr) ** 2 * 1e-22
    x = 2 * math.pi * corner * T_FRAME
    cin = np.euler_gamma + math.log(x) - sici(x)[1]
    assert found["ramp_flicker_uv"] == pytest.approx(math.sqrt(gain * cin) * 1e6, rel=0.02)
    # without the frame difference, from 1 Hz up
    reset = 2 * 1.380649e-23 * 300.15 / cr
    assert found["cds_noise_1hz_uv"] == pytest.approx(math.sqrt(gain * math.log(corner) + reset) * 1e6, rel=0.02)


def test_longer_frame_takes_more_flicker(tmp_path, capsys):
    _, short = run(tmp_path, capsys, density=1e-15, current=flicker_below(100.0), t_frame=0.1)
    _, long = run(tmp_path, capsys, density=1e-15, current=flicker_below(100.0), t_frame=10.0)
    assert long["ramp_flicker_uv"] > 1.2 * short["ramp_flicker_uv"]
    assert long["cds_noise_1hz_uv"] == pytest.approx(short["cds_noise_1hz_uv"], rel=1e-6)


def test_flicker_above_its_floor_wherever_the_floor_lies(tmp_path, capsys):
    white = 3e-13
    _, flat_end = run(tmp_path, capsys, density=1e-15, current=np.sqrt((1e-11 ** 2 / FREQUENCY) + white ** 2))
    # the same with a floor in the middle and a rise at the top, as .noise gives
    top = np.where(FREQUENCY > 1e8, white * FREQUENCY / 1e8, 0)
    _, mid_floor = run(tmp_path, capsys, density=1e-15, current=np.sqrt((1e-11 ** 2 / FREQUENCY) + white ** 2 + top ** 2))
    assert mid_floor["ramp_flicker_uv"] == pytest.approx(flat_end["ramp_flicker_uv"], rel=0.02)
    assert mid_floor["ramp_share_uv"] > flat_end["ramp_flicker_uv"]


def test_longer_ramp_is_noisier(tmp_path, capsys):
    _, short = run(tmp_path, capsys, density=1e-15, current=1e-13, t_signal=2e-6)
    _, long = run(tmp_path, capsys, density=1e-15, current=1e-13, t_signal=8e-6)
    assert long["ramp_share_uv"] > short["ramp_share_uv"]


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert cds_noise.main(["--comparator", str(tmp_path / "none.txt"), "--ramp", str(tmp_path / "none.txt"), "--cr", "6e-12",
                           "--temp", "27", "--t-reset", "2e-7", "--t-signal", "1e-5", "--t-cds", "1e-5", "--t-frame", "10"]) == 2
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency onoise gain\n1 2 3\n2 nan 3\n")
    assert cds_noise.main(["--comparator", str(bad), "--ramp", str(bad), "--cr", "6e-12", "--temp", "27", "--t-reset", "2e-7",
                           "--t-signal", "1e-5", "--t-cds", "1e-5", "--t-frame", "10"]) == 2
    code, _ = run(tmp_path, capsys, cr=0)
    assert code == 2
    code, _ = run(tmp_path, capsys, t_frame=0)
    assert code == 2
    with pytest.raises(SystemExit):
        cds_noise.main(["--comparator", str(bad), "--ramp", str(bad), "--cr", "6e-12", "--temp", "27", "--t-reset", "2e-7",
                        "--t-signal", "1e-5", "--t-cds", "1e-5"])


def test_sweep_too_short_or_too_sparse_fails(tmp_path, capsys):
    # a sweep from 100 Hz cannot show the frame difference of a 10 s frame
    code, _ = run(tmp_path, capsys, frequency=np.geomspace(100, 1e9, 141))
    assert code == 2
    code, _ = run(tmp_path, capsys, frequency=np.geomspace(1e-3, 1e9, 61))
    assert code == 2
