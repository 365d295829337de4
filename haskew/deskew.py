"""Deskew line steps, range, insertion, own duty and glitches from the deskew bench's node records.

The line's insertion (about 2.8 to 6.4 ns) is longer than a code's word, so an edge that leaves ck_d
soon after a change has crossed part of the line under the old code. Each code's delay is therefore
the sum of the delays of the line's stages (the head, every inverter pair and the last stage), each
read from edges that entered and left that stage while the code lines had settled under this code.
"""

import resource
import sys
from pathlib import Path

import numpy as np

from haskew import cores, spice
from haskew.spice import crossings

RECORD_NAME = "deskew_record.txt"
PAIRS = 32
NODES = ["ck_in"] + [f"xdut.{kind}{k}" for k in range(PAIRS) for kind in "xm"] + [f"xdut.x{PAIRS}", "ck_d"]
COLUMNS = ["time", "ck_in", "ck_d", "vdd"] + [f"dsk{k}" for k in range(8)] + NODES[1:-1]
CODES = 256
ROW = 16
PERIOD_S = 1e-9
UI_S = 500e-12
INSERTION_EVERY = 16
EDGE_S = 60e-12

# The first code is held from the start, long enough for an edge to cross the whole line at ss.
FIRST_S = 7.5e-9
# At ss a coarse line crosses 90% of its swing 0.56 ns after its bit changes, and its units are
# within 0.1 ps of their settled weight 0.75 ns after it. An edge in flight while the lines switch
# can move by up to about 0.12 ns, and no inverter of the chain takes more than about 0.15 ns, so a
# word of 2 ns leaves every inverter an edge of each kind that enters and leaves it between SETTLE_S
# and the word's end.
WORD_S = 2.0e-9
SETTLE_S = 0.75e-9
READ_S = WORD_S - SETTLE_S
# A change of one fine line and no coarse line pushes edges in flight by about a sixteenth of what
# a coarse line does, so the word after it needs little more than a period and the slowest stage
# (0.11 ns at ss) past its settling.
FINE_READ_S = 1.175e-9
# No line moves until 0.25 ns after its bit changes at ff (0.35 ns at ss), so an edge that leaves a
# stage within LAG_S of a change still crossed it under the old code. Every word but the last of a
# run is therefore read until LAG_S past its end and shortened by as much.
LAG_S = 0.2e-9
# The line's supply current at a new code still carries the tail of the changes before it. When code
# 128 had come through its row boundary's dither 1.8 ns before the change to 129, the first cycle
# from 0.75 ns after that change drew 0.4% more than the settled cycles at tt and 0.6% more at sf,
# and the third cycle was within 0.1% at both, so the energy is read over the third cycle.
ENERGY_FROM_S = SETTLE_S + 2 * PERIOD_S
ENERGY_WORD_S = 4.0e-9
# At every row boundary the code steps 16m-1, 16m, 16m-1, ... four times up and three times down
# in 0.375 ns words, which puts the four rising changes at four phases of the clock.
DITHER_S = 0.375e-9
DITHER_UPS = 4

DECK = "benches/deskew.sp"
# Four runs, each with its first code held from the start. Each but the first starts on the last
# code of the run before it, so that every row boundary and its dither lie inside a run, with more
# than the line's insertion after them for the edge count; a run that ended on the boundary's own
# word would stop before the edges that crossed the line during its changes reach ck_d. The run
# from 127 holds code 129, where the line's energy is read over one clock cycle.
PARTS = ((0, 64), (63, 65), (127, 65), (191, 65))
ENERGY_CODE = 129
SHORT_CODES = tuple(code for m in range(1, CODES // ROW) for code in (ROW * m - 1, ROW * m))


class RecordError(ValueError):
    pass


def fine_step(before, after):
    """True when a code change moves one fine line and no coarse line."""
    return before // ROW == after // ROW and abs(after % ROW - before % ROW) == 1


def read_time(before, code):
    """How long a word's stages are read after its settling, by the change into it."""
    return FINE_READ_S if before is not None and fine_step(before, code) else READ_S


def lag_time(after):
    """How long past a word's end its stages are still read: the lag of the next change, if any."""
    return 0.0 if after is None else LAG_S


def sequence(codes, dither=True, whole=()):
    """Words of the run as (code, start, end, read): the codes in order, the first held from time 0,
    with the boundary dither before each row's first code when dither is set. A word lasts its
    settling and the read time, less the lag after it; the codes in whole, where the energy is read,
    keep a word of ENERGY_WORD_S."""
    words = []
    time = 0.0
    for place, code in enumerate(codes):
        if dither and place > 0 and code % ROW == 0 and codes[place - 1] == code - 1:
            for up in range(DITHER_UPS - 1):
                for value in (code, code - 1):
                    words.append((value, time, time + DITHER_S, False))
                    time += DITHER_S
        after = codes[place + 1] if place + 1 < len(codes) else None
        if place == 0:
            length = FIRST_S
        elif code in whole:
            length = ENERGY_WORD_S
        else:
            length = SETTLE_S + read_time(codes[place - 1], code) - lag_time(after)
        words.append((code, time, time + length, True))
        time += length
    return words


def bit_sources(words, vdd):
    """PWL sources for the eight code bits of a run, 60 ps edges, each through 1 kohm."""
    lines = []
    for bit in range(8):
        level = (words[0][0] >> bit) & 1
        points = [(0.0, level)]
        for code, start, _, _ in words[1:]:
            new = (code >> bit) & 1
            if new != level:
                points += [(start, level), (start + EDGE_S, new)]
                level = new
        text = " ".join(f"{t * 1e9:.4f}n {value * vdd:.4f}" for t, value in points)
        lines.append(f"vbit{bit} bit{bit} 0 pwl({text})")
        lines.append(f"rbit{bit} bit{bit} dsk{bit} 1k")
    return lines


def part_deck(template, header, netlist, root, words, vdd, energy_code=None):
    """The bench deck for one run: the corner's header and netlist, the project's includes and
    scripts by their full path, the code bits and the run's times."""
    lines = template.splitlines()
    if "* bits" not in lines or not any(line.startswith(".csparam stop_time=") for line in lines):
        raise RecordError(f"{DECK} has no place for the code bits or the stop time")
    stop = words[-1][2]
    mid = [word for word in words if word[3] and word[0] == energy_code]
    if mid and mid[0][1] + ENERGY_FROM_S + PERIOD_S > mid[0][2]:
        raise RecordError(f"the word of code {energy_code} ends before its cycle of energy is read")
    body = []
    for line in lines[1:]:
        line = spice.project_path_line(line, root)
        if line == "* bits":
            body += bit_sources(words, vdd)
            continue
        elif line.startswith(".csparam stop_time="):
            line = f".csparam stop_time={stop * 1e9:.4f}n"
        elif line.startswith(".csparam mid_from=") and mid:
            line = f".csparam mid_from={(mid[0][1] + ENERGY_FROM_S) * 1e9:.4f}n"
        elif line.startswith(".csparam mid_to=") and mid:
            line = f".csparam mid_to={(mid[0][1] + ENERGY_FROM_S + PERIOD_S) * 1e9:.4f}n"
        elif line.startswith(".csparam reads_mid=") and mid:
            line = ".csparam reads_mid=1"
        body.append(line)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def read_record(path, columns=COLUMNS):
    """Columns of a wrdata record, checked for names, shape and order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no deskew record at {path}")
    with path.open() as handle:
        header = [name.lower() for name in handle.readline().split()]
        if header != list(columns):
            raise RecordError(f"{path}: header {header[:6]}... is not the bench's {len(columns)} columns")
        text = handle.read()
    data = np.array(text.split(), dtype=object)
    try:
        data = data.astype(float)
    except ValueError:
        raise RecordError(f"{path}: holds a value that is not a number") from None
    if data.size % len(columns) or data.size < 3 * len(columns):
        raise RecordError(f"{path}: {data.size} values do not fill rows of {len(columns)} columns")
    data = data.reshape(-1, len(columns))
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, k] for k, name in enumerate(columns)}


def supply_level(record):
    level = float(np.median(record["vdd"])) / 2
    if level <= 0:
        raise RecordError("the supply in the record is not positive")
    return level


def check_codes(record, words, level):
    """Every word's code, read from the bits at its middle, must be the one the bench wrote."""
    time = record["time"]
    for code, start, end, _ in words:
        middle = int(np.searchsorted(time, (start + end) / 2))
        if middle >= len(time):
            raise RecordError(f"the record ends before the word of code {code} at {start * 1e9:.3f} ns")
        found = sum(int(record[f"dsk{k}"][middle] > level) << k for k in range(8))
        if found != code:
            raise RecordError(f"code {found} in the record at {time[middle] * 1e9:.3f} ns, where the bench put {code}")


def stage_edges(time, entering, leaving, level, inverting):
    """For each kind of entering edge (+1 rising, -1 falling), the entering times and each one's
    delay to the next edge that leaves the stage. A pairing over half a period is dropped, because the
    edge it stands for was lost or gained at a change, which the glitch count covers."""
    out = {}
    for direction in (1, -1):
        starts = crossings(time, entering, level, direction)
        ends = crossings(time, leaving, level, -direction if inverting else direction)
        after = np.searchsorted(ends, starts)
        keep = after < ends.size
        starts, after = starts[keep], after[keep]
        delay = ends[after] - starts
        short = delay < PERIOD_S / 2
        out[direction] = (starts[short], delay[short])
    return out


def stages():
    """The line's inverters as (entering node, leaving node, inverting): the head, the chain and the last stage."""
    return [(NODES[k], NODES[k + 1], True) for k in range(len(NODES) - 1)]


def read_window(words, place, lag_s=LAG_S):
    """Earliest entry and latest exit of the edges that a word's stages are read from: from its
    settling until lag_s past its end, where a later word follows."""
    _, start, end, _ = words[place]
    return start + SETTLE_S, end + (lag_s if place + 1 < len(words) else 0.0)


def settled_delays(record, words, level, lag_s=LAG_S):
    """Rising and falling delay of ck_in to ck_d for each read word, as sums over the stages, each
    stage read from edges that entered it once the word's code had settled and left it before the
    next change reached the lines."""
    time = record["time"]
    edges = [stage_edges(time, record[a], record[b], level, inverting) for a, b, inverting in stages()]
    read = [place for place, word in enumerate(words) if word[3]]
    table = {"code": np.array([words[place][0] for place in read]), "rise": np.zeros(len(read)),
             "fall": np.zeros(len(read))}
    for row, place in enumerate(read):
        code = words[place][0]
        earliest, latest = read_window(words, place, lag_s)
        for name, first in (("rise", 1), ("fall", -1)):
            direction = first
            total = 0.0
            for index, ((a, b, inverting), stage) in enumerate(zip(stages(), edges)):
                starts, delay = stage[direction]
                used = (starts >= earliest) & (starts + delay <= latest)
                if not np.any(used):
                    raise RecordError(f"code {code}: no settled {'rising' if direction > 0 else 'falling'} "
                                      f"edge crossed stage {index} ({a} to {b})")
                total += float(np.mean(delay[used]))
                if inverting:
                    direction = -direction
            table[name][row] = total
    return table


def glitches(record, level):
    """Edges gained or lost at ck_d: the n-th edge out belongs to the n-th edge in, so an edge gained
    or lost makes the delay of that pairing jump by a period. Rising and falling edges apart."""
    time = record["time"]
    if (record["ck_in"][0] > level) != (record["ck_d"][0] > level):
        raise RecordError("ck_d starts at the other level from ck_in, so the line inverts")
    count = 0
    for direction in (1, -1):
        entering = crossings(time, record["ck_in"], level, direction)
        leaving = crossings(time, record["ck_d"], level, direction)
        if leaving.size < 2:
            raise RecordError(f"fewer than two {'rising' if direction > 0 else 'falling'} edges at ck_d")
        if leaving.size > entering.size:
            count += leaving.size - entering.size
            leaving = leaving[:entering.size]
        delay = leaving - entering[:leaving.size]
        if delay[0] <= 0:
            raise RecordError("the first edge leaves ck_d before it enters ck_in")
        count += int(np.count_nonzero(np.abs(np.diff(delay)) > PERIOD_S / 4))
    return count


def narrowest_phase(record, level):
    """Narrowest high or low time at ck_d over the whole record, changes included."""
    edges = np.sort(np.concatenate([crossings(record["time"], record["ck_d"], level, d) for d in (1, -1)]))
    if edges.size < 3:
        raise RecordError("ck_d holds no whole high or low time")
    return float(np.min(np.diff(edges)))


def input_high_time(record, level):
    time = record["time"]
    rises = crossings(time, record["ck_in"], level, 1)
    falls = crossings(time, record["ck_in"], level, -1)
    highs = [falls[falls > t][0] - t for t in rises if np.any(falls > t)]
    if not highs:
        raise RecordError("ck_in holds no whole high time")
    return float(np.mean(highs))


def read_run(record, words):
    """Settled delays, glitches and narrowest phases of one run."""
    level = supply_level(record)
    check_codes(record, words, level)
    count = glitches(record, level)
    table = settled_delays(record, words, level)
    table["glitches"] = count
    table["narrowest"] = narrowest_phase(record, level)
    table["high_in"] = input_high_time(record, level)
    return table


def merge(tables):
    """One table over all codes from the runs' tables; a code read in two runs keeps its first reading."""
    codes = np.concatenate([table["code"] for table in tables])
    first = np.unique(codes, return_index=True)[1]
    merged = {name: np.concatenate([table[name] for table in tables])[first] for name in ("code", "rise", "fall")}
    if list(merged["code"]) != list(range(CODES)):
        raise RecordError(f"the runs read {len(merged['code'])} of the {CODES} codes")
    merged["glitches"] = sum(table["glitches"] for table in tables)
    merged["narrowest"] = min(table["narrowest"] for table in tables)
    merged["high_in"] = float(np.mean([table["high_in"] for table in tables]))
    return merged


def own_duty(table):
    """Duty error that the line adds to the clock at each code: the high time at ck_d less that at ck_in."""
    return table["fall"] - table["rise"]


def duty_change_over_ui(table):
    """Largest spread of the line's own duty error over any run of codes that spans one UI of delay.

    Returns None when the whole range is shorter than one UI, because no such run exists."""
    delay = (table["rise"] + table["fall"]) / 2
    duty = own_duty(table)
    worst = None
    for code in range(len(delay)):
        later = np.flatnonzero(delay[code:] >= delay[code] + UI_S)
        if later.size == 0:
            break
        span = duty[code:code + later[0] + 1]
        spread = float(np.max(span) - np.min(span))
        worst = spread if worst is None else max(worst, spread)
    return worst


def group_weights(table):
    """Each coarse group's weight against 16 fine units of the row below it, in percent over 16, for
    rising and falling edges: the carry step plus the row's 15 fine steps, over 16 mean fine steps."""
    weights = []
    for name in ("rise", "fall"):
        delay = table[name]
        for m in range(1, CODES // ROW):
            fine = (delay[ROW * m - 1] - delay[ROW * (m - 1)]) / (ROW - 1)
            if fine <= 0:
                raise RecordError(f"the fine steps of row {m - 1} add up to {fine * 1e12:.2f} ps, not a positive step")
            carry = delay[ROW * m] - delay[ROW * m - 1]
            weights.append(((carry + (ROW - 1) * fine) / (ROW * fine) - 1) * 100)
    return weights


def figures(table):
    """The bench's figures in picoseconds from the per-code delays."""
    out = {}
    steps = [np.diff(table[name]) for name in ("rise", "fall")]
    out["step_max_ps"] = max(float(np.max(step)) for step in steps) * 1e12
    out["step_min_ps"] = min(float(np.min(step)) for step in steps) * 1e12
    boundary = [step[ROW - 1::ROW] for step in steps]
    out["boundary_step_min_ps"] = min(float(np.min(step)) for step in boundary) * 1e12
    weights = group_weights(table)
    out["group_weight_min_pct"] = min(weights)
    out["group_weight_max_pct"] = max(weights)
    out["range_ps"] = min(float(table[name][-1] - table[name][0]) for name in ("rise", "fall")) * 1e12
    out["insertion_ps"] = float(table["rise"][0] + table["fall"][0]) / 2 * 1e12
    for code in list(range(0, CODES, INSERTION_EVERY)) + [CODES - 1]:
        out[f"ins_code{code}_ps"] = float(table["rise"][code]) * 1e12
    duty = own_duty(table)
    high = table["high_in"] + duty
    settled = float(min(np.min(high), np.min(PERIOD_S - high)))
    out["pulse_min_settled_ps"] = settled * 1e12
    out["pulse_min_ps"] = min(settled, table["narrowest"]) * 1e12
    out["glitches"] = table["glitches"]
    worst = int(np.argmax(np.abs(duty)))
    out["duty_own_ps"] = float(duty[worst]) * 1e12
    out["duty_own_max_ps"] = abs(out["duty_own_ps"])
    out["duty_own_code"] = worst
    change = duty_change_over_ui(table)
    if change is not None:
        out["duty_own_change_ps"] = change * 1e12
    return out


def short_figures(table):
    """Smallest and largest step at the row boundaries and the glitches of the short run."""
    steps = np.concatenate([np.diff(table[name])[0::2] for name in ("rise", "fall")])
    return {"short_step_min_ps": float(np.min(steps)) * 1e12, "short_step_max_ps": float(np.max(steps)) * 1e12,
            "short_glitches": table["glitches"]}


def run_words(corner, template, folder, codes, dither, energy_code=None):
    words = sequence(codes, dither, () if energy_code is None else (energy_code,))
    deck = part_deck(template, corner.header, corner.netlist, corner.root, words, corner.vdd, energy_code)
    folder.mkdir(parents=True, exist_ok=True)
    return words, lambda: spice.run(deck, folder, "deskew")


def run_bench():
    """Every run in its own folder of the run folder, two at once while a core is free; the figures."""
    from haskew.bench import Corner

    corner = Corner("deskew")
    template = (corner.root / DECK).read_text()
    folders = [corner.folder / f"codes_{start}" for start, _ in PARTS]
    runs = [run_words(corner, template, folder, tuple(range(start, start + count)), True, ENERGY_CODE)
            for folder, (start, count) in zip(folders, PARTS)]
    logs = cores.run_parts([task for _, task in runs])
    tables = [read_run(read_record(folder / RECORD_NAME), words) for folder, (words, _) in zip(folders, runs)]
    values = figures(merge(tables))
    energies = [spice.measures(log).get("energy_mid_pj_per_bit") for log in logs]
    energy = [value for value in energies if value is not None]
    if len(energy) != 1:
        raise RecordError(f"{len(energy)} runs printed the energy at code {ENERGY_CODE}, not one")
    values["energy_mid_pj_per_bit"] = energy[0]
    return values


def run_short():
    """The row boundaries alone, each code held for one word, in one run."""
    from haskew.bench import Corner

    corner = Corner("deskew_short")
    template = (corner.root / DECK).read_text()
    words, task = run_words(corner, template, corner.folder / "boundaries", SHORT_CODES, False)
    task()
    table = read_run(read_record(corner.folder / "boundaries" / RECORD_NAME), words)
    return short_figures(table)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv not in (["bench"], ["short"]):
        print("usage: python3 -m haskew.deskew bench|short", file=sys.stderr)
        return 2
    try:
        values = run_bench() if argv == ["bench"] else run_short()
    except (RecordError, spice.SimulationError) as error:
        print(f"deskew bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        # ngspice runs and the reading of their records alike
        runs, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_s = {runs.ru_utime + runs.ru_stime + own.ru_utime + own.ru_stime:.0f}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
