"""Deskew line steps, range and insertion from the deskew bench's waveform record."""

import os
import sys
from pathlib import Path

import numpy as np

from haskew.spice import crossings

RECORD_NAME = "deskew_record.txt"
COLUMNS = ["time", "ck_in", "ck_d", "vdd"] + [f"dsk{k}" for k in range(8)]
CODES = 256
ROW = 16

# An edge counts for a code only if it enters the line this long after the code settled,
# and leaves it before the next code arrives.
SETTLE_S = 1e-9
# Shorter runs of one code are the bits' own ripple at a word boundary.
GLITCH_S = 1e-9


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


def code_words(record, level):
    """Start and end time of each code, which must run from 0 to 255 in order."""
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
    if found != list(range(CODES)):
        shown = found[:8] + (["..."] if len(found) > 8 else [])
        raise RecordError(f"the code does not step from 0 to 255 once each: {shown} ({len(found)} words)")
    return words


def delays(record):
    """Mean insertion delay of each code, rising and falling edges apart, in seconds."""
    time = record["time"]
    level = float(np.median(record["vdd"])) / 2
    if level <= 0:
        raise RecordError("the supply in the record is not positive")
    if (record["ck_in"][0] > level) != (record["ck_d"][0] > level):
        raise RecordError("ck_d starts at the other level from ck_in, so the line inverts")
    words = code_words(record, level)

    result = {}
    for name, rising in (("rise", True), ("fall", False)):
        entering = crossings(time, record["ck_in"], level, 1 if rising else -1)
        leaving = crossings(time, record["ck_d"], level, 1 if rising else -1)

        # The line neither drops nor adds an edge, so the n-th edge out is the n-th edge in.
        count = min(len(entering), len(leaving))
        if count == 0:
            raise RecordError(f"no {name} edges reach ck_d")
        entering, leaving = entering[:count], leaving[:count]
        if np.any(leaving <= entering):
            raise RecordError(f"a {name} edge leaves ck_d before it enters ck_in")

        table = np.empty(CODES)
        for code, start, end in words:
            used = (entering >= start + SETTLE_S) & (leaving <= end)
            if not np.any(used):
                raise RecordError(f"code {code} has no settled {name} edge")
            table[code] = np.mean(leaving[used] - entering[used])
        result[name] = table
    return result


def figures(table):
    """The bench's figures in picoseconds from the per-code delays."""
    out = {}
    steps = {name: np.diff(values) for name, values in table.items()}
    out["step_max_ps"] = max(float(np.max(step)) for step in steps.values()) * 1e12
    out["step_min_ps"] = min(float(np.min(step)) for step in steps.values()) * 1e12
    out["range_ps"] = min(float(values[-1] - values[0]) for values in table.values()) * 1e12
    for code in list(range(0, CODES, ROW)) + [CODES - 1]:
        out[f"ins_code{code}_ps"] = float(table["rise"][code]) * 1e12
    out["edge_skew_max_ps"] = float(np.max(np.abs(table["fall"] - table["rise"]))) * 1e12
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / RECORD_NAME
    else:
        print("deskew: give a record or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        table = delays(read_record(path))
    except RecordError as error:
        print(f"deskew: {error}", file=sys.stderr)
        return 1
    for name, value in figures(table).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
