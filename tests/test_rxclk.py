import numpy as np
import pytest

from haskew import dcc, rxclk

PERIOD = rxclk.PERIOD_S


def clock(rise=0.3e-9, high=0.5e-9, edge=60e-12, stop=4e-9, step=5e-12, late=None):
    """A trapezoid clock from 0 to 1 V with 1 ns period; late = (t, shift) delays every edge after t."""
    time = np.arange(0, stop + step / 2, step)
    volts = np.zeros_like(time)
    for k in range(int(stop / PERIOD) + 1):
        start = k * PERIOD + rise
        shift = late[1] if late and start >= late[0] else 0.0
        r, f = start + shift, start + shift + high
        volts = np.maximum(volts, np.clip(np.minimum((time - r + edge / 2) / edge,
                                                     (f + edge / 2 - time) / edge), 0, 1))
    return time, volts


def test_a_repeating_clock_is_steady():
    time, volts = clock()
    assert rxclk.steady(time, volts, 0.5, 2e-9) < 1e-15


@pytest.mark.parametrize("shift", [0.1e-12, -0.1e-12])
def test_a_clock_still_moving_fails_either_way(shift):
    time, volts = clock(late=(2e-9, shift))
    with pytest.raises(rxclk.ReplayError, match="moved by 0.100 ps"):
        rxclk.steady(time, volts, 0.5, 2e-9)
    # the period after the move repeats the one before it
    assert rxclk.steady(time, volts, 0.5, 3e-9) < 1e-15


def test_a_move_within_the_tolerance_passes():
    time, volts = clock(late=(2e-9, 0.03e-12))
    assert rxclk.steady(time, volts, 0.5, 2e-9) == pytest.approx(0.03e-12, abs=2e-15)


def test_a_run_too_short_or_a_stopped_clock_fails():
    time, volts = clock(stop=2.5e-9)
    with pytest.raises(rxclk.ReplayError, match="does not hold"):
        rxclk.steady(time, volts, 0.5, 2e-9)
    with pytest.raises(rxclk.ReplayError, match="not one each"):
        rxclk.steady(*clock(), 1.5, 2e-9)


def parse_source(lines):
    """The (time, volts) vertices of a replay source's pwl, and its first line."""
    text = " ".join(line.lstrip("+ ") for line in lines[1:]).rstrip(")")
    numbers = [field.strip() for field in text.split(",")]
    times = [float(value[:-1]) * 1e-12 for value in numbers[0::2]]
    return np.array(times), np.array([float(value) for value in numbers[1::2]])


def test_the_replay_source_repeats_the_chosen_period():
    # the third period rises at 0.31 ns, the others at 0.3 ns
    time, volts = clock(late=(2e-9, 10e-12))
    lines = rxclk.replay_source("bx", "x32", time, volts, 2e-9)
    assert lines[0] == "bx x32 0 v = pwl(time - 1n * floor(time / 1n),"
    grid, values = parse_source(lines)
    assert len(grid) == rxclk.POINTS + 1
    assert grid[0] == 0 and grid[-1] == pytest.approx(PERIOD)
    assert values[0] == values[-1]
    rise = np.interp(0.5, values[:300], grid[:300])
    assert rise == pytest.approx(0.31e-9, abs=0.05e-12)
    fall = grid[300:][np.argmax(values[300:] < 0.5)]
    assert fall == pytest.approx(0.81e-9, abs=2e-12)


class Corner:
    header, netlist = "/h/header.spice", "/h/netlist.spice"

    def __init__(self, seed):
        self.seed = seed


TEMPLATE = """Title line
.include spice/rx_deskew.spice
vdd VDD 0 {vdd}
.control
tran 5p 10n
.include benches/rxclk_walk.spice
.endc
.end
"""


def test_a_deck_takes_its_seed_first_and_its_source_and_parameters_before_the_control_section():
    deck = rxclk.compose(TEMPLATE, Corner(4), "/root", {"sweep_all": 1}, ["bx x32 0 v = 1"], seed_offset=2)
    lines = deck.splitlines()
    assert lines[:4] == ["Title line", ".option seed=14", '.include "/h/header.spice"', '.include "/h/netlist.spice"']
    assert lines.index("bx x32 0 v = 1") < lines.index(".param sweep_all=1") < lines.index(".control")
    assert '.include "/root/spice/rx_deskew.spice"' in lines
    assert '.include "/root/benches/rxclk_walk.spice"' in lines


def test_each_deck_and_sample_draws_its_own_seed():
    seeds = {rxclk.compose(TEMPLATE, Corner(sample), "/root", {}, seed_offset=offset).splitlines()[1]
             for sample in range(1, 11) for offset in range(3)}
    assert len(seeds) == 30


def test_a_run_with_no_seed_keeps_the_header_alone():
    lines = rxclk.compose(TEMPLATE, Corner(None), "/root", {}).splitlines()
    assert lines[1] == '.include "/h/header.spice"'


@pytest.mark.parametrize("template", [TEMPLATE.replace(".control\n", ""), TEMPLATE + ".control\n.endc\n"])
def test_a_deck_without_one_control_section_fails(template):
    with pytest.raises(rxclk.ReplayError, match="one .control line"):
        rxclk.compose(template, Corner(1), "/root", {})


def test_the_input_error_comes_from_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DCD_IN_UI", raising=False)
    assert rxclk.input_error() == -1.0
    monkeypatch.setenv("SIGNOFF_DCD_IN_UI", "-0.12")
    assert rxclk.input_error() == -0.12
    monkeypatch.setenv("SIGNOFF_DCD_IN_UI", "tenth")
    with pytest.raises(rxclk.ReplayError):
        rxclk.input_error()


def test_a_partial_table_with_no_walk_result_fails(tmp_path):
    # the walk from code 0 reads 20, 8, -1 and -14 ps and settles on code -2
    duties = {0: 20e-12, -1: 8e-12, -2: -1e-12, -3: -14e-12}
    (tmp_path / dcc.TABLE_NAME).write_text("".join(f"rxclk_code {code} {duty}\n" for code, duty in duties.items()))
    (tmp_path / dcc.PAD_NAME).write_text("rxclk_pad 5E-10 5.0001E-10 4.9E-10\n")
    with pytest.raises(dcc.TableError, match="no walk result"):
        dcc.run_figures(tmp_path / dcc.TABLE_NAME)
    (tmp_path / dcc.WALK_NAME).write_text("rxclk_walk -2 0\n")
    assert dcc.run_figures(tmp_path / dcc.TABLE_NAME)["dcc_code"] == -2


@pytest.mark.parametrize("text, seed", [("", None), (" ", None), ("7", 7)])
def test_the_sample_seed_is_read_and_an_empty_one_means_none(text, seed, monkeypatch, tmp_path):
    from haskew.bench import Corner as SignoffCorner
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_TX": "1.8", "SIGNOFF_TEMP": "25",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_SEED": text}.items():
        monkeypatch.setenv(name, value)
    assert SignoffCorner("rxclk").seed == seed
    monkeypatch.delenv("SIGNOFF_SEED")
    assert SignoffCorner("rxclk").seed is None
