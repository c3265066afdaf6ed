"""Tests of the block-run measurements behind the model."""

from pathlib import Path

import numpy as np
import pytest

from nervetap import blocks
from nervetap.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_aperture_takes_the_instant_most_words_hold():
    # three words agree on 150 to 200 ps, one disagrees a tap later
    brackets = [(100.0, 250.0), (150.0, 300.0), (50.0, 200.0), (330.0, 480.0)]
    assert blocks.aperture(brackets) == pytest.approx(175.0)
    assert blocks.aperture(list(reversed(brackets))) == pytest.approx(175.0)


def test_aperture_needs_enough_words_and_real_brackets():
    with pytest.raises(MeasureError):
        blocks.aperture([(100.0, 250.0)])
    with pytest.raises(MeasureError):
        blocks.aperture([(100.0, 250.0), (150.0, 300.0), (50.0, 200.0), (300.0, 200.0)])


def test_follow_edge_ignores_an_earlier_edge_in_the_far_taps():
    # the new edge starts at 10 ns and takes 1 ns a tap; tap 2 still shows the
    # earlier edge at 10.5 ns, before the new edge has reached tap 1
    crossings = [np.array([10.2e-9]), np.array([11.2e-9]), np.array([10.5e-9, 12.2e-9])]
    times = blocks.follow_edge(crossings, 10.0e-9, within=2e-9)
    assert times == pytest.approx([10.2e-9, 11.2e-9, 12.2e-9])


def test_follow_edge_ends_where_the_edge_stops():
    crossings = [np.array([1e-9]), np.array([]), np.array([3e-9])]
    times = blocks.follow_edge(crossings, 0.5e-9)
    assert times[0] == pytest.approx(1e-9)
    assert np.isnan(times[1]) and np.isnan(times[2])


def test_sclk_state_follows_its_last_edge():
    rises = np.array([1e-9, 11e-9])
    falls = np.array([6e-9, 16e-9])
    assert blocks.sclk_high(3e-9, rises, falls)
    assert not blocks.sclk_high(8e-9, rises, falls)
    assert not blocks.sclk_high(0.5e-9, rises, falls)
    assert blocks.sclk_high(12e-9, rises, falls)


def test_crossing_slope_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    table = {"time": time, "d5": 0.02e12 * (time - 0.5e-9)}
    assert blocks.crossing_slope(time, table, 5, 0.5e-9) == pytest.approx(0.02)
    table = {"time": time, "d5": -0.02e12 * (time - 0.5e-9)}
    assert blocks.crossing_slope(time, table, 5, 0.5e-9) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        blocks.crossing_slope(time, table, 5, float("nan"))


def test_line_charge_of_a_known_current():
    # 0.2 mA for 2 ns of every 10 ns cycle gives 0.4 pC a cycle
    time = np.arange(0, 200e-9, 0.01e-9)
    current = np.where(np.mod(time, 10e-9) < 2e-9, -0.2e-3, 0.0)
    clock = np.where(np.mod(time, 10e-9) < 5e-9, 1.8, 0.0)
    table = {"time": time, "i(vline)": current, "v(clk)": clock}
    assert blocks.line_charge(table, 20e-9, 180e-9) == pytest.approx(0.4e-12, rel=0.01)
    with pytest.raises(MeasureError):
        blocks.line_charge(table, 20e-9, 21e-9)


def test_clock_stretches_the_last_cycles_and_keeps_its_high_time():
    edges = blocks.clock_edges(1.8)
    nominal = blocks.FIRST_EDGE + blocks.CYCLES_PER_CODE * blocks.CODES
    assert edges[nominal] == pytest.approx(nominal * 10e-9)
    periods = np.diff(edges[nominal:])
    assert periods == pytest.approx(10e-9 + np.array(blocks.APERTURE_STRETCH))
    # a line-only run is short
    assert len(blocks.clock_edges(1.4)) == blocks.FIRST_EDGE + blocks.LINE_ONLY_CYCLES + 1
    points = [float(word) for word in blocks.clock(1.8).split()]
    times, levels = points[0::2], points[1::2]
    rise = times[1] + 50e-12
    fall = times[3] + 50e-12
    assert rise == pytest.approx(10e-9) and fall - rise == pytest.approx(5e-9)
    assert levels[2] == 1.8 and levels[4] == 0


def test_cycles_give_each_code_two_launches():
    cycles = blocks.cycles(1.8)
    codes = [code for _, _, code in cycles[:16]]
    assert codes == [c for c in range(8) for _ in range(2)]
    assert all(code == 7 for _, _, code in cycles[16:])
    assert len(cycles) == 16 + len(blocks.APERTURE_STRETCH)


def test_drawn_capacitance_sums_the_core_net_only():
    total = blocks.drawn_capacitance(CASES / "capacitance_core.spice", "mid1")
    assert total == pytest.approx(5.0e-15)


def test_drawn_capacitance_fails_on_a_missing_or_garbled_net():
    with pytest.raises(MeasureError):
        blocks.drawn_capacitance(CASES / "capacitance_core.spice", "mid7")
    with pytest.raises(MeasureError):
        blocks.drawn_capacitance(CASES / "capacitance_garbled.spice", "mid1")
    with pytest.raises(MeasureError):
        blocks.drawn_capacitance(CASES / "no_such_netlist.spice", "mid1")


def test_mismatch_header_switches_mismatch_on_with_its_seed():
    text = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    header = blocks.mismatch_header(text, 7)
    assert ".param MC_MM_SWITCH=1" in header
    assert ".param MC_PR_SWITCH=0" in header
    assert ".option seed=7" in header and "seed=1" not in header
    with pytest.raises(MeasureError):
        blocks.mismatch_header(".param MC_PR_SWITCH=0\n", 7)


def test_noise_and_header_logs_are_parsed_or_refused():
    assert blocks.analyse_noise("Noise analysis\nonoise_total = 3.299505e-03\n") == pytest.approx(3.299505e-3)
    with pytest.raises(MeasureError):
        blocks.analyse_noise("onoise_total = nan\n")
    with pytest.raises(MeasureError):
        blocks.analyse_noise("no figure here\n")
    assert blocks.analyse_header("drop = 1.52e-03\n") == pytest.approx(1.52e-3 / blocks.HEADER_LOAD)
    with pytest.raises(MeasureError):
        blocks.analyse_header("drop = -2e-3\n")
    with pytest.raises(MeasureError):
        blocks.analyse_header("")


def test_code_pins_step_once_per_code():
    # bit 1 is high for codes 2, 3, 6 and 7: it rises before edge 6 and edge 14
    points = [float(word) for word in blocks.code_pwl(1, 1.8).split()]
    rises = [points[i] for i in range(2, len(points), 4) if points[i + 3] > points[i + 1]]
    assert rises == pytest.approx([6 * 10e-9 - 1e-9, 14 * 10e-9 - 1e-9])
