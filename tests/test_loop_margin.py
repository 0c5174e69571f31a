import numpy as np
import pytest

from scripts import loop_margin

FREQUENCY = np.geomspace(1e3, 1e10, 701)


def loop(gain, poles):
    s = 2j * np.pi * FREQUENCY
    value = np.full_like(s, gain)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


def write(path, loops):
    columns = {"frequency": FREQUENCY}
    for name, value in loops.items():
        columns[f"re_{name}"], columns[f"im_{name}"] = value.real, value.imag
    with open(path, "w") as out:
        out.write(" ".join(columns) + "\n")
        np.savetxt(out, np.array(list(columns.values())).T, fmt="%.12e")
    return str(path)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_single_pole_is_ninety_degrees(tmp_path, capsys):
    assert loop_margin.main([write(tmp_path / "t.txt", {"a": loop(100, [1e5])}), "--loops", "a"]) == 0
    found = figures(capsys)
    assert found["pm_a_deg"] == pytest.approx(90.6, abs=0.3)
    # unity crossing at about gain x pole
    assert found["unity_a_mhz"] == pytest.approx(10.0, rel=0.02)


def test_second_pole_at_crossing_is_about_forty_five(tmp_path, capsys):
    # two poles, the second at the first one's unity crossing: |L| = 1 a little below it
    assert loop_margin.main([write(tmp_path / "t.txt", {"a": loop(1000, [1e4, 1e7])}), "--loops", "a"]) == 0
    assert figures(capsys)["pm_a_deg"] == pytest.approx(51.8, abs=1.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worse_loop_in_either_order(tmp_path, capsys, order):
    loops = {"a": loop(100, [1e5]), "b": loop(1000, [1e4, 1e7])}
    assert loop_margin.main([write(tmp_path / "t.txt", loops), "--loops", *order]) == 0
    assert figures(capsys)["phase_margin_deg"] == pytest.approx(51.8, abs=1.0)


def test_loop_below_unity_gives_no_margin_and_the_other_judges(tmp_path, capsys):
    loops = {"a": loop(0.5, [1e5]), "b": loop(100, [1e5])}
    assert loop_margin.main([write(tmp_path / "t.txt", loops), "--loops", "a", "b"]) == 0
    found = figures(capsys)
    assert "pm_a_deg" not in found and found["peak_gain_a"] == pytest.approx(0.5, rel=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(90.6, abs=0.3)


def test_positive_feedback_and_no_crossing_fail(tmp_path):
    assert loop_margin.main([write(tmp_path / "t.txt", {"a": -loop(100, [1e5])}), "--loops", "a"]) == 2
    assert loop_margin.main([write(tmp_path / "u.txt", {"a": loop(0.5, [1e5])}), "--loops", "a"]) == 2
    # a loop that rises through 1 inside the sweep is not judged from a partial view
    assert loop_margin.main([write(tmp_path / "w.txt", {"a": loop(0.5, [1e5]) * (1 + 2j * np.pi * FREQUENCY / 1e4)}), "--loops", "a"]) == 2
    assert loop_margin.main([str(tmp_path / "none.txt"), "--loops", "a"]) == 2
    assert loop_margin.main([write(tmp_path / "v.txt", {"a": loop(100, [1e5])}), "--loops", "b"]) == 2


@pytest.mark.parametrize("inner", [2.0, -0.6])
def test_inner_loop_gain_and_its_sign(tmp_path, capsys, inner):
    # an outer loop of 60 whose own node closes an inner loop of gain T: L(free) = 60 / (1 + T)
    loops = {"g2": loop(60 / (1 + inner), [1e5]), "g2_held": loop(60, [1e5])}
    path = write(tmp_path / "t.txt", loops)
    assert loop_margin.main([path, "--loops", "g2", "--inner", "vddv", "g2", "g2_held"]) == 0
    assert figures(capsys)["inner_gain_vddv"] == pytest.approx(inner, abs=1e-3)


def test_inner_loop_with_a_missing_column_fails(tmp_path):
    path = write(tmp_path / "t.txt", {"g2": loop(60, [1e5])})
    assert loop_margin.main([path, "--loops", "g2", "--inner", "vddv", "g2", "g2_held"]) == 2
