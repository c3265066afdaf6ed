"""Tests of the block-run measurements behind the model."""

from pathlib import Path

import numpy as np
import pytest

from nervetap import blocks, macro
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


    time = np.arange(0, 260e-9, 0.05e-9)
    clk = np.where(np.mod(time, 10e-9) < 5e-9, 0.0, 1.8)
    clk[time < 5e-9] = 0.0
    columns = {"time": time, "v(clk)": np.roll(clk, 100), "v(xtop.launch)": np.zeros_like(time),
               "v(ph)": np.zeros_like(time)}
    columns.update({f"v(q{tap})": np.zeros_like(time) for tap in range(64)})
    for edge in range(1, 25):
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
            columns["v(ph)"][window] = phi
            for tap in range(64):
                columns[f"v(q{tap})"][window] = phi if tap < reading else 1.8 - phi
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
    readings = model_bench.macro_readings(FakeCorner(tmp_path), macro.SWEEP_FIRST_LAUNCH_AT_POWER_UP)
    assert readings == {"rise": rising, "fall": falling}


def test_macro_readings_refuse_one_direction_or_a_missing_run(tmp_path):
    from nervetap import model_bench

    write_sweep(tmp_path / "run.txt", [40] * 5, [41] * 5, same_direction_level=2)
    with pytest.raises(MeasureError):
        model_bench.macro_readings(FakeCorner(tmp_path), macro.SWEEP_FIRST_LAUNCH_AT_POWER_UP)
    with pytest.raises(MeasureError):
        model_bench.macro_readings(FakeCorner(tmp_path / "none"), macro.SWEEP_FIRST_LAUNCH_AT_POWER_UP)


def tap_law(line):
    return 150e-12 * 1.8 / line


def synthetic_macro_run(apertures=None, launches=None):
    """A macro run with ideal edges whose figures are known.

    Every tap takes tap_law(line) whatever the sampler clock, the rising launch
    comes 3.0 ns and the falling one 3.02 ns after the clock edge, tap 0 crosses
    100 ps after the launch, SCLK rises 0.8 ns after each edge, and the samplers
    decide at the given instant after SCLK.
    """
    apertures = apertures or {"rise": 203e-12, "fall": 307e-12}
    launches = launches or {"rise": 3.0e-9, "fall": 3.02e-9}
    edges, cycles, steps = blocks.schedule()
    time = np.arange(0, blocks.stop_time(), 5e-12)

    def ramp(points, level_of):
        values = np.zeros_like(time)
        for at, rising in points:
            level = level_of(at)
            values = np.where(time >= at, np.where(rising, level, 0.0), values)
        return values

    clean = lambda at: blocks.level_at(at).clean
    table = {"time": time}
    clock_points = [(edge, True) for edge in edges] + [(edge + 5e-9, False) for edge in edges]
    table["v(clk)"] = ramp(sorted(clock_points), clean)
    sclk_points = [(edge + 0.8e-9, True) for edge in edges] + [(edge + 5.5e-9, False) for edge in edges]
    table["v(xtop.sclk)"] = ramp(sorted(sclk_points), clean)
    table["v(xtop.vline)"] = np.array([blocks.level_at(t).line for t in time])
    table["i(vgrid)"] = np.full_like(time, -0.2e-3)

    # every launch and its flight down the line, rising at even cycles
    launch_points, crossings = [], [[] for _ in range(blocks.TAPS)]
    for index, cycle in enumerate(cycles):
        polarity = "rise" if index % 2 == 0 else "fall"
        start = cycle.launch_edge + launches[polarity]
        launch_points.append((start, polarity == "rise"))
        at = start + 100e-12
        for tap in range(blocks.TAPS):
            crossings[tap].append((at, polarity == "rise"))
            at += tap_law(blocks.level_at(at).line)
    table["v(xtop.launch)"] = ramp(launch_points, clean)
    for tap in range(blocks.TAPS):
        table[f"d{tap}"] = 2 * ramp(crossings[tap], lambda at: 1.0) - 1

    # isolated words: a passed tap reads as PHI, which is low after a rising launch
    table["v(phi)"] = np.zeros_like(time)
    qi = np.zeros((blocks.TAPS, len(time)))
    for index, cycle in enumerate(cycles):
        polarity = "rise" if index % 2 == 0 else "fall"
        decided = cycle.sample_edge + 0.8e-9 + apertures[polarity]
        window = (time >= decided) & (time < decided + 10e-9)
        phi = 0.0 if polarity == "rise" else blocks.level_at(decided).clean
        table["v(phi)"][window] = phi
        for tap in range(blocks.TAPS):
            passed = crossings[tap][index][0] < decided
            qi[tap, window] = phi if passed else blocks.level_at(decided).clean - phi
    for tap in range(blocks.TAPS):
        table[f"v(qi{tap})"] = qi[tap]
    return table


def test_macro_blocks_give_back_a_known_run():
    table = synthetic_macro_run()
    levels = blocks.analyse_macro_blocks(table)
    assert [round(level["line_v"], 3) for level in levels] == [level.line for level in blocks.LEVELS]
    assert np.isnan(levels[0]["supply_v"]) and np.isnan(levels[0]["launch_rise_ns"])
    for level, found in zip(blocks.LEVELS, levels):
        assert found["tap_rise_low_ps"] == pytest.approx(1e12 * tap_law(level.line), abs=0.2)
        assert found["tap_fall_high_ps"] == pytest.approx(1e12 * tap_law(level.line), abs=0.2)
        assert found["first_tap_rise_ps"] == pytest.approx(100.0, abs=1.0)
        # 0.2 mA for every 10 ns cycle over 64 taps
        assert found["tap_charge_fc"] == pytest.approx(2e-12 / 64 * 1e15, rel=0.02)
    for found in levels[1:]:
        assert found["launch_rise_ns"] == pytest.approx(3.0, abs=0.01)
        assert found["launch_fall_ns"] == pytest.approx(3.02, abs=0.01)
        assert found["sclk_rise_ns"] == pytest.approx(0.8, abs=0.01)
        # each word bounds the aperture within a tap, on the right side of each polarity
        for polarity, truth in (("rise", 203.0), ("fall", 307.0)):
            assert all(low - 3 <= truth <= high + 3 for low, high in found[f"brackets_{polarity}_ps"])
            assert abs(found[f"aperture_{polarity}_ps"] - truth) < 0.5 * 1e12 * tap_law(found["line_v"])


def test_macro_blocks_refuse_a_run_without_launches():
    table = synthetic_macro_run()
    table["v(xtop.launch)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        blocks.analyse_macro_blocks(table)
    del table["v(xtop.sclk)"]
    with pytest.raises(MeasureError):
        blocks.analyse_macro_blocks(table)
