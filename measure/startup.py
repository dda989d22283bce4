"""Post step of the start-up and stretch benches: the search on a quiet input, then the reads with ready high.

python3 -m measure.startup [stretch | traffic] [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import edges, waveform
from measure.stimulus import STARTUP, STRETCH, TRAFFIC

TRIM = ["v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
CODE_PINS = ["v(code3)", "v(code2)", "v(code1)", "v(code0)"]
COLUMNS = ["v(clk)", "v(rstn)", "v(q)", "v(qb)", "v(ready)", *TRIM, *CODE_PINS, "v(xdut.prep)", "v(xdut.pren)"]
BEFORE = 50e-12


def logic_level(time, value, when, supply, what):
    """0 or 1 below 20% or above 80% of the supply; anything between is unknown and fails."""
    level = edges.level_at(time, value, when)
    if level < 0.2 * supply:
        return 0
    if level > 0.8 * supply:
        return 1
    raise edges.MeasureError(f"{what} unknown ({level:.3f} V) at {when * 1e9:.3f} ns")


def clock_edges(time, clock, supply, startup):
    """Rising edges, edge k at the end of bit k; every bit and the read of the last one need theirs."""
    found = edges.crossings(time, clock, supply / 2, 1)
    if len(found) < startup.count + 1:
        raise edges.MeasureError(f"{len(found)} rising clock edges, need {startup.count + 1}")
    found = found[:startup.count + 1]
    nominal = np.arange(startup.count + 1) * startup.period + startup.burst
    worst = np.max(np.abs(found - nominal))
    if worst > startup.period / 4:
        raise edges.MeasureError(f"clock edges {worst * 1e9:.3f} ns away from the ends of the bits")
    return found


def release_edge(time, rstn, clock_times, supply):
    """Index of the first edge after the one rise of rstn."""
    rises = edges.crossings(time, rstn, supply / 2, 1)
    if len(rises) != 1 or rstn[0] > supply / 2:
        raise edges.MeasureError(f"rstn must rise once from low, rises {len(rises)} times")
    after = np.nonzero(clock_times > rises[0])[0]
    if len(after) == 0:
        raise edges.MeasureError("no clock edge after the release of rstn")
    return int(after[0])


def read_code(time, wave, when, supply):
    trim = [logic_level(time, wave[name], when, supply, name) for name in TRIM]
    pins = [logic_level(time, wave[name], when, supply, name) for name in CODE_PINS]
    if pins != trim:
        raise edges.MeasureError(f"code pins {pins} differ from trim {trim} at {when * 1e9:.3f} ns")
    return sum(bit << (3 - index) for index, bit in enumerate(trim))


def pin_delays(time, wave, clock_times, first, supply):
    """For each code pin whose trim bit changes after the release: the time of that first change, and the
    delay from the clock edge before it to the pin crossing vdd/2."""
    period = clock_times[1] - clock_times[0]
    found = {}
    for trim, pin in zip(TRIM, CODE_PINS):
        changes = np.concatenate([edges.crossings(time, wave[trim], supply / 2, way) for way in (1, -1)])
        changes = np.sort(changes[changes > clock_times[first] - BEFORE])
        if len(changes) == 0:
            continue
        launch = clock_times[clock_times < changes[0]][-1]
        if changes[0] - launch > period:
            raise edges.MeasureError(f"{trim} changes with no clock edge before it")
        crossings = np.concatenate([edges.crossings(time, wave[pin], supply / 2, way) for way in (1, -1)])
        crossings = np.sort(crossings[crossings > launch])
        if len(crossings) == 0 or crossings[0] - launch > period:
            raise edges.MeasureError(f"{pin} does not follow {trim}")
        found[pin] = (changes[0], crossings[0] - launch)
    if not found:
        raise edges.MeasureError("trim never changes after the release")
    return found


def code_delay(found):
    """The latest pin of those that change at the first trim change."""
    first_change = min(change for change, _ in found.values())
    return max(delay for change, delay in found.values() if change - first_change < BEFORE)


def measure(time, wave, startup=STARTUP):
    """Figures of one run, from its waveforms."""
    supply = float(wave["v(clk)"].max())
    clock_times = clock_edges(time, wave["v(clk)"], supply, startup)
    first = release_edge(time, wave["v(rstn)"], clock_times, supply)

    def at_edge(name, edge):
        return logic_level(time, wave[name], clock_times[edge] - BEFORE, supply, name)

    ready = [at_edge("v(ready)", edge) for edge in range(startup.count + 1)]
    high = [edge for edge in range(first, startup.count + 1) if ready[edge]]
    if not high:
        raise edges.MeasureError("ready never rises")
    first_read = high[0]
    if any(ready[:first_read]):
        raise edges.MeasureError("ready is high before the release of rstn")

    # bit k is read at edge k + 1; a burst bit not read with ready high is an error
    errors = {"quiet": 0, "high": 0, "low": 0}
    reads = {"quiet": 0, "high": 0, "low": 0}
    decoded = []
    for bit in range(startup.count):
        part = startup.part(bit)
        edge = bit + 1
        if edge < first_read:
            if part != "quiet":
                errors[part] += 1
            decoded.append(" ")
            continue
        got = None
        if ready[edge]:
            q = at_edge("v(q)", edge)
            qb = at_edge("v(qb)", edge)
            got = q if q != qb else None
        reads[part] += 1
        errors[part] += got != startup.expected(bit)
        decoded.append("x" if got is None else str(got))

    codes = {read_code(time, wave, clock_times[edge] - BEFORE, supply) for edge in high}
    if len(codes) != 1:
        raise edges.MeasureError(f"trim moves with ready high: {sorted(codes)}")

    search_edges = clock_times[first:first_read]
    difference = wave["v(xdut.prep)"] - wave["v(xdut.pren)"]
    zero = np.mean([edges.level_at(time, difference, when) for when in search_edges])
    delays = pin_delays(time, wave, clock_times, first, supply)

    return {
        "bit_errors": errors["quiet"] + errors["high"],
        "low_bit_errors": errors["low"],
        "quiet_errors": errors["quiet"],
        "quiet_reads": reads["quiet"],
        "checked_bits": reads["quiet"] + len(startup.high_bits),
        "code": codes.pop(),
        "ready_edge": first_read - first,
        "zero_mv": float(zero) * 1e3,
        "code_delay_ns": code_delay(delays) * 1e9,
        "pin_delays_ns": {pin: (change * 1e9, delay * 1e9) for pin, (change, delay) in delays.items()},
        "decoded": "".join(decoded),
    }


def after_stretch(time, wave, stretch, zero_mv):
    """Preamp input at the edges of the first weak bits: the zero right after the stretch against the quiet
    zero level of the search, and the one right after it against the later weak ones."""
    supply = float(wave["v(clk)"].max())
    clock_times = clock_edges(time, wave["v(clk)"], supply, stretch)
    difference = wave["v(xdut.prep)"] - wave["v(xdut.pren)"]
    bits = stretch.low_bits
    if bits[:2] != [1, 0]:
        raise edges.MeasureError("the weak part must begin with a one and then a zero")
    later = [index for index, bit in enumerate(bits) if bit and index > 1]
    if not later:
        raise edges.MeasureError("no weak one after the first two weak bits")

    def level(index):
        return edges.level_at(time, difference, clock_times[stretch.low_start + index]) * 1e3

    return {
        "zero_shift_mv": level(1) - zero_mv,
        "one_shift_mv": level(0) - float(np.mean([level(index) for index in later])),
    }


FORMATS = {"bit_errors": "d", "low_bit_errors": "d", "quiet_reads": "d", "checked_bits": "d", "code": "d",
           "ready_edge": "d", "zero_mv": ".4f", "code_delay_ns": ".4f"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    patterns = {"stretch": STRETCH, "traffic": TRAFFIC}
    name = argv[0] if argv[:1] and argv[0] in patterns else "startup"
    argv = argv[1:] if name in patterns else argv
    pattern = patterns.get(name, STARTUP)
    stretch = name == "stretch"
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        time, wave = waveform.read_wrdata(folder / "startup.txt", COLUMNS)
        figures = measure(time, wave, pattern)
        if stretch:
            figures.update(after_stretch(time, wave, pattern, figures["zero_mv"]))
    except (edges.MeasureError, waveform.WaveformError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    sent = "".join(str(pattern.expected(bit)) for bit in range(pattern.count))
    (folder / "decoded.txt").write_text(f"sent    {sent}\ndecoded {figures['decoded']}\n")
    for pin, (change, delay) in figures["pin_delays_ns"].items():
        print(f"* {pin} first moves {delay:.4f} ns after the edge before {change:.3f} ns", file=sys.stderr)
    for name, style in FORMATS.items():
        print(f"{name} = {figures[name]:{style}}")
    if stretch:
        print(f"zero_shift_mv = {figures['zero_shift_mv']:.4f}")
        print(f"zero_shift_abs_mv = {abs(figures['zero_shift_mv']):.4f}")
        print(f"one_shift_mv = {figures['one_shift_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
