import pytest

from measure import codes


@pytest.fixture
def project(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "comparator_tb.inc").write_text(
        ".include cells/comparator.sp\n.include benches/code.inc\nvdd vdd 0 {vdd}\n")
    return tmp_path


def test_extracted_netlist_replaces_the_schematic(project):
    netlist = project / "cells.spice"
    netlist.write_text(".SUBCKT comparator inp inn clk\n.ends\n")
    lines = codes.testbench_lines(project, netlist)
    assert lines == [f".include {project / 'benches' / 'code.inc'}", "vdd vdd 0 {vdd}"]


def test_schematic_is_kept_without_a_drawn_cell(project):
    netlist = project / "cells.spice"
    netlist.write_text(".subckt preamp a b\n.ends\n")
    lines = codes.testbench_lines(project, netlist)
    assert lines[0] == f".include {project / 'cells' / 'comparator.sp'}"


def test_deck_sets_its_code(project):
    netlist = project / "cells.spice"
    netlist.write_text(".subckt comparator a\n.ends\n")
    deck = codes.code_deck(11, "header.spice", netlist, project)
    assert deck.startswith("romslicer trip point at code 11\n")
    assert "alterparam code = 11\n" in deck and deck.rstrip().endswith(".end")
    with pytest.raises(codes.BenchError):
        codes.code_deck(16, "header.spice", netlist, project)


def test_trip_point_is_read_once():
    assert codes.trip_from_log("Note: x\ntrip_mv = 4.1458e+01\n") == pytest.approx(41.458)
    for text in ["no figure\n", "trip_mv = 40\ntrip_mv = 41\n", "trip_mv = nan\n", "trip_mv = 4o.1\n"]:
        with pytest.raises(codes.BenchError):
            codes.trip_from_log(text)


def fake_ngspice(tmp_path, monkeypatch, body):
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(f"#!/bin/sh\n{body}\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary.parent}:/usr/bin:/bin")


def test_run_code_reads_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "trip_mv = 41.7163"')
    assert codes.run_code(tmp_path, 8, "deck\n") == pytest.approx(41.7163)
    assert (tmp_path / "code_8.sp").read_text() == "deck\n"
    assert "trip_mv" in (tmp_path / "code_8.log").read_text()


def test_failed_simulation_fails_the_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "trip_mv = 41.7"; exit 1')
    with pytest.raises(codes.BenchError):
        codes.run_code(tmp_path, 8, "deck\n")


def test_error_in_the_log_fails_the_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: no such vector q"; echo "trip_mv = 41.7"')
    with pytest.raises(codes.BenchError):
        codes.run_code(tmp_path, 8, "deck\n")
