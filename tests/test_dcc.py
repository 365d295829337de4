import pytest

from haskew import dcc

CASES = "tests/cases"


def table(name):
    return dcc.read_table(f"{CASES}/{name}")


def test_monotonic_table_lands_on_true_zero():
    assert dcc.train(table("dcc_monotonic.txt")) == (-10, False)
    values = dcc.figures(table("dcc_monotonic.txt"))
    assert values["duty_error_ui"] == pytest.approx(0.0, abs=1e-9)
    assert values["duty_untrimmed_ui"] == pytest.approx(0.08)
    assert values["dcc_range_ps"] == pytest.approx(124.0)
    assert values["dcc_step_ps"] == pytest.approx(4.0)


def test_flat_zero_region_settles_in_its_middle():
    assert dcc.train(table("dcc_flat_zero.txt")) == (5, False)


def test_both_signs_of_input_walk_opposite_ways():
    assert dcc.train(table("dcc_negative_input.txt")) == (15, False)
    assert dcc.train(table("dcc_positive_input.txt")) == (-15, False)


def test_no_crossing_stops_at_the_end():
    code, out_of_range = dcc.train(table("dcc_no_crossing.txt"))
    assert (code, out_of_range) == (-31, True)
    values = dcc.figures(table("dcc_no_crossing.txt"))
    assert values["dcc_out_of_range"] == 1
    assert values["duty_error_ui"] == pytest.approx(88e-12 / 500e-12)


def test_zero_reading_at_start_takes_middle_of_its_run():
    assert dcc.train(table("dcc_zero_at_start.txt")) == (1, False)


def test_step_over_zero_keeps_the_smaller_reading():
    assert dcc.train(table("dcc_coarse_step.txt")) == (-1, False)


def test_quantiser_rounds_halves_away_from_zero():
    assert dcc.quantise(6e-12) == 1
    assert dcc.quantise(-6e-12) == -1
    assert dcc.quantise(5.9e-12) == 0
    assert dcc.quantise(-30e-12) == -3


def test_range_is_the_smaller_direction_in_either_order():
    assert dcc.corrector_range(table("dcc_wide_negative.txt")) * 1e12 == pytest.approx(93.0)
    assert dcc.corrector_range(table("dcc_wide_positive.txt")) * 1e12 == pytest.approx(93.0)


def test_step_is_the_largest_on_either_side():
    assert dcc.largest_step(table("dcc_big_step_positive.txt")) * 1e12 == pytest.approx(12.0)
    assert dcc.largest_step(table("dcc_big_step_negative.txt")) * 1e12 == pytest.approx(10.0)


@pytest.mark.parametrize("name", ["dcc_missing_code.txt", "dcc_garbled.txt", "dcc_failed_measure.txt",
                                  "dcc_absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(dcc.TableError):
        table(name)


def test_command_fails_on_bad_table(capsys):
    assert dcc.main(["dcc", f"{CASES}/dcc_garbled.txt"]) != 0
    assert "duty_error_ui" not in capsys.readouterr().out


def test_command_prints_figures(capsys):
    assert dcc.main(["dcc", f"{CASES}/dcc_monotonic.txt"]) == 0
    out = capsys.readouterr().out
    assert "dcc_code = -10" in out
    assert "dcc_step_ps = 4" in out
