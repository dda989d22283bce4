"""Real-number model of the chain (model/*.sv), run in Icarus Verilog.

python3 -m measure.model decodes PARAMS AMPLITUDE --folder F
python3 -m measure.model sensitivity PARAMS --folder F
python3 -m measure.model stretch PARAMS --folder F
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
BLOCKS = ["squarer.sv", "levelshift.sv", "comparator.sv", "romslicer.sv"]
INCLUDES = ["parameters.svh", "stimulus.svh"]

NAMES = ("squarer_gain", "squarer_knee", "squarer_pole", "shift_gain", "shift_offset", "tail_gain", "tail_time",
         "trip_offset", "trip_step", "trip_memory", "pedestal_offset", "comparator_pole", "preamp_limit", "code_delay",
         "bias_kick", "bias_time", "sample_delay", "decision_time", "noise")
POSITIVE = ("squarer_knee", "squarer_pole", "tail_time", "comparator_pole", "preamp_limit", "bias_time",
            "decision_time")

SUMMARY = re.compile(r"^bits = (\d+) errors = (\d+)$")
LEVEL = re.compile(r"^(level|input) (\d+) (\S+)$")
STRETCH = re.compile(r"^stretch errors = (\d+)$")

# the strong stretch that the transistor runs hold: ones at the pins, then the level pattern
STRETCH_ONES = 64
STRETCH_AMPLITUDE = 0.400
STRETCH_EDGES = 4


class ModelError(RuntimeError):
    pass


@dataclass
class Run:
    bits: int
    errors: int
    levels: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    stretch_errors: int | None = None


def read_params(path):
    """Every name once, as a finite number; comment lines begin with #."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise ModelError(f"{where}: expected a name and one number")
        name, text = words
        if name not in NAMES:
            raise ModelError(f"{where}: unknown parameter {name}")
        if name in params:
            raise ModelError(f"{where}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{where}: {text} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} is not finite")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    for name in POSITIVE:
        if params[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive")
    if params["noise"] < 0:
        raise ModelError(f"{path}: noise must not be negative")
    if params["code_delay"] < 0:
        raise ModelError(f"{path}: code_delay must not be negative")
    if not abs(params["sample_delay"]) < params["decision_time"]:
        raise ModelError(f"{path}: sample_delay must lie within decision_time of the clock edge")
    return params


def write_params(path, params, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {params[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise ModelError(f"{name} not found; Icarus Verilog is needed for the model")
    return found


def compile_bench(folder, bench="pattern_bench"):
    """Compile a testbench of model/ into folder, unless it is already newer than its sources."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{bench}.vvp"
    sources = [MODEL / name for name in BLOCKS] + [MODEL / f"{bench}.sv"]
    newest = max(path.stat().st_mtime for path in sources + [MODEL / name for name in INCLUDES])
    if output.is_file() and output.stat().st_mtime > newest:
        return output
    # compiled beside the target and renamed, so that parallel runs never load a half-written file
    partial = folder / f"{bench}.{os.getpid()}.{threading.get_ident()}.partial"
    command = [tool("iverilog"), "-g2012", "-I", str(MODEL), "-s", bench, "-o", str(partial)]
    result = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    os.replace(partial, output)
    return output


def parse_output(text):
    summaries = []
    stretches = []
    found = {"level": {}, "input": {}}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("bits"):
            match = SUMMARY.match(line)
            if not match:
                raise ModelError(f"garbled summary line: {line}")
            summaries.append(match)
        elif line.startswith("stretch errors"):
            match = STRETCH.match(line)
            if not match:
                raise ModelError(f"garbled stretch line: {line}")
            stretches.append(int(match[1]))
        elif line.startswith(("level", "input")):
            match = LEVEL.match(line)
            if not match:
                raise ModelError(f"garbled level line: {line}")
            try:
                found[match[1]][int(match[2])] = float(match[3])
            except ValueError:
                raise ModelError(f"garbled level line: {line}") from None
    if len(summaries) != 1:
        raise ModelError(f"{len(summaries)} summary lines in the model output, expected one")
    if len(stretches) > 1:
        raise ModelError(f"{len(stretches)} stretch lines in the model output")
    bits, errors = int(summaries[0][1]), int(summaries[0][2])
    if bits < 1 or errors > bits:
        raise ModelError(f"summary out of range: {summaries[0][0]}")
    levels, inputs = found["level"], found["input"]
    if inputs and sorted(inputs) != sorted(levels):
        raise ModelError("input and level lines do not pair")
    return Run(bits, errors, [levels[index] for index in sorted(levels)], [inputs[index] for index in sorted(inputs)],
               stretches[0] if stretches else None)


def run(params_path, amplitude, folder, *, code=8, pedestal=0, bits=None, pattern="level16", seed=1, noise=None,
        max_errors=0, period=4e-9, burst=2e-9, levels=False, stretch=0, stretch_amplitude=STRETCH_AMPLITUDE):
    """Run the pattern bench once; bits counts the checked bits, the lead-in zero excluded."""
    read_params(params_path)
    program = compile_bench(folder)
    plusargs = [f"+params={Path(params_path).resolve()}", f"+amplitude={amplitude:.12g}", f"+code={code}",
                f"+pedestal={pedestal}",
                f"+pattern={pattern}", f"+seed={seed}", f"+max_errors={max_errors}",
                f"+period={period:.12g}", f"+burst={burst:.12g}"]
    if bits is not None:
        plusargs.append(f"+bits={bits}")
    if noise is not None:
        plusargs.append(f"+noise={noise:.12g}")
    if levels:
        plusargs.append("+levels")
    if stretch:
        plusargs += [f"+stretch={stretch}", f"+stretch_amplitude={stretch_amplitude:.12g}"]
    result = subprocess.run([tool("vvp"), "-n", str(program), *plusargs], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_output(result.stdout)


def decodes(params_path, amplitude, folder, code=8, period=4e-9, burst=2e-9, pedestal=0):
    """True when the 16-bit level pattern decodes without error, with the noise off."""
    return run(params_path, amplitude, folder, code=code, pedestal=pedestal, noise=0.0, period=period,
               burst=burst).errors == 0


def stretch_memory(params_path, folder, amplitude=0.020, code=8, pedestal=0, ones=STRETCH_ONES,
                   strong=STRETCH_AMPLITUDE, edges=STRETCH_EDGES):
    """Preamp input and decided level at the first edges after a stretch of strong ones, each less the
    same edge of a run whose stretch is quiet, and the bit errors of the pattern after the stretch."""
    if ones < 1 or edges < 1:
        raise ModelError("need one strong one and one edge after it")
    options = dict(code=code, pedestal=pedestal, noise=0.0, levels=True, stretch=ones)
    loud = run(params_path, amplitude, folder, stretch_amplitude=strong, **options)
    quiet = run(params_path, amplitude, folder, stretch_amplitude=0.0, **options)
    first = ones + 1
    if len(loud.levels) < first + edges or len(quiet.levels) != len(loud.levels):
        raise ModelError(f"{len(loud.levels)} levels for a stretch of {ones} and {edges} edges after it")
    inputs = [loud.inputs[k] - quiet.inputs[k] for k in range(first, first + edges)]
    levels = [loud.levels[k] - quiet.levels[k] for k in range(first, first + edges)]
    return inputs, levels, loud.errors


def pole_at(span, own, state, value, target, rate):
    """One pole of rate own after span, from state, driven by target + (value - target) exp(-rate t)."""
    state_decay = math.exp(-own * span)
    if abs(own - rate) < 1e-9 * own:
        return target + (state - target) * state_decay + (value - target) * own * span * state_decay
    ratio = own / (own - rate)
    return (target + (value - target) * ratio * math.exp(-rate * span)
            + (state - target - (value - target) * ratio) * state_decay)


def limited_at(span, own, state, value, target, rate, limit):
    """The same pole with its input held within plus and minus limit, split where the input crosses a bound."""
    at = 0.0
    for _ in range(4):
        if at >= span:
            break
        bound = math.copysign(limit, value if abs(value) > limit else target)
        if min(value, target) >= limit or max(value, target) <= -limit:
            return bound + (state - bound) * math.exp(-own * (span - at))
        if abs(value) > limit:
            crossing = at + math.log((value - target) / (bound - target)) / rate
            end = min(span, crossing)
            state = bound + (state - bound) * math.exp(-own * (end - at))
        elif abs(target) > limit:
            crossing = at + math.log((value - target) / (bound - target)) / rate
            end = min(span, crossing)
            state = pole_at(end - at, own, state, value, target, rate)
        else:
            return pole_at(span - at, own, state, value, target, rate)
        value = bound if crossing <= span else target + (value - target) * math.exp(-rate * (end - at))
        at = end
    return state


def burst_memory(params, amplitude, limit, period=4e-9, burst=2e-9, edge=50e-12):
    """The model's preamp output at the sampling instant one period after a single burst that ends at a
    clock edge, less its quiet value, with the input held within plus and minus limit. The level shift's
    tail is left out."""
    own = 2 * math.pi * params["comparator_pole"]
    rate = 2 * math.pi * params["squarer_pole"]
    gain, offset = params["shift_gain"], params["shift_offset"]
    drive = params["squarer_gain"] * amplitude ** 2 / (1 + (amplitude / params["squarer_knee"]) ** 2)
    if not limit > 0:
        raise ModelError(f"limit {limit} must be positive")
    quiet = max(-limit, min(limit, offset))
    rise, fall, read = edge / 2, burst - edge / 2, burst + period + params["sample_delay"]
    state = limited_at(fall - rise, own, quiet, offset, offset + gain * drive, rate, limit)
    square = drive * (1 - math.exp(-rate * (fall - rise)))
    state = limited_at(read - fall, own, state, offset + gain * square, offset, rate, limit)
    return state - quiet


def search_code(params, margin):
    """The code that the start-up search settles on for the model's own quiet level: the lowest code
    whose trip point with the pedestal lies above the level shift's offset, raised by the margin
    and held at 15."""
    if not 0 <= margin <= 15:
        raise ModelError(f"margin {margin} is not a 4-bit code")
    lowest = 16
    for code in range(15, -1, -1):
        if params["trip_offset"] + params["pedestal_offset"] + params["trip_step"] * code > params["shift_offset"]:
            lowest = code
    return min(15, lowest + margin)


def sensitivity(params_path, folder, code=8, low=0.0, high=0.5, resolution=1e-7, pedestal=0):
    """Least amplitude that decodes the level pattern without noise, by bisection."""
    if decodes(params_path, low, folder, code, pedestal=pedestal):
        raise ModelError(f"the pattern decodes at {low} V already")
    if not decodes(params_path, high, folder, code, pedestal=pedestal):
        raise ModelError(f"the pattern does not decode at {high} V")
    while high - low > resolution:
        middle = (low + high) / 2
        if decodes(params_path, middle, folder, code, pedestal=pedestal):
            high = middle
        else:
            low = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the real-number model of the chain")
    parser.add_argument("kind", choices=["decodes", "sensitivity", "stretch"])
    parser.add_argument("params")
    parser.add_argument("amplitude", nargs="?", type=float)
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--code", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        if args.kind == "decodes":
            if args.amplitude is None:
                parser.error("decodes needs an amplitude")
            print(f"decoded = {int(decodes(args.params, args.amplitude, args.folder, args.code))}")
        elif args.kind == "sensitivity":
            print(f"sensitivity_mv = {1e3 * sensitivity(args.params, args.folder, args.code):.4f}")
        else:
            amplitude = 0.020 if args.amplitude is None else args.amplitude
            inputs, levels, errors = stretch_memory(args.params, args.folder, amplitude, args.code)
            print(f"# {STRETCH_ONES} ones at {STRETCH_AMPLITUDE * 1e3:g} mV, then the level pattern at "
                  f"{amplitude * 1e3:g} mV, code {args.code}; each edge less the same edge after a quiet stretch")
            for edge, (shifted, decided) in enumerate(zip(inputs, levels), 1):
                print(f"input_edge{edge}_mv = {shifted * 1e3:.4f}")
                print(f"level_edge{edge}_mv = {decided * 1e3:.4f}")
            print(f"pattern_errors = {errors}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
