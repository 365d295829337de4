"""Bit comparison of the two slicer paths against the sent stream."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class PathComparison:
    rise_errors: int
    fall_errors: int
    bits_compared: int
    path_bits: int
    offset: int
    rise_first: bool


def compare_paths(sent, rise, fall, lead_in=40, compared=254, max_offset=64):
    """Errors of the rising and falling slicer paths over one window of line bits.

    The two paths are interleaved back into line order (r0 f0 r1 f1 ... when
    rise_first, else f0 r0 f1 r1 ...), and received bit j is compared with
    sent[j + offset]. One offset and one order hold for both paths, chosen
    for the fewest errors in total, so a path that slipped against the other
    shows its errors instead of being aligned away. Note that a slip of one
    bit on one path gives the same stream as the other order. The window is
    sent[lead_in:lead_in + compared], and offsets from -max_offset to
    +max_offset are tried wherever the received bits cover all of it.
    """
    sent = _bits(sent, "sent")
    rise = _bits(rise, "rise")
    fall = _bits(fall, "fall")
    lead_in, compared, max_offset = int(lead_in), int(compared), int(max_offset)
    if lead_in < 0 or compared < 2 or max_offset < 0:
        raise ValueError("lead_in and max_offset must not be negative, compared at least 2")
    if sent.size < lead_in + compared:
        raise ValueError("sent stream is shorter than lead-in and window")
    window = sent[lead_in:lead_in + compared]

    # search both orders and every offset
    pairs = min(rise.size, fall.size)
    best = None
    for rise_first in (True, False):
        leading, trailing = (rise, fall) if rise_first else (fall, rise)
        stream = np.empty(2 * pairs, dtype=np.uint8)
        stream[0::2] = leading[:pairs]
        stream[1::2] = trailing[:pairs]
        for offset in range(-max_offset, max_offset + 1):
            first = lead_in - offset
            if first < 0 or first + compared > stream.size:
                continue
            errors = stream[first:first + compared] != window
            rank = (int(errors.sum()), abs(offset), not rise_first)
            if best is None or rank < best[0]:
                best = (rank, offset, rise_first, first, errors)
    if best is None:
        raise ValueError("received bits do not cover the window at any offset")

    # split errors by path
    _, offset, rise_first, first, errors = best
    even = (first + np.arange(compared)) % 2 == 0
    on_rise = even if rise_first else ~even
    return PathComparison(
        rise_errors=int(errors[on_rise].sum()),
        fall_errors=int(errors[~on_rise].sum()),
        bits_compared=compared,
        path_bits=int(min(on_rise.sum(), (~on_rise).sum())),
        offset=offset,
        rise_first=rise_first,
    )


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if values.size and not np.isin(values, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return values.astype(np.uint8)
