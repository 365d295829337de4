import shutil
import subprocess

import numpy as np
import pytest

from haskew import link_table, logic


def test_centre_of_symmetric_eye():
    assert logic.eye_centre_ps(link_table.edge_bathtub(100, 400, 10)) == pytest.approx(250, abs=0.6)


def test_centre_of_lopsided_eye_not_mirrored():
    # an eye from 50 to 300 ps centres near 175, not at 250 or 325
    assert logic.eye_centre_ps(link_table.edge_bathtub(50, 300, 5)) == pytest.approx(175, abs=1)


def test_centre_of_eye_across_the_bit_boundary():
    curve = np.roll(link_table.edge_bathtub(100, 400, 10), 300)
    assert logic.eye_centre_ps(curve) == pytest.approx(50, abs=1)


def test_closed_eye_takes_best_phase():
    curve = np.full(500, -2.0)
    curve[321] = -5.0
    assert logic.eye_centre_ps(curve) == 321


@pytest.mark.parametrize("curve", [np.zeros(499), np.full(500, np.nan)])
def test_centre_refuses_bad_curve(curve):
    with pytest.raises(logic.BenchError):
        logic.eye_centre_ps(curve)


def test_thresholds():
    values = logic.thresholds([np.log10(0.5), -3.0, -30.0])
    assert values[0] == 2**31 - 1
    assert values[1] == pytest.approx(4294967, abs=1)
    assert values[2] == 0


def test_drift_scale_signs():
    table = logic.synthetic_table(drift_per_k=1.6e-3, drift_per_mv=-1.2e-3)
    assert logic.drift_scale(table, 25, 1.8, 105, 1.8) == pytest.approx(1.128)
    assert logic.drift_scale(table, 25, 1.8, 25, 1.71) == pytest.approx(1.108)
    assert logic.drift_scale(table, 25, 1.8, 25, 1.89) == pytest.approx(0.892)


def drift_steps(commands):
    line = next(line for line in commands if line.startswith("drift "))
    return [int(value) for value in line.split()[1:]]


def test_drift_commands_one_period_a_window():
    table = logic.synthetic_table()
    step_up, windows, _ = drift_steps(logic.drift_commands(table, 25, 1.8, "temperature", "low"))
    step_down, windows_down, _ = drift_steps(logic.drift_commands(table, 25, 1.8, "temperature", "high"))
    assert windows == windows_down == 500
    assert step_up == -step_down
    assert step_up * windows == pytest.approx(0.2e9, rel=1e-3)
    _, supply_windows, _ = drift_steps(logic.drift_commands(table, 25, 1.8, "supply", "low"))
    assert supply_windows == 144


def test_drift_trains_at_its_start():
    table = logic.synthetic_table()
    first = logic.drift_commands(table, 25, 1.8, "supply", "high")[0]
    assert first == f"scale {logic.ppb(0.892)}"


def test_case_files(tmp_path):
    case = logic.Case("probe", logic.synthetic_table(duty_ps=12.5), ["wait 3"])
    folder = logic.write_case(case, tmp_path / "probe")
    scalars = [int(value) for value in (folder / "scalars.txt").read_text().split()]
    assert scalars[1] == 12500
    assert scalars[2] == pytest.approx(250000, abs=600)
    assert len((folder / "lanes.txt").read_text().split()) == 4 * logic.LANES
    assert (folder / "commands.txt").read_text().splitlines()[-1] == "end"


def test_case_refuses_bad_table(tmp_path):
    table = logic.synthetic_table()
    table.delay_ps = table.delay_ps[::-1]
    with pytest.raises(link_table.TableError):
        logic.write_case(logic.Case("bad", table, []), tmp_path / "bad")


FIGURES = ("tb_checks 4\ntb_failures 0\ntb_counts_compared 10\ntb_counts_wrong 0\ntb_words 5\ntb_word_errors 0\n"
           "tb_centre_error_ui 0.01\ntb_centre_rise_ui 0.01\ntb_centre_fall_ui 0.005\ntb_hops 2\ntb_cycles 100\n")


def test_parse_and_judge():
    figures, checks = logic.parse("check stream ok sent 5\n" + FIGURES)
    assert figures["hops"] == 2 and checks == ["check stream ok sent 5"]
    assert logic.judge(figures)
    assert not logic.judge(dict(figures, counts_wrong=1))
    assert not logic.judge(dict(figures, failures=1))
    assert not logic.judge(dict(figures, checks=0))


@pytest.mark.parametrize("text", [FIGURES.replace("tb_hops 2\n", ""), FIGURES.replace("tb_words 5", "tb_words five"), ""])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_reset_test_counts_an_unreset_flop(tmp_path):
    # a copy of the logic whose driver segment register has lost its reset value
    for folder in ("rtl", "tb"):
        shutil.copytree(logic.ROOT / folder, tmp_path / folder)
    regs = tmp_path / "rtl" / "hs_regs.sv"
    text = regs.read_text()
    assert "tx_seg_q    <= 8'h3F;" in text
    regs.write_text(text.replace("tx_seg_q    <= 8'h3F;", ""))
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-Irtl", *logic.RTL, "tb/hs_reset_tb.sv"], cwd=tmp_path,
                   check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    # tx_seg itself, and the register read data when the bench reads it back
    assert "unknown outputs mask 00000001001" in output
    assert "reset_unknown_outputs 2" in output


def drift_figures(**changed):
    figures = {"checks": 7, "failures": 0, "counts_compared": 300, "counts_wrong": 0, "words": 14601,
               "word_errors": 0, "centre_error_ui": 0.02, "centre_rise_ui": 0.018, "centre_fall_ui": 0.02,
               "centre_samples": 290, "hops": 2, "cycles": 200000}
    figures.update(changed)
    return figures


def test_run_drift_returns_centre_samples(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "run_case", lambda binary, case, folder: (drift_figures(), []))
    result = logic.run_drift(logic.synthetic_table(), 25.0, 1.8, "supply", "low", tmp_path, binary="unused")
    assert result["centre_samples"] == 290
    assert (result["centre_error_rise_ui"], result["centre_error_fall_ui"]) == (0.018, 0.02)


def test_run_drift_refuses_output_without_centre_samples(monkeypatch, tmp_path):
    figures = drift_figures()
    del figures["centre_samples"]
    monkeypatch.setattr(logic, "run_case", lambda binary, case, folder: (figures, []))
    with pytest.raises(logic.BenchError, match="centre_samples"):
        logic.run_drift(logic.synthetic_table(), 25.0, 1.8, "supply", "low", tmp_path, binary="unused")
