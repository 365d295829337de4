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


def record(path, rise, fall, inverted=False, last_code=255):
    """A wrdata-style record with the given per-code delays in seconds."""
    end = FIRST + last_code * WORD
    starts = FIRST + (np.arange(1, 256) - 1) * WORD

    def code_at(t):
        return int(np.searchsorted(starts, t, side="right"))

    entering, leaving = [], []
    t = 0.2e-9
    while t < end - 3.5e-9:
        code = code_at(t)
        entering += [t, t + PERIOD / 2]
        leaving += [t + rise[code], t + PERIOD / 2 + fall[code]]
        t += PERIOD
    columns = {"ck_in": ramp_points(entering, 0.0), "ck_d": ramp_points(leaving, VDD if inverted else 0.0)}
    for bit in range(8):
        toggles = [s for code, s in enumerate(starts, 1) if code <= last_code
                   and ((code >> bit) & 1) != (((code - 1) >> bit) & 1)]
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
    assert values["edge_skew_max_ps"] == pytest.approx(20, abs=0.05)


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
    assert values["edge_skew_max_ps"] == pytest.approx(200, abs=0.05)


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
