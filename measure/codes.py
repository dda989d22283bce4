"""Trip point of the comparator at each threshold code, by bisection.

Run by signoff as a command bench, once for each corner. Each code is one ngspice deck on the
testbench of the decision bench, and up to three decks run at once.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.yieldbench import BenchError, check_log

CODES = range(16)
WORKERS = 3
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
TRIP = re.compile(r"^trip_mv = (\S+)\s*$", re.M)

# read at the second decision, because the first one starts from the operating point.
# 12 steps over 180 mV leave 0.044 mV, and the range holds code 15 at fast_hot.
BISECTION = """.control
set num_threads=1
save v(q) v(clk) v(vdd)
alterparam code = {code}
let low = -0.04
let high = 0.14
let count = 0
while count < 12
  let mid = (low + high)/2
  alterparam vd = $&mid
  reset
  tran 10p 7.5n
  let qlast = v(q)[length(v(q))-1]
  let half = v(vdd)[0]/2
  if qlast > half
    set one = 1
  else
    set one = 0
  end
  setplot const
  destroy all
  if $one = 1
    let high = mid
  else
    let low = mid
  end
  let count = count + 1
end
let trip_mv = 500*(low + high)
echo "trip_mv = $&trip_mv"
.endc"""


def testbench_lines(root, netlist):
    """The comparator testbench with its includes made absolute.

    The schematic of the comparator is left out when the netlist already holds the cell, because
    that netlist is the extracted layout.
    """
    root = Path(root)
    text = Path(netlist).read_text().lower()
    drawn = re.search(r"^\.subckt\s+comparator\s", text, re.M) is not None
    lines = []
    for line in (root / "benches" / "comparator_tb.inc").read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            path = Path(match[1])
            if drawn and path.parts[0] == "cells":
                continue
            line = f".include {path if path.is_absolute() else root / path}"
        lines.append(line)
    return lines


def code_deck(code, header, netlist, root):
    if code not in CODES:
        raise BenchError(f"no threshold code {code}")
    return "\n".join([f"romslicer trip point at code {code}",
                      f".include {header}",
                      f".include {netlist}",
                      ".param cm=0.25 vd=0 step=0",
                      *testbench_lines(root, netlist),
                      BISECTION.format(code=code),
                      ".end", ""])


def trip_from_log(log_text):
    """The trip point in mV that one code's deck echoed."""
    found = TRIP.findall(log_text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} trip point lines in the log")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"trip point {found[0]!r} is not a number") from None
    if value != value:
        raise BenchError("trip point is not a number")
    return value


def run_code(folder, code, deck):
    name = f"code_{code}"
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    return trip_from_log(log)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    root = Path.cwd()
    decks = {code: code_deck(code, header, netlist, root) for code in CODES}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        trips = dict(zip(decks, pool.map(lambda code: run_code(folder, code, decks[code]), decks)))
    for code, trip in trips.items():
        print(f"trip_code_{code}_mv = {trip:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, BenchError) as error:
        print(f"codes: {error}", file=sys.stderr)
        sys.exit(1)
