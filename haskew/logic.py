"""Logic bench: builds the SystemVerilog testbench, writes each case's tables and commands, runs them."""

import os
import re
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from haskew import cores, link_table

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/hs_pkg.sv", "rtl/hs_reset_sync.sv", "rtl/hs_prbs7_gen.sv", "rtl/hs_tx_gearbox.sv", "rtl/hs_tx_lane.sv", "rtl/hs_tx_seq.sv",
       "rtl/hs_rx_fifo.sv", "rtl/hs_rx_gearbox.sv", "rtl/hs_prbs7_check.sv", "rtl/hs_train.sv", "rtl/hs_rx_lane.sv", "rtl/hs_rx_seq.sv",
       "rtl/hs_regs.sv", "rtl/hs_ctrl.sv"]
LANES = 16
THRESHOLD_MAX = 2**31 - 1
CENTRE_FLOOR = -12.0

# register addresses, LANE_STATUS of lane 0
CTRL, TRAIN_WORDS, PERIOD, WINDOW, TO_TRAIN, PAIRS, LANE_STATUS = 0, 3, 5, 6, 9, 0x13, 0x103
# register defaults of the window and its alignment words
WINDOW_DEFAULT, REALIGN_DEFAULT = 1300, 16
# receive states
DATA_ST, WINDOW_ST, IDLE_ST, EXIT_ST, FAIL_ST = 6, 7, 8, 9, 10


# built by make tb
TESTBENCH = ROOT / "build" / "tb" / "hs_tb"


class BenchError(RuntimeError):
    pass


def synthetic_table(step_ps=7.0, base_ps=300.0, dcc_step_ps=3.5, duty_ps=0.0, data_delay_ps=150.0,
                    left_ps=60.0, right_ps=440.0, sigma_ps=8.0, drift_per_k=1.6e-3, drift_per_mv=-1.2e-3,
                    duty_step_ps=0.0, duty_drift_ps_per_k=0.0, duty_drift_ps_per_mv=0.0):
    """A link table with a linear delay line, a duty error of duty_ps at code 0 that moves by
    duty_step_ps a code, and a Gaussian-edged eye of chosen width."""
    codes = np.arange(link_table.DUTY_CODES)
    signed = np.where(codes < 32, codes, -(codes - 32))
    curve = link_table.edge_bathtub(left_ps, right_ps, sigma_ps)
    return link_table.LinkTable(corner="synthetic", data_delay_ps=data_delay_ps,
                                duty_ps=duty_ps + duty_step_ps * np.arange(link_table.DESKEW_CODES),
                                drift_per_mv=drift_per_mv, drift_per_k=drift_per_k,
                                duty_drift_ps_per_mv=duty_drift_ps_per_mv, duty_drift_ps_per_k=duty_drift_ps_per_k,
                                delay_ps=base_ps + step_ps * np.arange(link_table.DESKEW_CODES),
                                dcc_ps=signed * dcc_step_ps, log10_error_rise=curve, log10_error_fall=curve.copy())


def eye_centre_ps(log10_error):
    """Centre of the phases whose error probability is below 1e-12, or the best phase where none is."""
    curve = np.asarray(log10_error, dtype=float)
    if curve.shape != (link_table.UI_PS,) or not np.all(np.isfinite(curve)):
        raise BenchError("an error curve needs one finite value a picosecond over one UI")
    open_phases = np.flatnonzero(curve < CENTRE_FLOOR)
    if open_phases.size == 0:
        return float(np.argmin(curve))
    # the open phases may wrap across the bit boundary
    gaps = np.diff(open_phases)
    if np.all(gaps == 1):
        return 0.5 * (open_phases[0] + open_phases[-1])
    cut = int(np.argmax(gaps))
    start, end = open_phases[cut + 1], open_phases[cut] + link_table.UI_PS
    return (0.5 * (start + end)) % link_table.UI_PS


def thresholds(log10_error):
    """Error probability as a 32-bit threshold for the bench's xorshift draw."""
    probability = np.power(10.0, np.asarray(log10_error, dtype=float))
    return np.minimum(np.floor(probability * 2.0**32), THRESHOLD_MAX).astype(np.int64)


@dataclass
class Lane:
    skew_ps: float = 0.0
    duty_ps: float = 0.0
    closed: bool = False
    phase: int = 0


@dataclass
class Case:
    name: str
    table: link_table.LinkTable
    commands: list
    lanes: list = field(default_factory=lambda: [Lane(phase=lane % 4) for lane in range(LANES)])
    seed: int = 1
    rx_clock_ps: float = 3250.0


def write_case(case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = case.table.check()

    def ints(name, values):
        (folder / name).write_text(" ".join(str(int(value)) for value in values) + "\n")

    ints("delay_fs.txt", np.round(table.delay_ps * 1000))
    ints("duty_fs.txt", np.round(table.duty_ps * 1000))
    ints("dcc_fs.txt", np.round(table.dcc_ps * 1000))
    ints("dcc_rise_fs.txt", np.round(table.dcc_rise_ps * 1000))
    ints("threshold_rise.txt", thresholds(table.log10_error_rise))
    ints("threshold_fall.txt", thresholds(table.log10_error_fall))
    ints("scalars.txt", [round(table.data_delay_ps * 1000),
                         round(eye_centre_ps(table.log10_error_rise) * 1000),
                         round(eye_centre_ps(table.log10_error_fall) * 1000), case.seed, round(case.rx_clock_ps * 1000)])
    lane_values = []
    for lane in case.lanes:
        lane_values += [round(lane.skew_ps * 1000), round(lane.duty_ps * 1000), int(lane.closed), lane.phase]
    ints("lanes.txt", lane_values)
    (folder / "commands.txt").write_text("\n".join(case.commands) + "\nend\n")
    return folder


def build(binary=None):
    """The Verilator testbench that `make tb` builds from the sources; a missing one is an error."""
    binary = Path(binary or TESTBENCH)
    if not binary.is_file():
        raise BenchError(f"no testbench at {binary}; run make tb first")
    return binary


def parse(text):
    """The bench's closing figures and its check lines; a missing figure is an error."""
    figures = {}
    check_lines = []
    for line in text.splitlines():
        if line.startswith("tb_"):
            name, _, value = line.partition(" ")
            try:
                figures[name[3:]] = float(value)
            except ValueError:
                raise BenchError(f"unreadable figure line: {line}") from None
        elif line.startswith("check "):
            check_lines.append(line)
    needed = ("checks", "failures", "counts_compared", "counts_wrong", "words", "word_errors",
              "centre_error_ui", "centre_rise_ui", "centre_fall_ui", "hops", "window_words", "cycles")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"bench output lacks {missing}")
    return figures, check_lines


def run_case(binary, case, folder):
    write_case(case, folder)
    result = subprocess.run([str(binary), f"+case={folder}"], capture_output=True, text=True)
    (Path(folder) / "log.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{case.name}: bench exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse(result.stdout)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


ALL_LANES = (1 << LANES) - 1
RX, TX = "rx", "tx"


def setup(train_words=24000, period=4000, window=1000, timeout_train=None):
    """Register writes that bring both dies up; a window of None keeps the register's default."""
    timeout_train = timeout_train or train_words - 1000
    commands = []
    for die in (TX, RX):
        commands += [f"write {die} {TRAIN_WORDS} {train_words}", f"write {die} {PERIOD} {period}"]
        if window is not None:
            commands.append(f"write {die} {WINDOW} {window}")
    commands += [f"write {RX} {TO_TRAIN} {timeout_train}", f"write {RX} {CTRL} 2", f"write {TX} {CTRL} 1"]
    return commands


def bring_up(train_words=24000, **settings):
    return setup(train_words, **settings) + [f"until {DATA_ST} {train_words + 4000}", "report"]


def trained(milli_ui=50, duty_ps=15, lanes=ALL_LANES):
    return [f"trained {milli_ui} {round(duty_ps * 1000)} {lanes}"]


def idle_and_exit(between=None):
    """Both dies enter idle at the next window, run the commands between, then leave it (receiver first)."""
    return ([f"write {TX} {CTRL} 5", f"write {RX} {CTRL} 10", f"until {IDLE_ST} 8000", "wait 200"]
            + (between or []) + [f"write {RX} {CTRL} 2", "wait 20", f"write {TX} {CTRL} 1"])


def drift_scale(table, corner_temp_c, corner_vdd, temp_c, vdd):
    """Clock path scale: 1 + drift_per_k (T - T0) + drift_per_mv (V - V0) 1000."""
    if np.isnan(table.drift_per_k) or np.isnan(table.drift_per_mv):
        raise link_table.TableError("the link table holds no drift coefficients")
    return 1.0 + table.drift_per_k * (temp_c - corner_temp_c) + table.drift_per_mv * (vdd - corner_vdd) * 1000.0


def duty_shift_ps(table, corner_temp_c, corner_vdd, temp_c, vdd):
    """Duty error change: duty_drift_ps_per_k (T - T0) + duty_drift_ps_per_mv (V - V0) 1000."""
    if np.isnan(table.duty_drift_ps_per_k) or np.isnan(table.duty_drift_ps_per_mv):
        raise link_table.TableError("the link table holds no duty drift")
    return table.duty_drift_ps_per_k * (temp_c - corner_temp_c) + table.duty_drift_ps_per_mv * (vdd - corner_vdd) * 1000.0


def ppb(scale):
    return round((scale - 1.0) * 1e9)


SWEEPS = {"temperature": (-20.0, 105.0, 1.0), "supply": (1.71, 1.89, 0.005)}
PERIOD_MS = 0.25


def drift_commands(table, corner_temp_c, corner_vdd, sweep, start, periods_per_window=1, period=1400,
                   window=WINDOW_DEFAULT, words=500, train_words=40000):
    """Train at one end of a sweep, then move the clock path one recentre period's drift a window."""
    low, high, rate_per_ms = SWEEPS[sweep]
    begin, end = (low, high) if start == "low" else (high, low)
    steps = int(round(abs(high - low) / (rate_per_ms * PERIOD_MS * periods_per_window)))

    def at(value):
        temp_c, vdd = (value, corner_vdd) if sweep == "temperature" else (corner_temp_c, value)
        return (drift_scale(table, corner_temp_c, corner_vdd, temp_c, vdd),
                duty_shift_ps(table, corner_temp_c, corner_vdd, temp_c, vdd))

    (first, first_duty), (last, last_duty) = at(begin), at(end)
    step = (last - first) / steps
    duty_step_fs = round(1000 * (last_duty - first_duty) / steps)
    data_words = period - window
    return ([f"scale {ppb(first)} {round(1000 * first_duty)}"] + bring_up(train_words, period=period, window=window)
            + ["windows 1", "track 1", f"drift {round(step * 1e9)} {steps} {data_words // 2} {duty_step_fs}",
               "windows 1", "track 0", "report", f"stream {words}", "counts 200"])


def standard_checks(milli_ui=50, duty_ps=15, lanes=ALL_LANES, words=2000):
    return trained(milli_ui, duty_ps, lanes) + ["flags 0 0", f"wait {words + 200}", f"stream {words}", "counts 200"]


def drift_table(sweep, start, corner_temp_c=25.0, corner_vdd=1.8):
    """A clock path of 1200 ps at code 0 and 5 ps a code, its eye placed 42 codes from the middle on the
    side that the sweep's drift moves it toward, so that the sweep must hop."""
    table = synthetic_table(base_ps=1200.0, step_ps=5.0)
    low, high, _ = SWEEPS[sweep]
    begin = low if start == "low" else high
    end = high if start == "low" else low
    if sweep == "temperature":
        first = drift_scale(table, corner_temp_c, corner_vdd, begin, corner_vdd)
        last = drift_scale(table, corner_temp_c, corner_vdd, end, corner_vdd)
    else:
        first = drift_scale(table, corner_temp_c, corner_vdd, corner_temp_c, begin)
        last = drift_scale(table, corner_temp_c, corner_vdd, corner_temp_c, end)
    # a shrinking clock path carries the eye up the codes
    centre = 170 if last < first else 85
    rising_ps = table.delay_ps[centre] * first
    table.data_delay_ps = float((rising_ps - 250.0) % link_table.UI_PS)
    return table


def drift_lanes():
    """Package skews spread over 20 ps each way, dividers in every phase."""
    return [Lane(skew_ps=-20.0 + 40.0 * lane / (LANES - 1), phase=lane % 8) for lane in range(LANES)]


def run_drift(table, corner_temp_c, corner_vdd, sweep, start, folder, binary=None, seed=1):
    """One drift sweep on a link table: train at the start end, then one recentre period's drift a window.

    Returns the worst distance of each slicer's sampling point from its eye centre in UI over every
    window after training, how many times it was sampled, the hops taken, the user words compared and
    the bench's failed checks.
    """
    if sweep not in SWEEPS or start not in ("low", "high"):
        raise BenchError(f"no sweep {sweep} from {start}")
    folder = Path(folder)
    binary = binary or build()
    case = Case(f"drift_{sweep}_from_{start}", table,
                drift_commands(table, corner_temp_c, corner_vdd, sweep, start) + ["centre 50"],
                lanes=drift_lanes(), seed=seed)
    figures, check_lines = run_case(binary, case, folder / case.name)
    if "centre_samples" not in figures:
        raise BenchError(f"{case.name}: the bench printed no centre_samples")
    return {"centre_error_rise_ui": figures["centre_rise_ui"], "centre_error_fall_ui": figures["centre_fall_ui"],
            "centre_error_ui": figures["centre_error_ui"], "centre_samples": int(figures["centre_samples"]),
            "hops": int(figures["hops"]),
            "words": int(figures["words"]), "word_errors": int(figures["word_errors"]),
            "failures": int(figures["failures"]), "failed_checks": [line for line in check_lines if " FAIL " in line]}


def drift_sweeps(table, corner_temp_c, corner_vdd, folder):
    """The four drift sweeps of one corner, from either end of temperature and of supply, each in
    its own folder: one after another on a full machine, side by side while cores are free."""
    binary = build()
    keys = [(sweep, start) for sweep in SWEEPS for start in ("low", "high")]
    tasks = [lambda sweep=sweep, start=start: run_drift(table, corner_temp_c, corner_vdd, sweep, start, folder, binary)
             for sweep, start in keys]
    return dict(zip(keys, cores.run_parts(tasks, free=cores.core_free, width=len(tasks))))


# training one lane on a corner's link table

TRAIN_LANE = 0
TRAIN_SEED = 1
# the register defaults: 40000 training words, then alignment and marker
TRAIN_LIMIT = 48000

REPORT_LINE = re.compile(r"^lane (\d+) dsk (\d+) dcc (\d+) edges (\d+) (\d+) (\d+) (\d+) ui (\d+) offset (\d+) "
                         r"delay (\d+) hops (\d+) flags ([01]) ([01]) ([01])$")
RECEIVER_LINE = re.compile(r"^receiver state (\d+) expired (\d+) cycle (\d+)$")
CODES_LINE = re.compile(r"^codes (\d+) dsk (\d+) dcc (\d+) state (\d+)$")


@dataclass
class Training:
    """What one lane ended training with: codes, edges in deskew codes, one UI in codes and failure bits."""
    lane: int
    deskew_code: int
    duty_code: int
    rise_low: int
    rise_high: int
    fall_low: int
    fall_high: int
    ui_codes: int
    no_eye: bool
    duty_out_of_range: bool
    timeout: bool
    state: int
    expired: int
    cycles: int
    trace: list = field(default_factory=list)
    flagged_lanes: tuple = ()


def training_commands():
    """Both dies enabled with their register defaults, then the receiver's state and every lane's codes."""
    return [f"write {RX} {CTRL} 2", f"write {TX} {CTRL} 1", f"until {DATA_ST} {TRAIN_LIMIT}", "report"]


def read_training(text, lane):
    """The lane's report line, the receiver's line and the lane's code trace from the bench's output."""
    every = [match for match in map(REPORT_LINE.match, text.splitlines()) if match]
    reports = [match for match in every if int(match[1]) == lane]
    receivers = [match for match in map(RECEIVER_LINE.match, text.splitlines()) if match]
    if len(reports) != 1 or len(receivers) != 1:
        raise BenchError(f"the training run printed {len(reports)} report lines for lane {lane} and "
                         f"{len(receivers)} receiver lines, not one each")
    if sorted(int(match[1]) for match in every) != list(range(LANES)):
        raise BenchError(f"the training run printed report lines for lanes "
                         f"{sorted(int(match[1]) for match in every)}, not one for each of the {LANES}")
    # the other lanes with a failure flag, so that one lane's codes are not taken from a failed training
    flagged = tuple(int(match[1]) for match in every if int(match[1]) != lane and "1" in match.groups()[11:14])
    values = [int(value) for value in reports[0].groups()]
    trace = [tuple(int(value) for value in match.groups()[:3])
             for match in map(CODES_LINE.match, text.splitlines()) if match]
    state, expired, cycles = (int(value) for value in receivers[0].groups())
    return Training(lane=lane, deskew_code=values[1], duty_code=values[2], rise_low=values[3], rise_high=values[4],
                    fall_low=values[5], fall_high=values[6], ui_codes=values[7], no_eye=bool(values[11]),
                    duty_out_of_range=bool(values[12]), timeout=bool(values[13]), state=state, expired=expired,
                    cycles=cycles, trace=trace, flagged_lanes=flagged)


def training_failure(training):
    """Why the lane's codes can't be used, or an empty string when training ended in data with no flag
    on any lane."""
    reasons = []
    if training.no_eye:
        reasons.append("no_eye")
    if training.duty_out_of_range:
        reasons.append(f"duty_out_of_range at duty code {training.duty_code}")
    if training.timeout or training.expired != 0:
        reasons.append(f"time-out in receive state {training.expired}")
    if training.state != DATA_ST and not reasons:
        reasons.append(f"the receiver ended in state {training.state}, not in data")
    if training.flagged_lanes:
        reasons.append(f"lanes {', '.join(map(str, training.flagged_lanes))} ended with a failure flag")
    return ", ".join(reasons)


def train(table, folder, lane=TRAIN_LANE, seed=TRAIN_SEED, binary=None):
    """One training of all 16 lanes on a link table from a fixed seed; the chosen lane's result and code trace."""
    folder = Path(folder)
    binary = binary or build()
    case = Case("train_on_model", table, training_commands(), seed=seed)
    write_case(case, folder / case.name)
    result = subprocess.run([str(binary), f"+case={folder / case.name}", f"+codes={lane}"], capture_output=True,
                            text=True)
    (folder / case.name / "log.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"training run exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_training(result.stdout, lane)


def cases():
    """The logic bench's cases, each with the checks that it must pass."""
    slow = synthetic_table(step_ps=7.0)
    fast = synthetic_table(step_ps=5.0, base_ps=250.0)
    listed = [
        Case("train_slow_line", slow, bring_up() + standard_checks()),
        Case("train_fast_line", fast, bring_up() + standard_checks()),
        Case("duty_plus_0p1_ui", synthetic_table(duty_ps=50.0),
             bring_up() + standard_checks(duty_ps=15) + ["counts 2000"]),
    ]

    # the middle of the range (code 127.5, 1192.5 ps) within the duty error of a transition
    for sign, name in ((1, "plus"), (-1, "minus")):
        table = synthetic_table(duty_ps=40.0 * sign, data_delay_ps=192.5 - 20.0 * sign)
        listed.append(Case(f"middle_at_transition_{name}", table, bring_up() + standard_checks()))

    # code 0 samples in the crossing
    listed.append(Case("reset_code_in_crossing", synthetic_table(data_delay_ps=300.0), bring_up() + standard_checks()))

    # a corrector step of 1 ps against a 7 ps deskew step; the eye's width less its edges is
    # half a deskew step past a whole number of steps, so about 3.5 duty codes read zero
    listed.append(Case("duty_loop_middle",
                       synthetic_table(duty_ps=18.0, dcc_step_ps=1.0, sigma_ps=0.5, right_ps=444.5),
                       bring_up(40000) + ["duty_middle"] + standard_checks(duty_ps=8)))

    # 0.9 UI eye, 80 ps of duty error either way
    for sign, name in ((1, "plus"), (-1, "minus")):
        table = synthetic_table(duty_ps=80.0 * sign, left_ps=25.0, right_ps=475.0, sigma_ps=4.0)
        listed.append(Case(f"falling_nearest_{name}_80ps", table, bring_up() + standard_checks()))

    # one lane's duty error beyond the corrector
    lanes = [Lane(phase=lane % 4) for lane in range(LANES)]
    lanes[3].duty_ps = 150.0
    listed.append(Case("duty_out_of_range", slow, bring_up(40000) + ["dcc 3 63", f"flags 0 {1 << 3}"]
                       + trained(lanes=ALL_LANES & ~(1 << 3)), lanes=lanes))

    # a closed eye on one lane
    lanes = [Lane(phase=lane % 4) for lane in range(LANES)]
    lanes[5].closed = True
    listed.append(Case("closed_eye", slow, setup() + [f"until {FAIL_ST} 30000", f"flags {1 << 5} 0", "swept 5",
                                                       "expired 0", "no_words"], lanes=lanes))

    # eyes one UI apart across lanes, dividers in all phases
    lanes = [Lane(skew_ps=(10.0 if lane % 2 else -10.0), phase=lane % 8) for lane in range(LANES)]
    listed.append(Case("lanes_a_word_apart", synthetic_table(data_delay_ps=192.5),
                       bring_up() + ["apart"] + standard_checks(), lanes=lanes))

    # a continuous user stream across windows
    listed.append(Case("stream_across_windows", slow,
                       bring_up(period=2000) + ["windows 5"] + standard_checks(words=3000)))

    # supply step from 1.71 to 1.89 V during idle
    table = synthetic_table()
    low, high = drift_scale(table, 25, 1.8, 25, 1.71), drift_scale(table, 25, 1.8, 25, 1.89)
    listed.append(Case("idle_supply_step", table,
                       [f"scale {ppb(low)}"] + bring_up() + ["wait 1000"]
                       + idle_and_exit([f"scale {ppb(high)}"]) + [f"until {DATA_ST} 30000", "report"]
                       + standard_checks()))

    # the forwarded clock never restarts after idle
    listed.append(Case("clock_lost_after_idle", slow, bring_up() + ["wait 500"] + idle_and_exit(["block 1"])
                       + [f"until {FAIL_ST} 8000", f"expired {EXIT_ST}", f"register 16 {0xF << 8} {EXIT_ST << 8}"]))

    # drift from either end of temperature (four periods of drift a window) and supply (two), with
    # the eye trained on the side that the drift carries it toward
    for sweep, periods in (("temperature", 4), ("supply", 2)):
        for start in ("low", "high"):
            table = drift_table(sweep, start)
            listed.append(Case(f"drift_{sweep}_from_{start}", table,
                               drift_commands(table, 25.0, 1.8, sweep, start, periods_per_window=periods)
                               + ["centre 50", "hops 16"]))

    # a supply step between two windows moves every edge 7 codes, past a window's reach: the window
    # goes back to its start code and checks the whole word there, and the next one searches wider
    listed.append(Case("supply_step_between_windows", slow,
                       bring_up(period=2000) + ["windows 1", "scale 36000000 0", "windows 2",
                                                f"register {LANE_STATUS} {1 << 12} {1 << 12}"] + standard_checks()))

    # every lane loses or gains one forwarded clock edge at a code change in a window, and the
    # window's alignment words and marker put its bit offset and word delay right again
    commands = bring_up(period=2000) + ["windows 1"]
    commands += [f"slip {lane} {1 if lane < LANES // 2 else -1}" for lane in range(LANES)]
    commands += ["windows 2"] + [f"slips {lane} 1" for lane in range(LANES)]
    commands += [f"register {LANE_STATUS} {0xFF << 24} {1 << 24}"] + standard_checks(words=3000)
    listed.append(Case("edge_slip_in_window", slow, commands))

    # 450 ps of duty error pairs the rising eye with the falling eye of the bit after next,
    # which the split checkers can't see and the whole-word check can
    lanes = [Lane(phase=lane % 4) for lane in range(LANES)]
    lanes[3].duty_ps = 450.0
    listed.append(Case("pair_error_450ps", slow, setup() + [f"until {FAIL_ST} 30000", f"pair_error {1 << 3}",
                                                            "flags 0 0", "expired 0", "no_words",
                                                            f"register {PAIRS} {0xFFFF} {1 << 3}",
                                                            f"register {LANE_STATUS + 4 * 3} {1 << 11} {1 << 11}"],
                       lanes=lanes))

    # a window too short for the engines times out with every lane busy; the host restarts both
    # dies, and every lane trains again from its full sweep
    restart = [f"write {die} {WINDOW} 60" for die in (TX, RX)] + [f"until {FAIL_ST} 8000", f"expired {WINDOW_ST}"]
    restart += [f"write {die} {WINDOW} 1000" for die in (TX, RX)]
    restart += [f"write {RX} {CTRL} 0", f"write {TX} {CTRL} 0", "wait 20", "unswept", f"write {RX} {CTRL} 2",
                f"write {TX} {CTRL} 1", "resync", f"until {DATA_ST} 28000"]
    listed.append(Case("retrain_after_window_timeout", slow,
                       bring_up() + ["wait 200"] + restart + [f"swept {lane}" for lane in range(LANES)]
                       + standard_checks()))

    # at ff one UI is about 121 codes: the drift carries the eye to the top of the range, and the
    # window after the decision hops about 120 codes, searches the edges, checks the whole word and
    # realigns within the default window
    table = synthetic_table(base_ps=1000.0, step_ps=500.0 / 121, dcc_step_ps=4.0)
    table.data_delay_ps = float((table.delay_ps[182] - 250.0) % link_table.UI_PS)
    listed.append(Case("hop_at_ff", table,
                       bring_up(period=1500, window=None) + ["windows 1", "drift -2000000 45 100 0", "windows 1",
                                                             "report", "hops 16",
                                                             f"window_words {WINDOW_DEFAULT - REALIGN_DEFAULT - 3}"]
                       + standard_checks(words=3000)[3:], lanes=drift_lanes()))

    # lanes at bit offsets 15 (upper eyes) and 0 (lower eyes) hop one way and then the other
    table = synthetic_table(base_ps=1200.0, step_ps=5.0, data_delay_ps=337.5)
    lanes = [Lane(skew_ps=(10.0 if lane % 2 else -10.0), phase=5) for lane in range(LANES)]
    even, odd = 0x5555, 0xAAAA
    listed.append(Case("hop_wraps_both_ways", table,
                       bring_up(period=1200) + ["report", "windows 1", "drift -4000000 25 100 0",
                                                "drift 4000000 88 100 0", "windows 1", "report",
                                                f"wraps {even} {even | odd}"] + standard_checks(words=5000)[3:],
                       lanes=lanes))
    return listed


def reset_test(folder):
    """Icarus run of the reset test; returns the count of outputs still unknown after reset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-Irtl", *RTL, "tb/hs_reset_tb.sv"],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stderr[-3000:])
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_log.txt").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("reset_unknown_outputs "):
            return int(line.split()[1])
    raise BenchError("the reset test printed no reset_unknown_outputs:\n" + result.stdout[-2000:])


def judge(figures):
    """A case passes when every check passed and the checkers counted exactly what was injected."""
    return figures["failures"] == 0 and figures["checks"] > 0 and figures["counts_wrong"] == 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    only = set(argv)
    failures = 0
    crashed = 0
    ran = 0
    drift_error = 0.0
    drift_hops = 0
    try:
        binary = build()
    except BenchError as error:
        print(f"build failed: {error}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    for case in cases():
        if only and case.name not in only:
            continue
        try:
            figures, check_lines = run_case(binary, case, folder / case.name)
        except BenchError as error:
            print(f"case {case.name} FAIL ({error})")
            failures += 1
            crashed += 1
            ran += 1
            continue
        passed = judge(figures)
        ran += 1
        failures += 0 if passed else 1
        detail = f"{int(figures['checks'])} checks, {int(figures['words'])} words, " \
                 f"{int(figures['counts_compared'])} checker counts compared"
        if case.name.startswith("drift"):
            drift_error = max(drift_error, figures["centre_error_ui"])
            drift_hops += int(figures["hops"])
            detail += f", centre error {figures['centre_error_ui']:.4f} UI, {int(figures['hops'])} hops"
        print(f"case {case.name} {'pass' if passed else 'FAIL'} ({detail})")
        if not passed:
            for line in check_lines:
                if " FAIL " in line:
                    print("  " + line)
    ran += 1
    try:
        unknown = reset_test(folder / "reset")
        print(f"case reset_in_icarus {'pass' if unknown == 0 else 'FAIL'} ({unknown} outputs unknown)")
    except BenchError as error:
        print(f"case reset_in_icarus FAIL ({error})")
        unknown = 99
        failures += 1
        crashed += 1
    print(f"failures = {failures}")
    print(f"cases = {ran}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"centre_error_ui = {drift_error:.4f}")
    print(f"hops = {drift_hops}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    # a bench that crashed or printed no figures is a failed simulation
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
