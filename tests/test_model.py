"""Tests of the numpy model of a die's reading."""

import numpy as np
import pytest

from model.line import Die, ModelError, alpha_power, at_temperature, fit_alpha_power, lagrange_weights

SUPPLIES = (1.6, 1.8, 2.0)


def law(supply, k=120.0, vt=0.5, alpha=1.3):
    return k * supply / (supply - vt) ** alpha


def block(supply, tap_rise=None, tap_fall=None, launch=2.0, sclk=0.8, aperture=200.0,
          first=100.0, charge=0.0):
    """One level of the macro run with flat timing unless a tap law is given."""
    rise = tap_rise(supply) if tap_rise else 150.0
    fall = tap_fall(supply) if tap_fall else rise
    result = {"supply_v": supply, "line_v": supply, "sclk_rise_ns": sclk, "sclk_fall_ns": 5.5,
              "tap_charge_fc": charge}
    for polarity, tap in (("rise", rise), ("fall", fall)):
        result[f"launch_{polarity}_ns"] = launch
        result[f"first_tap_{polarity}_ps"] = first
        result[f"aperture_{polarity}_ps"] = aperture
        result[f"tap_{polarity}_high_ps"] = tap
        result[f"tap_{polarity}_low_ps"] = tap
    return result


def flat_die(**settings):
    return Die([block(v, **settings) for v in SUPPLIES], header_ohms=0.0, grid_ohms=0.0)


def line_only(block_result):
    """The same level giving the line's figures alone, as the first level of the macro run does."""
    result = dict(block_result, supply_v=float("nan"))
    for key in ("sclk_rise_ns", "sclk_fall_ns", "launch_rise_ns", "launch_fall_ns", "aperture_rise_ps",
                "aperture_fall_ps"):
        result[key] = float("nan")
    return result


def test_fit_recovers_a_known_law():
    supplies = np.array([1.4, 1.6, 1.8, 2.0])
    fit = fit_alpha_power(supplies, law(supplies))
    assert fit["vt"] == pytest.approx(0.5, abs=0.01)
    assert fit["alpha"] == pytest.approx(1.3, abs=0.02)
    assert alpha_power(fit, 1.7) == pytest.approx(law(1.7), rel=1e-3)


def test_fit_refuses_too_few_or_garbled_points():
    with pytest.raises(ModelError):
        fit_alpha_power([1.6, 1.8], [150.0, 130.0])
    with pytest.raises(ModelError):
        fit_alpha_power([1.6, 1.8, 2.0], [150.0, -130.0, 120.0])


def test_reading_is_the_flight_over_the_tap():
    # edge at tap 0 after 2.0 + 0.1 ns, sampling at 10 + 0.8 + 0.2 ns:
    # taps 0 to 59 cross before it (2.1 + 59 x 0.15 = 10.95 ns)
    assert int(flat_die().reading("rise", 1.8, 1.8)) == 60
    # a launch 0.75 ns later crosses five taps fewer
    assert int(flat_die(launch=2.75).reading("rise", 1.8, 1.8)) == 55
    # a later sampling instant crosses more
    assert int(flat_die(aperture=500.0).reading("rise", 1.8, 1.8)) == 62


def test_reading_keeps_rising_and_falling_taps_apart():
    die = Die([block(v, tap_rise=lambda s: 150.0, tap_fall=lambda s: 300.0) for v in SUPPLIES],
              header_ohms=0.0, grid_ohms=0.0)
    assert int(die.reading("rise", 1.8, 1.8)) == 60
    assert int(die.reading("fall", 1.8, 1.8)) == 30


def test_reading_falls_with_the_line_supply():
    die = Die([block(v, tap_rise=law) for v in SUPPLIES], header_ohms=0.0, grid_ohms=0.0)
    high = int(die.reading("rise", 1.8, 1.8))
    low = int(die.reading("rise", 1.6, 1.8))
    flight = 10 + 0.8 + 0.2 - 2.0 - 0.1
    assert high == int(np.ceil(flight * 1e3 / law(1.8)))
    assert low == int(np.ceil(flight * 1e3 / law(1.6)))
    assert low < high


def test_line_supply_drops_by_the_line_current():
    # 30 fC a tap every 150 ps is 0.2 mA, 10 mV across 50 ohms
    die = Die([block(v, charge=30.0) for v in SUPPLIES], header_ohms=0.0, grid_ohms=50.0)
    assert float(die.line_supply(1.8)) == pytest.approx(1.79, abs=1e-4)


def test_gap_is_the_launch_less_the_sampler_clock():
    assert flat_die(launch=3.5).gap_ns(1.8) == pytest.approx(3.5 - 0.8)


def test_mismatch_spreads_the_flight_as_a_random_walk():
    # 2 % of 150 ps at each of 59 taps after tap 0: 0.02 x 150 x sqrt(59) = 23.0 ps
    die = Die([block(v) for v in SUPPLIES], header_ohms=0.0, grid_ohms=0.0,
              tap_sigma={"rise": 0.02, "fall": 0.04})
    rng = np.random.default_rng(1)
    draws = die.deviations(rng, 4000)
    rise = die.crossings_ns("rise", 1.8, 1.8, draws["rise"])[:, 59]
    fall = die.crossings_ns("fall", 1.8, 1.8, draws["fall"])[:, 59]
    assert 1e3 * np.std(rise) == pytest.approx(23.0, rel=0.08)
    assert 1e3 * np.std(fall) == pytest.approx(46.1, rel=0.08)
    assert np.mean(rise) == pytest.approx(2.1 + 59 * 0.15, abs=0.005)


def test_die_refuses_missing_or_garbled_levels():
    with pytest.raises(ModelError):
        Die([block(1.6), block(1.8)], header_ohms=0.0)
    broken = [block(v) for v in SUPPLIES]
    broken[1]["launch_rise_ns"] = [2.0] * 8
    with pytest.raises(ModelError):
        Die(broken, header_ohms=0.0)
    swapped = [block(v) for v in (1.6, 2.0, 1.8)]
    with pytest.raises(ModelError):
        Die(swapped, header_ohms=0.0)
    # a clean figure needs three clean levels, which a line-only level is not
    levels = [line_only(block(1.4))] + [block(v) for v in (1.6, 1.8)]
    with pytest.raises(ModelError):
        Die(levels, header_ohms=0.0).launch_ns("rise", 1.8)


def test_line_only_level_feeds_the_tap_fit_alone():
    # the 1.4 V level moves the tap fit but no clean figure
    levels = [line_only(block(1.4, tap_rise=law, sclk=9.0))] + [block(v, tap_rise=law) for v in SUPPLIES]
    die = Die(levels, header_ohms=0.0, grid_ohms=0.0)
    assert die.tap_ps("rise", False, 1.4) == pytest.approx(law(1.4), rel=2e-3)
    assert die.sampling_ns("rise", 1.8) == pytest.approx(0.8 + 0.2)


def test_lagrange_weights_pass_through_the_points():
    assert lagrange_weights([-20, 27, 85], 27) == pytest.approx([0, 1, 0])
    # a parabola through three points is exact
    points = np.array([-20.0, 27.0, 85.0])
    values = 0.01 * points ** 2 - points + 3
    assert np.dot(lagrange_weights(points, 60.0), values) == pytest.approx(0.01 * 3600 - 60 + 3)


def run_at(temp, tap, aperture, code=3):
    return {"corner": "typical", "temp": temp, "coarse_code": code, "header_ohms": 7.0 + 0.01 * temp,
            "blocks": [block(v, tap_rise=lambda s: tap * s / 1.8, aperture=aperture) for v in SUPPLIES],
            "macro_readings": {"rise": [temp], "fall": [temp]}}


def test_temperature_follows_each_figure_between_the_runs():
    runs = [run_at(85, 160.0, 260.0), run_at(-20, 140.0, 200.0), run_at(27, 150.0, 220.0)]
    hot = at_temperature(runs, 85)
    assert hot["blocks"][1]["tap_rise_low_ps"] == pytest.approx(160.0)
    assert hot["header_ohms"] == pytest.approx(7.85)
    warm = at_temperature(runs, 60)
    weights = lagrange_weights([-20, 27, 85], 60)
    assert warm["blocks"][0]["aperture_rise_ps"] == pytest.approx(np.dot(weights, [200.0, 220.0, 260.0]))
    assert 150.0 < warm["blocks"][1]["tap_rise_low_ps"] < 160.0
    assert warm["temp"] == 60 and "macro_readings" not in warm


def test_temperature_refuses_too_few_runs_other_dies_and_extrapolation():
    runs = [run_at(-20, 140.0, 200.0), run_at(27, 150.0, 220.0), run_at(85, 160.0, 260.0)]
    with pytest.raises(ModelError):
        at_temperature(runs[:2], 27)
    with pytest.raises(ModelError):
        at_temperature(runs, 100)
    with pytest.raises(ModelError):
        at_temperature(runs[:2] + [run_at(85, 160.0, 260.0, code=4)], 60)
    with pytest.raises(ModelError):
        at_temperature(runs[:2] + [run_at(27, 160.0, 260.0)], 60)
