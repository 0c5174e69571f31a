import pytest

from scripts import array_codes
from tests import synthetic

# two rows of four columns: codes 8, 19, 32, -5 and 50, 3, 0, 64 at 6.25 mV a count
ROWS = [[0.05, 0.12, 0.2, -0.03], [0.31, 0.02, 0.0, 0.4]]
LAST = len(ROWS[0]) - 1


def run(table, capsys, lines=(0, 1, 2, 3), rows=2):
    status = array_codes.main([str(table), "--vdd", "1.8", "--lines", *map(str, lines), "--rows", str(rows)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line and not line.startswith("#"))
    return status, figures, captured


def test_perfect_run(tmp_path, capsys):
    table = tmp_path / "run.txt"
    codes = synthetic.array_run(table, ROWS)
    assert codes == [[8, 19, 32, -5], [50, 3, 0, 64]]
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["code_error_lsb"] == "0"
    assert abs(float(found["start_diff_lsb"])) < 1e-3
    for row, row_codes in enumerate(codes, 1):
        for column, code in enumerate(row_codes):
            assert int(found[f"c{column}_dout_{row}"]) == code
            assert abs(float(found[f"c{column}_start_diff_{row}_lsb"])) < 1e-3


def test_shared_and_skipped_line_nodes(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS, lines=[0, 2, 2, 5])
    status, found, _ = run(table, capsys, lines=(0, 2, 2, 5))
    assert status == 0 and found["code_error_lsb"] == "0"


@pytest.mark.parametrize("column", [0, LAST])
@pytest.mark.parametrize("offset, error", [(1, 1), (2, 2), (-1, 1), (-2, 2)])
def test_code_off_in_one_column(tmp_path, capsys, column, offset, error):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS, code_offsets={column: offset})
    status, found, _ = run(table, capsys)
    assert status == 0
    assert found["code_error_lsb"] == str(error)


@pytest.mark.parametrize("column", [0, 1, LAST])
@pytest.mark.parametrize("offset", [0.5, pytest.param(-0.5)])
def test_line_start_offset(tmp_path, capsys, column, offset):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS, start_offsets={column: offset})
    status, found, _ = run(table, capsys)
    assert status == 0
    assert float(found["start_diff_lsb"]) == pytest.approx(offset, abs=2e-3)


@pytest.mark.parametrize("column", [0, LAST])
@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_line_start_offset_per_column(tmp_path, capsys, column, offset):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS, start_offsets={column: offset})
    status, found, _ = run(table, capsys)
    assert status == 0 and found["code_error_lsb"] == "0"
    for row in (1, 2):
        for other in range(LAST + 1):
            want = offset if other == column else 0.0
            assert float(found[f"c{other}_start_diff_{row}_lsb"]) == pytest.approx(want, abs=2e-3)


@pytest.mark.parametrize("offsets, worst", [
    pytest.param({0: 0.3, LAST: -0.6}, -0.6),
    pytest.param({0: -0.6, LAST: 0.3}, -0.6),
    ({0: 0.6, LAST: -0.3}, 0.6),
    ({0: -0.3, LAST: 0.6}, 0.6),
])
def test_worst_start_offset_in_either_order(tmp_path, capsys, offsets, worst):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS, start_offsets=offsets)
    status, found, _ = run(table, capsys)
    assert status == 0
    assert float(found["start_diff_lsb"]) == pytest.approx(worst, abs=2e-3)


@pytest.mark.parametrize("missing", [(0, 0), (1, 2), (1, LAST)])
def test_missing_word_fails(tmp_path, capsys, missing):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS, missing_word=missing)
    status, _, captured = run(table, capsys)
    assert status == 2
    assert "holds 3 words, want 4" in captured.err


@pytest.mark.parametrize("rows", [1, 3])
def test_wrong_rows_fails(tmp_path, capsys, rows):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS)
    status, _, captured = run(table, capsys, rows=rows)
    assert status == 2 and "were expected" in captured.err


def test_fewer_lines_than_words_fails(tmp_path, capsys):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS)
    status, _, _ = run(table, capsys, lines=(0, 1, 2))
    assert status == 2


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    assert run(tmp_path / "absent.txt", capsys)[0] == 2
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS)
    header, *rows = table.read_text().splitlines()
    middle = len(rows) // 2
    words = rows[middle].split()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([header] + rows[:middle] + [" ".join(words[:3] + ["x"] + words[4:])] + rows[middle + 1:]))
    assert run(garbled, capsys)[0] == 2
    short = tmp_path / "short.txt"
    short.write_text("\n".join([header] + rows[:middle] + [" ".join(words[:-1])] + rows[middle + 1:]))
    assert run(short, capsys)[0] == 2
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join([header.replace(" v(bus_valid)", "")] + [" ".join(row.split()[:4] + row.split()[5:]) for row in rows]))
    assert run(cut, capsys)[0] == 2


@pytest.mark.parametrize("flagged", [(0, 0), (1, LAST)])
def test_overrange_gives_no_code_error(tmp_path, capsys, flagged):
    table = tmp_path / "run.txt"
    synthetic.array_run(table, ROWS, overrange={flagged})
    status, found, captured = run(table, capsys)
    assert status == 0
    assert "code_error_lsb" not in found and "start_diff_lsb" not in found
    assert "OVR is set" in captured.out
