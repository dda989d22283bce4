"""Figures that a bench echoes into its ngspice log."""

import re

CARRIER = re.compile(r"^carrier (\S+) Hz, pins (\S+) mV peak: squarer (\S+) mV, level shift (\S+) mV")


class LogError(ValueError):
    pass


def flatness_points(log_text):
    """Carrier frequency (GHz) and squarer DC output (mV) from a flatness run log."""
    points = [(float(match[1]) / 1e9, float(match[3]))
              for match in (CARRIER.match(line) for line in log_text.splitlines()) if match]
    if len(points) < 2:
        raise LogError("fewer than two carrier lines in the flatness log")
    return points


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """The numbers printed as 'name = value' for each of names; the last one printed wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise LogError(f"{match[1]}: {match[2]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LogError(f"no {', '.join(missing)} in the log")
    return found
