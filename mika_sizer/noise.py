"""Transient noise sources"""

import math
import re

import numpy as np

from . import kit, ngspice

# An edge on a trnoise sample instant stops the PSP model with "Timestep too small", and 13 ps off cures it
LEAST_CLEARANCE_S = 10e-12

_PULSE = re.compile(r"(?im)^\s*[vi]\w*\s+\S+\s+\S+\s+(?:dc\s+\S+\s+)?pulse\s*\(([^)]*)\)")


class NoiseError(ValueError):
    """A density, step, edge or sample set that cannot size, place or judge a trnoise source."""


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{what} must be a number above zero, not {value!r}")
    return float(value)


def read_density(text, name):
    """One-sided density in V^2/Hz of a figure that ngspice printed in V/sqrt(Hz)."""
    try:
        value = ngspice.figures(text, [name])[name]
    except ngspice.FigureError as error:
        raise NoiseError(f"noise density {error}") from None
    if value <= 0:
        raise NoiseError(f"noise density {name} is {value:g} V/sqrt(Hz), not above zero")
    return value * value


def amplitude(density, step):
    """rms amplitude of a trnoise source with a new value every STEP seconds and a white one-sided DENSITY.

    ngspice interpolates linearly between the values, so below 1/(2 step) the one-sided density is
    2 amplitude^2 step.
    """
    density = _positive(density, "the one-sided noise density")
    step = _positive(step, "the trnoise step")
    return math.sqrt(density / (2 * step))


def pulse_edges(text, stop):
    """Start and end of every ramp of the deck's pulse sources up to STOP seconds."""
    stop = _positive(stop, "the stop time")
    edges = []
    for match in _PULSE.finditer(text):
        words = match[1].replace(",", " ").split()
        if len(words) != 7:
            raise NoiseError(f"pulse({match[1]}) needs all seven values, so its edges are known")
        try:
            _, _, delay, rise, fall, width, period = (kit.parse_number(word) for word in words)
        except (KeyError, ValueError):
            raise NoiseError(f"pulse({match[1]}) holds a value that is not a number") from None
        if period <= 0 or rise < 0 or fall < 0 or width < 0 or delay < 0:
            raise NoiseError(f"pulse({match[1]}) has a negative time or no period")
        start = delay
        while start <= stop:
            edges += [time for time in (start, start + rise, start + rise + width, start + rise + width + fall)
                      if time <= stop]
            start += period
    if not edges:
        raise NoiseError("the deck holds no pulse source before the stop time, so no edge was checked")
    return edges


def clearance(edges, step):
    """Least distance in seconds from an edge to the trnoise grid of STEP."""
    step = _positive(step, "the trnoise step")
    if not edges:
        raise NoiseError("no edge to check against the trnoise grid")
    return min(abs(edge - round(edge / step) * step) for edge in edges)


def check_edges(edges, step, least=LEAST_CLEARANCE_S):
    """Refuse an edge within LEAST of a trnoise sample instant."""
    found = clearance(edges, step)
    if found < least:
        worst = min(edges, key=lambda edge: abs(edge - round(edge / step) * step))
        raise NoiseError(f"an edge at {worst * 1e9:.6g} ns sits {found * 1e12:.3g} ps from the {step * 1e9:g} ns "
                         f"trnoise grid, nearer than {least * 1e12:g} ps")
    return found


def spread(samples):
    """Standard deviation about the mean of one sample per readout, and its own standard error.

    The error 1/sqrt(2 (n - 1)) of the relative spread holds for independent normal samples.
    """
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise NoiseError(f"{values.size} readouts give no spread")
    if not np.all(np.isfinite(values)):
        raise NoiseError("a readout is not a number")
    sigma = float(np.std(values, ddof=1))
    return sigma, sigma / math.sqrt(2 * (values.size - 1))
