import numpy as np
import pytest

from haskew.model import statistics

UI = 100
TAU = 40.0


def single_pole_step(length=1200, start=0):
    t = np.arange(length) - start
    return np.where(t >= 0, 1 - np.exp(-np.maximum(t, 0) / TAU), 0.0)


def test_single_pole_cursors():
    # the bit starts one UI into the record, so the record also holds one precursor
    h_pulse = statistics.pulse_response(single_pole_step(start=UI), UI)
    phase = 70
    values, main = statistics.cursors(h_pulse, UI, UI + phase)
    assert main == 1
    assert values[main] == pytest.approx(1 - np.exp(-phase / TAU), rel=1e-9)
    for k in (1, 2, 3):
        expected = np.exp(-(k * UI + phase) / TAU) * (np.exp(UI / TAU) - 1)
        assert values[main + k] == pytest.approx(expected, rel=1e-9)
    assert values[main - 1] == 0


def test_isi_pdf_of_two_cursors():
    levels, pdf = statistics.isi_pdf([0.2, -0.1], 0.01)
    found = {round(float(level), 3): weight for level, weight in zip(levels, pdf) if weight > 0}
    assert found == pytest.approx({-0.1: 0.25, 0.0: 0.25, 0.1: 0.25, 0.2: 0.25})
    assert pdf.sum() == pytest.approx(1)


def test_q_inverse_at_1e12():
    assert statistics.q_inverse(1e-12) == pytest.approx(7.034, abs=0.005)
    assert statistics.q_function(7.034) == pytest.approx(1e-12, rel=0.02)
    assert statistics.q_function(1.0) == pytest.approx(0.1587, abs=1e-4)


def test_gaussian_tail_sets_the_bathtub_width():
    # an ideal eye whose edges carry Gaussian jitter of 2 samples closes by Q^-1(1e-12) sigma each side
    sigma = 2.0
    phases = np.arange(-200, 300)
    ideal = np.where((phases < 0) | (phases >= UI), 0.5, 0.0)
    spread = statistics.jittered_error(ideal, statistics.gaussian_pdf(sigma, 1.0))
    width = statistics.open_width(statistics.bathtub_log10(spread), 1e-12, 1.0)
    assert width == pytest.approx(UI - 2 * 7.03 * sigma, abs=2)


def test_dual_dirac_edge():
    pdf = statistics.jitter_pdf(0.0, 0.0, 20.0, 1.0)
    assert pdf.size == 21
    assert pdf[0] == pytest.approx(0.5) and pdf[-1] == pytest.approx(0.5)
    phases = np.arange(-100, 200)
    ideal = np.where((phases < 0) | (phases >= UI), 0.5, 0.0)
    spread = statistics.jittered_error(ideal, pdf)
    # each edge moves in by half the separation, at half the probability
    assert spread[phases == 5][0] == pytest.approx(0.25)
    assert spread[phases == 11][0] == 0
    assert statistics.open_width(statistics.bathtub_log10(spread), 1e-12, 1.0) == UI - 20


def test_sinusoid_pdf_peaks_at_its_ends():
    pdf = statistics.sinusoid_pdf(10.0, 1.0)
    assert pdf.sum() == pytest.approx(1)
    assert pdf.size == 11
    assert pdf == pytest.approx(pdf[::-1])
    assert pdf[0] > 2 * pdf[5]
    # an arcsine law holds a third of its mass within half the amplitude
    assert pdf[3:8].sum() == pytest.approx(1 / 3, abs=0.03)


def test_asymmetric_edges_by_pattern():
    # rising edge slow (a ramp of 60 samples), falling edge fast (20 samples)
    rise = np.clip(np.arange(400) / 60, 0, 1)
    fall = -np.clip(np.arange(400) / 20, 0, 1)
    levels, bits = statistics.edge_levels(rise, fall, UI, [10, 50], post_ui=2, pre_ui=0, initial_v=0.0, swing_v=1.0)
    by_pattern = {(0, 0, 1): None, (1, 1, 0): None, (0, 1, 0): None}
    patterns = [tuple(int(b) for b in format(index, "03b")) for index in range(8)]
    for pattern in by_pattern:
        by_pattern[pattern] = levels[patterns.index(pattern)]
    # a lone rise 10 samples in is 10/60 up, a lone fall 10/20 down
    assert by_pattern[(0, 0, 1)] == pytest.approx([10 / 60, 50 / 60])
    assert by_pattern[(1, 1, 0)] == pytest.approx([1 - 10 / 20, 0.0])
    # a one-bit pulse: the rise of the bit before, then the fall
    assert by_pattern[(0, 1, 0)] == pytest.approx([1 - 10 / 20, 0.0])
    assert list(bits) == [p[2] for p in patterns]
    swapped, _ = statistics.edge_levels(-fall, -rise, UI, [10, 50], 2, 0, 0.0, 1.0)
    assert not np.allclose(swapped, levels)


def test_enumeration_matches_cursor_convolution_for_a_linear_channel():
    step = single_pole_step(800)
    phase = 60
    levels, bits = statistics.edge_levels(step, -step, UI, [phase], post_ui=5, pre_ui=0, initial_v=0.0, swing_v=1.0)
    values, main = statistics.cursors(statistics.pulse_response(step, UI), UI, phase)
    assert main == 0
    others, pdf = statistics.isi_pdf(values[1:6], 1e-4)
    repeated = np.repeat(others, np.rint(pdf * 32).astype(int))
    assert np.sort(levels[bits == 1, 0]) == pytest.approx(np.sort(repeated + values[0]), abs=2e-4)
    assert np.sort(levels[bits == 0, 0]) == pytest.approx(np.sort(repeated), abs=2e-4)


def test_error_probability_of_two_levels():
    levels = np.array([[1.0], [0.0]])
    bits = np.array([1, 0])
    # each level 0.5 away from a threshold of 0.5 with 0.25 of noise: Q(2) for both
    assert statistics.error_probability(levels, bits, 0.5, 0.25)[0] == pytest.approx(statistics.q_function(2.0))
    # moving the threshold toward the one costs more than it saves on the zero
    up = statistics.error_probability(levels, bits, 0.6, 0.25)[0]
    assert up == pytest.approx(0.5 * (statistics.q_function(1.6) + statistics.q_function(2.4)))
    # a level on the wrong side is mostly wrong
    assert statistics.error_probability(np.array([[0.2]]), np.array([1]), 0.5, 0.1)[0] > 0.99


@pytest.mark.parametrize("curve", [[-13, -13, -5, -13, -13, -13, -5], [-13, -13, -13, -5, -13, -13, -5]])
def test_open_width_takes_the_wider_run_in_either_order(curve):
    assert statistics.open_width(np.array(curve, dtype=float), 1e-12, 2.0) == 6.0


@pytest.mark.parametrize("shift", [(-5, -12), (-12, -5)])
def test_transitions_that_end_a_single_bit_are_shifted(shift):
    # ramps of 40 samples, each crossing half its swing 20 samples after its transition
    rise = np.clip(np.arange(400) / 40, 0, 1)
    fall = -rise
    levels, _ = statistics.edge_levels(rise, fall, UI, [20], post_ui=3, pre_ui=0, initial_v=0.0, swing_v=1.0,
                                       single_shift=shift)
    patterns = [tuple(int(b) for b in format(index, "04b")) for index in range(16)]

    def at(pattern):
        return float(levels[patterns.index(pattern), 0])

    # the cursor's fall ends a single one (0 1 0) and its rise a single zero (1 0 1)
    assert at((0, 0, 1, 0)) == pytest.approx(1 - (20 - shift[1]) / 40)
    assert at((1, 1, 0, 1)) == pytest.approx((20 - shift[0]) / 40)
    # after two bits alike the steps are as measured
    assert at((0, 1, 1, 0)) == pytest.approx(0.5)
    assert at((1, 0, 0, 1)) == pytest.approx(0.5)
    # none shifted without single bits
    plain, _ = statistics.edge_levels(rise, fall, UI, [20], post_ui=3, pre_ui=0, initial_v=0.0, swing_v=1.0)
    assert plain[patterns.index((0, 0, 1, 0)), 0] == pytest.approx(0.5)
