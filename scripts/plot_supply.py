"""Plot the reading against supply: the model and the whole macro at each temperature."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.line import ModelError, at_temperature, die_from  # noqa: E402

COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameters at {path}")
    parameters = json.loads(path.read_text())
    for key in ("coarse_code", "macro_supplies", "macro_readings", "temp"):
        if key not in parameters:
            raise ModelError(f"{path} has no {key}; the macro part of the run did not finish")
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+",
                        help="model_parameters.json of the model bench runs of one corner, one a temperature")
    parser.add_argument("--out", default="doc/reading_supply.png")
    parser.add_argument("--label", default="", help="run named in the title")
    args = parser.parse_args(argv)

    # Load the runs, coldest first
    try:
        runs = sorted((load(path) for path in args.parameters), key=lambda run: run["temp"])
        if len({run["corner"] for run in runs}) != 1 or len({run["coarse_code"] for run in runs}) != 1:
            raise ModelError("the runs are not of one corner and one coarse code")
        # with three temperatures or more, each curve comes from the temperature model
        dies = [die_from(at_temperature(runs, run["temp"]) if len(runs) >= 3 else run) for run in runs]
    except (ModelError, ValueError) as error:
        print(f"plot_supply failed: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the model as steps and the macro as points, rising solid and falling dashed
    supplies = np.linspace(1.6, 2.0, 161)
    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    for run, die, colour in zip(runs, dies, COLOURS):
        for polarity, style, marker in (("rise", "-", "o"), ("fall", "--", "s")):
            modelled = [die.reading(polarity, v, v) for v in supplies]
            axis.step(supplies, modelled, style, where="mid", color=colour, lw=1,
                      label=f"model, {run['temp']:g} C" if polarity == "rise" else None)
            axis.plot(run["macro_supplies"], run["macro_readings"][polarity], marker, color=colour, mfc="none",
                      ms=4, label=f"macro, {run['temp']:g} C" if polarity == "rise" else None)
    axis.set_xlabel("supply, grid and clean rail (V)")
    axis.set_ylabel("reading (taps)")
    axis.set_title(f"{runs[0]['corner']}, code {runs[0]['coarse_code']}; rising solid and circles, "
                   f"falling dashed and squares {args.label}".strip(), fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"plot_supply: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
