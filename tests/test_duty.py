from pathlib import Path

import numpy as np
import pytest

from haskew.duty import clock_duty, estimate_duty, sampling_duty
from haskew.prbs import PERIOD, prbs7
from case_files import read_case

UI = 500e-12
CASES = Path(__file__).parent / "cases"


def prbs7_edges(bit_count, clock_ui=0.0, data_ui=0.0, jitter_ui=0.0, seed=1, t0=3e-9, ui=UI):
    """Crossing times of PRBS7 with peak-to-peak clock and data distortion in UI.

    Even boundaries move by +clock_ui/2 and odd ones by -clock_ui/2, rising
    edges by +data_ui/2 and falling ones by -data_ui/2.
    """
    bits = prbs7(bit_count).astype(int)
    boundary = np.flatnonzero(np.diff(bits)) + 1
    rising = bits[boundary] == 1
    shift = np.where(boundary % 2 == 0, 0.5, -0.5) * clock_ui
    shift += np.where(rising, 0.5, -0.5) * data_ui
    shift += np.random.default_rng(seed).normal(0.0, jitter_ui, boundary.size)
    return t0 + (boundary + shift) * ui


def test_clock_distortion_even_edges_late():
    result = estimate_duty(prbs7_edges(2 * PERIOD + 40, clock_ui=0.25), UI, t0_s=3e-9)
    assert result.clock_dcd_ui == pytest.approx(0.25, rel=0.1)
    assert result.signed_dcd_ui < 0
    assert result.long_phase == "odd"


def test_clock_distortion_even_edges_early():
    result = estimate_duty(prbs7_edges(2 * PERIOD + 40, clock_ui=-0.25), UI, t0_s=3e-9)
    assert result.clock_dcd_ui == pytest.approx(0.25, rel=0.1)
    assert result.signed_dcd_ui > 0
    assert result.long_phase == "even"


def test_data_distortion_cancels():
    for data_ui in (0.25, -0.25):
        result = estimate_duty(prbs7_edges(2 * PERIOD + 40, data_ui=data_ui), UI, t0_s=3e-9)
        assert abs(result.signed_dcd_ui) < 0.01


@pytest.mark.parametrize("clock_ui", [0.25, -0.25, 0.1])
@pytest.mark.parametrize("data_ui", [0.25, -0.25])
def test_clock_part_alone(clock_ui, data_ui):
    result = estimate_duty(prbs7_edges(3 * PERIOD, clock_ui, data_ui), UI, t0_s=3e-9)
    assert result.signed_dcd_ui == pytest.approx(-clock_ui, rel=0.1)


def test_first_edge_starts_slot_zero_without_t0():
    # seed 0x7F opens with six zeros, so the first edge is on boundary 6 (even)
    result = estimate_duty(prbs7_edges(2 * PERIOD + 40, clock_ui=0.25), UI)
    assert result.long_phase == "odd"
    assert result.clock_dcd_ui == pytest.approx(0.25, rel=0.1)


def test_t0_within_half_a_ui():
    edges = prbs7_edges(2 * PERIOD + 40, clock_ui=0.25, data_ui=0.1)
    for t0 in (3e-9 - 0.3 * UI, 3e-9 + 0.3 * UI):
        assert estimate_duty(edges, UI, t0_s=t0).long_phase == "odd"


def test_grid_frequency_error_cancels():
    # the edges run 0.02% slow against the nominal UI
    edges = prbs7_edges(3 * PERIOD, clock_ui=0.2, ui=UI * 1.0002)
    result = estimate_duty(edges, UI, t0_s=3e-9)
    assert result.signed_dcd_ui == pytest.approx(-0.2, abs=0.005)


def test_random_jitter():
    # 10 ps rms on every edge over four repetitions; the estimate's own
    # spread is about 0.002 UI, so 0.01 UI is five sigma
    edges = prbs7_edges(4 * PERIOD, clock_ui=0.25, data_ui=0.25, jitter_ui=0.02, seed=7)
    result = estimate_duty(edges, UI, t0_s=3e-9)
    assert result.signed_dcd_ui == pytest.approx(-0.25, abs=0.01)
    assert result.long_phase == "odd"


def test_exactly_two_repetitions_accepted():
    # 254 bits hold 127 edges, and the one at the pattern wrap has no partner
    edges = prbs7_edges(2 * PERIOD, clock_ui=0.25)
    result = estimate_duty(edges, UI, t0_s=3e-9)
    assert edges.size == 127
    assert result.clock_dcd_ui == pytest.approx(0.25, rel=0.1)
    assert result.edges_used == 126


def test_truncated_record_refused():
    for bit_count in (PERIOD, PERIOD + 60, 2 * PERIOD - 20):
        with pytest.raises(ValueError, match="shorter than two"):
            estimate_duty(prbs7_edges(bit_count, clock_ui=0.25), UI, t0_s=3e-9)


def test_missing_edge_refused():
    edges = prbs7_edges(2 * PERIOD + 40, clock_ui=0.25)
    with pytest.raises(ValueError, match="missing or extra"):
        estimate_duty(np.delete(edges, 70), UI, t0_s=3e-9)


def test_extra_edge_refused():
    edges = prbs7_edges(2 * PERIOD + 40, clock_ui=0.25)
    extra = np.sort(np.append(edges, 3e-9 + 40 * UI))
    with pytest.raises(ValueError):
        estimate_duty(extra, UI, t0_s=3e-9)


def test_garbled_times_refused():
    edges = prbs7_edges(2 * PERIOD + 40, clock_ui=0.25)
    shuffled = edges.copy()
    shuffled[[20, 21]] = shuffled[[21, 20]]
    with pytest.raises(ValueError, match="increasing"):
        estimate_duty(shuffled, UI, t0_s=3e-9)

    holed = edges.copy()
    holed[30] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        estimate_duty(holed, UI, t0_s=3e-9)

    mid_slot = edges.copy()
    mid_slot[30] = 3e-9 + (np.rint((edges[30] - 3e-9) / UI) + 0.5) * UI
    with pytest.raises(ValueError, match="grid"):
        estimate_duty(mid_slot, UI, t0_s=3e-9)

    for index in (30, 31):
        moved = edges.copy()
        moved[index] += UI
        with pytest.raises(ValueError):
            estimate_duty(np.sort(moved), UI, t0_s=3e-9)

    with pytest.raises(ValueError):
        estimate_duty([], UI)


def test_bad_arguments_refused():
    edges = prbs7_edges(2 * PERIOD + 40)
    with pytest.raises(ValueError):
        estimate_duty(edges, UI, pattern_length=126)
    with pytest.raises(ValueError):
        estimate_duty(edges, 0.0)
    with pytest.raises(ValueError):
        estimate_duty(edges, UI, t0_s=float("nan"))


def test_hand_worked_case():
    times_ps, expected = read_case(CASES / "duty_pattern5.csv")
    assert times_ps.size == 12
    result = estimate_duty(
        times_ps * 1e-12,
        float(expected["ui_ps"]) * 1e-12,
        pattern_length=int(expected["pattern_length"]),
        t0_s=float(expected["t0_ps"]) * 1e-12,
    )
    assert result.clock_dcd_ui == pytest.approx(float(expected["clock_dcd_ui"]), abs=1e-9)
    assert result.signed_dcd_ui == pytest.approx(float(expected["signed_dcd_ui"]), abs=1e-9)
    assert result.long_phase == expected["long_phase"]
    assert result.edges_used == int(expected["edges_used"])


def clock_edges(high_s, period_s=2 * UI, cycles=20, start=1e-9):
    rises = start + period_s * np.arange(cycles)
    return rises, rises + high_s


def test_clock_duty_sign_and_scale():
    rises, falls = clock_edges(550e-12)
    assert clock_duty(rises, falls, 1e-9) == pytest.approx(0.1, abs=1e-9)
    rises, falls = clock_edges(450e-12)
    assert clock_duty(rises, falls, 1e-9) == pytest.approx(-0.1, abs=1e-9)


def test_clock_duty_starting_on_a_fall():
    rises, falls = clock_edges(600e-12)
    assert clock_duty(rises[1:], falls, 1e-9) == pytest.approx(0.2, abs=1e-9)


def test_clock_duty_refuses_garbled():
    rises, falls = clock_edges(550e-12)
    with pytest.raises(ValueError, match="alternate"):
        clock_duty(rises, np.delete(falls, 5), 1e-9)
    with pytest.raises(ValueError, match="period"):
        clock_duty(rises, falls, 2e-9)
    with pytest.raises(ValueError):
        clock_duty(rises[:1], falls[:1], 1e-9)
    bad = falls.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        clock_duty(rises, bad, 1e-9)


def test_sampling_duty_matches_clock_duty():
    for high in (550e-12, 450e-12, 500e-12):
        rises, falls = clock_edges(high)
        expected = (high - UI) / UI
        assert sampling_duty(rises, falls, UI) == pytest.approx(expected, abs=1e-9)
        assert clock_duty(rises, falls, 2 * UI) == pytest.approx(expected, abs=1e-9)


def test_sampling_duty_refuses_garbled():
    rises, falls = clock_edges(550e-12)
    with pytest.raises(ValueError, match="alternate"):
        sampling_duty(rises, np.delete(falls, 4), UI)
    with pytest.raises(ValueError, match="half rate"):
        sampling_duty(rises, falls, 2 * UI)
    with pytest.raises(ValueError):
        sampling_duty(rises, [], UI)
