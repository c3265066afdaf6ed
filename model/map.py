"""Detection map: alarm rate and latency over the attack's parameters, from the model."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import attack
from model.line import ModelError, PERIOD_NS, agreement, at_temperature, die_from

DEPTHS_MV = (50, 100, 150, 200, 250, 300)
WIDTHS_NS = (2, 5, 10, 20, 40)
GRID_OHMS = (25.0, 50.0, 100.0)
GRID_PF = (5.0, 10.0, 20.0)
SELS = (0, 1, 2, 3)
NOMINAL = {"depth": 200, "width": 20, "ohms": 50.0, "pf": 10.0, "sel": 0}
THRESHOLD_HALF_CODES = 3
PHASES = 10
DIES = 20
SEED = 20261223
LIMIT_CYCLES = 3.0

# The droop starts at clock edge ONSET_EDGE plus its phase; readings run
# until WATCH cycles after it, and eight steady readings before set the baseline
ONSET_EDGE = 12
WATCH = 6
STEP_NS = 0.01


class Corner:
    """One corner's die, its trim code and its mismatch and jitter draws."""

    def __init__(self, parameters):
        for key in ("corner", "blocks", "header_ohms", "tap_sigma", "correlation", "stage_jitter_ps",
                    "coarse_code", "supply_v", "clean_v"):
            if key not in parameters:
                raise ModelError(f"the parameters have no {key}")
        self.name = parameters["corner"]
        self.code = int(parameters["coarse_code"])
        self.supply = float(parameters["supply_v"])
        self.clean = float(parameters["clean_v"])
        self.parameters = parameters
        self.stage_jitter_ps = float(parameters["stage_jitter_ps"])

    def die(self, grid_ohms):
        return die_from(self.parameters, grid_ohms)


def scenario(corner, depth_mv, width_ns, grid_ohms, grid_pf, sel, rng):
    """Detection rate within the limit and the worst latency over phases and dies."""
    die = corner.die(grid_ohms)
    rows = PHASES * DIES
    phases = np.repeat(np.arange(PHASES) / PHASES, DIES)
    onset = (ONSET_EDGE + phases) * PERIOD_NS
    deviations = die.deviations(rng, rows)

    # grid node of each phase, then the line rail behind the header
    start = (ONSET_EDGE - 10) * PERIOD_NS
    t = np.arange(start, (ONSET_EDGE + WATCH + 2) * PERIOD_NS, STEP_NS)
    node = attack.grid_node(t, corner.supply, onset[::DIES], width_ns, depth_mv * 1e-3, grid_ohms, grid_pf)
    line = np.repeat(die.line_supply(node), DIES, axis=0)
    row = np.arange(rows)

    def rail(at):
        index = np.clip((np.asarray(at) - start) / STEP_NS, 0, len(t) - 2)
        low = index.astype(int)
        frac = index - low
        return line[row, low] * (1 - frac) + line[row, low + 1] * frac

    def jitter(reach):
        return 1e-3 * corner.stage_jitter_ps * np.sqrt(reach + 1) * rng.standard_normal(reach.shape)

    first = ONSET_EDGE - 8 - (1 << sel)
    readings = attack.readings_under(die, rail, first, ONSET_EDGE + WATCH, corner.clean,
                                     deviations, jitter)
    baseline2 = attack.baseline_half_codes(readings[:, :8])
    decided = attack.alarms(readings[:, 8 - (1 << sel) + 1:], baseline2, sel, THRESHOLD_HALF_CODES)
    sampled = np.arange(first + 8, ONSET_EDGE + WATCH + 1)
    alarm_at = (sampled + 1) * PERIOD_NS + attack.LOGIC_DELAY_NS
    after = alarm_at[None, :] > onset[:, None]
    false = np.any(decided & ~after, axis=1)
    hit = decided & after
    latency = np.where(hit.any(axis=1), (np.where(hit, alarm_at[None, :], np.inf).min(axis=1) - onset)
                       / PERIOD_NS, np.inf)
    detected = latency <= LIMIT_CYCLES
    finite = latency[np.isfinite(latency)]
    return {
        "rate": float(detected.mean()),
        "worst_latency": float(finite.max()) if len(finite) == rows else float("inf"),
        "false_alarms": int(false.sum()),
        "baseline_codes": float(np.mean(baseline2) / 2),
    }


def sweep(corner):
    rng = np.random.default_rng(SEED)
    results = []

    def run(**changes):
        settings = dict(NOMINAL, **changes)
        outcome = scenario(corner, settings["depth"], settings["width"], settings["ohms"], settings["pf"],
                           settings["sel"], rng)
        results.append(dict(settings, corner=corner.name, **outcome))
        print(f"map: {corner.name} {settings} rate {outcome['rate']:.2f} "
              f"worst {outcome['worst_latency']:.2f} cycles", flush=True)

    for depth in DEPTHS_MV:
        for width in WIDTHS_NS:
            run(depth=depth, width=width)
    for ohms in GRID_OHMS:
        for pf in GRID_PF:
            run(ohms=ohms, pf=pf)
            run(ohms=ohms, pf=pf, depth=100)
    for sel in SELS:
        for depth in (100, 200):
            run(sel=sel, depth=depth)
    return results


def table(results, corner, rows, columns, row_key, column_key, fixed):
    lines = [f"| {row_key} \\ {column_key} | " + " | ".join(str(c) for c in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for r in rows:
        cells = []
        for c in columns:
            match = [x for x in results if x["corner"] == corner and x[row_key] == r and x[column_key] == c
                     and all(x[k] == v for k, v in fixed.items())]
            if not match:
                cells.append("")
                continue
            x = match[0]
            worst = "never" if not np.isfinite(x["worst_latency"]) else f"{x['worst_latency']:.2f}"
            cells.append(f"{x['rate']:.2f} ({worst})")
        lines.append(f"| {r} | " + " | ".join(cells) + " |")
    return lines


def signed(codes):
    return f"{codes:+d}" if codes else "0"


def agreement_lines(corner):
    """Table of the model against the macro across the supply sweep, and the largest error."""
    rows = agreement(corner.parameters)
    by_supply = {}
    for supply, polarity, modelled, measured in rows:
        by_supply.setdefault(supply, {})[polarity] = (modelled, measured)
    lines = ["| supply (V) | model, rising / falling | macro, rising / falling |", "|---|---|---|"]
    for supply, readings in by_supply.items():
        lines.append(f"| {supply:.2f} | {readings['rise'][0]} / {readings['fall'][0]} | "
                     f"{readings['rise'][1]} / {readings['fall'][1]} |")
    worst = max(abs(modelled - measured) for _, _, modelled, measured in rows)
    return lines, worst, min(m - n for _, _, m, n in rows), max(m - n for _, _, m, n in rows)


def positions(die, supply, clean):
    """Continuous reading of the nominal die, rising and falling: taps crossed plus the fraction of the next."""
    result = {}
    for polarity in ("rise", "fall"):
        crossings = die.crossings_ns(polarity, die.line_supply(supply, polarity), clean)[0]
        sample = PERIOD_NS + die.sampling_ns(polarity, clean)
        passed = int(np.searchsorted(crossings, sample))
        if 0 < passed < len(crossings):
            result[polarity] = passed + (sample - crossings[passed - 1]) / (crossings[passed] - crossings[passed - 1])
        else:
            result[polarity] = float(passed)
    return result


# Temperatures at which the report gives the typical die's reading
REPORT_TEMPS = (-20, 0, 27, 60, 85)
REPORT_SUPPLY = 1.8

# Cause of the false alarms at slow, written below the slow map
SLOW_FALSE_ALARMS = (
    "### False alarms at slow",
    "",
    "The map made with the first fit of the model raised 9 false alarms at slow, all on a 25 ohm grid or at "
    "100 mV, and no transistor run showed one. Each was a die whose two polarities read a code apart during "
    "the baseline, which leaves the baseline half a code from each, and whose lower polarity then read one "
    "code lower once, as the sampler jitter moved its sampling instant across a crossing. That reading lies "
    "1.5 codes below the baseline and meets the threshold of 3 half codes. Since the alarms came before the "
    "onset, the depth had no part in them and the grid little: they fell on the dies that the mismatch draw "
    "put next to a code boundary.",
    "",
    "The split of one code comes from the samplers. At slow and 1.62 V a sampler whose tap crosses a few "
    "hundred picoseconds after the sampling edge does not fire at all, and keeps the state that the word "
    "before left it in. Which way that tap then reads depends on the other polarity's reading in the "
    "previous cycle. The words of the block run put the falling sampling instant about 200 ps after the "
    "rising one at 1.62 V (300 ps in the first fit), so the model reads the falling edge half a code to a "
    "code above the rising one there (the nominal die's two readings are given above the maps). The macro shows the same effect with either "
    "sign: in its supply sweep, where 1.62 V is the first level after power-up, it read 37 and 37, and held "
    "ten cycles at 1.62 V it read 37 rising and 36 falling. With one sampling instant for each polarity the "
    "model cannot follow that history, so at slow and low supply it is trusted to a code between the "
    "polarities, and its count of false alarms depends on where the nominal die sits against a code boundary.",
    "",
    "A die whose polarities read a code apart at slow and whose lower reading sits at a code boundary can "
    "therefore raise a false alarm at K = 1 with the 3 half-code threshold. The transistor runs carry no "
    "noise, so they show the split but not the alarm. Averaging two readings (K = 2) or a threshold of "
    "4 half codes keeps such a die quiet.",
)


def write_report(corners, results, temperature_runs, out):
    lines = [
        "# Detection map",
        "",
        "Generated by `make map` (model/map.py) from the model's parameters at each corner; do not edit.",
        "",
        "The map comes from the numpy model of a die (model/line.py), fitted at each corner by the model bench. "
        "The bench first runs the whole macro through its supply sweep after the die's own trim, then runs the "
        "macro without its logic at the die's coarse code, stepped through a line rail of 1.4 V and both rails "
        "together at 1.62, 1.80 and 1.98 V, with the macro's solver settings, and reads each sampler word when "
        "the macro reads it, 8 ns after the clock edge. The model then predicts the macro's readings from those "
        "block figures.",
        "",
        f"Each cell of the maps below gives the fraction of {PHASES} onset phases times {DIES} mismatch draws "
        f"that raise the alarm within {LIMIT_CYCLES:g} cycles of the onset, and in parentheses the longest latency "
        "in cycles over those that alarm at all ('never' where some never alarm in "
        f"{WATCH} cycles). K = 2^SEL, threshold {THRESHOLD_HALF_CODES} half codes, the die's own trim code. "
        "Sampler jitter is an estimate from .noise.",
        "",
        "## Model against the macro",
        "",
        "Each row compares the model's reading with the macro's at the die's code, across the macro's supply "
        "sweep (grid and clean rail stepped together). Rising and falling name the direction of the launch that "
        "left the word.",
        "",
        "| corner | code | model less macro (codes) | largest error |",
        "|---|---|---|---|",
    ]
    tables = []
    for corner in corners:
        rows, worst, low, high = agreement_lines(corner)
        lines.append(f"| {corner.name} | {corner.code} | {signed(low)} to {signed(high)} | {worst} |")
        tables += [f"{corner.name}:", "", *rows, ""]
    lines += ["", *tables]

    if temperature_runs:
        typical = [corner.parameters for corner in corners if corner.name == "typical"]
        runs = sorted(typical + temperature_runs, key=lambda run: run["temp"])
        lines += [
            "## Temperature",
            "",
            "At typical process the model takes the temperature as an input: every block figure, at every level, "
            "follows the parabola in temperature through the model bench runs at "
            + ", ".join(f"{run['temp']:g}" for run in runs) + " C, each at the die's code from its own trim "
            f"at 27 C. The table gives the nominal die's reading at {REPORT_SUPPLY} V (taps crossed and the "
            "fraction of the next), and where a run exists, the model against the macro across the supply sweep "
            "at that temperature.",
            "",
            "| temperature (C) | rising | falling | model against the macro |",
            "|---|---|---|---|",
        ]
        by_temp = {run["temp"]: run for run in runs}
        for temp in REPORT_TEMPS:
            die = die_from(at_temperature(runs, temp))
            place = positions(die, REPORT_SUPPLY, REPORT_SUPPLY)
            if temp in by_temp:
                rows = agreement(by_temp[temp])
                errors = [modelled - measured for _, _, modelled, measured in rows]
                checked = f"{signed(min(errors))} to {signed(max(errors))} codes"
            else:
                checked = "no run"
            lines.append(f"| {temp:g} | {place['rise']:.2f} | {place['fall']:.2f} | {checked} |")
        lines.append("")

    for corner in corners:
        die = corner.die(NOMINAL["ohms"])
        place = positions(die, corner.supply, corner.clean)
        lines += [
            f"## {corner.name}",
            "",
            f"Coarse code {corner.code}, supply {corner.supply:g} V, blind gap {die.gap_ns(corner.clean):.2f} ns "
            "(from the sampling edge until the next edge enters the line). The nominal die reads "
            f"{place['rise']:.2f} taps rising and {place['fall']:.2f} falling on the 50 ohm grid.",
            "",
            "Depth (mV) against width (ns), grid 50 ohm and 10 pF, SEL 0:",
            "",
            *table(results, corner.name, DEPTHS_MV, WIDTHS_NS, "depth", "width",
                   {"ohms": 50.0, "pf": 10.0, "sel": 0}),
            "",
            "Grid resistance (ohm) against capacitance (pF), 200 mV and 20 ns, SEL 0:",
            "",
            *table(results, corner.name, GRID_OHMS, GRID_PF, "ohms", "pf", {"depth": 200, "width": 20, "sel": 0}),
            "",
            "The same at 100 mV:",
            "",
            *table(results, corner.name, GRID_OHMS, GRID_PF, "ohms", "pf", {"depth": 100, "width": 20, "sel": 0}),
            "",
            "SEL against depth (mV), 20 ns, grid 50 ohm and 10 pF:",
            "",
            *table(results, corner.name, SELS, (100, 200), "sel", "depth", {"width": 20, "ohms": 50.0, "pf": 10.0}),
            "",
        ]
        own = [x for x in results if x["corner"] == corner.name]
        false = sum(x["false_alarms"] for x in own)
        draws = sum(PHASES * DIES for _ in own)
        lines += [f"False alarms before the onset, all scenarios: {false} of {draws} phases and draws.", ""]
        if corner.name == "slow":
            lines += [*SLOW_FALSE_ALARMS, ""]
    (out / "detection_map.md").write_text("\n".join(lines))


def plot(corners, results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.0), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, corner in zip(axes, corners):
        grid = np.zeros((len(DEPTHS_MV), len(WIDTHS_NS)))
        for i, depth in enumerate(DEPTHS_MV):
            for j, width in enumerate(WIDTHS_NS):
                x = [r for r in results if r["corner"] == corner.name and r["depth"] == depth
                     and r["width"] == width and r["ohms"] == 50.0 and r["pf"] == 10.0 and r["sel"] == 0][0]
                grid[i, j] = x["rate"]
        axis.imshow(grid, origin="lower", cmap="viridis", vmin=0, vmax=1, aspect="auto")
        for i in range(len(DEPTHS_MV)):
            for j in range(len(WIDTHS_NS)):
                axis.text(j, i, f"{grid[i, j]:.2f}", ha="center", va="center", fontsize=6,
                          color="white" if grid[i, j] < 0.5 else "black")
        axis.set_xticks(range(len(WIDTHS_NS)), [str(w) for w in WIDTHS_NS])
        axis.set_yticks(range(len(DEPTHS_MV)), [str(d) for d in DEPTHS_MV])
        axis.set_xlabel("droop width (ns)")
        axis.set_title(f"{corner.name}, code {corner.code}", fontsize=9)
    axes[0].set_ylabel("droop depth (mV)")
    figure.suptitle("alarm within 3 cycles (model, SEL 0, 50 ohm, 10 pF)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameters at {path}")
    return json.loads(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", help="model_parameters.json of each corner")
    parser.add_argument("--temperatures", nargs="*", default=[],
                        help="model_parameters.json of the typical corner at other temperatures")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--json", help="file for every scenario's figures")
    args = parser.parse_args(argv)
    try:
        corners = [Corner(load(path)) for path in args.parameters]
        order = {"typical": 0, "slow": 1, "fast": 2}
        corners.sort(key=lambda c: order.get(c.name, 3))
        temperature_runs = [load(path) for path in args.temperatures]
        if any(run["corner"] != "typical" for run in temperature_runs):
            raise ModelError("the temperature runs must be of the typical corner")
        for corner in corners:
            _, worst, low, high = agreement_lines(corner)
            print(f"map: {corner.name}, code {corner.code}: model less macro {signed(low)} to {signed(high)} codes, "
                  f"largest error {worst}", flush=True)
        for run in temperature_runs:
            errors = [m - n for _, _, m, n in agreement(run)]
            print(f"map: typical at {run['temp']:g} C: model less macro {signed(min(errors))} to {signed(max(errors))} codes",
                  flush=True)
        results = []
        for corner in corners:
            results += sweep(corner)
    except (ModelError, ValueError, json.JSONDecodeError) as error:
        print(f"map failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    write_report(corners, results, temperature_runs, out)
    if args.json:
        Path(args.json).write_text(json.dumps(results, indent=1) + "\n")
    plot(corners, results, out / "detection_map.png")
    print(f"map: wrote {out / 'detection_map.md'} and {out / 'detection_map.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
