from pathlib import Path

import numpy as np
import pytest

from measure import bench, netlist, raw, waveform

CASES = Path(__file__).resolve().parent / "cases"


def test_wrdata_good():
    time, wave = waveform.read_wrdata(CASES / "wave_good.txt", ["v(q)", "v(clk)"])
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert wave["v(q)"] == pytest.approx([0, 0.2, 1.0])
    assert wave["v(clk)"] == pytest.approx([0, 0.6, 1.2])


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_backwards.txt", "absent.txt"])
def test_wrdata_bad_inputs_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / name, ["v(q)"])


def test_wrdata_missing_column_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / "wave_good.txt", ["v(qb)"])


def test_ascii_raw():
    vectors = raw.read_raw(CASES / "tiny_raw.txt")
    assert vectors["v(a)"] == pytest.approx([1.0, 1.5])
    assert vectors["v(xa.n)"] == pytest.approx([2.0, -0.5])


def test_binary_raw(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(b)\tvoltage\nBinary:\n")
    data = np.array([[0, 0.1], [1, 0.2], [2, 0.3]], dtype="<f8")
    path = tmp_path / "b.raw"
    path.write_bytes(header.encode() + data.tobytes())
    assert raw.read_raw(path)["v(b)"] == pytest.approx([0.1, 0.2, 0.3])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text((CASES / "tiny_raw.txt").read_text().split("Values:")[0])
    with pytest.raises(raw.RawError):
        raw.read_raw(path)


def test_flatten_names_nodes_as_ngspice_does():
    devices = {device.path: device for device in netlist.flatten(CASES / "chain.sp")}
    assert set(devices) == {"xa.xq1", "xb.xq1", "xp.xm1", "xp.xm2", "xp.xt"}
    assert devices["xa.xq1"].nodes == ("vcc", "inp", "a", "0")
    assert devices["xp.xm2"].nodes == ("xp.db", "b", "d", "0")
    assert devices["xp.xt"].kind == "sg13_hv_nmos"


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(CASES / "unknown_cell.sp")


def voltages(**nodes):
    return {f"v({name})": np.array(values, dtype=float) for name, values in nodes.items()}


def stress_case(emitter_a, emitter_b):
    devices = netlist.flatten(CASES / "chain.sp")
    return netlist.stress(devices, voltages(
        vcc=[2.7, 2.7], vdd=[1.2, 1.2], inp=[2.0, 2.1], inn=[2.0, 2.0],
        a=emitter_a, b=emitter_b, d=[0.2, 0.3], **{"xp.da": [1.0, 1.1], "xp.db": [1.0, 0.9]}))


def test_stress_picks_the_worst_in_either_order():
    path, value = stress_case([1.2, 1.3], [1.5, 1.6])["vce"]
    assert (path, value) == ("xa.xq1", pytest.approx(1.5))
    path, value = stress_case([1.5, 1.6], [1.2, 1.3])["vce"]
    assert (path, value) == ("xb.xq1", pytest.approx(1.5))


def test_stress_thin_oxide_takes_every_terminal_pair():
    path, value = stress_case([1.2, 1.3], [1.5, 1.6])["thin"]
    assert path == "xp.xm2" and value == pytest.approx(1.6)
    path, value = stress_case([1.5, 1.6], [0.2, 0.2])["thin"]
    assert path == "xp.xm1" and value == pytest.approx(1.6)


def test_stress_missing_node_fails():
    devices = netlist.flatten(CASES / "chain.sp")
    with pytest.raises(netlist.NetlistError):
        netlist.stress(devices, voltages(vcc=[2.7]))


def test_bench_without_folder_fails(tmp_path, capsys):
    assert bench.main(["prbs", str(tmp_path / "none")]) == 2
    assert bench.main(["nothing"]) == 2


def test_bench_with_garbled_wave_fails(tmp_path):
    (tmp_path / "chain.txt").write_text(" time v(clk) v(q) v(qb)\n0 0 0 1.2\n1e-9 0.6 abc 1.2\n2e-9 1.2 1.2 0\n")
    assert bench.main(["prbs", str(tmp_path)]) == 1


FLATNESS_LOG = ("noise\ncarrier 6e9 Hz, pins 40.01 mV peak: squarer 95.5 mV, level shift 87.4 mV\n"
                "carrier 8.5e9 Hz, pins 39.98 mV peak: squarer 47.75 mV, level shift 82.1 mV\n")


def test_flatness_points_of_a_log():
    from measure import logs
    assert logs.flatness_points(FLATNESS_LOG) == [(6.0, 95.5), (8.5, 47.75)]
    with pytest.raises(logs.LogError):
        logs.flatness_points("carrier lines missing")


def test_bench_flatness_prints_the_ripple(tmp_path, capsys):
    (tmp_path / "run.log").write_text(FLATNESS_LOG)
    assert bench.main(["flatness", str(tmp_path)]) == 0
    assert "ripple_db = 6.0206" in capsys.readouterr().out


def test_bench_flatness_without_log_fails(tmp_path):
    assert bench.main(["flatness", str(tmp_path)]) == 1


def test_devices_inside_one_instance():
    devices = netlist.flatten(CASES / "chain.sp")
    inner = netlist.inside(devices, "xp")
    assert inner and all(device.path.startswith("xp.") for device in inner)
    assert len(inner) < len(devices)
    with pytest.raises(netlist.NetlistError):
        netlist.inside(devices, "xdut")
