"""A laser droop on the grid, the readings it leaves and the alarm it raises."""

import numpy as np

from model.line import PERIOD_NS, TAPS

# Laser photocurrent I = (a V + b) alpha pulse, with 1 ns edges
LASER_A = 0.25
LASER_B = 0.55
LASER_EDGE_NS = 1.0

# The logic's output follows the capture edge by a flip-flop's delay
LOGIC_DELAY_NS = 0.3
BASE_READINGS = 8


def laser_alpha(supply, depth, grid_ohms):
    """Scale of the photocurrent whose steady droop at the grid node is depth."""
    current = depth / grid_ohms
    return current / (LASER_A * (supply - depth) + LASER_B)


def pulse(t_ns, onset_ns, width_ns):
    """Trapezoid of height 1 whose half-height points are onset and onset + width."""
    half = LASER_EDGE_NS / 2
    rise = np.clip((t_ns - (onset_ns - half)) / LASER_EDGE_NS, 0, 1)
    fall = np.clip(((onset_ns + width_ns + half) - t_ns) / LASER_EDGE_NS, 0, 1)
    return np.minimum(rise, fall)


def grid_node(t_ns, supply, onset_ns, width_ns, depth, grid_ohms, grid_pf):
    """Grid node voltage under the laser, C dv/dt = (V - v)/R - I(v, t), by explicit steps.

    t_ns must be evenly spaced with a step well under R C. onset_ns and the
    result may carry leading axes (one per scenario).
    """
    alpha = laser_alpha(supply, depth, grid_ohms)
    step = (t_ns[1] - t_ns[0]) * 1e-9
    tau = grid_ohms * grid_pf * 1e-12
    if step > 0.2 * tau:
        raise ValueError(f"time step {step * 1e9:g} ns is too long for R C = {tau * 1e9:g} ns")
    onset = np.asarray(onset_ns, dtype=float)[..., None]
    drive = pulse(t_ns, onset, width_ns)
    v = np.empty(drive.shape)
    v[..., 0] = supply
    for i in range(1, len(t_ns)):
        previous = v[..., i - 1]
        current = (LASER_A * previous + LASER_B) * alpha * drive[..., i - 1]
        v[..., i] = previous + step / (grid_pf * 1e-12) * ((supply - previous) / grid_ohms - current)
    return v


def baseline_half_codes(readings):
    """The logic's baseline: eight readings summed and rounded to half codes."""
    readings = np.asarray(readings)
    if readings.shape[-1] != BASE_READINGS:
        raise ValueError(f"the baseline takes {BASE_READINGS} readings")
    return (readings.sum(axis=-1) + 2) // 4


def alarms(readings, baseline2, sel, threshold_half_codes):
    """Alarm of each capture from the readings in order, K = 2^sel readings averaged.

    The rule compares without dividing: (baseline2 << sel) - 2 sum_K >= TH << sel.
    The window starts full of earlier readings given as the first K - 1 entries.
    """
    k = 1 << sel
    readings = np.asarray(readings)
    sums = np.stack([readings[..., i - k + 1:i + 1].sum(axis=-1) for i in range(k - 1, readings.shape[-1])],
                    axis=-1)
    margin = (np.asarray(baseline2)[..., None] << sel) - 2 * sums
    return margin >= (threshold_half_codes << sel)


def readings_under(die, v_line, first_edge, last_edge, v_clean, deviations=None, jitter=None):
    """Reading sampled at each clock edge from first_edge to last_edge under a line rail.

    v_line(t_ns) gives the line rail in absolute time, one row per scenario.
    The edge launched at clock edge n - 1 is read at edge n, and launches
    alternate rising (even edges) and falling (odd edges).
    """
    result = []
    for edge in range(first_edge, last_edge + 1):
        launched = edge - 1
        polarity = "rise" if launched % 2 == 0 else "fall"
        origin = launched * PERIOD_NS
        deviation = None if deviations is None else deviations[polarity]
        crossings = die.crossings_ns(polarity, lambda t: v_line(t + origin), v_clean, deviation)
        sample = PERIOD_NS + die.sampling_ns(polarity, v_clean)
        if jitter is not None:
            reach = np.minimum(np.sum(crossings < sample, axis=-1), TAPS)
            sample = sample + jitter(reach)
        passed = crossings < np.expand_dims(np.asarray(sample, dtype=float), -1)
        result.append(np.where(passed.all(axis=-1), TAPS, np.argmin(passed, axis=-1)))
    return np.stack(np.broadcast_arrays(*result), axis=-1)
