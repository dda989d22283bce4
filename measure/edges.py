"""Crossings, bit decisions and ripple."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Times where value crosses level, by linear interpolation; direction +1 rising, -1 falling."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def decide_bits(time, clock, q, qb, count, supply, before=50e-12):
    """Read q and qb just before each rising clock edge after the first.

    Bit k is decided at edge k and read just before edge k + 1.  A read where
    q and qb agree is returned as None.
    """
    edges = crossings(time, clock, supply / 2, 1)
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} rising clock edges, need {count + 1}")
    bits = []
    for edge in edges[1:count + 1]:
        high = level_at(time, q, edge - before) > supply / 2
        high_complement = level_at(time, qb, edge - before) > supply / 2
        bits.append(int(high) if high != high_complement else None)
    return bits


def bit_errors(decided, expected, skip):
    """Errors over expected[skip:]; an undecided bit counts as an error."""
    if len(decided) != len(expected):
        raise MeasureError(f"{len(decided)} decisions for {len(expected)} bits")
    if not 0 <= skip < len(expected):
        raise MeasureError("nothing left to check")
    return sum(1 for got, want in zip(decided[skip:], expected[skip:]) if got != want)


def ripple_db(levels):
    """Spread of positive levels, 20 log10(max / min)."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise MeasureError("need two levels or more")
    if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise MeasureError("levels must be positive and finite")
    return float(20 * np.log10(levels.max() / levels.min()))
