"""Plots for the README, from the run folders of a sign-off run.

python3 -m measure.plots RUN_FOLDER OUT_FOLDER
"""

import sys
from pathlib import Path

from measure.logs import flatness_points


def plot_flatness(run_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("slow_cold", "tt", "fast_hot"):
        log = Path(run_folder) / "flatness" / corner / "run.log"
        points = flatness_points(log.read_text())
        axes.plot([f for f, _ in points], [v for _, v in points], marker="o", label=corner)
    axes.set_xlabel("carrier (GHz)")
    axes.set_ylabel("squarer DC output (mV)")
    axes.set_title("40 mV peak at the pins, schematic")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    plot_flatness(argv[0], out / "flatness.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
