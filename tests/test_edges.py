import numpy as np
import pytest

from measure import edges
from measure.prbs import prbs7

SUPPLY = 1.2
PERIOD = 4e-9
BURST = 2e-9


def clock_wave(time, count):
    """Rising edges at BURST + k * PERIOD, 50 ps edges."""
    value = np.zeros_like(time)
    for k in range(count):
        rise = BURST + k * PERIOD
        value += np.clip((time - rise) / 50e-12 + 0.5, 0, 1) - np.clip((time - rise - PERIOD / 2) / 50e-12 + 0.5, 0, 1)
    return SUPPLY * value


def output_wave(time, bits, delay=0.4e-9):
    """q takes bit k at edge k plus delay."""
    value = np.zeros_like(time)
    for k, bit in enumerate(bits):
        start = BURST + k * PERIOD + delay
        value = np.where(time >= start, bit * SUPPLY, value)
    return value


def run(bits, q_bits=None, qb_bits=None):
    count = len(bits)
    time = np.arange(0, (count + 1) * PERIOD + BURST, 5e-12)
    clock = clock_wave(time, count + 1)
    q_bits = bits if q_bits is None else q_bits
    qb_bits = [1 - bit for bit in q_bits] if qb_bits is None else qb_bits
    return edges.decide_bits(time, clock, output_wave(time, q_bits), output_wave(time, qb_bits), count, SUPPLY)


BITS = [0] + prbs7(127)


def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-9, 11)
    assert edges.crossings(time, time * 1e9, 0.5, 1) == pytest.approx([0.5e-9])
    assert len(edges.crossings(time, time * 1e9, 0.5, -1)) == 0
    assert edges.crossings(time, 1 - time * 1e9, 0.25, -1) == pytest.approx([0.75e-9])


def test_clean_pattern_has_no_errors():
    assert edges.bit_errors(run(BITS), BITS, 1) == 0


def test_inverted_output_fails_every_bit():
    inverted = [1 - bit for bit in BITS]
    assert edges.bit_errors(run(BITS, inverted), BITS, 1) == 127


def test_one_flipped_bit_counts_once():
    flipped = list(BITS)
    flipped[40] ^= 1
    assert edges.bit_errors(run(BITS, flipped), BITS, 1) == 1


def test_shifted_output_is_caught():
    shifted = [0] + BITS[:-1]
    assert edges.bit_errors(run(BITS, shifted), BITS, 1) > 30


def test_stuck_output_is_caught():
    assert edges.bit_errors(run(BITS, [0] * 128), BITS, 1) == 64
    assert edges.bit_errors(run(BITS, [1] * 128), BITS, 1) == 63


def test_equal_q_and_qb_is_an_error():
    assert edges.bit_errors(run(BITS, BITS, BITS), BITS, 1) == 127


def test_first_bit_is_not_checked():
    wrong_first = [1] + BITS[1:]
    assert edges.bit_errors(run(BITS, wrong_first), BITS, 1) == 0
    assert edges.bit_errors(run(BITS, wrong_first), BITS, 0) == 1


def test_missing_clock_edges_fail():
    time = np.arange(0, 20e-9, 5e-12)
    clock = clock_wave(time, 3)
    q = np.zeros_like(time)
    with pytest.raises(edges.MeasureError):
        edges.decide_bits(time, clock, q, q, 10, SUPPLY)


def test_length_mismatch_fails():
    with pytest.raises(edges.MeasureError):
        edges.bit_errors([0, 1], [0, 1, 1], 1)


def test_ripple_of_a_factor_of_two():
    assert edges.ripple_db([1.0, 2.0, 1.5]) == pytest.approx(6.0206, abs=1e-4)
    assert edges.ripple_db([2.0, 1.5, 1.0]) == pytest.approx(6.0206, abs=1e-4)
    assert edges.ripple_db([0.1, 0.1 * 10 ** (3 / 20)]) == pytest.approx(3.0)


@pytest.mark.parametrize("levels", [[1.0], [1.0, -1.0], [1.0, float("nan")]])
def test_ripple_refuses_bad_levels(levels):
    with pytest.raises(edges.MeasureError):
        edges.ripple_db(levels)
