"""Block runs at one corner: the decks and what the model reads from their waveforms."""


import numpy as np

from haskew import deskew, duty, sources, spice
from haskew.bench import code_bits

UI_S = 500e-12
PERIOD_S = 2 * UI_S
EDGE_S = 60e-12
STEP_S = 1e-12
CODE_RESISTANCE = 1000
DATA_RESISTANCE = 200
NEIGHBOUR_RESISTANCE = 50
CLOCK_RESISTANCE = 50
SEGMENTS = 6
TAP = 8

# The retiming latches hold the even bit while ck1g is high and the odd bit while it is low, so
# each pair is set at its sources 0.25 ns after the ck1g rising edge before the one that launches it.
FIRST_EDGE = 3
PAIR_SETUP_S = 0.25e-9

# data run: neighbour steps in the lead-in, then two repetitions of an odd pattern
LEAD_IN = 34
NEIGHBOUR_STEPS = {"agg_a": (2, 10), "agg_b": (18, 26)}
MIXED = (1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0)
PATTERN = (0,) * 8 + (1,) * 8 + (0,) * 8 + MIXED
REPEATS = 2
TAIL = 6
ISOLATED = ((8, +1), (16, -1))
BEFORE_UI = 1
AFTER_UI = 7

# Clock path runs. The clock deck carries the whole clock path from the forwarded clock lane to the
# slicer clocks, held at the drift code, with one window at each duty code; the line deck carries
# the clock receiver and the deskew line alone, from an ideal forwarded clock, with one window a
# deskew code and the codes rising. Each code's delay and duty are the clock deck's at the drift
# code, moved by the line's change from the drift code in the line deck. The line's insertion (6.3 ns
# at ss at the top code) is far longer than a window, so both decks read the line as the deskew bench
# does, as a sum over its stages of edges that entered each stage after the code lines settled, and
# the receiver from edges in the same read span. The line settles 1.0 ns, not the deskew bench's
# 0.75 ns, because of the carries at ss. With the clock deck stepping every code itself, the line's
# change from the drift code read within 0.41 ps of the line deck's at ss and 0.27 ps at tt, its duty
# change within 0.69 and 0.26 ps, and the whole path cost about one and a half times as much CPU a
# nanosecond as the receiver and line alone (Statistical model, Clock and line decks).
DRIFT_CODE = 128
DUTY_CODES = (0, 1, 2, 4, 8, 16, 32)
DESKEW_CODES = (0, 8, 16, 32, 48, 64, 80, 96, 112, 128, 136, 144, 160, 176, 192, 208, 224, 240, 248, 255)
READ_S = 1.5e-9
SETTLE_LINE_S = 1.0e-9
# The clock buffer's delay depends on ck_d's high and low times before each edge, which are uneven
# while the line follows a deskew change, so the buffer is read in the clock deck alone, which holds
# the drift code: in its first window once the line has filled, and after each duty change once an
# edge that entered the buffer after the code lines settled has reached ck_s (Design failures, Clock
# buffer read while the line followed a code). The first window of either deck holds the whole
# insertion at ss and a reading after it.
SETTLE_FIRST_S = 8.5e-9
# A duty change settles 2.5 ns: at ss, the slowest buffer, each duty code's duty read within 0.13 ps
# and its rise within 0.09 ps of a 3.0 ns settling, where 2.0 ns was 2.5 ps off at code 32 (Statistical
# model, Clock and line decks).
SETTLE_BUFFER_S = 2.5e-9
# At ff and -20 C ngspice's gmin stepping settles the operating point with the forwarded clock's
# mux, pad and line part way between the rails (ck1g at 66 mV with 1.3 mA through its 50 ohm source,
# ck_q at 1.04 V), and what settles from there reached ck_s after the first pad edge, which took a
# whole UI count from it. The decks therefore hold ck_q at 0 V, its value at rest at every other
# corner and drift end (at most 0.13 mV), while the transient's operating point is found, and the
# clock starts after 1 ns, as in the line deck, in place of the 9 ns of quiet that the decks waited
# before (Design failures, Clock deck's operating point at ff).
QUIET_S = 1e-9
LINE_QUIET_S = 1e-9
# The line deck's forwarded clock is an ideal source at rest at 0 V, through the pad's 50 ohm and
# 200 fF, with 70 ps edges, as in the deskew bench.
LINE_EDGE_S = 70e-12
DRIFT_TEMPS = (-20.0, 105.0)
DRIFT_VDDS = (1.71, 1.89)

# slicer run: offset ramp, then two sweeps of a step against the clock
RAMP_CYCLES = 60
RAMP_SPAN_V = 0.06
SWEEP_CYCLES = 40
SWEEP_START_S = -80e-12
SWEEP_STEP_S = 4e-12
SWEEP_BIG_V = 0.1
SWEEP_SMALL_V = 0.01
SLICER_START_S = 1.2e-9


def control(*commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end"]


# data path

def data_bits():
    return np.array((0,) * LEAD_IN + PATTERN * REPEATS + (0,) * TAIL, dtype=int)


def neighbour_bits(name, count):
    rise, fall = NEIGHBOUR_STEPS[name]
    bits = np.zeros(count, dtype=int)
    bits[rise:fall] = 1
    return bits


def data_deck(corner):
    """Serialiser output stage, mux, driver, pads and channel to the slicer input, with the forwarded clock lane."""
    bits = data_bits()
    lines = corner.preamble("Haskew model: data and clock lanes to the receive pads", "benches/model_tx_retime.spice",
                            "spice/tx_drv.spice", "spice/channel.spice")
    lines += [f"vck ck_src 0 pulse(0 {corner.vdd_tx} 0 {EDGE_S} {EDGE_S} {UI_S - EDGE_S} {PERIOD_S})",
              f"rck ck_src ck1g {CLOCK_RESISTANCE}", "vtx vtx 0 dc {vdd_tx}", "vrx vrx 0 dc {vdd}"]
    pairs_start = (FIRST_EDGE - 1) * PERIOD_S + PAIR_SETUP_S
    lines += sources.pwl("ev", "ev", bits[0::2], pairs_start, PERIOD_S, EDGE_S, 0, corner.vdd_tx, DATA_RESISTANCE)
    lines += sources.pwl("od", "od", bits[1::2], pairs_start, PERIOD_S, EDGE_S, 0, corner.vdd_tx, DATA_RESISTANCE)
    lines += sources.level("ck_ev", "ck_ev", corner.vdd_tx, DATA_RESISTANCE)
    lines += sources.level("ck_od", "ck_od", 0, DATA_RESISTANCE)
    for name in NEIGHBOUR_STEPS:
        lines += sources.pwl(name, name, neighbour_bits(name, bits.size), launch_time(0), UI_S, EDGE_S, 0, corner.vdd_tx,
                             NEIGHBOUR_RESISTANCE)
    for k in range(8):
        lines += sources.level(f"seg{k}", f"seg{k}", corner.vdd_tx * (k < SEGMENTS), CODE_RESISTANCE)
    # Slicers are held in reset as a load, because a clocked slicer's kickback is no step response.
    # The ladder is in the noise deck, and its Thevenin equivalent stands in here.
    lines += sources.level("ck_hold", "ck_hold", 0, CODE_RESISTANCE)
    lines += [
        "xret ev od ck1g d_even d_odd vtx 0 model_tx_retime",
        "xmux d_even d_odd ck1g q vtx 0 tx_mux2",
        "xdrv q seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 drv vtx 0 tx_drv",
        "xpad_tx tx_pad drv vtx 0 pad_esd",
        "c_even d_even 0 6f", "c_odd d_odd 0 6f", "c_q q 0 10f", "c_drv drv 0 20f",
        "xchan agg_a tx_pad agg_b agg_a_far rx_pad agg_b_far channel3",
        "xpad_a agg_a_far agg_a_core vrx 0 pad_esd", "xpad_b agg_b_far agg_b_core vrx 0 pad_esd",
        "c_agg_a agg_a_core 0 30f", "c_agg_b agg_b_core 0 30f",
        "xpad_rx rx_pad rx_in vrx 0 pad_esd",
        "vref_src vref_src 0 dc {vdd/2}", "rvref vref_src vref 40k", "cvref vref 0 2p",
        "xrise rx_in vref ck_hold rq rqb vrx 0 rx_slicer",
        "xfall rx_in vref ck_hold fq fqb vrx 0 rx_slicer",
        "c_rx_in rx_in 0 20f", "c_vref vref 0 12f",
        "c_rq rq 0 9f", "c_fq fq 0 9f", "c_rqb rqb 0 5f", "c_fqb fqb 0 5f",
        # forwarded clock lane: the retiming latches hold 1 and 0
        "xcret ck_ev ck_od ck1g ck_even ck_odd vtx 0 model_tx_retime",
        "xcmux ck_even ck_odd ck1g ck_q vtx 0 tx_mux2",
        "xcdrv ck_q vtx vtx vtx vtx vtx vtx 0 0 ck_drv vtx 0 tx_drv",
        "xcpad_tx ck_tx_pad ck_drv vtx 0 pad_esd",
        "c_ck_even ck_even 0 6f", "c_ck_odd ck_odd 0 6f", "c_ck_q ck_q 0 10f", "c_ck_drv ck_drv 0 20f",
        "xcline ck_tx_pad ck_rx_pad channel1",
        "xcpad_rx ck_rx_pad ck_pad vrx 0 pad_esd",
        "xclkrx ck_pad ck_rx vrx 0 rx_clkrx",
        # spine, the other 15 deskew inputs and this lane's own
        "c_spine ck_rx 0 160f", "c_lanes ck_rx 0 135f",
    ]
    stop = launch_time(bits.size - 2)
    probes = "v(rx_in) v(tx_pad) v(ck_pad)"
    lines += [".option klu bypass=1"]
    lines += control(f"save {probes}", f"tran 20p {stop:.4e}", f"wrdata data.txt {probes}")
    return "\n".join(lines) + "\n"


def resample(time_s, volts, start_s, count):
    grid = start_s + np.arange(count) * STEP_S
    if grid[0] < time_s[0] or grid[-1] > time_s[-1]:
        raise spice.SimulationError("a response window runs outside the simulated time")
    return np.interp(grid, time_s, volts)


def launch_time(slot):
    """The ck1g rising edge that launches an even slot, or the falling edge for an odd one."""
    return FIRST_EDGE * PERIOD_S + slot * UI_S


def step_window(time_s, volts, start_s):
    """Samples from start_s over BEFORE_UI + AFTER_UI, less the level at the start."""
    count = int(round((BEFORE_UI + AFTER_UI) * UI_S / STEP_S))
    samples = resample(time_s, volts, start_s, count)
    return samples - samples[: int(0.2 * UI_S / STEP_S)].mean()


def isolated_slots():
    """(slot, direction, launch phase) of each settled step in the data run."""
    found = []
    for repeat in range(REPEATS):
        for offset, sign in ISOLATED:
            slot = LEAD_IN + repeat * len(PATTERN) + offset
            found.append((slot, sign, "even" if slot % 2 == 0 else "odd"))
    return found


def data_responses(corner, table, vref_v):
    """Step responses by launch phase, crosstalk steps, levels, arrival and duty of the data run.

    Every response is cut from one UI before the bit start at the slicer input, which is the mean
    vref crossing of the settled steps after their launch.
    """
    for name in ("v(rx_in)", "v(tx_pad)", "v(ck_pad)"):
        if name not in table:
            raise spice.SimulationError(f"the data run wrote no {name}")
    time, rx_in = table["time"], table["v(rx_in)"]

    # Arrival of the settled steps at vref, against the launch grid and against the forwarded clock's
    # rising pad edges every UI. Its falling edges are left out, because its high time is not one UI.
    pad = spice.crossings(time, table["v(ck_pad)"], corner.vdd_tx / 2, +1)
    if pad.size < 4:
        raise spice.SimulationError("the forwarded clock never reaches the receive pad")
    arrivals, clock_offsets, launches = [], [], []
    for slot, sign, _ in isolated_slots():
        window = (time > launch_time(slot)) & (time < launch_time(slot) + 2 * UI_S)
        crossing = spice.crossings(time[window], rx_in[window], vref_v, sign)
        if crossing.size != 1:
            raise spice.SimulationError(f"the step at slot {slot} crosses vref {crossing.size} times")
        arrivals.append(crossing[0] - launch_time(slot))
        clock_offsets.append(clock_offset(crossing[0], pad))
        leaving = spice.crossings(time[window], table["v(tx_pad)"][window], corner.vdd_tx / 2, sign)
        if leaving.size != 1:
            raise spice.SimulationError(f"the step at slot {slot} crosses mid-rail at the transmit pad {leaving.size} times")
        launches.append(leaving[0] - launch_time(slot))
    arrival_s = float(np.mean(arrivals))
    settled_at = {(sign, parity): arrival for (_, sign, parity), arrival in zip(isolated_slots(), arrivals)}
    data_delay_s = (circular_mean(clock_offsets, UI_S) + UI_S / 2) % UI_S - UI_S / 2
    launch_delay_s = float(np.mean(launches))

    steps = {}
    for slot, sign, parity in isolated_slots():
        steps[("rise" if sign > 0 else "fall", parity)] = step_window(time, rx_in, launch_time(slot) + arrival_s - BEFORE_UI * UI_S)
    # A neighbour's edge leaves its source as the victim's edge leaves the transmit pad at this
    # corner, so its response is cut the victim's flight from the transmit pad to the slicer input
    # after its own source edge and placed at the victim's bit start.
    flight_s = arrival_s - launch_delay_s
    crosstalk = {}
    for name, (rise, fall) in NEIGHBOUR_STEPS.items():
        crosstalk[(name, "rise")] = step_window(time, rx_in, launch_time(rise) + flight_s - BEFORE_UI * UI_S)
        crosstalk[(name, "fall")] = step_window(time, rx_in, launch_time(fall) + flight_s - BEFORE_UI * UI_S)

    single_shift_s = single_shifts(time, rx_in, vref_v, settled_at)

    first = LEAD_IN
    low = (time > launch_time(first + 6)) & (time < launch_time(first + 8))
    high = (time > launch_time(first + 14)) & (time < launch_time(first + 16))
    low_v, high_v = float(np.mean(rx_in[low])), float(np.mean(rx_in[high]))
    if high_v - low_v < 0.3 * corner.vdd_tx:
        raise spice.SimulationError(f"the slicer input swings only {1e3 * (high_v - low_v):.0f} mV")

    # duty distortion and deterministic jitter of every edge of the two repetitions
    origin = launch_time(LEAD_IN) + arrival_s
    keep = (time > origin - UI_S / 2) & (time < origin + (REPEATS * len(PATTERN) - 0.5) * UI_S)
    edges = spice.crossings(time[keep], rx_in[keep], vref_v)
    estimate = duty.estimate_duty(edges, UI_S, len(PATTERN), t0_s=origin)
    slots = np.rint((edges - origin) / UI_S).astype(int)
    error = edges - origin - slots * UI_S
    error = error - np.where(slots % 2 == 0, -0.5, 0.5) * estimate.signed_dcd_ui * UI_S
    dj_pp_s = float(error.max() - error.min())

    settled = time > launch_time(4)
    pad_rise = spice.crossings(time[settled], table["v(ck_pad)"][settled], corner.vdd_tx / 2, +1)
    pad_fall = spice.crossings(time[settled], table["v(ck_pad)"][settled], corner.vdd_tx / 2, -1)
    clock_dcd_ui = duty.clock_duty(pad_rise, pad_fall, PERIOD_S)

    pad_high_s = high_time(time[settled], table["v(ck_pad)"][settled], corner.vdd_tx / 2)

    return dict(steps=steps, crosstalk=crosstalk, low_v=low_v, high_v=high_v, arrival_s=arrival_s,
                launch_delay_s=launch_delay_s,
                data_delay_s=data_delay_s, data_dcd_ui=estimate.signed_dcd_ui, clock_dcd_ui=clock_dcd_ui, dj_pp_s=dj_pp_s,
                edges=int(edges.size), pad_high_s=pad_high_s, single_shift_s=single_shift_s)


def single_slots():
    """(slot, direction, launch phase) of every transition in the repetitions that ends a single bit."""
    bits = data_bits()
    found = []
    for slot in range(LEAD_IN + 2, LEAD_IN + REPEATS * len(PATTERN)):
        if bits[slot] != bits[slot - 1] and bits[slot - 1] != bits[slot - 2]:
            found.append((slot, 1 if bits[slot] else -1, "even" if slot % 2 == 0 else "odd"))
    return found


def single_shifts(time, rx_in, vref_v, settled_at):
    """Mean vref crossing of the transitions that end a single bit, less the settled step's of the same
    direction and launch phase, for rising and falling transitions.

    A driver that has not finished one transition when the next begins makes these cross earlier
    than the settled steps put together would.
    """
    shifts = {1: [], -1: []}
    for slot, sign, parity in single_slots():
        window = (time > launch_time(slot)) & (time < launch_time(slot) + 2 * UI_S)
        crossing = spice.crossings(time[window], rx_in[window], vref_v, sign)
        if crossing.size != 1:
            raise spice.SimulationError(f"the transition at slot {slot} after a single bit crosses vref {crossing.size} times")
        shifts[sign].append(crossing[0] - launch_time(slot) - settled_at[(sign, parity)])
    return {"rise": float(np.mean(shifts[1])), "fall": float(np.mean(shifts[-1]))}


def circular_mean(times_s, period_s):
    """Mean phase of times on a circle of one period, in [0, period)."""
    turn = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times_s) / period_s)))
    return float((turn / (2 * np.pi) * period_s) % period_s)


def clock_offset(time_s, pad_rises_s):
    """Time from the nearest point of the rising pad edges' one-UI grid, in [-UI / 2, UI / 2)."""
    before = pad_rises_s[pad_rises_s <= time_s]
    if before.size == 0:
        raise spice.SimulationError(f"no rising pad edge before {time_s * 1e9:.3f} ns")
    return float((time_s - before.max() + UI_S / 2) % UI_S - UI_S / 2)


def high_time(time_s, volts, level):
    """Mean time from each rise through level to the next fall, over the rises that have one."""
    rise = spice.crossings(time_s, volts, level, +1)
    fall = spice.crossings(time_s, volts, level, -1)
    rise = rise[rise < fall.max()] if fall.size else rise[:0]
    if rise.size < 2:
        raise spice.SimulationError("a clock runs fewer than two whole periods")
    return float(np.mean([fall[fall > edge][0] - edge for edge in rise]))


# clock path

def clock_windows():
    """(deskew code, duty code) for each window of the clock deck: the duty codes rising at the drift code."""
    return [(DRIFT_CODE, code) for code in DUTY_CODES]


def line_windows():
    """(deskew code, duty code) for each window of the line deck: the deskew codes rising."""
    return [(code, 0) for code in DESKEW_CODES]


def window_times(windows, quiet_s=QUIET_S):
    """(code change, read start, read end) of each window. The first settles while the line fills,
    a duty change alone settles the buffer, and a deskew change the line."""
    times = []
    change = quiet_s
    for index, window in enumerate(windows):
        if index == 0:
            settle = SETTLE_FIRST_S
        elif windows[index - 1][0] == window[0]:
            settle = SETTLE_BUFFER_S
        else:
            settle = SETTLE_LINE_S
        times.append((change, change + settle, change + settle + READ_S))
        change += settle + READ_S
    return times


def line_times():
    return window_times(line_windows(), LINE_QUIET_S)


def read_window(windows, wanted=(DRIFT_CODE, 0)):
    """Read start and end of the window at the given codes, less the last 100 ps before the next code."""
    _, begin, end = window_times(windows)[windows.index(wanted)]
    return begin, end - 0.1e-9


def clock_path_lines(corner, title, windows):
    """The clock path's netlist and code sources for the given windows, shared by the clock and drift decks."""
    changes = [change for change, _, _ in window_times(windows)[1:]]
    lines = corner.preamble(title, "spice/tx_drv.spice", "spice/channel.spice", "spice/rx_deskew.spice")
    lines += [f"vck ck_src 0 pulse(0 {corner.vdd_tx} {QUIET_S} {EDGE_S} {EDGE_S} {UI_S - EDGE_S} {PERIOD_S})",
              f"rck ck_src ck1g {CLOCK_RESISTANCE}",
              "vtx vtx 0 dc {vdd_tx}", "vrx vrx 0 dc {vdd}",
              # The forwarded clock lane as the lane has it, because its pad's duty and edges set the
              # receiver's delay. Its mux inputs are tied to the rails and the serialiser is a load on ck1g.
              "xcmux vtx 0 ck1g ck_q vtx 0 tx_mux2", "c_ck1g_ser ck1g 0 22f",
              "xcdrv ck_q vtx vtx vtx vtx vtx vtx 0 0 ck_drv vtx 0 tx_drv",
              "c_ck_q ck_q 0 10f", "c_ck_drv ck_drv 0 20f",
              "xpad_tx ck_tx_pad ck_drv vtx 0 pad_esd",
              "xline ck_tx_pad ck_rx_pad channel1",
              "xpad_rx ck_rx_pad ck_pad vrx 0 pad_esd",
              "xclkrx ck_pad ck_rx vrx 0 rx_clkrx",
              "c_spine ck_rx 0 160f", "c_lanes ck_rx 0 135f",
              "xdsk ck_rx dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d vrx 0 rx_deskew",
              "xbuf ck_d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck_s ckb_s vrx 0 rx_clkbuf",
              "c_ck_d ck_d 0 6f", "c_ck_s ck_s 0 12f", "c_ckb_s ckb_s 0 12f",
              # the deserialiser's clock inputs, 1.4 fF of charge on a rising edge of each at tt
              "c_deser ck_s 0 1.4f", "c_deser_b ckb_s 0 1.4f",
              "xrise mid mid ck_s rq rqb vrx 0 rx_slicer", "xfall mid mid ckb_s fq fqb vrx 0 rx_slicer",
              "c_rq rq 0 9f", "c_fq fq 0 9f",
              "vmid mid_src 0 dc {vdd/2}", "rmid mid_src mid 1k",
              # held only while the transient's operating point is found (see QUIET_S)
              ".ic v(ck_q)=0"]
    for k in range(8):
        levels = [corner.vdd * ((deskew >> k) & 1) for deskew, _ in windows]
        lines += sources.pwl_at(f"dsk{k}", f"dsk{k}", levels, changes, EDGE_S, CODE_RESISTANCE)
    for k in range(6):
        levels = [corner.vdd * ((dcc >> k) & 1) for _, dcc in windows]
        lines += sources.pwl_at(f"dcc{k}", f"dcc{k}", levels, changes, EDGE_S, CODE_RESISTANCE)
    lines += [".option klu bypass=1"]
    return lines


CLOCK_PROBES = "v(ck_pad) v(ck_d) v(ck_s) v(ckb_s)"
# the line's nodes from ck_rx to ck_d, in the order of the deskew bench's names for them
LINE_NODES = ["ck_rx"] + [node.replace("xdut.", "xdsk.", 1) for node in deskew.NODES[1:-1]] + ["ck_d"]
DRIFT_WINDOWS = [(DRIFT_CODE, 0)]
# At code 128 a 10 ps step put ck_s 9.9 ps (tt) and 8.3 ps (ss) later than a 1 ps step, and 4 ps
# 2.3 ps at tt. At 3 ps it is within 1.5 ps at both (Statistical model, Time step of the clock decks).
CLOCK_STEP = "3p"
# The line deck reads only each code's change from the drift code, which the clock deck pins. At 5 ps
# those changes came within 1.24 ps of a 3 ps step at ss (at codes 0 and 16, against a range of
# 1756 ps, and within 0.2 ps from code 80 to 176) and 0.38 ps at tt, fall less rise within 0.43 and
# 0.51 ps, in 62% and 71% of the CPU time (Statistical model, Clock and line decks).
LINE_STEP = "5p"


def clock_deck(corner):
    """Clock pad, receiver, spine, deskew line, clock buffer and slicer clocks at the drift code,
    stepping the duty codes."""
    windows = clock_windows()
    lines = clock_path_lines(corner, "Haskew model: clock path delay and duty by duty code", windows)
    # one period more, for the ckb_s rise after the last reading
    stop = window_times(windows)[-1][2] + PERIOD_S
    inner = " ".join(f"v({node})" for node in LINE_NODES[:-1])
    lines += control(f"save {CLOCK_PROBES} {inner}", f"tran {CLOCK_STEP} {stop:.4e}",
                     f"wrdata clock.txt {CLOCK_PROBES} {inner}")
    return "\n".join(lines) + "\n"


def line_deck(corner):
    """Clock receiver, spine and deskew line from an ideal forwarded clock, loaded by the clock
    buffer's input stage, stepping the deskew codes."""
    windows = line_windows()
    times = line_times()
    changes = [change for change, _, _ in times[1:]]
    lines = corner.preamble("Haskew model: deskew line delay and duty by code", "spice/rx_deskew.spice",
                            "benches/clkbuf_input.spice")
    lines += [f"vck ck_src 0 pulse(0 {corner.vdd_tx} {LINE_QUIET_S} {LINE_EDGE_S} {LINE_EDGE_S} "
              f"{UI_S - LINE_EDGE_S} {PERIOD_S})",
              f"rck ck_src ck_pad {CLOCK_RESISTANCE}", "c_ck_pad ck_pad 0 200f",
              "vrx vrx 0 dc {vdd}",
              "xclkrx ck_pad ck_rx vrx 0 rx_clkrx",
              "c_spine ck_rx 0 160f", "c_lanes ck_rx 0 135f",
              "xdsk ck_rx dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d vrx 0 rx_deskew",
              "c_ck_d ck_d 0 6f", "xload ck_d vrx 0 clkbuf_input"]
    for k in range(8):
        levels = [corner.vdd * ((deskew_code >> k) & 1) for deskew_code, _ in windows]
        lines += sources.pwl_at(f"dsk{k}", f"dsk{k}", levels, changes, EDGE_S, CODE_RESISTANCE)
    lines += [".option klu bypass=1"]
    nodes = " ".join(f"v({node})" for node in LINE_NODES)
    lines += control(f"save {nodes}", f"tran {LINE_STEP} {times[-1][2] + PERIOD_S:.4e}", f"wrdata line.txt {nodes}")
    return "\n".join(lines) + "\n"


def drift_deck(corner):
    """The clock path's first window at code 128 alone, at each end of temperature and receive supply."""
    lines = clock_path_lines(corner, "Haskew model: clock path delay and duty at the drift ends", DRIFT_WINDOWS)
    stop = window_times(DRIFT_WINDOWS)[-1][2] + PERIOD_S
    commands = [f"save {CLOCK_PROBES}"]
    for label, (temp, vdd) in drift_conditions(corner).items():
        if (temp, vdd) == (corner.temp, corner.vdd):
            continue
        commands += [f"option temp={temp}", f"alter vrx dc={vdd}", f"alter vmid dc={vdd / 2}",
                     f"tran {CLOCK_STEP} {stop:.4e}", f"wrdata drift_{label}.txt {CLOCK_PROBES}"]
    lines += control(*commands)
    return "\n".join(lines) + "\n"


def drift_conditions(corner):
    """(temperature, receive supply) at each end of the two sweeps; the corner's own condition is not run again."""
    return {"cold": (DRIFT_TEMPS[0], corner.vdd), "hot": (DRIFT_TEMPS[1], corner.vdd),
            "low": (corner.temp, DRIFT_VDDS[0]), "high": (corner.temp, DRIFT_VDDS[1])}


def insertion(time_s, pad_v, ck_s_v, pad_level, level, begin_s, end_s):
    """Mean time from a rising pad crossing to the next ck_s rise, modulo one UI, over ck_s rises in the window.

    The forwarded clock's high time is not half its period, so a falling pad crossing is no
    whole UI from a rising one, and only the rising crossings are taken.
    """
    pad = spice.crossings(time_s, pad_v, pad_level, +1)
    rise = spice.crossings(time_s, ck_s_v, level, +1)
    chosen = rise[(rise > begin_s) & (rise < end_s)]
    if pad.size == 0 or not chosen.size or chosen.min() <= pad.min():
        raise spice.SimulationError(f"no ck_s rise after a pad rise between {begin_s * 1e9:.1f} and {end_s * 1e9:.1f} ns")
    phases = np.array([(edge - pad[pad < edge].max()) % UI_S for edge in chosen])
    # mean on the circle, so that phases either side of a whole UI do not average to half a UI
    return circular_mean(phases, UI_S)


def window_duty(time_s, ck_s_v, ckb_s_v, level, begin_s, end_s):
    """ckb_s rise less ck_s rise less one UI, over the ck_s rises in the window. A ckb_s rise may come
    after the window's end, because it left the line before the next code reached it."""
    rise = spice.crossings(time_s, ck_s_v, level, +1)
    rise_b = spice.crossings(time_s, ckb_s_v, level, +1)
    rise = rise[(rise > begin_s) & (rise < end_s)]
    if rise.size == 0:
        raise spice.SimulationError(f"ck_s never rises between {begin_s * 1e9:.1f} and {end_s * 1e9:.1f} ns")
    spans = []
    for edge in rise:
        following = rise_b[(rise_b > edge) & (rise_b < edge + PERIOD_S)]
        if following.size != 1:
            raise spice.SimulationError(f"ckb_s rises {following.size} times within a period of ck_s at {edge * 1e9:.2f} ns")
        spans.append(following[0] - edge)
    return float(np.mean(spans) - UI_S)


def first_insertion(time_s, pad_v, ck_s_v, pad_level, level):
    """Whole insertion of the first window: first ck_s change after the first rising pad edge fixes the UI count."""
    pad = spice.crossings(time_s, pad_v, pad_level, +1)
    either = np.sort(np.concatenate([spice.crossings(time_s, ck_s_v, level, +1), spice.crossings(time_s, ck_s_v, level, -1)]))
    if pad.size < 2:
        raise spice.SimulationError("the clock path shows no clock at the pad")
    after = either[either > pad[0]]
    if after.size < 2:
        raise spice.SimulationError("ck_s never moves after the first received clock edge")
    # the first two changes of a settled start lie a high or low time apart
    if not 0.6 * UI_S < after[1] - after[0] < 1.4 * UI_S:
        raise spice.SimulationError("ck_s was still settling from its operating point when the clock started")
    return float(after[0] - pad[0])


def line_record(table):
    """The clock run's line nodes under the deskew bench's names, for its stage reader."""
    record = {"time": table["time"]}
    for name, node in zip(deskew.NODES, LINE_NODES):
        if f"v({node})" not in table:
            raise spice.SimulationError(f"the clock run wrote no v({node})")
        record[name] = table[f"v({node})"]
    return record


def receiver_delay(time_s, pad_v, ck_rx_v, pad_level, level, begin_s, end_s):
    """Mean time from a rising pad crossing at or after begin to the ck_rx rise it causes, before end."""
    # the pad moved onto the receiver's level, so that one level serves both
    starts, delay = deskew.stage_edges(time_s, pad_v - pad_level + level, ck_rx_v, level, False)[1]
    used = (starts >= begin_s) & (starts + delay <= end_s)
    if not np.any(used):
        raise spice.SimulationError(f"no pad rise reached ck_rx between {begin_s * 1e9:.2f} and {end_s * 1e9:.2f} ns")
    return float(np.mean(delay[used]))


def window_high_time(time_s, volts, level, begin_s, end_s):
    """Mean time from each rise in the window to the next fall, wherever that falls."""
    rise = spice.crossings(time_s, volts, level, +1)
    fall = spice.crossings(time_s, volts, level, -1)
    rise = rise[(rise >= begin_s) & (rise < end_s)]
    spans = [fall[fall > edge][0] - edge for edge in rise if np.any(fall > edge)]
    if not spans:
        raise spice.SimulationError(f"no whole high time begins between {begin_s * 1e9:.2f} and {end_s * 1e9:.2f} ns")
    return float(np.mean(spans))


def buffer_delay(time_s, ck_d_v, out_v, level, direction, estimate_s, begin_s, end_s):
    """Mean time from a ck_d edge (+1 rising, -1 falling) to the rise of out that it causes, over
    the rises of out in the window.

    The clock buffer takes most of a period, so each rise is paired with the ck_d edge nearest to
    one estimated delay before it, not with the last ck_d edge before it.
    """
    source = spice.crossings(time_s, ck_d_v, level, direction)
    rise = spice.crossings(time_s, out_v, level, +1)
    rise = rise[(rise >= begin_s) & (rise < end_s)]
    if rise.size == 0 or source.size == 0:
        raise spice.SimulationError(f"no buffer output rise between {begin_s * 1e9:.2f} and {end_s * 1e9:.2f} ns")
    nearest = source[np.argmin(np.abs(source[None, :] - (rise - estimate_s)[:, None]), axis=1)]
    delay = rise - nearest
    if np.any(np.abs(delay - estimate_s) > PERIOD_S / 4):
        raise spice.SimulationError(f"a buffer output rise lies over a quarter period from its ck_d edge "
                                    f"between {begin_s * 1e9:.2f} and {end_s * 1e9:.2f} ns")
    return float(np.mean(delay))


def falling_estimate(time_s, ck_d_v, ck_s_v, ckb_s_v, level, estimate_s, begin_s, end_s):
    """Estimated delay from a ck_d fall to the ckb_s rise it causes, from ck_s's estimated delay from
    a ck_d rise: moved by the span from a ck_s rise to the next ckb_s rise, less ck_d's high time.
    A ckb_s that comes a quarter period later than ck_s (a weak output stage) then still pairs with
    its own ck_d fall."""
    span = window_duty(time_s, ck_s_v, ckb_s_v, level, begin_s, end_s) + UI_S
    return estimate_s + span - window_high_time(time_s, ck_d_v, level, begin_s, end_s)


def window_delays(record, windows, times, level, run):
    """The line's rising and falling delays in each window of a block deck, read as the deskew
    bench reads a word, but with no lag past the window's end, where the next code begins."""
    words = [(code, begin - deskew.SETTLE_S, end, True) for (code, _), (_, begin, end) in zip(windows, times)]
    try:
        return deskew.settled_delays(record, words, level, lag_s=0.0)
    except (ValueError, deskew.RecordError) as error:
        raise spice.SimulationError(f"{run}: {error}") from None


def line_changes(folder, level):
    """The line's rising delay and its fall less rise at each deskew code of the line deck, less
    their values at the drift code."""
    record = line_record(spice.read_table(folder / "line.txt"))
    line = window_delays(record, line_windows(), line_times(), level, "line run")
    drift = DESKEW_CODES.index(DRIFT_CODE)
    spread = line["fall"] - line["rise"]
    return line["rise"] - line["rise"][drift], spread - spread[drift]


def clock_responses(corner, folder, drift_run=True):
    table = spice.read_table(folder / "clock.txt")
    for name in ("v(ck_pad)", "v(ck_s)", "v(ckb_s)"):
        if name not in table:
            raise spice.SimulationError(f"the clock run wrote no {name}")
    time = table["time"]
    pad, ck_s, ckb_s = table["v(ck_pad)"], table["v(ck_s)"], table["v(ckb_s)"]
    pad_level, level = corner.vdd_tx / 2, corner.vdd / 2
    windows = clock_windows()
    times = window_times(windows)

    # the line from ck_rx to ck_d, stage by stage as the deskew bench reads it
    record = line_record(table)
    line = window_delays(record, windows, times, level, "clock path line")

    # The whole first insertion fixes the UI count. Less the receiver and the line, it leaves the
    # clock buffer's delay, which pairs each ck_s rise with its own ck_d edge.
    first = first_insertion(time, pad, ck_s, pad_level, level)
    estimate = first - line["rise"][0] - receiver_delay(time, pad, record["ck_in"], pad_level, level, *times[0][1:])

    # the buffer is read at each duty code; both slicer clocks must run in every window
    outputs = {name: spice.crossings(time, volts, level, +1) for name, volts in (("ck_s", ck_s), ("ckb_s", ckb_s))}
    delays, duties = {}, {}
    for place, (window, (_, begin, end)) in enumerate(zip(windows, times)):
        try:
            estimate_b = falling_estimate(time, record["ck_d"], ck_s, ckb_s, level, estimate, begin, end)
            rise = buffer_delay(time, record["ck_d"], ck_s, level, +1, estimate, begin, end)
            rise_b = buffer_delay(time, record["ck_d"], ckb_s, level, -1, estimate_b, begin, end)
        except (ValueError, spice.SimulationError) as error:
            raise spice.SimulationError(f"clock buffer at duty code {window[1]}: {error}") from None
        try:
            for name, rises in outputs.items():
                if not np.any((rises >= begin) & (rises < end)):
                    raise spice.SimulationError(f"{name} never rises between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
            receiver = receiver_delay(time, pad, record["ck_in"], pad_level, level, begin, end)
            high = window_high_time(time, record["ck_in"], level, begin, end)
        except (ValueError, spice.SimulationError) as error:
            raise spice.SimulationError(f"clock path at duty code {window[1]}: {error}") from None
        delays[window[1]] = receiver + line["rise"][place] + rise
        # ckb_s rise less ck_s rise, from the high time at ck_rx through the line and the buffer
        duties[window[1]] = high + line["fall"][place] - line["rise"][place] + rise_b - rise - UI_S

    # each deskew code: the whole path at the drift code, moved by the line's own change from it
    rise_change, spread_change = line_changes(folder, level)

    # each stage's input slope at code 128, for its jitter
    begin, end = read_window(windows)
    slopes = slopes_at_crossings(time, table, ["ck_pad"], pad_level, begin, end)
    inner = ["ck_rx", "ck_d"] + SLOPE_NODES
    slopes.update(slopes_at_crossings(time, table, inner, level, begin, end))

    reference_s = delays[0]
    drift = drift_ends(corner, folder, reference_s, duties[0]) if drift_run else None
    # ck_s moves with the duty code too, so its shift from duty code 0 is kept beside the duty
    shifts = [delays[c] - reference_s for c in DUTY_CODES]
    return dict(codes=np.array(DESKEW_CODES), delay_s=reference_s + rise_change,
                duty_codes=np.array(DUTY_CODES), duty_s=np.array([duties[c] for c in DUTY_CODES]),
                rise_shift_s=np.array(shifts), line_duty_s=duties[0] + spread_change, slopes=slopes, drift=drift,
                drift_reference_s=reference_s)


def drift_ends(corner, folder, delay_s, duty_s):
    """Clock path delay and sampling-clock duty at code 128 at each drift end, from the drift deck's
    runs; the corner's own condition takes the clock deck's figures."""
    pad_level = corner.vdd_tx / 2
    begin, end = read_window(DRIFT_WINDOWS)
    delay, duty_at = {}, {}
    for label, (temp, vdd) in drift_conditions(corner).items():
        if (temp, vdd) == (corner.temp, corner.vdd):
            delay[label], duty_at[label] = delay_s, duty_s
            continue
        run = spice.read_table(folder / f"drift_{label}.txt")
        phase = insertion(run["time"], run["v(ck_pad)"], run["v(ck_s)"], pad_level, vdd / 2, begin, end)
        whole = first_insertion(run["time"], run["v(ck_pad)"], run["v(ck_s)"], pad_level, vdd / 2)
        delay[label] = whole + (phase - whole + UI_S / 2) % UI_S - UI_S / 2
        duty_at[label] = window_duty(run["time"], run["v(ck_s)"], run["v(ckb_s)"], vdd / 2, begin, end)
    return {"delay": delay, "duty": duty_at}


# slicer

def slicer_input(vdd, offset_v=0.0, sweeps=True):
    """Corner points of the slicer input: the offset ramp, then two step sweeps against the clock.

    The sweeps are centred on vref plus the slicer's own offset. The first steps from 100 mV below
    that centre to 10 mV above it, the second from 10 mV below to 100 mV above, each a little later
    every cycle. A decision is 1 while the step comes early enough, so the first sweep finds the
    aperture's early edge and the second its late edge.
    """
    mid = vdd / 2
    points = [(0.0, mid - RAMP_SPAN_V / 2), (SLICER_START_S - 0.5 * PERIOD_S, mid - RAMP_SPAN_V / 2),
              (SLICER_START_S + (RAMP_CYCLES - 0.5) * PERIOD_S, mid + RAMP_SPAN_V / 2)]
    cycle_index = RAMP_CYCLES
    centre = mid + offset_v
    levels = ((centre - SWEEP_BIG_V, centre + SWEEP_SMALL_V), (centre - SWEEP_SMALL_V, centre + SWEEP_BIG_V))
    for low, high in levels if sweeps else ():
        for cycle in range(SWEEP_CYCLES):
            clock = SLICER_START_S + cycle_index * PERIOD_S
            step = clock + SWEEP_START_S + cycle * SWEEP_STEP_S
            points += [(clock - 0.45 * PERIOD_S, low), (step - 10e-12, low), (step + 10e-12, high),
                       (clock + 0.4 * PERIOD_S, high), (clock + 0.45 * PERIOD_S, low)]
            cycle_index += 1
    return points, SLICER_START_S + cycle_index * PERIOD_S


def slicer_deck(corner, name, offset_v=0.0, sweeps=True):
    """One slicer with a deserialiser flop on each output, its clock through the clock buffer's output resistance."""
    vdd = corner.vdd
    points, end = slicer_input(vdd, offset_v, sweeps)
    stop = end + PERIOD_S / 2
    body = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    lines = corner.preamble("Haskew model: slicer offset and aperture")
    lines += ["vdd vdd_rx 0 dc {vdd}", "vref_src vref_src 0 dc {vdd/2}", "rvref vref_src vref 40k", "cvref vref 0 2p",
              "vin in_src 0 pwl(" + body + ")", "rin in_src inp 50", "cpad inp 0 200f",
              f"vck ck_src 0 pulse(0 {vdd} {SLICER_START_S - 30e-12:.4e} 30p 30p 470p {PERIOD_S})",
              "rck ck_src ck 150", "c_ck ck 0 12f",
              "xdut inp vref ck q qb vdd_rx 0 rx_slicer",
              f"vckload ckload_src 0 pulse(0 {vdd} {SLICER_START_S + 0.7e-9:.4e} 30p 30p 470p {PERIOD_S})",
              "rckload ckload_src ckload 150",
              "xloadq q ckload qload vdd_rx 0 rx_des_dff", "xloadqb qb ckload qbload vdd_rx 0 rx_des_dff",
              "cwq q 0 8f", "cwqb qb 0 8f"]
    lines += [".option klu bypass=1"]
    lines += control("save v(inp) v(vref) v(ck) v(q)", f"tran 5p {stop:.4e}", f"wrdata {name}.txt v(inp) v(vref) v(ck) v(q)")
    return "\n".join(lines) + "\n"


def slicer_decisions(corner, table, cycles):
    time = table["time"]
    level = corner.vdd / 2
    clock = spice.crossings(time, table["v(ck)"], level, +1)
    clock = clock[clock > SLICER_START_S - PERIOD_S / 2]
    if clock.size < cycles:
        raise spice.SimulationError(f"the slicer run shows {clock.size} clock edges, not {cycles}")
    return clock, np.interp(clock + 0.9 * PERIOD_S, time, table["v(q)"]) > level


def slicer_offset(corner, table):
    """Input less vref at the ramp's one change of decision from 0 to 1."""
    time = table["time"]
    clock, decisions = slicer_decisions(corner, table, RAMP_CYCLES)
    ramp = decisions[:RAMP_CYCLES]
    flips = np.flatnonzero(ramp[1:] != ramp[:-1])
    if flips.size != 1 or ramp[0] or not ramp[-1]:
        raise spice.SimulationError("the slicer's decisions over the offset ramp do not turn from 0 to 1 once")
    at = clock[flips[0]:flips[0] + 2]
    return float(np.mean(np.interp(at, time, table["v(inp)"]) - np.interp(at, time, table["v(vref)"])))


def slicer_aperture(corner, table):
    """The sampling instant after the clock's mid-rail crossing, and the aperture: the window in
    which a 100 mV excursion overturns a 10 mV decision."""
    clock, decisions = slicer_decisions(corner, table, RAMP_CYCLES + 2 * SWEEP_CYCLES)
    flip_times = []
    for sweep in (0, 1):
        chosen = decisions[RAMP_CYCLES + sweep * SWEEP_CYCLES:RAMP_CYCLES + (sweep + 1) * SWEEP_CYCLES]
        change = np.flatnonzero(chosen[1:] != chosen[:-1])
        if change.size != 1 or not chosen[0]:
            raise spice.SimulationError(f"the slicer's decisions over step sweep {sweep + 1} do not change once")
        cycle = RAMP_CYCLES + sweep * SWEEP_CYCLES + change[0]
        step = SLICER_START_S + cycle * PERIOD_S + SWEEP_START_S + (change[0] + 0.5) * SWEEP_STEP_S
        flip_times.append(step - clock[cycle])
    aperture_s = float(flip_times[1] - flip_times[0])
    if aperture_s < 0:
        raise spice.SimulationError("the slicer's aperture comes out negative")
    return dict(sampling_s=float(np.mean(flip_times)), aperture_s=aperture_s)


# clock receiver noise

# Each stage of the clock path alone, its input at its own threshold and its output loaded by the
# stage after it, because a chain biased as a whole has no stage but the first at its threshold.
# The deskew line is taken at code 128: 68 chain inverters alike, each node with a group of four
# units, on or off, the stage's own noise taken with one group on. The clock buffer is left out:
# its DC transfer snaps through mid-rail, so it has no operating point to linearise.
NOISE_STAGES = {
    "receiver": ["xpad in_receiver pad_receiver vrx 0 pad_esd", "xs_receiver pad_receiver out_receiver vrx 0 rx_clkrx",
                 "c_receiver out_receiver 0 235f", "xl_receiver out_receiver load_receiver vrx 0 rx_dsk_head"],
    "head": ["xs_head in_head out_head vrx 0 rx_dsk_head",
             "xl_head out_head mid_head load_head vrx 0 rx_dsk_pair_a"],
    "chain": ["xs_chain in_chain out_chain load_chain vrx 0 rx_dsk_pair_a", "c_chain out_chain 0 1.8f",
              "xg_chain out_chain vrx 0 vrx 0 rx_dsk_group"],
    "tail": ["xs_tail in_tail out_tail vrx 0 rx_dsk_last", "c_tail out_tail 0 6f",
             "xl_tail out_tail vrx 0 clkbuf_input"],
}
# The tail's load is the clock buffer's input stage with its drawn wire, as in the line deck. The
# whole extracted buffer put ngspice into gmin stepping at every DC point at ff, 55 CPU s against 7,
# for 1.2% of the tail's output noise.
# Each one-inverter stage's output noise is divided by its output slope in the clock run, as many
# times as the stage stands in the path at code 128. The receiver is two inverters, whose output
# noise holds the first one's amplified by the second, so its noise is referred to the pad and
# divided by the pad's slope.
NOISE_PATH = [("receiver", "input", "ck_pad", 1), ("head", "output", "xdsk.x0", 1),
              ("chain", "output", "xdsk.x17", 68), ("tail", "output", "ck_d", 1)]
SLOPE_NODES = sorted({node for _, _, node, _ in NOISE_PATH} - {"ck_pad", "ck_d"})


def noise_deck(corner):
    """The reference ladder at its default tap, and each clock path stage's input noise at its threshold."""
    lines = corner.preamble("Haskew model: reference tap and clock path stage noise", "benches/clkbuf_input.spice")
    lines += ["vrx vrx 0 dc {vdd}", "vmid mid 0 dc {vdd/2}",
              "xref tap0 tap1 tap2 tap3 vref vrx 0 rx_ladder", "c_vref vref 0 12f"]
    for name, bit in code_bits("tap", TAP, 4):
        lines += sources.level(name, name, corner.vdd * bit, CODE_RESISTANCE)
    commands = ["op", "let vref_v = v(vref)", 'echo "vref_v = $&vref_v"']
    for stage, devices in NOISE_STAGES.items():
        lines += [f"vin_{stage} in_{stage} 0 dc {{vdd/2}} ac 1", *devices]
        # A coarse sweep, then a fine one about its crossing: under sign-off's HSPICE compatibility
        # mode each DC point costs ten times more, and a fine sweep of the whole rail took minutes.
        # The coarse crossing lies within half a step of the true one, inside the fine sweep, and the
        # fine crossing is interpolated between points 1 mV apart.
        commands += [f"dc vin_{stage} {0.3 * corner.vdd:.4f} {0.7 * corner.vdd:.4f} 20m",
                     f"meas dc coarse_{stage} when v(out_{stage})={corner.vdd / 2} cross=1",
                     f"let low_{stage} = coarse_{stage} - 0.015", f"let high_{stage} = coarse_{stage} + 0.015",
                     f"dc vin_{stage} $&low_{stage} $&high_{stage} 1m",
                     f"meas dc threshold_{stage} when v(out_{stage})={corner.vdd / 2} cross=1",
                     f"alter vin_{stage} dc = threshold_{stage}"]
    for stage in NOISE_STAGES:
        # the integrated plot is the current one after each noise analysis
        commands += [f"noise v(out_{stage}) vin_{stage} dec 20 1e6 2e10",
                     f"let input_{stage}_v = inoise_total", f'echo "input_{stage}_v = $&input_{stage}_v"',
                     f"let output_{stage}_v = onoise_total", f'echo "output_{stage}_v = $&output_{stage}_v"']
    lines += control(*commands)
    return "\n".join(lines) + "\n"


def stage_jitter(noise, slopes):
    """sigma_t^2 = sum over the stages in the path at code 128 of (noise at threshold / slope)^2."""
    total = 0.0
    for stage, side, node, count in NOISE_PATH:
        total += count * (noise[f"{side}_{stage}_v"] / slopes[node]) ** 2
    return float(np.sqrt(total))


def slopes_at_crossings(time_s, table, nodes, level, begin_s, end_s):
    """Each node's slope at its mid-rail crossings within the window, in V/s: the mean of its rising
    edges' mean and its falling edges' mean, so that a window holding one more edge of one kind does
    not tilt the figure towards that kind's slope."""
    found = {}
    for node in nodes:
        volts = table[f"v({node})"]
        means = []
        for direction, kind in ((+1, "rises"), (-1, "falls")):
            crossing = spice.crossings(time_s, volts, level, direction)
            crossing = crossing[(crossing > begin_s) & (crossing < end_s)]
            if crossing.size == 0:
                raise spice.SimulationError(f"{node} never {kind} through mid-rail in the clock run's window at code 128")
            rate = (np.interp(crossing + 2e-12, time_s, volts) - np.interp(crossing - 2e-12, time_s, volts)) / 4e-12
            means.append(np.mean(np.abs(rate)))
        found[node] = float(np.mean(means))
    return found
