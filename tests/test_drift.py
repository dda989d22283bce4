import pytest

from measure import drift
from measure.yieldbench import BenchError

HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vcc=2.7
"""


def test_header_moves_to_the_extreme():
    text = drift.header_at(HEADER, drift.EXTREMES["cold"])
    assert ".temp -20\n" in text and ".param vdd=1.08\n" in text and ".param vcc=2.6\n" in text
    assert ".temp 27" not in text and "vdd=1.2\n" not in text and "vcc=2.7" not in text
    assert "mos_tt\n" in text and "_mismatch" not in text and "seed=1 " in text


def test_header_with_a_seed_is_that_sample():
    text = drift.header_at(HEADER, drift.EXTREMES["hot"], 34)
    assert ".temp 85\n" in text and ".param vdd=1.32\n" in text and ".param vcc=2.8\n" in text
    assert ".option seed=34 method=gear reltol=1e-4" in text
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert text.count("mos_tt_mismatch") == 2 and "dio_tt\n" in text


def test_a_mismatch_header_keeps_its_sections():
    sampled = HEADER.replace("mos_tt\n", "mos_tt_mismatch\n")
    text = drift.header_at(sampled, drift.EXTREMES["hot"], 3)
    assert "mismatch_mismatch" not in text and text.count("mos_tt_mismatch") == 2


def test_garbled_headers_fail():
    with pytest.raises(BenchError, match="temp"):
        drift.header_at(HEADER.replace(".temp 27\n", ""), drift.EXTREMES["cold"])
    with pytest.raises(BenchError, match="vcc"):
        drift.header_at(HEADER + ".param vcc=2.7\n", drift.EXTREMES["cold"])
    with pytest.raises(BenchError, match="mismatch"):
        drift.header_at(HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""), drift.EXTREMES["cold"], 5)


def test_search_applies_the_margin_and_stops_at_the_top():
    assert drift.search(6, 1) == 7 and drift.search(6, 2) == 8
    assert drift.search(14, 2) == 15 and drift.search(15, 1) == 15
    for bad in (-1, 16, 6.5):
        with pytest.raises(BenchError):
            drift.search(bad, 1)


def test_least_distance_in_either_order():
    assert drift.least({("a", "cold"): 4.2, ("b", "hot"): 3.1}) == (3.1, ("b", "hot"))
    assert drift.least({("b", "hot"): 3.1, ("a", "cold"): 4.2}) == (3.1, ("b", "hot"))
    assert drift.least({("a", "cold"): -0.5, ("b", "hot"): 0.5})[0] == -0.5
    with pytest.raises(BenchError):
        drift.least({})


def test_values_are_read_once():
    assert drift.one_value(drift.TRIP, "x\ntrip point = 4.25 mV\n", "trip point") == 4.25
    assert drift.one_value(drift.LOWEST, "lowest zero code = 7\n", "code") == 7
    with pytest.raises(BenchError):
        drift.one_value(drift.TRIP, "trip point = 4.25 mV\ntrip point = 4.5 mV\n", "trip point")
    with pytest.raises(BenchError):
        drift.one_value(drift.TRIP, "offset outside\n", "trip point")


class QuietPart:
    def __init__(self, cold, hot):
        self.levels = {"cold": (cold, 0.3), "hot": (hot, 0.3)}

    def quiet(self, extreme):
        return self.levels[extreme]


def test_quiet_drift_is_hot_less_cold(capsys):
    drift.quiet_only(QuietPart(-0.0041, -0.0062))
    printed = capsys.readouterr().out
    assert "zero_cold_mv = -4.1000" in printed and "zero_hot_mv = -6.2000" in printed
    assert "drift_mv = -2.1000" in printed
    drift.quiet_only(QuietPart(0.0062, 0.0041))
    assert "drift_mv = -2.1000" in capsys.readouterr().out
