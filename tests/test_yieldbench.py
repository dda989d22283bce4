import numpy as np
import pytest

from measure import edges, stimulus, yieldbench
from test_edges import BURST, PERIOD, SUPPLY, clock_wave as clock


def test_levels_are_read_at_the_clock_edges():
    time = np.arange(0, 5 * PERIOD, 2e-12)
    ramp = time * 1e6
    levels = yieldbench.edge_levels(time, clock(time, 4), ramp, 4, SUPPLY)
    assert levels == pytest.approx([(BURST + k * PERIOD) * 1e6 for k in range(4)], rel=1e-3)


def test_too_few_edges_fail():
    time = np.arange(0, 3 * PERIOD, 2e-12)
    with pytest.raises(edges.MeasureError):
        yieldbench.edge_levels(time, clock(time, 2), time, 4, SUPPLY)


def test_worst_levels_in_both_orders():
    bits = [1, 1, 0, 1, 0]
    assert yieldbench.worst_levels([0.080, 0.090, 0.002, 0.085, 0.001], bits) == (0.080, 0.002)
    assert yieldbench.worst_levels([0.090, 0.080, 0.001, 0.085, 0.002], bits) == (0.080, 0.002)


def test_the_first_bit_counts_unless_skipped():
    assert yieldbench.worst_levels([0.07, 0.08, 0.01], [1, 1, 0]) == (0.07, 0.01)
    assert yieldbench.worst_levels([-0.5, 0.08, 0.01], [1, 1, 0], skip=1) == (0.08, 0.01)


def test_front_end_pattern_holds_every_case_that_can_be_worst():
    pattern = "".join(map(str, stimulus.FRONT_END_BITS))
    assert pattern.startswith("11")
    for case in ("1101", "110", "010"):
        assert case in pattern


def test_pattern_without_a_zero_fails():
    with pytest.raises(edges.MeasureError):
        yieldbench.worst_levels([0.08, 0.09, 0.07], [1, 1, 1])
    with pytest.raises(edges.MeasureError):
        yieldbench.worst_levels([0.0, 0.08, 0.09], [0, 1, 1], skip=1)
    with pytest.raises(edges.MeasureError):
        yieldbench.worst_levels([0.0, 0.08], [0, 1, 1])


def test_trip_point_is_read_once():
    assert yieldbench.trip_point("x\ntrip point: 41.5 mV\n") == pytest.approx(0.0415)
    with pytest.raises(yieldbench.BenchError):
        yieldbench.trip_point("no figure here\n")
    with pytest.raises(yieldbench.BenchError):
        yieldbench.trip_point("trip point: 41.5 mV\ntrip point: 40.0 mV\n")
    with pytest.raises(ValueError):
        yieldbench.trip_point("trip point: nan? mV\n")


def test_failed_runs_are_caught():
    yieldbench.check_log("No. of Data Rows : 12\nNote: Starting dynamic gmin stepping\n", "deck")
    for line in ["Error: no such vector q", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "Simulation interrupted due to error!"]:
        with pytest.raises(yieldbench.BenchError):
            yieldbench.check_log(f"ok\n{line}\n", "deck")


def test_schematic_wrappers_only_where_the_netlist_has_none(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt frontend a b\n.ends\n")
    assert len(yieldbench.cell_includes(tmp_path, netlist)) == 3
    netlist.write_text(".SUBCKT comparator inp inn\n.ends\n.subckt bias ibias nbh\n.ends\n")
    includes = yieldbench.cell_includes(tmp_path, netlist)
    assert len(includes) == 1 and includes[0].endswith("romslicer.sp")


def test_only_nominal_runs_bisect_the_trip_point():
    assert yieldbench.wants_trip({"SIGNOFF_SEED": ""})
    assert yieldbench.wants_trip({})
    assert not yieldbench.wants_trip({"SIGNOFF_SEED": "7"})
    assert yieldbench.wants_trip({"SIGNOFF_SEED": "7", "YIELD_SAMPLE_TRIP": "1"})
    assert not yieldbench.wants_trip({"SIGNOFF_SEED": "7", "YIELD_SAMPLE_TRIP": "0"})
