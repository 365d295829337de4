from pathlib import Path

import pytest

from haskew import dcc, rxclk_step

ROOT = Path(rxclk_step.__file__).resolve().parents[1]

class Corner:
    header, netlist, seed = "/h/header.spice", "/h/netlist.spice", None


TEMPLATE = """Title line
.include spice/tx_drv.spice
.param source_high_ns=0.5
vdd VDD 0 {vdd}
.control
tran 5p $&t_max
.include benches/rxclk_walk.spice
.endc
"""


def test_the_reference_runs_at_its_step_from_the_trimmed_source():
    lines = rxclk_step.reference_deck(TEMPLATE, Corner(), "/root", 0.5114225, 1).splitlines()
    assert lines[:3] == ["Title line", '.include "/h/header.spice"', '.include "/h/netlist.spice"']
    assert "tran 2.5p $&t_max" in lines and "tran 5p $&t_max" not in lines
    # the study's .param comes after the deck's default, so that it wins
    assert lines.index(".param source_high_ns=0.5") < lines.index(".param source_high_ns=0.5114225")
    assert lines.index(".param sweep_all=1") < lines.index(".control")
    assert '.include "/root/benches/rxclk_walk.spice"' in lines


def test_the_committed_reference_deck_has_one_transient():
    deck = rxclk_step.reference_deck((ROOT / rxclk_step.REFERENCE_DECK).read_text(), Corner(), ROOT, 0.5, 0)
    assert deck.count("tran 2.5p $&t_max") == 1
    assert deck.count("\n.options klu\n") == 1


def test_a_reference_without_its_transient_fails():
    with pytest.raises(rxclk_step.StudyError, match="one 'tran 5p"):
        rxclk_step.reference_deck(TEMPLATE.replace("tran 5p", "tran 10p"), Corner(), "/r", 0.5, 0)


@pytest.mark.parametrize("text, value", [("x\nsource_high = 5.114225e-01\ny\n", 0.5114225),
                                         ("source_high = 4.487e-01\n", 0.4487)])
def test_the_trimmed_source_is_read_from_the_pad_log(text, value):
    assert rxclk_step.source_high_ns(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "source_high = 5.1e-01\nsource_high = 5.2e-01\n", "source_high = 1.0e+09\n",
                                  "source_high = x\n"])
def test_a_missing_repeated_or_wild_source_fails(text):
    with pytest.raises(rxclk_step.StudyError):
        rxclk_step.source_high_ns(text)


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



def test_the_pad_deck_trims_at_the_reference_step():
    # the reference takes its ck1g from the bench's own pad deck, so that deck must run at its step
    pad = (ROOT / rxclk_step.rxclk.PAD_DECK).read_text()
    assert pad.count(f"tran {rxclk_step.REFERENCE_STEP} $&t_end") == 1
