"""Sensitivity bench: the least burst amplitude that decodes 16 bits, on the transistors and on the model.

Run by signoff as a command bench. The block runs of the same corner give the model its parameters,
and the whole chain is bisected beside them in parallel rounds.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from measure import edges, model, stimulus, waveform
from measure.yieldbench import BenchError, cell_includes, run_deck

CARRIER = 7.25e9
HIGHEST = 0.040
RESOLUTION = 0.001
ROUND = 3
WORKERS = 6
CODE = re.compile(r"^\.param\s+code\s*=\s*(\d+)\s*$", re.M)
DECISION_FIGURES = ("trip_after_zero_mv", "trip_after_one_mv", "tdec_ns")
TRIP_AFTER = re.compile(r"^trip after ([01]): (\S+) mV, (\S+) first decisions wrong\s*$", re.M)
CROSSING = re.compile(r"^crossing below (\S+): (\S+) ps\s*$", re.M)
STEPS = {"5m": (0.005, 0.005), "15m": (0.005, 0.015)}
CODE_DELAY = re.compile(r"^code delay: (\S+) ps\s*$", re.M)
CODE_TRIP = re.compile(r"^code (\S+) to (\S+), read (\S+): (\S+) mV, (\S+) earlier decisions wrong\s*$", re.M)
PEDESTAL_TRIP = re.compile(r"^code 0 with the pedestal: (\S+) mV, (\S+) earlier decisions wrong\s*$", re.M)
CODE_LINE = re.compile(r"^code\b.*$", re.M)
PERIOD = 4e-9
PEDESTAL_UNITS = 6

# code-path decks of benches/sensitivity_code.cir: codes before and after the step, the input's lead
# below the trip point ahead of the read, and whether the deck also gives the delay and the pedestal
CODE_DECKS = {"fall": (15, 7, -0.005, True), "rise": (7, 15, -0.060, False)}
READS = (1, 2)

# bias_time is fitted between these, and an end of the range means the runs do not fix it
BIAS_TIMES = (0.1e-9, 100e-9)
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# sg13g2_dfrbp_1 clock to Q at light load, from the kit's Liberty of the nearest process corner
CLOCK_TO_Q = {"ss": 0.29e-9, "tt": 0.19e-9, "ff": 0.13e-9}

# envelope of the front-end block run, benches/sensitivity_frontend.cir
STEP = 1.025e-9
WINDOWS = {"none": (0.5e-9, 1.0e-9), "low": (3.5e-9, 4.5e-9), "high": (7.0e-9, 8.0e-9)}

# the tail run, benches/sensitivity_tail.cir: strong bursts at the pins, and tail_time is fitted between
# these times, an end of the range meaning that the reads do not fix it
STRONG = 0.400
BURST = 2e-9
TAIL_TIMES = (0.5e-9, 500e-9)

# the strong deck takes the preamp input from the start of the last strong burst to just after the next
# edge, and places the burst's own edge on its first edge
STRONG_TRIP = re.compile(r"^trip after strong: (\S+) mV, (\S+) first decisions wrong\s*$", re.M)
FIRST_EDGE = 2e-9
READ_EDGE = 6e-9
STRONG_STEP = 5e-12

# the small one of benches/sensitivity_comparator.cir, held until its step at 2.2 to 2.25 ns
SMALL_ONE = 0.005
SMALL_STEP = 2.225e-9


def integral(time, value, start, stop):
    """Integral from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise edges.MeasureError(f"window {start:g} to {stop:g} s outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise edges.MeasureError(f"too few samples from {start:g} to {stop:g} s")
    span = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(span, time, value), span))


def mean_over(time, value, window, frequency=CARRIER):
    """Time average over the whole carrier cycles that end a window."""
    start, stop = window
    cycles = math.floor((stop - start) * frequency)
    if cycles < 1:
        raise edges.MeasureError(f"window {start:g} to {stop:g} s holds no whole carrier cycle")
    return integral(time, value, stop - cycles / frequency, stop) / (cycles / frequency)


def amplitude_over(time, value, window):
    """Peak of a sine from its rms over whole cycles."""
    centred = value - mean_over(time, value, window)
    return math.sqrt(2 * mean_over(time, centred ** 2, window))


def knee_fit(first, second):
    """Conversion gain and knee of u = k a^2 / (1 + (a/knee)^2) through two (amplitude, level) points."""
    (a1, u1), (a2, u2) = sorted([first, second])
    if not 0 < a1 < a2 or u1 <= 0 or u2 <= 0:
        raise edges.MeasureError(f"squarer levels {u1:g} V at {a1:g} V and {u2:g} V at {a2:g} V do not rise")
    slope = (a1 ** 2 / u1 - a2 ** 2 / u2) / (a1 ** 2 - a2 ** 2)
    inverse_gain = a1 ** 2 / u1 - slope * a1 ** 2
    if slope <= 0 or inverse_gain <= 0:
        raise edges.MeasureError("the squarer does not compress between the two amplitudes")
    return 1 / inverse_gain, math.sqrt(inverse_gain / slope)


def time_constant(time, value, start, stop, initial, final):
    """Equivalent time constant of a step from its settling area, which the carrier ripple averages out."""
    if final == initial:
        raise edges.MeasureError("the step has no height")
    return (stop - start) - (integral(time, value, start, stop) - initial * (stop - start)) / (final - initial)


def frontend_parameters(time, pins, squarer, shifted, common):
    """Squarer gain, knee and pole and the level-shift gain from the front-end block run."""
    offset = mean_over(time, squarer, WINDOWS["none"])
    points = []
    for name in ("low", "high"):
        amplitude = amplitude_over(time, pins, WINDOWS[name])
        points.append((amplitude, mean_over(time, squarer, WINDOWS[name]) - offset))
    gain, knee = knee_fit(*points)
    tau = time_constant(time, squarer, STEP, WINDOWS["low"][0], offset, points[0][1] + offset)
    if tau <= 0:
        raise edges.MeasureError(f"time constant {tau:g} s")
    shift_offset = mean_over(time, shifted, WINDOWS["none"])
    shift_gain = (mean_over(time, shifted, WINDOWS["high"]) - shift_offset) / points[1][1]
    return {
        "common": mean_over(time, common, WINDOWS["high"]),
        "squarer_gain": gain,
        "squarer_knee": knee,
        "squarer_pole": 1 / (2 * math.pi * tau),
        "shift_gain": shift_gain,
        "shift_offset": shift_offset,
        "low_amplitude": points[0][0],
        "high_amplitude": points[1][0],
    }


def comparator_dynamics(crossings):
    """Pole and sampling instant of a comparator that filters its input with one pole.

    crossings maps (above, below) to the step time, from the clock edge, at which a step from the
    trip point plus above to the trip point less below turns the decision. The filtered step then
    reaches the trip point exactly at the sampling instant, tau ln((above + below)/below) after it.
    """
    if len(crossings) != 2:
        raise edges.MeasureError(f"{len(crossings)} step crossings, need 2")
    (first, early), (second, late) = sorted(crossings.items(), key=lambda item: item[1])
    spans = [math.log((above + below) / below) for above, below in (first, second)]
    if spans[0] <= spans[1]:
        raise edges.MeasureError("the earlier crossing must come from the smaller undershoot")
    tau = (late - early) / (spans[0] - spans[1])
    return tau, early + tau * spans[0]


def quiet_edges(bits, period=PERIOD, burst=BURST):
    """Edge of the last lead-in zero, and the edges of the quiet bits after the last one. The first edge
    of a run is no reference, because the latch's first decisions move the quiet preamp input by a few
    tens of microvolts."""
    ones = [index for index, bit in enumerate(bits) if bit]
    if not ones or ones[0] < 2 or len(bits) - ones[-1] < 3:
        raise BenchError("a tail pattern needs two lead-in zeros, ones, and two quiet bits after the last one")
    return (ones[0] - 1) * period + burst, [index * period + burst for index in range(ones[-1] + 1, len(bits))]


def tail_reads(time, shifted, bits, period=PERIOD, burst=BURST):
    """Preamp input at the quiet edges after a stretch, less its value at the edge of the last lead-in zero."""
    quiet, instants = quiet_edges(bits, period, burst)
    if not time[0] < quiet or instants[-1] > time[-1]:
        raise edges.MeasureError(f"the tail run from {time[0]:g} to {time[-1]:g} s misses an edge")
    reference = float(np.interp(quiet, time, shifted))
    return instants, [float(np.interp(instant, time, shifted)) - reference for instant in instants]


def squarer_drive(amplitude, gain, knee):
    return gain * amplitude ** 2 / (1 + (amplitude / knee) ** 2)


def burst_steps(bits, level, period=PERIOD, burst=BURST, edge=stimulus.EDGE):
    """Steps of the model's squarer drive, at the middle of each envelope edge."""
    steps = []
    for index, bit in enumerate(bits):
        if bit:
            start = index * period
            steps += [(start + edge / 2, level), (start + burst - edge / 2, -level)]
    return steps


def tail_memory(steps, tail_time, instants):
    """The squarer's drive through one pole of time constant tail_time, at each instant."""
    return np.array([sum(height * -math.expm1(-(instant - start) / tail_time) for start, height in steps
                         if start < instant) for instant in instants])


def fit_tail(instants, measured, steps, shift_gain, times=TAIL_TIMES):
    """tail_gain and tail_time that bring the model's tail at the reads nearest the transistors', by least
    squares. The tail is linear in tail_gain, so each trial time gets its best gain directly."""
    if len(instants) < 2 or len(measured) != len(instants):
        raise BenchError(f"{len(measured)} tail reads at {len(instants)} instants, need two or more")
    measured = np.asarray(measured, dtype=float)

    def solved(log_time):
        unit = shift_gain * tail_memory(steps, math.exp(log_time), instants)
        weight = float(unit @ unit)
        if not weight > 0:
            raise BenchError("the stretch leaves the model no memory at the reads")
        gain = float(unit @ measured) / weight
        return gain, float(np.sum((gain * unit - measured) ** 2))

    grid = np.linspace(math.log(times[0]), math.log(times[1]), 241)
    costs = [solved(log_time)[1] for log_time in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise BenchError(f"the tail's time constant lies at the end of {times[0]:g} to {times[1]:g} s")
    found = minimize_scalar(lambda log_time: solved(log_time)[1], bounds=(grid[best - 1], grid[best + 1]),
                            method="bounded", options={"xatol": 1e-6})
    return solved(found.x)[0], math.exp(found.x)


def strong_levels(time, shifted, bits, period=PERIOD, burst=BURST, step=STRONG_STEP):
    """The preamp input around the last one of a stretch, less its value at the next edge, on the time
    axis of the strong deck: (times, levels) from the start of the burst to just after the read edge."""
    ones = [index for index, bit in enumerate(bits) if bit]
    if not ones or ones[-1] + 1 >= len(bits):
        raise BenchError("a stretch needs a quiet bit after its last one")
    edge = ones[-1] * period + burst
    shift = edge - FIRST_EDGE
    times = np.arange(0.0, READ_EDGE + 0.1e-9 + step / 2, step)
    if time[0] > shift or time[-1] < shift + times[-1]:
        raise edges.MeasureError("the tail run does not hold the last strong burst and the edge after it")
    reference = float(np.interp(edge + period, time, shifted))
    return times, np.interp(times + shift, time, shifted) - reference


def strong_levels_text(times, levels):
    """PWL sources of the strong deck, around the parameters vcm and vd."""
    lines = []
    for name, sign in (("levelp", "+"), ("leveln", "-")):
        lines.append(f"v{name} {name} 0 pwl(")
        lines += [f"+ {instant:.6g} {{vcm{sign}(vd+{level:.7g})/2}}" for instant, level in zip(times, levels)]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def strong_trip(log_text):
    found = STRONG_TRIP.findall(log_text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} strong trip point lines in a comparator log")
    value, wrong = found[0]
    if float(wrong) != 0:
        raise BenchError(f"{wrong} first decisions after a strong burst were not one")
    return float(value) * 1e-3


def strong_memory(after_one, after_strong, pole, sample_delay):
    """What a strong burst leaves at the next decision, from the trip points after it and after the
    small one, whose own residual through the pole is added back."""
    share = math.exp(-2 * math.pi * pole * (READ_EDGE + sample_delay - SMALL_STEP))
    return after_one - after_strong + SMALL_ONE * share


def fit_limit(memory, params, amplitude=STRONG):
    """preamp_limit at which the model keeps the given memory one period after its own strong burst."""
    linear = 10 * (abs(params["shift_offset"]) + params["shift_gain"]
                   * squarer_drive(amplitude, params["squarer_gain"], params["squarer_knee"]))
    lowest = 1e-4
    most = model.burst_memory(params, amplitude, linear)
    least = model.burst_memory(params, amplitude, lowest)
    if not least < memory < most:
        raise BenchError(f"a strong burst leaves {memory * 1e3:.3f} mV, outside the model's "
                         f"{least * 1e3:.3f} to {most * 1e3:.3f} mV")
    return brentq(lambda limit: model.burst_memory(params, amplitude, limit) - memory, lowest, linear,
                  xtol=1e-9)


def interior(low, high, count):
    return [low + (high - low) * k / (count + 1) for k in range(1, count + 1)]


def walk_points(low, high, verified, resolution, count):
    """The next count amplitudes a resolution apart: up from the highest failure while nothing decodes,
    down from the least decoding amplitude while nothing fails, and none once both are known."""
    if not verified:
        return sorted({min(low + k * resolution, high) for k in range(1, count + 1)})
    if low > 0:
        return []
    return [amplitude for amplitude in (high - k * resolution for k in range(count, 0, -1))
            if amplitude > resolution * 1e-6]


def least_decoding(trial, high=HIGHEST, resolution=RESOLUTION, count=ROUND, first=None, walk=False):
    """Bracket the least decoding amplitude in rounds of count trials, to within resolution.

    No burst decodes a pattern with ones, so zero is the failing end. The first round tries the
    given amplitudes, or else the top and the points below it. With walk, a first round that does
    not bracket the threshold is followed by rounds that step a resolution at a time from it, so a
    close guess never costs a round spread over the whole range. Returns the failing and decoding
    ends and every trial.
    """
    low, verified, tried = 0.0, False, {}
    while not verified or high - low > resolution * (1 + 1e-9):
        steps = walk_points(low, high, verified, resolution, count) if walk and tried else []
        if first:
            points, first = sorted(first), None
            if not (0 < points[0] and points[-1] <= high):
                raise BenchError(f"first amplitudes {points} outside 0 to {high:g} V")
        elif steps:
            points = steps
        elif verified:
            points = interior(low, high, count)
        else:
            points = interior(low, high, count - 1) + [high]
        results = trial(points)
        if len(results) != len(points):
            raise BenchError(f"{len(results)} results for {len(points)} amplitudes")
        tried.update(zip(points, (bool(result) for result in results)))
        ordered = sorted(tried.items())
        passing = [amplitude for amplitude, decoded in ordered if decoded]
        failing = [amplitude for amplitude, decoded in ordered if not decoded]
        if passing:
            failing_above = [amplitude for amplitude in failing if amplitude > passing[0]]
            if failing_above:
                raise BenchError(f"{failing_above[0] * 1e3:.3f} mV fails above {passing[0] * 1e3:.3f} mV, "
                                 "so decoding is not monotonic in amplitude")
            high, verified = passing[0], True
        elif high in tried:
            raise BenchError(f"no amplitude up to {high * 1e3:g} mV decodes")
        low = max([0.0] + failing)
    return low, high, tried


def around(guess, resolution=RESOLUTION, count=ROUND):
    """count amplitudes a resolution apart, centred on a guess."""
    return [guess + (k - (count - 1) / 2) * resolution for k in range(count)]


def chosen_code(root=model.ROOT):
    """The threshold code that the product holds at every corner, from benches/code.inc."""
    return threshold_code((Path(root) / "benches" / "code.inc").read_text())


def threshold_code(text):
    found = CODE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} code parameters in benches/code.inc")
    code = int(found[0])
    if not 0 < code < 16:
        raise BenchError(f"code {code} gives no trip-point step")
    return code


def step_crossings(log_text):
    found = CROSSING.findall(log_text)
    if sorted(below for below, _ in found) != sorted(STEPS):
        raise BenchError(f"step crossings {found} in a comparator log")
    return {STEPS[below]: float(value) * 1e-12 for below, value in found}


def trips_after(log_text, previous=(0, 1)):
    """Trip points after each previous decision, each bisected with its first decision as intended."""
    found = TRIP_AFTER.findall(log_text)
    if sorted(int(decision) for decision, _, _ in found) != sorted(previous):
        raise BenchError(f"trip point lines {found} in a comparator log")
    trips = {}
    for decision, value, wrong in found:
        if float(wrong) != 0:
            raise BenchError(f"{wrong} first decisions were not {decision} while the trip point after {decision} was bisected")
        trips[int(decision)] = float(value) * 1e-3
    return trips


def code_runs(log_text, before, after, extras):
    """Trip points of one code deck: at the final code held and one step after the first edge, for each read,
    and with extras the delay from the clock edge to the buffered code pin and the pedestal's trip point."""
    expected = {(start, after, reads) for start in (before, after) for reads in READS}
    trips = {}
    for start, end, reads, value, wrong in CODE_TRIP.findall(log_text):
        numbers = [float(text) for text in (start, end, reads)]
        key = tuple(round(number) for number in numbers)
        if numbers != list(key) or key not in expected or key in trips:
            raise BenchError(f"unexpected code trip line for {start} to {end}, read {reads}")
        if float(wrong) != 0:
            raise BenchError(f"{wrong} earlier decisions were not zero from code {start} to {end}, read {reads}")
        trips[key] = float(value) * 1e-3
    if set(trips) != expected:
        raise BenchError(f"code trip lines for {sorted(expected - set(trips))} missing in the code log")

    delays = CODE_DELAY.findall(log_text)
    pedestals = PEDESTAL_TRIP.findall(log_text)
    found = len(trips) + len(delays) + len(pedestals)
    if len(CODE_LINE.findall(log_text)) != found:
        raise BenchError("garbled code line in the code log")
    if len(delays) != int(extras) or len(pedestals) != int(extras):
        raise BenchError(f"{len(delays)} code delay and {len(pedestals)} pedestal lines in the code log")
    if not extras:
        return trips, None, None
    delay = float(delays[0]) * 1e-12
    if not 0 < delay < 2e-9:
        raise BenchError(f"code delay {delay:g} s")
    value, wrong = pedestals[0]
    if float(wrong) != 0:
        raise BenchError(f"{wrong} earlier decisions were not zero with the pedestal")
    return trips, delay, float(value) * 1e-3


def step_residuals(trips):
    """Stepped trip point less the held one at the same read, named by direction and read."""
    residuals = {}
    for (start, end, reads), value in trips.items():
        if start != end:
            name = f"{'fall' if start > end else 'rise'}{reads}"
            residuals[(name, start, end, reads)] = value - trips[(end, end, reads)]
    return residuals


def units(code, pedestal):
    return code + (PEDESTAL_UNITS if pedestal else 0)


def bias_response(age, pole, bias_time):
    """The pole's response, age after its start, to a unit exponential of the bias line."""
    own, decay = 2 * math.pi * pole, 1 / bias_time
    if abs(own - decay) < 1e-9 * own:
        return own * age * math.exp(-own * age)
    return own / (own - decay) * (math.exp(-decay * age) - math.exp(-own * age))


def threshold_term(params, settled, steps, instant):
    """The model's threshold term at instant, from a settled (code, pedestal) and steps (start, code, pedestal)
    in time order, each start being the instant at which the switches move."""
    own = 2 * math.pi * params["comparator_pole"]
    goal = lambda code, pedestal: params["trip_step"] * code + (params["pedestal_offset"] if pedestal else 0.0)
    total = previous = goal(*settled)
    previous_units, bias, since = units(*settled), 0.0, None
    for start, code, pedestal in steps:
        if start > instant:
            break
        following = goal(code, pedestal)
        if since is not None:
            bias *= math.exp(-(start - since) / params["bias_time"])
        kicked = bias + params["bias_kick"] * (previous_units - units(code, pedestal))
        age = instant - start
        total += ((following - previous) * (1 - math.exp(-own * age))
                  - (following * kicked - previous * bias) * bias_response(age, params["comparator_pole"],
                                                                           params["bias_time"]))
        previous, previous_units, bias, since = following, units(code, pedestal), kicked, start
    return total


def model_step_residual(params, before, after, reads, period=PERIOD):
    """What is left of a code step, made at the first edge, at the decision reads periods later."""
    instant = reads * period + params["sample_delay"]
    term = threshold_term(params, (before, False), [(params["code_delay"], after, False)], instant)
    return term - params["trip_step"] * after


def fit_bias(residuals, params, period=PERIOD, times=BIAS_TIMES):
    """bias_kick and bias_time that bring the model's step residuals nearest the transistors', by least squares.

    residuals maps (name, before, after, reads) to the transistor residual. The model is linear in bias_kick,
    so each trial bias_time gets its best kick directly.
    """
    if len({reads for _, _, _, reads in residuals}) < 2:
        raise BenchError("the bias line needs code steps read at two different edges")
    cases = sorted(residuals)
    measured = np.array([residuals[case] for case in cases])

    def parts(log_time):
        trial = {**params, "bias_time": math.exp(log_time)}
        plain = np.array([model_step_residual({**trial, "bias_kick": 0.0}, *case[1:], period) for case in cases])
        unit = np.array([model_step_residual({**trial, "bias_kick": 1.0}, *case[1:], period) for case in cases])
        return plain, unit - plain

    def solved(log_time):
        plain, unit = parts(log_time)
        weight = float(unit @ unit)
        if not weight > 0:
            raise BenchError("the code steps switch no units")
        kick = float(unit @ (measured - plain)) / weight
        return kick, float(np.sum((plain + kick * unit - measured) ** 2))

    grid = np.linspace(math.log(times[0]), math.log(times[1]), 241)
    costs = [solved(log_time)[1] for log_time in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise BenchError(f"the bias-line time constant lies at the end of {times[0]:g} to {times[1]:g} s")
    found = minimize_scalar(lambda log_time: solved(log_time)[1], bounds=(grid[best - 1], grid[best + 1]),
                            method="bounded", options={"xatol": 1e-6})
    return solved(found.x)[0], math.exp(found.x)


def decision_figures(log_text):
    """Trip points after zeros and after ones, and the slower decision time, of the decision deck."""
    found = {}
    for name in DECISION_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.M)
        if len(values) != 1:
            raise BenchError(f"{len(values)} {name} lines in a decision log")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{name}: {values[0]!r} is not a number") from None
    return found["trip_after_zero_mv"] * 1e-3, found["trip_after_one_mv"] * 1e-3, found["tdec_ns"] * 1e-9


class Bench:
    def __init__(self, folder, root, common, supply):
        self.folder, self.root, self.common, self.supply = folder, root, common, supply

    def frontend(self):
        run_deck(self.folder, "frontend", ["romslicer sensitivity, front end", *self.common,
                                           f".include {self.root / 'benches' / 'sensitivity_frontend.cir'}"])
        names = ["pins", "squarer", "shifted", "common"]
        time, wave = waveform.read_wrdata(self.folder / "frontend.txt", names)
        return frontend_parameters(time, *(wave[name] for name in names))

    def tail(self):
        """Whole chain through a stretch of strong bursts and the quiet edges after it."""
        folder = self.folder / "tail"
        folder.mkdir(exist_ok=True)
        run_deck(folder, "tail", ["romslicer sensitivity, tail after strong bursts", *self.common,
                                  f".csparam strong={STRONG:.6g}",
                                  f".include {self.root / 'benches' / 'sensitivity_tail.cir'}"])
        names = ["pins", "squarer", "shifted"]
        time, wave = waveform.read_wrdata(folder / "tail.txt", names)
        return time, wave

    def strong(self, common, times, levels):
        """Trip point at the edge after the last strong burst of the tail run, fed to the comparator."""
        folder = self.folder / "strong"
        folder.mkdir(exist_ok=True)
        (folder / "strong_levels.inc").write_text(strong_levels_text(times, levels))
        log = run_deck(folder, "strong", [
            "romslicer sensitivity, comparator after a strong burst", *self.common,
            f".include {folder / 'strong_levels.inc'}",
            f".include {self.root / 'benches' / 'sensitivity_strong.cir'}",
            f".param vcm={common:.6g}"])
        return strong_trip(log)

    def decision(self, code):
        """The decision bench's own deck at one code: its trip points and the slower decision time."""
        name = f"decision_code{code}"
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        deck = (self.root / "benches" / "decision.sp").read_text().splitlines()
        own = [line for line in deck[1:] if line.strip() not in (".include cells/comparator.sp", ".end")]
        at = own.index(".include benches/comparator_tb.inc") + 1
        log = run_deck(folder, name, [f"romslicer sensitivity, decision at code {code}", *self.common,
                                      *own[:at], f".param code={code}", *own[at:]])
        return decision_figures(log)

    def sampler(self, code, common, crossings):
        """Trip point after a zero through the level-shift network at the chain's common mode, and with
        crossings the trip point after a one and the step crossings that start from it."""
        name = f"sampler_code{code}"
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        log = run_deck(folder, name, [
            f"romslicer sensitivity, comparator at code {code}", *self.common,
            f".include {self.root / 'benches' / 'sensitivity_comparator.cir'}",
            f".param code={code} vcm={common:.6g}", f".csparam crossings={int(crossings)}"])
        return trips_after(log, (0, 1) if crossings else (0,)), step_crossings(log) if crossings else {}

    def code(self, deck, common, process):
        """One code-path deck of CODE_DECKS: its trip points, and with extras the code delay and the pedestal."""
        if process not in CLOCK_TO_Q:
            raise BenchError(f"no flip-flop delay for process {process!r}")
        before, after, lead, extras = CODE_DECKS[deck]
        name = f"code_{deck}"
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        log = run_deck(folder, name, [
            f"romslicer sensitivity, code path, {deck}", *self.common, *self.stdcells(),
            f".include {self.root / 'benches' / 'sensitivity_code.cir'}",
            f".param vcm={common:.6g} clocktoq={CLOCK_TO_Q[process]:.4g}",
            f".param stepfrom={before} stepto={after} lead={lead:.6g} extras={int(extras)}"])
        return code_runs(log, before, after, extras)

    def stdcells(self):
        """The kit's standard-cell netlist, unless the header already brings it."""
        header = "\n".join(self.common)
        if "sg13g2_stdcell" in header:
            return []
        return [f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}"]

    def chain(self, amplitude):
        name = f"chain_{amplitude * 1e6:.0f}uv"
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        run_deck(folder, name, [
            f"romslicer sensitivity, whole chain at {amplitude * 1e3:.3f} mV", *self.common,
            f".csparam target={amplitude:.6g}",
            f".include {self.root / 'benches' / 'sensitivity_chain.cir'}"])
        time, wave = waveform.read_wrdata(folder / "chain.txt", ["v(clk)", "v(q)", "v(qb)"])
        bits = stimulus.LEVEL_BITS
        decided = edges.decide_bits(time, wave["v(clk)"], wave["v(q)"], wave["v(qb)"], len(bits), self.supply)
        return edges.bit_errors(decided, bits, 1) == 0


def write_parameters(path, values):
    if set(values) != set(model.NAMES):
        raise BenchError(f"parameters {sorted(values)} do not match the model's names")
    lines = ["# generated by python3 -m measure.sensitivity from the block runs of this folder",
             "# noise is 0 here because the transistor runs it is compared with are noiseless"]
    lines += [f"{name} {values[name]:.8g}" for name in model.NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def block_parameters(bench, code, process):
    """The model's parameters from the block runs of one corner, with the figures behind them printed."""

    # block runs, side by side once the front end gives its common mode
    def sampler(at_code, crossings, front):
        return bench.sampler(at_code, front.result()["common"], crossings)

    def code_path(deck, front):
        return bench.code(deck, front.result()["common"], process)

    def strong(front, tail):
        time, wave = tail.result()
        return bench.strong(front.result()["common"], *strong_levels(time, wave["shifted"], stimulus.STRETCH_BITS))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        stretch = pool.submit(bench.tail)
        frontend = pool.submit(bench.frontend)
        chosen = pool.submit(sampler, code, True, frontend)
        lowest = pool.submit(sampler, 0, False, frontend)
        coded = {deck: pool.submit(code_path, deck, frontend) for deck in CODE_DECKS}
        decision = pool.submit(bench.decision, code)
        after_strong = pool.submit(strong, frontend, stretch)
        front = frontend.result()
        (trips, crossings), (zero_code, _) = chosen.result(), lowest.result()
        code_trips = {}
        for deck, future in coded.items():
            found, delay, pedestal = future.result()
            code_trips.update(found)
            if CODE_DECKS[deck][3]:
                code_delay, pedestal_trip = delay, pedestal
        residuals = step_residuals(code_trips)
        decision_zero, decision_one, decision_time = decision.result()
        stretch_time, stretch_wave = stretch.result()
        strong_trip_point = after_strong.result()
    tau, sample_delay = comparator_dynamics(crossings)
    trip, offset = trips[0], zero_code[0]
    step = (trip - offset) / code

    parameters = {
        "squarer_gain": front["squarer_gain"],
        "squarer_knee": front["squarer_knee"],
        "squarer_pole": front["squarer_pole"],
        "shift_gain": front["shift_gain"],
        "shift_offset": front["shift_offset"],
        "trip_offset": offset,
        "trip_step": step,
        "trip_memory": trips[1] - trips[0],
        "comparator_pole": 1 / (2 * math.pi * tau),
        "sample_delay": sample_delay,
        "decision_time": decision_time,
        "noise": 0.0,
        "pedestal_offset": pedestal_trip - offset,
        "code_delay": code_delay,
    }
    parameters["bias_kick"], parameters["bias_time"] = fit_bias(residuals, parameters)

    # The front end's tail, fitted to what the model's own squarer leaves the reads, and the limit that
    # leaves the model the transistors' memory of a strong burst.
    bits = stimulus.STRETCH_BITS
    last = max(index for index, bit in enumerate(bits) if bit) * PERIOD
    pins = amplitude_over(stretch_time, stretch_wave["pins"], (last + 0.5e-9, last + BURST - 0.1e-9))
    strong_drive = squarer_drive(pins, front["squarer_gain"], front["squarer_knee"])
    steps = burst_steps(bits, strong_drive)
    instants, tail = tail_reads(stretch_time, stretch_wave["shifted"], bits)
    residual = front["shift_gain"] * tail_memory(steps, 1 / (2 * math.pi * front["squarer_pole"]), instants)
    parameters["tail_gain"], parameters["tail_time"] = fit_tail(instants, np.asarray(tail) - residual, steps,
                                                                front["shift_gain"])
    modelled_tail = residual + parameters["tail_gain"] * front["shift_gain"] * tail_memory(
        steps, parameters["tail_time"], instants)
    memory = strong_memory(trips[1], strong_trip_point, parameters["comparator_pole"], sample_delay)
    parameters["preamp_limit"] = fit_limit(memory, parameters, pins)
    strong_times, strong_wave = strong_levels(stretch_time, stretch_wave["shifted"], bits)
    print(f"squarer_gain = {front['squarer_gain']:.4f}")
    print(f"squarer_knee_mv = {front['squarer_knee'] * 1e3:.3f}")
    print(f"squarer_pole_mhz = {front['squarer_pole'] * 1e-6:.1f}")
    print(f"shift_gain = {front['shift_gain']:.4f}")
    print(f"shift_offset_mv = {front['shift_offset'] * 1e3:.3f}")
    print(f"common_v = {front['common']:.4f}")
    print(f"trip_mv = {trip * 1e3:.3f}")
    print(f"trip_after_one_mv = {trips[1] * 1e3:.3f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"comparator_pole_mhz = {parameters['comparator_pole'] * 1e-6:.1f}")
    print(f"sample_delay_ps = {sample_delay * 1e12:.1f}")
    print(f"decision_trip_after_zero_mv = {decision_zero * 1e3:.3f}")
    print(f"decision_trip_after_one_mv = {decision_one * 1e3:.3f}")
    print(f"decision_ns = {decision_time * 1e9:.4f}")
    print(f"pedestal_mv = {parameters['pedestal_offset'] * 1e3:.3f}")
    print(f"pedestal_codes = {parameters['pedestal_offset'] / -step:.3f}")
    print(f"code_delay_ps = {code_delay * 1e12:.1f}")
    print(f"bias_kick_pct = {parameters['bias_kick'] * 100:.4f}")
    print(f"bias_time_ns = {parameters['bias_time'] * 1e9:.3f}")
    print(f"strong_pins_mv = {pins * 1e3:.2f}")
    print(f"strong_level_mv = {np.interp(FIRST_EDGE, strong_times, strong_wave) * 1e3:.2f}")
    print(f"model_strong_level_mv = {(front['shift_gain'] * strong_drive + front['shift_offset']) * 1e3:.2f}")
    for edge, (measured, modelled) in enumerate(zip(tail, modelled_tail), 1):
        if edge <= 4:
            print(f"tail_edge{edge}_mv = {measured * 1e3:.4f}")
            print(f"model_tail_edge{edge}_mv = {modelled * 1e3:.4f}")
    print(f"tail_gain_pct = {parameters['tail_gain'] * 100:.4f}")
    print(f"tail_time_ns = {parameters['tail_time'] * 1e9:.3f}")
    print(f"strong_trip_mv = {strong_trip_point * 1e3:.3f}")
    print(f"strong_memory_mv = {memory * 1e3:.3f}")
    print(f"preamp_limit_mv = {parameters['preamp_limit'] * 1e3:.2f}")
    worst = 0.0
    for name, before, after, reads in sorted(residuals, key=lambda case: case[0]):
        measured = residuals[(name, before, after, reads)]
        modelled = model_step_residual(parameters, before, after, reads)
        worst = max(worst, abs(modelled - measured))
        print(f"code_{name}_mv = {measured * 1e3:.3f}")
        print(f"model_code_{name}_mv = {modelled * 1e3:.3f}")
    print(f"model_code_error_mv = {worst * 1e3:.3f}")
    return parameters


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    supply = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()
    code = chosen_code(root)
    common = [f".include {header}", f".include {netlist}", *cell_includes(root, netlist)]
    bench = Bench(folder, root, common, supply)
    parameters = block_parameters(bench, code, os.environ["SIGNOFF_PROCESS"])
    parameters_path = folder / "model.params"
    write_parameters(parameters_path, parameters)

    # the model, bisected in rounds from the top
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model.compile_bench(model_folder)
    model_low, model_high, _ = least_decoding(
        lambda points: [model.decodes(parameters_path, amplitude, model_folder, code) for amplitude in points])

    # The whole chain is tried first at the model's figure and a millivolt below it, which brackets
    # the threshold when the two agree. Otherwise it steps a millivolt at a time from there, so the
    # figure rests on transistor runs alone.
    first = [model_high - RESOLUTION, model_high]
    with ThreadPoolExecutor(max_workers=len(first)) as pool:
        low, high, tried = least_decoding(lambda points: list(pool.map(bench.chain, points)),
                                          count=len(first), first=first, walk=True)
    print(f"transistor_runs = {len(tried)}")
    print(f"transistor_fail_mv = {low * 1e3:.3f}")
    print(f"transistor_mv = {high * 1e3:.3f}")
    print(f"model_fail_mv = {model_low * 1e3:.3f}")
    print(f"model_mv = {model_high * 1e3:.3f}")
    print(f"error_pct = {abs(model_high - high) / high * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BenchError, edges.MeasureError, waveform.WaveformError,
            model.ModelError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
