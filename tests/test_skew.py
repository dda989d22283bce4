import pytest

from measure import bench, logs

RUN_LOG = ("Doing analysis at TEMP = 27\nskew_8g5_ps         =  9.000000e+00\n"
           "quad_delay_8g5_ps   =  8.000000e+00\nskew_8g5_ps         =  2.000000e+00\nskew_ps = 2.0\n")


def test_figures_take_the_last_value_printed():
    assert logs.figures(RUN_LOG, ["skew_8g5_ps", "quad_delay_8g5_ps"]) == {"skew_8g5_ps": 2.0, "quad_delay_8g5_ps": 8.0}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(logs.LogError):
        logs.figures(RUN_LOG, ["skew_6g_ps"])
    with pytest.raises(logs.LogError):
        logs.figures("skew_8g5_ps = nan(\n", ["skew_8g5_ps"])


def test_wiring_lag_scales_with_the_resistance(tmp_path, capsys):
    (tmp_path / "run.log").write_text(RUN_LOG)
    wiring = tmp_path / "frontend.wiring"
    wiring.write_text("quad_base_ohm = 4.0\ndelay_ohm = 40.0\n")
    bench.skew(tmp_path, "skew", wiring)
    out = capsys.readouterr().out
    assert "quad_base_ohm = 4.000" in out
    assert "quad_wire_ps = 0.8000" in out
    assert "skew_wired_8g5_ps = 2.8000" in out


def test_skew_without_its_inputs_fails(tmp_path):
    with pytest.raises(logs.LogError):
        bench.skew(tmp_path, "skew", tmp_path / "frontend.wiring")
    (tmp_path / "run.log").write_text(RUN_LOG)
    with pytest.raises(logs.LogError):
        bench.skew(tmp_path, "skew", tmp_path / "frontend.wiring")
    (tmp_path / "frontend.wiring").write_text("quad_base_ohm = 4.0\ndelay_ohm = 0\n")
    with pytest.raises(logs.LogError):
        bench.skew(tmp_path, "skew", tmp_path / "frontend.wiring")
    assert bench.main(["skew", str(tmp_path / "empty")]) == 2
