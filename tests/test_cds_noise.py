import math

import numpy as np
import pytest

from scripts import cds_noise

FREQUENCY = np.geomspace(100, 1e9, 201)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, np.array([columns[name] for name in names]).T, fmt="%.9e")
    return str(path)


def run(tmp_path, capsys, gain=20.0, density=1e-6, current=1e-24, cr=6e-12, t_reset=210e-9, t_signal=10.45e-6, extra=()):
    band = np.where(FREQUENCY <= 1e6, density, 1e-15)
    comparator = write(tmp_path / "cmp.txt", {"frequency": FREQUENCY, "onoise": band, "gain": np.full_like(FREQUENCY, gain)})
    ramp = write(tmp_path / "ramp.txt", {"frequency": FREQUENCY, "inoise": np.full_like(FREQUENCY, current)})
    code = cds_noise.main(["--comparator", comparator, "--ramp", ramp, "--cr", str(cr), "--temp", "27", "--t-reset", str(t_reset),
                           "--t-signal", str(t_signal), "--t-cds", "11e-6", *extra])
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
    assert found["ramp_share_uv"] == pytest.approx(math.sqrt(accumulated + reset) * 1e6, rel=0.03)
    assert found["cds_noise_uv"] == pytest.approx(math.hypot(found["ramp_share_uv"], found["comparator_share_uv"]), rel=1e-3)


def test_longer_ramp_is_noisier(tmp_path, capsys):
    _, short = run(tmp_path, capsys, density=1e-15, current=1e-13, t_signal=2e-6)
    _, long = run(tmp_path, capsys, density=1e-15, current=1e-13, t_signal=8e-6)
    assert long["ramp_share_uv"] > short["ramp_share_uv"]


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert cds_noise.main(["--comparator", str(tmp_path / "none.txt"), "--ramp", str(tmp_path / "none.txt"), "--cr", "6e-12",
                           "--temp", "27", "--t-reset", "2e-7", "--t-signal", "1e-5", "--t-cds", "1e-5"]) == 2
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency onoise gain\n1 2 3\n2 nan 3\n")
    assert cds_noise.main(["--comparator", str(bad), "--ramp", str(bad), "--cr", "6e-12", "--temp", "27", "--t-reset", "2e-7",
                           "--t-signal", "1e-5", "--t-cds", "1e-5"]) == 2
    code, _ = run(tmp_path, capsys, cr=0)
    assert code == 2
