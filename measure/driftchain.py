"""Drift on the whole chain. One part is searched by the logic at one extreme of temperature and supplies,
and decodes weak bursts with that code at the other.

signoff sim sweeps/romslicer.toml driftchain --corner tt --at part=13 --at searched=cold --at amplitude_mv=18
"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import edges, searchsens, sensitivity, startup, waveform
from measure.drift import DRIFT_MARGIN, EXTREMES, header_at, one_value
from measure.stimulus import HELD
from measure.yieldbench import BenchError, cell_includes, run_deck

SETTINGS = ("part", "searched", "amplitude_mv")
SETTING_LINE = re.compile(rf"^\.param\s+({'|'.join(SETTINGS)})\s*=", re.I)
PIN = re.compile(r"^pin_mv = (\S+)\s*$", re.M)
COLUMNS = ["v(clk)", "v(q)", "v(qb)", *startup.TRIM, "v(pedestal_logic)", *startup.CODE_PINS, "v(pedestal)",
           "v(xdut.prep)", "v(xdut.pren)"]

# amplitude at the pins, mV; a value outside was most likely given in volts
AMPLITUDE_RANGE = (1.0, 400.0)


def settings(environment):
    """The part's seed (None for the nominal part), the extreme of the search, the other extreme, and
    the burst amplitude in V, from the conditions of the run."""
    missing = [name for name in SETTINGS if not environment.get(f"SIGNOFF_{name.upper()}", "").strip()]
    if missing:
        raise BenchError("give " + " and ".join(f"--at {name}=..." for name in missing)
                         + " (--at seed is taken by the sample seed, so the part is --at part=SEED or part=nominal)")
    values = {name: environment[f"SIGNOFF_{name.upper()}"].strip() for name in SETTINGS}

    if values["part"] == "nominal":
        seed = None
    else:
        try:
            number = float(values["part"])
        except ValueError:
            raise BenchError(f"part {values['part']!r} is neither a seed nor nominal") from None
        if not number.is_integer() or number < 1:
            raise BenchError(f"part {values['part']!r} is not a seed of 1 or more")
        seed = int(number)

    searched = values["searched"]
    if searched not in EXTREMES:
        raise BenchError(f"searched {searched!r} is not one of {', '.join(EXTREMES)}")
    judged = next(extreme for extreme in EXTREMES if extreme != searched)

    try:
        amplitude = float(values["amplitude_mv"])
    except ValueError:
        raise BenchError(f"amplitude_mv {values['amplitude_mv']!r} is not a number") from None
    if not (math.isfinite(amplitude) and AMPLITUDE_RANGE[0] <= amplitude <= AMPLITUDE_RANGE[1]):
        raise BenchError(f"amplitude_mv {amplitude:g} lies outside {AMPLITUDE_RANGE[0]:g} to {AMPLITUDE_RANGE[1]:g} mV")
    return seed, searched, judged, amplitude * 1e-3


def without_settings(text):
    """The header less the lines of the bench's own settings. signoff writes every condition into the
    header as a .param, and ngspice fails on a word such as cold."""
    if "_mismatch" in text:
        raise BenchError("the header is a mismatch sample: give the part with --at part, not --samples")
    return "\n".join(line for line in text.splitlines() if not SETTING_LINE.match(line)) + "\n"


def judge(time, wave, code, held=HELD):
    """Errors on the quiet zeros after the lead-in and on the level bits, and the quiet level at the
    preamp input at the edges that decide those zeros; the code pins and pedestal must hold throughout."""
    supply = float(wave["v(clk)"].max())
    clock_times = startup.clock_edges(time, wave["v(clk)"], supply, held)
    for when in clock_times[1:] - startup.BEFORE:
        applied = startup.read_code(time, wave, when, supply)
        if applied != code:
            raise edges.MeasureError(f"code pins read {applied} at {when * 1e9:.3f} ns, not {code}")
        if startup.logic_level(time, wave["v(pedestal)"], when, supply, "v(pedestal)") != 1:
            raise edges.MeasureError(f"pedestal low at {when * 1e9:.3f} ns")

    decided = edges.decide_bits(time, wave["v(clk)"], wave["v(q)"], wave["v(qb)"], held.count, supply)
    difference = wave["v(xdut.prep)"] - wave["v(xdut.pren)"]
    zero = np.mean([edges.level_at(time, difference, clock_times[bit]) for bit in range(1, held.quiet)])
    return {
        "quiet_errors": edges.bit_errors(decided[:held.quiet], [0] * held.quiet, 1),
        "quiet_reads": held.quiet - 1,
        "bit_errors": edges.bit_errors(decided[held.quiet:], held.part_bits, 0),
        "zero_mv": float(zero) * 1e3,
        "decoded": "".join("x" if bit is None else str(bit) for bit in decided),
    }


class Part:
    def __init__(self, folder, root, netlist, header_text, seed):
        self.folder, self.root, self.netlist, self.header_text, self.seed = folder, root, netlist, header_text, seed

    def common(self, extreme):
        header = self.folder / f"header_{extreme}.spice"
        header.write_text(header_at(self.header_text, EXTREMES[extreme], self.seed))
        lines = [f".include {header}", f".include {self.netlist}", *cell_includes(self.root, self.netlist)]
        return lines + sensitivity.Bench(self.folder, self.root, lines, None).stdcells()

    def search(self, extreme, amplitude):
        """The startup deck with the logic at margin 2, then the level bits once at amplitude."""
        folder = self.folder / f"searched_{extreme}"
        folder.mkdir(exist_ok=True)
        deck = searchsens.deck_lines((self.root / searchsens.DECK).read_text(), self.root)
        bench = searchsens.Bench(folder, self.root, self.common(extreme), searchsens.with_margin(deck, DRIFT_MARGIN))
        return bench.trial(amplitude)

    def held(self, extreme, code, amplitude):
        folder = self.folder / f"held_{extreme}"
        folder.mkdir(exist_ok=True)
        # ngspice runs a deck at one temperature, so the logic can't carry its state from the search to
        # this extreme. The code that it applied is held at the trim inputs instead, with the pedestal on.
        log = run_deck(folder, "held", [
            f"romslicer drift, code {code} held at {extreme}, {amplitude * 1e3:.3f} mV", *self.common(extreme),
            f".param amplitude={amplitude:.6g} code={code}",
            f".include {self.root / 'benches' / 'chain.inc'}",
            f".include {self.root / 'benches' / 'stimulus' / 'held.inc'}",
            f".include {self.root / 'benches' / 'held.inc'}"])
        applied = one_value(PIN, log, "burst amplitude") * 1e-3
        if abs(applied - amplitude) > searchsens.PIN_TOLERANCE * amplitude:
            raise BenchError(f"held at {extreme}: {applied * 1e3:.3f} mV at the pins for {amplitude * 1e3:.3f} mV")
        time, wave = waveform.read_wrdata(folder / "held.txt", COLUMNS)
        figures = judge(time, wave, code)
        sent = "".join(map(str, HELD.bits))
        (folder / "decoded.txt").write_text(f"sent    {sent}\ndecoded {figures['decoded']}\n")
        return figures | {"pin_mv": applied * 1e3}


def main():
    seed, searched, judged, amplitude = settings(os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = without_settings(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    part = Part(folder, Path.cwd(), netlist, header, seed)

    found = part.search(searched, amplitude)
    code = found["code"]
    held = part.held(judged, code, amplitude)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    name = "nominal part" if seed is None else f"seed {seed}"
    print(f"* {name}: searched {searched} with margin {DRIFT_MARGIN}, code {code}, ready at edge "
          f"{found['ready_edge']}; judged {judged}, quiet level {held['zero_mv']:.3f} mV", file=sys.stderr)
    print(f"code = {code}")
    print(f"quiet_errors = {held['quiet_errors']}")
    print(f"quiet_reads = {held['quiet_reads']}")
    print(f"bit_errors = {held['bit_errors']}")
    print(f"amplitude_mv = {held['pin_mv']:.3f}")
    print(f"zero_mv = {held['zero_mv']:.4f}")
    print(f"searched_quiet_errors = {found['quiet_errors']}")
    print(f"searched_bit_errors = {found['bit_errors'] - found['quiet_errors']}")
    print(f"searched_zero_mv = {found['zero_mv']:.4f}")
    print(f"ready_edge = {found['ready_edge']}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BenchError, edges.MeasureError, waveform.WaveformError) as error:
        print(f"driftchain: {error}", file=sys.stderr)
        sys.exit(1)
