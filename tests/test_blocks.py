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


def test_aperture_needs_a_word_and_real_brackets():
    assert blocks.aperture([(100.0, 250.0)]) == pytest.approx(175.0)
    with pytest.raises(MeasureError):
        blocks.aperture([])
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
    table = {"time": time, "i(vgrid)": current, "v(clk)": clock}
    assert blocks.line_charge(table, 20e-9, 180e-9) == pytest.approx(0.4e-12, rel=0.01)
    with pytest.raises(MeasureError):
        blocks.line_charge(table, 20e-9, 21e-9)


def test_schedule_steps_the_rails_after_each_level():
    edges, cycles, steps = blocks.schedule()
    periods = np.diff(edges)
    stretches = [stretch for level in blocks.LEVELS for stretch in level.stretches]
    assert edges[0] == pytest.approx(blocks.CLOCK_START)
    assert periods == pytest.approx(10e-9 + np.array(stretches))
    assert len(cycles) == len(stretches) and len(steps) == len(blocks.LEVELS) - 1
    # a level's rails move 3 ns after the sampling edge of its last cycle
    last = [max(c.sample_edge for c in cycles if c.level == index) for index in range(len(blocks.LEVELS) - 1)]
    assert steps == pytest.approx(np.array(last) + 3e-9)
    assert blocks.stop_time() == pytest.approx(edges[-1] + 8.5e-9)


def test_rails_follow_the_levels():
    _, _, steps = blocks.schedule()
    line = [float(word) for word in blocks.rail("line").split()]
    clean = [float(word) for word in blocks.rail("clean").split()]
    assert line[3] == blocks.LEVELS[0].line and line[-1] == blocks.LEVELS[-1].line
    assert clean[3] == blocks.LEVELS[0].clean
    # the first step moves the line alone, up by 0.22 V, 1 ns after it starts
    assert line[4:8] == pytest.approx([steps[0], 1.4, steps[0] + 1e-9, 1.62])
    assert clean[5] == clean[7] == pytest.approx(1.62)


def test_launch_settles_from_the_last_move_of_the_clean_rail():
    _, _, steps = blocks.schedule()
    # the first step moves the line alone, so the clean rail last moved at power-up
    assert blocks.clean_moved(steps[0] + 5e-9) == (0.0, True)
    moved, power_up = blocks.clean_moved(steps[1] + 5e-9)
    assert moved == pytest.approx(steps[1] + 1e-9) and not power_up
    assert blocks.rails_settled(steps[1] + 5e-9) == pytest.approx(steps[1] + 1.5e-9)
    assert blocks.rails_settled(blocks.CLOCK_START + 1e-9) == pytest.approx(blocks.CLOCK_START)


def test_clock_high_level_follows_the_clean_rail():
    edges, _, steps = blocks.schedule()
    points = [float(word) for word in blocks.clock().split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    high = levels[np.argmin(abs(times - (edges[0] + 50e-12)))]
    assert high == pytest.approx(blocks.LEVELS[0].clean)
    late = levels[np.argmin(abs(times - (edges[-1] + 50e-12)))]
    assert late == pytest.approx(blocks.LEVELS[-1].clean)
    assert levels.max() == pytest.approx(max(level.clean for level in blocks.LEVELS))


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


def write_sweep(path, rising, falling, same_direction_level=None):
    """A supply sweep whose words hold the given readings by launch direction.

    The launch rises after odd clock edges and falls after even ones; PHI at a
    read is low for a word that a rising launch left, as in the macro.
    """
    from nervetap import macro

    time = np.arange(0, 240e-9, 0.05e-9)
    clk = np.where(np.mod(time, 10e-9) < 5e-9, 0.0, 1.8)
    clk[time < 5e-9] = 0.0
    columns = {"time": time, "v(clk)": np.roll(clk, 100), "v(xtop.launch)": np.zeros_like(time),
               "v(phi)": np.zeros_like(time)}
    columns.update({f"v(qi{tap})": np.zeros_like(time) for tap in range(64)})
    for edge in range(1, 24):
        after = time >= edge * 10e-9 + 3e-9
        up = edge % 2 == 1
        if same_direction_level is not None and edge in [e - 1 for e in macro.supply_reads()[same_direction_level]]:
            up = True
        columns["v(xtop.launch)"][after] = 1.8 if up else 0.0
    for level, reads in enumerate(macro.supply_reads()):
        for edge in reads:
            window = (time >= edge * 10e-9 + 2e-9) & (time < edge * 10e-9 + 9e-9)
            launched_rising = columns["v(xtop.launch)"][np.searchsorted(time, edge * 10e-9 - 1e-9)] > 0.9
            phi = 0.0 if launched_rising else 1.8
            reading = (rising if launched_rising else falling)[level]
            columns["v(phi)"][window] = phi
            for tap in range(64):
                columns[f"v(qi{tap})"][window] = phi if tap < reading else 1.8 - phi
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows, fmt="%.6e")


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder


def test_macro_readings_follow_the_launch_not_the_label(tmp_path):
    from nervetap import model_bench

    rising, falling = [40, 44, 49, 53, 57], [41, 45, 48, 52, 58]
    write_sweep(tmp_path / "run.txt", rising, falling)
    readings = model_bench.macro_readings(FakeCorner(tmp_path))
    assert readings == {"rise": rising, "fall": falling}


def test_macro_readings_refuse_one_direction_or_a_missing_run(tmp_path):
    from nervetap import model_bench

    write_sweep(tmp_path / "run.txt", [40] * 5, [41] * 5, same_direction_level=2)
    with pytest.raises(MeasureError):
        model_bench.macro_readings(FakeCorner(tmp_path))
    with pytest.raises(MeasureError):
        model_bench.macro_readings(FakeCorner(tmp_path / "none"))
