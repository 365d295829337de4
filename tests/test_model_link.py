import numpy as np
import pytest

from haskew import link_table
from haskew.model import link
from haskew.model.parameters import CornerParameters

UI = 500e-12
SAMPLES = 500
RECORD = 8 * SAMPLES


def ramp(width_s, shift_s=0.0, sign=1):
    """A step through mid-swing at shift_s after the bit start, with one UI of record before it."""
    t = (np.arange(RECORD) - SAMPLES) * 1e-12
    return sign * np.clip((t - shift_s) / width_s + 0.5, 0, 1)


def parameters(**changes):
    quiet = np.zeros(RECORD)
    fields = dict(
        corner="tt", ui_s=UI,
        step_rise_even_v=ramp(50e-12), step_rise_odd_v=ramp(50e-12),
        step_fall_even_v=ramp(50e-12, sign=-1), step_fall_odd_v=ramp(50e-12, sign=-1),
        crosstalk_rise_v=(quiet, quiet), crosstalk_fall_v=(quiet, quiet),
        low_v=0.0, high_v=1.0, vref_v=0.5, data_delay_s=20e-12, data_dcd_ui=0.0, clock_dcd_ui=0.0, dj_pp_s=0.0,
        delay_codes=np.array([0, 16, 255]), delay_s=np.array([400e-12, 500e-12, 1800e-12]),
        duty_s=-30e-12, duty_codes=np.array([0, 1, 2, 4, 8, 16, 32]),
        duty_by_code_s=np.array([-30, -29, -28, -26, -22, -14, -33]) * 1e-12,
        rise_shift_by_code_s=np.array([0, 0.25, 0.5, 1, 2, 4, -0.5]) * 1e-12,
        line_duty_s=np.array([-31, -30, -20]) * 1e-12, drift_per_k=1e-3, drift_per_mv=-1e-3,
        duty_drift_per_k_s=0.02e-12, duty_drift_per_mv_s=-0.05e-12,
        slicer_offset_v=0.0, sampling_s=0.0, aperture_s=1e-12,
        sigma_rj_s=2e-12, pj_pp_s=0.0, sigma_noise_v=1e-6,
    )
    fields.update(changes)
    return CornerParameters(**fields)


def test_bathtub_of_a_clean_eye_closes_by_the_random_jitter():
    tub = link.bathtub(parameters())
    assert tub.phase_s.size == SAMPLES
    # each wall sits 7.03 sigma in from its crossing, and half the 50 ps ramp carries no error
    assert link.margin_ui(tub, parameters()) == pytest.approx((500 - 2 * 7.03 * 2) / 500, abs=0.006)
    assert tub.log10_error[250] == link_table.FLOOR


def test_bathtub_walls_move_with_a_late_rising_edge():
    late = parameters(step_rise_even_v=ramp(50e-12, 40e-12), step_rise_odd_v=ramp(50e-12, 40e-12))
    tub = link.bathtub(late)
    # a bit that starts late opens late and every rising start moves, so the eye loses 40 ps
    assert link.margin_ui(tub, late) == pytest.approx((500 - 40 - 2 * 7.03 * 2) / 500, abs=0.01)
    open_phases = np.flatnonzero(tub.log10_error <= -12)
    assert 50 < open_phases.min() < 60


def test_bathtub_with_periodic_and_duty_jitter():
    jittery = parameters(pj_pp_s=20e-12, data_dcd_ui=0.02, sigma_rj_s=1e-12)
    # 20 ps of sinusoid and 10 ps of dual-Dirac close the eye by their full widths
    expected = (500 - 20 - 10 - 2 * 7.03 * 1) / 500
    assert link.margin_ui(link.bathtub(jittery), jittery) == pytest.approx(expected, abs=0.01)


def test_slicer_offset_closes_the_eye_on_one_side():
    shifted = parameters(slicer_offset_v=0.2, sigma_rj_s=0.1e-12)
    tub = link.bathtub(shifted)
    open_phases = np.flatnonzero(tub.log10_error <= -12)
    # a 0.7 threshold is crossed 10 ps after a rise's mid-point and 10 ps before a fall's
    assert open_phases.min() == pytest.approx(10, abs=2)
    assert open_phases.max() == pytest.approx(489, abs=2)


@pytest.mark.parametrize("rise,fall,expected", [(0.6, 0.4, (0.4, "fall")), (0.4, 0.6, (0.4, "rise"))])
def test_worse_slicer_in_both_orders(rise, fall, expected):
    assert link.worse_slicer(rise, fall) == expected


def test_delay_table_interpolates_within_a_row():
    delay = link.delay_table(parameters())
    assert delay.size == 256
    assert delay[0] == pytest.approx(400)
    assert delay[8] == pytest.approx(450)
    assert delay[255] == pytest.approx(1800)


def test_duty_codes_from_bit_weights():
    dcc = link.duty_code_table(parameters())
    # weights 1, 2, 4, 8 and 16 ps, and the sign bit alone 3 ps shorter
    assert dcc[0] == 0
    assert dcc[5] == pytest.approx(5)
    assert dcc[31] == pytest.approx(31)
    assert dcc[32] == pytest.approx(-3)
    assert dcc[32 + 5] == pytest.approx(-8)
    assert dcc[63] == pytest.approx(-34)


def test_link_table_of_a_known_eye(tmp_path):
    known = parameters(sampling_s=-10e-12)
    tub = link.bathtub(known)
    table = link.build_link_table(known, tub, tub)
    link_table.write(table, tmp_path / "tt.txt", "tests/test_model_link.py")
    back = link_table.read(tmp_path / "tt.txt")
    assert back.delay_ps[0] == pytest.approx(390)
    # the line's own duty at codes 0, 16 and 255, interpolated between them
    assert back.duty_ps[[0, 8, 16, 255]] == pytest.approx([-31, -30.5, -30, -20])
    assert back.duty_ps[136] == pytest.approx(-30 + 10 * 120 / 239)
    assert back.duty_drift_ps_per_k == pytest.approx(0.02)
    assert back.duty_drift_ps_per_mv == pytest.approx(-0.05)
    assert back.data_delay_ps == pytest.approx(20)
    assert back.log10_error_rise[250] == link_table.FLOOR
    assert back.log10_error_fall[0] > -1


def test_model_eye_of_clean_ramps():
    width, height = link.model_eye(parameters())
    assert width == pytest.approx(1.0, abs=0.005)
    assert height == pytest.approx(1000, abs=1)


def test_model_eye_with_launch_phase_distortion():
    # even launches rise 30 ps late: the even bits start late, so the eye loses 30 ps at vref
    skewed = parameters(step_rise_even_v=ramp(50e-12, 30e-12))
    width, height = link.model_eye(skewed)
    assert width == pytest.approx(1 - 30 / 500, abs=0.005)
    assert height == pytest.approx(1000, abs=1)


def test_model_eye_with_crosstalk_loses_height():
    bump = ramp(40e-12) * 0.05
    bump[SAMPLES + 100:] = 0.05 * np.exp(-np.arange(RECORD - SAMPLES - 100) / 200)
    with_neighbours = parameters(crosstalk_rise_v=(bump, bump), crosstalk_fall_v=(-bump, -bump))
    width, height = link.model_eye(with_neighbours)
    assert height < 1000 - 20
    assert height > 1000 - 4 * 50


def test_model_eye_takes_the_lanes_own_pattern():
    bits = np.tile([0, 1, 1, 0, 0, 0, 1, 0], 20)
    quiet = np.zeros(bits.size, dtype=int)
    width, height = link.model_eye(parameters(), (bits, quiet, quiet), lead_in=8, compared=120)
    assert width == pytest.approx(1.0, abs=0.005)
    assert height == pytest.approx(1000, abs=1)
    with pytest.raises(ValueError):
        link.model_eye(parameters(), (bits[:12], quiet[:12], quiet[:12]), lead_in=8, compared=120)


def test_crosstalk_of_two_known_neighbours():
    # each neighbour couples +0.1 V for exactly the UI after its edge, so its pulse is +0.1 then -0.1
    coupled = np.zeros(RECORD)
    coupled[SAMPLES:2 * SAMPLES] = 0.1
    known = parameters(crosstalk_rise_v=(coupled, coupled), crosstalk_fall_v=(-coupled, -coupled))
    levels, pdf = link.crosstalk_distribution(known, 250, SAMPLES)
    found = {round(float(level), 3): weight for level, weight in zip(levels, pdf)}
    assert found == pytest.approx({-0.2: 1 / 16, -0.1: 4 / 16, 0.0: 6 / 16, 0.1: 4 / 16, 0.2: 1 / 16})


def test_crosstalk_reaches_bits_sent_before_the_cursor():
    # coupling that arrives two UI after the neighbour's edge comes from the bits two and three before
    late = np.zeros(RECORD)
    late[3 * SAMPLES:4 * SAMPLES] = 0.1
    known = parameters(crosstalk_rise_v=(late, np.zeros(RECORD)), crosstalk_fall_v=(-late, np.zeros(RECORD)))
    levels, pdf = link.crosstalk_distribution(known, 250, SAMPLES)
    found = {round(float(level), 3): weight for level, weight in zip(levels, pdf)}
    assert found == pytest.approx({-0.1: 0.25, 0.0: 0.5, 0.1: 0.25})


def test_link_table_duty_is_the_clock_runs_own():
    known = parameters()
    tub = link.bathtub(known)
    assert link.build_link_table(known, tub, tub).duty_ps[[0, 16, 255]] == pytest.approx([-31, -30, -20])


def test_corrector_moves_ck_s_and_mirrors_it_on_the_negative_side():
    duty, rise = link.corrector_tables(parameters())
    # code 5 is bits 0 and 2: duty 1 + 4 ps, ck_s 0.25 + 1 ps later
    assert duty[5] == pytest.approx(5) and rise[5] == pytest.approx(1.25)
    # code 32 + 5: the sign bit's own -3 ps of duty and -0.5 ps of ck_s, then ck_s takes the
    # size bits' ckb_s moves (1.25 + 1 and 4 + 4 ps) and the duty loses their duty weights
    assert duty[37] == pytest.approx(-3 - 5)
    assert rise[37] == pytest.approx(-0.5 + 1.25 + 5)
    assert rise[0] == 0 and rise[32] == pytest.approx(-0.5)
    table = link.corner_table(parameters())
    assert table.dcc_rise_ps == pytest.approx(rise)


@pytest.mark.parametrize("shift", [(-6, -14), (-14, -6)])
def test_superpose_moves_only_the_transitions_that_end_a_single_bit(shift):
    step = np.clip((np.arange(600) - 100) / 40 + 0.5, 0, 1)
    bits = [0, 0, 0, 1, 0, 1, 1, 0, 0, 0]
    wave = link.superpose(bits, step, step, -step, -step, 100, 100, 0.0, shift)
    time = np.arange(wave.size)
    rising = time[1:][(wave[1:] >= 0.5) & (wave[:-1] < 0.5)]
    falling = time[1:][(wave[1:] < 0.5) & (wave[:-1] >= 0.5)]
    # the rise at bit 3 follows three zeros, the fall at bit 4 ends a single one, the rise at bit 5
    # a single zero, the fall at bit 7 two ones
    assert list(rising) == pytest.approx([300, 500 + shift[0]], abs=1)
    assert list(falling) == pytest.approx([400 + shift[1], 700], abs=1)
