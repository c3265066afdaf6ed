"""Tests of the numpy model of a die's reading."""

import numpy as np
import pytest

from model.line import Die, ModelError, alpha_power, fit_alpha_power

SUPPLIES = (1.6, 1.8, 2.0)


def law(supply, k=120.0, vt=0.5, alpha=1.3):
    return k * supply / (supply - vt) ** alpha


def block(supply, tap_rise=None, tap_fall=None, launch=2.0, step=0.75, sclk=0.8, aperture=200.0,
          first=100.0, charge=0.0):
    """One launch and core result with flat timing unless a tap law is given."""
    rise = tap_rise(supply) if tap_rise else 150.0
    fall = tap_fall(supply) if tap_fall else rise
    result = {"supply_v": supply, "sclk_rise_ns": sclk, "sclk_fall_ns": 5.5, "tap_charge_fc": charge}
    for polarity, tap in (("rise", rise), ("fall", fall)):
        result[f"launch_{polarity}_ns"] = [launch + step * code for code in range(8)]
        result[f"first_tap_{polarity}_ps"] = first
        result[f"aperture_{polarity}_ps"] = aperture
        result[f"tap_{polarity}_high_ps"] = tap
        result[f"tap_{polarity}_low_ps"] = tap
    return result


def flat_die(**settings):
    return Die([block(v, **settings) for v in SUPPLIES], header_ohms=0.0, grid_ohms=0.0)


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
    die = flat_die()
    assert int(die.reading(0, "rise", 1.8, 1.8)) == 60
    # one code later the launch is 0.75 ns later, five taps fewer
    assert int(die.reading(1, "rise", 1.8, 1.8)) == 55


def test_reading_keeps_rising_and_falling_taps_apart():
    die = Die([block(v, tap_rise=lambda s: 150.0, tap_fall=lambda s: 300.0) for v in SUPPLIES],
              header_ohms=0.0, grid_ohms=0.0)
    assert int(die.reading(0, "rise", 1.8, 1.8)) == 60
    assert int(die.reading(0, "fall", 1.8, 1.8)) == 30


def test_reading_falls_with_the_line_supply():
    die = Die([block(v, tap_rise=law) for v in SUPPLIES], header_ohms=0.0, grid_ohms=0.0)
    high = int(die.reading(3, "rise", 1.8, 1.8))
    low = int(die.reading(3, "rise", 1.6, 1.8))
    flight = 10 + 0.8 + 0.2 - (2.0 + 3 * 0.75) - 0.1
    assert high == int(np.ceil(flight * 1e3 / law(1.8)))
    assert low == int(np.ceil(flight * 1e3 / law(1.6)))
    assert low < high


def test_line_supply_drops_by_the_line_current():
    # 30 fC a tap every 150 ps is 0.2 mA, 10 mV across 50 ohms
    die = Die([block(v, charge=30.0) for v in SUPPLIES], header_ohms=0.0, grid_ohms=50.0)
    assert float(die.line_supply(1.8)) == pytest.approx(1.79, abs=1e-4)


def test_trim_takes_the_code_nearest_47_in_the_window():
    # readings 60, 55, 50, 45, 40, ... by code
    code, readings = flat_die().trim()
    assert readings[2] == 50 and readings[3] == 45
    assert code == 3


def test_gap_is_the_launch_less_the_sampler_clock():
    assert flat_die().gap_ns(2, 1.8) == pytest.approx(2.0 + 2 * 0.75 - 0.8)


def test_mismatch_spreads_the_flight_as_a_random_walk():
    # 2 % of 150 ps at each of 59 taps after tap 0: 0.02 x 150 x sqrt(59) = 23.0 ps
    die = Die([block(v) for v in SUPPLIES], header_ohms=0.0, grid_ohms=0.0,
              tap_sigma={"rise": 0.02, "fall": 0.04})
    rng = np.random.default_rng(1)
    draws = die.deviations(rng, 4000)
    rise = die.crossings_ns(0, "rise", 1.8, 1.8, draws["rise"])[:, 59]
    fall = die.crossings_ns(0, "fall", 1.8, 1.8, draws["fall"])[:, 59]
    assert 1e3 * np.std(rise) == pytest.approx(23.0, rel=0.08)
    assert 1e3 * np.std(fall) == pytest.approx(46.1, rel=0.08)
    assert np.mean(rise) == pytest.approx(2.1 + 59 * 0.15, abs=0.005)


def test_die_refuses_missing_supplies_or_codes():
    with pytest.raises(ModelError):
        Die([block(1.6), block(1.8)], header_ohms=0.0)
    broken = [block(v) for v in SUPPLIES]
    broken[1]["launch_rise_ns"] = broken[1]["launch_rise_ns"][:7]
    with pytest.raises(ModelError):
        Die(broken, header_ohms=0.0)
    with pytest.raises(ModelError):
        flat_die().reading(8, "rise", 1.8, 1.8)
