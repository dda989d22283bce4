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
