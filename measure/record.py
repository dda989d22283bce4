"""Committed records of the sweeps that run outside CI.

python3 -m measure.record rows CONFIG VALUES_CSV --rows A,B --corners X,Y --title T --command C
python3 -m measure.record samples SPEC_FOLDER --bench yield --corners X,Y --title T --command C
python3 -m measure.record searchsens SPEC_FOLDER [--fixed SPEC_FOLDER] --corners X,Y --title T --command C
python3 -m measure.record startup-samples SPEC_FOLDER --corners X,Y --count N --title T --command C
python3 -m measure.record startup-runs SPEC_FOLDER --at NAME=VALUE --corners X,Y --title T --command C
python3 -m measure.record section DOCUMENT SECTION_FILE
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|interrupted due to error|no such command|"
                     r"^undefined parameter|unable to open", re.I)
SEARCHSENS = ("least_mv", "fail_mv", "runs", "code", "ready_edge")
STARTUP = ("bit_errors", "low_bit_errors", "quiet_reads", "code", "ready_edge", "zero_mv")


class RecordError(ValueError):
    pass


def entries(config, key):
    """Entries of one kind from a configuration and the files it includes, by name."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for entry in data.get(key, []):
            found[entry["name"]] = entry
    return found


def corners_table(config, corners):
    known = entries(config, "corner")
    table = []
    for name in corners:
        if name not in known:
            raise RecordError(f"no corner {name} in {config}")
        corner = known[name]
        passives = "/".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        table.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner.get('params', {}).get('vcc', '')}",
                      f"{corner['temp']:g}", passives])
    return list_table(["Corner", "MOS", "vdd, V", "vcc, V", "Temperature, C", "Resistors/capacitors/npn13G2"], table)


def verdict(row, value):
    if value is None:
        return "no value"
    if row.get("stretch"):
        return "stretch"
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return "met" if low <= value <= high else "missed"


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g} or more")
    if "max" in row:
        parts.append(f"{row['max']:g} or less")
    return " and ".join(parts)


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values table")
        values = {}
        for line in reader:
            try:
                values[line["row"], line["where"]] = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: {line['row']} at {line['where']} is not a number") from None
    return values


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def rows_record(config, values_path, names, corners):
    bounds = entries(config, "spec")
    values = read_values(values_path)
    table = []
    for name in names:
        if name not in bounds:
            raise RecordError(f"no row {name} in {config}")
        row = bounds[name]
        cells = [name, f"{bound(row)} {row.get('unit', '')}".strip()]
        for corner in corners:
            value = values.get((name, corner))
            cells.append(f"{value:.4g} ({verdict(row, value)})" if value is not None else "no value")
        table.append(cells)
    return list_table(["Row", "Limit", *corners], table)


def sample_figures(folder, bench, corner):
    """The figures that each sample's command log printed, by sample number."""
    found = {}
    for run in sorted(Path(folder, bench).glob(f"{corner}_sample_*")):
        number = int(SAMPLE.match(run.name)[2])
        log = run / "command.log"
        figures = {}
        if log.is_file():
            for line in log.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures[match[1]] = float(match[2])
        found[number] = figures
    return found


def samples_record(folder, bench, corners, count):
    table = []
    for corner in corners:
        runs = sample_figures(folder, bench, corner)
        decoded = [figures["decoded"] for figures in runs.values() if "decoded" in figures]
        failed = count - len(decoded)

        def extreme(name, pick):
            values = [figures[name] for figures in runs.values() if name in figures]
            return f"{pick(values):.1f}" if values else "no value"

        table.append([corner, f"{int(sum(decoded))} of {count}", str(failed), extreme("margin_mv", min),
                      extreme("one_mv", min), extreme("zero_mv", max)])
    return list_table(["Corner", "Decoded", "Runs without a figure", "Least margin, mV", "Lowest one, mV",
                       "Highest zero, mV"], table)


def log_figures(path):
    """The figures that a log printed as "name = number", none for a missing log."""
    path = Path(path)
    figures = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise RecordError(f"{path}: {match[1]} is not a number") from None
    return figures


def failure(folder, log):
    """Why a run left no figure: the last line of its log, or else the first error of its ngspice log."""
    folder = Path(folder)
    if (folder / log).is_file():
        lines = [line.strip() for line in (folder / log).read_text(errors="replace").splitlines() if line.strip()]
        return lines[-1][:160] if lines else f"{log} is empty"
    if (folder / "run.log").is_file():
        for line in (folder / "run.log").read_text(errors="replace").splitlines():
            if FAILURE.search(line):
                return line.strip()[:160]
        return f"no {log}"
    return "no run" if not folder.is_dir() else "no log"


def complete(figures, names):
    return all(name in figures for name in names)


def failures_text(failures):
    if not failures:
        return []
    return ["", "Runs without a figure:", ""] + [f"- {where}: ``{why}``" for where, why in failures]


def searchsens_record(folder, corners, fixed=None, bench="searchsens"):
    table, failures = [], []
    for corner in corners:
        run = Path(folder, bench, corner)
        figures = log_figures(run / "command.log")
        if complete(figures, SEARCHSENS):
            cells = [f"{figures['least_mv']:.2f}", f"{figures['fail_mv']:.2f}", f"{figures['runs']:.0f}",
                     f"{figures['code']:.0f}", f"{figures['ready_edge']:.0f}"]
        else:
            cells = ["no figure"] * len(SEARCHSENS)
            failures.append((f"{bench} at {corner}", failure(run, "command.log")))
        reference = log_figures(Path(fixed, "sensitivity", corner, "command.log")) if fixed else {}
        cells.append(f"{reference['transistor_mv']:.2f}" if "transistor_mv" in reference else "no run")
        table.append([corner, *cells])
    return list_table(["Corner", "Least burst after the search, mV", "Next lower amplitude tried, fails, mV", "Runs",
                       "Code applied", "Ready edge", "Least burst at the fixed code, mV"], table) + failures_text(failures)


def sample_runs(folder, bench, corner, log, count):
    """The figures of every mismatch sample of a deck bench at one corner, by sample number."""
    found = {}
    for run in Path(folder, bench).glob(f"{corner}_sample_*"):
        match = SAMPLE.match(run.name)
        if match and match[1] == corner:
            found[int(match[2])] = (run, log_figures(run / log))
    if len(found) > count:
        raise RecordError(f"{len(found)} samples of {bench} at {corner}, more than {count}")
    return found


def code_span(codes):
    low, high = min(codes), max(codes)
    return f"{low:.0f}" if low == high else f"{low:.0f} to {high:.0f}"


def errors_text(figures):
    if figures["bit_errors"] == 0 and figures["low_bit_errors"] == 0:
        return "decoded"
    return f"{figures['bit_errors']:.0f} errors at 40 mV and quiet, {figures['low_bit_errors']:.0f} at 20 mV"


def startup_samples_record(folder, corners, count, bench="startup"):
    table, failures = [], []
    for corner in corners:
        runs = sample_runs(folder, bench, corner, "post.log", count)
        good = {number: figures for number, (_, figures) in runs.items() if complete(figures, STARTUP)}
        failures += [(f"{corner} sample {number}", failure(run, "post.log"))
                     for number, (run, figures) in sorted(runs.items()) if number not in good]
        if not good:
            table.append([corner, f"0 of {count}", f"0 of {count}", str(count)] + ["no figure"] * 5)
            continue
        values = list(good.values())
        lowest, figures = min(good.items(), key=lambda item: (item[1]["zero_mv"], item[0]))
        table.append([
            corner,
            f"{sum(one['low_bit_errors'] == 0 for one in values)} of {count}",
            f"{sum(one['bit_errors'] == 0 for one in values)} of {count}",
            str(count - len(good)),
            code_span([one["code"] for one in values]),
            f"{max(one['ready_edge'] for one in values):.0f}",
            f"{min(one['zero_mv'] for one in values):.2f}",
            f"{max(one['zero_mv'] for one in values):.2f}",
            f"sample {lowest}, code {figures['code']:.0f}, {errors_text(figures)}",
        ])
    return list_table(["Corner", "Decoded at 20 mV", "Decoded at 40 mV", "Runs without a figure", "Codes applied",
                       "Latest ready edge", "Lowest zero, mV", "Highest zero, mV", "Sample of the lowest zero"],
                      table) + failures_text(failures)


def point_folder(corner, at):
    """A run folder's name as signoff gives it, for a corner with conditions such as margin=0.0."""
    return re.sub(r"[^\w.+-]", "_", " ".join([corner, *at]))


def startup_runs_record(folder, corners, at=(), bench="startup"):
    table, failures = [], []
    for corner in corners:
        run = Path(folder, bench, point_folder(corner, at))
        figures = log_figures(run / "post.log")
        if complete(figures, STARTUP):
            table.append([corner, *(f"{figures[name]:.0f}" for name in STARTUP[:-1]), f"{figures['zero_mv']:.2f}"])
        else:
            table.append([corner] + ["no figure"] * len(STARTUP))
            failures.append((corner, failure(run, "post.log")))
    return list_table(["Corner", "Errors at 40 mV and quiet", "Errors at 20 mV", "Quiet reads", "Code applied",
                       "Ready edge", "Zero level, mV"], table) + failures_text(failures)


def figures_record(folders, bench, corners, names, log):
    """One line a corner with the named figures that a bench's logs printed there (log may name several,
    comma-separated, the later ones winning). Several run folders
    pair one to one with the corners, whose names then tell the runs apart."""
    if len(folders) == 1:
        runs = [(corner, Path(folders[0], bench, corner)) for corner in corners]
    elif len(folders) == len(corners):
        runs = [(corner, Path(folder, bench, corner)) for folder, corner in zip(folders, corners)]
    else:
        raise RecordError(f"{len(folders)} run folders for {len(corners)} corners")
    table, failures = [], []
    for where, run in runs:
        figures = {}
        for name in log.split(","):
            figures |= log_figures(run / name)
        if complete(figures, names):
            table.append([where, *(f"{figures[name]:.4g}" for name in names)])
        else:
            table.append([where] + ["no figure"] * len(names))
            failures.append((where, failure(run, log.split(",")[0])))
    return list_table(["Run" if len(folders) > 1 else "Corner", *names], table) + failures_text(failures)


DRIFT = ["zero_cold_mv", "zero_hot_mv", "distance_margin1_mv", "distance_margin2_mv", "code_cold", "code_hot"]


def drift_record(folder, corners, count):
    """Each corner's 40 parts: the spread of the quiet level and its drift, and the least distance after
    drift at margins 1 and 2 with the part that sets it."""
    table, failures = [], []
    for corner in corners:
        runs = sample_runs(folder, "drift", corner, "command.log", count)
        good = {number: figures for number, (_, figures) in runs.items() if complete(figures, DRIFT)}
        failures += [(f"{corner} sample {number}", failure(run, "command.log"))
                     for number, (run, figures) in sorted(runs.items()) if number not in good]
        if not good:
            table.append([corner, "0"] + ["no figure"] * 5)
            continue
        drifts = [one["zero_hot_mv"] - one["zero_cold_mv"] for one in good.values()]
        cells = [corner, str(len(good)), f"{min(drifts):.2f} to {max(drifts):.2f}"]
        for name in ("distance_margin1_mv", "distance_margin2_mv"):
            number, figures = min(good.items(), key=lambda item: (item[1][name], item[0]))
            below = sum(one[name] < 3.0 for one in good.values())
            cells.append(f"{figures[name]:.2f} (sample {number}), {below} under 3 mV")
        cells.append(code_span([one["code_cold"] for one in good.values()] + [one["code_hot"] for one in good.values()]))
        table.append(cells)
    return list_table(["Corner", "Parts", "Drift cold to hot, mV", "Least distance, margin 1, mV",
                       "Least distance, margin 2, mV", "Codes applied with margin 1"], table) + failures_text(failures)


def titles(lines, mark):
    """Indices of the section titles underlined with mark."""
    return [index for index in range(len(lines) - 1)
            if lines[index].strip() and lines[index + 1].strip()
            and set(lines[index + 1].rstrip()) == {mark} and len(lines[index + 1].rstrip()) >= len(lines[index].rstrip())]


def replace_section(document, text):
    """The document with the section of text's title replaced by text, or with text appended."""
    new = text.strip("\n").splitlines()
    if len(new) < 2 or titles(new, new[1][:1]) != [0]:
        raise RecordError("a section must begin with its title and underline")
    mark = new[1][0]
    lines = document.splitlines()
    starts = titles(lines, mark)
    for number, start in enumerate(starts):
        if lines[start].strip() == new[0].strip():
            end = starts[number + 1] if number + 1 < len(starts) else len(lines)
            tail = lines[end:]
            return "\n".join(lines[:start] + new + ([""] + tail if tail else [])) + "\n"
    head = "\n".join(lines).rstrip("\n")
    return (head + "\n\n" if head else "") + "\n".join(new) + "\n"


def write_section(document, section):
    document, section = Path(document), Path(section)
    if not section.is_file():
        raise RecordError(f"{section}: no such file")
    old = document.read_text() if document.is_file() else ""
    document.write_text(replace_section(old, section.read_text()))


def search_about(fixed):
    reference = (f"the transistor_mv of the sensitivity bench in {fixed}" if fixed
                 else "not given, because no sensitivity run was named")
    return [
        "The search logic is co-simulated in Icarus Verilog with the margin that the title names, and the 16 bursts"
        " follow a quiet search.",
        "The least burst is bisected to 1 mV in rounds of three runs, and the next lower amplitude tried fails.",
        f"The figure at the fixed code is {reference}.",
        "",
    ]


STARTUP_ABOUT = [
    "The search logic is co-simulated in Icarus Verilog. Each run searches on a quiet input, then decodes 16 bits at 40 mV"
    " and 16 bits at 20 mV, and every read with ready high counts.",
    "The applied code is the found code plus the margin, the ready edge is counted from the release of rstn,"
    " and the zero level is read at the preamp input during the search.",
    "",
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a sweep's record as reStructuredText")
    parser.add_argument("kind", choices=["rows", "samples", "searchsens", "startup-samples", "startup-runs", "section",
                                         "figures", "drift"])
    parser.add_argument("--figures", default="")
    parser.add_argument("--log", default="post.log")
    parser.add_argument("source", nargs="+")
    parser.add_argument("--rows", default="")
    parser.add_argument("--bench", default="yield")
    parser.add_argument("--corners", default="")
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--title", default="")
    parser.add_argument("--command", default="")
    parser.add_argument("--fixed", default="")
    parser.add_argument("--at", default="")
    args = parser.parse_args(argv)
    if args.kind == "section":
        if len(args.source) != 2:
            parser.error("section needs DOCUMENT SECTION_FILE")
        try:
            write_section(*args.source)
        except RecordError as error:
            print(f"record: {error}", file=sys.stderr)
            return 1
        return 0
    if not (args.corners and args.title and args.command):
        parser.error(f"{args.kind} needs --corners, --title and --command")
    corners = args.corners.split(",")
    try:
        if args.kind == "rows":
            config, values = args.source
            lines = corners_table(config, corners) + [""] + rows_record(config, values, args.rows.split(","), corners)
        elif args.kind == "samples":
            lines = samples_record(args.source[0], args.bench, corners, args.count)
        elif args.kind == "searchsens":
            bench = "searchsens" if args.bench == "yield" else args.bench
            lines = search_about(args.fixed) + searchsens_record(args.source[0], corners, args.fixed or None, bench)
        elif args.kind == "figures":
            lines = figures_record(args.source, args.bench, corners, args.figures.split(","), args.log)
        elif args.kind == "drift":
            lines = drift_record(args.source[0], corners, args.count)
        elif args.kind == "startup-samples":
            lines = STARTUP_ABOUT + startup_samples_record(args.source[0], corners, args.count)
        else:
            lines = STARTUP_ABOUT + startup_runs_record(args.source[0], corners, args.at.split() if args.at else ())
    except (RecordError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    intro = [args.title, "=" * len(args.title), "",
             f"Generated by ``python3 -m measure.record`` from ``{args.command}``; do not edit by hand.",
             "Every figure is from the schematic of the blocks that are not drawn and the extracted netlist of those that are.",
             ""]
    print("\n".join(intro + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
