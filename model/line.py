"""Reading of a die: the flight of one launched edge along its taps."""

import numpy as np

PERIOD_NS = 10.0
TAPS = 64
CODES = 8
POLARITIES = ("rise", "fall")
TRIM_SUPPLY = 1.8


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
    """One die at one corner, from the block runs at that corner.

    blocks holds one result per supply of the launch and core run, in the
    order of their supplies, with delays in ns (launch, sampler clock) and ps
    (tap, first tap, aperture) and the line charge per tap in fC.
    """

    def __init__(self, blocks, header_ohms, grid_ohms=50.0, tap_sigma=None, correlation=0.0,
                 stage_jitter_ps=0.0):
        if len(blocks) < 3:
            raise ModelError("the model needs the launch and core run at three supplies or more")
        self.supplies = np.array([b["supply_v"] for b in blocks], dtype=float)
        if np.any(np.diff(self.supplies) <= 0):
            raise ModelError("the supplies must rise")
        self.tap_fits = {}
        for polarity in POLARITIES:
            for state in ("high", "low"):
                values = [b[f"tap_{polarity}_{state}_ps"] for b in blocks]
                self.tap_fits[(polarity, state)] = fit_alpha_power(self.supplies, values)
        self.launch = {}
        for p in POLARITIES:
            rows = [b[f"launch_{p}_ns"] for b in blocks]
            if any(len(row) != CODES or any(value is None for value in row) for row in rows):
                raise ModelError(f"{p} launch delays need {CODES} codes at every supply")
            self.launch[p] = np.array(rows, dtype=float)
        self.sclk_rise = np.array([b["sclk_rise_ns"] for b in blocks])
        self.sclk_fall = np.array([b["sclk_fall_ns"] for b in blocks])
        self.first_tap = {p: np.array([b[f"first_tap_{p}_ps"] for b in blocks]) for p in POLARITIES}
        self.aperture = {p: np.array([b[f"aperture_{p}_ps"] for b in blocks]) for p in POLARITIES}
        self.tap_charge = np.array([b["tap_charge_fc"] for b in blocks])
        self.header_ohms = float(header_ohms)
        self.grid_ohms = float(grid_ohms)
        self.tap_sigma = tap_sigma or {p: 0.0 for p in POLARITIES}
        self.correlation = float(correlation)
        self.stage_jitter_ps = float(stage_jitter_ps)

    # Supply dependence of everything but the tap: a parabola through the runs
    # that measured it
    def smooth(self, values, supply):
        values = np.asarray(values, dtype=float)
        known = np.isfinite(values)
        if known.sum() < 3:
            raise ModelError("a block figure was measured at fewer than three supplies")
        coefficients = np.polyfit(self.supplies[known], values[known], 2)
        return np.polyval(coefficients, supply)

    def tap_ps(self, polarity, sclk_high, v_line):
        high = alpha_power(self.tap_fits[(polarity, "high")], v_line)
        low = alpha_power(self.tap_fits[(polarity, "low")], v_line)
        return np.where(sclk_high, high, low)

    def launch_ns(self, code, polarity, v_clean):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        return self.smooth(self.launch[polarity][:, code], v_clean)

    def sampling_ns(self, polarity, v_clean):
        """Instant after the clock edge at which the samplers decide."""
        return self.smooth(self.sclk_rise, v_clean) + 1e-3 * self.smooth(self.aperture[polarity], v_clean)

    def gap_ns(self, code, v_clean):
        """Blind gap: from the sampling edge until the next edge enters the line."""
        return min(self.launch_ns(code, p, v_clean) for p in POLARITIES) - self.smooth(self.sclk_rise, v_clean)

    def line_supply(self, v_grid, polarity="rise"):
        """Line rail while an edge is in flight: the grid less its drop through grid and header.

        The line draws one tap's charge per tap delay, a steady current while
        the edge runs.
        """
        series = self.grid_ohms + self.header_ohms
        v_line = np.asarray(v_grid, dtype=float)
        for _ in range(6):
            current = 1e-15 * self.smooth(self.tap_charge, v_line) / (1e-12 * self.tap_ps(polarity, False, v_line))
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

    def crossings_ns(self, code, polarity, v_line, v_clean, deviation=None):
        """Crossing instants of every tap after the launching clock edge.

        v_line is a number or a function of time in ns (a droop); the line is
        stepped one tap at a time, each at the rail and sampler-clock state of
        its own instant.
        """
        rail = v_line if callable(v_line) else (lambda t: np.full(np.shape(t), float(v_line)))
        t = np.atleast_1d(self.launch_ns(code, polarity, v_clean)).astype(float)
        start = self.smooth(self.first_tap[polarity], np.atleast_1d(rail(t))) * 1e-3
        t = t + start
        times = [t]
        for tap in range(1, TAPS):
            delay = self.tap_ps(polarity, self.sclk_is_high(t, v_clean), rail(t)) * 1e-3
            if deviation is not None:
                delay = delay * (1 + deviation[..., tap])
            t = t + delay
            times.append(t)
        return np.stack(np.broadcast_arrays(*times), axis=-1)

    def reading(self, code, polarity, v_grid, v_clean, deviation=None, jitter_ns=0.0):
        """Taps that the edge launched at one clock edge has passed at the next sampling edge."""
        v_line = self.line_supply(v_grid, polarity) if not callable(v_grid) else v_grid
        crossings = self.crossings_ns(code, polarity, v_line, v_clean, deviation)
        sample = PERIOD_NS + self.sampling_ns(polarity, v_clean) + jitter_ns
        passed = crossings < np.expand_dims(np.asarray(sample, dtype=float), -1)
        # leading run of passed taps
        leading = np.where(passed.all(axis=-1), TAPS, np.argmin(passed, axis=-1))
        return int(leading.item()) if leading.size == 1 and deviation is None else leading

    def trim(self, target=47, low=44, high=52):
        """Coarse code by the trim rule, on the rising reading at 1.8 V."""
        readings = {code: self.reading(code, "rise", TRIM_SUPPLY, TRIM_SUPPLY)
                    for code in range(CODES)}
        inside = [code for code in range(CODES) if low <= readings[code] <= high]
        candidates = inside or list(range(CODES))
        best = min(candidates, key=lambda code: (abs(readings[code] - target), code))
        return best, readings
