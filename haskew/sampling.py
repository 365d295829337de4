"""Each slicer's sampling instant against its eye centre, in the transistor lane and in the model."""

import math

import numpy as np

from haskew import link_table, logic, spice

SLICERS = ("rise", "fall")
# an eye narrower than this on the two-UI fold is taken for a gap inside a crossing cluster
MIN_EYE_UI = 0.2
CLOCKS = {"rise": "v(ck_s)", "fall": "v(ckb_s)"}
# a clock path whose edges wander more than this from cycle to cycle has not settled
SETTLED_S = 2e-12


def wrap_ui(value):
    """A phase difference in UI, taken into [-0.5, 0.5)."""
    return (value + 0.5) % 1.0 - 0.5


def circular_mean(times_s, period_s):
    """Mean phase of times on a circle of one period, in [0, period)."""
    turn = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times_s) / period_s)))
    return float((turn / (2 * np.pi) * period_s) % period_s)


def eye_offset_ui(crossings_s, instants_s, ui_s):
    """Sampling instant less the centre of the eye that it samples, in UI.

    A slicer on a half-rate clock samples every other bit, so the data crossings are folded on
    two UI about the slicer's mean sampling phase. The two widest gaps between them are the eyes
    of the two bits of a period, and the one whose centre lies nearer the sampling phase is the
    slicer's own.
    """
    crossings = np.asarray(crossings_s, dtype=float)
    instants = np.asarray(instants_s, dtype=float)
    if not (ui_s > 0 and math.isfinite(ui_s)):
        raise ValueError("the UI must be a positive number")
    if instants.size < 2 or crossings.size < 4:
        raise ValueError(f"{instants.size} sampling instants and {crossings.size} data crossings are too few for an eye")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(instants))):
        raise ValueError("a crossing or sampling instant is not a number")
    period = 2 * ui_s
    sampling = circular_mean(instants, period)
    phase = np.sort(((crossings - sampling) / ui_s + 1.0) % 2.0 - 1.0)
    gap = np.diff(np.append(phase, phase[0] + 2.0))
    widest = np.argsort(gap)[-2:]
    if gap[widest].min() < MIN_EYE_UI:
        raise ValueError(f"the data crossings leave no two eyes of {MIN_EYE_UI} UI on the slicer's fold")
    centres = [wrap_two(phase[k] + gap[k] / 2) for k in widest]
    centre = min(centres, key=abs)
    return float(-centre)


def wrap_two(value):
    """A phase in UI on the two-UI fold, taken into [-1, 1)."""
    return (value + 1.0) % 2.0 - 1.0


def lane_offsets(table, vref_v, clock_level_v, sampling_s, ui_s, begin_s, end_s):
    """Each slicer's offset from its eye centre in a lane run, from ck_s and ckb_s rising through
    clock_level_v plus the slicer's own sampling delay, against the vref crossings at the slicer input."""
    for name in ("time", "v(rx_in)", "v(ck_s)", "v(ckb_s)"):
        if name not in table:
            raise ValueError(f"the lane record holds no {name}")
    time = table["time"]
    keep = (time >= begin_s) & (time <= end_s)
    crossings = spice.crossings(time[keep], table["v(rx_in)"][keep], vref_v)
    offsets = {}
    for slicer, clock in zip(SLICERS, ("v(ck_s)", "v(ckb_s)")):
        rises = spice.crossings(time[keep], table[clock][keep], clock_level_v, +1)
        offsets[slicer] = eye_offset_ui(crossings, rises + sampling_s, ui_s)
    return offsets


def phase_spread(times_s, period_s):
    """Largest distance of any time from the circular mean phase, in seconds."""
    mean = circular_mean(times_s, period_s)
    return float(np.max(np.abs((np.asarray(times_s) - mean + period_s / 2) % period_s - period_s / 2)))


def clock_path_delays(table, pad_level_v, clock_level_v, period_s, begin_s, end_s):
    """ck_s and ckb_s rising less the clock pad rising, modulo one clock period, from a clock path
    run; fails where the pad or a sampling clock has not settled in the window."""
    for name in ("time", "v(ck_pad)", *CLOCKS.values()):
        if name not in table:
            raise ValueError(f"the clock path record holds no {name}")
    time = table["time"]
    if not (period_s > 0 and end_s > begin_s):
        raise ValueError("the period and window must be positive")
    if not np.all(np.isfinite(time)) or time[-1] < end_s:
        raise ValueError(f"the clock path record ends before {end_s * 1e9:.2f} ns or holds a garbled time")
    keep = (time >= begin_s) & (time <= end_s)

    def rises(name, level):
        found = spice.crossings(time[keep], table[name][keep], level, +1)
        if found.size < 2:
            raise ValueError(f"{name} rises {found.size} times in the window")
        if phase_spread(found, period_s) > SETTLED_S:
            raise ValueError(f"{name} rises {phase_spread(found, period_s) * 1e12:.1f} ps off its mean phase")
        return found

    pad = circular_mean(rises("v(ck_pad)", pad_level_v), period_s)
    return {slicer: float((circular_mean(rises(clock, clock_level_v), period_s) - pad) % period_s)
            for slicer, clock in CLOCKS.items()}


def lane_offsets_in_parts(table, vref_v, pad_level_v, clock_path_s, sampling_s, ui_s, begin_s, end_s):
    """Each slicer's offset from its eye centre, with its sampling clock timed from the lane's clock
    pad by clock_path_s (ck_s or ckb_s rising less the pad rising, from a clock path run at a fine
    step) and the slicer's own sampling delay. Returns the offsets in UI and, for each slicer, the
    pad's rising edge less the centre of that slicer's eye in seconds, within one UI either way."""
    for name in ("time", "v(rx_in)", "v(ck_pad)"):
        if name not in table:
            raise ValueError(f"the lane record holds no {name}")
    time = table["time"]
    keep = (time >= begin_s) & (time <= end_s)
    crossings = spice.crossings(time[keep], table["v(rx_in)"][keep], vref_v)
    pad = spice.crossings(time[keep], table["v(ck_pad)"][keep], pad_level_v, +1)
    offsets, pad_eye = {}, {}
    for slicer in SLICERS:
        try:
            delay = float(clock_path_s[slicer])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"no clock path delay for the {slicer} slicer") from None
        if not math.isfinite(delay):
            raise ValueError(f"the {slicer} slicer's clock path delay is not a number")
        offsets[slicer] = eye_offset_ui(crossings, pad + delay + sampling_s, ui_s)
        # taken modulo the clock period, which is two UI
        pad_eye[slicer] = wrap_two(offsets[slicer] - (delay + sampling_s) / ui_s) * ui_s
    return offsets, pad_eye


def model_offsets(table, deskew, dcc):
    """Each slicer's offset from its eye centre that the link table predicts at the given codes, in UI.

    The rising slicer samples delay_ps[deskew] plus dcc_rise_ps[dcc] after the forwarded clock edge
    and the bit starts data_delay_ps after it. The falling slicer samples one UI later plus the duty terms.
    """
    table.check()
    if not (0 <= deskew < link_table.DESKEW_CODES and 0 <= dcc < link_table.DUTY_CODES):
        raise ValueError(f"codes {deskew} and {dcc} lie outside the table")
    ui = link_table.UI_PS
    rising = table.delay_ps[deskew] + table.dcc_rise_ps[dcc] - table.data_delay_ps
    falling = rising + ui + table.duty_ps[deskew] + table.dcc_ps[dcc]
    return {"rise": wrap_ui((rising - logic.eye_centre_ps(table.log10_error_rise)) / ui),
            "fall": wrap_ui((falling - logic.eye_centre_ps(table.log10_error_fall)) / ui)}


def worse_difference(model, lane):
    """The larger absolute difference of the two slicers' offsets, model against lane, and its slicer."""
    worst, where = -1.0, None
    for slicer in SLICERS:
        try:
            difference = abs(wrap_ui(float(model[slicer]) - float(lane[slicer])))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"no {slicer} slicer offset in both the model and the lane") from None
        if not math.isfinite(difference):
            raise ValueError(f"the {slicer} slicer's offset is not a number")
        if difference > worst:
            worst, where = difference, slicer
    return worst, where
