"""Statistical eye of one lane from its step responses, jitter and noise."""

from itertools import product
from math import sqrt

import numpy as np
from scipy.special import erfc, erfcinv

FLOOR = 1e-30


def q_function(x):
    """Q(x) = erfc(x / sqrt(2)) / 2, the Gaussian tail beyond x sigma."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / sqrt(2))


def q_inverse(probability):
    """x with Q(x) = probability."""
    return float(sqrt(2) * erfcinv(2 * probability))


def pulse_response(step_v, ui_samples):
    """h_pulse(t) = s(t) - s(t - UI)."""
    step = np.asarray(step_v, dtype=float)
    delayed = np.concatenate([np.zeros(ui_samples), step[:-ui_samples]])
    return step - delayed


def cursors(h_pulse_v, ui_samples, main_index):
    """h_k = h_pulse(t_main + k UI) for every k the record holds, with k = 0 at main_index."""
    h_pulse = np.asarray(h_pulse_v, dtype=float)
    first = main_index % ui_samples
    indices = np.arange(first, h_pulse.size, ui_samples)
    return h_pulse[indices], int((main_index - first) // ui_samples)


def isi_pdf(cursors_v, bin_v):
    """PDF of sum_k b_k h_k over k != main, b_k in {0, 1} alike: the two-point PDFs of each cursor convolved."""
    pdf = np.array([1.0])
    offset = 0
    for h in cursors_v:
        bins = int(round(h / bin_v))
        low, high = min(0, bins), max(0, bins)
        two_point = np.zeros(high - low + 1)
        two_point[0 - low] += 0.5
        two_point[bins - low] += 0.5
        pdf = np.convolve(pdf, two_point)
        offset += low
    levels_v = (offset + np.arange(pdf.size)) * bin_v
    return levels_v, pdf


def edge_levels(step_rise_v, step_fall_v, ui_samples, phase_index, post_ui, pre_ui, initial_v, swing_v, zero_index=0,
                single_shift=(0, 0)):
    """v(t) = v_0 + sum_k [b_k > b_k-1] s_rise(t - kT) + [b_k < b_k-1] s_fall(t - kT), for every pattern.

    Index zero_index of each response is its transition, and phase_index is the time from the start
    of the cursor bit b_0. Patterns run over b_-post .. b_pre, and the level before b_-post has
    settled. A transition that ends a single bit (b_k-2 != b_k-1) comes single_shift samples later,
    rising and falling, which the settled steps do not hold. Returns (levels_v, cursor_bits), one
    row a pattern and one column a phase.
    """
    rise = np.asarray(step_rise_v, dtype=float)
    fall = np.asarray(step_fall_v, dtype=float)
    phases = np.atleast_1d(phase_index)
    patterns = np.array(list(product((0, 1), repeat=post_ui + pre_ui + 1)), dtype=int)
    levels = initial_v + swing_v * patterns[:, :1] * np.ones((1, phases.size))

    def at(step, index):
        return np.where(index < 0, 0.0, step[np.clip(index, 0, step.size - 1)])

    for column in range(1, patterns.shape[1]):
        k = column - post_ui
        index = zero_index + phases - k * ui_samples
        change = patterns[:, column] - patterns[:, column - 1]
        single = patterns[:, column - 1] != patterns[:, column - 2] if column >= 2 else np.zeros(len(patterns), bool)
        for sign, step, shift in ((1, rise, single_shift[0]), (-1, fall, single_shift[1])):
            levels = levels + np.outer((change == sign) & ~single, at(step, index))
            levels = levels + np.outer((change == sign) & single, at(step, index - int(round(shift))))
    return levels, patterns[:, post_ui]


def error_probability(levels_v, cursor_bits, threshold_v, sigma_noise_v, weights=None):
    """P(error) = mean over patterns of Q((v - v_th) / sigma) for a one and Q((v_th - v) / sigma) for a zero.

    levels_v holds one row a pattern. With weights, its columns are the outcomes of an independent
    term (crosstalk) with those probabilities; without, each column is a phase of its own.
    """
    levels = np.asarray(levels_v, dtype=float)
    bits = np.asarray(cursor_bits)
    margin = np.where(bits[:, None] == 1, levels - threshold_v, threshold_v - levels)
    tails = q_function(margin / sigma_noise_v)
    if weights is None:
        return tails.mean(axis=0)
    return float((tails * np.asarray(weights)[None, :]).sum(axis=1).mean())


def gaussian_pdf(sigma, step):
    """p(x) = exp(-x^2 / 2 sigma^2), normalised, over +-8 sigma."""
    if sigma <= 0:
        return np.array([1.0])
    half = max(1, int(np.ceil(8 * sigma / step)))
    x = np.arange(-half, half + 1) * step
    pdf = np.exp(-0.5 * (x / sigma) ** 2)
    return pdf / pdf.sum()


def dual_dirac_pdf(separation, step):
    """p(x) = (delta(x - d/2) + delta(x + d/2)) / 2."""
    half = int(round(separation / (2 * step)))
    pdf = np.zeros(2 * half + 1)
    pdf[0] += 0.5
    pdf[-1] += 0.5
    return pdf


def sinusoid_pdf(peak_to_peak, step):
    """p(x) = 1 / (pi sqrt(A^2 - x^2)) for |x| < A, A half the peak-to-peak, binned by its CDF."""
    amplitude = peak_to_peak / 2
    half = int(np.ceil(amplitude / step))
    if half == 0:
        return np.array([1.0])
    edges = np.clip((np.arange(-half, half + 2) - 0.5) * step, -amplitude, amplitude)
    cdf = 0.5 + np.arcsin(edges / amplitude) / np.pi
    return np.diff(cdf)


def jitter_pdf(sigma_rj_s, pj_pp_s, dj_dual_dirac_s, step_s):
    """Sampling-time PDF: Gaussian RJ convolved with sinusoidal PJ and dual-Dirac DJ."""
    pdf = np.convolve(gaussian_pdf(sigma_rj_s, step_s), sinusoid_pdf(pj_pp_s, step_s))
    return np.convolve(pdf, dual_dirac_pdf(dj_dual_dirac_s, step_s))


def jittered_error(error_v, timing_pdf):
    """P_j(t) = sum_u P(t - u) p_j(u): the error curve spread by the sampling-time PDF."""
    return np.convolve(error_v, timing_pdf, mode="same")


def bathtub_log10(error):
    """log10 P(error), floored at 1e-30."""
    return np.log10(np.maximum(np.asarray(error, dtype=float), FLOOR))


def open_width(log10_error, ber_target, step):
    """Width of the widest run of phases with P(error) <= the target, in the units of step."""
    open_phases = np.asarray(log10_error) <= np.log10(ber_target)
    best = run = 0
    for value in open_phases:
        run = run + 1 if value else 0
        best = max(best, run)
    return best * step
