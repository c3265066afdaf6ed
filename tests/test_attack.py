"""Tests of the droop, reading and alarm arithmetic of the detection map."""

import numpy as np
import pytest

from model import attack


def test_grid_node_settles_at_the_requested_depth():
    t = np.arange(0, 60, 0.01)
    v = attack.grid_node(t, 1.8, [10.0], 40.0, 0.2, 50.0, 10.0)
    assert v[0, 0] == pytest.approx(1.8)
    assert v[0, np.searchsorted(t, 45.0)] == pytest.approx(1.6, abs=1e-3)
    assert v[0, -1] == pytest.approx(1.8, abs=1e-3)


def test_grid_node_lags_by_its_time_constant():
    # 100 ohm and 20 pF make 2 ns: a 2 ns pulse reaches well under its depth
    t = np.arange(0, 30, 0.01)
    slow = attack.grid_node(t, 1.8, [5.0], 2.0, 0.2, 100.0, 20.0)
    fast = attack.grid_node(t, 1.8, [5.0], 2.0, 0.2, 25.0, 5.0)
    assert 1.8 - slow.min() < 0.13
    assert 1.8 - fast.min() == pytest.approx(0.2, abs=0.01)


def test_grid_node_refuses_a_coarse_step():
    with pytest.raises(ValueError):
        attack.grid_node(np.arange(0, 10, 0.5), 1.8, [1.0], 2.0, 0.2, 50.0, 10.0)


def test_pulse_edges_sit_at_half_height():
    t = np.array([4.0, 4.5, 5.0, 15.0, 25.0, 25.5, 26.0])
    assert attack.pulse(t, 5.0, 20.0) == pytest.approx([0.0, 0.0, 0.5, 1.0, 0.5, 0.0, 0.0])


def test_baseline_rounds_to_half_codes():
    # mean 47.25 is 94.5 half codes, rounded up to 95; mean 47.0 is 94
    assert attack.baseline_half_codes([47, 47, 47, 47, 47, 47, 48, 48]) == 95
    assert attack.baseline_half_codes([47] * 8) == 94
    with pytest.raises(ValueError):
        attack.baseline_half_codes([47] * 7)


def test_alarm_needs_the_threshold_below_the_baseline():
    baseline2 = np.array(96)
    # K = 1, 1.5 codes: 46.5 alarms, 47 does not
    assert list(attack.alarms([48, 47, 46, 45], baseline2, 0, 3)) == [False, False, True, True]
    # K = 2: the mean of the last two readings
    assert list(attack.alarms([48, 47, 46, 45], baseline2, 1, 3)) == [False, True, True]
    assert list(attack.alarms([48, 46, 48, 46], baseline2, 1, 3)) == [False, False, False]


def test_map_detects_a_deep_droop_and_ignores_a_shallow_one():
    from model import map as detection_map
    from tests.test_model import SUPPLIES, block, law

    parameters = {
        "corner": "typical", "blocks": [block(v, tap_rise=law, tap_fall=law) for v in (1.4,) + SUPPLIES],
        "header_ohms": 0.0, "tap_sigma": {"rise": 0.01, "fall": 0.01}, "correlation": 0.0,
        "stage_jitter_ps": 0.3, "coarse_code": 3, "supply_v": 1.8, "clean_v": 1.8,
    }
    corner = detection_map.Corner(parameters)
    rng = np.random.default_rng(3)
    deep = detection_map.scenario(corner, 200, 20, 50.0, 10.0, 0, rng)
    assert deep["rate"] == 1.0
    assert 1.0 < deep["worst_latency"] <= 3.0
    assert deep["false_alarms"] == 0
    shallow = detection_map.scenario(corner, 5, 20, 50.0, 10.0, 0, rng)
    assert shallow["rate"] == 0.0 and shallow["false_alarms"] == 0


def test_map_refuses_parameters_without_a_trim_code():
    from model import map as detection_map

    with pytest.raises(detection_map.ModelError):
        detection_map.Corner({"corner": "typical"})


def flat_parameters(macro_rise, macro_fall):
    from tests.test_model import SUPPLIES, block

    return {"blocks": [block(v, tap_rise=lambda s: 150.0, tap_fall=lambda s: 300.0) for v in SUPPLIES],
            "header_ohms": 0.0, "grid_ohms": 0.0, "tap_sigma": {"rise": 0.0, "fall": 0.0}, "correlation": 0.0,
            "stage_jitter_ps": 0.0, "macro_supplies": [1.7, 1.8],
            "macro_readings": {"rise": macro_rise, "fall": macro_fall}}


def test_agreement_pairs_each_polarity_with_its_own():
    from model.line import agreement

    # the flat die reads 60 rising and 30 falling at every supply
    rows = agreement(flat_parameters([61, 60], [30, 28]))
    assert [(supply, polarity, model, macro) for supply, polarity, model, macro in rows] == [
        (1.7, "rise", 60, 61), (1.7, "fall", 30, 30), (1.8, "rise", 60, 60), (1.8, "fall", 30, 28)]
    swapped = agreement(flat_parameters([30, 28], [61, 60]))
    assert max(abs(model - macro) for _, _, model, macro in swapped) == 32


def test_agreement_needs_the_macro_part_of_the_run():
    from model.line import ModelError, agreement

    parameters = flat_parameters([60, 60], [30, 30])
    del parameters["macro_readings"]
    with pytest.raises(ModelError):
        agreement(parameters)


def test_positions_give_the_fraction_of_the_next_tap():
    from model import map as detection_map
    from model.line import die_from

    # rising taps cross at 2.1 + 0.15 k ns and the sampling instant is 11.0 ns:
    # 60 taps and a third; falling taps of 0.3 ns give 30 and two thirds
    die = die_from(flat_parameters([60, 60], [30, 30]))
    place = detection_map.positions(die, 1.8, 1.8)
    assert place["rise"] == pytest.approx(60 + 1 / 3, abs=1e-6)
    assert place["fall"] == pytest.approx(30 + 2 / 3, abs=1e-6)
