"""Trip point of the comparator at each threshold code, by bisection.

Run by signoff as a command bench, once for each corner. Each code is the comparator run of the
sensitivity bench, driven through 150 ohm at the common mode of the front end.
The trip point of a code is the one after a zero decision; the memory is how much higher it lies
after a one.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import edges, waveform
from measure.sensitivity import Bench
from measure.yieldbench import BenchError, cell_includes

CODES = range(16)
WORKERS = 3


def sweep(trips_at, codes=CODES, workers=WORKERS):
    """Trip points after a zero and after a one at every code; a code that lacks one fails the sweep."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        trips = dict(zip(codes, pool.map(trips_at, codes)))
    missing = [code for code, found in trips.items()
               if set(found) != {0, 1} or any(trip != trip for trip in found.values())]
    if missing:
        raise BenchError(f"no trip point at codes {missing}")
    return trips


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    root = Path.cwd()
    bench = Bench(folder, root, [f".include {header}", f".include {netlist}", *cell_includes(root, netlist)],
                  float(os.environ["SIGNOFF_VDD"]))
    common = bench.frontend()["common"]
    # the trip after a one needs the crossings run of the sampler deck as well
    trips = sweep(lambda code: bench.sampler(code, common, True)[0])
    print(f"common_v = {common:.4f}")
    for code, found in trips.items():
        print(f"trip_code_{code}_mv = {found[0] * 1e3:.4f}")
        print(f"memory_code_{code}_mv = {(found[1] - found[0]) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BenchError, edges.MeasureError, waveform.WaveformError) as error:
        print(f"codes: {error}", file=sys.stderr)
        sys.exit(1)
