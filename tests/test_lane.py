"""Lane bench measurements on synthetic waveforms."""

from types import SimpleNamespace

import numpy as np
import pytest

from haskew import lane, sources, spice

CORNER = SimpleNamespace(vdd=1.8, vdd_tx=1.8)


def square(time, period, delay, high=1.8, edge=20e-12, start=0.0):
    """A clock with linear edges, low before start + delay."""
    phase = (time - start - delay) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = high * (rising - falling)
    wave[time < start + delay] = 0.0
    return wave


def test_crossings_known_times_and_directions():
    time = np.linspace(0, 4e-9, 4001)
    wave = square(time, 1e-9, 0.3e-9, edge=100e-12)
    rising = spice.crossings(time, wave, 0.9, +1)
    falling = spice.crossings(time, wave, 0.9, -1)
    assert np.allclose(rising, 0.35e-9 + np.arange(4) * 1e-9, atol=1e-13)
    assert np.allclose(falling, 0.85e-9 + np.arange(4) * 1e-9, atol=1e-13)
    assert len(spice.crossings(time, wave, 0.9)) == 8


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 0\n1e-9 1\n2e-9 0.5\n")
    table = spice.read_table(good)
    assert table["v(a)"][1] == 1.0
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a) v(b)\n0 0\n1e-9 1\n2e-9 0\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(a)\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(empty)


def test_bit_times_and_bad_bits():
    points = sources.bit_times([0, 1, 1, 0], t_first=1e-9, ui=500e-12, edge=50e-12)
    expected = [(0.0, 0), (1.5e-9, 0), (1.55e-9, 1), (2.5e-9, 1), (2.55e-9, 0)]
    assert [level for _, level in points] == [level for _, level in expected]
    assert np.allclose([t for t, _ in points], [t for t, _ in expected], rtol=0, atol=1e-15)
    with pytest.raises(ValueError):
        sources.bit_times([0, 2], 0, 500e-12, 50e-12)
    with pytest.raises(ValueError):
        sources.bit_times([0, 1], 0, 500e-12, 600e-12)


def test_choose_code_nearest_middle():
    codes = np.array(lane.PROBE_CODES, dtype=float)
    assert lane.choose_code(400e-12 + 4e-12 * codes)[0] == 88
    # half the slope puts the only odd half UI at code 175
    assert lane.choose_code(400e-12 + 2e-12 * codes)[0] == 175
    # candidates at codes 37 and 162: the upper one is nearer the middle
    assert lane.choose_code(102e-12 + 4e-12 * codes)[0] == 162
    with pytest.raises(spice.SimulationError):
        lane.choose_code(800e-12 + 0.5e-12 * codes)


def test_insertion_by_code_recovers_delay():
    time = np.arange(0, lane.PROBE_QUIET + len(lane.PROBE_CODES) * lane.PROBE_WINDOW, 2e-12)
    pad = square(time, 1e-9, 0.0, start=lane.PROBE_QUIET)
    true = {code: 900e-12 + 3e-12 * code for code in lane.PROBE_CODES}
    window = np.clip(((time - lane.PROBE_QUIET) // lane.PROBE_WINDOW).astype(int), 0, len(lane.PROBE_CODES) - 1)
    delay = np.array([true[lane.PROBE_CODES[k]] for k in window])
    ck_s = square(time - delay, 1e-9, 0.0, start=lane.PROBE_QUIET)
    table = {"time": time, "v(ck_pad)": pad, "v(ck_s)": ck_s, "v(ckb_s)": 1.8 - ck_s}
    measured = lane.insertion_by_code(CORNER, table)
    assert np.allclose(measured, [true[code] for code in lane.PROBE_CODES], atol=5e-12)


def probe_waves(delay_at, edge=20e-12):
    """Pad clock from the quiet start, and ck_s with each pad edge moved by delay_at(its launch time)."""
    stop = lane.PROBE_QUIET + len(lane.PROBE_CODES) * lane.PROBE_WINDOW
    time = np.arange(0, stop, 2e-12)
    pad = square(time, 1e-9, 0.0, start=lane.PROBE_QUIET)
    launches = lane.PROBE_QUIET + edge / 2 + np.arange(0, stop - lane.PROBE_QUIET, 0.5e-9)
    arrivals = launches + delay_at(launches)
    levels = np.arange(len(launches)) % 2 == 0
    corners_t, corners_v = [0.0], [0.0]
    for when, high in zip(arrivals, levels):
        corners_t += [when - edge / 2, when + edge / 2]
        corners_v += [0.0 if high else 1.8, 1.8 if high else 0.0]
    ck_s = np.interp(time, corners_t, corners_v)
    return {"time": time, "v(ck_pad)": pad, "v(ck_s)": ck_s, "v(ckb_s)": 1.8 - ck_s}


def window_of(time):
    return np.clip(((time - lane.PROBE_QUIET) // lane.PROBE_WINDOW).astype(int), 0, len(lane.PROBE_CODES) - 1)


def test_insertion_by_code_skips_edges_that_crossed_a_code_change():
    true = np.array([1300e-12 + 3e-12 * code for code in lane.PROBE_CODES])

    # edges launched in the first 1.5 ns after each change still see 200 ps of the old delay
    def delay_at(time):
        since = (time - lane.PROBE_QUIET) % lane.PROBE_WINDOW
        return true[window_of(time)] + np.where(since < 1.5e-9, 200e-12, 0.0)

    measured = lane.insertion_by_code(CORNER, probe_waves(delay_at))
    assert np.allclose(measured, true, atol=3e-12)


def test_insertion_by_code_phase_near_a_whole_ui():
    # code 0 sits 1 ps past two UIs, with edges 2 ps either way of it
    true = np.array([1001e-12 + 3e-12 * code for code in lane.PROBE_CODES])

    def delay_at(time):
        jitter = np.where((time // 1e-9) % 2 == 0, 2e-12, -2e-12)
        return true[window_of(time)] + jitter

    measured = lane.insertion_by_code(CORNER, probe_waves(delay_at))
    assert measured[0] == pytest.approx(1001e-12, abs=3e-12)
    assert np.allclose(measured, true, atol=3e-12)


def test_insertion_by_code_refuses_unsettled_or_stopped_clock():
    true = np.array([1300e-12 + 3e-12 * code for code in lane.PROBE_CODES])

    # still drifting 30 ps a period at the end of the last window
    def drifting(time):
        late = np.clip(time - (lane.PROBE_QUIET + 8 * lane.PROBE_WINDOW), 0, None)
        return true[window_of(time)] + 30e-12 * (late // 1e-9)

    with pytest.raises(spice.SimulationError, match="settled"):
        lane.insertion_by_code(CORNER, probe_waves(drifting))

    # stops 1.5 ns before the end of code 224's window
    table = probe_waves(lambda time: true[window_of(time)])
    stop = lane.PROBE_QUIET + 8 * lane.PROBE_WINDOW - 1.5e-9
    table["v(ck_s)"] = np.where((table["time"] > stop) & (table["time"] < stop + lane.PROBE_WINDOW), 1.8, table["v(ck_s)"])
    with pytest.raises(spice.SimulationError, match="224"):
        lane.insertion_by_code(CORNER, table)


def test_insertion_by_code_refuses_dead_clock():
    time = np.arange(0, 20e-9, 5e-12)
    table = {"time": time, "v(ck_pad)": square(time, 1e-9, 0.0, start=2e-9), "v(ck_s)": np.zeros_like(time)}
    with pytest.raises(spice.SimulationError):
        lane.insertion_by_code(CORNER, table)


def test_energy_per_bit_known_answer():
    begin, end = lane.energy_window(1.0)
    assert (end - begin) / lane.UI == pytest.approx(127)
    assert end == pytest.approx(1.0 - 4 * lane.UI)
    seconds = end - begin
    supplies = {"drv": "vdd_tx", "ctx": "vdd_tx"}
    # 1 mA drawn from each supply; ngspice counts a supply's delivered current as negative
    values = {"charge_drv": -1e-3 * seconds, "charge_ctx": -1e-3 * seconds}
    groups = lane.energy_per_bit(values, supplies, SimpleNamespace(vdd=1.8, vdd_tx=1.8))
    assert groups["drv"] == pytest.approx(0.9e-12)
    assert groups["ctx"] == pytest.approx(0.9e-12 / 16)
    with pytest.raises(KeyError):
        lane.energy_per_bit({}, supplies, CORNER)


def test_received_words_order():
    time = np.arange(0, 9e-9, 5e-12)
    wck = square(time, 4e-9, 0.0, start=0.5e-9)
    words = [0b10110010, 0b01001101]
    table = {"time": time, "v(wck)": wck}
    for k in range(8):
        level = np.where(time < 2.5e-9, (words[0] >> k) & 1, (words[1] >> k) & 1) * 1.8
        table[f"v(q{k})"] = level.astype(float)
    rise, fall = lane.received_words(CORNER, table)
    assert list(rise[:4]) == [(words[0] >> k) & 1 for k in (0, 2, 4, 6)]
    assert list(fall[:4]) == [(words[0] >> k) & 1 for k in (1, 3, 5, 7)]
    assert list(rise[4:8]) == [(words[1] >> k) & 1 for k in (0, 2, 4, 6)]


def test_arrival_finds_the_first_bit_with_uint8_bits():
    sent = lane.line_bits(64)
    assert sent.dtype == np.uint8
    ui, start = lane.UI, 12.4e-9
    time = np.arange(0, start + 70 * ui, 5e-12)
    slot = np.clip(((time - start) // ui).astype(int), 0, len(sent) - 1)
    volts = np.where(time < start, 0.0, sent[slot] * 1.8)
    found = lane.arrival({"time": time, "v(rx_in)": volts}, sent, 0.9, 12.45e-9)
    # square bits give a flat score within the bit, and the eye code refines the phase from crossings
    assert abs(found - start) < ui / 2


def probe_table(delay_of_code):
    time = np.arange(0, lane.PROBE_QUIET + len(lane.PROBE_CODES) * lane.PROBE_WINDOW, 2e-12)
    pad = square(time, 1e-9, 0.0, start=lane.PROBE_QUIET)
    window = np.clip(((time - lane.PROBE_QUIET) // lane.PROBE_WINDOW).astype(int), 0, len(lane.PROBE_CODES) - 1)
    delay = np.array([delay_of_code(lane.PROBE_CODES[k]) for k in window])
    ck_s = square(time - delay, 1e-9, 0.0, start=lane.PROBE_QUIET)
    return {"time": time, "v(ck_pad)": pad, "v(ck_s)": ck_s, "v(ckb_s)": 1.8 - ck_s}


PROBE_CORNER = SimpleNamespace(vdd=1.8, vdd_tx=1.8, preamble=lambda title, *includes: [f"* {title}"])


def test_training_codes_from_the_probe(monkeypatch, tmp_path):
    table = probe_table(lambda code: 900e-12 + 3e-12 * code)
    monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(lane.spice, "read_table", lambda path: table)
    deskew, dcc, figures = lane.training_codes(PROBE_CORNER, tmp_path)
    # 1250 ps sits at code 116.7, 1750 ps past the end of the range
    assert deskew == 117
    assert dcc == 0
    assert figures["insertion_code0_ps"] == pytest.approx(900, abs=5)
    assert figures["insertion_ps"] == pytest.approx(1251, abs=5)


def test_training_codes_stop_on_a_dead_probe(monkeypatch, tmp_path):
    table = probe_table(lambda code: 900e-12)
    table["v(ck_s)"] = np.zeros_like(table["time"])
    monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(lane.spice, "read_table", lambda path: table)
    with pytest.raises(spice.SimulationError):
        lane.training_codes(PROBE_CORNER, tmp_path)
