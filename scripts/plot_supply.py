"""Plot the reading against supply: the model and the whole macro."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nervetap.macro import SWEEP_SUPPLIES  # noqa: E402
from nervetap.model_bench import die_from  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.json of a model bench run")
    parser.add_argument("--out", default="doc/reading_supply.png")
    parser.add_argument("--label", default="", help="run named in the title")
    args = parser.parse_args(argv)

    # Load the run
    path = Path(args.parameters)
    if not path.is_file():
        print(f"no parameters at {path}", file=sys.stderr)
        return 1
    parameters = json.loads(path.read_text())
    for key in ("coarse_code", "macro_readings"):
        if key not in parameters:
            print(f"{path} has no {key}; the macro part of the run did not finish", file=sys.stderr)
            return 1
    die = die_from(parameters)
    code = parameters["coarse_code"]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the model as steps and the macro as points
    supplies = np.linspace(1.6, 2.0, 161)
    figure, axis = plt.subplots(figsize=(4.8, 3.2))
    for polarity, colour in (("rise", "tab:blue"), ("fall", "tab:orange")):
        modelled = [die.reading(code, polarity, v, v) for v in supplies]
        axis.step(supplies, modelled, where="mid", color=colour, label=f"model, {polarity}")
        axis.plot(SWEEP_SUPPLIES, parameters["macro_readings"][polarity], "o", color=colour, mfc="none",
                  label=f"macro, {polarity}")
    axis.set_xlabel("supply, grid and clean rail (V)")
    axis.set_ylabel("reading (taps)")
    axis.set_title(f"{parameters['corner']}, code {code} {args.label}".strip(), fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"plot_supply: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
