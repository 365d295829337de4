"""Piecewise-linear bench sources for bit streams and codes."""

import numpy as np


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


def pwl(name, node, bits, t_first, ui, edge, low, high, resistance, reference="0"):
    """A voltage source with a series resistor, as ngspice lines."""
    points = bit_times(bits, t_first, ui, edge)
    body = " ".join(f"{t:.6e} {low if level == 0 else high}" for t, level in points)
    wrapped = _wrap(body)
    return [f"v{name} {name}_src {reference} pwl(", *wrapped, "+ )", f"r{name} {name}_src {node} {resistance}"]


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
