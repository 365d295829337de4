from pathlib import Path

import numpy as np
import pytest

from haskew.eye import eye_at_vref
from haskew.prbs import prbs7
from case_files import read_case

UI = 500e-12
T_FIRST = 2e-9
CASES = Path(__file__).parent / "cases"


def trapezoid(bits, levels, ramp_ui=0.2, shift_ui=None, uniform=False, seed=3):
    """Linear ramps centred on each boundary, moved by shift_ui[k] (in UI).

    Levels hold per bit. Time steps are random between 0.002 and 0.02 UI
    unless uniform is set.
    """
    levels = np.asarray(levels, dtype=float)
    shift = np.zeros(bits.size) if shift_ui is None else np.asarray(shift_ui, dtype=float)
    knot_t = [T_FIRST - UI]
    knot_v = [levels[0]]
    for k in range(1, bits.size):
        centre = T_FIRST + (k + shift[k]) * UI
        knot_t += [centre - 0.5 * ramp_ui * UI, centre + 0.5 * ramp_ui * UI]
        knot_v += [levels[k - 1], levels[k]]
    knot_t.append(T_FIRST + (bits.size + 1) * UI)
    knot_v.append(levels[-1])
    assert np.all(np.diff(knot_t) > 0)

    span = knot_t[-1] - knot_t[0]
    if uniform:
        time = np.linspace(knot_t[0], knot_t[-1], int(span / (0.01 * UI)) + 1)
    else:
        steps = np.random.default_rng(seed).uniform(0.002, 0.02, int(span / (0.002 * UI))) * UI
        time = knot_t[0] + np.concatenate(([0.0], np.cumsum(steps)))
        time = time[time <= knot_t[-1]]
    return time, np.interp(time, knot_t, knot_v)


def edge_shift(bits, rising_ui, falling_ui):
    rising = np.r_[False, (bits[1:] == 1) & (bits[:-1] == 0)]
    return np.where(rising, rising_ui, falling_ui)


def two_levels(bits, low=0.4, high=1.4):
    return np.where(bits == 1, high, low)


BITS = prbs7(254).astype(int)


@pytest.mark.parametrize("uniform", [True, False])
def test_trapezoid_known_spread(uniform):
    # rising edges 0.05 UI late and falling ones 0.05 UI early: 0.1 UI of spread
    shift = edge_shift(BITS, 0.05, -0.05)
    time, volts = trapezoid(BITS, two_levels(BITS), shift_ui=shift, uniform=uniform)
    eye = eye_at_vref(time, volts, 0.9, UI, BITS, T_FIRST)
    assert eye.width_ui == pytest.approx(0.9, abs=0.005)
    assert eye.centre_ui == pytest.approx(0.5, abs=0.005)
    assert eye.height_mv == pytest.approx(1000.0, abs=1.0)
    assert eye.crossings == 127


def test_vref_off_the_middle_of_the_swing():
    # 0.1 V high on a 1 V swing with 0.2 UI ramps moves rising crossings
    # 0.02 UI later and falling ones 0.02 UI earlier
    time, volts = trapezoid(BITS, two_levels(BITS))
    eye = eye_at_vref(time, volts, 1.0, UI, BITS, T_FIRST)
    assert eye.width_ui == pytest.approx(0.96, abs=0.005)
    assert eye.height_mv == pytest.approx(800.0, abs=1.0)


@pytest.mark.parametrize("vref, expected_mv", [(1.0, 800.0), (0.75, 700.0)])
def test_smaller_side_wins(vref, expected_mv):
    # ones margin 400 mV and zeros 600 mV, then ones 650 mV and zeros 350 mV
    time, volts = trapezoid(BITS, two_levels(BITS))
    eye = eye_at_vref(time, volts, vref, UI, BITS, T_FIRST)
    assert eye.height_mv == pytest.approx(expected_mv, abs=1.0)


def test_weak_one_sets_height():
    levels = two_levels(BITS)
    weak = np.flatnonzero(BITS == 1)[10]
    levels[weak] = 1.1
    time, volts = trapezoid(BITS, levels, ramp_ui=0.1)
    eye = eye_at_vref(time, volts, 0.9, UI, BITS, T_FIRST)
    assert eye.height_mv == pytest.approx(400.0, abs=1.0)


def test_closed_eye_reads_negative():
    # isolated ones reach only 0.85 V against a 0.9 V reference
    levels = two_levels(BITS)
    isolated = np.flatnonzero((BITS[1:-1] == 1) & (BITS[:-2] == 0) & (BITS[2:] == 0)) + 1
    assert isolated.size > 0
    levels[isolated] = 0.85
    time, volts = trapezoid(BITS, levels)
    eye = eye_at_vref(time, volts, 0.9, UI, BITS, T_FIRST)
    assert eye.height_mv == pytest.approx(-100.0, abs=1.0)


def test_jitter_halves_width():
    shift = edge_shift(BITS, 0.05, -0.05)
    clean = eye_at_vref(*trapezoid(BITS, two_levels(BITS), shift_ui=shift), 0.9, UI, BITS, T_FIRST)

    # every edge also moves by -0.225, 0 or +0.225 UI in turn
    jitter = np.resize([-0.225, 0.0, 0.225, 0.225, 0.0, -0.225], BITS.size)
    time, volts = trapezoid(BITS, two_levels(BITS), shift_ui=shift + jitter)
    jittered = eye_at_vref(time, volts, 0.9, UI, BITS, T_FIRST)
    assert clean.width_ui == pytest.approx(0.9, abs=0.005)
    assert jittered.width_ui == pytest.approx(0.45, abs=0.005)
    assert jittered.height_mv == pytest.approx(1000.0, abs=1.0)


@pytest.mark.parametrize("offset_ui, centre_ui", [(0.45, 0.05), (-0.45, 0.95)])
def test_centre_found_across_the_wrap(offset_ui, centre_ui):
    # the caller's slot start is 0.45 UI late or early
    time, volts = trapezoid(BITS, two_levels(BITS), shift_ui=edge_shift(BITS, 0.05, -0.05))
    bits = BITS[1:-1]
    eye = eye_at_vref(time, volts, 0.9, UI, bits, T_FIRST + (1 + offset_ui) * UI)
    assert eye.width_ui == pytest.approx(0.9, abs=0.005)
    assert eye.centre_ui == pytest.approx(centre_ui, abs=0.005)
    assert eye.height_mv == pytest.approx(1000.0, abs=1.0)


def test_misaligned_bits_close_the_eye():
    time, volts = trapezoid(BITS, two_levels(BITS))
    eye = eye_at_vref(time, volts, 0.9, UI, BITS[1:-1], T_FIRST)
    assert eye.height_mv < 0


def test_waveform_cut_to_the_slots():
    time, volts = trapezoid(BITS, two_levels(BITS), shift_ui=edge_shift(BITS, 0.05, -0.05))
    keep = (time > T_FIRST + 0.01 * UI) & (time < T_FIRST + (BITS.size - 0.01) * UI)
    eye = eye_at_vref(time[keep], volts[keep], 0.9, UI, BITS, T_FIRST)
    assert eye.width_ui == pytest.approx(0.9, abs=0.005)
    assert eye.height_mv == pytest.approx(1000.0, abs=1.0)

    # cut into the first centre
    keep = time > T_FIRST + 0.6 * UI
    with pytest.raises(ValueError, match="outside"):
        eye_at_vref(time[keep], volts[keep], 0.9, UI, BITS, T_FIRST)


def test_hand_worked_case():
    table, expected = read_case(CASES / "eye_eight_bits.csv", ndmin=2)
    bits = np.array(expected["bits"].split(), dtype=int)
    eye = eye_at_vref(
        table[:, 0] * 1e-12,
        table[:, 1],
        float(expected["vref"]),
        float(expected["ui_ps"]) * 1e-12,
        bits,
        float(expected["t_first_ps"]) * 1e-12,
    )
    assert eye.width_ui == pytest.approx(float(expected["width_ui"]), abs=1e-9)
    assert eye.centre_ui == pytest.approx(float(expected["centre_ui"]), abs=1e-9)
    assert eye.height_mv == pytest.approx(float(expected["height_mv"]), abs=1e-6)
    assert eye.crossings == int(expected["crossings"])


def test_bad_input_raises():
    time, volts = trapezoid(BITS, two_levels(BITS))
    with pytest.raises(ValueError, match="one length"):
        eye_at_vref(time[:-1], volts, 0.9, UI, BITS, T_FIRST)
    with pytest.raises(ValueError, match="bits are needed"):
        eye_at_vref(time, volts, 0.9, UI, BITS[:4], T_FIRST)
    with pytest.raises(ValueError, match="outside"):
        eye_at_vref(time, volts, 0.9, UI, np.r_[BITS, BITS[:10]], T_FIRST)
    with pytest.raises(ValueError, match="never crosses"):
        eye_at_vref(time, volts, 1.6, UI, BITS, T_FIRST)
    with pytest.raises(ValueError, match="0 or 1"):
        eye_at_vref(time, volts, 0.9, UI, BITS * 2, T_FIRST)

    holed = volts.copy()
    holed[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        eye_at_vref(time, holed, 0.9, UI, BITS, T_FIRST)

    with pytest.raises(ValueError, match="increasing"):
        eye_at_vref(time[::-1], volts, 0.9, UI, BITS, T_FIRST)

    with pytest.raises(ValueError, match="ones and zeros"):
        eye_at_vref(time, volts, 0.9, UI, np.ones(254, int), T_FIRST)
