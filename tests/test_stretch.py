from dataclasses import dataclass

import numpy as np
import pytest

from measure import edges, startup, stimulus
from measure.stimulus import STRETCH
from tests.test_startup import edge_time, run


def bump(time, wave, bit, millivolts):
    """Raise the preamp input difference by millivolts within 0.5 ns of the edge that ends bit."""
    near = np.abs(time - edge_time(bit)) < 0.5e-9
    wave["v(xdut.prep)"] = wave["v(xdut.prep)"] + np.where(near, 0.5e-3 * millivolts, 0)
    wave["v(xdut.pren)"] = wave["v(xdut.pren)"] - np.where(near, 0.5e-3 * millivolts, 0)


def test_stretch_pattern():
    assert STRETCH.quiet == 27 and STRETCH.high_start == 27
    assert STRETCH.low_start == 27 + 64 and STRETCH.count == 27 + 64 + 16
    assert all(STRETCH.expected(bit) == 1 for bit in range(STRETCH.high_start, STRETCH.low_start))
    assert STRETCH.expected(STRETCH.low_start) == 1 and STRETCH.expected(STRETCH.low_start + 1) == 0
    levels = STRETCH.levels
    assert levels[STRETCH.high_start] == 10 and levels[STRETCH.low_start - 1] == 10
    assert levels[STRETCH.low_start] == -1 and levels[STRETCH.low_start + 1] == 0


def test_stretch_stimulus_marks_the_weak_bursts():
    text = stimulus.stretch_text()
    assert "{weak/0.04}" in text and " 10\n" in text
    assert f"tstop={STRETCH.stop:g}" in text
    assert f"lowstart={STRETCH.low_start * STRETCH.period:g}" in text


def test_stretch_reads_count_the_strong_ones():
    clean = startup.measure(*run(pattern=STRETCH), STRETCH)
    assert clean["bit_errors"] == 0 and clean["low_bit_errors"] == 0
    assert clean["checked_bits"] == clean["quiet_reads"] + 64
    strong = startup.measure(*run(pattern=STRETCH, flips=(STRETCH.high_start + 40,)), STRETCH)
    weak = startup.measure(*run(pattern=STRETCH, flips=(STRETCH.low_start + 1,)), STRETCH)
    assert strong["bit_errors"] == 1 and strong["low_bit_errors"] == 0
    assert weak["bit_errors"] == 0 and weak["low_bit_errors"] == 1


def test_zero_and_one_after_the_stretch():
    time, wave = run(pattern=STRETCH)
    zero = startup.measure(time, wave, STRETCH)["zero_mv"]
    # the synthetic input steps by 7 mV after ready, so every weak edge sits 7 mV above the search
    assert startup.after_stretch(time, wave, STRETCH, zero)["zero_shift_mv"] == pytest.approx(7.0, abs=1e-3)
    bump(time, wave, STRETCH.low_start + 1, -2.5)
    bump(time, wave, STRETCH.low_start, 1.5)
    figures = startup.after_stretch(time, wave, STRETCH, zero)
    assert figures["zero_shift_mv"] == pytest.approx(4.5, abs=1e-3)
    assert figures["one_shift_mv"] == pytest.approx(1.5, abs=1e-3)


def test_shifts_keep_their_signs():
    time, wave = run(pattern=STRETCH)
    bump(time, wave, STRETCH.low_start + 1, 2.5)
    bump(time, wave, STRETCH.low_start, -1.5)
    figures = startup.after_stretch(time, wave, STRETCH, 10.0)
    assert figures["zero_shift_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["one_shift_mv"] == pytest.approx(-1.5, abs=1e-3)


@dataclass(frozen=True)
class ZeroFirst(stimulus.Stretch):
    @property
    def low_bits(self):
        return [0, 1] + stimulus.LEVEL_BITS[3:]


def test_weak_part_must_open_with_a_one_then_a_zero():
    pattern = ZeroFirst()
    time, wave = run(pattern=pattern)
    with pytest.raises(edges.MeasureError, match="one and then a zero"):
        startup.after_stretch(time, wave, pattern, 0.0)
    with pytest.raises(ValueError, match="one and then a zero"):
        stimulus.stretch_text(pattern)


def test_missing_clock_edges_fail():
    time, wave = run(pattern=STRETCH, edges_kept=STRETCH.count - 3)
    with pytest.raises(edges.MeasureError, match="rising clock edges"):
        startup.after_stretch(time, wave, STRETCH, 0.0)


def test_traffic_pattern_releases_after_the_stretch():
    traffic = stimulus.TRAFFIC
    levels = traffic.levels
    assert levels[0] == 0 and levels[1:65] == [10.0] * 64 and levels[65] == 0
    assert traffic.release > 64 * traffic.period + traffic.burst
    assert traffic.high_start == traffic.first_edge + traffic.first_burst_edge - 1
    assert all(level == 0 for level in levels[65:traffic.high_start])
    assert levels[traffic.high_start:traffic.low_start] == [float(bit) for bit in traffic.part_bits]


def test_traffic_stretch_must_end_before_the_release():
    with pytest.raises(ValueError, match="before the release"):
        stimulus.Traffic(release_bit=40).levels


def test_traffic_run_ignores_the_bursts_before_ready():
    figures = startup.measure(*run(pattern=stimulus.TRAFFIC), stimulus.TRAFFIC)
    assert figures["bit_errors"] == 0 and figures["low_bit_errors"] == 0 and figures["ready_edge"] == 20
