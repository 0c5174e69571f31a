import math

import pytest

from scripts import cds_codes, waveform
from tests import synthetic

DROPS = [0.05, 0.2, 0.4, 0.6, 0.78]


def figures(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))


def test_perfect_column_scores_zero(tmp_path, capsys):
    table = tmp_path / "run.txt"
    codes = synthetic.column_run(table, DROPS)
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5"]) == 0
    found = figures(capsys)
    assert found["code_error_lsb"] == "0"
    assert [int(found[f"dout_{n}"]) for n in range(1, 6)] == codes
    # 0.78 V at 625 mV/us is 124.8 counts.
    assert codes[-1] in (124, 125)
    assert abs(float(found["slope_mv_per_us"]) - 625) < 1
    assert all(abs(float(found[f"real_error_{n}_lsb"])) < 1 for n in range(1, 6))
    # decisions 21.3 counts and 4.2 ns (half swing) into the reset window: edges 1 to 21
    assert found["reset_counts"] == "21"


@pytest.mark.parametrize("offsets, worst", [([0, 2, 0, 1, 0], 2), ([0, 1, 0, 2, 0], 2), ([-3, 0, 0, 0, 1], 3), ([1, 0, 0, 0, -3], 3)])
def test_worst_error_in_either_order(tmp_path, capsys, offsets, worst):
    table = tmp_path / "run.txt"
    codes = synthetic.column_run(table, DROPS)
    synthetic.column_run(table, DROPS, dout_override=[code + offset for code, offset in zip(codes, offsets)])
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5"]) == 0
    assert figures(capsys)["code_error_lsb"] == str(worst)


def test_ramp_drawn_twice_as_steep_is_caught(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.column_run(table, DROPS, ramp_slope=2 * 0.625e6)
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5"]) == 0
    # The 0.78 V drop is predicted at half its 125 counts.
    assert int(figures(capsys)["code_error_lsb"]) >= 60


def test_code_of_the_wrong_sign_is_caught(tmp_path, capsys):
    table = tmp_path / "run.txt"
    codes = synthetic.column_run(table, DROPS)
    synthetic.column_run(table, DROPS, dout_override=[-code for code in codes])
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5"]) == 0
    assert int(figures(capsys)["code_error_lsb"]) == 2 * max(codes)


def test_falling_comparator_gives_no_figure(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.column_run(table, DROPS, cmp_falls=True)
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5"]) == 0
    found = figures(capsys)
    assert "code_error_lsb" not in found


def test_overrange_gives_no_figure(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.column_run(table, DROPS, overrange=(3,))
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5"]) == 0
    out = capsys.readouterr().out
    assert "code_error_lsb =" not in out and "OVR is set" in out


def test_nominal_conversions_are_judged_apart(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.column_run(table, DROPS + [0.02])
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5", "--nominal", "1"]) == 0
    found = figures(capsys)
    assert found["code_error_lsb"] == "0" and found["nominal_code_error_lsb"] == "0"


def test_wrong_count_of_conversions_fails(tmp_path):
    table = tmp_path / "run.txt"
    synthetic.column_run(table, DROPS[:3])
    assert cds_codes.main([str(table), "--vdd", "1.8", "--x8", "5"]) == 2


def test_missing_and_garbled_tables_fail(tmp_path):
    assert cds_codes.main([str(tmp_path / "absent.txt"), "--vdd", "1.8", "--x8", "5"]) == 2
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time clk done\n0 0 0\n1e-9 1.8 x\n2e-9 0 0\n")
    assert cds_codes.main([str(garbled), "--vdd", "1.8", "--x8", "5"]) == 2
    table = tmp_path / "run.txt"
    synthetic.column_run(table, DROPS)
    lines = table.read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join([lines[0].replace(" cmp", "")] + lines[1:]))
    assert cds_codes.main([str(tmp_path / "cut.txt"), "--vdd", "1.8", "--x8", "5"]) == 2


def test_twos_complement():
    assert cds_codes.decode([1] * 12) == -1
    assert cds_codes.decode([0, 1] + [0] * 10) == 2
    assert cds_codes.decode([0] * 11 + [1]) == -2048


def test_crossings_pick_the_asked_edge():
    import numpy as np
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert list(waveform.crossings(time, values, 1.0, "rise")) == [0.5, 2.5]
    assert list(waveform.crossings(time, values, 1.0, "fall")) == [1.5]
    assert math.isclose(waveform.slope(np.arange(10.0), 3 * np.arange(10.0), 1, 8), 3)
