"""Eye width and height at the slicer reference from a simulated waveform."""

from dataclasses import dataclass

import numpy as np

MIN_BITS = 8


@dataclass(frozen=True)
class EyeFigures:
    width_ui: float
    height_mv: float
    centre_ui: float
    crossings: int


def eye_at_vref(time_s, volts, vref, ui_s, bits, t_first_s):
    """Eye width at vref and eye height about vref of a waveform carrying `bits`.

    bits[k] is taken to occupy [t_first_s + k * ui_s, t_first_s + (k + 1) * ui_s).
    The eye centre is found from the vref crossings folded into one UI, so it
    may sit anywhere in that slot, up to half a UI either way of its middle.
    centre_ui is that phase from the slot start. Width is the largest open
    part of the UI between crossings. Height is twice the smaller margin from
    vref (lowest one above it, highest zero below it) at the centre, and goes
    negative when the eye is closed. Time steps need not be uniform, and the
    waveform may be cut at the slot ends as long as it holds every centre.
    """
    time = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits)
    ui = float(ui_s)
    vref = float(vref)
    start = float(t_first_s)

    # check inputs
    if time.ndim != 1 or volts.ndim != 1 or time.size != volts.size:
        raise ValueError("time_s and volts must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError("the waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("the waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time_s must be strictly increasing")
    if not (np.isfinite(ui) and ui > 0 and np.isfinite(vref) and np.isfinite(start)):
        raise ValueError("ui_s, vref and t_first_s must be finite, ui_s positive")
    if bits.ndim != 1 or bits.size < MIN_BITS:
        raise ValueError(f"at least {MIN_BITS} bits are needed")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    end = start + bits.size * ui
    if time[0] >= start + ui or time[-1] <= end - ui:
        raise ValueError("the bit slots run outside the waveform")

    # vref crossings inside the bit slots
    above = volts >= vref
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (vref - volts[index]) / (volts[index + 1] - volts[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    crossing = crossing[(crossing >= start) & (crossing <= end)]
    if crossing.size == 0:
        raise ValueError("the waveform never crosses vref within the bit slots")

    # largest open arc, wrapping round the UI
    phase = np.sort(((crossing - start) / ui) % 1.0)
    gap = np.diff(np.append(phase, phase[0] + 1.0))
    widest = int(np.argmax(gap))
    width = float(gap[widest])
    centre = float((phase[widest] + 0.5 * width) % 1.0)

    # height at the centre
    when = start + (np.arange(bits.size) + centre) * ui
    if when[0] < time[0] or when[-1] > time[-1]:
        raise ValueError("the bit slots run outside the waveform")
    sample = np.interp(when, time, volts)
    ones = sample[bits == 1]
    zeros = sample[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("bits must hold both ones and zeros")
    margin = min(ones.min() - vref, vref - zeros.max())

    return EyeFigures(
        width_ui=width,
        height_mv=float(2e3 * margin),
        centre_ui=centre,
        crossings=int(crossing.size),
    )
