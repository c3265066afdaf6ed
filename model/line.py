"""Reading of a die: the flight of one launched edge along its taps."""

import numpy as np

PERIOD_NS = 10.0
TAPS = 64
POLARITIES = ("rise", "fall")


class ModelError(ValueError):
    """Parameters that cannot give a reading."""


def fit_alpha_power(supplies, delays):
    """Fit t = k V / (V - vt)^alpha through the points, vt found by a scan.

    The tap is two inverters that charge a fixed load with a current that grows
    as (V - vt)^alpha, so its delay follows the alpha-power law.
    """
    supplies = np.asarray(supplies, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if supplies.shape != delays.shape or len(supplies) < 3:
        raise ModelError("the tap delay needs three supplies or more")
    if np.any(delays <= 0) or np.any(supplies <= 0):
        raise ModelError("tap delays and supplies must be positive")
    best = None
    for vt in np.arange(0.0, supplies.min() - 0.05, 0.001):
        x = np.log(supplies - vt)
        y = np.log(delays / supplies)
        slope, offset = np.polyfit(x, y, 1)
        residual = float(np.sum((offset + slope * x - y) ** 2))
        if best is None or residual < best[0]:
            best = (residual, vt, -slope, np.exp(offset))
    _, vt, alpha, k = best
    return {"k": float(k), "vt": float(vt), "alpha": float(alpha)}


def alpha_power(fit, supply):
    supply = np.asarray(supply, dtype=float)
    if np.any(supply <= fit["vt"]):
        raise ModelError(f"supply below the fitted threshold {fit['vt']:.3f} V")
    return fit["k"] * supply / (supply - fit["vt"]) ** fit["alpha"]


class Die:
    """One die at one corner and its coarse code, from the block runs at that corner.

    blocks holds one result per level of the macro run, in the order of their
    line rails: the mean line rail in flight (line_v) and the clean supply
    (supply_v, not a number for a level that gives the line's figures alone),
    with delays in ns (launch at the die's code, sampler clock) and ps (tap,
    first tap, aperture) and the line charge per tap in fC.
    """

    def __init__(self, blocks, header_ohms, grid_ohms=50.0, tap_sigma=None, correlation=0.0,
                 stage_jitter_ps=0.0):
        if len(blocks) < 3:
            raise ModelError("the model needs the macro run at three levels or more")
        self.axes = {"line": np.array([b["line_v"] for b in blocks], dtype=float),
                     "clean": np.array([b["supply_v"] for b in blocks], dtype=float)}
        for name, axis in self.axes.items():
            known = axis[np.isfinite(axis)]
            if np.any(np.diff(known) <= 0):
                raise ModelError(f"the {name} rails of the levels must rise")
        self.tap_fits = {}
        for polarity in POLARITIES:
            for state in ("high", "low"):
                values = [b[f"tap_{polarity}_{state}_ps"] for b in blocks]
                self.tap_fits[(polarity, state)] = fit_alpha_power(self.axes["line"], values)
        self.launch = {}
        for p in POLARITIES:
            rows = [b[f"launch_{p}_ns"] for b in blocks]
            if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in rows):
                raise ModelError(f"the {p} launch delay needs one number at every level")
            self.launch[p] = np.array(rows, dtype=float)
        self.sclk_rise = np.array([b["sclk_rise_ns"] for b in blocks], dtype=float)
        self.sclk_fall = np.array([b["sclk_fall_ns"] for b in blocks], dtype=float)
        self.first_tap = {p: np.array([b[f"first_tap_{p}_ps"] for b in blocks], dtype=float) for p in POLARITIES}
        self.aperture = {p: np.array([b[f"aperture_{p}_ps"] for b in blocks], dtype=float) for p in POLARITIES}
        self.tap_charge = np.array([b["tap_charge_fc"] for b in blocks], dtype=float)
        self.header_ohms = float(header_ohms)
        self.grid_ohms = float(grid_ohms)
        self.tap_sigma = tap_sigma or {p: 0.0 for p in POLARITIES}
        self.correlation = float(correlation)
        self.stage_jitter_ps = float(stage_jitter_ps)

    # Supply dependence of everything but the tap delay: a parabola through
    # the levels that measured it, against the clean supply or the line rail
    def smooth(self, values, supply, axis="clean"):
        values = np.asarray(values, dtype=float)
        points = self.axes[axis]
        known = np.isfinite(values) & np.isfinite(points)
        if known.sum() < 3:
            raise ModelError(f"a block figure was measured on fewer than three {axis} rails")
        coefficients = np.polyfit(points[known], values[known], 2)
        return np.polyval(coefficients, supply)

    def tap_ps(self, polarity, sclk_high, v_line):
        high = alpha_power(self.tap_fits[(polarity, "high")], v_line)
        low = alpha_power(self.tap_fits[(polarity, "low")], v_line)
        return np.where(sclk_high, high, low)

    def launch_ns(self, polarity, v_clean):
        return self.smooth(self.launch[polarity], v_clean)

    def sampling_ns(self, polarity, v_clean):
        """Instant after the clock edge at which the samplers decide."""
        return self.smooth(self.sclk_rise, v_clean) + 1e-3 * self.smooth(self.aperture[polarity], v_clean)

    def gap_ns(self, v_clean):
        """Blind gap: from the sampling edge until the next edge enters the line."""
        return min(self.launch_ns(p, v_clean) for p in POLARITIES) - self.smooth(self.sclk_rise, v_clean)

    def line_supply(self, v_grid, polarity="rise"):
        """Line rail while an edge is in flight: the grid less its drop through grid and header.

        The line draws one tap's charge per tap delay, a steady current while
        the edge runs.
        """
        series = self.grid_ohms + self.header_ohms
        v_line = np.asarray(v_grid, dtype=float)
        for _ in range(6):
            current = 1e-15 * self.smooth(self.tap_charge, v_line, "line") / (1e-12 * self.tap_ps(polarity, False, v_line))
            v_line = np.asarray(v_grid, dtype=float) - series * current
        return v_line

    def sclk_is_high(self, t_ns, v_clean):
        phase = np.mod(t_ns, PERIOD_NS)
        return (phase >= self.smooth(self.sclk_rise, v_clean)) & (phase < self.smooth(self.sclk_fall, v_clean))

    def deviations(self, rng, count=1):
        """Relative tap delay errors of count dies, rising and falling, drawn together."""
        rise = rng.standard_normal((count, TAPS))
        other = rng.standard_normal((count, TAPS))
        fall = self.correlation * rise + np.sqrt(max(0.0, 1 - self.correlation ** 2)) * other
        return {"rise": self.tap_sigma["rise"] * rise, "fall": self.tap_sigma["fall"] * fall}

    def crossings_ns(self, polarity, v_line, v_clean, deviation=None):
        """Crossing instants of every tap after the launching clock edge.

        v_line is a number or a function of time in ns (a droop); the line is
        stepped one tap at a time, each at the rail and sampler-clock state of
        its own instant.
        """
        rail = v_line if callable(v_line) else (lambda t: np.full(np.shape(t), float(v_line)))
        t = np.atleast_1d(self.launch_ns(polarity, v_clean)).astype(float)
        start = self.smooth(self.first_tap[polarity], np.atleast_1d(rail(t)), "line") * 1e-3
        t = t + start
        times = [t]
        for tap in range(1, TAPS):
            delay = self.tap_ps(polarity, self.sclk_is_high(t, v_clean), rail(t)) * 1e-3
            if deviation is not None:
                delay = delay * (1 + deviation[..., tap])
            t = t + delay
            times.append(t)
        return np.stack(np.broadcast_arrays(*times), axis=-1)

    def reading(self, polarity, v_grid, v_clean, deviation=None, jitter_ns=0.0):
        """Taps that the edge launched at one clock edge has passed at the next sampling edge."""
        v_line = self.line_supply(v_grid, polarity) if not callable(v_grid) else v_grid
        crossings = self.crossings_ns(polarity, v_line, v_clean, deviation)
        sample = PERIOD_NS + self.sampling_ns(polarity, v_clean) + jitter_ns
        passed = crossings < np.expand_dims(np.asarray(sample, dtype=float), -1)
        # leading run of passed taps
        leading = np.where(passed.all(axis=-1), TAPS, np.argmin(passed, axis=-1))
        return int(leading.item()) if leading.size == 1 and deviation is None else leading


def lagrange_weights(points, at):
    """Weights that take values at the points to the polynomial through them, at one abscissa."""
    points = np.asarray(points, dtype=float)
    weights = np.ones(len(points))
    for i, point in enumerate(points):
        for j, other in enumerate(points):
            if i != j:
                weights[i] *= (at - other) / (point - other)
    return weights


def _blend(values, weights, where):
    first = values[0]
    if isinstance(first, dict):
        if any(set(value) != set(first) for value in values):
            raise ModelError(f"the runs disagree on the figures of {where}")
        return {key: _blend([value[key] for value in values], weights, f"{where}.{key}")
                for key in first if key not in RUN_ONLY}
    if isinstance(first, list):
        if any(len(value) != len(first) for value in values):
            raise ModelError(f"the runs disagree on the length of {where}")
        return [_blend([value[i] for value in values], weights, f"{where}[{i}]") for i in range(len(first))]
    # whole numbers (the coarse code) and text name the die, so they must agree
    if not isinstance(first, float) or any(not isinstance(value, float) for value in values):
        if any(value != first for value in values):
            raise ModelError(f"the runs disagree on {where}")
        return first
    return float(np.dot(weights, np.asarray(values, dtype=float)))


# Figures that belong to one run and are not carried to another temperature
RUN_ONLY = ("temp", "macro_readings", "brackets_rise_ps", "brackets_fall_ps")


def at_temperature(runs, temp):
    """Model parameters at one temperature from runs of one die at three temperatures or more.

    Every figure, at every supply, follows the parabola in temperature through
    the runs (the polynomial through them when there are more than three), so
    the die is given only between the coldest and the hottest run.
    """
    if len(runs) < 3:
        raise ModelError("temperature needs runs at three temperatures or more")
    temps = np.array([float(run["temp"]) for run in runs])
    if len(set(temps)) != len(temps):
        raise ModelError("two runs share one temperature")
    if not temps.min() <= temp <= temps.max():
        raise ModelError(f"{temp:g} C lies outside the runs, {temps.min():g} to {temps.max():g} C")
    order = np.argsort(temps)
    runs = [runs[i] for i in order]
    weights = lagrange_weights(temps[order], temp)
    blended = _blend(runs, weights, "the parameters")
    blended["temp"] = float(temp)
    return blended


def die_from(parameters, grid_ohms=None):
    """The die of one model bench run, on its own grid or another."""
    p = parameters
    return Die(p["blocks"], p["header_ohms"], p["grid_ohms"] if grid_ohms is None else grid_ohms,
               p["tap_sigma"], p["correlation"], p["stage_jitter_ps"])


def agreement(parameters):
    """Model against the whole macro across its supply sweep: (supply, polarity, model, macro) rows."""
    for key in ("macro_supplies", "macro_readings"):
        if key not in parameters:
            raise ModelError(f"the parameters have no {key}; the macro part of the run did not finish")
    die = die_from(parameters)
    rows = []
    for index, supply in enumerate(parameters["macro_supplies"]):
        for polarity in POLARITIES:
            modelled = int(np.squeeze(die.reading(polarity, supply, supply)))
            rows.append((supply, polarity, modelled, int(parameters["macro_readings"][polarity][index])))
    return rows
