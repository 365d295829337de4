"""Duty corrector range of the drawn buffer, from the clkbuf bench's duty at both end codes and code 0."""

import os
import sys
from pathlib import Path

from haskew import dcc

TABLE_NAME = "clkbuf_duty.txt"
PREFIX = "clkbuf_code"
ENDS = (-dcc.MAX_SIZE, 0, dcc.MAX_SIZE)


def directional_range(table):
    """The smaller of the two swings from code 0, each in the direction that the code's sign sets."""
    for code in ENDS:
        if code not in table:
            raise dcc.TableError(f"no reading at code {code}")
    up = dcc.POLARITY * (table[dcc.MAX_SIZE] - table[0])
    down = dcc.POLARITY * (table[0] - table[-dcc.MAX_SIZE])

    # A swapped output pair or sign bit turns one swing or both around
    if up <= 0 or down <= 0:
        raise dcc.TableError(f"the corrector moves the duty the wrong way: {up * 1e12:+.1f} ps at code "
                             f"{dcc.MAX_SIZE}, {down * 1e12:+.1f} ps at code {-dcc.MAX_SIZE}")
    return min(up, down)


def figures(table):
    return {
        "dcc_range_ps": directional_range(table) * 1e12,
        "duty_low_ps": table[-dcc.MAX_SIZE] * 1e12,
        "duty_zero_ps": table[0] * 1e12,
        "duty_high_ps": table[dcc.MAX_SIZE] * 1e12,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / TABLE_NAME
    else:
        print("usage: python3 -m haskew.clkbuf [TABLE]  (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        values = figures(dcc.read_table(path, PREFIX))
    except dcc.TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
