"""Committed records of the sweeps that run outside CI.

python3 -m measure.record rows CONFIG VALUES_CSV --rows A,B --corners X,Y --title T --command C
python3 -m measure.record samples SPEC_FOLDER --bench yield --corners X,Y --title T --command C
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a sweep's record as reStructuredText")
    parser.add_argument("kind", choices=["rows", "samples", "section"])
    parser.add_argument("source", nargs="+")
    parser.add_argument("--rows", default="")
    parser.add_argument("--bench", default="yield")
    parser.add_argument("--corners", default="")
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--title", default="")
    parser.add_argument("--command", default="")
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
        else:
            lines = samples_record(args.source[0], args.bench, corners, args.count)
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
