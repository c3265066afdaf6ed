"""Block runs that the numpy model takes its parameters from."""

import re
from pathlib import Path

import numpy as np

from nervetap import measure
from nervetap.macro import run_ngspice
from nervetap.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TAPS = 64
CODES = 8
PERIOD = 10e-9
EDGE = 100e-12

# Supplies of the launch and core run; the line and clean rails move together.
# 1.4 V lies below the supply range so that the tap fit reaches the rail of a
# 200 mV droop at low supply.
SUPPLIES = (1.4, 1.6, 1.8, 2.0)

# Below this supply the samplers resolve too late for every word to be read,
# and that run gives the line's figures alone (tap delay, first tap, charge)
CLEAN_FROM = 1.6

# Each code holds two cycles (a rising and a falling launch), from clock edge 2
FIRST_EDGE = 2
CYCLES_PER_CODE = 2
CD_SETUP = 1e-9

# Taps left out of the tap-delay averages: the first two see the launch
# driver's edge, the last two the dummy slice
SKIP_FRONT = 2
SKIP_BACK = 2

# Sampler words are read this long after the sampler clock
WORD_SETTLE = 3.5e-9

# Tap whose crossing slope gives the jitter estimate, mid-line
SLOPE_TAP = 30

# Mismatch run: launches on a held sampler clock, one mismatch draw
MISMATCH_SEED = 7
MISMATCH_LAUNCHES = 4
MISMATCH_SPACING = 20e-9

# Noise run: integration band of the stage's output noise; below half the
# clock rate the noise moves the reading of many cycles together, which the
# baseline and the average follow, so it is left out of the jitter
NOISE_START = 50e6
NOISE_STOP = 1e11

# Header run: the line's mean current while an edge is in flight
HEADER_LOAD = 0.2e-3


def pwl(points):
    return " ".join(f"{value:.6e}" for value in points)


def ramp(level):
    return pwl([0, 0, 2e-9, level])


# Coarse-code pins: code k from clock edge FIRST_EDGE + 2k
def code_pwl(bit, supply):
    points = [0, 0]
    level = 0
    for code in range(CODES):
        new = (code >> bit) & 1
        if new != level:
            at = (FIRST_EDGE + CYCLES_PER_CODE * code) * PERIOD - CD_SETUP
            points += [at, level * supply, at + EDGE, new * supply]
            level = new
    return pwl(points)


# Clock edges of the launch and core run: ten codes' worth at the nominal
# period, then cycles stretched by APERTURE_STRETCH each, so that the sampling
# edge moves across a tap against the flight and the read words bound the
# sampling instant more tightly than the code steps (about five taps each) can
APERTURE_STRETCH = (25e-12, 50e-12, 75e-12, 100e-12, 125e-12, 150e-12)
LINE_ONLY_CYCLES = 4


def clock_edges(supply):
    """Nominal rising edges of the clock; below CLEAN_FROM the run is short."""
    if supply < CLEAN_FROM:
        return [n * PERIOD for n in range(FIRST_EDGE + LINE_ONLY_CYCLES + 1)]
    edges = [n * PERIOD for n in range(FIRST_EDGE + CYCLES_PER_CODE * CODES + 1)]
    for stretch in APERTURE_STRETCH:
        edges.append(edges[-1] + PERIOD + stretch)
    return edges


def clock(supply):
    """Clock waveform, high for half the nominal period after each rising edge."""
    points = [0, 0]
    for edge in clock_edges(supply)[1:]:
        points += [edge - EDGE / 2, 0, edge + EDGE / 2, supply,
                   edge + PERIOD / 2 - EDGE / 2, supply, edge + PERIOD / 2 + EDGE / 2, 0]
    return pwl(points)


def cycles(supply):
    """(launching edge, sampling edge, code) of every measured cycle."""
    edges = clock_edges(supply)
    result = []
    for number in range(FIRST_EDGE, len(edges) - 1):
        code = min((number - FIRST_EDGE) // CYCLES_PER_CODE, CODES - 1)
        result.append((edges[number], edges[number + 1], code))
    return result


def launch_core_stop(supply):
    """Last sampling edge, and time for its word to settle."""
    return clock_edges(supply)[-1] + 5e-9


def difference_names():
    return [f"d{tap}" for tap in range(TAPS)]


def launch_core_deck(corner, netlist):
    """nt_launch driving the extracted core, codes 0 to 7, at each supply."""
    samples = " ".join(f"q{tap}" for tap in range(TAPS))
    lines = [
        "nervetap model: launch and extracted core",
        f".include {corner.header}",
        f".include {netlist}",
        ".option klu",
        "",
        "* rails, clock and code pins, each through its source resistance",
        f"vcln vclnsrc 0 PWL({ramp(SUPPLIES[0])})",
        "rcln vclnsrc vcln 1",
        f"vline vlinesrc 0 PWL({ramp(SUPPLIES[0])})",
        "rline vlinesrc vline 1",
        f"vclk clksrc 0 PWL({clock(SUPPLIES[0])})",
        "rclk clksrc clk 100",
    ]
    for bit in range(3):
        lines += [f"vcd{bit} cdsrc{bit} 0 PWL({code_pwl(bit, SUPPLIES[0])})", f"rcd{bit} cdsrc{bit} cd{bit} 1k"]
    lines += [
        "",
        "* launch block with the drawn core as its load",
        "xlaunch clk cd0 cd1 cd2 launch sclk ph vcln 0 nt_launch",
        "cph ph 0 10f",
        f"xcore launch sclk {samples} vline vcln 0 nt_core",
        *[f"cq{tap} q{tap} 0 8f" for tap in range(TAPS)],
        "",
    ]
    saved = ("v(clk) v(launch) v(sclk) i(vline) "
             + " ".join(f"v(xcore.mid{tap}) v(xcore.out{tap})" for tap in range(TAPS)) + " "
             + " ".join(f"v(q{tap})" for tap in range(TAPS)))
    written = ("v(clk) v(launch) v(sclk) i(vline) " + " ".join(difference_names()) + " "
               + " ".join(f"v(q{tap})" for tap in range(TAPS)))
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    for index, supply in enumerate(SUPPLIES):
        if index:
            control += [
                f"alter @vcln[pwl] = [ {ramp(supply)} ]",
                f"alter @vline[pwl] = [ {ramp(supply)} ]",
                f"alter @vclk[pwl] = [ {clock(supply)} ]",
                *[f"alter @vcd{bit}[pwl] = [ {code_pwl(bit, supply)} ]" for bit in range(3)],
            ]
        control.append(f"tran 50p {launch_core_stop(supply):.4e}")
        control += [f"let d{tap} = v(xcore.out{tap}) - v(xcore.mid{tap})" for tap in range(TAPS)]
        control.append(f"wrdata launch_core_{index}.txt {written}")
    control += ["quit", ".endc", ".end", ""]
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


def analyse_launch_core(table, supply):
    """Launch and sampler-clock delays, tap delays, aperture and line charge at one supply.

    Times are taken at mid-supply on the pins of nt_core (LAUNCH, SCLK) and at
    the zero crossing of OUT less MID for a tap, which is what its sampler
    compares. The aperture is the instant after the SCLK crossing at which the
    samplers decide: every read word brackets it between the crossing of its
    last passed tap and that of its first unpassed one.
    """
    time = table["time"]
    half = supply / 2
    clk_edges = measure.crossings(time, measure.column(table, "v(clk)"), half, "rise")
    launch = measure.column(table, "v(launch)")
    launch_rises = measure.crossings(time, launch, half, "rise")
    launch_falls = measure.crossings(time, launch, half, "fall")
    sclk = measure.column(table, "v(sclk)")
    sclk_rises = measure.crossings(time, sclk, half, "rise")
    sclk_falls = measure.crossings(time, sclk, half, "fall")
    crossings = tap_crossings(table)
    samples = [measure.column(table, f"v(q{tap})") for tap in range(TAPS)]

    launch_ns = {"rise": [[] for _ in range(CODES)], "fall": [[] for _ in range(CODES)]}
    first_tap = {"rise": [], "fall": []}
    delays = {(p, s): [] for p in ("rise", "fall") for s in (True, False)}
    brackets = {"rise": [], "fall": []}
    sclk_rise = []
    sclk_fall = []
    slopes = []
    unread = []
    readings = {"rise": [None] * CODES, "fall": [None] * CODES}
    for index, (nominal, nominal_next, code) in enumerate(cycles(supply)):
        edge = nearest(clk_edges, nominal)
        next_edge = nearest(clk_edges, nominal_next)
        rise = first_after(launch_rises, edge, PERIOD)
        fall = first_after(launch_falls, edge, PERIOD)
        if rise is None and fall is None:
            raise MeasureError(f"no launch after the clock edge at {nominal * 1e9:.2f} ns at {supply} V")
        polarity = "rise" if fall is None or (rise is not None and rise < fall) else "fall"
        start = rise if polarity == "rise" else fall
        stretched = index >= CYCLES_PER_CODE * CODES
        if not stretched:
            launch_ns[polarity][code].append((start - edge) * 1e9)

        sample = first_after(sclk_rises, next_edge, PERIOD)
        sclk_down = first_after(sclk_falls, edge, PERIOD)
        if sample is None or sclk_down is None:
            raise MeasureError(f"no sampler clock after the clock edge at {nominal_next * 1e9:.2f} ns at {supply} V")
        sclk_rise.append(sample - next_edge)
        sclk_fall.append(sclk_down - edge)

        times = follow_edge(crossings, start)
        if not np.isnan(times[SLOPE_TAP]):
            slopes.append(crossing_slope(time, table, SLOPE_TAP, times[SLOPE_TAP]))
        if np.isnan(times[0]):
            raise MeasureError(f"tap 0 never switched after the clock edge at {nominal * 1e9:.2f} ns at {supply} V")
        first_tap[polarity].append((times[0] - start) * 1e12)
        for tap in range(SKIP_FRONT, TAPS - SKIP_BACK):
            if np.isnan(times[tap]) or times[tap] > sample:
                break
            state = sclk_high(0.5 * (times[tap] + times[tap - 1]), sclk_rises, sclk_falls)
            delays[(polarity, state)].append((times[tap] - times[tap - 1]) * 1e12)

        # A short gap lets the next edge reach tap 0 while its sampler decides,
        # so a word that has not settled, or that reads 0 or 64, bounds nothing
        try:
            word = measure.levels_at(time, samples, sample + WORD_SETTLE, half)
        except MeasureError as error:
            unread.append(f"edge at {nominal_next * 1e9:.2f} ns ({error})")
            continue
        reading = measure.tap_reading(word, 1 if polarity == "rise" else 0)
        if not stretched:
            readings[polarity][code] = reading
        if 0 < reading < TAPS and not np.isnan(times[reading]):
            brackets[polarity].append(((times[reading - 1] - sample) * 1e12,
                                       (times[reading] - sample) * 1e12))

    clean = supply >= CLEAN_FROM
    if unread and clean:
        print(f"model: {len(unread)} words at {supply} V not read: " + "; ".join(unread))
    elif unread:
        print(f"model: {len(unread)} of {len(cycles(supply))} words at {supply} V not read, "
              "as expected below the clean rail's range")
    result = {
        "supply_v": supply,
        "sclk_rise_ns": float(np.mean(sclk_rise) * 1e9) if clean else float("nan"),
        "sclk_fall_ns": float(np.mean(sclk_fall) * 1e9) if clean else float("nan"),
        "tap_charge_fc": line_charge(table, nearest(clk_edges, FIRST_EDGE * PERIOD),
                                     nearest(clk_edges, measured_end(supply))) / TAPS * 1e15,
        "crossing_slope_v_per_ps": mean_of(slopes, "crossing slopes"),
    }
    for polarity in ("rise", "fall"):
        result[f"first_tap_{polarity}_ps"] = mean_of(first_tap[polarity], f"{polarity} launches")
        if clean:
            missing = [c for c, v in enumerate(launch_ns[polarity]) if not v]
            if missing:
                raise MeasureError(f"no {polarity} launch at codes {missing} at {supply} V")
            result[f"launch_{polarity}_ns"] = [float(np.mean(v)) for v in launch_ns[polarity]]
            result[f"aperture_{polarity}_ps"] = aperture(brackets[polarity])
        else:
            result[f"aperture_{polarity}_ps"] = float("nan")
            result[f"launch_{polarity}_ns"] = [float("nan")] * CODES
        result[f"readings_{polarity}"] = readings[polarity]
        for state, label in ((True, "high"), (False, "low")):
            values = delays[(polarity, state)]
            if len(values) < 5:
                raise MeasureError(f"only {len(values)} {polarity} tap delays with SCLK {label} at {supply} V")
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


def measured_end(supply):
    """Last clock edge at the nominal period."""
    if supply < CLEAN_FROM:
        return (FIRST_EDGE + LINE_ONLY_CYCLES) * PERIOD
    return (FIRST_EDGE + CYCLES_PER_CODE * CODES) * PERIOD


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
    if len(brackets) < CODES // 2:
        raise MeasureError(f"only {len(brackets)} read words bound the aperture")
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
    current = -measure.column(table, "i(vline)")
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
    points = [0, 0]
    level = 0
    for index in range(MISMATCH_LAUNCHES):
        at = 2e-9 + index * MISMATCH_SPACING
        new = 1 - level
        points += [at, level * corner.vdd, at + EDGE, new * corner.vdd]
        level = new
    written = "v(launch) " + " ".join(difference_names())
    lines = [
        "nervetap model: tap mismatch in the extracted core",
        f".include {header}",
        f".include {netlist}",
        ".option klu",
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
        f"tran 20p {2e-9 + MISMATCH_LAUNCHES * MISMATCH_SPACING:.4e}",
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
    if len(starts) != MISMATCH_LAUNCHES:
        raise MeasureError(f"{len(starts)} launches in the mismatch run, not {MISMATCH_LAUNCHES}")
    crossings = tap_crossings(table)
    by_polarity = {"rise": [], "fall": []}
    for index, start in enumerate(starts):
        times = follow_edge(crossings, start)
        delays = np.diff(times)[SKIP_FRONT - 1:TAPS - 1 - SKIP_BACK]
        if np.isnan(delays).any():
            raise MeasureError(f"launch {index} did not cross every tap in the mismatch run")
        by_polarity["rise" if index % 2 == 0 else "fall"].append(delays)
    rise = np.mean(by_polarity["rise"], axis=0)
    fall = np.mean(by_polarity["fall"], axis=0)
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
    return run_ngspice(folder, deck.name, folder / f"{name}.log")
