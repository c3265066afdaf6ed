#!/usr/bin/env python3
"""Plot the waveforms of one detect run for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nervetap import measure
from nervetap.macro import PERIOD, PLOTTED_TAPS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run.txt of a detect run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="detect, typical")
    parser.add_argument("--start", type=float, default=40, help="first cycle shown")
    args = parser.parse_args()

    table = measure.read_table(args.run)
    cycles = table["time"] / PERIOD
    shown = cycles >= args.start

    # Draw the supply, the line and the logic outputs in stacked panels
    figure, axes = plt.subplots(4, 1, figsize=(8, 7), sharex=True)
    axes[0].plot(cycles[shown], table["v(vmon)"][shown], label="VMON (grid node)")
    axes[0].plot(cycles[shown], table["v(xtop.vline)"][shown], label="VLINE")
    axes[0].set_ylabel("V")
    axes[1].plot(cycles[shown], table["v(xtop.sclk)"][shown], label="SCLK", color="black")
    axes[1].plot(cycles[shown], table["v(xtop.launch)"][shown], label="LAUNCH")
    axes[1].set_ylabel("V")
    for tap in PLOTTED_TAPS:
        axes[2].plot(cycles[shown], table[f"v(xtop.xcore.out{tap})"][shown], label=f"tap {tap} out")
    axes[2].set_ylabel("V")
    axes[3].plot(cycles[shown], table["v(alarm)"][shown], label="ALARM")
    axes[3].plot(cycles[shown], 0.5 * table["v(valid)"][shown], label="VALID / 2")
    axes[3].set_ylabel("logic")
    axes[3].set_xlabel("clock cycles")
    for axis in axes:
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"wrote {Path(args.out)}")


if __name__ == "__main__":
    main()
