"""Deskew line steps, range, insertion and own duty from the deskew bench's waveform record."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from haskew import cores, spice
from haskew.spice import crossings

RECORD_NAME = "deskew_record.txt"
SHORT_RECORD_NAME = "deskew_short_record.txt"
UI_S = 500e-12
COLUMNS = ["time", "ck_in", "ck_d", "vdd"] + [f"dsk{k}" for k in range(8)]
CODES = 256
INSERTION_EVERY = 16
# the short bench steps through the first two segments, an even one and an odd one
SHORT_CODES = tuple(range(16))

# An edge counts for a code if it leaves ck_d this long after the code changed and before the next
# code arrives. Its entering edge may come earlier, because only the switch trees onward depend on
# the code, and from a code change through the decoders and a tree leaf to ck_d takes about 1.5 ns at ss.
SETTLE_S = 2.2e-9
# Shorter runs of one code are the bits' own ripple at a word boundary.
GLITCH_S = 1e-9

# The bench runs the deck as four parts, each with its first code held from the start, two at once
# while the machine has a core free and one after another while it has not (haskew.cores). Each
# part but the last ends on the next one's first code, so every step lies within one part. Four
# parts rather than two let a bench that starts late in a sign-off run fill the cores that the
# other benches leave idle near its end. The part that starts at 128 holds code 129, where the
# line's energy is read.
DECK = "benches/deskew.sp"
PARTS = ((0, 65), (64, 65), (128, 65), (192, 64))
ENERGY_PART = 2


class RecordError(ValueError):
    pass


def read_record(path):
    """Columns of the bench's wrdata record, checked for names, shape and order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no deskew record at {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if [name.lower() for name in header] != COLUMNS:
            raise RecordError(f"{path}: header {header} is not {COLUMNS}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != len(COLUMNS):
        raise RecordError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def code_words(record, level, expected=tuple(range(CODES))):
    """Start and end time of each code, which must run through the expected codes in order."""
    time = record["time"]
    code = sum((record[f"dsk{k}"] > level).astype(int) << k for k in range(8))
    edges = np.flatnonzero(code[1:] != code[:-1]) + 1
    starts = np.concatenate([[0], edges])
    ends = np.concatenate([edges, [len(time) - 1]])
    words = []
    for first, last in zip(starts, ends):
        if time[last] - time[first] >= GLITCH_S:
            words.append((int(code[first]), time[first], time[last]))
    found = [word[0] for word in words]
    if found != list(expected):
        shown = found[:8] + (["..."] if len(found) > 8 else [])
        raise RecordError(f"the codes are not the bench's {len(expected)} in order: {shown} ({len(found)} words)")
    return words


def delays(record, expected=tuple(range(CODES))):
    """Insertion delay of rising and falling edges for each word of the record, in the order of the
    expected codes, and the narrowest high and low time at ck_d in each word."""
    time = record["time"]
    level = float(np.median(record["vdd"])) / 2
    if level <= 0:
        raise RecordError("the supply in the record is not positive")
    if (record["ck_in"][0] > level) != (record["ck_d"][0] > level):
        raise RecordError("ck_d starts at the other level from ck_in, so the line inverts")
    words = code_words(record, level, expected)
    count_words = len(words)

    result = {}
    leaving_by_name = {}
    for name, rising in (("rise", True), ("fall", False)):
        entering = crossings(time, record["ck_in"], level, 1 if rising else -1)
        leaving = crossings(time, record["ck_d"], level, 1 if rising else -1)

        if leaving.size == 0 or entering.size == 0:
            raise RecordError(f"no {name} edges reach ck_d")

        # The first code holds from the start, so there the n-th edge out is the n-th edge in. Each
        # later settled edge out is paired with the edge in that gives the delay nearest the last
        # code's, because code steps are far shorter than a period. An edge that a code change
        # adds or swallows at ck_d then shifts no later pairing, and is counted as a glitch.
        table = np.empty(count_words)
        reference = None
        last_index = None
        glitches = 0
        for place, (code, start, end) in enumerate(words):
            used = leaving[(leaving >= start + SETTLE_S) & (leaving <= end)]
            if used.size == 0:
                raise RecordError(f"code {code} has no settled {name} edge")
            indices = []
            if reference is None:
                first = int(np.flatnonzero(leaving >= start + SETTLE_S)[0])
                if first + used.size > entering.size:
                    raise RecordError(f"ck_d has more {name} edges than ck_in")
                indices = list(range(first, first + used.size))
            for out in used if reference is not None else []:
                before = np.flatnonzero(entering < out)
                if before.size == 0:
                    raise RecordError(f"a {name} edge leaves ck_d before any enters ck_in")
                choices = out - entering[before]
                pick = int(np.argmin(np.abs(choices - reference)))
                indices.append(int(before[pick]))
            indices = np.array(indices)
            table[place] = float(np.mean(used - entering[indices]))
            reference = table[place]
            if last_index is not None:
                between = np.count_nonzero((leaving > previous_out) & (leaving < used[0]))
                if between != indices[0] - last_index - 1:
                    glitches += 1
            last_index, previous_out = indices[-1], used[-1]
        result[f"glitches_{name}"] = glitches
        result[name] = table
        leaving_by_name[name] = leaving

    # high and low times at ck_d between two edges that both left under one settled code
    rises, falls = leaving_by_name["rise"], leaving_by_name["fall"]
    pulse = np.full(count_words, np.inf)
    for place, (code, start, end) in enumerate(words):
        first = start + SETTLE_S
        for leading, trailing in ((rises, falls), (falls, rises)):
            for t in leading[(leading >= first) & (leading <= end)]:
                after = trailing[trailing > t]
                if after.size and after[0] <= end:
                    pulse[place] = min(pulse[place], after[0] - t)
    if np.any(~np.isfinite(pulse)):
        missing = expected[int(np.flatnonzero(~np.isfinite(pulse))[0])]
        raise RecordError(f"code {missing} has no whole high or low time at ck_d")
    result["pulse"] = pulse
    return result


def own_duty(table):
    """Duty error that the line adds to the clock at each code: the high time at ck_d less that at ck_in."""
    return table["fall"] - table["rise"]


def duty_change_over_ui(table):
    """Largest spread of the line's own duty error over any run of codes that spans one UI of delay.

    Returns None when the whole range is shorter than one UI, because no such run exists."""
    delay = (table["rise"] + table["fall"]) / 2
    duty = own_duty(table)
    worst = None
    for code in range(CODES):
        later = np.flatnonzero(delay[code:] >= delay[code] + UI_S)
        if later.size == 0:
            break
        span = duty[code:code + later[0] + 1]
        spread = float(np.max(span) - np.min(span))
        worst = spread if worst is None else max(worst, spread)
    return worst


def merge_parts(tables, parts=PARTS):
    """Per-code table of the whole line from the parts' tables, in the order of parts.

    Each part but the last also holds the next part's first code. Each code's delay comes from the
    part that starts there or holds it alone, steps are taken within each part, so that no step
    spans two runs, and the narrowest phase at a shared code is the narrower of the two parts'."""
    expected = [count for _, count in parts]
    found = [len(table["rise"]) for table in tables]
    if found != expected:
        raise RecordError(f"the parts hold {found} codes, not {expected}")
    ends = [start for start, _ in parts[1:]] + [CODES]
    if any(start + count != end + (end < CODES) for (start, count), end in zip(parts, ends)) or parts[0][0] != 0:
        raise RecordError(f"the parts {parts} do not cover codes 0 to {CODES - 1} with one code shared between each two")
    merged = {}
    for name in ("rise", "fall"):
        merged[name] = np.concatenate([table[name][:end - start] for table, (start, _), end in zip(tables, parts, ends)])
        merged[f"steps_{name}"] = np.concatenate([np.diff(table[name]) for table in tables])
        merged[f"glitches_{name}"] = sum(table[f"glitches_{name}"] for table in tables)
    pulse = np.concatenate([table["pulse"][:end - start] for table, (start, _), end in zip(tables, parts, ends)])
    for table, (start, count), end in zip(tables, parts, ends):
        if end < CODES:
            pulse[end] = min(pulse[end], table["pulse"][count - 1])
    merged["pulse"] = pulse
    return merged


def figures(table):
    """The bench's figures in picoseconds from the per-code delays."""
    out = {}
    steps = {name: table.get(f"steps_{name}", np.diff(table[name])) for name in ("rise", "fall")}
    out["step_max_ps"] = max(float(np.max(step)) for step in steps.values()) * 1e12
    out["step_min_ps"] = min(float(np.min(step)) for step in steps.values()) * 1e12
    # the short bench's codes, an even and an odd interpolator segment, from the whole sweep
    segment = len(SHORT_CODES) - 1
    out["segment_step_min_ps"] = min(float(np.min(step[:segment])) for step in steps.values()) * 1e12
    out["range_ps"] = min(float(table[name][-1] - table[name][0]) for name in ("rise", "fall")) * 1e12
    out["insertion_ps"] = float(table["rise"][0] + table["fall"][0]) / 2 * 1e12
    for code in list(range(0, CODES, INSERTION_EVERY)) + [CODES - 1]:
        out[f"ins_code{code}_ps"] = float(table["rise"][code]) * 1e12
    out["pulse_min_ps"] = float(np.min(table["pulse"])) * 1e12
    out["glitches"] = table["glitches_rise"] + table["glitches_fall"]
    duty = own_duty(table)
    worst = int(np.argmax(np.abs(duty)))
    out["duty_own_ps"] = float(duty[worst]) * 1e12
    out["duty_own_max_ps"] = abs(out["duty_own_ps"])
    out["duty_own_code"] = worst
    change = duty_change_over_ui(table)
    if change is not None:
        out["duty_own_change_ps"] = change * 1e12
    return out


def short_figures(table):
    """Smallest and largest step and the glitches over the short bench's codes."""
    steps = np.concatenate([np.diff(table[name]) for name in ("rise", "fall")])
    return {"short_step_min_ps": float(np.min(steps)) * 1e12, "short_step_max_ps": float(np.max(steps)) * 1e12,
            "short_glitches": table["glitches_rise"] + table["glitches_fall"]}


def part_deck(template, header, netlist, root, start, codes):
    """The bench deck for one part: the corner's header and netlist, the project's includes by their
    full path, and the part's first code and count."""
    lines = template.splitlines()
    if not lines or ".param start_code=0" not in lines or ".param codes=256" not in lines:
        raise RecordError(f"{DECK} has no start_code and codes parameters to set")
    body = []
    for line in lines[1:]:
        if line.startswith(".include ") and not line.split()[1].startswith(("/", '"')):
            line = f'.include "{Path(root) / line.split()[1]}"'
        elif line == ".param start_code=0":
            line = f".param start_code={start}"
        elif line == ".param codes=256":
            line = f".param codes={codes}"
        body.append(line)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def run_bench():
    """Every part in its own folder of the run folder, two at once while a core is free; the figures."""
    from haskew.bench import Corner

    corner = Corner("deskew")
    template = (corner.root / DECK).read_text()
    folders = [corner.folder / f"codes_{start}" for start, _ in PARTS]
    decks = [part_deck(template, corner.header, corner.netlist, corner.root, start, codes) for start, codes in PARTS]
    for folder in folders:
        folder.mkdir(parents=True, exist_ok=True)
    logs = cores.run_parts([lambda deck=deck, folder=folder: spice.run(deck, folder, "deskew")
                            for deck, folder in zip(decks, folders)])
    tables = [delays(read_record(folder / RECORD_NAME), tuple(range(start, start + codes)))
              for folder, (start, codes) in zip(folders, PARTS)]
    values = figures(merge_parts(tables))
    energy = spice.measures(logs[ENERGY_PART]).get("energy_mid_pj_per_bit")
    if energy is None:
        raise RecordError(f"the part from code {PARTS[ENERGY_PART][0]} printed no energy at code 129")
    values["energy_mid_pj_per_bit"] = energy
    return values


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv == ["bench"]:
        try:
            values = run_bench()
        except (RecordError, spice.SimulationError) as error:
            print(f"deskew bench failed: {error}", file=sys.stderr)
            return 1
        finally:
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
        for name, value in values.items():
            print(f"{name} = {value:.3f}")
        return 0
    short = "--short" in argv
    if short:
        argv.remove("--short")
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / (SHORT_RECORD_NAME if short else RECORD_NAME)
    else:
        print("deskew: give a record or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        table = delays(read_record(path), SHORT_CODES if short else tuple(range(CODES)))
    except RecordError as error:
        print(f"deskew: {error}", file=sys.stderr)
        return 1
    if short:
        for name, value in short_figures(table).items():
            print(f"{name} = {value:.3f}")
        return 0
    values = figures(table)
    if "duty_own_change_ps" not in values:
        print("deskew: the range is shorter than one UI, so the duty change over one UI can't be measured",
              file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
