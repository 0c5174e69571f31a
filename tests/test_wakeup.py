import pytest

from scripts import wakeup
from tests import synthetic


def figures(capsys):
    out = capsys.readouterr().out
    return out, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line and line[0] != "#"}


def test_wake_time_runs_from_sleep_to_first_reset_decision(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.two_columns(table, sleep_until=50e-9)
    assert wakeup.main([str(table), "--vdd", "1.8"]) == 0
    _, found = figures(capsys)
    # window opens on edge 20 (200 ns), decision 21.3 counts and 3.7 ns later, CMP at half swing 0.5 ns
    # after that, SLEEP at half swing 0.25 ns before 50 ns
    assert found["t_wake_ns"] == pytest.approx(200 + 213 + 3.7 + 0.5 - 49.75, abs=0.2)
    assert found["dout_woken"] == found["dout_awake"]


@pytest.mark.parametrize("offset, printed", [(1, True), (-1, True), (2, False), (-2, False)])
def test_printed_only_within_one_count(tmp_path, capsys, offset, printed):
    table = tmp_path / "run.txt"
    synthetic.two_columns(table, woken_offset=offset)
    assert wakeup.main([str(table), "--vdd", "1.8"]) == 0
    out, found = figures(capsys)
    assert ("t_wake_ns" in found) == printed
    assert found["dout_woken"] - found["dout_awake"] == offset


def test_overrange_gives_no_wake_time(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.two_columns(table, overrange=(0,))
    assert wakeup.main([str(table), "--vdd", "1.8"]) == 0
    out, found = figures(capsys)
    assert "t_wake_ns" not in found and "OVR" in out


def test_missing_columns_fail(tmp_path):
    table = tmp_path / "run.txt"
    synthetic.column_run(table, [0.5])
    assert wakeup.main([str(table), "--vdd", "1.8"]) == 2
    assert wakeup.main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 2


@pytest.mark.parametrize("woken, awake", [(24.3, 21.3), (21.3, 24.3)])
def test_reset_lag_in_counts_with_its_sign(tmp_path, capsys, woken, awake):
    table = tmp_path / "run.txt"
    synthetic.two_columns(table, woken_reset_counts=woken, awake_reset_counts=awake)
    assert wakeup.main([str(table), "--vdd", "1.8"]) == 0
    _, found = figures(capsys)
    assert found["reset_lag_counts"] == pytest.approx(woken - awake, abs=0.05)


def test_no_lag_without_a_valid_decision(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.two_columns(table, overrange=(0,))
    assert wakeup.main([str(table), "--vdd", "1.8"]) == 0
    out, found = figures(capsys)
    assert "reset_lag_counts" not in found and "reset_lag_counts not printed" in out
