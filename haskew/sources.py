"""Piecewise-linear bench sources for bit streams and codes."""

import numpy as np

# A pwl or pulse source sets a breakpoint at each corner of every edge, and ngspice cuts its step to
# a tenth of the gap to the next breakpoint after each one, so the sources of a long deck can be
# given as behavioural sources, which set none. Their pwl() extends its last segment past its last
# point, so each ends on a level held to HOLD_S.
HOLD_S = 1.0


def bit_times(bits, t_first, ui, edge):
    """Corner points of an NRZ waveform: each change starts at its bit boundary and takes one edge time."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not 0 < edge < ui:
        raise ValueError("the edge time must lie between 0 and one UI")
    points = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = t_first + k * ui
            points += [(start, bits[k - 1]), (start + edge, bits[k])]
    return points


def pwl(name, node, bits, t_first, ui, edge, low, high, resistance, reference="0", breakpoints=True):
    """A voltage source with a series resistor, as ngspice lines; without breakpoints a behavioural
    source with the same corners."""
    points = [(t, low if level == 0 else high) for t, level in bit_times(bits, t_first, ui, edge)]
    if not breakpoints:
        return behavioural(name, node, points, resistance, reference)
    body = " ".join(f"{t:.6e} {value}" for t, value in points)
    return [f"v{name} {name}_src {reference} pwl(", *_wrap(body), "+ )", f"r{name} {name}_src {node} {resistance}"]


def behavioural(name, node, points, resistance, reference="0"):
    """A behavioural source through the given (time, value) corners, then its last value held."""
    times = [t for t, _ in points]
    if not points or np.any(np.diff(times) <= 0) or times[-1] >= HOLD_S:
        raise ValueError(f"the corners of {name} must rise in time and end before {HOLD_S} s")
    corners = [*points, (HOLD_S, points[-1][1])]
    body = ", ".join(f"{t:.6e},{value}" for t, value in corners)
    return [f"b{name} {name}_src {reference} v = pwl(time,", *_wrap(body), "+ )", f"r{name} {name}_src {node} {resistance}"]


def clock(name, node, low, high, period, edge, resistance, reference="0", breakpoints=True):
    """A square clock from low, rising at every whole period and falling half a period later, each
    edge one edge time long; without breakpoints a behavioural source on the time within the period."""
    if not 0 < edge < period / 2:
        raise ValueError("the edge time must lie between 0 and half a period")
    if breakpoints:
        return [f"v{name} {name}_src {reference} pulse({low} {high} 0 {edge} {edge} {period / 2 - edge} {period})",
                f"r{name} {name}_src {node} {resistance}"]
    corners = ((0, low), (edge, high), (period / 2, high), (period / 2 + edge, low), (period, low))
    body = ", ".join(f"{t:.6e},{value}" for t, value in corners)
    return [f"b{name} {name}_src {reference} v = pwl(time - {period:.6e} * floor(time / {period:.6e}), {body})",
            f"r{name} {name}_src {node} {resistance}"]


def pwl_at(name, node, levels, times, edge, resistance, reference="0"):
    """A source that holds levels[0] and moves to levels[k] over one edge time from times[k - 1]."""
    if len(times) != len(levels) - 1 or np.any(np.diff(times) <= edge):
        raise ValueError("each level after the first needs its own time, each more than an edge after the last")
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(times[k - 1], levels[k - 1]), (times[k - 1] + edge, levels[k])]
    body = " ".join(f"{t:.6e} {value}" for t, value in points)
    return [f"v{name} {name}_src {reference} pwl(", *_wrap(body), "+ )", f"r{name} {name}_src {node} {resistance}"]


def level(name, node, value, resistance, reference="0"):
    """A static code bit through its source resistance."""
    return [f"v{name} {name}_src {reference} dc {value}", f"r{name} {name}_src {node} {resistance}"]


def _wrap(text, width=100):
    words, lines, line = text.split(), [], ""
    for word in words:
        if len(line) + len(word) > width:
            lines.append("+ " + line)
            line = ""
        line += word + " "
    if line:
        lines.append("+ " + line)
    return lines
