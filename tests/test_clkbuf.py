import pytest

from haskew import clkbuf, dcc

CASES = "tests/cases"


def table(name):
    return dcc.read_table(f"{CASES}/{name}", clkbuf.PREFIX)


def test_known_range_is_the_smaller_direction_in_either_order():
    # 90 ps up and 80 ps down, then 80 ps up and 50 ps down
    assert clkbuf.directional_range(table("clkbuf_known.txt")) * 1e12 == pytest.approx(80.0)
    assert clkbuf.directional_range(table("clkbuf_known_mirrored.txt")) * 1e12 == pytest.approx(50.0)


def test_swapped_outputs_are_caught():
    with pytest.raises(dcc.TableError, match="wrong way"):
        clkbuf.directional_range(table("clkbuf_swapped_outputs.txt"))


def test_swapped_sign_bit_is_caught(tmp_path):
    path = tmp_path / clkbuf.TABLE_NAME
    path.write_text("clkbuf_code -31 1.1e-10\nclkbuf_code 0 2e-11\nclkbuf_code 31 -6e-11\n")
    with pytest.raises(dcc.TableError, match="wrong way"):
        clkbuf.directional_range(dcc.read_table(path, clkbuf.PREFIX))


def test_missing_end_code_fails():
    with pytest.raises(dcc.TableError, match="code 31"):
        clkbuf.directional_range(table("clkbuf_missing_end.txt"))


def test_garbled_reading_fails():
    with pytest.raises(dcc.TableError):
        table("clkbuf_garbled.txt")


def test_rxclk_lines_are_not_read_as_clkbuf_lines():
    with pytest.raises(dcc.TableError, match="unreadable"):
        table("dcc_monotonic.txt")


@pytest.mark.parametrize("name", ["clkbuf_garbled.txt", "clkbuf_swapped_outputs.txt", "clkbuf_absent.txt"])
def test_command_fails_without_figures(name, capsys):
    assert clkbuf.main(["clkbuf", f"{CASES}/{name}"]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / clkbuf.TABLE_NAME).write_text(open(f"{CASES}/clkbuf_known.txt").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clkbuf.main(["clkbuf"]) == 0
    out = capsys.readouterr().out
    assert "dcc_range_ps = 80" in out
    assert "duty_zero_ps = 20" in out
