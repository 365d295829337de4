"""Lane bench: the whole transistor lane carrying PRBS7 through pads and channel."""

import resource
import sys

import numpy as np

from haskew import bits as paths
from haskew import duty, eye, prbs, sources, spice
from haskew.bench import Corner, code_bits

UI = 500e-12
PERIOD = 2 * UI
WORD = 8 * UI
LEAD_IN = 24
COMPARED = 254
PATTERN = 127
EDGE = 60e-12
CODE_RESISTANCE = 1000
DATA_RESISTANCE = 200
NEIGHBOUR_RESISTANCE = 50
CLOCK_RESISTANCE = 50

# Transmit timing, from the serialiser's own description. The reset rises 0.5 ns before a
# ck1g falling edge, so R0 (the next rising edge) is at 5 ns. Words change at R1 + 4k plus the
# divider's lag (0.6 ns at tt), midway between captures, and the word taken after R3 leaves
# the driver from R7 plus about 0.45 ns.
RESET_RELEASE = 4.0e-9
WORD_LAUNCH = 6.6e-9
FIRST_ON_PAD = 12.45e-9

# receive word order, from the deserialiser's own description: earliest bit at q0,
# stable at the rising edge of wck
RISE_PLACES = (0, 2, 4, 6)
FALL_PLACES = (1, 3, 5, 7)

# the deserialiser presents a word about 7.4 ns after its first decision
DESERIALISER_FLUSH = 10e-9

DEFAULT_SEGMENTS = 6
DEFAULT_TAP = 8
PROBE_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)
# An edge that entered the line before a code change leaves it with a delay between the two
# codes, so only the last edges of each window count. The window must exceed the slowest path's
# insertion (about 4 ns at ss) by the span that is measured.
PROBE_WINDOW = 6e-9
PROBE_SPAN = 2.2e-9
PROBE_QUIET = 2e-9
SETTLED_SPREAD = 10e-12


def static_codes(corner, deskew, dcc=0, segments=DEFAULT_SEGMENTS, tap=DEFAULT_TAP):
    lines = []
    for name, bit in code_bits("dsk", deskew, 8) + code_bits("dcc", dcc, 6) + code_bits("tap", tap, 4):
        lines += sources.level(name, name, corner.vdd * bit, CODE_RESISTANCE)
    for k in range(8):
        lines += sources.level(f"seg{k}", f"seg{k}", corner.vdd_tx * (k < segments), CODE_RESISTANCE)
    return lines


# clock path insertion

def probe_deck(corner):
    """The received clock through clock receiver, deskew line and clock buffer, stepping the code."""
    lines = corner.preamble("clock path insertion against deskew code", "spice/channel.spice", "spice/rx_deskew.spice")
    start = PROBE_QUIET
    lines += [f"vck ck_src 0 pulse(0 {corner.vdd_tx} {start} {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
              f"rck ck_src ck_drv {CLOCK_RESISTANCE}",
              "vtx vtx 0 dc {vdd_tx}", "vrx vrx 0 dc {vdd}",
              "xpad_tx ck_tx_pad ck_drv vtx 0 pad_esd",
              "xline ck_tx_pad ck_rx_pad channel1",
              "xpad_rx ck_rx_pad ck_pad vrx 0 pad_esd",
              "xclkrx ck_pad ck_rx vrx 0 rx_clkrx",
              "c_spine ck_rx 0 160f", "c_lanes ck_rx 0 75f",
              "xdsk ck_rx dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d vrx 0 rx_deskew",
              "xbuf ck_d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck_s ckb_s vrx 0 rx_clkbuf",
              "c_ck_s ck_s 0 12f", "c_ckb_s ckb_s 0 12f",
              "xrise mid mid ck_s rq rqb vrx 0 rx_slicer", "xfall mid mid ckb_s fq fqb vrx 0 rx_slicer",
              "vmid mid_src 0 dc {vdd/2}", "rmid mid_src mid 1k"]
    for k in range(8):
        bits = [(code >> k) & 1 for code in PROBE_CODES]
        lines += sources.pwl(f"dsk{k}", f"dsk{k}", bits, start, PROBE_WINDOW, EDGE, 0, corner.vdd, CODE_RESISTANCE)
    for name, bit in code_bits("dcc", 0, 6):
        lines += sources.level(name, name, 0, CODE_RESISTANCE)
    stop = start + len(PROBE_CODES) * PROBE_WINDOW
    lines += [".option klu bypass=1 reltol=3e-3", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(ck_pad) v(ck_s) v(ckb_s)",
              f"tran 20p {stop:.4e}", "wrdata probe.txt v(ck_pad) v(ck_s) v(ckb_s)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def insertion_by_code(corner, table):
    """Insertion from each received clock edge to the next ck_s rise, unwrapped from the first edge after the quiet start.

    Each code's phase is the mean over the ck_s rises in the last PROBE_SPAN of its window,
    which must run at 1 GHz and agree within SETTLED_SPREAD.
    """
    time = table["time"]
    pad = spice.crossings(time, table["v(ck_pad)"], corner.vdd_tx / 2)
    rise = spice.crossings(time, table["v(ck_s)"], corner.vdd / 2, +1)
    either = np.sort(np.concatenate([rise, spice.crossings(time, table["v(ck_s)"], corner.vdd / 2, -1)]))
    if len(pad) < 4 or len(either) < 4:
        raise spice.SimulationError("the clock path probe shows no clock at the pad or at ck_s")
    after = either[either > pad[0]]
    if len(after) == 0:
        raise spice.SimulationError("ck_s never moves after the first received clock edge")
    first = after[0] - pad[0]
    phases = []
    for index, code in enumerate(PROBE_CODES):
        end = PROBE_QUIET + (index + 1) * PROBE_WINDOW
        chosen = rise[(rise > end - PROBE_SPAN) & (rise < end)]
        if len(chosen) < 2 or np.any(np.abs(np.diff(chosen) / PERIOD - 1) > 0.1):
            raise spice.SimulationError(f"ck_s does not run at 1 GHz at the end of the window of deskew code {code}")
        offsets = np.array([(edge - pad[pad < edge].max()) % UI for edge in chosen])

        # spread about the first offset, so a phase near a whole UI does not average to half a UI
        spread = (offsets - offsets[0] + UI / 2) % UI - UI / 2
        if np.ptp(spread) > SETTLED_SPREAD:
            raise spice.SimulationError(f"ck_s has not settled at the end of the window of deskew code {code}")
        phases.append((offsets[0] + np.mean(spread)) % UI)

    # the first edge fixes the whole number of UIs, the settled phases the rest
    unwrapped = [first + (phases[0] - first + UI / 2) % UI - UI / 2]
    for phase in phases[1:]:
        unwrapped.append(unwrapped[-1] + (phase - unwrapped[-1]) % UI)
    return np.array(unwrapped)


def choose_code(delays):
    """The code whose insertion is an odd number of half UIs, nearest the middle of the range."""
    codes = np.array(PROBE_CODES, dtype=float)
    targets = [UI / 2 + k * UI for k in range(0, 20)]
    found = [float(np.interp(target, delays, codes)) for target in targets if delays[0] <= target <= delays[-1]]
    if not found:
        raise spice.SimulationError("no deskew code puts the sampling edge in the middle of a bit")
    best = min(found, key=lambda code: abs(code - 127.5))
    return int(round(best)), float(np.interp(round(best), codes, delays))


def training_codes(corner, folder):
    """Deskew and duty codes for the lane run, with the figures that chose them.

    The deskew code comes from the clock path probe and the duty code stays at 0
    until the logic's codes from the model take this function's place.
    """
    spice.run(probe_deck(corner), folder, "probe")
    delays = insertion_by_code(corner, spice.read_table(folder / "probe.txt"))
    deskew, insertion = choose_code(delays)
    figures = {"insertion_code0_ps": delays[0] * 1e12, "insertion_ps": insertion * 1e12}
    return deskew, 0, figures


# the lane run

def line_bits(count):
    return prbs.prbs7(count)


def lane_deck(corner, sent, neighbour_a, neighbour_b, deskew, dcc, stop):
    lines = corner.preamble("Haskew lane, PRBS7 at 2 Gb/s", "spice/hs_lane.spice")
    lines += [f"vck ck_src 0 pulse(0 {corner.vdd_tx} 0 {EDGE} {EDGE} {UI - EDGE} {PERIOD})",
              f"rck ck_src ck1g {CLOCK_RESISTANCE}"]
    lines += sources.pwl("rstb_tx", "rstb_tx", [0, 1], 0, RESET_RELEASE, EDGE, 0, corner.vdd_tx, DATA_RESISTANCE)
    lines += sources.pwl("rstb_rx", "rstb_rx", [0, 1], 0, RESET_RELEASE, EDGE, 0, corner.vdd, DATA_RESISTANCE)
    words = sent.reshape(-1, 8)
    for k in range(8):
        lines += sources.pwl(f"d{k}", f"d{k}", words[:, k], WORD_LAUNCH, WORD, EDGE, 0, corner.vdd_tx, DATA_RESISTANCE)
    launch = FIRST_ON_PAD
    lines += sources.pwl("agg_a", "agg_a", neighbour_a, launch, UI, EDGE, 0, corner.vdd_tx, NEIGHBOUR_RESISTANCE)
    lines += sources.pwl("agg_b", "agg_b", neighbour_b, launch, UI, EDGE, 0, corner.vdd_tx, NEIGHBOUR_RESISTANCE)
    lines += static_codes(corner, deskew, dcc)
    supplies = {"ser": "vdd_tx", "drv": "vdd_tx", "ctx": "vdd_tx", "crx": "vdd", "dsk": "vdd", "buf": "vdd", "rx": "vdd", "ref": "vdd"}
    lines += [f"vs_{name} vdd_{name} 0 dc {{{value}}}" for name, value in supplies.items()]
    lines += ["xlane d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb_tx rstb_rx",
              "+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7",
              "+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 tap0 tap1 tap2 tap3",
              "+ agg_a agg_b rx_in vref ck_pad ck_s ckb_s q0 q1 q2 q3 q4 q5 q6 q7 wck",
              "+ vdd_ser vdd_drv vdd_ctx vdd_crx vdd_dsk vdd_buf vdd_rx vdd_ref 0 hs_lane"]
    begin, end = energy_window(stop)
    probes = "v(rx_in) v(vref) v(ck_pad) v(ck_s) v(ckb_s) v(wck) " + " ".join(f"v(q{k})" for k in range(8))
    currents = " ".join(f"i(vs_{name})" for name in supplies)
    # KLU takes 40% off the run against the default Sparse solver, and reltol 3e-3
    # (about 5 mV on the swing) keeps the lane within its CPU budget.
    lines += [".option klu bypass=1 reltol=3e-3", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {probes} {currents}",
              f"tran 20p {stop:.4e}", f"wrdata lane.txt {probes}"]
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

    deskew, dcc, code_figures = training_codes(corner, folder)

    words = int(np.ceil((LEAD_IN + COMPARED + 24) / 8))
    sent = line_bits(words * 8)
    neighbour_a = np.roll(prbs.prbs7(len(sent)), 41)
    neighbour_b = np.roll(prbs.prbs7(len(sent)), 83)
    stop = FIRST_ON_PAD + (LEAD_IN + COMPARED) * UI + DESERIALISER_FLUSH
    deck, supplies = lane_deck(corner, sent, neighbour_a, neighbour_b, deskew, dcc, stop)
    text = spice.run(deck, folder, "lane")
    values = spice.measures(text)
    table = spice.read_table(folder / "lane.txt")

    rise, fall = received_words(corner, table)
    result = paths.compare_paths(sent, rise, fall, lead_in=LEAD_IN, compared=COMPARED)

    vref = float(np.mean(table["v(vref)"][table["time"] > stop / 2]))
    first = arrival(table, sent, vref, FIRST_ON_PAD)
    window = slice(LEAD_IN, LEAD_IN + COMPARED)
    keep = (table["time"] >= first + LEAD_IN * UI) & (table["time"] <= first + (LEAD_IN + COMPARED) * UI)
    figures = eye.eye_at_vref(table["time"][keep], table["v(rx_in)"][keep], vref, UI, sent[window], first + LEAD_IN * UI)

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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"deskew_code = {deskew}")
    print(f"duty_code = {dcc}")
    for name, value in code_figures.items():
        print(f"{name} = {value:.1f}")
    print(f"rise_errors = {result.rise_errors}")
    print(f"fall_errors = {result.fall_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"path_bits = {result.path_bits}")
    print(f"eye_width_ui = {figures.width_ui:.4f}")
    print(f"eye_height_mv = {figures.height_mv:.1f}")
    print(f"vref_mv = {vref * 1e3:.1f}")
    for name, value in duty_figures.items():
        print(f"{name} = {value:.4f}")
    for name, energy in groups.items():
        print(f"energy_{name}_pj_per_bit = {energy * 1e12:.3f}")
    print(f"energy_pj_per_bit = {sum(groups.values()) * 1e12:.3f}")
    print(f"bits_simulated = {len(sent)}")
    print(f"time_points = {len(table['time'])}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
