"""The rxclk bench: the forwarded clock from ck1g to the sampling clocks, trimmed by the training rule.

The path runs as three decks in turn, each fed with one steady period of the node where the one
before it ends, repeated every nanosecond:

1. the pad deck: ck1g, the forwarded clock lane and the channel to the receive pad, with the clock
   receiver and its spine as the pad's load; it trims ck1g until the pad carries the run's input
   duty error and writes the pad's waveform;
2. the line deck: the clock receiver and the whole deskew line at code 128, fed with the pad's
   period; it writes x31, the input of the line's last pair;
3. the corrector deck: the line's last pair and stage again, the duty corrector and the slicers and
   flops that it drives, fed with x31's period; it walks the corrector codes as the training does,
   or sweeps every code when the run has no input duty error.

The clock is periodic once each deck has settled, so a period taken at a deck's end stands for
every later one, and each part runs only as many nanoseconds as its own deck needs. The clock
receiver and the line's last pair and stage run in two decks, as the load at the end of one and
the driver at the start of the next. In one transient through all three parts, every code of a sweep cost the
deskew line's 610 transistors as well.
"""

import os
import sys
from pathlib import Path

import numpy as np

from haskew import dcc, spice
from haskew.bench import Corner
from haskew.lane import cpu_seconds

PAD_DECK = Path("benches/rxclk_pad.sp")
LINE_DECK = Path("benches/rxclk_line.sp")
DCC_DECK = Path("benches/rxclk.sp")
PAD_WAVE = "rxclk_pad_wave.txt"
LINE_WAVE = "rxclk_line_wave.txt"

PERIOD_S = 1e-9
# vertices of a replayed period, 2 ps apart; a behavioural source sets no breakpoints at them
POINTS = 500
# the period of each deck that the next one replays, the last whole period of its run
PAD_WINDOW_S = 12e-9
LINE_WINDOW_S = 8e-9
# a replayed period must cross mid-supply within this of the period before it
STEADY_S = 0.05e-12
# each deck draws its mismatch from a seed of its own, the sample's seed times three plus the deck's
# place, so that the nth device of one deck does not repeat the draws of the nth device of another
# and no two samples share a seed
SEED_STRIDE = 3


class ReplayError(ValueError):
    pass


def edges(time, volts, level, start, stop):
    """Rising and falling crossings of level within [start, stop)."""
    rises = spice.crossings(time, volts, level, +1)
    falls = spice.crossings(time, volts, level, -1)
    pick = lambda times: times[(times >= start) & (times < stop)]
    return pick(rises), pick(falls)


def steady(time, volts, level, start, tolerance=STEADY_S):
    """The period from start must repeat the one before it: one rise and one fall in each, a
    period apart within tolerance. Returns the largest change in seconds."""
    if time[0] > start - PERIOD_S or time[-1] < start + PERIOD_S - 1e-15:
        raise ReplayError(f"the run from {time[0]:.3g} to {time[-1]:.3g} s does not hold the two "
                          f"periods before {start + PERIOD_S:.3g} s")
    before = edges(time, volts, level, start - PERIOD_S, start)
    after = edges(time, volts, level, start, start + PERIOD_S)
    for name, one, two in (("rises", before[0], after[0]), ("falls", before[1], after[1])):
        if len(one) != 1 or len(two) != 1:
            raise ReplayError(f"{len(one)} and {len(two)} {name} in the two periods before "
                              f"{start + PERIOD_S:.3g} s, not one each")
    change = max(abs(after[0][0] - before[0][0] - PERIOD_S), abs(after[1][0] - before[1][0] - PERIOD_S))
    if change > tolerance:
        raise ReplayError(f"the period from {start:.3g} s moved by {change * 1e12:.3f} ps against "
                          f"the one before it, over the {tolerance * 1e12:.3f} ps of a steady clock")
    return change


def replay_source(name, node, time, volts, start, points=POINTS):
    """A behavioural source that puts the waveform's period from start on node, every nanosecond."""
    grid = np.arange(points + 1) * (PERIOD_S / points)
    values = np.interp(start + grid, time, volts)
    # the ends are one point in time, so the repeated wave has no step there
    values[-1] = values[0]
    pairs = [f"{t * 1e12:.4f}p, {v:.6f}" for t, v in zip(grid, values)]
    lines = [f"{name} {node} 0 v = pwl(time - 1n * floor(time / 1n),"]
    for k in range(0, len(pairs), 8):
        tail = ")" if k + 8 >= len(pairs) else ","
        lines.append("+ " + ", ".join(pairs[k:k + 8]) + tail)
    return lines


def compose(template, corner, root, params, extra=(), seed_offset=0):
    """One of the bench's decks with the corner's header and netlist, the project's includes by
    full path, the bench's own parameters and any replay source before the control section."""
    lines = spice.logical_lines(template)
    title, body = lines[0], [spice.project_path_line(line, root) for line in lines[1:]]
    controls = [n for n, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise ReplayError(f"a deck of the bench must hold one .control line, not {len(controls)}")
    head = [title]
    if corner.seed is not None:
        # ngspice keeps the first seed that it reads, so the deck's own comes before the header's
        head.append(f".option seed={corner.seed * SEED_STRIDE + seed_offset}")
    head += [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    # a later .param wins over the deck's own default
    tail = [f".param {name}={value}" for name, value in params.items()]
    at = controls[0]
    return "\n".join(head + body[:at] + list(extra) + tail + body[at:]) + "\n"


def run_chain(corner, root, dcd_in_ui):
    """The three decks in turn in the corner's folder, which they leave holding the duty table, the
    walk's result and the pad's reading; returns each deck's CPU seconds."""
    folder = corner.folder
    cpu = {}

    def run(name, path, params, extra=(), seed_offset=0):
        deck = compose((root / path).read_text(), corner, root, params, extra, seed_offset)
        _, cpu[name] = spice.run_measured(deck, folder, name)

    dcd = 0.0 if dcd_in_ui < -0.5 else dcd_in_ui
    run("pad", PAD_DECK, {"dcd_in_ui": dcd}, seed_offset=0)
    wave = spice.read_table(folder / PAD_WAVE)
    pad_level = corner.vdd_tx / 2
    steady(wave["time"], wave["v(ck_pad)"], pad_level, PAD_WINDOW_S)
    pad_source = replay_source("bpad", "ck_pad", wave["time"], wave["v(ck_pad)"], PAD_WINDOW_S)

    run("line", LINE_DECK, {}, pad_source, seed_offset=1)
    wave = spice.read_table(folder / LINE_WAVE)
    steady(wave["time"], wave["v(xdsk.x31)"], corner.vdd / 2, LINE_WINDOW_S)
    line_source = replay_source("bx31", "x31", wave["time"], wave["v(xdsk.x31)"], LINE_WINDOW_S)

    run("dcc", DCC_DECK, {"sweep_all": int(dcd_in_ui < -0.5)}, line_source, seed_offset=2)
    return cpu


def input_error():
    """The run's input duty error at the receive pad, or -1 for the full sweep at zero input."""
    text = os.environ.get("SIGNOFF_DCD_IN_UI")
    if text is None:
        return -1.0
    try:
        return float(text)
    except ValueError:
        raise ReplayError(f"SIGNOFF_DCD_IN_UI={text!r} is not a number") from None


def main():
    corner = Corner("rxclk")
    cpu = run_chain(corner, corner.root, input_error())
    for name, value in dcc.run_figures(corner.folder / dcc.TABLE_NAME).items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dcc.TableError, ReplayError, OSError) as error:
        print(f"rxclk bench failed: {error}", file=sys.stderr)
        sys.exit(1)
