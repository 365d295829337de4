import os
import shutil
from time import sleep
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from haskew import bench, cores, deskew, spice
from haskew.model import blocks, measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name, value in dict(SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(VDD), SIGNOFF_VDD_TX=str(VDD), SIGNOFF_TEMP="25",
                            SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice").items():
        monkeypatch.setenv(name, value)
    return bench.Corner("model")


def box_slicer(offset_v, sampling_s, aperture_s, sweep_centre_v=None, clock_delay_s=20e-12):
    """A slicer that decides on the mean input over a box aperture, as a table the reader takes."""
    points, end = blocks.slicer_input(VDD, offset_v if sweep_centre_v is None else sweep_centre_v)
    knot_t, knot_v = np.array(points).T
    time = np.arange(0, end + blocks.PERIOD_S / 2, 0.5e-12)
    inp = np.interp(time, knot_t, knot_v)
    vref = np.full(time.size, VDD / 2)
    cycles = int(round((end - blocks.SLICER_START_S) / blocks.PERIOD_S))
    edges = blocks.SLICER_START_S + clock_delay_s + np.arange(cycles) * blocks.PERIOD_S
    ck = np.zeros(time.size)
    for edge in edges:
        ck[(time >= edge) & (time < edge + blocks.UI_S)] = VDD
    q = np.zeros(time.size)
    for edge in edges:
        window = (time >= edge + sampling_s - aperture_s / 2) & (time <= edge + sampling_s + aperture_s / 2)
        decision = inp[window].mean() - VDD / 2 > offset_v
        q[(time >= edge + 0.3e-9) & (time < edge + 1.3e-9)] = VDD * decision
    return {"time": time, "v(inp)": inp, "v(vref)": vref, "v(ck)": ck, "v(q)": q}


def figures(corner, table):
    return dict(offset_v=blocks.slicer_offset(corner, table), **blocks.slicer_aperture(corner, table))


def test_slicer_reader_finds_a_known_slicer(corner):
    found = figures(corner, box_slicer(4e-3, 6e-12, 30e-12))
    assert found["offset_v"] == pytest.approx(4e-3, abs=1.2e-3)
    assert found["sampling_s"] == pytest.approx(6e-12, abs=3e-12)
    # A 100 mV excursion overturns a 10 mV decision over 0.82 of a box, widened here by the
    # input's own 20 ps edge.
    assert 0.8 * 30e-12 < found["aperture_s"] < 1.2 * 30e-12


def test_slicer_reader_sign_of_offset_and_instant(corner):
    found = figures(corner, box_slicer(-6e-3, -10e-12, 10e-12))
    assert found["offset_v"] == pytest.approx(-6e-3, abs=1.2e-3)
    assert found["sampling_s"] == pytest.approx(-10e-12, abs=3e-12)


def test_sweeps_off_centre_are_refused(corner):
    # sweeps that ignore a 15 mV offset never see their 10 mV step win
    with pytest.raises(spice.SimulationError):
        blocks.slicer_aperture(corner, box_slicer(15e-3, 0.0, 20e-12, sweep_centre_v=0.0))


def test_slicer_reader_refuses_a_stuck_output(corner):
    table = box_slicer(4e-3, 6e-12, 30e-12)
    table["v(q)"] = np.zeros(table["time"].size)
    with pytest.raises(spice.SimulationError):
        figures(corner, table)


def test_slicer_reader_refuses_a_short_record(corner):
    table = box_slicer(4e-3, 6e-12, 30e-12)
    keep = table["time"] < blocks.SLICER_START_S + 70 * blocks.PERIOD_S
    with pytest.raises(spice.SimulationError):
        figures(corner, {name: values[keep] for name, values in table.items()})


def clock_table(insertion_s, duty_s, windows, pad_high_s=500e-12):
    """Pad clock and ck_s, ckb_s with a known insertion from the rising pad edge and duty in every window."""
    # window edges on the whole picosecond grid, so that no edge falls a rounding error off a sample
    times = [tuple(round(value * 1e12) * 1e-12 for value in window) for window in blocks.window_times(windows)]
    time = np.arange(round((times[-1][2] + blocks.PERIOD_S) * 1e12)) * 1e-12
    pad = np.where((time > blocks.QUIET_S) & (((time - blocks.QUIET_S) % blocks.PERIOD_S) < pad_high_s), VDD, 0.0)
    ck_s = np.zeros(time.size)
    ckb_s = np.zeros(time.size)
    for index, (start, _, end) in enumerate(times):
        start = 0.0 if index == 0 else start
        inside = (time >= start) & (time < end) & (time > blocks.QUIET_S + insertion_s[index])
        phase = (time - blocks.QUIET_S - insertion_s[index]) % blocks.PERIOD_S
        ck_s[inside & (phase < blocks.UI_S)] = VDD
        # ckb_s follows its ck_s edge by about a UI, so its windows change a UI later
        inside_b = (time >= start + (blocks.UI_S if index else 0.0)) & (time < end + blocks.UI_S)
        inside_b &= time > blocks.QUIET_S + insertion_s[index]
        phase_b = (time - blocks.QUIET_S - insertion_s[index] - blocks.UI_S - duty_s[index]) % blocks.PERIOD_S
        ckb_s[inside_b & (phase_b < blocks.UI_S)] = VDD
    return {"time": time, "v(ck_pad)": pad, "v(ck_d)": ck_s, "v(ck_s)": ck_s, "v(ckb_s)": ckb_s}


RAMP_S = 20e-12


def wave(edges, start_level, time):
    """Samples of a clock that toggles at each edge time with a linear ramp of RAMP_S."""
    points, level = [(0.0, start_level)], start_level
    for edge in edges:
        points += [(edge - RAMP_S / 2, level), (edge + RAMP_S / 2, VDD - level)]
        level = VDD - level
    knot_t, knot_v = np.array(points).T
    return np.interp(time, knot_t, knot_v)


def line_run(windows, receiver_s, line_s, buffer_s, pad_high_s=492e-12, quiet_s=blocks.QUIET_S):
    """A clock or line run with known parts: the receiver, the line and the clock buffer. line_s
    gives the line's (rise, fall) delay and buffer_s the delay to ck_s and to ckb_s at each window.
    An edge takes each stage's delay at the window in which it enters that stage, so ck_d edges that
    cross a code change blend two codes as the line does."""
    times = blocks.window_times(windows, quiet_s)
    changes = np.array([change for change, _, _ in times])
    stop = times[-1][2] + blocks.PERIOD_S
    rises = quiet_s + np.arange(int((stop - quiet_s) / blocks.PERIOD_S) + 1) * blocks.PERIOD_S
    edges = sorted([(t, +1) for t in rises] + [(t + pad_high_s, -1) for t in rises])

    def window_at(t):
        return max(int(np.searchsorted(changes, t, side="right")) - 1, 0)

    time = np.arange(0.0, stop, 5e-12)
    table = {"time": time, "v(ck_pad)": wave([t for t, _ in edges], 0.0, time)}
    at = [(t + receiver_s, d) for t, d in edges]
    stages = len(blocks.LINE_NODES) - 1
    for index, node in enumerate(blocks.LINE_NODES):
        table[f"v({node})"] = wave([t for t, _ in at], 0.0 if index % 2 == 0 else VDD, time)
        if index < stages:
            at = [(t + line_s[window_at(t)][0 if d > 0 else 1] / stages, d) for t, d in at]
    table["v(ck_s)"] = wave([t + buffer_s[window_at(t)][0] for t, _ in at], 0.0, time)
    table["v(ckb_s)"] = wave([t + buffer_s[window_at(t)][1] for t, _ in at], VDD, time)
    return table


def write_table(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.9e", header=" ".join(names), comments="")


def test_clock_deck_steps_the_duty_codes_at_the_drift_code():
    windows = blocks.clock_windows()
    assert windows == [(blocks.DRIFT_CODE, code) for code in blocks.DUTY_CODES]
    times = blocks.window_times(windows)
    assert times[0][0] == blocks.QUIET_S
    assert times[0][1] - times[0][0] == pytest.approx(blocks.SETTLE_FIRST_S)
    for index in range(1, len(windows)):
        change, begin, end = times[index]
        assert change == pytest.approx(times[index - 1][2])
        assert begin - change == pytest.approx(blocks.SETTLE_BUFFER_S)
        assert end - begin == pytest.approx(blocks.READ_S)
    # the first window holds the whole insertion at ss and a reading after it
    assert blocks.SETTLE_FIRST_S > 6.3e-9 + 0.75e-9


def test_line_deck_steps_the_deskew_codes_rising_through_the_drift_code():
    windows = blocks.line_windows()
    codes = [code for code, _ in windows]
    # the codes only rise, so that no code change shortens the clock's high or low times
    assert codes == sorted(set(codes)) and blocks.DRIFT_CODE in codes
    assert codes[0] == 0 and codes[-1] == 255
    assert all(dcc == 0 for _, dcc in windows)
    times = blocks.line_times()
    assert times[0][0] == blocks.LINE_QUIET_S
    assert times[0][1] - times[0][0] == pytest.approx(blocks.SETTLE_FIRST_S)
    for index in range(1, len(windows)):
        change, begin, end = times[index]
        assert change == pytest.approx(times[index - 1][2])
        assert begin - change == pytest.approx(blocks.SETTLE_LINE_S)
        assert end - begin == pytest.approx(blocks.READ_S)
    # the line read as the deskew bench reads it, with at least its settling and a word of at least 2 ns
    assert blocks.SETTLE_LINE_S >= deskew.SETTLE_S
    assert blocks.SETTLE_LINE_S + blocks.READ_S >= deskew.WORD_S


def source_body(deck, name):
    text = deck[deck.index(f"v{name} "):deck.index(f"r{name} ")]
    words = text.replace(".0 ", " ").split()
    return " ".join(word for word in words[3:] if word not in ("+", "pwl(", ")"))


def test_code_sources_change_at_each_window_start(corner):
    deck = blocks.line_deck(corner)
    windows, times = blocks.line_windows(), blocks.line_times()
    # dsk7 starts low at code 0 and rises into code 128 once; dsk3 rises into code 8 and falls into code 16
    def change_into(code):
        return next(change for (change, _, _), window in zip(times, windows) if window == (code, 0))
    rise = change_into(128)
    assert source_body(deck, "dsk7") == f"0.000000e+00 0 {rise:.6e} 0 {rise + blocks.EDGE_S:.6e} 1.8"
    eight, sixteen = change_into(8), change_into(16)
    assert f"{eight:.6e} 0 {eight + blocks.EDGE_S:.6e} 1.8" in source_body(deck, "dsk3")
    assert f"{sixteen:.6e} 1.8 {sixteen + blocks.EDGE_S:.6e} 0" in source_body(deck, "dsk3")
    assert deck.count("pwl(") == 8 and "rx_clkbuf" not in deck and "clkbuf_input" in deck
    # the clock deck holds the drift code and steps the duty bits: dcc0 high for duty code 1 alone
    deck = blocks.clock_deck(corner)
    assert source_body(deck, "dsk7") == "0.000000e+00 1.8"
    assert source_body(deck, "dsk0") == "0.000000e+00 0"
    first, second = blocks.window_times(blocks.clock_windows())[1:3]
    assert source_body(deck, "dcc0") == (f"0.000000e+00 0 {first[0]:.6e} 0 {first[0] + blocks.EDGE_S:.6e} 1.8 "
                                         f"{second[0]:.6e} 1.8 {second[0] + blocks.EDGE_S:.6e} 0")
    assert deck.count("pwl(") == 14


def test_clock_and_line_decks_save_every_stage_of_the_line(corner):
    for builder, extra in ((blocks.clock_deck, blocks.SLOPE_NODES), (blocks.line_deck, [])):
        saved = next(line for line in builder(corner).splitlines() if line.startswith("save "))
        for node in blocks.LINE_NODES + extra:
            assert f"v({node})" in saved.split()
    assert len(blocks.LINE_NODES) == 67


def test_clock_decks_start_after_their_quiet(corner):
    for deck, quiet in ((blocks.clock_deck(corner), blocks.QUIET_S), (blocks.drift_deck(corner), blocks.QUIET_S),
                        (blocks.line_deck(corner), blocks.LINE_QUIET_S)):
        clock = next(line for line in deck.splitlines() if line.startswith("vck "))
        assert f"pulse(0 {VDD} {quiet} " in clock


def test_clock_decks_hold_the_clock_mux_output_for_the_operating_point_alone(corner):
    # the clock and drift decks carry the forwarded clock's mux, the line deck does not
    for deck in (blocks.clock_deck(corner), blocks.drift_deck(corner)):
        assert deck.splitlines().count(".ic v(ck_q)=0") == 1
        assert " uic" not in deck
    assert ".ic" not in blocks.line_deck(corner)


def test_noise_deck_loads_the_tail_with_the_buffer_input_stage(corner):
    deck = blocks.noise_deck(corner)
    assert "benches/clkbuf_input.spice" in deck
    assert "xl_tail out_tail vrx 0 clkbuf_input" in deck.splitlines()
    assert "rx_clkbuf" not in deck


RECEIVER_S = 170e-12


def line_delay(code):
    return 2.5e-9 + 6e-12 * code, 2.503e-9 + 6.02e-12 * code


def buffer_delay(dcc):
    # the buffer takes most of a period, and ckb_s moves more than ck_s with the duty code
    return 750e-12 + 2e-12 * dcc, 760e-12 + 5e-12 * dcc


def expected_delay(code, dcc=0):
    return RECEIVER_S + line_delay(code)[0] + buffer_delay(dcc)[0]


def expected_duty(code, dcc=0, pad_high_s=492e-12):
    rise, fall = line_delay(code)
    return pad_high_s + fall - rise + buffer_delay(dcc)[1] - buffer_delay(dcc)[0] - blocks.UI_S


def clock_and_line_runs(line_offset_s=0.0, pad_high_s=492e-12):
    """The clock deck's run and the line deck's, both from the known parts. The line deck's line is
    line_offset_s slower at every code, as a line read from an ideal pad may be."""
    clock = blocks.clock_windows()
    clock_run = line_run(clock, RECEIVER_S, [line_delay(code) for code, _ in clock],
                         [buffer_delay(dcc) for _, dcc in clock], pad_high_s)
    line = blocks.line_windows()
    line_only = line_run(line, 90e-12, [tuple(d + line_offset_s for d in line_delay(code)) for code, _ in line],
                         [buffer_delay(0) for _ in line], 500e-12, blocks.LINE_QUIET_S)
    return clock_run, line_only


def write_runs(corner, line_offset_s=0.0, pad_high_s=492e-12):
    clock_run, line_only = clock_and_line_runs(line_offset_s, pad_high_s)
    write_table(corner.folder / "clock.txt", clock_run)
    write_table(corner.folder / "line.txt", line_only)


@pytest.mark.parametrize("line_offset_s", [0.0, 40e-12])
def test_clock_reader_recovers_delay_duty_and_drift(corner, line_offset_s):
    # the line deck's own insertion drops out: each code takes its change from the drift code alone
    write_runs(corner, line_offset_s)
    drift = {"cold": 0.95, "hot": 1.05, "low": 1.1, "high": 0.92}
    own = expected_duty(blocks.DRIFT_CODE)
    drift_duty = {"cold": own - 5e-12, "hot": own + 7.5e-12, "low": own + 9e-12, "high": own}
    reference = expected_delay(blocks.DRIFT_CODE)
    for label, scale in drift.items():
        write_table(corner.folder / f"drift_{label}.txt",
                    clock_table([scale * reference], [drift_duty[label]], blocks.DRIFT_WINDOWS))
    clock = blocks.clock_responses(corner, corner.folder)
    codes = list(blocks.DESKEW_CODES)
    assert list(clock["codes"]) == codes
    # the whole insertion, several UIs, with no UI lost or gained
    assert clock["delay_s"] == pytest.approx([expected_delay(code) for code in codes], abs=0.2e-12)
    assert clock["line_duty_s"] == pytest.approx([expected_duty(code) for code in codes], abs=0.2e-12)
    assert clock["duty_s"] == pytest.approx([expected_duty(blocks.DRIFT_CODE, c) for c in blocks.DUTY_CODES], abs=0.2e-12)
    assert clock["rise_shift_s"] == pytest.approx(2e-12 * np.array(blocks.DUTY_CODES), abs=0.2e-12)
    assert clock["drift_reference_s"] == pytest.approx(reference, abs=0.2e-12)
    drifted = measure.drift_coefficients(clock, corner)
    assert drifted["per_k"] == pytest.approx(0.1 / 125, rel=0.02)
    assert drifted["per_mv"] == pytest.approx(-0.18 / 180, rel=0.02)
    assert drifted["duty_per_k_s"] == pytest.approx(12.5e-12 / 125, rel=0.1)
    assert drifted["duty_per_mv_s"] == pytest.approx(-9e-12 / 180, rel=0.1)


def test_line_reader_ignores_edges_that_crossed_a_code_change(corner):
    # ck_d edges early in each window have crossed part of the line under the old code, so the
    # time from a ck_rx edge to a ck_d edge there is no code's own delay
    _, line_only = clock_and_line_runs()
    windows, times = blocks.line_windows(), blocks.line_times()
    change, _, _ = times[windows.index((144, 0))]
    entering = spice.crossings(line_only["time"], line_only["v(ck_rx)"], VDD / 2, +1)
    leaving = spice.crossings(line_only["time"], line_only["v(ck_d)"], VDD / 2, +1)
    early = leaving[(leaving > change) & (leaving < change + blocks.PERIOD_S)][0]
    blended = early - entering[entering < early - line_delay(136)[0] + blocks.UI_S].max()
    assert abs(blended - line_delay(144)[0]) > 10e-12
    write_runs(corner)
    clock = blocks.clock_responses(corner, corner.folder, drift_run=False)
    assert clock["delay_s"][list(clock["codes"]).index(144)] == pytest.approx(expected_delay(144), abs=0.2e-12)


@pytest.mark.parametrize("pad_high_s", [460e-12, 540e-12])
def test_clock_reader_times_ck_s_from_the_rising_pad_edge(corner, pad_high_s):
    write_runs(corner, pad_high_s=pad_high_s)
    clock = blocks.clock_responses(corner, corner.folder, drift_run=False)
    assert clock["delay_s"] == pytest.approx([expected_delay(code) for code in clock["codes"]], abs=0.2e-12)
    assert clock["line_duty_s"][0] == pytest.approx(expected_duty(0, pad_high_s=pad_high_s), abs=0.2e-12)


def test_clock_reader_without_the_drift_deck(corner):
    write_runs(corner)
    clock = blocks.clock_responses(corner, corner.folder, drift_run=False)
    assert clock["drift"] is None
    assert all(np.isnan(value) for value in measure.drift_coefficients(clock, corner).values())
    # with the drift deck expected, its missing files fail
    with pytest.raises(spice.SimulationError):
        blocks.clock_responses(corner, corner.folder)


@pytest.mark.parametrize("record,node", [("clock", "ck_s"), ("clock", "ckb_s"), ("clock", "xdsk.m20"), ("line", "xdsk.m20")])
def test_clock_reader_refuses_a_lost_clock(corner, record, node):
    runs = dict(zip(("clock", "line"), clock_and_line_runs()))
    times = blocks.window_times(blocks.clock_windows()) if record == "clock" else blocks.line_times()
    runs[record][f"v({node})"][runs[record]["time"] > times[3][0]] = 0.0
    for name, table in runs.items():
        write_table(corner.folder / f"{name}.txt", table)
    with pytest.raises(spice.SimulationError):
        blocks.clock_responses(corner, corner.folder, drift_run=False)


@pytest.mark.parametrize("record", ["clock", "line"])
def test_clock_reader_refuses_a_run_without_the_line_nodes(corner, record):
    runs = dict(zip(("clock", "line"), clock_and_line_runs()))
    del runs[record]["v(xdsk.x9)"]
    for name, table in runs.items():
        write_table(corner.folder / f"{name}.txt", table)
    with pytest.raises(spice.SimulationError, match="xdsk.x9"):
        blocks.clock_responses(corner, corner.folder, drift_run=False)


def test_clock_reader_refuses_a_missing_line_run(corner):
    write_runs(corner)
    (corner.folder / "line.txt").unlink()
    with pytest.raises(spice.SimulationError, match="line.txt"):
        blocks.clock_responses(corner, corner.folder, drift_run=False)


@pytest.mark.parametrize("record", ["clock", "line"])
@pytest.mark.parametrize("case", ["model_clock_garbled.txt", "model_clock_short.txt"])
def test_clock_reader_refuses_garbled_records(corner, case, record):
    # the other record is whole, so the failure is the garbled one's
    write_runs(corner)
    shutil.copy(CASES / case, corner.folder / f"{record}.txt")
    with pytest.raises((spice.SimulationError, ValueError)):
        blocks.clock_responses(corner, corner.folder, drift_run=False)


@pytest.mark.parametrize("delay_s", [300e-12, 800e-12, 1300e-12])
def test_buffer_delay_pairs_each_rise_with_its_own_edge(delay_s):
    time = np.arange(0, 12e-9, 1e-12)
    ck_d = np.where(time % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    out = np.where((time - delay_s) % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    # an estimate 60 ps off still finds the same edge
    found = blocks.buffer_delay(time, ck_d, out, VDD / 2, +1, delay_s + 60e-12, 5e-9, 9e-9)
    assert found == pytest.approx(delay_s, abs=1.5e-12)
    found = blocks.buffer_delay(time, ck_d, VDD - out, VDD / 2, -1, delay_s - 60e-12, 5e-9, 9e-9)
    assert found == pytest.approx(delay_s, abs=1.5e-12)


def test_buffer_delay_refuses_an_estimate_a_quarter_period_off_and_an_empty_window():
    time = np.arange(0, 12e-9, 1e-12)
    ck_d = np.where(time % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    out = np.where((time - 800e-12) % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    with pytest.raises(spice.SimulationError):
        blocks.buffer_delay(time, ck_d, out, VDD / 2, +1, 500e-12, 5e-9, 9e-9)
    with pytest.raises(spice.SimulationError):
        blocks.buffer_delay(time, ck_d, out, VDD / 2, +1, 800e-12, 13e-9, 14e-9)


@pytest.mark.parametrize("late_s", [-200e-12, 0.0, 400e-12])
def test_falling_estimate_pairs_a_late_ckb_s_with_its_own_fall(late_s):
    # ck_d high 470 ps; ck_s 800 ps after a ck_d rise, ckb_s 800 ps plus late_s after a ck_d fall
    time = np.arange(0, 12e-9, 1e-12)
    high_s, delay_s = 470e-12, 800e-12
    ck_d = np.where(time % blocks.PERIOD_S < high_s, VDD, 0.0)
    ck_s = np.where((time - delay_s) % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    ckb_s = np.where((time - delay_s - high_s - late_s) % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    estimate = blocks.falling_estimate(time, ck_d, ck_s, ckb_s, VDD / 2, delay_s + 30e-12, 5e-9, 9e-9)
    assert estimate == pytest.approx(delay_s + late_s + 30e-12, abs=2e-12)
    found = blocks.buffer_delay(time, ck_d, ckb_s, VDD / 2, -1, estimate, 5e-9, 9e-9)
    assert found == pytest.approx(delay_s + late_s, abs=1.5e-12)
    # ck_s's own estimate misses a ckb_s 400 ps late by over a quarter period
    if late_s > blocks.PERIOD_S / 4:
        with pytest.raises(spice.SimulationError):
            blocks.buffer_delay(time, ck_d, ckb_s, VDD / 2, -1, delay_s, 5e-9, 9e-9)


@pytest.mark.parametrize("begin_s", [0.2e-9, 0.6e-9])
def test_slopes_weigh_rises_and_falls_alike_whatever_the_window_holds(begin_s):
    # rises at 3.6 V/ns over 0.5 ns and falls at 7.2 V/ns over 0.25 ns, period 0.75 ns
    time = np.arange(0, 4e-9, 0.5e-12)
    phase = time % 0.75e-9
    volts = np.where(phase < 0.5e-9, 3.6e9 * phase, 1.8 - 7.2e9 * (phase - 0.5e-9))
    # each window holds two edges of one kind and one of the other, in either order
    found = blocks.slopes_at_crossings(time, {"v(node)": volts}, ["node"], 0.9, begin_s, begin_s + 1.1e-9)
    assert found["node"] == pytest.approx((3.6e9 + 7.2e9) / 2, rel=2e-3)
    # a window with rises alone fails rather than giving the rising slope
    with pytest.raises(spice.SimulationError, match="falls"):
        blocks.slopes_at_crossings(time, {"v(node)": volts}, ["node"], 0.9, 0.2e-9, 0.5e-9)


def test_receiver_delay_takes_the_pad_at_its_own_level():
    time = np.arange(0, 6e-9, 1e-12)
    # a pad swinging to 1.2 V and ck_rx to 1.8 V, ck_rx 170 ps after the pad's mid-swing
    pad = 1.2 * np.clip(((time % blocks.PERIOD_S) - 0.2e-9) / 100e-12, 0, 1) * ((time % blocks.PERIOD_S) < 0.7e-9)
    rx = np.interp(time - 170e-12, time, pad) * VDD / 1.2
    found = blocks.receiver_delay(time, pad, rx, 0.6, VDD / 2, 1e-9, 5e-9)
    assert found == pytest.approx(170e-12, abs=1e-12)
    with pytest.raises(spice.SimulationError):
        blocks.receiver_delay(time, pad, rx, 0.6, VDD / 2, 5.5e-9, 5.6e-9)


def test_window_high_time_known_answer_and_an_empty_window():
    time = np.arange(0, 6e-9, 1e-12)
    clock = np.where((time - 0.3e-9) % 1e-9 < 520e-12, VDD, 0.0)
    assert blocks.window_high_time(time, clock, VDD / 2, 1e-9, 2.5e-9) == pytest.approx(520e-12, abs=1.5e-12)
    with pytest.raises(spice.SimulationError):
        blocks.window_high_time(time, clock, VDD / 2, 1.4e-9, 2.2e-9)


def noise_log(**changes):
    values = {"vref_v": 0.9}
    for stage in blocks.NOISE_STAGES:
        values[f"input_{stage}_v"] = 1e-3
        values[f"output_{stage}_v"] = 2e-3
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_missing_record_fails(corner):
    with pytest.raises(spice.SimulationError):
        measure.read_blocks(corner, noise_log())


def test_noise_log_without_its_figures_fails(corner):
    with pytest.raises(spice.SimulationError):
        measure.read_blocks(corner, "vref_v = 0.9\n")
    with pytest.raises(spice.SimulationError):
        measure.read_blocks(corner, noise_log().replace("output_tail_v", "output_tail"))


def test_stage_jitter_adds_in_quadrature():
    quiet = {f"output_{stage}_v": 0.0 for stage in blocks.NOISE_STAGES}
    quiet.update(input_receiver_v=3e-3, output_chain_v=4e-3)
    noise = spice.measures(noise_log(**quiet))
    slopes = {node: 1e10 for _, _, node, _ in blocks.NOISE_PATH}
    slopes["xdsk.x17"] = 2e10
    # 0.3 ps from the receiver, and 0.2 ps from each of the 68 chain inverters
    expected = np.sqrt(0.3e-12 ** 2 + 68 * 0.2e-12 ** 2)
    assert blocks.stage_jitter(noise, slopes) == pytest.approx(expected, rel=1e-6)
    # a slower edge at the pad gives more jitter, not less
    slopes["ck_pad"] = 0.5e10
    assert blocks.stage_jitter(noise, slopes) == pytest.approx(np.sqrt(0.6e-12 ** 2 + 68 * 0.2e-12 ** 2), rel=1e-6)


def test_slopes_at_crossings_of_a_known_ramp():
    time = np.arange(0, 4e-9, 1e-12)
    # a triangle wave of 1 ns period swinging 0 to 1.8 V: 3.6 V/ns on both edges
    volts = 1.8 * (1 - np.abs(((time / 1e-9) % 1) * 2 - 1))
    found = blocks.slopes_at_crossings(time, {"v(node)": volts}, ["node"], 0.9, 0.5e-9, 3.5e-9)
    assert found["node"] == pytest.approx(3.6e9, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        blocks.slopes_at_crossings(time, {"v(node)": np.zeros(time.size)}, ["node"], 0.9, 0.5e-9, 3.5e-9)


def data_table(arrival_s, clock_offset_s, even_shift_s=0.0, rise_lag_s=0.0, ramp_s=80e-12, pad_high_s=500e-12,
               launch_s=300e-12, coupling_v=0.0, single_shift_s=(0.0, 0.0)):
    """The data run's slicer input as clean ramps at known times, with the forwarded clock at the pad.
    The victim's steps leave the transmit pad launch_s after their launch, and each neighbour edge
    adds coupling_v at the slicer input the victim's flight after it."""
    bits = blocks.data_bits()
    time = np.arange(0, blocks.launch_time(bits.size), 1e-12)
    rx_in = np.full(time.size, 0.0)
    tx_pad = np.full(time.size, 0.0)
    for slot in range(1, bits.size):
        change = int(bits[slot]) - int(bits[slot - 1])
        if change == 0:
            continue
        centre = blocks.launch_time(slot) + arrival_s + (even_shift_s if slot % 2 == 0 else 0.0)
        centre += rise_lag_s if change > 0 else 0.0
        if slot >= 2 and bits[slot - 1] != bits[slot - 2]:
            centre += single_shift_s[0] if change > 0 else single_shift_s[1]
        rx_in += change * VDD * np.clip((time - centre) / ramp_s + 0.5, 0, 1)
        tx_pad += change * VDD * np.clip((time - blocks.launch_time(slot) - launch_s) / 40e-12 + 0.5, 0, 1)
    for name, (rise, fall) in blocks.NEIGHBOUR_STEPS.items():
        for slot, sign in ((rise, 1), (fall, -1)):
            arrive = blocks.launch_time(slot) + arrival_s - launch_s
            rx_in += sign * coupling_v * np.clip((time - arrive) / 20e-12 + 0.5, 0, 1)
    # the forwarded clock rises at every even launch, clock_offset_s before the data, and is high for pad_high_s
    phase = (time - blocks.launch_time(0) - arrival_s + clock_offset_s) % blocks.PERIOD_S
    ck_pad = np.where(phase < pad_high_s, VDD, 0.0)
    return {"time": time, "v(rx_in)": rx_in, "v(tx_pad)": tx_pad, "v(ck_pad)": ck_pad}


def test_data_reader_finds_arrival_and_data_delay(corner):
    found = blocks.data_responses(corner, data_table(700e-12, 20e-12), VDD / 2)
    assert found["arrival_s"] == pytest.approx(700e-12, abs=1e-12)
    assert found["data_delay_s"] == pytest.approx(20e-12, abs=1.5e-12)
    assert found["high_v"] - found["low_v"] == pytest.approx(VDD, abs=1e-3)
    assert abs(found["data_dcd_ui"]) < 0.002
    # every step is a clean ramp through mid-swing at the bit start, one UI into its record
    rise = found["steps"][("rise", "even")]
    assert rise[blocks.BEFORE_UI * 500] == pytest.approx(VDD / 2, abs=0.03)
    assert found["steps"][("fall", "odd")][-1] == pytest.approx(-VDD, abs=1e-3)
    assert np.allclose(found["crosstalk"][("agg_a", "rise")], 0)


@pytest.mark.parametrize("launch_s", [250e-12, 400e-12])
def test_crosstalk_is_placed_by_the_victims_transmit_edge(corner, launch_s):
    # a neighbour that leaves with the victim's transmit edge couples at the victim's bit start
    found = blocks.data_responses(corner, data_table(700e-12, 0.0, launch_s=launch_s, coupling_v=0.05), VDD / 2)
    assert found["launch_delay_s"] == pytest.approx(launch_s, abs=1e-12)
    for name in blocks.NEIGHBOUR_STEPS:
        rise, fall = found["crosstalk"][(name, "rise")], found["crosstalk"][(name, "fall")]
        assert np.argmin(np.abs(rise - 0.025)) == pytest.approx(blocks.BEFORE_UI * 500, abs=2)
        assert np.argmin(np.abs(fall + 0.025)) == pytest.approx(blocks.BEFORE_UI * 500, abs=2)


def test_data_reader_refuses_a_record_without_the_transmit_pad(corner):
    table = data_table(700e-12, 0.0)
    del table["v(tx_pad)"]
    with pytest.raises(spice.SimulationError):
        blocks.data_responses(corner, table, VDD / 2)


def test_data_reader_sign_of_clock_duty_distortion(corner):
    # even boundaries 20 ps late make the even bits short, which reads as 0.04 UI with the odd phase long
    found = blocks.data_responses(corner, data_table(700e-12, 0.0, even_shift_s=20e-12), VDD / 2)
    assert found["data_dcd_ui"] == pytest.approx(-0.04, abs=0.004)
    assert found["dj_pp_s"] < 3e-12


def test_data_reader_keeps_rise_and_fall_apart(corner):
    # rising edges 30 ps late: data-based distortion, which is deterministic jitter and no clock duty
    found = blocks.data_responses(corner, data_table(700e-12, 0.0, rise_lag_s=30e-12), VDD / 2)
    assert abs(found["data_dcd_ui"]) < 0.004
    assert found["dj_pp_s"] == pytest.approx(30e-12, abs=3e-12)
    rise, fall = found["steps"][("rise", "even")], found["steps"][("fall", "even")]
    assert np.argmin(np.abs(rise - VDD / 2)) - np.argmin(np.abs(fall + VDD / 2)) == pytest.approx(30, abs=2)


def test_data_reader_refuses_a_dead_line(corner):
    table = data_table(700e-12, 0.0)
    table["v(rx_in)"] = 0.1 * table["v(rx_in)"]
    with pytest.raises(spice.SimulationError):
        blocks.data_responses(corner, table, VDD / 2)


def test_data_reader_refuses_a_missing_clock(corner):
    table = data_table(700e-12, 0.0)
    table["v(ck_pad)"] = np.zeros(table["time"].size)
    with pytest.raises(spice.SimulationError):
        blocks.data_responses(corner, table, VDD / 2)


@pytest.mark.parametrize("pad_high_s", [470e-12, 530e-12])
def test_data_delay_is_taken_from_the_rising_pad_edges(corner, pad_high_s):
    # Odd bits start one UI after a rising pad edge, 30 ps from the falling edge, which would
    # move a delay taken from the nearest edge of either polarity by 15 ps.
    found = blocks.data_responses(corner, data_table(700e-12, 20e-12, pad_high_s=pad_high_s), VDD / 2)
    assert found["data_delay_s"] == pytest.approx(20e-12, abs=1.5e-12)
    assert found["pad_high_s"] == pytest.approx(pad_high_s, abs=1.5e-12)


@pytest.mark.parametrize("clock_offset_s", [-248e-12, 248e-12])
def test_data_delay_near_half_a_ui_is_not_averaged_to_zero(corner, clock_offset_s):
    # rising steps 6 ps late put half the crossings either side of half a UI from the pad's grid
    found = blocks.data_responses(corner, data_table(700e-12, clock_offset_s, rise_lag_s=6e-12), VDD / 2)
    distance = (found["data_delay_s"] - clock_offset_s - 3e-12 + blocks.UI_S / 2) % blocks.UI_S - blocks.UI_S / 2
    assert distance == pytest.approx(0.0, abs=1.5e-12)


def test_clock_offset_known_answers_and_no_edge_before():
    rises = np.array([1e-9, 2e-9, 3e-9])
    assert blocks.clock_offset(2.02e-9, rises) == pytest.approx(20e-12)
    assert blocks.clock_offset(2.52e-9, rises) == pytest.approx(20e-12)
    assert blocks.clock_offset(2.98e-9, rises) == pytest.approx(-20e-12)
    assert blocks.clock_offset(2.48e-9, rises) == pytest.approx(-20e-12)
    with pytest.raises(spice.SimulationError):
        blocks.clock_offset(0.9e-9, rises)


def test_high_time_known_answer_and_a_stopped_clock():
    time = np.arange(0, 6e-9, 1e-12)
    clock = np.where((time - 0.3e-9) % 1e-9 < 420e-12, VDD, 0.0)
    assert blocks.high_time(time, clock, VDD / 2) == pytest.approx(420e-12, abs=1.5e-12)
    assert blocks.high_time(time, VDD - clock, VDD / 2) == pytest.approx(580e-12, abs=1.5e-12)
    with pytest.raises(spice.SimulationError):
        blocks.high_time(time, np.where(time > 5.5e-9, VDD, 0.0), VDD / 2)


def clock_pad(pad_high_s):
    """The clock run's pad, at rest until the clock starts."""
    time = np.arange(0, blocks.window_times(blocks.clock_windows())[-1][2], 1e-12)
    phase = (time - blocks.QUIET_S) % blocks.PERIOD_S
    return {"time": time, "v(ck_pad)": np.where((time >= blocks.QUIET_S) & (phase < pad_high_s), VDD, 0.0)}


@pytest.mark.parametrize("clock_high_s,data_high_s,expected_s", [(480e-12, 482e-12, -2e-12), (484e-12, 482e-12, 2e-12)])
def test_forwarded_pad_mismatch_sign_and_size(corner, clock_high_s, data_high_s, expected_s):
    found = measure.forwarded_pad_mismatch(corner, clock_pad(clock_high_s), data_high_s)
    assert found == pytest.approx(expected_s, abs=0.3e-12)


@pytest.mark.parametrize("clock_high_s", [500e-12, 470e-12])
def test_forwarded_pad_mismatch_refuses_a_clock_run_with_another_clock(corner, clock_high_s):
    # an even bench clock against a forwarded clock high for 482 ps, and the other way
    with pytest.raises(spice.SimulationError):
        measure.forwarded_pad_mismatch(corner, clock_pad(clock_high_s), 482e-12)


def test_forwarded_pad_mismatch_refuses_a_record_without_the_pad(corner):
    with pytest.raises(spice.SimulationError):
        measure.forwarded_pad_mismatch(corner, {"time": clock_pad(482e-12)["time"]}, 482e-12)
    with pytest.raises(spice.SimulationError):
        measure.forwarded_pad_mismatch(corner, clock_pad(482e-12), float("nan"))


@pytest.mark.parametrize("offset_s", [-1e-12, 1e-12])
def test_insertion_phase_near_a_whole_ui(offset_s):
    # ck_s rises alternate 1 ps either side of a pad crossing; the mean phase is a whole UI, not half a UI
    time = np.arange(0, 10e-9, 0.25e-12)
    pad = np.where((time % blocks.PERIOD_S) < blocks.UI_S, VDD, 0.0)
    rises = np.arange(2e-9, 9e-9, blocks.PERIOD_S) + offset_s * (-1) ** np.arange(7)
    ck_s = np.zeros(time.size)
    for rise in rises:
        ck_s[(time >= rise) & (time < rise + blocks.UI_S)] = VDD
    phase = blocks.insertion(time, pad, ck_s, VDD / 2, VDD / 2, 1.5e-9, 9.5e-9)
    distance = min(phase, blocks.UI_S - phase)
    assert distance == pytest.approx(0.0, abs=0.3e-12)


def test_window_duty_of_one_rise_takes_the_ckb_s_rise_past_the_window():
    time = np.arange(0, 6e-9, 0.5e-12)
    ck_s = np.where((time - 0.2e-9) % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    ckb_s = np.where((time - 0.2e-9 - blocks.UI_S - 12e-12) % blocks.PERIOD_S < blocks.UI_S, VDD, 0.0)
    # one ck_s rise at 3.2 ns in the window, its ckb_s rise at 3.712 ns after the window's end
    assert blocks.window_duty(time, ck_s, ckb_s, VDD / 2, 3.0e-9, 3.6e-9) == pytest.approx(12e-12, abs=1e-12)
    assert blocks.window_duty(time, ckb_s, ck_s, VDD / 2, 3.6e-9, 4.2e-9) == pytest.approx(-12e-12, abs=1e-12)
    with pytest.raises(spice.SimulationError):
        blocks.window_duty(time, ck_s, np.zeros(time.size), VDD / 2, 3.0e-9, 3.6e-9)
    with pytest.raises(spice.SimulationError):
        blocks.window_duty(time, ck_s, ckb_s, VDD / 2, 3.3e-9, 3.9e-9)


@pytest.mark.parametrize("shift_s", [(-8e-12, -15e-12), (-15e-12, -8e-12), (6e-12, 0.0)])
def test_data_reader_finds_the_shift_after_a_single_bit(corner, shift_s):
    found = blocks.data_responses(corner, data_table(700e-12, 20e-12, single_shift_s=shift_s), VDD / 2)
    assert found["single_shift_s"]["rise"] == pytest.approx(shift_s[0], abs=1e-12)
    assert found["single_shift_s"]["fall"] == pytest.approx(shift_s[1], abs=1e-12)
    # the settled steps, and with them the bit start, do not move
    assert found["arrival_s"] == pytest.approx(700e-12, abs=1e-12)


def test_data_reader_refuses_a_single_bit_that_never_crosses(corner):
    table = data_table(700e-12, 0.0)
    slot = blocks.single_slots()[0][0]
    hold = (table["time"] > blocks.launch_time(slot - 1)) & (table["time"] < blocks.launch_time(slot + 2))
    table["v(rx_in)"][hold] = 0.0
    with pytest.raises(spice.SimulationError):
        blocks.data_responses(corner, table, VDD / 2)


def started_clock(insertion_s, glitches_s=()):
    """A pad clock from QUIET_S and ck_s following it insertion_s later, with extra ck_s pulses from
    an unsettled operating point at the given times."""
    time = np.arange(0, blocks.QUIET_S + 8e-9, 1e-12)
    pad_phase = (time - blocks.QUIET_S) % blocks.PERIOD_S
    pad = np.where((time >= blocks.QUIET_S) & (pad_phase < blocks.UI_S), VDD, 0.0)
    start = blocks.QUIET_S + insertion_s
    ck_phase = (time - start) % blocks.PERIOD_S
    ck_s = np.where((time >= start) & (ck_phase < blocks.UI_S), VDD, 0.0)
    for glitch in glitches_s:
        ck_s = np.where((time >= glitch) & (time < glitch + 30e-12), VDD - ck_s, ck_s)
    return time, pad, ck_s


@pytest.mark.parametrize("insertion_s", [3.3e-9, 6.6e-9])
def test_first_insertion_takes_the_whole_delay_of_a_settled_start(insertion_s):
    time, pad, ck_s = started_clock(insertion_s)
    found = blocks.first_insertion(time, pad, ck_s, VDD / 2, VDD / 2)
    assert found == pytest.approx(insertion_s, abs=2e-12)


def test_first_insertion_refuses_a_ck_s_still_settling_after_the_clock_starts():
    # ck_s moving 80 ps after the first pad edge, as at ff from a part-way operating point
    time, pad, ck_s = started_clock(3.3e-9, glitches_s=(blocks.QUIET_S + 80e-12,))
    with pytest.raises(spice.SimulationError, match="still settling"):
        blocks.first_insertion(time, pad, ck_s, VDD / 2, VDD / 2)


def test_first_insertion_refuses_a_ck_s_that_never_moves():
    time, pad, _ = started_clock(3.3e-9)
    with pytest.raises(spice.SimulationError, match="never moves"):
        blocks.first_insertion(time, pad, np.zeros_like(time), VDD / 2, VDD / 2)


def fake_decks(monkeypatch, failing, free=True):
    """Deck builders and runs replaced, so that run_blocks runs no ngspice; the named deck fails,
    and a core is free or not."""
    started = []

    def run_measured(deck, folder, name):
        started.append(name)
        if name == "clock":
            # long enough that a failure of the other decks comes first
            sleep(0.2)
        if name == failing:
            raise spice.SimulationError(f"{name} failed")
        if name == "clock":
            started.append("clock ended")
        return "", 1.0

    for builder in ("noise_deck", "data_deck", "clock_deck", "line_deck", "drift_deck"):
        monkeypatch.setattr(blocks, builder, lambda corner: "deck")
    monkeypatch.setattr(blocks, "slicer_deck", lambda corner, name, offset_v=0.0, sweeps=True: "deck")
    monkeypatch.setattr(blocks, "slicer_offset", lambda corner, table: 0.0)
    monkeypatch.setattr(spice, "read_table", lambda path: {})
    monkeypatch.setattr(spice, "run_measured", run_measured)
    monkeypatch.setattr(measure, "read_blocks", lambda corner, noise_log, drift=True: SimpleNamespace(noise_log=noise_log))
    run_parts = cores.run_parts
    monkeypatch.setattr(cores, "run_parts", lambda tasks, free, width: run_parts(tasks, free=free, poll_s=0.01, width=width))
    monkeypatch.setattr(cores, "core_free", lambda: free)
    return started


@pytest.mark.parametrize("failing", ["clock", "line", "data", "drift"])
def test_run_blocks_raises_the_failure_of_either_runner(monkeypatch, tmp_path, failing):
    started = fake_decks(monkeypatch, failing)
    with pytest.raises(spice.SimulationError, match=f"{failing} failed"):
        measure.run_blocks(SimpleNamespace(folder=tmp_path))
    # a failure is raised once both runners have ended
    assert "clock" in started and "noise" in started
    if failing != "clock":
        assert "clock ended" in started


def test_run_blocks_runs_every_deck_once_and_drift_only_when_asked(monkeypatch, tmp_path):
    started = fake_decks(monkeypatch, None)
    parameters = measure.run_blocks(SimpleNamespace(folder=tmp_path))
    assert sorted(started) == ["clock", "clock ended", "data", "drift", "line", "noise", "slicer", "slicer_ramp"]
    assert parameters.deck_cpu_s == {name: 1.0 for name in started if name != "clock ended"}
    # the noise deck's log reaches the reader
    assert parameters.noise_log == ""
    # with a core free, the drift deck runs beside the clock deck
    assert started.index("drift") < started.index("clock ended")
    started.clear()
    measure.run_blocks(SimpleNamespace(folder=tmp_path), drift=False)
    assert "drift" not in started and len(started) == 7


def test_run_blocks_runs_one_deck_at_a_time_on_a_full_machine(monkeypatch, tmp_path):
    started = fake_decks(monkeypatch, None, free=False)
    measure.run_blocks(SimpleNamespace(folder=tmp_path))
    assert started == ["clock", "clock ended", "drift", "line", "noise", "slicer_ramp", "slicer", "data"]
