"""From one corner's parameters to its bathtubs, margin, link table and superposition eye."""

from dataclasses import dataclass

import numpy as np

from haskew import eye, link_table, prbs
from haskew.model import statistics

BER_TARGET = 1e-12
PRE_UI = 1
POST_UI = 6
BIN_V = 1e-3
# phases computed either side of the bit, wide enough for the jitter PDF's spread
GUARD_UI = 0.3

# the lane's pattern: PRBS7, neighbours rolled by 41 and 83 bits, 8 bits of lead-in, 254 compared
LANE_LEAD_IN = 8
LANE_COMPARED = 254
LANE_WORDS = 36
NEIGHBOUR_ROLLS = (41, 83)


@dataclass(frozen=True)
class Bathtub:
    phase_s: np.ndarray
    log10_error: np.ndarray


def aperture_filter(step_v, aperture_s, step_s):
    """s_ap(t) = mean of s over [t - t_ap / 2, t + t_ap / 2]: the slicer's aperture as a box."""
    width = max(1, int(round(aperture_s / step_s)))
    kernel = np.ones(width) / width
    padded = np.concatenate([np.full(width, step_v[0]), step_v, np.full(width, step_v[-1])])
    return np.convolve(padded, kernel, mode="same")[width:-width]


def crosstalk_distribution(parameters, phase_index, zero_index):
    """PDF of both neighbours' crosstalk at one phase: each neighbour's cursors convolved, then the two."""
    ui = parameters.ui_samples
    levels, pdf = np.array([0.0]), np.array([1.0])
    for rise, fall in zip(parameters.crosstalk_rise_v, parameters.crosstalk_fall_v):
        linear = 0.5 * (np.asarray(rise) - np.asarray(fall))
        h_pulse = statistics.pulse_response(linear, ui)
        values, main = statistics.cursors(h_pulse, ui, zero_index + phase_index)
        values = values[max(0, main - PRE_UI):main + POST_UI + 1]
        cursor_levels, cursor_pdf = statistics.isi_pdf(values, BIN_V)
        levels, pdf = rebin((levels[:, None] + cursor_levels[None, :]).ravel(), (pdf[:, None] * cursor_pdf[None, :]).ravel(),
                            BIN_V)
    return levels, pdf


def rebin(levels, pdf, bin_v):
    index = np.rint(levels / bin_v).astype(int)
    low = index.min()
    binned = np.bincount(index - low, weights=pdf)
    keep = binned > 0
    return (low + np.flatnonzero(keep)) * bin_v, binned[keep]


def voltage_error(parameters, offset_v=0.0):
    """P(error) against sampling phase before timing jitter, over phases of -GUARD .. 1 + GUARD UI."""
    ui = parameters.ui_samples
    zero_index = ui
    rise = aperture_filter(parameters.step_rise_v, parameters.aperture_s, parameters.step_s)
    fall = aperture_filter(parameters.step_fall_v, parameters.aperture_s, parameters.step_s)
    guard = int(round(GUARD_UI * ui))
    phases = np.arange(-guard, ui + guard)
    threshold = parameters.vref_v + parameters.slicer_offset_v + offset_v
    levels, bits = statistics.edge_levels(rise, fall, ui, phases, POST_UI, PRE_UI, parameters.low_v,
                                          parameters.high_v - parameters.low_v, zero_index, single_shift(parameters))
    error = np.empty(phases.size)
    for column, phase in enumerate(phases):
        xt_levels, xt_pdf = crosstalk_distribution(parameters, phase, zero_index)
        total = levels[:, column][:, None] + xt_levels[None, :]
        error[column] = statistics.error_probability(total, bits, threshold, parameters.sigma_noise_v, xt_pdf)
    return phases, error


def bathtub(parameters):
    """Error probability against sampling phase over one UI, with the timing jitter convolved."""
    phases, error = voltage_error(parameters)
    timing = statistics.jitter_pdf(parameters.sigma_rj_s, parameters.pj_pp_s, abs(parameters.residual_dcd_s),
                                   parameters.step_s)
    spread = statistics.jittered_error(error, timing)
    inside = (phases >= 0) & (phases < parameters.ui_samples)
    return Bathtub(phase_s=phases[inside] * parameters.step_s, log10_error=statistics.bathtub_log10(spread[inside]))


def margin_ui(tub, parameters, ber_target=BER_TARGET):
    return statistics.open_width(tub.log10_error, ber_target, parameters.step_s) / parameters.ui_s


def worse_slicer(margin_rise_ui, margin_fall_ui):
    """The smaller of the two slicers' margins, and which slicer it is."""
    if margin_fall_ui < margin_rise_ui:
        return margin_fall_ui, "fall"
    return margin_rise_ui, "rise"


def delay_table(parameters):
    """delay_ps for every deskew code: measured codes as run, codes between them interpolated within a row."""
    codes = np.arange(link_table.DESKEW_CODES)
    return np.interp(codes, parameters.delay_codes, parameters.delay_s) * 1e12


def line_duty_table(parameters):
    """duty_ps for every deskew code: the sampling clock's duty error at duty code 0, measured codes as
    run and codes between them interpolated like the delay."""
    codes = np.arange(link_table.DESKEW_CODES)
    return np.interp(codes, parameters.delay_codes, parameters.line_duty_s) * 1e12


def duty_code_table(parameters):
    """dcc_ps[dcc5..dcc0]: each size bit's weight, with the sign bit's own step and the weights mirrored."""
    return corrector_tables(parameters)[0]


def corrector_tables(parameters):
    """dcc_ps and dcc_rise_ps for every duty code, from the bit weights measured with dcc5 low.

    With dcc5 low a size bit moves ck_s by its rise weight and ckb_s by that plus its duty weight.
    The negative side mirrors it, so with dcc5 high the size bits move ck_s by the ckb_s weights
    and ckb_s by the ck_s weights, on top of the sign bit's own step.
    """
    duty_of = dict(zip(parameters.duty_codes.tolist(), parameters.duty_by_code_s.tolist()))
    rise_of = dict(zip(parameters.duty_codes.tolist(), parameters.rise_shift_by_code_s.tolist()))
    duty_weights = [duty_of[1 << bit] - duty_of[0] for bit in range(5)]
    rise_weights = [rise_of[1 << bit] - rise_of[0] for bit in range(5)]
    sign_duty, sign_rise = duty_of[32] - duty_of[0], rise_of[32] - rise_of[0]
    duty, rise = [], []
    for code in range(link_table.DUTY_CODES):
        size, negative = code & 31, code >> 5
        bits = [bit for bit in range(5) if size >> bit & 1]
        if negative:
            duty.append(sign_duty - sum(duty_weights[bit] for bit in bits))
            rise.append(sign_rise + sum(rise_weights[bit] + duty_weights[bit] for bit in bits))
        else:
            duty.append(sum(duty_weights[bit] for bit in bits))
            rise.append(sum(rise_weights[bit] for bit in bits))
    return np.array(duty) * 1e12, np.array(rise) * 1e12


def corner_table(parameters):
    """The corner's link table. Both slicers are one cell with one offset, and the falling slicer's own
    timing is in duty_ps, so the two bathtubs are the same curve."""
    tub = bathtub(parameters)
    return build_link_table(parameters, tub, tub)


def build_link_table(parameters, tub_rise, tub_fall):
    return link_table.LinkTable(
        corner=parameters.corner,
        data_delay_ps=parameters.data_delay_s * 1e12,
        duty_ps=line_duty_table(parameters),
        drift_per_mv=parameters.drift_per_mv,
        drift_per_k=parameters.drift_per_k,
        duty_drift_ps_per_mv=parameters.duty_drift_per_mv_s * 1e12,
        duty_drift_ps_per_k=parameters.duty_drift_per_k_s * 1e12,
        delay_ps=delay_table(parameters) + parameters.sampling_s * 1e12,
        dcc_ps=corrector_tables(parameters)[0],
        dcc_rise_ps=corrector_tables(parameters)[1],
        log10_error_rise=np.maximum(tub_rise.log10_error, link_table.FLOOR),
        log10_error_fall=np.maximum(tub_fall.log10_error, link_table.FLOOR),
    )


# superposition eye for the lane comparison

def lane_pattern():
    sent = prbs.prbs7(LANE_WORDS * 8)
    return sent, np.roll(prbs.prbs7(sent.size), NEIGHBOUR_ROLLS[0]), np.roll(prbs.prbs7(sent.size), NEIGHBOUR_ROLLS[1])


def single_shift(parameters):
    """Shift in samples of a rising and of a falling transition that ends a single bit."""
    return (parameters.single_shift_rise_s / parameters.step_s, parameters.single_shift_fall_s / parameters.step_s)


def superpose(bits, rise_even, rise_odd, fall_even, fall_odd, zero_index, ui_samples, initial_v, shift=(0, 0)):
    """v(t) = v_0 + sum over transitions of the rising or falling step of their launch phase, those
    that end a single bit moved by shift samples, rising and falling."""
    bits = np.asarray(bits, dtype=int)
    length = bits.size * ui_samples + rise_even.size
    wave = np.full(length, float(initial_v))
    for k in range(1, bits.size):
        change = bits[k] - bits[k - 1]
        if change == 0:
            continue
        step = (rise_even if k % 2 == 0 else rise_odd) if change > 0 else (fall_even if k % 2 == 0 else fall_odd)
        start = k * ui_samples - zero_index
        if k >= 2 and bits[k - 1] != bits[k - 2]:
            start += int(round(shift[0] if change > 0 else shift[1]))
        segment = step if start >= 0 else step[-start:]
        start = max(start, 0)
        end = min(length, start + segment.size)
        wave[start:end] += segment[:end - start]
        wave[end:] += segment[end - start - 1]
    return wave


def model_eye(parameters, pattern=None, lead_in=LANE_LEAD_IN, compared=LANE_COMPARED):
    """Model eye width at vref (UI) and height about vref (mV) on the lane's pattern, without random noise.

    pattern is (sent, neighbour_a, neighbour_b) as the lane bench sends them, by default its PRBS7
    with neighbours rolled by 41 and 83 bits.
    """
    ui = parameters.ui_samples
    zero_index = ui
    sent, neighbour_a, neighbour_b = lane_pattern() if pattern is None else pattern
    wave = superpose(sent, parameters.step_rise_even_v, parameters.step_rise_odd_v, parameters.step_fall_even_v,
                     parameters.step_fall_odd_v, zero_index, ui, parameters.low_v if sent[0] == 0 else parameters.high_v,
                     single_shift(parameters))
    for bits, rise, fall in zip((neighbour_a, neighbour_b), parameters.crosstalk_rise_v, parameters.crosstalk_fall_v):
        rise, fall = np.asarray(rise), np.asarray(fall)
        wave += superpose(bits, rise, rise, fall, fall, zero_index, ui, 0.0) - 0.0
    time = np.arange(wave.size) * parameters.step_s
    window = slice(lead_in, lead_in + compared)
    first = lead_in * parameters.ui_s
    keep = (time >= first) & (time <= first + compared * parameters.ui_s)
    figures = eye.eye_at_vref(time[keep], wave[keep], parameters.vref_v, parameters.ui_s, sent[window], first)
    return figures.width_ui, figures.height_mv
