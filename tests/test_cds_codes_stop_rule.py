import math

import pytest

from scripts import cds_codes, waveform
from tests import synthetic

DROPS = [0.1, 0.3]
NAMES = ["reset", "signal"]
NS = 1e-9


def opening(conversion, window):
    """Nominal clock edge that opens a window of column_run (its crossing is 0.25 ns earlier)."""
    return (400 * conversion + 20 + 140 * window) * synthetic.PERIOD


def measured(tmp_path, stop_rule, drops=DROPS, **options):
    table = tmp_path / "run.txt"
    synthetic.column_run(table, drops, **options)
    return cds_codes.measure(waveform.read_table(table), 1.8, stop_rule=stop_rule)


def decisions(one):
    return [one.reset_decision, one.signal_decision]


@pytest.fixture
def clean(tmp_path):
    conversions, _ = measured(tmp_path, False)
    assert all(not one.fault and one.error == 0 for one in conversions)
    return conversions


@pytest.mark.parametrize("late", [5 * NS, 30 * NS])
@pytest.mark.parametrize("window", [0, 1])
@pytest.mark.parametrize("conversion", [0, 1])
def test_cmp_high_at_opening_is_a_fault_by_default(tmp_path, clean, conversion, window, late):
    conversions, _ = measured(tmp_path, False, cmp_high=[(conversion, window, -3 * NS, late)])
    stale, other = conversions[conversion], conversions[1 - conversion]
    assert stale.fault == f"CMP is not low when the {NAMES[window]} window opens"
    assert all(math.isnan(value) for value in decisions(stale)) and stale.predicted is None
    assert not other.fault and decisions(other) == decisions(clean[1 - conversion])


@pytest.mark.parametrize("late", [5 * NS, 30 * NS])
@pytest.mark.parametrize("window", [0, 1])
@pytest.mark.parametrize("conversion", [0, 1])
def test_late_fall_is_valid_under_the_stop_rule(tmp_path, clean, conversion, window, late):
    conversions, _ = measured(tmp_path, True, cmp_high=[(conversion, window, -3 * NS, late)])
    for one, reference in zip(conversions, clean):
        assert not one.fault
        # decisions 21.3 counts into each window, long after the late fall and two periods
        assert decisions(one) == pytest.approx(decisions(reference), abs=1e-12)
        assert one.error == 0 and one.reset_counts == reference.reset_counts


@pytest.mark.parametrize("late", [5 * NS, 30 * NS])
@pytest.mark.parametrize("window", [0, 1])
def test_first_rise_two_periods_after_the_fall_decides(tmp_path, window, late):
    # rises 19 ns after the fall (skipped) and 21 ns after it (the decision), each 1 ns long
    held = [(0, window, -3 * NS, late), (0, window, late + 19 * NS, late + 20 * NS),
            (0, window, late + 21 * NS, late + 22 * NS)]
    conversions, _ = measured(tmp_path, True, cmp_high=held)
    one = conversions[0]
    assert not one.fault
    assert decisions(one)[window] == pytest.approx(opening(0, window) + late + 21 * NS, abs=1e-12)
    # the other window's decision: 21.3 counts, 3.7 ns and half the edge in, plus the drop over the slope
    other = 1 - window
    into = 213 * NS + 3.7 * NS + 0.5 * NS + other * DROPS[0] / 0.625e6
    assert decisions(one)[other] == pytest.approx(opening(0, other) + into, abs=0.3 * NS)
    conversions, _ = measured(tmp_path, False, cmp_high=held)
    assert conversions[0].fault == f"CMP is not low when the {NAMES[window]} window opens"


@pytest.mark.parametrize("window", [0, 1])
def test_rise_less_than_two_periods_after_the_fall_alone_gives_no_decision(tmp_path, window):
    held = [(0, window, -3 * NS, 5 * NS), (0, window, 24 * NS, 1500 * NS)]
    conversions, _ = measured(tmp_path, True, cmp_high=held)
    assert conversions[0].fault == "CMP never rose in a window"
    assert not conversions[1].fault


@pytest.mark.parametrize("window, until", [(0, 1450 * NS), (1, 2300 * NS)])
def test_cmp_that_never_falls_in_the_window(tmp_path, window, until):
    # reset: high past the signal window's opening (140 counts on); signal: past DONE (210 counts on)
    conversions, _ = measured(tmp_path, True, cmp_high=[(1, window, -3 * NS, until)])
    assert conversions[1].fault == f"CMP never falls in the {NAMES[window]} window"
    assert math.isnan(conversions[1].reset_decision) and conversions[1].predicted is None
    assert not conversions[0].fault and conversions[0].error == 0


@pytest.mark.parametrize("lates", [(5 * NS, 30 * NS), (30 * NS, 5 * NS)])
def test_fewest_reset_counts_after_late_falls_in_either_order(tmp_path, lates):
    # each reset decision taken early, 23 ns after its late fall: 28 ns (2 counts) or 53 ns (5 counts) in
    held = []
    for conversion, late in enumerate(lates):
        held += [(conversion, 0, -3 * NS, late), (conversion, 0, late + 23 * NS, late + 25 * NS)]
    conversions, slope = measured(tmp_path, True, drops=[0.1, 0.1], cmp_high=held)
    for conversion, (one, late) in enumerate(zip(conversions, lates)):
        assert not one.fault
        assert one.reset_decision == pytest.approx(opening(conversion, 0) + late + 23 * NS, abs=1e-12)
        assert one.reset_counts == {5 * NS: 2, 30 * NS: 5}[late]
    found = dict(line.split(" = ") for line in cds_codes.report(conversions, slope, "", []) if " = " in line)
    assert found["reset_counts"] == "2" and found["code_error_lsb"] == "0"
    lines = cds_codes.report(*measured(tmp_path, False, drops=[0.1, 0.1], cmp_high=held), "", [])
    assert not any(line.startswith("code_error_lsb") or line.startswith("reset_counts") for line in lines)
    for index in (1, 2):
        assert f"# conversion {index}: no figure, CMP is not low when the reset window opens" in lines


@pytest.mark.parametrize("lates", [(5 * NS, 30 * NS), (30 * NS, 5 * NS)])
def test_signal_decisions_after_late_falls_in_either_order(tmp_path, lates):
    # each signal decision taken early, 23 ns after its late fall
    held = []
    for conversion, late in enumerate(lates):
        held += [(conversion, 1, -3 * NS, late), (conversion, 1, late + 23 * NS, late + 25 * NS)]
    conversions, slope = measured(tmp_path, True, drops=[0.1, 0.1], cmp_high=held)
    for conversion, (one, late) in enumerate(zip(conversions, lates)):
        assert not one.fault
        assert one.signal_decision == pytest.approx(opening(conversion, 1) + late + 23 * NS, abs=1e-12)
        assert one.reset_counts == 21
    assert slope == pytest.approx(0.625e6, rel=1e-3)
    found = dict(line.split(" = ") for line in cds_codes.report(conversions, slope, "", []) if " = " in line)
    assert found["reset_counts"] == "21" and found["code_error_lsb"] == "0"
    conversions, _ = measured(tmp_path, False, drops=[0.1, 0.1], cmp_high=held)
    assert [one.fault for one in conversions] == ["CMP is not low when the signal window opens"] * 2


def test_stop_rule_changes_nothing_on_a_clean_run(tmp_path, clean):
    conversions, _ = measured(tmp_path, True)
    assert [decisions(one) for one in conversions] == [decisions(one) for one in clean]
    assert [one.predicted for one in conversions] == [one.predicted for one in clean]
