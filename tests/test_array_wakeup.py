import pytest

from scripts import array_wakeup
from tests import synthetic

# one row woken from sleep, then the same levels awake: codes 8, 16, 24 and 32 at 6.25 mV a count
DROPS = [0.05, 0.1, 0.15, 0.2]
FAR = len(DROPS) - 1
LSB = 0.625e6 * synthetic.PERIOD
NS = 1e-9


def run(table, capsys, columns=len(DROPS)):
    status = array_wakeup.main([str(table), "--vdd", "1.8", "--lines", *map(str, range(columns)), "--column", str(FAR)])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
               for line in captured.out.splitlines() if " = " in line and not line.startswith("#")}
    return status, figures, captured


def woken_run(table, woken=DROPS, **options):
    return synthetic.array_run(table, [list(woken), list(DROPS)], sleep_until=options.pop("sleep_until", 30 * NS), **options)


@pytest.mark.parametrize("sleep_until", [30 * NS, 64 * NS])
def test_wake_time_runs_from_sleep_to_the_first_reset_decision(tmp_path, capsys, sleep_until):
    table = tmp_path / "run.txt"
    codes = woken_run(table, sleep_until=sleep_until)
    assert codes[0] == codes[1] == [8, 16, 24, 32]
    status, found, _ = run(table, capsys)
    assert status == 0
    # reset window opens on edge 10 (100 ns); decision 12.3 counts and 3.7 ns later
    assert found["t_wake_ns"] == pytest.approx((100 + 123 + 3.7) - sleep_until / NS, abs=0.5)
    assert found["dout_woken"] == found["dout_awake"] == 32
    assert found["reset_lag_counts"] == pytest.approx(0, abs=0.01)


def test_woken_comparator_coming_down_after_the_opening(tmp_path, capsys):
    table = tmp_path / "run.txt"
    # still high 5 ns into the reset window: the stop rule arms late, the decision stands
    woken_run(table, cmp_high_until={(0, FAR): 5 * NS})
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["t_wake_ns"] == pytest.approx(100 + 123 + 3.7 - 30, abs=0.5)
    assert found["reset_lag_counts"] == pytest.approx(0, abs=0.01)


def test_woken_comparator_that_never_falls_gives_no_figures(tmp_path, capsys):
    table = tmp_path / "run.txt"
    # high past the signal window's opening, 50 counts after the reset window's
    woken_run(table, cmp_high_until={(0, FAR): 600 * NS})
    status, found, captured = run(table, capsys)
    assert status == 0
    assert "t_wake_ns" not in found and "reset_lag_counts" not in found
    assert "woken: CMP never falls in the reset window" in captured.out


@pytest.mark.parametrize("woken, awake", [(14.3, 12.3), (12.3, 14.3), (12.8, 12.3)])
def test_reset_lag_in_counts_with_its_sign(tmp_path, capsys, woken, awake):
    table = tmp_path / "run.txt"
    codes = woken_run(table, reset_counts=[woken, awake])
    assert codes[0][FAR] == codes[1][FAR]
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["reset_lag_counts"] == pytest.approx(woken - awake, abs=0.01)
    assert found["t_wake_ns"] == pytest.approx(100 + woken * 10 + 3.7 - 30, abs=0.5)


@pytest.mark.parametrize("counts, printed", [(1, True), (-1, True), (2, False), (-2, False)])
def test_wake_time_printed_only_within_one_count(tmp_path, capsys, counts, printed):
    table = tmp_path / "run.txt"
    codes = woken_run(table, woken=DROPS[:FAR] + [DROPS[FAR] + counts * LSB])
    assert codes[0][FAR] - codes[1][FAR] == counts
    status, found, captured = run(table, capsys)
    assert status == 0
    assert found["dout_woken"] - found["dout_awake"] == counts
    assert ("t_wake_ns" in found) == printed
    assert found["reset_lag_counts"] == pytest.approx(0, abs=0.01)
    if not printed:
        assert f"differs from the awake code by {counts} counts" in captured.out


def test_overrange_gives_no_figures(tmp_path, capsys):
    table = tmp_path / "run.txt"
    woken_run(table, overrange={(0, FAR)})
    status, found, captured = run(table, capsys)
    assert status == 0
    assert "t_wake_ns" not in found and "reset_lag_counts" not in found
    assert "woken: OVR is set" in captured.out


def test_one_row_fails(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, [DROPS], sleep_until=30 * NS)
    status, _, captured = run(table, capsys)
    assert status == 2 and "1 rows on the bus" in captured.err


def test_sleep_missing_or_falling_late_fails(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, [DROPS, DROPS])
    assert run(table, capsys)[0] == 2
    woken_run(table, sleep_until=150 * NS)
    assert run(table, capsys)[0] == 2


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    assert run(tmp_path / "absent.txt", capsys)[0] == 2
    table = tmp_path / "run.txt"
    woken_run(table)
    header, *rows = table.read_text().splitlines()
    middle = len(rows) // 2
    words = rows[middle].split()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([header] + rows[:middle] + [" ".join(words[:3] + ["x"] + words[4:])] + rows[middle + 1:]))
    assert run(garbled, capsys)[0] == 2
    short = tmp_path / "short.txt"
    short.write_text("\n".join([header] + rows[:middle] + [" ".join(words[:-1])] + rows[middle + 1:]))
    assert run(short, capsys)[0] == 2
