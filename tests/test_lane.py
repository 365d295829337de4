"""Lane bench measurements on synthetic waveforms."""

from types import SimpleNamespace

import numpy as np
import pytest

from haskew import lane, link_table, logic, sources, spice
from haskew.model import link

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


def behavioural_corners(lines):
    """The (time, value) corners of a behavioural source's pwl(), and the time expression it reads."""
    text = " ".join(line.lstrip("+ ") for line in lines[:-1])
    argument, body = text.split("pwl(", 1)[1].rsplit(")", 1)[0].split(",", 1)
    numbers = [float(word) for word in body.replace(",", " ").split()]
    return argument.strip(), np.array(numbers[0::2]), np.array(numbers[1::2])


def test_behavioural_pwl_matches_its_source_and_holds():
    bits = [0, 1, 1, 0, 1]
    held = sources.pwl("agg_a", "agg_a", bits, 10e-9, 500e-12, 60e-12, 0, 1.7, 50)
    free = sources.pwl("agg_a", "agg_a", bits, 10e-9, 500e-12, 60e-12, 0, 1.7, 50, breakpoints=False)
    assert free[0].startswith("bagg_a agg_a_src 0 v = pwl(time,") and free[-1] == "ragg_a agg_a_src agg_a 50"
    numbers = [float(word) for line in held[1:-2] for word in line.lstrip("+ ").split()]
    argument, times, values = behavioural_corners(free)
    assert argument == "time"
    assert np.allclose(times[:-1], numbers[0::2], rtol=0, atol=1e-18) and np.array_equal(values[:-1], numbers[1::2])
    # the last segment is flat to the hold time, so pwl() can't run away past the last edge
    assert times[-1] == sources.HOLD_S and values[-1] == values[-2] == 1.7
    assert np.interp(11.53e-9, times, values) == pytest.approx(1.7 / 2)


def test_behavioural_clock_matches_its_pulse():
    pulse = sources.clock("ck", "ck1g", 0, 1.8, 1e-9, 60e-12, 50)
    assert pulse[0] == "vck ck_src 0 pulse(0 1.8 0 6e-11 6e-11 4.4000000000000003e-10 1e-09)"
    free = sources.clock("ck", "ck1g", 0, 1.8, 1e-9, 60e-12, 50, breakpoints=False)
    argument, times, values = behavioural_corners(free)
    assert argument == "time - 1.000000e-09 * floor(time / 1.000000e-09)"
    time = np.arange(0, 3e-9, 1e-12)
    wave = np.interp(time - 1e-9 * np.floor(time / 1e-9), times, values)
    assert np.allclose(wave, square(time, 1e-9, 0.0, edge=60e-12), atol=1e-9)


def test_behavioural_sources_refuse_bad_corners():
    with pytest.raises(ValueError):
        sources.behavioural("x", "x", [(0.0, 0), (1e-9, 1), (1e-9, 0)], 50)
    with pytest.raises(ValueError):
        sources.behavioural("x", "x", [(0.0, 0), (2.0, 1)], 50)
    with pytest.raises(ValueError):
        sources.behavioural("x", "x", [], 50)
    with pytest.raises(ValueError):
        sources.clock("ck", "ck1g", 0, 1.8, 1e-9, 500e-12, 50, breakpoints=False)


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


@pytest.mark.parametrize("model,transistor,expected", [(0.9, 1.0, 10.0), (1.0, 0.9, 11.111), (0.8, 0.8, 0.0),
                                                       (1500.0, 1250.0, 20.0), (1000.0, 1250.0, 20.0)])
def test_eye_error_against_the_transistor_eye(model, transistor, expected):
    assert lane.eye_error_pct(model, transistor) == pytest.approx(expected, abs=1e-3)


def test_eye_error_takes_the_transistor_eye_as_reference():
    # swapping the two gives a different answer, so a swap in the bench would show
    assert lane.eye_error_pct(0.5, 1.0) == pytest.approx(50.0)
    assert lane.eye_error_pct(1.0, 0.5) == pytest.approx(100.0)


@pytest.mark.parametrize("model,transistor", [(None, 1.0), (0.9, None), ("0.9x", 1.0), (float("nan"), 1.0),
                                              (0.9, float("inf")), (0.9, 0.0), (0.9, -0.2)])
def test_eye_error_refuses_missing_garbled_or_closed(model, transistor):
    with pytest.raises(ValueError):
        lane.eye_error_pct(model, transistor)


def test_lane_pattern_is_the_models_default():
    sent, neighbour_a, neighbour_b = lane.lane_pattern()
    model_sent, model_a, model_b = link.lane_pattern()
    assert sent.size >= lane.LEAD_IN + lane.COMPARED
    assert (lane.LEAD_IN, lane.COMPARED) == (link.LANE_LEAD_IN, link.LANE_COMPARED)
    assert np.array_equal(sent, model_sent)
    assert np.array_equal(neighbour_a, model_a) and np.array_equal(neighbour_b, model_b)
    assert not np.array_equal(neighbour_a, sent) and not np.array_equal(neighbour_a, neighbour_b)


@pytest.mark.parametrize("code,steps", [(0, 0), (5, 5), (31, 31), (32, 0), (37, -5), (63, -31)])
def test_signed_duty(code, steps):
    assert lane.signed_duty(code) == steps


def test_training_failure_stops_the_bench(monkeypatch, tmp_path):
    failed = logic.Training(lane=0, deskew_code=200, duty_code=63, rise_low=10, rise_high=60, fall_low=12,
                            fall_high=58, ui_codes=70, no_eye=False, duty_out_of_range=True, timeout=False,
                            state=logic.DATA_ST, expired=0, cycles=40100)
    monkeypatch.setattr(lane.measure, "run_blocks", lambda corner, drift=True: "parameters")
    monkeypatch.setattr(lane.link, "corner_table", lambda parameters: logic.synthetic_table())
    monkeypatch.setattr(lane.logic, "train", lambda table, folder: failed)
    corner = SimpleNamespace(name="tt")
    with pytest.raises(lane.TrainingError, match="duty_out_of_range"):
        lane.model_codes(corner, tmp_path)
    assert (tmp_path / "link_table.txt").is_file()


def test_training_plot_from_a_trace(tmp_path):
    training = logic.Training(lane=0, deskew_code=120, duty_code=35, rise_low=90, rise_high=150, fall_low=92,
                              fall_high=152, ui_codes=70, no_eye=False, duty_out_of_range=False, timeout=False,
                              state=logic.DATA_ST, expired=0, cycles=40100,
                              trace=[(60, 1, 0), (100, 2, 0), (9000, 2, 33), (9100, 120, 35)])
    lane.plot_training(tmp_path / "training.png", training, "test")
    assert (tmp_path / "training.png").stat().st_size > 1000


def test_training_plot_command_reads_a_table_and_fails_on_a_failed_lane(monkeypatch, tmp_path):
    table = tmp_path / "link_table.txt"
    link_table.write(logic.synthetic_table(), table, "tests/test_lane.py")
    done = logic.Training(lane=0, deskew_code=120, duty_code=3, rise_low=90, rise_high=150, fall_low=90,
                          fall_high=150, ui_codes=70, no_eye=False, duty_out_of_range=False, timeout=False,
                          state=logic.DATA_ST, expired=0, cycles=40100, trace=[(60, 1, 0), (9100, 120, 3)])
    monkeypatch.setattr(lane.logic, "train", lambda table, folder: done)
    lane.training_plot(table, tmp_path / "trace.png")
    assert (tmp_path / "trace.png").is_file()
    done.no_eye = True
    with pytest.raises(lane.TrainingError, match="no_eye"):
        lane.training_plot(table, tmp_path / "again.png")
    with pytest.raises(link_table.TableError):
        lane.training_plot(tmp_path / "missing.txt", tmp_path / "none.png")


# the lane run

def test_lane_runs_once_to_its_stop_with_the_energy_meter(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append((deck, name))
        return "charge_ser = -1e-12\n"

    monkeypatch.setattr(lane.spice, "run", run)
    monkeypatch.setattr(lane.spice, "read_table", lambda path: {"time": np.arange(5.0), "v(rx_in)": np.zeros(5)})
    corner = SimpleNamespace(vdd=1.8, vdd_tx=1.8, preamble=lambda title, *includes: [f"* {title}"])
    sent, neighbour_a, neighbour_b = lane.lane_pattern()
    stop = lane.FIRST_ON_PAD + (lane.LEAD_IN + lane.COMPARED) * lane.UI + lane.DESERIALISER_FLUSH
    table, values, supplies, points, bits = lane.run_lane(corner, tmp_path, sent, neighbour_a, neighbour_b, 100, 0, stop, 12.4e-9)
    assert len(decks) == 1 and decks[0][1] == "lane"
    deck = decks[0][0]
    assert f"tran {lane.LANE_STEP} {stop:.4e}" in deck
    begin, end = lane.energy_window(stop)
    assert f"from={begin:.4e} to={end:.4e}" in deck
    assert sum(line.startswith("meas tran charge_") for line in deck.splitlines()) == len(supplies)
    assert values == {"charge_ser": -1e-12}
    assert points == 5 and bits == round(stop / lane.UI) == 303
