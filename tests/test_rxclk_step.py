from pathlib import Path

import pytest

from haskew import dcc, rxclk_step

ROOT = Path(rxclk_step.__file__).resolve().parents[1]

TEMPLATE = """Title line
.include spice/tx_drv.spice
.param dcd_in_ui=-1
.options klu reltol=1e-3
vdd VDD 0 {vdd}
.control
tran 5p $&t_max
shell python3 $ROOT/benches/cpu_seconds.py
.endc
"""


def deck_lines(**changes):
    deck = rxclk_step.study_deck(TEMPLATE, "/h/header.spice", "/h/netlist.spice", "/root", 0.1, **changes)
    return deck.splitlines()


def test_the_reference_deck_changes_only_the_options_and_the_step():
    bench = deck_lines()
    reference = deck_lines(options=".options klu", step="2.5p")
    assert bench[:3] == ["Title line", '.include "/h/header.spice"', '.include "/h/netlist.spice"']
    assert '.include "/root/spice/tx_drv.spice"' in bench
    assert "shell python3 /root/benches/cpu_seconds.py" in bench
    # sign-off's .param comes after the deck's default, as here
    assert bench[-1] == ".param dcd_in_ui=0.1"
    assert ".options klu reltol=1e-3" in bench and "tran 5p $&t_max" in bench
    assert ".options klu" in reference and "tran 2.5p $&t_max" in reference
    changed = [(a, b) for a, b in zip(bench, reference) if a != b]
    assert changed == [(".options klu reltol=1e-3", ".options klu"), ("tran 5p $&t_max", "tran 2.5p $&t_max")]


def test_the_committed_deck_has_one_options_line_and_one_transient():
    deck = rxclk_step.study_deck((ROOT / rxclk_step.DECK).read_text(), "h", "n", ROOT, -1,
                                 options=rxclk_step.REFERENCE_OPTIONS, step=rxclk_step.REFERENCE_STEP)
    assert deck.count("\n.options klu\n") == 1
    assert deck.count("tran 2.5p $&t_max") == 1


def test_a_deck_without_its_options_or_transient_fails():
    with pytest.raises(rxclk_step.StudyError, match="one .options line"):
        rxclk_step.study_deck(TEMPLATE.replace(".options klu reltol=1e-3\n", ""), "h", "n", "/r", 0)
    with pytest.raises(rxclk_step.StudyError, match="one .options line"):
        rxclk_step.study_deck(TEMPLATE.replace("tran 5p", "tran 5p $&t_max\ntran 5p"), "h", "n", "/r", 0)


def test_difference_known_answer_and_sign():
    bench = {28: 169.07e-12, 31: 198.03e-12, 0: 1e-12}
    reference = {28: 167.48e-12, 31: 194.33e-12, 0: 1e-12}
    differences = rxclk_step.compare(bench, reference, (28, 31))
    assert differences[28] == pytest.approx(1.59e-12)
    assert differences[31] == pytest.approx(3.70e-12)
    assert rxclk_step.compare(reference, bench, (31,))[31] == pytest.approx(-3.70e-12)


def test_largest_keeps_its_sign_and_code_in_both_orders():
    assert rxclk_step.largest({-31: -0.3e-12, 28: 0.1e-12}) == (-31, -0.3e-12)
    assert rxclk_step.largest({28: 0.1e-12, -31: -0.3e-12}) == (-31, -0.3e-12)
    assert rxclk_step.largest({29: 0.25e-12, 30: -0.05e-12}) == (29, 0.25e-12)
    assert rxclk_step.largest({30: -0.05e-12, 29: 0.25e-12}) == (29, 0.25e-12)
    with pytest.raises(rxclk_step.StudyError, match="no code"):
        rxclk_step.largest({})


def test_a_code_missing_from_either_run_fails():
    with pytest.raises(rxclk_step.StudyError, match="bench run read no duty at code 31"):
        rxclk_step.compare({0: 0.0}, {0: 0.0, 31: 1e-12}, (31,))
    with pytest.raises(rxclk_step.StudyError, match="reference run read no duty at code -31"):
        rxclk_step.compare({0: 0.0, -31: 1e-12}, {0: 0.0}, (-31,))


def test_a_stopped_or_garbled_run_fails_at_its_table(tmp_path):
    path = tmp_path / dcc.TABLE_NAME
    path.write_text("rxclk_code 0 1E-12\nrxclk_error the run ended at 2.4E-07 before the edges of code 5\n")
    with pytest.raises(dcc.TableError, match="unreadable"):
        dcc.read_table(path)
    with pytest.raises(dcc.TableError, match="no duty table"):
        dcc.read_table(tmp_path / "missing.txt")


def test_code_names_keep_the_sign():
    assert rxclk_step.code_name(28) == "code_p28"
    assert rxclk_step.code_name(-31) == "code_m31"
    assert rxclk_step.code_name(0) == "code_p0"

