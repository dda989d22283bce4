from pathlib import Path

import numpy as np
import pytest

from measure import plots
from test_edges import SUPPLY, clock_wave

CASES = Path(__file__).parent / "cases"
PNG = b"\x89PNG"


def test_ber_sums_seeds_and_bounds_the_error_free_points():
    curves = plots.read_ber(CASES / "ber_small.csv")
    assert curves["tt"] == [(10.0, 2000, 380), (20.0, 2000, 6), (30.0, 10000, 0)]
    measured, bounds = plots.ber_points(curves["tt"])
    assert measured == [(10.0, pytest.approx(0.19)), (20.0, pytest.approx(0.003))]
    assert bounds == [(30.0, pytest.approx(1e-4))]


def test_garbled_or_missing_ber_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_ber(CASES / "ber_garbled.csv")
    with pytest.raises(plots.PlotError):
        plots.read_ber(tmp_path / "absent.csv")
    for text in ["corner,amplitude_mv,bits,errors\ntt,10,100,1\n",
                 "corner,amplitude_mv,bits,errors,seed\ntt,10,100,101,1\n",
                 "corner,amplitude_mv,bits,errors,seed\ntt,10,0,0,1\n",
                 "corner,amplitude_mv,bits,errors,seed\n"]:
        path = tmp_path / "ber.csv"
        path.write_text(text)
        with pytest.raises(plots.PlotError):
            plots.read_ber(path)


def test_ber_plot_is_written(tmp_path):
    out = tmp_path / "ber.png"
    plots.plot_ber(CASES / "ber_small.csv", out)
    assert out.read_bytes().startswith(PNG)
    both = tmp_path / "both.png"
    plots.plot_ber(CASES / "ber_small.csv", both, CASES / "ber_small.csv")
    assert both.read_bytes().startswith(PNG)
    with pytest.raises(plots.PlotError):
        plots.plot_ber(CASES / "ber_small.csv", tmp_path / "bad.png", CASES / "ber_garbled.csv")


def write_log(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("Note: run\n" + "".join(f"{line}\n" for line in lines))


def test_offset_samples_and_sigma(tmp_path):
    write_log(tmp_path / "offset" / "tt", "run.log", ["offset_mv = 9.0"])
    for number, value in [(2, 1.0), (1, -1.0), (10, 3.0)]:
        write_log(tmp_path / "offset" / f"slow_cold_sample_{number}", "run.log", [f"offset_mv = {value}"])
    samples = plots.sample_figures(tmp_path, "offset", "offset_mv", "slow_cold")
    assert samples == [-1.0, 1.0, 3.0]
    assert plots.sigma(samples) == pytest.approx(2.0)
    out = tmp_path / "offset.png"
    plots.plot_offset(tmp_path, out)
    assert out.read_bytes().startswith(PNG)
    with pytest.raises(plots.PlotError):
        plots.plot_offset(tmp_path, out, corner="fast_hot")
    write_log(tmp_path / "offset" / "slow_cold_sample_3", "run.log", ["Error: no such vector"])
    with pytest.raises(plots.PlotError):
        plots.plot_offset(tmp_path, out)


def test_figures_are_read_from_either_log(tmp_path):
    write_log(tmp_path / "a", "command.log", ["one_mv = 120.5", "trip_mv = 1", "trip_mv = 2"])
    assert plots.run_figures(tmp_path / "a") == {"one_mv": 120.5, "trip_mv": 2.0}
    for bad in ["one_mv = 1.2.3", "one_mv = nan"]:
        write_log(tmp_path / "b", "run.log", [bad])
        with pytest.raises(plots.PlotError):
            plots.run_figures(tmp_path / "b")
    with pytest.raises(plots.PlotError):
        plots.run_figures(tmp_path / "absent")


def test_codes_need_every_code_and_both_levels(tmp_path):
    for corner in plots.CORNERS:
        write_log(tmp_path / "codes" / corner, "command.log",
                  [f"trip_code_{code}_mv = {5.4 * code}" for code in range(16)])
        write_log(tmp_path / "yield" / corner, "command.log", ["one_mv = 120", "zero_mv = -1"])
    out = tmp_path / "codes.png"
    plots.plot_codes(tmp_path, tmp_path, out, margin=30)
    assert out.read_bytes().startswith(PNG)
    assert plots.trip_points(tmp_path, "tt")[15] == pytest.approx(81.0)
    write_log(tmp_path / "codes" / "tt", "command.log", [f"trip_code_{code}_mv = 1" for code in range(15)])
    with pytest.raises(plots.PlotError):
        plots.plot_codes(tmp_path, tmp_path, out, margin=30)
    write_log(tmp_path / "codes" / "tt", "command.log", [f"trip_code_{code}_mv = 1" for code in range(16)])
    write_log(tmp_path / "yield" / "fast_hot", "command.log", ["one_mv = 120"])
    with pytest.raises(plots.PlotError):
        plots.plot_codes(tmp_path, tmp_path, out, margin=30)


def test_safe_codes_keep_the_margin_to_both_levels():
    trips = {"tt": [5.0 * code for code in range(16)], "fast_hot": [6.0 * code for code in range(16)]}
    levels = {"tt": (125.0, -1.0), "fast_hot": (90.0, -1.0)}
    assert plots.safe_codes(trips, levels, 30) == [6, 7, 8, 9, 10]
    assert plots.safe_codes(trips, levels, 60) == []
    with pytest.raises(plots.PlotError):
        plots.safe_codes(trips, {"tt": (125.0, -1.0)}, 30)


def test_margin_bound_is_the_rows_own(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "one_margin"\nfigure = "yield.one_margin_mv"\nmin = 30\n'
                      '[[spec]]\nname = "zero_margin"\nfigure = "yield.zero_margin_mv"\nmin = 25\n')
    assert plots.margin_bound(config) == 30
    config.write_text('[[spec]]\nname = "one_margin"\nfigure = "yield.one_margin_mv"\nmin = 30\n')
    with pytest.raises(plots.PlotError):
        plots.margin_bound(config)


def write_decision_run(folder, q_rise, q_fall, figures):
    time = np.arange(0, 12e-9, 5e-12)
    clock = clock_wave(time, 3)
    for sense, q in (("rise", np.where(time > q_rise, SUPPLY, 0.0)), ("fall", np.where(time > q_fall, 0.0, SUPPLY))):
        lines = ["time v(clk) v(q)"] + [f"{t:.6e} {c:.6e} {v:.6e}" for t, c, v in zip(time, clock, q)]
        (folder / f"decision_{sense}.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(figures)


def test_decision_plot_marks_both_timed_decisions(tmp_path):
    folder = tmp_path / "decision" / "slow_cold"
    folder.mkdir(parents=True)
    write_decision_run(folder, 10.4e-9, 10.6e-9, "tdec_rise_ns = 0.9\ntdec_fall_ns = 1.1\ntdec_ns = 1.1\n")
    out = tmp_path / "decision.png"
    assert plots.main(["decision", str(tmp_path), str(out)]) == 0
    assert out.read_bytes().startswith(PNG)


def test_decision_plot_without_a_figure_or_a_wave_fails(tmp_path):
    folder = tmp_path / "decision" / "slow_cold"
    folder.mkdir(parents=True)
    out = tmp_path / "decision.png"
    write_decision_run(folder, 10.4e-9, 10.6e-9, "tdec_rise_ns = 0.9\ntdec_ns = 0.9\n")
    with pytest.raises(plots.PlotError):
        plots.plot_decision(tmp_path, out)
    assert plots.main(["decision", str(tmp_path), str(out)]) == 1
    write_decision_run(folder, 10.4e-9, 10.6e-9, "tdec_rise_ns = 0.9\ntdec_fall_ns = 1.1\n")
    (folder / "decision_fall.txt").write_text("time v(clk)\n0 0\n1e-9 1\n")
    with pytest.raises(plots.waveform.WaveformError):
        plots.plot_decision(tmp_path, out)
    assert not out.exists()


def test_ber_file_with_its_generator_line(tmp_path):
    path = tmp_path / "ber.csv"
    path.write_text("# generated by python3 -m measure.ber\ncorner,amplitude_mv,bits,errors,seed\n"
                    "tt,23.0,1000,10,1\ntt,23.1,1000000,0,2\n")
    assert plots.read_ber(path) == {"tt": [(23.0, 1000, 10), (23.1, 1000000, 0)]}
    path.write_text("# generated by python3 -m measure.ber\ntt,23.0,1000,10,1\n")
    with pytest.raises(plots.PlotError):
        plots.read_ber(path)


def search_run(**changes):
    from test_startup import run
    time, wave = run(**changes)
    wave["v(pedestal_logic)"] = np.where(time > 10.2e-9, SUPPLY, 0.0)
    return time, wave


def test_search_timing_counts_cycles_from_the_release():
    from measure.stimulus import STARTUP
    time, wave = search_run(ready_edge=20)
    timing = plots.search_timing(time, wave)
    # rstn rises at 7 ns, a quarter period before the first edge after it (10 ns)
    assert timing["release"] == pytest.approx(0.25, abs=0.01)
    assert timing["ready_cycles"] == list(range(21, STARTUP.count - STARTUP.first_edge + 2))
    # the read at cycle c is edge c + 1 and holds the bit that ended one edge before
    assert timing["reads"] == [STARTUP.expected(cycle) for cycle in timing["ready_cycles"]]
    at = {cycle: int(timing["code"][np.searchsorted(timing["cycles"], cycle)]) for cycle in (1.5, 2.5, 6.5, 19.5)}
    assert at == {1.5: 0, 2.5: 7, 6.5: 3, 19.5: 8}
    assert timing["pedestal"][np.searchsorted(timing["cycles"], 0.5)] == 0
    assert timing["pedestal"][np.searchsorted(timing["cycles"], 1.5)] == 1


def test_search_timing_fails_on_unknown_or_early_ready():
    time, wave = search_run()
    wave["v(ready)"] = np.full_like(time, SUPPLY / 2)
    with pytest.raises(plots.edges.MeasureError, match="unknown"):
        plots.search_timing(time, wave)
    time, wave = search_run()
    wave["v(ready)"] = np.full_like(time, SUPPLY)
    with pytest.raises(plots.edges.MeasureError, match="before the release"):
        plots.search_timing(time, wave)
    time, wave = search_run()
    wave["v(ready)"] = np.zeros_like(time)
    with pytest.raises(plots.edges.MeasureError, match="never rises"):
        plots.search_timing(time, wave)


def test_search_timing_plot_and_a_garbled_run(tmp_path):
    from test_startup import write
    time, wave = search_run()
    folder = tmp_path / "tt"
    folder.mkdir()
    write(folder / "startup.txt", time[::4], {name: wave[name][::4] for name in plots.SEARCH_COLUMNS})
    out = tmp_path / "search_timing.png"
    assert plots.main(["search", str(folder), str(out)]) == 0
    assert out.read_bytes().startswith(PNG)
    (folder / "startup.txt").write_text((CASES / "wave_garbled.txt").read_text())
    assert plots.main(["search", str(folder), str(out)]) == 1
    write(folder / "startup.txt", time[::4], {name: wave[name][::4] for name in plots.SEARCH_COLUMNS[:-1]})
    with pytest.raises(plots.waveform.WaveformError, match="pedestal_logic"):
        plots.plot_search_timing(folder, out)
