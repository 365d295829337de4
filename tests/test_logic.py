import shutil
import subprocess
import time
from pathlib import Path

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


def test_drift_needs_the_tables_coefficients():
    table = logic.synthetic_table(drift_per_k=float("nan"), drift_per_mv=float("nan"))
    with pytest.raises(link_table.TableError):
        logic.drift_scale(table, 25, 1.8, 105, 1.8)
    with pytest.raises(link_table.TableError):
        logic.drift_commands(table, 25, 1.8, "supply", "low")


def drift_steps(commands):
    line = next(line for line in commands if line.startswith("drift "))
    return [int(value) for value in line.split()[1:]]


def test_drift_commands_one_period_a_window():
    table = logic.synthetic_table()
    step_up, windows, _, duty_up = drift_steps(logic.drift_commands(table, 25, 1.8, "temperature", "low"))
    step_down, windows_down, _, _ = drift_steps(logic.drift_commands(table, 25, 1.8, "temperature", "high"))
    assert windows == windows_down == 500
    assert step_up == -step_down
    assert step_up * windows == pytest.approx(0.2e9, rel=1e-3)
    assert duty_up == 0
    _, supply_windows, _, _ = drift_steps(logic.drift_commands(table, 25, 1.8, "supply", "low"))
    assert supply_windows == 144


def test_drift_commands_move_the_duty():
    # 0.04 ps a kelvin over 125 K is 5 ps, and -0.05 ps a millivolt over 180 mV is -9 ps
    table = logic.synthetic_table(duty_drift_ps_per_k=0.04, duty_drift_ps_per_mv=-0.05)
    commands = logic.drift_commands(table, 25, 1.8, "temperature", "low")
    assert commands[0] == f"scale {logic.ppb(1 - 1.6e-3 * 45)} {-45 * 40}"
    _, windows, _, duty_step = drift_steps(commands)
    assert duty_step * windows == pytest.approx(5000, abs=windows / 2)
    commands = logic.drift_commands(table, 25, 1.8, "supply", "high")
    assert commands[0] == f"scale {logic.ppb(0.892)} {-90 * 50}"
    _, windows, _, duty_step = drift_steps(commands)
    assert duty_step * windows == pytest.approx(9000, abs=windows / 2)
    assert logic.duty_shift_ps(table, 25, 1.8, 25, 1.71) == pytest.approx(4.5)
    assert logic.duty_shift_ps(table, 25, 1.8, -20, 1.8) == pytest.approx(-1.8)


def test_drift_needs_the_tables_duty_drift():
    table = logic.synthetic_table(duty_drift_ps_per_k=float("nan"), duty_drift_ps_per_mv=float("nan"))
    with pytest.raises(link_table.TableError):
        logic.drift_commands(table, 25, 1.8, "temperature", "high")


def test_drift_trains_at_its_start():
    table = logic.synthetic_table()
    first = logic.drift_commands(table, 25, 1.8, "supply", "high")[0]
    assert first == f"scale {logic.ppb(0.892)} 0"


def test_case_files(tmp_path):
    case = logic.Case("probe", logic.synthetic_table(duty_ps=12.5, duty_step_ps=0.25), ["wait 3"])
    folder = logic.write_case(case, tmp_path / "probe")
    scalars = [int(value) for value in (folder / "scalars.txt").read_text().split()]
    assert len(scalars) == 5
    assert scalars[0] == 150000
    assert scalars[1] == pytest.approx(250000, abs=600)
    duty = [int(value) for value in (folder / "duty_fs.txt").read_text().split()]
    assert len(duty) == link_table.DESKEW_CODES
    assert duty[0] == 12500 and duty[4] == 13500 and duty[255] == 12500 + 255 * 250
    rise = [int(value) for value in (folder / "dcc_rise_fs.txt").read_text().split()]
    assert rise == [0] * link_table.DUTY_CODES
    assert len((folder / "lanes.txt").read_text().split()) == 4 * logic.LANES
    assert (folder / "commands.txt").read_text().splitlines()[-1] == "end"


def test_case_refuses_bad_table(tmp_path):
    table = logic.synthetic_table()
    table.delay_ps = table.delay_ps[::-1]
    with pytest.raises(link_table.TableError):
        logic.write_case(logic.Case("bad", table, []), tmp_path / "bad")


FIGURES = ("tb_checks 4\ntb_failures 0\ntb_counts_compared 10\ntb_counts_wrong 0\ntb_words 5\ntb_word_errors 0\n"
           "tb_centre_error_ui 0.01\ntb_centre_rise_ui 0.01\ntb_centre_fall_ui 0.005\ntb_hops 2\ntb_window_words 950\n"
           "tb_cycles 100\n")


def test_parse_and_judge():
    figures, checks = logic.parse("check stream ok sent 5\n" + FIGURES)
    assert figures["hops"] == 2 and checks == ["check stream ok sent 5"]
    assert logic.judge(figures)
    assert not logic.judge(dict(figures, counts_wrong=1))
    assert not logic.judge(dict(figures, failures=1))
    assert not logic.judge(dict(figures, checks=0))


@pytest.mark.parametrize("text", [FIGURES.replace("tb_hops 2\n", ""), FIGURES.replace("tb_window_words 950\n", ""),
                                  FIGURES.replace("tb_words 5", "tb_words five"), ""])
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


REPORT = Path(__file__).parent / "cases" / "training_report.txt"


def test_read_training_known_lines():
    training = logic.read_training(REPORT.read_text(), 0)
    assert (training.deskew_code, training.duty_code, training.ui_codes) == (157, 40, 72)
    # the bench prints the edges as rising low, rising high, falling low, falling high
    assert (training.rise_low, training.rise_high, training.fall_low, training.fall_high) == (134, 181, 133, 181)
    assert (training.state, training.expired, training.cycles) == (logic.DATA_ST, 0, 40091)
    assert training.trace[0] == (60, 1, 0) and training.trace[-1] == (14160, 157, 40)
    assert logic.training_failure(training) == ""
    other = logic.read_training(REPORT.read_text(), 9)
    assert (other.deskew_code, other.duty_code, other.fall_low) == (158, 42, 135)


def with_line(text, prefix, new):
    return "\n".join(new if line.startswith(prefix) else line for line in text.splitlines())


@pytest.mark.parametrize("flags,reason", [("1 0 0", "no_eye"), ("0 1 0", "duty_out_of_range"), ("0 0 1", "time-out")])
def test_training_failure_bits(flags, reason):
    text = with_line(REPORT.read_text(), "lane 0 ", f"lane 0 dsk 157 dcc 63 edges 134 181 133 181 ui 72 offset 10 "
                                                    f"delay 1 hops 0 flags {flags}")
    assert reason in logic.training_failure(logic.read_training(text, 0))


@pytest.mark.parametrize("flags", ["1 0 0", "0 1 0", "0 0 1"])
def test_training_failure_names_another_lane_with_a_flag(flags):
    text = with_line(REPORT.read_text(), "lane 9 ", f"lane 9 dsk 158 dcc 42 edges 134 181 135 181 ui 72 offset 3 "
                                                    f"delay 1 hops 0 flags {flags}")
    training = logic.read_training(text, 0)
    assert training.flagged_lanes == (9,)
    assert logic.training_failure(training) == "lanes 9 ended with a failure flag"
    # a flag on the lane read is that lane's own reason, not another lane's
    assert "lanes" not in logic.training_failure(logic.read_training(text, 9))


def test_read_training_refuses_a_missing_lane():
    with pytest.raises(logic.BenchError, match="not one for each"):
        logic.read_training(with_line(REPORT.read_text(), "lane 15 ", ""), 0)


def test_training_failure_when_the_receiver_fails_or_times_out():
    text = with_line(REPORT.read_text(), "receiver ", "receiver state 10 expired 0 cycle 40091")
    assert "state 10" in logic.training_failure(logic.read_training(text, 0))
    text = with_line(REPORT.read_text(), "receiver ", "receiver state 10 expired 2 cycle 36100")
    assert "time-out in receive state 2" in logic.training_failure(logic.read_training(text, 0))


@pytest.mark.parametrize("change", ["drop lane", "drop receiver", "garble flags", "twice"])
def test_read_training_refuses_missing_or_garbled_lines(change):
    text = REPORT.read_text()
    if change == "drop lane":
        text = with_line(text, "lane 0 ", "")
    elif change == "drop receiver":
        text = with_line(text, "receiver ", "")
    elif change == "garble flags":
        text = with_line(text, "lane 0 ", "lane 0 dsk 157 dcc 40 edges 134 181 133 181 ui 72 offset 10 delay 1 hops 0 "
                                          "flags 0 x 0")
    else:
        text = text + "\nreceiver state 6 expired 0 cycle 40091\n"
    with pytest.raises(logic.BenchError):
        logic.read_training(text, 0)


@pytest.fixture(scope="module")
def binary():
    # make unit builds it first
    return logic.build()


def test_train_on_a_table_with_duty_error(binary, tmp_path):
    # +30 ps of duty error against a 3.5 ps corrector step: about 8.6 steps the other way
    training = logic.train(logic.synthetic_table(duty_ps=30.0), tmp_path, binary=binary)
    assert logic.training_failure(training) == ""
    assert -10 <= (-(training.duty_code & 31) if training.duty_code & 32 else training.duty_code) <= -7
    assert training.rise_low < training.deskew_code < training.rise_high
    assert 60 <= training.ui_codes <= 80
    words = [word for word, _, _ in training.trace]
    assert len(words) > 256 and words == sorted(words)
    assert training.trace[-1][1:] == (training.deskew_code, training.duty_code)


def test_train_trims_the_duty_of_the_trained_code(binary, tmp_path):
    # no duty error at code 0 and 0.25 ps more a code, so the trim follows the code the lane settles on
    table = logic.synthetic_table(duty_step_ps=0.25)
    training = logic.train(table, tmp_path, binary=binary)
    assert logic.training_failure(training) == ""
    left = table.duty_ps[training.deskew_code] + table.dcc_ps[training.duty_code]
    assert table.duty_ps[training.deskew_code] > 15
    assert abs(left) <= 7.0


def test_train_reports_a_duty_error_beyond_the_corrector(binary, tmp_path):
    training = logic.train(logic.synthetic_table(duty_ps=150.0), tmp_path, binary=binary)
    assert training.duty_out_of_range
    assert "duty_out_of_range" in logic.training_failure(training)


def test_build_finds_the_made_testbench(binary):
    assert binary == logic.TESTBENCH and binary.is_file()


def test_a_missing_testbench_fails_plainly(tmp_path):
    with pytest.raises(logic.BenchError, match="make tb"):
        logic.build(tmp_path / "hs_tb")


def test_drift_sweeps_key_each_result_by_its_own_sweep_and_end(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "build", lambda binary=None: "unused")
    monkeypatch.setattr(logic.cores, "core_free", lambda: True)

    def fake_run(table, temp, vdd, sweep, start, folder, binary):
        # the first sweep ends last, so that a result placed by its order of ending would be wrong
        time.sleep(0.05 if (sweep, start) == ("temperature", "low") else 0.0)
        return f"{sweep} from {start}"

    monkeypatch.setattr(logic, "run_drift", fake_run)
    results = logic.drift_sweeps(logic.synthetic_table(), 25.0, 1.8, tmp_path)
    assert len(results) == 2 * len(logic.SWEEPS)
    assert all(value == f"{sweep} from {start}" for (sweep, start), value in results.items())
