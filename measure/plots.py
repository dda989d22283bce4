"""Plots for the README and the datasheet, from the run folders of signoff runs.

python3 -m measure.plots RUN_FOLDER OUT_FOLDER
python3 -m measure.plots datasheet BUILD_FOLDER OUT_FOLDER
python3 -m measure.plots ber BER_CSV OUT_PNG
"""

import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from measure import edges, record, waveform
from measure.logs import LogError, flatness_points

CORNERS = ("slow_cold", "tt", "fast_hot")
CODES = range(16)
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
BER_COLUMNS = ("corner", "amplitude_mv", "bits", "errors", "seed")


class PlotError(ValueError):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    pyplot().close(figure)


def log_figures(path):
    """The figures that a run printed as "name = number", the last one of each name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: {match[1]} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: {match[1]} is not finite")
            found[match[1]] = value
    return found


def run_figures(folder):
    """Figures of one run folder: the deck's run.log, or a command bench's command.log."""
    folder = Path(folder)
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return log_figures(folder / name)
    raise PlotError(f"{folder}: no run log")


def figure_of(figures, name, where):
    if name not in figures:
        raise PlotError(f"no {name} in {where}")
    return figures[name]


def sample_figures(spec_folder, bench, name, corner):
    """One figure of every mismatch sample at one corner, in sample order."""
    found = {}
    for folder in Path(spec_folder, bench).glob(f"{corner}_sample_*"):
        match = SAMPLE.match(folder.name)
        if match and match[1] == corner:
            found[int(match[2])] = figure_of(run_figures(folder), name, folder)
    if len(found) < 2:
        raise PlotError(f"fewer than two samples of {bench} at {corner} in {spec_folder}")
    return [found[number] for number in sorted(found)]


def sigma(samples):
    mean = sum(samples) / len(samples)
    return math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))


def trip_points(spec_folder, corner):
    folder = Path(spec_folder) / "codes" / corner
    figures = run_figures(folder)
    return [figure_of(figures, f"trip_code_{code}_mv", folder) for code in CODES]


def safe_codes(trips, levels, margin):
    """Codes whose trip point leaves margin to the least one and the highest zero at every corner.

    trips maps a corner to its 16 trip points, levels a corner to its (one, zero), all in mV.
    """
    if set(trips) != set(levels) or not trips:
        raise PlotError("trip points and levels must cover the same corners")
    return [code for code in CODES
            if all(trips[corner][code] - levels[corner][1] >= margin and
                   levels[corner][0] - trips[corner][code] >= margin for corner in trips)]


def margin_bound(config="signoff/romslicer.toml"):
    """The margin that the one_margin and zero_margin rows both require."""
    rows = record.entries(config, "spec")
    try:
        return max(rows[name]["min"] for name in ("one_margin", "zero_margin"))
    except KeyError as missing:
        raise PlotError(f"{config}: no bound {missing} among the margin rows") from None


def read_ber(path):
    """Bits and errors summed over seeds, as corner -> sorted [(amplitude_mv, bits, errors)]."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    totals = defaultdict(lambda: [0, 0])
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(BER_COLUMNS) <= set(reader.fieldnames):
            raise PlotError(f"{path}: needs the columns {', '.join(BER_COLUMNS)}")
        for number, line in enumerate(reader, start=2):
            try:
                amplitude = float(line["amplitude_mv"])
                bits, errors = int(line["bits"]), int(line["errors"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number") from None
            if not line["corner"] or not math.isfinite(amplitude) or bits <= 0 or not 0 <= errors <= bits:
                raise PlotError(f"{path}:{number}: bad row")
            total = totals[line["corner"], amplitude]
            total[0] += bits
            total[1] += errors
    if not totals:
        raise PlotError(f"{path}: no rows")
    curves = defaultdict(list)
    for (corner, amplitude), (bits, errors) in sorted(totals.items()):
        curves[corner].append((amplitude, bits, errors))
    return dict(curves)


def ber_points(curve):
    """Measured rates, and the upper bounds 1/bits where no error was seen."""
    measured = [(amplitude, errors / bits) for amplitude, bits, errors in curve if errors]
    bounds = [(amplitude, 1 / bits) for amplitude, bits, errors in curve if not errors]
    return measured, bounds


def plot_flatness(run_folder, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        log = Path(run_folder) / "flatness" / corner / "run.log"
        points = flatness_points(log.read_text())
        axes.plot([f for f, _ in points], [v for _, v in points], marker="o", label=corner)
    axes.set_xlabel("carrier (GHz)")
    axes.set_ylabel("squarer DC output (mV)")
    axes.set_title("40 mV peak at the pins, schematic")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right")
    save(figure, out)


def plot_decision(run_folder, out, corner="slow_cold"):
    time, wave = waveform.read_wrdata(Path(run_folder) / "decision" / corner / "decision.txt", ["v(clk)", "v(q)"])
    supply = float(wave["v(clk)"].max())
    edge = float(edges.crossings(time, wave["v(clk)"], supply / 2, 1)[-1])
    tdec = edges.decision_time(time, wave["v(clk)"], wave["v(q)"], supply)
    shown = (time > edge - 1e-9) & (time < edge + tdec + 1.5e-9)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(time[shown] * 1e9, wave["v(clk)"][shown], label="clk")
    axes.plot(time[shown] * 1e9, wave["v(q)"][shown], label="q")
    axes.axhline(supply / 2, color="gray", linewidth=0.6, linestyle=":")
    for when in (edge, edge + tdec):
        axes.axvline(when * 1e9, color="gray", linewidth=0.8, linestyle="--")
    axes.annotate("", xy=(edge * 1e9, 0.8 * supply), xytext=((edge + tdec) * 1e9, 0.8 * supply),
                  arrowprops={"arrowstyle": "<->", "color": "gray"})
    axes.text((edge + tdec / 2) * 1e9, 0.84 * supply, f"{tdec * 1e9:.3f} ns", ha="center", fontsize=9)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"1 mV overdrive, {corner}, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right")
    save(figure, out)


def plot_offset(spec_folder, out, corner="slow_cold"):
    samples = sample_figures(spec_folder, "offset", "offset_mv", corner)
    spread = sigma(samples)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(samples, bins=12, edgecolor="black", linewidth=0.5)
    axes.set_xlabel("offset at code 0 (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(samples)} mismatch samples, {corner}, extracted core")
    axes.text(0.97, 0.93, f"sigma {spread:.2f} mV", transform=axes.transAxes, ha="right", va="top")
    axes.grid(True, alpha=0.3)
    save(figure, out)


def plot_codes(codes_folder, levels_folder, out, margin=None):
    margin = margin_bound() if margin is None else margin
    trips = {corner: trip_points(codes_folder, corner) for corner in CORNERS}
    levels = {}
    for corner in CORNERS:
        figures = run_figures(Path(levels_folder) / "yield" / corner)
        levels[corner] = tuple(figure_of(figures, name, f"yield at {corner}") for name in ("one_mv", "zero_mv"))
    safe = safe_codes(trips, levels, margin)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    if safe:
        axes.axvspan(min(safe) - 0.4, max(safe) + 0.4, color="gray", alpha=0.15, label="safe codes")
    for corner in CORNERS:
        line, = axes.plot(list(CODES), trips[corner], marker="o", markersize=3, label=corner)
        for level, style in zip(levels[corner], ("--", ":")):
            axes.axhline(level, color=line.get_color(), linestyle=style, linewidth=0.9)
    axes.set_xlabel("threshold code")
    axes.set_ylabel("trip point (mV)")
    axes.set_title("Trip point, extracted core; least one (--), highest zero (:)", fontsize=9)
    axes.set_xticks(list(CODES)[::3])
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, out)


def plot_ber(ber_path, out):
    curves = read_ber(ber_path)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    ordered = [name for name in CORNERS if name in curves] + sorted(set(curves) - set(CORNERS))
    for index, corner in enumerate(ordered):
        color = colors[index % len(colors)]
        measured, bounds = ber_points(curves[corner])
        axes.plot(*zip(*measured) if measured else ([], []), marker="o", markersize=4, color=color, label=corner)
        if bounds:
            axes.plot(*zip(*bounds), "v", color=color, markersize=6, markerfacecolor="none")
    axes.plot([], [], "v", color="gray", markerfacecolor="none", label="no error, below 1/bits")
    axes.set_yscale("log")
    axes.set_xlabel("burst amplitude at the pins (mV peak)")
    axes.set_ylabel("bit-error rate")
    axes.set_title("Bit errors, schematic front end, extracted core", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, out)


def datasheet(build, out):
    build = Path(build)
    plot_decision(build / "nominal" / "spec", out / "decision.png")
    plot_offset(build / "offset" / "spec", out / "offset.png")
    plot_codes(build / "codes" / "spec", build / "nominal" / "spec", out / "trip_codes.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = __doc__.strip().splitlines()[-3:]
    try:
        if len(argv) == 3 and argv[0] == "datasheet":
            out = Path(argv[2])
            out.mkdir(parents=True, exist_ok=True)
            datasheet(argv[1], out)
        elif len(argv) == 3 and argv[0] == "ber":
            plot_ber(argv[1], argv[2])
        elif len(argv) == 2:
            out = Path(argv[1])
            out.mkdir(parents=True, exist_ok=True)
            plot_flatness(argv[0], out / "flatness.png")
        else:
            print("usage:\n  " + "\n  ".join(usage), file=sys.stderr)
            return 2
    except (OSError, PlotError, LogError, record.RecordError, edges.MeasureError, waveform.WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
