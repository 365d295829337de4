import re
import subprocess
from pathlib import Path

import pytest

from haskew import dcc

CASES = "tests/cases"


def table(name):
    return dcc.read_table(f"{CASES}/{name}")


def bench_folder(folder, name, pad="rxclk_pad 5.5E-10 5.50063E-10 5.48189E-10\n"):
    """A run folder holding a case's table as the deck names it, and a pad reading."""
    (folder / dcc.TABLE_NAME).write_text(Path(f"{CASES}/{name}").read_text())
    if pad is not None:
        (folder / dcc.PAD_NAME).write_text(pad)
    return str(folder / dcc.TABLE_NAME)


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


def test_quantiser_reads_whole_femtoseconds_as_the_deck_prints_them():
    # a duty a hundredth of a femtosecond from a boundary reads as the boundary, either sign
    assert dcc.quantise(5.99999e-12) == 1
    assert dcc.quantise(-5.99999e-12) == -1
    assert dcc.quantise(5.9994e-12) == 0
    assert dcc.quantise(18.0004e-12) == 2
    assert dcc.quantise(17.9994e-12) == 1


def test_range_is_the_smaller_direction_in_either_order():
    assert dcc.corrector_range(table("dcc_wide_negative.txt")) * 1e12 == pytest.approx(93.0)
    assert dcc.corrector_range(table("dcc_wide_positive.txt")) * 1e12 == pytest.approx(93.0)


def test_step_is_the_largest_on_either_side():
    assert dcc.largest_step(table("dcc_big_step_positive.txt")) * 1e12 == pytest.approx(12.0)
    assert dcc.largest_step(table("dcc_big_step_negative.txt")) * 1e12 == pytest.approx(10.0)


@pytest.mark.parametrize("name", ["dcc_garbled.txt", "dcc_failed_measure.txt", "dcc_absent.txt", "dcc_run_ended.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(dcc.TableError):
        table(name)


def test_command_fails_on_bad_table(capsys):
    assert dcc.main(["dcc", f"{CASES}/dcc_garbled.txt"]) != 0
    assert "duty_error_ui" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, capsys):
    assert dcc.main(["dcc", bench_folder(tmp_path, "dcc_monotonic.txt")]) == 0
    out = capsys.readouterr().out
    assert "dcc_code = -10" in out
    assert "dcc_step_ps = 4" in out
    assert "pad_dcd_ui = 0.100126" in out


@pytest.mark.parametrize("line, dcd", [("rxclk_pad 5.5E-10 5.50063E-10 5.48189E-10", 0.100126),
                                       ("rxclk_pad 4.5E-10 4.4991E-10 4.6302E-10", -0.10018),
                                       ("rxclk_pad 5E-10 5.0002E-10 4.913E-10", 0.00004)])
def test_pad_reads_the_trimmed_high_time_with_its_sign(line, dcd, tmp_path):
    (tmp_path / dcc.PAD_NAME).write_text(line + "\n")
    values = dcc.pad_figures(*dcc.read_pad(tmp_path / dcc.PAD_NAME))
    assert values["pad_dcd_ui"] == pytest.approx(dcd, abs=1e-6)


@pytest.mark.parametrize("line", ["rxclk_pad 5.5E-10 5.52E-10 5.48E-10", "rxclk_pad 5.5E-10 5.48E-10 5.52E-10"])
def test_pad_off_its_input_error_fails_either_way(line, tmp_path, capsys):
    folder = bench_folder(tmp_path, "dcc_monotonic.txt", pad=line + "\n")
    assert dcc.main(["dcc", folder]) == 1
    assert "pad" in capsys.readouterr().err


@pytest.mark.parametrize("pad", [None, "", "rxclk_pad 5.5E-10 -1\n", "rxclk_pad 5.5E-10 -1 5.48E-10\n",
                                 "rxclk_pad 5.5E-10 x 5.48E-10\n", "rxclk_code 5.5E-10 5.5E-10 5.5E-10\n"])
def test_missing_or_garbled_pad_fails(pad, tmp_path, capsys):
    assert dcc.main(["dcc", bench_folder(tmp_path, "dcc_monotonic.txt", pad=pad)]) == 1
    assert "=" not in capsys.readouterr().out


class Recorder(dict):
    def __init__(self, table):
        super().__init__(table)
        self.seen = set()

    def __contains__(self, code):
        self.seen.add(code)
        return super().__contains__(code)


def visited(table):
    recorder = Recorder(table)
    dcc.train(recorder)
    return recorder.seen


def test_table_missing_a_code_off_the_walk_gives_no_range_or_step():
    values = dcc.figures(table("dcc_missing_code.txt"))
    assert values["dcc_code"] == -10
    assert "dcc_range_ps" not in values
    assert "dcc_step_ps" not in values


@pytest.mark.parametrize("name, code", [("negative_input", 15), ("positive_input", -15)])
def test_walk_alone_trains_like_the_full_table(name, code):
    walk = table(f"dcc_walk_{name}.txt")
    full = table(f"dcc_{name}.txt")
    assert set(walk) == visited(full)
    assert dcc.train(walk) == dcc.train(full) == (code, False)
    values = dcc.figures(walk)
    assert values["duty_error_ui"] == dcc.figures(full)["duty_error_ui"]
    assert "dcc_range_ps" not in values
    assert "dcc_step_ps" not in values


def test_walk_missing_a_visited_code_fails(capsys):
    with pytest.raises(dcc.TableError, match="code -9"):
        dcc.train(table("dcc_walk_gap.txt"))
    assert dcc.main(["dcc", f"{CASES}/dcc_walk_gap.txt"]) == 1
    assert "=" not in capsys.readouterr().out


def test_table_without_code_zero_fails(tmp_path):
    path = tmp_path / "duty.txt"
    path.write_text("rxclk_code 1 1e-12\n")
    with pytest.raises(dcc.TableError):
        dcc.read_table(path)


def test_complete_table_gives_range_and_step():
    values = dcc.figures(table("dcc_wide_negative.txt"))
    assert values["dcc_range_ps"] == pytest.approx(93.0)
    assert "dcc_step_ps" in values


def test_deck_walk_result_is_checked(tmp_path, capsys):
    bench_folder(tmp_path, "dcc_walk_positive_input.txt")
    (tmp_path / dcc.WALK_NAME).write_text("rxclk_walk -15 0\n")
    assert dcc.main(["dcc", str(tmp_path / dcc.TABLE_NAME)]) == 0
    assert "dcc_code = -15" in capsys.readouterr().out
    (tmp_path / dcc.WALK_NAME).write_text("rxclk_walk -14 0\n")
    assert dcc.main(["dcc", str(tmp_path / dcc.TABLE_NAME)]) == 1
    (tmp_path / dcc.WALK_NAME).write_text("rxclk_walk\n")
    assert dcc.main(["dcc", str(tmp_path / dcc.TABLE_NAME)]) == 1


def replay_deck_walk(full_table, dcd_in_ui, folder):
    """Run the decks' own control loop in ngspice with each transient replaced by a table look-up."""
    deck = Path("benches/rxclk.sp").read_text()
    assert ".include benches/rxclk_walk.spice\n" in deck, "the corrector deck no longer includes the walk"
    control = ".control\n" + Path("benches/rxclk_walk.spice").read_text() + ".endc"
    simulation = re.search(r"  let size = abs\(code\).*?let duty = span - 500p\n", control, re.S)
    assert simulation, "the deck's transient and measurement lines have changed"
    lookup = "let lookup = vector(63)\n" + "".join(
        f"let lookup[{code + dcc.MAX_SIZE}] = {full_table[code]!r}\n" for code in dcc.CODES)
    control = control.replace(simulation.group(0), "  let duty = lookup[code + 31]\n")
    control = control.replace(".control\n", ".control\nlet first_read = 5n\nlet t_max = 325n\n" + lookup, 1)

    # Batch ngspice exits with 1 when a deck has no analysis, so the replay quits on its own.
    control = control.replace(".endc", "quit 0\n.endc")
    # -1 stands for a run that sign-off gives no input, which the bench makes a full sweep
    params = f".csparam full={1 if dcd_in_ui < -0.5 else 0}\n"
    (folder / "replay.sp").write_text(f"rxclk walk replay\n{params}r1 a 0 1k\n{control}\n.end\n")
    subprocess.run(["ngspice", "-b", "replay.sp"], cwd=folder, capture_output=True, timeout=120, check=True)
    return dcc.read_table(folder / dcc.TABLE_NAME), folder / dcc.WALK_NAME


@pytest.mark.parametrize("name", ["dcc_tt_full_p10.txt", "dcc_tt_full_zero.txt", "dcc_negative_input.txt",
                                  "dcc_positive_input.txt", "dcc_zero_at_start.txt", "dcc_coarse_step.txt",
                                  "dcc_flat_zero.txt", "dcc_no_crossing.txt", "dcc_big_step_positive.txt"])
def test_deck_walk_matches_the_rule(name, tmp_path):
    full = table(name)
    walk, walk_path = replay_deck_walk(full, 0.1, tmp_path)
    assert set(walk) == visited(full)
    assert dcc.read_walk(walk_path) == dcc.train(full)


@pytest.mark.parametrize("edge", [5.9999996e-12, 6e-12, 6.0000004e-12, 5.9994e-12])
def test_deck_walk_agrees_on_a_duty_at_a_quantum_boundary(edge, tmp_path):
    # a mismatch sample read 6E-12 in the table and below it in the walk: code 2 sits on the boundary
    full = {code: 4.3e-12 * code - 2.3e-12 for code in dcc.CODES}
    full[2] = edge
    walk, walk_path = replay_deck_walk(full, 0.1, tmp_path)
    assert dcc.read_walk(walk_path) == dcc.train(walk) == dcc.train(full)


def test_deck_sweeps_every_code_when_given_no_input(tmp_path):
    swept, walk_path = replay_deck_walk(table("dcc_tt_full_p10.txt"), -1, tmp_path)
    assert dcc.is_complete(swept)
    assert not walk_path.exists()


def test_deck_walks_at_a_given_zero_input(tmp_path):
    full = table("dcc_tt_full_zero.txt")
    walk, walk_path = replay_deck_walk(full, 0.0, tmp_path)
    assert not dcc.is_complete(walk)
    assert set(walk) == visited(full)
    assert dcc.read_walk(walk_path) == dcc.train(full)


def test_saved_tt_walk_agrees_with_the_full_sweep():
    full = table("dcc_tt_full_p10.txt")
    walk = table("dcc_tt_walk_p10.txt")
    assert set(walk) == visited(full)
    assert dcc.read_walk(f"{CASES}/dcc_tt_walk_p10_result.txt") == dcc.train(walk) == dcc.train(full)
    assert dcc.figures(walk)["duty_error_ui"] == dcc.figures(full)["duty_error_ui"]
