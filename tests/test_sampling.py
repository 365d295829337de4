import numpy as np
import pytest

from haskew import link_table, logic, prbs, sampling, spice

UI = 500e-12
VDD = 1.8
START = 2e-9
BITS = 120
SAMPLING = 18e-12


def lane_record(rise_ui, fall_ui, even_extra_s=0.0, clock_high_ui=1.0, swap_clocks=False):
    """Slicer input carrying PRBS7 with 40 ps edges, bit k starting at START + k UI (even bits
    even_extra_s longer), and the two sampling clocks placed so that each slicer samples its bit
    the given UI from its eye centre, one SAMPLING after the clock's rising edge."""
    time = np.arange(0, START + (BITS + 2) * UI, 1e-12)
    bits = prbs.prbs7(BITS)
    starts = START + np.arange(BITS) * UI + np.where(np.arange(BITS) % 2 == 1, even_extra_s, 0.0)
    knots = [(0.0, bits[0])]
    for k in range(1, BITS):
        knots += [(starts[k], bits[k - 1]), (starts[k] + 40e-12, bits[k])]
    knot_t, knot_v = np.array(knots, dtype=float).T
    volts = 0.2 + 1.4 * np.interp(time, knot_t, knot_v)
    # each eye's centre, 20 ps past the middle of the bit's slot because the edges take 40 ps
    even_centre = START + (UI + even_extra_s + 40e-12) / 2
    odd_centre = START + UI + even_extra_s + (UI - even_extra_s + 40e-12) / 2

    def clock(centre, offset_ui):
        rise = centre + offset_ui * UI - SAMPLING
        phase = (time - rise) % (2 * UI)
        return np.where((phase < clock_high_ui * UI) & (time > rise - 2 * UI), VDD, 0.0)

    ck_s, ckb_s = clock(even_centre, rise_ui), clock(odd_centre, fall_ui)
    if swap_clocks:
        ck_s, ckb_s = ckb_s, ck_s
    return {"time": time, "v(rx_in)": volts, "v(ck_s)": ck_s, "v(ckb_s)": ckb_s}


def offsets(record):
    return sampling.lane_offsets(record, 0.9, VDD / 2, SAMPLING, UI, START + 8 * UI, START + (BITS - 4) * UI)


def test_lane_offsets_known_answer_and_sign():
    found = offsets(lane_record(0.1, -0.04))
    assert found["rise"] == pytest.approx(0.1, abs=0.003)
    assert found["fall"] == pytest.approx(-0.04, abs=0.003)


def test_lane_offsets_follow_their_own_clock():
    found = offsets(lane_record(0.1, -0.04, swap_clocks=True))
    assert found["rise"] == pytest.approx(-0.04, abs=0.003)
    assert found["fall"] == pytest.approx(0.1, abs=0.003)


def test_lane_offsets_read_the_rising_clock_edge():
    # a high time of 0.7 UI moves every falling edge, and no offset may follow it
    found = offsets(lane_record(0.05, 0.0, clock_high_ui=0.7))
    assert found["rise"] == pytest.approx(0.05, abs=0.003)
    assert found["fall"] == pytest.approx(0.0, abs=0.003)


def test_each_slicer_takes_the_eye_of_its_own_bits():
    # even bits 40 ps longer than odd ones, each slicer at its own eye's centre
    found = offsets(lane_record(0.0, 0.0, even_extra_s=40e-12))
    assert found["rise"] == pytest.approx(0.0, abs=0.003)
    assert found["fall"] == pytest.approx(0.0, abs=0.003)


def test_an_offset_near_a_whole_ui_stays_on_its_eye():
    found = offsets(lane_record(0.3, -0.3))
    assert found["rise"] == pytest.approx(0.3, abs=0.003)
    assert found["fall"] == pytest.approx(-0.3, abs=0.003)


def test_lane_offsets_refuse_missing_and_garbled_records():
    record = lane_record(0.0, 0.0)
    del record["v(ckb_s)"]
    with pytest.raises(ValueError):
        offsets(record)
    record = lane_record(0.0, 0.0)
    record["v(ck_s)"] = np.zeros(record["time"].size)
    with pytest.raises(ValueError):
        offsets(record)
    with pytest.raises(ValueError):
        sampling.eye_offset_ui([1e-9, np.nan, 2e-9, 3e-9], [1.2e-9, 2.2e-9], UI)
    with pytest.raises(ValueError):
        sampling.eye_offset_ui([1e-9, 2e-9, 3e-9, 4e-9], [1.2e-9, 2.2e-9], 0.0)


def test_lane_offsets_refuse_a_closed_eye():
    # crossings spread evenly over the whole fold leave no eye
    crossings = np.arange(400) * 5.01e-12
    with pytest.raises(ValueError):
        sampling.eye_offset_ui(crossings, [1.2e-9, 2.2e-9, 3.2e-9], UI)


def model_table(delay_ps, data_delay_ps, duty_ps, dcc_ps, left_ps=60, right_ps=440):
    table = logic.synthetic_table(data_delay_ps=data_delay_ps, left_ps=left_ps, right_ps=right_ps, sigma_ps=5.0)
    table.delay_ps = np.full(link_table.DESKEW_CODES, float(delay_ps)) + np.arange(link_table.DESKEW_CODES) * 1e-3
    table.duty_ps = np.full(link_table.DESKEW_CODES, float(duty_ps))
    table.dcc_ps = np.full(link_table.DUTY_CODES, float(dcc_ps))
    return table


def test_model_offsets_known_answer():
    # rising at 1320 - 150 = 1170 ps, 170 ps into its bit, against a centre at 250 ps: -0.16 UI;
    # falling one UI and 30 - 12 ps later, 188 ps into its bit: -0.124 UI
    found = sampling.model_offsets(model_table(1320, 150, 30, -12), 100, 5)
    assert found["rise"] == pytest.approx(-0.16, abs=0.004)
    assert found["fall"] == pytest.approx(-0.124, abs=0.004)


def test_model_offsets_take_the_duty_of_their_codes():
    table = model_table(1320, 150, 0, 0)
    table.duty_ps = np.arange(link_table.DESKEW_CODES) * 0.5
    table.dcc_ps = np.arange(link_table.DUTY_CODES) * -1.0
    found = sampling.model_offsets(table, 100, 10)
    # 50 - 10 ps of duty against the rising slicer's offset
    assert found["fall"] - found["rise"] == pytest.approx(0.08, abs=0.004)


def test_model_offsets_take_the_correctors_move_of_ck_s():
    table = model_table(1320, 150, 30, -12)
    table.dcc_rise_ps = np.full(link_table.DUTY_CODES, 25.0)
    # 25 ps later on both slicers, because the falling slicer is timed from the rising one
    found = sampling.model_offsets(table, 100, 5)
    assert found["rise"] == pytest.approx(-0.11, abs=0.004)
    assert found["fall"] == pytest.approx(-0.074, abs=0.004)


def test_model_offsets_of_a_lopsided_eye():
    # an eye from 100 to 300 ps centres at 200, so a sample at 250 ps is 0.1 UI late
    found = sampling.model_offsets(model_table(400, 150, 0, 0, left_ps=100, right_ps=300), 0, 0)
    assert found["rise"] == pytest.approx(0.1, abs=0.004)


def test_model_offsets_refuse_codes_off_the_table():
    with pytest.raises(ValueError):
        sampling.model_offsets(model_table(1320, 150, 0, 0), 256, 0)
    with pytest.raises(ValueError):
        sampling.model_offsets(model_table(1320, 150, 0, 0), 0, -1)


@pytest.mark.parametrize("model,lane,expected", [
    ({"rise": 0.02, "fall": -0.03}, {"rise": 0.01, "fall": 0.04}, (0.07, "fall")),
    ({"rise": -0.03, "fall": 0.02}, {"rise": 0.04, "fall": 0.01}, (0.07, "rise")),
    ({"rise": 0.48, "fall": 0.0}, {"rise": -0.49, "fall": 0.0}, (0.03, "rise")),
])
def test_worse_difference_takes_the_larger_in_either_order(model, lane, expected):
    value, slicer = sampling.worse_difference(model, lane)
    assert value == pytest.approx(expected[0])
    assert slicer == expected[1]


@pytest.mark.parametrize("lane", [{"rise": 0.0}, {"rise": 0.0, "fall": "x"}, {"rise": float("nan"), "fall": 0.0}])
def test_worse_difference_refuses_missing_or_garbled_offsets(lane):
    with pytest.raises(ValueError):
        sampling.worse_difference({"rise": 0.0, "fall": 0.0}, lane)


PERIOD = 2 * UI


def clock_record(rise_delay_s, fall_delay_s, pad_jitter_s=0.0, high_ui=1.0, stop=14e-9):
    """A clock pad rising every period from 0.3 ns and ck_s and ckb_s rising the given delays later."""
    time = np.arange(0, stop, 1e-12)
    pad_rises = 0.3e-9 + np.arange(0, stop / PERIOD + 1) * PERIOD
    pad_rises[8] += pad_jitter_s

    def square(rises, level):
        phase = np.full(time.size, np.inf)
        for rise in rises:
            phase = np.where(time >= rise, time - rise, phase)
        return np.where(phase < high_ui * UI, level, 0.0)

    return {"time": time, "v(ck_pad)": square(pad_rises, 1.8), "v(ck_s)": square(pad_rises + rise_delay_s, VDD),
            "v(ckb_s)": square(pad_rises + fall_delay_s, VDD)}


def clock_delays(record):
    return sampling.clock_path_delays(record, 0.9, VDD / 2, PERIOD, 4e-9, 13.5e-9)


def test_clock_path_delays_known_answer_modulo_a_period():
    # 3.3 ns of insertion reads 0.3 ns on the period; ckb_s one UI later
    found = clock_delays(clock_record(3.3e-9, 3.8e-9))
    assert found["rise"] == pytest.approx(0.3e-9, abs=1e-12)
    assert found["fall"] == pytest.approx(0.8e-9, abs=1e-12)


def test_clock_path_delays_keep_each_clock_apart_and_read_rising_edges():
    found = clock_delays(clock_record(3.8e-9, 3.3e-9, high_ui=0.6))
    assert found["rise"] == pytest.approx(0.8e-9, abs=1e-12)
    assert found["fall"] == pytest.approx(0.3e-9, abs=1e-12)


def test_clock_path_delays_refuse_unsettled_missing_or_garbled_records():
    with pytest.raises(ValueError, match="off its mean"):
        clock_delays(clock_record(3.3e-9, 3.8e-9, pad_jitter_s=10e-12))
    record = clock_record(3.3e-9, 3.8e-9)
    del record["v(ck_pad)"]
    with pytest.raises(ValueError):
        clock_delays(record)
    record = clock_record(3.3e-9, 3.8e-9)
    record["v(ckb_s)"] = np.zeros(record["time"].size)
    with pytest.raises(ValueError, match="rises 0 times"):
        clock_delays(record)
    with pytest.raises(ValueError, match="ends before"):
        clock_delays(clock_record(3.3e-9, 3.8e-9, stop=10e-9))


def lane_with_pad(rise_ui, fall_ui, pad_lead_s):
    """The lane record of lane_record with a clock pad rising pad_lead_s before each ck_s rise."""
    record = lane_record(rise_ui, fall_ui)
    rises = spice.crossings(record["time"], record["v(ck_s)"], VDD / 2, +1)
    phase = (record["time"] - (rises[0] - pad_lead_s)) % PERIOD
    record["v(ck_pad)"] = np.where(phase < UI, 1.8, 0.0)
    return record


def parts(record, delays):
    return sampling.lane_offsets_in_parts(record, 0.9, 0.9, delays, SAMPLING, UI, START + 8 * UI,
                                          START + (BITS - 4) * UI)


def test_offsets_in_parts_agree_with_the_lanes_own_clocks():
    # ck_s 3.25 ns after the pad, ckb_s one UI less 0.14 UI after ck_s
    record = lane_with_pad(0.1, -0.04, 3.25e-9)
    offsets, pad_eye = parts(record, {"rise": 0.25e-9, "fall": 0.25e-9 + 0.86 * UI})
    assert offsets["rise"] == pytest.approx(0.1, abs=0.003)
    assert offsets["fall"] == pytest.approx(-0.04, abs=0.003)
    # the pad rises 0.25 ns and the sampling delay before the rising slicer's instant
    assert pad_eye["rise"] == pytest.approx(0.1 * UI - 0.25e-9 - SAMPLING, abs=2e-12)


def test_offsets_in_parts_move_with_the_clock_path_and_keep_the_slicers_apart():
    record = lane_with_pad(0.0, 0.0, 0.25e-9)
    offsets, _ = parts(record, {"rise": 0.25e-9 + 20e-12, "fall": 0.75e-9 - 30e-12})
    assert offsets["rise"] == pytest.approx(0.04, abs=0.003)
    assert offsets["fall"] == pytest.approx(-0.06, abs=0.003)
    offsets, _ = parts(record, {"rise": 0.75e-9 - 30e-12, "fall": 0.25e-9 + 20e-12})
    assert offsets["rise"] == pytest.approx(-0.06, abs=0.003)
    assert offsets["fall"] == pytest.approx(0.04, abs=0.003)


def test_offsets_in_parts_refuse_missing_or_garbled_input():
    record = lane_with_pad(0.0, 0.0, 0.25e-9)
    with pytest.raises(ValueError):
        parts(record, {"rise": 0.25e-9})
    with pytest.raises(ValueError):
        parts(record, {"rise": 0.25e-9, "fall": float("nan")})
    with pytest.raises(ValueError):
        parts(record, {"rise": 0.25e-9, "fall": "late"})
    del record["v(ck_pad)"]
    with pytest.raises(ValueError):
        parts(record, {"rise": 0.25e-9, "fall": 0.75e-9})
