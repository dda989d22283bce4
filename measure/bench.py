"""Post steps of the benches: read what a run wrote and print its figures.

python3 -m measure.bench BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

from measure import edges, logs, netlist, raw, stimulus, waveform


def prbs(folder, name):
    pattern = stimulus.PATTERNS[name]
    time, wave = waveform.read_wrdata(folder / "chain.txt", ["v(clk)", "v(q)", "v(qb)"])
    supply = float(wave["v(clk)"].max())
    decided = edges.decide_bits(time, wave["v(clk)"], wave["v(q)"], wave["v(qb)"],
                                len(pattern.bits), supply)
    errors = edges.bit_errors(decided, pattern.bits, pattern.lead_in)
    text = "".join("x" if bit is None else str(bit) for bit in decided)
    (folder / "decoded.txt").write_text(f"sent    {''.join(map(str, pattern.bits))}\ndecoded {text}\n")
    print(f"checked_bits = {pattern.checked}")
    print(f"bit_errors = {errors}")


def flatness(folder, name):
    log = folder / "run.log"
    if not log.is_file():
        raise logs.LogError(f"{log}: no such file")
    points = logs.flatness_points(log.read_text())
    print(f"carriers = {len(points)}")
    print(f"ripple_db = {edges.ripple_db([level for _, level in points]):.4f}")


def stress(folder, name):
    # the testbench's own load inverters are not part of the IP
    devices = netlist.inside(netlist.flatten(folder / "run.sp"), "xdut")
    voltages = raw.read_raw(folder / "stress.raw")
    worst = netlist.stress(devices, voltages)
    path, value = worst["vce"]
    print(f"* highest npn VCE in {path}", file=sys.stderr)
    print(f"vce_max_v = {value:.4f}")
    path, value = worst["thin"]
    print(f"* highest thin-oxide voltage in {path}", file=sys.stderr)
    print(f"vmos_max_v = {value:.4f}")


def skew(folder, name, wiring=Path("build/layout/frontend.wiring")):
    """The quad base wiring resistance from the layout script, and the lag that it adds at 8.5 GHz,
    both estimates: the quad path's delay scales with the resistance in front of the quad bases."""
    log = folder / "run.log"
    if not log.is_file():
        raise logs.LogError(f"{log}: no such file")
    if not wiring.is_file():
        raise logs.LogError(f"{wiring}: no such file, draw the front end first")
    run = logs.figures(log.read_text(), ["quad_delay_8g5_ps", "skew_8g5_ps"])
    drawn = logs.figures(wiring.read_text(), ["quad_base_ohm", "delay_ohm"])
    if drawn["delay_ohm"] <= 0:
        raise logs.LogError(f"{wiring}: matching resistor of {drawn['delay_ohm']} ohm")
    lag = run["quad_delay_8g5_ps"] * drawn["quad_base_ohm"] / drawn["delay_ohm"]
    print(f"quad_base_ohm = {drawn['quad_base_ohm']:.3f}")
    print(f"quad_wire_ps = {lag:.4f}")
    print(f"skew_wired_8g5_ps = {run['skew_8g5_ps'] + lag:.4f}")


STEPS = {"prbs": prbs, "prbs400": prbs, "flatness": flatness, "stress": stress, "skew": skew}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in STEPS:
        print(f"usage: python3 -m measure.bench {{{','.join(STEPS)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        STEPS[argv[0]](folder, argv[0])
    except (edges.MeasureError, waveform.WaveformError, raw.RawError, netlist.NetlistError,
            logs.LogError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
