"""Block runs that the numpy model takes its parameters from."""

import re
from time import monotonic
from pathlib import Path

import numpy as np

from nervetap import measure
from nervetap.macro import GRID_OHMS, READ_DELAY, TRAN_STEP, TRIM_SUPPLY, read_word, run_ngspice
from nervetap.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TAPS = 64
PERIOD = 10e-9
EDGE = 100e-12

# Solver settings of the whole-macro decks, whose XSPICE devices force trtol
# to 1. At ngspice's default of 7 the taps of the block runs ran 4% slow at
# fast against the macro, and the launch 15 to 25 ps late. The macro run also
# takes the macro's print step, which caps the time step.
ACCURACY = ".option trtol=1"


class Level:
    """One level of the macro run: the monitored grid (line rail), the clean
    supply and the period stretch of each of its cycles."""

    def __init__(self, line, clean, stretches):
        self.line = line
        self.clean = clean
        self.stretches = stretches

    @property
    def cycles(self):
        return len(self.stretches)


# Levels of the macro run, in order. The first holds the line rail below the
# supply range, so that the tap fit reaches the rail of a deep droop, and lets
# the launch's reference settle after power-up; the others step both rails
# together through the range of the supply sweep. A cycle whose period is
# stretched moves its sampling instant against the flight, so that words of
# one polarity bound the aperture from about half a tap apart.
LEVELS = (
    Level(1.4, 1.62, (0, 0)),
    Level(1.62, 1.62, (0, 0, 100e-12, 100e-12)),
    Level(1.80, 1.80, (0, 0, 75e-12, 75e-12)),
    Level(1.98, 1.98, (0, 0, 65e-12, 65e-12)),
)

# The rails move this long after the sampling edge of a level's last cycle,
# as in the macro's supply sweep, and ramp over RAIL_RAMP; a tap that crosses
# before RAIL_SETTLE after the ramp is left out of the level's figures
RAIL_STEP_AFTER_EDGE = 3e-9
RAIL_RAMP = 1e-9
RAIL_SETTLE = 0.5e-9
POWER_UP_RAMP = 2e-9

# Both headers wake from power-up with EN high, and the clean rail takes about
# 35 ns at slow to come up, so the clock starts only then
CLOCK_START = 40e-9

# The launch settles with about 8 ns after a step of the clean rail (10 ps
# are left 19 ns after a step of 180 mV at slow), so a launch counts only from
# this long after its clean rail last moved, or after power-up
LAUNCH_SETTLE = 15e-9
POWER_UP_SETTLE = 60e-9

# Taps left out of the tap-delay averages: the first two see the launch
# driver's edge, the last two the dummy slice
SKIP_FRONT = 2
SKIP_BACK = 2
MIN_DELAYS = 5

# Tap whose crossing slope gives the jitter estimate, mid-line
SLOPE_TAP = 30

# Isolated words are read as the macro's supply sweep reads them: late in the
# cycle, at its fixed threshold
WORD_THRESHOLD = TRIM_SUPPLY / 2

# Mismatch run: one rising and one falling launch on a held sampler clock, one
# mismatch draw. A second launch of each polarity repeats the first to 0.01 ps,
# but a second edge in the line moves the first edge's tap delays by 1 ps rms,
# so the falling launch waits until the rising edge has left the line (about
# 15 ns at slow).
MISMATCH_SEED = 7
MISMATCH_START = 2e-9
MISMATCH_SPACING = 18e-9
MISMATCH_FLIGHT = 18e-9

# Noise run: integration band of the stage's output noise; below half the
# clock rate the noise moves the reading of many cycles together, which the
# baseline and the average follow, so it is left out of the jitter
NOISE_START = 50e6
NOISE_STOP = 1e11

# Header run: the line's mean current while an edge is in flight
HEADER_LOAD = 0.2e-3


def pwl(points):
    return " ".join(f"{value:.6e}" for value in points)


class Cycle:
    """One cycle of the macro run: the edge that launches it, the edge that samples it, its level."""

    def __init__(self, launch_edge, sample_edge, level):
        self.launch_edge = launch_edge
        self.sample_edge = sample_edge
        self.level = level


def schedule():
    """Clock edges, cycles and rail steps of the macro run.

    The first cycle is launched at the first clock edge, CLOCK_START. The rails
    step RAIL_STEP_AFTER_EDGE after the sampling edge of each level's last
    cycle, so the first cycle of a level flies across the step.
    """
    edges = [CLOCK_START]
    cycles = []
    steps = []
    for index, level in enumerate(LEVELS):
        for stretch in level.stretches:
            edges.append(edges[-1] + PERIOD + stretch)
            cycles.append(Cycle(edges[-2], edges[-1], index))
        if index + 1 < len(LEVELS):
            steps.append(edges[-1] + RAIL_STEP_AFTER_EDGE)
    return edges, cycles, steps


def rail(attribute):
    """PWL of one rail through the levels, from power-up."""
    _, _, steps = schedule()
    values = [getattr(level, attribute) for level in LEVELS]
    points = [0.0, 0.0, POWER_UP_RAMP, values[0]]
    for at, before, after in zip(steps, values[:-1], values[1:]):
        points += [at, before, at + RAIL_RAMP, after]
    return pwl(points)


def clean_moved(at):
    """Instant at which the clean rail last moved before a time, and whether that was power-up."""
    _, _, steps = schedule()
    last, power_up = 0.0, True
    for at_step, before, after in zip(steps, LEVELS[:-1], LEVELS[1:]):
        if at_step <= at and before.clean != after.clean:
            last, power_up = at_step + RAIL_RAMP, False
    return last, power_up


def rails_settled(at):
    """Earliest instant after which both rails hold the level in force at a time."""
    _, _, steps = schedule()
    settled = CLOCK_START
    for at_step in steps:
        if at_step <= at:
            settled = at_step + RAIL_RAMP + RAIL_SETTLE
    return settled


def level_at(at):
    """Level whose rails are in force at an instant, the ramp counted to the later level from its middle."""
    _, _, steps = schedule()
    return LEVELS[sum(1 for step in steps if step + RAIL_RAMP / 2 <= at)]


def clock():
    """Clock waveform at the clean rail, high for half the nominal period after each rising edge."""
    edges, _, _ = schedule()
    points = [0, 0]
    for edge in edges:
        high = level_at(edge).clean
        points += [edge - EDGE / 2, 0, edge + EDGE / 2, high,
                   edge + PERIOD / 2 - EDGE / 2, high, edge + PERIOD / 2 + EDGE / 2, 0]
    return pwl(points)


def stop_time():
    """Last sampling edge, and time for its word to be read."""
    edges, _, _ = schedule()
    return edges[-1] + READ_DELAY + 0.5e-9


def difference_names():
    return [f"d{tap}" for tap in range(TAPS)]


def macro_deck(corner, netlist, code):
    """The macro's analog part (headers, launch, drawn core, isolation gates)
    at the die's code, without its logic, stepped through the levels."""
    qi = " ".join(f"qi{tap}" for tap in range(TAPS))
    lines = [
        "nervetap model: macro without its logic",
        f".include {corner.header}",
        f".include {netlist}",
        ".option klu",
        ACCURACY,
        "",
        "* the macro's grid, and the clean supply through 1 ohm; EN and SEN held high",
        f"vgrid gridsrc 0 PWL({rail('line')})",
        f"rgrid gridsrc vmon {GRID_OHMS}",
        "cgrid vmon 0 10p",
        f"vvdd vddsrc 0 PWL({rail('clean')})",
        "rvdd vddsrc vdd 1",
        "ren vdd en 1k",
        "rsen vdd sen 1k",
        "",
        "* clock and coarse code through their source impedance",
        f"vclk clksrc 0 PWL({clock()})",
        "rclk clksrc clk 100",
    ]
    for bit in range(3):
        high = (code >> bit) & 1
        lines += [f"bcd{bit} cd{bit} 0 V = {high} * v(vdd)" if high else f"rcd{bit} cd{bit} 0 1k"]
    lines += [
        "",
        "xtop vdd vmon 0 clk en cd0 cd1 cd2 sen phi " + qi + " nt_top",
        "",
    ]
    saved = ("v(clk) v(xtop.launch) v(xtop.sclk) v(xtop.vline) i(vgrid) v(phi) "
             + " ".join(f"v(xtop.xcore.mid{tap}) v(xtop.xcore.out{tap})" for tap in range(TAPS)) + " "
             + " ".join(f"v(qi{tap})" for tap in range(TAPS)))
    written = ("v(clk) v(xtop.launch) v(xtop.sclk) v(xtop.vline) i(vgrid) v(phi) "
               + " ".join(difference_names()) + " " + " ".join(f"v(qi{tap})" for tap in range(TAPS)))
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {TRAN_STEP} {stop_time():.4e}",
        *[f"let d{tap} = v(xtop.xcore.out{tap}) - v(xtop.xcore.mid{tap})" for tap in range(TAPS)],
        f"wrdata macro_blocks.txt {written}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines + control)


# Zero crossings of each tap's OUT less MID, both directions
def tap_crossings(table):
    time = table["time"]
    result = []
    for name in difference_names():
        wave = measure.column(table, name)
        result.append(np.sort(np.concatenate([measure.crossings(time, wave, 0.0, "rise"),
                                              measure.crossings(time, wave, 0.0, "fall")])))
    return result


def follow_edge(crossings, start, within=1e-9):
    """Crossing instants of one edge, tap by tap.

    Each tap's crossing is the first one after the previous tap's, so an
    earlier edge still in the far end of the line is never taken for this one.
    A tap that the edge did not reach in time ends the list with NaN.
    """
    times = np.full(len(crossings), np.nan)
    after = start
    for tap, tap_crossings in enumerate(crossings):
        found = first_after(tap_crossings, after, within)
        if found is None:
            break
        times[tap] = found
        after = found
    return times


def sclk_high(at, rises, falls):
    """Whether the sampler clock was high at an instant, from its edges."""
    last_rise = rises[rises <= at]
    last_fall = falls[falls <= at]
    if not len(last_rise):
        return False
    return not len(last_fall) or last_rise[-1] > last_fall[-1]


class LevelFigures:
    """What the cycles of one level give, gathered before they are averaged."""

    def __init__(self):
        self.launch = {"rise": [], "fall": []}
        self.first_tap = {"rise": [], "fall": []}
        self.delays = {(p, s): [] for p in ("rise", "fall") for s in (True, False)}
        self.brackets = {"rise": [], "fall": []}
        self.sclk_rise = []
        self.sclk_fall = []
        self.slopes = []
        self.line = []
        self.unread = []


def analyse_macro_blocks(table):
    """Figures of every level of the macro run.

    Times are taken at mid-supply on the pins of nt_core (LAUNCH, SCLK) and at
    the zero crossing of OUT less MID for a tap, which is what its sampler
    compares. The aperture is the instant after the SCLK crossing at which the
    samplers decide: every read word brackets it between the crossing of its
    last passed tap and that of its first unpassed one.
    """
    time = table["time"]
    _, cycles, steps = schedule()
    clk = measure.column(table, "v(clk)")
    launch = measure.column(table, "v(xtop.launch)")
    sclk = measure.column(table, "v(xtop.sclk)")
    vline = measure.column(table, "v(xtop.vline)")
    crossings = tap_crossings(table)
    found = [LevelFigures() for _ in LEVELS]

    for cycle in cycles:
        level = LEVELS[cycle.level]
        figures = found[cycle.level]
        half = level.clean / 2
        clk_edges = measure.crossings(time, clk, half, "rise")
        edge = nearest(clk_edges, cycle.launch_edge)
        next_edge = nearest(clk_edges, cycle.sample_edge)
        rise = first_after(measure.crossings(time, launch, half, "rise"), edge, PERIOD)
        fall = first_after(measure.crossings(time, launch, half, "fall"), edge, PERIOD)
        if rise is None and fall is None:
            raise MeasureError(f"no launch after the clock edge at {edge * 1e9:.2f} ns")
        polarity = "rise" if fall is None or (rise is not None and rise < fall) else "fall"
        start = rise if polarity == "rise" else fall
        # the launch counts once the clean rail of the cycle's own level has settled
        moved, power_up = clean_moved(next_edge)
        if edge - moved >= (POWER_UP_SETTLE if power_up else LAUNCH_SETTLE):
            figures.launch[polarity].append((start - edge) * 1e9)

        sclk_rises = measure.crossings(time, sclk, half, "rise")
        sclk_falls = measure.crossings(time, sclk, half, "fall")
        sample = first_after(sclk_rises, next_edge, PERIOD)
        sclk_down = first_after(sclk_falls, edge, PERIOD)
        if sample is None or sclk_down is None:
            raise MeasureError(f"no sampler clock after the clock edge at {next_edge * 1e9:.2f} ns")
        figures.sclk_rise.append(sample - next_edge)
        if rails_settled(sclk_down) <= edge:
            figures.sclk_fall.append(sclk_down - edge)

        # taps that crossed after the rails settled at this level
        settled = rails_settled(next_edge)
        times = follow_edge(crossings, start)
        if np.isnan(times[0]):
            raise MeasureError(f"tap 0 never switched after the clock edge at {edge * 1e9:.2f} ns")
        if start >= settled:
            figures.first_tap[polarity].append((times[0] - start) * 1e12)
        if not np.isnan(times[SLOPE_TAP]) and times[SLOPE_TAP] >= settled:
            figures.slopes.append(crossing_slope(time, table, SLOPE_TAP, times[SLOPE_TAP]))
        # The edge keeps flying after the sampling edge, with the sampler clock
        # high, until the rails next move
        until = min([step for step in steps if step > start], default=np.inf)
        for tap in range(SKIP_FRONT, TAPS - SKIP_BACK):
            if np.isnan(times[tap]) or times[tap] > until:
                break
            if times[tap - 1] < settled:
                continue
            middle = 0.5 * (times[tap] + times[tap - 1])
            state = sclk_high(middle, sclk_rises, sclk_falls)
            figures.delays[(polarity, state)].append((times[tap] - times[tap - 1]) * 1e12)
            figures.line.append(measure.value_at(time, vline, middle))

        # A sampler that met the crossing can take nanoseconds to resolve, so
        # the word is read when the macro reads it. A word still unresolved
        # then, or that reads 0 or 64, bounds nothing.
        if level.line != level.clean:
            continue
        try:
            reading = read_word(table, next_edge + READ_DELAY, WORD_THRESHOLD)
        except MeasureError as error:
            figures.unread.append(f"edge at {next_edge * 1e9:.2f} ns ({error})")
            continue
        if 0 < reading < TAPS and not np.isnan(times[reading]) and times[reading - 1] >= settled:
            figures.brackets[polarity].append(((times[reading - 1] - sample) * 1e12,
                                               (times[reading] - sample) * 1e12))

    results = []
    for index, (level, figures) in enumerate(zip(LEVELS, found)):
        results.append(level_result(table, index, level, figures))
    return results


def level_result(table, index, level, figures):
    """Averages of one level; a level whose line rail differs from its clean
    rail gives the line's figures alone."""
    _, cycles, _ = schedule()
    clean = level.line == level.clean
    if figures.unread:
        print(f"model: {len(figures.unread)} words at {level.clean} V not read: " + "; ".join(figures.unread))
    own = [cycle for cycle in cycles if cycle.level == index]
    result = {
        "supply_v": level.clean if clean else float("nan"),
        "line_v": mean_of(figures.line, f"line rails at {level.line} V"),
        "sclk_rise_ns": 1e9 * mean_of(figures.sclk_rise, "sampler clocks") if clean else float("nan"),
        "sclk_fall_ns": 1e9 * mean_of(figures.sclk_fall, "sampler clocks") if clean else float("nan"),
        "tap_charge_fc": line_charge(table, own[1].launch_edge, own[-1].sample_edge) / TAPS * 1e15,
        "crossing_slope_v_per_ps": mean_of(figures.slopes, f"crossing slopes at {level.line} V"),
    }
    for polarity in ("rise", "fall"):
        result[f"first_tap_{polarity}_ps"] = mean_of(figures.first_tap[polarity],
                                                     f"{polarity} launches at {level.line} V")
        if clean:
            result[f"launch_{polarity}_ns"] = mean_of(figures.launch[polarity],
                                                      f"settled {polarity} launches at {level.clean} V")
            result[f"aperture_{polarity}_ps"] = aperture(figures.brackets[polarity])
            result[f"brackets_{polarity}_ps"] = figures.brackets[polarity]
        else:
            result[f"launch_{polarity}_ns"] = float("nan")
            result[f"aperture_{polarity}_ps"] = float("nan")
        for state, label in ((True, "high"), (False, "low")):
            values = figures.delays[(polarity, state)]
            if len(values) < MIN_DELAYS:
                raise MeasureError(f"only {len(values)} {polarity} tap delays with SCLK {label} at {level.line} V")
            result[f"tap_{polarity}_{label}_ps"] = float(np.mean(values))
    return result


def crossing_slope(time, table, tap, at, half_width=5e-12):
    """Slope of one tap's OUT less MID at its zero crossing, in V/ps, sign dropped."""
    if np.isnan(at):
        raise MeasureError(f"tap {tap} never crossed, so it has no slope")
    wave = measure.column(table, f"d{tap}")
    before = measure.value_at(time, wave, at - half_width)
    after = measure.value_at(time, wave, at + half_width)
    return abs(after - before) / (2 * half_width * 1e12)


def mean_of(values, what):
    if not values:
        raise MeasureError(f"no {what}")
    return float(np.mean(values))


def nearest(values, at):
    if not len(values):
        raise MeasureError("the clock never rose")
    index = int(np.argmin(abs(values - at)))
    if abs(values[index] - at) > 0.2 * PERIOD:
        raise MeasureError(f"no clock edge near {at:g} s")
    return values[index]


def first_after(values, at, within):
    later = values[(values > at) & (values < at + within)]
    return float(later[0]) if len(later) else None


def aperture(brackets):
    """Middle of the interval that the most brackets hold.

    Each read word bounds the sampling instant between two tap crossings. The
    bounds of different words need not all overlap, because a crossing close
    to the sampler clock edge is moved by the samplers' kickback, so the
    instant held by the most words is taken.
    """
    if not brackets:
        raise MeasureError("no read word bounds the aperture")
    for low, high in brackets:
        if not low < high:
            raise MeasureError(f"bracket ({low}, {high}) is empty")
    edges = sorted({value for pair in brackets for value in pair})
    best = None
    for left, right in zip(edges[:-1], edges[1:]):
        middle = 0.5 * (left + right)
        depth = sum(1 for low, high in brackets if low <= middle <= high)
        if best is None or depth > best[0] or (depth == best[0] and right - left > best[2] - best[1]):
            best = (depth, left, right)
    return 0.5 * (best[1] + best[2])


def line_charge(table, start, stop):
    """Mean charge that the line rail delivers in one cycle, between two clock edges."""
    time = table["time"]
    current = -measure.column(table, "i(vgrid)")
    window = (time >= start) & (time <= stop)
    cycles = round((stop - start) / PERIOD)
    if cycles < 1 or window.sum() < 2:
        raise MeasureError("no whole cycle to take the line charge from")
    return float(np.trapezoid(current[window], time[window])) / cycles


# One mismatch draw of the extracted core: launches with the sampler clock held low
def mismatch_header(header_text, seed):
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", header_text, re.M):
        raise MeasureError("the header does not set MC_MM_SWITCH=0, so mismatch cannot be switched on")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header_text, flags=re.M)
    text = re.sub(r"^\.option seed=.*$", "", text, flags=re.M)
    return text + f"\n.option seed={seed}\n"


def mismatch_deck(corner, header, netlist):
    samples = " ".join(f"q{tap}" for tap in range(TAPS))
    rise = MISMATCH_START
    fall = MISMATCH_START + MISMATCH_SPACING
    points = [0, 0, rise, 0, rise + EDGE, corner.vdd, fall, corner.vdd, fall + EDGE, 0]
    written = "v(launch) " + " ".join(difference_names())
    lines = [
        "nervetap model: tap mismatch in the extracted core",
        f".include {header}",
        f".include {netlist}",
        ".option klu",
        ACCURACY,
        f"vcln vcln 0 {corner.vclean}",
        f"vline vlinesrc 0 {corner.vdd}",
        "rline vlinesrc vline 1",
        f"vlaunch launchsrc 0 PWL({pwl(points)})",
        "rlaunch launchsrc launch 100",
        "vsclk sclk 0 0",
        f"xcore launch sclk {samples} vline vcln 0 nt_core",
        *[f"cq{tap} q{tap} 0 8f" for tap in range(TAPS)],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(launch) " + " ".join(f"v(xcore.mid{tap}) v(xcore.out{tap})" for tap in range(TAPS)),
        f"tran 20p {fall + MISMATCH_FLIGHT:.4e}",
        *[f"let d{tap} = v(xcore.out{tap}) - v(xcore.mid{tap})" for tap in range(TAPS)],
        f"wrdata mismatch.txt {written}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def analyse_mismatch(table, supply):
    """Relative sigma of one tap's delay, rising and falling, and their correlation."""
    time = table["time"]
    launch = measure.column(table, "v(launch)")
    starts = np.sort(np.concatenate([measure.crossings(time, launch, supply / 2, "rise"),
                                     measure.crossings(time, launch, supply / 2, "fall")]))
    if len(starts) != 2:
        raise MeasureError(f"{len(starts)} launches in the mismatch run, not a rising and a falling one")
    crossings = tap_crossings(table)
    delays = []
    for index, start in enumerate(starts):
        times = follow_edge(crossings, start)
        delays.append(np.diff(times)[SKIP_FRONT - 1:TAPS - 1 - SKIP_BACK])
        if np.isnan(delays[-1]).any():
            raise MeasureError(f"launch {index} did not cross every tap in the mismatch run")
    rise, fall = delays
    return {
        "tap_sigma_rise": float(np.std(rise, ddof=1) / np.mean(rise)),
        "tap_sigma_fall": float(np.std(fall, ddof=1) / np.mean(fall)),
        "rise_fall_correlation": float(np.corrcoef(rise, fall)[0, 1]),
        "taps": int(len(rise)),
    }


# Output noise of one inverter stage at its trip point, with its drawn load and sampler
def noise_deck(corner, header, netlist, drawn_ff):
    lines = [
        "nervetap model: noise of one stage at its crossing",
        f".include {header}",
        f".include {netlist}",
        f"vline vline 0 {corner.vdd}",
        f"vcln vcln 0 {corner.vclean}",
        f"vin in 0 DC {corner.vdd / 2} AC 1",
        "xtap in mid out vline 0 nt_tap",
        f"cmid mid 0 {drawn_ff:.3f}f",
        f"cout out 0 {drawn_ff:.3f}f",
        "xsaff out mid 0 q qb vcln 0 nt_saff",
        "xnext out midn outn vline 0 nt_tap",
        ".control",
        f"dc vin {0.3 * corner.vdd:.4f} {0.7 * corner.vdd:.4f} 0.1m",
        f"meas dc trip when v(mid)={corner.vdd / 2:.4f}",
        "alter @vin[dc] = $&trip",
        f"noise v(mid) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "print onoise_total",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def drawn_capacitance(netlist, net):
    """Total extracted capacitance on one net of nt_core, coupling counted to ground."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise MeasureError(f"netlist {netlist} is missing")
    inside = False
    total = 0.0
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "nt_core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4:
            if net in (words[1].lower(), words[2].lower()):
                try:
                    total += float(words[3])
                except ValueError:
                    raise MeasureError(f"capacitor line '{line}' has no plain value") from None
                count += 1
    if not count:
        raise MeasureError(f"no extracted capacitor touches {net}")
    return total


def analyse_noise(log_text):
    match = re.search(r"^onoise_total\s*=\s*([0-9.eE+-]+)", log_text, re.M)
    if not match:
        raise MeasureError("the noise run printed no onoise_total")
    value = float(match.group(1))
    if not value > 0:
        raise MeasureError(f"the noise run printed onoise_total = {value}")
    return value


# Drop across the line header at the line's current in flight
def header_deck(corner, header, netlist):
    lines = [
        "nervetap model: line header resistance",
        f".include {header}",
        f".include {netlist}",
        f"vmon vmon 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        "xheader vmon vline en 0 nt_header_line",
        f"iload vline 0 {HEADER_LOAD:g}",
        ".control",
        "op",
        "let drop = v(vmon) - v(vline)",
        "print drop",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def analyse_header(log_text):
    match = re.search(r"^drop\s*=\s*([0-9.eE+-]+)", log_text, re.M)
    if not match:
        raise MeasureError("the header run printed no drop")
    drop = float(match.group(1))
    if not 0 < drop < 0.2:
        raise MeasureError(f"the header drops {drop} V at {HEADER_LOAD * 1e3:g} mA")
    return drop / HEADER_LOAD


def run_deck(folder, name, text):
    """Run one deck in the run folder; any ngspice error fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {deck.name}", flush=True)
    start = monotonic()
    log_text = run_ngspice(folder, deck.name, folder / f"{name}.log")
    print(f"model: {deck.name} took {monotonic() - start:.0f} s", flush=True)
    return log_text
