"""Lane bench: training on the model, then the whole transistor lane carrying PRBS7 through pads and channel."""

import math
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

from haskew import bits as paths
from haskew import duty, eye, link_table, logic, prbs, sampling, sources, spice
from haskew.bench import Corner, code_bits
from haskew.model import link, measure

UI = 500e-12
PERIOD = 2 * UI
WORD = 8 * UI
LEAD_IN = 8
COMPARED = 254
PATTERN = 127
EDGE = 60e-12
CODE_RESISTANCE = 1000
DATA_RESISTANCE = 200
NEIGHBOUR_RESISTANCE = 50
CLOCK_RESISTANCE = 50

# Transmit timing, from the serialiser's own description. The reset rises 0.5 ns before a
# ck1g falling edge, so R0 (the next rising edge) is at 3 ns. Words change at R1 + 4k plus the
# divider's lag (0.6 ns at tt), midway between captures, and the word taken after R3 leaves
# the driver from R7 plus about 0.45 ns. Both dies leave reset at 2 ns, while the first ck_s rise
# comes 7.5 to 8.5 ns after the start at ss and its phase holds within 0.8 ps from the second rise
# (the clock path deck below), so the first of the lead-in bits reaches the slicers at about 10.6 ns
# and the first compared bit at about 14.6 ns.
RESET_RELEASE = 2.0e-9
WORD_LAUNCH = 4.6e-9
FIRST_ON_PAD = 10.45e-9
R7 = 10e-9

# receive word order, from the deserialiser's own description: earliest bit at q0,
# stable at the rising edge of wck
RISE_PLACES = (0, 2, 4, 6)
FALL_PLACES = (1, 3, 5, 7)

# the deserialiser presents a word about 7.4 ns after its first decision
DESERIALISER_FLUSH = 10e-9

# The lane runs as one transient. Two halves side by side, which kept the lane bench off the end of
# a CI run when it was the longest bench, simulated 408 bit times against 323 for one run, because
# each half had its own lead-in (Design failures, Lane halves).
# KLU takes 40% off the run against the default Sparse solver, and reltol 3e-3 (about 5 mV on the
# swing) keeps the lane within its CPU budget. At this step the pad and the slicer input cross about
# 3 ps later than at a 2 ps step, together, but ck_s crosses 27 ps late, so the sampling clocks are
# timed from the pad on their own deck.
LANE_STEP = "20p"
LANE_TOLERANCE = "reltol=3e-3"

# At ff and -20 C ngspice's gmin stepping leaves both transmit muxes part way between the rails at
# the operating point (ck_q at 1.05 V, q at 1.05 V, rx_in at 1.02 V), as in the model's clock deck,
# and the lane then starts from that state. Both mux outputs are held at 0 V, their value at rest at
# the other corners, while the transient's operating point is found. In the first 30 ns at ff that
# took 2.5% fewer iterations (Design failures, Clock deck's operating point at ff).
OPERATING_POINT = ".ic v(xlane.ck_q)=0 v(xlane.q)=0"
CLOCK_OPERATING_POINT = ".ic v(xlane.ck_q)=0"

DEFAULT_SEGMENTS = 6
DEFAULT_TAP = 8


def static_codes(corner, deskew, dcc=0, segments=DEFAULT_SEGMENTS, tap=DEFAULT_TAP):
    lines = []
    for name, bit in code_bits("dsk", deskew, 8) + code_bits("dcc", dcc, 6) + code_bits("tap", tap, 4):
        lines += sources.level(name, name, corner.vdd * bit, CODE_RESISTANCE)
    for k in range(8):
        lines += sources.level(f"seg{k}", f"seg{k}", corner.vdd_tx * (k < segments), CODE_RESISTANCE)
    return lines


class TrainingError(RuntimeError):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# training on the model

def model_codes(corner, folder):
    """The corner's block runs and link table, then the logic's training on it; fails on any failure bit.

    Returns the parameters, the table, the training and the CPU seconds spent up to the table.
    """
    # the training from reset at the corner uses no drift, so the drift deck is left out
    parameters = measure.run_blocks(corner, drift=False)
    table = link.corner_table(parameters)
    link_table.write(table, folder / "link_table.txt", "python3 -m haskew.lane")
    model_cpu = cpu_seconds()
    training = logic.train(table, folder / "training")
    reason = logic.training_failure(training)
    if reason:
        raise TrainingError(f"training on the {corner.name} model failed on lane {training.lane}: {reason}")
    return parameters, table, training, model_cpu


def signed_duty(code):
    """Duty code as a signed step count: dcc5 set for negative, dcc4..0 the size."""
    return -(code & 31) if code & 32 else code & 31


def plot_training(path, training, title):
    """Deskew and duty codes of one lane against core words, from reset to the end of training."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    words = np.array([0] + [word for word, _, _ in training.trace] + [training.cycles]) / 1000
    deskew = [0] + [code for _, code, _ in training.trace] + [training.deskew_code]
    duty_steps = [0] + [signed_duty(code) for _, _, code in training.trace] + [signed_duty(training.duty_code)]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5.0, 3.6), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]})
    top.step(words, deskew, where="post", linewidth=0.8)
    top.set_ylabel("deskew code")
    top.set_ylim(-5, 260)
    top.set_title(title, fontsize=9)
    bottom.step(words, duty_steps, where="post", linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("duty code")
    bottom.set_xlabel("thousands of core words (8 ns each)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def eye_error_pct(model, transistor):
    """100 |model - transistor| / transistor, for one eye figure."""
    try:
        model, transistor = float(model), float(transistor)
    except (TypeError, ValueError):
        raise ValueError(f"eye figures must be numbers, not {model!r} and {transistor!r}") from None
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise ValueError("an eye figure is not a finite number")
    if transistor <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor}), so no error can be taken against it")
    return 100.0 * abs(model - transistor) / transistor


def model_terms(parameters):
    """The jitter and noise that the training's bathtub assumes, and each block deck's CPU seconds."""
    figures = {"sigma_rj_ps": parameters.sigma_rj_s * 1e12, "pj_pp_ps": parameters.pj_pp_s * 1e12,
               "sigma_noise_mv": parameters.sigma_noise_v * 1e3, "residual_dcd_ps": parameters.residual_dcd_s * 1e12}
    figures.update({f"cpu_{name}_s": seconds for name, seconds in parameters.deck_cpu_s.items()})
    return figures


def sampling_figures(corner, table, parameters, model_table, deskew, dcc, clock_path_s, begin_s, end_s, vref_v):
    """Each slicer's sampling offset from its eye centre in the lane and in the model at the trained
    codes, and the worse slicer's difference (own row model_sampling).

    The lane's offset is taken in two parts: ck_s or ckb_s less the clock pad from the clock path
    deck, and the pad less the eye centre from the lane, whose pad and slicer input hold their timing
    at the lane's step. The offset from the lane's own sampling clocks is printed beside it.
    """
    lane_offsets, pad_eye = sampling.lane_offsets_in_parts(table, vref_v, corner.vdd_tx / 2, clock_path_s,
                                                           parameters.sampling_s, UI, begin_s, end_s)
    coarse = sampling.lane_offsets(table, vref_v, corner.vdd / 2, parameters.sampling_s, UI, begin_s, end_s)
    model_offsets = sampling.model_offsets(model_table, deskew, dcc)
    worst, _ = sampling.worse_difference(model_offsets, lane_offsets)
    figures = {"model_sampling_ui": worst, "slicer_sampling_ps": parameters.sampling_s * 1e12}
    for slicer in sampling.SLICERS:
        figures[f"clock_path_{slicer}_ps"] = clock_path_s[slicer] * 1e12
        figures[f"pad_eye_{slicer}_ps"] = pad_eye[slicer] * 1e12
        figures[f"lane_sampling_{slicer}_ui"] = lane_offsets[slicer]
        figures[f"lane_sampling_{slicer}_lane_step_ui"] = coarse[slicer]
        figures[f"model_sampling_{slicer}_ui"] = model_offsets[slicer]
    return figures


# the lane's clock path on its own deck

# The lane's elements from the forwarded clock's mux to the slicers, and the deserialiser's clock
# input. The transmit divider and the data lane's own loads on ck1g are left out, because they only
# shape ck1g, and the clock path is timed from the receiving pad. At 2 ps the cut puts ck_s and ckb_s
# within 0.12 ps of the whole lane's at tt.
CLOCK_PATH = ("xcmux", "c_ck1g_ser", "xcdrv", "xcpad_tx", "c_ck_q", "c_ck_drv", "xcline", "xcpad_rx", "xclkrx",
              "c_spine", "c_lanes", "xdsk", "xbuf", "c_ck_d", "c_ck_s", "c_ckb_s", "xrise", "xfall", "c_rise",
              "c_fall", "xdes")
DESERIALISER_CLOCK = ("xdiv5", "xrt")
# A 2 ps step with ngspice's default reltol puts ck_s within 0.4 ps of a 1 ps step at tt, where
# 5 ps with reltol 3e-3 is 2.5 ps late and 20 ps 27 ps late.
CLOCK_STEP = "2p"
CLOCK_TOLERANCE = ""
# At ss the first ck_s rise through the switched-load line comes 7.6 ns after the start at deskew
# code 129 and 8.4 ns at code 255, 15 ps off the later rises' phase, and the second is within
# 0.8 ps of them. From 10 ns the window holds the third and fourth rises at the top code, within
# 0.05 ps of a window from 11 to 15 ns there and 0.2 ps at tt. It holds an even count of rises,
# because alternate rises differ by 0.2 ps.
CLOCK_FROM_S = 10e-9
CLOCK_STOP_S = 12e-9


def cut_subckt(text, name, new_name, keep, rename=None):
    """A copy of subcircuit name under new_name with its ports and only the elements in keep, each
    subcircuit instance's cell renamed through rename. Fails if an element in keep is missing."""
    rename = rename or {}
    lines = spice.logical_lines(text)
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} definitions of {name}, not one")
    head = heads[0]
    ends = [k for k in range(head + 1, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{name} has no .ends")
    kept = []
    for line in lines[head + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() not in keep:
            continue
        if words[0].lower().startswith("x") and words[-1] in rename:
            words[-1] = rename[words[-1]]
        kept.append(" ".join(words))
    missing = set(keep) - {line.split()[0].lower() for line in kept}
    if missing:
        raise ValueError(f"{name} holds no {', '.join(sorted(missing))}")
    ports = lines[head].split()[2:]
    return [f".subckt {new_name} {' '.join(ports)}", *kept, f".ends {new_name}"]


def clock_path_deck(corner, deskew, dcc, record="clock_path", step=CLOCK_STEP, tolerance=CLOCK_TOLERANCE):
    """The lane's clock path cut from its own netlist, at the codes, with the lane's clock and reset
    and a pattern at the slicers that makes each of them toggle."""
    lines = corner.preamble("Haskew lane clock path", "spice/hs_lane.spice")
    lines += cut_subckt((corner.root / "spice/rx_deser.spice").read_text(), "rx_deser", "hs_deser_clock",
                        DESERIALISER_CLOCK)
    lines += cut_subckt((corner.root / "spice/hs_lane.spice").read_text(), "hs_lane", "hs_lane_clock", CLOCK_PATH,
                        {"rx_deser": "hs_deser_clock"})
    lines += sources.clock("ck", "ck1g", 0, corner.vdd_tx, PERIOD, EDGE, CLOCK_RESISTANCE)
    lines += sources.pwl("rstb_rx", "rstb_rx", [0, 1], 0, RESET_RELEASE, EDGE, 0, corner.vdd, DATA_RESISTANCE)
    lines += static_codes(corner, deskew, dcc)
    lines += [f"vrx_in rx_in_src 0 pulse(0 {corner.vdd_tx} {UI / 4} {EDGE} {EDGE} {2 * UI - EDGE} {4 * UI})",
              f"rrx_in rx_in_src rx_in {DATA_RESISTANCE}", f"vvref vref 0 dc {corner.vdd / 2}"]
    supplies = {"ser": "vdd_tx", "drv": "vdd_tx", "ctx": "vdd_tx", "crx": "vdd", "dsk": "vdd", "buf": "vdd",
                "rx": "vdd", "ref": "vdd"}
    lines += [f"vs_{name} vdd_{name} 0 dc {{{value}}}" for name, value in supplies.items()]
    lines += ["xlane d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb_tx rstb_rx",
              "+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7",
              "+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 tap0 tap1 tap2 tap3",
              "+ agg_a agg_b rx_in vref ck_pad ck_s ckb_s q0 q1 q2 q3 q4 q5 q6 q7 wck",
              "+ vdd_ser vdd_drv vdd_ctx vdd_crx vdd_dsk vdd_buf vdd_rx vdd_ref 0 hs_lane_clock",
              CLOCK_OPERATING_POINT]
    probes = "v(ck_pad) v(ck_s) v(ckb_s)"
    lines += [f".option klu bypass=1 {tolerance}".rstrip(), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"save {probes}", f"tran {step} {CLOCK_STOP_S:.4e}", f"wrdata {record}.txt {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_path_offsets(corner, table):
    """ck_s and ckb_s rising less the clock pad rising in a clock path run, modulo one period."""
    return sampling.clock_path_delays(table, corner.vdd_tx / 2, corner.vdd / 2, PERIOD, CLOCK_FROM_S, CLOCK_STOP_S)


# the lane run

def line_bits(count):
    return prbs.prbs7(count)


def lane_pattern():
    """The victim's PRBS7 and both neighbours', rolled by their own offsets, as the lane sends them."""
    words = int(np.ceil((LEAD_IN + COMPARED + 24) / 8))
    sent = line_bits(words * 8)
    return sent, np.roll(prbs.prbs7(len(sent)), 41), np.roll(prbs.prbs7(len(sent)), 83)


def lane_deck(corner, sent, neighbour_a, neighbour_b, deskew, dcc, stop, launch, record="lane", meter=True,
              step=LANE_STEP, tolerance=LANE_TOLERANCE):
    lines = corner.preamble("Haskew lane, PRBS7 at 2 Gb/s", "spice/hs_lane.spice")
    # The clock, the words and the neighbours are behavioural sources with the same corners, because
    # the step cuts after a pulse or pwl source's breakpoints took a third of the lane's time points.
    lines += sources.clock("ck", "ck1g", 0, corner.vdd_tx, PERIOD, EDGE, CLOCK_RESISTANCE, breakpoints=False)
    lines += sources.pwl("rstb_tx", "rstb_tx", [0, 1], 0, RESET_RELEASE, EDGE, 0, corner.vdd_tx, DATA_RESISTANCE)
    lines += sources.pwl("rstb_rx", "rstb_rx", [0, 1], 0, RESET_RELEASE, EDGE, 0, corner.vdd, DATA_RESISTANCE)
    words = sent.reshape(-1, 8)
    for k in range(8):
        lines += sources.pwl(f"d{k}", f"d{k}", words[:, k], WORD_LAUNCH, WORD, EDGE, 0, corner.vdd_tx, DATA_RESISTANCE,
                             breakpoints=False)
    for name, bits in (("agg_a", neighbour_a), ("agg_b", neighbour_b)):
        lines += sources.pwl(name, name, bits, launch, UI, EDGE, 0, corner.vdd_tx, NEIGHBOUR_RESISTANCE, breakpoints=False)
    lines += static_codes(corner, deskew, dcc)
    supplies = {"ser": "vdd_tx", "drv": "vdd_tx", "ctx": "vdd_tx", "crx": "vdd", "dsk": "vdd", "buf": "vdd", "rx": "vdd", "ref": "vdd"}
    lines += [f"vs_{name} vdd_{name} 0 dc {{{value}}}" for name, value in supplies.items()]
    lines += ["xlane d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb_tx rstb_rx",
              "+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7",
              "+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 tap0 tap1 tap2 tap3",
              "+ agg_a agg_b rx_in vref ck_pad ck_s ckb_s q0 q1 q2 q3 q4 q5 q6 q7 wck",
              "+ vdd_ser vdd_drv vdd_ctx vdd_crx vdd_dsk vdd_buf vdd_rx vdd_ref 0 hs_lane",
              OPERATING_POINT]
    begin, end = energy_window(stop)
    probes = "v(rx_in) v(vref) v(ck_pad) v(ck_s) v(ckb_s) v(wck) " + " ".join(f"v(q{k})" for k in range(8))
    currents = " ".join(f"i(vs_{name})" for name in supplies)
    lines += [f".option klu bypass=1 {tolerance}".rstrip(), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"save {probes} {currents}", f"tran {step} {stop:.4e}", f"wrdata {record}.txt {probes}"]
    if meter:
        lines += [f"meas tran charge_{name} integ i(vs_{name}) from={begin:.4e} to={end:.4e}" for name in supplies]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", supplies


def energy_window(stop):
    """One whole PRBS7 repetition, so the energy does not depend on where the window falls."""
    return stop - (PATTERN + 4) * UI, stop - 4 * UI


def energy_per_bit(values, supplies, corner):
    """Every lane group in full and a sixteenth of the forwarded clock lane and its receiver."""
    share = {"ctx": 1 / 16, "crx": 1 / 16}
    volts = {"vdd_tx": corner.vdd_tx, "vdd": corner.vdd}
    begin, end = energy_window(1.0)
    bits = (end - begin) / UI
    groups = {}
    for name, rail in supplies.items():
        charge = -values[f"charge_{name}"]
        groups[name] = share.get(name, 1.0) * charge * volts[rail] / bits
    return groups


def run_lane(corner, folder, sent, neighbour_a, neighbour_b, deskew, dcc, stop, launch):
    """The whole lane in one run, its energy read over its last whole repetition. The neighbours
    leave their sources at launch, when the victim's first bit leaves its pad."""
    deck, supplies = lane_deck(corner, sent, neighbour_a, neighbour_b, deskew, dcc, stop, launch)
    text = spice.run(deck, folder, "lane")
    table = spice.read_table(folder / "lane.txt")
    return table, spice.measures(text), supplies, len(table["time"]), round(stop / UI)


def received_words(corner, table):
    time, wck = table["time"], table["v(wck)"]
    edges = spice.crossings(time, wck, corner.vdd / 2, +1)
    edges = edges[edges < time[-1]]
    levels = np.array([np.interp(edges, time, table[f"v(q{k})"]) > corner.vdd / 2 for k in range(8)]).T.astype(int)
    rise = levels[:, RISE_PLACES].reshape(-1)
    fall = levels[:, FALL_PLACES].reshape(-1)
    return rise, fall


def arrival(table, sent, vref, t_guess):
    """Time of the first sent bit at the slicer input, by correlating bit-centre samples."""
    time, volts = table["time"], table["v(rx_in)"]
    # sent is uint8, where 2 * 0 - 1 wraps to 255
    signs = 2 * np.asarray(sent, dtype=int) - 1
    best = None
    for shift in np.arange(-4 * UI, 4 * UI, UI / 20):
        start = t_guess + shift
        centres = start + (np.arange(len(sent)) + 0.5) * UI
        keep = centres < time[-1]
        score = np.sum(signs[keep] * (np.interp(centres[keep], time, volts) - vref))
        if best is None or score > best[0]:
            best = (score, start)
    return best[1]


def plot_eye(path, time, volts, vref, first, title):
    """Two UI of the slicer input folded on the bit grid, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    phase = ((time - first) % (2 * UI)) / UI
    figure, axes = pyplot.subplots(figsize=(4.2, 3.0), dpi=100)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for segment_time, segment_volts in zip(np.split(phase, breaks), np.split(volts, breaks)):
        axes.plot(segment_time, segment_volts, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(vref, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    corner = Corner("lane")
    folder = corner.folder

    parameters, model_table, training, model_cpu = model_codes(corner, folder)
    training_cpu = cpu_seconds() - model_cpu
    deskew, dcc = training.deskew_code, training.duty_code
    plot_training(folder / "training.png", training, f"training on the {corner.name} model, lane {training.lane}")

    # the sampling clocks' timing from the clock pad, at a step fine enough for the clock path
    _, clock_path_cpu = spice.run_measured(clock_path_deck(corner, deskew, dcc), folder, "clock_path")
    clock_path_s = clock_path_offsets(corner, spice.read_table(folder / "clock_path.txt"))

    sent, neighbour_a, neighbour_b = lane_pattern()
    stop = FIRST_ON_PAD + (LEAD_IN + COMPARED) * UI + DESERIALISER_FLUSH
    # the victim's first bit leaves its pad at R7 plus the launch delay that the model's data run measured
    launch = R7 + parameters.launch_delay_s
    table, values, supplies, points, simulated_bits = run_lane(corner, folder, sent, neighbour_a, neighbour_b, deskew, dcc,
                                                               stop, launch)

    rise, fall = received_words(corner, table)
    result = paths.compare_paths(sent, rise, fall, lead_in=LEAD_IN, compared=COMPARED)

    vref = float(np.mean(table["v(vref)"][table["time"] > stop / 2]))
    first = arrival(table, sent, vref, FIRST_ON_PAD)
    window = slice(LEAD_IN, LEAD_IN + COMPARED)
    keep = (table["time"] >= first + LEAD_IN * UI) & (table["time"] <= first + (LEAD_IN + COMPARED) * UI)
    figures = eye.eye_at_vref(table["time"][keep], table["v(rx_in)"][keep], vref, UI, sent[window], first + LEAD_IN * UI)
    model_width_ui, model_height_mv = link.model_eye(parameters, (sent, neighbour_a, neighbour_b), LEAD_IN, COMPARED)
    placement = sampling_figures(corner, table, parameters, model_table, deskew, dcc, clock_path_s,
                                 first + LEAD_IN * UI, first + (LEAD_IN + COMPARED) * UI, vref)

    # The duty figures inform and no row holds them, so a record that the estimator refuses
    # leaves them out, said on stderr, rather than stopping the bench.
    duty_figures = {}
    try:
        edges = spice.crossings(table["time"][keep], table["v(rx_in)"][keep], vref)
        estimate = duty.estimate_duty(edges, UI, 127, t0_s=first + LEAD_IN * UI)
        duty_figures["data_clock_dcd_ui"] = estimate.signed_dcd_ui
    except ValueError as error:
        print(f"lane bench: no duty estimate from the slicer input: {error}", file=sys.stderr)
    try:
        ck_rise = spice.crossings(table["time"], table["v(ck_s)"], corner.vdd / 2, +1)
        ckb_rise = spice.crossings(table["time"], table["v(ckb_s)"], corner.vdd / 2, +1)
        duty_figures["sampling_duty_ui"] = duty.sampling_duty(ck_rise[ck_rise > stop / 3], ckb_rise[ckb_rise > stop / 3], UI)
    except ValueError as error:
        print(f"lane bench: no sampling clock duty: {error}", file=sys.stderr)

    plot_eye(folder / "eye.png", table["time"][keep], table["v(rx_in)"][keep], vref, first,
             f"lane at {corner.name}, {COMPARED} bits, both neighbours switching")

    groups = energy_per_bit(values, supplies, corner)

    print(f"deskew_code = {deskew}")
    print(f"duty_code = {dcc}")
    print(f"duty_steps = {signed_duty(dcc)}")
    print(f"model_duty_trim_ps = {model_table.dcc_ps[dcc]:.1f}")
    print(f"ui_codes = {training.ui_codes}")
    print(f"edge_rise_low = {training.rise_low}")
    print(f"edge_rise_high = {training.rise_high}")
    print(f"edge_fall_low = {training.fall_low}")
    print(f"edge_fall_high = {training.fall_high}")
    print(f"no_eye = {int(training.no_eye)}")
    print(f"duty_out_of_range = {int(training.duty_out_of_range)}")
    print(f"timeout = {int(training.timeout)}")
    print(f"training_words = {training.cycles}")
    print(f"rise_errors = {result.rise_errors}")
    print(f"fall_errors = {result.fall_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"path_bits = {result.path_bits}")
    print(f"eye_width_ui = {figures.width_ui:.4f}")
    print(f"eye_height_mv = {figures.height_mv:.1f}")
    print(f"model_eye_width_ui = {model_width_ui:.4f}")
    print(f"model_eye_height_mv = {model_height_mv:.1f}")
    print(f"model_width_error_pct = {eye_error_pct(model_width_ui, figures.width_ui):.2f}")
    print(f"model_height_error_pct = {eye_error_pct(model_height_mv, figures.height_mv):.2f}")
    print(f"vref_mv = {vref * 1e3:.1f}")
    for name, value in {**placement, **model_terms(parameters)}.items():
        print(f"{name} = {value:.4f}")
    for name, value in duty_figures.items():
        print(f"{name} = {value:.4f}")
    for name, energy in groups.items():
        print(f"energy_{name}_pj_per_bit = {energy * 1e12:.3f}")
    print(f"energy_pj_per_bit = {sum(groups.values()) * 1e12:.3f}")
    print(f"bits_simulated = {simulated_bits}")
    print(f"time_points = {points}")
    total = cpu_seconds()
    print(f"model_cpu_s = {model_cpu:.0f}")
    print(f"training_cpu_s = {training_cpu:.0f}")
    print(f"clock_path_cpu_s = {clock_path_cpu:.0f}")
    print(f"lane_cpu_s = {total - model_cpu - training_cpu - clock_path_cpu:.0f}")
    print(f"cpu_s = {total:.0f}")


def training_plot(table_path, png_path):
    """Train on a link table written by the lane or model bench and plot the trained lane's codes."""
    table = link_table.read(table_path)
    training = logic.train(table, Path(tempfile.mkdtemp(prefix="training_")))
    reason = logic.training_failure(training)
    if reason:
        raise TrainingError(f"training on {table_path} failed on lane {training.lane}: {reason}")
    plot_training(png_path, training, f"training on the {table.corner} model, lane {training.lane}")
    print(f"deskew_code = {training.deskew_code}")
    print(f"duty_code = {training.duty_code}")
    print(f"training_words = {training.cycles}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["training"]:
            if len(sys.argv) != 4:
                raise SystemExit("usage: python3 -m haskew.lane training LINK_TABLE PNG")
            training_plot(sys.argv[2], sys.argv[3])
        else:
            main()
    except (spice.SimulationError, link_table.TableError, logic.BenchError, TrainingError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        sys.exit(1)
