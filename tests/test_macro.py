"""Known answers of the whole-macro bench figures."""

import numpy as np
import pytest

from nervetap import macro
from nervetap.measure import MeasureError

PERIOD = macro.PERIOD


def code_table(codes_by_edge, stop_edges):
    """A table whose code outputs hold a value from each clock edge on."""
    time = np.arange(0, stop_edges * PERIOD, 0.1e-9)
    table = {"time": time}
    code = np.zeros_like(time, dtype=int)
    for edge, value in sorted(codes_by_edge.items()):
        code[time >= edge * PERIOD + 0.2e-9] = value
    for bit in range(macro.CODE_BITS):
        table[f"v(code{bit})"] = ((code >> bit) & 1).astype(float)
    return table


def test_trim_readings_by_code():
    readings = {macro.trim_read_edge(c): 60 - 5 * c for c in range(macro.TRIM_CODES)}
    table = code_table(readings, macro.trim_read_edge(7) + 1)
    assert macro.trim_readings(table) == {c: 60 - 5 * c for c in range(8)}


def test_step_figures_both_polarities():
    codes = {8: 50, 9: 49, 12: 45, 13: 46}
    figures = macro.step_figures(code_table(codes, 14))
    assert figures["code"] == [50, 49]
    assert figures["fall"] == [5, 3]
    assert figures["fall_ok"] == 1
    assert figures["parity_codes"] == 1
    # a rise in place of a fall is not a pass
    figures = macro.step_figures(code_table({8: 45, 9: 46, 12: 50, 13: 49}, 14))
    assert figures["fall"] == [-5, -3]
    assert figures["fall_ok"] == 0


def detect_table(alarm_edges, valid_edge, onset, droop):
    time = np.arange(0, macro.DETECT_STOP * PERIOD, 0.05e-9)
    clk = ((time % PERIOD) < PERIOD / 2).astype(float) * 1.8
    clk[time < 0.5 * PERIOD] = 0.0
    en = np.where(time > macro.EN_AT, 1.8, 0.0)
    valid = np.where(time > valid_edge * PERIOD + 0.05e-9, 1.0, 0.0)
    alarm = np.zeros_like(time)
    for start, stop in alarm_edges:
        alarm[(time > start * PERIOD + 0.05e-9) & (time < stop * PERIOD + 0.05e-9)] = 1.0
    vmon = np.where((time >= onset) & (time < onset + macro.DROOP_WIDTH), 1.8 - droop, 1.8)
    return {"time": time, "v(clk)": clk, "v(en)": en, "v(valid)": valid,
            "v(alarm)": alarm, "v(vmon)": vmon}


def test_detect_figures_known_answer():
    onset = 44.6 * PERIOD
    table = detect_table([(47, 50)], 15, onset, 0.2)
    figures = macro.detect_figures(table, onset)
    assert figures["latency_cycles"] == pytest.approx(47 - 44.6, abs=0.01)
    assert figures["false_alarms"] == 0
    assert figures["droop_mv"] == pytest.approx(200, abs=0.5)
    assert figures["quiet_decisions"] == 30
    assert figures["run_cycles"] == pytest.approx(50.5 - 1.5, abs=0.02)


def test_detect_counts_false_alarms_and_missing_alarm():
    onset = 44.6 * PERIOD
    table = detect_table([(20, 22)], 15, onset, 0.2)
    figures = macro.detect_figures(table, onset)
    assert figures["false_alarms"] == 2
    assert "latency_cycles" not in figures


def test_detect_fails_without_valid():
    onset = 44.6 * PERIOD
    table = detect_table([(47, 50)], 48, onset, 0.2)
    with pytest.raises(MeasureError):
        macro.detect_figures(table, onset)


def test_moving_peak_known_pulse():
    time = np.arange(0, 20e-9, 0.01e-9)
    current = np.where((time >= 5e-9) & (time < 5.5e-9), 8e-3, 0.0)
    mask = np.ones_like(time, dtype=bool)
    # a 0.5 ns, 8 mA pulse averages to 4 mA over 1 ns
    assert macro.moving_peak(time, current, mask, 1e-9) == pytest.approx(4e-3, rel=0.03)


def test_laser_alpha_gives_depth():
    alpha = macro.laser_alpha(1.8, 0.2)
    current = (macro.LASER_A * 1.6 + macro.LASER_B) * alpha
    assert current * macro.GRID_OHMS == pytest.approx(0.2)


def test_trim_pwl_steps_codes_before_launch_edges():
    words = macro.trim_pwl(0, 1.8).split()
    times = [float(w) for w in words[0::2]]
    levels = [float(w) for w in words[1::2]]
    # code 1 sets CD0 high 1 ns before launch edge 6
    index = times.index(pytest.approx((macro.TRIM_FIRST_LAUNCH + 1) * PERIOD - 1e-9 + macro.EDGE))
    assert levels[index] == pytest.approx(1.8)
    assert levels[0] == 0.0


class FakeCorner:
    vdd = 1.62
    droop = 0.2


def test_trim_grid_is_flat_and_step_grid_drops():
    stimulus = macro.Stimulus("step", FakeCorner())
    trim_levels = [float(w) for w in stimulus.grid(1.8, measured=False).split()[1::2]]
    step_levels = [float(w) for w in stimulus.grid(1.62).split()[1::2]]
    assert trim_levels[-1] == pytest.approx(1.8)
    assert max(trim_levels) == pytest.approx(1.8)
    assert step_levels[-1] == pytest.approx(1.42)
    assert step_levels[-2] == pytest.approx(1.62)
