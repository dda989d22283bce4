import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from measure import edges, model, sensitivity
from measure.yieldbench import BenchError

CARRIER = sensitivity.CARRIER


def uneven_time(stop, step=3e-12):
    steps = np.tile([step, 0.5 * step, 1.5 * step], int(stop / (3 * step)) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def squarer_level(amplitude, gain, knee):
    return gain * amplitude ** 2 / (1 + (amplitude / knee) ** 2)


def frontend_waves(gain=100.0, knee=0.095, tau=0.36e-9, shift_gain=0.94, shift_offset=-0.002, offset=0.001):
    """The block run's three waveforms, with the envelope of benches/sensitivity_frontend.cir."""
    time = uneven_time(8e-9)
    envelope = np.interp(time, [0, 1e-9, 1.05e-9, 4.5e-9, 4.55e-9, 8e-9], [0, 0, 0.5, 0.5, 1, 1])
    pins = 0.04 * envelope * np.sin(2 * math.pi * CARRIER * time)
    squarer = np.full_like(time, offset)
    for k in range(1, len(time)):
        target = offset + squarer_level(0.04 * envelope[k], gain, knee)
        squarer[k] = target + (squarer[k - 1] - target) * math.exp(-(time[k] - time[k - 1]) / tau)
    ripple = 0.002 * envelope ** 2 * np.cos(4 * math.pi * CARRIER * time)
    shifted = shift_offset + shift_gain * (squarer - offset) + ripple
    common = 0.31 + 0.0 * time
    return time, pins, squarer + ripple, shifted, common


def test_mean_and_amplitude_over_whole_cycles():
    time = uneven_time(2e-9)
    wave = 0.003 + 0.02 * np.sin(2 * math.pi * CARRIER * time + 0.4)
    assert sensitivity.mean_over(time, wave, (0.5e-9, 1.9e-9)) == pytest.approx(0.003, abs=2e-5)
    assert sensitivity.amplitude_over(time, wave, (0.5e-9, 1.9e-9)) == pytest.approx(0.02, rel=2e-3)


def test_window_without_a_cycle_fails():
    time = uneven_time(2e-9)
    with pytest.raises(edges.MeasureError):
        sensitivity.mean_over(time, time, (1e-9, 1.1e-9))


def test_knee_fit_in_both_orders():
    low = (0.02, squarer_level(0.02, 100.0, 0.095))
    high = (0.04, squarer_level(0.04, 100.0, 0.095))
    for points in ((low, high), (high, low)):
        gain, knee = sensitivity.knee_fit(*points)
        assert gain == pytest.approx(100.0, rel=1e-9)
        assert knee == pytest.approx(0.095, rel=1e-9)


def test_a_squarer_that_does_not_compress_fails():
    with pytest.raises(edges.MeasureError):
        sensitivity.knee_fit((0.02, 0.04), (0.04, 0.17))
    with pytest.raises(edges.MeasureError):
        sensitivity.knee_fit((0.02, -0.04), (0.04, 0.16))


def test_time_constant_of_a_rippled_step():
    time = uneven_time(4e-9)
    step = 1e-9
    wave = np.where(time < step, 0.0, 0.1 * (1 - np.exp(-(time - step) / 0.3e-9)))
    wave = wave + 0.004 * np.cos(4 * math.pi * CARRIER * time) * (time > step)
    assert sensitivity.time_constant(time, wave, step, 3.5e-9, 0.0, 0.1) == pytest.approx(0.3e-9, rel=0.01)


def test_frontend_parameters_from_known_blocks():
    found = sensitivity.frontend_parameters(*frontend_waves())
    assert found["squarer_gain"] == pytest.approx(100.0, rel=0.01)
    assert found["squarer_knee"] == pytest.approx(0.095, rel=0.03)
    assert found["squarer_pole"] == pytest.approx(1 / (2 * math.pi * 0.36e-9), rel=0.05)
    assert found["shift_gain"] == pytest.approx(0.94, rel=0.005)
    assert found["shift_offset"] == pytest.approx(-0.002, abs=5e-5)
    assert found["high_amplitude"] == pytest.approx(0.04, rel=0.005)
    assert found["common"] == pytest.approx(0.31)


def test_a_halved_gain_is_seen():
    assert sensitivity.frontend_parameters(*frontend_waves(gain=50.0))["squarer_gain"] == pytest.approx(50, rel=0.01)


def bisect_at(threshold, **options):
    calls = []

    def trial(points):
        calls.append(list(points))
        return [amplitude >= threshold for amplitude in points]

    return sensitivity.least_decoding(trial, **options), calls


def test_bisection_brackets_the_threshold_within_a_millivolt():
    for threshold in (0.0213, 0.0036, 0.0399):
        (low, high, tried), calls = bisect_at(threshold)
        assert low < threshold <= high
        assert high - low <= 0.001
        assert all(len(points) == 3 for points in calls)
    assert calls[0][-1] == pytest.approx(0.04)


def test_bisection_takes_three_rounds_of_three():
    (low, high, tried), calls = bisect_at(0.0213)
    assert len(calls) == 3 and len(tried) == 9


def test_nothing_decoding_fails():
    with pytest.raises(BenchError):
        bisect_at(0.05)


def test_a_failure_above_a_decoding_amplitude_fails():
    def trial(points):
        return [0.01 < amplitude < 0.03 for amplitude in points]

    with pytest.raises(BenchError):
        sensitivity.least_decoding(trial)


def test_a_short_answer_fails():
    with pytest.raises(BenchError):
        sensitivity.least_decoding(lambda points: [True])


def test_code_is_read_once():
    assert sensitivity.threshold_code("* code\n.param code=8\nvcode3 code3 0 1\n") == 8
    for text in ("no code\n", ".param code=8\n.param code=9\n", ".param code=0\n"):
        with pytest.raises(BenchError):
            sensitivity.threshold_code(text)


DECISION_LOG = ("trip after zeros: 33.71 mV, 0 earlier decisions wrong\ntrip_after_zero_mv = 33.71\n"
                "tdec_rise_ns = 0.948\ntrip_after_one_mv = 34.94\ntdec_fall_ns = 1.02\ntdec_ns = 1.02\n")


def test_decision_figures_known_answer():
    zero, one, seconds = sensitivity.decision_figures(DECISION_LOG)
    assert zero == pytest.approx(0.03371)
    assert one == pytest.approx(0.03494)
    assert seconds == pytest.approx(1.02e-9)


def test_decision_log_without_a_figure_or_with_two_fails():
    for text in (DECISION_LOG.replace("tdec_ns = 1.02\n", ""),
                 DECISION_LOG + "tdec_ns = 0.9\n",
                 DECISION_LOG.replace("trip_after_one_mv = 34.94", "trip_after_one_mv = nan?")):
        with pytest.raises(BenchError):
            sensitivity.decision_figures(text)


def step_time(above, below, tau, delay):
    return delay - tau * math.log((above + below) / below)


def test_dynamics_from_two_step_crossings_in_both_orders():
    crossings = {(0.005, below): step_time(0.005, below, 1.0e-9, 0.19e-9) for below in (0.005, 0.015)}
    for ordered in (crossings, dict(reversed(list(crossings.items())))):
        tau, delay = sensitivity.comparator_dynamics(ordered)
        assert tau == pytest.approx(1.0e-9)
        assert delay == pytest.approx(0.19e-9)
    assert crossings[(0.005, 0.005)] == pytest.approx(-0.5031e-9, rel=1e-3)


def test_crossings_in_the_wrong_order_fail():
    with pytest.raises(edges.MeasureError):
        sensitivity.comparator_dynamics({(0.005, 0.005): -0.2e-9, (0.005, 0.015): -0.5e-9})
    with pytest.raises(edges.MeasureError):
        sensitivity.comparator_dynamics({(0.005, 0.005): -0.5e-9})


def test_step_crossings_are_read_from_the_log():
    log = "trip_mv = 41.3\ncrossing below 5m: -500.098 ps\ncrossing below 15m: -212.207 ps\n"
    found = sensitivity.step_crossings(log)
    assert found == {(0.005, 0.005): pytest.approx(-500.098e-12), (0.005, 0.015): pytest.approx(-212.207e-12)}
    with pytest.raises(BenchError):
        sensitivity.step_crossings("crossing below 5m: -500.098 ps\n")


def test_chosen_code_is_read_from_the_product(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "code.inc").write_text("* code\n.param code=9\n")
    assert sensitivity.chosen_code(tmp_path) == 9
    with pytest.raises(OSError):
        sensitivity.chosen_code(tmp_path / "absent")


def test_trips_after_a_zero_and_a_one_are_read_once():
    log = "trip after 0: 41.3013 mV, 0 first decisions wrong\ntrip after 1: 42.05 mV, 0 first decisions wrong\n"
    assert sensitivity.trips_after(log) == {0: pytest.approx(0.0413013), 1: pytest.approx(0.04205)}
    for text in (log.splitlines()[0], log + log.splitlines()[1] + "\n",
                 log.replace("1: 42.05 mV, 0 first", "1: 42.05 mV, 2 first")):
        with pytest.raises(BenchError):
            sensitivity.trips_after(text)



def test_a_sampler_without_crossings_reads_the_trip_after_a_zero_alone():
    log = "trip after 0: -0.2613 mV, 0 first decisions wrong\n"
    assert sensitivity.trips_after(log, (0,)) == {0: pytest.approx(-0.0002613)}
    both = log + "trip after 1: 0.45 mV, 0 first decisions wrong\n"
    for text in (both, "trip after 1: 0.45 mV, 0 first decisions wrong\n", "", log.replace("0 first", "1 first")):
        with pytest.raises(BenchError):
            sensitivity.trips_after(text, (0,))

MEASURED = {"squarer_gain": 103.0, "squarer_knee": 0.095, "squarer_pole": 4.4e8, "shift_gain": 0.94,
            "shift_offset": -0.0005, "tail_gain": 0.0008, "tail_time": 4.1e-9, "trip_offset": -0.0003,
            "trip_step": 0.0052, "trip_memory": 0.0007, "comparator_pole": 1.8e8, "preamp_limit": 0.066,
            "sample_delay": -16e-12, "decision_time": 0.57e-9, "noise": 0.0, "pedestal_offset": -0.0317,
            "code_delay": 0.31e-9, "bias_kick": 0.0088, "bias_time": 4.6e-9}


def test_written_parameters_are_read_by_the_model(tmp_path):
    path = tmp_path / "model.params"
    sensitivity.write_parameters(path, MEASURED)
    assert model.read_params(path) == MEASURED


def test_an_incomplete_or_foreign_parameter_set_fails(tmp_path):
    missing = {name: value for name, value in MEASURED.items() if name != "trip_memory"}
    untailed = {name: value for name, value in MEASURED.items() if name != "tail_time"}
    foreign = {**MEASURED, "pedestal_depth": 6.0}
    for values in (missing, untailed, foreign):
        with pytest.raises(BenchError):
            sensitivity.write_parameters(tmp_path / "model.params", values)


FALL_LOG = """code delay: 311.5 ps
code 7 to 7, read 1: 36.1 mV, 0 earlier decisions wrong
code 15 to 7, read 1: 35.34 mV, 0 earlier decisions wrong
code 7 to 7, read 2: 36.2 mV, 0 earlier decisions wrong
code 15 to 7, read 2: 35.7 mV, 0 earlier decisions wrong
code 0 with the pedestal: -31.9 mV, 0 earlier decisions wrong
"""
RISE_LOG = """code 15 to 15, read 1: 78.4 mV, 0 earlier decisions wrong
code 7 to 15, read 1: 80.1 mV, 0 earlier decisions wrong
code 15 to 15, read 2: 78.5 mV, 0 earlier decisions wrong
code 7 to 15, read 2: 79.3 mV, 0 earlier decisions wrong
"""


def test_code_runs_are_read_once():
    trips, delay, pedestal = sensitivity.code_runs(FALL_LOG, 15, 7, True)
    assert delay == pytest.approx(311.5e-12)
    assert pedestal == pytest.approx(-31.9e-3)
    assert trips == {(7, 7, 1): pytest.approx(36.1e-3), (15, 7, 1): pytest.approx(35.34e-3),
                     (7, 7, 2): pytest.approx(36.2e-3), (15, 7, 2): pytest.approx(35.7e-3)}
    trips, delay, pedestal = sensitivity.code_runs(RISE_LOG, 7, 15, False)
    assert delay is None and pedestal is None
    assert trips[(7, 15, 2)] == pytest.approx(79.3e-3) and trips[(15, 15, 1)] == pytest.approx(78.4e-3)


def test_a_first_round_about_a_guess_brackets_in_one_round():
    for threshold in (0.02405, 0.02495, 0.0236):
        (low, high, tried), calls = bisect_at(threshold, first=sensitivity.around(0.0240))
        assert low < threshold <= high and high - low <= 0.001 + 1e-12
        assert len(calls) == 1 and calls[0] == pytest.approx([0.023, 0.024, 0.025])


def test_a_guess_too_low_or_too_high_still_finds_the_threshold():
    for threshold in (0.0313, 0.0112):
        (low, high, tried), calls = bisect_at(threshold, first=sensitivity.around(0.0240))
        assert low < threshold <= high and high - low <= 0.001 + 1e-12
        assert len(calls) > 1


def walk_from(threshold, guess=0.0240):
    return bisect_at(threshold, count=2, first=[guess - 0.001, guess], walk=True)


def test_a_guess_that_agrees_takes_one_round_of_two():
    for threshold in (0.02305, 0.0240, 0.02395):
        (low, high, tried), calls = walk_from(threshold)
        assert (low, high) == pytest.approx((0.023, 0.024))
        assert calls == [pytest.approx([0.023, 0.024])]


def test_a_walk_steps_a_millivolt_at_a_time_both_ways():
    (low, high, tried), calls = walk_from(0.0253)
    assert (low, high) == pytest.approx((0.025, 0.026))
    assert calls[1] == pytest.approx([0.025, 0.026])

    (low, high, tried), calls = walk_from(0.0207)
    assert (low, high) == pytest.approx((0.020, 0.021))
    assert calls[1] == pytest.approx([0.021, 0.022]) and calls[2] == pytest.approx([0.019, 0.020])
    assert all(len(points) == 2 for points in calls)


def test_a_walk_far_from_the_guess_still_brackets_the_threshold():
    for threshold in (0.0061, 0.0387):
        (low, high, tried), calls = walk_from(threshold)
        assert low < threshold <= high and high - low <= 0.001 + 1e-12


def test_a_walk_that_reaches_the_top_without_a_decode_fails():
    with pytest.raises(BenchError):
        walk_from(0.0450)


def test_a_guess_outside_the_range_fails():
    with pytest.raises(BenchError):
        bisect_at(0.02, first=sensitivity.around(0.0))
    with pytest.raises(BenchError):
        bisect_at(0.02, first=sensitivity.around(0.0400))


@pytest.mark.parametrize("log, before, after, extras", [
    ("\n".join(FALL_LOG.splitlines()[1:]), 15, 7, True),
    ("\n".join(FALL_LOG.splitlines()[:-1]), 15, 7, True),
    ("\n".join(FALL_LOG.splitlines()[:3] + FALL_LOG.splitlines()[4:]), 15, 7, True),
    (FALL_LOG + FALL_LOG.splitlines()[2], 15, 7, True),
    (FALL_LOG.replace("read 1: 35.34 mV, 0 earlier", "read 1: 35.34 mV, 1 earlier"), 15, 7, True),
    (FALL_LOG.replace("pedestal: -31.9 mV, 0 earlier", "pedestal: -31.9 mV, 2 earlier"), 15, 7, True),
    (FALL_LOG.replace("311.5 ps", "-20 ps"), 15, 7, True),
    (FALL_LOG.replace("35.34 mV", "35.3.4 mV"), 15, 7, True),
    (FALL_LOG.replace("code 7 to 7, read 2: 36.2", "code 7 to 7 read 2: 36.2"), 15, 7, True),
    (FALL_LOG, 7, 15, True),
    (FALL_LOG, 15, 7, False),
    (RISE_LOG, 7, 15, True),
    (RISE_LOG.replace("read 2", "read 3"), 7, 15, False),
    (RISE_LOG.replace("code 7 to 15, read 2", "code 7.4 to 15, read 2"), 7, 15, False),
    ("", 7, 15, False),
])
def test_a_missing_or_garbled_code_log_fails(log, before, after, extras):
    with pytest.raises((BenchError, ValueError)):
        sensitivity.code_runs(log, before, after, extras)


def test_step_residuals_are_taken_against_the_held_code_at_the_same_read():
    trips, _, _ = sensitivity.code_runs(FALL_LOG, 15, 7, True)
    rise, _, _ = sensitivity.code_runs(RISE_LOG, 7, 15, False)
    residuals = sensitivity.step_residuals({**trips, **rise})
    assert residuals == {("fall1", 15, 7, 1): pytest.approx(-0.76e-3), ("fall2", 15, 7, 2): pytest.approx(-0.5e-3),
                         ("rise1", 7, 15, 1): pytest.approx(1.7e-3), ("rise2", 7, 15, 2): pytest.approx(0.8e-3)}


MODEL = {**MEASURED, "trip_step": 5.2e-3, "pedestal_offset": -31.4e-3, "comparator_pole": 1.83e8,
         "code_delay": 0.287e-9, "sample_delay": -16e-12, "bias_kick": 0.009, "bias_time": 4.5e-9}


def integrated_term(params, settled, steps, instant, span=0.05e-12):
    """The threshold term by integration of the pole over a fine grid that holds every step time, the drive
    taken at the middle of each interval."""
    own = 2 * math.pi * params["comparator_pole"]
    middle = (np.arange(round(instant / span)) + 0.5) * span
    goal = np.full_like(middle, params["trip_step"] * settled[0] + params["pedestal_offset"] * settled[1])
    bias = np.zeros_like(middle)
    units = settled[0] + 6 * settled[1]
    for start, code, pedestal in steps:
        after = middle > start
        goal[after] = params["trip_step"] * code + params["pedestal_offset"] * pedestal
        bias[after] += params["bias_kick"] * (units - code - 6 * pedestal) * np.exp(-(middle[after] - start)
                                                                                      / params["bias_time"])
        units = code + 6 * pedestal
    drive = (1 - bias) * goal
    decay = math.exp(-own * span)
    state = lfilter([1 - decay], [1, -decay], drive, zi=[decay * drive[0]])[0]
    return float(state[-1])


def test_threshold_term_against_an_integration_of_the_pole():
    steps = [(0.3e-9, 12, True), (4.3e-9, 3, True), (8.3e-9, 3, False)]
    for instant in (4.2e-9, 8.2e-9, 12.2e-9, 16.2e-9):
        closed = sensitivity.threshold_term(MODEL, (4, False), steps, instant)
        assert closed == pytest.approx(integrated_term(MODEL, (4, False), steps, instant), abs=2e-8)


def test_a_step_residual_has_the_pole_and_the_bias_line():
    own = 2 * math.pi * MODEL["comparator_pole"]
    for before, after, reads in ((15, 7, 1), (7, 15, 1), (15, 7, 2)):
        age = reads * 4e-9 - 0.287e-9 - 16e-12
        share = own / (own - 1 / 4.5e-9) * (math.exp(-age / 4.5e-9) - math.exp(-own * age))
        expected = ((before - after) * 5.2e-3 * math.exp(-own * age)
                    - 0.009 * (before - after) * after * 5.2e-3 * share)
        assert sensitivity.model_step_residual(MODEL, before, after, reads) == pytest.approx(expected, rel=1e-9)
    # a fall of bit 3 reads low one period later, and the rise back reads high
    assert -0.9e-3 < sensitivity.model_step_residual(MODEL, 15, 7, 1) < -0.6e-3
    assert 2.0e-3 < sensitivity.model_step_residual(MODEL, 7, 15, 1) < 2.6e-3
    plain = {**MODEL, "bias_kick": 0.0}
    assert sensitivity.model_step_residual(plain, 15, 7, 1) == pytest.approx(
        8 * 5.2e-3 * math.exp(-own * (4e-9 - 0.287e-9 - 16e-12)), rel=1e-9)


def synthetic_residuals(kick, time):
    truth = {**MODEL, "bias_kick": kick, "bias_time": time}
    return {(f"{name}{reads}", before, after, reads): sensitivity.model_step_residual(truth, before, after, reads)
            for name, before, after in (("fall", 15, 7), ("rise", 7, 15)) for reads in (1, 2)}


def test_bias_fit_recovers_a_known_line_in_either_order():
    for kick, time in ((0.009, 4.5e-9), (0.004, 9e-9)):
        residuals = synthetic_residuals(kick, time)
        for ordered in (residuals, dict(reversed(list(residuals.items())))):
            found_kick, found_time = sensitivity.fit_bias(ordered, MODEL)
            assert found_kick == pytest.approx(kick, rel=1e-3)
            assert found_time == pytest.approx(time, rel=1e-3)


def test_bias_fit_that_the_runs_cannot_fix_fails():
    residuals = synthetic_residuals(0.009, 4.5e-9)
    with pytest.raises(BenchError):
        sensitivity.fit_bias({case: value for case, value in residuals.items() if case[3] == 1}, MODEL)
    with pytest.raises(BenchError):
        sensitivity.fit_bias(synthetic_residuals(0.0, 4.5e-9), MODEL)


STRETCH = [0, 0] + [1] * 4 + [0] * 5


def tail_run(gain=0.0012, tail_time=2.7e-9, shift_gain=0.94, quiet=-0.0003):
    """The preamp input of a tail run: the level during each burst, the drive through the tail's pole
    after the last one, and carrier ripple inside the bursts."""
    time = uneven_time(len(STRETCH) * 4e-9)
    steps = sensitivity.burst_steps(STRETCH, 0.8)
    tail = shift_gain * gain * sensitivity.tail_memory(steps, tail_time, time)
    inside = np.zeros_like(time, dtype=bool)
    for index, bit in enumerate(STRETCH):
        if bit:
            inside |= (time > index * 4e-9) & (time < index * 4e-9 + 2e-9)
    burst = np.where(inside, shift_gain * 0.8 + 0.003 * np.cos(4 * math.pi * CARRIER * time), 0.0)
    return time, quiet + tail + burst


def test_tail_is_read_at_the_quiet_edges_after_the_stretch():
    quiet, instants = sensitivity.quiet_edges(STRETCH)
    assert quiet == pytest.approx(6e-9)
    assert instants == pytest.approx([26e-9, 30e-9, 34e-9, 38e-9, 42e-9])
    time, shifted = tail_run()
    found, reads = sensitivity.tail_reads(time, shifted, STRETCH)
    expected = 0.94 * 0.0012 * sensitivity.tail_memory(sensitivity.burst_steps(STRETCH, 0.8), 2.7e-9, instants)
    assert found == pytest.approx(instants)
    assert reads == pytest.approx(list(expected), rel=1e-3)
    assert reads[0] > 0 and reads[0] > 2 * reads[1]


def test_a_tail_pattern_without_its_parts_fails():
    for bits in ([1, 1, 0, 0, 0], [0, 1, 1, 0, 0, 0], [0, 0, 0, 0], [0, 0, 1, 1, 0]):
        with pytest.raises(BenchError):
            sensitivity.quiet_edges(bits)
    time, shifted = tail_run()
    with pytest.raises(edges.MeasureError):
        sensitivity.tail_reads(time[time < 40e-9], shifted[time < 40e-9], STRETCH)


def test_drive_steps_and_memory_of_a_known_burst():
    assert sensitivity.squarer_drive(0.04, 100.0, 0.095) == pytest.approx(0.16 / (1 + (0.04 / 0.095) ** 2))
    steps = sensitivity.burst_steps([0, 1, 0, 1], 0.5)
    assert [start for start, _ in steps] == pytest.approx([4.025e-9, 5.975e-9, 12.025e-9, 13.975e-9])
    assert [height for _, height in steps] == [0.5, -0.5, 0.5, -0.5]
    memory = sensitivity.tail_memory(steps[:2], 3e-9, [4e-9, 5e-9, 9e-9])
    assert memory[0] == 0.0
    assert memory[1] == pytest.approx(0.5 * (1 - math.exp(-0.975e-9 / 3e-9)), rel=1e-12)
    expected = 0.5 * (math.exp(-(9e-9 - 5.975e-9) / 3e-9) - math.exp(-(9e-9 - 4.025e-9) / 3e-9))
    assert memory[2] == pytest.approx(expected, rel=1e-12)


def test_tail_fit_recovers_either_sign_in_either_order():
    quiet, instants = sensitivity.quiet_edges(STRETCH)
    steps = sensitivity.burst_steps(STRETCH, 0.8)
    for gain, tail_time in ((0.0012, 2.7e-9), (-0.07, 50e-9)):
        reads = list(0.94 * gain * sensitivity.tail_memory(steps, tail_time, instants))
        for order in (slice(None), slice(None, None, -1)):
            found_gain, found_time = sensitivity.fit_tail(instants[order], reads[order], steps, 0.94)
            assert found_gain == pytest.approx(gain, rel=1e-3)
            assert found_time == pytest.approx(tail_time, rel=1e-3)


def test_a_tail_that_the_reads_cannot_fix_fails():
    quiet, instants = sensitivity.quiet_edges(STRETCH)
    steps = sensitivity.burst_steps(STRETCH, 0.8)
    with pytest.raises(BenchError):
        sensitivity.fit_tail(instants, [1e-4] * len(instants), steps, 0.94)
    with pytest.raises(BenchError):
        sensitivity.fit_tail(instants[:1], [1e-4], steps, 0.94)
    with pytest.raises(BenchError):
        sensitivity.fit_tail(instants, [1e-4] * 3, steps, 0.94)
    with pytest.raises(BenchError):
        sensitivity.fit_tail(instants, [1e-4] * len(instants), [], 0.94)


def test_strong_levels_are_taken_around_the_last_edge():
    time, shifted = tail_run(gain=0.0)
    times, levels = sensitivity.strong_levels(time, shifted, STRETCH)
    assert times[0] == 0.0 and times[-1] == pytest.approx(6.1e-9) and times[1] == pytest.approx(5e-12)
    plateau = levels[(times > 0.1e-9) & (times < 1.9e-9)]
    assert plateau.mean() == pytest.approx(0.94 * 0.8, rel=1e-3)
    assert np.all(np.abs(levels[times > 2.1e-9]) < 1e-12)
    text = sensitivity.strong_levels_text(times, levels)
    lines = text.splitlines()
    assert lines[0] == "vlevelp levelp 0 pwl(" and "vleveln leveln 0 pwl(" in lines
    assert len(lines) == 2 * (len(times) + 2)
    assert re.fullmatch(r"\+ 1e-09 \{vcm\+\(vd\+0\.7\d*\)/2\}", lines[201])


def test_strong_levels_need_the_edge_after_the_stretch():
    time, shifted = tail_run()
    with pytest.raises(BenchError):
        sensitivity.strong_levels(time, shifted, [0, 1, 1])
    with pytest.raises(edges.MeasureError):
        sensitivity.strong_levels(time[time < 20e-9], shifted[time < 20e-9], STRETCH)


def test_strong_trip_is_read_once():
    log = "trip after strong: 38.909 mV, 0 first decisions wrong\n"
    assert sensitivity.strong_trip(log) == pytest.approx(0.038909)
    for text in ("", log + log, log.replace("0 first", "1 first"), log.replace("38.909", "38.9.09")):
        with pytest.raises((BenchError, ValueError)):
            sensitivity.strong_trip(text)


def test_strong_memory_adds_back_the_small_ones_residual():
    share = math.exp(-2 * math.pi * 1.8e8 * (6e-9 - 16e-12 - 2.225e-9))
    memory = sensitivity.strong_memory(0.0421, 0.0389, 1.8e8, -16e-12)
    assert memory == pytest.approx(0.0032 + 0.005 * share, rel=1e-9)
    assert sensitivity.strong_memory(0.0389, 0.0421, 1.8e8, -16e-12) == pytest.approx(-0.0032 + 0.005 * share)


def test_limit_fit_recovers_a_known_limit():
    params = {**MEASURED, "shift_offset": 0.0}
    for limit in (0.066, 0.15):
        memory = model.burst_memory(params, 0.4, limit)
        assert sensitivity.fit_limit(memory, params, 0.4) == pytest.approx(limit, rel=1e-6)
    assert model.burst_memory(params, 0.4, 0.15) > model.burst_memory(params, 0.4, 0.066)


def test_a_memory_outside_the_models_reach_fails():
    params = {**MEASURED, "shift_offset": 0.0}
    linear = model.burst_memory(params, 0.4, 100.0)
    for memory in (1.5 * linear, 0.0, -0.001):
        with pytest.raises(BenchError):
            sensitivity.fit_limit(memory, params, 0.4)


def test_no_deck_compares_with_a_bang_equals():
    """ngspice's control language reads != as never true, so such a check never fires."""
    root = Path(__file__).resolve().parents[1] / "benches"
    for deck in list(root.glob("*.cir")) + list(root.glob("*.sp")) + list(root.glob("*.inc")):
        for line in deck.read_text().splitlines():
            assert not re.match(r"\s*if\b.*!=", line), f"{deck.name}: {line.strip()}"
