from pathlib import Path

import pytest

from measure import searchsens, sensitivity, startup
from measure.stimulus import SEARCH_BURSTS
from measure.yieldbench import BenchError
from test_startup import run

ROOT = Path(__file__).resolve().parents[1]

DECK = """romslicer start-up deck
.include benches/stimulus/startup.inc
.include cells/comparator.sp
.include cells/romslicer.sp
.include benches/chain.inc
.param margin=1
.model search_logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/cosim/threshold_search.vvp"]
.control
tran 4p 1n
.endc
.end
"""


def test_deck_takes_the_bursts_and_drops_the_cells():
    lines = searchsens.deck_lines(DECK, "/project")
    assert lines[0] == ".include /project/benches/stimulus/search_bursts.inc"
    assert ".include /project/benches/chain.inc" in lines
    assert not any("cells/" in line or "startup.inc" in line for line in lines)
    assert '+ sim_args=["/project/build/cosim/threshold_search.vvp"]' in lines
    assert lines[-1] == ".endc" and ".param margin=1" in lines


def test_committed_startup_deck_is_read():
    lines = searchsens.deck_lines((ROOT / searchsens.DECK).read_text(), ROOT)
    assert sum("search_bursts.inc" in line for line in lines) == 1
    assert any("wrdata startup.txt" in line for line in lines)


def test_deck_without_its_stimulus_or_logic_fails():
    with pytest.raises(BenchError, match="0 times"):
        searchsens.deck_lines(DECK.replace(".include benches/stimulus/startup.inc\n", ""), "/project")
    with pytest.raises(BenchError, match="0 times"):
        searchsens.deck_lines(DECK.replace("startup.inc", "prbs.inc"), "/project")
    with pytest.raises(BenchError, match="no file"):
        searchsens.deck_lines(DECK.replace("sim_args", "args"), "/project")


def test_logic_is_linked_under_a_lower_case_name(tmp_path):
    logic = tmp_path / "Build" / "Search.vvp"
    logic.parent.mkdir()
    logic.write_text("vvp")
    folder = tmp_path / "run"
    folder.mkdir()
    lines = searchsens.link_logic(["aadc a b tologic", f'+ sim_args=["{logic}"]'], folder)
    assert lines == ["aadc a b tologic", '+ sim_args=["./search.vvp"]']
    assert (folder / "search.vvp").resolve() == logic
    with pytest.raises(BenchError, match="make cosim"):
        searchsens.link_logic([f'+ sim_args=["{tmp_path / "absent.vvp"}"]'], folder)


def test_pin_amplitude_is_read_once():
    assert searchsens.pin_amplitude("pin_mv = 0\nlow_pin_mv = 1.197e+01\n") == pytest.approx(0.01197)
    for text in ["pin_mv = 1.2e+01\n", "low_pin_mv = 12\nlow_pin_mv = 13\n"]:
        with pytest.raises(BenchError):
            searchsens.pin_amplitude(text)
    with pytest.raises(ValueError):
        searchsens.pin_amplitude("low_pin_mv = twelve\n")


def test_bursts_after_a_clean_search_decode():
    figures = startup.measure(*run(pattern=SEARCH_BURSTS), SEARCH_BURSTS)
    assert searchsens.decodes(figures)
    assert figures["checked_bits"] == 6 + 16 and figures["code"] == 8 and figures["ready_edge"] == 20


def test_a_wrong_burst_or_quiet_read_fails_the_trial():
    first_burst = SEARCH_BURSTS.high_start
    # the first burst is a one, read at the edge after its own; the last bit of the pattern is a zero
    assert SEARCH_BURSTS.expected(first_burst) == 1 and SEARCH_BURSTS.expected(SEARCH_BURSTS.count - 1) == 0
    for flip in (first_burst, SEARCH_BURSTS.count - 1, first_burst - 2):
        figures = startup.measure(*run(pattern=SEARCH_BURSTS, flips=(flip,)), SEARCH_BURSTS)
        assert not searchsens.decodes(figures)
    late = startup.measure(*run(pattern=SEARCH_BURSTS, ready_edge=27), SEARCH_BURSTS)
    assert late["bit_errors"] == 1 and not searchsens.decodes(late)


def test_trials_must_end_the_search_alike():
    same = {0.011: {"code": 8, "ready_edge": 18}, 0.012: {"code": 8, "ready_edge": 18}}
    assert searchsens.search_agrees(same) == (8, 18)
    for other in ({"code": 9, "ready_edge": 18}, {"code": 8, "ready_edge": 19}):
        for order in ([0.011, 0.012], [0.012, 0.011]):
            results = {order[0]: same[0.011], order[1]: other}
            with pytest.raises(BenchError):
                searchsens.search_agrees(results)


@pytest.mark.parametrize("least, runs", [(0.0124, 3), (0.0116, 3), (0.0095, 9)])
def test_first_round_around_the_estimate(least, runs):
    tried = []

    def trial(points):
        tried.extend(points)
        return [amplitude >= least for amplitude in points]

    low, high, _ = sensitivity.least_decoding(trial, first=sensitivity.around(searchsens.ESTIMATES[1]["tt"]))
    assert tried[:3] == pytest.approx([0.011, 0.012, 0.013])
    assert len(tried) == runs
    assert low < least <= high and high - low <= 0.001 + 1e-12


def test_committed_deck_reads_its_body_in():
    lines = searchsens.deck_lines((ROOT / searchsens.DECK).read_text(), ROOT)
    assert not any(line.split()[:2] == [".include", searchsens.BODY] for line in lines if line.strip())
    assert any(f"{ROOT}/build/cosim/threshold_search.vvp" in line for line in lines)


class LargeBench:
    def __init__(self, errors, codes):
        self.errors, self.codes = errors, codes

    def trial(self, amplitude):
        return {"bit_errors": self.errors[amplitude], "low_bit_errors": 0, "code": self.codes[amplitude],
                "ready_edge": 24}


def test_large_bursts_print_each_amplitude(capsys):
    errors = {0.085: 0, 0.16: 2, 0.4: 5}
    searchsens.large(LargeBench(errors, {amplitude: 8 for amplitude in errors}))
    printed = capsys.readouterr().out.split("\n")
    assert "errors_85mv = 0" in printed and "errors_160mv = 2" in printed and "errors_400mv = 5" in printed
    assert "code = 8" in printed


def test_large_bursts_must_share_their_search():
    errors = {0.085: 0, 0.16: 0, 0.4: 0}
    with pytest.raises(BenchError, match="end the search differently"):
        searchsens.large(LargeBench(errors, {0.085: 8, 0.16: 9, 0.4: 8}))


def test_margin_is_set_once_in_the_committed_deck():
    lines = searchsens.deck_lines((ROOT / searchsens.DECK).read_text(), ROOT)
    two = searchsens.with_margin(lines, 2)
    assert sum(line.startswith(".param margin=2 ") for line in two) == 1
    assert not any(line.startswith(".param margin=1 ") for line in two)
    assert searchsens.with_margin(lines, 1) == lines


def test_margin_must_be_set_exactly_once():
    with pytest.raises(BenchError, match="0 times"):
        searchsens.with_margin(["* no margin"], 2)
    with pytest.raises(BenchError, match="2 times"):
        searchsens.with_margin([".param margin=1 calibrate=1"] * 2, 2)
