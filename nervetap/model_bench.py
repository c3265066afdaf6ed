"""Model bench: the whole macro across the supply, block runs at its code, and the fitted model."""

import json
import sys

import numpy as np

from model.line import POLARITIES, agreement, die_from
from nervetap import blocks, macro, measure
from nervetap.measure import MeasureError

GRID_OHMS = macro.GRID_OHMS


def characterise(corner, code):
    """Run the block simulations at the corner and the die's code, and return the model's inputs."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist = macro.netlists(corner, "detect")[0]

    # macro without its logic, stepped through the levels
    blocks.run_deck(folder, "macro_blocks", blocks.macro_deck(corner, netlist, code))
    runs = blocks.analyse_macro_blocks(measure.read_table(folder / "macro_blocks.txt"))
    for result in runs:
        line = (f"model: line {result['line_v']:.3f} V, tap {result['tap_rise_low_ps']:.1f}/"
                f"{result['tap_fall_low_ps']:.1f} ps (rise/fall, SCLK low)")
        if np.isfinite(result["supply_v"]):
            line += (f"; clean {result['supply_v']:.2f} V, launch {result['launch_rise_ns']:.3f}/"
                     f"{result['launch_fall_ns']:.3f} ns, SCLK {result['sclk_rise_ns']:.3f} ns, aperture "
                     f"{result['aperture_rise_ps']:.0f}/{result['aperture_fall_ps']:.0f} ps from "
                     f"{len(result['brackets_rise_ps'])}/{len(result['brackets_fall_ps'])} words")
        print(line, flush=True)

    # one mismatch draw of the drawn core
    header = folder / "mismatch_header.spice"
    header.write_text(blocks.mismatch_header(corner.header.read_text(), blocks.MISMATCH_SEED))
    blocks.run_deck(folder, "mismatch", blocks.mismatch_deck(corner, header, netlist))
    mismatch = blocks.analyse_mismatch(measure.read_table(folder / "mismatch.txt"), corner.vdd)

    # noise of one stage, with the drawn load of a mid-line MID
    drawn_ff = 1e15 * blocks.drawn_capacitance(netlist, f"mid{blocks.SLOPE_TAP}")
    noise_v = blocks.analyse_noise(blocks.run_deck(folder, "noise",
                                                   blocks.noise_deck(corner, corner.header, netlist, drawn_ff)))
    clean = [r for r in runs if np.isfinite(r["supply_v"])]
    nominal = clean[int(np.argmin([abs(r["supply_v"] - corner.vdd) for r in clean]))]
    # MID alone moves half as fast as OUT less MID
    stage_jitter_ps = noise_v / (0.5 * nominal["crossing_slope_v_per_ps"])

    # line header
    header_ohms = blocks.analyse_header(blocks.run_deck(folder, "header",
                                                        blocks.header_deck(corner, corner.header, netlist)))
    return {
        "corner": corner.name,
        "temp": corner.temp,
        "coarse_code": code,
        "blocks": runs,
        "header_ohms": header_ohms,
        "grid_ohms": GRID_OHMS,
        "tap_sigma": {"rise": mismatch["tap_sigma_rise"], "fall": mismatch["tap_sigma_fall"]},
        "correlation": mismatch["rise_fall_correlation"],
        "stage_noise_v": noise_v,
        "stage_jitter_ps": stage_jitter_ps,
        "drawn_mid_ff": drawn_ff,
    }


def macro_readings(corner, first):
    """Readings of the macro's supply sweep, each word taken by the direction of the launch it holds.

    The launch itself names each word here, from the run whose first level
    is launched at edge first.
    """
    run = measure.read_table(corner.folder / "run.txt")
    time = run["time"]
    edges = macro.clock_edges(run)
    launch = measure.column(run, "v(xtop.launch)")
    readings = {p: [] for p in POLARITIES}
    for level, reads in enumerate(macro.supply_reads(first)):
        half = macro.SWEEP_SUPPLIES[level] / 2
        found = {}
        for edge in reads:
            launched = blocks.nearest(edges, (edge - 1) * macro.PERIOD)
            rise = blocks.first_after(measure.crossings(time, launch, half, "rise"), launched, macro.PERIOD)
            fall = blocks.first_after(measure.crossings(time, launch, half, "fall"), launched, macro.PERIOD)
            if rise is None and fall is None:
                raise MeasureError(f"no launch after clock edge {edge - 1} of the supply sweep")
            polarity = "rise" if fall is None or (rise is not None and rise < fall) else "fall"
            found[polarity] = macro.read_word(run, macro.read_time(edge), macro.TRIM_SUPPLY / 2,
                                              macro.word_names("supply"))
        if len(found) != 2:
            raise MeasureError(f"both words at {macro.SWEEP_SUPPLIES[level]} V were left by one launch direction")
        for polarity in POLARITIES:
            readings[polarity].append(found[polarity])
    return readings


def main():
    try:
        corner = macro.Corner()
        print("model: whole macro across the supply", flush=True)
        figures = macro.run_bench("supply")
        code = figures["coarse_code"]
        readings = macro_readings(corner, figures["first_launch"])

        parameters = characterise(corner, code)
        parameters.update(supply_v=corner.vdd, clean_v=corner.vclean, macro_supplies=list(macro.SWEEP_SUPPLIES),
                          macro_readings=readings)
        (corner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        die = die_from(parameters)
        rows = agreement(parameters)
    except (MeasureError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    print(f"{'supply':>7} {'edge':>5} {'model':>6} {'macro':>6} {'error':>6}")
    for supply, polarity, modelled, measured in rows:
        print(f"{supply:7.2f} {polarity:>5} {modelled:6d} {measured:6d} {modelled - measured:+6d}")
    nominal = die.reading("rise", corner.vdd, corner.vclean)
    jitter = parameters["stage_jitter_ps"] * np.sqrt(float(np.squeeze(nominal)) + 1)
    print(f"coarse_code = {code}")
    print(f"tap_ps = {die.tap_ps('rise', False, die.line_supply(corner.vdd)):.4g}")
    print(f"gap_ns = {die.gap_ns(corner.vclean):.4g}")
    print(f"tap_sigma_pct = {100 * max(parameters['tap_sigma'].values()):.4g}")
    print(f"jitter_estimate_ps = {jitter:.4g}")
    print(f"header_ohms = {parameters['header_ohms']:.4g}")
    print(f"max_error_codes = {max(abs(modelled - measured) for _, _, modelled, measured in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
