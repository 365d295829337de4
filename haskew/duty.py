"""Duty-cycle distortion from edge times."""

from dataclasses import dataclass

import numpy as np

# An edge further than this from its bit boundary does not fit the grid
GRID_TOLERANCE_UI = 0.4

# Allowed error of a measured clock period against the nominal one
PERIOD_TOLERANCE = 0.1


@dataclass(frozen=True)
class DutyEstimate:
    clock_dcd_ui: float
    long_phase: str
    signed_dcd_ui: float
    edges_used: int


def estimate_duty(edge_times_s, ui_s, pattern_length=127, t0_s=None):
    """Clock-based duty distortion of a record carrying a repeating odd-length pattern.

    This is the time-interval method of "Measurement-based simulation:
    increasing IBIS-AMI model accuracy with data from lab measurements"
    (Sections 4.3 and 5.1). Each edge's time interval error is compared with
    that of the edge at the same pattern position one repetition later. The
    pattern length is odd, so the two were launched on opposite clock phases,
    while their data-based distortion (Section 4.4) and ISI are the same and
    cancel in the difference.

    Slot k of the record starts at t0_s + k * ui_s and an edge at that
    boundary belongs to slot k. Without t0_s the first edge starts slot 0.
    The grid phase is taken from the edges themselves, so t0_s only has to
    be right to within half a UI. Even and odd count from slot 0.
    """
    times = _edge_array(edge_times_s, "edge_times_s")
    ui = _positive(ui_s, "ui_s")
    length = int(pattern_length)
    if length != pattern_length or length < 3 or length % 2 == 0:
        raise ValueError("pattern_length must be an odd integer of at least 3")

    # place edges on the bit grid
    origin = times[0] if t0_s is None else float(t0_s)
    if not np.isfinite(origin):
        raise ValueError("t0_s is not finite")
    position = (times - origin) / ui
    phase = np.angle(np.mean(np.exp(2j * np.pi * position))) / (2 * np.pi)
    slot = np.rint(position - phase).astype(np.int64)
    tie = position - slot
    if np.any(np.abs(tie - phase) > GRID_TOLERANCE_UI):
        raise ValueError("edges do not fit the bit grid")
    if np.any(np.diff(slot) <= 0):
        raise ValueError("two edges fall on one bit boundary")

    # partners one repetition later and earlier
    has_later, later = _find(slot, slot + length)
    has_earlier, _ = _find(slot, slot - length)
    if np.any(~has_later & (slot + length <= slot[-1])) or np.any(
        ~has_earlier & (slot - length >= slot[0])
    ):
        raise ValueError("edges do not repeat with the pattern (an edge is missing or extra)")

    # A record of exactly two repetitions of bits leaves the edge at the
    # pattern wrap unpaired, so one unpaired pattern position is allowed.
    seen = set((slot % length).tolist())
    paired = set((slot[has_later] % length).tolist())
    if len(seen - paired) > 1:
        raise ValueError("record is shorter than two whole repetitions of the pattern")

    # split differences by launch phase
    first = np.flatnonzero(has_later)
    difference = tie[later[first]] - tie[first]
    even = slot[first] % 2 == 0
    if not even.any() or even.all():
        raise ValueError("paired edges cover only one clock phase")

    # Any common term (grid frequency error, drift) is alike in both groups.
    signed = 0.5 * (difference[even].mean() - difference[~even].mean())

    return DutyEstimate(
        clock_dcd_ui=float(abs(signed)),
        long_phase="even" if signed > 0 else "odd",
        signed_dcd_ui=float(signed),
        edges_used=int(np.count_nonzero(has_later | has_earlier)),
    )


def clock_duty(rise_times_s, fall_times_s, period_s):
    """Duty error of a clock in UI of half its period: (high - low) / period.

    A clock of 1 ns period that is high for 550 ps and low for 450 ps reads
    +0.1 UI. Only whole cycles between two rising edges are used.
    """
    rises = _edge_array(rise_times_s, "rise_times_s")
    falls = _edge_array(fall_times_s, "fall_times_s")
    period = _positive(period_s, "period_s")

    fall, start, end = _one_between(rises, falls, "falling")
    cycle = end - start
    if np.any(np.abs(cycle / period - 1) > PERIOD_TOLERANCE):
        raise ValueError("clock cycles do not match period_s")

    high = fall - start
    low = end - fall
    return float((high.mean() - low.mean()) / period)


def sampling_duty(rise_a_s, rise_b_s, ui_s):
    """Mean time from a rising edge of clock a to the next of clock b, less one UI, in UI.

    Positive means clock b samples late. Clock a must run at half rate, and
    exactly one edge of b must lie between two edges of a.
    """
    rises_a = _edge_array(rise_a_s, "rise_a_s")
    rises_b = _edge_array(rise_b_s, "rise_b_s")
    ui = _positive(ui_s, "ui_s")

    if rises_a.size >= 2 and np.any(np.abs(np.diff(rises_a) / (2 * ui) - 1) > PERIOD_TOLERANCE):
        raise ValueError("clock a does not run at half rate for ui_s")

    following, start, _ = _one_between(rises_a, rises_b, "clock b")

    # the last edge of a counts too when b follows it within a period
    tail = np.searchsorted(rises_b, rises_a[-1], side="right")
    if tail < rises_b.size and rises_b[tail] - rises_a[-1] < 2 * ui:
        following = np.append(following, rises_b[tail])
        start = np.append(start, rises_a[-1])
    if following.size == 0:
        raise ValueError("no edge of clock b follows an edge of clock a")

    return float(np.mean(following - start) / ui - 1)


def _one_between(starts, others, name):
    """Exactly one of `others` between each pair of consecutive `starts`."""
    if starts.size < 2:
        raise ValueError("at least two rising edges are needed")
    low = np.searchsorted(others, starts[:-1], side="right")
    high = np.searchsorted(others, starts[1:], side="left")
    if np.any(high - low != 1):
        raise ValueError(f"{name} edges do not alternate with the rising edges")
    return others[low], starts[:-1], starts[1:]


def _find(sorted_values, targets):
    index = np.searchsorted(sorted_values, targets)
    clipped = np.minimum(index, sorted_values.size - 1)
    found = (index < sorted_values.size) & (sorted_values[clipped] == targets)
    return found, clipped


def _edge_array(values, name):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name} holds a non-finite time")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return times


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive")
    return value
