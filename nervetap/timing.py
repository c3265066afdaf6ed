"""Input timing of the logic from whole-macro transients."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from nervetap import measure
from nervetap.measure import MeasureError

TAPS = 64
PORTS = {
    "ph": ["v(phi)"],
    "q": [f"v(qi{tap})" for tap in range(TAPS)],
}
# The step bench reads the sampler outputs before their isolation gates, so
# the isolated word is timed in the two benches that co-simulate the logic
BENCHES = ("detect", "wake")
CORNERS = ("fast", "slow", "typical")


# Find the rising edges of the clock pin at half its swing
def clock_edges(table):
    time = table["time"]
    clk = measure.column(table, "v(clk)")
    edges = measure.crossings(time, clk, 0.5 * clk.max(), "rise")
    if len(edges) < 2:
        raise MeasureError(f"the clock has {len(edges)} rising edges, too few to time against")
    return edges


# List every change of a logic waveform at half its own swing
def changes(time, values, name, logic_high):
    top = values.max()
    if top < 0.5 * logic_high:
        raise MeasureError(f"{name} never rises above {top:.3g} V")
    level = 0.5 * top
    return np.sort(np.concatenate([measure.crossings(time, values, level, "rise"),
                                   measure.crossings(time, values, level, "fall")]))


# Find the first clock edge after the isolation gates open
def word_start(table, edges):
    """The first change of the isolated word (PHI and every QI) after EN rises
    is SEN opening the gates, not a sampler decision, so timing starts at the
    next clock edge."""
    time = table["time"]
    en = measure.column(table, "v(en)")
    en_rises = measure.crossings(time, en, 0.5 * en.max(), "rise")
    if not len(en_rises):
        raise MeasureError("EN never rises")
    names = [name for name in table if re.fullmatch(r"v\(phi\)|v\(qi\d+\)", name)]
    if not names:
        raise MeasureError("the table holds no isolated word")
    high = measure.column(table, "v(clk)").max()
    first = []
    for name in names:
        later = changes(time, table[name], name, high)
        later = later[later > en_rises[0]]
        if len(later):
            first.append(later[0])
    if not first:
        raise MeasureError("the isolated word never changes after EN rises")
    after = edges[edges > min(first)]
    if not len(after):
        raise MeasureError("no clock edge follows the opening of the isolation gates")
    return after[0]


# Time every change of one port's waveforms from the clock edge before it
def port_delays(table, names):
    time = table["time"]
    edges = clock_edges(table)
    period = float(np.median(np.diff(edges)))
    start = word_start(table, edges)
    high = measure.column(table, "v(clk)").max()
    delays = []
    for name in names:
        for at in changes(time, measure.column(table, name), name, high):
            if at <= start:
                continue
            edge = edges[np.searchsorted(edges, at, side="right") - 1]
            delay = at - edge
            if delay >= period:
                raise MeasureError(f"{name} changes {delay * 1e9:.3f} ns after the last clock edge")
            delays.append(delay)
    if not delays:
        raise MeasureError(f"{names[0]} does not change after {start * 1e9:.3f} ns")
    return np.array(delays)


# Measure the 10 to 90 % transitions of one port's waveforms once the word is open
def transitions(table, names):
    """A full transition crosses both levels one after the other; a runt
    pulse crosses one level twice and is left out."""
    time = table["time"]
    start = word_start(table, clock_edges(table))
    times = []
    for name in names:
        values = measure.column(table, name)
        low, high = 0.1 * values.max(), 0.9 * values.max()
        events = sorted(
            [(at, "low_rise") for at in measure.crossings(time, values, low, "rise")]
            + [(at, "high_rise") for at in measure.crossings(time, values, high, "rise")]
            + [(at, "high_fall") for at in measure.crossings(time, values, high, "fall")]
            + [(at, "low_fall") for at in measure.crossings(time, values, low, "fall")])
        for (begin, first), (end, last) in zip(events, events[1:]):
            if begin > start and (first, last) in (("low_rise", "high_rise"), ("high_fall", "low_fall")):
                times.append(end - begin)
    if not times:
        raise MeasureError(f"{names[0]} makes no full transition")
    return np.array(times)


# Take the earliest and latest of several sets of delays
def bounds(delay_sets):
    delay_sets = [np.asarray(delays) for delays in delay_sets]
    if not delay_sets or any(not len(delays) for delays in delay_sets):
        raise MeasureError("an empty set of delays has no bounds")
    return (min(float(delays.min()) for delays in delay_sets),
            max(float(delays.max()) for delays in delay_sets))


# Measure every port in every run of one corner
def corner_timing(folder, corner, ports=PORTS):
    delays = {port: [] for port in ports}
    slews = {port: [] for port in ports}
    for bench in BENCHES:
        table = measure.read_table(Path(folder) / bench / corner / "run.txt")
        for port, names in ports.items():
            delays[port].append(port_delays(table, names))
            slews[port].append(transitions(table, names))
    return ({port: bounds(sets) for port, sets in delays.items()},
            {port: bounds(sets) for port, sets in slews.items()})


# Round outward to whole picoseconds
def floor_ns(seconds):
    return np.floor(round(seconds * 1e12, 6)) / 1e3


def ceil_ns(seconds):
    return np.ceil(round(seconds * 1e12, 6)) / 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding BENCH/CORNER/run.txt of the detect and wake benches")
    args = parser.parse_args(argv)
    try:
        # Measure each corner
        timing = {}
        print(f"{'port':<5}{'corner':<9}{'delay min':>11}{'delay max':>11}{'slew min':>10}{'slew max':>10}")
        for corner in CORNERS:
            delays, slews = corner_timing(args.runs, corner)
            timing[corner] = (delays, slews)
            for port in PORTS:
                print(f"{port:<5}{corner:<9}{delays[port][0] * 1e9:>11.3f}{delays[port][1] * 1e9:>11.3f}"
                      f"{slews[port][0] * 1e9:>10.3f}{slews[port][1] * 1e9:>10.3f}")

        # Print the SDC lines, min at fast and max at slow
        print("constraints in ns, min at fast and max at slow:")
        fast, slow = timing["fast"], timing["slow"]
        for port in PORTS:
            target = "{q[*]}" if port == "q" else port
            print(f"set_input_delay -clock clk -min {floor_ns(fast[0][port][0]):.3f} [get_ports {target}]")
            print(f"set_input_delay -clock clk -max {ceil_ns(slow[0][port][1]):.3f} [get_ports {target}]")
        fastest = min(fast[1][port][0] for port in PORTS)
        slowest = max(slow[1][port][1] for port in PORTS)
        print(f"set_input_transition -min {floor_ns(fastest):.3f} [get_ports {{q[*] ph}}]")
        print(f"set_input_transition -max {ceil_ns(slowest):.3f} [get_ports {{q[*] ph}}]")
    except MeasureError as error:
        print(f"timing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
