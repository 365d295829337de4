"""Setup and hold margins of the receive path's captures, read from the rx_capture bench's record.

Every flop of rx_deser is found in its netlist, so a flop added there is measured without a change
here, and the bench fails if the deck does not record its pins. The margin of a capture at one
clock edge is the time from the last change of its D pin to that rising edge (setup side) and from
the edge to the next change of D (hold side), both taken at mid-rail crossings. The words at the
wck rising edges are checked against the PRBS7 that the deck sends.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from haskew import prbs
from haskew.spice import SimulationError, crossings, logical_lines, read_table

RECORD_NAME = "rx_capture.txt"
NETLIST = "spice/rx_deser.spice"
SUBCKT = "rx_deser"
INSTANCE = "xdes"

UI_S = 500e-12
RAMP_S = 120e-12
SENT_BITS = 280
LEAD_IN = 8
TAIL = 8
MIN_BITS = 254

# Captures are judged from this long after the reset's release, when both dividers run.
SETTLE_S = 2e-9

# node counts of the deserialiser's cells, whose flops take d first and ck second (rx_des_dffr's qb is its fifth)
FLOP_CELLS = {"rx_des_dff": 5, "rx_des_dffr": 7}
OTHER_CELLS = {"rx_des_inv": 4}

WORD_BITS = 8
RISE_PLACES = (0, 2, 4, 6)
FALL_PLACES = (1, 3, 5, 7)


class CaptureError(ValueError):
    pass


@dataclass(frozen=True)
class Capture:
    name: str
    d: str
    ck: str
    toggle: bool = False


@dataclass(frozen=True)
class Margin:
    name: str
    setup_s: float
    setup_at_s: float
    hold_s: float
    hold_at_s: float
    edges: int
    toggle: bool


# the deck's data source

# level names in the deck: the first swing, then the wider one from bit WIDE_FROM on
LEVELS = {(0, False): "{vlow}", (1, False): "{vhigh}", (0, True): "{vlow_wide}", (1, True): "{vhigh_wide}"}
WIDE_FROM = 140


def pwl_points(bits, ui=UI_S, ramp=RAMP_S, wide_from=WIDE_FROM):
    """(time, level name) corners of a PWL that holds each bit for one UI, with a linear ramp of
    the given length centred on each change of level. Bit j is centred at (j + 0.5) UI, and bits
    from wide_from on take the wider swing."""
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise CaptureError("the pattern must hold only 0 and 1")
    levels = [LEVELS[int(bit), j >= wide_from] for j, bit in enumerate(bits)]
    points = [(0.0, levels[0])]
    for j in range(1, bits.size):
        if levels[j] != levels[j - 1]:
            points += [(j * ui - ramp / 2, levels[j - 1]), (j * ui + ramp / 2, levels[j])]
    return points


def pwl_text(bits, ui=UI_S, ramp=RAMP_S, wide_from=WIDE_FROM, per_line=6):
    """The PWL's corners as continuation lines of a SPICE deck, times in picoseconds."""
    pairs = [f"{time * 1e12:.0f}p {level}" for time, level in pwl_points(bits, ui, ramp, wide_from)]
    return "\n".join("+ " + " ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line))


def read_pwl(deck_text, source="vdata"):
    """(times, level names) of a PWL source in a deck, as written."""
    for line in logical_lines(deck_text):
        words = line.split()
        if words and words[0].lower() == source:
            found = re.search(r"pwl\s*\(([^)]*)\)", line, re.I)
            if not found:
                raise CaptureError(f"{source} is not a PWL source")
            values = found.group(1).split()
            if len(values) % 2:
                raise CaptureError(f"{source} has an odd count of PWL values")
            return np.array([_seconds(value) for value in values[0::2]]), values[1::2]
    raise CaptureError(f"no source {source} in the deck")


def _seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text)
    if not match:
        raise CaptureError(f"unreadable time {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def levels_at_centres(times, levels, count, ui=UI_S):
    """The level name that a PWL holds at the centre of each of its first count UIs."""
    if np.any(np.diff(times) < 0):
        raise CaptureError("the PWL's times do not rise")
    centres = (np.arange(count) + 0.5) * ui
    held = np.searchsorted(times, centres, side="right") - 1
    names = []
    for k, centre in zip(held, centres):
        if k + 1 < len(times) and levels[k] != levels[k + 1] and times[k + 1] > centre:
            raise CaptureError(f"the PWL is still changing at {centre:.3e} s, a bit centre")
        names.append(levels[k])
    return names


# the flops in the netlist

def captures(netlist_text, subckt=SUBCKT, instance=INSTANCE):
    """Every flop of the subcircuit, with its D and clock nets named as the deck records them:
    ports keep their names (the deck wires them to nets of the same names) and inner nets get
    the instance path. Fails on a cell it does not know."""
    lines = logical_lines(netlist_text)
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subckt]]
    if len(heads) != 1:
        raise CaptureError(f"{len(heads)} definitions of {subckt}, not one")
    ends = [k for k in range(heads[0] + 1, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise CaptureError(f"{subckt} has no .ends")
    ports = set(lines[heads[0]].split()[2:])

    def net(name):
        return name if name in ports else f"{instance}.{name}"

    found = []
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell, nodes = words[-1], words[1:-1]
        if cell in FLOP_CELLS:
            if len(nodes) != FLOP_CELLS[cell]:
                raise CaptureError(f"{words[0]} has {len(nodes)} nodes, {cell} takes {FLOP_CELLS[cell]}")
            toggle = cell == "rx_des_dffr" and nodes[0] == nodes[4]
            found.append(Capture(f"{instance}.{words[0]}", net(nodes[0]), net(nodes[1]), toggle))
        elif cell in OTHER_CELLS:
            if len(nodes) != OTHER_CELLS[cell]:
                raise CaptureError(f"{words[0]} has {len(nodes)} nodes, {cell} takes {OTHER_CELLS[cell]}")
        else:
            raise CaptureError(f"{words[0]} is a {cell}, which this measurement does not know")
    if not found:
        raise CaptureError(f"{subckt} holds no flop")
    return found


def output_captures(clock="wck"):
    """The next stage takes q[7:0] at the wck rising edge."""
    return [Capture(f"q{k}@{clock}", f"q{k}", clock) for k in range(WORD_BITS)]


# the record

def read_record(path):
    """The deck's wrdata record as a dict of columns, checked for numbers and rising time."""
    try:
        table = read_table(path)
    except SimulationError as error:
        raise CaptureError(str(error)) from None
    except ValueError as error:
        raise CaptureError(f"{path}: unreadable data ({error})") from None
    if "time" not in table:
        raise CaptureError(f"{path} holds no time column")
    if not all(np.isfinite(values).all() for values in table.values()):
        raise CaptureError(f"{path} holds a value that is not a number")
    if np.any(np.diff(table["time"]) <= 0):
        raise CaptureError(f"{path}: time does not rise")
    return table


def column(table, net):
    name = f"v({net})".lower()
    if name not in table:
        raise CaptureError(f"the record holds no {name}")
    return table[name]


# margins

def margin(capture, time, d, ck, level, start, stop):
    """Smallest setup and hold of one capture over its rising clock edges in [start, stop].

    An edge is judged on the setup side only if D changed before it, and on the hold side only
    if D changes after it within the record. A capture whose D never changes, or that has no
    edge with both sides, fails, because its margin could not be measured."""
    edges = crossings(time, ck, level, +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    changes = crossings(time, d, level, 0)
    if edges.size == 0:
        raise CaptureError(f"{capture.name}: no rising edge of {capture.ck} between {start:.3e} and {stop:.3e} s")
    if changes.size == 0:
        raise CaptureError(f"{capture.name}: its D ({capture.d}) never changes")
    after = np.searchsorted(changes, edges, side="right")
    has_before, has_after = after > 0, after < changes.size
    if not has_before.any() or not has_after.any():
        raise CaptureError(f"{capture.name}: no edge with a change of D on both sides")
    setups = edges[has_before] - changes[after[has_before] - 1]
    holds = changes[after[has_after]] - edges[has_after]
    worst_setup, worst_hold = np.argmin(setups), np.argmin(holds)
    return Margin(capture.name, float(setups[worst_setup]), float(edges[has_before][worst_setup]),
                  float(holds[worst_hold]), float(edges[has_after][worst_hold]), int(edges.size), capture.toggle)


def margins(table, all_captures, level, start, stop):
    time = table["time"]
    return [margin(capture, time, column(table, capture.d), column(table, capture.ck), level, start, stop)
            for capture in all_captures]


def worst(results):
    """(value, name, side, time) of the smallest margin, setup or hold, over the results."""
    if not results:
        raise CaptureError("no capture to judge")
    candidates = [(result.setup_s, result.name, "setup", result.setup_at_s) for result in results]
    candidates += [(result.hold_s, result.name, "hold", result.hold_at_s) for result in results]
    return min(candidates, key=lambda candidate: candidate[0])


# words

def word_levels(table, level, start, clock="wck"):
    """q[7:0] at each wck rising edge after start, one row a word."""
    time = table["time"]
    edges = crossings(time, column(table, clock), level, +1)
    edges = edges[edges >= start]
    if edges.size == 0:
        raise CaptureError("no wck rising edge to read the words at")
    return np.array([np.interp(edges, time, column(table, f"q{k}")) > level for k in range(WORD_BITS)]).T.astype(int)


def compare_words(words, sent, lead_in=LEAD_IN, tail=TAIL, least=MIN_BITS):
    """Errors of the words against the line bits sent, at the even alignment with the fewest.

    Word w must hold sent[s + 8w] to sent[s + 8w + 7] with the earliest at q0, and s must be even,
    because line bit 0 is centred on a ck_s edge, so the rising slicer's bits sit on the even places.
    Only words that lie wholly within sent[lead_in:len(sent) - tail] are compared, and only an
    alignment that compares at least `least` bits is taken. Returns
    (rise_errors, fall_errors, bits_compared, s)."""
    words = np.asarray(words, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise CaptureError("words must be rows of eight bits")
    best = None
    for start in range(-WORD_BITS * words.shape[0], sent.size, 2):
        rows = [w for w in range(words.shape[0])
                if start + WORD_BITS * w >= lead_in and start + WORD_BITS * (w + 1) <= sent.size - tail]
        if WORD_BITS * len(rows) < least:
            continue
        expected = np.array([sent[start + WORD_BITS * w:start + WORD_BITS * (w + 1)] for w in rows])
        wrong = words[rows] != expected
        if best is None or int(wrong.sum()) < best[0]:
            best = (int(wrong.sum()), wrong, start)
    if best is None:
        raise CaptureError(f"the words cover fewer than {least} of the bits sent at any alignment")
    _, wrong, start = best
    return (int(wrong[:, RISE_PLACES].sum()), int(wrong[:, FALL_PLACES].sum()), int(wrong.size), start)


# the bench

def supply(table):
    volts = column(table, "vdd")
    if volts.min() < 0.9 * volts.max():
        raise CaptureError("the supply in the record is not steady")
    return float(np.mean(volts))


def grid_phase(times, period):
    """Circular mean of times modulo period, in [0, period)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise CaptureError("no crossing to take a phase from")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / period)))
    return float((angle / (2 * np.pi) * period) % period)


def sampling_offsets(table, level, start, ui=UI_S):
    """Each slicer clock's mean offset from the centre of the bits at the slicer input, and ckb_s
    rising less ck_s rising less half a period, all over the window from start."""
    time = table["time"]
    changes = crossings(time, column(table, "inp"), level, 0)
    boundary = grid_phase(changes[changes >= start], ui)
    offsets = {}
    for name, net in (("rise", "ck_s"), ("fall", "ckb_s")):
        edges = crossings(time, column(table, net), level, +1)
        edges = edges[edges >= start]
        if edges.size == 0:
            raise CaptureError(f"no rising edge of {net} after {start:.3e} s")
        offsets[name] = float(np.mean((edges - boundary) % ui - ui / 2))
    rise = crossings(time, column(table, "ck_s"), level, +1)
    fall = crossings(time, column(table, "ckb_s"), level, +1)
    rise = rise[rise >= start]
    after = np.searchsorted(fall, rise)
    keep = after < fall.size
    if not keep.any():
        raise CaptureError("no ckb_s edge after a ck_s edge")
    offsets["phase"] = float(np.mean(fall[after[keep]] - rise[keep]) - ui)
    return offsets


def figures(table, netlist_text, sent):
    level = supply(table) / 2
    released = crossings(table["time"], column(table, "rstb"), level, +1)
    if released.size != 1:
        raise CaptureError(f"rstb rises {released.size} times, not once")
    start, stop = released[0] + SETTLE_S, table["time"][-1]
    all_captures = captures(netlist_text) + output_captures()
    results = margins(table, all_captures, level, start, stop)
    rise_errors, fall_errors, compared, _ = compare_words(word_levels(table, level, start), sent)
    offsets = sampling_offsets(table, level, start)
    value, name, side, at = worst(results)
    values = {
        "margin_min_ps": value * 1e12,
        "setup_min_ps": min(result.setup_s for result in results) * 1e12,
        "hold_min_ps": min(result.hold_s for result in results) * 1e12,
    }
    toggles = [result for result in results if result.toggle]
    if toggles:
        values["data_margin_min_ps"] = worst([result for result in results if not result.toggle])[0] * 1e12
        values["toggle_margin_min_ps"] = worst(toggles)[0] * 1e12
    values.update({
        "captures": len(results),
        "capture_edges": sum(result.edges for result in results),
        "bits_compared": compared,
        "rise_errors": rise_errors,
        "fall_errors": fall_errors,
        "sampling_offset_rise_ps": offsets["rise"] * 1e12,
        "sampling_offset_fall_ps": offsets["fall"] * 1e12,
        "clock_phase_error_ps": offsets["phase"] * 1e12,
    })
    return values, results, (value, name, side, at)


def main(argv):
    record = Path(argv[1]) if len(argv) > 1 else None
    if record is None and os.environ.get("SIGNOFF_DIR"):
        record = Path(os.environ["SIGNOFF_DIR"]) / RECORD_NAME
    netlist = Path(argv[2]) if len(argv) > 2 else Path(NETLIST)
    if record is None:
        print("usage: python3 -m haskew.capture [RECORD [NETLIST]]  (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        if not netlist.is_file():
            raise CaptureError(f"no netlist at {netlist}")
        values, results, (value, name, side, at) = figures(read_record(record), netlist.read_text(),
                                                          prbs.prbs7(SENT_BITS))
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in sorted(results, key=lambda result: min(result.setup_s, result.hold_s)):
        kind = ", toggle" if result.toggle else ""
        print(f"capture {result.name}: setup {result.setup_s * 1e12:.1f} ps, hold {result.hold_s * 1e12:.1f} ps, "
              f"{result.edges} edges{kind}")
    print(f"worst capture: {name}, {side} side, {value * 1e12:.1f} ps at the edge at {at * 1e9:.3f} ns")
    for key, number in values.items():
        print(f"{key} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
