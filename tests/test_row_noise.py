import math

import numpy as np
import pytest

from scripts import row_noise

FREQUENCY = np.geomspace(1e-3, 1e8, 221)
BOLTZMANN = 1.380649e-23
C_INT = 777e-12
T_RESET, T_SIGNAL, T_CDS, T_FRAME, TAU = 370e-9, 10.61e-6, 11.18e-6, 10.0, 25e-9
DEVICE = "onoise.m.xbuf.xmn2.msky130_fd_pr__nfet_g5v0d10v5"


def write(path, parts):
    """A spectrum as ngspice writes it with wrdata all: the scale twice, one device with its sources."""
    total = sum(parts.values())
    columns = {"frequency": FREQUENCY, "frequency ": FREQUENCY, "inoise_spectrum": total, DEVICE: total}
    for name, values in parts.items():
        columns[f"{DEVICE}.{name}"] = values
    columns["onoise_r.xbuf.xra.x0.rbody_thermal"] = np.zeros_like(FREQUENCY)
    columns["onoise_spectrum"] = total
    with open(path, "w") as out:
        out.write(" ".join(name.strip() for name in columns) + "\n")
        np.savetxt(out, np.array([np.broadcast_to(values, FREQUENCY.shape) for values in columns.values()]).T, fmt="%.10e")
    return str(path)


def run(tmp_path, capsys, ramp, line, c_int=C_INT, extra=()):
    ramp_file = write(tmp_path / "ramp.txt", ramp) if isinstance(ramp, dict) else ramp
    line_file = write(tmp_path / "line.txt", line) if isinstance(line, dict) else line
    code = row_noise.main(["--ramp", ramp_file, "--line", line_file, "--c-int", str(c_int), "--temp", "27",
                           "--t-reset", str(T_RESET), "--t-signal", str(T_SIGNAL), "--t-cds", str(T_CDS),
                           "--t-frame", str(T_FRAME), *extra])
    out = capsys.readouterr().out
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def flat(value):
    return np.full_like(FREQUENCY, value)


def test_white_known_answers(tmp_path, capsys):
    current, voltage = 1e-24, 1e-16
    code, found = run(tmp_path, capsys, {"id": flat(0.75 * current), "1overf": flat(0.25 * current)},
                      {"id": flat(0.5 * voltage), "1overf": flat(0.5 * voltage)})
    assert code == 0
    # ramp: current integrated on C_int over both ramps, and two resets
    accumulated = current * (T_RESET + T_SIGNAL) / (2 * C_INT ** 2)
    reset = 2 * BOLTZMANN * 300.15 / C_INT
    assert found["ramp_reset_ktc_uv"] == pytest.approx(math.sqrt(reset) * 1e6, rel=1e-3)
    assert found["ramp_uv"] == pytest.approx(math.sqrt(accumulated + reset) * 1e6, rel=0.02)
    # line: 4 sin^2 averages 2, through one pole up to the sweep's end
    expected = voltage * math.atan(2 * math.pi * FREQUENCY[-1] * TAU) / (math.pi * TAU)
    assert found["buffer_uv"] == pytest.approx(math.sqrt(expected) * 1e6, rel=0.02)
    assert found["row_noise_uv"] == pytest.approx(math.hypot(found["ramp_uv"], found["buffer_uv"]), rel=1e-3)
    assert found["buffer_negative_pct"] == 0


def test_preamp_pole_is_an_argument(tmp_path, capsys):
    line = {"id": flat(1e-16)}
    _, short = run(tmp_path, capsys, {"id": flat(1e-26)}, line)
    _, long = run(tmp_path, capsys, {"id": flat(1e-26)}, line, extra=("--tau", str(4 * TAU)))
    # four times the time constant, a quarter of the white power, half the RMS
    assert long["buffer_uv"] == pytest.approx(short["buffer_uv"] / 2, rel=0.03)


def test_flicker_known_answer(tmp_path, capsys):
    a = 1e-12
    _, found = run(tmp_path, capsys, {"id": flat(1e-26)}, {"1overf": a / FREQUENCY})
    # 2 a (gamma + ln(T_CDS / tau)) for T_CDS far above tau
    expected = 2 * a * (np.euler_gamma + math.log(T_CDS / TAU))
    assert found["buffer_uv"] == pytest.approx(math.sqrt(expected) * 1e6, rel=0.03)


def test_negative_contribution_counts_as_noise(tmp_path, capsys):
    voltage = 1e-16
    _, plain = run(tmp_path, capsys, {"id": flat(1e-26)}, {"id": flat(voltage)})
    _, signed = run(tmp_path, capsys, {"id": flat(1e-26)}, {"id": flat(voltage), "1overf": flat(-0.2 * voltage)})
    assert signed["buffer_uv"] == pytest.approx(plain["buffer_uv"] * math.sqrt(1.2), rel=1e-3)
    assert signed["buffer_negative_pct"] == pytest.approx(100 * 0.2 / 1.2, rel=1e-3)


def test_larger_c_int_less_ramp_noise(tmp_path, capsys):
    parts = {"id": flat(1e-24), "1overf": 1e-20 / FREQUENCY}
    _, small = run(tmp_path, capsys, parts, {"id": flat(1e-18)}, c_int=500e-12)
    _, large = run(tmp_path, capsys, parts, {"id": flat(1e-18)}, c_int=1000e-12)
    assert large["ramp_uv"] < small["ramp_uv"]
    assert large["ramp_current_uv"] == pytest.approx(small["ramp_current_uv"] / 2, rel=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    code, found = run(tmp_path, capsys, str(tmp_path / "absent.txt"), {"id": flat(1e-16)})
    assert code != 0
    assert found == {}


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum\n1 2\nthree four\n")
    code, found = run(tmp_path, capsys, {"id": flat(1e-24)}, str(garbled))
    assert code != 0
    assert found == {}


def test_contributions_that_do_not_add_up_fail(tmp_path, capsys):
    path = write(tmp_path / "line.txt", {"id": flat(1e-16)})
    lines = open(path).read().splitlines()
    header = lines[0].split()
    total = header.index("onoise_spectrum")
    rows = [row.split() for row in lines[1:]]
    for row in rows:
        row[total] = f"{2 * float(row[total]):.10e}"
    open(path, "w").write("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    code, found = run(tmp_path, capsys, {"id": flat(1e-24)}, path)
    assert code != 0
    assert found == {}
