"""Real-number model of the chain (model/*.sv), run in Icarus Verilog.

python3 -m measure.model decodes PARAMS AMPLITUDE --folder F
python3 -m measure.model sensitivity PARAMS --folder F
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

NAMES = ("squarer_gain", "squarer_knee", "squarer_pole", "shift_gain", "shift_offset", "trip_offset", "trip_step",
         "trip_memory", "pedestal_offset", "comparator_pole", "code_delay", "bias_kick", "bias_time", "sample_delay",
         "decision_time", "noise")
POSITIVE = ("squarer_knee", "squarer_pole", "comparator_pole", "bias_time", "decision_time")

SUMMARY = re.compile(r"^bits = (\d+) errors = (\d+)$")
LEVEL = re.compile(r"^level (\d+) (\S+)$")


class ModelError(RuntimeError):
    pass


@dataclass
class Run:
    bits: int
    errors: int
    levels: list = field(default_factory=list)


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
    levels = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("bits"):
            match = SUMMARY.match(line)
            if not match:
                raise ModelError(f"garbled summary line: {line}")
            summaries.append(match)
        elif line.startswith("level"):
            match = LEVEL.match(line)
            if not match:
                raise ModelError(f"garbled level line: {line}")
            try:
                levels[int(match[1])] = float(match[2])
            except ValueError:
                raise ModelError(f"garbled level line: {line}") from None
    if len(summaries) != 1:
        raise ModelError(f"{len(summaries)} summary lines in the model output, expected one")
    bits, errors = int(summaries[0][1]), int(summaries[0][2])
    if bits < 1 or errors > bits:
        raise ModelError(f"summary out of range: {summaries[0][0]}")
    return Run(bits, errors, [levels[index] for index in sorted(levels)])


def run(params_path, amplitude, folder, *, code=8, pedestal=0, bits=None, pattern="level16", seed=1, noise=None,
        max_errors=0, period=4e-9, burst=2e-9, levels=False):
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
    result = subprocess.run([tool("vvp"), "-n", str(program), *plusargs], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_output(result.stdout)


def decodes(params_path, amplitude, folder, code=8, period=4e-9, burst=2e-9, pedestal=0):
    """True when the 16-bit level pattern decodes without error, with the noise off."""
    return run(params_path, amplitude, folder, code=code, pedestal=pedestal, noise=0.0, period=period,
               burst=burst).errors == 0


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
    parser.add_argument("kind", choices=["decodes", "sensitivity"])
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
        else:
            print(f"sensitivity_mv = {1e3 * sensitivity(args.params, args.folder, args.code):.4f}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
