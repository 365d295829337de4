"""What a command bench takes from sign-off: the corner, its run folder and the netlists."""

import os
from pathlib import Path


class Corner:
    def __init__(self, bench):
        env = os.environ
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vdd_tx = float(env["SIGNOFF_VDD_TX"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            # sign-off gives a mismatch sample's seed, and an empty one to a run without mismatch
            self.seed = int(env["SIGNOFF_SEED"]) if env.get("SIGNOFF_SEED", "").strip() else None
        except KeyError as missing:
            raise SystemExit(f"{bench} bench: {missing} is not set; run it through signoff")
        self.root = Path.cwd()

    def preamble(self, title, *includes):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{self.root / path}"' for path in includes]
        return lines


def code_bits(prefix, value, width):
    return [(f"{prefix}{k}", (value >> k) & 1) for k in range(width)]
