import pytest

from measure.prbs import prbs7


def test_first_bits():
    assert "".join(map(str, prbs7(32))) == "11111110000001000001100001010001"


def test_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_recurrence():
    bits = prbs7(300, seed=0x35)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))


def test_longest_runs():
    text = "".join(map(str, prbs7(127) * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
