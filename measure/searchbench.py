"""Search bench: the start-up threshold search logic around the real-number model, in Icarus Verilog.

python3 -m measure.searchbench [--folder F] [--params P]

Run by signoff as a command bench in $SIGNOFF_DIR, and by make search.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import model

RTL = model.ROOT / "rtl" / "threshold_search.sv"
# the typical corner and slow_cold, where the bias line kicks the other way
PARAMS = [model.ROOT / "tests" / "cases" / "model_tt.params", model.ROOT / "tests" / "cases" / "model_slow_cold.params"]
FIGURES = {
    "search_bench": ("cases", "checks", "ready_edges_max", "failures"),
    "search_reset": ("runs", "edges", "ready_runs", "unknown_outputs"),
}
FIGURE = re.compile(r"^(\w+) = (.*)$")
FAILURE = re.compile(r"^FAIL ")


class SearchError(RuntimeError):
    pass


def sources(top, rtl):
    if top == "search_bench":
        return [model.MODEL / name for name in model.BLOCKS] + [Path(rtl), model.MODEL / "search_bench.sv"]
    return [Path(rtl), model.MODEL / "search_reset.sv"]


def compile_bench(folder, top, rtl=RTL):
    output = Path(folder) / f"{top}.vvp"
    output.unlink(missing_ok=True)
    command = [model.tool("iverilog"), "-g2012", "-I", str(model.MODEL), "-s", top, "-o", str(output)]
    result = subprocess.run(command + [str(path) for path in sources(top, rtl)], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise SearchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


def read_figures(text, names):
    """Each name printed once as a whole number; anything else on a figure line fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise SearchError(f"{match[1]} printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise SearchError(f"garbled figure line: {line.strip()}")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError(f"no figure {', '.join(missing)} in the bench output")
    return found


def run_bench(folder, top, plusargs=(), rtl=RTL):
    program = compile_bench(folder, top, rtl)
    result = subprocess.run([model.tool("vvp"), "-n", str(program), *plusargs], capture_output=True, text=True)
    (Path(folder) / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SearchError(f"vvp failed on {top} ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def measure(folder, params=PARAMS, rtl=RTL):
    """Figures of both benches, the search bench's summed over the parameter files, and the failed
    checks that it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not params:
        raise SearchError("no parameter file")
    figures = {"cases": 0, "checks": 0, "ready_edges_max": 0, "failures": 0}
    failed = []
    for path in params:
        path = Path(path).resolve()
        model.read_params(path)
        bench = run_bench(folder, "search_bench", [f"+params={path}"], rtl)
        (folder / f"search_bench.{path.stem}.log").write_text(bench)
        found = read_figures(bench, FIGURES["search_bench"])
        own = [f"{path.stem}: {line.strip()}" for line in bench.splitlines() if FAILURE.match(line.strip())]
        if found["failures"] > 0 and not own:
            raise SearchError(f"{found['failures']} failures counted and none printed with {path.name}")
        for name in ("cases", "checks", "failures"):
            figures[name] += found[name]
        figures["ready_edges_max"] = max(figures["ready_edges_max"], found["ready_edges_max"])
        failed += own
    figures.update(read_figures(run_bench(folder, "search_reset", rtl=rtl), FIGURES["search_reset"]))
    return figures, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="search logic around the model, and its reset test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/search"))
    parser.add_argument("--params", action="append", help="a model parameter file; both corners' files without it")
    args = parser.parse_args(argv)
    try:
        figures, failed = measure(args.folder, args.params or PARAMS)
    except (OSError, SearchError, model.ModelError) as error:
        print(f"searchbench: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(line)
    for name in FIGURES["search_bench"] + FIGURES["search_reset"]:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
