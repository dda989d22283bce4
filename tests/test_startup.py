from pathlib import Path

import numpy as np
import pytest

from measure import edges, startup
from measure.stimulus import STARTUP

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.2
STEP = 5e-12
RAMP = 50e-12


def step(time, when, low, high):
    """low before when, high after, with a 50 ps ramp centred on when."""
    return low + (high - low) * np.clip((time - when) / RAMP + 0.5, 0, 1)


def edge_time(edge):
    return edge * STARTUP.period + STARTUP.burst


def run(ready_edge=20, final=8, flips=(), shift=0, zero=3e-3, pin_delays=(0.30e-9, 0.25e-9, 0.27e-9, 0.26e-9),
        ready_fall=None, trim_level=None, edges_kept=None, pattern=STARTUP):
    """Waveforms of a run of pattern: rstn released at its release, ready rising at E ready_edge, q taking
    each bit's decision at its own edge (plus shift edges), flips the bits decided wrongly."""
    count = pattern.count + 1 if edges_kept is None else edges_kept
    time = np.arange(0, (pattern.count + 1) * pattern.period + pattern.burst + 0.2e-9, STEP)
    wave = {}

    clock = np.zeros_like(time)
    for edge in range(count):
        clock += step(time, edge_time(edge), 0, SUPPLY) - step(time, edge_time(edge) + pattern.period / 2, 0, SUPPLY)
    wave["v(clk)"] = clock
    wave["v(rstn)"] = step(time, pattern.release, 0, SUPPLY)

    first = pattern.first_edge
    rose = first + ready_edge - 1
    ready = step(time, edge_time(rose) + 0.3e-9, 0, SUPPLY)
    if ready_fall is not None:
        ready -= step(time, edge_time(ready_fall) + 0.3e-9, 0, SUPPLY)
    wave["v(ready)"] = ready

    # trim: reset 0, first trial 7 at E2, 3 at E6, final code from the edge before ready
    trims = [(first + 1, 7), (first + 5, 3), (rose - 1, final)]
    for index, name in enumerate(startup.TRIM):
        bit = 3 - index
        value = np.zeros_like(time)
        pin = np.zeros_like(time)
        level = 0
        for edge, code in trims:
            new = (code >> bit) & 1
            value += step(time, edge_time(edge) + 0.2e-9, 0, (new - level) * SUPPLY)
            pin += step(time, edge_time(edge) + pin_delays[index], 0, (new - level) * SUPPLY)
            level = new
        if trim_level is not None and index == 2:
            value = np.where(time > edge_time(rose), trim_level, value)
        wave[name] = value
        wave[startup.CODE_PINS[index]] = pin

    # q holds the decision of edge k from 0.5 ns after it
    decisions = [pattern.expected(bit) if bit < pattern.count else 0 for bit in range(pattern.count + 2)]
    q = np.zeros_like(time)
    for edge in range(pattern.count + 1):
        source = edge - shift
        bit = decisions[source] if 0 <= source < len(decisions) else 0
        bit ^= edge in flips
        q = np.where(time >= edge_time(edge) + 0.5e-9, bit * SUPPLY, q)
    wave["v(q)"] = q
    wave["v(qb)"] = SUPPLY - q

    before = step(time, pattern.release, -5e-3, zero)
    wave["v(xdut.prep)"] = 0.3 + 0.5 * (before + step(time, edge_time(rose) + 1e-9, 0, 7e-3))
    wave["v(xdut.pren)"] = 0.3 - 0.5 * (before + step(time, edge_time(rose) + 1e-9, 0, 7e-3))
    return time, wave


def high_edge(position):
    """Edge that decides the bit at position of the 40 mV part."""
    return STARTUP.high_start + position


def low_edge(position):
    return STARTUP.low_start + position


def test_clean_run():
    figures = startup.measure(*run())
    assert figures["bit_errors"] == 0 and figures["low_bit_errors"] == 0
    assert figures["ready_edge"] == 20
    # ready rose at E20, so E21 to E26 read quiet bits 21 to 26
    assert figures["quiet_reads"] == 6
    assert figures["checked_bits"] == 22
    assert figures["code"] == 8
    assert figures["zero_mv"] == pytest.approx(3.0, abs=1e-3)
    # code3 does not change at the first write, so its 0.30 ns is left out
    assert figures["code_delay_ns"] == pytest.approx(0.27, abs=2e-3)


def test_code_delay_is_the_latest_pin_in_either_order():
    early = startup.measure(*run(pin_delays=(0.5e-9, 0.25e-9, 0.35e-9, 0.30e-9)))
    late = startup.measure(*run(pin_delays=(0.5e-9, 0.35e-9, 0.25e-9, 0.30e-9)))
    assert early["code_delay_ns"] == pytest.approx(0.35, abs=2e-3)
    assert late["code_delay_ns"] == pytest.approx(0.35, abs=2e-3)


def test_zero_level_takes_only_the_search_edges():
    figures = startup.measure(*run(zero=-4e-3))
    assert figures["zero_mv"] == pytest.approx(-4.0, abs=1e-3)


def test_one_read_as_zero_and_zero_read_as_one():
    # position 0 of the pattern is a one, position 1 a zero
    assert STARTUP.part_bits[0] == 1 and STARTUP.part_bits[1] == 0
    figures = startup.measure(*run(flips=(high_edge(0),)))
    assert (figures["bit_errors"], figures["low_bit_errors"]) == (1, 0)
    figures = startup.measure(*run(flips=(low_edge(1),)))
    assert (figures["bit_errors"], figures["low_bit_errors"]) == (0, 1)
    figures = startup.measure(*run(flips=(high_edge(-1), low_edge(0))))
    assert (figures["bit_errors"], figures["low_bit_errors"]) == (1, 1)
    # the edge before the first burst decides the last quiet bit
    assert figures["quiet_errors"] == 1


def test_quiet_errors_count_apart_from_the_bursts():
    # ready rose at E20, so the quiet bit decided at E22 is read with ready high
    figures = startup.measure(*run(flips=(STARTUP.first_edge + 20, high_edge(0))))
    assert (figures["quiet_errors"], figures["bit_errors"], figures["low_bit_errors"]) == (1, 2, 0)


def test_q_and_qb_alike_is_an_error():
    time, wave = run()
    # the read of the first 40 mV bit, a one, with qb high as well
    read = edge_time(high_edge(0) + 1)
    wave["v(qb)"] = np.where(np.abs(time - read) < 0.5e-9, SUPPLY, wave["v(qb)"])
    assert startup.measure(time, wave)["bit_errors"] == 1


def test_flip_before_ready_is_not_read():
    figures = startup.measure(*run(flips=(STARTUP.first_edge + 5,)))
    assert figures["bit_errors"] == 0


def test_decisions_one_edge_late():
    # each read sees the bit before its own: ten changes in 0 + 1011001011100010, and in each part
    figures = startup.measure(*run(shift=1))
    assert (figures["bit_errors"], figures["low_bit_errors"]) == (10, 10)


def test_ready_late_leaves_a_burst_unread():
    figures = startup.measure(*run(ready_edge=27))
    assert figures["ready_edge"] == 27
    assert figures["quiet_reads"] == 0
    assert figures["bit_errors"] == 1


def test_ready_falling_counts_its_reads():
    figures = startup.measure(*run(ready_fall=low_edge(3)))
    assert figures["bit_errors"] == 0
    assert figures["low_bit_errors"] == len(STARTUP.part_bits) - 3


def test_ready_never_rising_fails():
    with pytest.raises(edges.MeasureError, match="ready never rises"):
        startup.measure(*run(ready_edge=STARTUP.count + 5))


def test_unknown_trim_fails():
    with pytest.raises(edges.MeasureError, match="unknown"):
        startup.measure(*run(trim_level=SUPPLY / 2))


def test_too_few_edges_fail():
    with pytest.raises(edges.MeasureError, match="rising clock edges"):
        startup.measure(*run(edges_kept=STARTUP.count))


def write(path, time, wave):
    names = list(wave)
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(time, *(wave[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, capsys):
    time, wave = run()
    write(tmp_path / "startup.txt", time[::4], {name: value[::4] for name, value in wave.items()})
    assert startup.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(startup.FORMATS)
    assert printed["bit_errors"] == "0" and printed["ready_edge"] == "20" and printed["code"] == "8"
    assert (tmp_path / "decoded.txt").is_file()


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_good.txt"])
def test_main_fails_on_a_bad_file(tmp_path, name):
    (tmp_path / "startup.txt").write_text((CASES / name).read_text())
    assert startup.main([str(tmp_path)]) == 1


def test_main_fails_without_a_waveform(tmp_path):
    assert startup.main([str(tmp_path)]) == 1
