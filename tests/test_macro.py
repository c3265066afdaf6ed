"""Known answers of the whole-macro bench figures."""

from pathlib import Path

import numpy as np
import pytest

from nervetap import macro
from nervetap.measure import MeasureError

PERIOD = macro.PERIOD


def word_table(words_by_edge, stop_edges, supply=1.8):
    """A table whose isolated sampler outputs hold a reading from each clock edge on.

    Each entry is (reading, polarity); the word holds the polarity on the taps
    that the edge passed and the other level beyond them.
    """
    time = np.arange(0, stop_edges * PERIOD, 0.5e-9)
    table = {"time": time}
    readings = np.zeros_like(time, dtype=int)
    polarity = np.zeros_like(time, dtype=int)
    for edge, (reading, level) in sorted(words_by_edge.items()):
        after = time >= edge * PERIOD + 1e-9
        readings[after] = reading
        polarity[after] = level
    for tap in range(macro.TAPS):
        passed = tap < readings
        table[f"v(qi{tap})"] = np.where(passed == (polarity == 1), supply, 0.0)
    table["v(phi)"] = polarity * supply
    return table


def test_read_word_both_polarities():
    table = word_table({3: (47, 1), 4: (46, 0), 5: (0, 1), 6: (64, 0)}, 7)
    readings = [macro.read_word(table, macro.read_time(edge), 0.9) for edge in (3, 4, 5, 6)]
    assert readings == [47, 46, 0, 64]


def test_next_codes_probe_then_its_prediction():
    assert macro.next_codes({}) == [macro.TRIM_PROBE_CODE]
    # 58 at the probe lies two steps above the target, 36 two below
    assert macro.next_codes({3: 58}) == [5]
    assert macro.next_codes({3: 36}) == [1]
    # a probe that predicts itself reads its neighbour toward the target
    assert macro.next_codes({3: 50}) == [4]
    assert macro.next_codes({3: 45}) == [2]
    # a probe of 46 to 49 ends the trim
    assert macro.next_codes({3: 49}) == []
    assert macro.next_codes({3: 46}) == []


def test_prediction_rounds_away_from_a_probe_off_the_line():
    # 64 only bounds the reading from below: 17 codes over is 3.2 steps, so 4
    assert macro.predicted_code(3, 64) == 7
    assert macro.predicted_code(3, 63) == 6
    # 0 only bounds it from above
    assert macro.predicted_code(5, 0) == 0
    assert macro.predicted_code(5, 1) == 0
    assert macro.predicted_code(3, 80) == 7


def test_next_codes_reads_an_unread_neighbour_only_when_it_could_be_nearer():
    # 48 lies within one code of the target, so no code can be nearer
    assert macro.next_codes({3: 64, 7: 48}) == []
    # 50 at code 3 and 44 at code 4 straddle the target
    assert macro.next_codes({3: 50, 4: 44}) == []
    # 52 at the last code has no neighbour above it
    assert macro.next_codes({3: 64, 7: 52}) == []
    # 53 at code 6 reads above the target, so code 7 is read
    assert macro.next_codes({3: 64, 6: 53}) == [7]
    # 43 at the prediction reads below it, so the code under it is read
    assert macro.next_codes({3: 36, 1: 43}) == [0]
    # the nearer of two unequal readings decides, in either order
    assert macro.next_codes({2: 50, 3: 44}) == []
    assert macro.next_codes({3: 44, 2: 50}) == []


def test_trim_replay_follows_the_schedule():
    # probe at launch 6 (read at 7), then code 5 at launch 8, then code 6 at launch 10
    words = {7: (58, 1), 9: (50, 1), 11: (45, 0)}
    table = word_table(words, 11 + macro.READ_DELAY / PERIOD + 0.05)
    replay = macro.TrimReplay(table, 1.8)
    assert replay.done
    assert replay.readings == {3: 58, 5: 50, 6: 45}
    assert replay.launch_edge == {3: 6, 5: 8, 6: 10}
    assert replay.choice() == (6, 45)
    assert replay.free_edge == 12


def test_trim_replay_pauses_with_the_next_read():
    table = word_table({7: (58, 1)}, 7 + macro.READ_DELAY / PERIOD + 0.05)
    replay = macro.TrimReplay(table, 1.8)
    assert not replay.done
    assert replay.pending == [5]
    assert replay.free_edge is None
    assert replay.until == pytest.approx(macro.read_time(9) + macro.STOP_MARGIN)
    # CD1 goes low and CD2 high for code 5 one setup time before launch edge 8
    for bit, level in ((0, 1.8), (1, 0.0), (2, 1.8)):
        points = [float(word) for word in replay.cd_pwl(bit, 1.8).split()]
        times, levels = points[0::2], points[1::2]
        assert levels[-1] == pytest.approx(level)
        assert times == sorted(times)
    points = [float(word) for word in replay.cd_pwl(2, 1.8).split()]
    times, levels = points[0::2], points[1::2]
    assert times[-1] == pytest.approx(8 * PERIOD - macro.CD_SETUP + macro.EDGE)
    assert levels[-2] == 0.0


def test_trim_replay_reads_the_sampler_word_of_the_sensing_path():
    table = word_table({7: (48, 1)}, 7 + macro.READ_DELAY / PERIOD + 0.05)
    renamed = {("v(ph)" if k == "v(phi)" else k.replace("v(qi", "v(q")): v for k, v in table.items()}
    replay = macro.TrimReplay(renamed, 1.8, macro.SAMPLER_WORD)
    assert replay.readings == {3: 48}
    with pytest.raises(MeasureError):
        macro.TrimReplay(renamed, 1.8)


def test_cd_pins_take_a_later_setting():
    table = word_table({7: (58, 1), 9: (48, 0)}, 9 + macro.READ_DELAY / PERIOD + 0.05)
    replay = macro.TrimReplay(table, 1.8)
    assert replay.choice() == (5, 48) and replay.free_edge == 10
    points = [float(word) for word in replay.cd_pwl(1, 1.8, [(replay.free_edge, 7)]).split()]
    times, levels = points[0::2], points[1::2]
    # CD1 is low for code 5 and high again for code 7 from launch edge 10
    assert levels[-1] == pytest.approx(1.8) and levels[-3] == 0.0
    assert times[-1] == pytest.approx(10 * PERIOD - macro.CD_SETUP + macro.EDGE)


def test_step_figures_both_polarities():
    words = {5: (50, 1), 6: (49, 0), 8: (45, 1), 9: (46, 0)}
    figures = macro.step_figures(word_table(words, 10), 1.8)
    assert figures["code"] == [50, 49]
    assert figures["fall"] == [5, 3]
    assert figures["fall_ok"] == 1
    assert figures["parity_codes"] == 1
    # a rise in place of a fall is not a pass
    words = {5: (45, 1), 6: (46, 0), 8: (50, 1), 9: (49, 0)}
    figures = macro.step_figures(word_table(words, 10), 1.8)
    assert figures["fall"] == [-5, -3]
    assert figures["fall_ok"] == 0
    assert figures["parity_codes"] == 1


def test_step_figures_follow_a_later_first_launch():
    # launched from edge 10 on: nominal words read at 11 and 12, lowered at 14 and 15
    assert macro.step_reads(10) == ([11, 12], [14, 15])
    assert macro.step_drop_at(10) == pytest.approx(123.5e-9)
    words = {11: (49, 1), 12: (48, 0), 13: (47, 1), 14: (38, 1), 15: (37, 0)}
    figures = macro.step_figures(word_table(words, 16), 1.8, first=10)
    assert figures["code"] == [49, 48]
    assert figures["fall"] == [11, 11]
    assert macro.measured_stop("step", 10) == pytest.approx(macro.read_time(15) + 0.3e-9)
    with pytest.raises(MeasureError):
        macro.measured_stop("wake", 10)


def test_only_the_trim_corner_continues_step_and_the_sweep():
    typical = FakeCorner()
    typical.vdd, typical.vclean, typical.temp = 1.8, 1.8, 27.0
    hot = FakeCorner()
    hot.vdd, hot.vclean, hot.temp = 1.8, 1.8, 85.0
    assert macro.continues("step", typical) and macro.continues("supply", typical)
    assert not macro.continues("detect", typical) and not macro.continues("wake", typical)
    assert not macro.continues("step", hot)
    replay = type("Replay", (), {"free_edge": 10})()
    assert macro.first_launch("step", typical, replay) == 10
    assert macro.first_launch("supply", typical, replay) == 12
    assert macro.first_launch("step", hot, replay) == macro.STEP_FIRST_LAUNCH
    assert macro.first_launch("detect", hot, replay) is None


def test_continued_trim_runs_long_enough_for_its_measurement():
    for kind in macro.CONTINUED_KINDS:
        last_read = macro.trim_reads(kind)[-1]
        free = macro.first_free_edge(macro.read_time(last_read) + macro.STOP_MARGIN)
        first = macro.continued_first_launch(kind, free)
        assert macro.trim_stop(kind, continued=True) > macro.measured_stop(kind, first)
        assert macro.trim_stop(kind) < macro.trim_stop(kind, continued=True)
    assert macro.trim_reads("step") == [6, 8, 10, 12]
    assert macro.trim_reads("detect") == [7, 9, 11, 13]


def test_only_the_benches_without_logic_raise_enable_early():
    assert macro.enable_at("step") < macro.PERIOD < macro.enable_at("detect") < 2 * macro.PERIOD
    assert macro.probe_launch("step") == macro.probe_launch("wake") - 1
    levels = [float(w) for w in macro.Stimulus("supply", FakeCorner()).enable(1.8).split()]
    assert levels[2] == pytest.approx(macro.SENSE_EN_AT) and levels[-1] == pytest.approx(1.8)


def test_word_names_follow_the_top_level():
    assert macro.word_names("detect") == macro.ISOLATED_WORD and macro.top_level("detect") == "nt_top"
    assert macro.word_names("step") == macro.SAMPLER_WORD and macro.top_level("step") == "nt_sense"


def test_single_definitions_drop_repeats_and_refuse_a_different_one(tmp_path):
    cells = tmp_path / "cells.spice"
    top = tmp_path / "top.sp"
    cells.write_text("* cells\n.subckt leaf a b\nr1 a b 1k\n.ends leaf\n"
                     ".subckt parent a\nx1 a 0 leaf\n.ends parent\n"
                     ".subckt LEAF a b\n* repeated under its parent\nr1  a b 1k $ same\n.ends leaf\n")
    top.write_text(".subckt top a\nx1 a parent\n.ends top\n")
    out = tmp_path / "single.spice"
    assert macro.single_definitions([cells, top], out) == ["leaf", "parent", "top"]
    assert out.read_text().lower().count(".subckt leaf") == 1
    cells.write_text(cells.read_text() + ".subckt parent a\nx1 a 0 leaf\nc1 a 0 1f\n.ends parent\n")
    with pytest.raises(MeasureError):
        macro.single_definitions([cells, top], out)


def test_single_definitions_refuse_missing_and_open_netlists(tmp_path):
    with pytest.raises(MeasureError):
        macro.single_definitions([tmp_path / "none.spice"], tmp_path / "out.spice")
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt leaf a b\nr1 a b 1k\n")
    with pytest.raises(MeasureError):
        macro.single_definitions([broken], tmp_path / "out.spice")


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


def test_sweep_figures_one_latency_per_droop():
    time = np.arange(0, 80 * PERIOD, 0.05e-9)
    onsets = [(17 + 6 * i + phase) * PERIOD for i, phase in enumerate(macro.SWEEP_PHASES)]
    alarm = np.zeros_like(time)
    # the alarm follows each droop by 1.5 cycles plus a tenth of a cycle per phase step
    for index, onset in enumerate(onsets[:-1]):
        rise = onset + (1.5 + 0.1 * index) * PERIOD
        alarm[(time > rise) & (time < rise + 2 * PERIOD)] = 1.0
    figures = macro.sweep_figures({"time": time, "v(alarm)": alarm}, onsets)
    assert figures["latency_phase_0.0"] == pytest.approx(1.5, abs=0.01)
    assert figures["latency_phase_0.8"] == pytest.approx(2.3, abs=0.01)
    # a droop that raised no alarm reads as not a number, never as zero
    assert np.isnan(figures["latency_phase_0.9"])


def test_drawn_only_net_finds_a_net_the_schematic_lacks():
    cases = Path(__file__).parent / "cases"
    net = macro.drawn_only_net(cases / "core_extracted.sp", cases / "core_schematic.sp")
    # a_120_36# is skipped because ngspice cannot save a vector of that name
    assert net == "spine_w"


def test_drawn_only_net_is_none_for_the_schematic_itself():
    cases = Path(__file__).parent / "cases"
    assert macro.drawn_only_net(cases / "core_schematic.sp", cases / "core_schematic.sp") is None


def test_drawn_only_net_fails_without_a_core(tmp_path):
    cases = Path(__file__).parent / "cases"
    other = tmp_path / "other.sp"
    other.write_text(".subckt nt_tap IN MID OUT VLINE VSS\n.ends nt_tap\n")
    with pytest.raises(MeasureError):
        macro.drawn_only_net(other, cases / "core_schematic.sp")
    with pytest.raises(MeasureError):
        macro.drawn_only_net(tmp_path / "missing.sp", cases / "core_schematic.sp")


def wake_table(wake_dip, ripple):
    """EN at 15 ns, a wake dip in cycle 2, then a ripple every cycle, VALID at 150 ns."""
    period = macro.PERIOD
    time = np.arange(0, 176e-9, 0.05e-9)
    vmon = np.full_like(time, 1.98)
    for edge in range(2, 18):
        vmon[(time >= edge * period + 0.5e-9) & (time < edge * period + 1e-9)] -= ripple
    vmon[(time >= 40.5e-9) & (time < 41e-9)] = 1.98 - wake_dip
    supply = np.where((time > 30e-9) & (time < 31e-9), 6e-3, 1e-3)
    return {
        "time": time,
        "v(en)": np.where(time >= 15e-9, 1.98, 0.0),
        "v(valid)": np.where(time >= 150e-9, 1.0, 0.0),
        "v(vmon)": vmon,
        "i(vvdd)": -supply,
    }


def test_wake_figures_known_answer():
    figures = macro.wake_figures(wake_table(wake_dip=0.012, ripple=0.008))
    assert figures["cycles"] == pytest.approx(13.5, abs=0.01)
    assert figures["grid_dip_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["ripple_mv"] == pytest.approx(8.0, abs=0.1)
    assert figures["vdd_inrush_ma"] == pytest.approx(6.0, abs=0.3)


def test_wake_figures_without_valid_leave_cycles_out():
    table = wake_table(wake_dip=0.012, ripple=0.008)
    table["v(valid)"] = np.zeros_like(table["time"])
    assert "cycles" not in macro.wake_figures(table)


def test_supply_sweep_steps_between_reads():
    points = [float(word) for word in macro.supply_steps().split()]
    times, levels = points[0::2], points[1::2]
    assert levels[1] == pytest.approx(1.62)
    assert levels[-1] == pytest.approx(1.98)
    reads = macro.supply_reads()
    assert reads[0] == (7, 8) and reads[-1] == (23, 24)
    # every step starts after the sampling edge of its level's last read and
    # ends at least one cycle before the edge that launches the flight of the
    # next level's first read
    for level in range(1, len(macro.SWEEP_SUPPLIES)):
        start = times[2 * level]
        assert start > reads[level - 1][-1] * PERIOD + 2e-9
        assert start + macro.SWEEP_RAMP < (reads[level][0] - 2) * PERIOD


def test_continued_supply_sweep_steps_down_from_the_trim_supply():
    points = [float(word) for word in macro.supply_steps(12, start=1.8).split()]
    times, levels = points[0::2], points[1::2]
    reads = macro.supply_reads(12)
    assert reads[0] == (13, 14) and reads[-1] == (29, 30)
    assert levels[:4] == [0, pytest.approx(1.8), pytest.approx(1.8), pytest.approx(1.62)]
    # the first step follows the sampling edge of launch edge 10 and ends a
    # cycle before the launch of the first read word
    assert times[2] == pytest.approx(10 * PERIOD + macro.SWEEP_CHANGE_AFTER_EDGE)
    assert times[3] + 0 < (reads[0][0] - 2) * PERIOD
    assert levels[-1] == pytest.approx(1.98)
    assert times == sorted(times)


def test_supply_figures_split_the_polarities():
    words = {}
    for level, (first, second) in enumerate(macro.supply_reads()):
        words[first] = (40 + 4 * level, 1)
        words[second] = (39 + 4 * level, 0)
    table = word_table(words, macro.supply_reads()[-1][-1] + 1)
    figures = macro.supply_figures(table)
    # PH high marks a word that a falling launch left
    assert figures["reading_fall"] == [40, 44, 48, 52, 56]
    assert figures["reading_rise"] == [39, 43, 47, 51, 55]


def test_supply_figures_refuse_one_polarity_twice():
    words = {}
    for first, second in macro.supply_reads():
        words[first] = (40, 1)
        words[second] = (41, 1)
    table = word_table(words, macro.supply_reads()[-1][-1] + 1)
    with pytest.raises(MeasureError):
        macro.supply_figures(table)


def test_routed_delays_reach_their_own_bridges():
    env = {"NERVETAP_CLOCK_INSERTION_NS": "0.27", "NERVETAP_PH_PATH_NS": "0.67", "NERVETAP_Q_PATH_NS": "0.57"}
    delays = macro.routed_delays(env)
    assert delays == pytest.approx({"clock": 0.27e-9, "phase": 0.67e-9, "samples": 0.57e-9})
    lines = {line.split()[1]: line for line in macro.logic_bridges(1.8, delays)}
    assert "rise_delay=2.8000e-10" in lines["to_logic_clock"]
    assert "rise_delay=6.8000e-10" in lines["to_logic_phase"]
    assert "rise_delay=5.8000e-10" in lines["to_logic_samples"]
    assert "rise_delay=1.0000e-11" in lines["to_logic"]
    assert macro.routed_delays({}) == {}


def test_routed_delays_refuse_a_partial_or_garbled_set():
    with pytest.raises(MeasureError):
        macro.routed_delays({"NERVETAP_CLOCK_INSERTION_NS": "0.27"})
    with pytest.raises(MeasureError):
        macro.routed_delays({"NERVETAP_CLOCK_INSERTION_NS": "0.27 ns", "NERVETAP_PH_PATH_NS": "0.67",
                             "NERVETAP_Q_PATH_NS": "0.57"})
    with pytest.raises(MeasureError):
        macro.routed_delays({"NERVETAP_CLOCK_INSERTION_NS": "270", "NERVETAP_PH_PATH_NS": "0.67",
                             "NERVETAP_Q_PATH_NS": "0.57"})


DIVIDER = """* divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 3k
.tran 1n 10n
.control
run
print v(b)[0]
{meas}
.endc
.end
"""


def test_run_ngspice_returns_the_log(tmp_path):
    (tmp_path / "ok.sp").write_text(DIVIDER.format(meas=""))
    text = macro.run_ngspice(tmp_path, "ok.sp", tmp_path / "ok.log")
    assert "v(b)[0] = 1.350000e+00" in text
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_run_ngspice_fails_on_a_failed_measurement(tmp_path):
    (tmp_path / "bad.sp").write_text(DIVIDER.format(meas="meas tran never when v(b)=5"))
    with pytest.raises(MeasureError):
        macro.run_ngspice(tmp_path, "bad.sp", tmp_path / "bad.log")


def test_run_ngspice_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(MeasureError):
        macro.run_ngspice(tmp_path, "none.sp", tmp_path / "none.log")


def test_drawn_only_net_reads_the_named_cell(tmp_path):
    schematic = tmp_path / "schematic.sp"
    schematic.write_text(".subckt nt_launch CLK X VSS\nr1 CLK x_mid 1k\nr2 x_mid X 1k\n.ends nt_launch\n")
    extracted = tmp_path / "extracted.sp"
    extracted.write_text(".subckt nt_core A VSS\nr1 A core_only 1k\n.ends nt_core\n"
                         ".subckt nt_launch CLK X VSS\nr1 CLK x_mid 1k\nr2 x_mid X 1k\n"
                         "c1 x_mid plate_b 1f\n.ends nt_launch\n")
    assert macro.drawn_only_net(extracted, schematic, "nt_launch") == "plate_b"
    assert macro.drawn_only_net(schematic, schematic, "nt_launch") is None
    with pytest.raises(MeasureError):
        macro.drawn_only_net(extracted, schematic, "nt_core")


def vddstep_table(alarm_edges, valid_edge=15, stop=macro.VDDSTEP_STOP):
    time = np.arange(0, stop * PERIOD, 0.05e-9)
    table = detect_table(alarm_edges, valid_edge, 0.0, 0.0)
    table = {name: np.interp(time, table["time"], values) if name != "time" else time
             for name, values in table.items()}
    clk = ((time % PERIOD) < PERIOD / 2).astype(float) * 1.8
    clk[time < 0.5 * PERIOD] = 0.0
    table["v(clk)"] = clk
    down = macro.VDDSTEP_DOWN_EDGE * PERIOD - 1e-9
    back = macro.VDDSTEP_BACK_EDGE * PERIOD - 1e-9
    table["v(vdd)"] = np.where((time > down) & (time < back), 1.78, 1.98)
    reading = np.full_like(time, 50)
    reading[(time > down) & (time < back)] = 52
    reading[(time > back) & (time < back + 3 * PERIOD)] = 47
    for bit in range(macro.CODE_BITS):
        table[f"v(code{bit})"] = ((reading.astype(int) >> bit) & 1).astype(float)
    return table


def test_vddstep_counts_alarms_in_each_window():
    table = vddstep_table([(41, 43)])
    figures = macro.vddstep_figures(table)
    assert figures["alarms_before"] == 0
    assert figures["alarms_after_step"] == 0
    assert figures["alarms_after_back"] == 2
    assert figures["decisions_before"] == macro.VDDSTEP_DOWN_EDGE - 15
    assert figures["decisions_after_step"] == macro.VDDSTEP_BACK_EDGE - macro.VDDSTEP_DOWN_EDGE
    assert figures["vdd_step_mv"] == pytest.approx(-200, abs=1)
    assert figures["reading_before"] == 50
    assert figures["largest_rise_codes"] == 2
    assert figures["largest_fall_codes"] == 3

    table = vddstep_table([(30, 31)])
    figures = macro.vddstep_figures(table)
    assert (figures["alarms_before"], figures["alarms_after_step"], figures["alarms_after_back"]) == (0, 1, 0)


def test_vddstep_fails_without_valid_or_a_short_run():
    with pytest.raises(MeasureError):
        macro.vddstep_figures(vddstep_table([], valid_edge=30))
    with pytest.raises(MeasureError):
        macro.vddstep_figures(vddstep_table([], stop=40))
    table = vddstep_table([])
    del table["v(vdd)"]
    with pytest.raises(Exception):
        macro.vddstep_figures(table)


def test_vddstep_supply_steps_down_then_back_and_up_at_a_low_supply():
    class Corner:
        vdd = 1.98
        droop = 0.2
    stimulus = macro.Stimulus("vddstep", Corner())
    values = [float(word) for word in stimulus.supply(1.98).split()]
    times, levels = values[0::2], values[1::2]
    assert min(levels[2:]) == pytest.approx(1.78)
    assert times[levels.index(min(levels[2:]))] == pytest.approx(macro.VDDSTEP_DOWN_EDGE * PERIOD - 1e-9)
    assert levels[-1] == pytest.approx(1.98)
    assert macro.vddstep_size(1.62) == pytest.approx(0.2)
    assert len(stimulus.supply(1.98, measured=False).split()) == 4
