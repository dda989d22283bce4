"""Yield bench: the worst levels of one sample's front end, then 16 bits of them into its comparator.

Run by signoff as a command bench, once for each corner and sample. The two decks share the
sample's header, so the front end and the comparator carry the same mismatch draw.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import edges, stimulus, waveform

TRIP = re.compile(r"^trip point: (\S+) mV\s*$", re.M)
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|interrupted due to error|no such command|"
                     r"^undefined parameter|unable to open", re.I | re.M)


class BenchError(RuntimeError):
    pass


def edge_levels(time, clock, difference, count, supply):
    """The differential level at each of the first count rising clock edges."""
    rises = edges.crossings(time, clock, supply / 2, 1)
    if len(rises) < count:
        raise edges.MeasureError(f"{len(rises)} rising clock edges, need {count}")
    return [edges.level_at(time, difference, edge) for edge in rises[:count]]


def worst_levels(levels, bits, skip=0):
    """Least one and highest zero, leaving out the first skip bits."""
    if len(levels) != len(bits):
        raise edges.MeasureError(f"{len(levels)} levels for {len(bits)} bits")
    ones = [level for level, bit in zip(levels[skip:], bits[skip:]) if bit]
    zeros = [level for level, bit in zip(levels[skip:], bits[skip:]) if not bit]
    if not ones or not zeros:
        raise edges.MeasureError("the pattern needs both a one and a zero after the lead-in")
    return min(ones), max(zeros)


def trip_point(log_text):
    found = TRIP.findall(log_text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} trip point lines in the comparator log")
    return float(found[0]) * 1e-3


def check_log(log_text, name):
    bad = [line.strip() for line in log_text.splitlines() if FAILURE.search(line)]
    if bad:
        raise BenchError(f"{name}: {bad[0][:160]}")


def run_deck(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    return log


def cell_includes(root, netlist):
    """The schematic files that the decks need and the netlist does not already hold. The bias cell
    feeds ipre in the comparator's own decks, and with the front end extracted it is not a subcircuit
    of its own."""
    text = netlist.read_text().lower()
    wrappers = ["comparator", "romslicer", "bias"]
    return [f".include {root / 'cells' / f'{name}.sp'}" for name in wrappers
            if not re.search(rf"^\.subckt\s+{name}\s", text, re.M)]


def wants_trip(environment):
    """The trip point feeds the nominal margin rows only, so a mismatch sample skips its bisection
    unless YIELD_SAMPLE_TRIP=1 asks for it (the sweep records)."""
    return not environment.get("SIGNOFF_SEED") or environment.get("YIELD_SAMPLE_TRIP") == "1"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    root = Path.cwd()
    supply = float(os.environ["SIGNOFF_VDD"])
    common = [f".include {header}", f".include {netlist}", *cell_includes(root, netlist)]

    # front end
    run_deck(folder, "frontend", ["romslicer yield, front end", *common,
                                  f".include {root / 'benches' / 'yield_frontend.cir'}"])
    time, wave = waveform.read_wrdata(folder / "frontend.txt", ["v(clk)", "difference", "common"])
    bits = stimulus.FRONT_END_BITS
    levels = edge_levels(time, wave["v(clk)"], wave["difference"], len(bits), supply)
    one, zero = worst_levels(levels, bits)
    middle = float(np.mean(wave["common"]))

    # comparator, with the trip point bracketed around both levels
    bisect = wants_trip(os.environ)
    log = run_deck(folder, "levels", [
        "romslicer yield, comparator", *common,
        f".param vone={one:.6g} vzero={zero:.6g} vcm={middle:.6g}",
        f".csparam triplow={zero - 0.05:.6g} triphigh={one + 0.05:.6g} bisect={int(bisect)}",
        f".include {root / 'benches' / 'yield_levels.cir'}"])
    time, wave = waveform.read_wrdata(folder / "levels.txt", ["v(clk)", "v(q)", "v(qb)"])
    pattern = stimulus.LEVEL_BITS
    decided = edges.decide_bits(time, wave["v(clk)"], wave["v(q)"], wave["v(qb)"], len(pattern), supply)
    errors = edges.bit_errors(decided, pattern, 1)

    print(f"one_mv = {one * 1e3:.4f}")
    print(f"zero_mv = {zero * 1e3:.4f}")
    print(f"common_v = {middle:.4f}")
    if bisect:
        trip = trip_point(log)
        print(f"trip_mv = {trip * 1e3:.4f}")
        print(f"one_margin_mv = {(one - trip) * 1e3:.4f}")
        print(f"zero_margin_mv = {(trip - zero) * 1e3:.4f}")
        print(f"margin_mv = {min(one - trip, trip - zero) * 1e3:.4f}")
    elif TRIP.search(log):
        raise BenchError("a trip point was bisected in a sample that skips it")
    print(f"level_errors = {errors}")
    print(f"decoded = {int(errors == 0)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, BenchError, edges.MeasureError, waveform.WaveformError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
