"""Known answers of the bench arithmetic."""

import numpy as np
import pytest

from nervetap import measure
from nervetap.measure import MeasureError

CASES = "tests/cases"


def test_crossings_known_edges():
    table = measure.read_table(f"{CASES}/edges.txt")
    time = table["time"]
    rises = measure.crossings(time, table["v(rise)"], 0.9, "rise")
    falls = measure.crossings(time, table["v(fall)"], 0.9, "fall")
    assert rises == pytest.approx([6e-9], abs=1e-12)
    assert falls == pytest.approx([14e-9], abs=1e-12)
    assert len(measure.crossings(time, table["v(rise)"], 0.9, "fall")) == 0
    assert len(measure.crossings(time, table["v(fall)"], 0.9, "rise")) == 0


def test_value_at_and_outside():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 2.0])
    assert measure.value_at(time, values, 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.value_at(time, values, 2.5)


def test_code_at_bit_order():
    time = np.array([0.0, 1.0])
    high = np.array([1.0, 1.0])
    low = np.array([0.0, 0.0])
    # 0b0101101 = 45, least significant bit first
    bits = [high, low, high, high, low, high, low]
    assert measure.code_at(time, bits, 0.5, 0.5) == 45
    assert measure.code_at(time, list(reversed(bits)), 0.5, 0.5) == 0b1011010


def test_code_at_rejects_undecided_bit():
    time = np.array([0.0, 1.0])
    bits = [np.array([0.5, 0.5])]
    with pytest.raises(MeasureError):
        measure.code_at(time, bits, 0.5, 0.5)


def test_choose_trim_nearest_target_inside_window():
    readings = {0: 60, 1: 55, 2: 49, 3: 44, 4: 38}
    assert measure.choose_trim(readings) == (2, 49)
    # unequal candidates in both orders
    assert measure.choose_trim({0: 45, 1: 48}) == (1, 48)
    assert measure.choose_trim({0: 48, 1: 45}) == (0, 48)


def test_choose_trim_without_window_falls_back_to_nearest():
    assert measure.choose_trim({0: 40, 1: 34}) == (0, 40)
    with pytest.raises(MeasureError):
        measure.choose_trim({})


def test_droop_depth_known_step():
    time = np.arange(0, 60e-9, 0.1e-9)
    onset, width = 20e-9, 20e-9
    values = np.where((time >= onset) & (time < onset + width), 1.6, 1.8)
    assert measure.droop_depth(time, values, onset, width) == pytest.approx(0.2, abs=1e-9)
    # a rise in place of a droop reads negative
    assert measure.droop_depth(time, 3.4 - values, onset, width) == pytest.approx(-0.2, abs=1e-9)


def test_latency_cycles():
    assert measure.latency_cycles([5e-9, 42e-9], 20e-9, 10e-9) == pytest.approx(2.2)
    assert measure.latency_cycles([42e-9, 5e-9], 20e-9, 10e-9) == pytest.approx(2.2)
    assert measure.latency_cycles([5e-9], 20e-9, 10e-9) is None


def test_count_alarms():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    alarm = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.count_alarms(time, alarm, [10.0, 20.0, 30.0], 0.5) == 2
    assert measure.count_alarms(time, alarm, [0.0, 30.0], 0.5) == 0


def test_missing_and_garbled_tables_fail():
    with pytest.raises(MeasureError):
        measure.read_table(f"{CASES}/no_such_table.txt")
    with pytest.raises(MeasureError):
        measure.read_table(f"{CASES}/garbled.txt")
    with pytest.raises(MeasureError):
        measure.read_table(f"{CASES}/short_row.txt")
    table = measure.read_table(f"{CASES}/edges.txt")
    with pytest.raises(MeasureError):
        measure.column(table, "v(missing)")


def test_tap_reading_both_polarities():
    rising = [1] * 47 + [0] * 17
    falling = [0] * 47 + [1] * 17
    assert measure.tap_reading(rising, 1) == 47
    assert measure.tap_reading(falling, 0) == 47
    # the same word read against the other polarity is a stalled line
    assert measure.tap_reading(rising, 0) == 0
    assert measure.tap_reading(falling, 1) == 0


def test_tap_reading_first_mismatch_and_overflow():
    # a previous edge still in the far end of the line is ignored
    word = [1] * 20 + [0] * 30 + [1] * 14
    assert measure.tap_reading(word, 1) == 20
    assert measure.tap_reading([1] * 64, 1) == 64
    assert measure.tap_reading([0] * 64, 0) == 64


def test_tap_reading_refuses_garbage():
    with pytest.raises(MeasureError):
        measure.tap_reading([], 1)
    with pytest.raises(MeasureError):
        measure.tap_reading([1, 2, 0], 1)
    with pytest.raises(MeasureError):
        measure.tap_reading([1, 0], 0.5)


def test_levels_at_refuses_mid_rail():
    time = np.array([0.0, 1.0])
    high = np.array([1.8, 1.8])
    low = np.array([0.0, 0.0])
    middle = np.array([0.85, 0.85])
    assert measure.levels_at(time, [high, low, high], 0.5, 0.9) == [1, 0, 1]
    with pytest.raises(MeasureError):
        measure.levels_at(time, [high, middle], 0.5, 0.9)
