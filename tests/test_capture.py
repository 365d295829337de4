from pathlib import Path

import numpy as np
import pytest

from haskew import capture, prbs

ROOT = Path(capture.__file__).parent.parent
VDD = 1.8
STEP = 5e-12

NETLIST = """* two flops and a divider
.subckt rx_deser r f ck_s ckb_s rstb q0 q1 q2 q3 q4 q5 q6 q7 wck VDD VSS
xdiv c_b ck_s rstb c c_b VDD VSS rx_des_dffr
xinv c cn VDD VSS rx_des_inv
xa r cn
+ ra VDD VSS rx_des_dff
xb f ckb_s fb VDD VSS rx_des_dff
.ends
"""


def square(time, edges, start_high=False, ramp=10e-12):
    """A waveform between 0 and VDD that changes level at each of the given times."""
    level = np.full(time.size, VDD if start_high else 0.0)
    for edge in sorted(edges):
        rising = level[np.searchsorted(time, edge) - 1] < VDD / 2
        ramp_in = np.clip((time - edge) / ramp + 0.5, 0, 1)
        level = np.where(time >= edge - ramp / 2, VDD * ramp_in if rising else VDD * (1 - ramp_in), level)
        level[time > edge + ramp / 2] = VDD if rising else 0.0
    return level


def clock(time, first_rise, period=1e-9, high=0.5e-9):
    rises = np.arange(first_rise, time[-1], period)
    edges = np.sort(np.concatenate([rises, rises + high]))
    return square(time, edges[edges < time[-1]])


# one capture, known answers

def one_capture(d_edges, clock_rise=1e-9, stop=20e-9):
    time = np.arange(0, stop, STEP)
    return time, square(time, d_edges), clock(time, clock_rise)


def test_known_setup_and_hold():
    time, d, ck = one_capture(np.arange(1.3e-9, 20e-9, 1e-9))
    result = capture.margin(capture.Capture("x", "d", "ck"), time, d, ck, VDD / 2, 3e-9, 18e-9)
    assert result.setup_s == pytest.approx(700e-12, abs=1e-12)
    assert result.hold_s == pytest.approx(300e-12, abs=1e-12)
    assert result.edges == 16


def test_sides_follow_the_data():
    # D changing 300 ps before each edge instead of after swaps the two figures
    time, d, ck = one_capture(np.arange(1.7e-9, 20e-9, 1e-9))
    result = capture.margin(capture.Capture("x", "d", "ck"), time, d, ck, VDD / 2, 3e-9, 18e-9)
    assert result.setup_s == pytest.approx(300e-12, abs=1e-12)
    assert result.hold_s == pytest.approx(700e-12, abs=1e-12)


def test_only_rising_clock_edges_capture():
    # an inverted clock rises half a period later, which moves both figures by 500 ps
    time, d, ck = one_capture(np.arange(1.3e-9, 20e-9, 1e-9))
    result = capture.margin(capture.Capture("x", "d", "ck"), time, d, VDD - ck, VDD / 2, 3e-9, 18e-9)
    assert result.setup_s == pytest.approx(200e-12, abs=1e-12)
    assert result.hold_s == pytest.approx(800e-12, abs=1e-12)


def test_one_late_change_sets_the_hold_figure():
    changes = np.arange(1.3e-9, 20e-9, 2e-9)
    changes[4] -= 150e-12
    time, d, ck = one_capture(changes)
    result = capture.margin(capture.Capture("x", "d", "ck"), time, d, ck, VDD / 2, 3e-9, 18e-9)
    assert result.hold_s == pytest.approx(150e-12, abs=1e-12)
    assert result.hold_at_s == pytest.approx(9e-9, abs=1e-12)
    assert result.setup_s == pytest.approx(700e-12, abs=1e-12)


def test_a_capture_that_cannot_be_measured_fails():
    time, d, ck = one_capture([])
    with pytest.raises(capture.CaptureError, match="never changes"):
        capture.margin(capture.Capture("x", "d", "ck"), time, d, ck, VDD / 2, 3e-9, 18e-9)
    time, d, ck = one_capture([1.3e-9])
    with pytest.raises(capture.CaptureError, match="rising edge"):
        capture.margin(capture.Capture("x", "d", "ck"), time, d, np.zeros(time.size), VDD / 2, 3e-9, 18e-9)
    with pytest.raises(capture.CaptureError, match="both sides"):
        capture.margin(capture.Capture("x", "d", "ck"), time, d, ck, VDD / 2, 3e-9, 18e-9)


# the worst of several

def test_worst_is_the_smaller_margin_in_either_order():
    a = capture.Margin("a", 200e-12, 1e-9, 500e-12, 2e-9, 10, False)
    b = capture.Margin("b", 400e-12, 3e-9, 150e-12, 4e-9, 10, False)
    assert capture.worst([a, b]) == (150e-12, "b", "hold", 4e-9)
    assert capture.worst([b, a]) == (150e-12, "b", "hold", 4e-9)
    c = capture.Margin("c", 120e-12, 5e-9, 900e-12, 6e-9, 10, True)
    assert capture.worst([a, c]) == (120e-12, "c", "setup", 5e-9)
    assert capture.worst([c, a]) == (120e-12, "c", "setup", 5e-9)
    with pytest.raises(capture.CaptureError):
        capture.worst([])


# the flops in the netlist

def test_flops_found_with_their_nets():
    found = capture.captures(NETLIST)
    assert found == [capture.Capture("xdes.xdiv", "xdes.c_b", "ck_s", True),
                     capture.Capture("xdes.xa", "r", "xdes.cn", False),
                     capture.Capture("xdes.xb", "f", "ckb_s", False)]


def test_unknown_or_miswired_cells_fail():
    with pytest.raises(capture.CaptureError, match="does not know"):
        capture.captures(NETLIST.replace("xinv c cn VDD VSS rx_des_inv", "xinv c cn VDD VSS rx_des_buf"))
    with pytest.raises(capture.CaptureError, match="takes 5"):
        capture.captures(NETLIST.replace("xb f ckb_s fb VDD VSS", "xb f ckb_s VDD VSS"))
    with pytest.raises(capture.CaptureError, match="0 definitions"):
        capture.captures(NETLIST.replace("rx_deser", "rx_other"))
    with pytest.raises(capture.CaptureError, match="no flop"):
        capture.captures(".subckt rx_deser a b\nxinv a b VDD VSS rx_des_inv\n.ends\n")


def test_the_deck_records_every_flop_pin_of_the_deserialiser():
    deck = (ROOT / "benches/rx_capture.sp").read_text()
    written = [line for line in deck.splitlines() if line.startswith("wrdata rx_capture.txt")]
    saved = [line for line in deck.splitlines() if line.startswith("save ")]
    assert len(written) == 1 and len(saved) == 1
    names = set(written[0].split()[2:])
    assert names == set(saved[0].split()[1:])
    found = capture.captures((ROOT / capture.NETLIST).read_text()) + capture.output_captures()
    for item in found:
        assert f"v({item.d})" in names and f"v({item.ck})" in names
    assert {"v(vdd)", "v(rstb)", "v(inp)", "v(ck_s)", "v(ckb_s)"} <= names


# the deck's data

def test_the_deck_sends_prbs7_with_the_two_swings():
    times, levels = capture.read_pwl((ROOT / "benches/rx_capture.sp").read_text())
    names = capture.levels_at_centres(times, levels, capture.SENT_BITS)
    decode = {name: key for key, name in capture.LEVELS.items()}
    bits = np.array([decode[name][0] for name in names])
    wide = np.array([decode[name][1] for name in names])
    assert (bits == prbs.prbs7(capture.SENT_BITS)).all()
    assert not wide[:capture.WIDE_FROM].any() and wide[capture.WIDE_FROM:].all()
    # each swing carries a whole repetition of the compared bits
    assert capture.WIDE_FROM - capture.LEAD_IN >= prbs.PERIOD
    assert capture.SENT_BITS - capture.TAIL - capture.WIDE_FROM >= prbs.PERIOD


def test_pwl_ramps_centre_on_the_bit_boundaries():
    points = capture.pwl_points([0, 1, 1, 0, 0], ui=500e-12, ramp=100e-12, wide_from=4)
    assert [name for _, name in points] == ["{vlow}", "{vlow}", "{vhigh}", "{vhigh}", "{vlow}",
                                            "{vlow}", "{vlow_wide}"]
    assert [time for time, _ in points] == pytest.approx([0, 450e-12, 550e-12, 1450e-12, 1550e-12,
                                                           1950e-12, 2050e-12], abs=1e-15)
    with pytest.raises(capture.CaptureError):
        capture.pwl_points([0, 2])
    with pytest.raises(capture.CaptureError, match="still changing"):
        capture.levels_at_centres(np.array([0.0, 200e-12, 300e-12]), ["{vlow}", "{vlow}", "{vhigh}"], 1)


# words

SENT = prbs.prbs7(capture.SENT_BITS)


def words_from(start, count=34):
    return np.array([SENT[start + 8 * w:start + 8 * w + 8] for w in range(count)
                     if 0 <= start + 8 * w and start + 8 * w + 8 <= SENT.size])


def test_words_in_order_read_no_error():
    rise, fall, compared, start = capture.compare_words(words_from(2), SENT)
    assert (rise, fall, start) == (0, 0, 2)
    assert compared >= capture.MIN_BITS


def test_an_error_counts_on_its_own_path():
    words = words_from(2)
    words[5, 3] ^= 1
    words[9, 0] ^= 1
    words[9, 6] ^= 1
    assert capture.compare_words(words, SENT)[:2] == (2, 1)


def test_falling_bits_on_the_even_places_are_errors():
    # words that start on an odd line bit put the falling slicer's bits on q0, q2, ...
    rise, fall, _, _ = capture.compare_words(words_from(3), SENT)
    assert rise + fall > 50


# the record

def write_record(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in data))


def full_table():
    """A record of the deck's nets for NETLIST's flops with known margins and words in order."""
    time = np.arange(0, 150e-9, STEP)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    table["v(rstb)"] = square(time, [3e-9])
    table["v(ck_s)"] = clock(time, 1e-9)
    table["v(ckb_s)"] = clock(time, 1.5e-9)
    # bit 0 centred on the ck_s edge at 4 ns
    boundaries = 3.75e-9 + np.arange(SENT.size + 1) * capture.UI_S
    table["v(inp)"] = square(time, boundaries[1:][np.diff(np.append(SENT, SENT[-1])) != 0], bool(SENT[0]))
    table["v(r)"] = square(time, np.arange(1e-9, 150e-9, 1e-9) + 200e-12)
    table["v(f)"] = square(time, np.arange(1.5e-9, 150e-9, 1e-9) + 300e-12)
    divided = np.arange(1e-9, 150e-9, 1e-9) + 250e-12
    table["v(xdes.c_b)"] = square(time, divided, True)
    table["v(xdes.cn)"] = square(time, np.arange(1e-9, 150e-9, 2e-9))
    # words at wck rising every 4 ns from 5.5 ns, q0 on line bit 2 of the first, changing 2 ns earlier
    reads = np.arange(5.5e-9, 149e-9, 4e-9)
    table["v(wck)"] = square(time, np.sort(np.concatenate([reads, reads + 2e-9])))
    for place in range(8):
        bits = [SENT[2 + 8 * w + place] if 2 + 8 * w + place < SENT.size else 0 for w in range(reads.size)]
        changes = [reads[w] - 2e-9 for w in range(reads.size) if bits[w] != (bits[w - 1] if w else 0)]
        table[f"v(q{place})"] = square(time, changes)
    return table


def test_bench_figures_on_a_known_record():
    values, results, (value, name, side, _) = capture.figures(full_table(), NETLIST, SENT)
    by_name = {result.name: result for result in results}
    assert by_name["xdes.xb"].setup_s == pytest.approx(700e-12, abs=1e-12)
    assert by_name["xdes.xb"].hold_s == pytest.approx(300e-12, abs=1e-12)
    assert by_name["xdes.xdiv"].hold_s == pytest.approx(250e-12, abs=1e-12)
    assert by_name["q0@wck"].setup_s == pytest.approx(2e-9, abs=1e-12)
    assert (name, side) == ("xdes.xa", "hold")
    assert values["margin_min_ps"] == pytest.approx(200, abs=1)
    assert values["setup_min_ps"] == pytest.approx(700, abs=1)
    assert values["rise_errors"] == values["fall_errors"] == 0
    assert values["bits_compared"] >= capture.MIN_BITS
    assert values["toggle_margin_min_ps"] == pytest.approx(250, abs=1)
    assert values["clock_phase_error_ps"] == pytest.approx(0, abs=1)
    assert values["sampling_offset_rise_ps"] == pytest.approx(0, abs=1)


def test_bench_fails_on_a_missing_net_or_a_short_record(tmp_path):
    table = full_table()
    del table["v(xdes.cn)"]
    with pytest.raises(capture.CaptureError, match="xdes.cn"):
        capture.figures(table, NETLIST, SENT)
    table = {name: values[:len(values) // 3] for name, values in full_table().items()}
    with pytest.raises(capture.CaptureError, match="fewer than"):
        capture.figures(table, NETLIST, SENT)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(capture.CaptureError, match="not written"):
        capture.read_record(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-12 x\n2e-12 1\n")
    with pytest.raises(capture.CaptureError, match="unreadable"):
        capture.read_record(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1\n1e-12 1\n2e-12 1\n")
    with pytest.raises(capture.CaptureError):
        capture.read_record(short)
    nan = tmp_path / "nan.txt"
    nan.write_text("time v(a)\n0 1\n1e-12 nan\n2e-12 1\n")
    with pytest.raises(capture.CaptureError, match="not a number"):
        capture.read_record(nan)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n0 1\n2e-12 1\n1e-12 1\n")
    with pytest.raises(capture.CaptureError, match="does not rise"):
        capture.read_record(backwards)


def test_main_reads_the_record_and_fails_without_one(tmp_path, capsys):
    write_record(tmp_path / capture.RECORD_NAME, full_table())
    netlist = tmp_path / "deser.spice"
    netlist.write_text(NETLIST)
    assert capture.main(["capture", str(tmp_path / capture.RECORD_NAME), str(netlist)]) == 0
    out = capsys.readouterr().out
    assert "margin_min_ps = 200" in out and "worst capture: xdes.xa, hold side" in out
    assert capture.main(["capture", str(tmp_path / "none.txt"), str(netlist)]) == 1
    assert capture.main(["capture", str(tmp_path / capture.RECORD_NAME), str(tmp_path / "none.spice")]) == 1
