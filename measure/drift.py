"""Drift bench: a part searched at one end of the temperature and supply ranges, judged at the other.

Run by signoff as a command bench at a process corner. For each part, the quiet level of the front end
and the search of the comparator on it find the code at one extreme; at the other extreme the trip point
of that code with the pedestal on is bisected against the same part's quiet level there. Without a
mismatch sample in the header the bench judges the parts of its own seed list, each written as the
sample of that number would be.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.yieldbench import BenchError, cell_includes, run_deck

EXTREMES = {"cold": {"temp": -20, "vdd": 1.08, "vcc": 2.6}, "hot": {"temp": 85, "vdd": 1.32, "vcc": 2.8}}
MARGINS = (1, 2)
DRIFT_MARGIN = 2

# samples of the fedrift row's 40 at every process: the highest quiet level, which also finds the highest
# code, the largest drift up, the largest drift down and the lowest quiet level
SEEDS = {"ss": (13, 16, 33, 40), "tt": (13, 16, 33, 40), "ff": (13, 16, 33, 40)}

SECTIONS = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.M)
ZERO = re.compile(r"^zero_mv = (\S+)\s*$", re.M)
COMMON = re.compile(r"^common_v = (\S+)\s*$", re.M)
LOWEST = re.compile(r"^lowest zero code = (\S+)\s*$", re.M)
TRIP = re.compile(r"^trip point = (\S+) mV\s*$", re.M)
# trip point bracket about the quiet level, V, for a margin of one code; a margin of two lies one code higher
BRACKET = (-0.002, 0.016)
STEP = 0.0055


def one_value(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} {what} lines in a log")
    return float(found[0])


def header_at(text, extreme, seed=None):
    """The corner's header moved to an extreme of temperature and supplies, and with a seed, made the
    mismatch sample of that number."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".temp"]:
            line = f".temp {extreme['temp']:g}"
        elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            line = f".param vdd={extreme['vdd']:g}"
        elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vcc="):
            line = f".param vcc={extreme['vcc']:g}"
        elif words[:1] == [".option"] and seed is not None:
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    for name in ("temp", "vdd", "vcc"):
        wanted = f".temp {extreme['temp']:g}" if name == "temp" else f".param {name}={extreme[name]:g}"
        if text.count(wanted + "\n") != 1:
            raise BenchError(f"the header does not set {name} once")
    if seed is not None:
        if len(SECTIONS.findall(text)) != 5 or f"seed={seed}" not in text:
            raise BenchError("the header does not load the five sections that carry mismatch, or no seed")
        text = SECTIONS.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    return text


def search(lowest, margin):
    """The code that the search applies: min(15, c0 + margin)."""
    if not 0 <= lowest <= 15 or lowest != int(lowest):
        raise BenchError(f"lowest zero code {lowest} is not a code")
    return min(15, int(lowest) + margin)


def least(distances):
    """The smallest distance and where it falls."""
    if not distances:
        raise BenchError("no distances")
    where = min(distances, key=distances.get)
    return distances[where], where


class Part:
    def __init__(self, folder, root, common, header_text, seed):
        self.folder, self.root, self.common, self.header_text, self.seed = folder, root, common, header_text, seed

    def deck(self, name, extreme, body, params=()):
        folder = self.folder / (f"seed{self.seed}" if self.seed is not None else "part")
        folder.mkdir(exist_ok=True)
        header = folder / f"header_{extreme}.spice"
        header.write_text(header_at(self.header_text, EXTREMES[extreme], self.seed))
        return run_deck(folder, f"{name}_{extreme}", [
            f"romslicer drift, {name} at {extreme}", f".include {header}", *self.common, *params,
            f".include {self.root / 'benches' / body}"])

    def quiet(self, extreme):
        log = self.deck("frontend", extreme, "drift_frontend.cir")
        return one_value(ZERO, log, "zero level") * 1e-3, one_value(COMMON, log, "common mode")

    def lowest(self, extreme, level):
        zero, common = level
        log = self.deck("search", extreme, "drift_search.cir", [f".param vcm={common:.6g} vz={zero:.6g} code=15"])
        return one_value(LOWEST, log, "lowest zero code")

    def trip(self, extreme, level, code, margin):
        """Trip point of code; a part whose trip point lies outside the bracket fails here rather than read
        its edge."""
        zero, common = level
        low, high = (zero + bound + (margin - 1) * STEP for bound in BRACKET)
        log = self.deck(f"trip{code}", extreme, "drift_trip.cir", [
            f".param vcm={common:.6g} vz={zero:.6g} code={code}",
            f".csparam triplow={low:.6g} triphigh={high:.6g}"])
        return one_value(TRIP, log, "trip point") * 1e-3

    def distances(self, margins):
        """Trip point less quiet level at the other extreme, for each search extreme and margin, mV."""
        levels = {extreme: self.quiet(extreme) for extreme in EXTREMES}
        found = {}
        for searched, judged in (("cold", "hot"), ("hot", "cold")):
            lowest = self.lowest(searched, levels[searched])
            for margin in margins:
                code = search(lowest, margin)
                trip = self.trip(judged, levels[judged], code, margin)
                found[(searched, margin)] = (code, (trip - levels[judged][0]) * 1e3)
        return levels, found


def quiet_only(part):
    """The quiet level of one part at both extremes, and its drift from cold to hot."""
    levels = {extreme: part.quiet(extreme) for extreme in EXTREMES}
    cold, hot = (levels[extreme][0] * 1e3 for extreme in ("cold", "hot"))
    print(f"zero_cold_mv = {cold:.4f}")
    print(f"zero_hot_mv = {hot:.4f}")
    print(f"drift_mv = {hot - cold:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    process = os.environ["SIGNOFF_PROCESS"]
    root = Path.cwd()
    common = [f".include {netlist}", *cell_includes(root, netlist)]
    if argv[:1] == ["quiet"]:
        quiet_only(Part(folder, root, common, header, None))
        return

    # the seed list runs in CI with the margin that holds over drift alone
    if "_mismatch" in header:
        seeds, margins = [None], MARGINS
    else:
        margins = (DRIFT_MARGIN,)
        if process not in SEEDS or not SEEDS[process]:
            raise BenchError(f"no seeds for process {process!r}")
        seeds = list(SEEDS[process])

    parts = [Part(folder, root, common, header, seed) for seed in seeds]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("DRIFT_JOBS", "1"))) as pool:
        results = dict(zip(seeds, pool.map(lambda part: part.distances(margins), parts)))

    for seed, (levels, found) in results.items():
        name = "part" if seed is None else f"seed {seed}"
        for (searched, margin), (code, distance) in found.items():
            print(f"* {name}: searched {searched}, margin {margin}, code {code}, distance {distance:.3f} mV "
                  f"(quiet {levels['cold'][0] * 1e3:.3f} mV cold, {levels['hot'][0] * 1e3:.3f} mV hot)",
                  file=sys.stderr)
    for margin in margins:
        distances = {(seed, searched): distance for seed, (levels, found) in results.items()
                     for (searched, chosen), (code, distance) in found.items() if chosen == margin}
        value, (seed, searched) = least(distances)
        print(f"distance_margin{margin}_mv = {value:.4f}")
    codes = [code for levels, found in results.values() for (searched, margin), (code, distance) in found.items()
             if margin == margins[0]]
    print(f"parts = {len(results)}")
    print(f"code_max = {max(codes)}")
    print(f"code_min = {min(codes)}")
    if len(results) == 1:
        levels, found = next(iter(results.values()))
        print(f"zero_cold_mv = {levels['cold'][0] * 1e3:.4f}")
        print(f"zero_hot_mv = {levels['hot'][0] * 1e3:.4f}")
        print(f"code_cold = {found[('cold', margins[0])][0]}")
        print(f"code_hot = {found[('hot', margins[0])][0]}")

if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BenchError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
