"""Waveform arithmetic of the nervetap benches."""

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or table that cannot give the figure asked for."""


# Read a table written by ngspice's wrdata (wr_singlescale, wr_vecnames)
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a row that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    table = {name.lower(): rows[:, i] for i, name in enumerate(names)}
    if "time" not in table:
        raise MeasureError(f"{path} has no time column")
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[key]


# Interpolate a waveform at one instant
def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, values))


# Find the instants where a waveform crosses a level
def crossings(time, values, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# Read an unsigned code from bit waveforms, least significant bit first
def code_at(time, bits, at, threshold):
    return sum(bit << weight for weight, bit in enumerate(levels_at(time, bits, at, threshold)))


# Read logic levels at one instant, refusing a level near the threshold
def levels_at(time, waveforms, at, threshold):
    bits = []
    for index, wave in enumerate(waveforms):
        level = value_at(time, wave, at)
        if abs(level - threshold) < 0.25 * threshold:
            raise MeasureError(f"input {index} sits at {level:.3g} V, near the threshold, at {at:g} s")
        bits.append(int(level > threshold))
    return bits


# Reading of a sampler word: the first tap, from the input end, whose sample
# differs from the launched polarity; a word that the edge has left reads its length
def tap_reading(samples, polarity):
    if polarity not in (0, 1):
        raise MeasureError(f"polarity must be 0 or 1, not {polarity}")
    if not len(samples):
        raise MeasureError("an empty sampler word has no reading")
    for index, sample in enumerate(samples):
        if sample not in (0, 1):
            raise MeasureError(f"sample {index} is {sample}, not a logic level")
        if sample != polarity:
            return index
    return len(samples)


# Pick the coarse-delay code whose reading is nearest the target inside the window
def choose_trim(readings, target=47, low=44, high=52):
    if not readings:
        raise MeasureError("no readings to trim from")
    codes = sorted(readings)
    inside = [code for code in codes if low <= readings[code] <= high]
    candidates = inside or codes
    best = min(candidates, key=lambda code: (abs(readings[code] - target), code))
    return best, readings[best]


# Droop depth: mean before the onset less mean over the plateau
def droop_depth(time, values, onset, width, edge=1e-9, window=5e-9):
    before = (time >= onset - window - edge) & (time < onset - edge)
    plateau_end = onset + width - edge
    plateau = (time >= plateau_end - window) & (time <= plateau_end)
    if before.sum() < 2 or plateau.sum() < 2:
        raise MeasureError("too few points before the onset or on the plateau")
    return float(_mean(time, values, before) - _mean(time, values, plateau))


def _mean(time, values, mask):
    t = time[mask]
    v = values[mask]
    return np.trapezoid(v, t) / (t[-1] - t[0])


# Cycles from the droop onset to the first alarm edge after it
def latency_cycles(alarm_rises, onset, period):
    later = [t for t in alarm_rises if t >= onset]
    if not later:
        return None
    return (min(later) - onset) / period


# Count clock decisions that raised the alarm
def count_alarms(time, alarm, decisions, threshold):
    return sum(1 for at in decisions if value_at(time, alarm, at) > threshold)
