import numpy as np
import pytest

from haskew import deskew

VDD = 1.8
RAMP = 40e-12
CASES = "tests/cases"
STAGES = len(deskew.NODES) - 1


def flat(code, direction):
    return 20e-12


def one_loaded_stage(code, direction, stage, unit=5e-12, skew=0.0):
    """Every stage 20 ps, stage 10 adds a unit a code, and falling inputs take skew more there."""
    extra = code * unit + (skew if direction < 0 else 0.0)
    return 20e-12 + (extra if stage == 10 else 0.0)


def code_at(words, t):
    for code, start, end, _ in words:
        if start <= t < end:
            return code
    return words[-1][0]


def ramps(crossings, start_high, grid):
    """A waveform on the grid that toggles at each crossing with a linear edge through mid-rail."""
    volts = np.full(grid.size, VDD if start_high else 0.0)
    level = start_high
    for t in crossings:
        target = 0.0 if level else VDD
        inside = (grid > t - RAMP / 2) & (grid < t + RAMP / 2)
        after = grid >= t + RAMP / 2
        fraction = (grid[inside] - (t - RAMP / 2)) / RAMP
        volts[inside] = (VDD - target) + (2 * target - VDD) * fraction
        volts[after] = target
        level = not level
    return volts


def write_record(path, words, delay, drop_edge_at=None, extra_pulse_at=None, invert_out=False, bits=None):
    """A record of the bench's columns: the clock from 0.2 ns, each stage passing every edge with the
    delay of the code in force as the edge enters it."""
    end = words[-1][2]
    grid = np.arange(0.0, end, 5e-12)
    edges = [(0.2e-9 + k * 0.5e-9, 1 if k % 2 == 0 else -1) for k in range(int((end - 0.2e-9 - RAMP) / 0.5e-9) + 1)]
    columns = {}
    waves = [edges]
    for stage in range(STAGES):
        out = []
        for t, direction in waves[-1]:
            out.append((t + delay(code_at(words, t), direction, stage, t), -direction))
        waves.append([(t, d) for t, d in out if t < end - RAMP])
    for index, (name, wave) in enumerate(zip(deskew.NODES, waves)):
        times = [t for t, _ in wave]
        if name == "ck_d":
            if drop_edge_at is not None:
                first = int(np.searchsorted(times, drop_edge_at))
                times = times[:first] + times[first + 2:]
            if extra_pulse_at is not None:
                times = sorted(times + [extra_pulse_at, extra_pulse_at + 100e-12])
        start_high = index % 2 == 1
        if name == "ck_d" and invert_out:
            start_high = not start_high
        columns[name] = ramps(times, start_high, grid)
    columns["vdd"] = np.full(grid.size, VDD)
    for bit in range(8):
        values = np.zeros(grid.size)
        for code, start, stop, _ in words:
            value = ((code if bits is None else bits(code)) >> bit) & 1
            values[(grid >= start) & (grid < stop)] = value * VDD
        columns[f"dsk{bit}"] = values
    table = [grid] + [columns[name] for name in deskew.COLUMNS[1:]]
    np.savetxt(path, np.column_stack(table), header=" ".join(deskew.COLUMNS), comments="", fmt="%.6g")
    return path


def read(path, words):
    return deskew.read_run(deskew.read_record(path), words)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    words = deskew.sequence((14, 15, 16, 17), dither=True)
    path = write_record(tmp_path_factory.mktemp("clean") / "record.txt", words,
                        lambda code, direction, stage, t: one_loaded_stage(code, direction, stage, skew=3e-12))
    return words, read(path, words)


def test_known_delays(clean):
    words, table = clean
    assert list(table["code"]) == [14, 15, 16, 17]
    for code, rise, fall in zip(table["code"], table["rise"], table["fall"]):
        base = STAGES * 20e-12 + code * 5e-12
        # stage 10 takes a falling input on the line's falling edge
        assert fall - base == pytest.approx(3e-12, abs=0.1e-12)
        assert rise == pytest.approx(base, abs=0.1e-12)
    assert table["glitches"] == 0


def test_own_duty_sign(clean):
    _, table = clean
    assert np.all(deskew.own_duty(table) > 2.5e-12)


def test_own_duty_sign_reversed(tmp_path):
    words = deskew.sequence((3, 4), dither=False)
    path = write_record(tmp_path / "record.txt", words,
                        lambda code, direction, stage, t: one_loaded_stage(code, direction, stage, skew=-4e-12))
    table = read(path, words)
    assert np.all(deskew.own_duty(table) < -3.5e-12)


@pytest.mark.parametrize("codes", [(40, 41), (47, 48), (41, 40)])
def test_a_stage_read_only_after_the_lines_settle(tmp_path, codes):
    """Edges that enter a stage before SETTLE_S carry a wrong delay there and must be left out,
    after a change of one fine line as after a coarse one."""
    words = deskew.sequence(codes, dither=False)
    change = words[1][1]

    def unsettled(code, direction, stage, t):
        settled = 20e-12 + (30e-12 if stage == 5 and code == codes[1] else 0.0)
        return settled + (60e-12 if stage == 5 and change <= t < change + deskew.SETTLE_S else 0.0)

    path = write_record(tmp_path / "record.txt", words, unsettled)
    table = read(path, words)
    assert table["rise"][1] - table["rise"][0] == pytest.approx(30e-12, abs=0.1e-12)
    assert table["fall"][1] - table["fall"][0] == pytest.approx(30e-12, abs=0.1e-12)


def test_an_edge_that_the_next_change_reaches_is_left_out(tmp_path):
    """An edge that enters a stage before a change and leaves it after the lag has crossed it
    partly under the next code."""
    # a long word, so that each stage takes several edges of each kind in it
    words = [(40, 0.0, 7.5e-9, True), (41, 7.5e-9, 10.5e-9, True), (42, 10.5e-9, 12.5e-9, True)]
    # every stage takes 20 ps, so the last edge into stage 10 before the change enters at 10.4 ns
    entry, end = 10.4e-9, words[1][2]

    def late(code, direction, stage, t):
        return end - t + deskew.LAG_S + 30e-12 if stage == 10 and abs(t - entry) < 1e-12 else 20e-12

    path = write_record(tmp_path / "record.txt", words, late)
    table = read(path, words)
    assert table["rise"][1] == pytest.approx(STAGES * 20e-12, abs=0.1e-12)
    assert table["fall"][1] == pytest.approx(STAGES * 20e-12, abs=0.1e-12)


@pytest.mark.parametrize("codes, place, read_s, lag", [
    ((40, 41, 42), 1, deskew.FINE_READ_S, deskew.LAG_S),
    ((42, 41, 40), 1, deskew.FINE_READ_S, deskew.LAG_S),
    ((14, 15, 16), 1, deskew.FINE_READ_S, deskew.LAG_S),
    ((15, 16, 17), 1, deskew.READ_S, deskew.LAG_S),
    ((40, 42, 43), 1, deskew.READ_S, deskew.LAG_S),
    ((40, 41), 0, None, deskew.LAG_S),
    ((40, 41), 1, deskew.FINE_READ_S, 0.0),
    ((47, 48), 1, deskew.READ_S, 0.0),
])
def test_read_window_follows_the_changes(codes, place, read_s, lag):
    words = deskew.sequence(codes, dither=False)
    _, start, end, _ = words[place]
    earliest, latest = deskew.read_window(words, place)
    assert earliest - start == pytest.approx(deskew.SETTLE_S)
    assert latest - end == pytest.approx(lag)
    if read_s is not None:
        assert end - start == pytest.approx(deskew.SETTLE_S + read_s - lag)


def test_word_lengths_along_a_row():
    words = deskew.sequence((13, 14, 15, 16, 17, 18, 129, 130), dither=True, whole=(129,))
    lengths = {code: end - start for code, start, end, read in words if read}
    assert lengths[14] == pytest.approx(1.725e-9)
    assert lengths[15] == pytest.approx(1.725e-9)
    assert lengths[16] == pytest.approx(1.8e-9)
    assert lengths[17] == pytest.approx(1.725e-9)
    assert lengths[18] == pytest.approx(1.725e-9)
    assert lengths[129] == pytest.approx(deskew.ENERGY_WORD_S)
    assert lengths[130] == pytest.approx(deskew.SETTLE_S + deskew.FINE_READ_S)


def test_inverting_line_fails(tmp_path):
    words = deskew.sequence((0, 1), dither=False)
    path = write_record(tmp_path / "record.txt", words, lambda code, direction, stage, t: flat(code, direction),
                        invert_out=True)
    with pytest.raises(deskew.RecordError, match="inverts"):
        read(path, words)


def test_lost_edge_counted(tmp_path):
    words = deskew.sequence((15, 16), dither=True)
    path = write_record(tmp_path / "record.txt", words, lambda code, direction, stage, t: flat(code, direction),
                        drop_edge_at=words[2][1] + 1.4e-9)
    assert read(path, words)["glitches"] >= 1


def test_gained_edge_counted(tmp_path):
    words = deskew.sequence((15, 16), dither=True)
    path = write_record(tmp_path / "record.txt", words, lambda code, direction, stage, t: flat(code, direction),
                        extra_pulse_at=words[4][1] + 1.7e-9 + 0.13e-9)
    assert read(path, words)["glitches"] >= 1


def test_wrong_code_in_the_record_fails(tmp_path):
    words = deskew.sequence((7, 8), dither=False)
    path = write_record(tmp_path / "record.txt", words, lambda code, direction, stage, t: flat(code, direction),
                        bits=lambda code: code ^ 2)
    with pytest.raises(deskew.RecordError, match="where the bench put"):
        read(path, words)


def test_missing_record_fails(tmp_path):
    with pytest.raises(deskew.RecordError, match="no deskew record"):
        deskew.read_record(tmp_path / "none.txt")


@pytest.mark.parametrize("name", ["deskew_garbled.txt", "deskew_header.txt"])
def test_bad_record_fails(name):
    with pytest.raises(deskew.RecordError):
        deskew.read_record(f"{CASES}/{name}")


def test_record_too_short_for_a_word_fails(tmp_path):
    words = deskew.sequence((0, 1), dither=False)
    path = write_record(tmp_path / "record.txt", words, lambda code, direction, stage, t: flat(code, direction))
    longer = words + [(2, words[-1][2], words[-1][2] + deskew.WORD_S, True)]
    with pytest.raises(deskew.RecordError):
        read(path, longer)


def test_sequence_dithers_at_four_phases():
    words = deskew.sequence((31, 32, 33), dither=True)
    codes = [code for code, _, _, _ in words]
    assert codes == [31, 32, 31, 32, 31, 32, 31, 32, 33]
    ups = [start for (code, start, _, _), (before, _, _, _) in zip(words[1:], words) if code > before and code == 32]
    assert len(ups) == 4
    assert len({round((t % 1e-9) * 1e12) for t in ups}) == 4
    assert [read for _, _, _, read in words] == [True] + [False] * 6 + [True, True]


def test_every_boundary_changes_at_four_phases():
    words = deskew.sequence(tuple(range(0, 65)), dither=True)
    for boundary in (16, 32, 48, 64):
        ups = [start for (code, start, _, _), (before, _, _, _) in zip(words[1:], words)
               if code == boundary and before == boundary - 1]
        assert len({round((t % 1e-9) * 1e12) for t in ups}) == 4


def test_every_boundary_lies_inside_a_run():
    """Each change at a row boundary is followed, within its run, by more than the line's longest
    insertion, so that an edge gained or lost there reaches ck_d before the run ends."""
    covered = set()
    for start, count in deskew.PARTS:
        words = deskew.sequence(tuple(range(start, start + count)), dither=True, whole=(deskew.ENERGY_CODE,))
        end = words[-1][2]
        for (code, change, _, _), (before, _, _, _) in zip(words[1:], words):
            if code % deskew.ROW == 0 and before == code - 1:
                assert end - change > deskew.FIRST_S
                covered.add(code)
    assert covered == set(range(deskew.ROW, deskew.CODES, deskew.ROW))


def test_bit_sources_follow_the_words():
    words = deskew.sequence((1, 2), dither=False)
    lines = deskew.bit_sources(words, 1.8)
    assert lines[0].startswith("vbit0 bit0 0 pwl(0.0000n 1.8000")
    assert "7.5000n 1.8000 7.5600n 0.0000" in lines[0]
    assert lines[2].startswith("vbit1 bit1 0 pwl(0.0000n 0.0000")
    assert "7.5600n 1.8000" in lines[2]


def table_of(rise_ps, fall_ps, high_in=500e-12, narrowest=480e-12, glitches=0):
    return {"rise": np.asarray(rise_ps, float) * 1e-12, "fall": np.asarray(fall_ps, float) * 1e-12,
            "high_in": high_in, "narrowest": narrowest, "glitches": glitches}


def linear(start_ps, step_ps):
    return start_ps + step_ps * np.arange(deskew.CODES)


def test_figures_known_answer():
    values = deskew.figures(table_of(linear(3000, 5), linear(3002, 5)))
    assert values["step_max_ps"] == pytest.approx(5)
    assert values["step_min_ps"] == pytest.approx(5)
    assert values["range_ps"] == pytest.approx(1275)
    assert values["insertion_ps"] == pytest.approx(3001)
    assert values["duty_own_ps"] == pytest.approx(2)
    assert values["group_weight_min_pct"] == pytest.approx(0)
    assert values["pulse_min_ps"] == pytest.approx(480)
    assert values["pulse_min_settled_ps"] == pytest.approx(498)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_worst_step_from_either_edge(edge):
    rise, fall = linear(3000, 5), linear(3000, 5)
    chosen = rise if edge == "rise" else fall
    chosen[100:] += 4
    chosen[200:] -= 7
    values = deskew.figures(table_of(rise, fall))
    assert values["step_max_ps"] == pytest.approx(9)
    assert values["step_min_ps"] == pytest.approx(-2)


@pytest.mark.parametrize("heavy_first", [True, False])
def test_group_weights_either_order(heavy_first):
    rise = linear(3000, 5).astype(float)
    heavy, light = (48, 112) if heavy_first else (112, 48)
    rise[heavy:] += 4
    rise[light:] -= 3
    values = deskew.figures(table_of(rise, rise.copy()))
    assert values["group_weight_max_pct"] == pytest.approx(4 / 80 * 100)
    assert values["group_weight_min_pct"] == pytest.approx(-3 / 80 * 100)
    assert values["boundary_step_min_ps"] == pytest.approx(2)


def test_group_weight_of_a_dead_row_fails():
    rise = np.full(deskew.CODES, 3000.0)
    with pytest.raises(deskew.RecordError, match="not a positive step"):
        deskew.figures(table_of(rise, rise))


@pytest.mark.parametrize("first, second", [(6, -9), (-9, 6)])
def test_worst_own_duty_either_order(first, second):
    fall = linear(3000, 5).astype(float)
    fall[10] += first
    fall[200] += second
    values = deskew.figures(table_of(linear(3000, 5), fall))
    assert values["duty_own_max_ps"] == pytest.approx(9)
    assert values["duty_own_ps"] == pytest.approx(-9)


def test_own_duty_change_over_one_ui():
    rise = linear(3000, 5)
    fall = rise + np.linspace(0, 10, deskew.CODES)
    values = deskew.figures(table_of(rise, fall))
    # one UI is 100 codes at 5 ps, over which the duty moves by 100 / 255 of 10 ps
    assert values["duty_own_change_ps"] == pytest.approx(100 / 255 * 10, abs=0.05)


def test_no_change_figure_under_one_ui():
    values = deskew.figures(table_of(linear(3000, 1), linear(3000, 1)))
    assert "duty_own_change_ps" not in values


@pytest.mark.parametrize("narrow", ["settled", "record"])
def test_narrowest_phase_either_source(narrow):
    fall = linear(3000, 5).astype(float)
    if narrow == "settled":
        fall[50] += 300
    table = table_of(linear(3000, 5), fall, narrowest=300e-12 if narrow == "record" else 480e-12)
    values = deskew.figures(table)
    assert values["pulse_min_ps"] == pytest.approx(200 if narrow == "settled" else 300)


def test_merge_keeps_every_code_once():
    tables = []
    for start, count in deskew.PARTS:
        codes = np.arange(start, start + count)
        tables.append({"code": codes, "rise": codes * 1e-12, "fall": codes * 2e-12, "glitches": 1,
                       "narrowest": 400e-12 + start * 1e-12, "high_in": 0.5e-9})
    merged = deskew.merge(tables)
    assert list(merged["code"]) == list(range(deskew.CODES))
    assert merged["fall"][200] == pytest.approx(400e-12)
    assert merged["glitches"] == len(deskew.PARTS)
    assert merged["narrowest"] == pytest.approx(400e-12)


def test_merge_with_a_code_missing_fails():
    codes = np.arange(0, 255)
    with pytest.raises(deskew.RecordError):
        deskew.merge([{"code": codes, "rise": codes * 1e-12, "fall": codes * 1e-12, "glitches": 0,
                       "narrowest": 4e-10, "high_in": 5e-10}])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_short_figures_backward_boundary(edge):
    count = len(deskew.SHORT_CODES)
    rise = np.arange(count) * 5e-12
    fall = rise.copy()
    (rise if edge == "rise" else fall)[5] -= 8e-12
    values = deskew.short_figures({"rise": rise, "fall": fall, "glitches": 0})
    assert values["short_step_min_ps"] == pytest.approx(-3)
    assert values["short_step_max_ps"] == pytest.approx(5)


def test_part_deck_places_bits_and_times():
    template = (
        "title\n.include spice/rx_deskew.spice\n.csparam stop_time=100n\n.csparam mid_from=0\n"
        ".csparam mid_to=0\n.csparam reads_mid=0\n* bits\nshell python3 $ROOT/benches/cpu_seconds.py\n.end\n")
    words = deskew.sequence((128, 129, 130), dither=True, whole=(129,))
    deck = deskew.part_deck(template, "/h.spice", "/n.spice", "/root", words, 1.8, energy_code=129)
    assert '.include "/root/spice/rx_deskew.spice"' in deck
    assert "shell python3 /root/benches/cpu_seconds.py" in deck.splitlines()
    assert f".csparam stop_time={words[-1][2] * 1e9:.4f}n" in deck
    assert ".csparam reads_mid=1" in deck
    start = [word for word in words if word[0] == 129][0][1]
    assert f".csparam mid_from={(start + 2.75e-9) * 1e9:.4f}n" in deck
    assert f".csparam mid_to={(start + 3.75e-9) * 1e9:.4f}n" in deck
    assert deck.count("pwl(") == 8
    with pytest.raises(deskew.RecordError):
        deskew.part_deck("title\n.end\n", "/h", "/n", "/root", words, 1.8)


def test_energy_read_past_its_word_fails():
    template = "title\n.csparam stop_time=100n\n* bits\n.end\n"
    words = deskew.sequence((128, 129, 130), dither=True)
    with pytest.raises(deskew.RecordError):
        deskew.part_deck(template, "/h.spice", "/n.spice", "/root", words, 1.8, energy_code=129)
