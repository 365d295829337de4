import numpy as np
import pytest

from haskew import deskew

VDD = 1.8
WORD = 8e-9
FIRST = 10e-9
PERIOD = 1e-9
EDGE = 50e-12
CASES = "tests/cases"


def ramp_points(times, start_level, edge=EDGE):
    """Breakpoints of a waveform that toggles at the given times with linear edges."""
    points = [(0.0, start_level)]
    level = start_level
    for t in times:
        points.append((t, level))
        level = VDD - level
        points.append((t + edge, level))
    return points


def passed(t, delay, code_at):
    """Leaving time of an edge entering at t, whose delay is set by the code in force as it passes
    the line's last nanosecond, as in the line's switch trees."""
    leave = t + delay[code_at(t)]
    for _ in range(4):
        leave = t + delay[code_at(leave - 1e-9)]
    return leave


def record(path, rise, fall, inverted=False, last_code=255, codes=None, runt_at=None, swallow_at=None):
    """A wrdata-style record with the given per-code delays in seconds, the codes held one a word."""
    codes = list(range(last_code + 1)) if codes is None else list(codes)
    end = FIRST + (len(codes) - 1) * WORD
    starts = FIRST + (np.arange(1, len(codes)) - 1) * WORD

    def code_at(t):
        return codes[int(np.searchsorted(starts, t, side="right"))]

    entering, leaving = [], []
    t = 0.2e-9
    while t < end - 3.5e-9:
        entering += [t, t + PERIOD / 2]
        leaving += [passed(t, rise, code_at), passed(t + PERIOD / 2, fall, code_at)]
        t += PERIOD
    leaving = sorted(leaving)
    if runt_at is not None:
        leaving = sorted(leaving + [runt_at, runt_at + 80e-12])
    if swallow_at is not None:
        first = int(np.searchsorted(leaving, swallow_at))
        leaving = leaving[:first] + leaving[first + 2:]
    columns = {"ck_in": ramp_points(entering, 0.0), "ck_d": ramp_points(leaving, VDD if inverted else 0.0)}
    for bit in range(8):
        toggles = [s for s, now, before in zip(starts, codes[1:], codes[:-1])
                   if ((now >> bit) & 1) != ((before >> bit) & 1)]
        columns[f"dsk{bit}"] = ramp_points(toggles, 0.0, 60e-12)
    grid = np.unique(np.concatenate([[p[0] for p in pts] for pts in columns.values()] + [[end]]))
    grid = grid[grid <= end]
    table = [grid]
    for name in deskew.COLUMNS[1:]:
        if name == "vdd":
            table.append(np.full_like(grid, VDD))
            continue
        pts = columns[name]
        table.append(np.interp(grid, [p[0] for p in pts], [p[1] for p in pts]))
    np.savetxt(path, np.column_stack(table), header=" ".join(deskew.COLUMNS), comments="")
    return path


def linear(start_ps, step_ps):
    return (start_ps + step_ps * np.arange(256)) * 1e-12


def run(capsys, path):
    status = deskew.main([str(path)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values


def test_known_steps(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 4), linear(820, 4))
    status, values = run(capsys, path)
    assert status == 0
    assert values["step_max_ps"] == pytest.approx(4, abs=0.01)
    assert values["step_min_ps"] == pytest.approx(4, abs=0.01)
    assert values["range_ps"] == pytest.approx(1020, abs=0.05)
    assert values["ins_code0_ps"] == pytest.approx(800, abs=0.05)
    assert values["ins_code16_ps"] == pytest.approx(864, abs=0.05)
    assert values["ins_code255_ps"] == pytest.approx(1820, abs=0.05)
    assert values["insertion_ps"] == pytest.approx(810, abs=0.05)
    assert values["duty_own_ps"] == pytest.approx(20, abs=0.05)
    assert values["duty_own_max_ps"] == pytest.approx(20, abs=0.05)
    assert values["pulse_min_ps"] == pytest.approx(480, abs=0.05)
    assert values["duty_own_change_ps"] == pytest.approx(0, abs=0.05)


def test_double_step_shows(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 8), linear(800, 8))
    _, values = run(capsys, path)
    assert values["step_max_ps"] == pytest.approx(8, abs=0.01)
    assert values["range_ps"] == pytest.approx(2040, abs=0.05)


def test_delay_beyond_a_period(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(2300, 4), linear(2300, 4))
    _, values = run(capsys, path)
    assert values["ins_code0_ps"] == pytest.approx(2300, abs=0.05)
    assert values["step_min_ps"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_worst_step_taken_from_either_edge(tmp_path, capsys, worse):
    delays = {"rise": linear(800, 4), "fall": linear(800, 4)}
    delays[worse][100:] += 7e-12
    delays[worse][200:] -= 6e-12
    _, values = run(capsys, record(tmp_path / "r.txt", delays["rise"], delays["fall"]))
    assert values["step_max_ps"] == pytest.approx(11, abs=0.01)
    assert values["step_min_ps"] == pytest.approx(-2, abs=0.01)
    assert values["range_ps"] == pytest.approx(1020, abs=0.05)


@pytest.mark.parametrize("shorter", ["rise", "fall"])
def test_smaller_range_taken(tmp_path, capsys, shorter):
    delays = {"rise": linear(800, 4), "fall": linear(800, 4)}
    delays[shorter] = linear(800, 3)
    _, values = run(capsys, record(tmp_path / "r.txt", delays["rise"], delays["fall"]))
    assert values["range_ps"] == pytest.approx(765, abs=0.05)
    assert values["step_max_ps"] == pytest.approx(4, abs=0.01)


def test_backward_step_shows(tmp_path, capsys):
    rise = linear(800, 4)
    rise[77] = rise[76] - 1e-12
    _, values = run(capsys, record(tmp_path / "r.txt", rise, linear(800, 4)))
    assert values["step_min_ps"] == pytest.approx(-1, abs=0.01)
    assert values["step_max_ps"] == pytest.approx(9, abs=0.01)


def test_rise_and_fall_kept_apart(tmp_path, capsys):
    _, values = run(capsys, record(tmp_path / "r.txt", linear(700, 4), linear(900, 4)))
    assert values["ins_code0_ps"] == pytest.approx(700, abs=0.05)
    assert values["duty_own_ps"] == pytest.approx(200, abs=0.05)
    assert values["pulse_min_ps"] == pytest.approx(300, abs=0.05)


def test_inverting_line_fails(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 4), linear(800, 4), inverted=True)
    status, values = run(capsys, path)
    assert status == 1 and values == {}


def test_short_record_fails(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 4), linear(800, 4), last_code=200)
    status, values = run(capsys, path)
    assert status == 1 and values == {}


@pytest.mark.parametrize("name", ["deskew_garbled.txt", "deskew_header.txt"])
def test_bad_record_fails(capsys, name):
    status, values = run(capsys, f"{CASES}/{name}")
    assert status == 1 and values == {}


def test_missing_record_fails(tmp_path, capsys):
    status, values = run(capsys, tmp_path / "none.txt")
    assert status == 1 and values == {}


def test_signoff_dir(tmp_path, capsys, monkeypatch):
    record(tmp_path / deskew.RECORD_NAME, linear(800, 4), linear(800, 4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = deskew.main([])
    assert status == 0
    assert "step_max_ps = 4.000" in capsys.readouterr().out


def test_reversed_time_fails(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 4), linear(800, 4))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    status, values = run(capsys, path)
    assert status == 1 and values == {}


@pytest.mark.parametrize("sign", [1, -1])
def test_own_duty_sign(tmp_path, capsys, sign):
    rise = linear(800, 4)
    fall = rise + sign * 30e-12
    _, values = run(capsys, record(tmp_path / "r.txt", rise, fall))
    assert values["duty_own_ps"] == pytest.approx(30 * sign, abs=0.05)
    assert values["duty_own_max_ps"] == pytest.approx(30, abs=0.05)
    assert values["insertion_ps"] == pytest.approx(800 + 15 * sign, abs=0.05)
    assert values["pulse_min_ps"] == pytest.approx(470, abs=0.05)


@pytest.mark.parametrize("first, second", [(12, -15), (-15, 12), (15, -12), (-12, 15)])
def test_worst_own_duty_either_order(tmp_path, capsys, first, second):
    rise = linear(800, 4)
    fall = rise.copy()
    fall[50] += first * 1e-12
    fall[200] += second * 1e-12
    _, values = run(capsys, record(tmp_path / "r.txt", rise, fall))
    worst = first if abs(first) > abs(second) else second
    assert values["duty_own_ps"] == pytest.approx(worst, abs=0.05)
    assert values["duty_own_code"] == (50 if worst == first else 200)


def test_own_duty_change_over_one_ui(tmp_path, capsys):
    # the mean delay grows 4.05 ps a code, so one UI spans 124 codes and the drift adds 12.4 ps
    rise = linear(800, 4)
    fall = rise + np.arange(256) * 0.1e-12
    _, values = run(capsys, record(tmp_path / "r.txt", rise, fall))
    assert values["duty_own_change_ps"] == pytest.approx(12.4, abs=0.05)
    assert values["duty_own_ps"] == pytest.approx(25.5, abs=0.05)


@pytest.mark.parametrize("jump", [6, -6])
def test_own_duty_jump_within_one_ui(tmp_path, capsys, jump):
    rise = linear(800, 4)
    fall = rise.copy()
    fall[100:] += jump * 1e-12
    _, values = run(capsys, record(tmp_path / "r.txt", rise, fall))
    assert values["duty_own_change_ps"] == pytest.approx(6, abs=0.05)


def test_no_change_figure_under_one_ui(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 1), linear(800, 1))
    status = deskew.main([str(path)])
    captured = capsys.readouterr()
    assert status == 0
    assert "duty_own_change_ps" not in captured.out
    assert "shorter than one UI" in captured.err


@pytest.mark.parametrize("longer", ["rise", "fall"])
def test_narrow_phase_found_either_way(tmp_path, capsys, longer):
    delays = {"rise": linear(800, 4), "fall": linear(800, 4)}
    delays[longer][30:41] += 150e-12
    _, values = run(capsys, record(tmp_path / "r.txt", delays["rise"], delays["fall"]))
    assert values["pulse_min_ps"] == pytest.approx(350, abs=0.05)
    assert values["duty_own_max_ps"] == pytest.approx(150, abs=0.05)


def test_lost_clock_fails(tmp_path, capsys):
    rise, fall = linear(800, 4), linear(800, 4)
    rise[240:] += 9e-9
    fall[240:] += 9e-9
    status, values = run(capsys, record(tmp_path / "r.txt", rise, fall))
    assert status == 1 and values == {}


def run_short(capsys, path):
    status = deskew.main(["--short", str(path)])
    out = capsys.readouterr().out
    return status, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_short_bench_known_steps(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 4), linear(810, 5), codes=deskew.SHORT_CODES)
    status, values = run_short(capsys, path)
    assert status == 0
    assert values["short_step_min_ps"] == pytest.approx(4, abs=0.01)
    assert values["short_step_max_ps"] == pytest.approx(5, abs=0.01)
    assert values["short_glitches"] == 0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_short_bench_backward_step(tmp_path, capsys, edge):
    delays = {"rise": linear(800, 4), "fall": linear(800, 4)}
    # one slice moves the wrong way through the odd segment: back 4 ps at code 12, forward 12 ps at code 8
    delays[edge][8:12] += 8e-12
    status, values = run_short(capsys, record(tmp_path / "r.txt", delays["rise"], delays["fall"],
                                               codes=deskew.SHORT_CODES))
    assert status == 0
    assert values["short_step_min_ps"] == pytest.approx(-4, abs=0.01)
    assert values["short_step_max_ps"] == pytest.approx(12, abs=0.01)


def test_short_bench_wrong_codes_fail(tmp_path, capsys):
    path = record(tmp_path / "r.txt", linear(800, 4), linear(800, 4))
    status, values = run_short(capsys, path)
    assert status == 1 and values == {}


def glitch_case(tmp_path, capsys, **change):
    path = record(tmp_path / "r.txt", linear(400, 4), linear(400, 4), **change)
    return run(capsys, path)


def test_no_glitch_in_a_clean_record(tmp_path, capsys):
    _, values = glitch_case(tmp_path, capsys)
    assert values["glitches"] == 0


@pytest.mark.parametrize("change", ["runt_at", "swallow_at"])
def test_glitch_at_a_code_change_counted(tmp_path, capsys, change):
    # a runt pulse, or a swallowed one, just after code 100 arrives at ck_d
    status, values = glitch_case(tmp_path, capsys, **{change: FIRST + 99 * WORD + 0.35e-9})
    assert status == 0
    assert values["glitches"] == 2
    assert values["step_max_ps"] == pytest.approx(4, abs=0.01)
    assert values["ins_code255_ps"] == pytest.approx(400 + 4 * 255, abs=0.05)


# the bench's four parts

def part_table(start, count, rise_step, fall_step, offset=0.0, glitches=0):
    codes = np.arange(start, start + count)
    return {"rise": 800e-12 + offset + codes * rise_step, "fall": 805e-12 + offset + codes * fall_step,
            "pulse": np.full(count, 450e-12), "glitches_rise": glitches, "glitches_fall": 0}


def parts(rise_step=5e-12, fall_step=5e-12, offsets=(0.0, 0.0, 0.0, 0.0)):
    return [part_table(start, count, rise_step, fall_step, offset)
            for (start, count), offset in zip(deskew.PARTS, offsets)]


def test_parts_merge_to_the_whole_line():
    table = deskew.merge_parts(parts(5e-12, 6e-12))
    assert len(table["rise"]) == deskew.CODES and len(table["steps_rise"]) == deskew.CODES - 1
    values = deskew.figures(table)
    assert values["step_max_ps"] == pytest.approx(6.0)
    assert values["step_min_ps"] == pytest.approx(5.0)
    assert values["range_ps"] == pytest.approx(255 * 5.0)
    assert values["insertion_ps"] == pytest.approx(802.5)
    assert values["ins_code128_ps"] == pytest.approx(800 + 128 * 5.0)


def test_no_step_spans_two_runs():
    # each run reads every code 3 ps later than the one before; a step across two runs would read 8 ps
    values = deskew.figures(deskew.merge_parts(parts(offsets=(0.0, 3e-12, 6e-12, 9e-12))))
    assert values["step_max_ps"] == pytest.approx(5.0)
    assert values["step_min_ps"] == pytest.approx(5.0)
    # a shared code takes the later run's delay
    assert values["ins_code64_ps"] == pytest.approx(800 + 64 * 5.0 + 3.0)


@pytest.mark.parametrize("part", range(4))
def test_backward_step_found_in_any_part(part):
    tables = parts()
    tables[part]["fall"][40] -= 12e-12
    values = deskew.figures(deskew.merge_parts(tables))
    assert values["step_min_ps"] == pytest.approx(-7.0)
    assert values["step_max_ps"] == pytest.approx(17.0)


def test_glitches_and_narrow_phase_of_every_part_count():
    tables = [part_table(start, count, 5e-12, 5e-12, glitches=k) for k, (start, count) in enumerate(deskew.PARTS)]
    tables[2]["pulse"][0] = 300e-12
    values = deskew.figures(deskew.merge_parts(tables))
    assert values["glitches"] == 0 + 1 + 2 + 3
    assert values["pulse_min_ps"] == pytest.approx(300.0)
    # at a shared code the narrower of the two parts' phases counts, from either part
    tables[2]["pulse"][0], tables[1]["pulse"][64] = 400e-12, 250e-12
    assert deskew.figures(deskew.merge_parts(tables))["pulse_min_ps"] == pytest.approx(250.0)


def test_parts_of_the_wrong_size_fail():
    tables = parts()
    with pytest.raises(deskew.RecordError):
        deskew.merge_parts(tables[:3])
    short = parts()
    short[1] = part_table(64, 64, 5e-12, 5e-12)
    with pytest.raises(deskew.RecordError):
        deskew.merge_parts(short)
    with pytest.raises(deskew.RecordError):
        deskew.merge_parts(parts(), parts=((0, 65), (64, 65), (129, 64), (192, 64)))


def test_part_deck_sets_the_codes_and_includes():
    text = open(deskew.DECK).read()
    deck = deskew.part_deck(text, "/h/header.spice", "/h/cells.spice", "/root", 128, 128)
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert ".param start_code=128" in lines and ".param codes=128" in lines
    assert ".param start_code=0" not in lines and ".param codes=256" not in lines
    assert '.include "/root/spice/rx_deskew.spice"' in lines
    with pytest.raises(deskew.RecordError):
        deskew.part_deck(text.replace(".param codes=256", ".param codes=255"), "h", "n", "/root", 0, 129)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_segment_steps_from_the_whole_sweep(tmp_path, capsys, edge):
    delays = {"rise": linear(800, 4), "fall": linear(800, 4)}
    # back 4 ps from code 11 to 12, inside the first two segments
    delays[edge][8:12] += 8e-12
    # back 6 ps from code 39 to 40, beyond them, which deskew_monotonic holds alone
    delays[edge][30:40] += 10e-12
    status, values = run(capsys, record(tmp_path / "r.txt", delays["rise"], delays["fall"]))
    assert status == 0
    assert values["segment_step_min_ps"] == pytest.approx(-4, abs=0.01)
    assert values["step_min_ps"] == pytest.approx(-6, abs=0.01)
