import pytest

from measure import codes
from measure.yieldbench import BenchError


def trips(code):
    return {0: 0.0052 * code - 0.0003, 1: 0.0052 * code + 0.0005}


def test_every_code_in_order():
    found = codes.sweep(trips)
    assert list(found) == list(range(16))
    assert found[8][0] == pytest.approx(0.0413)
    assert found[0][1] == pytest.approx(0.0005)


def test_a_code_without_a_trip_point_fails():
    with pytest.raises(BenchError):
        codes.sweep(lambda code: {0: 0.005 * code} if code == 11 else trips(code))
    with pytest.raises(BenchError):
        codes.sweep(lambda code: {0: float("nan"), 1: 0.0} if code == 3 else trips(code))


def test_a_failed_run_fails_the_sweep():
    def trips_at(code):
        if code == 5:
            raise BenchError("code 5: ngspice exited with 1")
        return trips(code)

    with pytest.raises(BenchError):
        codes.sweep(trips_at)
