import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

from measure import model, sensitivity, stimulus

CASE = Path(__file__).parent / "cases" / "model_tt.params"
LEVEL_BITS = stimulus.LEVEL_BITS
PERIOD, BURST, EDGE = 4e-9, 2e-9, 50e-12


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def step_response(time, first, second):
    """Two cascaded poles, unit step at time zero."""
    if time <= 0:
        return 0.0
    if first == second:
        return 1 - (1 + time / first) * math.exp(-time / first)
    return 1 - (first * math.exp(-time / first) - second * math.exp(-time / second)) / (first - second)


def sampled_levels(params, amplitude, bits, gain=1.0, pole=1.0, comparator=1.0, delay=1.0, tail=1.0,
                   period=PERIOD, burst=BURST):
    """Filtered comparator input at each sampling instant, by superposition of the envelope steps. The
    tail is the drive through a pole of its own, so each step reaches the sampling instant through the
    tail's pole and the preamp's. It holds while the preamp input stays within the limit."""
    target = params["squarer_gain"] * gain * amplitude ** 2 / (1 + (amplitude / params["squarer_knee"]) ** 2)
    first = 1 / (2 * math.pi * params["squarer_pole"] * pole)
    second = 1 / (2 * math.pi * params["comparator_pole"] * comparator)
    steps = []
    for index, bit in enumerate(bits):
        if bit:
            start = index * period
            steps += [(start + EDGE / 2, target), (start + burst - EDGE / 2, -target)]
    levels = []
    for index in range(len(bits)):
        sample = index * period + burst + params["sample_delay"] * delay
        swing = sum(height * (step_response(sample - time, first, second) + tail * params["tail_gain"]
                              * step_response(sample - time, params["tail_time"], second)) for time, height in steps)
        levels.append(params["shift_gain"] * swing + params["shift_offset"])
    return levels


@pytest.fixture(scope="module")
def unlimited(tmp_path_factory):
    """The typical parameters with the limit far above a 40 mV burst, for the closed forms at 40 mV."""
    path = tmp_path_factory.mktemp("unlimited") / "unlimited.params"
    path.write_text(CASE.read_text().replace("preamp_limit 0.066", "preamp_limit 10"))
    return path


def test_well_above_decodes_and_well_below_fails(folder):
    assert model.decodes(CASE, 0.040, folder)
    assert not model.decodes(CASE, 0.010, folder)
    result = model.run(CASE, 0.010, folder, noise=0.0)
    assert (result.bits, result.errors) == (16, 8)


def within_limit(params, amplitude):
    target = params["squarer_gain"] * amplitude ** 2 / (1 + (amplitude / params["squarer_knee"]) ** 2)
    level = params["shift_gain"] * target * (1 + params["tail_gain"]) + abs(params["shift_offset"])
    return level < params["preamp_limit"]


def least_margin(params, amplitude, bits=LEVEL_BITS):
    """Least margin of a one over its trip point, which a decided one before it raises."""
    trip = params["trip_offset"] + 8 * params["trip_step"]
    levels = sampled_levels(params, amplitude, bits)
    return min(levels[k] - trip - params["trip_memory"] * bits[k - 1] for k in range(1, len(bits)) if bits[k])


def test_sensitivity_matches_the_closed_form(folder):
    params = model.read_params(CASE)
    expected = brentq(lambda amplitude: least_margin(params, amplitude), 1e-3, 0.09)
    assert within_limit(params, expected)
    assert model.sensitivity(CASE, folder) == pytest.approx(expected, abs=2e-7)


def test_memory_raises_the_sensitivity(folder, tmp_path):
    found = {}
    for memory in ("0", "0.003"):
        path = tmp_path / f"memory_{memory}.params"
        path.write_text(CASE.read_text().replace("trip_memory 0.0007", f"trip_memory {memory}"))
        params = model.read_params(path)
        expected = brentq(lambda amplitude: least_margin(params, amplitude), 1e-3, 0.09)
        assert within_limit(params, expected)
        found[memory] = model.sensitivity(path, folder)
        assert found[memory] == pytest.approx(expected, abs=2e-7)
    assert found["0.003"] > found["0"] + 1e-4


def test_level_at_the_sampling_instant_is_the_closed_form(folder, unlimited):
    params = model.read_params(unlimited)
    result = model.run(unlimited, 0.040, folder, noise=0.0, levels=True)
    assert len(result.levels) == len(LEVEL_BITS)
    assert result.levels == pytest.approx(sampled_levels(params, 0.040, LEVEL_BITS), rel=1e-6)
    for error in ({"gain": 2.0}, {"pole": 2.0}, {"pole": 0.7}, {"comparator": 1.5}, {"comparator": 0.5},
                  {"delay": 0.5}, {"delay": 2.0}, {"tail": 0.0}, {"tail": -1.0}):
        assert result.levels != pytest.approx(sampled_levels(params, 0.040, LEVEL_BITS, **error), rel=1e-6)


VARIANTS = {
    "equal poles": ("comparator_pole 1.8e8", "comparator_pole 4.4e8"),
    "sampling after the edge": ("sample_delay -16e-12", "sample_delay 0.19e-9"),
}


@pytest.mark.parametrize("variant", VARIANTS)
def test_variants_follow_the_closed_form(folder, tmp_path, unlimited, variant):
    path = tmp_path / "variant.params"
    path.write_text(unlimited.read_text().replace(*VARIANTS[variant]))
    params = model.read_params(path)
    result = model.run(path, 0.040, folder, noise=0.0, levels=True)
    assert result.levels == pytest.approx(sampled_levels(params, 0.040, LEVEL_BITS), rel=1e-6)
    assert result.levels != pytest.approx(sampled_levels(params, 0.040, LEVEL_BITS, delay=0.0), rel=1e-6)


def test_level_at_the_sampling_instant_at_400_mbits(folder, unlimited):
    params = model.read_params(unlimited)
    result = model.run(unlimited, 0.040, folder, noise=0.0, levels=True, period=2.5e-9, burst=1.25e-9)
    expected = sampled_levels(params, 0.040, LEVEL_BITS, period=2.5e-9, burst=1.25e-9)
    assert result.levels == pytest.approx(expected, rel=1e-6)


def test_noise_gives_errors_near_the_threshold_only(folder):
    threshold = model.sensitivity(CASE, folder)
    near = model.run(CASE, threshold + 3e-5, folder, pattern="prbs15", bits=20000, seed=7)
    again = model.run(CASE, threshold + 3e-5, folder, pattern="prbs15", bits=20000, seed=7)
    far = model.run(CASE, threshold + 6e-3, folder, pattern="prbs15", bits=20000, seed=7)
    quiet = model.run(CASE, threshold + 3e-5, folder, pattern="prbs15", bits=20000, seed=7, noise=0.0)
    assert near.errors > 100 and near.errors == again.errors
    assert far.errors == 0 and quiet.errors == 0


def test_error_limit_stops_the_run(folder):
    result = model.run(CASE, 0.0, folder, pattern="prbs15", bits=100000, max_errors=10)
    assert result.errors == 10 and result.bits < 100


GARBLED = {
    "missing": lambda text: text.replace("noise 0.00027\n", ""),
    "repeated": lambda text: text + "trip_step 0.0052\n",
    "unknown": lambda text: text + "squarer_gain_db 39.4\n",
    "unparsable": lambda text: text.replace("squarer_gain 103", "squarer_gain 103x"),
    "not finite": lambda text: text.replace("squarer_gain 103", "squarer_gain nan"),
    "extra word": lambda text: text.replace("squarer_gain 103", "squarer_gain 103 V/V^2"),
    "late sample": lambda text: text.replace("sample_delay -16e-12", "sample_delay 0.6e-9"),
    "missing pedestal": lambda text: text.replace("pedestal_offset -0.0312\n", ""),
    "negative code delay": lambda text: text.replace("code_delay 0.29e-9", "code_delay -1e-12"),
    "missing bias kick": lambda text: text.replace("bias_kick 0.012\n", ""),
    "zero bias time": lambda text: text.replace("bias_time 2.5e-9", "bias_time 0"),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_parameter_files_fail(folder, tmp_path, fault):
    path = tmp_path / "garbled.params"
    text = GARBLED[fault](CASE.read_text())
    assert text != CASE.read_text()
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_params(path)
    with pytest.raises(model.ModelError):
        model.decodes(path, 0.040, folder)
    program = model.compile_bench(folder)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={path}", "+amplitude=0.04"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "bits =" not in result.stdout


def test_model_output_is_read_strictly():
    assert model.parse_output("pattern level16\nbits = 16 errors = 0\n").errors == 0
    for text in ["", "bits = 16 errors = 0\nbits = 16 errors = 0\n", "bits = 16 errors = x\n",
                 "bits = 16 errors = 17\n", "bits = 16 errors = 0\nlevel 1 0.1V\n"]:
        with pytest.raises(model.ModelError):
            model.parse_output(text)


def test_missing_simulator_and_compile_errors_raise(tmp_path, monkeypatch):
    sources = tmp_path / "model"
    shutil.copytree(model.MODEL, sources)
    monkeypatch.setattr(model, "MODEL", sources)
    with (sources / "levelshift.sv").open("a") as handle:
        handle.write("module broken (\n")
    with pytest.raises(model.ModelError):
        model.compile_bench(tmp_path / "build")
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError):
        model.compile_bench(tmp_path / "other")


def test_model_pattern_is_the_transistor_pattern():
    text = (model.MODEL / "stimulus.svh").read_text()
    literal = re.search(r"LEVEL_BITS = 17'b([01_]+);", text)
    assert literal and [int(bit) for bit in literal[1].replace("_", "")] == stimulus.LEVEL_BITS


def test_search_code_sits_the_margin_above_the_quiet_level():
    params = {"trip_offset": -0.0003, "pedestal_offset": -0.0312, "trip_step": 0.0052, "shift_offset": 0.0}
    # trip points with the pedestal: code 5 at -5.5 mV, code 6 at -0.3 mV, code 7 at 4.9 mV
    assert model.search_code(params, 0) == 7
    assert model.search_code(params, 1) == 8
    assert model.search_code({**params, "shift_offset": -0.0004}, 1) == 7
    assert model.search_code({**params, "shift_offset": -0.040}, 1) == 1
    assert model.search_code({**params, "shift_offset": -0.040}, 0) == 0
    assert model.search_code({**params, "shift_offset": 0.050}, 0) == 15
    assert model.search_code({**params, "shift_offset": 0.020}, 9) == 15
    with pytest.raises(model.ModelError):
        model.search_code(params, 16)


def integrated_pole(span, own, state, value, target, rate, limit, steps=200000):
    """The pole of limited_at by RK4 on a fine grid, the input clipped at plus and minus limit."""
    step = span / steps
    drive = lambda at: max(-limit, min(limit, target + (value - target) * math.exp(-rate * at)))
    for index in range(steps):
        at = index * step
        k1 = own * (drive(at) - state)
        k2 = own * (drive(at + step / 2) - (state + step / 2 * k1))
        k3 = own * (drive(at + step / 2) - (state + step / 2 * k2))
        k4 = own * (drive(at + step) - (state + step * k3))
        state += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return state


OWN, RATE = 2 * math.pi * 1.8e8, 2 * math.pi * 4.4e8
PIECES = {
    "falls inside": (0.3, 0.0, 0.1),
    "rises outside": (0.01, 0.2, 0.01),
    "crosses both bounds": (0.3, -0.3, 0.1),
    "rises from below": (-0.3, 0.02, -0.1),
    "held at the top": (0.3, 0.2, 0.1),
    "inside": (0.01, 0.05, 0.0),
}


@pytest.mark.parametrize("piece", PIECES)
def test_limited_pole_against_an_integration(piece):
    value, target, state = PIECES[piece]
    for span in (0.2e-9, 1e-9, 4e-9):
        closed = model.limited_at(span, OWN, state, value, target, RATE, 0.066)
        assert closed == pytest.approx(integrated_pole(span, OWN, state, value, target, RATE, 0.066), abs=1e-9)


def test_the_limit_only_acts_beyond_its_bounds():
    inside = model.limited_at(3e-9, OWN, 0.0, 0.01, 0.05, RATE, 0.066)
    assert inside == pytest.approx(model.pole_at(3e-9, OWN, 0.0, 0.01, 0.05, RATE), rel=1e-12)
    held = model.limited_at(3e-9, OWN, 0.0, 0.3, 0.2, RATE, 0.066)
    assert held == pytest.approx(0.066 * (1 - math.exp(-OWN * 3e-9)), rel=1e-12)
    low = model.limited_at(3e-9, OWN, 0.0, -0.3, -0.2, RATE, 0.066)
    assert low == pytest.approx(-held, rel=1e-12)


def test_burst_memory_of_an_unlimited_preamp_is_the_two_pole_residual():
    params = model.read_params(CASE)
    drive = params["squarer_gain"] * 0.4 ** 2 / (1 + (0.4 / params["squarer_knee"]) ** 2)
    first, second = 1 / (2 * math.pi * params["squarer_pole"]), 1 / (2 * math.pi * params["comparator_pole"])
    read = 2 * PERIOD - (PERIOD - BURST) + params["sample_delay"]
    residual = step_response(read - EDGE / 2, first, second) - step_response(read - BURST + EDGE / 2, first, second)
    expected = params["shift_gain"] * drive * residual
    assert model.burst_memory(params, 0.4, 100.0) == pytest.approx(expected, rel=1e-9)
    limited = model.burst_memory(params, 0.4, params["preamp_limit"])
    assert 0.1 * expected < limited < 0.5 * expected
    assert model.burst_memory(params, 0.4, 0.9 * params["preamp_limit"]) < limited


def test_burst_memory_against_an_integration():
    params = model.read_params(CASE)
    own, rate = 2 * math.pi * params["comparator_pole"], 2 * math.pi * params["squarer_pole"]
    gain, offset, limit = params["shift_gain"], params["shift_offset"], params["preamp_limit"]
    drive = params["squarer_gain"] * 0.4 ** 2 / (1 + (0.4 / params["squarer_knee"]) ** 2)
    rise, fall, read = EDGE / 2, BURST - EDGE / 2, BURST + PERIOD + params["sample_delay"]
    state = integrated_pole(fall - rise, own, offset, offset, offset + gain * drive, rate, limit)
    square = drive * (1 - math.exp(-rate * (fall - rise)))
    state = integrated_pole(read - fall, own, state, offset + gain * square, offset, rate, limit)
    assert model.burst_memory(params, 0.4, limit) == pytest.approx(state - offset, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.burst_memory(params, 0.4, 0.0)


def test_output_with_inputs_and_a_stretch_is_read_strictly():
    text = ("stretch errors = 0\nlevel 0 0.001\ninput 0 0.002\nlevel 1 0.003\ninput 1 0.004\n"
            "bits = 16 errors = 2\n")
    result = model.parse_output(text)
    assert result.levels == [0.001, 0.003] and result.inputs == [0.002, 0.004]
    assert result.stretch_errors == 0 and result.errors == 2
    assert model.parse_output("bits = 16 errors = 0\n").stretch_errors is None
    for garbled in (text.replace("input 1 0.004\n", ""), text + "stretch errors = 1\n",
                    text.replace("stretch errors = 0", "stretch errors = x"),
                    text.replace("input 1 0.004", "input 1 4 mV")):
        with pytest.raises(model.ModelError):
            model.parse_output(garbled)


def variant(tmp_path, name, **values):
    params = model.read_params(CASE)
    params.update(values)
    path = tmp_path / f"{name}.params"
    model.write_params(path, params)
    return path, params


def stretch_inputs(params, ones, edges):
    """Preamp input at the edges after a stretch of 400 mV ones: the squarer's residual and the tail."""
    drive = params["squarer_gain"] * 0.4 ** 2 / (1 + (0.4 / params["squarer_knee"]) ** 2)
    steps = sensitivity.burst_steps([0] + [1] * ones, drive)
    instants = [index * PERIOD + BURST + params["sample_delay"] for index in range(ones + 1, ones + 1 + edges)]
    square = sensitivity.tail_memory(steps, 1 / (2 * math.pi * params["squarer_pole"]), instants)
    tail = params["tail_gain"] * sensitivity.tail_memory(steps, params["tail_time"], instants)
    return list(params["shift_gain"] * (square + tail))


def test_stretch_leaves_the_decision_the_memory_of_its_last_burst(folder, tmp_path):
    path, params = variant(tmp_path, "untailed", tail_gain=0.0)
    inputs, levels, _ = model.stretch_memory(path, folder, ones=1, edges=2)
    assert levels[0] == pytest.approx(model.burst_memory(params, model.STRETCH_AMPLITUDE, params["preamp_limit"]),
                                      abs=1e-9)
    assert inputs == pytest.approx(stretch_inputs(params, 1, 2), rel=1e-9)
    assert 0 < levels[1] < 0.1 * levels[0]


def test_stretch_leaves_the_preamp_input_the_tail(folder, tmp_path):
    for gain in (0.002, -0.07):
        path, params = variant(tmp_path, f"tail{gain}", tail_gain=gain, tail_time=20e-9, preamp_limit=10.0)
        inputs, levels, _ = model.stretch_memory(path, folder, amplitude=0.0, ones=16, edges=3)
        assert inputs == pytest.approx(stretch_inputs(params, 16, 3), rel=1e-9)
        assert math.copysign(1, inputs[1]) == math.copysign(1, gain)


def test_stretch_needs_a_burst_and_an_edge(folder):
    with pytest.raises(model.ModelError):
        model.stretch_memory(CASE, folder, ones=0)
    with pytest.raises(model.ModelError):
        model.stretch_memory(CASE, folder, edges=0)


def test_stretch_command_prints_each_edge(folder, capsys):
    assert model.main(["stretch", str(CASE), "--folder", str(folder)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^input_edge1_mv = \d+\.\d{4}$", out, re.M)
    assert re.search(r"^level_edge4_mv = -?\d+\.\d{4}$", out, re.M)
    assert re.search(r"^pattern_errors = \d+$", out, re.M)
