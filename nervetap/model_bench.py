"""Model bench: block runs, the fitted model, and the whole macro across the supply."""

import json
import sys

import numpy as np

from model.line import Die, POLARITIES
from nervetap import blocks, macro, measure
from nervetap.measure import MeasureError

GRID_OHMS = macro.GRID_OHMS


def characterise(corner):
    """Run the block simulations at the corner and return the model's inputs."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "blocks_netlist.spice"
    macro.single_definitions([corner.netlist], netlist)

    # launch block driving the drawn core, at each supply
    blocks.run_deck(folder, "launch_core", blocks.launch_core_deck(corner, netlist))
    runs = []
    for index, supply in enumerate(blocks.SUPPLIES):
        result = blocks.analyse_launch_core(measure.read_table(folder / f"launch_core_{index}.txt"), supply)
        runs.append(result)
        print(f"model: {supply} V, tap {result['tap_rise_low_ps']:.1f}/{result['tap_fall_low_ps']:.1f} ps "
              f"(rise/fall, SCLK low), launch code 0 {result['launch_rise_ns'][0]:.3f} ns, "
              f"SCLK {result['sclk_rise_ns']:.3f} ns, aperture {result['aperture_rise_ps']:.0f}/"
              f"{result['aperture_fall_ps']:.0f} ps", flush=True)

    # one mismatch draw of the drawn core
    header = folder / "mismatch_header.spice"
    header.write_text(blocks.mismatch_header(corner.header.read_text(), blocks.MISMATCH_SEED))
    blocks.run_deck(folder, "mismatch", blocks.mismatch_deck(corner, header, netlist))
    mismatch = blocks.analyse_mismatch(measure.read_table(folder / "mismatch.txt"), corner.vdd)

    # noise of one stage, with the drawn load of a mid-line MID
    drawn_ff = 1e15 * blocks.drawn_capacitance(netlist, f"mid{blocks.SLOPE_TAP}")
    noise_v = blocks.analyse_noise(blocks.run_deck(folder, "noise",
                                                   blocks.noise_deck(corner, corner.header, netlist, drawn_ff)))
    nominal = runs[int(np.argmin([abs(r["supply_v"] - corner.vdd) for r in runs]))]
    # MID alone moves half as fast as OUT less MID
    stage_jitter_ps = noise_v / (0.5 * nominal["crossing_slope_v_per_ps"])

    # line header
    header_ohms = blocks.analyse_header(blocks.run_deck(folder, "header",
                                                        blocks.header_deck(corner, corner.header, netlist)))
    return {
        "corner": corner.name,
        "temp": corner.temp,
        "blocks": runs,
        "header_ohms": header_ohms,
        "grid_ohms": GRID_OHMS,
        "tap_sigma": {"rise": mismatch["tap_sigma_rise"], "fall": mismatch["tap_sigma_fall"]},
        "correlation": mismatch["rise_fall_correlation"],
        "stage_noise_v": noise_v,
        "stage_jitter_ps": stage_jitter_ps,
        "drawn_mid_ff": drawn_ff,
    }


def die_from(parameters):
    return Die(parameters["blocks"], parameters["header_ohms"], parameters["grid_ohms"],
               parameters["tap_sigma"], parameters["correlation"], parameters["stage_jitter_ps"])


def compare(die, code, macro_figures):
    """Model readings at the die's code against the macro's, and the errors in codes."""
    rows = []
    for index, supply in enumerate(macro.SWEEP_SUPPLIES):
        for polarity in POLARITIES:
            modelled = int(np.squeeze(die.reading(code, polarity, supply, supply)))
            measured = macro_figures[f"reading_{polarity}"][index]
            rows.append((supply, polarity, modelled, measured, modelled - measured))
    return rows


def main():
    try:
        corner = macro.Corner()
        parameters = characterise(corner)
        (corner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        die = die_from(parameters)
        model_code, model_trim = die.trim()
        print("model: trim readings by code " + ", ".join(f"{c}:{r}" for c, r in model_trim.items()))

        print("model: whole macro across the supply", flush=True)
        figures = macro.run_bench("supply")
        code = figures["coarse_code"]
        rows = compare(die, code, figures)
        parameters.update(coarse_code=code, supply_v=corner.vdd, clean_v=corner.vclean,
                          macro_readings={p: figures[f"reading_{p}"] for p in POLARITIES})
        (corner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    except (MeasureError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    print(f"{'supply':>7} {'edge':>5} {'model':>6} {'macro':>6} {'error':>6}")
    for supply, polarity, modelled, measured, error in rows:
        print(f"{supply:7.2f} {polarity:>5} {modelled:6d} {measured:6d} {error:+6d}")
    nominal = die.reading(code, "rise", corner.vdd, corner.vclean)
    jitter = parameters["stage_jitter_ps"] * np.sqrt(float(np.squeeze(nominal)) + 1)
    print(f"coarse_code = {code}")
    print(f"model_code = {model_code}")
    print(f"tap_ps = {die.tap_ps('rise', False, die.line_supply(corner.vdd)):.4g}")
    print(f"gap_ns = {die.gap_ns(code, corner.vclean):.4g}")
    print(f"tap_sigma_pct = {100 * max(parameters['tap_sigma'].values()):.4g}")
    print(f"jitter_estimate_ps = {jitter:.4g}")
    print(f"header_ohms = {parameters['header_ohms']:.4g}")
    print(f"max_error_codes = {max(abs(row[4]) for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
