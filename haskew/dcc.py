"""Duty corrector trim by the training rule, applied to the rxclk bench's duty table, and the input
duty error that the bench put on the receive pad."""

import math
import os
import sys
from pathlib import Path

UI_S = 500e-12
QUANTUM_S = 12e-12
MAX_SIZE = 31
TABLE_NAME = "rxclk_duty.txt"
WALK_NAME = "rxclk_walk.txt"
PAD_NAME = "rxclk_pad.txt"
# The pad deck trims ck1g three times so that the receive pad carries the input duty error. The
# trims land within 0.01 ps, so a pad more than 1 ps off means they failed.
PAD_TOLERANCE_S = 1e-12
CODES = range(-MAX_SIZE, MAX_SIZE + 1)

# A positive signed code (dcc5 low) lengthens the high phase of ck_s, so it raises the duty error.
POLARITY = 1


class TableError(ValueError):
    pass


def read_table(path, prefix="rxclk_code"):
    """Signed code to duty error in seconds, each code at most once, every code or only some."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no duty table at {path}")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] != prefix:
            raise TableError(f"{path}:{number}: unreadable line {line!r}")
        try:
            code, duty = int(fields[1]), float(fields[2])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable line {line!r}") from None
        if code in table:
            raise TableError(f"{path}:{number}: code {code} appears twice")
        if abs(code) > MAX_SIZE:
            raise TableError(f"{path}:{number}: code {code} is out of range")
        # A failed edge search leaves -500 ps, and a lost clock gives nonsense.
        if not math.isfinite(duty) or abs(duty) >= UI_S / 2:
            raise TableError(f"{path}:{number}: duty {duty} s at code {code} is not a measured edge")
        table[code] = duty
    if 0 not in table:
        raise TableError(f"{path}: no reading at code 0, where the training starts")
    return table


def is_complete(table):
    return all(code in table for code in CODES)


def read_walk(path):
    """The deck's own result of the walk, as (code, out_of_range)."""
    path = Path(path)
    fields = path.read_text().split() if path.is_file() else []
    try:
        if len(fields) != 3 or fields[0] != "rxclk_walk" or fields[2] not in ("0", "1"):
            raise ValueError
        return int(fields[1]), fields[2] == "1"
    except ValueError:
        raise TableError(f"unreadable walk result in {path}: {fields!r}") from None


def read_pad(path):
    """The receive pad's high time wanted and read after the trim, in seconds."""
    path = Path(path)
    fields = path.read_text().split() if path.is_file() else []
    try:
        if len(fields) != 4 or fields[0] != "rxclk_pad":
            raise ValueError
        wanted, trimmed = float(fields[1]), float(fields[2])
    except ValueError:
        raise TableError(f"unreadable pad reading in {path}: {fields!r}") from None
    # a failed measure keeps -1
    if not (0 < wanted < 2 * UI_S and 0 < trimmed < 2 * UI_S):
        raise TableError(f"{path}: the pad's high time {trimmed} s is not a measured edge")
    return wanted, trimmed


def pad_figures(wanted, trimmed, tolerance=PAD_TOLERANCE_S):
    """Input duty error at the receive pad in UI, the high time less one UI."""
    if abs(trimmed - wanted) > tolerance:
        raise TableError(f"the receive pad's high time is {trimmed * 1e12:.2f} ps, not the "
                         f"{wanted * 1e12:.2f} ps that the input error asks for")
    return {"pad_dcd_ui": (trimmed - UI_S) / UI_S}


def quantise(duty, quantum=QUANTUM_S):
    """Nearest whole quantum, halves away from zero, on whole femtoseconds as the deck prints them,
    so that a duty on a boundary reads the same here and in the deck's walk."""
    duty_fs, quantum_fs = round(duty * 1e15), round(quantum * 1e15)
    return int(math.copysign((abs(duty_fs) + quantum_fs // 2) // quantum_fs, duty))


def train(table, quantum=QUANTUM_S, polarity=POLARITY):
    """Return (code, out_of_range) as the training's duty loop finds them, starting from code 0.

    Only the codes the loop visits are read, so a partial table will do as long as it holds them.
    """
    def reading(code):
        if code not in table:
            raise TableError(f"code {code}, which the training visits, is missing from the duty table")
        return quantise(table[code], quantum)

    code = 0

    # zero at the start: the middle of the zero run around code 0
    if reading(0) == 0:
        low = high = 0
        while low > -MAX_SIZE and reading(low - 1) == 0:
            low -= 1
        while high < MAX_SIZE and reading(high + 1) == 0:
            high += 1
        return (low + high) // 2, False

    # walk toward a smaller reading
    step = -polarity if reading(0) > 0 else polarity
    start_sign = 1 if reading(0) > 0 else -1
    while True:
        if abs(code + step) > MAX_SIZE:
            return code, True
        code += step
        if reading(code) == 0:
            break
        if reading(code) * start_sign < 0:
            # stepped over zero without reading it: keep whichever side reads smaller
            return (code if abs(reading(code)) < abs(reading(code - step)) else code - step), False

    # through the zero run, then back to its middle
    first = code
    while abs(code + step) <= MAX_SIZE and reading(code + step) == 0:
        code += step
    return (first + code) // 2, False


def corrector_range(table):
    return min(abs(table[MAX_SIZE] - table[0]), abs(table[-MAX_SIZE] - table[0]))


def largest_step(table):
    return max(abs(table[code + 1] - table[code]) for code in range(-MAX_SIZE, MAX_SIZE))


def figures(table):
    code, out_of_range = train(table)
    values = {
        "dcc_code": code,
        "dcc_out_of_range": int(out_of_range),
        "duty_untrimmed_ui": table[0] / UI_S,
        "duty_error_ui": abs(table[code]) / UI_S,
    }
    if is_complete(table):
        values["dcc_range_ps"] = corrector_range(table) * 1e12
        values["dcc_step_ps"] = largest_step(table) * 1e12
    return values


def check_walk(table, walk):
    """The deck's walk must land where this rule does, on the same readings."""
    if walk != train(table):
        raise TableError(f"the deck's walk gave {walk}, the training rule gives {train(table)}")


def run_figures(path):
    """The figures of one run from the duty table at path and the walk and pad files beside it."""
    path = Path(path)
    table = read_table(path)
    walk_path = path.with_name(WALK_NAME)
    if walk_path.exists():
        check_walk(table, read_walk(walk_path))
    elif not is_complete(table):
        raise TableError(f"{path}: a partial duty table with no walk result")
    values = pad_figures(*read_pad(path.with_name(PAD_NAME)))
    values.update(figures(table))
    return values


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / TABLE_NAME
    else:
        print("usage: python3 -m haskew.dcc [TABLE]  (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        values = run_figures(path)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
