"""Search sensitivity bench: the least burst amplitude that decodes 16 bits after the start-up search.

Run by signoff as a command bench. Each trial is the startup deck on the whole chain with the search
logic co-simulated, with the search bursts in place of its own stimulus, and the trials are bisected
in rounds of three run side by side.
"""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import edges, sensitivity, startup, waveform
from measure.stimulus import SEARCH_BURSTS
from measure.yieldbench import BenchError, cell_includes, run_deck

DECK = "benches/startup.sp"
OWN_STIMULUS = "benches/stimulus/startup.inc"
BODY = "benches/search.inc"
BURSTS = "benches/stimulus/search_bursts.inc"
PIN = re.compile(r"^low_pin_mv = (\S+)\s*$", re.M)
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')
PIN_TOLERANCE = 0.03

# least burst expected with margins 1 and 2, where the first round is centred
ESTIMATES = {1: {"ss": 0.010, "tt": 0.012, "ff": 0.015}, 2: {"ss": 0.013, "tt": 0.015, "ff": 0.019}}
MARGIN = re.compile(r"^\.param margin=1 ")

# large bursts, each decoded once after its own search
LARGE = (0.085, 0.16, 0.4)


def deck_lines(text, root):
    """The startup deck less its title, cell includes and .end, with the search bursts as its stimulus and
    its body read in, so that the logic's file can be linked."""
    root = Path(root)
    kept, swapped = [], 0
    for line in text.replace("$ROOT", str(root)).splitlines()[1:]:
        words = line.split()
        if words[:1] == [".end"] or len(words) == 2 and words[0] == ".include" and words[1].startswith("cells/"):
            continue
        if words == [".include", BODY]:
            kept += (root / BODY).read_text().replace("$ROOT", str(root)).splitlines()
            continue
        if len(words) == 2 and words[0] == ".include":
            swapped += words[1] == OWN_STIMULUS
            name = BURSTS if words[1] == OWN_STIMULUS else words[1]
            line = f".include {root / name}"
        kept.append(line)
    if swapped != 1:
        raise BenchError(f"the startup deck includes {OWN_STIMULUS} {swapped} times, not once")
    if not any(SIM_ARGS.search(line) for line in kept):
        raise BenchError("the startup deck names no file for the search logic")
    return kept


def link_logic(lines, folder):
    """The deck with each sim_args file linked into the run folder.

    ngspice lowers the case of a sim_args path, and Icarus can hang where it then finds no file, so
    the file is checked and reached through a link of a lower-case name.
    """
    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise BenchError(f"{target}: no such file (make cosim builds it)")
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}{match[3]}"

    return [SIM_ARGS.sub(link, line) for line in lines]


def pin_amplitude(log_text):
    found = PIN.findall(log_text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} burst amplitude lines in a trial log")
    return float(found[0]) * 1e-3


def decodes(figures):
    return figures["bit_errors"] == 0 and figures["low_bit_errors"] == 0


def search_agrees(results):
    """The code and ready edge that every trial shares. The trials differ only after the search, so any
    other outcome is a fault of the bench."""
    found = {(figures["code"], figures["ready_edge"]) for figures in results.values()}
    if len(found) != 1:
        raise BenchError(f"the trials end the search differently (code, ready edge): {sorted(found)}")
    return found.pop()


class Bench:
    def __init__(self, folder, root, common, deck):
        self.folder, self.root, self.common, self.deck = folder, root, common, deck

    def trial(self, amplitude):
        name = f"search_{amplitude * 1e6:.0f}uv"
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        log = run_deck(folder, name, [
            f"romslicer search sensitivity, {amplitude * 1e3:.3f} mV after the search", *self.common,
            f".param amplitude={amplitude:.6g}", *link_logic(self.deck, folder)])
        applied = pin_amplitude(log)
        if abs(applied - amplitude) > PIN_TOLERANCE * amplitude:
            raise BenchError(f"{name}: {applied * 1e3:.3f} mV at the pins")
        time, wave = waveform.read_wrdata(folder / "startup.txt", startup.COLUMNS)
        figures = startup.measure(time, wave, SEARCH_BURSTS)
        sent = "".join(str(SEARCH_BURSTS.expected(bit)) for bit in range(SEARCH_BURSTS.count))
        (folder / "decoded.txt").write_text(f"sent    {sent}\ndecoded {figures['decoded']}\n")
        return figures


def with_margin(lines, margin):
    """The deck lines with the search margin set to margin in place of the deck's 1."""
    found = [index for index, line in enumerate(lines) if MARGIN.match(line)]
    if len(found) != 1:
        raise BenchError(f"the deck sets the margin {len(found)} times, not once")
    lines = list(lines)
    lines[found[0]] = lines[found[0]].replace(".param margin=1 ", f".param margin={margin} ", 1)
    return lines


def large(bench):
    """Each large amplitude once, side by side: its bit errors after the search."""
    with ThreadPoolExecutor(max_workers=sensitivity.ROUND) as pool:
        results = dict(zip(LARGE, pool.map(bench.trial, LARGE)))
    code, ready_edge = search_agrees(results)
    for amplitude, figures in results.items():
        print(f"errors_{amplitude * 1e3:.0f}mv = {figures['bit_errors'] + figures['low_bit_errors']}")
    print(f"code = {code}")
    print(f"ready_edge = {ready_edge}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    process = os.environ["SIGNOFF_PROCESS"]
    margin = 2 if argv[:1] == ["margin2"] else 1
    if process not in ESTIMATES[margin]:
        raise BenchError(f"no first estimate for process {process!r}")
    root = Path.cwd()
    common = [f".include {header}", f".include {netlist}", *cell_includes(root, netlist)]
    common += sensitivity.Bench(folder, root, common, None).stdcells()
    bench = Bench(folder, root, common, with_margin(deck_lines((root / DECK).read_text(), root), margin))
    if argv[:1] == ["large"]:
        large(bench)
        return

    results = {}

    def trial(points):
        figures = list(pool.map(bench.trial, points))
        results.update(zip(points, figures))
        return [decodes(one) for one in figures]

    with ThreadPoolExecutor(max_workers=sensitivity.ROUND) as pool:
        low, high, tried = sensitivity.least_decoding(trial, first=sensitivity.around(ESTIMATES[margin][process]))
    code, ready_edge = search_agrees(results)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"margin = {margin}")
    print(f"runs = {len(tried)}")
    print(f"fail_mv = {low * 1e3:.3f}")
    print(f"least_mv = {high * 1e3:.3f}")
    print(f"code = {code}")
    print(f"ready_edge = {ready_edge}")
    print(f"zero_mv = {results[high]['zero_mv']:.4f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BenchError, edges.MeasureError, waveform.WaveformError) as error:
        print(f"searchsens: {error}", file=sys.stderr)
        sys.exit(1)
