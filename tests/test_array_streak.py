import pytest

from scripts import array_streak
from tests import synthetic

VICTIM, REFERENCE = 7, 0
# row A: aggressors decide just before the victim; row B: the victim and the reference at one level
AGGRESSORS = [8.2, 3.3, 7.1, 2.0, 6.0, 9.4]
NS = 1e-9


def rows(near, far, reference):
    return [[20.0] + AGGRESSORS + [near], [reference] + AGGRESSORS + [far]]


def run(table, capsys, *options, victim=VICTIM, reference=REFERENCE):
    status = array_streak.main([str(table), "--vdd", "1.8", "--victim", str(victim), "--reference", str(reference),
                                *map(str, options)])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines() if " = " in line}
    return status, figures, captured


@pytest.mark.parametrize("near, far, reference", [
    (20.43, 20.0, 20.27),   # streak up, victim below the reference
    (19.61, 20.0, 19.78),   # streak down, victim above the reference
    (20.0, 20.0, 20.0),
])
def test_streak_and_position_with_their_signs(tmp_path, capsys, near, far, reference):
    table = tmp_path / "run.txt"
    synthetic.streak_run(table, rows(near, far, reference))
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["victim_near_counts"] == pytest.approx(near, abs=0.01)
    assert found["victim_far_counts"] == pytest.approx(far, abs=0.01)
    assert found["reference_far_counts"] == pytest.approx(reference, abs=0.01)
    assert found["streak_lsb"] == pytest.approx(near - far, abs=0.01)
    assert found["position_lsb"] == pytest.approx(far - reference, abs=0.01)
    assert abs(found["start_diff_x1_lsb"]) < 1e-3


def test_reset_decision_is_taken_off(tmp_path, capsys):
    table = tmp_path / "run.txt"
    # the victim's reset decision 9.1 counts later than the reference's: the real codes stay
    resets = [12.3] * 7 + [21.4]
    synthetic.streak_run(table, rows(20.43, 20.0, 20.27), reset_counts=resets)
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["streak_lsb"] == pytest.approx(0.43, abs=0.01)
    assert found["position_lsb"] == pytest.approx(-0.27, abs=0.01)


@pytest.mark.parametrize("window", [0, 1])
@pytest.mark.parametrize("row", [0, 1])
def test_far_comparator_coming_down_after_the_opening(tmp_path, capsys, row, window):
    table = tmp_path / "run.txt"
    # high until 4 ns into the window; the decisions are 12.3 counts and more in
    synthetic.streak_run(table, rows(19.61, 20.0, 19.78), cmp_high={(row, VICTIM, window): 4 * NS})
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["streak_lsb"] == pytest.approx(-0.39, abs=0.01)
    assert found["position_lsb"] == pytest.approx(0.22, abs=0.01)


@pytest.mark.parametrize("offsets, worst", [
    ({(0, "line0"): 0.3, (1, "line8"): -0.6}, -0.6),
    ({(0, "line0"): -0.6, (1, "line8"): 0.3}, -0.6),
    ({(0, "line8"): 0.6, (1, "line0"): -0.3}, 0.6),
    ({(0, "line8"): -0.3, (1, "line0"): 0.6}, 0.6),
])
def test_worst_start_difference_keeps_its_sign_in_either_order(tmp_path, capsys, offsets, worst):
    table = tmp_path / "run.txt"
    synthetic.streak_run(table, rows(20.0, 20.0, 20.0), start_offsets=offsets)
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["start_diff_x1_lsb"] == pytest.approx(worst, abs=1e-3)


def test_start_difference_on_the_asked_nodes(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.streak_run(table, rows(20.0, 20.0, 20.0), line_nodes=("line0", "line4", "line8"),
                         start_offsets={(1, "line4"): -0.8, (0, "line8"): 0.5})
    assert run(table, capsys)[1]["start_diff_x1_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert run(table, capsys, "--lines", "line0", "line4")[1]["start_diff_x1_lsb"] == pytest.approx(-0.8, abs=1e-3)


def test_release_before_after_is_ignored(tmp_path, capsys):
    table = tmp_path / "run.txt"
    # the logic's own reset moves RAMP_RST at 20 ns; the first pre-ramp is released at 70 ns
    synthetic.streak_run(table, rows(20.43, 20.0, 20.27), early_release=20 * NS)
    status, found, _ = run(table, capsys, "--after", "50e-9")
    assert status == 0
    assert found["streak_lsb"] == pytest.approx(0.43, abs=0.01)
    assert found["position_lsb"] == pytest.approx(-0.27, abs=0.01)
    status, _, captured = run(table, capsys)
    assert status == 2 and "7 ramp releases" in captured.err


def test_one_row_gives_position_and_spread(tmp_path, capsys):
    table = tmp_path / "run.txt"
    codes = [20.0, 8.2, 3.3, 7.1, 2.0, 6.0, 9.4, 20.31]
    synthetic.streak_run(table, [codes])
    status, found, _ = run(table, capsys, "--rows", "1")
    assert status == 0
    assert "streak_lsb" not in found
    assert found["position_lsb"] == pytest.approx(0.31, abs=0.01)
    assert [found[f"c{column}_counts"] for column in range(8)] == pytest.approx(codes, abs=0.01)
    assert found["spread_lsb"] == pytest.approx(20.31 - 2.0, abs=0.01)
    status, found, _ = run(table, capsys, "--rows", "1", "--columns", "4")
    assert status == 0 and "c4_counts" not in found
    assert found["spread_lsb"] == pytest.approx(20.0 - 3.3, abs=0.01)


@pytest.mark.parametrize("built, asked", [(2, 1), (1, 2)])
def test_wrong_rows_fail(tmp_path, capsys, built, asked):
    table = tmp_path / "run.txt"
    synthetic.streak_run(table, rows(20.0, 20.0, 20.0)[:built])
    status, _, captured = run(table, capsys, "--rows", asked)
    assert status == 2 and f"{built} conversions, want {asked}" in captured.err


@pytest.mark.parametrize("row", [0, 1])
def test_cmp_that_never_falls_fails(tmp_path, capsys, row):
    table = tmp_path / "run.txt"
    # high from before the reset window opens past the signal window's opening, 50 counts on
    synthetic.streak_run(table, rows(20.0, 20.0, 20.0), cmp_high={(row, VICTIM, 0): 700 * NS})
    status, _, captured = run(table, capsys)
    assert status == 2 and "CMP never falls in the reset window" in captured.err


@pytest.mark.parametrize("column", [VICTIM, REFERENCE])
@pytest.mark.parametrize("window", [0, 1])
def test_cmp_low_for_less_than_two_periods_fails(tmp_path, capsys, column, window):
    table = tmp_path / "run.txt"
    # high until 5 ns in, the decision 18.5 ns (reset) or 16.5 ns (signal) after that fall
    resets = [2.35 if k == column else 12.3 for k in range(8)]
    codes = rows(20.0, 20.0, 20.0)
    if window:
        resets[column] = 12.3
        for row in codes:
            row[column] = -10.15
    synthetic.streak_run(table, codes, reset_counts=resets, cmp_high={(1, column, window): 5 * NS})
    status, _, captured = run(table, capsys)
    assert status == 2 and "low for less than two reads" in captured.err


def test_cmp_rising_less_than_two_periods_after_a_low_opening_fails(tmp_path, capsys):
    table = tmp_path / "run.txt"
    resets = [12.3] * 7 + [1.5]
    synthetic.streak_run(table, rows(20.0, 20.0, 20.0), reset_counts=resets)
    status, _, captured = run(table, capsys)
    assert status == 2 and "low for less than two reads" in captured.err


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    assert run(tmp_path / "absent.txt", capsys)[0] == 2
    table = tmp_path / "run.txt"
    synthetic.streak_run(table, rows(20.0, 20.0, 20.0))
    header, *lines = table.read_text().splitlines()
    middle = len(lines) // 2
    words = lines[middle].split()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([header] + lines[:middle] + [" ".join(words[:2] + ["x"] + words[3:])] + lines[middle + 1:]))
    assert run(garbled, capsys)[0] == 2
    short = tmp_path / "short.txt"
    short.write_text("\n".join([header] + lines[:middle] + [" ".join(words[:-1])] + lines[middle + 1:]))
    assert run(short, capsys)[0] == 2
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join([header.replace(" v(cmp7)", "")] + [" ".join(line.split()[:10] + line.split()[11:]) for line in lines]))
    assert run(cut, capsys)[0] == 2
